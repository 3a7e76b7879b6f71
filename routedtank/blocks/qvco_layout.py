"""The whole QVCO on its figure-eight floorplan."""

import math

import klayout.db as db

from routedtank import netlist, tech
from routedtank.blocks import qvco_bias
from routedtank.netlist import Subckt, um
from routedtank.primitives.draw import Drawn, Rect, box, cut_array, cuts, pin
from routedtank.primitives.mim_array import place_unit
from routedtank.primitives.router import Route, pair
from routedtank.primitives.row import Device, draw_row
from routedtank.primitives.varactor_array import varactor_array

# the PCell's lead pins on TopMetal1, in its own frame, with the marker from y = 0 up
LEAD_METAL = "TopMetal1"
LEAD_WIDTH = 8.0
LEAD_CENTRES = {"LA": -5.05, "LB": 5.05}

# connections: TopMetal1 stub out of each lead, TopMetal2 along the axis, and one
# TopMetal1 underpass that holds the jog from x = +5.05 to x = -5.05
STUB = 12.0
LANDING = 8.0
UNDERPASS = 30.0
# core 2's dummy underpass, centred here on the x-axis, left of the crossing and
# beyond core 1's drain line at x = -31.65, which it would otherwise load with
# about 1.2 fF that X1N does not see; each connection then crosses the other
# core's two drain lines once, on TopMetal2
DUMMY_CENTRE = -48.5

# half placements: name, core, transformation of the PCell frame, and the nets of LA and LB
SIGMA = db.DTrans.M45


def half_transforms(gap):
    """PCell frame to block frame for the halves N, S, E and W."""
    north = db.DCplxTrans(1.0, 0, False, db.DVector(0, gap))
    south = db.DCplxTrans(1.0, 0, True, db.DVector(0, -gap))
    east = db.DCplxTrans(1.0, 90, True, db.DVector(gap, 0))
    west = db.DCplxTrans(1.0, 90, False, db.DVector(-gap, 0))
    return {"N": north, "S": south, "E": east, "W": west}


HALVES = [
    {"half": "N", "core": 1, "nets": {"LA": "IP", "LB": "T1"}, "name": "L1N"},
    {"half": "S", "core": 1, "nets": {"LA": "T1", "LB": "IN"}, "name": "L1S"},
    {"half": "E", "core": 2, "nets": {"LA": "QP", "LB": "T2"}, "name": "L2E"},
    {"half": "W", "core": 2, "nets": {"LA": "T2", "LB": "QN"}, "name": "L2W"},
]


def sigma(rect):
    """The reflection of rect across y = x."""
    return Rect(rect.y0, rect.x0, rect.y1, rect.x1)


def transformed(rect, trans):
    moved = trans * db.DBox(rect.x0, rect.y0, rect.x1, rect.y1)
    return Rect(tech.snap(moved.left), tech.snap(moved.bottom), tech.snap(moved.right), tech.snap(moved.top))


def inductor2(layout, halves):
    """The kit's inductor2 PCell for the halves' geometry."""
    pcell = layout.create_cell("inductor2", tech.PCELL_LIBRARY, {
        "w": f"{halves['width_um']:.4f}u", "s": f"{halves['spacing_um']:.4f}u",
        "d": f"{halves['inner_um']:.4f}u", "nr_r": halves["turns"]})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} inductor2 PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    marker = db.Region(pcell.begin_shapes_rec(layout.layer(*tech.LAYERS["IND"]))).bbox()
    if marker.bottom != 0:
        raise RuntimeError(f"the inductor2 PCell's marker starts at y = {marker.bottom * tech.DBU} um, not 0")
    return pcell, Rect(marker.left * tech.DBU, 0, marker.right * tech.DBU, marker.top * tech.DBU)


def lead(terminal, length=STUB):
    """The stub of one lead in the PCell frame, from the marker edge outward."""
    centre = LEAD_CENTRES[terminal]
    return Rect(centre - LEAD_WIDTH / 2, -length, centre + LEAD_WIDTH / 2, 0)


def connection(net, gap, centre):
    """One core's connection along the y-axis, from the upper half's LB to the lower half's LA.

    The TopMetal1 underpass is centred at y = centre and holds the jog from
    x = +5.05 to x = -5.05; TopMetal2 runs from it to the TopMetal1 stubs out
    of both leads.
    """
    top_x = LEAD_CENTRES["LB"]
    bottom_x = LEAD_CENTRES["LA"]
    half = LEAD_WIDTH / 2
    underpass = Rect(bottom_x - half, centre - UNDERPASS / 2, top_x + half, centre + UNDERPASS / 2)
    upper = Rect(top_x - half, underpass.y1 - LANDING, top_x + half, underpass.y1)
    lower = Rect(bottom_x - half, underpass.y0, bottom_x + half, underpass.y0 + LANDING)
    north = Rect(top_x - half, gap - STUB, top_x + half, gap)
    south = Rect(bottom_x - half, -gap, bottom_x + half, -gap + STUB)
    landing_n = Rect(north.x0, north.y0, north.x1, north.y0 + LANDING)
    landing_s = Rect(south.x0, south.y1 - LANDING, south.x1, south.y1)

    route = Route(net)
    route.wire("TopMetal1", north).via("TopVia2", landing_n)
    route.wire("TopMetal2", Rect(north.x0, upper.y0, north.x1, landing_n.y1))
    route.via("TopVia2", upper).wire("TopMetal1", underpass).via("TopVia2", lower)
    route.wire("TopMetal2", Rect(south.x0, landing_s.y0, south.x1, lower.y1))
    route.via("TopVia2", landing_s).wire("TopMetal1", south)
    return route, underpass


def reflected(route):
    """route reflected across y = x."""
    return Route(route.net, [(layer, sigma(rect)) for layer, rect in route.metal],
                 [(layer, sigma(rect)) for layer, rect in route.vias])


# core 2's returns change lanes here, short of its dummy underpass, because core
# 1's gate bias line runs on Metal5 at x = -43.65
RETURN_JOG = -38.5

# core 1's underpass sits on the crossing, centred under core 2's TopMetal2 at
# y = +5.05; core 2's dummy underpass has the same shape, off the crossing
CROSSING_CENTRE = LEAD_CENTRES["LB"]


