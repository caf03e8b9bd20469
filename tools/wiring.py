#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse import linalg


class WiringError(Exception):
    pass


# LAYERS (GDS layer number; drawing 0, pin 2, text 25)

METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
PIN, TEXT = 2, 25
CUTS = {"Via1": (19, "Metal1", "Metal2"), "Via2": (29, "Metal2", "Metal3"), "Via3": (49, "Metal3", "Metal4"),
        "Via4": (66, "Metal4", "Metal5"), "TopVia1": (125, "Metal5", "TopMetal1"),
        "TopVia2": (133, "TopMetal1", "TopMetal2")}
# Cont counts only on rppd heads (see below). Elsewhere it leads to gates and diffusions, which
# carry none of the paths' current.
GATPOLY, CONT, NSD, NSD_BLOCK = (5, 0), (6, 0), (7, 0), (7, 21)
PSD, SALBLOCK, EXTBLOCK, POLYRES = (14, 0), (28, 0), (111, 0), (128, 0)

# SHEET AND CUT RESISTANCES (Ohm), worst case
# SG13G2 Process Specification, Rev. 1.2. Sheets from section 2.13: the snake rows, measured on
# minimum-width lines, read higher than the sheet rows (Metal1 145 against 135 mOhm), so the larger
# of the two maxima is taken for every metal. Cuts from section 2.14, maximum a cut.
SHEET = {"Metal1": 0.145, "Metal2": 0.110, "Metal3": 0.110, "Metal4": 0.110, "Metal5": 0.110,
         "TopMetal1": 0.022, "TopMetal2": 0.0145}
CUT = {"Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}

# RPPD UNIT, nominal
# SG13G2 Process Specification, Rev. 1.2, section 2.8, targets. The kit's rppd subcircuit puts
# rz = rzspec / w at each end, with rzspec the section's metal-to-body resistance RCRPPD, so the
# head, its Cont cuts and their contact to the poly belong to the model. The wiring therefore
# starts at the Metal1 over those cuts. Each head is a node joined to that Metal1 through rz,
# spread over the cut area, and the cuts are never counted as wiring.
RPPD_SHEET = 260.0      # Ohm/sq, RSRPPD
RPPD_DELTA_W = 0.006    # um, DWRPPD
RPPD_END = 35.0         # Ohm um, RCRPPD

# A label on a pin shape makes the pin shape its terminal. Elsewhere a wire of minimum width
# (SG13G2 Layout Rules, M1.a, Mn.a, TM1.a, TM2.a) is taken to leave at the text, so the terminal is
# a square of that side about it, clipped to the metal.
MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20, "Metal5": 0.20,
             "TopMetal1": 1.64, "TopMetal2": 2.00}

GDS_HEADER = b"\x00\x06\x00\x02"


# INPUT

