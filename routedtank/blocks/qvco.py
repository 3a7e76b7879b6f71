"""Cells of the bulk-coupled Colpitts QVCO, built from params/qvco.toml."""

import klayout.db as db

from routedtank import tech
from routedtank.netlist import Subckt, mim, nmos, pmos, rppd, um, use_rf_card
from routedtank.primitives import mim_array, pmos_pair, spiral as spiral_primitive, varactor_array
from routedtank.primitives.draw import Drawn, Rect, box, pin
from routedtank.primitives.router import Route, mirrored_pair

SWITCH_PAIR_PORTS = ["VDD", "VSS", "XP", "XN", "A", "B"]
VARACTOR_PAIR_PORTS = ["VTUNE", "IP", "IN", "C", "D", "VSS"]
MIM_PAIR_PORTS = ["IP", "IN", "XP", "XN", "VSS"]
SPIRAL_PORTS = ["LA", "LB", "LC", "VSS"]
CG_PAIR_PORTS = ["IP", "IN", "XP", "XN", "VB", "VSS"]

# tank and coupling nets, whose devices take the kit's RF card
SWITCH_PAIR_RF_NETS = ["XP", "XN", "A", "B"]
VARACTOR_PAIR_RF_NETS = ["IP", "IN", "C", "D"]
CG_PAIR_RF_NETS = ["IP", "IN", "XP", "XN"]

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
    return pair_cell(layout, "switch_pair", pair, ["XP", "XN", "VDD", "A", "B"], SWITCH_PAIR_PORTS,
                     SWITCH_PAIR_RF_NETS)


def pair_cell(layout, name, pair, tracks, ports, rf_nets, **manifest):
    """The top cell of a PMOS pair, with its tracks and ring labelled and its devices on the RF card."""
    top = layout.create_cell(name)
    place(top, pair.cell)
    manifest = dict(pair.manifest, **manifest)
    label_tracks(top, manifest["tracks"], tracks)
    ring_label(top, manifest["rings"][0])

    subckt = Subckt(name, ports)
    subckt.instances = list(pair.subckt.instances)
    use_rf_card(subckt, rf_nets)
    manifest.update({"cell": name, "ports": ports})
    return Drawn(top, subckt, manifest)


def cg_pair(layout, params):
    """M1 and M2 of one core, each in n-wells tied to its own source: M1 on XP, M2 on XN."""
    gate = params["common_gate"]
    if gate["instances"] != 2:
        raise ValueError(f"cg_pair draws each device as two halves, not {gate['instances']} instances")
    switch = params["switch"]
    sizes = {"w": gate["w"], "l": switch["l"], "finger_w": switch["finger_w"],
             "dummy_fingers": switch["dummy_fingers"]}
    # the dummies and their wells go on VB rather than XP or XN, so that both
    # sources carry the same load
    pair = pmos_pair(layout, "cg_pair_devices",
                     {"label": "M1", "drain": "IP", "gate": "VB", "source": "XP", "bulk": "XP"},
                     {"label": "M2", "drain": "IN", "gate": "VB", "source": "XN", "bulk": "XN"},
                     None, sizes, params["layout"], split_wells=True, dummy="VB")
    return pair_cell(layout, "cg_pair", pair, ["IP", "IN", "XP", "XN", "VB"], CG_PAIR_PORTS, CG_PAIR_RF_NETS,
                     coupling_wells=[])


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


# room between the C1 and C2 arrays, and the VSS links outside the C2 array
ARRAY_SPACE = 6.0
LINK_WIDTH = 2.0
LINK_CLEARANCE = 1.0
PIN_LENGTH = 3.0


def mim_units(params):
    """Unit side, and the columns of C1 and C2, with C2 one unit and C1 in whole columns."""
    mim = params["mim"]
    rows = params["mim_array"]["rows"]
    side = mim["c2_side_um"]
    wanted = (mim["c1_side_um"] / side) ** 2
    columns = max(1, round(wanted / rows))
    error = rows * columns / wanted - 1
    if abs(error) > 0.01:
        raise ValueError(f"C1 of {wanted:.2f} units of {side} um is {error:+.1%} off in {rows} rows")
    return side, rows, columns