def connections(gap):
    """Core 1's connection with its underpass on the crossing, and core 2's with its dummy underpass."""
    first, crossing = connection("T1", gap, CROSSING_CENTRE)
    second, dummy = connection("T2", gap, DUMMY_CENTRE)
    return first, crossing, reflected(second), sigma(dummy)


BLOCKS = {}


def tank(layout, params):
    """The four halves, the two connections and the taps: the tank of both cores."""
    halves = params["halves"]
    gap = params["floorplan"]["gap_um"]
    top = layout.create_cell("tank")
    pcell, marker = inductor2(layout, halves)
    transforms = half_transforms(gap)

    subckt = Subckt("tank", ["IP", "IN", "QP", "QN", "T1", "T2", "VSS"])
    spirals = []
    for entry in HALVES:
        trans = transforms[entry["half"]]
        top.insert(db.DCellInstArray(pcell.cell_index(), trans))
        subckt.add(entry["name"], [entry["nets"]["LA"], entry["nets"]["LB"], "VSS"], "inductor2",
                   w=um(halves["width_um"]), s=um(halves["spacing_um"]), d=um(halves["inner_um"]),
                   nr_r=halves["turns"])
        spirals.append({"name": entry["name"], "half": entry["half"], "core": entry["core"],
                        "marker": transformed(marker, trans).as_list(),
                        "terminals": {"LA": entry["nets"]["LA"], "LB": entry["nets"]["LB"], "B": "VSS"}})

    first, crossing, second, dummy = connections(gap)
    tank_pair = pair(top, "tank_connections", first, second, length_tolerance=0.001)

    # output leads: a TopMetal1 stub out of each free lead
    for entry in HALVES:
        trans = transforms[entry["half"]]
        for terminal, net in entry["nets"].items():
            if net.startswith("T"):
                continue
            pin(top, LEAD_METAL, transformed(lead(terminal), trans), net)

    for net, underpass in (("T1", crossing), ("T2", dummy)):
        x, y = underpass.centre
        pin(top, "TopMetal1", Rect(x - 2, y - 2, x + 2, y + 2), net)

    manifest = {"cell": "tank", "ports": subckt.ports, "spirals": spirals, "route_pairs": [tank_pair],
                "underpasses": {"T1": crossing.as_list(), "T2": dummy.as_list()},
                "coupling_wells": [], "wells": [], "rings": [], "devices": [], "matched": []}
    return Drawn(top, subckt, manifest)


# one side of one core: the varactor array, the switch, the common-gate device
# and C1 and C2, stacked outward from the centre along the core's axis, with
# vertical Metal4 spines beside the rows; nets are generic and the placements
# give each copy its own
SIDE_NETS = qvco_bias.qvco.SIDE_NETS
# spines by pair, left and right at mirrored places: the switch's drain and gate
# innermost, so that each core's drain lines run straight between its two sides;
# the coupling spines CL and CR carry the switch well and the varactor well,
# one way round in core 1 and the other in core 2; the gate bias on both sides
SPINE_PAIRS = [("X", "XB"), ("OUT", "VTUNE"), ("VDD", "VSS"), ("CL", "CR"), ("VB", "VB")]
SPINE_WIDTH = 2.0
SPINE_PITCH = 3.0
SPINE_CLEARANCE = 2.0
ROW_SPACE = 3.0
MIM_SPACE = 3.0
# kit cmim PCell: Metal5 plate 0.6 um beyond the MIM, TopMetal1 plate 0.26 um inside it
MIM_PLATE = 0.6
TOP_INSET = 0.26
MIM_PLATE_SPACE = 1.0
X_TAB = 4.0
# C2's top plate link, this far right of C1's MIM, clear of C1's TopMetal1
LINK_GAP = 2.0
TV1_PAD = 2.0
M5_STRAP = 2.0
# one row pair of cuts, clear of the wider spacing of larger via arrays
RING_TIE = 0.8
# spines that leave the side at its inner end for the centre's routing
EXITS = ["X", "XB", "VB", "SW", "VW", "VTUNE", "VDD", "VSS"]
INNER_END = -2.0


def part_devices(parts):
    """Row devices of side_parts entries; a dummy sits in a well of its own on its net."""
    return [Device(name, bulk, w, l, ng, drain, gate, source, role="dummy" if dummy else "device",
                   group="" if dummy else name.rstrip("0123456789"))
            for name, drain, gate, source, bulk, w, l, ng, dummy in parts]


def mos_row(layout, name, devices, top_tracks, bottom_tracks, params):
    """One device's halves in their well, between a dummy in a well of its own at each end."""
    halves = [device for device in devices if device.role == "device"]
    dummies = [device for device in devices if device.role == "dummy"]
    if len(dummies) != 2 or {device.well for device in halves} != {halves[0].well}:
        raise ValueError(f"{name}: a row holds one well of halves between two dummies")
    cell = layout.create_cell(name)
    wells = [(dummies[0].well, [dummies[0]]), (halves[0].well, halves), (dummies[1].well, [dummies[1]])]
    manifest, _ = draw_row(cell, wells, top_tracks, bottom_tracks, params["layout"])
    return cell, manifest, devices


def switch_row(layout, params):
    """One switch (drain X, gate XB, source VDD) as two halves in its own well SW, with dummies on VDD."""
    rows, _ = qvco_bias.qvco.side_parts(params)
    return mos_row(layout, "side_switch", part_devices(rows["switch"]), ["X", "XB"], ["VDD", "SW"], params)


def gate_row(layout, params):
    """One common-gate device (drain OUT, gate VB, source and well X) as two halves, with dummies on VB."""
    rows, _ = qvco_bias.qvco.side_parts(params)
    return mos_row(layout, "side_gate", part_devices(rows["gate"]), ["OUT", "VB"], ["X"], params)


def place_mim(cell, side, x, y):
    """A cap_cmim PCell of side um with its MIM's lower left corner at (x, y); returns the MIM box."""
    place_unit(cell, side, x, y)
    return Rect(tech.snap(x), tech.snap(y), tech.snap(x + side), tech.snap(y + side))


def spine_positions(half_width):
    """Left edge of every spine by its slot name, the left slots mirrored about the axis from the right ones."""
    positions = {}
    start = tech.snap(half_width + SPINE_CLEARANCE)
    for k, (left, right) in enumerate(SPINE_PAIRS):
        positions[("L", k)] = tech.snap(-start - k * SPINE_PITCH - SPINE_WIDTH)
        positions[("R", k)] = tech.snap(start + k * SPINE_PITCH)
    return positions


