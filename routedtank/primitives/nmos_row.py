"""Rows of MOS devices, NMOS rows in one closed p+ ring, and wiring that knows the net of every shape.

Each device gets a gate bar above its fingers and three Metal2 bars across its
footprint: source at the bottom, drain above it and gate on top. Vertical
Metal3 straps then take any bar whose net they carry, wherever they cross it.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from routedtank import tech
from routedtank.primitives.draw import Rect, box, cut_array
from routedtank.primitives.guard_ring import draw_ring
from routedtank.primitives.row import ACTIV_END, COLUMN_OFFSET, COLUMN_WIDTH, GATE_OFFSET, column_vias

# least space to another net; the wide-metal values, so that no width needs checking
SPACE = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24, "TopMetal1": 1.64}
# cut arrays of more than this many rows and columns need the wider space in one direction

GATE_GAP = 0.25
GATE_HEIGHT = 0.42
GATE_LEAST_WIDTH = 0.30
GATE_EXTENSION = 0.01
DEVICE_GAP = 0.6
ROW_GAP = 0.6
POLY_END = 0.18
ONE_VIA_BAR = 0.29
STRAP_SPACE = 0.6
NWELL_MARGIN = 0.4
NWELL_SIDE = 0.6
NWELL_OVER_BAR = 0.3
TIE_HEIGHT = 0.5
TIE_TO_ACTIV = 0.6


class WiringError(ValueError):
    """A shape that would short two nets or land a via on the wrong net."""


@dataclass
class Mos:
    """One drawn sg13_lv device, or one part of a schematic instance drawn as several."""

    name: str
    kind: str
    w: float
    l: float
    ng: int
    drain: str
    gate: str
    source: str
    bulk: str
    instance: str = ""
    span: float = 0.0

    @property
    def finger_w(self):
        return self.w / self.ng

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def length(self):
        return tech.snap(ACTIV_END + self.ng * self.pitch)

    @property
    def model(self):
        return f"sg13_lv_{self.kind}"


@dataclass
class Placed:
    mos: Mos
    activ: Rect
    footprint: Rect
    bars: dict

    def entry(self):
        mos = self.mos
        return {"name": mos.name, "role": "device", "group": mos.instance or mos.name,
                "activ": self.activ.as_list(), "w": round(mos.w, 4), "l": mos.l, "ng": mos.ng, "model": mos.model,
                "nets": {"d": mos.drain, "g": mos.gate, "s": mos.source, "b": mos.bulk}}


@dataclass
class Group:
    placed: list
    outer: Rect
    hole: Rect

    def find(self, name):
        for placed in self.placed:
            if placed.mos.name == name:
                return placed
        raise KeyError(name)


def gap(first, second):
    dx = max(first.x0, second.x0) - min(first.x1, second.x1)
    dy = max(first.y0, second.y0) - min(first.y1, second.y1)
    if dx > 0 and dy > 0:
        return math.hypot(dx, dy)
    return max(dx, dy, 0.0)


def snapped(rect):
    return Rect(*(tech.snap(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1)))


def region(rects):
    result = db.Region()
    for rect in rects:
        result.insert(db.DBox(rect.x0, rect.y0, rect.x1, rect.y1).to_itype(tech.DBU))
    return result.merged()




class Wiring:
    """Metal drawn by net: a shape closer than the kit's space to another net is refused."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {layer: [] for layer in SPACE}
        self.cuts = {}

    def metal(self, layer, rect, net):
        rect = snapped(rect)
        if rect.width <= 0 or rect.height <= 0:
            raise WiringError(f"{net}: an empty {layer} shape at {rect.as_list()}")
        for other, other_net in self.shapes[layer]:
            if other_net != net and gap(rect, other) < SPACE[layer] - 1e-6:
                raise WiringError(f"{net} on {layer} at {rect.as_list()} comes within {SPACE[layer]} um "
                                  f"of {other_net} at {other.as_list()}")
        self.shapes[layer].append((rect, net))
        box(self.cell, layer, rect)
        return rect

    def known(self, layer, rect, net):
        """Record a shape that something else has drawn, such as a ring or a PCell terminal."""
        self.shapes[layer].append((snapped(rect), net))

    def covered(self, layer, rect, net):
        mine = region([r for r, n in self.shapes[layer] if n == net])
        return (region([rect]) - mine).is_empty()

    def via(self, name, rect, net):
        """Cuts of name over rect, where both metals of net already cover it."""
        rect = snapped(rect)
        for layer in tech.VIA_METALS[name]:
            if not self.covered(layer, rect, net):
                raise WiringError(f"{net}: {name} at {rect.as_list()} is not covered by {net} on {layer}")
        count = cut_array(self.cell, name, rect)
        if count == 0:
            raise WiringError(f"{net}: no {name} cut fits in {rect.as_list()}")
        self.cuts[net] = self.cuts.get(net, 0) + count
        return count

    def pad(self, name, rect, net):
        """Both metals of name over rect, and its cuts."""
        for layer in tech.VIA_METALS[name]:
            self.metal(layer, rect, net)
        return self.via(name, rect, net)

    def stack(self, rect, lower, upper, net):
        names = list(tech.VIA_METALS)
        start, stop = tech.METALS.index(lower), tech.METALS.index(upper)
        return sum(self.pad(names[level], rect, net) for level in range(start, stop))

    def strap(self, net, rect, layer="Metal3", lands=True):
        """A strap on layer with cuts onto every shape of net on the metal below it that it crosses.

        With lands, a strap that crosses no such shape is an error rather than a stub.
        """
        rect = self.metal(layer, rect, net)
        below = tech.METALS[tech.METALS.index(layer) - 1]
        name = next(via for via, metals in tech.VIA_METALS.items() if metals == (below, layer))
        crossed = region([r for r, n in self.shapes[below] if n == net]) & region([rect])
        count = 0
        for polygon in crossed.each():
            piece = largest_box(polygon)
            if min(piece.width, piece.height) >= tech.CUTS[name]["size"] + 2 * tech.CUTS[name]["below"]:
                count += self.via(name, piece, net)
        if lands and count == 0:
            raise WiringError(f"{net}: the {layer} strap at {rect.as_list()} lands on no {below} of its net")
        return count


