import re

import klayout.db as db
import pytest

from conftest import ROOT, manifest_of
from layout_checks import flat_region, read
from routedtank import params, tech
from routedtank.blocks import qvco

SIZED = params.load(ROOT / "params" / "qvco.toml")


def instances(built, cell_name):
    text = (built / "schematic" / f"{cell_name}.spice").read_text()
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            parts = line.split()
            values = dict(token.split("=") for token in parts if "=" in token)
            found.append((parts[0][1:], [p for p in parts[1:] if "=" not in p], values))
    return found


def side_um(value):
    return float(value.rstrip("u"))


def plate_area(units, top, bottom):
    return sum(side_um(values["w"]) * side_um(values["l"]) for _, nodes, values in units
               if nodes[:2] == [top, bottom])


def test_mim_pair_holds_c1_and_c2_of_the_sizing(built):
    units = instances(built, "mim_pair")
    assert all(nodes[-1] == "cap_cmim" for _, nodes, _ in units)
    c1 = SIZED["mim"]["c1_side_um"] ** 2
    c2 = SIZED["mim"]["c2_side_um"] ** 2
    for top, bottom, area in (("IP", "XP", c1), ("IN", "XN", c1), ("XP", "VSS", c2), ("XN", "VSS", c2)):
        assert plate_area(units, top, bottom) == pytest.approx(area, rel=0.01)
    assert plate_area(units, "IP", "XP") == plate_area(units, "IN", "XN")


def test_mim_units_are_drawn_where_the_manifest_says(built):
    manifest = manifest_of(built, "mim_pair")
    layout, cell = read(built / "gds" / "mim_pair.gds")
    plates = flat_region(layout, cell, "MIM")
    assert plates.count() == len(manifest["devices"]) == len(instances(built, "mim_pair"))
    for device in manifest["devices"]:
        box = db.Region(db.DBox(*device["mim"]).to_itype(tech.DBU))
        assert (box ^ (plates & box)).is_empty()


def test_mim_dummies_stand_on_the_outer_edges_and_are_shorted_to_vss(built):
    manifest = manifest_of(built, "mim_pair")
    units = {name: nodes for name, nodes, _ in instances(built, "mim_pair")}
    for group in manifest["matched"]:
        names = {name for pair in group["pairs"] for name in pair}
        members = [d for d in manifest["devices"] if d["name"] in names]
        outer = min(d["mim"][0] for d in members), max(d["mim"][2] for d in members)
        for device in members:
            at_edge = device["mim"][0] == outer[0] or device["mim"][2] == outer[1]
            assert at_edge == (device["role"] == "dummy"), device["name"]
            if device["role"] == "dummy":
                assert units[device["name"]][:2] == ["VSS", "VSS"]


@pytest.mark.parametrize("wanted,fits", [(9.08, True), (8.92, True), (9.12, False), (8.9, False)])
def test_c1_must_fill_whole_columns_within_one_percent(wanted, fits):
    values = {"mim": {"c2_side_um": 10.0, "c1_side_um": 10.0 * wanted ** 0.5}, "mim_array": {"rows": 3}}
    if fits:
        assert qvco.mim_units(values) == (10.0, 3, 3)
    else:
        with pytest.raises(ValueError, match="off in 3 rows"):
            qvco.mim_units(values)


def test_spiral_is_the_sized_inductor3_on_the_kit_pin_order(built):
    ((name, nodes, values),) = instances(built, "spiral")
    assert nodes == ["LA", "LC", "LB", "VSS", "inductor3"]
    spiral = SIZED["spiral"]
    assert side_um(values["w"]) == spiral["width_um"]
    assert side_um(values["s"]) == spiral["spacing_um"]
    assert side_um(values["d"]) == spiral["inner_um"]
    assert int(values["nr_r"]) == spiral["turns"]


def test_spiral_ports_sit_on_the_pcell_terminals(built):
    manifest = manifest_of(built, "spiral")
    layout, cell = read(built / "gds" / "spiral.gds")
    (spiral,) = manifest["spirals"]
    marker = flat_region(layout, cell, "IND").bbox().to_dtype(tech.DBU)
    assert [marker.left, marker.bottom, marker.right, marker.top] == pytest.approx(spiral["marker"])
    for terminal, (metal, box) in spiral["pins"].items():
        index = layout.find_layer(*tech.LAYERS[f"{metal}.text"])
        labels = [s.text for s in cell.shapes(index).each() if s.text.string == terminal]
        assert len(labels) == 1
        x, y = labels[0].x * tech.DBU, labels[0].y * tech.DBU
        assert box[0] <= x <= box[2] and box[1] <= y <= box[3]
        # the terminal reaches out of the marker, where the project's extraction keeps it
        assert box[1] < spiral["marker"][1]


def test_the_model_takes_the_kit_pin_order(built):
    model = (built / "models" / "inductor3.spice").read_text()
    assert re.search(r"^\.subckt inductor3 LA LC LB B ", model, re.MULTILINE)
