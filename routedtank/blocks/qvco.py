"""Cells of the bulk-coupled Colpitts QVCO, built from params/qvco.toml."""

import klayout.db as db

from routedtank import tech
from routedtank.netlist import Subckt, use_rf_card
from routedtank.primitives import pmos_pair, varactor_array
from routedtank.primitives.draw import Drawn, Rect, box, pin

SWITCH_PAIR_PORTS = ["VDD", "VSS", "XP", "XN", "A", "B"]
VARACTOR_PAIR_PORTS = ["VTUNE", "IP", "IN", "C", "D", "VSS"]

# tank and coupling nets, whose devices take the kit's RF card
SWITCH_PAIR_RF_NETS = ["XP", "XN", "A", "B"]
VARACTOR_PAIR_RF_NETS = ["IP", "IN", "C", "D"]

ARRAY_GAP = 2.0


def place(top, child, mirror_about=None):
    """Place child in top, mirrored about the vertical line x = mirror_about if given."""
    if mirror_about is None:
        trans = db.DCplxTrans()
    else:
        trans = db.DCplxTrans(1.0, 180, True, db.DVector(2 * mirror_about, 0))
    top.insert(db.DCellInstArray(child.cell_index(), trans))


def mirrored(rect_list, axis):
    x0, y0, x1, y1 = rect_list
    return [round(2 * axis - x1, 4), y0, round(2 * axis - x0, 4), y1]


def label_tracks(top, tracks, nets, mirror_axis=None):
    for net in nets:
        x0, y0, x1, y1 = tracks[net]
        if mirror_axis is not None:
            x0, y0, x1, y1 = mirrored([x0, y0, x1, y1], mirror_axis)
            pin(top, "Metal2", Rect(x1 - 2.0, y0, x1, y1), net)
        else:
            pin(top, "Metal2", Rect(x0, y0, x0 + 2.0, y1), net)


def ring_label(top, ring):
    x0, y0, _, _ = ring["outer"]
    hole = ring["holes"][0]
    pin(top, "Metal1", Rect(x0, hole[1], hole[0], hole[1] + 2.0), ring["net"])


def switch_pair(layout, params):
    """Msw1 and Msw2 of one core in split wells: Msw1 on bulk A, Msw2 on bulk B."""
    pair = pmos_pair(layout, "switch_pair_devices",
                     {"drain": "XP", "gate": "XN", "bulk": "A"},
                     {"drain": "XN", "gate": "XP", "bulk": "B"},
                     "VDD", params["switch"], params["layout"], split_wells=True)
    top = layout.create_cell("switch_pair")
    place(top, pair.cell)
    manifest = dict(pair.manifest)
    label_tracks(top, manifest["tracks"], ["XP", "XN", "VDD", "A", "B"])
    ring_label(top, manifest["rings"][0])

    subckt = Subckt("switch_pair", SWITCH_PAIR_PORTS)
    subckt.instances = list(pair.subckt.instances)
    use_rf_card(subckt, SWITCH_PAIR_RF_NETS)
    manifest.update({"cell": "switch_pair", "ports": SWITCH_PAIR_PORTS})
    return Drawn(top, subckt, manifest)


def varactor_pair(layout, params):
    """The two varactor arrays of one core, mirror images about the cell's centre line."""
    left = varactor_array(layout, "varactor_array_c", "IP", "VTUNE", "C",
                          params["varactor"], params["layout"])
    right = varactor_array(layout, "varactor_array_d", "IN", "VTUNE", "D",
                           params["varactor"], params["layout"])
    ring_x1 = left.manifest["rings"][0]["outer"][2]
    axis = tech.snap(ring_x1 + ARRAY_GAP / 2)

    top = layout.create_cell("varactor_pair")
    place(top, left.cell)
    place(top, right.cell, mirror_about=axis)

    # VTUNE track and ring joined across the gap
    x0, y0, _, y1 = left.manifest["tracks"]["VTUNE"]
    box(top, "Metal2", Rect(ring_x1 - 1.0, y0, 2 * axis - ring_x1 + 1.0, y1))
    ring = left.manifest["rings"][0]
    bar_y0, bar_y1 = ring["outer"][1], ring["holes"][0][1]
    box(top, "Metal1", Rect(ring_x1 - 0.5, bar_y0, 2 * axis - ring_x1 + 0.5, bar_y1))

    label_tracks(top, left.manifest["tracks"], ["IP", "VTUNE", "C"])
    label_tracks(top, right.manifest["tracks"], ["IN", "D"], mirror_axis=axis)
    ring_label(top, ring)

    manifest = {"cell": "varactor_pair", "ports": VARACTOR_PAIR_PORTS, "devices": [], "wells": [],
                "rings": [], "straps": [], "coupling_wells": ["C", "D"]}
    for prefix, part, axis_x in (("c", left, None), ("d", right, axis)):
        move = (lambda r: r) if axis_x is None else (lambda r, a=axis_x: mirrored(r, a))
        for device in part.manifest["devices"]:
            manifest["devices"].append(dict(device, name=f"{prefix}_{device['name']}",
                                            activ=move(device["activ"])))
        for well in part.manifest["wells"]:
            manifest["wells"].append(dict(well, box=move(well["box"])))
        for ring_entry in part.manifest["rings"]:
            manifest["rings"].append(dict(ring_entry, outer=move(ring_entry["outer"]),
                                          holes=[move(h) for h in ring_entry["holes"]]))
    count = params["varactor"]["instances"]
    manifest["matched"] = [{"name": "varactors", "kind": "mirror", "axis_x": axis,
                            "pairs": [[f"c_var{k}", f"d_var{k}"] for k in range(count)]}]

    subckt = Subckt("varactor_pair", VARACTOR_PAIR_PORTS)
    for prefix, part in (("c", left), ("d", right)):
        for instance in part.subckt.instances:
            subckt.add(f"{prefix}_{instance.name}", instance.nodes, instance.model, **instance.params)
    use_rf_card(subckt, VARACTOR_PAIR_RF_NETS)
    return Drawn(top, subckt, manifest)


CELLS = {"switch_pair": switch_pair, "varactor_pair": varactor_pair}