def largest_box(polygon):
    """The largest rectangle of a Manhattan polygon's trapezoid decomposition, in um."""
    pieces = db.Region(polygon).decompose_trapezoids_to_region() if not polygon.is_box() else db.Region(polygon)
    best = max(pieces.each(), key=lambda p: p.area())
    b = best.bbox().to_dtype(tech.DBU)
    return Rect(b.left, b.bottom, b.right, b.top)


def place_mos(cell, mos, x, y):
    layout = cell.layout()
    pcell = layout.create_cell(mos.kind, tech.PCELL_LIBRARY, {
        "w": f"{mos.w:.4f}u", "l": f"{mos.l:.4f}u", "ng": str(mos.ng)})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} {mos.kind} PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(db.DVector(tech.snap(x), tech.snap(y)))))


def bar_plan(mos):
    """Inset from the Activ edge, and height, of the source and drain bars."""
    inset, split = (0.1, 0.4) if mos.finger_w >= 2.0 else (0.0, 0.3)
    height = tech.snap_down((mos.finger_w - 2 * inset - split) / 2)
    if height < ONE_VIA_BAR:
        raise ValueError(f"{mos.name}: a finger of {mos.finger_w:g} um leaves no room for a Via1 on its bars")
    return inset, height


def wire_device(wiring, mos, activ, footprint):
    """Gate bar and the Metal2 bars of one placed PCell; returns the bars by net."""
    if mos.source == mos.drain:
        raise ValueError(f"{mos.name}: source and drain on one net are not drawn by this row")
    cell = wiring.cell
    gate_y0 = activ.y1 + GATE_GAP
    gate_y1 = gate_y0 + GATE_HEIGHT
    first = activ.x0 + GATE_OFFSET
    poly = Rect(first, gate_y0, first + (mos.ng - 1) * mos.pitch + mos.l, gate_y1)
    if poly.width < GATE_LEAST_WIDTH:
        middle = (poly.x0 + poly.x1) / 2
        poly = Rect(middle - GATE_LEAST_WIDTH / 2, gate_y0, middle + GATE_LEAST_WIDTH / 2, gate_y1)
    for finger in range(mos.ng):
        x0 = first + finger * mos.pitch
        box(cell, "GatPoly", Rect(x0, activ.y1, x0 + mos.l, gate_y0 + GATE_EXTENSION))
    box(cell, "GatPoly", poly)
    wiring.metal("Metal1", poly, mos.gate)
    cut_array(cell, "Cont", poly, enclosure=0.07)

    inset, height = bar_plan(mos)
    bars = {
        mos.source: Rect(footprint.x0, activ.y0 + inset, footprint.x1, activ.y0 + inset + height),
        mos.drain: Rect(footprint.x0, activ.y1 - inset - height, footprint.x1, activ.y1 - inset),
    }
    gate_bar = Rect(footprint.x0, gate_y0, footprint.x1, gate_y1)
    for net, rect in bars.items():
        wiring.metal("Metal2", rect, net)
    wiring.metal("Metal2", gate_bar, mos.gate)
    wiring.via("Via1", poly, mos.gate)

    for k in range(mos.ng + 1):
        x_centre = activ.x0 + COLUMN_OFFSET + COLUMN_WIDTH / 2 + k * mos.pitch
        net = mos.source if k % 2 == 0 else mos.drain
        if column_vias(cell, x_centre, bars[net]) == 0:
            raise ValueError(f"{mos.name}: column {k} gets no Via1")
    bars = {(net, "sd"): rect for net, rect in bars.items()}
    bars[(mos.gate, "gate")] = gate_bar
    return bars


