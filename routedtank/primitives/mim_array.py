"""A matched pair of cap_cmim arrays, mirror images about the array's centre line.

Capacitor A fills the columns left of the axis and B those right of it, each
with a dummy column on its outer edge. Every unit is a kit cmim PCell. The
bottom plates (Metal5) of a column meet a Metal4 strap below them, and the top
plates (TopMetal1) a TopMetal2 strap above them. Top straps rise to a
TopMetal1 bus over the array, bottom straps fall to Metal3 tracks under it,
and the dummies are tied to VSS at both plates.
"""

import klayout.db as db

from routedtank import netlist, tech
from routedtank.netlist import Subckt
from routedtank.primitives.draw import Drawn, Rect
from routedtank.primitives.router import Route, mirrored_pair

# kit cmim PCell: Metal5 reaches 0.6 um beyond the MIM, TopMetal1 stops 0.07 um inside it
PLATE_MARGIN = 0.6
TOP_PLATE_INSET = 0.07

COLUMN_GAP = 1.6
ROW_GAP = 1.6
BOTTOM_STRAP = 2.0
DUMMY_STRAP = 3.0
TOP_STRAP = 3.0
STRAP_OFFSET = 0.6
CUT_INSET = 0.1
BUS_HEIGHT = 3.0
BUS_CLEARANCE = 1.5
STACK_CLEARANCE = 2.0
TRACK_HEIGHT = 2.0
TRACK_SPACE = 1.0
AXIS_GAP = 2.0


def place_unit(cell, side, x, y):
    layout = cell.layout()
    pcell = layout.create_cell("cmim", tech.PCELL_LIBRARY, {"w": f"{side:.4f}u", "l": f"{side:.4f}u"})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} cmim PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    trans = db.DCplxTrans(1.0, 0, False, db.DVector(tech.snap(x), tech.snap(y)))
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))


