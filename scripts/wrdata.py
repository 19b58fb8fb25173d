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