def load(path, cell_name):
    if not os.path.isfile(path):
        raise WiringError(f"{path}: no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise WiringError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WiringError(f"{path}: cannot be read ({error})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise WiringError(f"{path}: no cell {cell_name}")

    # Pin shapes are taken from the top cell alone, because the kit's PCells mark their own
    # terminals on the same datatype. Then all is made flat, so that every net lives in the top cell.
    pins = {}
    for metal, number in METALS.items():
        index = layout.find_layer(number, PIN)
        if index is not None:
            pins[metal] = [shape.polygon for shape in cell.shapes(index).each() if not shape.is_text()]
    cell.flatten(-1, True)
    return layout, cell, pins


def region(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def um(layout, value):
    return value * layout.dbu


def where(layout, point):
    return f"({um(layout, point.x):.3f}, {um(layout, point.y):.3f})"


def labels(layout, cell, datatypes):
    found = []
    for metal, number in METALS.items():
        for datatype in datatypes:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found.append((shape.text_string, metal, datatype, shape.text_pos))
    return found


def parse_label(layout, text):
    try:
        name, place = text.split("=")
        metal, point = place.split(":")
        x, y = (float(value) for value in point.split(","))
    except ValueError:
        raise WiringError(f"--extra-label {text}: expected NAME=LAYER:X,Y")
    if metal not in METALS:
        raise WiringError(f"--extra-label {text}: {metal} is not one of {', '.join(METALS)}")
    return name, metal, TEXT, db.Point(round(x / layout.dbu), round(y / layout.dbu))


def parse_path(text):
    try:
        name, target = text.split("=")
        label, count = target.split(":")
        count = int(count)
    except ValueError:
        raise WiringError(f"--path {text}: expected NAME=LABEL:UNITS")
    if not name.isidentifier() or count < 1:
        raise WiringError(f"--path {text}: expected NAME=LABEL:UNITS")
    return name, label, count


def one_label(layout, found, name):
    matches = [item for item in found if item[0] == name]
    if not matches:
        raise WiringError(f"no label {name}")
    if len(matches) > 1:
        places = ", ".join(f"{metal} {where(layout, point)}" for _, metal, _, point in matches)
        raise WiringError(f"label {name} is doubled: {places}")
    return matches[0]


# CONNECTIVITY

class Board:
    def __init__(self, layout, cell, pins):
        self.layout, self.cell, self.pins = layout, cell, pins
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name, number in list(METALS.items()) + [(name, spec[0]) for name, spec in CUTS.items()]:
            self.layers[name] = self.l2n.make_layer(layout.layer(number, 0), name)
            self.l2n.connect(self.layers[name])
        for name, (_, lower, upper) in CUTS.items():
            self.l2n.connect(self.layers[name], self.layers[lower])
            self.l2n.connect(self.layers[name], self.layers[upper])
        self.l2n.extract_netlist()
        self.units = find_units(self)

    def net_at(self, metal, point):
        return self.l2n.probe_net(self.layers[metal], point)

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()


class Unit:
    def __init__(self, body, heads):
        self.body, self.heads = body, heads   # heads: [(head polygon, contact boxes on Metal1, net id)]

    def size(self, layout):
        """Drawn w and l (um) of a straight unit."""
        place = where(layout, self.body.bbox().center())
        if not self.body.is_box():
            raise WiringError(f"rppd body at {place} is not a rectangle, and bent units are not handled")
        if len(self.heads) != 2:
            raise WiringError(f"rppd body at {place} has {len(self.heads)} heads")
        box = self.body.bbox()
        ends = [head.bbox() for head, _, _ in self.heads]
        if all(end.top <= box.bottom or end.bottom >= box.top for end in ends):
            return um(layout, box.width()), um(layout, box.height())
        if all(end.right <= box.left or end.left >= box.right for end in ends):
            return um(layout, box.height()), um(layout, box.width())
        raise WiringError(f"rppd body at {place} has no heads at opposite ends")

    def resistances(self, layout):
        w, length = self.size(layout)
        return RPPD_SHEET * length / (w + RPPD_DELTA_W), RPPD_END / w

    def nominal(self, layout):
        body, end = self.resistances(layout)
        return body + 2 * end


def find_units(board):
    """rppd units as the kit's LVS derives them: PolyRes under EXTBlock, pSD and SalBlock, heads of GatPoly."""
    layout, cell = board.layout, board.cell
    bodies = (region(layout, cell, POLYRES) & region(layout, cell, EXTBLOCK) & region(layout, cell, PSD)
              & region(layout, cell, SALBLOCK)) - region(layout, cell, NSD) - region(layout, cell, NSD_BLOCK)
    gatpoly = region(layout, cell, GATPOLY).merged()
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, (METALS["Metal1"], 0))
    units = []
    for polygon in bodies.merged().each():
        body = db.Region(polygon)
        heads = []
        for head in (gatpoly.interacting(body.sized(1)) - body).merged().each():
            covered = (cont & db.Region(head) & metal1).merged()
            boxes = [piece.bbox() for piece in covered.each()]
            nets = {net.cluster_id for net in (board.net_at("Metal1", box.center()) for box in boxes) if net}
            if len(nets) > 1:
                raise WiringError(f"rppd head at {where(layout, head.bbox().center())} touches two nets")
            heads.append((head, boxes, nets.pop() if nets else None))
        if heads:
            units.append(Unit(polygon, heads))
    return units


# NETWORK

class Network:
    def __init__(self):
        self.count = 0
        self.edges = []   # (from, to, conductance) arrays
        self.links = []   # (from, to, half resistance at from, at to) arrays between neighbouring cells

    def nodes(self, number):
        first = self.count
        self.count += number
        return np.arange(first, self.count)

    def join(self, a, b, conductance):
        a, b = np.broadcast_arrays(np.asarray(a), np.asarray(b))
        self.edges.append((a.ravel(), b.ravel(), np.broadcast_to(conductance, a.shape).ravel().astype(float)))

    def link(self, a, b, half_a, half_b):
        self.links.append((a, b, half_a, half_b))

    def spread(self, node, cells, areas, resistance):
        """A resistance from one node to several cells, shared by area."""
        self.join(np.full(len(cells), node), cells, areas / areas.sum() / resistance)


class Grid:
    """One layer of one net on lines through every edge it holds, at most step apart."""

    def __init__(self, network, shapes, anchors, step, sheet):
        self.boxes, self.others = [], []
        for piece in shapes.decompose_trapezoids_to_region().each():
            (self.boxes if piece.is_box() else self.others).append(piece)
        xs, ys = [], []
        for box in [piece.bbox() for piece in self.boxes + self.others] + list(anchors):
            xs += [box.left, box.right]
            ys += [box.bottom, box.top]
        self.xs, self.ys = refine(xs, step), refine(ys, step)
        dx, dy = np.diff(self.xs), np.diff(self.ys)
        inside = np.zeros((len(dx), len(dy)), bool)
        for piece in self.boxes:
            (i1, i2), (j1, j2) = self.span(piece.bbox())
            inside[i1:i2, j1:j2] = True
        for piece in self.others:
            (i1, i2), (j1, j2) = self.span(piece.bbox())
            for i in range(i1, i2):
                for j in range(j1, j2):
                    centre = db.Point((self.xs[i] + self.xs[i + 1]) // 2, (self.ys[j] + self.ys[j + 1]) // 2)
                    inside[i, j] |= piece.inside(centre)
        self.inside = inside
        self.index = np.full(inside.shape, -1, np.int64)
        self.index[inside] = network.nodes(int(inside.sum()))
        self.dx, self.dy = dx, dy

        i, j = np.nonzero(inside[:-1, :] & inside[1:, :])
        network.link(self.index[i, j], self.index[i + 1, j], sheet * dx[i] / 2 / dy[j], sheet * dx[i + 1] / 2 / dy[j])
        i, j = np.nonzero(inside[:, :-1] & inside[:, 1:])
        network.link(self.index[i, j], self.index[i, j + 1], sheet * dy[j] / 2 / dx[i], sheet * dy[j + 1] / 2 / dx[i])

    def span(self, box):
        return ((np.searchsorted(self.xs, box.left), np.searchsorted(self.xs, box.right)),
                (np.searchsorted(self.ys, box.bottom), np.searchsorted(self.ys, box.top)))

    def cells(self, box):
        """Cells inside the box and the metal, with their areas (dbu squared)."""
        (i1, i2), (j1, j2) = self.span(box)
        inside = self.inside[i1:i2, j1:j2]
        areas = np.outer(self.dx[i1:i2], self.dy[j1:j2]).astype(float)
        return self.index[i1:i2, j1:j2][inside], areas[inside]


def refine(coordinates, step):
    lines = np.unique(np.asarray(coordinates, np.int64))
    extra = []
    for low, high in zip(lines[:-1], lines[1:]):
        pieces = math.ceil((high - low) / step)
        extra += [low + round(k * (high - low) / pieces) for k in range(1, pieces)]
    return np.unique(np.concatenate([lines, np.asarray(extra, np.int64)]))


def square(layout, metal, point):
    half = round(MIN_WIDTH[metal] / 2 / layout.dbu)
    return db.Box(point.x - half, point.y - half, point.x + half, point.y + half)


def terminal_box(layout, pins, metal, point):
    for polygon in pins.get(metal, []):
        if polygon.inside(point):
            return polygon.bbox()
    return square(layout, metal, point)


def solve(network, source, sink):
    """Resistance between two node sets, each tied into one node."""
    # A terminal is ideal up to its edge, so a link into one keeps only the outer cell's half.
    terminal = np.zeros(network.count, bool)
    terminal[source] = terminal[sink] = True
    a, b, half_a, half_b = (np.concatenate(column) for column in zip(*network.links))
    half_a = np.where(terminal[a], 0.0, half_a)
    half_b = np.where(terminal[b], 0.0, half_b)
    keep = ~(terminal[a] & terminal[b])
    edges = network.edges + [(a[keep], b[keep], 1.0 / (half_a[keep] + half_b[keep]))]

    alias = np.arange(network.count)
    alias[source] = source[0]
    alias[sink] = sink[0]
    a = alias[np.concatenate([edge[0] for edge in edges])]
    b = alias[np.concatenate([edge[1] for edge in edges])]
    g = np.concatenate([edge[2] for edge in edges])
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]
    size = network.count
    adjacency = sparse.coo_matrix((g, (a, b)), shape=(size, size)).tocsr()
    _, component = csgraph.connected_components(adjacency, directed=False)
    if component[source[0]] != component[sink[0]]:
        return None
    members = np.nonzero(component == component[sink[0]])[0]
    members = members[members != sink[0]]
    position = np.full(size, -1)
    position[members] = np.arange(len(members))
    laplacian = sparse.coo_matrix(
        (np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]), np.concatenate([a, b, b, a]))),
        shape=(size, size)).tocsr()[members][:, members].tocsc()
    current = np.zeros(len(members))
    current[position[source[0]]] = 1.0
    try:
        voltage = linalg.spsolve(laplacian, current)
    except RuntimeError as error:
        raise WiringError(f"the solve fails ({error})")
    residual = np.abs(laplacian @ voltage - current).max() if len(members) else math.inf
    if not np.all(np.isfinite(voltage)) or residual > 1e-6:
        raise WiringError(f"the solve fails (residual {residual:g} A)")
    return float(voltage[position[source[0]]])


