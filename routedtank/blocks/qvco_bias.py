"""The QVCO's tail and bias blocks, drawn from the devices that the schematic lists beside the cores.

Build both cells under `klayout -zz` with KLAYOUT_PATH set to the kit's klayout folder:

    klayout -zz -rd params=params/qvco.toml -rd out=build -r routedtank/blocks/qvco_bias.py
"""

import json
import math
import sys
from pathlib import Path

import klayout.db as db

from routedtank import netlist, params as parameters, tech
from routedtank.blocks import qvco
from routedtank.netlist import Subckt
from routedtank.primitives.draw import Drawn, Rect, pin
from routedtank.primitives.nmos_row import Mos, Wiring, nmos_rows, pmos_well, strap_slots

TAIL_CELL = "qvco_tail"
BIAS_CELL = "qvco_bias"
TAIL_PORTS = ["T", "VB", "NB", "ENB", "VSS"]
BIAS_PORTS = ["VDD", "VSS", "EN", "ENB", "IBIAS", "NB", "VTUNE", "A", "B", "C", "D"]
# the bias block of the whole QVCO, whose well resistors sit beside each coupling strap instead
SHARED_PORTS = ["VDD", "VSS", "EN", "ENB", "IBIAS", "NB"]
TAIL_DEVICES = ("MEN", "MT", "MS", "RS", "CB")
COUPLING_NETS = ("A", "B", "C", "D")

# the tail's current path is sized for this density, which is the kit's Metal1 limit and half
# its Metal2 and Metal3 limit (process specification 2.15, 11 years at 105 C)
CURRENT_DENSITY_MA_PER_UM = 1.0
ROW_FINGERS = 60

PIN_LENGTH = 3.0
TRACK_SPACE = 0.6
SUPPLY_WIDTH = 1.0
GROUP_GAP = 2.0

# cap_cmim PCell: Metal5 reaches 0.6 um beyond the MIM, TopMetal1 stops 0.33 um inside it
PLATE_MARGIN = 0.6
TOP_PLATE_INSET = 0.33
PLATE_STACK = 3.0
PLATE_CLEARANCE = 1.0

# rppd PCell, drawn along y from 0 to l: Metal1 heads 0.13 um beyond each end, pSD 0.61 um
RPPD_HEAD = 0.13
RPPD_PSD = 0.61
RPPD_PAD = (0.5, 1.4)
RPPD_LEAST_L = 0.5

# well resistors: pair of RW and RT around each pin, pairs one pitch apart
PAIR_OFFSET = 1.0
PAIR_PITCH = 4.0
JUNCTION_HEIGHT = 0.8


def value_um(text):
    return float(str(text).rstrip("u"))


def sizes_of(instance):
    sizes = {key: value_um(instance.params[key]) for key in ("w", "l")}
    if "ng" in instance.params:
        sizes["ng"] = int(instance.params["ng"])
    return sizes


def check_instance(instance):
    """Refuse a size that the kit cannot draw before any PCell is placed."""
    sizes = sizes_of(instance)
    if instance.model in netlist.KIT_MOS:
        if sizes["ng"] < 1 or sizes["w"] <= 0 or sizes["l"] < 0.13:
            raise ValueError(f"{instance.name}: w = {sizes['w']:g} um, l = {sizes['l']:g} um in "
                             f"{sizes['ng']} fingers cannot be drawn")
    elif instance.model == "rppd":
        if sizes["l"] < RPPD_LEAST_L or sizes["w"] < 0.5:
            raise ValueError(f"{instance.name}: an rppd of {sizes['w']:g} by {sizes['l']:g} um cannot be drawn")
    elif instance.model == "cap_cmim":
        if min(sizes["w"], sizes["l"]) < 1.14 or sizes["w"] * sizes["l"] > 5625.0:
            raise ValueError(f"{instance.name}: a cap_cmim of {sizes['w']:g} by {sizes['l']:g} um cannot be drawn")
    return sizes


