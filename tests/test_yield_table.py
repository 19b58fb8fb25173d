import math
import subprocess
import sys
from pathlib import Path

import pytest

from scripthelp import table_cells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "yield_table.py"


def write_log(folder, name, figures):
    folder.mkdir(parents=True)
    lines = ["Circuit: * run"] + [f"{key} = {value}" for key, value in figures.items()]
    (folder / name).write_text("\n".join(lines) + "\n")


def corner_runs(root, corner, vsys=0.05, untrimmed=(0.0, 0.0), drift=0.01, comparator=(2.0, 2.0),
                lsb=0.2, half=-0.1, carry=(0.0, 0.0)):
    """Runs of make yield for one corner, in mV, with a negligible noise in evaluate."""
    write_log(root / "model" / "spec" / "model" / corner, "command.log", {
        "vsys_mv": vsys, "lsb_mv": lsb, "half_mv": half, "gbw_mhz": 20.0,
        "en_white_nv": 1e-6, "flicker_corner_hz": 0.0})
    for number, error in enumerate(carry, start=1):
        write_log(root / "model" / "spec" / "model" / f"{corner}_sample_{number}", "command.log",
                  {"lsb_mv": lsb, "step_31_32_mv": lsb * (1 + error)})
    for number, value in enumerate(untrimmed, start=1):
        write_log(root / "offset" / "spec" / "offset" / f"{corner}_sample_{number}", "run.log",
                  {"untrimmed_mv": value, "lsb_mv": lsb, "half_mv": half})
        for temperature in (0.0, 70.0):
            write_log(root / "drift" / "spec" / "offset" / f"{corner}_temp_{temperature}_sample_{number}",
                      "run.log", {"untrimmed_mv": value + drift * temperature, "lsb_mv": lsb})
    for number, value in enumerate(comparator, start=1):
        write_log(root / "comp" / "spec" / "comp" / f"{corner}_sample_{number}", "run.log",
                  {"offset_mv": value, "kick_mv": 3.8})


def run(root, corners, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(root), "--corners", corners,
                           "--temps", "0,70", "--draws", "20000", *extra],
                          capture_output=True, text=True)


def test_known_residual_and_drift(tmp_path):
    # Every power-up ends at code 32 with 0.05 mV, which 10 uV/K takes to 0.40 and 0.75 mV.
    corner_runs(tmp_path, "tt")
    result = run(tmp_path, "tt")
    assert result.returncode == 0, result.stderr
    row = table_cells(result.stdout, "tt", 1)
    assert float(row[2]) == pytest.approx(100.0)
    assert float(row[3]) == pytest.approx(0.05, abs=1e-4)
    assert float(row[5]) == pytest.approx(0.05, abs=1e-4)
    assert float(row[6]) == pytest.approx(0.0)
    assert float(row[7]) == pytest.approx(0.40, abs=1e-3)
    assert float(row[8]) == pytest.approx(100.0)
    assert float(row[9]) == pytest.approx(0.75, abs=1e-3)
    assert float(row[10]) == pytest.approx(0.0)
    inputs = table_cells(result.stdout, "tt", 0)
    assert float(inputs[11].split()[0]) == pytest.approx(10.0)


@pytest.mark.parametrize("drift", [0.01, -0.01])
def test_worse_direction_of_the_swing_either_way(tmp_path, drift):
    corner_runs(tmp_path, "tt", drift=drift)
    row = table_cells(run(tmp_path, "tt").stdout, "tt", 1)
    assert float(row[7]) == pytest.approx(0.40, abs=1e-3)
    assert float(row[9]) == pytest.approx(0.75, abs=1e-3)


def test_offset_past_the_range_ends_at_a_rail(tmp_path):
    # -7 mV needs 35 codes up, so code 63 leaves -7 + 31 * 0.2 = -0.8 mV.
    corner_runs(tmp_path, "ss_cold", vsys=-7.0)
    row = table_cells(run(tmp_path, "ss_cold").stdout, "ss_cold", 1)
    assert float(row[2]) == pytest.approx(0.0)
    assert float(row[3]) == pytest.approx(0.8, abs=1e-4)
    assert float(row[6]) == pytest.approx(100.0)


