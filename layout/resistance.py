# ============================================================================
# resistance.py  Drawn resistance of the RF current paths
# ============================================================================

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu


class ResistanceError(Exception):
    """A layout, kit file or terminal that the resistance step cannot use."""


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
VIAS = [
    # name       layer      below        above
    ("Via1",    (19, 0),  "Metal1",    "Metal2"),
    ("Via2",    (29, 0),  "Metal2",    "Metal3"),
    ("Via3",    (49, 0),  "Metal3",    "Metal4"),
    ("Via4",    (66, 0),  "Metal4",    "Metal5"),
    ("TopVia1", (125, 0), "Metal5",    "TopMetal1"),
    ("TopVia2", (133, 0), "TopMetal1", "TopMetal2"),
]
CONT       = (6, 0)
ACTIV      = (1, 0)
GATPOLY    = (5, 0)
IND_MARKER = (27, 0)
IND_PIN    = (27, 2)
IND_TEXT   = (27, 25)
PIN, LABEL = 2, 25

LINE_PORTS = ("a", "b")
NMOS       = re.compile(r"nmos(\$\d+)?")
RPPD       = re.compile(r"rppd(\$\d+)?")
MOS        = re.compile(r"sg13_[lh]v_nmos", re.I)
INDUCTOR   = re.compile(r"inductor[23]?", re.I)
SHUNT_NODE = re.compile(r"m([ab])")
SIZE_TOL   = 0.02
HEAD_MERGE = 0.1      # ohm, head joined to its plate at or below this
WEAK       = 1e-9     # reduced conductances below this share of the largest are dropped
TOUCH      = 2        # dbu a contact box is grown by, so that abutting metal counts
BUCKET     = 10000    # dbu of the rectangle index
TILE       = 0.5      # um, rectangles at least this wide are tiled
PITCH      = 0.25     # um, cell side of a tiled rectangle
ACROSS     = 12       # cells across a tiled rectangle at most
ASPECT     = 16       # longer narrow runs stay chains


# ----------------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------------

@dataclass
class Kit:
    sheet: dict       # metal: ohm per square
    via: dict         # via: (ohm a cut, um2 a cut)