def mos_parts(instance, rows=1, span=0.0):
    """The instance drawn as rows parts in parallel, fingers shared out as evenly as they go."""
    sizes = check_instance(instance)
    drain, gate, source, bulk = instance.nodes
    kind = instance.model.removeprefix("sg13_lv_")
    finger_w = sizes["w"] / sizes["ng"]
    rows = min(rows, sizes["ng"])
    fingers = [sizes["ng"] // rows + (1 if k >= rows - sizes["ng"] % rows else 0) for k in range(rows)]
    return [Mos(instance.name if rows == 1 else f"{instance.name}_{k}", kind, finger_w * count, sizes["l"],
                count, drain, gate, source, bulk, instance=instance.name, span=span)
            for k, count in enumerate(fingers)]


def power_width(current_ma):
    return tech.snap(math.ceil(current_ma / CURRENT_DENSITY_MA_PER_UM * 10) / 10)


def place_mim(wiring, side, x, y, top_net, bottom_net):
    """A cap_cmim with its MIM at (x, y); returns the MIM and the Metal5 plate."""
    layout = wiring.cell.layout()
    pcell = layout.create_cell("cmim", tech.PCELL_LIBRARY, {"w": f"{side:.4f}u", "l": f"{side:.4f}u"})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} cmim PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    wiring.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DCplxTrans(db.DVector(x, y))))
    mim = Rect(x, y, tech.snap(x + side), tech.snap(y + side))
    plate = mim.grown(PLATE_MARGIN)
    wiring.known("Metal5", plate, bottom_net)
    wiring.known("TopMetal1", mim.grown(-TOP_PLATE_INSET), top_net)
    return mim, plate


def top_plate_stack(wiring, mim, plate, y, net):
    """TopMetal1 out of the MIM's right edge and down to Metal3 beside the plate."""
    stack = Rect(plate.x1 + PLATE_MARGIN, y, plate.x1 + PLATE_MARGIN + PLATE_STACK, y + PLATE_STACK)
    wiring.metal("TopMetal1", Rect(mim.x1 - PLATE_STACK, y, stack.x1, stack.y1), net)
    wiring.stack(stack, "Metal3", "TopMetal1", net)
    return stack


def bottom_plate_stack(wiring, rect, net):
    wiring.stack(rect, "Metal3", "Metal5", net)
    return rect


def place_rppd(wiring, w, l, x, y, nets, turned=False):
    """An rppd whose body starts at (x, y), along y, or along x when turned.

    nets gives the net of the end at the body's start and of the end at its
    finish. Each end is brought up to a Metal3 pad; returns the pads by end
    and the body.
    """
    layout = wiring.cell.layout()
    pcell = layout.create_cell("rppd", tech.PCELL_LIBRARY, {"w": f"{w:.4f}u", "l": f"{l:.4f}u"})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} rppd PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    # turned, the PCell's y axis runs along +x, so its start lies at x and its width below y + w
    if turned:
        trans = db.DCplxTrans(1.0, -90, False, db.DVector(x, tech.snap(y + w)))
    else:
        trans = db.DCplxTrans(db.DVector(x, y))
    wiring.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))

    def world(rect):
        b = trans * db.DBox(rect.x0, rect.y0, rect.x1, rect.y1)
        return Rect(tech.snap(b.left), tech.snap(b.bottom), tech.snap(b.right), tech.snap(b.top))

    margin = 0.02
    near, far = RPPD_PAD
    ends = {}
    for end, net, sign, base in (("start", nets[0], -1, 0.0), ("finish", nets[1], 1, l)):
        reach = sorted([base + sign * RPPD_HEAD, base + sign * far])
        pad = sorted([base + sign * near, base + sign * far])
        wiring.metal("Metal1", world(Rect(margin, reach[0], w - margin, reach[1])), net)
        rect = world(Rect(margin, pad[0], w - margin, pad[1]))
        wiring.pad("Via1", rect, net)
        wiring.pad("Via2", rect, net)
        ends[end] = rect
    body = world(Rect(0, 0, w, l))
    return ends, body


def device_straps(wiring, placed, width, tracks):
    """Straps over one device, slot by slot: up from its gate and drain bars in turn, down from its source bar."""
    mos = placed.mos
    slots = strap_slots(placed.footprint.x0, placed.footprint.x1, width)
    if len(slots) < 2:
        raise ValueError(f"{mos.name}: {len(slots)} strap slot for its gate and drain")
    source = placed.bars[(mos.source, "sd")]
    for k, x in enumerate(slots):
        up = placed.bars[(mos.gate, "gate")] if k % 2 == 0 else placed.bars[(mos.drain, "sd")]
        net = mos.gate if k % 2 == 0 else mos.drain
        wiring.strap(net, Rect(x, up.y0, x + width, tracks[net].y1))
        wiring.strap(mos.source, Rect(x, tracks[mos.source].y0, x + width, source.y1))


def label(wiring, pins, net, rect, lands=True):
    wiring.strap(net, rect, lands=lands)
    pin(wiring.cell, "Metal3", rect, net)
    pins[net] = ["Metal3", rect.as_list()]


def upper_metal(cell):
    """Boxes of the metals above Metal3 that a cell holds, for the wiring that will pass over it."""
    layout = cell.layout()
    found = {}
    for name in ("Metal4", "Metal5", "TopMetal1"):
        index = layout.find_layer(*tech.LAYERS[name])
        if index is None:
            continue
        merged = db.Region(cell.begin_shapes_rec(index)).merged()
        found[name] = [[round(v * tech.DBU, 4) for v in (b.left, b.bottom, b.right, b.top)]
                       for b in (polygon.bbox() for polygon in merged.each())]
    return found


