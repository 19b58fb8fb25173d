import os
import re
import sys
from pathlib import Path

from flow_bench import SOURCE, BenchError, corner_libraries, one_match, run

LOAD_PF = 0.025
EDGES = {"rising_edge": "rise", "falling_edge": "fall"}
HEADER = ("nom_voltage", "nom_temperature")


# LIBERTY

def group_body(text, start):
    """Text between the brace that opens at or after start and its partner."""
    opening = text.index("{", start)
    depth = 0
    for position in range(opening, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:position]
    raise BenchError("Liberty group without its closing brace")


def numbers(text, what):
    try:
        return [float(value) for value in text.replace('"', "").split(",")]
    except ValueError:
        raise BenchError(f"{what}: not a list of numbers") from None


def parse_header(text):
    header = {}
    for name in HEADER:
        header[name] = float(one_match(rf"^\s*{name}\s*:\s*(-?[\d.]+)\s*;", text, name))
    return header


def parse_view(text):
    """Clock-to-output tables of a timing view: {port: (clock edge, {rise: table, fall: table})}."""
    library = re.search(r"^library\s*\(", text, re.M)
    if not library:
        raise BenchError("no library group in the timing view")
    text = group_body(text, library.end())
    arcs = {}
    for match in re.finditer(r'^\s*pin\("([^"]+)"\)', text, re.M):
        port, body = match.group(1), group_body(text, match.end())
        if not re.search(r"^\s*direction\s*:\s*output\s*;", body, re.M):
            continue
        for timing in re.finditer(r"^\s*timing\(\)", body, re.M):
            arc = group_body(body, timing.end())
            related = re.search(r'^\s*related_pin\s*:\s*"([^"]+)"', arc, re.M)
            kind = re.search(r"^\s*timing_type\s*:\s*(\w+)", arc, re.M)
            if not related or not kind:
                raise BenchError(f"{port}: timing arc without its related pin or type")
            if related.group(1) != "clk" or kind.group(1) not in EDGES:
                continue
            if port in arcs:
                raise BenchError(f"{port}: more than one clock-to-output arc")
            tables = {}
            for transition in ("rise", "fall"):
                table = re.search(rf"^\s*cell_{transition}\(\w+\)", arc, re.M)
                if not table:
                    raise BenchError(f"{port}: no cell_{transition} table")
                content = group_body(arc, table.end())
                index = re.search(r'index_1\(("[^"]*")\)', content)
                values = re.search(r'values\(("[^"]*")\)', content)
                if not index or not values:
                    raise BenchError(f"{port}: cell_{transition} without its index or values")
                tables[transition] = (numbers(index.group(1), port), numbers(values.group(1), port))
            arcs[port] = (EDGES[kind.group(1)], tables)
    if not arcs:
        raise BenchError("no clock-to-output arc in the timing view")
    return arcs


def interpolate(table, load):
    index, values = table
    if len(index) != len(values) or len(index) < 2 or index != sorted(index):
        raise BenchError("table index and values do not match")
    if not index[0] <= load <= index[-1]:
        raise BenchError(f"load {load} pF outside the table's {index[0]} to {index[-1]} pF")
    for low, high, below, above in zip(index, index[1:], values, values[1:]):
        if low <= load <= high:
            return below + (above - below) * (load - low) / (high - low)


# STA REPORT

def parse_arrivals(text):
    """Clock edge and delay of the worst path to each output and transition: {(port, rise|fall): (edge, ns)}."""
    arrivals = {}
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        endpoint = re.search(r"^Endpoint: (\S+) \(output port clocked by clk\)$", block, re.M)
        launch = re.search(r"^\s+-?[\d.]+\s+(-?[\d.]+)\s+clock clk \((rise|fall) edge\)$", block, re.M)
        last = re.findall(r"^\s+-?[\d.]+\s+-?[\d.]+ ([v^]) (\S+) \(out\)$", block, re.M)
        arrival = re.search(r"^\s+(-?[\d.]+)\s+data arrival time$", block, re.M)
        if not endpoint or not launch or len(last) != 1 or not arrival:
            raise BenchError("path to an output without its endpoint, launch, output pin or arrival")
        if last[0][1] != endpoint.group(1):
            raise BenchError(f"path to {endpoint.group(1)} ends at {last[0][1]}")
        key = (endpoint.group(1), "rise" if last[0][0] == "^" else "fall")
        if key in arrivals:
            raise BenchError(f"two paths to {key[0]} {key[1]}")
        arrivals[key] = (launch.group(2), float(arrival.group(1)) - float(launch.group(1)))
    if not arrivals:
        raise BenchError("no path to an output in the timing report")
    return arrivals


