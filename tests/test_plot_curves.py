import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_curves.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def write_codes(path, count=64):
    path.write_text("".join(f"{code} {(code - 32) * 0.18:.4f}\n" for code in range(count)))


def test_every_kind_plots(tmp_path):
    frequency = np.logspace(1, 5, 30)
    write_columns(tmp_path / "loop.txt", ["frequency", "loop_db", "loop_deg", "follower_db", "follower_deg"],
                  [frequency, 80 - 20 * np.log10(frequency), -90 + 0 * frequency, 70 + 0 * frequency,
                   -100 + 0 * frequency])
    time = np.linspace(0, 65e-6, 40)
    write_columns(tmp_path / "step.txt", ["time", "v(out)", "v(elec)", "v(vcm)", "@iin[current]"],
                  [time, 0.9 + 0 * time, 0.9 + 0 * time, 0.9 + 0 * time, 0 * time])
    write_columns(tmp_path / "noise.txt", ["frequency", "in_transistor", "in_model"],
                  [frequency, 1e-12 + 0 * frequency, 1.1e-12 + 0 * frequency])
    write_codes(tmp_path / "codes.txt")
    for kind, source in (("loop", "loop.txt"), ("step", "step.txt"), ("overrange", "step.txt"), ("step_tail", "step.txt"),
                         ("noise", "noise.txt"), ("codes", "codes.txt")):
        result = run(kind, tmp_path / f"{kind}.png", f"tt={tmp_path / source}")
        assert result.returncode == 0, result.stderr
        assert (tmp_path / f"{kind}.png").stat().st_size > 1000


def test_missing_file_fails(tmp_path):
    result = run("loop", tmp_path / "loop.png", f"tt={tmp_path / 'none.txt'}")
    assert result.returncode == 1
    assert "none.txt" in result.stderr


def test_short_code_sweep_fails(tmp_path):
    write_codes(tmp_path / "codes.txt", count=63)
    result = run("codes", tmp_path / "codes.png", f"tt={tmp_path / 'codes.txt'}")
    assert result.returncode == 1
    assert "codes 0 to 63" in result.stderr


def test_negative_density_fails(tmp_path):
    frequency = np.logspace(1, 5, 30)
    write_columns(tmp_path / "noise.txt", ["frequency", "in_transistor", "in_model"],
                  [frequency, -1e-12 + 0 * frequency, 1e-12 + 0 * frequency])
    result = run("noise", tmp_path / "noise.png", f"tt={tmp_path / 'noise.txt'}")
    assert result.returncode == 1
    assert "not positive" in result.stderr


@pytest.mark.parametrize("arguments", [("hum", "out.png", "tt=a.txt"), ("loop", "out.png", "a.txt"), ("loop",)])
def test_usage_errors(arguments):
    assert run(*arguments).returncode == 2


def test_middle_tail_known_answer():
    sys.path.insert(0, str(ROOT / "scripts"))
    import plot_curves

    time = np.linspace(0, 65e-6, 6501)
    after = np.clip(time - 25e-6, 0, None)
    out = np.where(time < 25e-6, 0.5, -0.5 + 0.010 * np.exp(-after / 5e-6))
    out = np.where(time >= 45e-6, 0.0, out)
    columns = {"time": time, "v(out)": 0.9 + out, "v(vcm)": 0.9 + 0 * time}
    tail_time, distance = plot_curves.middle_tail(columns, "wave")
    assert tail_time[0] == pytest.approx(0, abs=0.02)
    assert np.interp(3.0, tail_time, distance) == pytest.approx(10 * np.exp(-0.6) - 10 * np.exp(-19.9 / 5), abs=0.05)
    assert distance[-1] == pytest.approx(0, abs=1e-6)


def test_short_waveform_fails_the_tail(tmp_path):
    time = np.linspace(0, 40e-6, 40)
    write_columns(tmp_path / "step.txt", ["time", "v(out)", "v(elec)", "v(vcm)", "@iin[current]"],
                  [time, 0.9 + 0 * time, 0.9 + 0 * time, 0.9 + 0 * time, 0 * time])
    result = run("step_tail", tmp_path / "tail.png", f"tt={tmp_path / 'step.txt'}")
    assert result.returncode == 1
    assert "does not cover" in result.stderr
