import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from scripthelp import figures, run_post, write_rows  # noqa: E402

VDD = 1.8
VCM = 0.9
Q_LSB = 15e-12
SEED = 16.76e-6
STEP = 0.1  # us
# Seed pulse in the first frame, balanced 20 uA in the second, times in us
FRAMES = ((20.0, 420.0), (440.0, 580.0))
PHASES = ((30.0, 30.0 + 3.50e-9 / SEED * 1e6, SEED),
          (30.0 + 3.50e-9 / SEED * 1e6 + 20.0, 30.0 + (5.90e-9 / SEED + 20e-6) * 1e6, -SEED),
          (450.0, 510.0, 20e-6), (510.0, 570.0, -20e-6))


def wave(sign=1, frames=FRAMES, spikes=(), valid_after=True):
    """Ideal counter: the input charge of the frame over q_lsb, truncated, held after the frame."""
    time = np.arange(0.0, 600.0, STEP) * 1e-6
    current = np.zeros_like(time)
    for start, stop, level in PHASES:
        current[(time >= start * 1e-6) & (time < stop * 1e-6)] = level
    frame = np.zeros_like(time)
    valid = np.zeros_like(time)
    count = np.zeros_like(time)
    for start, stop in frames:
        inside = (time >= start * 1e-6) & (time < stop * 1e-6)
        frame[inside] = VDD
        charge = np.cumsum(current * inside) * STEP * 1e-6
        running = np.trunc(charge / Q_LSB)
        count[inside] = running[inside]
        after = time >= stop * 1e-6
        count[after] = running[inside][-1]
        # valid rises 2 us after frame falls, past the synchroniser
        valid[time >= (stop + 2.0) * 1e-6] = VDD if valid_after else 0.0
        valid[(time >= start * 1e-6) & (time < (stop + 2.0) * 1e-6)] = 0.0
    count = (sign * count).astype(int) & 0xFFF
    yo = VCM + 0.2 * np.sin(2 * np.pi * time / 4e-6)  # peaks on the 0.1 us grid
    for at, height in spikes:
        yo[np.argmin(np.abs(time - at * 1e-6))] = VCM + height
    names = ["time", "v(vdd)", "v(frame)", "v(valid)", "v(yo)", "v(vcm)"]
    names += [f"v(c{bit})" for bit in range(12)] + ["@iin[current]"]
    columns = [time, np.full_like(time, VDD), frame, valid, yo, np.full_like(time, VCM)]
    columns += [((count >> bit) & 1) * VDD for bit in range(12)] + [current]
    return names, np.column_stack(columns)


def run(tmp_path, **options):
    names, data = wave(**options)
    write_rows(tmp_path / "frame_wave.txt", names, data)
    return run_post("frame_post.py", tmp_path)


def test_known_answer(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    # 3.50 nC is 233 counts of 15 pC, 1.10 nC is 73
    assert found["first_count"] == 233
    assert found["net_count"] == 73
    assert found["true_balance"] == pytest.approx(1.10 / 3.50, abs=1e-3)
    assert found["balance_error_pp"] == pytest.approx(abs(73 / 233 - 1.10 / 3.50) * 100, abs=0.05)
    assert found["q_lsb_pc"] == pytest.approx(3.50e3 / 233, rel=2e-3)
    assert found["full_scale_count"] == 0
    assert found["yo_dev_mv"] == pytest.approx(200, abs=1)


def test_count_of_the_wrong_sign_gives_a_negative_q_lsb(tmp_path):
    found = figures(run(tmp_path, sign=-1).stdout)
    assert found["first_count"] == -233
    assert found["q_lsb_pc"] == pytest.approx(-3.50e3 / 233, rel=2e-3)


def test_yo_is_judged_in_the_second_frame_only(tmp_path):
    # 0.5 V in the first frame is left out, 0.3 V and then 0.25 V in the second are caught
    found = figures(run(tmp_path, spikes=((200.0, 0.5), (480.0, 0.3), (520.0, -0.25))).stdout)
    assert found["yo_dev_mv"] == pytest.approx(300, abs=1)
    found = figures(run(tmp_path, spikes=((480.0, -0.25), (520.0, 0.3))).stdout)
    assert found["yo_dev_mv"] == pytest.approx(300, abs=1)


@pytest.mark.parametrize("options, message", [
    (dict(frames=FRAMES[:1]), "expected 2 frames"),
    (dict(valid_after=False), "valid never rises"),
])
def test_missing_frame_or_valid_fails(tmp_path, options, message):
    result = run(tmp_path, **options)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_column_fails(tmp_path):
    names, data = wave()
    keep = [index for index, name in enumerate(names) if name != "v(c7)"]
    write_rows(tmp_path / "frame_wave.txt", [names[index] for index in keep], data[:, keep])
    result = run_post("frame_post.py", tmp_path)
    assert result.returncode != 0
    assert "no column v(c7)" in result.stderr


def test_missing_or_garbled_file_fails(tmp_path):
    assert run_post("frame_post.py", tmp_path).returncode != 0
    (tmp_path / "frame_wave.txt").write_text("time v(vdd)\n0 1.8\n1e-6 x\n")
    result = run_post("frame_post.py", tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