def mim_pair(layout, params):
    """C1 and C2 of one core: the C1 array above, the C2 array below, both mirrored about one axis."""
    side, rows, columns = mim_units(params)
    c1 = mim_array(layout, "mim_array_c1", {"name": "c1p", "top": "IP", "bottom": "XP"},
                   {"name": "c1n", "top": "IN", "bottom": "XN"}, side, rows, columns)
    c2 = mim_array(layout, "mim_array_c2", {"name": "c2p", "top": "XP", "bottom": "VSS"},
                   {"name": "c2n", "top": "XN", "bottom": "VSS"}, side, 1, 1)
    axis = c1.manifest["axis_x"]
    shift = tech.snap(axis - c2.manifest["axis_x"])
    c2_top = c2.manifest["bbox"][3]
    lift = tech.snap(c1.manifest["bbox"][1] - ARRAY_SPACE - c2_top)

    top = layout.create_cell("mim_pair")
    top.insert(db.DCellInstArray(c1.cell.cell_index(), db.DCplxTrans()))
    top.insert(db.DCellInstArray(c2.cell.cell_index(), db.DCplxTrans(db.DVector(shift, lift))))

    def moved(rect_list):
        x0, y0, x1, y1 = rect_list
        return Rect(x0 + shift, y0 + lift, x1 + shift, y1 + lift)

    buses = {net: Rect(*rect) for net, (_, rect) in c1.manifest["buses"].items()}
    lower = {net: moved(rect) for net, (_, rect) in c2.manifest["buses"].items()}

    # C2's top bus down onto C1's XP track, clear of C1's straps
    bus, track = lower["XP"], buses["XP"]
    size = bus.height
    straps = [Rect(*m["box"]) for entry in c1.manifest["route_pairs"] for route in entry["routes"]
              for m in route["metal"] if m["layer"] == "Metal4"]
    x0 = tech.snap(bus.x0 + LINK_CLEARANCE)
    while any(s.x0 - LINK_CLEARANCE < x0 + size and x0 < s.x1 + LINK_CLEARANCE for s in straps):
        x0 = tech.snap(x0 + tech.GRID * 10)
    if x0 + size > min(bus.x1, track.x1):
        raise ValueError("mim_pair: no room for the link from C2 to C1's XP track")
    stack = Rect(x0, bus.y0, x0 + size, bus.y1)
    link = Route("XP").stack(stack, "Metal4", "TopMetal1")
    link.wire("Metal4", Rect(stack.x0, stack.y0, stack.x1, track.y1))
    link.via("Via3", Rect(stack.x0, track.y0, stack.x1, track.y1))
    routes = [mirrored_pair(top, "mim_pair_x", link, axis, "XN")]

    # the two VSS tracks joined outside the C2 array, onto C1's dummy strap
    upper, ground = buses["VSS"], lower["VSS"]
    x0 = upper.x0
    tie = Route("VSS").wire("Metal3", Rect(x0, ground.y0, ground.x0 + 1.0, ground.y1))
    tie.wire("Metal4", Rect(x0, ground.y0, x0 + LINK_WIDTH, upper.y1))
    tie.via("Via3", Rect(x0, ground.y0, x0 + LINK_WIDTH, ground.y1))
    routes.append(mirrored_pair(top, "mim_pair_vss", tie, axis))

    for net in ("IP", "IN"):
        rect = buses[net]
        edge = rect.x0 if net == "IP" else rect.x1 - PIN_LENGTH
        pin(top, "TopMetal1", Rect(edge, rect.y0, edge + PIN_LENGTH, rect.y1), net)
    for net in ("XP", "XN", "VSS"):
        rect = buses[net]
        edge = rect.x0 if net != "XN" else rect.x1 - PIN_LENGTH
        pin(top, "Metal3", Rect(edge, rect.y0, edge + PIN_LENGTH, rect.y1), net)

    manifest = {"cell": "mim_pair", "ports": MIM_PAIR_PORTS, "coupling_wells": [], "wells": [], "rings": [],
                "devices": [], "matched": [], "route_pairs": list(routes), "axis_x": axis,
                "units": {"side_um": side, "c1": rows * columns, "c2": 1}}
    for part, move in ((c1, lambda r: r), (c2, lambda r: moved(r).as_list())):
        for device in part.manifest["devices"]:
            manifest["devices"].append(dict(device, mim=move(device["mim"])))
        for group in part.manifest["matched"]:
            manifest["matched"].append(dict(group, axis_x=axis))
        for entry in part.manifest["route_pairs"]:
            manifest["route_pairs"].append(dict(entry, routes=[
                dict(route, metal=[{"layer": m["layer"], "box": move(m["box"])} for m in route["metal"]])
                for route in entry["routes"]]))

    subckt = Subckt("mim_pair", MIM_PAIR_PORTS)
    for part in (c1, c2):
        subckt.instances += list(part.subckt.instances)
    return Drawn(top, subckt, manifest)


