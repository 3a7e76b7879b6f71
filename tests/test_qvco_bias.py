import copy
import json
import re

import klayout.db as db
import pytest

from conftest import ROOT, run_script
from layout_checks import flat_region, read, ring_holes
from routedtank import geometry, params, tech
from routedtank.blocks import qvco, qvco_bias
from routedtank.netlist import Instance, Subckt
from routedtank.primitives.draw import Rect, cut_array
from routedtank.primitives.nmos_row import Mos, Wiring, WiringError, nmos_rows, pmos_well

SIZED = params.load(ROOT / "params" / "qvco.toml")
CELLS = {qvco_bias.TAIL_CELL: qvco_bias.TAIL_PORTS, qvco_bias.BIAS_CELL: qvco_bias.BIAS_PORTS}
BIAS_DEVICES = ["RREF", "MREF", "MF", "MSF", "CIB", "MBP1", "MBN1", "MBP2", "MBN2"] + \
    [f"R{kind}{net}" for net in "ABCD" for kind in "WT"]
POLY_RESISTOR = (128, 0)


# the whole QVCO's schematic netlist, written beside the blocks by a second klayout run
SCHEMATIC_SCRIPT = """
from pathlib import Path
import klayout.db as db
from routedtank import netlist, params, tech
from routedtank.blocks import qvco
layout = db.Layout()
layout.dbu = tech.DBU
subckts, _ = qvco.schematic(layout, params.load(values))
netlist.write(Path(out) / "qvco.spice", subckts, "qvco: schematic for tests/test_qvco_bias.py")
"""


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    out = tmp_path_factory.mktemp("qvco_bias")
    values = ROOT / "params" / "qvco.toml"
    result = run_script(ROOT / "routedtank" / "blocks" / "qvco_bias.py", out, params=values)
    assert result.returncode == 0, result.stdout + result.stderr
    script = out / "schematic.py"
    script.write_text(SCHEMATIC_SCRIPT)
    result = run_script(script, out, values=values)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def manifest(blocks, cell_name):
    return json.loads((blocks / "manifest" / f"{cell_name}.json").read_text())


def instances(text, cell_name):
    """Name, nodes, model and parameters of each X line of one subcircuit."""
    found, inside = {}, False
    for line in text.splitlines():
        parts = line.split()
        if line.startswith(".subckt"):
            inside = parts[1] == cell_name
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("X"):
            positional = [part for part in parts if "=" not in part]
            found[positional[0][1:]] = (positional[1:-1], positional[-1],
                                        dict(part.split("=") for part in parts if "=" in part))
    return found


def sizes(entry):
    nodes, model, values = entry
    return nodes, model, {key: value for key, value in values.items() if key in ("w", "l", "ng")}


@pytest.mark.parametrize("cell_name", CELLS)
def test_each_block_builds_its_views_with_one_top_cell(blocks, cell_name):
    layout, cell = read(blocks / "gds" / f"{cell_name}.gds")
    assert cell.name == cell_name
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", (blocks / "schematic" / f"{cell_name}.spice").read_text(),
                       re.MULTILINE)
    assert header.group(1) == cell_name and header.group(2).split() == CELLS[cell_name]
    assert manifest(blocks, cell_name)["ports"] == CELLS[cell_name]
    elements = (blocks / "lvs" / f"{cell_name}.spice").read_text()
    assert not re.search(r"^X", elements, re.MULTILINE)


@pytest.mark.parametrize("cell_name,limit", [(qvco_bias.TAIL_CELL, (130.0, 130.0)),
                                             (qvco_bias.BIAS_CELL, (130.0, 260.0))])
def test_each_block_fits_its_place(blocks, cell_name, limit):
    layout, cell = read(blocks / "gds" / f"{cell_name}.gds")
    box = cell.dbbox()
    assert [box.left, box.bottom, box.right, box.top] == pytest.approx(manifest(blocks, cell_name)["bbox"])
    assert box.width() <= limit[0] and box.height() <= limit[1]


