#!/usr/bin/env python3
# ============================================================================
# extract.py  Schematic devices with Magic's wiring capacitance
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import resistance  # noqa: E402

# Devices that Magic does not extract. They are taken from the schematic and
# their nets are named through the devices around them. Inductors are matched
# through the labels that this step puts on their leads.
NOT_BY_MAGIC = re.compile(r"schottky|diodev|nmoscl|sg13_hv_svaricap|inductor", re.I)
ISOLBOX      = re.compile(r"isolbox", re.I)
INDUCTOR     = re.compile(r"inductor[23]?", re.I)

MOS          = re.compile(r"sg13_[lh]v_[np]mos", re.I)
RESISTOR     = re.compile(r"rppd|rhigh|rsil", re.I)
SIZE_TOL     = 0.02
MAGICRC      = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
ITF          = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"


class ExtractError(Exception):
    """An input that cannot be read, or a layout that cannot be mapped."""


@dataclass
class Device:
    name: str
    model: str
    nets: list
    width: float = 0.0
    length: float = 0.0
    line: str = ""


@dataclass
class Netlist:
    ports: list
    devices: list
    wires: list = field(default_factory=list)  # (name, kind letter, a, b, value text)


# ----------------------------------------------------------------------------
# SPICE reading
# ----------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ExtractError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ExtractError("a continuation line comes first")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """{name: (ports, [(words, {key: value})])}, names in lower case."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise ExtractError(f"a .subckt line is misplaced or has no name: '{line[:60]}'")
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if not current:
                raise ExtractError(".ends without .subckt")
            current = None
        elif current and not head.startswith("."):
            positional = [w.lower() for w in words if "=" not in w]
            values = dict(w.lower().split("=", 1) for w in words if "=" in w)
            found[current][1].append((positional, values))
    if current:
        raise ExtractError(f".subckt {current} has no .ends")
    return found


def device_size(model, values):
    """(width, length) in um; a MOS's width is its total over the fingers,
    an inductor's length its inner diameter."""
    copies = number(values.get("m", "1"))
    width = number(values["w"]) * 1e6 if "w" in values else 0.0
    size = "d" if INDUCTOR.fullmatch(model) else "l"
    length = number(values[size]) * 1e6 if size in values else 0.0
    return width * copies, length


def flatten(subcircuits, top):
    """The cell as kit devices and ideal R and C, with x1/n named x1_n."""
    if top not in subcircuits:
        raise ExtractError(f"no .subckt {top} in the schematic")
    devices, wires = [], []

    def expand(name, prefix, bound):
        ports, elements = subcircuits[name]
        for positional, values in elements:
            label, letter = positional[0], positional[0][0]

            def net(word):
                if word in bound:
                    return bound[word]
                if word in ("0", "gnd") or word.endswith("!"):
                    return word
                return prefix + word

            if letter in "rc" and len(positional) >= 3 and positional[-1] not in subcircuits:
                value = positional[3] if len(positional) > 3 else values.get(letter, "")
                wires.append(((letter + prefix + label).upper() if prefix else label.upper(), letter.upper(), net(positional[1]), net(positional[2]), value))
            elif letter == "x" and positional[-1] in subcircuits:
                inner = subcircuits[positional[-1]][0]
                nodes = positional[1:-1]
                if len(nodes) != len(inner):
                    raise ExtractError(f"{prefix}{label} connects {len(nodes)} nets to the {len(inner)} ports of {positional[-1]}")
                if values:
                    raise ExtractError(f"{prefix}{label} passes parameters to {positional[-1]}, which this step does not read")
                expand(positional[-1], f"{prefix}{label}_", {port: net(node) for port, node in zip(inner, nodes)})
            elif letter == "x":
                model = positional[-1]
                nets = [net(word) for word in positional[1:-1]]
                width, length = device_size(model, values)
                text = " ".join([(prefix + label).upper(), *nets, model,
                                 *(f"{key}={value}" for key, value in values.items())])
                devices.append(Device((prefix + label).lower(), model, nets, width, length, text))
            else:
                raise ExtractError(f"{prefix}{label} is neither a kit device, a defined subcircuit, R nor C")

    expand(top, "", {port: port for port in subcircuits[top][0]})
    return Netlist(subcircuits[top][0], devices, wires)


