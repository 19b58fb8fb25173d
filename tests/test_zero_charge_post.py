import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from scripthelp import figures, run_post  # noqa: E402


def write_log(folder, residual, residual2, zt="24.9"):
    lines = ["Circuit: Meason chain", f"residual_mv = {residual}", f"residual2_mv = {residual2}",
             f"zt_kohm = {zt}", "code = 32"]
    (folder / "run.log").write_text("\n".join(line for line in lines if "None" not in line) + "\n")


@pytest.mark.parametrize("residual, residual2, expected", [
    # 0.1 mV on out against -0.02 mV on xi leaves 0.12 mV across Ri: 4.82 nA over 1 ms
    ("0.1", "-0.02", 4.819),
    ("-0.02", "0.1", 4.819),
    ("0.1", "0.1", 0.0),
    ("-0.3", "0.2", 20.08),
])
def test_known_answer(tmp_path, residual, residual2, expected):
    write_log(tmp_path, residual, residual2)
    result = run_post("zero_charge_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["zero_charge_pc"] == pytest.approx(expected, abs=0.002)


def test_twice_the_offset_is_twice_the_charge(tmp_path):
    write_log(tmp_path, "0.2", "-0.04")
    assert figures(run_post("zero_charge_post.py", tmp_path).stdout)["zero_charge_pc"] == \
        pytest.approx(9.639, abs=0.002)


@pytest.mark.parametrize("residual, residual2, zt, message", [
    (None, "0.1", "24.9", "no figure residual_mv"),
    ("0.1", None, "24.9", "no figure residual2_mv"),
    ("0.1", "0.1", None, "no figure zt_kohm"),
    ("0.1", "nan?", "24.9", "not a number"),
    ("nan", "0.1", "24.9", "not a finite number"),
    ("0.1", "0.1", "-3", "not a transimpedance"),
])
def test_missing_or_garbled_figure_fails(tmp_path, residual, residual2, zt, message):
    write_log(tmp_path, residual, residual2, zt)
    result = run_post("zero_charge_post.py", tmp_path)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_post("zero_charge_post.py", tmp_path)
    assert result.returncode != 0
    assert "no run.log" in result.stderr