def read_itf(path):
    """Sheet and via resistance of the stack from the kit's interconnect file."""
    path = Path(path)
    if not path.is_file():
        raise ResistanceError(f"interconnect file {path} does not exist")
    text = path.read_text(errors="replace")
    blocks = defaultdict(dict)
    for kind, name, body in re.findall(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", text, re.M):
        blocks[kind, name] = dict(re.findall(r"(\w+)\s*=\s*([\w.+-]+)", body))

    def value(kind, name, key):
        try:
            return float(blocks[kind, name][key])
        except (KeyError, ValueError):
            raise ResistanceError(f"{path} gives no {key} for {kind.lower()} {name}") from None

    sheet = {name: value("CONDUCTOR", name, "RPSQ") for name in METALS}
    via = {}
    for name, _, below, above in VIAS:
        ohms, area = value("VIA", name, "RPV"), value("VIA", name, "AREA")
        if (blocks["VIA", name].get("FROM"), blocks["VIA", name].get("TO")) != (below, above):
            raise ResistanceError(f"{path} does not put via {name} between {below} and {above}")
        via[name] = (ohms, area)
    return Kit(sheet, via)


# ----------------------------------------------------------------------------
# Layout and tracing
# ----------------------------------------------------------------------------

def load(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise ResistanceError(f"layout {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ResistanceError(f"layout {gds} cannot be read: {error}") from None
    return layout


def region(layout, cell, key, recursive=True):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index) if recursive else cell.shapes(index))


class Tracer:
    """Nets of the metal and via layers of a cell, flat, with the metal
    inside every inductor marker taken out."""

    def __init__(self, layout, cell, recursive=True):
        marker = region(layout, cell, IND_MARKER).merged()
        self.metal = {name: (region(layout, cell, key, recursive) - marker).merged() for name, key in METALS.items()}
        self.cuts = {name: (region(layout, cell, key, recursive) - marker).merged() for name, key, _, _ in VIAS}
        self.l2n = db.LayoutToNetlist(cell.name, layout.dbu)
        for name, shapes in [*self.metal.items(), *self.cuts.items()]:
            self.l2n.register(shapes, name)
            self.l2n.connect(shapes)
        for name, _, below, above in VIAS:
            self.l2n.connect(self.metal[below], self.cuts[name])
            self.l2n.connect(self.cuts[name], self.metal[above])
        self.l2n.extract_netlist()
        self.nets = {}

    def net_at(self, layer, box):
        """The net under a box on one metal layer, or on any when layer is None."""
        for name in [layer] if layer else METALS:
            piece = self.metal[name] & db.Region(box.enlarged(TOUCH, TOUCH))
            if piece.is_empty():
                continue
            inside = next(piece.decompose_trapezoids_to_region().each()).bbox().center()
            net = self.l2n.probe_net(self.metal[name], inside)
            if net is not None:
                self.nets[net.cluster_id] = net
                return net.cluster_id
        return None

    def shapes(self, net):
        """({metal: region}, {via: region}) of one net."""
        found = self.nets[net]
        metal = {name: self.l2n.shapes_of_net(found, shapes, True).merged() for name, shapes in self.metal.items()}
        cuts = {name: self.l2n.shapes_of_net(found, shapes, True).merged() for name, shapes in self.cuts.items()}
        return metal, cuts


# ----------------------------------------------------------------------------
# Resistor network
# ----------------------------------------------------------------------------
# A narrow rectangle is a line of nodes along its long axis. Its connection
# points (edges shared with its neighbours, via groups and terminals) are
# chained in order, each link Rs times distance over width. An edge that runs
# along a long side is split into pieces no longer than the narrower width,
# so that two strips side by side still carry current along their length.
#
# A rectangle at least TILE wide is a grid of cells of at most PITCH, coarser
# on plates wider than ACROSS cells. Neighbouring cells join by Rs times pitch
# over shared length, and every connection point joins its cell through the
# metal between the point and the cell's centre, so that a plate fed at a
# corner spreads its current as drawn.

@dataclass
class Terminal:
    name: str
    contacts: list    # [(metal or None for any, db.Box)]


@dataclass
class Piece:
    layer: str
    box: db.Box
    horizontal: bool
    width: float
    grid: tuple = None    # cells (along x, along y) of a tiled rectangle
    first: int = 0        # node of its cell (0, 0)

    def along(self, x, y):
        return x if self.horizontal else y

    def span(self):
        box = self.box
        return (box.left, box.right) if self.horizontal else (box.bottom, box.top)

    def pitch(self):
        return self.box.width() / self.grid[0], self.box.height() / self.grid[1]

    def cell(self, i, j):
        return self.first + i * self.grid[1] + j

    def cells(self, x, y):
        """[(node, share)] of the cells at a point."""
        box, (count_x, count_y) = self.box, self.grid
        return [(self.cell(i, j), share_x * share_y)
                for i, share_x in shares(x, box.left, box.right, count_x)
                for j, share_y in shares(y, box.bottom, box.top, count_y)]

    def boundaries(self, vertical):
        """Inner cell boundaries along an edge, in y for a vertical edge."""
        box = self.box
        low, high, count = (box.bottom, box.top, self.grid[1]) if vertical else (box.left, box.right, self.grid[0])
        return [low + (high - low) * step / count for step in range(1, count)]


def tiling(box, dbu):
    """Cells (along x, along y) of a rectangle, or None for a narrow one."""
    narrow, length = sorted((box.width() * dbu, box.height() * dbu))
    if narrow < TILE or length > ASPECT * narrow:
        return None
    side = narrow / min(ACROSS, math.ceil(narrow / PITCH - 1e-9))
    return tuple(max(1, round(extent * dbu / side)) for extent in (box.width(), box.height()))


class Network:
    def __init__(self):
        self.parent = []
        self.links = []

    def node(self, count=1):
        first = len(self.parent)
        self.parent.extend(range(first, first + count))
        return first

    def find(self, node):
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def pieces(shapes):
    """Rectangles of each merged polygon, cut whichever way gives fewer."""
    found = []
    for polygon in shapes.each():
        if polygon.is_box():
            found.append([polygon])
        elif polygon.is_rectilinear():
            options = [slabs(polygon, db.Trans()), slabs(polygon, db.Trans(db.Trans.M45))]
            found.append(min(options, key=len))
        else:
            single = db.Region(polygon)
            options = [list(single.decompose_trapezoids_to_region(mode).each())
                       for mode in (db.Polygon.TD_htrapezoids, db.Polygon.TD_vtrapezoids)]
            found.append(min(options, key=len))
    return found


def slabs(polygon, flip):
    """Rectangles of a Manhattan polygon in horizontal slabs of the flipped frame.

    KLayout's trapezoid decomposition sweeps from one side, so a polygon and
    its mirror image are cut differently. The slabs are cut at every vertex,
    widened to the full run within each slab and then stacked where the runs
    match, which depends on the shape alone."""
    shape = polygon.transformed(flip)
    levels = sorted({point.y for point in shape.each_point_hull()}
                    | {point.y for hole in range(shape.holes()) for point in shape.each_point_hole(hole)})
    runs = defaultdict(list)
    for piece in db.Region(shape).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        box = piece.bbox()
        inside = [level for level in levels if box.bottom <= level <= box.top]
        for bottom, top in zip(inside, inside[1:]):
            runs[bottom, top].append((box.left, box.right))

    stacked, open_runs = [], {}
    for bottom, top in sorted(runs):
        merged = []
        for left, right in sorted(runs[bottom, top]):
            if merged and left <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], right)
            else:
                merged.append([left, right])
        still = {}
        for left, right in merged:
            start = open_runs.pop((left, right, bottom), bottom)
            still[left, right, top] = start
        stacked += [db.Box(left, start, right, end) for (left, right, end), start in open_runs.items()]
        open_runs = still
    stacked += [db.Box(left, start, right, end) for (left, right, end), start in open_runs.items()]
    back = flip.inverted()
    return [db.Polygon(box.transformed(back)) for box in stacked]


def shares(value, low, high, count):
    """[(bin, share)] of a position among count equal bins of [low, high].
    A position on an inner boundary goes half to each side, so that a layout
    and its mirror image bin alike."""
    size = (high - low) / count
    spot = (value - low) / size
    edge = round(spot)
    if 0 < edge < count and abs(spot - edge) * size <= 0.5:
        return [(edge - 1, 0.5), (edge, 0.5)]
    return [(min(count - 1, max(0, math.floor(spot))), 1.0)]


