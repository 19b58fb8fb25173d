"""Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
import os

import numpy as np


class WrdataError(Exception):
    pass


def read_columns(path, required, what, min_rows=1):
    """Columns by lower-case name; a short, ragged or non-numeric file fails."""
    if not os.path.isfile(path):
        raise WrdataError(f"no {what} file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WrdataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WrdataError(f"{path}:{number}: not a number: {line.strip()[:60]}")
    if len(rows) < min_rows:
        raise WrdataError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in required:
        if name not in columns:
            raise WrdataError(f"{path}: no column {name}")
    return columns


def read_wave(path, name):
    """A channel transient: time, v(out), v(elec), v(vcm) and one input current column."""
    columns = read_columns(path, ("time", "v(out)", "v(elec)", "v(vcm)"), name, min_rows=10)
    current = [column for column in columns if column.endswith("[current]")]
    if len(current) != 1:
        raise WrdataError(f"{path}: expected one input current column, found {current}")
    columns["input"] = columns[current[0]]
    if np.any(np.diff(columns["time"]) < 0):
        raise WrdataError(f"{path}: time runs backwards")
    return columns
