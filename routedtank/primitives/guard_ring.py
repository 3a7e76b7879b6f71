"""Closed p+ guard rings tied to the substrate net."""

import klayout.db as db

from routedtank import tech
from routedtank.netlist import Subckt
from routedtank.primitives.draw import Drawn, Rect, cuts, pin


def draw_ring(cell, outer, holes):
    """Activ, pSD, contacts and Metal1 over outer less the holes.

    The holes must share their bottom and top edges; neighbouring holes share
    the bar between them, so each hole is still closed on all four sides.
    """
    if not holes:
        raise ValueError("a guard ring needs at least one hole")
    if any(h.y0 != holes[0].y0 or h.y1 != holes[0].y1 for h in holes):
        raise ValueError("the holes of one ring must share their bottom and top edges")
    width = holes[0].y0 - outer.y0
    if width < 0.3:
        raise ValueError(f"a ring of {width:.3f} um is narrower than one contact with its enclosure")

    scale = 1 / tech.DBU
    region = db.Region(db.DBox(outer.x0, outer.y0, outer.x1, outer.y1).to_itype(tech.DBU))
    for hole in holes:
        region -= db.Region(db.DBox(hole.x0, hole.y0, hole.x1, hole.y1).to_itype(tech.DBU))
    layout = cell.layout()
    for name in ("Activ", "Metal1"):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(region)
    psd = region.sized(int(round(tech.RULES["psd_over_pactiv"] * scale)))
    cell.shapes(layout.layer(*tech.LAYERS["pSD"])).insert(psd)

    cuts(cell, "Cont", Rect(outer.x0, outer.y0, outer.x1, holes[0].y0), enclosure=0.07)
    cuts(cell, "Cont", Rect(outer.x0, holes[0].y1, outer.x1, outer.y1), enclosure=0.07)
    edges = [(outer.x0, holes[0].x0)] + [(h.x1, n.x0) for h, n in zip(holes, holes[1:])]
    edges.append((holes[-1].x1, outer.x1))
    for x0, x1 in edges:
        cuts(cell, "Cont", Rect(x0, holes[0].y0 + 0.2, x1, holes[0].y1 - 0.2), enclosure=0.07)
    return region


def guard_ring(layout, name, region, clearance=tech.RULES["nwell_to_ptap"], width=0.5, net="VSS"):
    """A cell holding one ring around the n-well rectangle region, at clearance from it."""
    if clearance < tech.RULES["nwell_to_ptap"]:
        raise ValueError(f"{name}: a clearance of {clearance} um is under the kit's "
                         f"{tech.RULES['nwell_to_ptap']} um from n-well to a p+ tie")
    cell = layout.create_cell(name)
    inner = region.grown(clearance)
    outer = inner.grown(width)
    draw_ring(cell, outer, [inner])
    pin(cell, "Metal1", Rect(outer.x0, inner.y0, inner.x0, inner.y0 + min(2.0, inner.height)), net)
    manifest = {"rings": [{"net": net, "outer": outer.as_list(), "holes": [inner.as_list()]}]}
    return Drawn(cell, Subckt(name, [net]), manifest)
