import json
import re

import klayout.db as db
import pytest

from conftest import ROOT, manifest_of, run_script
from layout_checks import flat_region, read, unringed_wells, wells_per_hole
from routedtank import params, tech
from routedtank.blocks.qvco import (CG_PAIR_PORTS, MIM_PAIR_PORTS, SPIRAL_PORTS, SWITCH_PAIR_PORTS,
                                    VARACTOR_PAIR_PORTS)

SIZED = params.load(ROOT / "params" / "qvco.toml")

CELLS = {"switch_pair": SWITCH_PAIR_PORTS, "varactor_pair": VARACTOR_PAIR_PORTS,
         "mim_pair": MIM_PAIR_PORTS, "spiral": SPIRAL_PORTS, "cg_pair": CG_PAIR_PORTS}


def centroid(boxes):
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    x = sum((x1 - x0) * (y1 - y0) * (x0 + x1) / 2 for x0, y0, x1, y1 in boxes) / area
    y = sum((x1 - x0) * (y1 - y0) * (y0 + y1) / 2 for x0, y0, x1, y1 in boxes) / area
    return x, y


def activ_drawn(built, cell_name, devices):
    """Every device's Activ box of the manifest stands in the GDS."""
    layout, cell = read(built / "gds" / f"{cell_name}.gds")
    activ = flat_region(layout, cell, "Activ")
    for device in devices:
        box = db.Region(db.DBox(*device["activ"]).to_itype(tech.DBU))
        assert (box - activ).is_empty(), f"{device['name']} is not drawn where the manifest says"


def test_centroids_of_the_switches_coincide(built):
    manifest = manifest_of(built, "switch_pair")
    devices = [d for d in manifest["devices"] if d["role"] == "device"]
    activ_drawn(built, "switch_pair", devices)
    a = centroid([d["activ"] for d in devices if d["group"] == "A"])
    b = centroid([d["activ"] for d in devices if d["group"] == "B"])
    assert a == pytest.approx(b, abs=tech.GRID)
    assert [d["group"] for d in sorted(devices, key=lambda d: d["activ"][0])] == ["A", "B", "B", "A"]


def test_dummies_stand_at_both_ends(built):
    manifest = manifest_of(built, "switch_pair")
    activ_drawn(built, "switch_pair", manifest["devices"])
    by_x = sorted(manifest["devices"], key=lambda d: d["activ"][0])
    assert by_x[0]["role"] == "dummy" and by_x[-1]["role"] == "dummy"
    assert all(d["role"] == "device" for d in by_x[1:-1])
    for dummy in (by_x[0], by_x[-1]):
        assert set(dummy["nets"][t] for t in "dgs") == {"VDD"}


def test_each_switch_half_sits_in_a_well_of_its_own(built):
    manifest = manifest_of(built, "switch_pair")
    assert [w["net"] for w in manifest["wells"]] == ["VDD", "A", "B", "B", "A", "VDD"]
    assert all(len(w["devices"]) == 1 for w in manifest["wells"])
    for device in manifest["devices"]:
        assert device["nets"]["b"] == {"A": "A", "B": "B", "": "VDD"}[device["group"]]


def well_area(manifest, net):
    return sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in
               (w["box"] for w in manifest["wells"] if w["net"] == net))


@pytest.mark.parametrize("cell_name,nets", [("switch_pair", "AB"), ("varactor_pair", "CD")])
def test_coupling_wells_carry_equal_area(built, cell_name, nets):
    manifest = manifest_of(built, cell_name)
    layout, cell = read(built / "gds" / f"{cell_name}.gds")
    drawn = flat_region(layout, cell, "NWell").area() * tech.DBU ** 2
    listed = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in (w["box"] for w in manifest["wells"]))
    assert drawn == pytest.approx(listed)
    first, second = nets
    assert well_area(manifest, first) == pytest.approx(well_area(manifest, second), rel=1e-9)


@pytest.mark.parametrize("cell_name", CELLS)
def test_every_coupling_well_lies_inside_a_closed_ring(built, cell_name):
    layout, cell = read(built / "gds" / f"{cell_name}.gds")
    wells = flat_region(layout, cell, "NWell")
    assert wells.count() == len(manifest_of(built, cell_name)["wells"])
    assert unringed_wells(layout, cell) == []
    assert all(count == 1 for count in wells_per_hole(layout, cell))


