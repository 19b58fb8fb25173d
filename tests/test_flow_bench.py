import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "flow"))

import flow_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAST = (CASES / "flow_sta_fast.txt").read_text()
SLOW = (CASES / "flow_sta_slow.txt").read_text()

DRC_MARKERS = """violation type: Short
\tsrcs: net:_042_ net:_051_
\tbbox = ( 20.93, 31.28 ) - ( 21.07, 31.42 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_017_ net:clknet_1_0__leaf_clk
\tbbox = ( 33.12, 12.40 ) - ( 33.26, 12.47 ) on Layer met2
"""


def with_slacks(text, slacks):
    """The report with the slack of each check replaced, and its worst slack lines to match."""
    blocks = re.split(r"(?=^Startpoint: )", text, flags=re.M)
    for index, block in enumerate(blocks):
        for check, value in slacks.items():
            if f"library {check} time" in block:
                blocks[index] = re.sub(r"-?\d+\.\d+(\s+slack \()MET", f"{value:.3f}\\1MET", block)
    text = "".join(blocks)
    worst_max = min(slacks["setup"], slacks["recovery"])
    worst_min = min(slacks["hold"], slacks["removal"])
    text = re.sub(r"^worst slack max .*$", f"worst slack max {worst_max:.3f}", text, flags=re.M)
    return re.sub(r"^worst slack min .*$", f"worst slack min {worst_min:.3f}", text, flags=re.M)


def test_fast_corner_report_known_answer():
    slacks = flow_bench.parse_checks(FAST)
    assert slacks == pytest.approx({"setup": 484.444, "hold": 0.214, "recovery": 499.938, "removal": 0.230})
    assert flow_bench.worst_check(slacks) == ("hold", pytest.approx(0.214))


def test_slow_corner_worst_is_removal():
    assert flow_bench.worst_check(flow_bench.parse_checks(SLOW)) == ("removal", pytest.approx(0.470))


def test_half_cycle_path_from_cmp2_is_read():
    text = (CASES / "flow_sta_slow_both_edges.txt").read_text()
    assert "Endpoint: plus_a$_DFF_NN0_ (falling edge-triggered flip-flop clocked by clk)" in text
    slacks = flow_bench.parse_checks(text)
    assert slacks == pytest.approx({"setup": 467.684, "hold": 0.291, "recovery": 499.055, "removal": 0.369})
    assert flow_bench.worst_check(slacks) == ("hold", pytest.approx(0.291))
    assert flow_bench.parse_annotation(text) == []


@pytest.mark.parametrize("hold, removal, worst", [
    (0.150, 0.310, "hold"),
    (0.310, 0.150, "removal"),
])
def test_worst_of_unequal_minimum_checks_in_both_orders(hold, removal, worst):
    slacks = {"setup": 484.444, "hold": hold, "recovery": 499.938, "removal": removal}
    parsed = flow_bench.parse_checks(with_slacks(FAST, slacks))
    assert parsed == pytest.approx(slacks)
    assert flow_bench.worst_check(parsed) == (worst, pytest.approx(0.150))


@pytest.mark.parametrize("setup, recovery, worst", [
    (0.120, 0.420, "setup"),
    (0.420, 0.120, "recovery"),
])
def test_worst_of_unequal_maximum_checks_in_both_orders(setup, recovery, worst):
    slacks = {"setup": setup, "hold": 0.214, "recovery": recovery, "removal": 0.230}
    parsed = flow_bench.parse_checks(with_slacks(FAST, slacks))
    assert flow_bench.worst_check(parsed) == (worst, pytest.approx(0.120))


def test_violated_path_is_read_negative():
    text = FAST.replace("0.214   slack (MET)", "-0.031   slack (VIOLATED)").replace(
        "worst slack min 0.214", "worst slack min -0.031")
    assert flow_bench.worst_check(flow_bench.parse_checks(text)) == ("hold", pytest.approx(-0.031))


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("Path Type: min", "Path Type: minimum", 1),
    lambda text: text.replace("slack (MET)", "slack", 1),
    lambda text: text.replace("0.214   slack (MET)", "0.214   slack (VIOLATED)"),
    lambda text: re.sub(r"^worst slack min .*\n", "", text, flags=re.M),
    lambda text: text.replace("worst slack min 0.214", "worst slack min 0.100"),
    lambda text: text.replace("library removal time", "library removal"),
], ids=["empty", "path type", "slack line", "sign", "no worst line", "worst not read", "no removal"])
def test_garbled_timing_report_fails(garble):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_checks(garble(FAST))


def test_annotation_known_answer():
    assert flow_bench.parse_annotation(FAST) == []
    loaded = FAST.replace("loaded driver _095_/Y", "loaded driver _095_/Y\nloaded driver _168_/SUM")
    assert flow_bench.parse_annotation(loaded) == ["_168_/SUM"]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("Found 4 unannotated drivers.", "Found 5 unannotated drivers."),
    lambda text: text.replace("Found 0 partially", "Found no partially"),
    lambda text: re.sub(r"^loaded driver .*\n", "", text, flags=re.M),
])
def test_garbled_annotation_fails(garble):
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_annotation(garble(FAST))


def test_route_checks_known_answer():
    text = (CASES / "flow_route_checks.txt").read_text()
    assert flow_bench.parse_antennas(text) == 0
    assert flow_bench.parse_route_checks(text) == (0, 122, 1382.6, (65.9, 65.9))
    antenna = text.replace("Found 0 net violations", "Found 3 net violations")
    assert flow_bench.parse_antennas(antenna) == 3


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("[INFO ANT-0002] Found 0 net violations.\n", ""),
    lambda text: text.replace("unrouted nets 0 of 133", "unrouted nets 0 of 0"),
    lambda text: text.replace("unrouted nets", "nets"),
    lambda text: text.replace("cells 122", "cells"),
])
def test_garbled_route_checks_fail(garble):
    text = garble((CASES / "flow_route_checks.txt").read_text())
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_antennas(text)
        flow_bench.parse_route_checks(text)


def test_drc_markers_are_counted():
    assert flow_bench.parse_drc_report("") == 0
    assert flow_bench.parse_drc_report(DRC_MARKERS) == 2
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_drc_report("Short on met1 at 20.93 31.28\n")


def test_route_log_gives_the_last_count():
    text = (CASES / "flow_route_log.txt").read_text()
    assert flow_bench.parse_route_log(text) == 0
    assert flow_bench.parse_route_log(text + "[INFO DRT-0199]   Number of violations = 7.\n") == 7
    with pytest.raises(flow_bench.BenchError):
        flow_bench.parse_route_log(text.replace("DRT-0199", "DRT-0198"))


def test_corner_libraries_from_the_flow_config():
    libraries = flow_bench.corner_libraries((ROOT / "scripts" / "flow" / "config.mk").read_text())
    assert libraries["slow"].name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert libraries["fast"].name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    with pytest.raises(flow_bench.BenchError):
        flow_bench.corner_libraries("export SLOW_LIB_FILES = slow.lib\n")
