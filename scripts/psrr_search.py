#!/usr/bin/env python3
"""Trim-search bench of the psrr row: the power-up search's code, then supply rejection there.

A command bench (signoff/meason.toml, bench psrr). At the corner that signoff runs it at:

1. The code. bench/psrr_search.sp holds the channel in the search's evaluate configuration (en
   high, run low, eval high, so the half unit is on and sw_cal ties inn to vcm) at one trial code.
   One operating point a trial, bit 5 down to bit 0, as rtl/meason_sar.sv runs the search: the
   trial bit is set, and kept while out stays below vcm (trim[bit] <= ~cmp). The half unit makes
   the bisection round to the nearest code. The code found is then checked against its neighbour
   above, so a search that lands one step off fails.
2. The rejection. bench/psrr.sp, the run-mode .ac on vdd and on vcm, at the code found:
   psrr_1k_db = 20 log10(|out/vcm| / |out/vdd|) at 1 kHz.

It prints code and psrr_1k_db as figures, and everything else in words. Any ngspice error, a
measure missing from the run, output it cannot read, or a bit whose decision is too close to
call makes it exit non-zero. A run with --at code=N (SIGNOFF_CODE) skips the search and takes N.
"""
import math
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError, compose  # noqa: E402
from wrdata import WrdataError, read_columns  # noqa: E402

SEARCH_DECK = os.path.join(ROOT, "bench", "psrr_search.sp")
AC_DECK = os.path.join(ROOT, "bench", "psrr.sp")
SEARCH_OUTPUT = "psrr_search_op.txt"   # written by bench/psrr_search.sp

BITS = 6
TOP_CODE = 2 ** BITS - 1
DECISION_MARGIN = 1e-3     # V: out closer than this to vcm leaves the bit undecided
LOGIC_LEVEL = 0.2          # of vdd: a logic net within this of its rail is at that level
PSRR_AGREEMENT = 0.01      # dB, printed psrr against the one recomputed from the two gains

CODE_LINE = re.compile(r"^\.param\s+code\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|singular matrix|no such vector|no such command|doanalyses|"
    r"is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|"
    r"too (few|many) parameters for subcircuit|\bmeas(ure)?\b.*\bfailed|transient op",
    re.IGNORECASE)
AC_FIGURES = ("h_vcm", "h_vdd", "psrr_1k_db")
AC_VALUE = re.compile(r"^\s*(h_vcm|h_vdd|psrr_1k_db)\s*=\s*(\S+)", re.IGNORECASE)


# SEARCH

def bisect(decide):
    """Code of the power-up search, and its trials [(code, kept)], bit 5 first.

    decide(code) is True when out stays below vcm at that trial code, which keeps the bit."""
    code = 0
    trials = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        kept = decide(trial)
        if not isinstance(kept, bool):
            raise BenchError(f"code {trial}: the decision is {kept!r}, not kept or cleared")
        trials.append((trial, kept))
        if kept:
            code = trial
    return code, trials


def check_bracket(code, decide):
    """The code found has out below vcm, and the code above has it above, unless the search
    saturated there. A search one step off, or a trim that is not monotonic at the threshold,
    fails here."""
    if not 0 <= code <= TOP_CODE:
        raise BenchError(f"code {code} is outside 0 to {TOP_CODE}")
    if code > 0 and not decide(code):
        raise BenchError(f"out is above vcm at the code found, {code}, so the search did not "
                         "keep its last set bit")
    if code < TOP_CODE and decide(code + 1):
        raise BenchError(f"out is still below vcm at code {code + 1}, one above the code found, "
                         f"{code}: the search stopped a step short")


class Cached:
    """A decision function that runs each code once."""

    def __init__(self, decide):
        self.decide = decide
        self.decided = {}

    def __call__(self, code):
        if code not in self.decided:
            self.decided[code] = self.decide(code)
        return self.decided[code]


def decision(columns, code, margin=DECISION_MARGIN):
    """Whether the bit is kept (out below vcm) at one trial code's operating point.

    columns are the search deck's wrdata columns. The configuration is checked too: the half unit
    on, sw_cal closed, sw_fol and the run switches open, and the bits equal to the code."""
    def value(name):
        if name not in columns or len(columns[name]) != 1:
            raise BenchError(f"code {code}: expected one operating point with {name}")
        number = float(columns[name][0])
        if not math.isfinite(number):
            raise BenchError(f"code {code}: {name} is {number}")
        return number

    vdd = value("v(vdd)")
    if vdd <= 0:
        raise BenchError(f"code {code}: vdd is {vdd} V")

    def level(name):
        fraction = value(name) / vdd
        if fraction > 1 - LOGIC_LEVEL:
            return 1
        if fraction < LOGIC_LEVEL:
            return 0
        raise BenchError(f"code {code}: {name} is {value(name):.4g} V, neither low nor high")

    for name, wanted in (("v(xchannel.half)", 1), ("v(xchannel.cal_on)", 1),
                         ("v(xchannel.fol_on)", 0), ("v(xchannel.run_on)", 0)):
        if level(name) != wanted:
            raise BenchError(f"code {code}: {name} is {'high' if not wanted else 'low'}, so the "
                             "channel is not in the search's evaluate configuration")
    applied = sum(level(f"v(t{bit})") << bit for bit in range(BITS))
    if applied != code:
        raise BenchError(f"code {code}: the trim pins carry code {applied}")

    difference = value("v(out)") - value("v(vcm)")
    if abs(difference) < margin:
        raise BenchError(f"code {code}: out is {difference * 1e3:+.3g} mV from vcm, within "
                         f"{margin * 1e3:g} mV, so the bit cannot be decided")
    return difference < 0