def test_a_ring_with_a_one_grid_gap_is_found(built):
    layout, cell = read(built / "gds" / "switch_pair.gds")
    manifest = manifest_of(built, "switch_pair")
    ring = manifest["rings"][0]
    hole = ring["holes"][1]
    middle = tech.snap((hole[0] + hole[2]) / 2)
    cut = db.DBox(middle, ring["outer"][1] - 1, middle + tech.GRID, hole[1] + 0.01)
    flat = layout.cell(layout.add_cell("flat"))
    flat.copy_tree(cell)
    flat.flatten(True)
    for name in ("Activ", "Metal1", "pSD"):
        index = layout.layer(*tech.LAYERS[name])
        region = db.Region(flat.begin_shapes_rec(index)) - db.Region(cut.to_itype(tech.DBU))
        flat.shapes(index).clear()
        flat.shapes(index).insert(region)
    open_wells = unringed_wells(layout, flat)
    assert [well.to_dtype(tech.DBU).left for well in open_wells] == pytest.approx([manifest["wells"][1]["box"][0]])


@pytest.mark.parametrize("cell_name,ports", CELLS.items())
def test_netlist_ports_come_in_the_stated_order(built, cell_name, ports):
    text = (built / "schematic" / f"{cell_name}.spice").read_text()
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE)
    assert header and header.group(1) == cell_name
    assert header.group(2).split() == ports
    assert manifest_of(built, cell_name)["ports"] == ports


@pytest.mark.parametrize("cell_name", CELLS)
def test_every_port_is_labelled_on_metal_in_the_top_cell(built, cell_name):
    layout, cell = read(built / "gds" / f"{cell_name}.gds")
    labels = set()
    for metal in ("Metal1", "Metal2", "Metal3", "TopMetal1", "TopMetal2"):
        index = layout.find_layer(*tech.LAYERS[f"{metal}.text"])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            labels.add(shape.text.string)
    assert labels == set(CELLS[cell_name])


def test_varactor_is_split_into_instances(built):
    text = (built / "schematic" / "varactor_pair.spice").read_text()
    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    for gate, well in (("IP", "C"), ("IN", "D")):
        mine = [parts for parts in instances if parts[2] == gate]
        assert len(mine) == SIZED["varactor"]["instances"] > 1
        assert all(parts[1] == parts[3] == "VTUNE" and parts[4] == well for parts in mine)
        assert all(f"l={SIZED['varactor']['l']:g}u" in parts for parts in mine)


def test_varactor_arrays_are_mirror_images(built):
    manifest = manifest_of(built, "varactor_pair")
    activ_drawn(built, "varactor_pair", manifest["devices"])
    group = manifest["matched"][0]
    axis = group["axis_x"]
    boxes = {d["name"]: d["activ"] for d in manifest["devices"]}
    for left, right in group["pairs"]:
        x0, y0, x1, y1 = boxes[left]
        assert boxes[right] == pytest.approx([2 * axis - x1, y0, 2 * axis - x0, y1], abs=tech.GRID / 2)


def test_shared_well_mode_puts_the_pair_in_one_ringed_well(tmp_path):
    result = run_script(ROOT / "tests" / "cases" / "shared_well_pair.py", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    manifest = json.loads((tmp_path / "shared_pair.json").read_text())
    assert [w["net"] for w in manifest["wells"]] == ["NW"]
    assert manifest["coupling_wells"] == []
    layout, cell = read(tmp_path / "shared_pair.gds")
    assert flat_region(layout, cell, "NWell").count() == 1
    assert unringed_wells(layout, cell) == []
    devices = [d for d in manifest["devices"] if d["role"] == "device"]
    a = centroid([d["activ"] for d in devices if d["group"] == "A"])
    b = centroid([d["activ"] for d in devices if d["group"] == "B"])
    assert a == pytest.approx(b, abs=tech.GRID)
    bulks = {line.split()[4] for line in (tmp_path / "shared_pair.spice").read_text().splitlines()
             if line.startswith("X")}
    assert bulks == {"NW"}
