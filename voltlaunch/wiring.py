"""Pad wiring resistance of each leg of the drawn output stage, and the poly contact heads of its segments."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

from voltlaunch import kit, ports, pulses

ROOT = Path(__file__).resolve().parent.parent
REP_WIRE = ROOT / "spice" / "rep_wire.spice"
TECH = "sky130A/libs.tech/magic/sky130A.tech"
LEGS = {"p": "PADP", "n": "PADN"}
PRECISION = 1e-4


class WiringError(RuntimeError):
    pass


@dataclass(frozen=True)
class Conductor:
    name: str
    number: int
    tech: str
    pitch: float


@dataclass(frozen=True)
class Cut:
    name: str
    number: int
    datatype: int
    tech: str
    below: str
    above: str


# Grid pitch of each routing layer
# Every cell keeps the fraction of its area that the metal covers, so a run along either axis
# keeps its exact width at any pitch, and a met4 strip of 200 to 400 squares comes out within
# 0.1% of squares times sheet. What is left is where the current turns into a cut, an end or a
# bend, and at the label, which is a point: halving every pitch moved a test stage of 48
# segments in two rows about a trunk by 1.6% (0.003 ohm), and one of 8 segments by 0.5%.
CONDUCTORS = (
    Conductor("li", 67, "allli", 0.05),
    Conductor("met1", 68, "allm1", 0.1),
    Conductor("met2", 69, "allm2", 0.1),
    Conductor("met3", 70, "allm3", 0.25),
    Conductor("met4", 71, "allm4", 0.5),
    Conductor("met5", 72, "allm5", 0.5),
)
DRAWING = 20

# The tech file names via as m2c and via2 as m3c.
CUTS = (
    Cut("mcon", 67, 44, "mcon", "li", "met1"),
    Cut("via", 68, 44, "m2c", "met1", "met2"),
    Cut("via2", 69, 44, "m3c", "met2", "met3"),
    Cut("via3", 70, 44, "via3", "met3", "met4"),
    Cut("via4", 71, 44, "via4", "met4", "met5"),
)

# res_generic_po is poly under the resistor marker and outside both high-resistance implants,
# as the tech file's cifinput reads mrp1.
POLY = (66, 20)
LICON = (66, 44)
POLY_MARKER = (66, 13)
HIGH_IMPLANTS = ((86, 20), (79, 20))
POLY_CONTACT = "pc"


# kit values

@dataclass(frozen=True)
class KitValues:
    sheet: dict
    cut: dict
    contact: float
    source: str


def tech_path(value=None):
    if value:
        return Path(value)
    try:
        return kit.pdk_root() / TECH
    except kit.KitError as exc:
        raise WiringError(str(exc)) from exc


def extract_values(path):
    """Nominal sheet (ohm/sq) and cut (ohm) values from the extract section of a Magic tech file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise WiringError(f"{path}: {exc.strerror or exc}") from exc
    if "extract" not in lines:
        raise WiringError(f"{path}: no extract section")

    # The section lists the nominal values under the variant (); the corner variants follow.
    resist, contact = {}, {}
    nominal = True
    for line in lines[lines.index("extract") + 1:]:
        if line == "end":
            break
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            nominal = "()" in names or names == ["*"]
            continue
        if not nominal or words[0] not in ("resist", "contact") or len(words) < 3:
            continue
        if not re.fullmatch(r"\d+(\.\d+)?", words[2]):
            continue
        types = words[1].split("/")[0].strip("()").split(",")
        table = resist if words[0] == "resist" else contact
        for name in types:
            table.setdefault(name, float(words[2]) / 1000.0)

    missing = [f"resist {layer.tech}" for layer in CONDUCTORS if layer.tech not in resist]
    missing += [f"contact {name}" for name in [cut.tech for cut in CUTS] + [POLY_CONTACT] if name not in contact]
    if missing:
        raise WiringError(f"{path}: extract section gives no nominal {', '.join(missing)}")
    return KitValues(
        sheet={layer.name: resist[layer.tech] for layer in CONDUCTORS},
        cut={cut.name: contact[cut.tech] for cut in CUTS},
        contact=contact[POLY_CONTACT],
        source=f"{path} (extract section, nominal variant)",
    )


# replica copy