def path_resistance(board, pin, tap, label, count, step):
    """Resistance from the pin through the units to the tap, less the units' own nominal resistance."""
    layout = board.layout
    nets = []
    for text, metal, _, point in (pin, tap):
        net = board.net_at(metal, point)
        if net is None:
            raise WiringError(f"label {text} at {where(layout, point)} lies on no {metal}")
        nets.append(net)
    pin_net, tap_net = nets
    if pin_net.cluster_id == tap_net.cluster_id:
        raise WiringError(f"{pin[0]} and {label} are one net, so no rppd unit lies between them")
    pair = {pin_net.cluster_id, tap_net.cluster_id}
    units = [unit for unit in board.units
             if len(unit.heads) == 2 and {net for _, _, net in unit.heads} == pair]
    if not units:
        raise WiringError(f"the {label} net does not reach an rppd unit on {pin[0]}")
    if len(units) != count:
        raise WiringError(f"{len(units)} rppd units lie between {pin[0]} and {label}, {count} expected")

    # ANCHORS, edges that the grid lines must follow
    anchors = {}
    cuts = {}
    for net in nets:
        for name, (_, lower, upper) in CUTS.items():
            boxes = [polygon.bbox() for polygon in board.shapes(net, name).each()]
            cuts[(net.cluster_id, name)] = boxes
            for metal in (lower, upper):
                anchors.setdefault((net.cluster_id, metal), []).extend(boxes)
    # Every head on these nets, in the path or not, so that the grid does not hang on the units found.
    for unit in board.units:
        for _, boxes, net in unit.heads:
            if net in pair:
                anchors.setdefault((net, "Metal1"), []).extend(boxes)
    terminals = {}
    for role, (_, metal, _, point), net in zip(("pin", "tap"), (pin, tap), nets):
        box = terminal_box(layout, board.pins, metal, point)
        terminals[role] = (net.cluster_id, metal, box)
        anchors.setdefault((net.cluster_id, metal), []).append(box)

    # GRIDS
    network = Network()
    step_dbu = max(1, round(step / layout.dbu))
    grids = {}
    for net in nets:
        for metal in METALS:
            shapes = board.shapes(net, metal)
            if not shapes.is_empty():
                grids[(net.cluster_id, metal)] = Grid(network, shapes, anchors.get((net.cluster_id, metal), []),
                                                      step_dbu, SHEET[metal])

    # CUTS, each split in halves spread over the metal below and above
    # A cut without metal on one side on the grid is a dead end and is left out. Leaving out a
    # conductor can only raise the figure, and a path it broke fails to reach its tap.
    for (net, name), boxes in cuts.items():
        _, lower, upper = CUTS[name]
        for box in boxes:
            sides = [grids[(net, metal)].cells(box) if (net, metal) in grids else ([], [])
                     for metal in (lower, upper)]
            if all(len(cells) for cells, _ in sides):
                node = network.nodes(1)[0]
                for cells, areas in sides:
                    network.spread(node, cells, areas, CUT[name] / 2)

    # UNITS
    nominal = 1.0 / sum(1.0 / unit.nominal(layout) for unit in units)
    for unit in units:
        body, end = unit.resistances(layout)
        heads = network.nodes(2)
        network.join(heads[0], heads[1], 1.0 / body)
        for node, (_, boxes, net) in zip(heads, unit.heads):
            found = [grids[(net, "Metal1")].cells(box) for box in boxes]
            cells = np.concatenate([cells for cells, _ in found])
            areas = np.concatenate([areas for _, areas in found])
            if not len(cells):
                raise WiringError(f"rppd head at {where(layout, boxes[0].center())} has no Metal1 on the grid")
            network.spread(node, cells, areas, end)

    # PIN AND TAP
    sets = []
    for role in ("pin", "tap"):
        net, metal, box = terminals[role]
        cells, _ = grids[(net, metal)].cells(box)
        if not len(cells):
            raise WiringError(f"{role} {metal} at {where(layout, box.center())} has no metal on the grid")
        sets.append(cells)
    resistance = solve(network, *sets)
    if resistance is None:
        raise WiringError(f"{pin[0]} does not reach {label} through the drawn conductors")
    if resistance < nominal * (1 - 1e-9):
        raise WiringError(f"the solve fails ({resistance:.6g} Ohm, below the units' own {nominal:.6g} Ohm)")
    return resistance - nominal


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring resistance in series with the range resistors")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="ks_core")
    parser.add_argument("--pin", default="RSP", help="label of the pin the paths start from")
    parser.add_argument("--path", action="append", metavar="NAME=LABEL:UNITS",
                        help="a path to a tap label through that many units (default r1a=SA:1, r1b=SB:5)")
    parser.add_argument("--extra-label", action="append", default=[], metavar="NAME=LAYER:X,Y",
                        help="a tap text the layout lacks, placed on a metal at (x, y) in um")
    parser.add_argument("--step", type=float, default=0.05, help="largest grid cell (um)")
    args = parser.parse_args(argv)
    try:
        if not args.step > 0:
            raise WiringError("--step must be positive")
        paths = [parse_path(text) for text in (args.path or ["r1a=SA:1", "r1b=SB:5"])]
        layout, cell, pins = load(args.gds, args.cell)
        extra = [parse_label(layout, text) for text in args.extra_label]
        pin = one_label(layout, labels(layout, cell, (TEXT, PIN)) + extra, args.pin)
        taps = labels(layout, cell, (TEXT,)) + extra
        board = Board(layout, cell, pins)
        lines = []
        for name, label, count in paths:
            wiring = path_resistance(board, pin, one_label(layout, taps, label), label, count, args.step)
            lines.append(f"{name}_path_ohm = {wiring:.6g}")
    except WiringError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
