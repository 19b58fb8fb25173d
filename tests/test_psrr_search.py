import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))

import meason_model as model  # noqa: E402
import psrr_search  # noqa: E402
from psrr_search import BenchError  # noqa: E402

VDD = 1.8
VCM = 0.9
LSB = 0.2e-3
GAIN = 1e4


def stub(threshold, rising=True):
    """decide(code) of a channel whose out crosses vcm between threshold - 1 and threshold.

    out rises with the code (rising) as the trim does, so the bit is kept below the threshold;
    with rising=False the trim's sign is swapped. Each code is asked at most once."""
    asked = []

    def decide(code):
        assert 0 <= code <= 63
        assert code not in asked, f"code {code} simulated twice"
        asked.append(code)
        out = VCM + GAIN * LSB * (code - threshold + 0.5) * (1 if rising else -1)
        return bool(out < VCM)

    decide.asked = asked
    return decide


def expected(threshold):
    """The search's code, counted by hand: the highest code with out below vcm, or 0."""
    below = [code for code in range(64) if code < threshold]
    return max(below) if below else 0


# BISECTION

@pytest.mark.parametrize("threshold", range(0, 65))
def test_search_finds_the_code_below_the_threshold(threshold):
    decide = psrr_search.Cached(stub(threshold))
    code, trials = psrr_search.bisect(decide)
    assert code == expected(threshold)
    assert len(trials) == 6
    psrr_search.check_bracket(code, decide)


@pytest.mark.parametrize("threshold, code", [
    (0, 0), (1, 0), (2, 1), (31, 30), (32, 31), (33, 32), (37, 36), (62, 61), (63, 62), (64, 63),
])
def test_codes_near_the_ends_and_mid_scale(threshold, code):
    assert psrr_search.bisect(stub(threshold))[0] == code


def test_trials_follow_the_logic_bit_5_first():
    code, trials = psrr_search.bisect(stub(37))
    assert code == 36
    assert trials == [(32, True), (48, False), (40, False), (36, True), (38, False), (37, False)]


@pytest.mark.parametrize("threshold", [0, 5, 31, 32, 33, 60, 64])
def test_swapped_trim_sign_saturates_as_the_logic_does(threshold):
    # out falls with the code, so a trial keeps its bit from the threshold up: the first trial
    # (32) sends the search to one end, as it would send the logic.
    decide = psrr_search.Cached(stub(threshold, rising=False))
    code, _ = psrr_search.bisect(decide)
    assert code == (63 if threshold <= 32 else 0)
    psrr_search.check_bracket(code, decide)


@pytest.mark.parametrize("seed", range(5))
def test_search_agrees_with_the_model_search(seed):
    """The model's search (meason_model.search) on the same residuals, half unit included."""
    generator = np.random.default_rng(seed)
    offsets = generator.uniform(-7e-3, 7e-3, 40)
    half = -LSB / 2
    for offset in offsets:
        def decide(code):
            return bool(model.residual(code, offset, LSB) + half <= 0)
        wanted, _ = model.search(np.array(offset), LSB, half)
        assert psrr_search.bisect(decide)[0] == int(wanted)


@pytest.mark.parametrize("threshold, step", [
    (threshold, step) for threshold in (1, 2, 20, 32, 33, 37, 45, 63, 64) for step in (-1, 1)
    if 0 <= expected(threshold) + step <= 63])
def test_answer_one_step_off_is_caught(threshold, step):
    code = expected(threshold) + step
    with pytest.raises(BenchError):
        psrr_search.check_bracket(code, psrr_search.Cached(stub(threshold)))


@pytest.mark.parametrize("threshold", [1, 20, 32, 37, 63])
def test_answer_with_a_swapped_decision_is_caught(threshold):
    # A search that keeps the bit while out is above vcm, checked against the real decision.
    def swapped(code, decide=stub(threshold)):
        return not decide(code)
    code, _ = psrr_search.bisect(swapped)
    assert code != expected(threshold)
    with pytest.raises(BenchError):
        psrr_search.check_bracket(code, psrr_search.Cached(stub(threshold)))


