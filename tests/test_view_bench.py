import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts" / "flow"))

import view_bench  # noqa: E402
from flow_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TWO_SCENES = (CASES / "flow_view_fast_two_scenes.lib").read_text()
ONE_CORNER = (CASES / "flow_view_fast.lib").read_text()
REPORT = (CASES / "flow_sta_view_fast.txt").read_text()
KIT_FAST = {"nom_voltage": 1.95, "nom_temperature": -40.0}


def test_view_tables_known_answer():
    arcs = view_bench.parse_view(TWO_SCENES)
    assert sorted(arcs) == ["run", "strobe", "trim[5]"]
    assert arcs["run"][0] == "rise"
    assert arcs["strobe"][0] == "fall"
    index, values = arcs["run"][1]["rise"]
    assert index[3:5] == [0.01031, 0.02826]
    assert values[3:5] == [1.76158, 1.84885]
    assert arcs["run"][1]["fall"][1][0] == 1.75523


def test_interpolation_at_25_ff():
    table = view_bench.parse_view(TWO_SCENES)["run"][1]["rise"]
    expected = 1.76158 + (1.84885 - 1.76158) * (0.025 - 0.01031) / (0.02826 - 0.01031)
    assert view_bench.interpolate(table, 0.025) == pytest.approx(expected, abs=1e-9)
    assert view_bench.interpolate(table, 0.0005) == pytest.approx(1.71242)
    assert view_bench.interpolate(table, 0.21241) == pytest.approx(2.74999)


def test_interpolation_outside_the_table_fails():
    table = ([0.001, 0.01], [0.5, 0.6])
    with pytest.raises(BenchError):
        view_bench.interpolate(table, 0.025)
    with pytest.raises(BenchError):
        view_bench.interpolate(([0.01, 0.001], [0.5, 0.6]), 0.005)


def test_report_known_answer():
    arrivals = view_bench.parse_arrivals(REPORT)
    assert arrivals[("run", "rise")] == ("rise", pytest.approx(0.7288))
    assert arrivals[("run", "fall")] == ("rise", pytest.approx(0.7040))
    assert arrivals[("trim[5]", "rise")] == ("rise", pytest.approx(0.7936))
    assert arrivals[("strobe", "rise")] == ("fall", pytest.approx(0.6903))
    assert arrivals[("strobe", "fall")] == ("fall", pytest.approx(0.6294))
    assert len(arrivals) == 6


def test_view_of_the_two_scene_session_is_caught():
    rows = view_bench.compare(view_bench.parse_view(TWO_SCENES), view_bench.parse_arrivals(REPORT))
    by_arc = {(port, transition): error for port, transition, _, _, error in rows}
    assert by_arc[("run", "rise")] == pytest.approx(151.5, abs=0.1)
    assert by_arc[("trim[5]", "rise")] == pytest.approx(174.3, abs=0.1)
    port, transition, view, reported, error = view_bench.worst(rows)
    assert (port, transition) == ("trim[5]", "rise")
    assert view == pytest.approx(2.177, abs=0.001)
    assert reported == pytest.approx(0.7936)
    assert error > 100


def test_header_of_the_two_scene_session_is_caught():
    header = view_bench.parse_header(TWO_SCENES)
    assert header == {"nom_voltage": 1.60, "nom_temperature": 100.0}
    assert view_bench.header_mismatches(header, KIT_FAST) == ["nom_voltage", "nom_temperature"]
    assert view_bench.header_mismatches(KIT_FAST, dict(KIT_FAST)) == []


def test_view_of_one_corner_a_session_agrees():
    rows = view_bench.compare(view_bench.parse_view(ONE_CORNER), view_bench.parse_arrivals(REPORT))
    by_arc = {(port, transition): view for port, transition, view, _, _ in rows}
    assert by_arc[("run", "rise")] == pytest.approx(0.7216, abs=0.0001)
    assert by_arc[("trim[5]", "rise")] == pytest.approx(0.7922, abs=0.0001)
    assert view_bench.worst(rows)[:2] == ("strobe", "rise")
    assert view_bench.worst(rows)[4] == pytest.approx(-1.22, abs=0.01)
    assert view_bench.header_mismatches(view_bench.parse_header(ONE_CORNER), KIT_FAST) == []


