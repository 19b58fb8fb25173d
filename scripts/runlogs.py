"""Figures printed by signoff's runs, read back from their run folders."""
import math
import os
import re

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
LOG_FILES = ("run.log", "post.log")


class RunError(Exception):
    pass


def read_figures(folder, required=(), logs=LOG_FILES):
    """Every 'name = number' line of a run's logs; a figure line that is not a number fails.

    The first log must exist. A deck's run writes run.log, a command bench's command.log."""
    if not os.path.isfile(os.path.join(folder, logs[0])):
        raise RunError(f"no {logs[0]} in {folder}")
    figures = {}
    for name in logs:
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle, start=1):
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise RunError(f"{path}:{number}: not a number: {line.strip()}")
                if not math.isfinite(value):
                    raise RunError(f"{path}:{number}: not a finite number: {line.strip()}")
                figures[match.group(1)] = value
    missing = [name for name in required if name not in figures]
    if missing:
        raise RunError(f"{folder}: no figure {', '.join(missing)}")
    return figures


def sample_folders(bench_folder, corner):
    """Run folders of the mismatch samples of one corner, in sample order."""
    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)$")
    found = []
    if os.path.isdir(bench_folder):
        for name in os.listdir(bench_folder):
            match = pattern.match(name)
            if match:
                found.append((int(match.group(1)), os.path.join(bench_folder, name)))
    if not found:
        raise RunError(f"no samples of {corner} in {bench_folder}")
    return [path for _, path in sorted(found)]


def list_table(header, rows):
    """reStructuredText list-table lines, header row first."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"   * - {row[0]}")
        out.extend(f"     - {cell}" for cell in row[1:])
    return out + [""]
