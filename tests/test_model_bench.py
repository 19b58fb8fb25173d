import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import meason_model as model  # noqa: E402
import model_bench  # noqa: E402
from wrdata import WrdataError  # noqa: E402

VCM = 0.9


def write(path, names, rows):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def operating_point(folder, name, out):
    write(folder / name, ["vdd", "v(out)", "v(vcm)"], [[1.8, out, VCM]])


def block_runs(folder, en_white=8e-9, corner=4e3, resistance=25e3, capacitance=2e-12,
               sense=300.0, cal=600.0, dc_gain=5e3, gbw=20e6, vsys=-0.1e-3, lsb=0.18e-3,
               half=-0.09e-3):
    """Files of the block runs, written as ngspice's wrdata writes them, for known parameters."""
    operating_point(folder, "model_code32.txt", VCM + vsys)
    operating_point(folder, "model_code33.txt", VCM + vsys + lsb)
    operating_point(folder, "model_code31.txt", VCM + vsys - 1.1 * lsb)
    operating_point(folder, "model_code0.txt", VCM + vsys - 32 * lsb)
    operating_point(folder, "model_code63.txt", VCM + vsys + 31 * lsb)
    operating_point(folder, "model_half.txt", VCM + vsys + half)

    frequency = np.logspace(1, 6, 101)
    write(folder / "model_follower_noise.txt", ["frequency", "inoise_spectrum"],
          np.column_stack([frequency, en_white * np.sqrt(1 + corner / frequency)]))

    frequency = np.logspace(0, 9, 181)
    gain = dc_gain / (1 + 1j * frequency * dc_gain / gbw)
    write(folder / "model_openloop.txt", ["frequency", "vm(outol)", "vp(outol)"],
          np.column_stack([frequency, np.abs(gain), np.angle(gain)]))

    frequency = np.logspace(1, 7, 121)
    impedance = model.feedback_impedance(frequency, resistance, capacitance)
    write(folder / "model_feedback.txt", ["frequency", "vr(elec)", "vi(elec)"],
          np.column_stack([frequency, impedance.real, impedance.imag]))

    write(folder / "model_switches.txt", ["vdd", "v(inn_s)", "v(inn_c)", "v(ref)"],
          [[1.8, VCM + sense * 1e-6, VCM + cal * 1e-6, VCM]])


def channel_run(folder, parameters, scale=1.0, total_scale=1.0):
    """Channel spectrum equal to the model's density times scale, with its integral."""
    frequency = np.logspace(1, 5, 81)
    density = np.sqrt(model.input_noise_density(frequency, parameters)) * scale
    write(folder / "model_channel_noise.txt", ["frequency", "inoise_spectrum"],
          np.column_stack([frequency, density]))
    total = math.sqrt(model.integrate_power_law(frequency, density ** 2)) * total_scale
    write(folder / "model_channel_total.txt", ["onoise_total", "inoise_total"], [[1e-5, total]])


# FITS

def test_parameters_from_the_block_runs(tmp_path):
    block_runs(tmp_path)
    figures = model_bench.fit_parameters(str(tmp_path), 27.0)
    assert figures["en_white"] == pytest.approx(8e-9, rel=1e-6)
    assert figures["flicker_corner"] == pytest.approx(4e3, rel=1e-6)
    assert figures["feedback_resistance"] == pytest.approx(25e3, rel=1e-6)
    assert figures["feedback_capacitance"] == pytest.approx(2e-12, rel=1e-6)
    assert figures["sense_resistance"] == pytest.approx(300.0, rel=1e-6)
    assert figures["cal_resistance"] == pytest.approx(600.0, rel=1e-6)
    assert figures["temperature"] == pytest.approx(300.15)
    assert figures["dc_gain"] == pytest.approx(5e3, rel=1e-4)
    assert figures["gbw"] == pytest.approx(20e6, rel=1e-3)
    assert figures["vsys"] == pytest.approx(-0.1e-3, abs=1e-12)
    assert figures["lsb"] == pytest.approx(0.18e-3, rel=1e-6)
    assert figures["step_32_33"] == pytest.approx(0.18e-3, rel=1e-6)
    assert figures["step_31_32"] == pytest.approx(0.198e-3, rel=1e-6)
    assert figures["half"] == pytest.approx(-0.09e-3, rel=1e-6)