def shared_edges(boxes):
    """(i, j, vertical, fixed, low, high) for every edge two boxes share."""
    sides = [defaultdict(list) for _ in range(4)]
    for index, box in enumerate(boxes):
        sides[0][box.right].append((box.bottom, box.top, index))
        sides[1][box.left].append((box.bottom, box.top, index))
        sides[2][box.top].append((box.left, box.right, index))
        sides[3][box.bottom].append((box.left, box.right, index))
    for vertical, first, second in ((True, sides[0], sides[1]), (False, sides[2], sides[3])):
        for fixed, ends in first.items():
            for low1, high1, i in ends:
                for low2, high2, j in second.get(fixed, ()):
                    low, high = max(low1, low2), min(high1, high2)
                    if high > low:
                        yield i, j, vertical, fixed, low, high


class Index:
    def __init__(self, items):
        self.items = items
        self.buckets = defaultdict(list)
        for number, item in enumerate(items):
            for key in self.keys(item.box):
                self.buckets[key].append(number)

    @staticmethod
    def keys(box):
        for i in range(box.left // BUCKET, box.right // BUCKET + 1):
            for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                yield i, j

    def touching(self, box, layer=None):
        seen = set()
        for key in self.keys(box):
            for number in self.buckets.get(key, ()):
                item = self.items[number]
                if number in seen or (layer and item.layer != layer):
                    continue
                seen.add(number)
                if item.box.touches(box):
                    yield number


def places(rects, index, box, layer):
    """[(rectangle, bin or cell node, position, share)] where a via cut lands
    on one layer. A cut shared equally by two rectangles is split between them."""
    overlaps = [(number, (rects[number].box & box).area()) for number in index.touching(box, layer)]
    overlaps = [(number, area) for number, area in overlaps if area > 0]
    if not overlaps:
        return []
    largest = max(area for _, area in overlaps)
    chosen = [number for number, area in overlaps if area == largest]
    x, y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
    found = []
    for number in chosen:
        rect = rects[number]
        if rect.grid:
            found += [(number, node, 0.0, share / len(chosen)) for node, share in rect.cells(x, y)]
            continue
        low, high = rect.span()
        t = rect.along(x, y)
        count = max(1, math.ceil((high - low) / max(1.0, rect.width) - 1e-9))
        for bin_number, share in shares(t, low, high, count):
            found.append((number, bin_number, t, share / len(chosen)))
    return found


def reduce(metal, cuts, terminals, kit, dbu):
    """The network of one net reduced to its terminals. A via polygon counts
    as the number of the kit's cuts that its area holds, so that overlapping
    arrays are not counted twice."""
    network = Network()
    rects, points, shorts = [], [], []

    # rectangles, tiled where wide
    for layer, shapes in metal.items():
        for polygon in pieces(shapes):
            first = len(rects)
            boxes = [piece.bbox() for piece in polygon]
            for piece, box in zip(polygon, boxes):
                horizontal = box.width() >= box.height()
                length = max(box.width(), box.height())
                rect = Piece(layer, box, horizontal, piece.area() / length if length else 0.0)
                if piece.is_box():
                    rect.grid = tiling(box, dbu)
                if rect.grid:
                    tile(network, rect, kit.sheet[layer])
                rects.append(rect)
                points.append([])
                shorts.append([])
            for i, j, vertical, fixed, low, high in shared_edges(boxes):
                join_edge(network, rects[first + i], rects[first + j], points[first + i], points[first + j],
                          vertical, fixed, low, high, kit.sheet[layer])
    index = Index(rects)

    # via cuts, grouped by the two rectangles they join and by cell or one width along each
    groups = defaultdict(lambda: [0.0, 0.0, 0.0])
    for name, _, below, above in VIAS:
        ohms, area = kit.via[name]
        for cut in cuts.get(name, db.Region()).each():
            box = cut.bbox()
            count = max(1, round(cut.area() * dbu * dbu / area))
            sides = [places(rects, index, box, layer) for layer in (below, above)]
            if not all(sides):
                continue
            for (low, bin_low, t_low, share_low) in sides[0]:
                for (high, bin_high, t_high, share_high) in sides[1]:
                    weight = count * share_low * share_high
                    group = groups[name, low, high, bin_low, bin_high]
                    group[0] += weight
                    group[1] += t_low * weight
                    group[2] += t_high * weight
    for (name, low, high, bin_low, bin_high), (count, sum_low, sum_high) in groups.items():
        ends = []
        for number, place, total in ((low, bin_low, sum_low), (high, bin_high, sum_high)):
            if rects[number].grid:
                ends.append(place)
            else:
                ends.append(network.node())
                points[number].append((total / count, ends[-1]))
        network.links.append((*ends, count / kit.via[name][0]))

    # terminals
    nodes = {}
    for terminal in terminals:
        node = network.node()
        nodes[terminal.name] = node
        attached = False
        for layer, box in terminal.contacts:
            grown = box.enlarged(TOUCH, TOUCH)
            for number in index.touching(grown, layer):
                rect = rects[number]
                overlap = rect.box & grown
                if overlap.empty():
                    continue
                if rect.grid:
                    feed(network, rect, overlap, node, kit.sheet[rect.layer])
                else:
                    t1, t2 = sorted((rect.along(overlap.left, overlap.bottom), rect.along(overlap.right, overlap.top)))
                    shorts[number].append((t1, t2, node))
                attached = True
        if not attached:
            raise ResistanceError(f"terminal {terminal.name} touches no drawn metal of its net")

    # chains along each narrow rectangle
    for number, rect in enumerate(rects):
        if rect.grid:
            continue
        chain = points[number]
        for t1, t2, node in shorts[number]:
            for t, other in chain:
                if t1 - 0.5 <= t <= t2 + 0.5:
                    network.join(node, other)
            chain += [(t1, node), (t2, node)]
        chain.sort()
        ohms = kit.sheet[rect.layer]
        for (t1, a), (t2, b) in zip(chain, chain[1:]):
            if t2 - t1 <= 0.5 or rect.width <= 0:
                network.join(a, b)
            else:
                network.links.append((a, b, rect.width / (ohms * (t2 - t1))))
    return solve(network, nodes, terminals)


def tile(network, rect, ohms):
    """Cell nodes of a tiled rectangle and the links between neighbours."""
    count_x, count_y = rect.grid
    pitch_x, pitch_y = rect.pitch()
    rect.first = network.node(count_x * count_y)
    across_x, across_y = pitch_y / (ohms * pitch_x), pitch_x / (ohms * pitch_y)
    for i in range(count_x):
        for j in range(count_y):
            if i + 1 < count_x:
                network.links.append((rect.cell(i, j), rect.cell(i + 1, j), across_x))
            if j + 1 < count_y:
                network.links.append((rect.cell(i, j), rect.cell(i, j + 1), across_y))


def join_edge(network, first, second, first_points, second_points, vertical, fixed, low, high, ohms):
    """Nodes along an edge that two rectangles share. The edge is cut at the
    cells of either side and into pieces no longer than a narrow side's width.
    Current that passes between two rectangles lying side by side crosses
    half of each narrow one's width to reach its chain. Where a strip ends on
    the edge, it joins the other's chain directly, which matches a T or L
    junction better."""
    breaks = {low, high}
    for rect in (first, second):
        if rect.grid:
            breaks.update(edge for edge in rect.boundaries(vertical) if low < edge < high)
    narrow = [rect.width for rect in (first, second) if not rect.grid]
    limit = max(1.0, min(narrow)) if narrow else math.inf
    breaks = sorted(breaks)
    junction = any(not rect.grid and rect.horizontal == vertical for rect in (first, second))
    for start, end in zip(breaks, breaks[1:]):
        count = min(10000, max(1, math.ceil((end - start) / limit - 1e-9)))
        length = (end - start) / count
        for step in range(count):
            moving = start + (step + 0.5) * length
            x, y = (fixed, moving) if vertical else (moving, fixed)
            node = network.node()
            for rect, chain in ((first, first_points), (second, second_points)):
                if rect.grid:
                    depth = rect.pitch()[0 if vertical else 1] / 2
                    for cell, share in rect.cells(x, y):
                        network.links.append((node, cell, share * length / (ohms * depth)))
                elif rect.horizontal == vertical or junction:
                    chain.append((rect.along(x, y), node))
                else:
                    inside = network.node()
                    chain.append((rect.along(x, y), inside))
                    network.links.append((node, inside, length / (ohms * rect.width / 2)))


def feed(network, rect, overlap, node, ohms):
    """A terminal joined to every cell of a tiled rectangle it overlaps,
    through the metal between the contact and the cell's centre."""
    box = rect.box
    pitch_x, pitch_y = rect.pitch()
    columns = range(max(0, math.floor((overlap.left - box.left) / pitch_x)),
                    min(rect.grid[0], math.ceil((overlap.right - box.left) / pitch_x)))
    rows = range(max(0, math.floor((overlap.bottom - box.bottom) / pitch_y)),
                 min(rect.grid[1], math.ceil((overlap.top - box.bottom) / pitch_y)))
    for i in columns:
        left, right = box.left + i * pitch_x, box.left + (i + 1) * pitch_x
        for j in rows:
            bottom, top = box.bottom + j * pitch_y, box.bottom + (j + 1) * pitch_y
            inner = (max(left, overlap.left), max(bottom, overlap.bottom), min(right, overlap.right), min(top, overlap.top))
            if inner[2] - inner[0] <= 0 or inner[3] - inner[1] <= 0:
                continue
            centre_x, centre_y = (left + right) / 2, (bottom + top) / 2
            gap_x = max(0.0, inner[0] - centre_x, centre_x - inner[2])
            gap_y = max(0.0, inner[1] - centre_y, centre_y - inner[3])
            if gap_x <= 0.5 and gap_y <= 0.5:
                network.join(node, rect.cell(i, j))
            else:
                ohms_between = ohms * (gap_x / (inner[3] - inner[1]) + gap_y / (inner[2] - inner[0]))
                network.links.append((node, rect.cell(i, j), 1.0 / ohms_between))


def solve(network, nodes, terminals):
    roots = [network.find(n) for n in range(len(network.parent))]
    order = {root: number for number, root in enumerate(sorted(set(roots)))}
    rows, cols, values = [], [], []
    for a, b, siemens in network.links:
        a, b = order[roots[a]], order[roots[b]]
        if a != b:
            rows += [a, b, a, b]
            cols += [a, b, b, a]
            values += [siemens, siemens, -siemens, -siemens]
    size = len(order)
    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(size, size))
    _, labels = connected_components(matrix, directed=False)

    own = {name: order[roots[node]] for name, node in nodes.items()}
    parts = defaultdict(list)
    for name, node in own.items():
        parts[labels[node]].append(name)
    if len(parts) > 1:
        pieces_apart = " | ".join(", ".join(names) for names in parts.values())
        raise ResistanceError(f"no drawn path joins the terminals {pieces_apart}")

    ends = sorted(set(own.values()))
    inner = np.flatnonzero(labels == labels[ends[0]])
    inner = inner[~np.isin(inner, ends)]
    tt = matrix[ends][:, ends].toarray()
    if len(inner):
        ti = matrix[ends][:, inner]
        factor = splu(matrix[inner][:, inner].tocsc())
        tt = tt - ti @ factor.solve(ti.T.toarray())
    where = {node: row for row, node in enumerate(ends)}
    return Reduced({terminal.name: where[own[terminal.name]] for terminal in terminals}, tt)