def spiral(layout, params):
    """One tank inductor: inductor3 with LA and LB at the outputs and LC at the centre tap."""
    geometry = params["spiral"]
    drawn = spiral_primitive(layout, "spiral", {key: geometry[key] for key in
                                                ("turns", "width_um", "spacing_um", "inner_um")})
    drawn.manifest.update({"cell": "spiral", "ports": SPIRAL_PORTS})
    return drawn


CELLS = {"switch_pair": switch_pair, "varactor_pair": varactor_pair, "mim_pair": mim_pair, "spiral": spiral,
         "cg_pair": cg_pair}


QVCO_PORTS = ["VDD", "VSS", "EN", "IBIAS", "VTUNE", "IP", "IN", "QP", "QN"]

# tank and coupling nets of the whole block, centre taps and gate nodes included
QVCO_RF_NETS = ["IP", "IN", "QP", "QN", "X1P", "X1N", "X2P", "X2N", "A", "B", "C", "D",
                "T1", "T2", "VB1", "VB2"]

# sheet resistance of rppd at the typical corner, from the kit's cornerRES.lib
RPPD_OHM_PER_SQUARE = 260.0

# per core: outputs, sources of the common-gate devices, its switch wells, the
# wells of its varactors, centre tap, gate node and tail source; core 2's
# varactor wells are b and a, so that a reaches Q- and b reaches Q+
CORES = [
    {"core": 1, "outputs": ("IP", "IN"), "x": ("X1P", "X1N"), "switch_wells": ("A", "B"),
     "varactor_wells": ("C", "D"), "tap": "T1", "gate": "VB1", "tail": "S1"},
    {"core": 2, "outputs": ("QP", "QN"), "x": ("X2P", "X2N"), "switch_wells": ("C", "D"),
     "varactor_wells": ("B", "A"), "tap": "T2", "gate": "VB2", "tail": "S2"},
]


def rppd_length(resistance_ohm, width_um):
    return tech.snap(resistance_ohm / RPPD_OHM_PER_SQUARE * width_um)


def bias_sizes(params):
    """Mirror fingers, currents and resistor lengths derived from the parameter file."""
    mirror = params["mirror"]
    per_finger_ua = mirror["ibias_ua"] / mirror["reference_fingers"]
    tail_fingers = round(2 * params["bias"]["side_current_ma"] * 1000 / per_finger_ua)
    sink_ua = per_finger_ua * mirror["sink_fingers"]
    shift_ohm = params["bias"]["level_shift_v"] / (sink_ua * 1e-6)
    wells = params["wells"]
    return {
        "tail_fingers": tail_fingers,
        "tail_ma": tail_fingers * per_finger_ua / 1000,
        "sink_ua": sink_ua,
        "follower_ua": per_finger_ua * mirror["load_fingers"],
        "shift_ohm": shift_ohm,
        "shift_l": rppd_length(shift_ohm, params["level_shift"]["resistor_w"]),
        "reference_l": rppd_length(mirror["reference_resistor_kohm"] * 1000, mirror["resistor_w"]),
        "well_l": rppd_length(wells["resistor_kohm"] * 1000, wells["resistor_w"]),
        "tracking_l": rppd_length(wells["tracking_kohm"] * 1000, wells["resistor_w"]),
    }


# the inductor2 halves of each core's tank, from its positive output to the centre tap and on to the negative
TANK_HALVES = {1: ("N", "S"), 2: ("E", "W")}


# one side of one core on generic nets, as the whole QVCO draws it: the
# varactor array, the switch and the common-gate device, each with a dummy at
# either end, and C1 and C2; P sides take the first of each pair of CORES nets
SIDE_NETS = ["OUT", "X", "XB", "VB", "SW", "VW", "VTUNE", "VDD", "VSS"]