def read_schematic(paths, cell, subcircuits=None):
    """The flat schematic of a cell. subcircuits, a dict, is filled with the
    subcircuits read on the way."""
    text = ""
    for path in paths:
        if not Path(path).is_file():
            raise ExtractError(f"schematic {path} does not exist")
        text += Path(path).read_text(errors="replace") + "\n"
    found = read_subcircuits(text)
    if subcircuits is not None:
        subcircuits.update(found)
    return flatten(found, cell.lower())


# ----------------------------------------------------------------------------
# Magic's output
# ----------------------------------------------------------------------------

def plain(node):
    return node.rstrip("!").lower()


def read_magic(spice_text, ext_text):
    """(devices, [(a, b, farads)], {body: (end, end)}, {body: substrate}) of a flat extraction."""
    top = read_subcircuits(spice_text)
    if len(top) != 1:
        raise ExtractError(f"Magic's netlist should hold one .subckt, it holds {len(top)}")
    _, elements = next(iter(top.values()))
    devices, capacitors = [], []
    for positional, values in elements:
        letter = positional[0][0]
        if letter == "x":
            width, length = device_size(positional[-1], values)
            devices.append(Device(positional[0], positional[-1], [plain(n) for n in positional[1:-1]], width, length))
        elif letter == "c":
            if len(positional) < 4:
                raise ExtractError(f"Magic's capacitor {positional[0]} has no value")
            capacitors.append((plain(positional[1]), plain(positional[2]), number(positional[3])))
        else:
            raise ExtractError(f"Magic wrote an element that this step does not know: {positional[0]}")

    # A resistor's body is a node of its own in Magic, with capacitance and no
    # terminal. Its first quoted node is the substrate, the second the body.
    bodies, substrates = {}, {}
    for line in ext_text.splitlines():
        if re.match(r"device\s+rsubckt\s", line):
            nodes = [plain(node) for node in re.findall(r'"([^"]+)"', line)]
            if len(nodes) < 4:
                raise ExtractError(f"Magic's resistor record lacks terminals: '{line[:80]}'")
            bodies[nodes[1]] = (nodes[2], nodes[3])
            substrates[nodes[1]] = nodes[0]
    return devices, capacitors, bodies, substrates


def lead_nodes(windings, ext_text, nodes):
    """The inductors with each lead label replaced by the name that Magic
    gave its node; a node may carry several labels, which the .ext file lists
    as equivalent."""
    same = {}

    def root(name):
        while same.get(name, name) != name:
            name = same[name]
        return name

    for line in ext_text.splitlines():
        match = re.match(r'equiv\s+"([^"]+)"\s+"([^"]+)"', line)
        if match:
            a, b = root(plain(match[1])), root(plain(match[2]))
            same[a] = b
    named = defaultdict(set)
    for node in nodes:
        named[root(node)].add(node)
    placed = []
    for winding in windings:
        nets = []
        for label in winding.nets:
            candidates = named.get(root(plain(label)), set())
            if len(candidates) != 1:
                raise ExtractError(f"lead label {label} of an inductor is on no node of Magic's netlist")
            nets.append(next(iter(candidates)))
        placed.append(Device(winding.name, winding.model, nets, winding.width, winding.length))
    return placed


# ----------------------------------------------------------------------------
# Net mapping
# ----------------------------------------------------------------------------

def kind(model):
    if ISOLBOX.fullmatch(model):
        return "isolbox"
    if INDUCTOR.fullmatch(model):
        return "inductor"
    if MOS.fullmatch(model):
        return "mos"
    if RESISTOR.fullmatch(model):
        return "resistor"
    return "other"