def bbox_of(cell):
    b = cell.dbbox()
    return Rect(round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4))


def check_pins(name, pins, bbox, ports):
    """Every port has one Metal3 pin, and each pin touches the cell's outline."""
    if sorted(pins) != sorted(ports):
        raise ValueError(f"{name}: pins {sorted(pins)} against ports {sorted(ports)}")
    for net, (_, (x0, y0, x1, y1)) in pins.items():
        if not (x0 == bbox.x0 or y0 == bbox.y0 or x1 == bbox.x1 or y1 == bbox.y1):
            raise ValueError(f"{name}: pin {net} does not reach the cell's edge")


def check_drawn(subckt, parts):
    """The drawn parts of every MOS instance add up to the instance."""
    for instance in subckt.instances:
        if instance.model not in netlist.KIT_MOS:
            continue
        sizes = sizes_of(instance)
        mine = [p for p in parts if p.instance == instance.name]
        drawn = (round(sum(p.w for p in mine), 4), {p.l for p in mine}, sum(p.ng for p in mine))
        if drawn != (round(sizes["w"], 4), {sizes["l"]}, sizes["ng"]):
            raise ValueError(f"{instance.name}: drawn as {drawn}, listed as {sizes}")


def tail_subckt(params, core, sizes):
    """The tail devices of one core from the schematic's own list, on the cell's generic nets."""
    listed = Subckt("listed", [])
    qvco.core_devices(listed, params, core, sizes)
    number = core["core"]
    nets = {core["tap"]: "T", core["gate"]: "VB", core["tail"]: "S"}
    subckt = Subckt(TAIL_CELL, TAIL_PORTS)
    found = {instance.name: instance for instance in listed.instances}
    for name in TAIL_DEVICES:
        instances = [found[f"{name}{number}"]] if f"{name}{number}" in found else \
            [instance for key, instance in found.items() if key.startswith(f"{name}{number}_")]
        if not instances:
            raise ValueError(f"the schematic lists no {name}{number} for core {number}")
        for instance in instances:
            part = instance.name.removeprefix(f"{name}{number}")
            subckt.add(f"{name}{part}", [nets.get(node, node) for node in instance.nodes], instance.model,
                       **instance.params)
    return subckt