# DECKS

def set_code(text, code):
    """The deck's text with its one '.param code=N' line set to code."""
    if not isinstance(code, int) or not 0 <= code <= TOP_CODE:
        raise BenchError(f"code {code!r} is outside 0 to {TOP_CODE}")
    found = CODE_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"expected one '.param code=N' line in the deck, found {len(found)}")
    return CODE_LINE.sub(f".param code={code}", text)


def check_log(path):
    model_bench.check_log(path, ERROR_LINE)


def run_ngspice(deck_text, name, folder):
    return model_bench.run_ngspice(deck_text, name, folder, ERROR_LINE)


def search_decider(folder, header, netlist):
    """decide(code): one operating point of the search deck at that code."""
    base = compose(SEARCH_DECK, header, netlist)

    def decide(code):
        output = os.path.join(folder, SEARCH_OUTPUT)
        if os.path.exists(output):
            os.remove(output)
        name = f"psrr_search_code{code}"
        run_ngspice(set_code(base, code), name, folder)
        if not os.path.isfile(output):
            raise BenchError(f"ngspice on {name} wrote no {SEARCH_OUTPUT}")
        kept_output = os.path.join(folder, f"{name}.txt")
        os.replace(output, kept_output)
        columns = read_columns(kept_output, (), kept_output)
        kept = decision(columns, code)
        out = float(columns["v(out)"][0])
        vcm = float(columns["v(vcm)"][0])
        print(f"trial code {code}: out {out:.4f} V, vcm {vcm:.4f} V, bit "
              f"{'kept' if kept else 'cleared'}")
        return kept

    return decide


def read_ac(text):
    """psrr at 1 kHz from the .ac deck's log, each of its measures printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = AC_VALUE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in AC_FIGURES:
        if len(found.get(name, [])) != 1:
            raise BenchError(f"the .ac log prints {name} {len(found.get(name, []))} times, "
                             "not once")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise BenchError(f"the .ac log's {name} is not a number: {found[name][0]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"the .ac log's {name} is {values[name]}")
    if values["h_vcm"] <= 0 or values["h_vdd"] <= 0:
        raise BenchError(f"the gains at 1 kHz must be positive: from vcm {values['h_vcm']}, "
                         f"from vdd {values['h_vdd']}")
    recomputed = 20 * math.log10(values["h_vcm"] / values["h_vdd"])
    if abs(recomputed - values["psrr_1k_db"]) > PSRR_AGREEMENT:
        raise BenchError(f"the .ac log prints psrr {values['psrr_1k_db']} dB, but its gains give "
                         f"{recomputed:.4f} dB")
    return values


def run_ac(folder, header, netlist, code):
    log = run_ngspice(set_code(compose(AC_DECK, header, netlist), code), "psrr_ac", folder)
    with open(log, errors="replace") as handle:
        return read_ac(handle.read())


# MAIN

def fixed_code(environment):
    """The code that a run sets with --at code=N, or None."""
    raw = environment.get("SIGNOFF_CODE", "").strip()
    if not raw:
        return None
    try:
        number = float(raw)
    except ValueError:
        raise BenchError(f"SIGNOFF_CODE is not a code: {raw}") from None
    if number != int(number) or not 0 <= number <= TOP_CODE:
        raise BenchError(f"SIGNOFF_CODE is not a code from 0 to {TOP_CODE}: {raw}")
    return int(number)


def main():
    started = time.process_time()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"psrr search: no signoff environment ({error})", file=sys.stderr)
        return 1

    try:
        model_bench.write_spiceinit(folder)
        code = fixed_code(os.environ)
        if code is None:
            decide = Cached(search_decider(folder, header, netlist))
            code, trials = bisect(decide)
            check_bracket(code, decide)
            how = "found by the search"
            if code in (0, TOP_CODE):
                how += ", at the end of the range, where the logic raises sat"
        else:
            how = "set by the run (SIGNOFF_CODE), no search"
        values = run_ac(folder, header, netlist, code)
    except (BenchError, WrdataError, OSError) as error:
        print(f"psrr search: {error}", file=sys.stderr)
        return 1

    print(f"Trim code {code}, {how}")
    print(f"Gain at 1 kHz from vcm {values['h_vcm']:.6g}, from vdd {values['h_vdd']:.6g}")
    print(f"code = {code}")
    print(f"psrr_1k_db = {values['psrr_1k_db']:.6g}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"CPU time {cpu:.3g} s; decks and logs in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