def terminals(device):
    """Role-ordered nets and the pairs of roles that may swap."""
    if kind(device.model) == "mos":
        return device.nets[:4], [(0, 2)]
    if kind(device.model) == "resistor":
        return device.nets[:3], [(0, 1)]
    if kind(device.model) == "isolbox":
        return device.nets[:2], []
    if kind(device.model) == "inductor":
        return device.nets[:2], [(0, 1)]
    return device.nets, []


def grouped(devices):
    """Parallel devices as one, widths added: [(model, nets, width, length, [devices])]."""
    groups = {}
    for device in devices:
        nets, swaps = terminals(device)
        key_nets = list(nets)
        for a, b in swaps:
            if key_nets[a] > key_nets[b]:
                key_nets[a], key_nets[b] = key_nets[b], key_nets[a]
        key = (device.model.lower(), tuple(key_nets), round(device.length, 4))
        if kind(device.model) == "isolbox":
            groups[(device.name, *key)] = [device.model.lower(), list(nets), 0.0, 0.0, [device]]
        elif key in groups:
            groups[key][2] += device.width
            groups[key][4].append(device)
        else:
            groups[key] = [device.model.lower(), list(nets), device.width, device.length, [device]]
    return list(groups.values())


def assignments(wanted, drawn):
    """Every pairing of the wanted device's nets with a drawn one's, swaps allowed."""
    nets, swaps = terminals(Device("", wanted[0], wanted[1]))
    options = [list(drawn[1])]
    for a, b in swaps:
        options += [[*option[:a], option[b], *option[a + 1:b], option[a], *option[b + 1:]] for option in options]
    return [list(zip(nets, option)) for option in options if len(option) == len(nets)]


def consistent(pairs, known, used):
    chosen, taken = {}, {}
    for net, node in pairs:
        if known.get(node, net) != net or used.get(net, node) != node:
            return False
        if chosen.setdefault(node, net) != net or taken.setdefault(net, node) != node:
            return False
    return True


def close(a, b):
    return abs(a - b) <= SIZE_TOL * max(abs(a), abs(b), 1e-9)


def map_nets(schematic, drawn_devices, drawn_nodes, capacitors=(), bodies=None):
    """{Magic node: schematic net}, from labels and then device by device."""
    nets = {net for device in schematic.devices for net in device.nets} | set(schematic.ports)
    nets |= {net for _, _, a, b, _ in schematic.wires for net in (a, b)}
    known = {node: node for node in drawn_nodes if node in nets}
    used = {net: node for node, net in known.items()}
    missing = [port for port in schematic.ports if port not in used]
    if missing:
        raise ExtractError(f"no label in the layout names the port(s) {' '.join(missing)}")

    wanted = grouped([d for d in schematic.devices if INDUCTOR.fullmatch(d.model) or not NOT_BY_MAGIC.search(d.model)])
    drawn = grouped(drawn_devices)
    open_wanted, open_drawn = list(range(len(wanted))), list(range(len(drawn)))
    isolated = [w for w in open_wanted if kind(wanted[w][0]) == "isolbox"]
    open_wanted = [w for w in open_wanted if w not in isolated]
    pairs = {}

    def commit(options):
        options = list({tuple(option): None for option in options})
        common = set(options[0]).intersection(*options[1:])
        for net, node in common:
            known[node], used[net] = net, node
        return len(options) == 1

    def propagate():
        progress, any_progress = True, False
        while progress:
            progress = False
            for w in list(open_wanted):
                group = wanted[w]
                found = []
                for d in ([pairs[w]] if w in pairs else open_drawn):
                    other = drawn[d]
                    if other[0] != group[0] or not close(other[2], group[2]) or not close(other[3], group[3]):
                        continue
                    found += [(d, option) for option in assignments(group, other) if consistent(option, known, used)]
                if len({d for d, _ in found}) != 1:
                    continue
                d = found[0][0]
                if w not in pairs:
                    pairs[w] = d
                    open_drawn.remove(d)
                    progress = True
                before = len(known)
                if commit([option for _, option in found]):
                    open_wanted.remove(w)
                    progress = True
                progress |= len(known) > before
            any_progress |= progress
        return any_progress

    # Magic sees no isolbox, and its deep n-well touches no other device but
    # the well tie. The deep n-well is taken as the unnamed node (resistor
    # bodies aside) that couples most to the p-well inside it.
    def isolate():
        for w in list(isolated):
            inner, outer = wanted[w][1][:2]
            if inner not in used:
                continue
            if outer not in used:
                coupled = defaultdict(float)
                for a, b, farads in capacitors:
                    for near, far in ((a, b), (b, a)):
                        if near == used[inner] and far not in known and far not in (bodies or {}):
                            coupled[far] += farads
                if not coupled:
                    continue
                node = max(coupled, key=coupled.get)
                known[node], used[outer] = outer, node
            isolated.remove(w)
            return True
        return False

    while propagate() or isolate():
        pass

    # What stays open now is a true symmetry, such as source and drain of a
    # device on nets that nothing else touches. Either choice is the same net.
    for w in list(open_wanted):
        if w in pairs:
            options = [option for option in assignments(wanted[w], drawn[pairs[w]]) if consistent(option, known, used)]
            if options:
                commit(options[:1])
                open_wanted.remove(w)
    if open_wanted or open_drawn or isolated:
        lost = [", ".join(d.name for d in wanted[w][4]) for w in open_wanted + isolated]
        extra = [f"{drawn[d][0]} on {' '.join(drawn[d][1])}" for d in open_drawn]
        raise ExtractError("the layout's devices do not match the schematic's" + (f"; not found in the layout: {'; '.join(lost[:4])}" if lost else "")
                           + (f"; not in the schematic: {'; '.join(extra[:4])}" if extra else ""))
    return known


