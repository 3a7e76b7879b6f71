import re

import klayout.db as db
import pytest

from conftest import ROOT, manifest_of
from layout_checks import flat_region, read
from routedtank import geometry, netlist, params, tech
from routedtank.blocks import qvco
from routedtank.primitives import pmos_pair

SIZED = params.load(ROOT / "params" / "qvco.toml")

PORTS = ["IP", "IN", "XP", "XN", "VB", "VSS"]
HALVES = ["M1_left", "M2_left", "M2_right", "M1_right"]

# well net, source and drain nets, gate nets and fingers of each well from left to right
HALF_FINGERS = round(SIZED["common_gate"]["w"] / SIZED["common_gate"]["instances"] / SIZED["switch"]["finger_w"])
DUMMY = ("VB", {"VB"}, {"VB"}, SIZED["switch"]["dummy_fingers"])
ROW = [DUMMY,
       ("XP", {"IP", "XP"}, {"VB"}, HALF_FINGERS),
       ("XN", {"IN", "XN"}, {"VB"}, HALF_FINGERS),
       ("XN", {"IN", "XN"}, {"VB"}, HALF_FINGERS),
       ("XP", {"IP", "XP"}, {"VB"}, HALF_FINGERS),
       DUMMY]


def flat_copy(gds):
    layout, top = read(gds)
    flat = layout.cell(layout.add_cell("flat"))
    flat.copy_tree(top)
    flat.flatten(True)
    return layout, flat


