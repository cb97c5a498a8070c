#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_rows.py    datasheet row tables from a sign-off run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent

STROBE_CONFIG = ROOT / "signoff/strobe_dll.toml"
FINE_CONFIG = ROOT / "signoff/fine_line.toml"
LANES_CONFIG = ROOT / "signoff/strobe_lanes.toml"
STROBE_VALUES = ROOT / "build/signoff/strobe_dll/spec/values.csv"
FINE_VALUES = ROOT / "build/signoff/fine_line/spec/values.csv"
LANES_VALUES = ROOT / "build/signoff/strobe_lanes/spec/values.csv"
OUTPUT = ROOT / "doc/datasheet_rows.rst"

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLED = re.compile(r"^(\w+), (\w+) of (\d+) samples$")

GROUPS = {
    "Delay line": "rows of one delay copy",
    "Loop":       "rows of the closed loop and the model",
    "Slave":      "rows of the slave path",
    "Logic":      "rows of dll_ctrl",
    "Power":      "power rows",
    "Byte lanes": "rows of the four byte lanes on one master",
    "Fine line":  "rows of the drawn fine line alone",
    "Own rows":   "rows that the project adds to the specification's",
}
GROUP_OF_BENCH = {
    "line":  "Delay line",
    "loop":  "Loop",
    "model": "Loop",
    "match": "Slave",
    "jitter": "Slave",
    "supply": "Slave",
    "logic": "Logic",
    "flow":  "Logic",
    "lanes": "Byte lanes",
}
# What a row's figure is, where the specification's text reads wider
NOTES = {
    "tracking_wander":    "Read as the spread of the measured strobe edges, which all lie at one slave "
                          "code; between reads the slave moves by one fine step as the master dithers "
                          "(section 4.4).",
    "quarter_error_loop": "Read at the one slave code of the measured strobe edges; at the other code of "
                          "the dither an edge can err by up to one fine step more (section 5.9).",
}

# Figures from the RTL, the routed netlist or the model, not from a deck
NOT_SPICE = {"model": "edge-by-edge model", "logic": "RTL", "flow": "routed netlist"}


class RowsError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

class Config:
    """Specification rows, corners, benches and drawn cells of one configuration."""

    def __init__(self, path, root):
        self.path = pathlib.Path(path)
        self.root = pathlib.Path(root)
        self.kind = None
        self.corners = []
        self.rows = {}
        self.benches = {}
        self.drawn = set()
        self._read(self.path, own=True, seen=set())
        if not self.corners:
            raise RowsError(f"{self.path}: no [[corner]] in the configuration or its includes")

    def _read(self, path, own, seen):
        if path in seen:
            raise RowsError(f"{path}: included twice")
        seen.add(path)
        if not path.is_file():
            raise RowsError(f"no configuration at {path}")
        try:
            data = tomllib.loads(path.read_text(encoding="utf-8"))
        except tomllib.TOMLDecodeError as error:
            raise RowsError(f"{path}: {error}")

        # Included files first, so the locked rows lead
        includes = data.get("include", [])
        for name in [includes] if isinstance(includes, str) else includes:
            self._read(self.root / name, own=False, seen=seen)

        if "limits" in data:
            raise RowsError(f"{path}: a [limits] table would tighten bars that this script does not read")
        if "kind" in data:
            self.kind = data["kind"]
        for corner in data.get("corner", []):
            self.corners.append(corner["name"])

        for spec in data.get("spec", []):
            name = spec.get("name")
            figure = spec.get("figure", "")
            if not name or "." not in figure:
                raise RowsError(f"{path}: [[spec]] row {name!r} has no bench-prefixed figure")
            if name in self.rows:
                raise RowsError(f"{path}: row {name} defined twice")
            self.rows[name] = dict(spec, own=own)

        for bench in data.get("bench", []):
            cells = bench.get("cell", [])
            bench = dict(bench, cell=[cells] if isinstance(cells, str) else list(cells))
            self.benches[bench["name"]] = bench

        library = data.get("library", {})
        cells = data.get("cell", [])
        if library.get("layout"):
            self.drawn.update(library.get("cells", []))
        self.drawn.update(cell["name"] for cell in cells if cell.get("layout"))

    def row_corners(self, name):
        row = self.rows[name]
        corners = row.get("corners", self.corners)
        # Sampled rows run at the typical corner alone
        return corners[:1] if "samples" in row else corners