def wiring(capacitors, known, bodies, substrates=None):
    """{(net, net): farads}. A resistor body's share goes half to each end.

    The rppd model carries its own body capacitance to its bulk terminal
    (ca, cp), so Magic's capacitance from a body to the substrate under it is
    left out rather than counted twice."""
    substrates = substrates or {}
    totals, lost = defaultdict(float), defaultdict(float)

    def ends(node):
        if node in known:
            return [(known[node], 1.0)]
        if node in bodies and all(end in known for end in bodies[node]):
            return [(known[end], 0.5) for end in bodies[node]]
        return None

    for a, b, farads in capacitors:
        if substrates.get(a) == b or substrates.get(b) == a:
            continue
        left, right = ends(a), ends(b)
        if left is None or right is None:
            for node, side in ((a, left), (b, right)):
                if side is None:
                    lost[node] += farads
            continue
        for net_a, share_a in left:
            for net_b, share_b in right:
                if net_a != net_b:
                    totals[tuple(sorted((net_a, net_b)))] += farads * share_a * share_b
    if lost:
        named = sorted(lost.items(), key=lambda item: -item[1])
        raise ExtractError("Magic's net(s) cannot be mapped to the schematic: "
                           + ", ".join(f"{node} ({farads * 1e15:.3g} fF)" for node, farads in named[:5]))
    return dict(totals)


# ----------------------------------------------------------------------------
# Netlist writing
# ----------------------------------------------------------------------------

def device_line(device, drawn):
    if not drawn or device.name not in drawn.nodes:
        return device.line
    words = device.line.split()
    return " ".join([words[0], *drawn.nodes[device.name], *words[1 + len(device.nets):]])


def split_wiring(totals, splits):
    """{(node, node): farads}, a split net's share going equally to each of its nodes.

    The return's capacitance stays on the vss port, because its split nodes
    sit within an ohm of it and would otherwise multiply every CW line."""
    found = defaultdict(float)
    for (a, b), farads in totals.items():
        left = [a] if a == "vss" else splits.get(a, [a])
        right = [b] if b == "vss" else splits.get(b, [b])
        for node_a in left:
            for node_b in right:
                found[tuple(sorted((node_a, node_b)))] += farads / (len(left) * len(right))
    return dict(found)