# COMPARISON

def compare(arcs, arrivals, load=LOAD_PF):
    """View delay against the report, each port and transition, as (port, transition, view, report, error %)."""
    rows = []
    for port in sorted(set(arcs) | {port for port, _ in arrivals}):
        if port not in arcs:
            raise BenchError(f"{port}: in the report but not in the view")
        edge, tables = arcs[port]
        for transition in ("rise", "fall"):
            if (port, transition) not in arrivals:
                raise BenchError(f"{port}: no {transition} path in the report")
            launch, reported = arrivals[(port, transition)]
            if launch != edge:
                raise BenchError(f"{port}: launched on the {launch} edge, the view says {edge}")
            if reported <= 0:
                raise BenchError(f"{port}: reported delay {reported} ns")
            view = interpolate(tables[transition], load)
            rows.append((port, transition, view, reported, 100 * (view - reported) / reported))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row[4]))


def header_mismatches(view, kit):
    return [name for name in HEADER if abs(view[name] - kit[name]) > 1e-6]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or sys.exit("SIGNOFF_DIR is not set"))
    work.mkdir(parents=True, exist_ok=True)
    flow = Path(os.environ.get("FLOW_WORK", SOURCE.parents[1] / "build" / "flow"))
    results = flow / "results" / "sky130hd" / "meason_sar" / "base"
    odb, netlist, sdc, spef = (results / f"6_final.{kind}" for kind in ("odb", "v", "sdc", "spef"))
    libraries = corner_libraries((SOURCE / "config.mk").read_text())
    views = {corner: results / f"meason_sar_{corner}.lib" for corner in libraries}

    for path in [odb, netlist, sdc, spef, *libraries.values(), *views.values()]:
        if not path.is_file():
            raise BenchError(f"missing {path} (make flow builds the routed design and its views)")
    for path in views.values():
        if path.stat().st_mtime < odb.stat().st_mtime:
            raise BenchError(f"{path} is older than {odb}, run make flow")

    errors, mismatches = [], 0
    for corner, liberty in libraries.items():
        text = run(["sta", "-no_init", "-exit", SOURCE / "sta_view.tcl"], work, f"sta_view_{corner}",
                   {"FLOW_LIBERTY": liberty, "FLOW_NETLIST": netlist, "FLOW_SDC": sdc, "FLOW_SPEF": spef,
                    "FLOW_VIEW_LOAD": LOAD_PF})
        view_text = views[corner].read_text()
        rows = compare(parse_view(view_text), parse_arrivals(text))
        for port, transition, view, reported, error in rows:
            if port in ("run", "trim[5]"):
                print(f"{corner}: clk to {port} {transition}, view {view:.3f} ns, "
                      f"report_checks {reported:.3f} ns ({error:+.1f}%)")
        port, transition, view, reported, error = worst(rows)
        print(f"{corner}: worst of {len(rows)} arcs at {LOAD_PF * 1000:g} fF is {port} {transition}, "
              f"view {view:.3f} ns against report_checks {reported:.3f} ns ({error:+.1f}%)")
        errors.append(abs(error))

        view_header, kit_header = parse_header(view_text), parse_header(liberty.read_text())
        wrong = header_mismatches(view_header, kit_header)
        print(f"{corner}: view header " + ", ".join(f"{name} {view_header[name]:g}" for name in HEADER)
              + f", {liberty.name} " + ", ".join(f"{name} {kit_header[name]:g}" for name in HEADER))
        mismatches += len(wrong)

    print(f"delay_error_pct = {max(errors):.2f}")
    print(f"header_mismatches = {mismatches}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        sys.exit(f"view bench: {error}")
