import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import settle_post  # noqa: E402

from scripthelp import figures, run_post, write_rows as write  # noqa: E402

LEVEL = 20e-6
ZT = 25e3
VCM = 0.9
EDGES = (5e-6, 25e-6, 45e-6)
STOP = 65e-6
RISE = 100e-9


def biphasic(taus, header=None, elec_error=(1e-3, -1e-3), offset=0.0):
    """Output of a first-order channel with one time constant a phase, and its input current.

    The electrode sits elec_error[0] off vcm in the positive phase and elec_error[1] in the
    negative one."""
    time = np.linspace(0, STOP, 13001)
    levels = (0.0, LEVEL, -LEVEL, 0.0)
    current = np.zeros_like(time)
    out = np.full_like(time, VCM)
    value = VCM
    for index, edge in enumerate(EDGES):
        after = time >= edge
        ramp = np.clip((time - edge) / RISE, 0, 1)
        current[after] = levels[index] + (levels[index + 1] - levels[index]) * ramp[after]
        start = VCM - ZT * levels[index]
        target = VCM - ZT * levels[index + 1]
        out[after] = target + (start - target) * np.exp(-(time[after] - edge) / taus[index])
    positive = np.clip(current / LEVEL, 0, 1)
    negative = np.clip(-current / LEVEL, 0, 1)
    elec = VCM + offset + elec_error[0] * positive + elec_error[1] * negative
    names = header or ["time", "v(out)", "v(elec)", "v(vcm)", "@iin[current]"]
    return names, np.column_stack([time, out, elec, np.full_like(time, VCM), current])


def run(folder):
    return run_post("settle_post.py", folder)


def test_known_time_constants(tmp_path):
    tau = 1e-6
    write(tmp_path / "step_wave.txt", *biphasic((tau, tau, tau)))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    # 1% of one level: ln(100) tau on the outer edges, ln(200) tau where the current reverses
    assert values["settle_edge1_us"] == pytest.approx(math.log(100), rel=0.02)
    assert values["settle_edge2_us"] == pytest.approx(math.log(200), rel=0.02)
    assert values["settle_edge3_us"] == pytest.approx(math.log(100), rel=0.02)
    assert values["settle_us"] == pytest.approx(math.log(200), rel=0.02)
    assert values["step_zt_kohm"] == pytest.approx(25.0, rel=1e-3)
    assert values["elec_dev_mv"] == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("taus, slowest", [((2e-6, 0.5e-6, 0.5e-6), 1), ((0.5e-6, 0.5e-6, 2e-6), 3)])
def test_slowest_edge_is_reported_in_either_order(tmp_path, taus, slowest):
    write(tmp_path / "step_wave.txt", *biphasic(taus))
    values = figures(run(tmp_path).stdout)
    assert values["settle_us"] == pytest.approx(values[f"settle_edge{slowest}_us"])
    assert values["settle_us"] == pytest.approx(2 * math.log(100), rel=0.02)


def test_plateau_errors_keep_their_sign(tmp_path):
    write(tmp_path / "step_wave.txt", *biphasic((1e-6, 1e-6, 1e-6), elec_error=(0.4e-3, -2.5e-3)))
    values = figures(run(tmp_path).stdout)
    assert values["elec_plateau1_mv"] == pytest.approx(0.0, abs=0.01)
    assert values["elec_plateau2_mv"] == pytest.approx(0.4, rel=1e-3)
    assert values["elec_plateau3_mv"] == pytest.approx(-2.5, rel=1e-3)
    assert values["elec_plateau4_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("elec_error, worst", [((3e-3, -0.5e-3), 3.0), ((0.5e-3, -3e-3), 3.0)])
def test_worst_plateau_in_either_order(tmp_path, elec_error, worst):
    write(tmp_path / "step_wave.txt", *biphasic((1e-6, 1e-6, 1e-6), elec_error=elec_error))
    values = figures(run(tmp_path).stdout)
    assert values["elec_plateau_mv"] == pytest.approx(worst, rel=1e-3)
    assert values["elec_shift_mv"] == pytest.approx(worst, rel=1e-3)


def test_shift_leaves_out_the_offset(tmp_path):
    write(tmp_path / "step_wave.txt",
          *biphasic((1e-6, 1e-6, 1e-6), elec_error=(0.2e-3, -0.7e-3), offset=-1.5e-3))
    values = figures(run(tmp_path).stdout)
    assert values["elec_plateau1_mv"] == pytest.approx(-1.5, rel=1e-2)
    assert values["elec_plateau3_mv"] == pytest.approx(-2.2, rel=1e-2)
    assert values["elec_plateau_mv"] == pytest.approx(2.2, rel=1e-2)
    assert values["elec_shift_mv"] == pytest.approx(0.7, rel=1e-2)


def test_unsettled_phase_reports_its_whole_length(tmp_path):
    write(tmp_path / "step_wave.txt", *biphasic((1e-6, 30e-6, 1e-6)))
    values = figures(run(tmp_path).stdout)
    assert values["settle_edge2_us"] == pytest.approx(20.0, rel=0.01)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


def test_garbled_file_fails(tmp_path):
    names, data = biphasic((1e-6, 1e-6, 1e-6))
    write(tmp_path / "step_wave.txt", names, data)
    with open(tmp_path / "step_wave.txt", "a") as handle:
        handle.write("1.0e-4 0.9 nan-ish 0.9\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "fields" in result.stderr or "not a number" in result.stderr


def test_missing_column_fails(tmp_path):
    names, data = biphasic((1e-6, 1e-6, 1e-6))
    write(tmp_path / "step_wave.txt", ["time", "v(out)", "v(x)", "v(vcm)", "@iin[current]"], data)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "v(elec)" in result.stderr