@dataclass
class Reduced:
    """Conductance matrix between the terminals. Terminals that share a row
    are one node."""
    rows: dict
    matrix: np.ndarray

    def between(self, a, b):
        i, j = self.rows[a], self.rows[b]
        if i == j:
            return 0.0
        keep = [k for k in range(len(self.matrix)) if k != j]
        grounded = self.matrix[np.ix_(keep, keep)]
        unit = np.zeros(len(keep))
        unit[keep.index(i)] = 1.0
        return float(np.linalg.solve(grounded, unit)[keep.index(i)])

    def merged(self, a, b):
        """The network with terminal b shorted to a."""
        i, j = self.rows[a], self.rows[b]
        if i == j:
            return self
        matrix = self.matrix.copy()
        matrix[i, :] += matrix[j, :]
        matrix[:, i] += matrix[:, j]
        keep = [k for k in range(len(matrix)) if k != j]
        renumber = {old: new for new, old in enumerate(keep)}
        rows = {name: renumber[i if row == j else row] for name, row in self.rows.items()}
        return Reduced(rows, matrix[np.ix_(keep, keep)])

    def groups(self):
        """Terminal names of each row."""
        found = defaultdict(list)
        for name, row in self.rows.items():
            found[row].append(name)
        return found

    def resistors(self):
        """[(row, row, ohms)] of the reduced network."""
        size = len(self.matrix)
        largest = max((abs(self.matrix[i, i]) for i in range(size)), default=0.0)
        found = []
        for i in range(size):
            for j in range(i + 1, size):
                siemens = -self.matrix[i, j]
                if siemens > WEAK * largest:
                    found.append((i, j, 1.0 / siemens))
        return found