def spine_slots(coupling):
    """The slots of each net; coupling maps SW and VW to CL and CR."""
    slots = {}
    for k, pair in enumerate(SPINE_PAIRS):
        for side_name, name in zip("LR", pair):
            net = {value: key for key, value in coupling.items()}.get(name, name)
            slots.setdefault(net, []).append((side_name, k))
    return slots


def track_to_spine(cell, track, spine_x, layout_params):
    """Extend a Metal2 track to its spine and climb to Metal4 there; returns the Via2 and Via3 counts."""
    x0 = min(track.x0, spine_x)
    x1 = max(track.x1, spine_x + SPINE_WIDTH)
    box(cell, "Metal2", Rect(x0, track.y0, x1, track.y1))
    pad = Rect(spine_x, track.y0, spine_x + SPINE_WIDTH, track.y1)
    box(cell, "Metal3", pad)
    return cuts(cell, "Via2", pad), cuts(cell, "Via3", pad)


def side(layout, params, name, coupling):
    """One side of one core on generic nets: the cell and its manifest.

    coupling maps the switch well SW and the varactor well VW to the spines CL
    and CR.
    """
    if sorted(coupling) != ["SW", "VW"] or sorted(coupling.values()) != ["CL", "CR"]:
        raise ValueError(f"{name}: coupling {coupling!r} does not map SW and VW to CL and CR")
    layout_params = params["layout"]
    cell = layout.create_cell(name)
    rows = []

    varactor = varactor_array(layout, "side_varactor", "OUT", "VTUNE", "VW", params["varactor"], layout_params)
    rows.append((varactor.cell, varactor.manifest, []))
    rows.append(switch_row(layout, params))
    rows.append(gate_row(layout, params))
    subckt = Subckt(name, SIDE_NETS)
    subckt.instances = list(varactor.subckt.instances)
    for _, _, devices in rows[1:]:
        for device in devices:
            netlist.pmos(subckt, device.name, device.drain, device.gate, device.source, device.well,
                         device.w, device.l, device.ng)

    half_width = max((m["bbox"][2] - m["bbox"][0]) / 2 for _, m, _ in rows)
    positions = spine_positions(half_width)
    spines = {net: [positions[slot] for slot in slots] for net, slots in spine_slots(coupling).items()}

    manifest = {"devices": [], "wells": [], "rings": [], "tracks": {}, "spines": {}}
    y = 0.0
    tracks = {net: [] for net in SIDE_NETS}
    for row_cell, row_manifest, _ in rows:
        x0, y0, x1, y1 = row_manifest["bbox"]
        dx = tech.snap(-(x0 + x1) / 2)
        dy = tech.snap(y - y0)
        cell.insert(db.DCellInstArray(row_cell.cell_index(), db.DCplxTrans(db.DVector(dx, dy))))
        for net, rect in row_manifest["tracks"].items():
            tracks[net].append(Rect(*rect).moved(dx, dy))
        for device in row_manifest["devices"]:
            manifest["devices"].append(dict(device, activ=Rect(*device["activ"]).moved(dx, dy).as_list()))
        for well in row_manifest["wells"]:
            manifest["wells"].append(dict(well, box=Rect(*well["box"]).moved(dx, dy).as_list()))
        for ring in row_manifest["rings"]:
            manifest["rings"].append(dict(ring, outer=Rect(*ring["outer"]).moved(dx, dy).as_list(),
                                          holes=[Rect(*h).moved(dx, dy).as_list() for h in ring["holes"]]))
        y = tech.snap(y1 + dy + ROW_SPACE)

    # C1 (OUT to X) under the output lead and C2 (X to VSS) to its right
    mim = params["mim"]
    c1_side, c2_side = mim["c1_side_um"], mim["c2_side_um"]
    base = tech.snap(y + MIM_SPACE)
    c1 = place_mim(cell, c1_side, tech.snap(LEAD_CENTRES["LA"] - c1_side / 2), base)
    c2 = place_mim(cell, c2_side, tech.snap(c1.x1 + MIM_PLATE + X_TAB + MIM_PLATE_SPACE + MIM_PLATE),
                   tech.snap(c1.y1 - c2_side))
    top_plate = {name: Rect(r.x0 + TOP_INSET, r.y0 + TOP_INSET, r.x1 - TOP_INSET, r.y1 - TOP_INSET)
                 for name, r in (("C1", c1), ("C2", c2))}

    # OUT: C1's top plate out to the left and down to its spine
    out_y = c1.y1 - 6.0
    out_x = spines["OUT"][0]
    box(cell, "TopMetal1", Rect(out_x, out_y, top_plate["C1"].x0 + 1.0, out_y + TV1_PAD))
    drop(cell, Rect(out_x, out_y, out_x + SPINE_WIDTH, out_y + TV1_PAD), "TopVia1")
    tracks["OUT"].append(Rect(out_x, out_y, out_x + SPINE_WIDTH, out_y + TV1_PAD))

    # X: a Metal5 tab of C1's bottom plate under C2's top plate, and C1's plate out to the left
    tab = Rect(c1.x1 + MIM_PLATE, c2.y0, c1.x1 + MIM_PLATE + X_TAB, c2.y1)
    box(cell, "Metal5", tab)
    link = Rect(c1.x1 + LINK_GAP, top_plate["C2"].y0,
                top_plate["C2"].x0 + 1.0, top_plate["C2"].y1)
    box(cell, "TopMetal1", link)
    cuts(cell, "TopVia1", Rect(link.x0, tab.y0, tab.x1, tab.y1), enclosure=0.42)
    x_y = c1.y0 + 4.0
    x_x = spines["X"][0]
    box(cell, "Metal5", Rect(x_x, x_y, c1.x0, x_y + M5_STRAP))
    drop(cell, Rect(x_x, x_y, x_x + SPINE_WIDTH, x_y + M5_STRAP), "Via4")
    tracks["X"].append(Rect(x_x, x_y, x_x + SPINE_WIDTH, x_y + M5_STRAP))

    # VSS: C2's bottom plate out to the right
    vss_y = c2.y0 + 2.0
    vss_x = spines["VSS"][0]
    box(cell, "Metal5", Rect(c2.x1, vss_y, vss_x + SPINE_WIDTH, vss_y + M5_STRAP))
    drop(cell, Rect(vss_x, vss_y, vss_x + SPINE_WIDTH, vss_y + M5_STRAP), "Via4")
    tracks["VSS"].append(Rect(vss_x, vss_y, vss_x + SPINE_WIDTH, vss_y + M5_STRAP))

    # VSS: every ring to the VSS spine on Metal2
    for ring in manifest["rings"]:
        outer = Rect(*ring["outer"])
        hole = Rect(*ring["holes"][-1])
        bar = Rect(hole.x1 + 0.05, hole.y0, outer.x1 - 0.05, hole.y0 + RING_TIE)
        cuts(cell, "Via1", bar)
        box(cell, "Metal2", Rect(bar.x0, bar.y0, vss_x + SPINE_WIDTH, bar.y1))
        pad = Rect(vss_x, bar.y0, vss_x + SPINE_WIDTH, bar.y1)
        box(cell, "Metal3", pad)
        cuts(cell, "Via2", pad)
        cuts(cell, "Via3", pad)
        tracks["VSS"].append(pad)

    for net, rects in list(tracks.items()):
        for rect in rects:
            for x in spines[net]:
                if rect.x0 != x:
                    track_to_spine(cell, rect, x, layout_params)

    # spines from the inner end to their highest landing
    spans = {}
    # both coupling spines reach the higher of their landings, so that the two
    # cores, which swap them, keep one outline
    coupling_top = max(r.y1 for net in ("SW", "VW") for r in tracks[net])
    for net, rects in tracks.items():
        low = INNER_END if net in EXITS else min(r.y0 for r in rects)
        high = coupling_top if net in ("SW", "VW") else max(r.y1 for r in rects)
        spans[net] = [Rect(x, low, x + SPINE_WIDTH, high) for x in spines[net]]
        for rect in spans[net]:
            box(cell, "Metal4", rect)

    manifest["mims"] = {"C1": c1.as_list(), "C2": c2.as_list()}
    for name, top_net, bottom_net, side_um in qvco_bias.qvco.side_parts(params)[1]:
        netlist.mim(subckt, name, top_net, bottom_net, side_um)
    manifest["subckt"] = subckt
    manifest["tracks"] = {net: [r.as_list() for r in rects] for net, rects in tracks.items()}
    manifest["spines"] = {net: [rect.as_list() for rect in rects] for net, rects in spans.items()}
    manifest["slots"] = [tech.snap(positions[("R", k)] + SPINE_WIDTH / 2) for k in range(len(SPINE_PAIRS))]
    every = [rect for rects in spans.values() for rect in rects]
    manifest["bbox"] = [min(r.x0 for r in every), INNER_END, max(r.x1 for r in every), c1.y1 + MIM_PLATE]
    return cell, manifest