def side_parts(params):
    """The MOS of one side as {row: [(name, drain, gate, source, bulk, w, l, ng, dummy)]}, and C1 and C2."""
    switch = params["switch"]
    gate = params["common_gate"]
    varactor = params["varactor"]
    if gate["instances"] != 2:
        raise ValueError(f"the common-gate device is drawn as two halves, not {gate['instances']} instances")
    dummy_w = switch["dummy_fingers"] * switch["finger_w"]
    width = varactor["fingers"] * varactor["finger_w"]
    rows = {
        "varactor": [(f"var{k}", "VTUNE", "OUT", "VTUNE", "VW", width, varactor["l"], varactor["fingers"], False)
                     for k in range(varactor["instances"])],
        "switch": [(f"sw{k}", "X", "XB", "VDD", "SW", switch["w"] / 2, switch["l"],
                    round(switch["w"] / 2 / switch["finger_w"]), False) for k in range(2)]
                  + [(f"sw_dummy{k}", "VDD", "VDD", "VDD", "VDD", dummy_w, switch["l"], switch["dummy_fingers"], True)
                     for k in range(2)],
        "gate": [(f"cg{k}", "OUT", "VB", "X", "X", gate["w"] / 2, switch["l"],
                  round(gate["w"] / 2 / switch["finger_w"]), False) for k in range(2)]
                + [(f"cg_dummy{k}", "VB", "VB", "VB", "VB", dummy_w, switch["l"], switch["dummy_fingers"], True)
                   for k in range(2)],
    }
    mims = [("C1", "OUT", "X", params["mim"]["c1_side_um"]), ("C2", "X", "VSS", params["mim"]["c2_side_um"])]
    return rows, mims


def side_nets(core, side):
    """The block's nets of one side (0 for P, 1 for N) of core, keyed by the side's generic nets."""
    other = 1 - side
    return {"OUT": core["outputs"][side], "X": core["x"][side], "XB": core["x"][other], "VB": core["gate"],
            "SW": core["switch_wells"][side], "VW": core["varactor_wells"][side], "VTUNE": "VTUNE",
            "VDD": "VDD", "VSS": "VSS"}


SIDE_NAMES = {(1, 0): "P1", (1, 1): "N1", (2, 0): "P2", (2, 1): "N2"}


def side_devices(subckt, params, core, side):
    nets = side_nets(core, side)
    prefix = SIDE_NAMES[(core["core"], side)]
    rows, mims = side_parts(params)
    for row in rows.values():
        for name, drain, gate, source, bulk, w, l, ng, _ in row:
            pmos(subckt, f"{prefix}_{name}", nets[drain], nets[gate], nets[source], nets[bulk], w, l, ng)
    for name, top, bottom, side_um in mims:
        mim(subckt, f"{prefix}_{name}", nets[top], nets[bottom], side_um)


TAIL_ROW_FINGERS = 60