def tail_block(layout, params, core):
    """Enable switch, tail, VB sink, level shift and its bypass of one core, in one cell."""
    sizes = qvco.bias_sizes(params)
    if sizes["tail_fingers"] < 1:
        raise ValueError(f"a tail of {sizes['tail_fingers']} fingers cannot be drawn")
    subckt = tail_subckt(params, core, sizes)
    listed = {instance.name: instance for instance in subckt.instances}
    for instance in subckt.instances:
        check_instance(instance)

    layout_params = params["layout"]
    ring_w = layout_params["ring_width"]
    strap_w = layout_params["strap_width"]
    track_w = layout_params["track_width"]
    power = power_width(sizes["tail_ma"])
    tail = [mos_parts(instance)[0] for name, instance in listed.items() if name.startswith("MT_")]
    (sink,) = mos_parts(listed["MS"], span=strap_w)
    (switch,) = mos_parts(listed["MEN"], span=power + TRACK_SPACE + strap_w)
    check_drawn(subckt, tail + [sink, switch])

    cell = layout.create_cell(TAIL_CELL)
    wiring = Wiring(cell)

    # tracks under the ring; the ring's bottom bar lies inside the VSS track
    nb_track = Rect(0, 0, 0, track_w)
    vss_track = Rect(0, nb_track.y1 + TRACK_SPACE, 0, nb_track.y1 + TRACK_SPACE + power)
    rows = [[part] for part in tail]
    rows[-1].append(sink)
    rows.append([switch])
    group = nmos_rows(wiring, rows, PIN_LENGTH + 1.0, vss_track.y1 - ring_w, layout_params)
    outer = group.outer
    for track, net in ((nb_track, "NB"), (vss_track, "VSS")):
        wiring.metal("Metal2", Rect(0, track.y0, outer.x1, track.y1), net)
    wiring.via("Via1", Rect(outer.x0, outer.y0, outer.x1, outer.y0 + ring_w), "VSS")

    # the sink shares the top tail row's gate and source bars
    last = group.find(tail[-1].name)
    placed_sink = group.find(sink.name)
    for key in (("NB", "gate"), ("VSS", "sd")):
        bar = last.bars[key]
        wiring.metal("Metal2", Rect(bar.x1, bar.y0, placed_sink.bars[key].x0, bar.y1), key[0])

    # tracks over the ring
    t_track = Rect(0, outer.y1 + TRACK_SPACE, 0, outer.y1 + TRACK_SPACE + power)
    enb_track = Rect(0, t_track.y1 + TRACK_SPACE, 0, t_track.y1 + TRACK_SPACE + track_w)

    # the switch: T up and S down through the tail rows, ENB up from its right end
    placed_switch = group.find(switch.name)
    first = group.find(tail[0].name)
    wide = Rect(placed_switch.footprint.x0, 0, placed_switch.footprint.x0 + power, 0)
    narrow = Rect(placed_switch.footprint.x1 - strap_w, 0, placed_switch.footprint.x1, 0)
    s_bottom = first.bars[("S", "sd")].y0
    s_top = placed_switch.bars[("S", "sd")].y1
    for span in (wide, narrow):
        wiring.strap("S", Rect(span.x0, s_bottom, span.x1, s_top))

    # tail straps: NB at both ends, VSS and S in turn between
    span_x0 = max(group.find(part.name).activ.x0 for part in tail)
    span_x1 = min(group.find(part.name).activ.x1 for part in tail)
    slots = strap_slots(span_x0, span_x1, strap_w, [(wide.x0, wide.x1), (narrow.x0, narrow.x1)])
    if len(slots) < 4:
        raise ValueError(f"the tail rows leave {len(slots)} strap slots")
    roles = ["NB"] + [("VSS", "S")[k % 2] for k in range(len(slots) - 2)] + ["NB"]
    top_bars = {net: last.bars[(net, kind)] for net, kind in (("NB", "gate"), ("VSS", "sd"), ("S", "sd"))}
    bottoms = {"NB": nb_track.y0, "VSS": vss_track.y0, "S": s_bottom}
    for x, net in zip(slots, roles):
        wiring.strap(net, Rect(x, bottoms[net], x + strap_w, top_bars[net].y1))

    # level shift and its bypass over the tracks
    side = sizes_of(listed["CB"])["w"]
    mim_x = outer.x0 + PLATE_MARGIN
    mim_y = enb_track.y1 + PLATE_CLEARANCE + PLATE_MARGIN
    mim, plate = place_mim(wiring, side, mim_x, mim_y, "VB", "T")
    riser_x = tech.snap(narrow.x1 + PLATE_CLEARANCE)
    stack = bottom_plate_stack(wiring, Rect(riser_x, mim.y0 + PLATE_MARGIN, riser_x + 1.2,
                                            mim.y0 + PLATE_MARGIN + 1.2), "T")
    link_y = tech.snap(mim.y0 + side / 2)
    top_stack = top_plate_stack(wiring, mim, plate, link_y, "VB")

    shift = sizes_of(listed["RS"])
    rs_x = tech.snap(top_stack.x1 + 1.5)
    rs_y = tech.snap(link_y - shift["l"] - RPPD_PAD[0])
    ends, rs_body = place_rppd(wiring, shift["w"], shift["l"], rs_x, rs_y, ("T", "VB"))

    # T: the switch's drain, the bottom plate and the resistor, on one track to the pin
    t_end = tech.snap(ends["start"].x1 + 1.0)
    wiring.metal("Metal2", Rect(0, t_track.y0, t_end, t_track.y1), "T")
    wiring.strap("T", Rect(wide.x0, placed_switch.bars[("T", "sd")].y0, wide.x1, t_track.y1))
    wiring.strap("T", Rect(stack.x0, t_track.y0, stack.x1, stack.y1))
    wiring.strap("T", Rect(ends["start"].x0, t_track.y0, ends["start"].x1, ends["start"].y1))

    wiring.metal("Metal2", Rect(0, enb_track.y0, narrow.x1 + 0.5, enb_track.y1), "ENB")
    wiring.strap("ENB", Rect(narrow.x0, placed_switch.bars[("ENB", "gate")].y0, narrow.x1, enb_track.y1))

    # VB: the sink's drain, the top plate and the resistor, out at the top edge
    top = plate.y1
    sink_middle = (placed_sink.footprint.x0 + placed_sink.footprint.x1) / 2
    vb = Rect(tech.snap(sink_middle - strap_w / 2), placed_sink.bars[("VB", "sd")].y0,
              tech.snap(sink_middle + strap_w / 2), top)
    wiring.strap("VB", vb)
    wiring.metal("Metal3", Rect(top_stack.x0, link_y, vb.x1, link_y + 1.0), "VB")

    pins = {}
    for net, track in (("NB", nb_track), ("VSS", vss_track), ("T", t_track), ("ENB", enb_track)):
        label(wiring, pins, net, Rect(0, track.y0, PIN_LENGTH, track.y1))
    label(wiring, pins, "VB", Rect(vb.x0, top - PIN_LENGTH, vb.x1, top), lands=False)

    bbox = bbox_of(cell)
    check_pins(TAIL_CELL, pins, bbox, TAIL_PORTS)
    devices = [placed.entry() for placed in group.placed]
    devices.append({"name": "CB", "group": "CB", "role": "device", "mim": mim.as_list(),
                    "top": "VB", "bottom": "T"})
    manifest = {
        "cell": TAIL_CELL, "ports": TAIL_PORTS, "pins": pins, "bbox": bbox.as_list(),
        "nets": {"T": core["tap"], "VB": core["gate"], "S": core["tail"]},
        "devices": devices, "rings": [{"net": "VSS", "outer": outer.as_list(), "holes": [group.hole.as_list()]}],
        "wells": [], "coupling_wells": [], "matched": [], "route_pairs": [],
        "resistors": [{"name": "RS", "nets": ["T", "VB"], "w": shift["w"], "l": shift["l"],
                       "body": rs_body.as_list(), "turned": False}],
        "current": {"tail_ma": round(sizes["tail_ma"], 4), "density_ma_per_um": CURRENT_DENSITY_MA_PER_UM,
                    "width_um": power, "nets": ["T", "S", "VSS"]},
        "upper_metal": upper_metal(cell),
    }
    return Drawn(cell, subckt, manifest)