RESISTOR = re.compile(r"^R\S*\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_m([1-5])\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


def rep_wire_ohm(values, path=REP_WIRE):
    """The replica's wiring, as its metal resistor's squares at the tech file's sheet, per segment."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise WiringError(f"{path}: {exc.strerror or exc}") from exc
    found = [RESISTOR.match(line.strip()) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise WiringError(f"{path}: {len(found)} metal resistors, not one")
    metal, rest = found[0].groups()
    size = {key: float(value) for key, value in SIZE.findall(rest)}
    if set(size) != {"w", "l"} or min(size.values()) <= 0:
        raise WiringError(f"{path}: no positive w and l on the metal resistor")
    return size["l"] / size["w"] * values.sheet[f"met{metal}"] / ports.SEGMENTS


# layout

def read_top(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except (OSError, RuntimeError, ValueError) as exc:
        raise WiringError(f"{path}: not a readable GDS ({exc})") from exc
    if cell_name:
        cells = [cell for cell in library.cells if cell.name == cell_name]
        if not cells:
            raise WiringError(f"{path}: no cell {cell_name}")
        return cells[0]
    tops = library.top_level()
    if len(tops) != 1:
        raise WiringError(f"{path}: {len(tops)} top cells, name one with --cell")
    return tops[0]


def merged(cell, layer, datatype):
    shapes = cell.get_polygons(layer=layer, datatype=datatype)
    if not shapes:
        return []
    return gdstk.boolean(shapes, [], "or", precision=PRECISION)


def bounding(polygons):
    if not polygons:
        return np.zeros((0, 4))
    return np.array([[*box[0], *box[1]] for box in (polygon.bounding_box() for polygon in polygons)])


def within_boxes(boxes, x, y):
    return np.nonzero((boxes[:, 0] <= x) & (x <= boxes[:, 2]) & (boxes[:, 1] <= y) & (y <= boxes[:, 3]))[0]


def connected_pieces(polygons):
    """Polygons grouped into connected pieces.

    A union can leave two shapes that only share an edge as two polygons, so the pieces come
    from the union of the shapes grown by a few nm, which overlap where the shapes touch.
    """
    if not polygons:
        return []
    grown = gdstk.offset(polygons, 2 * PRECISION, join="miter", use_union=True, precision=PRECISION)
    grown_boxes = bounding(grown)
    pieces = [[] for _ in grown]
    for polygon in polygons:
        x, y = polygon.points[0]
        for index in within_boxes(grown_boxes, x, y):
            if gdstk.inside([(x, y)], grown[index])[0]:
                pieces[index].append(polygon)
                break
        else:
            raise WiringError(f"shape at ({x:g}, {y:g}) lies in none of its layer's pieces")
    return [piece for piece in pieces if piece]


def piece_box(polygons):
    boxes = bounding(polygons)
    return [*boxes[:, :2].min(axis=0), *boxes[:, 2:].max(axis=0)]


class Plane:
    """The shapes of one layer as connected pieces, each a list of disjoint polygons."""

    def __init__(self, polygons):
        self.pieces = connected_pieces(polygons)
        self.boxes = np.array([piece_box(piece) for piece in self.pieces]) if self.pieces else np.zeros((0, 4))

    def containing(self, x, y):
        for index in within_boxes(self.boxes, x, y):
            if any(gdstk.inside([(x, y)], self.pieces[index])):
                return int(index)
        return -1


class Cuts:
    """Centres and boxes of the cuts of one layer."""

    def __init__(self, polygons):
        self.boxes = bounding(polygons)
        self.centres = (self.boxes[:, :2] + self.boxes[:, 2:]) / 2 if len(polygons) else np.zeros((0, 2))

    def within(self, polygons):
        """Indices of the cuts whose centre lies in any of the polygons."""
        found = set()
        x, y = (self.centres[:, 0], self.centres[:, 1]) if len(self.centres) else (np.zeros(0), np.zeros(0))
        for polygon in polygons:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            candidates = np.nonzero((x0 <= x) & (x <= x1) & (y0 <= y) & (y <= y1))[0]
            if len(candidates):
                inside = np.array(gdstk.inside(self.centres[candidates], polygon), dtype=bool)
                found.update(int(index) for index in candidates[inside])
        return sorted(found)


@dataclass
class Layout:
    name: str
    planes: dict
    cuts: dict
    licons: Cuts
    poly: Plane
    labels: list


def load(path, cell_name=None):
    top = read_top(path, cell_name)
    return Layout(
        name=str(path),
        planes={layer.name: Plane(merged(top, layer.number, DRAWING)) for layer in CONDUCTORS},
        cuts={cut.name: Cuts(merged(top, cut.number, cut.datatype)) for cut in CUTS},
        licons=Cuts(merged(top, *LICON)),
        poly=Plane(merged(top, *POLY)),
        labels=[(label.text, label.layer, tuple(label.origin)) for label in top.labels],
    ), top


# net tracing

@dataclass
class Net:
    leg: str
    starts: list
    pieces: dict = field(default_factory=dict)
    cuts: dict = field(default_factory=dict)
    sinks: list = field(default_factory=list)
    other_contacts: int = 0


def conductor_by_number(number):
    for layer in CONDUCTORS:
        if layer.number == number:
            return layer
    return None


def label_starts(layout, text):
    starts = []
    for name, number, point in layout.labels:
        if name != text:
            continue
        layer = conductor_by_number(number)
        if layer is None:
            raise WiringError(f"{layout.name}: label {text} is on layer {number}, which is no routing layer")
        piece = layout.planes[layer.name].containing(*point)
        if piece < 0:
            raise WiringError(f"{layout.name}: label {text} at ({point[0]:g}, {point[1]:g}) lies on no "
                              f"{layer.name} shape")
        starts.append((layer.name, piece, point))
    if not starts:
        raise WiringError(f"{layout.name}: no label {text} in the top cell")
    return starts


def trace(layout, leg, text):
    """Every piece and cut connected to the label, and the poly contacts that its li lands on."""
    net = Net(leg, label_starts(layout, text))
    net.pieces = {layer.name: set() for layer in CONDUCTORS}
    net.cuts = {cut.name: set() for cut in CUTS}
    queue = []
    for layer, piece, _ in net.starts:
        if piece not in net.pieces[layer]:
            net.pieces[layer].add(piece)
            queue.append((layer, piece))

    while queue:
        layer, piece = queue.pop()
        polygons = layout.planes[layer].pieces[piece]
        for cut in CUTS:
            if layer not in (cut.below, cut.above):
                continue
            other = cut.above if layer == cut.below else cut.below
            for index in layout.cuts[cut.name].within(polygons):
                landing = layout.planes[other].containing(*layout.cuts[cut.name].centres[index])
                if landing < 0:
                    continue
                net.cuts[cut.name].add(int(index))
                if landing not in net.pieces[other]:
                    net.pieces[other].add(landing)
                    queue.append((other, landing))

    # sinks: licon on poly under the net's li
    for piece in sorted(net.pieces["li"]):
        for index in layout.licons.within(layout.planes["li"].pieces[piece]):
            if layout.poly.containing(*layout.licons.centres[index]) >= 0:
                net.sinks.append(int(index))
            else:
                net.other_contacts += 1
    if not net.sinks:
        raise WiringError(f"{layout.name}: {text} reaches no poly contact")
    return net


# rasterising

KEY_OFFSET = 1 << 30


def keys_of(ix, iy):
    return (np.asarray(ix, dtype=np.int64) + KEY_OFFSET) * (1 << 32) + (np.asarray(iy, dtype=np.int64) + KEY_OFFSET)


def rectangles(polygon):
    """Disjoint boxes that make up a merged polygon, or None if it has a slanted edge."""
    xs = np.unique(np.round(polygon.points[:, 0], 6))
    slabs = gdstk.slice(polygon, list(xs[1:-1]), "x", precision=PRECISION) if len(xs) > 2 else [[polygon]]
    boxes = []
    for slab in slabs:
        for piece in slab:
            (x0, y0), (x1, y1) = piece.bounding_box()
            if not math.isclose(piece.area(), (x1 - x0) * (y1 - y0), rel_tol=1e-6, abs_tol=1e-9):
                return None
            boxes.append((x0, y0, x1, y1))
    return boxes


def grid_lines(low, high, pitch):
    first, last = math.floor(low / pitch + 1e-9) + 1, math.ceil(high / pitch - 1e-9) - 1
    return [index * pitch for index in range(first, last + 1)]


def box_overlaps(box, pitch):
    """Cells that a box overlaps and the area of each overlap."""
    x0, y0, x1, y1 = box
    ix = np.arange(math.floor(x0 / pitch + 1e-9), math.ceil(x1 / pitch - 1e-9))
    iy = np.arange(math.floor(y0 / pitch + 1e-9), math.ceil(y1 / pitch - 1e-9))
    dx = np.minimum(x1, (ix + 1) * pitch) - np.maximum(x0, ix * pitch)
    dy = np.minimum(y1, (iy + 1) * pitch) - np.maximum(y0, iy * pitch)
    return (np.repeat(ix, len(iy)), np.tile(iy, len(ix)), np.outer(dx, dy).ravel())


def sliced_cells(polygon, pitch):
    """Cells and covered areas of a polygon with slanted edges, cut along the grid."""
    found = []
    (x0, _), (x1, _) = polygon.bounding_box()
    for column in gdstk.slice(polygon, grid_lines(x0, x1, pitch), "x", precision=PRECISION):
        for part in column:
            (_, y0), (_, y1) = part.bounding_box()
            for row in gdstk.slice(part, grid_lines(y0, y1, pitch), "y", precision=PRECISION):
                for piece in row:
                    (a0, b0), (a1, b1) = piece.bounding_box()
                    found.append((math.floor((a0 + a1) / 2 / pitch), math.floor((b0 + b1) / 2 / pitch), piece.area()))
    if not found:
        return np.zeros(0, dtype=np.int64), np.zeros(0, dtype=np.int64), np.zeros(0)
    ix, iy, area = zip(*found)
    return np.array(ix), np.array(iy), np.array(area)


class Raster:
    """Occupied cells of one layer's net, sorted by key, with the fraction each is covered."""

    def __init__(self, polygons, pitch):
        self.pitch = pitch
        parts = []
        for polygon in polygons:
            boxes = rectangles(polygon)
            if boxes is None:
                parts.append(sliced_cells(polygon, pitch))
            else:
                parts.extend(box_overlaps(box, pitch) for box in boxes)
        if parts:
            ix = np.concatenate([part[0] for part in parts]).astype(np.int64)
            iy = np.concatenate([part[1] for part in parts]).astype(np.int64)
            area = np.concatenate([part[2] for part in parts])
        else:
            ix = iy = np.zeros(0, dtype=np.int64)
            area = np.zeros(0)
        keys, inverse = np.unique(keys_of(ix, iy), return_inverse=True)
        cover = np.bincount(inverse, weights=area, minlength=len(keys)) / pitch ** 2
        keep = cover > 1e-6
        self.keys = keys[keep]
        self.cover = np.minimum(cover[keep], 1.0)
        self.ix = (self.keys >> 32) - KEY_OFFSET
        self.iy = (self.keys & ((1 << 32) - 1)) - KEY_OFFSET

    def __len__(self):
        return len(self.keys)

    def lookup(self, ix, iy):
        """Cell numbers of the given cells, -1 where a cell is not occupied."""
        wanted = keys_of(ix, iy)
        if not len(self.keys):
            return np.full(wanted.shape, -1, dtype=np.int64)
        position = np.minimum(np.searchsorted(self.keys, wanted), len(self.keys) - 1)
        return np.where(self.keys[position] == wanted, position, -1)

    def under(self, box):
        """Occupied cells that a box overlaps, with the overlap areas."""
        ix, iy, area = box_overlaps(box, self.pitch)
        cells = self.lookup(ix, iy)
        keep = (cells >= 0) & (area > 1e-9)
        return cells[keep], area[keep]

    def at(self, x, y):
        return int(self.lookup([math.floor(x / self.pitch)], [math.floor(y / self.pitch)])[0])


# resistor grid

class Grid:
    def __init__(self):
        self.count = 0
        self.first, self.second, self.conductance = [], [], []

    def nodes(self, count):
        start = self.count
        self.count += count
        return start

    def connect(self, first, second, conductance):
        self.first.append(np.asarray(first, dtype=np.int64).ravel())
        self.second.append(np.asarray(second, dtype=np.int64).ravel())
        self.conductance.append(np.broadcast_to(np.asarray(conductance, dtype=float),
                                                self.first[-1].shape).ravel())

    def matrix(self):
        first = np.concatenate(self.first) if self.first else np.zeros(0, dtype=np.int64)
        second = np.concatenate(self.second) if self.second else np.zeros(0, dtype=np.int64)
        conductance = np.concatenate(self.conductance) if self.conductance else np.zeros(0)
        shape = (self.count, self.count)
        upper = sparse.coo_matrix((conductance, (first, second)), shape=shape)
        return (upper + upper.T).tocsr()


def sink_cells(raster, box):
    """li cells at least half under a poly contact, or the one at its centre."""
    cells, area = raster.under(box)
    cells = cells[area >= 0.5 * raster.pitch ** 2]
    if not len(cells):
        cell = raster.at((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        cells = np.array([cell] if cell >= 0 else [], dtype=np.int64)
    return [int(cell) for cell in cells]


def solve(layout, net, values, pitches=None):
    """Ohms from the label to the net's poly contacts, all held at one potential."""
    pitches = pitches or {layer.name: layer.pitch for layer in CONDUCTORS}
    grid = Grid()
    rasters, offsets = {}, {}

    # in-plane conductance between neighbouring cells
    for layer in CONDUCTORS:
        plane = layout.planes[layer.name]
        raster = Raster([polygon for piece in sorted(net.pieces[layer.name]) for polygon in plane.pieces[piece]],
                        pitches[layer.name])
        rasters[layer.name] = raster
        offsets[layer.name] = grid.nodes(len(raster))
        for step_x, step_y in ((1, 0), (0, 1)):
            neighbour = raster.lookup(raster.ix + step_x, raster.iy + step_y)
            own = np.nonzero(neighbour >= 0)[0]
            other = neighbour[own]
            a, b = raster.cover[own], raster.cover[other]
            grid.connect(offsets[layer.name] + own, offsets[layer.name] + other,
                         2 * a * b / (a + b) / values.sheet[layer.name])

    # each cut in two halves, spread over the cells it overlaps on either side
    for cut in CUTS:
        cuts = layout.cuts[cut.name]
        for index in sorted(net.cuts[cut.name]):
            box = cuts.boxes[index]
            middle = grid.nodes(1)
            for layer in (cut.below, cut.above):
                cells, area = rasters[layer].under(box)
                if not len(cells):
                    x, y = cuts.centres[index]
                    raise WiringError(f"{layout.name}: {cut.name} at ({x:g}, {y:g}) covers no {layer} cell of the "
                                      f"grid")
                grid.connect(np.full(len(cells), middle), offsets[layer] + cells,
                             2.0 / values.cut[cut.name] * area / area.sum())

    # terminals
    # The pad node is the one cell under the label, where Magic puts the port. A pin shape is
    # not taken as the terminal, because a pin drawn over the whole trunk would hide the trunk.
    sources = set()
    for layer, _, point in net.starts:
        cell = rasters[layer].at(*point)
        if cell < 0:
            raise WiringError(f"{layout.name}: the label of leg {net.leg} at ({point[0]:g}, {point[1]:g}) is on no "
                              f"grid cell")
        sources.add(offsets[layer] + cell)
    sink_sets = [[offsets["li"] + cell for cell in sink_cells(rasters["li"], layout.licons.boxes[index])]
                 for index in net.sinks]
    sinks = set().union(*sink_sets)
    if sources & sinks:
        raise WiringError(f"{layout.name}: leg {net.leg} has its label on a poly contact")

    # solve on the part of the grid that the label reaches
    matrix = grid.matrix()
    _, component = csgraph.connected_components(matrix, directed=False)
    reached = np.isin(component, [component[node] for node in sources])
    lost = sum(1 for cells in sink_sets if not any(reached[cell] for cell in cells))
    if lost:
        raise WiringError(f"{layout.name}: the grid leaves {lost} of {len(sink_sets)} poly contacts of leg {net.leg} "
                          f"apart from its label")
    fixed = np.zeros(grid.count, dtype=bool)
    fixed[list(sources | sinks)] = True
    potential = np.zeros(grid.count)
    potential[list(sources)] = 1.0
    free = np.nonzero(reached & ~fixed)[0]
    laplacian = (sparse.diags(np.asarray(matrix.sum(axis=1)).ravel()) - matrix).tocsr()
    if len(free):
        inner = laplacian[free][:, free].tocsc()
        drive = -(laplacian[free] @ potential)
        with np.errstate(all="ignore"):
            potential[free] = spsolve(inner, drive)
    current = float((laplacian[sorted(sources)] @ potential).sum())
    if not np.all(np.isfinite(potential)) or not math.isfinite(current) or current <= 0:
        raise WiringError(f"{layout.name}: the grid of leg {net.leg} has no solution")
    return 1.0 / current, sum(len(raster) for raster in rasters.values())


# poly heads

def head_contacts(layout, top):
    """Contact count of every head of every res_generic_po."""
    markers = merged(top, *POLY_MARKER)
    implants = [polygon for implant in HIGH_IMPLANTS for polygon in top.get_polygons(layer=implant[0],
                                                                                      datatype=implant[1])]
    if markers and implants:
        markers = gdstk.boolean(markers, implants, "not", precision=PRECISION)
    marker_boxes = bounding(markers)
    counts = []
    for piece, box in zip(layout.poly.pieces, layout.poly.boxes):
        near = [markers[index] for index in np.nonzero(
            (marker_boxes[:, 0] < box[2]) & (box[0] < marker_boxes[:, 2])
            & (marker_boxes[:, 1] < box[3]) & (box[1] < marker_boxes[:, 3]))[0]] if len(markers) else []
        bodies = connected_pieces(gdstk.boolean(piece, near, "and", precision=PRECISION) if near else [])
        if not bodies:
            continue
        for head in connected_pieces(gdstk.boolean(piece, near, "not", precision=PRECISION)):
            count = len(layout.licons.within(head))
            if count:
                counts.append(count)
                continue

            # Poly that runs from one body into the next without a contact is a link, not a head.
            grown = gdstk.offset(head, 0.01, precision=PRECISION)
            touching = sum(1 for body in bodies if gdstk.boolean(grown, body, "and", precision=PRECISION))
            if touching < 2:
                x0, y0, x1, y1 = piece_box(head)
                raise WiringError(f"{layout.name}: res_generic_po head at ({(x0 + x1) / 2:g}, {(y0 + y1) / 2:g}) "
                                  f"has no poly contact")
    if not counts:
        raise WiringError(f"{layout.name}: no res_generic_po in the layout")
    return counts


# report

def measure(path, tech=None, rep_wire=REP_WIRE, cell_name=None, pitches=None, netlist=None):
    values = extract_values(tech_path(tech))
    replica = rep_wire_ohm(values, rep_wire)
    layout, top = load(path, cell_name)
    figures = {}
    if netlist is not None:
        # the drawing measured must be the cell that the benches simulate
        figures["labelled_ports"] = labelled_ports(layout, netlist_ports(netlist))
    nets = {leg: trace(layout, leg, text) for leg, text in LEGS.items()}
    for leg, text in LEGS.items():
        for other, other_text in LEGS.items():
            if other != leg and any(piece in nets[leg].pieces[layer] for layer, piece, _ in nets[other].starts):
                raise WiringError(f"{layout.name}: {text} and {other_text} are one net")

    notes = []
    for leg, net in nets.items():
        ohm, cells = solve(layout, net, values, pitches)
        figures[f"wiring_{leg}_ohm"] = ohm
        notes.append(f"leg {leg}: {len(net.sinks)} poly contacts, {sum(map(len, net.cuts.values()))} cuts, "
                     f"{cells} cells, {net.other_contacts} other contacts on its li")
    figures["wiring_ohm"] = max(figures[f"wiring_{leg}_ohm"] for leg in LEGS)
    figures["rep_wire_ohm"] = replica
    figures["wiring_rep_diff_ohm"] = max(abs(figures[f"wiring_{leg}_ohm"] - replica) for leg in LEGS)
    counts = head_contacts(layout, top)
    figures["head_contacts_min"] = min(counts)
    figures["head_ohm_max"] = values.contact / min(counts)
    notes.append(f"{len(counts)} res_generic_po heads; values from {values.source}")
    return figures, notes


def netlist_ports(path, cell="out_stage"):
    """Ports of the cell's .subckt in a SPICE netlist, without its parameters."""
    try:
        return pulses.subckt_ports(path, cell)
    except OSError as exc:
        raise WiringError(f"cannot read netlist {path}: {exc}") from None
    except pulses.PulseError as exc:
        raise WiringError(str(exc)) from None


def labelled_ports(layout, ports):
    """Number of ports with a label in the top cell; a port without one fails."""
    texts = {name for name, _, _ in layout.labels}
    missing = [port for port in ports if port not in texts]
    if missing:
        raise WiringError(f"{layout.name}: ports of the netlist without a label: {' '.join(missing[:8])}")
    return len(ports)


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        lines.append(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.5f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (the single top cell if unset)")
    parser.add_argument("--tech", help=f"Magic tech file ($PDK_ROOT/{TECH} if unset)")
    parser.add_argument("--rep-wire", default=str(REP_WIRE))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose out_stage ports must all be labelled ($SIGNOFF_NETLIST if unset)")
    args = parser.parse_args(argv)
    figures, notes = measure(args.gds, args.tech, args.rep_wire, args.cell, netlist=args.netlist)
    for note in notes:
        print(note, file=sys.stderr)
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except WiringError as exc:
        print(f"wiring: {exc}", file=sys.stderr)
        sys.exit(2)