def drop(cell, rect, via):
    """Cuts of via over rect and of every lower via down to Metal4, with their landing metal."""
    order = ["TopVia1", "Via4", "Via3"]
    metals = {"TopVia1": ("Metal5", "TopMetal1"), "Via4": ("Metal4", "Metal5")}
    for name in order[order.index(via):order.index("Via3")]:
        for metal in metals[name]:
            box(cell, metal, rect)
        cuts(cell, name, rect, enclosure=0.42 if name == "TopVia1" else None)


# the four sides: core 1's on the y-axis (P above, N below, a half turn apart so
# that each C1 sits under its output lead), core 2's their reflection across y = x
def side_transforms(offset):
    return {
        "P1": db.DCplxTrans(1.0, 0, False, db.DVector(0, offset)),
        "N1": db.DCplxTrans(1.0, 180, False, db.DVector(0, -offset)),
        "P2": db.DCplxTrans(1.0, 90, True, db.DVector(offset, 0)),
        "N2": db.DCplxTrans(1.0, 270, True, db.DVector(-offset, 0)),
    }


def sides():
    """The four sides with the block's nets of each, from the schematic's table of the cores."""
    entries = []
    for core in qvco_bias.qvco.CORES:
        for index in (0, 1):
            name = qvco_bias.qvco.SIDE_NAMES[(core["core"], index)]
            entries.append({"side": name, "core": core["core"], "nets": qvco_bias.qvco.side_nets(core, index)})
    return entries


COUPLING = {1: {"SW": "CL", "VW": "CR"}, 2: {"SW": "CR", "VW": "CL"}}
QVCO_PORTS = ["VDD", "VSS", "EN", "IBIAS", "VTUNE", "IP", "IN", "QP", "QN"]

LINE = 2.0
HOP = 4.0