def bias_subckt(params, wells=True):
    """The shared bias and enable devices and, with wells, the well resistors, as the schematic lists them."""
    sizes = qvco.bias_sizes(params)
    mirror = params["mirror"]
    finger = mirror["finger_w"]
    enable = params["enable"]
    subckt = Subckt(BIAS_CELL, BIAS_PORTS if wells else SHARED_PORTS)
    netlist.rppd(subckt, "RREF", "IBIAS", "DREF", mirror["resistor_w"], sizes["reference_l"])
    netlist.nmos(subckt, "MREF", "DREF", "NB", "VSS", "VSS",
                 finger * mirror["reference_fingers"], mirror["l"], mirror["reference_fingers"])
    netlist.nmos(subckt, "MF", "VDD", "IBIAS", "NB", "VSS",
                 mirror["follower_w"], mirror["follower_l"], mirror["follower_fingers"])
    netlist.nmos(subckt, "MSF", "NB", "NB", "VSS", "VSS",
                 finger * mirror["load_fingers"], mirror["l"], mirror["load_fingers"])
    netlist.mim(subckt, "CIB", "IBIAS", "VSS", mirror["bypass_side_um"])
    netlist.pmos(subckt, "MBP1", "ENN", "EN", "VDD", "VDD", enable["buffer_pmos_w"] / 4, 0.13, 1)
    netlist.nmos(subckt, "MBN1", "ENN", "EN", "VSS", "VSS", enable["buffer_nmos_w"] / 4, 0.13, 1)
    netlist.pmos(subckt, "MBP2", "ENB", "ENN", "VDD", "VDD", enable["buffer_pmos_w"], 0.13, 2)
    netlist.nmos(subckt, "MBN2", "ENB", "ENN", "VSS", "VSS", enable["buffer_nmos_w"], 0.13, 2)
    if wells:
        for net in COUPLING_NETS:
            netlist.rppd(subckt, f"RW{net}", net, "VDD", params["wells"]["resistor_w"], sizes["well_l"])
            netlist.rppd(subckt, f"RT{net}", net, "VTUNE", params["wells"]["resistor_w"], sizes["tracking_l"])
    return subckt