# ----------------------------------------------------------------------------
# Drawn cells and their terminals
# ----------------------------------------------------------------------------

@dataclass
class Placed:
    name: str         # schematic instance, or the cell itself
    prefix: str       # of its devices in the flat schematic
    cell: object
    trans: db.ICplxTrans
    ports: dict       # local port: net of the top cell


def placements(cell, trans=None):
    """(cell, transformation) of every instance below a cell, at any depth."""
    trans = trans or db.ICplxTrans()
    for instance in cell.each_inst():
        for each in instance.cell_inst.each_cplx_trans():
            full = trans * each
            yield instance.cell, full
            yield from placements(instance.cell, full)


def pins(layout, cell, trans=None):
    """[(label, metal, box)] of the pins drawn in a cell itself."""
    trans = trans or db.ICplxTrans()
    found = []
    for metal, (number, _) in METALS.items():
        shapes, texts = layout.find_layer(number, PIN), layout.find_layer(number, LABEL)
        if shapes is None or texts is None:
            continue
        labels = [(text.text_string.lower(), text.text_pos) for text in cell.shapes(texts).each() if text.is_text()]
        for shape in cell.shapes(shapes).each():
            box = shape.bbox()
            for label, spot in labels:
                if box.contains(spot):
                    found.append((label, metal, box.transformed(trans)))
    return found


def placed_cells(layout, top, subcircuits):
    """The drawn cells that the schematic places, matched in order along x,
    or the top cell alone when its schematic places none."""
    ports, elements = subcircuits[top.name.lower()]
    wanted = [(words[0], words[-1], words[1:-1]) for words, _ in elements
              if words[0][0] == "x" and words[-1] in subcircuits]
    if not wanted:
        return [Placed(top.name.lower(), "", top, db.ICplxTrans(), {port: port for port in ports})]
    names = {cell for _, cell, _ in wanted}
    drawn = sorted(((instance.cplx_trans.disp.x, instance.cplx_trans.disp.y, instance)
                    for instance in top.each_inst() if instance.cell.name.lower() in names), key=lambda item: item[:2])
    found = [instance.cell.name.lower() for *_, instance in drawn]
    if found != [cell for _, cell, _ in wanted]:
        raise ResistanceError(f"the cells placed in {top.name} along x ({' '.join(found)}) are not the schematic's "
                              f"({' '.join(cell for _, cell, _ in wanted)})")
    return [Placed(name, name + "_", instance.cell, instance.cplx_trans, dict(zip(subcircuits[cell][0], nets)))
            for (name, cell, nets), (*_, instance) in zip(wanted, drawn)]


def gate_width(layout, cell, length):
    gate = region(layout, cell, GATPOLY) & region(layout, cell, ACTIV)
    return gate.area() * layout.dbu ** 2 / length if length else 0.0


def contact_cuts(layout, cell, trans, diffusion=False):
    """Cont cuts of a device cell in the top frame, only those over its
    source and drain diffusion when asked."""
    cuts = region(layout, cell, CONT)
    if diffusion:
        cuts = cuts.inside(region(layout, cell, ACTIV) - region(layout, cell, GATPOLY))
    return cuts.transformed(trans)


def cut_boxes(cuts):
    return [cut.bbox() for cut in cuts.each()]