@pytest.mark.parametrize("cell_name", CELLS)
def test_every_port_is_a_labelled_metal3_pin_on_the_outline(blocks, cell_name):
    layout, cell = read(blocks / "gds" / f"{cell_name}.gds")
    outline = cell.dbbox()
    pins = flat_region(layout, cell, "Metal3.pin")
    metal = flat_region(layout, cell, "Metal3")
    labels = {}
    for shape in cell.shapes(layout.find_layer(*tech.LAYERS["Metal3.text"])).each():
        labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    listed = manifest(blocks, cell_name)["pins"]
    assert sorted(labels) == sorted(listed) == sorted(CELLS[cell_name])
    for net, (layer, box) in listed.items():
        assert layer == "Metal3"
        (point,) = labels[net]
        rect = db.DBox(*box)
        point = db.DPoint(point.x * tech.DBU, point.y * tech.DBU)
        shape = db.Region(rect.to_itype(tech.DBU))
        assert (shape - pins).is_empty() and (shape - metal).is_empty()
        assert rect.contains(point)
        assert (outline & rect) == rect
        assert outline.left == rect.left or outline.bottom == rect.bottom or \
            outline.right == rect.right or outline.top == rect.top


def schematic_tail(blocks, core):
    listed = instances((blocks / "qvco.spice").read_text(), "qvco")
    nets = {core["tap"]: "T", core["gate"]: "VB", core["tail"]: "S"}
    number = core["core"]
    found = {}
    for name in qvco_bias.TAIL_DEVICES:
        for key, entry in listed.items():
            if key == f"{name}{number}" or key.startswith(f"{name}{number}_"):
                found[name + key.removeprefix(f"{name}{number}")] = \
                    ([nets.get(node, node) for node in entry[0]],) + entry[1:]
    return found


@pytest.mark.parametrize("core", qvco.CORES, ids=lambda core: f"core{core['core']}")
def test_the_tail_holds_the_schematic_tail_of_each_core(blocks, core):
    mine = instances((blocks / "schematic" / "qvco_tail.spice").read_text(), "qvco_tail")
    wanted = schematic_tail(blocks, core)
    rows = qvco.tail_rows(qvco.bias_sizes(SIZED)["tail_fingers"])
    assert len(mine) == len(wanted) == 4 + len(rows)
    assert {name: sizes(entry) for name, entry in mine.items()} == \
        {name: sizes(entry) for name, entry in wanted.items()}
    assert sum(int(mine[f"MT_{k}"][2]["ng"]) for k in range(len(rows))) == qvco.bias_sizes(SIZED)["tail_fingers"]


def test_the_bias_block_holds_the_schematic_bias_devices(blocks):
    mine = instances((blocks / "schematic" / "qvco_bias.spice").read_text(), "qvco_bias")
    listed = instances((blocks / "qvco.spice").read_text(), "qvco")
    assert sorted(mine) == sorted(BIAS_DEVICES)
    assert {name: sizes(entry) for name, entry in mine.items()} == \
        {name: sizes(listed[name]) for name in BIAS_DEVICES}


def test_the_schematic_gives_the_tail_an_rf_card_that_the_drawn_nmos_does_not_carry(blocks):
    mine = instances((blocks / "schematic" / "qvco_tail.spice").read_text(), "qvco_tail")
    wanted = schematic_tail(blocks, qvco.CORES[0])
    differing = {name: sorted(set(wanted[name][2].items()) ^ set(mine[name][2].items())) for name in mine}
    assert {name: items for name, items in differing.items() if items} == \
        {"MEN": [("rfmode", "1")], "MS": [("rfmode", "1")]}


@pytest.mark.parametrize("cell_name", CELLS)
def test_the_drawn_devices_add_up_to_the_subcircuit(blocks, cell_name):
    drawn = manifest(blocks, cell_name)["devices"]
    for name, (nodes, model, values) in instances((blocks / "schematic" / f"{cell_name}.spice").read_text(),
                                                  cell_name).items():
        parts = [d for d in drawn if d["group"] == name]
        if model == "rppd":
            assert parts == []
            continue
        assert parts, name
        if model == "cap_cmim":
            (part,) = parts
            x0, y0, x1, y1 = part["mim"]
            assert (round(x1 - x0, 4), round(y1 - y0, 4)) == (float(values["w"][:-1]), float(values["l"][:-1]))
            continue
        assert round(sum(p["w"] for p in parts), 4) == float(values["w"][:-1])
        assert sum(p["ng"] for p in parts) == int(values["ng"])
        assert {p["nets"]["d"] for p in parts} == {nodes[0]} and {p["nets"]["g"] for p in parts} == {nodes[1]}


