"""Helpers shared by the tests of the measurement and table scripts."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder):
    """A post script as signoff runs it, on the run folder given."""
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / script)],
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True, text=True)


def figures(stdout):
    """The 'name = value' lines of a script's output."""
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def table_cells(stdout, first, occurrence=0):
    """Cells of the list-table row whose first cell is first, in its occurrence'th table."""
    lines = stdout.splitlines()
    start = [index for index, line in enumerate(lines) if line == f"   * - {first}"][occurrence]
    row = [first]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        row.append(line[7:])
    return row


def write_rows(path, names, data):
    """A wrdata-style file: a header of names, then one row of numbers a line."""
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