@pytest.mark.parametrize("name", ["model_code63.txt", "model_follower_noise.txt", "model_switches.txt"])
def test_missing_block_run_fails(tmp_path, name):
    block_runs(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(WrdataError):
        model_bench.fit_parameters(str(tmp_path), 27.0)


def test_garbled_block_run_fails(tmp_path):
    block_runs(tmp_path)
    path = tmp_path / "model_openloop.txt"
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(WrdataError, match="not a number"):
        model_bench.fit_parameters(str(tmp_path), 27.0)


# COMPARISON

def fitted(tmp_path):
    block_runs(tmp_path)
    return model_bench.fit_parameters(str(tmp_path), 27.0)


def test_model_equal_to_transistors(tmp_path):
    figures = fitted(tmp_path)
    channel_run(tmp_path, model.NoiseParameters.from_figures(figures))
    results, *_ = model_bench.compare(str(tmp_path), figures)
    assert results["noise_error_db"] == pytest.approx(0.0, abs=1e-3)
    assert results["spot_error_100_db"] == pytest.approx(0.0, abs=1e-6)
    assert results["in_model_na"] == pytest.approx(results["in_transistor_na"], rel=1e-4)


@pytest.mark.parametrize("scale, sign", [(math.sqrt(2), -1), (1 / math.sqrt(2), 1)])
def test_error_in_either_direction(tmp_path, scale, sign):
    # Twice or half the transistors' noise power is 3.01 dB either way.
    figures = fitted(tmp_path)
    channel_run(tmp_path, model.NoiseParameters.from_figures(figures), scale=scale)
    results, *_ = model_bench.compare(str(tmp_path), figures)
    assert results["noise_error_db"] == pytest.approx(3.0103, abs=1e-3)
    assert results["spot_error_10k_db"] == pytest.approx(3.0103, abs=1e-4)
    assert results["spot_signed_100_db"] == pytest.approx(sign * 3.0103, abs=1e-4)


def test_integral_that_disagrees_with_the_spectrum_fails(tmp_path):
    figures = fitted(tmp_path)
    channel_run(tmp_path, model.NoiseParameters.from_figures(figures), total_scale=1.05)
    with pytest.raises(model_bench.BenchError, match="integrates to"):
        model_bench.compare(str(tmp_path), figures)


def test_missing_spot_frequency_fails():
    frequency = np.array([10.0, 50.0, 1e3, 1e5])
    with pytest.raises(model_bench.BenchError, match="no point at 100 Hz"):
        model_bench.at_frequency(frequency, frequency, 100.0)


# DECKS AND LOGS

def test_cells_supplied_by_the_netlist_are_left_out(tmp_path):
    (tmp_path / "schematic.spice").write_text(".subckt meason_core a b\nR1 a b 1k\n.ends\n")
    (tmp_path / "channel.spice").write_text(".subckt meason_channel a\nXcore a 0 meason_core\n.ends\n")
    (tmp_path / "run.inc").write_text(".include schematic.spice\n.include channel.spice\nVdd a 0 1\n")
    (tmp_path / "deck.sp").write_text("Title of the bench\n.include run.inc\n.end\n")
    (tmp_path / "cells.spice").write_text(".SUBCKT meason_core a b\n.ends\n")
    text = model_bench.compose(str(tmp_path / "deck.sp"), "header.spice",
                               str(tmp_path / "cells.spice"), root=str(tmp_path))
    lines = text.splitlines()
    assert lines[0] == "Title of the bench"
    assert lines[1:3] == [".include header.spice", f".include {tmp_path / 'cells.spice'}"]
    assert "R1 a b 1k" not in text
    assert ".subckt meason_channel a" in text
    assert "Vdd a 0 1" in text


@pytest.mark.parametrize("deck, message", [
    ("Title\n.include nowhere.inc\n.end\n", "no included file"),
    (".options sparse\n.end\n", "no title line"),
])
def test_broken_deck_fails(tmp_path, deck, message):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "cells.spice").write_text("")
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.compose(str(tmp_path / "deck.sp"), "h", str(tmp_path / "cells.spice"),
                            root=str(tmp_path))


@pytest.mark.parametrize("line", [
    "Error: no such vector inoise_spectrum",
    "doAnalyses: TRAN:  Timestep too small",
    "run simulation(s) aborted",
])
def test_log_with_an_error_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: title\n{line}\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.check_log(str(log))


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: title\nNo. of Data Rows : 81\nNote: Simulation executed\n")
    model_bench.check_log(str(log))


def test_bench_without_signoff_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no signoff environment" in result.stderr
    assert "=" not in result.stdout