def tail_rows(fingers):
    """Fingers of each row of a tail of this many fingers, shared out as evenly as they go."""
    if fingers < 1:
        raise ValueError(f"a tail of {fingers} fingers cannot be drawn")
    rows = -(-fingers // TAIL_ROW_FINGERS)
    return [fingers // rows + (1 if k >= rows - fingers % rows else 0) for k in range(rows)]


def core_devices(subckt, params, core, sizes):
    """The two sides, the tank halves, the tail, the enable switch and the VB network of one core."""
    number = core["core"]
    for side in (0, 1):
        side_devices(subckt, params, core, side)

    # each half carries half of the drawn connection between them in its model's lext and rext
    halves, share = params["halves"], params["floorplan"]
    positive, negative = core["outputs"]
    ends = [(positive, core["tap"]), (core["tap"], negative)]
    for half, (first, second) in zip(TANK_HALVES[number], ends):
        subckt.add(f"L{number}{half}", [first, second, "VSS"], "inductor2",
                   w=um(halves["width_um"]), s=um(halves["spacing_um"]), d=um(halves["inner_um"]),
                   nr_r=halves["turns"], lext=f"{share['lext_nh']:g}n", rext=f"{share['rext_ohm']:g}")

    # the enable switch sits above the tail source, so that the source does not
    # float up while EN is low and pull the gate line down at the EN edge
    mirror = params["mirror"]
    finger = mirror["finger_w"]
    enable = params["enable"]
    nmos(subckt, f"MEN{number}", core["tap"], "ENB", core["tail"], "VSS",
         enable["switch_w"], 0.13, enable["switch_fingers"])
    # the tail in the rows that its layout folds it into, as many instances
    for k, fingers in enumerate(tail_rows(sizes["tail_fingers"])):
        nmos(subckt, f"MT{number}_{k}", core["tail"], "NB", "VSS", "VSS", finger * fingers, mirror["l"], fingers)

    nmos(subckt, f"MS{number}", core["gate"], "NB", "VSS", "VSS",
         finger * mirror["sink_fingers"], mirror["l"], mirror["sink_fingers"])
    rppd(subckt, f"RS{number}", core["tap"], core["gate"], params["level_shift"]["resistor_w"], sizes["shift_l"])
    mim(subckt, f"CB{number}", core["gate"], core["tap"], params["level_shift"]["bypass_side_um"])


def flatten(subckt, children):
    """Kit devices of subckt with their nodes on its own nets, through one level of child cells."""
    devices = []
    for instance in subckt.instances:
        child = children.get(instance.model)
        if child is None:
            devices.append((instance.name, instance.model, instance.nodes))
            continue
        nets = dict(zip(child.ports, instance.nodes))
        for inner in child.instances:
            if inner.model in children:
                raise ValueError(f"{child.name}: nested cell {inner.model} is not flattened")
            nodes = [nets.get(node, f"{instance.name}.{node}") for node in inner.nodes]
            devices.append((f"{instance.name}.{inner.name}", inner.model, nodes))
    return devices


def schematic(layout, params):
    """The whole QVCO as one netlist of kit devices, split into instances as the layout draws them."""
    sizes = bias_sizes(params)
    subckt = Subckt("qvco", QVCO_PORTS)
    for core in CORES:
        core_devices(subckt, params, core, sizes)

    # gate line NB driven by a source follower from IBIAS; the resistor puts the
    # reference's drain near the tails' drain level, so that the ratio holds
    mirror = params["mirror"]
    finger = mirror["finger_w"]
    rppd(subckt, "RREF", "IBIAS", "DREF", mirror["resistor_w"], sizes["reference_l"])
    nmos(subckt, "MREF", "DREF", "NB", "VSS", "VSS",
         finger * mirror["reference_fingers"], mirror["l"], mirror["reference_fingers"])
    nmos(subckt, "MF", "VDD", "IBIAS", "NB", "VSS",
         mirror["follower_w"], mirror["follower_l"], mirror["follower_fingers"])
    nmos(subckt, "MSF", "NB", "NB", "VSS", "VSS",
         finger * mirror["load_fingers"], mirror["l"], mirror["load_fingers"])
    mim(subckt, "CIB", "IBIAS", "VSS", mirror["bypass_side_um"])

    enable = params["enable"]
    pmos(subckt, "MBP1", "ENN", "EN", "VDD", "VDD", enable["buffer_pmos_w"] / 4, 0.13, 1)
    nmos(subckt, "MBN1", "ENN", "EN", "VSS", "VSS", enable["buffer_nmos_w"] / 4, 0.13, 1)
    pmos(subckt, "MBP2", "ENB", "ENN", "VDD", "VDD", enable["buffer_pmos_w"], 0.13, 2)
    nmos(subckt, "MBN2", "ENB", "ENN", "VSS", "VSS", enable["buffer_nmos_w"], 0.13, 2)

    wells = params["wells"]
    for net in ("A", "B", "C", "D"):
        rppd(subckt, f"RW{net}", net, "VDD", wells["resistor_w"], sizes["well_l"])
        rppd(subckt, f"RT{net}", net, "VTUNE", wells["resistor_w"], sizes["tracking_l"])

    use_rf_card(subckt, QVCO_RF_NETS)
    return [subckt], manifest(subckt, {}, sizes)


def manifest(subckt, children, sizes):
    """Device terminals that the tran bench's measurement reads, on the block's nets in lower case."""
    gates, drains = [], []
    for name, model, nodes in flatten(subckt, children):
        if model not in ("sg13_lv_pmos", "sg13_lv_nmos"):
            continue
        drain, gate, source, bulk = (node.lower() for node in nodes)
        others = sorted({drain, source, bulk} - {gate})
        if others:
            gates.append({"device": name, "gate": gate, "others": others})
    for core in CORES:
        for output, x in zip(core["outputs"], core["x"]):
            drains.append({"device": f"core{core['core']}", "drain": output.lower(), "well": x.lower()})
    nets = sorted({node.lower() for _, _, nodes in flatten(subckt, children) for node in nodes} - {"vss"})
    # c is a constant in ngspice's control language, so no vector can take a well's bare name
    wells = ["a", "b", "c", "d"]
    columns = {net: f"well_{net}" if net in wells else net for net in nets}
    return {"cell": "qvco", "ports": QVCO_PORTS, "gates": gates, "drains": drains,
            "wells": wells, "columns": columns,
            "bias": {key: round(value, 6) for key, value in sizes.items()}}


SCHEMATICS = {"qvco": schematic}