def test_view_faster_than_the_report_gives_a_negative_error():
    halved = re.sub(r'values\("([^"]+)"\)',
                    lambda match: 'values("' + ",".join(f"{float(value) / 8:.5f}"
                                                        for value in match.group(1).split(",")) + '")',
                    TWO_SCENES)
    rows = view_bench.compare(view_bench.parse_view(halved), view_bench.parse_arrivals(REPORT))
    assert all(error < 0 for *_, error in rows)
    assert view_bench.worst(rows)[4] < -60


@pytest.mark.parametrize("first, second", [(3.0, -4.0), (-4.0, 3.0)])
def test_worst_of_unequal_errors_in_both_orders(first, second):
    rows = [("run", "rise", 1.0, 1.0, first), ("eval", "fall", 1.0, 1.0, second)]
    assert view_bench.worst(rows)[4] == -4.0
    rows = [("run", "rise", 1.0, 1.0, -first), ("eval", "fall", 1.0, 1.0, -second)]
    assert view_bench.worst(rows)[4] == 4.0


def test_swapped_clock_edge_fails():
    swapped = TWO_SCENES.replace("timing_type : falling_edge;", "timing_type : rising_edge;")
    with pytest.raises(BenchError, match="strobe"):
        view_bench.compare(view_bench.parse_view(swapped), view_bench.parse_arrivals(REPORT))


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: re.sub(r"cell_fall\(template_1\)", "cell_falls(template_1)", text, count=1),
    lambda text: text.replace("values(", "value(", 1 + text[:text.index('pin("run")')].count("values(")),
    lambda text: text.replace('pin("run") {\n      direction : output;', 'pin("run") {\n      direction : output;\n'
                              '      timing() {\n        timing_type : rising_edge;\n      }'),
    lambda text: text.replace('"1.71242,', '"1.71242;', 1),
    lambda text: text[:text.rindex("}")].rstrip()[:-1],
], ids=["empty", "no cell_fall", "no values", "no related pin", "not numbers", "unclosed"])
def test_garbled_view_fails(garble):
    garbled = garble(TWO_SCENES)
    assert garbled != TWO_SCENES
    with pytest.raises(BenchError):
        view_bench.compare(view_bench.parse_view(garbled), view_bench.parse_arrivals(REPORT))


@pytest.mark.parametrize("garble", [
    lambda text: "",
    lambda text: text.replace("data arrival time", "arrival", 2),
    lambda text: text.replace("Endpoint: strobe (output port", "Endpoint: strobe (pin", 1),
    lambda text: text.replace("v trim[5] (out)", "v trim[4] (out)"),
    lambda text: text.replace("clock clk (fall edge)", "clock clk", 1),
], ids=["empty", "no arrival", "no endpoint", "other output", "no launch"])
def test_garbled_report_fails(garble):
    garbled = garble(REPORT)
    assert garbled != REPORT
    with pytest.raises(BenchError):
        view_bench.compare(view_bench.parse_view(TWO_SCENES), view_bench.parse_arrivals(garbled))


def test_arc_missing_on_either_side_fails():
    arcs = view_bench.parse_view(TWO_SCENES)
    arrivals = view_bench.parse_arrivals(REPORT)
    with pytest.raises(BenchError, match="run"):
        view_bench.compare({port: arc for port, arc in arcs.items() if port != "run"}, arrivals)
    with pytest.raises(BenchError, match="trim"):
        view_bench.compare(arcs, {key: value for key, value in arrivals.items() if key != ("trim[5]", "fall")})


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("nom_voltage ", "voltage ", 1),
    lambda text: text.replace("nom_temperature                : 100.0;", "nom_temperature : hot;"),
    lambda text: text + "\n  nom_voltage : 1.80;\n",
], ids=["no voltage", "not a number", "twice"])
def test_garbled_header_fails(garble):
    garbled = garble(TWO_SCENES)
    assert garbled != TWO_SCENES
    with pytest.raises(BenchError):
        view_bench.parse_header(garbled)