@pytest.mark.parametrize("comparator, point", [(0.0, 0.099), (2.0, 0.10254)])
def test_spread_offset_leaves_a_uniform_residual(tmp_path, comparator, point):
    # A 2 mV sigma spreads the offset over many codes, so the residual is uniform over one LSB.
    # 2 mV at the comparator over the gain of 1 + 2 pi 20 MHz 3.5 us moves that window by
    # 4.54 uV, so the 99% point of |residual| moves from 0.099 to 0.1045 - 0.002 mV.
    corner_runs(tmp_path, "tt", vsys=0.0, untrimmed=(-math.sqrt(2), math.sqrt(2)),
                comparator=(comparator, comparator))
    result = run(tmp_path, "tt")
    inputs = table_cells(result.stdout, "tt", 0)
    assert float(inputs[5]) == pytest.approx(2.0, abs=1e-3)
    assert float(inputs[9]) == pytest.approx(441, abs=1)
    row = table_cells(result.stdout, "tt", 1)
    assert float(row[3]) == pytest.approx(0.05, rel=0.03)
    assert float(row[4]) == pytest.approx(point, rel=0.004)
    assert float(row[6]) < 0.5


def test_unit_sigma_from_the_major_carry(tmp_path):
    # Carry errors of +-1.26% have a sigma of 1.78%, which is 0.225% a unit over sqrt(63).
    corner_runs(tmp_path, "tt", carry=(0.0126, -0.0126))
    inputs = table_cells(run(tmp_path, "tt").stdout, "tt", 0)
    assert float(inputs[6]) == pytest.approx(0.0126 * math.sqrt(2) / math.sqrt(63) * 100, abs=0.006)


def test_lsb_sigma_from_the_offset_seeds(tmp_path):
    corner_runs(tmp_path, "tt")
    for number, lsb in ((1, 0.198), (2, 0.202)):
        log = tmp_path / "offset" / "spec" / "offset" / f"tt_sample_{number}" / "run.log"
        log.write_text(log.read_text().replace("lsb_mv = 0.2", f"lsb_mv = {lsb}"))
    inputs = table_cells(run(tmp_path, "tt").stdout, "tt", 0)
    assert float(inputs[7]) == pytest.approx(100 * 0.002 * math.sqrt(2) / 0.2, abs=0.006)


def test_corner_order_changes_no_row(tmp_path):
    corner_runs(tmp_path, "tt", vsys=0.0, untrimmed=(-1.0, 1.0))
    corner_runs(tmp_path, "ss_hot", vsys=0.3, untrimmed=(-0.5, 0.5))
    first = run(tmp_path, "tt,ss_hot").stdout
    second = run(tmp_path, "ss_hot,tt").stdout
    for corner in ("tt", "ss_hot"):
        assert table_cells(first, corner, 1) == table_cells(second, corner, 1)


def test_histogram_is_written(tmp_path):
    corner_runs(tmp_path / "runs", "tt", vsys=0.0, untrimmed=(-1.0, 1.0))
    picture = tmp_path / "residual.png"
    result = run(tmp_path / "runs", "tt", "--histogram", str(picture))
    assert result.returncode == 0, result.stderr
    assert picture.read_bytes()[:4] == b"\x89PNG"


def test_missing_comparator_runs_fail(tmp_path):
    corner_runs(tmp_path, "tt")
    corner_runs(tmp_path / "other", "ss_hot")
    result = run(tmp_path, "tt,ss_hot")
    assert result.returncode != 0
    assert "no command.log" in result.stderr


@pytest.mark.parametrize("path, old, new, message", [
    ("model/spec/model/tt/command.log", "gbw_mhz = 20.0", "gbw_mhz = 2O.0", "not a number"),
    ("model/spec/model/tt/command.log", "lsb_mv", "lsb_uv", "no figure lsb_mv"),
    ("comp/spec/comp/tt_sample_2/run.log", "offset_mv = 2.0", "offset_mv = nan", "not a finite"),
])
def test_garbled_or_missing_figure_fails(tmp_path, path, old, new, message):
    corner_runs(tmp_path, "tt")
    log = tmp_path / path
    log.write_text(log.read_text().replace(old, new))
    result = run(tmp_path, "tt")
    assert result.returncode != 0
    assert message in result.stderr


def test_drift_seeds_must_pair(tmp_path):
    corner_runs(tmp_path, "tt")
    folder = tmp_path / "drift" / "spec" / "offset" / "tt_temp_70.0_sample_2"
    folder.rename(folder.with_name("tt_temp_70.0_sample_3"))
    result = run(tmp_path, "tt")
    assert result.returncode != 0
    assert "different seeds" in result.stderr


def test_single_seed_has_no_sigma(tmp_path):
    corner_runs(tmp_path, "tt", untrimmed=(0.1,))
    result = run(tmp_path, "tt")
    assert result.returncode != 0
    assert "two samples" in result.stderr
