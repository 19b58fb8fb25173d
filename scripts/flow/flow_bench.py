import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCE = ROOT / "scripts" / "flow"
SOURCES = [ROOT / "rtl" / "meason_sar.sv", SOURCE / "config.mk", SOURCE / "meason_sar.sdc"]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# sky130hd has one set of RC rules, so both corners are timed on the one SPEF that the flow
# extracts with it.
RC_RULES = Path(os.environ.get("FLOW_HOME", "/nonexistent")) / "platforms" / "sky130hd" / "rcx_patterns.rules"

CHECKS = ("setup", "hold", "recovery", "removal")


class BenchError(Exception):
    pass


def one_match(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise BenchError(f"{what}: expected one line, found {len(found)}")
    return found[0]


# REPORT PARSING

def parse_checks(text):
    """Worst slack of each check type from report_checks, cross-checked against report_worst_slack."""
    worst = {}
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        kind = re.search(r"^Path Type: (min|max)$", block, re.M)
        slack = re.search(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$", block, re.M)
        if not kind or not slack:
            raise BenchError("timing path without its type or slack")
        library = re.search(r"library (setup|hold|recovery|removal) time$", block, re.M)
        if library:
            check = library.group(1)
        else:
            check = "setup" if kind.group(1) == "max" else "hold"
        if (check in ("setup", "recovery")) != (kind.group(1) == "max"):
            raise BenchError(f"{check} check on a {kind.group(1)} path")
        value = float(slack.group(1))
        if (value < 0) != (slack.group(2) == "VIOLATED"):
            raise BenchError(f"slack {value} marked {slack.group(2)}")
        worst[check] = min(value, worst.get(check, value))

    missing = [check for check in CHECKS if check not in worst]
    if missing:
        raise BenchError(f"no {', '.join(missing)} path in the timing report")

    for kind, checks in (("max", ("setup", "recovery")), ("min", ("hold", "removal"))):
        reported = float(one_match(rf"^worst slack {kind} (-?\d+\.\d+)$", text, f"worst {kind} slack"))
        if abs(reported - min(worst[check] for check in checks)) > 0.0015:
            raise BenchError(f"worst {kind} slack {reported} is not among the paths read")
    return worst


def worst_check(slacks):
    check = min(CHECKS, key=lambda name: slacks[name])
    return check, slacks[check]


def parse_annotation(text):
    """Drivers that have loads but no parasitics."""
    count = int(one_match(r"^Found (\d+) unannotated drivers\.$", text, "parasitic annotation"))
    one_match(r"^Found (\d+) partially unannotated drivers\.$", text, "parasitic annotation")
    section = text.split("unannotated drivers.", 1)[1].split("Found", 1)[0]
    unannotated = {line.strip().replace("\\", "") for line in section.splitlines() if line.strip()}
    if len(unannotated) != count:
        raise BenchError(f"{count} unannotated drivers counted, {len(unannotated)} listed")
    loaded = {line.split(" ", 2)[2].replace("\\", "") for line in text.splitlines()
              if line.startswith("loaded driver ")}
    if not loaded:
        raise BenchError("no loaded drivers listed")
    return sorted(unannotated & loaded)


def parse_antennas(text):
    return int(one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", text, "antenna check"))


def parse_drc_report(text):
    lines = [line for line in text.splitlines() if line.strip()]
    markers = sum(1 for line in lines if line.startswith("violation type:"))
    if lines and not markers:
        raise BenchError("DRC report without markers")
    return markers


def parse_route_log(text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", text, re.M)
    if not counts:
        raise BenchError("detailed route log without a violation count")
    return int(counts[-1])


def parse_route_checks(text):
    unrouted, nets = (int(value) for value in one_match(r"^unrouted nets (\d+) of (\d+)$", text, "route checks"))
    if nets == 0:
        raise BenchError("no routed nets")
    cells, area, width, height = one_match(r"^cells (\d+) area ([\d.]+) die ([\d.]+) by ([\d.]+)$",
                                           text, "cell count")
    return unrouted, int(cells), float(area), (float(width), float(height))


def corner_libraries(config):
    libraries = {}
    for corner in ("slow", "fast"):
        name = one_match(rf"^export {corner.upper()}_LIB_FILES = \S*/(\S+\.lib)$", config, f"{corner} Liberty")
        libraries[corner] = KIT_LIB / name
    return libraries


# TOOL RUNS

def run(command, work, what, env):
    result = subprocess.run([str(part) for part in command], cwd=work, capture_output=True, text=True,
                            env={**os.environ, **{key: str(value) for key, value in env.items()}})
    (work / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(\[ERROR|Error)", result.stdout + result.stderr, re.M):
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise BenchError(f"{what} failed with exit code {result.returncode}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set"))
    work.mkdir(parents=True, exist_ok=True)
    flow = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow"))
    results = flow / "results" / "sky130hd" / "meason_sar" / "base"
    odb, netlist, spef = results / "6_final.odb", results / "6_final.v", results / "6_final.spef"
    route_log = flow / "logs" / "sky130hd" / "meason_sar" / "base" / "5_2_route.log"
    libraries = corner_libraries((SOURCE / "config.mk").read_text())

    for path in [odb, netlist, spef, route_log, RC_RULES, *libraries.values()]:
        if not path.is_file():
            raise BenchError(f"missing {path} (make flow builds the routed design)")
    newest = max(path.stat().st_mtime for path in SOURCES)
    if odb.stat().st_mtime < newest:
        raise BenchError(f"{odb} is older than its sources, run make flow")
    print(f"parasitics: {spef}, extracted by OpenRCX with sky130hd's rules {RC_RULES}")

    # TIMING
    figures = {}
    for corner, liberty in libraries.items():
        text = run(["sta", "-no_init", "-exit", SOURCE / "sta_corner.tcl"], work, f"sta_{corner}",
                   {"FLOW_LIBERTY": liberty, "FLOW_NETLIST": netlist, "FLOW_SDC": SOURCE / "meason_sar.sdc",
                    "FLOW_SPEF": spef})
        bare = parse_annotation(text)
        if bare:
            raise BenchError(f"loaded drivers without parasitics: {', '.join(bare)}")
        slacks = parse_checks(text)
        check, slack = worst_check(slacks)
        print(f"{corner} corner, {liberty.name}: " + ", ".join(f"{name} {slacks[name]:.3f} ns" for name in CHECKS)
              + f", worst is {check}")
        figures[f"{corner}_slack_ns"] = slack

    # ROUTING
    drc_report = work / "drc_markers.rpt"
    text = run(["openroad", "-no_init", "-exit", SOURCE / "route_checks.tcl"], work, "route_checks",
               {"FLOW_ODB": odb, "FLOW_DRC_REPORT": drc_report})
    if not drc_report.is_file():
        raise BenchError("DRC check wrote no report")
    drc = max(parse_drc_report(drc_report.read_text()), parse_route_log(route_log.read_text()))
    antennas = parse_antennas(text)
    unrouted, cells, area, die = parse_route_checks(text)
    print(f"routing: {drc} DRC markers, {antennas} antenna nets, {unrouted} unrouted nets")
    print(f"block: {cells} cells without fill and taps, {area:.1f} um2 of cells, die {die[0]:.2f} by {die[1]:.2f} um")

    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"violations = {drc + antennas + unrouted}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"flow bench: {error}")