@dataclass
class Site:
    """Terminals of one placed cell: its own port pins, the switch plates or
    inductor leads, the series resistor's heads and the shunt sources."""
    placed: Placed
    own_pins: dict = field(default_factory=dict)     # local: [(metal, box)]
    ends: dict = field(default_factory=dict)         # local: (terminal name, contacts)
    heads: dict = field(default_factory=dict)        # local: (terminal name, contacts)
    series: str = ""                                 # device on the heads
    sources: dict = field(default_factory=dict)      # device: (terminal index, terminal name, contacts)


def node_name(net, site, tag):
    return f"{net}__{site.placed.prefix}{tag}"


class Cell:
    """Terminals and networks of the RF nets of one drawn cell."""

    def __init__(self, layout, top, subcircuits, devices, kit, lead_pins):
        self.layout, self.top, self.kit = layout, top, kit
        self.ports = subcircuits[top.name.lower()][0]
        self.devices = devices
        self.lead_pins = lead_pins
        self.placed = placed_cells(layout, top, subcircuits)
        self.tracer = Tracer(layout, top)
        self.top_pins = defaultdict(list)
        for label, metal, box in pins(layout, top):
            self.top_pins[label].append((metal, box))
        self.sites = [self.site(placed) for placed in self.placed]

    def own(self, placed):
        return [device for device in self.devices if device.name.startswith(placed.prefix)]

    def traced(self, contacts, what):
        nets = {self.tracer.net_at(metal, box) for metal, box in contacts}
        if None in nets or len(nets) != 1:
            raise ResistanceError(f"{what} lies on {'no' if None in nets else 'more than one'} drawn net")
        return nets.pop()

    def site(self, placed):
        site = Site(placed)
        for label, metal, box in pins(self.layout, placed.cell, placed.trans):
            if label in LINE_PORTS:
                site.own_pins.setdefault(label, []).append((metal, box))
        for local in LINE_PORTS:
            if local not in site.own_pins:
                raise ResistanceError(f"{placed.cell.name} has no pin {local}")
        devices = self.own(placed)
        inductors = [device for device in devices if INDUCTOR.fullmatch(device.model)]
        if inductors:
            self.inductor_site(site, inductors)
        else:
            self.pad_site(site, devices)
        return site

    def inductor_site(self, site, inductors):
        placed = site.placed
        if len(inductors) != 1:
            raise ResistanceError(f"{placed.name} holds {len(inductors)} inductors, not one")
        windings = [(cell, trans) for cell, trans in placements(placed.cell, placed.trans)
                    if INDUCTOR.fullmatch(cell.name.split("$")[0])]
        if len(windings) != 1:
            raise ResistanceError(f"{placed.name} holds {len(windings)} drawn inductors, not one")
        cell, trans = windings[0]
        index = [self.layout.find_layer(*key) for key in (IND_PIN, IND_TEXT)]
        if None in index:
            raise ResistanceError(f"inductor {cell.name} has no lead pins")
        leads = {lead: [(None, box.transformed(trans))] for lead, box in self.lead_pins(cell, *index).items()}
        sides = {self.traced(site.own_pins[local], f"pin {local} of {placed.name}"): local for local in LINE_PORTS}
        for lead, contacts in leads.items():
            net = self.traced(contacts, f"lead {lead} of {placed.name}")
            if net not in sides:
                raise ResistanceError(f"lead {lead} of {placed.name} meets neither pin a nor pin b")
            local = sides.pop(net)
            site.ends[local] = (node_name(placed.ports[local], site, lead), contacts)

    def pad_site(self, site, devices):
        placed, layout = site.placed, self.layout

        # switch plates
        switches = []
        for cell, trans in placements(placed.cell, placed.trans):
            labelled = {label: (metal, box) for label, metal, box in pins(layout, cell, trans)
                        if metal == "TopMetal2" and label in LINE_PORTS}
            if set(labelled) == set(LINE_PORTS):
                switches.append(labelled)
        if len(switches) != 1:
            raise ResistanceError(f"{placed.name} holds {len(switches)} switch cells with pins a and b, not one")
        for local, contact in switches[0].items():
            site.ends[local] = (node_name(placed.ports[local], site, "sw"), [contact])
        nets = {local: self.traced(contacts, f"switch pin {local} of {placed.name}")
                for local, (_, contacts) in site.ends.items()}
        metal1 = {local: self.tracer.shapes(net)[0]["Metal1"] for local, net in nets.items()}

        # series resistor heads
        series = [device for device in devices if device.model.lower() == "rppd"
                  and sorted(device.nets[:2]) == sorted(placed.ports[local] for local in LINE_PORTS)]
        if len(series) != 1:
            raise ResistanceError(f"{placed.name} has {len(series)} schematic resistors across a and b, not one")
        site.series = series[0].name
        drawn = []
        for cell, trans in placements(placed.cell, placed.trans):
            if RPPD.fullmatch(cell.name):
                cuts = contact_cuts(layout, cell, trans)
                heads = {local: cut_boxes(cuts.interacting(metal1[local])) for local in LINE_PORTS}
                if all(heads.values()):
                    drawn.append(heads)
        if len(drawn) != 1:
            raise ResistanceError(f"{placed.name} holds {len(drawn)} drawn rppd with heads on a and b, not one")
        for local, boxes in drawn[0].items():
            site.heads[local] = (node_name(placed.ports[local], site, "rs"), [("Metal1", box) for box in boxes])

        # shunt switch sources
        shunts = self.shunts(devices, placed.prefix)
        if not shunts:
            return
        vss = self.vss_net()
        vss_metal1 = self.tracer.shapes(vss)[0]["Metal1"]
        widths = {}
        candidates = []
        for cell, trans in placements(placed.cell, placed.trans):
            if NMOS.fullmatch(cell.name):
                candidates.append((cell, trans))
        taken = set()
        for device, index, local in shunts:
            pin = site.own_pins[local][0][1].center()
            found = []
            for number, (cell, trans) in enumerate(candidates):
                key = (cell.cell_index(), device.length)
                if key not in widths:
                    widths[key] = gate_width(layout, cell, device.length)
                if abs(widths[key] - device.width) > SIZE_TOL * device.width:
                    continue
                sources = contact_cuts(layout, cell, trans, diffusion=True).interacting(vss_metal1)
                if sources.is_empty():
                    continue
                centre = cell.bbox().transformed(trans).center()
                found.append((centre.distance(pin), number, cut_boxes(sources)))
            if not found:
                raise ResistanceError(f"no drawn nmos of {placed.name} has the width of {device.name} and a source on vss")
            _, number, boxes = min(found)
            if number in taken:
                raise ResistanceError(f"{device.name} is drawn by the same nmos as another shunt switch")
            taken.add(number)
            site.sources[device.name] = (index, f"vss__{device.name}", [("Metal1", box) for box in boxes])

    @staticmethod
    def shunts(devices, prefix):
        """[(device, index of its source on vss, side)] of the shunt switches:
        one end on vss, the other on the arm's inner node ma or mb."""
        found = []
        for device in devices:
            if not MOS.fullmatch(device.model) or len(device.nets) < 4:
                continue
            for index, other in ((0, 2), (2, 0)):
                inner = device.nets[other]
                match = SHUNT_NODE.fullmatch(inner[len(prefix):]) if inner.startswith(prefix) else None
                if device.nets[index] == "vss" and match:
                    found.append((device, index, match[1]))
        return found

    def vss_net(self):
        if "vss" not in self.top_pins:
            raise ResistanceError(f"{self.top.name} has no vss pin")
        return self.traced(self.top_pins["vss"], f"vss pins of {self.top.name}")

    # ------------------------------------------------------------------------

    def networks(self):
        """{net: (Reduced, [terminals in line order])} of every RF net."""
        terminals = defaultdict(list)
        for site in self.sites:
            for local in LINE_PORTS:
                net = site.placed.ports[local]
                name, contacts = site.ends[local]
                terminals[net].append(Terminal(name, contacts))
                if local in site.heads:
                    name, contacts = site.heads[local]
                    terminals[net].append(Terminal(name, contacts))
        for net in list(terminals):
            if net in self.ports and net in self.top_pins:
                terminals[net].insert(0, Terminal(net, self.top_pins[net]))
        sources = [Terminal(name, contacts) for site in self.sites for _, name, contacts in site.sources.values()]
        if sources:
            terminals["vss"] = [Terminal("vss", self.top_pins["vss"]), *sources]

        found, owners = {}, {}
        for net, group in terminals.items():
            traced = self.traced([contact for terminal in group for contact in terminal.contacts],
                                 f"every terminal of net {net}")
            if traced in owners:
                raise ResistanceError(f"nets {owners[traced]} and {net} are one drawn net")
            owners[traced] = net
            metal, cuts = self.tracer.shapes(traced)
            found[net] = reduce(metal, cuts, group, self.kit, self.layout.dbu)

        # heads close to their plates become one node
        for site in self.sites:
            for local, (head, _) in site.heads.items():
                net = site.placed.ports[local]
                plate = site.ends[local][0]
                if found[net].between(head, plate) <= HEAD_MERGE:
                    found[net] = found[net].merged(plate, head)
        return found