def netlist_text(cell, schematic, totals, how, drawn=None):
    lines = [f"* {cell}: {how}"]

    # The schematic's own R and C are estimates of the wiring, which the
    # extracted capacitors replace.
    if schematic.wires:
        lines.append(f"* estimated wiring of the schematic left out: {' '.join(name for name, *_ in schematic.wires)}")
    lines.append(f".subckt {cell} {' '.join(schematic.ports)}")
    lines += [device_line(device, drawn) for device in schematic.devices]
    if drawn:
        totals = split_wiring(totals, drawn.splits)
    lines += [f"CW{n} {a} {b} {farads * 1e15:.6g}f" for n, ((a, b), farads) in enumerate(sorted(totals.items()))]
    if drawn and drawn.resistors:
        lines.append("* drawn resistance of the RF current paths, computed by layout/extract.py from the GDS")
        lines += [f"RW{n} {a} {b} {ohms:.6g}" for n, (a, b, ohms) in enumerate(drawn.resistors)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines)


def build(cell, schematic, spice_text, ext_text, how, windings=(), drawn=None):
    """The extracted netlist's text and its wiring capacitance in farads.
    windings are the inductors found in the layout, on their lead labels,
    and drawn the split nodes and resistors of the RF nets."""
    devices, capacitors, bodies, substrates = read_magic(spice_text, ext_text)
    nodes = {node for device in devices for node in device.nets} | {node for a, b, _ in capacitors for node in (a, b)}
    devices += lead_nodes(windings, ext_text, nodes)
    known = map_nets(schematic, devices, nodes, capacitors, bodies)
    totals = wiring(capacitors, known, bodies, substrates)
    return netlist_text(cell, schematic, totals, how, drawn), sum(totals.values())


# ----------------------------------------------------------------------------
# Wiring by net class
# ----------------------------------------------------------------------------

# Local net names of the pads. Nets inside the core carry an x<instance>_ prefix.
NET_CLASSES = [
    ("line",         re.compile(r"[ab]")),
    ("arm inner",    re.compile(r"m[ab]|k[ab]\d|n[ab]\d[a-z]?")),
    ("trim gates",   re.compile(r"g\d")),
    ("switch gates", re.compile(r"g[ps]")),
]


def port_aliases(paths, cell):
    """{net of the cell: port name of the subcircuit it meets}, one level down."""
    subcircuits = read_subcircuits("\n".join(Path(path).read_text(errors="replace") for path in paths))
    aliases = {}
    for positional, _ in subcircuits.get(cell.lower(), ((), ()))[1]:
        if positional[0][0] == "x" and positional[-1] in subcircuits:
            for net, port in zip(positional[1:-1], subcircuits[positional[-1]][0]):
                aliases.setdefault(net, port)
    return aliases


def wiring_by_class(text, aliases=None):
    """{class: [to vss, in all]} in farads, from the CW lines of an extracted
    netlist. A capacitor between two classes counts in both. A node of a net
    split by its drawn resistance (net__site) counts as the net."""
    aliases = aliases or {}

    def net_class(net):
        local = aliases.get(net, re.sub(r"^x[^_]+_", "", net))
        return next((name for name, pattern in NET_CLASSES if pattern.fullmatch(local)), "rest")

    totals = {name: [0.0, 0.0] for name, _ in NET_CLASSES + [("rest", None)]}
    count = 0
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("CW"):
            continue
        if len(words) != 4:
            raise ExtractError(f"wiring capacitor line cannot be read: '{line[:60]}'")
        ends, farads = [word.lower().split("__")[0] for word in words[1:3]], number(words[3])
        for name in {net_class(net) for net in ends if net != "vss"}:
            totals[name][1] += farads
            if "vss" in ends:
                totals[name][0] += farads
        count += 1
    if not count:
        raise ExtractError("the netlist holds no wiring capacitors")
    return totals