@pytest.mark.parametrize("cell_name", CELLS)
def test_every_nmos_lies_in_a_closed_ring_and_every_pmos_in_a_tied_well(blocks, cell_name):
    layout, cell = read(blocks / "gds" / f"{cell_name}.gds")
    wells, holes = ring_holes(layout, cell)
    channels = flat_region(layout, cell, "Activ") & flat_region(layout, cell, "GatPoly")
    nmos = channels - wells
    assert not nmos.is_empty()
    for channel in nmos.each():
        assert any((db.Region(channel) - hole).is_empty() for hole in holes)
    ties = (flat_region(layout, cell, "Activ") - flat_region(layout, cell, "pSD")) & wells
    for well in wells.each():
        inside = db.Region(well)
        if not (channels & inside).is_empty():
            assert not (ties & inside).is_empty()
    result = geometry.check_cell(blocks / "gds" / f"{cell_name}.gds", blocks / "manifest" / f"{cell_name}.json",
                                 cell_name)
    assert result.passed, result.reasons


def test_the_well_resistors_are_drawn_alike(blocks):
    entries = {r["name"]: r for r in manifest(blocks, qvco_bias.BIAS_CELL)["resistors"]}
    layout, cell = read(blocks / "gds" / f"{qvco_bias.BIAS_CELL}.gds")
    bodies = db.Region(cell.begin_shapes_rec(layout.find_layer(*POLY_RESISTOR))).merged()
    drawn = sorted([round(v * tech.DBU, 4) for v in (b.left, b.bottom, b.right, b.top)]
                   for b in (polygon.bbox() for polygon in bodies.each()))
    assert drawn == sorted(entry["body"] for entry in entries.values())
    for kind in "WT":
        group = [entries[f"R{kind}{net}"] for net in "ABCD"]
        shapes = {(round(e["body"][2] - e["body"][0], 4), round(e["body"][3] - e["body"][1], 4)) for e in group}
        assert len(shapes) == 1 and all(e["turned"] for e in group)
        assert len({e["body"][0] for e in group}) == 1
    lengths = {entries[f"R{kind}{net}"]["wiring_um"] for net in "ABCD" for kind in "WT"}
    assert len(lengths) == 1


def test_the_tail_path_is_as_wide_as_its_current_needs(blocks):
    current = manifest(blocks, qvco_bias.TAIL_CELL)["current"]
    assert current["tail_ma"] == pytest.approx(qvco.bias_sizes(SIZED)["tail_ma"])
    assert current["tail_ma"] / current["width_um"] <= current["density_ma_per_um"]


def test_a_tail_of_zero_fingers_is_refused():
    values = copy.deepcopy(SIZED)
    values["bias"]["side_current_ma"] = 0.001
    assert qvco.bias_sizes(values)["tail_fingers"] == 0
    with pytest.raises(ValueError, match="a tail of 0 fingers"):
        qvco_bias.tail_block(db.Layout(), values, qvco.CORES[0])


def mos(ng, w=4.8, l=0.5):
    return Instance("MT", ["S", "NB", "VSS", "VSS"], "sg13_lv_nmos", {"w": f"{w}u", "l": f"{l}u", "ng": ng})


@pytest.mark.parametrize("instance,drawable", [
    (mos(1), True), (mos(0), False), (mos(1, w=0), False), (mos(1, l=0.13), True), (mos(1, l=0.125), False),
    (Instance("R", ["A", "B", "VSS"], "rppd", {"w": "0.5u", "l": "0.5u"}), True),
    (Instance("R", ["A", "B", "VSS"], "rppd", {"w": "0.5u", "l": "0.495u"}), False),
    (Instance("R", ["A", "B", "VSS"], "rppd", {"w": "0.495u", "l": "10u"}), False),
    (Instance("C", ["A", "B"], "cap_cmim", {"w": "1.14u", "l": "1.14u"}), True),
    (Instance("C", ["A", "B"], "cap_cmim", {"w": "1.135u", "l": "20u"}), False),
    (Instance("C", ["A", "B"], "cap_cmim", {"w": "75u", "l": "75u"}), True),
    (Instance("C", ["A", "B"], "cap_cmim", {"w": "75.005u", "l": "75u"}), False),
])
def test_sizes_just_past_the_kit_limits_are_refused(instance, drawable):
    if drawable:
        qvco_bias.check_instance(instance)
    else:
        with pytest.raises(ValueError, match="cannot be drawn"):
            qvco_bias.check_instance(instance)