# ----------------------------------------------------------------------------
# Netlist nodes, printout and links
# ----------------------------------------------------------------------------

@dataclass
class Drawn:
    nodes: dict       # device: [node of each terminal]
    splits: dict      # net: [its nodes]
    resistors: list   # [(node, node, ohms)]
    report: list      # printout lines
    links: list       # [(net, from instance.port, to instance.port, ohms)]


def node_names(reduced):
    """{terminal: node}, a row taking the net's own name where its port is on it."""
    names = {}
    for row, group in reduced.groups().items():
        plain = [name for name in group if "__" not in name]
        for name in group:
            names[name] = (plain or group)[0]
    return names


def split_nets(networks):
    """({net: nodes} of every net drawn as several nodes, [(node, node, ohms)])."""
    splits, resistors = {}, []
    for net, reduced in networks.items():
        names = node_names(reduced)
        groups = reduced.groups()
        row_name = {row: names[group[0]] for row, group in groups.items()}
        if len(groups) > 1:
            splits[net] = [row_name[row] for row in sorted(groups)]
        resistors += [(row_name[i], row_name[j], ohms) for i, j, ohms in reduced.resistors()]
    return splits, resistors


def assign(devices, sites, networks):
    """{device: nodes} for every device with a terminal on a split net."""
    names = {net: node_names(reduced) for net, reduced in networks.items()}
    found = {}
    for site in sites:
        prefix = site.placed.prefix
        by_net = {site.placed.ports[local]: local for local in LINE_PORTS}
        for device in devices:
            if not device.name.startswith(prefix):
                continue
            nodes = list(device.nets)
            for index, net in enumerate(device.nets):
                if device.name in site.sources and site.sources[device.name][0] == index:
                    nodes[index] = names["vss"][site.sources[device.name][1]]
                elif net in by_net and net in names:
                    local = by_net[net]
                    heads = device.name == site.series and index < 2 and local in site.heads
                    terminal = site.heads[local][0] if heads else site.ends[local][0]
                    nodes[index] = names[net][terminal]
            if nodes != device.nets:
                found[device.name] = nodes
    return found