# ----------------------------------------------------------------------------
# Inductor windings
# ----------------------------------------------------------------------------
# Magic reads the IND marker as a comment, so an inductor's winding is one
# wire that joins both of its ends. A copy of the layout is cut across each
# winding where it lies farthest from its leads, and Magic reads the copy:
# the two halves become the nets of the two leads and keep their capacitance.

IND_MARKER = (27, 0)
IND_PIN    = (27, 2)
IND_TEXT   = (27, 25)
DEVICE_TEXT = (63, 0)
WINDING    = [(134, 0), (126, 0)]    # TopMetal2, TopMetal1
LEAD_LABEL = (134, 25)
CUT        = 3.0                     # um across the slot


def split_windings(gds, copy, top):
    """(layout to read, inductors as devices on their lead labels). The layout
    is the given one when it holds no inductor, else the cut and labelled copy."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise ExtractError(f"the klayout module is needed to read {gds}: {error}") from error
    layout = db.Layout()
    layout.read(str(gds))
    marker = layout.find_layer(*IND_MARKER)
    if marker is None or all(cell.shapes(marker).is_empty() for cell in layout.each_cell()):
        return gds, []
    if not layout.has_cell(top):
        raise ExtractError(f"no cell {top} in {gds}")
    layer = {key: layout.layer(*key) for key in (IND_PIN, IND_TEXT, DEVICE_TEXT, LEAD_LABEL)}

    # leads of every placed inductor, in the top cell's frame
    windings, cut = [], {}
    found = layout.cell(top).begin_shapes_rec(marker)
    while not found.at_end():
        cell = found.cell()
        ends = lead_pins(cell, layer[IND_PIN], layer[IND_TEXT])
        model, width, diameter = winding_size(cell, layer[DEVICE_TEXT])
        name = f"ind{len(windings)}"
        nets = []
        for end in ("la", "lb"):
            point = found.trans() * ends[end].center()
            layout.cell(top).shapes(layer[LEAD_LABEL]).insert(db.Text(f"{name}_{end}", db.Trans(point.x, point.y)))
            nets.append(f"{name}_{end}")
        windings.append(Device(name, model, nets, width, diameter))
        cut[cell.cell_index()] = ends["la"] + ends["lb"]
        found.next()

    # one slot across each drawn winding
    for index, ends in cut.items():
        cell = layout.cell(index)
        area = db.Region(cell.shapes(marker)).bbox()
        slot = db.Region(db.Box(*cut_across(area, ends, round(CUT / layout.dbu))))
        pieces = 0
        for key in WINDING:
            metal_layer = layout.find_layer(*key)
            if metal_layer is None or cell.shapes(metal_layer).is_empty():
                continue
            kept = (db.Region(cell.shapes(metal_layer)) - slot).merged()
            cell.shapes(metal_layer).clear()
            cell.shapes(metal_layer).insert(kept)
            pieces += kept.count()
        if pieces != 2:
            raise ExtractError(f"the winding of {cell.name} falls into {pieces} pieces at the cut, not two")
    layout.write(str(copy))
    return copy, windings


def lead_pins(cell, pins, texts):
    """{la, lb: box} from the IND pin shapes and the LA and LB texts on them."""
    ends = {}
    for text in cell.shapes(texts).each():
        if not text.is_text() or text.text_string.lower() not in ("la", "lb"):
            continue
        spot = text.text_pos
        boxes = [shape.bbox() for shape in cell.shapes(pins).each() if shape.bbox().contains(spot)]
        if len(boxes) == 1:
            ends[text.text_string.lower()] = boxes[0]
    if set(ends) != {"la", "lb"}:
        raise ExtractError(f"inductor {cell.name} lacks an LA or LB pin")
    return ends


def winding_size(cell, texts):
    """(model, width, inner diameter) from the PCell's own text, which the
    kit's LVS also reads."""
    model, values = None, {}
    for text in cell.shapes(texts).each():
        if not text.is_text():
            continue
        words = text.text_string
        if INDUCTOR.fullmatch(words.strip()):
            model = words.strip().lower()
        values.update(re.findall(r"(width|diameter)=([\d.]+)", words))
    if model is None or len(values) != 2:
        raise ExtractError(f"inductor {cell.name} carries no model name with width and diameter")
    return model, float(values["width"]), float(values["diameter"])