def line(cell, layer, x0, y0, x1, y1, width=LINE):
    """A straight wire of width centred on the segment from (x0, y0) to (x1, y1), which must be level or upright."""
    half = width / 2
    if abs(y0 - y1) < 1e-9:
        rect = Rect(min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif abs(x0 - x1) < 1e-9:
        rect = Rect(x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise ValueError(f"a wire from ({x0}, {y0}) to ({x1}, {y1}) is neither level nor upright")
    box(cell, layer, rect)
    return rect


def stack(cell, x, y, lower, upper, size=LINE):
    """Vias from metal lower up to metal upper over a square of size centred at (x, y)."""
    rect = Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    names = list(tech.VIA_METALS)
    for level in range(tech.METALS.index(lower), tech.METALS.index(upper)):
        via = names[level]
        for metal in tech.VIA_METALS[via]:
            box(cell, metal, rect)
        # 0.1 um at least, which also meets the end-cap enclosure of a via at a line end
        enclosure = 0.42 if via == "TopVia1" else max(tech.CUTS[via]["below"], tech.CUTS[via]["above"], 0.1)
        cut_array(cell, via, rect, enclosure)
    return rect




def strip_labels(layout, keep):
    """Remove the pin shapes and labels on metal from every cell but keep, so that only the block's ports stay named."""
    names = [name for name in tech.LAYERS if name.endswith(".pin") or (name.endswith(".text") and name != "IND.text")]
    for cell in layout.each_cell():
        if cell.cell_index() == keep.cell_index() or cell.is_library_cell() or cell.is_proxy():
            continue
        for name in names:
            cell.shapes(layout.layer(*tech.LAYERS[name])).clear()


def central_routes(top, slots, inner):
    """The drain ring, the coupling straps, the supply joins and the returns inside the four sides."""
    c = slots
    routes = {}

    # drain lines: core 1's upright at x = -c0 and +c0, core 2's level at y = -c0 and +c0;
    # each line drops to Metal3 at one corner, so every line has one hop
    hops = {"X1P": (-c[0], c[0]), "X2N": (c[0], c[0]), "X1N": (c[0], -c[0]), "X2P": (-c[0], -c[0])}
    lines = {"X1P": ("x", -c[0]), "X1N": ("x", c[0]), "X2N": ("y", c[0]), "X2P": ("y", -c[0])}
    for net, (axis, place) in lines.items():
        hx, hy = hops[net]
        if axis == "x":
            line(top, "Metal4", place, inner, place, hy + HOP)
            line(top, "Metal4", place, hy - HOP, place, -inner)
            line(top, "Metal3", place, hy - HOP, place, hy + HOP)
            stack(top, place, hy + HOP, "Metal3", "Metal4")
            stack(top, place, hy - HOP, "Metal3", "Metal4")
        else:
            line(top, "Metal4", inner, place, hx + HOP, place)
            line(top, "Metal4", hx - HOP, place, -inner, place)
            line(top, "Metal3", hx - HOP, place, hx + HOP, place)
            stack(top, hx + HOP, place, "Metal3", "Metal4")
            stack(top, hx - HOP, place, "Metal3", "Metal4")

    # coupling straps, one in each quadrant, all of one shape
    for net, (sx, sy) in {"A": (-1, 1), "C": (1, 1), "B": (1, -1), "D": (-1, -1)}.items():
        route = Route(net)
        route.wire("Metal4", line(top, "Metal4", sx * c[3], sy * inner, sx * c[3], sy * c[3]))
        route.wire("Metal4", line(top, "Metal4", sx * c[3], sy * c[3], sx * inner, sy * c[3]))
        routes[net] = route

    # supply joins: VDD at the upper left and lower right, VSS and VTUNE at the other two corners
    for net, k, corners in (("VDD", 2, [(-1, 1), (1, -1)]), ("VSS", 2, [(1, 1), (-1, -1)]),
                            ("VTUNE", 1, [(1, 1), (-1, -1)])):
        for sx, sy in corners:
            line(top, "Metal4", sx * c[k], sy * inner, sx * c[k], sy * c[k])
            line(top, "Metal4", sx * c[k], sy * c[k], sx * inner, sy * c[k])

    # returns under each core's connection, which holds x = +5.05 above the
    # crossing and x = -5.05 below it (core 2: y = +5.05 right of its dummy
    # underpass, y = -5.05 left of it): VSS on Metal5 from the VSS joins and
    # VTUNE on Metal2 from the VTUNE joins
    jog = LEAD_CENTRES["LB"]
    for net, k, layer in (("VSS", 2, "Metal5"), ("VTUNE", 1, "Metal2")):
        corner = c[k]
        upper = "Metal4"
        for sx in (1, -1):
            stack(top, sx * corner, sx * corner, *sorted((layer, upper), key=tech.METALS.index))
        path = [(corner, corner), (jog, corner), (jog, CROSSING_CENTRE), (-jog, CROSSING_CENTRE),
                (-jog, -corner), (-corner, -corner)]
        for (x0, y0), (x1, y1) in zip(path, path[1:]):
            line(top, layer, x0, y0, x1, y1)
        path = [(corner, corner), (corner, jog), (RETURN_JOG, jog), (RETURN_JOG, -jog), (-corner, -jog),
                (-corner, -corner)]
        for (x0, y0), (x1, y1) in zip(path, path[1:]):
            if (x0, y0) != (x1, y1):
                line(top, layer, x0, y0, x1, y1)

    # gate bias lines: core 1's upright on Metal5, core 2's level on Metal3
    for sign in (-1, 1):
        line(top, "Metal5", sign * c[4], inner, sign * c[4], -inner)
        stack(top, sign * c[4], inner, "Metal4", "Metal5")
        stack(top, sign * c[4], -inner, "Metal4", "Metal5")
        line(top, "Metal3", inner, sign * c[4], -inner, sign * c[4])
        stack(top, inner, sign * c[4], "Metal3", "Metal4")
        stack(top, -inner, sign * c[4], "Metal3", "Metal4")
    return routes


# the centre taps, on each core's own TopMetal2 run this far from the centre,
# with the tail lines on Metal1 out between the sides to the tails
TAP = 58.0
TAIL_LINE = 4.0


def tap_route(top, tail_pin, lane):
    """T1 from core 1's connection down to Metal1 and out to the tail's T pin at tail_pin (its inner edge, y)."""
    x = LEAD_CENTRES["LB"]
    stack(top, x, TAP, "Metal1", "TopMetal2", size=LEAD_WIDTH - 1.0)
    edge, y = tail_pin
    points = [(x, TAP), (lane, TAP), (lane, y), (edge, y)]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        line(top, "Metal1", x0, y0, x1, y1, TAIL_LINE)
    return points


def supply_link(top, slots):
    """Metal1 from the VDD join at the upper left to the one at the lower right, by the lower left corner."""
    corner = slots[2]
    path = [(-corner, corner), (-corner, -corner), (corner, -corner)]
    for (x0, y0), (x1, y1) in zip(path, path[1:]):
        line(top, "Metal1", x0, y0, x1, y1, TAIL_LINE)
    for x, y in (path[0], path[-1]):
        stack(top, x, y, "Metal1", "Metal4")


def ports(top, transforms, slots):
    """Pins of the outputs on their leads, and of the supplies and VTUNE on their joins."""
    for entry in HALVES:
        for terminal, net in entry["nets"].items():
            if not net.startswith("T"):
                pin(top, LEAD_METAL, transformed(lead(terminal), transforms[entry["half"]]), net)
    for net, k, (sx, sy) in (("VDD", 2, (-1, 1)), ("VSS", 2, (1, 1)), ("VTUNE", 1, (1, 1))):
        x, y = sx * slots[k], sy * slots[k]
        pin(top, "Metal4", Rect(x - LINE / 2, y - LINE / 2, x + LINE / 2, y + LINE / 2), net)


def output_leads(top, transforms, sides_manifest, side_places):
    """TopMetal1 from each output's lead along its axis onto the top plate of its side's C1."""
    for entry in HALVES:
        for terminal, net in entry["nets"].items():
            if net.startswith("T"):
                continue
            side_name = {"IP": "P1", "IN": "N1", "QP": "P2", "QN": "N2"}[net]
            c1 = Rect(*sides_manifest[side_name]["mims"]["C1"])
            plate_top = transformed(Rect(c1.x0, c1.y1 - 2.0, c1.x1, c1.y1 - TOP_INSET), side_places[side_name])
            stub = transformed(lead(terminal), transforms[entry["half"]])
            if stub.width < stub.height:
                box(top, "TopMetal1", Rect(stub.x0, min(stub.y0, plate_top.y0), stub.x1, max(stub.y1, plate_top.y1)))
            else:
                box(top, "TopMetal1", Rect(min(stub.x0, plate_top.x0), stub.y0, max(stub.x1, plate_top.x1), stub.y1))


def qvco(layout, params):
    """The whole QVCO: tank, four sides and the routes between them."""
    gap = params["floorplan"]["gap_um"]
    offset = params["floorplan"]["side_offset_um"]
    top = layout.create_cell("qvco")

    tank_cell = tank(layout, params)
    top.insert(db.DCellInstArray(tank_cell.cell.cell_index(), db.DCplxTrans()))
    transforms = half_transforms(gap)

    cells = {core: side(layout, params, f"core_side_{core}", COUPLING[core]) for core in (1, 2)}
    side_subckts = {core: manifest.pop("subckt") for core, (_, manifest) in cells.items()}
    places = side_transforms(offset)
    manifests = {}
    for entry in sides():
        cell, manifest = cells[entry["core"]]
        top.insert(db.DCellInstArray(cell.cell_index(), places[entry["side"]]))
        manifests[entry["side"]] = manifest
    slots = manifests["P1"]["slots"]
    inner = tech.snap(offset + INNER_END)
    if inner <= slots[-1] + LINE:
        raise ValueError(f"the sides start {offset} um from the centre, inside their own spines")

    output_leads(top, transforms, manifests, places)
    routes = central_routes(top, slots, inner)
    supply_link(top, slots)
    draw_rings(top)
    bias, block_devices, pair_box = pockets(top, layout, params, slots, inner)
    strip_labels(layout, top)
    ports(top, transforms, slots)
    for net in ("EN", "IBIAS"):
        _, rect = bias.manifest["pins"][net]
        pin(top, "Metal3", transformed(Rect(*rect), BIAS_PLACE), net)
    drawn = Subckt("qvco", QVCO_PORTS)
    drawn.instances = list(tank_cell.subckt.instances)
    for entry in sides():
        side_subckt = side_subckts[entry["core"]]
        nets = {net: entry["nets"].get(net, net) for net in SIDE_NETS}
        for instance in side_subckt.instances:
            drawn.add(f"{entry['side']}_{instance.name}", [nets[node] for node in instance.nodes], instance.model,
                      **instance.params)
    for core in qvco_bias.qvco.CORES:
        nets = {"T": core["tap"], "VB": core["gate"], "S": core["tail"]}
        for instance in qvco_bias.tail_subckt(params, core, qvco_bias.qvco.bias_sizes(params)).instances:
            drawn.add(core_name(instance.name, core["core"]), [nets.get(node, node) for node in instance.nodes],
                      instance.model, **instance.params)
    for instance in qvco_bias.bias_subckt(params, wells=False).instances:
        drawn.add(instance.name, instance.nodes, instance.model, **instance.params)
    for net in ("A", "B", "C", "D"):
        for instance in qvco_bias.well_pair_subckt(params).instances:
            drawn.add(f"{instance.name}{net}", [net if node == "W" else node for node in instance.nodes],
                      instance.model, **instance.params)
    devices, wells, rings = placed_manifest(manifests, places)
    devices += block_devices
    pairs = [[f"P1_{device['name']}", f"P2_{device['name']}"] for device in manifests["P1"]["devices"]]
    pairs += [[f"N1_{device['name']}", f"N2_{device['name']}"] for device in manifests["N1"]["devices"]]
    half = max(abs(value) for value in box_values(top))
    exceptions = symmetric_boxes(crossing_boxes(slots) + pair_boxes(pair_box)) + [shared_box(bias)]
    manifest = {
        "cell": "qvco", "ports": QVCO_PORTS, "coupling_wells": ["A", "B", "C", "D"],
        "devices": devices, "wells": wells, "rings": rings,
        "matched": [{"name": "cores", "kind": "diagonal", "pairs": pairs, "layers": MATCHED_LAYERS,
                     "region": [-half, -half, half, half], "except": [b.as_list() for b in exceptions],
                     "largest_except_um2": LARGEST_EXCEPTION_UM2,
                     "reason": "the crossing of the tank connections and of the drain lines, and the "
                               "bias block that both cores share"}],
        "route_pairs": [tank_cell.manifest["route_pairs"][0],
                        pair(top, "straps_upper", routes["A"], routes["C"], length_tolerance=0.01),
                        pair(top, "straps_lower", routes["D"], routes["B"], length_tolerance=0.01)],
        "floorplan": {"gap_um": gap, "side_offset_um": offset, "slots_um": slots, "tap_um": TAP},
    }
    return Drawn(top, drawn, manifest)


# layers on which core 2 is the reflection of core 1 outside the stated
# exceptions; Metal2, Metal3 and Metal5 carry the coupling spines' swap, the
# returns and the gate bias lines, which follow the crossing instead
MATCHED_LAYERS = ["Activ", "GatPoly", "NWell", "pSD", "Cont", "Metal1", "Metal4", "TopVia2", "TopMetal1",
                  "TopMetal2"]
# the bias block's box with its stubs, which is its own reflection, is the largest
LARGEST_EXCEPTION_UM2 = 25000.0


def box_values(cell):
    bbox = cell.dbbox()
    return [bbox.left, bbox.bottom, bbox.right, bbox.top]


def crossing_boxes(slots):
    """The crossing of the connections, core 2's dummy underpass, and the four corners where a drain line hops."""
    margin = 3.0
    reach = UNDERPASS / 2 + abs(CROSSING_CENTRE) + margin
    boxes = [Rect(-reach, -reach, reach, reach)]
    # core 2's track from the crossing to its dummy underpass, where it keeps the
    # lane of its other half
    boxes.append(Rect(min(DUMMY_CENTRE - UNDERPASS / 2 - margin, -reach), -LEAD_WIDTH - margin,
                      max(DUMMY_CENTRE + UNDERPASS / 2 + margin, reach), LEAD_WIDTH + margin))
    corner = slots[0]
    size = HOP + LINE + margin
    for sx in (-1, 1):
        for sy in (-1, 1):
            boxes.append(Rect(sx * corner - size, sy * corner - size, sx * corner + size, sy * corner + size))
    return boxes


def shared_box(bias):
    """The smallest box that holds the bias block as placed and is its own reflection across y = x."""
    x0, y0, x1, y1 = transformed(Rect(*bias.manifest["bbox"]), BIAS_PLACE).as_list()
    # its stubs run out to the innermost ring
    low = tech.snap(min(x0, y0, RINGS[0][2]) - 1.0)
    high = tech.snap(max(x1, y1) + 1.0)
    return Rect(low, low, high, high)


def symmetric_boxes(boxes):
    """boxes with the reflection across y = x of every box that is not its own."""
    out = []
    for rect in boxes:
        for item in (rect, sigma(rect)):
            if not any(item.as_list() == other.as_list() for other in out):
                out.append(item)
    return out


def placed_manifest(side_manifests, places):
    """Devices, wells and rings of the four sides in the block's frame, on the block's nets."""
    devices, wells, rings = [], [], []
    for entry in sides():
        manifest = side_manifests[entry["side"]]
        trans = places[entry["side"]]
        nets = entry["nets"]
        for device in manifest["devices"]:
            devices.append({"name": f"{entry['side']}_{device['name']}", "group": f"core{entry['core']}",
                            "activ": transformed(Rect(*device["activ"]), trans).as_list()})
        for well in manifest["wells"]:
            wells.append({"net": nets.get(well["net"], well["net"]),
                          "box": transformed(Rect(*well["box"]), trans).as_list()})
        for ring in manifest["rings"]:
            rings.append({"net": ring["net"], "outer": transformed(Rect(*ring["outer"]), trans).as_list(),
                          "holes": [transformed(Rect(*hole), trans).as_list() for hole in ring["holes"]]})
    return devices, wells, rings


BLOCKS["qvco"] = qvco


# supply and bias rings between the sides' outer ends and the halves, each on a
# metal of its own, so that every stub reaches its ring on the ring's own metal
RINGS = [("NB", "Metal4", 152.0, 1.0), ("ENB", "Metal5", 156.0, 1.0), ("VSS", "Metal1", 162.0, 4.0),
         ("VDD", "Metal2", 169.0, 3.0), ("VTUNE", "Metal3", 174.0, 2.0)]
RING_LAYER = {net: layer for net, layer, _, _ in RINGS}
RING_RADIUS = {net: radius for net, _, radius, _ in RINGS}

# the tail of core 1 in the upper left, its inner edge here; core 2's is its reflection
TAIL_EDGE = -72.0
TAIL_BASE = 64.0
TAIL_LANE = -62.0
# one pair of well resistors beside each strap corner, its well end here
PAIR_START = 48.0
PAIR_LEVEL = 49.5
# the strap corner that each pair's well stub reaches
WELL_REACH = 40.65


def draw_rings(top):
    for net, layer, radius, width in RINGS:
        corners = [(-radius, -radius), (radius, -radius), (radius, radius), (-radius, radius), (-radius, -radius)]
        for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
            line(top, layer, x0, y0, x1, y1, width)


PIN_STUB = 2.5


def pin_point(drawn, trans, net, direction=None):
    """The centre of a block's pin in the frame of its placement, or, with direction (dx, dy) in the
    block's own frame, the end of a Metal3 stub drawn that far out of the pin, clear of the block's own cuts."""
    _, rect = drawn.manifest["pins"][net]
    if direction is None:
        return transformed(Rect(*rect), trans).centre
    pin_rect = Rect(*rect)
    x, y = pin_rect.centre
    dx, dy = direction
    end = transformed(Rect(x + dx * PIN_STUB, y + dy * PIN_STUB, x + dx * PIN_STUB, y + dy * PIN_STUB), trans)
    if dx:
        stub = Rect(min(x, x + dx * PIN_STUB) - 0.4 * (dx < 0), pin_rect.y0, max(x, x + dx * PIN_STUB) + 0.4 * (dx > 0),
                    pin_rect.y1)
    else:
        stub = Rect(pin_rect.x0, min(y, y + dy * PIN_STUB) - 0.4 * (dy < 0), pin_rect.x1,
                    max(y, y + dy * PIN_STUB) + 0.4 * (dy > 0))
    return end.centre, transformed(stub, trans)


def pin_out(top, drawn, trans, net, direction):
    """Draw a Metal3 stub out of a block's pin and return its far end."""
    end, stub = pin_point(drawn, trans, net, direction)
    box(top, "Metal3", stub)
    return end


def core1_pocket(top, layout, params, tail, pair, slots, inner):
    """Core 1's tail and the A well resistors, with their routes, in the cell top (the upper left)."""
    tail_trans = db.DCplxTrans(1.0, 180, True, db.DVector(TAIL_EDGE, TAIL_BASE))
    top.insert(db.DCellInstArray(tail.cell.cell_index(), tail_trans))
    pair_trans = db.DCplxTrans(1.0, 180, True, db.DVector(-PAIR_START, PAIR_LEVEL))
    top.insert(db.DCellInstArray(pair.cell.cell_index(), pair_trans))
    points = {net: pin_out(top, tail, tail_trans, net, (-1, 0)) for net in ("T", "NB", "VSS", "ENB")}
    points["VB"] = pin_out(top, tail, tail_trans, "VB", (0, 1))

    # the tail line from the tap
    tap_route(top, (points["T"][0], points["T"][1]), TAIL_LANE)
    stack(top, *points["T"], "Metal1", "Metal3", size=2.0)

    # the gate bias from core 1's left bias line, over the tail on Metal2
    start = (-slots[4], inner)
    stack(top, *start, "Metal4", "Metal5")
    over = TAIL_BASE + tail.manifest["bbox"][3] + 4.0
    line(top, "Metal5", start[0], start[1], start[0], over)
    stack(top, start[0], over, "Metal2", "Metal5")
    vb = points["VB"]
    line(top, "Metal2", start[0], over, vb[0], over)
    line(top, "Metal2", vb[0], over, vb[0], vb[1])
    stack(top, *vb, "Metal2", "Metal3", size=0.8)

    # the tail's NB, VSS and ENB out to their rings, each in a lane of its own
    for net, lane in (("NB", TAIL_LANE - 6.5), ("VSS", TAIL_LANE - 4.0), ("ENB", TAIL_LANE - 2.5)):
        x, y = points[net]
        layer = RING_LAYER[net]
        if layer != "Metal3":
            stack(top, x, y, *sorted(("Metal3", layer), key=tech.METALS.index), size=0.8)
        wire = "Metal3" if net == "VSS" else layer
        line(top, wire, x, y, lane, y, 1.0)
        line(top, wire, lane, y, lane, RING_RADIUS[net], 1.0)
        if wire != layer:
            stack(top, lane, RING_RADIUS[net], layer, wire)

    pair_points(top, pair, pair_trans, "x", slots[3])

    # VDD from the upper left join, past the pair's VDD end, out to the VDD ring
    level = 60.0
    stack(top, -slots[2], level, "Metal2", "Metal4")
    line(top, "Metal2", -slots[2], level, -RING_RADIUS["VDD"], level, 2.0)
    x, y = pin_out(top, pair, pair_trans, "VDD", (0, 1))
    stack(top, x, y, "Metal2", "Metal3", size=0.8)
    line(top, "Metal2", x, y, x, level, 0.8)
    return tail_trans


# the shared bias block, outside the rings in the upper right corner, pins facing the rings
BIAS_PLACE = db.DCplxTrans(db.DVector(180.0, 180.0))


def pockets(top, layout, params, slots, inner):
    """The tails, the four well pairs and the bias block, with their routes; returns the bias block."""
    tail = qvco_bias.tail_block(layout, params, qvco_bias.qvco.CORES[0])
    pair = qvco_bias.well_pair(layout, params)
    bias = qvco_bias.bias_block(layout, params, wells=False)

    pocket = layout.create_cell("tail_pocket")
    tail_trans = core1_pocket(pocket, layout, params, tail, pair, slots, inner)
    devices = []
    for core, place in ((1, db.DCplxTrans()), (2, db.DCplxTrans(1.0, 90, True, db.DVector()))):
        top.insert(db.DCellInstArray(pocket.cell_index(), place))
        for device in tail.manifest["devices"]:
            if "activ" not in device:
                continue
            devices.append({"name": core_name(device["name"], core), "group": f"tail{core}",
                            "activ": transformed(Rect(*device["activ"]), place * tail_trans).as_list()})

    # the C pair at the upper right and the D pair, its half turn, at the lower left
    for sign in (1, -1):
        trans = db.DCplxTrans(1.0, 0 if sign > 0 else 180, False, db.DVector(sign * PAIR_START, sign * PAIR_LEVEL))
        top.insert(db.DCellInstArray(pair.cell.cell_index(), trans))
        pair_points(top, pair, trans, "x", slots[3])
        x, y = pin_out(top, pair, trans, "VDD", (0, 1))
        stack(top, x, y, "Metal2", "Metal3", size=0.8)
        level = sign * (PAIR_LEVEL + 4.5)
        line(top, "Metal2", x, y, x, level, 0.8)
        line(top, "Metal2", x, level, sign * RING_RADIUS["VDD"], level, 0.8)

        # VTUNE and VSS from the joins of this corner out to their rings
        level = sign * 59.0
        stack(top, sign * slots[1], level, "Metal3", "Metal4")
        line(top, "Metal3", sign * slots[1], level, sign * RING_RADIUS["VTUNE"], level, 1.0)
        # and its reflection, so that the corner stays its own mirror image on Metal1
        level = sign * 63.5
        for x0, y0, x1, y1 in ((sign * slots[2], level, sign * RING_RADIUS["VSS"], level),
                               (level, sign * slots[2], level, sign * RING_RADIUS["VSS"])):
            stack(top, x0, y0, "Metal1", "Metal4")
            line(top, "Metal1", x0, y0, x1, y1, 3.0)

    top.insert(db.DCellInstArray(bias.cell.cell_index(), BIAS_PLACE))
    for device in bias.manifest["devices"]:
        if "activ" in device:
            devices.append({"name": device["name"], "group": "bias",
                            "activ": transformed(Rect(*device["activ"]), BIAS_PLACE).as_list()})
    for net in ("VDD", "NB", "VSS", "ENB"):
        x, y = pin_out(top, bias, BIAS_PLACE, net, (-1, 0))
        layer = RING_LAYER[net]
        stack(top, x, y, *sorted(("Metal3", layer), key=tech.METALS.index), size=0.8)
        radius = RING_RADIUS[net]
        line(top, layer, x, y, radius, y, 0.8)
        line(top, layer, radius, y, radius, radius, 0.8)
    return bias, devices, Rect(*pair.manifest["bbox"])


def pair_boxes(outline):
    """The well pairs of the upper right and lower left corners, with their well stubs, which no reflection matches."""
    reach = WELL_REACH
    boxes = []
    for sign in (1, -1):
        trans = db.DCplxTrans(1.0, 0 if sign > 0 else 180, False, db.DVector(sign * PAIR_START, sign * PAIR_LEVEL))
        placed = transformed(outline, trans)
        boxes.append(Rect(min(placed.x0, sign * reach) - 1.0, min(placed.y0, sign * reach) - 1.0,
                          max(placed.x1, sign * reach) + 1.0, max(placed.y1, sign * reach) + 1.0))
    return boxes


def core_name(name, core):
    """A tail device's name in the whole block: the core's number after its stem (MT_0 of core 1 is MT1_0)."""
    stem, _, part = name.partition("_")
    return f"{stem}{core}" + (f"_{part}" if part else "")


def pair_points(top, pair, trans, outward, corner):
    """A pair's well end down to its strap, which runs at corner, and its VTUNE end out to the VTUNE ring."""
    x, y = pin_out(top, pair, trans, "W", (-1, 0))
    stack(top, x, y, "Metal3", "Metal4", size=1.2)
    if outward == "x":
        line(top, "Metal4", x, y, x, math.copysign(corner, y), 1.2)
    else:
        line(top, "Metal4", x, y, math.copysign(corner, x), y, 1.2)
    x, y = pin_out(top, pair, trans, "VTUNE", (1, 0))
    if outward == "x":
        line(top, "Metal3", x, y, math.copysign(RING_RADIUS["VTUNE"], x), y, 0.46)
    else:
        line(top, "Metal3", x, y, x, math.copysign(RING_RADIUS["VTUNE"], y), 0.46)
