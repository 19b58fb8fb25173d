#!/usr/bin/env python3
"""Electrical characteristics of the datasheet from a sign-off run's spec/values.csv."""
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# Netlist behind each bench's figures. Benches that instantiate the channel simulate the
# macro's flat extraction; the others join the leaves' own extractions in the deck.
SOURCES = {
    "chain": "extracted macro",
    "offset": "extracted leaves",
    "noise": "extracted macro",
    "opnoise": "extracted leaves",
    "loop": "extracted leaves",
    "step": "extracted macro",
    "psrr": "extracted macro",
    "peaking": "extracted macro",
    "bias": "extracted leaves",
    "model": "model",
    "logic": "RTL and gates",
    "flow": "routed",
    "views": "routed",
}

CORNER_ORDER = ("tt", "ss_cold", "ss_hot", "ff_hot", "fs_hot")


class TableError(Exception):
    pass


def load_rows(config_paths):
    """Locked and project rows by name, with their text, unit and bounds."""
    rows = {}
    for path in config_paths:
        try:
            with open(path, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"{path}: {error}")
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec
    if not rows:
        raise TableError("no [[spec]] rows in " + ", ".join(str(path) for path in config_paths))
    return rows


def load_values(path):
    """Figures by row as (corner, sample, value, unit); a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no values file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not row,where,value,unit")
        for number, record in enumerate(reader, start=2):
            where = (record["where"] or "").split()
            if len(where) not in (1, 3) or (len(where) == 3 and where[1] != "sample"):
                raise TableError(f"{path}:{number}: cannot read where '{record['where']}'")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number: '{record['value']}'")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: not a finite number: '{record['value']}'")
            sample = int(where[2]) if len(where) == 3 else None
            values.setdefault(record["row"], []).append((where[0], sample, value, record["unit"]))
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"≥ {number(low)}"
    if high is not None:
        return f"≤ {number(high)}"
    return "reported"


def summary(spec, figures):
    """Least, typical and greatest figure of one row over its corners and samples."""
    bench = spec["figure"].split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"row {spec['name']}: no netlist known for bench {bench}")
    numbers = [value for _, _, value, _ in figures]
    typical = [value for corner, _, value, _ in figures if corner == "tt"]
    if not typical:
        raise TableError(f"row {spec['name']}: no figure at tt")
    if len(typical) == 1:
        typical_text = number(typical[0])
    else:
        typical_text = f"{number(min(typical))} to {number(max(typical))}"
    corners = sorted({corner for corner, _, _, _ in figures},
                     key=lambda name: CORNER_ORDER.index(name) if name in CORNER_ORDER else 99)
    samples = max(sum(1 for corner, sample, _, _ in figures if corner == name and sample)
                  for name in corners)
    conditions = ", ".join(corners)
    if SOURCES[bench] in ("RTL and gates", "routed"):
        conditions = "one run, no analog corner"
    elif samples:
        conditions += f", {samples} seeds each"
    units = {unit for _, _, _, unit in figures}
    if len(units) != 1:
        raise TableError(f"row {spec['name']}: mixed units {sorted(units)}")
    return {
        "parameter": spec.get("about", spec["name"]),
        "conditions": conditions,
        "min": number(min(numbers)),
        "typ": typical_text,
        "max": number(max(numbers)),
        "unit": spec.get("unit", units.pop()) or "",
        "limit": limit_text(spec),
        "source": SOURCES[bench],
        "stretch": bool(spec.get("stretch")),
    }


def render(rows, values, run):
    missing = [name for name in rows if name not in values]
    unknown = [name for name in values if name not in rows]
    if unknown:
        raise TableError("figures of unknown rows: " + ", ".join(sorted(unknown)))
    lines = [
        f".. Generated by scripts/datasheet_table.py from spec/values.csv of {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Corners",
        "     - Min",
        "     - tt",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Netlist",
    ]
    for name, spec in rows.items():
        if name not in values:
            continue
        entry = summary(spec, values[name])
        limit = entry["limit"]
        if entry["stretch"] and limit != "reported":
            limit += " (stretch)"
        for field in ("parameter", "conditions", "min", "typ", "max", "unit"):
            lines.append(("   * - " if field == "parameter" else "     - ") + entry[field])
        lines.append("     - " + limit)
        lines.append("     - " + entry["source"])
    if missing:
        lines += ["", "Not measured in this run: " + ", ".join(missing) + "."]
    return "\n".join(lines) + "\n"


def markdown_with_netlist(rows, path):
    """signoff's spec/table.md with a column that names each row's netlist."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table file {path}")
    by_text = {spec.get("about", name): spec for name, spec in rows.items()}
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise TableError(f"{path}: not a signoff table")
    out = [lines[0] + " Netlist |", lines[1] + "---|"]
    for number, line in enumerate(lines[2:], start=3):
        cells = line.split("|")
        if len(cells) < 3 or cells[1].strip() not in by_text:
            raise TableError(f"{path}:{number}: no row of the specification reads '{line[:60]}'")
        bench = by_text[cells[1].strip()]["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"{path}:{number}: no netlist known for bench {bench}")
        out.append(f"{line} {SOURCES[bench]} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--markdown", help="write signoff's spec/table.md with a netlist column instead")
    parser.add_argument("--config", action="append", required=True,
                        help="limits or configuration file with [[spec]] rows, in table order")
    parser.add_argument("--run", required=True, help="the run that wrote the values, for the header")
    args = parser.parse_args(argv)
    try:
        if args.markdown:
            text = markdown_with_netlist(load_rows(args.config), args.markdown)
        else:
            text = render(load_rows(args.config), load_values(args.values), args.run)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