def test_the_tail_is_shared_out_over_rows_that_add_up():
    parts = qvco_bias.mos_parts(mos(221, w=1060.8), 4)
    assert [p.ng for p in parts] == [55, 55, 55, 56]
    assert sum(p.w for p in parts) == pytest.approx(1060.8)
    assert {p.instance for p in parts} == {"MT"}
    with pytest.raises(ValueError, match="drawn as"):
        subckt = Subckt("tail", [])
        subckt.instances.append(mos(221, w=1060.8))
        qvco_bias.check_drawn(subckt, parts[:3])


@pytest.mark.parametrize("current,width", [(2.21, 2.3), (2.2, 2.2), (2.201, 2.3)])
def test_the_power_width_keeps_the_design_density(current, width):
    assert qvco_bias.power_width(current) == width


@pytest.fixture
def canvas():
    layout = db.Layout()
    layout.dbu = tech.DBU
    yield Wiring(layout.create_cell("wiring"))


@pytest.mark.parametrize("gap,fits", [(0.24, True), (0.235, False)])
@pytest.mark.parametrize("order", ["first", "second"])
def test_metal_of_another_net_closer_than_the_space_is_refused(canvas, gap, fits, order):
    shapes = [("A", Rect(0, 0, 1, 1)), ("B", Rect(1 + gap, 0, 2 + gap, 1))]
    if order == "second":
        shapes.reverse()
    canvas.metal("Metal2", shapes[0][1], shapes[0][0])
    if fits:
        canvas.metal("Metal2", shapes[1][1], shapes[1][0])
    else:
        with pytest.raises(WiringError, match="comes within"):
            canvas.metal("Metal2", shapes[1][1], shapes[1][0])


def test_a_via_onto_another_net_and_a_strap_onto_nothing_are_refused(canvas):
    canvas.metal("Metal2", Rect(0, 0, 5, 1), "A")
    with pytest.raises(WiringError, match="not covered by B on Metal2"):
        canvas.via("Via2", Rect(1, 0, 2, 1), "B")
    assert canvas.strap("A", Rect(3, -2, 3.8, 3)) == 4
    with pytest.raises(WiringError, match="lands on no Metal2"):
        canvas.strap("C", Rect(6, -2, 6.8, 3))


@pytest.mark.parametrize("width,height,spaces", [(1.33, 1.33, (0.22, 0.22)), (1.74, 1.74, (0.22, 0.29)),
                                                  (1.74, 1.33, (0.22, 0.22)), (1.33, 1.74, (0.22, 0.22))])
def test_via_arrays_past_three_by_three_take_the_wider_space(canvas, width, height, spaces):
    cut_array(canvas.cell, "Via2", Rect(0, 0, width, height))
    cuts = list(db.Region(canvas.cell.shapes(canvas.cell.layout().layer(*tech.LAYERS["Via2"]))).each())
    found = []
    for edge in (lambda b: b.left, lambda b: b.bottom):
        steps = sorted({edge(p.bbox()) * tech.DBU for p in cuts})
        found.append(round(min(b - a for a, b in zip(steps, steps[1:])) - 0.19, 4))
    assert tuple(found) == spaces


def test_pins_missing_or_inside_the_outline_are_refused():
    outline = Rect(0, 0, 10, 10)
    qvco_bias.check_pins("cell", {"A": ["Metal3", [0, 1, 3, 2]]}, outline, ["A"])
    with pytest.raises(ValueError, match="against ports"):
        qvco_bias.check_pins("cell", {"A": ["Metal3", [0, 1, 3, 2]]}, outline, ["A", "B"])
    with pytest.raises(ValueError, match="does not reach"):
        qvco_bias.check_pins("cell", {"A": ["Metal3", [0.005, 1, 3, 2]]}, outline, ["A"])


def test_a_device_in_the_wrong_row_is_refused(canvas):
    pmos = Mos("P", "pmos", 2.0, 0.13, 1, "D", "G", "VDD", "VDD")
    nmos = Mos("N", "nmos", 2.0, 0.13, 1, "D", "G", "VSS", "VSS")
    with pytest.raises(ValueError, match="only NMOS"):
        nmos_rows(canvas, [[pmos]], 0, 0, SIZED["layout"])
    with pytest.raises(ValueError, match="only PMOS"):
        pmos_well(canvas, [nmos], 0, 0, "VDD")
