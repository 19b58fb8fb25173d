import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import crossings_table  # noqa: E402

SCRIPT = ROOT / "scripts" / "crossings_table.py"
LIMITS = """
[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55

[[spec]]
name = "opamp_noise"
figure = "opnoise.en_10k_nv"
max = 12

[[spec]]
name = "psrr"
figure = "psrr.psrr_1k_db"
min = 60
stretch = true

[[spec]]
name = "offset_untrimmed"
figure = "offset.untrimmed_mv"
stretch = true
"""
CONFIG = """
[[corner]]
name = "hot"
process = "ff"

[[corner]]
name = "cold"
process = "ss"
"""


def passing_figures(limits_path):
    """A value inside every judged limit, by bench."""
    figures = {}
    for figure, low, high, _, _ in crossings_table.rows_of(limits_path):
        bench, name = figure.split(".", 1)
        value = low + 1 if low is not None else high - 0.1
        figures.setdefault(bench, {})[name] = value
    return figures


def make_runs(tmp_path, changes=None):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    figures = passing_figures(tmp_path / "limits.toml")
    for bench in crossings_table.BLOCKS:
        for corner in ("hot", "cold"):
            values = dict(figures.get(bench, {}))
            values.update((changes or {}).get((bench, corner), {}))
            folder = tmp_path / "runs" / bench / "spec" / bench / corner
            folder.mkdir(parents=True)
            text = "Note: run\n" + "".join(f"{name} = {value}\n" for name, value in values.items())
            log = "command.log" if bench in crossings_table.COMMAND_BENCHES else "run.log"
            (folder / log).write_text(text)


def run(tmp_path):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "runs"), "--limits", str(tmp_path / "limits.toml"),
         "--config", str(tmp_path / "crossings.toml")], capture_output=True, text=True)


def result_of(stdout, bench, corner, figure):
    lines = stdout.splitlines()
    for index, line in enumerate(lines):
        if (line.startswith("   * - ") and lines[index + 1] == f"     - {bench}"
                and lines[index + 2] == f"     - {corner}" and lines[index + 3] == f"     - {figure}"):
            return lines[index + 4][7:], lines[index + 5][7:], lines[index + 7][7:]
    raise AssertionError(f"no row {bench} {corner} {figure}")


def test_all_met(tmp_path):
    make_runs(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "0 binding or design figures missed" in result.stdout
    assert result_of(result.stdout, "loop", "cold", "pm_deg") == ("56", "at least 55", "met")


def test_min_and_max_each_way(tmp_path):
    make_runs(tmp_path, {("loop", "hot"): {"pm_deg": 54.0}, ("opnoise", "cold"): {"en_10k_nv": 12.5},
                         ("opnoise", "hot"): {"en_10k_nv": 6.0}, ("loop", "cold"): {"pm_deg": 90.0}})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result_of(result.stdout, "loop", "hot", "pm_deg")[2] == "missed"
    assert result_of(result.stdout, "loop", "cold", "pm_deg")[2] == "met"
    assert result_of(result.stdout, "opnoise", "cold", "en_10k_nv")[2] == "missed"
    assert result_of(result.stdout, "opnoise", "hot", "en_10k_nv")[2] == "met"
    assert "2 binding or design figures missed" in result.stdout


def test_stretch_miss_does_not_count(tmp_path):
    make_runs(tmp_path, {("psrr", "hot"): {"psrr_1k_db": 55.0}})
    result = run(tmp_path)
    assert result_of(result.stdout, "psrr", "hot", "psrr_1k_db")[2] == "missed (stretch)"
    assert "0 binding or design figures missed" in result.stdout


def test_missing_run_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "runs" / "comp" / "spec" / "comp" / "cold" / "run.log").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no run.log" in result.stderr


def test_missing_command_log_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "runs" / "psrr" / "spec" / "psrr" / "hot" / "command.log").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no command.log" in result.stderr


def test_garbled_figure_fails(tmp_path):
    make_runs(tmp_path, {("tgate", "hot"): {"ron_in_ohm": "4OO"}})
    result = run(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_project_row_through_include(tmp_path):
    make_runs(tmp_path, {("peaking", "hot"): {"peaking_db": 2.5}, ("peaking", "cold"): {"peaking_db": 0.5}})
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "follower_peaking"\nfigure = "peaking.peaking_db"\nmax = 2.34\n')
    config = tmp_path / "crossings.toml"
    config.write_text(f'include = "{project}"\n' + CONFIG)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result_of(result.stdout, "peaking", "hot", "peaking_db") == ("2.5", "at most 2.34", "missed")
    assert result_of(result.stdout, "peaking", "cold", "peaking_db")[2] == "met"