def place_row(wiring, devices, x, y):
    """Devices left to right from x, their Activ bottoms on y; returns the placed devices."""
    placed = []
    for mos in devices:
        span = max(mos.length, tech.snap(mos.span))
        footprint = Rect(x, y, tech.snap(x + span), y + mos.finger_w)
        x0 = tech.snap(x + (span - mos.length) / 2)
        activ = Rect(x0, y, x0 + mos.length, tech.snap(y + mos.finger_w))
        place_mos(wiring.cell, mos, activ.x0, activ.y0)
        placed.append(Placed(mos, activ, footprint, wire_device(wiring, mos, activ, footprint)))
        x = tech.snap(footprint.x1 + DEVICE_GAP)
    return placed


def row_top(placed):
    return max(p.activ.y1 + GATE_GAP + GATE_HEIGHT for p in placed)


def nmos_rows(wiring, rows, x, y, layout_params, ring_net="VSS"):
    """NMOS rows, the first at the bottom, inside one closed p+ ring whose outer corner is (x, y)."""
    ring_w = layout_params["ring_width"]
    clearance = layout_params["ring_clearance"]
    if not rows or not all(rows):
        raise ValueError("every row needs at least one device")
    for devices in rows:
        for mos in devices:
            if mos.kind != "nmos" or mos.bulk != ring_net:
                raise ValueError(f"{mos.name}: only NMOS on the ring's net {ring_net} go in these rows")

    left = tech.snap(x + ring_w + clearance)
    activ_y = tech.snap(y + ring_w + clearance + POLY_END)
    placed = []
    for devices in rows:
        row = place_row(wiring, devices, left, activ_y)
        placed += row
        activ_y = tech.snap(row_top(row) + ROW_GAP)

    hole = Rect(x + ring_w, y + ring_w, tech.snap(max(p.footprint.x1 for p in placed) + clearance),
                tech.snap(row_top(placed) + clearance))
    outer = hole.grown(ring_w)
    draw_ring(wiring.cell, outer, [hole])
    for bar in ring_bars(outer, hole):
        wiring.known("Metal1", bar, ring_net)
    return Group(placed, outer, hole)


def pmos_well(wiring, devices, x, y, well_net):
    """PMOS devices over an n+ tie in one n-well on well_net whose lower left corner is (x, y)."""
    for mos in devices:
        if mos.kind != "pmos" or mos.bulk != well_net:
            raise ValueError(f"{mos.name}: only PMOS on the well's net {well_net} go in this well")
    activ_y = tech.snap(y + NWELL_MARGIN + TIE_HEIGHT + TIE_TO_ACTIV)
    placed = place_row(wiring, devices, tech.snap(x + NWELL_SIDE), activ_y)
    well = Rect(x, y, tech.snap(max(p.footprint.x1 for p in placed) + NWELL_SIDE),
                tech.snap(row_top(placed) + NWELL_OVER_BAR))
    box(wiring.cell, "NWell", well)
    tie = Rect(x + NWELL_MARGIN, y + NWELL_MARGIN, well.x1 - NWELL_MARGIN, y + NWELL_MARGIN + TIE_HEIGHT)
    box(wiring.cell, "Activ", tie)
    wiring.metal("Metal1", tie, well_net)
    cut_array(wiring.cell, "Cont", tie, enclosure=0.07)
    wiring.metal("Metal2", tie, well_net)
    wiring.via("Via1", tie, well_net)
    return well, placed


def ring_bars(outer, hole):
    return [Rect(outer.x0, outer.y0, outer.x1, hole.y0), Rect(outer.x0, hole.y1, outer.x1, outer.y1),
            Rect(outer.x0, hole.y0, hole.x0, hole.y1), Rect(hole.x1, hole.y0, outer.x1, hole.y1)]


def strap_slots(x0, x1, width, reserved=()):
    """Left edges of straps of width at the usual pitch between x0 and x1, clear of the reserved spans."""
    pitch = width + STRAP_SPACE
    slots = []
    x = tech.snap(x0)
    while x + width <= x1 + 1e-9:
        clash = [r for r in reserved if x < r[1] + STRAP_SPACE and r[0] < x + width + STRAP_SPACE]
        if clash:
            x = tech.snap(max(r[1] for r in clash) + STRAP_SPACE)
            continue
        slots.append(x)
        x = tech.snap(x + pitch)
    return slots