def bias_block(layout, params, wells=True):
    """Reference, follower and its load, the EN buffer and, with wells, the eight well resistors, in one cell."""
    subckt = bias_subckt(params, wells)
    listed = {instance.name: instance for instance in subckt.instances}
    for instance in subckt.instances:
        check_instance(instance)

    layout_params = params["layout"]
    ring_w = layout_params["ring_width"]
    strap_w = layout_params["strap_width"]
    track_w = layout_params["track_width"]
    two_slots = 2 * strap_w + TRACK_SPACE
    (reference,) = mos_parts(listed["MREF"])
    (load,) = mos_parts(listed["MSF"])
    (follower,) = mos_parts(listed["MF"])
    small = {name: mos_parts(listed[name], span=two_slots)[0] for name in ("MBN1", "MBN2", "MBP1", "MBP2")}
    check_drawn(subckt, [reference, load, follower, *small.values()])

    cell = layout.create_cell(BIAS_CELL)
    wiring = Wiring(cell)

    # supply tracks under the devices; the rings' bottom bars lie inside the VSS track
    bottom = {}
    y = 0.0
    for net in ("VDD", "NB", "VSS"):
        bottom[net] = Rect(0, y, 0, y + SUPPLY_WIDTH)
        y = bottom[net].y1 + TRACK_SPACE
    ring_y = bottom["VSS"].y1 - ring_w
    mirror_group = nmos_rows(wiring, [[reference, load]], PIN_LENGTH + 1.0, ring_y, layout_params)
    buffer_group = nmos_rows(wiring, [[follower, small["MBN1"], small["MBN2"]]],
                             mirror_group.outer.x1 + GROUP_GAP, ring_y, layout_params)
    well, well_group = pmos_well(wiring, [small["MBP1"], small["MBP2"]], buffer_group.outer.x1 + GROUP_GAP,
                                 bottom["VSS"].y1 + TRACK_SPACE, "VDD")

    # risers at the right join each supply's bottom track to its top track
    risers = {}
    x = tech.snap(well.x1 + GROUP_GAP)
    for net in ("NB", "VDD", "VSS"):
        risers[net] = Rect(x, 0, x + SUPPLY_WIDTH, 0)
        x = tech.snap(x + SUPPLY_WIDTH + TRACK_SPACE)
    right = risers["VSS"].x1

    for net, track in bottom.items():
        bottom[net] = wiring.metal("Metal2", Rect(0, track.y0, right, track.y1), net)
    for group in (mirror_group, buffer_group):
        outer = group.outer
        wiring.via("Via1", Rect(outer.x0, outer.y0, outer.x1, outer.y0 + ring_w), "VSS")

    # signal and supply tracks over the devices
    top = {}
    y = tech.snap(max(mirror_group.outer.y1, buffer_group.outer.y1, well.y1) + TRACK_SPACE)
    for net in ("NB", "DREF", "VDD", "IBIAS", "EN", "ENN", "ENB", "VSS"):
        height = SUPPLY_WIDTH if net in ("NB", "VDD", "VSS") else track_w
        top[net] = Rect(0, y, 0, y + height)
        y = tech.snap(y + height + TRACK_SPACE)

    # reference resistor and bypass over the tracks, right of the risers, so that their
    # connections down to the tracks cross no device strap
    reference_sizes = sizes_of(listed["RREF"])
    rref_x = tech.snap(right + RPPD_PAD[1] + GROUP_GAP)
    rref_y = tech.snap(top["VSS"].y1 + 2.0)
    rref_ends, rref_body = place_rppd(wiring, reference_sizes["w"], reference_sizes["l"], rref_x, rref_y,
                                      ("IBIAS", "DREF"), turned=True)
    side = sizes_of(listed["CIB"])["w"]
    mim, plate = place_mim(wiring, side, tech.snap(rref_ends["finish"].x1 + 3.0 + PLATE_MARGIN),
                           tech.snap(top["VSS"].y1 + 2.0 + PLATE_MARGIN), "IBIAS", "VSS")
    cib_bottom = bottom_plate_stack(wiring, Rect(plate.x0 + 1.0, mim.y0 + 0.5, plate.x0 + 2.2, mim.y0 + 1.7), "VSS")
    cib_top = top_plate_stack(wiring, mim, plate, mim.y0 + 1.0, "IBIAS")

    top_right = {"NB": right, "VDD": right, "VSS": cib_bottom.x1 + 0.5, "DREF": rref_ends["finish"].x1 + 0.5,
                 "IBIAS": cib_top.x1, "EN": well.x1, "ENN": well.x1, "ENB": well.x1}
    for net, track in top.items():
        top[net] = wiring.metal("Metal2", Rect(0, track.y0, top_right[net], track.y1), net)
    for net, rect in risers.items():
        wiring.strap(net, Rect(rect.x0, bottom[net].y0, rect.x1, top[net].y1))

    # device straps: sources down, gates and drains up
    down_tracks = {"VSS": bottom["VSS"], "NB": bottom["NB"], "VDD": bottom["VDD"]}
    up_tracks = dict(top)
    for group in (mirror_group, buffer_group):
        for placed in group.placed:
            device_straps(wiring, placed, strap_w, {**up_tracks, placed.mos.source: down_tracks[placed.mos.source]})
    for placed in well_group:
        device_straps(wiring, placed, strap_w, {**up_tracks, "VDD": down_tracks["VDD"]})

    wiring.strap("IBIAS", Rect(rref_ends["start"].x0, top["IBIAS"].y0, rref_ends["start"].x1,
                               rref_ends["start"].y1))
    wiring.strap("DREF", Rect(rref_ends["finish"].x0, top["DREF"].y0, rref_ends["finish"].x1,
                              rref_ends["finish"].y1))
    wiring.strap("VSS", Rect(cib_bottom.x0, top["VSS"].y0, cib_bottom.x1, cib_bottom.y1))
    wiring.strap("IBIAS", Rect(cib_top.x0, top["IBIAS"].y0, cib_top.x0 + 1.2, cib_top.y1))

    pins = {}
    resistors = []
    if wells:
        well_bank(wiring, listed, pins, resistors, plate, rref_body, top)
    for net in ("VDD", "NB", "VSS"):
        label(wiring, pins, net, Rect(0, bottom[net].y0, PIN_LENGTH, bottom[net].y1))
    for net in ("IBIAS", "EN", "ENB"):
        label(wiring, pins, net, Rect(0, top[net].y0, PIN_LENGTH, top[net].y1))
    if wells:
        bbox = bbox_of(cell)
        vtune_bus = Rect(*pins["VTUNE"][1])
        if vtune_bus.x1 != bbox.x1:
            raise ValueError(f"{BIAS_CELL}: the VTUNE bus ends at {vtune_bus.x1}, inside the outline at {bbox.x1}")

    bbox = bbox_of(cell)
    check_pins(BIAS_CELL, pins, bbox, BIAS_PORTS if wells else SHARED_PORTS)
    devices = [placed.entry() for group in (mirror_group, buffer_group) for placed in group.placed]
    devices += [placed.entry() for placed in well_group]
    devices.append({"name": "CIB", "group": "CIB", "role": "device", "mim": mim.as_list(),
                    "top": "IBIAS", "bottom": "VSS"})
    resistors.append({"name": "RREF", "nets": ["IBIAS", "DREF"], "w": reference_sizes["w"],
                      "l": reference_sizes["l"], "body": rref_body.as_list(), "turned": True})
    manifest = {
        "cell": BIAS_CELL, "ports": BIAS_PORTS if wells else SHARED_PORTS, "pins": pins, "bbox": bbox.as_list(), "devices": devices,
        "rings": [{"net": "VSS", "outer": group.outer.as_list(), "holes": [group.hole.as_list()]}
                  for group in (mirror_group, buffer_group)],
        "wells": [{"net": "VDD", "box": well.as_list(), "index": 0,
                   "devices": [placed.mos.name for placed in well_group]}],
        "coupling_wells": [], "matched": [], "route_pairs": [], "resistors": resistors,
        "upper_metal": upper_metal(cell),
    }
    return Drawn(cell, subckt, manifest)


