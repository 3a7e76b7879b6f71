"""Draws the extraction's test cell halves; run under klayout -zz with -rd out=FOLDER.

Two inductor2 halves in series through a TopMetal2 connection, as in one core
of the QVCO, and an rppd and a cap_cmim in series from the connection to VSS,
drawn in a subcell of their own. Its schematic is halves.spice beside this file.
"""

import json
from pathlib import Path

import klayout.db as db

from routedtank import tech
from routedtank.primitives.draw import Rect, box, cuts, pin

GAP = 30.0
HALF = {"w": "8u", "s": "2.1u", "d": "113.84u", "nr_r": 2}
RESISTOR = {"w": "0.5u", "l": "10u"}
CAPACITOR = {"w": "10u", "l": "10u"}
TIE = Rect(56, -12, 66, -11)
STACK = [("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4"), ("Metal5", "TopVia1"),
         ("TopMetal1", "TopVia2"), ("TopMetal2", None)]


def kit_cell(layout, name, params):
    cell = layout.create_cell(name, tech.PCELL_LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} {name} PCell is not loaded")
    return cell


def stack(cell, rect, bottom, top):
    names = [metal for metal, _ in STACK]
    for metal, via in STACK[names.index(bottom):names.index(top) + 1]:
        box(cell, metal, rect)
        if via and metal != top:
            cuts(cell, via, rect)


def leg(layout):
    """rppd from TOP to MID, cap_cmim from MID (top plate) to VSS, and a substrate tie."""
    cell = layout.create_cell("leg")
    cell.insert(db.DCellInstArray(kit_cell(layout, "rppd", RESISTOR).cell_index(), db.DTrans(40.0, -5.0)))
    cell.insert(db.DCellInstArray(kit_cell(layout, "cmim", CAPACITOR).cell_index(), db.DTrans(55.0, 0.0)))

    # TOP comes down from TopMetal2 to the resistor's lower contact
    stack(cell, Rect(26, -6, 30, 2), "Metal1", "TopMetal2")
    box(cell, "Metal1", Rect(29, -5.43, 40.48, -5.13))

    # MID goes up from the upper contact to the top plate
    box(cell, "Metal1", Rect(40.02, 4.87, 46, 5.43))
    stack(cell, Rect(44, 4, 48, 10), "Metal1", "TopMetal1")
    box(cell, "TopMetal1", Rect(44, 6, 56, 10))

    # bottom plate down to the tie
    box(cell, "Metal5", Rect(58, -8, 64, -0.6))
    stack(cell, Rect(58, -8, 64, -4), "Metal1", "Metal5")
    box(cell, "Metal1", Rect(58, -11.5, 64, -4))
    box(cell, "Activ", TIE)
    box(cell, "pSD", TIE.grown(tech.RULES["psd_over_pactiv"]))
    cuts(cell, "Cont", TIE, enclosure=0.07)
    box(cell, "Metal1", TIE)
    return cell


def halves(layout):
    cell = layout.create_cell("halves")
    half = kit_cell(layout, "inductor2", HALF)
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(0.0, GAP)))
    cell.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0.0, -GAP))))

    # connection from the upper half's LB to the lower half's LA, with its jog on TopMetal2
    for sign in (1, -1):
        x0, x1 = (1.05, 9.05) if sign > 0 else (-9.05, -1.05)
        lead = Rect(x0, sign * GAP - 8, x1, sign * GAP) if sign > 0 else Rect(x0, -GAP, x1, 8 - GAP)
        box(cell, "TopMetal1", lead)
        landing = Rect(x0, lead.y0 + (0 if sign > 0 else 2), x1, lead.y1 - (2 if sign > 0 else 0))
        cuts(cell, "TopVia2", landing)
    box(cell, "TopMetal2", Rect(1.05, -4, 9.05, GAP - 2))
    box(cell, "TopMetal2", Rect(-9.05, -4, 30, 4))
    box(cell, "TopMetal2", Rect(-9.05, 2 - GAP, -1.05, 4))

    # outputs
    box(cell, "TopMetal1", Rect(-9.05, GAP - 8, -1.05, GAP))
    box(cell, "TopMetal1", Rect(-60, GAP - 8, -1.05, GAP - 4))
    pin(cell, "TopMetal1", Rect(-60, GAP - 8, -52, GAP - 4), "IP")
    box(cell, "TopMetal1", Rect(1.05, -GAP, 9.05, 8 - GAP))
    box(cell, "TopMetal1", Rect(1.05, 4 - GAP, 60, 8 - GAP))
    pin(cell, "TopMetal1", Rect(52, 4 - GAP, 60, 8 - GAP), "IN")

    # ports are labelled on the top level, where signoff and the extraction read them
    cell.insert(db.DCellInstArray(leg(layout).cell_index(), db.DTrans()))
    pin(cell, "Metal1", TIE, "VSS")
    return cell


def manifest():
    return {"cell": "halves", "ports": ["IP", "IN", "VSS"], "coupling_wells": [], "wells": [], "rings": [],
            "devices": [], "matched": []}


def main():
    folder = Path(globals()["out"])
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.technology_name = tech.TECHNOLOGY
    cell = halves(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    layout.write(str(folder / "halves.gds"), options)
    (folder / "halves.json").write_text(json.dumps(manifest(), indent=1) + "\n")


main()