def drawn_resistance(gds, top, subcircuits, devices, itf, lead_pins):
    """Nodes, resistors, printout and links of a drawn cell's RF nets."""
    layout = load(gds)
    kit = read_itf(itf)
    if not layout.has_cell(top):
        raise ResistanceError(f"no cell {top} in {gds}")
    if top.lower() not in subcircuits:
        raise ResistanceError(f"no .subckt {top} in the schematic")
    cell = Cell(layout, layout.cell(top), subcircuits, devices, kit, lead_pins)
    networks = cell.networks()
    nodes = assign(devices, cell.sites, networks)
    splits, resistors = split_nets(networks)

    # printout
    report = []
    for site in cell.sites:
        for device, (_, name, _) in site.sources.items():
            report.append(f"return  {device:<18} {name + ' to vss':<36} {networks['vss'].between(name, 'vss'):9.4g} ohm")
    for net, reduced in networks.items():
        if net == "vss":
            continue
        names = list(reduced.rows)
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                report.append(f"net     {net:<18} {first + ' to ' + second:<36} {reduced.between(first, second):9.4g} ohm")
    path = line_path(cell)
    if path:
        total = sum(networks[net].between(first, second) for net, first, second in path)
        report.append(f"line    {path[0][1] + ' to ' + path[-1][2]:<55} {total:9.4g} ohm")

    links = cell_links(cell) if len(cell.placed) > 1 else []
    return Drawn(nodes, splits, resistors, report, links)


def pin_resistance(gds, top, first, second, itf):
    """Ohms between two labelled pins of a cell, each pin with all its shapes
    one terminal."""
    layout = load(gds)
    if not layout.has_cell(top):
        raise ResistanceError(f"no cell {top} in {gds}")
    kit = read_itf(itf)
    cell = layout.cell(top)
    found = defaultdict(list)
    for label, metal, box in pins(layout, cell):
        found[label].append((metal, box))
    for name in (first, second):
        if name not in found:
            raise ResistanceError(f"{top} has no pin {name}")
    tracer = Tracer(layout, cell)
    nets = {tracer.net_at(metal, box) for name in (first, second) for metal, box in found[name]}
    if None in nets or len(nets) != 1:
        raise ResistanceError(f"pins {first} and {second} of {top} are not on one drawn net")
    metal, cuts = tracer.shapes(nets.pop())
    reduced = reduce(metal, cuts, [Terminal(first, found[first]), Terminal(second, found[second])], kit, layout.dbu)
    return reduced.between(first, second)


def line_path(cell):
    """[(net, terminal, terminal)] along the line from the first cell's a to
    the last cell's b, through each cell's plates or leads."""
    def port(net):
        return net if net in cell.ports and net in cell.top_pins else None

    path, previous = [], port(cell.sites[0].placed.ports["a"])
    for site in cell.sites:
        if previous:
            path.append((site.placed.ports["a"], previous, site.ends["a"][0]))
        previous = site.ends["b"][0]
    end = port(cell.sites[-1].placed.ports["b"])
    if end:
        path.append((end, previous, end))
    return path


def cell_links(cell):
    """Rows of the line drawn in the top cell itself between neighbouring
    cells: (net, from instance.port, to instance.port, ohms), zero where the
    cells' facing pins touch."""
    own = Tracer(cell.layout, cell.top, recursive=False)
    rows = []
    for left, right in zip(cell.sites, cell.sites[1:]):
        shared = [(local, other) for local in LINE_PORTS for other in LINE_PORTS
                  if left.placed.ports[local] == right.placed.ports[other]]
        if len(shared) != 1:
            raise ResistanceError(f"{left.placed.name} and {right.placed.name} share {len(shared)} line nets, not one")
        out, into = shared[0]
        net = left.placed.ports[out]
        start, end = left.own_pins[out], right.own_pins[into]
        if any(a.touches(b) for _, a in start for _, b in end):
            ohms = 0.0
        else:
            traced = {own.net_at(metal, box) for metal, box in start + end}
            if None in traced or len(traced) != 1:
                raise ResistanceError(f"no line drawn in {cell.top.name} joins "
                                      f"{left.placed.name}.{out} and {right.placed.name}.{into}")
            metal, cuts = own.shapes(traced.pop())
            reduced = reduce(metal, cuts, [Terminal("from", start), Terminal("to", end)], cell.kit, cell.layout.dbu)
            ohms = reduced.between("from", "to")
        rows.append((net, f"{left.placed.name}.{out}", f"{right.placed.name}.{into}", ohms))
    return rows


def links_text(rows, gds):
    """The core's links file. After one comment line, each row reads
    `net from_instance.port to_instance.port ohms`, one a line net between
    neighbouring cells in the core's order, ohms being the DC resistance of
    the line that the core itself draws between the two cells' facing port
    pins (0 where they abut). The cells' own wiring is in their netlists, so
    the rows are fixed series resistors between the cells' two-ports."""
    lines = [f"# drawn line between neighbouring cells of {gds}, made by layout/extract.py"]
    lines += [f"{net} {start} {end} {ohms:.6g}" for net, start, end, ohms in rows]
    return "\n".join(lines) + "\n"