def connectivity(layout, cell):
    """Nets of the cell from its drawn layers, named by the Metal1 and Metal2 labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        return l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)

    layers = {name: drawn(name) for name in
              ("NWell", "Activ", "pSD", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")}
    diffusion = (layers["Activ"] & layers["pSD"]) - layers["GatPoly"]
    tie = layers["Activ"] - layers["pSD"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    l2n.register(tie, "tie")

    stack = [layers[name] for name in ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for region in (layers["NWell"], tie, diffusion, layers["GatPoly"], *stack):
        l2n.connect(region)
    l2n.connect(layers["NWell"], tie)
    for region in (tie, diffusion, layers["GatPoly"]):
        l2n.connect(region, layers["Cont"])
    for metal in ("Metal1", "Metal2"):
        text = l2n.make_text_layer(layout.layer(*tech.LAYERS[f"{metal}.text"]), f"{metal}_text")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers, diffusion


def row_from_layout(layout, cell):
    """For each n-well from left to right: its net, the nets of its p+ diffusion and gates, and its fingers."""
    l2n, layers, diffusion = connectivity(layout, cell)

    def net_at(layer, polygon):
        net = l2n.probe_net(layer, polygon.bbox().center())
        return None if net is None else net.expanded_name()

    wells = flat_region(layout, cell, "NWell")
    channels = flat_region(layout, cell, "Activ") & flat_region(layout, cell, "GatPoly")
    source_drain = (flat_region(layout, cell, "Activ") & flat_region(layout, cell, "pSD")) \
        - flat_region(layout, cell, "GatPoly")
    row = []
    for well in sorted(wells.each(), key=lambda polygon: polygon.bbox().left):
        inside = db.Region(well)
        gates = {net_at(layers["GatPoly"], finger) for finger in (channels & inside).each()}
        terminals = {net_at(diffusion, part) for part in (source_drain & inside).each()}
        row.append((net_at(layers["NWell"], well), terminals, gates, (channels & inside).count()))
    return row


def gate_moments(layout, cell, well_net):
    """Summed area moments of the channels in every n-well on well_net."""
    l2n, layers, _ = connectivity(layout, cell)
    channels = flat_region(layout, cell, "Activ") & flat_region(layout, cell, "GatPoly")
    mine = db.Region()
    for well in flat_region(layout, cell, "NWell").each():
        net = l2n.probe_net(layers["NWell"], well.bbox().center())
        if net is not None and net.expanded_name() == well_net:
            mine += channels & db.Region(well)
    return geometry.moments(mine)


def devices(built):
    return {device.name: device for device in
            netlist.kit_mos((built / "schematic" / "cg_pair.spice").read_text())}


def test_ports_come_in_order(built):
    assert qvco.CG_PAIR_PORTS == PORTS
    text = (built / "schematic" / "cg_pair.spice").read_text()
    header = re.search(r"^\.subckt\s+cg_pair\s+(.*)$", text, re.MULTILINE)
    assert header and header.group(1).split() == PORTS
    assert manifest_of(built, "cg_pair")["ports"] == PORTS


def test_the_row_reads_back_from_the_gds_in_abba_order(built):
    layout, cell = flat_copy(built / "gds" / "cg_pair.gds")
    assert row_from_layout(layout, cell) == ROW


def test_the_ring_is_on_vss(built):
    layout, cell = flat_copy(built / "gds" / "cg_pair.gds")
    l2n, layers, _ = connectivity(layout, cell)
    ring = manifest_of(built, "cg_pair")["rings"][0]
    x0, y0, _, _ = ring["outer"]
    net = l2n.probe_net(layers["Metal1"], db.DPoint(x0 + 0.1, y0 + 0.1))
    assert net is not None and net.expanded_name() == "VSS"


def test_a_well_cut_from_its_track_is_found(built):
    layout, cell = flat_copy(built / "gds" / "cg_pair.gds")
    well = manifest_of(built, "cg_pair")["wells"][4]["box"]
    below = db.Region(db.DBox(well[0], -20.0, well[2], well[1]).to_itype(tech.DBU))
    index = layout.layer(*tech.LAYERS["Metal3"])
    kept = db.Region(cell.shapes(index)) - below
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    well_net, terminals, _, _ = row_from_layout(layout, cell)[4]
    assert well_net != "XP" and "XP" not in terminals


def test_the_halves_share_one_centroid_in_the_gds(built):
    layout, cell = flat_copy(built / "gds" / "cg_pair.gds")
    area_p, x_p, y_p = gate_moments(layout, cell, "XP")
    area_n, x_n, y_n = gate_moments(layout, cell, "XN")
    assert area_p == area_n > 0
    for first, second in ((x_p, x_n), (y_p, y_n)):
        assert abs(first - second) / (3 * area_p) * tech.DBU <= geometry.CENTROID_TOLERANCE_UM
    group = manifest_of(built, "cg_pair")["matched"]
    assert group == [{"name": "cg_pair_devices", "kind": "common_centroid", "groups": ["M1", "M2"]}]
    result = geometry.check_cell(built / "gds" / "cg_pair.gds", built / "manifest" / "cg_pair.json", "cg_pair")
    assert result.passed, result.reasons


def test_each_well_is_on_its_device_source(built):
    manifest = manifest_of(built, "cg_pair")
    by_name = {device["name"]: device for device in manifest["devices"]}
    for well in manifest["wells"]:
        for name in well["devices"]:
            nets = by_name[name]["nets"]
            assert nets["b"] == nets["s"] == well["net"]
    assert [well["net"] for well in manifest["wells"]] == [entry[0] for entry in ROW]
    assert manifest["coupling_wells"] == []
    found = devices(built)
    for name in HALVES:
        drain, gate, source, bulk = found[name].nodes
        assert bulk == source == {"M1": "XP", "M2": "XN"}[name[:2]]
        assert drain == {"M1": "IP", "M2": "IN"}[name[:2]] and gate == "VB"


def test_the_dummies_are_tied_to_vb(built):
    found = devices(built)
    for name in ("dummy_left", "dummy_right"):
        assert found[name].nodes == ["VB"] * 4
    for device in manifest_of(built, "cg_pair")["devices"]:
        if device["role"] == "dummy":
            assert set(device["nets"].values()) == {"VB"}


def test_the_wells_on_xp_and_xn_carry_equal_area(built):
    layout, cell = flat_copy(built / "gds" / "cg_pair.gds")
    l2n, layers, _ = connectivity(layout, cell)
    area = {}
    for well in flat_region(layout, cell, "NWell").each():
        net = l2n.probe_net(layers["NWell"], well.bbox().center()).expanded_name()
        area[net] = area.get(net, 0) + well.area()
    assert area["XP"] == area["XN"] > 0
    assert set(area) == {"XP", "XN", "VB"}


def test_the_four_halves_take_the_rf_card(built):
    found = devices(built)
    cards = {name: device.params.get("rfmode", "0") for name, device in found.items()}
    assert cards == {"dummy_left": "0", "M1_left": "1", "M2_left": "1", "M2_right": "1", "M1_right": "1",
                     "dummy_right": "0"}


def test_the_halves_are_the_schematic_instances_of_m1_and_m2(built):
    # M1 and M2 of core 1 are the common-gate halves of its P and N sides
    schematic = {device.name: device for device in
                 netlist.kit_mos((built / "schematic" / "qvco.spice").read_text())}
    core_nets = {"IP": "IP", "IN": "IN", "XP": "X1P", "XN": "X1N", "VB": "VB1"}
    found = devices(built)
    sizes = set()
    for label, side in (("M1", "P1"), ("M2", "N1")):
        halves = sorted(name for name in schematic if re.fullmatch(rf"{side}_cg\d+", name))
        assert halves == [f"{side}_cg0", f"{side}_cg1"]
        drawn = [found[name] for name in HALVES if name.startswith(label)]
        assert len(drawn) == len(halves)
        for device in drawn + [schematic[name] for name in halves]:
            sizes.add((device.params["w"], device.params["l"], device.params["ng"]))
        for name in halves:
            for device in drawn:
                assert [core_nets[node] for node in device.nodes] == schematic[name].nodes, (device.name, name)
    assert len(sizes) == 1


def test_a_common_gate_of_three_instances_is_refused():
    values = params.load(ROOT / "params" / "qvco.toml")
    values["common_gate"] = dict(values["common_gate"], instances=3)
    with pytest.raises(ValueError, match="two halves, not 3 instances"):
        qvco.cg_pair(db.Layout(), values)


M1 = {"label": "M1", "drain": "IP", "gate": "VB", "source": "XP", "bulk": "XP"}
M2 = {"label": "M2", "drain": "IN", "gate": "VB", "source": "XN", "bulk": "XN"}


@pytest.mark.parametrize("first,second,settings,reason", [
    (dict(M1, source=None), M2, {"dummy": "VB"}, "device M1 has no source net"),
    (M1, M2, {}, "the dummies need a net"),
    (M1, dict(M2, label="M1"), {"dummy": "VB"}, "both devices are labelled M1"),
])
def test_a_pair_missing_a_net_or_with_one_label_twice_is_refused(first, second, settings, reason):
    sizes = dict(SIZED["switch"], w=SIZED["common_gate"]["w"])
    with pytest.raises(ValueError, match=reason):
        pmos_pair(db.Layout(), "pair", first, second, None, sizes, SIZED["layout"], **settings)
