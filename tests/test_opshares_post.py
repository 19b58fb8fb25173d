import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import opshares_post  # noqa: E402

from scripthelp import figures, run_post  # noqa: E402

GAIN = 1.25
PAIR = "onoise.m.xcore.xop.xm1.msky130_fd_pr__pfet_01v8_lvt"
LOAD = "onoise.m.xcore.xop.xm4_2.msky130_fd_pr__nfet_01v8_lvt"
UNIT = "onoise.m.xcore.xdac.xms5_3.msky130_fd_pr__pfet_01v8_lvt"
SWITCH = "onoise.m.xcore.xdac.xmbh.msky130_fd_pr__pfet_01v8_lvt"
REFERENCE = "onoise_r.xbias.xrref.rbody"


def spectrum(values_10k, values_100):
    """Noise file columns at 100 Hz, 1 kHz and 10 kHz for sources given in output V/rtHz."""
    frequency = np.array([100.0, 1e3, 1e4])
    columns = {"frequency": frequency}
    for name in values_10k:
        columns[name] = np.array([values_100[name], 0.5 * (values_100[name] + values_10k[name]),
                                  values_10k[name]])
        columns[name + ".1overf"] = 0.9 * columns[name]
    total = np.sqrt(sum(columns[name] ** 2 for name in values_10k))
    columns["onoise_spectrum"] = total
    columns["inoise_spectrum"] = total / GAIN
    return columns


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(folder):
    return run_post("opshares_post.py", folder)


def test_groups_and_gain(tmp_path):
    at_10k = {PAIR: 8e-9, LOAD: 5e-9, UNIT: 1e-9, SWITCH: 2e-9, REFERENCE: 3e-9}
    at_100 = {PAIR: 40e-9, LOAD: 60e-9, UNIT: 2e-9, SWITCH: 1e-9, REFERENCE: 7e-9}
    write(tmp_path / opshares_post.NOISE_FILE, spectrum(at_10k, at_100))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["en_pair_10k_nv"] == pytest.approx(8 / GAIN, rel=1e-3)
    assert values["en_load_10k_nv"] == pytest.approx(5 / GAIN, rel=1e-3)
    assert values["en_dac_unit_10k_nv"] == pytest.approx(1 / GAIN, rel=1e-3)
    assert values["en_dac_switch_10k_nv"] == pytest.approx(2 / GAIN, rel=1e-3)
    assert values["en_bias_10k_nv"] == pytest.approx(3 / GAIN, rel=1e-3)
    assert values["en_load_100_nv"] == pytest.approx(60 / GAIN, rel=1e-3)
    assert values["en_pair_100_nv"] == pytest.approx(40 / GAIN, rel=1e-3)
    assert values["en_total_10k_nv"] == pytest.approx(np.sqrt(64 + 25 + 1 + 4 + 9) / GAIN, rel=1e-3)
    assert values["en_tail_10k_nv"] == 0
    assert values["en_other_10k_nv"] == 0


def test_unknown_source_is_kept_as_other(tmp_path):
    bench = "onoise_rinp"
    write(tmp_path / opshares_post.NOISE_FILE, spectrum({PAIR: 4e-9, bench: 3e-9}, {PAIR: 9e-9, bench: 3e-9}))
    values = figures(run(tmp_path).stdout)
    assert values["en_other_10k_nv"] == pytest.approx(3 / GAIN, rel=1e-3)
    assert values["en_pair_100_nv"] == pytest.approx(9 / GAIN, rel=1e-3)


def test_missing_source_fails(tmp_path):
    columns = spectrum({PAIR: 8e-9, LOAD: 5e-9}, {PAIR: 40e-9, LOAD: 60e-9})
    del columns[LOAD]
    write(tmp_path / opshares_post.NOISE_FILE, columns)
    assert run(tmp_path).returncode == 1


def test_missing_frequency_fails(tmp_path):
    columns = spectrum({PAIR: 8e-9}, {PAIR: 40e-9})
    columns["frequency"] = np.array([100.0, 1e3, 2e4])
    write(tmp_path / opshares_post.NOISE_FILE, columns)
    assert run(tmp_path).returncode == 1


def test_garbled_and_missing_files_fail(tmp_path):
    assert run(tmp_path).returncode == 1
    path = tmp_path / opshares_post.NOISE_FILE
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1e4 nan-ish 2e-9\n")
    assert run(tmp_path).returncode == 1
    path.write_text("frequency inoise_spectrum onoise_spectrum\n1e4 1e-9\n")
    assert run(tmp_path).returncode == 1
