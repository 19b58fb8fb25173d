import math

import numpy as np
import pytest

from scripthelp import figures, run_post, write_rows as write

VCM = 0.9
LEVEL = 40e-6
STOP = 45e-6
END = 100e-6
HIGH, LOW = 1.7, 0.05
TAU_OUT = 5e-6
TAU_ELEC = 0.2e-6
KICK_OUT = 0.3
KICK_ELEC = 2e-3


def overload(end=END, input_off=STOP, tau_out=TAU_OUT):
    """Channel clipped at a rail in each phase, then an exponential return after the input."""
    time = np.linspace(0, end, 20001)
    current = np.where((time >= 5e-6) & (time < 25e-6), LEVEL, 0.0)
    current = np.where((time >= 25e-6) & (time < input_off), -LEVEL, current)
    out = np.full_like(time, VCM)
    out[(time >= 5e-6) & (time < 25e-6)] = LOW
    out[(time >= 25e-6) & (time < input_off)] = HIGH
    elec = np.full_like(time, VCM)
    elec[(time >= 5e-6) & (time < 25e-6)] = VCM + 0.15
    elec[(time >= 25e-6) & (time < input_off)] = VCM - 0.2
    after = time >= input_off
    out[after] = VCM + KICK_OUT * np.exp(-(time[after] - input_off) / tau_out)
    elec[after] = VCM + KICK_ELEC * np.exp(-(time[after] - input_off) / TAU_ELEC)
    names = ["time", "v(out)", "v(elec)", "v(vcm)", "@iin[current]"]
    return names, np.column_stack([time, out, elec, np.full_like(time, VCM), current])


def run(folder):
    return run_post("overrange_post.py", folder)


def test_known_recovery(tmp_path):
    write(tmp_path / "overrange_wave.txt", *overload())
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["out_max_v"] == pytest.approx(HIGH, abs=1e-6)
    assert values["out_min_v"] == pytest.approx(LOW, abs=1e-6)
    assert values["elec_peak_mv"] == pytest.approx(200, rel=1e-3)
    # An exponential leaves a band b after tau ln(kick / b)
    assert values["recover_us"] == pytest.approx(TAU_OUT * math.log(KICK_OUT / 5e-3) * 1e6, rel=0.01)
    assert values["elec_recover_us"] == pytest.approx(
        TAU_ELEC * math.log(KICK_ELEC / 0.6e-3) * 1e6, rel=0.02)


def test_slower_return_reads_longer(tmp_path):
    write(tmp_path / "overrange_wave.txt", *overload(end=200e-6, tau_out=2 * TAU_OUT))
    values = figures(run(tmp_path).stdout)
    assert values["recover_us"] == pytest.approx(2 * TAU_OUT * math.log(KICK_OUT / 5e-3) * 1e6, rel=0.01)


def test_input_on_at_the_end_fails(tmp_path):
    write(tmp_path / "overrange_wave.txt", *overload(input_off=END + 1e-6))
    result = run(tmp_path)
    assert result.returncode == 1
    assert "still on" in result.stderr


def test_unsettled_record_fails(tmp_path):
    write(tmp_path / "overrange_wave.txt", *overload(end=50e-6, tau_out=50e-6))
    result = run(tmp_path)
    assert result.returncode == 1


def test_missing_file_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1
    assert "no waveform file" in result.stderr


def test_garbled_file_fails(tmp_path):
    names, data = overload()
    write(tmp_path / "overrange_wave.txt", names, data[:50])
    with open(tmp_path / "overrange_wave.txt", "a") as handle:
        handle.write("1e-4 0.9 nan? 0.9 0\n")
    result = run(tmp_path)
    assert result.returncode == 1
    assert "not a number" in result.stderr