def test_decision_that_is_not_a_bool_fails():
    with pytest.raises(BenchError, match="not kept or cleared"):
        psrr_search.bisect(lambda code: None)


def test_each_code_is_simulated_once():
    decide = stub(37)
    cached = psrr_search.Cached(decide)
    code, _ = psrr_search.bisect(cached)
    psrr_search.check_bracket(code, cached)
    assert sorted(decide.asked) == [32, 36, 37, 38, 40, 48]


# OPERATING POINTS

def columns(out, code=36, vcm=VCM, half=VDD, cal_on=VDD, fol_on=0.0, run_on=0.0, bits=None):
    bits = code if bits is None else bits
    values = {"v(vdd)": VDD, "v(out)": out, "v(vcm)": vcm, "v(xchannel.half)": half,
              "v(xchannel.cal_on)": cal_on, "v(xchannel.fol_on)": fol_on,
              "v(xchannel.run_on)": run_on}
    values.update({f"v(t{bit})": VDD * ((bits >> bit) & 1) for bit in range(6)})
    return {name: np.array([value]) for name, value in values.items()}


@pytest.mark.parametrize("out, kept", [(0.04, True), (0.898, True), (0.902, False), (1.79, False)])
def test_bit_kept_while_out_is_below_vcm(out, kept):
    assert psrr_search.decision(columns(out), 36) is kept


@pytest.mark.parametrize("out", [0.9, 0.9004, 0.8996])
def test_out_at_vcm_cannot_be_decided(out):
    with pytest.raises(BenchError, match="cannot be decided"):
        psrr_search.decision(columns(out), 36)


@pytest.mark.parametrize("changes, message", [
    ({"half": 0.0}, "half"),
    ({"cal_on": 0.0}, "cal_on"),
    ({"fol_on": VDD}, "fol_on"),
    ({"run_on": VDD}, "run_on"),
    ({"half": 0.9}, "neither low nor high"),
    ({"bits": 37}, "carry code 37"),
    ({"out": float("nan")}, "nan"),
])
def test_wrong_configuration_fails(changes, message):
    arguments = {"out": 0.1} | changes
    with pytest.raises(BenchError, match=message):
        psrr_search.decision(columns(**arguments), 36)


def test_missing_node_fails():
    data = columns(0.1)
    del data["v(xchannel.half)"]
    with pytest.raises(BenchError, match="v\\(xchannel.half\\)"):
        psrr_search.decision(data, 36)


def test_two_operating_points_fail():
    data = columns(0.1)
    data["v(out)"] = np.array([0.1, 0.2])
    with pytest.raises(BenchError, match="one operating point"):
        psrr_search.decision(data, 36)


# DECKS

def test_code_is_set_in_the_decks(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt meason_channel a\n.ends\n"
                                          ".subckt meason_core a\n.ends\n")
    for deck in ("psrr.sp", "psrr_search.sp"):
        text = psrr_search.compose(str(ROOT / "bench" / deck), "header.spice",
                                   str(tmp_path / "cells.spice"))
        changed = psrr_search.set_code(text, 41)
        assert ".param code=41" in changed
        assert ".param code=32" not in changed


@pytest.mark.parametrize("text", ["Title\n.end\n", "Title\n.param code=1\n.param code=2\n.end\n"])
def test_deck_without_one_code_line_fails(text):
    with pytest.raises(BenchError, match="one '.param code=N' line"):
        psrr_search.set_code(text, 3)


@pytest.mark.parametrize("code", [-1, 64, 3.0])
def test_code_outside_the_range_fails(code):
    with pytest.raises(BenchError):
        psrr_search.set_code("Title\n.param code=32\n", code)


@pytest.mark.parametrize("raw, code", [("", None), ("40", 40), ("24.0", 24)])
def test_code_set_by_the_run(raw, code):
    assert psrr_search.fixed_code({"SIGNOFF_CODE": raw}) == code


