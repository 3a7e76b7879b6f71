"""The kit's inductor3 spiral with its ports labelled on metal and a substrate tie."""

import klayout.db as db

from routedtank import inductor, tech
from routedtank.netlist import Subckt, um
from routedtank.primitives.draw import Drawn, Rect, box, cuts, pin

# the PCell's terminals: LA and LB end on TopMetal1, the centre tap LC on TopMetal2
TERMINAL_METAL = {"LA": "TopMetal1", "LB": "TopMetal1", "LC": "TopMetal2"}
TIE_HEIGHT = 1.0
TIE_WIDTH = 40.0
TIE_BELOW = 10.0


def terminals(layout, pcell):
    """Pin boxes of the PCell's terminals, keyed by the name of their IND text."""
    texts = {}
    for shape in pcell.shapes(layout.layer(*tech.LAYERS["IND.text"])).each():
        if shape.is_text():
            texts[shape.text.string] = shape.text.trans.disp
    found = {}
    for name, metal in TERMINAL_METAL.items():
        if name not in texts:
            raise RuntimeError(f"the inductor3 PCell has no {name} terminal")
        pins = db.Region(pcell.shapes(layout.layer(*tech.LAYERS[f"{metal}.pin"])))
        hits = [polygon.bbox() for polygon in pins.each() if polygon.bbox().contains(texts[name])]
        if len(hits) != 1:
            raise RuntimeError(f"the inductor3 PCell's {name} terminal has {len(hits)} pin shapes on {metal}")
        found[name] = Rect(*(value * tech.DBU for value in (hits[0].left, hits[0].bottom,
                                                             hits[0].right, hits[0].top)))
    return found


def spiral(layout, name, geometry, nets=None):
    """Place inductor3 at the origin with LA, LB, LC and the substrate tie on nets.

    geometry is {"turns", "width_um", "spacing_um", "inner_um"}. The substrate
    under the spiral is the device's fourth terminal, so a p+ tie below the
    IND marker puts it on the substrate net.
    """
    nets = dict({"LA": "LA", "LB": "LB", "LC": "LC", "B": "VSS"}, **(nets or {}))
    turns, width, spacing, inner = inductor.geometry(geometry["turns"], geometry["width_um"],
                                                     geometry["spacing_um"], geometry["inner_um"])
    pcell = layout.create_cell("inductor3", tech.PCELL_LIBRARY, {
        "w": f"{width:.4f}u", "s": f"{spacing:.4f}u", "d": f"{inner:.4f}u", "nr_r": turns})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} inductor3 PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans()))

    marker = db.Region(pcell.begin_shapes_rec(layout.layer(*tech.LAYERS["IND"]))).bbox()
    marker = Rect(marker.left * tech.DBU, marker.bottom * tech.DBU, marker.right * tech.DBU, marker.top * tech.DBU)
    ports = terminals(layout, pcell)
    for terminal, rect in ports.items():
        pin(cell, TERMINAL_METAL[terminal], rect, nets[terminal])

    # substrate tie
    centre = (marker.x0 + marker.x1) / 2
    tie = Rect(centre - TIE_WIDTH / 2, marker.y0 - TIE_BELOW - TIE_HEIGHT, centre + TIE_WIDTH / 2, marker.y0 - TIE_BELOW)
    box(cell, "Activ", tie)
    box(cell, "pSD", tie.grown(tech.RULES["psd_over_pactiv"]))
    cuts(cell, "Cont", tie, enclosure=0.07)
    pin(cell, "Metal1", tie, nets["B"])

    subckt = Subckt(name, list(dict.fromkeys(nets[key] for key in ("LA", "LB", "LC", "B"))))
    subckt.add("L1", [nets["LA"], nets["LC"], nets["LB"], nets["B"]], "inductor3",
               w=um(width), s=um(spacing), d=um(inner), nr_r=turns)
    manifest = {
        "spirals": [{"name": "L1", "marker": marker.as_list(),
                     "terminals": {key: nets[key] for key in ("LA", "LC", "LB", "B")},
                     "pins": {key: [TERMINAL_METAL[key], rect.as_list()] for key, rect in ports.items()},
                     "w": width, "s": spacing, "d": inner, "nr_r": turns}],
        "coupling_wells": [], "wells": [], "rings": [], "devices": [], "matched": [],
        "bbox": Rect(marker.x0, tie.y0, marker.x1, marker.y1).as_list()}
    return Drawn(cell, subckt, manifest)