def well_bank(wiring, listed, pins, resistors, plate, rref_body, top):
    """The eight well resistors: each coupling net's pin between its RW above and its RT below."""
    bank_x = tech.snap(PIN_LENGTH + 1.5)
    tracking_l = sizes_of(listed["RTA"])["l"]
    well_w, well_l = sizes_of(listed["RWA"])["w"], sizes_of(listed["RWA"])["l"]
    bank_y = tech.snap(max(plate.y1, rref_body.y1 + RPPD_PSD) + 2.0 + PAIR_OFFSET)
    vdd_pads, vtune_pads = [], []
    for index, net in enumerate(COUPLING_NETS):
        y_pin = tech.snap(bank_y + PAIR_PITCH * (len(COUPLING_NETS) - 1 - index))
        junction = Rect(0, y_pin - JUNCTION_HEIGHT / 2, bank_x - RPPD_PAD[0], y_pin + JUNCTION_HEIGHT / 2)
        wiring.metal("Metal3", junction, net)
        for name, length, far, sign in ((f"RW{net}", well_l, "VDD", 1), (f"RT{net}", tracking_l, "VTUNE", -1)):
            centre = tech.snap(y_pin + sign * PAIR_OFFSET)
            ends, body = place_rppd(wiring, well_w, length, bank_x, tech.snap(centre - well_w / 2),
                                    (net, far), turned=True)
            near = ends["start"]
            stub = Rect(near.x0, min(near.y0, y_pin), near.x1, max(near.y1, y_pin))
            wiring.metal("Metal3", stub, net)
            (vdd_pads if far == "VDD" else vtune_pads).append(ends["finish"])
            resistors.append({"name": name, "nets": [net, far], "w": well_w, "l": length, "body": body.as_list(),
                              "turned": True, "pad": near.as_list(),
                              "wiring_um": round(abs((near.y0 + near.y1) / 2 - y_pin) + junction.width, 4)})
        label(wiring, pins, net, Rect(0, junction.y0, PIN_LENGTH, junction.y1), lands=False)

    vdd_bus = Rect(vdd_pads[0].x0, top["VDD"].y0, vdd_pads[0].x1, max(p.y1 for p in vdd_pads))
    wiring.strap("VDD", vdd_bus)
    vtune_bus = Rect(vtune_pads[0].x0, min(p.y0 for p in vtune_pads), vtune_pads[0].x1,
                     max(p.y1 for p in vtune_pads))
    wiring.metal("Metal3", vtune_bus, "VTUNE")

    label(wiring, pins, "VTUNE", Rect(vtune_bus.x0, vtune_bus.y0, vtune_bus.x1, vtune_bus.y0 + PIN_LENGTH),
          lands=False)