def cut_across(area, ends, gap):
    """(left, bottom, right, top) of a slot from the marker's centre to its
    edge away from its leads."""
    centre, lead = area.center(), ends.center()
    half = gap // 2
    if abs(lead.y - centre.y) >= abs(lead.x - centre.x):
        y1, y2 = (centre.y, area.top) if lead.y < centre.y else (area.bottom, centre.y)
        return centre.x - half, y1, centre.x + half, y2
    x1, x2 = (centre.x, area.right) if lead.x < centre.x else (area.left, centre.x)
    return x1, centre.y - half, x2, centre.y + half


# ----------------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------------

# Settings as in the sign-off's own capacitance run, so that both find the same total.
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
if {{[cellname list exists {cell}] eq 0}} {{ error "no cell {cell} in the GDS" }}
load {cell}
select top cell
expand
flatten {cell}_flat
load {cell}_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}_flat.spice
puts "EXTRACTION FINISHED"
quit -noprompt
"""


def run_magic(cell, gds, folder):
    if not Path(gds).is_file():
        raise ExtractError(f"layout {gds} does not exist")
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent"), MAGICRC)
    if not rc.is_file():
        raise ExtractError(f"Magic's start-up file {rc} does not exist; set PDK_ROOT")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob(f"{cell}_flat.*"):
        old.unlink()
    gds, windings = split_windings(gds, folder / f"{cell}_split.gds", cell)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=900)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    spice, ext = folder / f"{cell}_flat.spice", folder / f"{cell}_flat.ext"
    if "EXTRACTION FINISHED" not in result.stdout or not spice.is_file() or not ext.is_file():
        raise ExtractError(f"Magic did not extract {cell}; see {folder / 'extract.log'}")
    return spice.read_text(errors="replace"), ext.read_text(errors="replace"), windings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Netlist of a cell from its schematic devices and Magic's wiring capacitance")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True, nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--itf", help="the kit's interconnect file, by default the typical one under PDK_ROOT")
    args = parser.parse_args(argv)
    out = Path(args.out)
    links = out.with_suffix(".links")
    itf = args.itf or Path(os.environ.get("PDK_ROOT", "/nonexistent"), ITF)
    try:
        subcircuits = {}
        schematic = read_schematic(args.schematic, args.cell, subcircuits)
        drawn = resistance.drawn_resistance(args.gds, args.cell, subcircuits, schematic.devices, itf, lead_pins)
        spice_text, ext_text, windings = run_magic(args.cell, args.gds, out.parent / "work" / args.cell)
        how = (f"devices of {args.schematic[0]} with the wiring capacitance of {args.gds} by Magic"
               f" and the drawn resistance of its RF paths, made by layout/extract.py")
        text, farads = build(args.cell, schematic, spice_text, ext_text, how, windings, drawn)
    except (ExtractError, resistance.ResistanceError) as error:
        print(f"extract.py: {args.cell}: {error}", file=sys.stderr)
        out.unlink(missing_ok=True)
        links.unlink(missing_ok=True)
        return 1
    out.write_text(text)
    if drawn.links:
        links.write_text(resistance.links_text(drawn.links, args.gds))
    print(f"{out}: {farads * 1e15:.4g} fF of wiring")
    for name, (to_vss, total) in wiring_by_class(text, port_aliases(args.schematic, args.cell)).items():
        print(f"    {name:<14} {to_vss * 1e15:8.2f} fF to vss {total * 1e15:8.2f} fF in all")
    print(f"    drawn resistance of the RF paths{', links in ' + str(links) if drawn.links else ''}")
    for line in drawn.report:
        print(f"    {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
