import subprocess
import sys
from pathlib import Path

import pytest

from scripthelp import table_cells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "montecarlo_table.py"


def write_sample(folder, figures):
    folder.mkdir(parents=True)
    lines = ["Circuit: * run", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def offset_runs(root, corner, untrimmed, code0, code63, lsb=0.18):
    for index, (offset, low, high) in enumerate(zip(untrimmed, code0, code63), start=1):
        write_sample(root / "spec" / "offset" / f"{corner}_sample_{index}",
                     {"untrimmed_mv": offset, "code0_mv": low, "code63_mv": high, "lsb_mv": lsb})


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True)


def test_known_statistics(tmp_path):
    offset_runs(tmp_path, "tt", [1.0, -3.0, 2.0], [-5.0, -6.0, -4.0], [6.0, 4.5, 7.0])
    result = run(tmp_path, "--corners", "tt")
    assert result.returncode == 0, result.stderr
    row = table_cells(result.stdout, "tt")
    assert row[1] == "3"
    assert float(row[2]) == pytest.approx(0.0, abs=1e-3)
    assert float(row[3]) == pytest.approx(7 ** 0.5, rel=1e-3)
    assert float(row[4]) == pytest.approx(-3.0)
    assert float(row[5]) == pytest.approx(4.0)
    assert float(row[6]) == pytest.approx(4.5)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_and_room_in_either_order(tmp_path, order):
    untrimmed = [[0.5, -2.5, 1.0][index] for index in order]
    code0 = [[-3.0, -7.0, -5.0][index] for index in order]
    code63 = [[8.0, 3.5, 6.0][index] for index in order]
    offset_runs(tmp_path, "ss_cold", untrimmed, code0, code63)
    row = table_cells(run(tmp_path, "--corners", "ss_cold").stdout, "ss_cold")
    assert float(row[4]) == pytest.approx(-2.5)
    assert float(row[5]) == pytest.approx(3.0)
    assert float(row[6]) == pytest.approx(3.5)


@pytest.mark.parametrize("lsbs, largest", [((0.15, 0.19), "ss_hot"), ((0.19, 0.15), "tt")])
def test_largest_lsb_corner_in_either_order(tmp_path, lsbs, largest):
    offset_runs(tmp_path, "tt", [0.1, 0.2], [-5, -5], [5, 5], lsb=lsbs[0])
    offset_runs(tmp_path, "ss_hot", [0.1, 0.2], [-5, -5], [5, 5], lsb=lsbs[1])
    result = run(tmp_path, "--corners", "tt,ss_hot", "--largest-lsb")
    assert result.stdout.strip() == largest


def test_chain_seeds(tmp_path):
    offset_runs(tmp_path / "offset", "tt", [0.1, 0.2], [-5, -5], [5, 5])
    for index, (offset, code) in enumerate([(0.05, 30), (0.12, 36), (0.08, 33)], start=1):
        write_sample(tmp_path / "chain" / "spec" / "chain" / f"tt_sample_{index}",
                     {"offset_mv": offset, "code": code, "t_ready_us": 79.5 + index, "sat": 0})
    result = run(tmp_path / "offset", "--corners", "tt", "--chain", tmp_path / "chain", "--seed", "2")
    assert result.returncode == 0, result.stderr
    row = table_cells(result.stdout, "tt", occurrence=1)
    assert row[1] == "--seed 2"
    assert float(row[3]) == pytest.approx(0.12)
    assert row[4] == "30 to 36"
    assert float(row[5]) == pytest.approx(82.5)


def test_missing_samples_fail(tmp_path):
    offset_runs(tmp_path, "tt", [0.1], [-5], [5])
    result = run(tmp_path, "--corners", "tt,ss_cold")
    assert result.returncode != 0
    assert "no samples of ss_cold" in result.stderr


@pytest.mark.parametrize("sample, old, new, message", [
    (2, "code0_mv = -5", "code0_mv = -5.0.1", "not a number"),
    (1, "lsb_mv", "lsb_uv", "no figure lsb_mv"),
])
def test_bad_log_fails(tmp_path, sample, old, new, message):
    offset_runs(tmp_path, "tt", [0.1, 0.2], [-5, -5], [5, 5])
    log = tmp_path / "spec" / "offset" / f"tt_sample_{sample}" / "run.log"
    log.write_text(log.read_text().replace(old, new))
    result = run(tmp_path, "--corners", "tt")
    assert result.returncode != 0
    assert message in result.stderr


