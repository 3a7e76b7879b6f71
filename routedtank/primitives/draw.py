"""Shape helpers shared by the primitives. Lengths are in um."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from routedtank import tech


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def centre(self):
        return ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)

    def moved(self, dx, dy=0.0):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d):
        return Rect(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def as_list(self):
        return [round(v, 4) for v in (self.x0, self.y0, self.x1, self.y1)]


@dataclass
class Drawn:
    """A drawn cell with the subcircuit and the manifest of what it holds."""

    cell: db.Cell
    subckt: object
    manifest: dict = field(default_factory=dict)


def layer(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, rect):
    snapped = [tech.snap(v) for v in (rect.x0, rect.y0, rect.x1, rect.y1)]
    cell.shapes(layer(cell.layout(), name)).insert(db.DBox(*snapped))


def cut_positions(start, stop, size, space, enclosure):
    """Centres of the most cuts that fit in [start, stop] with the given end enclosure."""
    room = stop - start - 2 * enclosure
    count = math.floor((room + space) / (size + space) + 1e-9)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = tech.snap(start + (stop - start - span) / 2 + size / 2)
    return [tech.snap(first + k * (size + space)) for k in range(count)]


def cuts(cell, name, rect, enclosure=None):
    """Fill rect with an array of contact or via cuts; returns their count."""
    rule = tech.CUTS[name]
    enclosure = max(rule["below"], rule["above"]) if enclosure is None else enclosure
    xs = cut_positions(rect.x0, rect.x1, rule["size"], rule["space"], enclosure)
    ys = cut_positions(rect.y0, rect.y1, rule["size"], rule["space"], enclosure)
    half = rule["size"] / 2
    for x in xs:
        for y in ys:
            box(cell, name, Rect(x - half, y - half, x + half, y + half))
    return len(xs) * len(ys)


# cuts per side past which an array needs the wider space of rules Cnt.b1 and Vn.b1
ARRAY_LIMIT = {"Cont": (4, 0.20), "Via1": (3, 0.29), "Via2": (3, 0.29)}
def cut_array(cell, name, rect, enclosure=None):
    """Fill rect with cuts of name, at the wider space where the array grows past the kit's limit."""
    rule = tech.CUTS[name]
    enclosure = max(rule["below"], rule["above"]) if enclosure is None else enclosure
    xs = cut_positions(rect.x0, rect.x1, rule["size"], rule["space"], enclosure)
    ys = cut_positions(rect.y0, rect.y1, rule["size"], rule["space"], enclosure)
    if name in ARRAY_LIMIT:
        limit, space = ARRAY_LIMIT[name]
        if len(xs) > limit and len(ys) > limit:
            ys = cut_positions(rect.y0, rect.y1, rule["size"], space, enclosure)
    half = rule["size"] / 2
    for x in xs:
        for y in ys:
            box(cell, name, Rect(x - half, y - half, x + half, y + half))
    return len(xs) * len(ys)


def via_stack(cell, rect, bottom, top):
    """Cuts and landing metal between two metal levels (1 to 3) over rect."""
    count = 0
    for level in range(bottom, top):
        box(cell, f"Metal{level}", rect)
        box(cell, f"Metal{level + 1}", rect)
        count += cuts(cell, f"Via{level}", rect)
    return count


def pin(cell, metal, rect, net):
    """Pin shape and label of a port on metal."""
    box(cell, metal, rect)
    box(cell, f"{metal}.pin", rect)
    x, y = rect.centre
    text = db.DText(net, db.DTrans(db.DVector(tech.snap(x), tech.snap(y))))
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(text)
