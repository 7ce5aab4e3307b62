#!/usr/bin/env python3
# ============================================================================
# datasheet_tables.py  Datasheet tables from one signoff run
# ============================================================================

import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
OUT    = Path("doc/datasheet_tables.rst")

# Netlist words of values.csv. A bench that holds any undrawn block writes
# schematic. Under kind models, configured means every block ran extracted.
NETLISTS = {
    "schematic":  "schematic",
    "configured": "extracted",
    "layout":     "extracted",
}

# Benches that simulate no netlist of the configuration
BENCH_SOURCES = {
    "model": "model",
    "logic": "RTL",
    "flow":  "routed netlist",
}

NO_FLOW = ("The sequencer's routed area and cell count are not given, because this run holds "
           "no report of the flow.")


class DatasheetError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Row:
    name: str
    config: str
    specified: bool
    about: str = ""
    figure: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = ()
    samples: int = 0
    statistic: str = "worst"
    drawn: tuple = ()

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def has_limit(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        sides = [value - self.min] if self.min is not None else []
        sides += [self.max - value] if self.max is not None else []
        return min(sides, default=0.0)


@dataclass
class Figure:
    corner: str
    value: float
    netlist: str


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable as TOML ({error})") from None


def spec_rows(entries, config, specified, path):
    rows = []
    for entry in entries:
        if "name" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row has no name")
        row = Row(entry["name"], config, specified,
                  about=entry.get("about", ""), figure=entry.get("figure", ""), unit=entry.get("unit", ""),
                  min=entry.get("min"), max=entry.get("max"), stretch=entry.get("stretch", False),
                  corners=tuple(entry.get("corners", ())), samples=entry.get("samples", 0),
                  statistic=entry.get("statistic", "worst"))
        rows.append(row)
    return rows


def load_config(path):
    """(name, corners, rows): the included files hold the specification, the file itself the design rows."""
    path = Path(path)
    settings = read_toml(path)
    name = settings.get("name", path.stem)
    included = settings.get("include", [])
    corners, rows = [], []

    for other in [included] if isinstance(included, str) else included:
        limits = read_toml(other)
        corners += [Corner(entry["name"], entry.get("process", ""), entry.get("vdd"), entry.get("temp"))
                    for entry in limits.get("corner", [])]
        rows += spec_rows(limits.get("spec", []), name, True, other)

    corners += [Corner(entry["name"], entry.get("process", ""), entry.get("vdd"), entry.get("temp"))
                for entry in settings.get("corner", [])]
    rows += spec_rows(settings.get("spec", []), name, False, path)
    if not corners:
        raise DatasheetError(f"{path}: neither it nor its included files hold a [[corner]]")

    held = drawn_cells_of_benches(settings, path)
    for row in rows:
        row.drawn = held.get(row.bench, ())

    known = {corner.name for corner in corners}
    seen = set()
    for row in rows:
        if row.name in seen:
            raise DatasheetError(f"{path}: row {row.name} is given twice")
        seen.add(row.name)
        if unknown := [corner for corner in row.corners if corner not in known]:
            raise DatasheetError(f"{path}: row {row.name} names the unknown corner {', '.join(unknown)}")
    return name, corners, rows


def drawn_cells(settings):
    library = settings.get("library", {})
    cells = set(library.get("cells", []))
    if library.get("layout"):
        return cells
    return {entry["name"] for entry in settings.get("cell", []) if entry.get("layout")}


def instantiated(deck, depth=2):
    """Subcircuit names that a deck and the cell files it includes instantiate."""
    deck = Path(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck}: deck not found")
    names = set()
    text = re.sub(r"\n\s*\+", " ", deck.read_text(errors="replace"))
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".include" and len(words) > 1 and depth > 0:
            included = (deck.parent / words[1].strip('"')).resolve()
            if included.is_file():
                names |= instantiated(included, depth - 1)
        elif words[0][0] in "xX":
            positional = [word for word in words if "=" not in word]
            names.add(positional[-1].lower())
    return names


def drawn_cells_of_benches(settings, path):
    """{bench: drawn cells that it simulates}, from its cell list or, for a deck, its instances."""
    drawn = drawn_cells(settings)
    held = {}
    for bench in settings.get("bench", []):
        if "cell" in bench:
            cells = bench["cell"]
            names = {cells} if isinstance(cells, str) else set(cells)
        elif "deck" in bench:
            names = instantiated(bench["deck"])
        else:
            names = set()
        held[bench["name"]] = tuple(sorted(names & drawn))
    return held


def merge_corners(groups):
    merged = {}
    for corners in groups:
        for corner in corners:
            if corner.name in merged and merged[corner.name] != corner:
                raise DatasheetError(f"corner {corner.name} differs between the configurations")
            merged.setdefault(corner.name, corner)
    return list(merged.values())


def required_corners(row, corners):
    if row.corners:
        return list(row.corners)
    if row.samples:
        typical = [corner.name for corner in corners if corner.process == "tt"]
        return typical[:1]
    return [corner.name for corner in corners]


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def read_values(path, rows, corners):
    """{row name: [Figure]} from one values.csv. Every line must name a known row and corner."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; give the spec/values.csv of a signoff run")
    by_name = {row.name: row for row in rows}
    corner_names = {corner.name for corner in corners}
    figures = {}

    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines:
        raise DatasheetError(f"{path}: empty file, with no header {','.join(HEADER)}")
    if lines[0] != HEADER:
        raise DatasheetError(f"{path}: header is {','.join(lines[0])}, not {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        name, place, text, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{where}: row {name} is in no [[spec]] of its configuration")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value {text!r} of row {name} is not a finite number")
        if unit != row.unit:
            raise DatasheetError(f"{where}: row {name} is in {unit!r} here and in {row.unit!r} in its configuration")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        corner = place.replace(",", " ").split()[0] if place.strip() else ""
        if corner not in corner_names:
            raise DatasheetError(f"{where}: {place!r} names no corner of the configuration")
        figures.setdefault(name, []).append(Figure(corner, value, netlist))
    return figures


def read_pending(path):
    if path is None:
        return []
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    keys = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def is_pending(row, keys):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(row.config, parts[0]) or parts[1] != "spec":
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2]):
            return True
    return False


# ----------------------------------------------------------------------------
# Table cells
# ----------------------------------------------------------------------------

def number_text(value, digits=4):
    if abs(value) >= 1:
        digits = max(digits, int(math.log10(abs(value))) + 1)
    text = f"{value:.{digits}g}"
    return "0" if text == "-0" else text


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    low, high = (None if bar is None else number_text(bar, 7) for bar in (row.min, row.max))
    if low and high:
        return f"{low} to {high}{unit}"
    if high:
        return f"at most {high}{unit}"
    if low:
        return f"at least {low}{unit}"
    return "no limit"


def corner_cell(row, values):
    """(text, missed) for the figures of one row at one corner."""
    missed = any(row.margin(value) < 0 for value in values)
    if len(values) > 1 and (row.statistic == "3sigma" or not row.has_limit):
        text = f"{number_text(min(values))} to {number_text(max(values))}"
    else:
        text = number_text(min(values, key=row.margin))
    return text + "\\*" * missed, missed


def netlist_text(row, figures):
    if row.bench in BENCH_SOURCES:
        return BENCH_SOURCES[row.bench]
    if not figures:
        return "not run"
    if "core" in row.drawn:
        return "extracted core"
    if row.drawn:
        return "extracted pads"
    words = dict.fromkeys(NETLISTS[figure.netlist] for figure in figures)
    return ", ".join(words)


def table_line(row, figures, corners, pending):
    """Cells of one row: label, limit, netlist, one a corner, status."""
    wanted = required_corners(row, corners)
    cells, missed, absent = [], False, False
    for corner in corners:
        values = [figure.value for figure in figures if figure.corner == corner.name]
        if values:
            text, miss = corner_cell(row, values)
            missed |= miss
        elif corner.name in wanted:
            text, absent = "not run", True
        else:
            text = "n/a"
        cells.append(text)

    if missed:
        status = "missed"
    elif absent:
        status = "not run"
    elif not row.has_limit:
        status = "measured"
    else:
        status = "met"
    status += ", pending" * is_pending(row, pending)

    label = (row.about or row.name) + f" (``{row.name}``)" + ", stretch" * row.stretch
    return [label, limit_text(row), netlist_text(row, figures), *cells, status]


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

def list_table(title, header, lines, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    return text + [""]


def flow_sentence(area, cells):
    if area is None and cells is None:
        return NO_FLOW
    if area is None or cells is None:
        raise DatasheetError("--flow-area and --flow-cells go together")
    if not (math.isfinite(area) and area > 0 and cells > 0):
        raise DatasheetError(f"--flow-area {area} and --flow-cells {cells} must be positive")
    return f"The routed sequencer covers {number_text(area)} µm² and holds {cells} standard cells."


def render(run, plot_run, corners, rows, figures, pending, flow):
    header = ["Row", "Limit", "Netlist", *[corner.name for corner in corners], "Status"]
    widths = [34, 12, 10, *[8] * len(corners), 10]
    specified = [table_line(row, figures.get((row.config, row.name), []), corners, pending)
                 for row in rows if row.specified]
    design = [table_line(row, figures.get((row.config, row.name), []), corners, pending)
              for row in rows if not row.specified]

    text = [
        ".. Generated by doc/datasheet_tables.py from the spec/values.csv files of one signoff run; do not edit.",
        "",
        f".. |plot_run| replace:: {plot_run}",
        f".. |flow_area| replace:: {flow}",
        "",
        f"The table below gives every row of the specification at each corner, from the {run}.",
        "",
        *list_table("Specification rows", header, specified, widths),
    ]
    if design:
        text += [
            "The design's own rows, from the same run, are given in the next table.",
            "",
            *list_table("Design rows", header, design, widths),
        ]
    return "\n".join(text)


def build(run, pairs, pending_path=None, plot_run=None, flow_area=None, flow_cells=None):
    if not run.strip():
        raise DatasheetError("--run needs the run's name, e.g. 'CI run of commit abc1234 on 2026-12-23'")
    flow = flow_sentence(flow_area, flow_cells)
    loaded = [load_config(config) for config, _ in pairs]
    corners = merge_corners(corners for _, corners, _ in loaded)
    rows, figures = [], {}
    for (name, _, own), (_, values) in zip(loaded, pairs):
        for row, found in read_values(values, own, corners).items():
            figures[(name, row)] = found
        rows += own
    return render(run, plot_run or run, corners, rows, figures, read_pending(pending_path), flow)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables from one signoff run")
    parser.add_argument("--run", required=True, help="name of the run, e.g. 'CI run of commit abc1234 on 2026-12-23'")
    parser.add_argument("--values", nargs=2, action="append", required=True, metavar=("CONFIG", "CSV"),
                        help="a configuration and the spec/values.csv that its run wrote")
    parser.add_argument("--pending", help="signoff/pending, whose rows are marked")
    parser.add_argument("--plot-run", help="name of the run that made the plots (default: --run)")
    parser.add_argument("--flow-area", type=float, help="routed area of the sequencer in um2")
    parser.add_argument("--flow-cells", type=int, help="standard cells of the routed sequencer")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)

    try:
        text = build(args.run, args.values, args.pending, args.plot_run, args.flow_area, args.flow_cells)
    except DatasheetError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"datasheet_tables: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