@pytest.mark.parametrize("raw", ["x", "64", "2.5", "-1"])
def test_bad_code_set_by_the_run_fails(raw):
    with pytest.raises(BenchError):
        psrr_search.fixed_code({"SIGNOFF_CODE": raw})


# NGSPICE OUTPUT

AC_LOG = """Circuit: meason psrr
No. of Data Rows : 21
h_vcm               =  1.000623e+00
No. of Data Rows : 21
h_vdd               =  4.492650e-04
psrr_1k_db = 66.9554
Note: Simulation executed from .control section
"""


def test_ac_log_is_read():
    values = psrr_search.read_ac(AC_LOG)
    assert values["psrr_1k_db"] == pytest.approx(66.9554)
    assert values["h_vdd"] == pytest.approx(4.49265e-4)


@pytest.mark.parametrize("text", [
    "",
    AC_LOG.replace("psrr_1k_db = 66.9554\n", ""),
    AC_LOG.replace("h_vdd               =  4.492650e-04\n", ""),
    AC_LOG + "psrr_1k_db = 66.9554\n",
    AC_LOG.replace("66.9554", "66.9554,0"),
    AC_LOG.replace("66.9554", "nan"),
    AC_LOG.replace("66.9554", "60.0"),
    AC_LOG.replace("4.492650e-04", "-4.492650e-04"),
    AC_LOG[:len(AC_LOG) // 2],
])
def test_garbled_or_missing_ac_output_fails(text):
    with pytest.raises(BenchError):
        psrr_search.read_ac(text)


@pytest.mark.parametrize("line", [
    "Error: no such vector h_vcm",
    "Error on line 12 :",
    "meas ac h_vcm find vm(out) at=1k failed!",
    "doAnalyses: TRAN:  Timestep too small",
    "Note: Transient op started",
    "run simulation(s) aborted",
    "Warning: singular matrix:  check node out",
    "Undefined parameter [code]",
])
def test_log_with_an_error_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text(f"Circuit: title\n{line}\nNo. of Data Rows : 1\n")
    with pytest.raises(BenchError):
        psrr_search.check_log(str(log))


def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: title\nNote: Starting dynamic gmin stepping\n"
                   "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n"
                   "Note: Simulation executed from .control section\n")
    psrr_search.check_log(str(log))


def fake_ngspice(folder, script):
    """A directory holding an ngspice that runs script, first on PATH."""
    binary = folder / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text("#!/bin/sh\n" + script)
    (binary / "ngspice").chmod(0o755)
    return f"{binary}:/usr/bin:/bin"


def run_bench(tmp_path, script):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text(".subckt meason_channel a\n.ends\n"
                                          ".subckt meason_core a\n.ends\n")
    work = tmp_path / "run"
    work.mkdir()
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "psrr_search.py")],
        env={"PATH": fake_ngspice(tmp_path, script), "SIGNOFF_DIR": str(work),
             "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
             "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")},
        capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("script", [
    "exit 1\n",                                      # ngspice fails
    "echo 'Circuit: x'\nexit 0\n",                   # writes no operating point
    "echo 'Error: unknown subckt'\nexit 0\n",        # an error in the log
    "echo 'v(out) v(vcm)' > psrr_search_op.txt\necho '0.1 garbled' >> psrr_search_op.txt\n",
])
def test_failing_or_garbled_ngspice_fails_the_bench(tmp_path, script):
    result = run_bench(tmp_path, script)
    assert result.returncode != 0
    assert "psrr search:" in result.stderr
    assert "=" not in result.stdout


def test_bench_writes_spiceinit(tmp_path):
    run_bench(tmp_path, "exit 1\n")
    lines = (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert lines == ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                     "set ngbehavior=hsa"]


def test_bench_without_signoff_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "psrr_search.py")],
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no signoff environment" in result.stderr
    assert "=" not in result.stdout