# ----------------------------------------------------------------------------
# Values of a run
# ----------------------------------------------------------------------------

def read_values(path, config):
    """Values of each row as {corner: value} and, for sampled rows, a statistic."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RowsError(f"no values file at {path}")
    with path.open(newline="", encoding="utf-8") as handle:
        records = list(csv.reader(handle))
    if not records or [field.strip() for field in records[0]] != COLUMNS:
        raise RowsError(f"{path}: header is not {','.join(COLUMNS)}")

    values = {}
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(COLUMNS):
            raise RowsError(f"{path}:{number}: {len(record)} fields, not {len(COLUMNS)}")
        name, where, text, unit, netlist = (field.strip() for field in record)
        if name not in config.rows:
            raise RowsError(f"{path}:{number}: row {name!r} is not defined in {config.path} or its includes")
        row = config.rows[name]
        try:
            value = float(text)
        except ValueError:
            raise RowsError(f"{path}:{number}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise RowsError(f"{path}:{number}: value {text!r} is not finite")
        if unit != row.get("unit", ""):
            raise RowsError(f"{path}:{number}: unit {unit!r} where {name} has {row.get('unit', '')!r}")
        if not netlist:
            raise RowsError(f"{path}:{number}: no netlist")

        entry = values.setdefault(name, {"corners": {}, "sampled": None, "netlist": set()})
        entry["netlist"].add(netlist)
        sampled = SAMPLED.match(where)
        if sampled:
            corner, statistic, count = sampled.group(1), sampled.group(2), int(sampled.group(3))
            if "samples" not in row:
                raise RowsError(f"{path}:{number}: {name} is not a sampled row, but reads {where!r}")
            if statistic != row.get("statistic") or count != row["samples"]:
                raise RowsError(f"{path}:{number}: {where!r} where {name} asks for "
                                f"{row.get('statistic')} of {row['samples']} samples")
            if corner not in config.corners:
                raise RowsError(f"{path}:{number}: unknown corner {corner!r}")
            if entry["sampled"] is None:
                entry["sampled"] = {"corner": corner, "statistic": statistic, "count": count, "values": []}
            entry["sampled"]["values"].append(value)
        elif where in config.corners:
            if where in entry["corners"]:
                raise RowsError(f"{path}:{number}: second value of {name} at {where}")
            entry["corners"][where] = value
        else:
            raise RowsError(f"{path}:{number}: unknown corner {where!r}")
    return values


# ----------------------------------------------------------------------------
# Limits and margins
# ----------------------------------------------------------------------------

def number(value):
    return format(value, ".4g")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "none"
    if low is None:
        return f"≤ {number(high)}{unit}"
    if high is None:
        return f"≥ {number(low)}{unit}"
    if low == -high:
        return f"±{number(high)}{unit}"
    return f"{number(low)} to {number(high)}{unit}"


def margin(row, value):
    """Distance of one value inside its limit, negative outside."""
    distances = []
    if row.get("min") is not None:
        distances.append(value - row["min"])
    if row.get("max") is not None:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def least_margin(row, values):
    margins = [margin(row, value) for value in values]
    margins = [value for value in margins if value is not None]
    return min(margins) if margins else None


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def source(config, row, entry):
    bench_name = row["figure"].split(".", 1)[0]
    if bench_name in NOT_SPICE:
        return f"{bench_name} bench, {NOT_SPICE[bench_name]}"
    bench = config.benches.get(bench_name)
    if bench is None:
        return f"{bench_name} bench, not in the configuration"

    # A drawn block's own configuration says which netlist each value came from
    if config.kind == "analog":
        netlists = entry["netlist"] if entry else set()
        if netlists == {"layout"}:
            return f"{bench_name} bench, extracted {', '.join(sorted(config.drawn))}"
        if netlists == {"schematic"}:
            return f"{bench_name} bench, schematic"
        return f"{bench_name} bench"

    cells = set(bench["cell"])
    if not cells and bench.get("deck"):
        deck = config.root / bench["deck"]
        text = deck.read_text(encoding="utf-8") if deck.is_file() else ""
        cells = {cell for cell in config.drawn if re.search(rf"\b{cell}\b", text)}
    extracted = sorted(cells & config.drawn)
    if extracted:
        return f"{bench_name} bench, extracted {', '.join(extracted)}, other blocks schematic"
    return f"{bench_name} bench, schematic"


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def group_of(config, name, fine):
    row = config.rows[name]
    if fine:
        return "Fine line"
    if row["own"]:
        return "Own rows"
    bench = row["figure"].split(".", 1)[0]
    if row.get("unit") == "mW" and bench != "lanes":
        return "Power"
    if bench not in GROUP_OF_BENCH:
        raise RowsError(f"{config.path}: no datasheet group for row {name} ({row['figure']})")
    return GROUP_OF_BENCH[bench]


def table_row(config, name, values):
    row = config.rows[name]
    entry = values.get(name)
    label = f"``{name}`` {row.get('about', '')}".rstrip()
    if row.get("stretch"):
        label += " (stretch)"
    if name in NOTES:
        label += f". {NOTES[name]}"

    cells, measured, missing = [], [], []
    for corner in config.corners:
        if entry and entry["sampled"] and entry["sampled"]["corner"] == corner:
            sampled = entry["sampled"]
            low, high = min(sampled["values"]), max(sampled["values"])
            cells.append(f"{number(low)} to {number(high)}, {sampled['statistic']} of {sampled['count']} samples")
            measured.extend(sampled["values"])
        elif corner not in config.row_corners(name):
            cells.append("")
        elif entry and corner in entry["corners"]:
            cells.append(number(entry["corners"][corner]))
            measured.append(entry["corners"][corner])
        else:
            cells.append("not measured")
            missing.append(corner)

    least = least_margin(row, measured)
    unit = f" {row['unit']}" if row.get("unit") else ""
    if not measured:
        margin_cell = "not measured"
    elif least is None:
        margin_cell = "no limit"
    else:
        margin_cell = f"{number(least)}{unit}"
        if missing:
            margin_cell += f" (without {', '.join(missing)})"
    return [label, limit_text(row), *cells, margin_cell, source(config, row, entry)]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return lines


def render(configs, run, section):
    """configs: (config, values, fine) in order; returns the text of the row file."""
    grouped = {group: [] for group in GROUPS}
    corners = None
    for config, values, fine in configs:
        if corners is None:
            corners = config.corners
        elif config.corners != corners:
            raise RowsError(f"{config.path}: corners {config.corners} differ from {corners}")
        for name in config.rows:
            grouped[group_of(config, name, fine)].append(table_row(config, name, values))

    lines = [f".. generated by doc/datasheet_rows.py from the {run}; do not edit by hand", ""]
    header = ["Row", "Limit", *corners, "Margin", "Source"]
    widths = [34, 11, *([9] * len(corners)), 10, 19]
    number_in_section = 0
    for group in GROUPS:
        if not grouped[group]:
            continue
        number_in_section += 1
        title = f"{section}.{number_in_section} {group}"
        lines += [title, "-" * len(title), ""]
        lines.append(f"The table below lists the {GROUPS[group]}, with their values from the {run}.")
        lines.append("")
        lines += list_table(header, grouped[group], widths)
        lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet row tables from a sign-off run.")
    parser.add_argument("--run", required=True, help='name of the run, e.g. "whole .ci/run of commit abc1234"')
    parser.add_argument("--strobe-values", default=STROBE_VALUES)
    parser.add_argument("--fine-values", default=FINE_VALUES)
    parser.add_argument("--strobe-config", default=STROBE_CONFIG)
    parser.add_argument("--fine-config", default=FINE_CONFIG)
    parser.add_argument("--lanes-values", default=LANES_VALUES)
    parser.add_argument("--lanes-config", default=LANES_CONFIG)
    parser.add_argument("--root", default=str(ROOT), help="folder that include paths are relative to")
    parser.add_argument("--section", default="5", help="datasheet section that holds the tables")
    parser.add_argument("-o", "--output", default=OUTPUT)
    args = parser.parse_args(argv)

    root = pathlib.Path(args.root)
    try:
        strobe = Config(args.strobe_config, root)
        fine = Config(args.fine_config, root)
        lanes = Config(args.lanes_config, root)
        text = render([(strobe, read_values(args.strobe_values, strobe), False),
                       (lanes, read_values(args.lanes_values, lanes), False),
                       (fine, read_values(args.fine_values, fine), True)], args.run, args.section)
    except RowsError as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(text, encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
