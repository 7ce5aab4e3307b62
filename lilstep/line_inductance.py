#!/usr/bin/env python3
# ============================================================================
# line_inductance.py  rf bench with the line's own inductance
# ============================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lilstep.core import BenchError  # noqa: E402

CONFIG      = "signoff/lilstep.toml"
CORE_GDS    = ROOT / "build" / "gds" / "core.gds"
CORE_FILE   = ROOT / "cells" / "core.spice"
MODEL_FILE  = ROOT / "models" / "inductor2.spice"
OUT         = ROOT / "build" / "line_inductance"

MU0         = 4e-7 * math.pi
LINE_LAYER  = (134, 0)      # TopMetal2
LINE_PIN    = (134, 2)
LINE_BAND   = 0.1           # half height of the band along y = 0 that finds the line
LINE_WIDTH  = 2e-6
FIGURES     = ["il_ref_6g_db", "s11_worst_db", "s22_worst_db", "err_4_db", "err_8_db", "err_16_db",
               "err_31p75_db", "phase_worst_6g_deg", "err_16_8g_db"]


# ----------------------------------------------------------------------------
# Estimates
# ----------------------------------------------------------------------------

def bar_inductance(length, width, thickness):
    """Partial self-inductance of a straight rectangular bar, in H (Grover, "Inductance
    Calculations", chapter 20): mu0 l / 2 pi (ln(2l / (w + t)) + 1/2 + (w + t) / 3l)."""
    if min(length, width, thickness) <= 0:
        raise BenchError(f"bar of {length:g} x {width:g} x {thickness:g} m has no inductance")
    girth = width + thickness
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / girth) + 0.5 + girth / (3 * length))


def strip_resistance(length, width, sheet, thickness, frequency):
    """DC and AC resistance of a strip, with the skin depth's share of the thickness."""
    depth = math.sqrt(sheet * thickness / (math.pi * frequency * MU0))
    effective = depth * (1 - math.exp(-thickness / depth))
    dc = sheet * length / width
    return dc, dc * thickness / effective


def model_constants(path=None):
    """TopMetal2 sheet resistance, thickness and the AC frequency from the inductor model."""
    path = path or MODEL_FILE
    text = Path(path).read_text() if Path(path).is_file() else ""
    found = {}
    for name in ("rsheet", "thick", "fq"):
        match = re.search(rf"(?m)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise BenchError(f"{path}: no .param {name}")
        found[name] = float(match[1])
    return found


def collinear_mutual(first, second, gap):
    """Mutual inductance of two filaments in line, a gap apart, in H (Grover, "Inductance
    Calculations", chapter 2)."""
    if min(first, second) <= 0 or gap < 0:
        raise BenchError(f"filaments of {first:g} and {second:g} m, {gap:g} m apart, cannot be coupled")

    def term(length):
        return length * math.log(length) if length > 0 else 0.0
    return MU0 / (4 * math.pi) * (term(first + second + gap) - term(first + gap) - term(second + gap) + term(gap))


def piece_inductances(pieces, width, thickness):
    """Inductance of each straight piece of the line, (start, end) in m: its own partial
    inductance and its mutual inductance to every other piece, which all carry the line's current."""
    found = []
    for index, (start, end) in enumerate(pieces):
        total = bar_inductance(end - start, width, thickness)
        for other, (other_start, other_end) in enumerate(pieces):
            if other != index:
                gap = max(other_start - end, start - other_end)
                total += collinear_mutual(end - start, other_end - other_start, max(gap, 0.0))
        found.append(total)
    return found


def edges(own):
    """Half of each cell's value at each of its edges: [rfin, between cells 1 and 2, ..., rfout]."""
    if not own or any(value < 0 for value in own):
        raise BenchError(f"values {own} cannot be put at the cells' edges")
    return [own[0] / 2] + [(left + right) / 2 for left, right in zip(own, own[1:])] + [own[-1] / 2]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def line_pieces(gds=CORE_GDS):
    """[(cell, [(start, end) in um])] of the TopMetal2 line along y = 0 from rfin to rfout. Each
    cell's share runs between its port pins, and a gap that the core bridges is split halfway."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise BenchError(f"{gds} does not exist; run make gds")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("core")
    if top is None:
        raise BenchError(f"{gds} holds no cell core")
    layer = layout.find_layer(*LINE_LAYER)
    pin = layout.find_layer(*LINE_PIN)
    if layer is None or pin is None:
        raise BenchError(f"{gds} has no TopMetal2 or no TopMetal2 pins")
    band = round(LINE_BAND / layout.dbu)
    whole = top.bbox()
    line = db.Region(top.begin_shapes_rec(layer)) & db.Region(db.Box(whole.left, -band, whole.right, band))
    if line.is_empty():
        raise BenchError(f"{gds}: the core has no line along y = 0")

    cells = []
    for instance in top.each_inst():
        ports = db.Region(instance.cell.begin_shapes_rec(pin)).transformed(instance.cplx_trans)
        if ports.is_empty():
            raise BenchError(f"{gds}: {instance.cell.name} has no TopMetal2 pins")
        cells.append((ports.bbox().left, ports.bbox().right, instance.cell.name))
    cells.sort()
    cuts = [line.bbox().left] + [(right + following[0]) // 2 for (_, right, _), following in zip(cells, cells[1:])]
    cuts.append(line.bbox().right)
    found = []
    for (_, _, name), low, high in zip(cells, cuts, cuts[1:]):
        share = (line & db.Region(db.Box(low, -band, high, band))).merged()
        found.append((name, sorted((polygon.bbox().left * layout.dbu, polygon.bbox().right * layout.dbu)
                                   for polygon in share.each())))
    return found


def core_order(path=CORE_FILE):
    """[(instance line words)] of the core's two-ports from rfin to rfout."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(r"(?ims)^\s*\.subckt\s+core\b[^\n]*\n(.*?)^\s*\.ends", text)
    if not body:
        raise BenchError(f"{path}: no subcircuit core")
    lines = [line.split(";")[0].split() for line in body[1].splitlines()]
    lines = [words for words in lines if words and words[0][0].lower() == "x"]
    starting = {words[1]: words for words in lines}
    order, node = [], "rfin"
    while node != "rfout":
        if node not in starting or len(order) == len(lines):
            raise BenchError(f"{path}: nothing continues the core from {node}")
        order.append(starting[node])
        node = starting[node][2]
    return order


def core_with_line(order, header, inductances, resistances):
    """The core's text with a series L and R at the rfin end, between every two cells and at rfout."""
    lines = [header, ""]
    node = "rfin"
    for index, words in enumerate(order + [None]):
        after = f"line{index}" if words is not None else "rfout"
        dc, ac = resistances[index]
        lines += [f"Lline{index} {node} line{index}r {inductances[index]:.5g}",
                  f"Rline{index} line{index}r {after} r={dc:.5g} ac={ac:.5g}"]
        if words is not None:
            lines.append(" ".join([words[0], after, f"out{index}"] + words[3:]))
            node = f"out{index}"
    return lines + [".ends core", ""]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_vdd(header):
    match = re.search(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text())
    if not match:
        raise BenchError(f"{header}: no .param vdd")
    return match[1]


def rf_figures(text):
    found = dict(re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)$", text))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"rf printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in FIGURES}