def mim_array(layout, name, a, b, side, rows, columns):
    """Draw capacitors a and b, each rows x columns units of side um.

    a and b give the nets of each capacitor as {"name", "top", "bottom"}; the
    top plate comes first in the netlist, as the kit's cap_cmim has it.
    """
    if side < 1.14 or rows < 1 or columns < 1:
        raise ValueError(f"{name}: {rows} x {columns} units of {side} um cannot be drawn")
    if "VSS" in (a["top"], b["top"]) or a["top"] == a["bottom"] or b["top"] == b["bottom"]:
        raise ValueError(f"{name}: a top plate must carry a signal net of its own")
    if (a["bottom"] == "VSS") != (b["bottom"] == "VSS"):
        raise ValueError(f"{name}: the two capacitors must both or neither have the bottom plate on VSS")

    plate = side + 2 * PLATE_MARGIN
    pitch_x = plate + COLUMN_GAP
    pitch_y = plate + ROW_GAP
    slots = columns + 1
    axis = tech.snap(slots * pitch_x - COLUMN_GAP + COLUMN_GAP / 2)
    top_edge = rows * pitch_y - ROW_GAP

    cell = layout.create_cell(name)
    devices = []
    for slot in range(slots):
        x = slot * pitch_x
        for row in range(rows):
            y = row * pitch_y
            for part, origin in (("a", x + PLATE_MARGIN), ("b", 2 * axis - x - PLATE_MARGIN - side)):
                place_unit(cell, side, origin, y + PLATE_MARGIN)
                mim = Rect(origin, y + PLATE_MARGIN, origin + side, y + PLATE_MARGIN + side)
                owner = a if part == "a" else b
                dummy = slot == 0
                devices.append({"name": f"dummy_{owner['name']}_{row}" if dummy else f"{owner['name']}_{slot - 1}_{row}",
                                "group": "dummy" if dummy else owner["name"],
                                "role": "dummy" if dummy else "device", "part": part,
                                "mim": mim.as_list(), "top": "VSS" if dummy else owner["top"],
                                "bottom": "VSS" if dummy else owner["bottom"]})

    # bus and tracks of the left half
    top_bus = Rect(pitch_x, top_edge + BUS_CLEARANCE, axis - AXIS_GAP / 2, top_edge + BUS_CLEARANCE + BUS_HEIGHT)
    stack_y1 = -STACK_CLEARANCE
    stack_y0 = stack_y1 - DUMMY_STRAP
    y = stack_y0 - TRACK_SPACE
    tracks = {}
    if a["bottom"] != "VSS":
        tracks[a["bottom"]] = Rect(pitch_x, y - TRACK_HEIGHT, axis - TRACK_SPACE / 2, y)
        y -= TRACK_HEIGHT + TRACK_SPACE
    tracks["VSS"] = Rect(0, y - TRACK_HEIGHT, axis, y)

    top = Route(a["top"]).wire("TopMetal1", top_bus)
    ground = Route("VSS").wire("Metal3", tracks["VSS"])
    bottom = ground
    if a["bottom"] != "VSS":
        bottom = Route(a["bottom"]).wire("Metal3", tracks[a["bottom"]])
    for slot in range(slots):
        x = slot * pitch_x
        if slot == 0:
            strap = Rect(x + STRAP_OFFSET, tracks["VSS"].y0, x + STRAP_OFFSET + DUMMY_STRAP, top_edge)
            lift = Rect(strap.x0, stack_y0, strap.x1, top_edge - PLATE_MARGIN)
            ground.wire("Metal4", strap).wire("TopMetal2", lift)
            ground.stack(Rect(strap.x0, stack_y0, strap.x1, stack_y1), "Metal4", "TopMetal2")
            ground.via("Via3", overlap(strap, tracks["VSS"]))
            unit_routes = (ground, ground)
        else:
            track = tracks[a["bottom"]]
            strap = Rect(x + STRAP_OFFSET, track.y0, x + STRAP_OFFSET + BOTTOM_STRAP, top_edge)
            bottom.wire("Metal4", strap).via("Via3", overlap(strap, track))
            centre = x + plate / 2
            lift = Rect(centre - TOP_STRAP / 2, PLATE_MARGIN, centre + TOP_STRAP / 2, top_bus.y1)
            top.wire("TopMetal2", lift).via("TopVia2", overlap(lift, top_bus))
            unit_routes = (bottom, top)
        for row in range(rows):
            y = row * pitch_y
            metal5 = Rect(x, y, x + plate, y + plate)
            plate_top = metal5.grown(-(PLATE_MARGIN + TOP_PLATE_INSET))
            unit_routes[0].via("Via4", overlap(strap, metal5.grown(-CUT_INSET)))
            unit_routes[1].via("TopVia2", overlap(lift, plate_top))

    routes = [mirrored_pair(cell, f"{name}_top", top, axis, b["top"]),
              mirrored_pair(cell, f"{name}_dummies", ground, axis)]
    if a["bottom"] != "VSS":
        routes.append(mirrored_pair(cell, f"{name}_bottom", bottom, axis, b["bottom"]))

    mirror = Rect(2 * axis - top_bus.x1, top_bus.y0, 2 * axis - top_bus.x0, top_bus.y1)
    buses = {a["top"]: ("TopMetal1", top_bus), b["top"]: ("TopMetal1", mirror)}
    for net, rect in tracks.items():
        if net == "VSS":
            buses["VSS"] = ("Metal3", Rect(rect.x0, rect.y0, 2 * axis - rect.x0, rect.y1))
        else:
            buses[net] = ("Metal3", rect)
            buses[b["bottom"]] = ("Metal3", Rect(2 * axis - rect.x1, rect.y0, 2 * axis - rect.x0, rect.y1))

    pairs = []
    for device in devices:
        if device["part"] != "a":
            continue
        x0, y0, x1, y1 = device["mim"]
        image = [round(2 * axis - x1, 4), y0, round(2 * axis - x0, 4), y1]
        twin = next(d for d in devices if d["part"] == "b" and d["mim"] == image)
        pairs.append([device["name"], twin["name"]])

    subckt = Subckt(name, list(dict.fromkeys([a["top"], b["top"], a["bottom"], b["bottom"], "VSS"])))
    for device in devices:
        netlist.mim(subckt, device["name"], device["top"], device["bottom"], side)

    manifest = {
        "devices": [{key: value for key, value in d.items() if key != "part"} for d in devices],
        "matched": [{"name": name, "kind": "mirror", "axis_x": axis, "pairs": pairs}],
        "route_pairs": routes, "buses": {net: [layer, rect.as_list()] for net, (layer, rect) in buses.items()},
        "axis_x": axis, "coupling_wells": [], "wells": [], "rings": [],
        "bbox": Rect(tracks["VSS"].x0, tracks["VSS"].y0, 2 * axis, top_bus.y1).as_list()}
    return Drawn(cell, subckt, manifest)


def overlap(first, second):
    rect = Rect(max(first.x0, second.x0), max(first.y0, second.y0),
                min(first.x1, second.x1), min(first.y1, second.y1))
    if rect.width <= 0 or rect.height <= 0:
        raise ValueError(f"a strap at x = {first.x0:.3f} misses its plate or track")
    return rect
