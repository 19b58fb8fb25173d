import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_failed_checks_are_read():
    text = "FAIL strobe rises at a falling clock edge at 25500 ns\nchecks 51123 failed 3\n"
    assert logic_bench.parse_checks(text) == 3


def test_unknown_outputs_are_read():
    text = "unknown output pkb\nunknown output count[11]\nunknown outputs 2 of 35\n"
    assert logic_bench.parse_unknown(text) == 2


def test_cell_count_and_area_from_yosys_stat():
    cells, area = logic_bench.parse_cells((CASES / "yosys_stat_meason_sar.txt").read_text())
    assert cells == 96
    assert area == pytest.approx(1073.5296)


@pytest.mark.parametrize("text", [
    "",
    "checks 51123 failed\n",
    "checks 0 failed 0\n",
    "checks 10 failed 11\n",
    "checks 10 failed 0\nchecks 10 failed 0\n",
    "checks 10 failed -1\n",
])
def test_garbled_or_missing_testbench_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_checks(text)


@pytest.mark.parametrize("text", [
    "",
    "unknown outputs 0 of 11\n",
    "unknown outputs 0 of 37\n",
    "unknown outputs 36 of 35\n",
    "unknown outputs x of 35\n",
    "unknown outputs 0 of 35\nunknown outputs 1 of 35\n",
])
def test_garbled_or_missing_reset_summary_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_unknown(text)


def test_stat_without_area_fails():
    text = (CASES / "yosys_stat_meason_sar.txt").read_text()
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_cells(text.replace("Chip area", "Area"))