def run_corner(corner, constants):
    # signoff sim exits 1 when a row is missed, which is no failure of the run
    signoff = subprocess.run(["signoff", "sim", CONFIG, "rf", "--corner", corner], cwd=ROOT,
                             capture_output=True, text=True)
    printed = re.search(rf"(?m)^rf {re.escape(corner)}: (.*)$", signoff.stdout)
    if not printed:
        raise BenchError(f"signoff sim printed no rf figures at {corner}")
    plain = rf_figures("\n".join(item.replace("=", " = ") for item in printed[1].split(", ")))
    signed = ROOT / "build" / "signoff" / "lilstep.sim.rf" / "spec" / "rf" / corner

    folder = OUT / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    shutil.copy(signed / "header.spice", header)

    cells = line_pieces()
    order = core_order()
    names = [words[-1].lower() for words in order]
    if [name for name, _ in cells] != names:
        raise BenchError(f"drawn cells {[name for name, _ in cells]} differ from the core's {names}")
    pieces = [(start * 1e-6, end * 1e-6) for _, spans in cells for start, end in spans]
    owner = [index for index, (_, spans) in enumerate(cells) for _ in spans]
    each = piece_inductances(pieces, LINE_WIDTH, constants["thick"])
    own_h = [sum(value for value, cell in zip(each, owner) if cell == index) for index in range(len(cells))]
    own_m = [sum(end - start for (start, end), cell in zip(pieces, owner) if cell == index)
             for index in range(len(cells))]
    inductances = edges(own_h)
    resistances = [strip_resistance(length, LINE_WIDTH, constants["rsheet"], constants["thick"], constants["fq"])
                   if length > 0 else (0.0, 0.0) for length in edges(own_m)]
    total = sum(each)

    # The signed-off netlist's extracted core gives way to the pads' own
    # extractions strung through the line, once with no line at all, so that
    # the change from the core extracted whole shows apart.
    text = (signed / "cells.spice").read_text()
    text = re.sub(r"(?ims)^\s*\.subckt\s+core\b.*?^\s*\.ends[^\n]*\n", "", text)
    core_header = re.search(r"(?im)^\s*\.subckt\s+core\b[^\n]*(?:\n\+[^\n]*)*", CORE_FILE.read_text())[0]
    strung = {}
    for variant, scale in (("pads", 0.0), ("line", 1.0)):
        run_folder = folder / variant
        run_folder.mkdir()
        netlist = run_folder / "cells.spice"
        lines = core_with_line(order, core_header, [scale * value for value in inductances],
                               [(max(scale * dc, 1e-6), max(scale * ac, 1e-6)) for dc, ac in resistances])
        netlist.write_text(text + "\n" + "\n".join(lines))

        # The .spiceinit of signoff's run loads the kit's OSDI models
        env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "build" / "signoff" / "lilstep.sim.rf" / "spice"),
                   SIGNOFF_DIR=str(run_folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                   SIGNOFF_CORNER=corner, SIGNOFF_VDD=read_vdd(header))
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "rf.py")], env=env, cwd=ROOT,
                             capture_output=True, text=True)
        (run_folder / "rf.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise BenchError(f"rf on the strung pads ({variant}) failed at {corner}; see {run_folder / 'rf.log'}")
        strung[variant] = rf_figures(run.stdout)
    return plain, strung["pads"], strung["line"], total, sum(own_m)


def main(argv=None):
    parser = argparse.ArgumentParser(description="rf bench with the line's own inductance estimated")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        constants = model_constants()
        rows = []
        for corner in args.corners:
            plain, pads, with_line, total, length = run_corner(corner, constants)
            print(f"{corner}: line {length * 1e6:.0f} um, {total * 1e9:.3f} nH")
            for name in FIGURES:
                rows.append(f"{corner:8} {name:20} {plain[name]:9.4f} {pads[name]:9.4f} {with_line[name]:9.4f} "
                            f"{with_line[name] - pads[name]:+8.4f}")
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"line_inductance: {error}", file=sys.stderr)
        return 1
    print(f"{'corner':8} {'figure':20} {'core':>9} {'pads':>9} {'line':>9} {'change':>8}")
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
