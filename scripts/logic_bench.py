import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "meason_sar.sv"
BENCH = ROOT / "bench" / "logic"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT / "verilog" / "primitives.v", KIT / "verilog" / "sky130_fd_sc_hd.v"]
OUTPUTS = 35

# Same cells as the flow leaves out
SYNTHESIS = """read_slang {rtl}
synth -top meason_sar -flatten
dfflibmap -dont_use *lpflow* -liberty {lib}
abc -dont_use *lpflow* -liberty {lib}
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
tee -o {stat} stat -liberty {lib}
write_verilog -noattr -noexpr -nohex -nodec {netlist}
"""


class BenchError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one summary line, found {len(found)}")
    return found[0]


def parse_checks(text):
    """Failed checks of the functional testbench."""
    checks, failed = (int(value) for value in one_match(r"^checks (\d+) failed (\d+)$", text, "testbench"))
    if checks == 0 or failed > checks:
        raise BenchError(f"testbench: {failed} failed of {checks} checks")
    return failed


def parse_unknown(text):
    """Outputs seen unknown by the reset test."""
    unknown, total = (int(value) for value in one_match(r"^unknown outputs (\d+) of (\d+)$", text, "reset test"))
    if total != OUTPUTS or unknown > total:
        raise BenchError(f"reset test: {unknown} unknown of {total} outputs, expected {OUTPUTS} outputs")
    return unknown


def parse_cells(text):
    """Cell count and area of Yosys's stat."""
    cells = one_match(r"^\s+(\d+)\s+[\d.E+-]+\s+cells$", text, "yosys stat")
    area = one_match(r"^\s+Chip area for module '\\meason_sar': ([\d.]+)$", text, "yosys stat")
    return int(cells), float(area)


def run(command, work, what, env=None):
    result = subprocess.run([str(part) for part in command], cwd=work, capture_output=True, text=True,
                            env=env)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{what} exited with {result.returncode}")
    return result.stdout


def simulate(sources, top, work, name, defines=()):
    binary = work / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-o", binary, "-s", top, *sources], work, f"iverilog ({name})")
    return run(["vvp", "-n", binary], work, f"vvp ({name})")


def failure_lines(text, limit=20):
    for line in [line for line in text.splitlines() if line.startswith("FAIL")][:limit]:
        print(line.replace("=", " "))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set"))
    work.mkdir(parents=True, exist_ok=True)
    for path in [LIBERTY, *CELL_MODELS]:
        if not path.is_file():
            raise BenchError(f"missing kit file {path}")

    # FUNCTIONAL TESTBENCH
    text = simulate([RTL, BENCH / "meason_sar_tb.sv"], "meason_sar_tb", work, "functional")
    failures = parse_checks(text)
    failure_lines(text)
    print("functional testbench: " + one_match(r"^(checks \d+ failed \d+)$", text, "testbench"))

    # GATE-LEVEL NETLIST
    netlist, stat = work / "meason_sar_gates.v", work / "meason_sar_gates.stat"
    script = work / "synthesis.ys"
    script.write_text(SYNTHESIS.format(rtl=RTL, lib=LIBERTY, stat=stat, netlist=netlist))
    # Yosys writes its ABC scratch files under TMPDIR.
    run(["yosys", "-q", "-l", work / "yosys.log", "-s", script], work, "yosys", {**os.environ, "TMPDIR": "/tmp"})
    cells, area = parse_cells(stat.read_text())
    print(f"Yosys netlist for the reset test: {cells} cells, {area:.1f} um2 at tt")

    # RESET TEST
    unknown = 0
    reset_bench = BENCH / "meason_sar_reset_tb.sv"
    for name, sources, defines in [
        ("rtl", [RTL, reset_bench], []),
        ("gates", [*CELL_MODELS, netlist, reset_bench], ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]),
    ]:
        text = simulate(sources, "meason_sar_reset_tb", work, f"reset_{name}", defines)
        count = parse_unknown(text)
        for line in text.splitlines():
            if line.startswith("unknown output "):
                print(f"{name}: {line}")
        print(f"reset test on the {name}: {count} unknown of {OUTPUTS} outputs")
        unknown += count

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic bench: {error}")