def psrr_runs(root, corner, seeds):
    for seed, (code, psrr) in enumerate(seeds, start=20001):
        folder = root / "spec" / "psrr" / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"Trim code {code}, found by the search\ncode = {code}\npsrr_1k_db = {psrr}\n")
        (folder / "header.spice").write_text(
            f"* {corner} sample {seed}\n.option seed={seed} reltol=1e-4\n")


def test_psrr_seeds(tmp_path):
    offset_runs(tmp_path / "offset", "ss_cold", [0.1, 0.2], [-5, -5], [5, 5])
    psrr_runs(tmp_path / "psrr", "ss_cold", [(31, 58.4), (35, 55.1), (29, 61.0)])
    result = run(tmp_path / "offset", "--corners", "ss_cold", "--psrr", tmp_path / "psrr",
                 "--psrr-corner", "ss_cold")
    assert result.returncode == 0, result.stderr
    assert "psrr --corner ss_cold --samples 3" in result.stdout.splitlines()[0]
    assert table_cells(result.stdout, "20001") == ["20001", "31", "58.40"]
    assert table_cells(result.stdout, "20002") == ["20002", "35", "55.10"]
    assert table_cells(result.stdout, "Lowest (seed 20002)") == ["Lowest (seed 20002)", "35", "55.10"]


@pytest.mark.parametrize("file, old, new, message", [
    ("command.log", "psrr_1k_db = 55.1", "psrr_1k_db = 55.1.2", "not a number"),
    ("command.log", "psrr_1k_db = 55.1", "", "no figure psrr_1k_db"),
    ("command.log", "code = 35", "code = 35.5", "not a trim code"),
    ("header.spice", ".option seed=20002", "* no seed", "expected one '.option seed=N' line"),
])
def test_bad_psrr_run_fails(tmp_path, file, old, new, message):
    offset_runs(tmp_path / "offset", "ss_cold", [0.1, 0.2], [-5, -5], [5, 5])
    psrr_runs(tmp_path / "psrr", "ss_cold", [(31, 58.4), (35, 55.1)])
    path = tmp_path / "psrr" / "spec" / "psrr" / "ss_cold_sample_20002" / file
    path.write_text(path.read_text().replace(old, new))
    result = run(tmp_path / "offset", "--corners", "ss_cold", "--psrr", tmp_path / "psrr",
                 "--psrr-corner", "ss_cold")
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_psrr_seeds_fail(tmp_path):
    offset_runs(tmp_path / "offset", "ss_cold", [0.1, 0.2], [-5, -5], [5, 5])
    psrr_runs(tmp_path / "psrr", "tt", [(31, 58.4), (35, 55.1)])
    result = run(tmp_path / "offset", "--corners", "ss_cold", "--psrr", tmp_path / "psrr",
                 "--psrr-corner", "ss_cold")
    assert result.returncode != 0
    assert "no samples of ss_cold" in result.stderr


def chain_runs(root, corner, seeds):
    for seed in seeds:
        write_sample(root / "spec" / "chain" / f"{corner}_sample_{seed}",
                     {"offset_mv": 0.05, "code": 33, "t_ready_us": 79.55, "sat": 0})
        (root / "spec" / "chain" / f"{corner}_sample_{seed}" / "run.sp").write_text(
            f"* chain at {corner}\n.option seed={seed} reltol=1e-4\n.end\n")


@pytest.mark.parametrize("chain_seeds, message", [((20001, 20002), ""),
                                                  ((20001, 20003), "not the chain's")])
def test_psrr_seeds_against_chain_draw(tmp_path, chain_seeds, message):
    offset_runs(tmp_path / "offset", "ff_hot", [0.1, 0.2], [-5, -5], [5, 5])
    chain_runs(tmp_path / "chain", "ff_hot", chain_seeds)
    psrr_runs(tmp_path / "psrr", "ss_cold", [(31, 58.4), (35, 55.1)])
    result = run(tmp_path / "offset", "--corners", "ff_hot", "--chain", tmp_path / "chain",
                 "--seed", "2", "--psrr", tmp_path / "psrr", "--psrr-corner", "ss_cold")
    if message:
        assert result.returncode != 0
        assert message in result.stderr
    else:
        assert result.returncode == 0, result.stderr
        assert result.stdout.splitlines()[0].endswith("--samples 2 --seed 2.")
