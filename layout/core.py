# ============================================================================
# core.py  Drawn attenuator core from the SG13G2 PCells
# ============================================================================

import math
import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     1,  "GatPoly":   5,  "Cont":      6,  "nSD":       7,
    "Metal1":    8,  "Metal2":   10,  "pSD":      14,  "Via1":     19,
    "Via2":     29,  "Metal3":   30,  "NWell":    31,  "nBuLay":   32,
    "Via3":     49,  "Metal4":   50,  "Via4":     66,  "Metal5":   67,
    "TopVia1": 125,  "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
DRAWING, PIN, LABEL = 0, 2, 25
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def layer(self, name, purpose=DRAWING):
        return self.layout.layer(LAYERS[name], purpose)

    def cell(self, name):
        return self.layout.create_cell(name)

    def rect(self, cell, name, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(self.layer(name)).insert(box)
        return box

    def wire(self, cell, name, width, points):
        """Manhattan path drawn as one rectangle a segment, ends extended by half the width."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect(cell, name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def place(self, cell, device, params, x=0.0, y=0.0, rotation=0, mirror=False):
        variant = self.layout.create_cell(device, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        cell.insert(db.DCellInstArray(variant.cell_index(), trans))
        return variant, trans

    def put(self, cell, child, x=0.0, y=0.0, rotation=0, mirror=False):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))))

    def via(self, cell, x, y, bottom, top, columns=1, rows=1, top1=(1, 1), top2=(1, 1)):
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": top1[0], "vt1_rows": top1[1], "vt2_columns": top2[0], "vt2_rows": top2[1]}
        return self.place(cell, "via_stack", params, x, y)

    def port(self, cell, name, text, x1, y1, x2, y2):
        """A port: its metal, the same shape on the pin layer and the net name on the label layer."""
        self.rect(cell, name, x1, y1, x2, y2)
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(self.layer(name, PIN)).insert(box)
        cell.shapes(self.layer(name, LABEL)).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))

    def write(self, cell, path):
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        self.layout.write(path, options)


# ----------------------------------------------------------------------------
# Common pieces
# ----------------------------------------------------------------------------

MOS_PITCH   = 0.51     # finger pitch of the kit's MOS PCells
MOS_EDGE    = 0.30     # diffusion beyond the outer fingers, both ends together
POLY_EXTEND = 0.18


def rows_between(length, pitch, cut, enclosure):
    return max(1, int((length - 2 * enclosure + pitch - cut) / pitch + 1e-9))


def stack_to_top(drawing, cell, x, y1, y2, columns=2):
    """Via stack from Metal1 to TopMetal2 filling the span y1..y2 at x."""
    length = y2 - y1
    rows = rows_between(length, 0.41, 0.19, 0.05)
    top1 = rows_between(length, 0.84, 0.42, 0.10)
    top2 = rows_between(length, 1.96, 0.90, 0.50)
    drawing.via(cell, x, (y1 + y2) / 2, "Metal1", "TopMetal2", columns, rows, (1, top1), (1, top2))


def contacts(drawing, cell, x1, y1, x2, y2):
    """Contact array filling a box, 0.16 um cuts at 0.34 um pitch."""
    columns = max(1, int((x2 - x1 - 0.16) / 0.34 + 1e-9) + 1)
    rows = max(1, int((y2 - y1 - 0.16) / 0.34 + 1e-9) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * 0.17
    y0 = (y1 + y2) / 2 - (rows - 1) * 0.17
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * 0.34, y0 + j * 0.34
            drawing.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap(drawing, cell, x1, y1, x2, y2, well=False):
    """A drawn substrate tie (p+) or, with well, an n-well tie with its NWell.
    The PCell ties are extracted by the kit's LVS deck as devices of their own,
    so plain diffusion is drawn instead."""
    drawing.rect(cell, "Activ", x1, y1, x2, y2)
    if well:
        drawing.rect(cell, "NWell", x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)
    else:
        drawing.rect(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    contacts(drawing, cell, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    drawing.rect(cell, "Metal1", x1 + 0.02, y1 + 0.02, x2 - 0.02, y2 - 0.02)


def rppd(width, length):
    return {"w": f"{width}u", "l": f"{length}u", "b": 0, "ps": "0.18u"}


def rppd_heads(x, y, width, length):
    """Centres of the two Metal1 heads of an unrotated rppd PCell placed at (x, y)."""
    return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)


# ----------------------------------------------------------------------------
# Isolated series switch
# ----------------------------------------------------------------------------
# The isolbox is turned by 90 degrees, so that its p-well is 9.9 um wide and
# the switch's fingers run along x. Even diffusion strips join the a bus at
# the left, odd ones the b bus at the right, and both buses rise to TopMetal2
# in one via stack each. The p-well tie sits above the fingers and the gate
# is contacted below them.

ISO_WIDTH   = 12.0
ISO_WELL    = 1.05
HOLE        = ISO_WIDTH - 2 * ISO_WELL
WELL_LENGTH = 100.0


# A compact switch sits at the top of its p-well, next to the line. Its buses
# stop at Metal5 and rise to TopMetal2 over their upper RISE_LENGTH only, so
# that less of the line's metal looks past the well to the substrate.
RISE_LENGTH = 6.0


def switch_rows(fingers, iso_length, compact):
    """(bottom of the fingers, their span) in the cell."""
    span = fingers * MOS_PITCH + MOS_EDGE
    if not compact:
        return 1.2, span
    return snap(iso_length - 2 * ISO_WELL - span - 2.28), span


def switch_cell(drawing, name, width, fingers, iso_length, compact=False):
    cell = drawing.cell(name)
    finger = width / fingers
    yd, span = switch_rows(fingers, iso_length, compact)

    # isolbox, p-well at x 0..9.9, y 0..hole
    drawing.place(cell, "isolbox", {"w": f"{ISO_WIDTH}u", "l": f"{iso_length}u", "cont_ring": "O"},
                  HOLE, 0.0, rotation=90)

    # switch
    xa = snap((HOLE - finger) / 2)
    drawing.place(cell, "nmos", {"w": f"{width}u", "l": "0.13u", "ng": fingers},
                  xa + finger, yd, rotation=90)
    a_bus = (xa - 1.5, xa - 0.25)
    b_bus = (xa + finger + 0.25, xa + finger + 1.5)
    drawing.rect(cell, "Metal1", a_bus[0], yd, a_bus[1], yd + span)
    drawing.rect(cell, "Metal1", b_bus[0], yd, b_bus[1], yd + span)
    for strip in range(fingers + 1):
        y = yd + 0.07 + strip * MOS_PITCH
        if strip % 2 == 0:
            drawing.rect(cell, "Metal1", a_bus[0], y, xa + 0.1, y + 0.16)
        else:
            drawing.rect(cell, "Metal1", xa + finger - 0.1, y, b_bus[1], y + 0.16)
    rise = yd + span - RISE_LENGTH if compact else yd
    for bus in (a_bus, b_bus):
        if compact:
            # lower stack apart from the upper one, so that their cuts keep their space
            low = rise - 0.25
            drawing.via(cell, sum(bus) / 2, (yd + low) / 2, "Metal1", "Metal5", 2, rows_between(low - yd, 0.41, 0.19, 0.05))
            for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
                drawing.rect(cell, metal, bus[0], low - 0.5, bus[1], rise + 0.5)
        stack_to_top(drawing, cell, sum(bus) / 2, rise, yd + span)

    # gate bar and contact
    top_finger = yd + 0.34 + (fingers - 1) * MOS_PITCH + 0.13
    drawing.rect(cell, "GatPoly", xa - POLY_EXTEND - 0.3, yd - 0.75, xa - POLY_EXTEND, top_finger)
    gate = (xa - POLY_EXTEND - 0.15, yd - 0.6)
    drawing.via(cell, *gate, "GatPoly", "Metal1")
    drawing.via(cell, *gate, "Metal1", "Metal2")
    drawing.rect(cell, "Metal1", gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, gate[1] + 0.15)
    drawing.wire(cell, "Metal2", 0.3, [gate, (-2.0, gate[1])])
    drawing.port(cell, "Metal2", "gs", -2.3, gate[1] - 0.15, -1.7, gate[1] + 0.15)

    # p-well tie, led out to the right over the ring
    tie_y = yd + span + 0.5
    tap(drawing, cell, 1.0, tie_y, HOLE - 1.0, tie_y + 0.78)
    tie = (HOLE / 2, tie_y + 0.39)
    drawing.via(cell, *tie, "Metal1", "Metal2", 4, 1)
    pw_x = HOLE + ISO_WELL + 0.8
    well_top = -3.0
    pw_res = HOLE - 1.0
    dnw_res = HOLE - 4.0
    drawing.wire(cell, "Metal2", 0.3, [tie, (pw_x, tie[1]), (pw_x, well_top + 0.3), (pw_res + 0.25, well_top + 0.3)])

    # well resistors, 52 kohm each
    for x, net, foot in ((pw_res, "pw", "vss"), (dnw_res, "dnw", "vdd")):
        drawing.place(cell, "rppd", rppd(0.5, WELL_LENGTH), x, well_top - WELL_LENGTH)
        bottom, top = rppd_heads(x, well_top - WELL_LENGTH, 0.5, WELL_LENGTH)
        drawing.port(cell, "Metal1", foot, x + 0.02, bottom[1] - 0.15, x + 0.48, bottom[1] + 0.15)
    drawing.via(cell, pw_res + 0.25, well_top + 0.28, "Metal1", "Metal2")
    drawing.port(cell, "Metal2", "pw", pw_x - 0.15, well_top + 2.0, pw_x + 0.15, well_top + 2.6)

    # deep n-well tie from the ring's lower side
    drawing.wire(cell, "Metal1", 0.46, [(dnw_res + 0.25, -0.54), (dnw_res + 0.25, well_top + 0.28)])
    drawing.port(cell, "Metal1", "dnw", dnw_res, -2.0, dnw_res + 0.5, -1.6)

    # substrate tie for vss
    sub_y = well_top - WELL_LENGTH - 2.0
    tap(drawing, cell, pw_res - 0.14, sub_y - 2.0, pw_res + 0.64, sub_y)
    drawing.wire(cell, "Metal1", 0.46, [(pw_res + 0.25, sub_y), (pw_res + 0.25, well_top - WELL_LENGTH - 0.28)])

    # RF ports on the bus plates
    middle = (rise + yd + span) / 2
    drawing.port(cell, "TopMetal2", "a", sum(a_bus) / 2 - 1.0, middle - 1.0, sum(a_bus) / 2 + 1.0, middle + 1.0)
    drawing.port(cell, "TopMetal2", "b", sum(b_bus) / 2 - 1.0, middle - 1.0, sum(b_bus) / 2 + 1.0, middle + 1.0)
    return cell


# ----------------------------------------------------------------------------
# Small transistors
# ----------------------------------------------------------------------------
# Fingers stand upright. A poly bar below them joins the gates, contacted at
# its left end. Even diffusion strips rise to a Metal1 bus above the device,
# odd strips drop to a bus below it.

def mos(drawing, cell, device, width, fingers, x, y, top_bus=True, bottom_bus=True):
    finger = width / fingers
    drawing.place(cell, device, {"w": f"{width}u", "l": "0.13u", "ng": fingers}, x, y)
    strips = [x + 0.15 + k * MOS_PITCH for k in range(fingers + 1)]
    first, last = x + 0.34, x + 0.47 + (fingers - 1) * MOS_PITCH
    drawing.rect(cell, "GatPoly", x - 0.6, y - 0.48, last, y - POLY_EXTEND)
    gate = (x - 0.45, y - 0.33)
    drawing.via(cell, *gate, "GatPoly", "Metal1")
    drawing.rect(cell, "Metal1", gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, gate[1] + 0.15)
    even, odd = strips[0::2], strips[1::2]
    top = (y + finger + 0.6)
    bottom = (y - 1.0)
    if top_bus:
        for sx in even:
            drawing.rect(cell, "Metal1", sx - 0.08, y + finger - 0.1, sx + 0.08, top)
        drawing.rect(cell, "Metal1", even[0] - 0.08, top - 0.2, even[-1] + 0.08, top + 0.2)
    if bottom_bus:
        for sx in odd:
            drawing.rect(cell, "Metal1", sx - 0.08, bottom, sx + 0.08, y + 0.1)
        drawing.rect(cell, "Metal1", odd[0] - 0.08, bottom - 0.2, odd[-1] + 0.08, bottom + 0.2)
    return {"gate": gate, "even": even, "odd": odd, "top": top, "bottom": bottom,
            "right": x + fingers * MOS_PITCH + MOS_EDGE}


def via_chain(drawing, cell, x, y, bottom, top):
    """Single vias from one metal to another, stacked at one point."""
    metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    drawing.via(cell, x, y, bottom, top)
    for name in metals[metals.index(bottom):metals.index(top) + 1]:
        drawing.rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ----------------------------------------------------------------------------
# Control buffers
# ----------------------------------------------------------------------------
# Two inverters a buffer, NMOS below and PMOS above, the vss tie below and
# the vdd tie above. Pins: gate pad of the first inverter (in) and the drain
# strips of both (mid, out).

BUFFER_PITCH   = 4.0
INVERTER_PITCH = 1.8
PMOS_Y         = 1.6


def buffers(drawing, cell, x0, y0, count):
    pins = []
    right = x0 + count * BUFFER_PITCH
    tap(drawing, cell, x0 - 1.5, y0 - 0.9, right, y0 - 0.5)
    tap(drawing, cell, x0 - 1.5, y0 + 3.1, right, y0 + 3.5, well=True)
    drawing.rect(cell, "NWell", x0 - 1.81, y0 + PMOS_Y - 0.31, right + 0.31, y0 + 3.81)
    for index in range(count):
        drains = []
        for stage in range(2):
            x = x0 + index * BUFFER_PITCH + stage * INVERTER_PITCH
            drawing.place(cell, "nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, x, y0)
            drawing.place(cell, "pmos", {"w": "1u", "l": "0.13u", "ng": 1}, x, y0 + PMOS_Y)
            drawing.rect(cell, "GatPoly", x + 0.34, y0 + 0.6, x + 0.47, y0 + PMOS_Y)
            drawing.rect(cell, "GatPoly", x - 0.55, y0 + 0.985, x + 0.47, y0 + 1.115)
            gate = (x - 0.45, y0 + 1.05)
            drawing.via(cell, *gate, "GatPoly", "Metal1")
            drawing.rect(cell, "Metal1", gate[0] - 0.15, gate[1] - 0.15, gate[0] + 0.15, gate[1] + 0.15)
            drawing.rect(cell, "Metal1", x + 0.07, y0 - 0.6, x + 0.23, y0 + 0.1)
            drawing.rect(cell, "Metal1", x + 0.07, y0 + PMOS_Y + 0.9, x + 0.23, y0 + 3.2)
            drawing.rect(cell, "Metal1", x + 0.58, y0, x + 0.74, y0 + PMOS_Y + 1.0)
            drains.append((x + 0.66, y0 + 2.1))
            if stage == 0:
                pin = gate
            else:
                drawing.rect(cell, "Metal1", x0 + index * BUFFER_PITCH + 0.58, y0 + 0.96, gate[0] + 0.15, y0 + 1.14)
        pins.append({"in": pin, "mid": drains[0], "out": drains[1]})
    return pins


# ----------------------------------------------------------------------------
# Shunt arm
# ----------------------------------------------------------------------------
# Drawn for the a side, with the line node at the top and the gate tracks at
# the bottom, and mirrored for the b side. The trim branches are unit rppd
# segments of one size in one row with an end dummy at each side. In a
# trimmed arm that row stands just above the trim switches, and the main
# resistor stays above the taller shunt switch at its right.

UNIT_W, UNIT_L = 0.5, 2.33
UNIT_PITCH     = 1.35   # SalBlock space of neighbouring units
RES_Y          = 7.0
UNIT_Y         = 2.6
TRACK_PITCH    = 0.65
# source bus above the shunt switch and the via farm beside it
BUS_HEIGHT     = 1.15   # Metal2 keeps 0.24 um from the trimmed arm's a rail
FARM_BOTTOM    = -1.0   # 0.9 um clear of the gp track
# arm to isolbox beyond the first drawing's 3.3 um, trimmed and small pads
FARM_GAP       = {True: 5.0, False: 7.0}
SMALL_FARM_TOP = 10.0   # Metal2 0.38 um below the small arm's rail, which carries the line
# units of each branch, series (s) or parallel (p), LSB first
BRANCHES = [("s", 4), ("s", 2), ("s", 1), ("p", 2), ("p", 4)]
# left edge of each trim switch and of the shunt switch in the arm
TRIM_X   = [5.5, 8.2, 9.8, 12.25, 15.4]
TRIM_W   = [(0.5, 1), (1.0, 1), (2.0, 2), (4.0, 4), (8.0, 8)]
# Metal5 beyond the MIM and TopMetal1 inside it, as the kit's cmim draws them
CAP_ENCLOSURE  = 0.6
CAP_INSET      = 0.27


def track_y(index):
    """Gate tracks below the arm: gp first, then g4 down to g0, then gs."""
    return -1.9 - index * TRACK_PITCH


# An empty slot keeps each switch gate track (gp, gs) apart from the trim
# tracks, which would otherwise couple RF from one to the other.
TRACKS = ["gp", "", "g4", "g3", "g2", "g1", "g0", "", "gs"]


def arm_rail(main, trims=False):
    """Height of the a rail. A trimmed arm's narrow rail clears the Metal2
    pads of its series ends by exactly the Metal2 space, and steps up to the
    main resistor's head at its right end."""
    if trims:
        return UNIT_Y + UNIT_L + 0.89
    return RES_Y + max(UNIT_L, main[1]) + 1.3


def source_farm(drawing, cell, device, vss_x, farm_top, gap):
    """Source bus of the shunt switch on Metal1 and Metal2, the via farm
    beside it from Metal1 to TopMetal1, and Via2 up over the switch itself.
    Returns the farm's box."""
    bottom = device["top"] - 0.35
    top = bottom + BUS_HEIGHT
    # 0.75 um clear of the gs drop at the hole
    farm_width = 1.0 + gap
    left, right = vss_x - 0.15, vss_x - 0.15 + farm_width
    start = device["even"][0] - 0.2
    for metal in ("Metal1", "Metal2"):
        drawing.rect(cell, metal, start, bottom, left + 0.3, top)
    for x in device["even"]:
        drawing.rect(cell, "Metal1", x - 0.2, device["top"] - 0.7, x + 0.2, bottom + 0.05)
    span = left - 0.4 - start
    drawing.via(cell, (start + left - 0.4) / 2, (bottom + top) / 2, "Metal1", "Metal2",
                rows_between(span, 0.41, 0.19, 0.05), rows_between(BUS_HEIGHT, 0.41, 0.19, 0.05))
    top = max(top, farm_top or top)

    # Via1 beside the switch, Via2 up over the switch and the farm. Metal2
    # stays clear of the gate contact below the switch.
    # Via1 to Via4 are 9 ohm a cut, so each level gets a few hundred cuts.
    # The stacks' plates stand 0.25 um beyond their Via1 to Via4 arrays.
    height = top - FARM_BOTTOM
    drawing.via(cell, (left + right) / 2, (FARM_BOTTOM + top) / 2, "Metal1", "Metal2",
                rows_between(farm_width, 0.41, 0.19, 0.30), rows_between(height, 0.41, 0.19, 0.30))
    for metal in ("Metal1", "Metal2"):
        drawing.rect(cell, metal, left, FARM_BOTTOM, right, top)
    over = (start, 0.1, right, top)
    drawing.rect(cell, "Metal2", *over)
    width, height = over[2] - over[0], over[3] - over[1]
    drawing.via(cell, (over[0] + over[2]) / 2, (over[1] + over[3]) / 2, "Metal2", "TopMetal1",
                rows_between(width, 0.41, 0.19, 0.30), rows_between(height, 0.41, 0.19, 0.30),
                (rows_between(width, 0.84, 0.42, 0.45), rows_between(height, 0.84, 0.42, 0.65)))
    return (start, FARM_BOTTOM, right, top)


def arm_cell(drawing, name, main, shunt, trims, drop=0.0, capacitor=None):
    """An arm whose gate tracks and vss tie lie drop below their usual place.
    capacitor (side, height of its lower edge) draws a cmim across the main
    resistor."""
    cell = drawing.cell(name)
    top_heads, bottom_heads = {}, {}

    def resistor(x, width, length, y=RES_Y):
        drawing.place(cell, "rppd", rppd(width, length), x, y)
        return rppd_heads(x, y, width, length)

    def join(points, layer="Metal1"):
        drawing.wire(cell, layer, 0.3, points)

    rail = arm_rail(main, trims)
    a_heads = []
    if trims:
        count = sum(n for _, n in BRANCHES)
        xs = [UNIT_PITCH * (i + 1) for i in range(count + 1)]
        ends, dummies = [], []
        for x in [0.0] + xs:
            resistor(x, UNIT_W, UNIT_L, UNIT_Y)

        # end dummies, both heads on vss: to the tie below at the left, to the
        # shunt switch's source bus at the right
        for x, strap in ((0.0, UNIT_W + 0.45), (xs[-1], UNIT_W + 0.45)):
            low, high = rppd_heads(x, UNIT_Y, UNIT_W, UNIT_L)
            join([(low[0], low[1]), (x + strap, low[1]), (x + strap, high[1]), (high[0], high[1])])
            dummies.append(x + strap)

        # branches
        unit = 0
        for kind, n in BRANCHES:
            heads = [rppd_heads(xs[unit + i], UNIT_Y, UNIT_W, UNIT_L) for i in range(n)]
            if kind == "p" or n == 1:
                a_heads += [high for _, high in heads]
                if n > 1:
                    join([heads[0][0], heads[-1][0]])
                ends.append(("low", heads[n // 2][0]))
            else:
                a_heads.append(heads[0][1])
                for i in range(n - 1):
                    pick = 0 if i % 2 == 0 else 1
                    join([heads[i][pick], heads[i + 1][pick]])
                ends.append(("high", heads[-1][1]))
            unit += n
        shunt_x = xs[-1] + 1.7
        main_x = shunt_x + 1.7
    else:
        # main resistor at the left, so that the source side of the switch
        # is free for the farm
        main_x = 1.0
        shunt_x = main_x + main[0] + 0.8
    main_low, main_high = resistor(main_x, *main)
    a_heads.append(main_high)

    # a rail on Metal2 above the heads
    right_edge = main_x + main[0] + 0.5
    if trims:
        step = main_x - 0.5
        drawing.wire(cell, "Metal2", 0.3, [(a_heads[0][0], rail), (step, rail), (step, main_high[1]),
                                           (right_edge - 0.15, main_high[1])])
        drawing.via(cell, main_high[0], main_high[1], "Metal1", "Metal2")
        for head in a_heads[:-1]:
            join([head, (head[0], rail)])
            drawing.via(cell, head[0], rail, "Metal1", "Metal2")
        rail = main_high[1]
    else:
        drawing.rect(cell, "Metal2", 0.0, rail - 0.25, right_edge, rail + 0.25)
        for head in a_heads:
            join([head, (head[0], rail)])
            drawing.via(cell, head[0], rail, "Metal1", "Metal2")

    # switches, ma bus below them
    gates = []
    if trims:
        for index, ((width, fingers), x) in enumerate(zip(TRIM_W, TRIM_X)):
            device = mos(drawing, cell, "nmos", width, fingers, x, 0.0)
            place, head = ends[index]
            if place == "low":
                join([(head[0], device["top"]), head])
            else:
                via_chain(drawing, cell, head[0], head[1], "Metal1", "Metal3")
                drawing.wire(cell, "Metal3", 0.3, [head, (head[0], device["top"])])
                via_chain(drawing, cell, head[0], device["top"], "Metal1", "Metal3")
            drawing.rect(cell, "Metal1", min(device["even"][0], head[0]) - 0.08, device["top"] - 0.2,
                         max(device["even"][-1], head[0]) + 0.08, device["top"] + 0.2)
            gates.append((f"g{index}", device["gate"]))
    device = mos(drawing, cell, "nmos", shunt[0], shunt[1], shunt_x, 0.0)
    gates.append(("gp", device["gate"]))
    # The ma drop runs on Metal3 beside the switch, so that the farm can
    # stand over it.
    drop_x = min(main_low[0], shunt_x - 1.05)
    ma_left = TRIM_X[0] if trims else drop_x - 0.2
    ma_right = device["odd"][-1] + 0.08
    drawing.rect(cell, "Metal1", ma_left, device["bottom"] - 0.2, ma_right, device["bottom"] + 0.2)
    via_chain(drawing, cell, main_low[0], main_low[1], "Metal1", "Metal3")
    via_chain(drawing, cell, drop_x, device["bottom"], "Metal1", "Metal3")
    drawing.wire(cell, "Metal3", 0.3, [main_low, (drop_x, main_low[1]), (drop_x, device["bottom"])])

    # shunt switch source to the vss tie below the tracks
    vss_x = max(device["right"], main_x + main[0]) + 0.6
    tie_y = track_y(len(TRACKS)) - drop - 0.4
    if trims:
        join([(dummies[0], UNIT_Y - 0.28), (dummies[0], tie_y - 0.3)])
        join([(dummies[1], UNIT_Y - 0.28), (dummies[1], device["top"]), (device["even"][0], device["top"])])
    drawing.rect(cell, "Metal1", device["even"][-1] - 0.08, device["top"] - 0.2, vss_x + 0.15, device["top"] + 0.2)
    join([(vss_x, device["top"]), (vss_x, tie_y)])
    farm = source_farm(drawing, cell, device, vss_x, None if trims else SMALL_FARM_TOP, FARM_GAP[trims])
    tap(drawing, cell, 0.0, tie_y - 0.6, vss_x + 0.4, tie_y)
    if drop > 0:
        # Second tie under the switches, since LU.b allows 20 um to a tie at most.
        near = tie_y + drop
        tap(drawing, cell, 0.0, near - 0.6, vss_x + 0.4, near)

    # gates down to their tracks
    for net, (gx, gy) in gates:
        ty = track_y(TRACKS.index(net)) - drop
        via_chain(drawing, cell, gx, gy, "Metal1", "Metal2")
        drawing.wire(cell, "Metal2", 0.3, [(gx, gy), (gx, ty)])
        via_chain(drawing, cell, gx, ty, "Metal2", "Metal3")
    info = {"rail": rail, "rail_end": right_edge, "width": vss_x + 0.6, "tie": tie_y - 0.3,
            "gates": [(net, gx) for net, (gx, _) in gates], "farm": farm, "riser": right_edge - 0.4}

    # low-pass capacitor above the arm
    # The bottom plate drops to the main resistor's ma head, so that its
    # substrate capacitance sits behind the resistor rather than on the line.
    # The top plate is left for the pad to join to the line.
    if capacitor:
        side, bottom = capacitor
        left = info["width"] - CAP_ENCLOSURE - side
        drawing.place(cell, "cmim", {"w": f"{side}u", "l": f"{side}u"}, left, bottom)
        via_chain(drawing, cell, main_low[0], main_low[1], "Metal2", "Metal5")
        drawing.wire(cell, "Metal5", 0.4, [main_low, (main_low[0], bottom)])
        info["plate_end"] = left + side - CAP_INSET
    return cell, info


# ----------------------------------------------------------------------------
# Pads
# ----------------------------------------------------------------------------
# The line runs on TopMetal2 at y = 0, port a at the left edge and b at the
# right. The series switch straddles the split of the line, the series rppd
# stands above the line and the shunt arms sit below it at each side. Gate
# tracks (Metal3) cross below the switch, the control buffers and gate
# resistors stand under the a-side arm, and the supply rails run along the
# bottom at the same height in every pad, so that pads abut.

LINE_HALF    = 1.0
MARGIN       = 0.5
VSS_Y        = -142.0
VDD_Y        = -143.2
INPUT_Y      = -144.6
GATE_L       = 40.0
SERIES_STRAP = 4.28     # outer edge of a series strap from the centre
HEAD_CUTS    = 50       # via cuts a level at each series rppd head
RAIL_TOP     = -38.0    # vss return on TopMetal1 and TopMetal2, every pad, below the trimmed arms' ties
RAIL_BOTTOM  = -68.0

PADS = {
    # series (w, l), switch (w, ng), isolbox l, arm (w, l), shunt (w, ng), trimmed, cmim side
    "pad0p25": ((100.0, 0.5), (20.0, 4),   8.0,  (0.5, 2.67), (2.0, 1),   False, None),
    "pad0p5":  ((50.0, 0.5),  (30.0, 6),   9.2,  (0.5, 1.38), (4.0, 1),   False, None),
    "pad1":    ((30.0, 0.53), (54.0, 12),  13.4, (1.0, 1.74), (8.0, 2),   False, None),
    "pad2":    ((16.0, 0.5),  (100.0, 20), 19.0, (1.0, 0.92), (13.0, 4),  False, None),
    "pad4":    ((8.45, 0.5),  (180.0, 36), 30.0, (2.0, 1.78), (20.0, 5),  True,  8.8),
    "pad8":    ((6.0, 0.95),  (150.0, 30), 26.0, (2.0, 0.58), (36.0, 9),  True,  8.8),
}


def return_rail(drawing, cell, x1, x2):
    """A piece of the vss return, TopMetal1 under TopMetal2, across x1..x2.
    The cuts keep 0.6 um from the piece's ends, so that the arrays of
    abutting pieces keep their space."""
    drawing.rect(cell, "TopMetal1", x1, RAIL_BOTTOM, x2, RAIL_TOP)
    drawing.rect(cell, "TopMetal2", x1, RAIL_BOTTOM, x2, RAIL_TOP)
    columns = rows_between(x2 - x1, 1.96, 0.90, 0.60)
    rows = rows_between(RAIL_TOP - RAIL_BOTTOM, 1.96, 0.90, 0.60)
    drawing.via(cell, (x1 + x2) / 2, (RAIL_TOP + RAIL_BOTTOM) / 2, "TopMetal1", "TopMetal2", 1, 1,
                (1, 1), (columns, rows))


def series_resistor(drawing, cell, centre, width, length, bottom):
    """Series rppd turned upright above the line. Each head rises through
    Metal5 to a TopMetal1 strap, and the strap meets the line in one block of
    TopVia2 cuts."""
    drawing.place(cell, "rppd", rppd(width, length), centre + length / 2, bottom, rotation=90)
    heads = (centre - length / 2 - 0.28, centre + length / 2 + 0.28)
    rows = rows_between(width, 0.41, 0.19, 0.05)
    middle = bottom + width / 2
    for side, head in zip((-1, 1), heads):
        inner, outer = centre + side * 1.28, centre + side * SERIES_STRAP

        # A narrow head's Metal1 reaches out under the strap, so that the
        # climb to Metal5 takes about HEAD_CUTS cuts of 9 ohm a level. A wide
        # head has them in one column and keeps its line capacitance.
        columns = min(8, max(1, math.ceil(HEAD_CUTS / rows)))
        reach = head + side * (columns - 1) * 0.41
        drawing.rect(cell, "Metal1", min(head, reach) - 0.15, bottom, max(head, reach) + 0.15, bottom + width)
        drawing.via(cell, (head + reach) / 2, middle, "Metal1", "Metal5", columns, rows)
        drawing.rect(cell, "Metal5", head, bottom, outer, bottom + width)
        drawing.rect(cell, "TopMetal1", inner, -LINE_HALF, outer, bottom + width)
        top1 = rows_between(width, 0.84, 0.42, 0.42)
        columns = rows_between(abs(outer - inner), 0.84, 0.42, 0.45)
        drawing.via(cell, (inner + outer) / 2, middle, "Metal5", "TopMetal1", 1, 1, (columns, top1))

        # TopMetal2 over the whole strap, 1.1 ohm a TopVia2 cut
        block = width + bottom
        columns = rows_between(abs(outer - inner), 1.96, 0.90, 0.50)
        top2 = rows_between(block + LINE_HALF, 1.96, 0.90, 0.50)
        drawing.rect(cell, "TopMetal2", inner, -LINE_HALF, outer, block)
        drawing.via(cell, (inner + outer) / 2, (block - LINE_HALF) / 2, "TopMetal1", "TopMetal2", 1, 1,
                    (1, 1), (columns, top2))


def pad_cell(drawing, name):
    series, switch, iso_length, main, shunt, trims, side = PADS[name]
    cell = drawing.cell(name)
    sw = switch_cell(drawing, "sw" + name[3:], switch[0], switch[1], iso_length, compact=trims)
    yd, span = switch_rows(switch[1], iso_length, trims)

    # A small pad's rail sits just under the line, so that its riser stays
    # short. A trimmed arm stands on its gate tracks below the switch instead,
    # since its many gate drops would cost more than the rail's reach to the
    # switch's bus.
    hole_y = -(iso_length + 2.45)
    arm_y = -arm_rail(main) - 3.0
    base = min(hole_y + 0.4, arm_y)
    if trims:
        arm_y = base

    # A trimmed arm's capacitor is centred on the upper via stack of the
    # switch's bus, so that its top plate meets the stack's TopMetal1 straight.
    capacitor = None
    if side:
        stack = hole_y + yd + span - RISE_LENGTH / 2
        capacitor = (side, snap(stack - arm_y - side / 2))
    arm, arm_info = arm_cell(drawing, "arm" + name[3:], main, shunt, trims, arm_y - base, capacitor)
    arm_width = arm_info["width"]

    # switch column, the hole's origin at (hole_x, hole_y)
    hole_x = MARGIN + arm_width + 3.3 + FARM_GAP[trims]
    width = hole_x + HOLE + 3.3 + FARM_GAP[trims] + arm_width + MARGIN
    drawing.put(cell, sw, hole_x, hole_y)
    drawing.put(cell, arm, MARGIN, arm_y)
    drawing.put(cell, arm, width - MARGIN, arm_y, rotation=180, mirror=True)

    # line and the switch plates up to it
    finger = switch[0] / switch[1]
    xa = snap((HOLE - finger) / 2)
    a_plate = hole_x + xa - 0.875
    b_plate = hole_x + xa + finger + 0.875
    plate_y = hole_y + yd + (span - 2.0 if trims else 0.0)
    for plate in (a_plate, b_plate):
        drawing.rect(cell, "TopMetal2", plate - 1.0, plate_y, plate + 1.0, LINE_HALF)
    if side:
        end = MARGIN + arm_info["plate_end"] - 1.0
        drawing.rect(cell, "TopMetal1", end, stack - 1.0, a_plate, stack + 1.0)
        drawing.rect(cell, "TopMetal1", b_plate, stack - 1.0, width - end, stack + 1.0)
    drawing.rect(cell, "TopMetal2", 0.0, -LINE_HALF, a_plate + 1.0, LINE_HALF)
    drawing.rect(cell, "TopMetal2", b_plate - 1.0, -LINE_HALF, width, LINE_HALF)
    drawing.port(cell, "TopMetal2", "a", 0.0, -LINE_HALF, 1.0, LINE_HALF)
    drawing.port(cell, "TopMetal2", "b", width - 1.0, -LINE_HALF, width, LINE_HALF)
    series_resistor(drawing, cell, hole_x + HOLE / 2, series[0], series[1], LINE_HALF + 0.5)

    # arm rails up to the line, or across to the switch's buses
    rail_y = arm_y + arm_info["rail"]
    if trims:
        reach = MARGIN + arm_info["rail_end"] - 0.2
        for start, bus in ((reach, a_plate), (width - reach, b_plate)):
            via_chain(drawing, cell, start, rail_y, "Metal2", "Metal3")
            drawing.wire(cell, "Metal3", 0.3, [(start, rail_y), (bus, rail_y)])
    else:
        for x in (MARGIN + arm_info["riser"], width - MARGIN - arm_info["riser"]):
            drawing.wire(cell, "Metal2", 0.62, [(x, rail_y), (x, 0.0)])
            drawing.via(cell, x, 0.0, "Metal2", "TopMetal2", 2, 2)

    # gate tracks, a trimmed pad's only as long as their taps need
    nets = [net for net in TRACKS if net] if trims else ["gp", "gs"]
    taps = {net: [MARGIN, width - MARGIN] for net in nets}
    if trims:
        taps = {net: [hole_x - 2.0] if net == "gs" else [] for net in nets}
        for net, x in arm_info["gates"]:
            taps[net] += [MARGIN + x, width - MARGIN - x]
    gs_y = base + track_y(TRACKS.index("gs"))
    drawing.wire(cell, "Metal2", 0.3, [(hole_x - 2.0, hole_y + yd - 0.6), (hole_x - 2.0, gs_y)])
    via_chain(drawing, cell, hole_x - 2.0, gs_y, "Metal2", "Metal3")

    # control buffers and gate resistors under the a-side arm
    # The gate resistors rise to their tracks on Metal4, so that they never
    # meet the arm's own gate drops on Metal2.
    inputs = ["en", "t0", "t1", "t2", "t3", "t4"] if trims else ["en"]
    x0 = MARGIN + 2.4
    resistor_top = arm_y + arm_info["tie"] - 1.5
    buffer_y = resistor_top - GATE_L - 5.0
    pins = buffers(drawing, cell, x0, buffer_y, len(inputs))
    drives = [("gs", pins[0]["mid"]), ("gp", pins[0]["out"])]
    drives += [(f"g{k}", pin["out"]) for k, pin in enumerate(pins[1:])]
    for net, (x, y) in drives:
        low, high = rppd_heads(x - 0.25, resistor_top - GATE_L, 0.5, GATE_L)
        drawing.place(cell, "rppd", rppd(0.5, GATE_L), x - 0.25, resistor_top - GATE_L)
        via_chain(drawing, cell, x, y, "Metal1", "Metal2")
        via_chain(drawing, cell, x, low[1], "Metal1", "Metal2")
        drawing.wire(cell, "Metal2", 0.3, [(x, y), (x, low[1])])
        ty = base + track_y(TRACKS.index(net))
        via_chain(drawing, cell, x, high[1], "Metal1", "Metal4")
        drawing.wire(cell, "Metal4", 0.3, [(x, high[1]), (x, ty)])
        via_chain(drawing, cell, x, ty, "Metal3", "Metal4")
        taps[net].append(x)
    for net in nets:
        y = base + track_y(TRACKS.index(net))
        half = 0.1 if trims else 0.15
        left, right = (min(taps[net]) - 0.2, max(taps[net]) + 0.2) if trims else (MARGIN, width - MARGIN)
        drawing.rect(cell, "Metal3", left, y - half, right, y + half)
    ports = {}
    for net, pin in zip(inputs, pins):
        x, y = pin["in"]
        ports[net] = x
        via_chain(drawing, cell, x, y, "Metal1", "Metal2")
        drawing.wire(cell, "Metal2", 0.3, [(x, y), (x, INPUT_Y)])
        drawing.port(cell, "Metal2", net, x - 0.15, INPUT_Y - 0.6, x + 0.15, INPUT_Y)

    # supply rails and their feeds
    drawing.port(cell, "Metal1", "vss", 0.0, VSS_Y - 0.3, width, VSS_Y + 0.3)
    drawing.port(cell, "Metal1", "vdd", 0.0, VDD_Y - 0.3, width, VDD_Y + 0.3)
    right = x0 + len(inputs) * BUFFER_PITCH
    drawing.wire(cell, "Metal1", 0.3, [(right - 0.3, buffer_y - 0.7), (right - 0.3, VSS_Y)])
    feed = x0 - 1.2
    via_chain(drawing, cell, feed, buffer_y + 3.3, "Metal1", "Metal3")
    drawing.wire(cell, "Metal3", 0.3, [(feed, buffer_y + 3.3), (feed, VDD_Y)])
    via_chain(drawing, cell, feed, VDD_Y, "Metal1", "Metal3")
    tie = arm_y + arm_info["tie"]
    for x in (MARGIN + 0.3, width - MARGIN - 0.3):
        via_chain(drawing, cell, x, tie, "Metal1", "Metal2")
        drawing.wire(cell, "Metal2", 0.3, [(x, tie), (x, VSS_Y)])
        via_chain(drawing, cell, x, VSS_Y, "Metal1", "Metal2")
    # return rail and the straps down to it from both source farms
    left, bottom, right, top = arm_info["farm"]
    for x1, x2 in ((MARGIN + left, MARGIN + right), (width - MARGIN - right, width - MARGIN - left)):
        drawing.rect(cell, "TopMetal1", x1, RAIL_TOP - 1.0, x2, arm_y + top)
    return_rail(drawing, cell, 0.0, width)
    drawing.port(cell, "TopMetal2", "vss", 0.0, RAIL_BOTTOM, 1.0, RAIL_TOP)
    drawing.port(cell, "TopMetal2", "vss", width - 1.0, RAIL_BOTTOM, width, RAIL_TOP)

    well_foot = hole_y - 3.0 - WELL_LENGTH - 0.28
    sub_x = hole_x + HOLE - 1.0 + 0.25
    drawing.wire(cell, "Metal1", 0.3, [(sub_x, well_foot - 2.0), (sub_x, VSS_Y)])
    vdd_x = hole_x + HOLE - 4.0 + 0.25
    via_chain(drawing, cell, vdd_x, well_foot, "Metal1", "Metal3")
    drawing.wire(cell, "Metal3", 0.3, [(vdd_x, well_foot), (vdd_x, VDD_Y)])
    via_chain(drawing, cell, vdd_x, VDD_Y, "Metal1", "Metal3")
    return cell, width, ports


# ----------------------------------------------------------------------------
# Series inductors
# ----------------------------------------------------------------------------
# One turn of the kit's inductor2 stands above the line with its leads down.
# The cell is only as wide as its leads, and the PCell's IND marker overhangs
# both ports. The PCell sits 1 um up, so that the line meets its leads just
# below the marker: the kit's LVS measures the winding from all metal inside
# the marker. The vss rail passes far below, and the core bridges the vdd
# rail, which no device in the cell would hold.

INDUCTORS = {
    # width, space, inner diameter (um)
    "ind0p25": (16.0, 2.1, 112.0),
}
IND_LAYER = (27, 0)


def inductor_cell(drawing, name):
    width, space, diameter = INDUCTORS[name]
    cell = drawing.cell(name)
    params = {"w": f"{width}u", "s": f"{space}u", "d": f"{diameter}u", "nr_r": 1}
    variant = drawing.layout.create_cell("inductor2", "SG13_dev", params)
    marker = variant.dbbox_per_layer(drawing.layout.layer(*IND_LAYER))
    size = snap(space + 2 * width)
    centre = size / 2
    drawing.put(cell, variant, centre - marker.center().x, LINE_HALF)

    # line into both leads
    lead = space / 2 + width / 2
    drawing.rect(cell, "TopMetal2", 0.0, -LINE_HALF, centre - lead, LINE_HALF)
    drawing.rect(cell, "TopMetal2", centre + lead, -LINE_HALF, size, LINE_HALF)
    drawing.port(cell, "TopMetal2", "a", 0.0, -LINE_HALF, 1.0, LINE_HALF)
    drawing.port(cell, "TopMetal2", "b", size - 1.0, -LINE_HALF, size, LINE_HALF)

    # vss rail with a substrate tie, so that the cell extracted alone puts
    # its winding's capacitance on vss
    drawing.port(cell, "Metal1", "vss", 0.0, VSS_Y - 0.3, size, VSS_Y + 0.3)
    tap(drawing, cell, centre - 2.0, VSS_Y - 0.3, centre + 2.0, VSS_Y + 0.5)
    return cell, size, {}


# ----------------------------------------------------------------------------
# Marker keep-out
# ----------------------------------------------------------------------------
# No shape of another cell may lie inside an inductor's marker, on any layer,
# and markers must not overlap. The sized marker is cut at its own lower edge,
# because the line runs along that edge into both leads.

MARKER_MARGIN = 1.0
SCAN_STEP     = 0.5


def keep_out(layout, cell):
    """Sized IND marker of an inductor cell, cut at its lower edge, in dbu."""
    marker = db.Region(cell.begin_shapes_rec(layout.layer(*IND_LAYER))).merged()
    if marker.is_empty():
        return None
    margin = round(MARKER_MARGIN / layout.dbu)
    bottom = marker.bbox().bottom
    above = db.Box(marker.bbox().left - 2 * margin, bottom, marker.bbox().right + 2 * margin,
                   marker.bbox().top + 2 * margin)
    return marker.sized(margin) & db.Region(above)


def shapes(layout, cell, trans=None, above=None):
    """Every shape of a cell on every layer, optionally only above a height in dbu."""
    region = db.Region()
    for index in layout.layer_indexes():
        region += db.Region(cell.begin_shapes_rec(index))
    if trans is not None:
        region.transform(trans)
    if above is not None:
        box = region.bbox()
        region &= db.Region(db.Box(box.left, above, box.right, max(box.top, above + 1)))
    return region.merged()


def marker_intrusions(layout, top):
    """[(inductor instance, intruder)] for every shape of the top cell or of
    another instance that enters an inductor's sized marker."""
    instances = list(top.each_inst())
    found = []
    for index, instance in enumerate(instances):
        zone = keep_out(layout, instance.cell)
        if zone is None:
            continue
        zone.transform(instance.cplx_trans)
        own = db.Region()
        for layer in layout.layer_indexes():
            own += db.Region(top.shapes(layer))
        others = [(f"{top.name}", own)]
        others += [(f"{other.cell.name} at {other.dcplx_trans.disp.x:.3f}",
                    shapes(layout, other.cell, other.cplx_trans))
                   for number, other in enumerate(instances) if number != index
                   and other.bbox().overlaps(zone.bbox())]
        label = f"{instance.cell.name} at {instance.dcplx_trans.disp.x:.3f}"
        found += [(label, name) for name, region in others if not (region & zone).is_empty()]
    return found


def nearest(layout, placed, cell, start):
    """Lowest x in dbu from start on at which a cell clears every placed
    marker and, for an inductor, holds no placed shape inside its own."""
    line_top = round(LINE_HALF / layout.dbu)
    body = shapes(layout, cell, above=line_top)
    zone = keep_out(layout, cell)

    def clear(x):
        for other in placed:
            if other["zone"] is not None and not (body.moved(x, 0) & other["zone"]).is_empty():
                return False
            if zone is not None and not (other["body"] & zone.moved(x, 0)).is_empty():
                return False
        return True

    # Coarse steps find the first clear place, and halving brings it to the grid.
    step, grid = round(SCAN_STEP / layout.dbu), round(GRID / layout.dbu)
    x = start
    while not clear(x):
        x += step
    low = x - step
    while x > start and x - low > grid:
        middle = low + (x - low) // grid // 2 * grid
        if clear(middle):
            x = middle
        else:
            low = middle
    return x, {"body": body.moved(x, 0), "zone": None if zone is None else zone.moved(x, 0)}


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------
# The cells stand in line from RFIN to RFOUT. p16a and p16b are the same
# drawn 8 dB pad, placed apart with p4 and p8 between them. A series inductor
# follows p0.5, p2, p4 and p8. Each cell is placed as close to the cells
# before it as the inductors' markers allow, and the core bridges every gap
# with the line and both rails.

ORDER = [
    ("pad0p25", "en0p25", None),
    ("pad0p5",  "en0p5",  None),
    ("ind0p25", None,     None),
    ("pad1",    "en1",    None),
    ("pad2",    "en2",    None),
    ("ind0p25", None,     None),
    ("pad8",    "en16a",  "t16a"),
    ("pad4",    "en4",    "t4"),
    ("ind0p25", None,     None),
    ("pad8",    "en8",    "t8"),
    ("ind0p25", None,     None),
    ("pad8",    "en16b",  "t16b"),
]


def core_cell(drawing, pads):
    layout = drawing.layout
    cell = drawing.cell("core")
    placed = []
    end = 0
    # stretches without a pad, where the core draws the return itself
    spans = []
    for name, enable, trim in ORDER:
        pad, width, inputs = pads[name]
        start, footprint = nearest(layout, placed, pad, end)
        placed.append(footprint)
        x = start * layout.dbu
        if start > end:
            bridge(drawing, cell, end * layout.dbu, x)
            spans.append([end * layout.dbu, x])
        drawing.put(cell, pad, x, 0.0)
        if name in INDUCTORS:
            drawing.rect(cell, "Metal1", x, VDD_Y - 0.3, x + width, VDD_Y + 0.3)
            spans.append([x, x + width])
        for net, px in inputs.items():
            label = enable if net == "en" else f"{trim}_{net[1:]}"
            drawing.port(cell, "Metal2", label, x + px - 0.15, INPUT_Y - 0.6, x + px + 0.15, INPUT_Y)
        end = start + round(width / layout.dbu)
    spans = merged_spans(spans)
    x = end * layout.dbu
    for x1, x2 in spans:
        return_rail(drawing, cell, x1, x2)
    drawing.port(cell, "TopMetal2", "vss", 0.0, RAIL_BOTTOM, 1.0, RAIL_TOP)
    drawing.port(cell, "TopMetal2", "vss", x - 1.0, RAIL_BOTTOM, x, RAIL_TOP)
    drawing.port(cell, "TopMetal2", "rfin", 0.0, -LINE_HALF, 1.0, LINE_HALF)
    drawing.port(cell, "TopMetal2", "rfout", x - 1.0, -LINE_HALF, x, LINE_HALF)
    drawing.port(cell, "Metal1", "vss", 0.0, VSS_Y - 0.3, 1.0, VSS_Y + 0.3)
    drawing.port(cell, "Metal1", "vdd", 0.0, VDD_Y - 0.3, 1.0, VDD_Y + 0.3)

    intrusions = marker_intrusions(layout, cell)
    if intrusions:
        raise ValueError("shapes inside an inductor's marker: "
                         + "; ".join(f"{intruder} in {inductor}" for inductor, intruder in intrusions))
    return cell


def merged_spans(spans):
    """Touching intervals joined, in order."""
    joined = []
    for x1, x2 in sorted(spans):
        if joined and x1 <= joined[-1][1] + 1e-6:
            joined[-1][1] = max(joined[-1][1], x2)
        else:
            joined.append([x1, x2])
    return joined


def bridge(drawing, cell, x1, x2):
    """Line and both rails across a gap between two cells."""
    drawing.rect(cell, "TopMetal2", x1, -LINE_HALF, x2, LINE_HALF)
    drawing.rect(cell, "Metal1", x1, VSS_Y - 0.3, x2, VSS_Y + 0.3)
    drawing.rect(cell, "Metal1", x1, VDD_Y - 0.3, x2, VDD_Y + 0.3)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def main(folder):
    os.makedirs(folder, exist_ok=True)
    drawing = Drawing()
    pads = {}
    for name in PADS:
        pads[name] = pad_cell(drawing, name)
        drawing.write(pads[name][0], os.path.join(folder, f"{name}.gds"))
    for name in INDUCTORS:
        pads[name] = inductor_cell(drawing, name)
        drawing.write(pads[name][0], os.path.join(folder, f"{name}.gds"))
    drawing.write(core_cell(drawing, pads), os.path.join(folder, "core.gds"))


# Run by Python with the folder as its argument, or by KLayout in batch mode
# with -rd folder=PATH.
if __name__ == "__main__":
    main(globals().get("folder") or (sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