CELLS = {TAIL_CELL: lambda layout, params: tail_block(layout, params, qvco.CORES[0]), BIAS_CELL: bias_block}


def kit_lines(subckt):
    """The subcircuit with the kit's devices as M, R and C elements, as the kit's LVS deck reads them."""
    letters = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}
    lines = [f".subckt {subckt.name} {' '.join(subckt.ports)}"]
    for instance in subckt.instances:
        if instance.model not in letters:
            raise ValueError(f"{subckt.name}: {instance.model} has no element form")
        values = " ".join(f"{key}={value}" for key, value in instance.params.items())
        lines.append(f"{letters[instance.model]}{instance.name} {' '.join(instance.nodes)} {instance.model} {values}")
    lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


def build(params_path, out, names=None):
    values = parameters.load(params_path)
    if db.Library.library_by_name(tech.PCELL_LIBRARY) is None:
        raise RuntimeError(f"the PCell library {tech.PCELL_LIBRARY} is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    out = Path(out)
    for folder in ("gds", "schematic", "manifest", "lvs"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    from routedtank.build import new_layout, write_gds

    for name in names or CELLS:
        layout = new_layout()
        drawn = CELLS[name](layout, values)
        write_gds(layout, drawn.cell, out / "gds" / f"{name}.gds")
        netlist.write(out / "schematic" / f"{name}.spice", [drawn.subckt],
                      f"{name}: schematic netlist written by routedtank.blocks.qvco_bias from {params_path}")
        (out / "lvs" / f"{name}.spice").write_text(
            f"* {name}: element form for the kit's KLayout LVS, from {params_path}\n\n{kit_lines(drawn.subckt)}")
        manifest = dict(drawn.manifest, generator="routedtank.blocks.qvco_bias", params=str(params_path))
        (out / "manifest" / f"{name}.json").write_text(json.dumps(manifest, indent=1) + "\n")
        print(f"built {name}")


def main():
    settings = globals()
    cells = settings.get("cells")
    try:
        build(settings.get("params", "params/qvco.toml"), settings.get("out", "build"),
              cells.split(",") if cells else None)
    except (parameters.ParameterError, RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()


PAIR_CELL = "qvco_well_pair"
PAIR_PORTS = ["W", "VDD", "VTUNE", "VSS"]


def well_pair_subckt(params):
    sizes = qvco.bias_sizes(params)
    wells = params["wells"]
    subckt = Subckt(PAIR_CELL, PAIR_PORTS)
    netlist.rppd(subckt, "RW", "W", "VDD", wells["resistor_w"], sizes["well_l"])
    netlist.rppd(subckt, "RT", "W", "VTUNE", wells["resistor_w"], sizes["tracking_l"])
    return subckt


def well_pair(layout, params):
    """The two bias resistors of one coupling well: RW to VDD above, RT to VTUNE below, both from W at the left."""
    sizes = qvco.bias_sizes(params)
    wells = params["wells"]
    subckt = well_pair_subckt(params)
    for instance in subckt.instances:
        check_instance(instance)

    cell = layout.create_cell(PAIR_CELL)
    wiring = Wiring(cell)
    width = wells["resistor_w"]
    start = tech.snap(RPPD_PAD[1] + 0.5)
    pins, resistors, ends = {}, [], {}
    for name, length, far, sign in (("RW", sizes["well_l"], "VDD", 1), ("RT", sizes["tracking_l"], "VTUNE", -1)):
        centre = tech.snap(sign * PAIR_OFFSET)
        placed, body = place_rppd(wiring, width, length, start, tech.snap(centre - width / 2), ("W", far),
                                  turned=True)
        ends[far] = placed
        resistors.append({"name": name, "nets": ["W", far], "w": width, "l": length, "body": body.as_list(),
                          "turned": True})
    near = [ends[far]["start"] for far in ("VDD", "VTUNE")]
    junction = Rect(0, min(r.y0 for r in near), near[0].x1, max(r.y1 for r in near))
    wiring.metal("Metal3", junction, "W")
    label(wiring, pins, "W", Rect(0, junction.y0, PIN_LENGTH / 2, junction.y1), lands=False)
    for far in ("VDD", "VTUNE"):
        pad = ends[far]["finish"]
        label(wiring, pins, far, pad, lands=False)
    bbox = bbox_of(cell)
    manifest = {"cell": PAIR_CELL, "ports": PAIR_PORTS, "pins": pins, "bbox": bbox.as_list(), "devices": [],
                "rings": [], "wells": [], "coupling_wells": [], "matched": [], "route_pairs": [],
                "resistors": resistors, "upper_metal": upper_metal(cell)}
    return Drawn(cell, subckt, manifest)
