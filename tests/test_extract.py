import json
import math
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, manifest_of, run_script
from routedtank import extract, tech
from routedtank.characterise import spice

# the kit's Magic extraction rules for the top metals to substrate, in aF/um2 and aF/um
TOP_METAL_TO_SUBSTRATE = {"TopMetal1": (5.649, 37.383), "TopMetal2": (3.233, 31.175)}

MARKER = [-20.0, 0.0, 20.0, 40.0]
PINS = {"LA": ["TopMetal1", [-10.0, -1.0, -6.0, 1.0]], "LB": ["TopMetal1", [6.0, -1.0, 10.0, 1.0]],
        "LC": ["TopMetal2", [-2.0, -1.0, 2.0, 1.0]]}
TERMINALS = {"LA": "LA", "LC": "LC", "LB": "LB", "B": "VSS"}
SCHEMATIC = """* test schematic
.subckt toy LA LB LC VSS
XL1 LA LC LB VSS inductor3 w=8u s=2.1u d=20u nr_r=2
.ends toy
"""



def farads(value, rel=1e-6):
    """pytest.approx without its absolute tolerance of 1e-12, which would pass any capacitance."""
    return pytest.approx(value, rel=rel, abs=0)


def um(box):
    return db.DBox(*box)


def toy_manifest(**changes):
    manifest = {"cell": "toy", "coupling_wells": [], "wells": [], "rings": [], "devices": [], "matched": [],
                "spirals": [{"name": "L1", "marker": MARKER, "terminals": TERMINALS, "pins": PINS,
                             "w": 8.0, "s": 2.1, "d": 20.0, "nr_r": 2}]}
    manifest.update(changes)
    return manifest


def toy_layout(path, wells=(), extra=()):
    """A square 'turn' on TopMetal2 inside the marker, leads to the pins, and n-wells."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("toy")

    def draw(layer, box):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(um(box))

    draw("IND", MARKER)
    for box in ([-15, 30, 15, 35], [-15, 5, -10, 35], [10, 5, 15, 35]):
        draw("TopMetal2", box)
    for x in (-10, 6):
        draw("TopMetal1", [x, -1, x + 4, 8])
        draw("TopVia2", [x + 1, 5, x + 3, 7])
        draw("TopMetal2", [x, 4, x + 4, 8])
    for box in extra:
        draw(*box)
    draw("TopMetal2", [-2, -1, 2, 30])
    draw("TopMetal1", [30, 0, 40, 5])
    for box in wells:
        draw("NWell", box)
    layout.write(str(path))
    return path


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text if isinstance(text, str) else json.dumps(text))
    return path


# spice reading

def test_spice_values():
    assert extract.spice_value("0.12732p") == farads(1.2732e-13)
    assert extract.spice_value("3.086e-17") == farads(3.086e-17)
    assert extract.spice_value("10k") == pytest.approx(1e4)
    assert extract.spice_value("1Meg") == pytest.approx(1e6)
    assert extract.spice_value("2.5fF") == farads(2.5e-15)


@pytest.mark.parametrize("text", ["abc", "1.2.3", "", "p1", "1e999"])
def test_garbled_spice_value_fails(text):
    with pytest.raises(extract.ExtractError):
        extract.spice_value(text)


def test_subckt_with_continuation_and_comments():
    subckts = extract.read_subckts("* title\n.subckt a X Y\nC0 X Y\n+ 1f $ **FLOATING\nR1 X n1 5\n.ends\n")
    assert subckts == {"a": (["X", "Y"], [["C0", "X", "Y", "1f"], ["R1", "X", "n1", "5"]])}


@pytest.mark.parametrize("text", [".subckt a X\nC0 X 0 1f\n", "C0 X 0 1f\n", ".ends\n", "+ 1f\n",
                                  ".subckt a X\n.subckt b Y\n.ends\n.ends\n"])
def test_broken_netlist_fails(text):
    with pytest.raises(extract.ExtractError):
        extract.read_subckts(text)


def test_magic_netlist_keeps_device_lines_and_refuses_other_elements(tmp_path):
    path = write(tmp_path, "toy.spice", ".subckt toy A B\nC0 A B 1f\nX0 A B A A sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    ports, elements, devices = extract.magic_netlist(path, "toy")
    assert elements == [("C0", "A", "B", farads(1e-15))]
    assert devices == [["X0", "A", "B", "A", "A", "sg13_lv_pmos", "w=1u", "l=0.13u"]]
    path = write(tmp_path, "diode.spice", ".subckt toy A B\nD0 A B dantenna\n.ends\n")
    with pytest.raises(extract.ExtractError, match="neither R, C nor"):
        extract.magic_netlist(path, "toy")


def test_magic_netlist_missing_or_garbled_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="wrote no netlist"):
        extract.magic_netlist(tmp_path / "none.spice", "toy")
    with pytest.raises(extract.ExtractError, match="no subcircuit"):
        extract.magic_netlist(write(tmp_path, "other.spice", ".subckt other A\n.ends\n"), "toy")
    with pytest.raises(extract.ExtractError):
        extract.magic_netlist(write(tmp_path, "short.spice", ".subckt toy A\nC0 A\n.ends\n"), "toy")
    with pytest.raises(extract.ExtractError):
        extract.magic_netlist(write(tmp_path, "bad.spice", ".subckt toy A\nC0 A 0 lots\n.ends\n"), "toy")


def test_turns_without_capacitance_fail(tmp_path):
    path = write(tmp_path, "turns.spice", ".subckt turns\n.ends\n")
    with pytest.raises(extract.ExtractError, match="no capacitance"):
        extract.turns_capacitance(path, "turns")


# layout

def test_copy_keeps_pads_and_outside_metal_and_turns_hold_the_rest(tmp_path):
    gds = toy_layout(tmp_path / "toy.gds")
    layout, cell, alone = extract.split_layout(gds, toy_manifest())
    dbu = layout.dbu

    def area(lay, top, name):
        index = lay.find_layer(*tech.LAYERS[name])
        return db.Region(top.begin_shapes_rec(index)).area() * dbu * dbu if index is not None else 0.0

    # TopMetal1: two 4 um pads, 1 um of each inside the marker, and the outside bar
    assert area(layout, cell, "TopMetal1") == pytest.approx(2 * 4 * 2 + 50)
    assert area(layout, cell, "TopMetal2") == pytest.approx(4 * 2)
    (spiral, turns, name), = alone
    turns_cell = turns.cell(name)
    # the turns without the pads: three 150 um2 bars that overlap by 50 um2, and the centre lead
    assert area(turns, turns_cell, "TopMetal1") == pytest.approx(2 * 4 * 7)
    assert area(turns, turns_cell, "TopMetal2") == pytest.approx(3 * 150 - 50 + 4 * 29 + 2 * 16)


@pytest.mark.parametrize("extra,found", [
    ([("Metal3", [-30, 20, 30, 21])], "Metal3"),
    ([("TopMetal2", [4, 12, 8, 14])], "TopMetal2 apart from the turns"),
    ([("TopMetal1", [-5, 12, 5, 14]), ("TopVia2", [-4, 12.5, -3, 13.5])], "TopMetal1 and TopVia2 apart"),
])
def test_metal_of_another_net_under_the_spiral_fails(tmp_path, extra, found):
    gds = toy_layout(tmp_path / "toy.gds", extra=extra)
    with pytest.raises(extract.ExtractError, match=found):
        extract.split_layout(gds, toy_manifest())


def test_spiral_without_marker_or_turns_fails(tmp_path):
    gds = toy_layout(tmp_path / "toy.gds")
    moved = toy_manifest()
    moved["spirals"][0]["marker"] = [100.0, 100.0, 140.0, 140.0]
    with pytest.raises(extract.ExtractError, match="no IND marker"):
        extract.split_layout(gds, moved)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="cannot be read"):
        extract.split_layout(tmp_path / "none.gds", toy_manifest())
    with pytest.raises(extract.ExtractError, match="cannot be read"):
        extract.split_layout(write(tmp_path, "bad.gds", "not a layout"), toy_manifest())
    with pytest.raises(extract.ExtractError, match="no cell other"):
        extract.split_layout(toy_layout(tmp_path / "toy.gds"), dict(toy_manifest(), cell="other"))


def test_well_capacitance_is_area_and_perimeter_at_the_stated_values(tmp_path):
    wells = [[0, 50, 10, 54], [20, 50, 26, 60]]
    gds = toy_layout(tmp_path / "toy.gds", wells)
    layout = db.Layout()
    layout.read(str(gds))
    found = extract.well_capacitance(layout, layout.cell("toy"), toy_manifest(
        coupling_wells=["A", "B"], wells=[{"net": "A", "box": wells[0]}, {"net": "B", "box": wells[1]}]))

    # 10 x 4 um and 6 x 10 um, by hand
    assert found["A"][:2] == pytest.approx((40.0, 28.0))
    assert found["B"][:2] == pytest.approx((60.0, 32.0))
    assert found["A"][2] == farads(40 * 70.13e-18 + 28 * 471.3e-18)
    assert found["B"][2] == farads(60 * 70.13e-18 + 32 * 471.3e-18)
    assert found["B"][2] > found["A"][2]

    swapped = extract.well_capacitance(layout, layout.cell("toy"), toy_manifest(
        coupling_wells=["A", "B"], wells=[{"net": "A", "box": wells[1]}, {"net": "B", "box": wells[0]}]))
    assert swapped["A"] == farads(found["B"])
    assert swapped["B"] == farads(found["A"])


def test_coupling_well_missing_from_gds_or_manifest_fails(tmp_path):
    gds = toy_layout(tmp_path / "toy.gds")
    layout = db.Layout()
    layout.read(str(gds))
    with pytest.raises(extract.ExtractError, match="no n-well in the GDS"):
        extract.well_capacitance(layout, layout.cell("toy"),
                                 toy_manifest(coupling_wells=["A"], wells=[{"net": "A", "box": [0, 50, 10, 54]}]))
    with pytest.raises(extract.ExtractError, match="no well in the manifest"):
        extract.well_capacitance(layout, layout.cell("toy"), toy_manifest(coupling_wells=["A"]))


# manifest and schematic

def test_spiral_instance_must_join_the_terminals_in_the_model_order():
    ports, elements = extract.read_subckts(SCHEMATIC)["toy"]
    spiral = toy_manifest()["spirals"][0]
    assert extract.spiral_instance(elements, spiral).startswith("XL1 LA LC LB VSS inductor3")
    swapped = extract.read_subckts(SCHEMATIC.replace("LA LC LB VSS inductor3", "LA LB LC VSS inductor3"))
    with pytest.raises(extract.ExtractError, match="not an inductor3"):
        extract.spiral_instance(swapped["toy"][1], spiral)
    with pytest.raises(extract.ExtractError, match="no instance XL2"):
        extract.spiral_instance(elements, dict(spiral, name="L2"))


@pytest.mark.parametrize("change", [
    {"spirals": "L1"},
    {"spirals": [{"name": "L1", "marker": MARKER, "terminals": TERMINALS}]},
    {"spirals": [{"name": "L1", "marker": MARKER, "terminals": {"LA": "LA"}, "pins": PINS}]},
    {"spirals": [{"name": "L1", "marker": [1, 1, 0, 0], "terminals": TERMINALS, "pins": PINS}]},
    {"spirals": [{"name": "L1", "marker": MARKER, "terminals": TERMINALS,
                  "pins": dict(PINS, LC=["Metal9", [0, 0, 1, 1]])}]},
])
def test_garbled_spiral_in_manifest_fails(tmp_path, change):
    path = write(tmp_path, "toy.json", toy_manifest(**change))
    with pytest.raises(extract.ExtractError):
        extract.read_manifest(path, "toy")


# devices

EXT = """scale 1000 1 0.5
device msubckt sg13_lv_pmos 200 300 201 301 l=26 w=800 "B" "G" 52 0 "D" 800 0 "S" 800 30400,876
device csubckt cap_cmim 1000 -1000 1001 -999 w=1868 l=1868 "None" "P" 6960 0 "M" 0 4443664,21872
"""
RES_EXT = """scale 1000 1 0.5
device msubckt sg13_lv_pmos 200 300 201 301  "B.t0" "G.t0" 52 0 "D.t0" 800 0 "S.t0" 800 30400,876
"""
NETLIST_DEVICES = [["X0", "S.t0", "G.t0", "D.t0", "B.t0", "sg13_lv_pmos", "w=4u", "l=0.13u"],
                   ["X1", "P", "M", "cap_cmim", "w=9.34u", "l=9.34u"]]

DEVICES = """* toy
.subckt toy D G S B
XM1 D G S B sg13_lv_pmos w=2u l=0.13u ng=2 rfmode=1
XM2 S G D B sg13_lv_pmos w=1u l=0.13u rfmode=1
.ends toy
"""
NETWORK = [("R0", "D", "D.t0", 1.0), ("R1", "D", "D.t1", 1.0), ("R2", "G", "G.t0", 1.0),
           ("R3", "S", "S.t0", 1.0), ("R4", "S", "S.t1", 1.0), ("R5", "B", "B.t0", 1.0), ("C0", "D", "S", 1e-15)]


def finger(x, nodes, w=1.0, model="sg13_lv_pmos"):
    return extract.Device(model, x, 1.0, tuple(nodes.split()), w, 0.13)


def fingers(**changes):
    drawn = {"left": finger(0.7, "D.t0 G.t0 S.t0 B.t0"), "right": finger(1.5, "S.t1 G.t0 D.t1 B.t0"),
             "M2": finger(5.0, "S.t0 G.t0 D.t0 B.t0")}
    drawn.update(changes)
    return [device for device in drawn.values() if device is not None]


def keep(devices, schematic=DEVICES, network=NETWORK):
    manifest = {"devices": {"M1": {"group": "", "kind": "activ", "box": [0.0, 0.0, 2.0, 2.0]},
                            "M2": {"group": "", "kind": "activ", "box": [4.0, 0.0, 6.0, 2.0]}}}
    ports, elements = extract.read_subckts(schematic)["toy"]
    found = extract.place_devices(devices, manifest)
    binding = extract.Binding(extract.magic_nets(ports, network, devices))
    extract.bind_nets(binding, ports, [])
    return extract.device_instances(found, manifest, elements, binding)


def test_ext_gives_position_size_and_the_r_network_nodes(tmp_path):
    write(tmp_path, "toy.ext", EXT)
    write(tmp_path, "toy.res.ext", RES_EXT)
    mos, cap = extract.ext_devices(tmp_path, "toy", NETLIST_DEVICES)
    # 0.005 um a unit; the netlist puts the second diffusion first
    assert mos == ("sg13_lv_pmos", pytest.approx(1.0025), pytest.approx(1.5025), ("S.t0", "G.t0", "D.t0", "B.t0"),
                   pytest.approx(4.0), pytest.approx(0.13))
    assert cap == ("cap_cmim", pytest.approx(5.0025), pytest.approx(-4.9975), ("P", "M"), pytest.approx(9.34),
                   pytest.approx(9.34))


@pytest.mark.parametrize("ext,lines,found", [
    (None, NETLIST_DEVICES, "wrote no"),
    (EXT.replace("scale 1000 1 0.5", "scale 1000 1"), NETLIST_DEVICES, "no readable scale"),
    (EXT.replace(' 4443664,21872', ""), NETLIST_DEVICES, "cut terminal"),
    (EXT.replace("w=800 ", ""), NETLIST_DEVICES, "no w and l"),
    (EXT, NETLIST_DEVICES[:1], "disagree"),
    (EXT, NETLIST_DEVICES[:1] + [["X1", "M", "P", "cap_cmim"]], "disagree"),
])
def test_missing_or_garbled_ext_fails(tmp_path, ext, lines, found):
    if ext is not None:
        write(tmp_path, "toy.ext", ext)
        write(tmp_path, "toy.res.ext", RES_EXT)
    with pytest.raises(extract.ExtractError, match=found):
        extract.ext_devices(tmp_path, "toy", lines)


@pytest.mark.parametrize("line", ['device rsubckt rhigh 0 0 1 1 w=100 l=400 "None" "A" 10 0 "B" 10 0',
                                  'device msubckt sg13_hv_nmos 0 0 1 1 l=90 w=200 "VSS" "G" 1 0 "D" 1 0 "S" 1 0'])
def test_unknown_device_kind_fails(tmp_path, line):
    write(tmp_path, "toy.ext", EXT + line + "\n")
    with pytest.raises(extract.ExtractError, match="does not handle"):
        extract.ext_devices(tmp_path, "toy", NETLIST_DEVICES)


def test_an_rppd_line_without_its_substrate_fails(tmp_path):
    # rppd was once refused as unknown; it is taken now, and a line without its substrate terminal is refused
    write(tmp_path, "toy.ext", EXT + 'device rsubckt rppd 0 0 1 1 w=100 l=400 "None" "A" 10 0 "B" 10 0\n')
    with pytest.raises(extract.ExtractError, match="is not a rsubckt as expected"):
        extract.ext_devices(tmp_path, "toy", NETLIST_DEVICES)


def test_drawn_devices_keep_their_schematic_lines_on_the_centre_finger():
    lines = keep(fingers())
    assert lines == ["XM1 D.t0 G.t0 S.t0 B.t0 sg13_lv_pmos w=2u l=0.13u ng=2 rfmode=1",
                     "XM2 S.t0 G.t0 D.t0 B.t0 sg13_lv_pmos w=1u l=0.13u rfmode=1"]
    assert keep(fingers()[::-1]) == lines

    # the finger at 1.5 um is now the nearer to the centre at 1 um, in either order
    moved = fingers(left=finger(0.4, "D.t0 G.t0 S.t0 B.t0"))
    assert keep(moved)[0] == keep(moved[::-1])[0] == "XM1 D.t1 G.t0 S.t1 B.t0 sg13_lv_pmos w=2u l=0.13u ng=2 rfmode=1"
    tied = fingers(left=finger(0.5, "D.t0 G.t0 S.t0 B.t0"))
    assert keep(tied)[0] == keep(tied[::-1])[0] == lines[0]


def test_magic_device_outside_every_box_fails():
    with pytest.raises(extract.ExtractError, match="in no device box.*3.000, 1.000"):
        keep(fingers(stray=finger(3.0, "D.t0 G.t0 S.t0 B.t0")))
    with pytest.raises(extract.ExtractError, match="in no device box"):
        keep(fingers(M2=finger(5.0, "P M", model="cap_cmim")))


def test_device_that_magic_did_not_find_fails():
    with pytest.raises(extract.ExtractError, match="no device in the box of M2"):
        keep(fingers(M2=None))


def test_schematic_instance_missing_or_unlike_the_drawing_fails():
    with pytest.raises(extract.ExtractError, match="no instance XM2"):
        keep(fingers(), DEVICES.replace("XM2", "XM3"))
    with pytest.raises(extract.ExtractError, match="not the sg13_lv_pmos"):
        keep(fingers(), DEVICES.replace("B sg13_lv_pmos w=1u", "B sg13_lv_nmos w=1u"))
    with pytest.raises(extract.ExtractError, match="ng=3 in the schematic, but Magic found 2 fingers,"):
        keep(fingers(), DEVICES.replace("ng=2", "ng=3"))
    with pytest.raises(extract.ExtractError, match="ng=1 in the schematic, but Magic found 1 fingers, w=2u"):
        keep(fingers(M2=finger(5.0, "S.t0 G.t0 D.t0 B.t0", w=2.0)))
    with pytest.raises(extract.ExtractError, match="not a whole number"):
        keep(fingers(), DEVICES.replace("ng=2", "ng=1.5"))


def test_schematic_element_without_a_drawn_device_fails(tmp_path):
    manifest = write(tmp_path, "toy.json", toy_manifest())
    extra = SCHEMATIC.replace(".ends", "XM9 LA LB LC VSS sg13_lv_pmos w=1u l=0.13u\n.ends")
    schematic = write(tmp_path, "toy.spice", extra)
    with pytest.raises(extract.ExtractError, match="XM9 stand for no device"):
        extract.extract(toy_layout(tmp_path / "toy.gds"), manifest, schematic, tmp_path / "out.spice",
                        tmp_path / "work")


@pytest.mark.parametrize("devices,network,found", [
    # gate and drain swapped on one finger
    (fingers(right=finger(1.5, "S.t1 D.t1 G.t0 B.t0")), NETWORK, "XM1 .*at \\(1.500, 1.000\\) um does not fit"),
    # the body on the source
    (fingers(M2=finger(5.0, "S.t0 G.t0 D.t0 S.t1")), NETWORK, "XM2 .*does not fit"),
    # a resistor that joins drain and source
    (fingers(), NETWORK + [("R6", "D.t1", "S.t1", 1.0)], "port S: schematic net S: S is on Magic's net D"),
    # a drain that Magic's network leaves apart from the port
    (fingers(), NETWORK[1:], "XM1 .*D.t0 is on Magic's net D.t0, but D is on D"),
])
def test_terminals_joined_wrongly_fail(devices, network, found):
    with pytest.raises(extract.ExtractError, match=found):
        keep(devices, network=network)


def test_cli_fails_on_missing_inputs(tmp_path, capsys):
    manifest = write(tmp_path, "toy.json", toy_manifest())
    schematic = write(tmp_path, "toy.spice", SCHEMATIC)
    gds = toy_layout(tmp_path / "toy.gds")
    common = ["--out", str(tmp_path / "out.spice"), "--work", str(tmp_path / "work")]
    assert extract.main(["--gds", str(tmp_path / "none.gds"), "--manifest", str(manifest),
                         "--schematic", str(schematic), "--cell", "toy"] + common) == 1
    assert extract.main(["--gds", str(gds), "--manifest", str(tmp_path / "none.json"),
                         "--schematic", str(schematic)] + common) == 1
    assert extract.main(["--gds", str(gds), "--manifest", str(write(tmp_path, "bad.json", "{cell")),
                         "--schematic", str(schematic)] + common) == 1
    assert extract.main(["--gds", str(gds), "--manifest", str(manifest),
                         "--schematic", str(tmp_path / "none.spice")] + common) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


# two runs of magic

C_EXT = """scale 1000 1 0.5
substrate "VSS" 0 0 0 0 space 0 0 0 0
device msubckt sg13_lv_pmos 200 300 201 301 l=26 w=800 "B" "G" 52 0 "D" 800 0 "S" 800 30400,876
device csubckt cap_cmim 1000 -1000 1001 -999 w=1868 l=1868 "None" "a_5_6#" 6960 0 "M" 0 4443664,21872
"""
C_RUN = """.subckt toy D G S B
X0 S G D B sg13_lv_pmos w=4u l=0.13u
X1 a_5_6# M cap_cmim w=9.34u l=9.34u
C0 D G 1.2f
C1 S D 2.5f
C2 G VSS 0.7f
C3 a_5_6# M 3.3f
C4 M VSS 0.9f
C5 B VSS 1.1f
.ends
"""
R_RES_EXT = """scale 1000 1 0.5
rnode "D" 0 10.5 0 300 0
rnode "D.n2" 0 3.2 100 300 0
rnode "D.n10" 0 3.2 150 300 0
rnode "D.t0" 0 4.1 200 300 0
rnode "D.n1" 0 1.0 250 300 0
rnode "G" 0 2.0 200 0 0
rnode "G.t0" 0 2.0 200 290 0
rnode "S" 0 3.0 400 300 0
rnode "S.t0" 0 1.0 210 300 0
rnode "a_5_6#.t0" 0 0 1000 -1000 0
rnode "a_5_6#.n0" 0 1.5 1000 -1200 0
rnode "M" 0 2.0 1000 -1200 0
rnode "M.t0" 0 2.0 1000 -1000 0
rnode "B" 0 2.0 200 600 0
rnode "B.t0" 0 2.0 200 310 0
rnode "VSS" 0 0 0 0 0
rnode "VSS.n0" 0 0 0 -10 0
device msubckt sg13_lv_pmos 200 300 201 301  "B.t0" "G.t0" 52 0 "D.t0" 800 0 "S.t0" 800 30400,876
device csubckt cap_cmim 1000 -1000 1001 -999  "None" "a_5_6#.t0" 6960 0 "M.t0" 0 4443664,21872
"""
R_RUN = """.subckt toy D G S B
X0 S.t0 G.t0 D.t0 B.t0 sg13_lv_pmos w=4u l=0.13u
X1 a_5_6#.t0 M.t0 cap_cmim w=9.34u l=9.34u
R0 D D.n2 1
R1 D.n2 D.n10 1
R2 D.n10 D.t0 1
R3 D.t0 D.n1 1
R4 G G.t0 1
R5 S S.t0 1
R6 a_5_6#.t0 a_5_6#.n0 1
R7 M M.t0 1
R8 B B.t0 1
R9 VSS VSS.n0 1
C0 D G 1.2f
C1 D.n10 VSS 0.9f $ **FLOATING
C2 D.t0 VSS 0.4f $ **FLOATING
.ends
"""


def combined(tmp_path, c_run=C_RUN, c_ext=C_EXT, substrate="VSS", keep=None, threshold=0.0, res_ext=R_RES_EXT):
    for folder, run, ext in (("c", c_run, c_ext), ("r", R_RUN, C_EXT)):
        (tmp_path / folder).mkdir(exist_ok=True)
        write(tmp_path / folder, "toy.spice", run)
        write(tmp_path / folder, "toy.ext", ext)
    write(tmp_path / "r", "toy.res.ext", res_ext)
    return extract.combine_runs(tmp_path / "c", tmp_path / "r", "toy", substrate, keep, threshold)


def placed_pieces(elements):
    return {(first, second): value for name, first, second, value in elements if name.startswith("C")}


def test_c_run_capacitance_is_placed_once_on_the_r_network(tmp_path):
    ports, elements, devices = combined(tmp_path)
    assert [element[0] for element in elements[:10]] == [f"R{k}" for k in range(10)]
    text = extract.netlist("toy", ports, elements, [], [], {}, "VSS", "two toy runs")
    _, lines = extract.read_subckts(text)["toy"]
    total = sum(extract.spice_value(fields[3]) for fields in lines if fields[0].startswith("C"))
    assert total == farads(9.7e-15)
    assert [device.nodes for device in devices] == [("S.t0", "G.t0", "D.t0", "B.t0"), ("a_5_6#.t0", "M.t0")]

    # by hand: D's nodes hold 10.5, 3.2, 3.2, 4.1 and 1.0 of 22 aF, and the device's nodes lie at its
    # centre (1.0025, 1.5025) um; half of C0 goes from D's nodes to G.t0, the nearest node of G, and
    # G and G.t0 each send a quarter to D.t0, the nearest node of D
    def share(aF):
        return aF / 22
    expected = {
        ("D", "G.t0"): 0.6e-15 * share(10.5), ("D.n2", "G.t0"): 0.6e-15 * share(3.2),
        ("D.n10", "G.t0"): 0.6e-15 * share(3.2), ("D.t0", "G.t0"): 0.6e-15 * share(4.1) + 0.3e-15,
        ("D.n1", "G.t0"): 0.6e-15 * share(1.0), ("D.t0", "G"): 0.3e-15,
        # C1: S and S.t0 hold 3.0 and 1.0 aF and send their half to D.n1 and D.t0; every node of D is
        # nearer S.t0 than S
        ("D.n1", "S"): 1.25e-15 * 0.75, ("D.t0", "S.t0"): 1.25e-15 * 0.25 + 1.25e-15 * share(4.1),
        ("D", "S.t0"): 1.25e-15 * share(10.5), ("D.n2", "S.t0"): 1.25e-15 * share(3.2),
        ("D.n10", "S.t0"): 1.25e-15 * share(3.2), ("D.n1", "S.t0"): 1.25e-15 * share(1.0),
        # the substrate end stays on VSS itself, and G, M and B each have two nodes of equal capacitance
        ("G", "VSS"): 0.35e-15, ("G.t0", "VSS"): 0.35e-15, ("M", "VSS"): 0.45e-15, ("M.t0", "VSS"): 0.45e-15,
        ("B", "VSS"): 0.55e-15, ("B.t0", "VSS"): 0.55e-15,
        # C3: a_5_6# has capacitance on a_5_6#.n0 alone, which M shares with it; M.t0 sends its quarter there
        ("M", "a_5_6#.n0"): 2.475e-15, ("M.t0", "a_5_6#.n0"): 0.825e-15,
    }
    assert placed_pieces(elements) == {pair: farads(value) for pair, value in expected.items()}


def test_capacitor_goes_to_the_nearest_nodes_by_capacitance_and_splits_a_tie_in_either_order():
    nodes = {"A1": extract.ResNode(frozenset({(0.0, 0.0)}), 1e-18),
             "A2": extract.ResNode(frozenset({(10.0, 0.0)}), 3e-18),
             "B1": extract.ResNode(frozenset({(5.0, 0.0)}), 1e-18),
             "B2": extract.ResNode(frozenset({(10.0, 1.0)}), 1e-18),
             "B3": extract.ResNode(frozenset({(10.0, 0.0)}), 0.0)}
    r_nets = {"A1": "A", "A2": "A", "B1": "B", "B2": "B", "B3": "B"}
    mapping = {"A": "A", "B": "B"}
    forward = extract.spread_capacitance([("C0", "A", "B", 8e-15)], mapping, r_nets, nodes, {}, "VSS")
    # A1 holds a quarter of A and A2 three; B1 is as near A1 as A2, so its half is halved between
    # them, and B3, which holds no capacitance, takes none
    assert placed_pieces(forward) == {("A1", "B1"): farads(1e-15 + 1e-15), ("A2", "B1"): farads(1e-15),
                                      ("A2", "B2"): farads(3e-15 + 2e-15)}
    backward = extract.spread_capacitance([("C0", "B", "A", 8e-15)], mapping, r_nets, nodes, {}, "VSS")
    assert placed_pieces(backward) == placed_pieces(forward)


def test_unequal_nodes_share_a_capacitor_by_their_capacitance_not_their_order():
    points = {"A1": (0.0, 0.0), "A2": (1.0, 0.0), "B1": (9.0, 0.0), "B2": (-9.0, 0.0)}
    aF = {"A1": 1.0, "A2": 2.0, "B1": 3.0, "B2": 1.0}
    r_nets = {"A1": "A", "A2": "A", "B1": "B", "B2": "B"}
    for order in (["A1", "A2", "B1", "B2"], ["B2", "B1", "A2", "A1"]):
        nodes = {node: extract.ResNode(frozenset({points[node]}), aF[node] * 1e-18) for node in order}
        placed = extract.spread_capacitance([("C0", "A", "B", 3e-15), ("C1", "A", "VSS", 6e-15)],
                                            {"A": "A", "B": "B", "VSS": "VSS"}, r_nets, nodes, {}, "VSS")
        # A's half in thirds, A1's split between B1 and B2, which are equally near, and A2's to B1;
        # B's half in quarters, B1's to A2 and B2's to A1; the substrate takes A's capacitance in thirds
        assert placed_pieces(placed) == {("A1", "B1"): farads(0.25e-15), ("A1", "B2"): farads(0.25e-15 + 0.375e-15),
                                         ("A2", "B1"): farads(1e-15 + 1.125e-15),
                                         ("A1", "VSS"): farads(2e-15), ("A2", "VSS"): farads(4e-15)}


def test_capacitance_is_carried_onto_the_merged_network_before_it_is_paired():
    def node(x, y, aF):
        return extract.ResNode(frozenset({(x, y)}), aF * 1e-18)
    nodes = {"A": node(0, 0, 1), "A.t0": node(10, 0, 1), "A1": node(5, 0, 2),
             "B": node(0, 1, 1), "B1": node(10, 1, 0), "B.n0": node(10, 2, 1)}
    r_nets = {name: name[0] for name in nodes}
    # A1 lies in series between A and A.t0, and B.n0 is a dead end on B
    shares = {"A1": {"A": 0.25, "A.t0": 0.75}, "B.n0": {"B": 1.0}}
    placed = extract.spread_capacitance([("C0", "A", "B", 4e-15)], {"A": "A", "B": "B"}, r_nets, nodes, shares,
                                        "VSS")
    # A and A.t0 carry 1.5 and 2.5 aF and send their half to B, the one node of B that carries any; B lies
    # at its own point and at its dead end's, and sends its half to A, 1 um from it
    assert placed_pieces(placed) == {("A", "B"): farads(0.75e-15 + 2e-15), ("A.t0", "B"): farads(1.25e-15)}


def test_capacitor_on_a_net_without_capacitance_in_the_resistance_run_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="C3 ends on the net a_5_6#.n0, whose nodes have no capacitance"):
        combined(tmp_path, res_ext=R_RES_EXT.replace('rnode "a_5_6#.n0" 0 1.5', 'rnode "a_5_6#.n0" 0 0'))


@pytest.mark.parametrize("line,found", [
    ('rnode "D" 0 10.5 0 300', "cannot be read"),
    ('rnode "D" 0 10.5 0.5 300 0', "cannot be read"),
    ('rnode D 0 10.5 0 300 0', "cannot be read"),
])
def test_garbled_node_of_the_r_run_fails(tmp_path, line, found):
    for folder, run in (("c", C_RUN), ("r", R_RUN)):
        (tmp_path / folder).mkdir()
        write(tmp_path / folder, "toy.spice", run)
        write(tmp_path / folder, "toy.ext", C_EXT)
    write(tmp_path / "r", "toy.res.ext", R_RES_EXT.replace('rnode "D" 0 10.5 0 300 0', line))
    with pytest.raises(extract.ExtractError, match=found):
        extract.combine_runs(tmp_path / "c", tmp_path / "r", "toy", "VSS")


def test_node_of_the_r_run_lies_at_each_of_its_points_with_the_capacitance_of_all(tmp_path):
    write(tmp_path, "toy.res.ext", R_RES_EXT + 'rnode "D" 0 1.5 0 900 0\n')
    nodes = extract.res_nodes(tmp_path, "toy")
    # one unit is 0.005 um and one capacitance unit 1 aF
    assert nodes["D"].points == {(0.0, 1.5), (0.0, 4.5)}
    assert nodes["D"].farads == farads(12e-18)
    assert nodes["a_5_6#.t0"].farads == 0.0


def test_r_run_without_nodes_or_the_place_of_a_port_fails(tmp_path):
    for folder, run in (("c", C_RUN), ("r", R_RUN)):
        (tmp_path / folder).mkdir()
        write(tmp_path / folder, "toy.spice", run)
        write(tmp_path / folder, "toy.ext", C_EXT)
    write(tmp_path / "r", "toy.res.ext", "\n".join(line for line in R_RES_EXT.splitlines()
                                                     if not line.startswith("rnode")) + "\n")
    with pytest.raises(extract.ExtractError, match="gives no node of the R network"):
        extract.combine_runs(tmp_path / "c", tmp_path / "r", "toy", "VSS")
    write(tmp_path / "r", "toy.res.ext", R_RES_EXT.replace('rnode "G" 0 2.0 200 0 0\n', ""))
    with pytest.raises(extract.ExtractError, match="gives no place for the node G"):
        extract.combine_runs(tmp_path / "c", tmp_path / "r", "toy", "VSS")
    (tmp_path / "r" / "toy.res.ext").unlink()
    with pytest.raises(extract.ExtractError, match="wrote no .*toy.res.ext"):
        extract.res_nodes(tmp_path / "r", "toy")


@pytest.mark.parametrize("c_run,c_ext,substrate,found", [
    (C_RUN.replace(".ends", "C6 a_9_9# VSS 0.1f\n.ends"), C_EXT, "VSS", "a_9_9# of Magic's C run has no net"),
    (C_RUN.replace("X0 S G D B", "X0 S G S B"), C_EXT.replace('"D" 800 0', '"S" 800 0'), "VSS",
     "net S of Magic's C run lands on the R run's nets D and S"),
    (C_RUN.replace("X1 a_5_6# M", "X1 a_5_6# a_7_8#"), C_EXT.replace('"M" 0', '"a_7_8#" 0'), "VSS",
     "net M carries the C run's nets M and a_7_8#"),
    (C_RUN, C_EXT.replace("1000 -1000 1001", "1002 -1000 1003"), "VSS", "found different devices"),
    (C_RUN, C_EXT.replace('substrate "VSS" 0 0 0 0 space 0 0 0 0\n', ""), "VSS", "no substrate line"),
    (C_RUN.replace(".ends", "R0 D G 5\n.ends"), C_EXT, "VSS", "elements other than capacitors"),
    (C_RUN, C_EXT, "G", "C2 joins G and VSS, which are both on the R run's net G"),
    (None, C_EXT, "VSS", "wrote no netlist"),
])
def test_c_run_that_cannot_be_placed_fails(tmp_path, c_run, c_ext, substrate, found):
    if c_run is None:
        with pytest.raises(extract.ExtractError, match=found):
            extract.combine_runs(tmp_path / "c", tmp_path / "r", "toy", substrate)
        return
    with pytest.raises(extract.ExtractError, match=found):
        combined(tmp_path, c_run, c_ext, substrate)


# magic

def test_magic_that_stops_early_fails(tmp_path):
    script = write(tmp_path, "broken.tcl", "puts \"Error: deliberate\"\nquit -noprompt\n")
    gds = toy_layout(tmp_path / "toy.gds")
    with pytest.raises(extract.ExtractError, match="stopped early.*deliberate"):
        extract.run_magic(gds, "toy", tmp_path / "run", False, script)
    with pytest.raises(extract.ExtractError, match="script .* is missing"):
        extract.run_magic(gds, "toy", tmp_path / "run", False, tmp_path / "none.tcl")
    with pytest.raises(extract.ExtractError, match="on or off, not 'yes'"):
        extract.run_magic(gds, "toy", tmp_path / "run", "yes")


@pytest.mark.parametrize("flag", [None, "2"])
def test_magic_script_refuses_a_missing_or_garbled_resistance_flag(tmp_path, flag):
    gds = toy_layout(tmp_path / "toy.gds")
    env = dict(os.environ, RT_GDS=str(gds), RT_TOP="toy", PDK="ihp-sg13g2")
    env.pop("RT_RESISTANCE", None)
    if flag is not None:
        env["RT_RESISTANCE"] = flag
    rcfile = Path(os.environ["PDK_ROOT"]) / extract.MAGIC_RC
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(extract.MAGIC_SCRIPT)],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300,
                         stdin=subprocess.DEVNULL)
    assert "Error: RT_RESISTANCE must be 0 or 1" in run.stdout
    assert extract.MAGIC_DONE not in run.stdout.splitlines()
    assert not (tmp_path / "toy.spice").exists()


def test_extraction_of_the_built_spiral(built, tmp_path):
    out = tmp_path / "spiral.spice"
    spirals, wells, elements, kept = extract.extract(built / "gds" / "spiral.gds",
                                                     built / "manifest" / "spiral.json",
                                                     built / "schematic" / "spiral.spice", out, tmp_path / "work")
    ports, lines = extract.read_subckts(out.read_text())["spiral"]
    assert ports == ["LA", "LB", "LC", "VSS"]
    instance = [fields for fields in lines if fields[0] == "XL1"]
    assert len(instance) == 1 and instance[0][1:6] == ["LA", "LC", "LB", "VSS", "inductor3"]
    turns = {fields[1]: extract.spice_value(fields[3]) for fields in lines if fields[0].startswith("Cturns_")}
    assert sorted(turns) == ["LA", "LB", "LC"]
    assert all(fields[2] == "VSS" for fields in lines if fields[0].startswith("Cturns_"))
    (_, _, total), = spirals
    assert turns["LA"] == turns["LB"] == turns["LC"] == farads(total / 3, rel=1e-5)
    assert wells == {} and kept == []

    # the turns' capacitance against area and perimeter at the kit's Magic rules, by hand; Magic
    # comes out lower, since the turns shield each other's fringe and TopMetal2 covers TopMetal1
    layout = db.Layout()
    layout.read(str(tmp_path / "work" / "spiral_L1_turns.gds"))
    top = layout.top_cell()
    hand = 0.0
    for name, (area_cap, perimeter_cap) in TOP_METAL_TO_SUBSTRATE.items():
        region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
        hand += (region.area() * 1e-6 * area_cap + region.perimeter() * 1e-3 * perimeter_cap) * 1e-18
    assert 0.7 * hand < total < 1.05 * hand

    # 127.0 fF on the turns and 128.5 fF in all, as when Magic's R and C came from one run
    assert total == farads(127.0e-15, rel=1e-3)
    capacitors = [extract.spice_value(fields[3]) for fields in lines if fields[0].startswith("C")]
    assert sum(capacitors) == farads(128.5e-15, rel=0.01)

    # the copy has no resistors, so each of Magic's capacitors stays one piece on its nets
    pieces = [fields[:3] for fields in lines if fields[0].startswith("C") and not fields[0].startswith("Cturns_")]
    assert sorted(sorted(nodes) for _, *nodes in pieces) == [["LA", "LC"], ["LA", "VSS"], ["LB", "LC"],
                                                             ["LB", "VSS"], ["LC", "VSS"]]


def test_magic_script_is_committed():
    assert (ROOT / "magic" / "extract.tcl").is_file()
    assert extract.MAGIC_SCRIPT == ROOT / "magic" / "extract.tcl"


@pytest.mark.parametrize("cell,count,wells", [("switch_pair", 6, ["A", "B"]), ("varactor_pair", 30, ["C", "D"])])
def test_extraction_keeps_every_drawn_device(built, tmp_path, cell, count, wells):
    out = tmp_path / f"{cell}.spice"
    *_, kept = extract.extract(built / "gds" / f"{cell}.gds", built / "manifest" / f"{cell}.json",
                              built / "schematic" / f"{cell}.spice", out, tmp_path / "work")
    _, lines = extract.read_subckts(out.read_text())[cell]
    _, schematic = extract.read_subckts((built / "schematic" / f"{cell}.spice").read_text())[cell]

    # exactly the schematic's instances, with its model and parameters, on nodes of Magic's network
    instances = {fields[0]: fields for fields in lines if fields[0].startswith("X")}
    assert len(instances) == len(kept) == len(schematic) == count
    resistor_nodes = {node for fields in lines if fields[0].startswith("R") for node in fields[1:3]}
    for fields in schematic:
        line = instances[fields[0]]
        assert line[5:] == fields[5:] and line[5] == "sg13_lv_pmos"
        assert set(line[1:5]) <= resistor_nodes
    tank = [fields for fields in instances.values() if not fields[0].startswith("Xdummy")]
    assert tank and all(extract.parameters_of(fields)["rfmode"] == "1" for fields in tank)
    assert {extract.parameters_of(fields)["ng"] for fields in tank} == {"16" if cell == "switch_pair" else "4"}

    # the coupling wells' junctions against their manifest boxes, by hand
    for net in wells:
        boxes = [well["box"] for well in manifest_of(built, cell)["wells"] if well["net"] == net]
        area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
        perimeter = sum(2 * (x1 - x0 + y1 - y0) for x0, y0, x1, y1 in boxes)
        (line,) = [fields for fields in lines if fields[0] == f"Cwell_{net}"]
        assert line[1:3] == [net, "VSS"]
        assert extract.spice_value(line[3]) == farads(area * 70.13e-18 + perimeter * 471.3e-18, rel=1e-5)


@pytest.mark.parametrize("cell,signoff_fF", [("switch_pair", 116.6), ("varactor_pair", 112.9)])
def test_wiring_capacitance_is_counted_once(built, tmp_path, cell, signoff_fF):
    out = tmp_path / f"{cell}.spice"
    extract.extract(built / "gds" / f"{cell}.gds", built / "manifest" / f"{cell}.json",
                    built / "schematic" / f"{cell}.spice", out, tmp_path / "work")
    ports, lines = extract.read_subckts(out.read_text())[cell]
    wiring = [fields for fields in lines if fields[0].startswith("C") and not fields[0].startswith("Cwell_")]
    total = sum(extract.spice_value(fields[3]) for fields in wiring)
    _, record, _ = extract.magic_netlist(tmp_path / "work" / cell / "capacitance" / f"{cell}.spice", cell)
    assert total == farads(sum(value for *_, value in record), rel=0.05)
    assert total < 1.2 * signoff_fF * 1e-15

    # every piece sits on the R network
    resistor_nodes = {node for fields in lines if fields[0].startswith("R") for node in fields[1:3]}
    assert {node for fields in wiring for node in fields[1:3]} <= resistor_nodes | set(ports)



# capacitance to the substrate by its resistance from a port

@pytest.fixture(scope="module")
def qvco_extraction(built, tmp_path_factory):
    """The built QVCO's netlist, as make extracts it, and the folder of Magic's resistance run."""
    folder = tmp_path_factory.mktemp("qvco_pex")
    out = folder / "qvco.spice"
    extract.extract(built / "gds" / "qvco.gds", built / "layout" / "qvco.json", built / "schematic" / "qvco.spice",
                    out, folder / "work")
    return out.read_text(), folder / "work" / "qvco" / "resistance"


def test_resistance_from_a_port_takes_every_path():
    resistors = network("""
        A B 1
        B C 1
        A C 2
        X Y 5
        """)
    # B sees 1 || 3 Ohm and C sees 2 || 2 Ohm; X and Y are not on the port's network
    assert extract.port_resistance(resistors, "A") == {"A": 0.0, "B": pytest.approx(0.75), "C": pytest.approx(1.0)}
    assert extract.port_resistance([], "A") == {"A": 0.0}
    with pytest.raises(extract.ExtractError, match="is -1.0 Ohm"):
        extract.port_resistance(network("A B -1"), "A")


def test_mean_resistance_weighs_unequal_pieces_in_either_order():
    resistance = {"A": 0.0, "B": 0.75, "C": 1.0}
    for pieces in ([("B", 1e-15), ("C", 3e-15)], [("C", 3e-15), ("B", 1e-15)]):
        assert extract.mean_resistance(pieces, resistance) == pytest.approx(0.9375)
    with pytest.raises(extract.ExtractError, match="node D has no path"):
        extract.mean_resistance([("B", 1e-15), ("D", 1e-15)], resistance)
    with pytest.raises(extract.ExtractError, match="no capacitance to weigh"):
        extract.mean_resistance([("B", 0.0)], resistance)


@pytest.mark.parametrize("placed,magic,agrees", [
    # a quarter of 4 Ohm is 1 Ohm, more than 0.5 Ohm
    (4.99, 4.0, True), (5.01, 4.0, False), (3.01, 4.0, True), (2.99, 4.0, False),
    # a quarter of 1 Ohm is under 0.5 Ohm
    (1.49, 1.0, True), (1.51, 1.0, False), (0.51, 1.0, True), (0.49, 1.0, False),
    (math.nan, 1.0, False),
])
def test_placement_agrees_within_a_quarter_or_half_an_ohm(placed, magic, agrees):
    assert extract.placement_agrees(placed, magic) is agrees


PLACED = """* toy extraction
.subckt toy D VSS
R0 D D__1 2
R1 D__1 D__2 2
R2 VSS VSS__1 1
C0_0 D VSS 1f
C0_1 D__2 VSS 3f
C1_0 D__1 VSS__1 5f
C2_0 D__1 G 6f
Cturns_L1_LA D VSS 4f
.ends toy
"""


def test_mean_resistance_to_the_substrate_of_a_netlist_and_of_magics_placement(tmp_path):
    # 1 fF at 0 Ohm, 3 fF at 4 Ohm and the turns' 4 fF at the port; C1_0 ends on VSS__1, not on the substrate
    assert extract.substrate_resistance(PLACED, "toy", "D", "VSS") == pytest.approx(12 / 8)

    # Magic's D is a chain of 1 Ohm resistors from D over D.n2, D.n10 and D.t0 to D.n1, whose nodes hold
    # 10.5, 3.2, 3.2, 4.1 and 1.0 aF, so the C run's 4 fF sits 25.9 / 22 Ohm from the port on average
    for name, text in (("toy.spice", R_RUN), ("toy.res.ext", R_RES_EXT)):
        write(tmp_path, name, text)
    magic = extract.magic_substrate_resistance(PLACED, "toy", tmp_path, "toy", "D", "VSS")
    assert magic == pytest.approx(4 * 25.9 / 22 / 8)


@pytest.mark.parametrize("change,found", [
    (("R0 D D__1 2", "R0 D D__1 0"), "is 0.0 Ohm"),
    (("R1 D__1 D__2 2", "R1 D__1 X__2 2"), "node D__2 has no path"),
    (("C0_0 D VSS 1f\nC0_1 D__2 VSS 3f", ""), "no capacitance of Magic's between D and VSS"),
    ((".subckt toy D VSS", ".subckt toy D__1 VSS"), "D is not a port of toy"),
    ((".subckt toy D VSS", ".subckt other D VSS"), "no subcircuit toy"),
])
def test_garbled_netlist_has_no_mean_resistance(tmp_path, change, found):
    with pytest.raises(extract.ExtractError, match=found):
        extract.substrate_resistance(PLACED.replace(*change), "toy", "D", "VSS")


@pytest.mark.parametrize("run,res_ext,found", [
    (R_RUN, R_RES_EXT.replace('rnode "D.n1" 0 1.0', 'rnode "D.n1" 0 -1.0'), "cannot be read"),
    (R_RUN, R_RES_EXT.replace('rnode "D.n1" 0 1.0 250 300 0\n', ""), "gives no node D.n1"),
    (R_RUN, R_RES_EXT.replace("scale 1000 1 0.5", "scale 1000 x 0.5"), "no readable scale line"),
    (R_RUN, None, "wrote no .*toy.res.ext"),
    (R_RUN.replace(".subckt toy D G", ".subckt toy G"), R_RES_EXT, "D is not a port of Magic's netlist"),
])
def test_garbled_resistance_run_has_no_mean_resistance(tmp_path, run, res_ext, found):
    write(tmp_path, "toy.spice", run)
    if res_ext is not None:
        write(tmp_path, "toy.res.ext", res_ext)
    with pytest.raises(extract.ExtractError, match=found):
        extract.magic_substrate_resistance(PLACED, "toy", tmp_path, "toy", "D", "VSS")


@pytest.mark.parametrize("net", ["IP", "IN", "QP", "QN"])
def test_output_capacitance_to_the_substrate_lies_where_magic_puts_it(qvco_extraction, net):
    text, folder = qvco_extraction
    placed = extract.substrate_resistance(text, "qvco", net, "VSS")
    magic = extract.magic_substrate_resistance(text, "qvco", folder, "qvco", net, "VSS")
    assert extract.placement_agrees(placed, magic), \
        f"{net}: {placed:.3f} Ohm from the port on average, against {magic:.3f} Ohm where Magic puts it"


# one layout, one netlist

# Magic changes the last digit of a node's capacitance in .res.ext from one run of a layout to the next
NETLIST_TOLERANCE = 1e-3

SHAPE = """* toy extraction
.subckt toy A B VSS
R0 A A__1 5
R1 A__1 A__2 7
R2 B B__1 3
C0_0 A__1 B 1f
C0_1 A__2 B__1 2f
C1_0 A__2 VSS 0.5f
XM1 A__2 B__1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends toy
"""


def test_netlists_that_differ_only_in_node_names_and_line_order_are_the_same():
    renamed = SHAPE.replace("A__1", "A__9").replace("A__2", "A__1").replace("A__9", "A__2")
    renamed = renamed.replace("R1 A__2 A__1 7", "R1 A__1 A__2 7").replace("R0 A A__2 5", "R9 A__2 A 5")
    lines = renamed.splitlines()
    shuffled = "\n".join(lines[:2] + lines[2:-1][::-1] + lines[-1:]) + "\n"
    assert renamed != SHAPE and extract.netlist_differences(SHAPE, shuffled, "toy") == []


@pytest.mark.parametrize("changed", [
    # a capacitor piece moved to the other inner node of its net
    SHAPE.replace("C0_0 A__1 B 1f", "C0_0 A__2 B 1f"),
    # two pieces that trade their values
    SHAPE.replace("C0_0 A__1 B 1f", "C0_0 A__1 B 2f").replace("C0_1 A__2 B__1 2f", "C0_1 A__2 B__1 1f"),
    # a resistor value, and a device's drain and source
    SHAPE.replace("R2 B B__1 3", "R2 B B__1 3.001"),
    SHAPE.replace("XM1 A__2 B__1 VSS", "XM1 VSS B__1 A__2"),
    # a piece more
    SHAPE.replace(".ends", "C1_1 A VSS 0.5f\n.ends"),
])
def test_netlists_that_differ_in_more_than_names_differ_in_either_order(changed):
    first = extract.netlist_differences(SHAPE, changed, "toy")
    second = extract.netlist_differences(changed, SHAPE, "toy")
    assert first and second
    assert sorted(line.replace("first", "x").replace("second", "first").replace("x", "second") for line in first) \
        == sorted(second)


@pytest.mark.parametrize("value,same", [("1.0009f", True), ("1.0011f", False), ("0.9991f", True), ("0.9989f", False)])
def test_values_that_differ_by_less_than_the_tolerance_match_in_either_order(value, same):
    changed = SHAPE.replace("C0_0 A__1 B 1f", f"C0_0 A__1 B {value}")
    for first, second in ((SHAPE, changed), (changed, SHAPE)):
        assert (extract.netlist_differences(first, second, "toy", NETLIST_TOLERANCE) == []) is same
        assert len(extract.netlist_differences(first, second, "toy")) == 2


@pytest.mark.parametrize("garbled,found", [
    (SHAPE.replace(".subckt toy", ".subckt other").replace(".ends toy", ".ends other"), "no subcircuit toy"),
    (SHAPE.replace("R2 B B__1 3", "R2 B B__1 three"), "not a SPICE number"),
    (SHAPE.replace("R2 B B__1 3", "V2 B B__1 3"), "neither R, C nor an instance"),
    (SHAPE.replace(".ends toy\n", ""), "has no .ends"),
])
def test_garbled_netlist_cannot_be_compared(garbled, found):
    with pytest.raises(extract.ExtractError, match=found):
        extract.netlist_differences(SHAPE, garbled, "toy")


def test_one_qvco_layout_gives_one_netlist(built, qvco_extraction, tmp_path):
    out = tmp_path / "qvco.spice"
    extract.extract(built / "gds" / "qvco.gds", built / "layout" / "qvco.json", built / "schematic" / "qvco.spice",
                    out, tmp_path / "work")
    differences = extract.netlist_differences(qvco_extraction[0], out.read_text(), "qvco", NETLIST_TOLERANCE)
    assert not differences, f"{len(differences)} elements differ, among them {differences[:3]}"


# flattened schematic

NESTED = """* nested
.subckt leg TOP VSS
XR1 TOP MID VSS rppd w=0.5u l=10u
XC1 MID VSS cap_cmim w=10u l=10u
.ends leg
.subckt pair A B VSS
XLEG1 A VSS leg
XLEG2 B VSS leg
XM1 A B MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1
.ends pair
.subckt top IP IN VSS
XL1N IP T1 VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n
XP1 T1 IN VSS pair
.ends top
"""


def test_flattened_schematic_names_devices_and_inner_nets_by_their_path():
    ports, lines = extract.flatten(extract.read_subckts(NESTED), "top")
    assert ports == ["IP", "IN", "VSS"]
    assert [" ".join(fields) for fields in lines] == [
        "XL1N IP T1 VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n",
        "XP1_XLEG1_XR1 T1 XP1_XLEG1_MID VSS rppd w=0.5u l=10u",
        "XP1_XLEG1_XC1 XP1_XLEG1_MID VSS cap_cmim w=10u l=10u",
        "XP1_XLEG2_XR1 IN XP1_XLEG2_MID VSS rppd w=0.5u l=10u",
        "XP1_XLEG2_XC1 XP1_XLEG2_MID VSS cap_cmim w=10u l=10u",
        "XP1_XM1 T1 IN XP1_MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1"]
    assert extract.line_name("P1.M1") == "XP1_XM1"
    assert extract.line_name("M1") == "XM1"


@pytest.mark.parametrize("change,found", [
    (("XP1 T1 IN VSS pair", "XP1 T1 IN VSS pairs"), "pairs is neither a kit device"),
    (("XP1 T1 IN VSS pair", "XP1 T1 IN pair"), "2 nodes for the 3 ports of pair"),
    (("XP1 T1 IN VSS pair", "XP1 T1 IN VSS pair k=2"), "parameters of a subcircuit instance"),
    (("XLEG2 B VSS leg", "XLEG2 B VSS leg\nC9 A B 1f"), "C9 is not a kit device"),
    (("XLEG1 A VSS leg", "XLEG1 A VSS leg\nXP9 A B VSS pair"), "pair holds itself"),
    (("XL1N IP", "XP1_XLEG1_XR1 IP MID VSS rppd w=1u l=1u\nXL1N IP"), "names XP1_XLEG1_XR1 twice"),
])
def test_schematic_that_cannot_be_flattened_fails(change, found):
    with pytest.raises(extract.ExtractError, match=found):
        extract.flatten(extract.read_subckts(NESTED.replace(*change)), "top")
    with pytest.raises(extract.ExtractError, match="no subcircuit other"):
        extract.flatten(extract.read_subckts(NESTED), "other")


def test_spiral_of_the_schematic_must_sit_on_the_substrate():
    _, lines = extract.flatten(extract.read_subckts(NESTED), "top")
    manifest = {"devices": {"P1.M1": {"kind": "activ", "box": [0, 0, 1, 1], "group": ""}}}
    extract.check_schematic(lines, manifest, "VSS")
    with pytest.raises(extract.ExtractError, match="XL1N has its substrate on VSS, not on GND"):
        extract.check_schematic(lines, manifest, "GND")
    with pytest.raises(extract.ExtractError, match="XP1_XM1 stand for no device of the manifest"):
        extract.check_schematic(lines, {"devices": {}}, "VSS")
    _, short = extract.flatten(extract.read_subckts(NESTED.replace("IP T1 VSS inductor2", "IP T1 inductor2")), "top")
    with pytest.raises(extract.ExtractError, match="not an inductor2 on 3 nodes"):
        extract.check_schematic(short, manifest, "VSS")


# spirals found in the GDS

HALF_MARKER = [-30.0, 0.0, 30.0, 60.0]


def half_layout(path, labels=("LA", "LB"), pin_layer="TopMetal1.pin", lead_labels=(), connected=False):
    """An inductor2-like half: a TopMetal2 ring with TopVia2 drops to two TopMetal1 pads marked as the PCell does."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("half")
    child = layout.create_cell("pcell")

    def draw(target, layer, box):
        target.shapes(layout.layer(*tech.LAYERS[layer])).insert(um(box))

    draw(child, "IND", HALF_MARKER)
    draw(child, "TopMetal2", [-20, 40, 20, 45])
    for x, name in ((-10.0, labels[0]), (6.0, labels[1])):
        draw(child, "TopMetal2", [x, 5, x + 4, 45])
        draw(child, "TopVia2", [x + 1, 5.5, x + 3, 7.5])
        draw(child, "TopMetal1", [x, -1, x + 4, 8])
        child.shapes(layout.layer(*extract.IND_PIN)).insert(um([x, -1, x + 4, 1]))
        if pin_layer:
            draw(child, pin_layer, [x, -1, x + 4, 1])
        child.shapes(layout.layer(*tech.LAYERS["IND.text"])).insert(db.DText(name, db.DTrans(x + 2, 0)))
        child.shapes(layout.layer(*tech.LAYERS["TopMetal1.text"])).insert(db.DText("inner", db.DTrans(x + 2, 0)))
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    for x in (-10.0, 6.0):
        draw(cell, "TopMetal1", [x, -10, x + 4, -1])
    if connected:
        draw(cell, "TopMetal1", [-10, -10, 10, -6])
    for x, name in zip((-8.0, 8.0), lead_labels):
        cell.shapes(layout.layer(*tech.LAYERS["TopMetal1.text"])).insert(db.DText(name, db.DTrans(x, -9)))
    layout.write(str(path))
    return path


def half_manifest(**changes):
    return dict({"cell": "half", "coupling_wells": [], "wells": [], "rings": [], "devices": [], "matched": [],
                 "spirals": []}, **changes)


def test_unlisted_spiral_takes_its_pads_from_the_pcell_and_labels_them_by_their_nets(tmp_path):
    gds = half_layout(tmp_path / "half.gds", lead_labels=("IP",))
    layout, cell, alone = extract.split_layout(gds, half_manifest())
    (spiral, turns, name), = alone
    assert spiral["model"] == "inductor2" and spiral["name"] == "IND1" and name == "half_IND1_turns"
    assert spiral["pins"] == {"LA": ("TopMetal1", pytest.approx([-10, -1, -6, 1])),
                              "LB": ("TopMetal1", pytest.approx([6, -1, 10, 1]))}
    # LA's lead carries the label IP; LB's net has none and takes a name of its own
    assert spiral["labels"] == {"LA": "IP", "LB": "IND1_LB"}

    # only the extraction's pad labels and the top level's own remain: the subcell's
    # "inner" and the PCell's IND texts would name nets that are not theirs
    texts = sorted(shape.text.string for index in layout.layer_indexes()
                   for shape in cell.shapes(index).each(db.Shapes.STexts))
    assert texts == ["IND1_LB", "IP", "IP"]


def test_pads_of_one_unlabelled_net_share_its_name(tmp_path):
    gds = half_layout(tmp_path / "half.gds", connected=True)
    _, _, alone = extract.split_layout(gds, half_manifest())
    assert alone[0][0]["labels"] == {"LA": "IND1_LA", "LB": "IND1_LA"}


@pytest.mark.parametrize("kwargs,found", [
    ({"labels": ("LA", "LX")}, "pads \\['LA', 'LX'\\], which is neither inductor2"),
    ({"pin_layer": None}, "the pin LA is drawn on no pin layer"),
    ({"pin_layer": "TopMetal2.pin"}, "pad LA of spiral IND1 has no TopMetal2 under its centre"),
    ({"lead_labels": ("IP", "IN"), "connected": True}, "pad LA of spiral IND1 is on a net labelled IN and IP"),
    ({"lead_labels": ("IND1_LB",)}, "the label IND1_LB of the layout is the name that the extraction gives"),
])
def test_unlisted_spiral_that_cannot_be_read_fails(tmp_path, kwargs, found):
    gds = half_layout(tmp_path / "half.gds", **kwargs)
    with pytest.raises(extract.ExtractError, match=found):
        extract.split_layout(gds, half_manifest())


def test_pad_label_against_the_manifest(tmp_path):
    gds = half_layout(tmp_path / "half.gds", lead_labels=("IP",))
    listed = {"name": "L1N", "marker": HALF_MARKER, "terminals": {"LA": "IP", "LB": "T1", "B": "VSS"},
              "pins": {"LA": ["TopMetal1", [-10, -1, -6, 1]], "LB": ["TopMetal1", [6, -1, 10, 1]]}}
    _, _, alone = extract.split_layout(gds, half_manifest(spirals=[listed]))
    assert alone[0][0]["labels"] == {"LA": "IP", "LB": "T1"} and alone[0][0]["model"] == "inductor2"
    wrong = dict(listed, terminals={"LA": "IN", "LB": "T1", "B": "VSS"})
    with pytest.raises(extract.ExtractError, match="pad LA of spiral L1N is on IP, but the manifest puts it on IN"):
        extract.split_layout(gds, half_manifest(spirals=[wrong]))


SPIRALS = """* two halves
.subckt top IP IN VSS
XL1N IP T1 VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n
XL1S T1 IN VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n
.ends top
"""


def halves_binding(names):
    nets = {node: node.split(".")[0] for node in names}
    binding = extract.Binding(nets)
    extract.bind_nets(binding, ["IP", "IN", "VSS"], [])
    return binding


@pytest.mark.parametrize("order", [1, -1])
def test_spirals_are_matched_by_the_nets_of_their_pads_in_either_order(order):
    _, lines = extract.flatten(extract.read_subckts(SPIRALS), "top")
    upper = {"name": "IND2", "model": "inductor2", "labels": {"LA": "IP", "LB": "IND1_LA"}}
    lower = {"name": "IND1", "model": "inductor2", "labels": {"LA": "IND1_LA", "LB": "IN"}}
    binding = halves_binding(["IP", "IN", "VSS", "IND1_LA", "IND1_LA.n1"])
    matched = extract.spiral_instances([upper, lower][::order], lines, binding, "VSS")
    assert sorted((spiral["name"], name, line) for spiral, name, line in matched) == [
        ("IND1", "XL1S", "XL1S IND1_LA IN VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n"),
        ("IND2", "XL1N", "XL1N IP IND1_LA VSS inductor2 w=8u s=2.1u d=113.84u nr_r=2 lext=0.08n")]
    assert binding.carrier["T1"] == "IND1_LA"


def test_spiral_that_matches_no_instance_or_leaves_one_over_fails():
    _, lines = extract.flatten(extract.read_subckts(SPIRALS), "top")
    upper = {"name": "IND2", "model": "inductor2", "labels": {"LA": "IP", "LB": "IND1_LA"}}
    lower = {"name": "IND1", "model": "inductor2", "labels": {"LA": "IND1_LA", "LB": "IN"}}
    nodes = ["IP", "IN", "VSS", "IND1_LA"]
    with pytest.raises(extract.ExtractError, match="stand for no spiral of the layout"):
        extract.spiral_instances([upper], lines, halves_binding(nodes), "VSS")
    crossed = {"name": "IND1", "model": "inductor2", "labels": {"LA": "IN", "LB": "IP"}}
    with pytest.raises(extract.ExtractError, match="spiral IND1 .* matches no instance"):
        extract.spiral_instances([upper, crossed], lines, halves_binding(nodes), "VSS")
    three = {"name": "IND3", "model": "inductor3", "labels": {"LA": "IP", "LC": "IND1_LA", "LB": "IN"}}
    with pytest.raises(extract.ExtractError, match="IND3 .* matches no instance"):
        extract.spiral_instances([upper, lower, three], lines, halves_binding(nodes), "VSS")


# passives matched by their nets and sizes

PASSIVES = """* passives
.subckt top A B VSS
XRA A M VSS rppd w=0.5u l=10u
XRB M B VSS rppd w=0.5u l=20u
XC1 M VSS cap_cmim w=10u l=10u
XC2 M VSS cap_cmim w=10u l=10u
.ends top
"""
PASSIVE_NETS = {node: node.split(".")[0] for node in ["A", "A.t0", "B", "B.t0", "M", "M.t0", "M.t1", "M.t2",
                                                     "M.t3", "VSS", "VSS.t0", "VSS.t1", "VSS.t2"]}


def resistor(nodes, l, w=0.5, y=0.0):
    return extract.Device("rppd", 0.0, y, tuple(nodes.split()), w, l)


def cap(nodes, side=10.0, y=0.0):
    return extract.Device("cap_cmim", 0.0, y, tuple(nodes.split()), side, side)


def passives(devices, schematic=PASSIVES):
    ports, lines = extract.flatten(extract.read_subckts(schematic), "top")
    binding = extract.Binding(PASSIVE_NETS)
    extract.bind_nets(binding, ports, [])
    return extract.passive_instances(devices, lines, set(), binding)


DRAWN_PASSIVES = [resistor("M.t0 A.t0 VSS.t0", 10.0), resistor("B.t0 M.t1 VSS.t1", 20.0, y=5.0),
                  cap("M.t2 VSS.t2", y=10.0), cap("M.t3 VSS.t2", y=20.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_passives_are_matched_by_nets_and_size_in_either_order(order):
    found = sorted(passives(DRAWN_PASSIVES[::order]))
    assert found == ["XC1 M.t2 VSS.t2 cap_cmim w=10u l=10u", "XC2 M.t3 VSS.t2 cap_cmim w=10u l=10u",
                     "XRA A.t0 M.t0 VSS.t0 rppd w=0.5u l=10u", "XRB M.t1 B.t0 VSS.t1 rppd w=0.5u l=20u"]


@pytest.mark.parametrize("devices,found", [
    # the lengths of the two resistors swapped, each way round
    ([resistor("M.t0 A.t0 VSS.t0", 20.0), *DRAWN_PASSIVES[1:]], "rppd at .* w=0.5u l=20u on M A VSS, matches no"),
    ([resistor("B.t0 M.t1 VSS.t1", 10.0, y=5.0), DRAWN_PASSIVES[0], *DRAWN_PASSIVES[2:]],
     "l=10u on B M VSS, matches no"),
    # a MIM 1.001 um over its size, and its plates the wrong way round
    ([*DRAWN_PASSIVES[:3], cap("M.t3 VSS.t2", side=10.002)], "cap_cmim at .* matches no instance"),
    ([*DRAWN_PASSIVES[:3], cap("VSS.t2 M.t3")], "cap_cmim at .* on VSS M, matches no instance"),
    # one device more than the schematic holds
    ([*DRAWN_PASSIVES, cap("M.t3 VSS.t2", y=30.0)], "cap_cmim at \\(0.000, 30.000\\).* matches no instance"),
])
def test_passive_that_matches_no_instance_fails(devices, found):
    with pytest.raises(extract.ExtractError, match=found):
        passives(devices)


def test_passive_size_within_the_tolerance_is_matched():
    within = [*DRAWN_PASSIVES[:3], cap("M.t3 VSS.t2", side=10.0009)]
    assert len(passives(within)) == 4


def test_passive_that_fits_two_unlike_instances_fails():
    unlike = PASSIVES.replace("XC2 M VSS cap_cmim w=10u l=10u", "XC2 M VSS cap_cmim w=10u l=10u m=2")
    with pytest.raises(extract.ExtractError, match="matches XC1 and XC2 alike"):
        passives(DRAWN_PASSIVES, unlike)


RPPD_EXT = ('device rsubckt rppd 8000 -1000 8001 -999 w=100 l=2000 "VSS" "a_8000_n1000#" 0 0 "a_8000_1000#" 100 '
            '8600,372 "a_8000_n1086#" 100 8600,372\n')


def test_rppd_gives_its_ends_substrate_and_body(tmp_path):
    write(tmp_path, "toy.ext", EXT + RPPD_EXT)
    write(tmp_path, "toy.res.ext", RES_EXT)
    records = extract.ext_records(EXT + RPPD_EXT, "toy.ext")
    assert records[("rppd", (8000, -1000, 8001, -999))] == ({"w": "100", "l": "2000"},
                                                            ("a_8000_1000#", "a_8000_n1086#", "VSS"),
                                                            "a_8000_n1000#")
    assert extract.ext_bodies(tmp_path, "toy") == {"a_8000_n1000#": ("a_8000_1000#", "a_8000_n1086#")}
    lines = NETLIST_DEVICES + [["X2", "a_8000_n1086#", "a_8000_1000#", "VSS", "rppd", "w=0.5u", "l=10u"]]
    device = extract.ext_devices(tmp_path, "toy", lines)[2]
    assert device.nodes == ("a_8000_1000#", "a_8000_n1086#", "VSS")
    assert (device.w, device.l) == (pytest.approx(0.5), pytest.approx(10.0))


def test_resistor_body_capacitance_goes_to_its_ends():
    bodies = {"body": ("P", "Q")}
    elements = [("C0", "body", "VSS", 1e-15), ("C1", "body", "X", 2e-15), ("C2", "P", "body", 4e-15),
                ("C3", "X", "Y", 8e-15)]
    placed = extract.body_capacitance(elements, bodies, "VSS")
    assert placed == [("C1b0", "P", "X", farads(1e-15)), ("C1b1", "Q", "X", farads(1e-15)),
                      ("C2b0", "P", "Q", farads(2e-15)), ("C3", "X", "Y", farads(8e-15))]


# the merged R network

def network(text):
    return [(f"R{k}", *line.split()[:2], float(line.split()[2])) for k, line in enumerate(text.strip().splitlines())]


def test_series_parallel_and_dead_ends_are_joined_exactly():
    resistors = network("""
        A A.n1 1
        A.n1 A.n2 2
        A.n2 A.t0 3
        A.n1 A.t0 6
        A.n2 A.n9 50
        """)
    merged, moved, shares = extract.merge_network(resistors, {"A", "A.t0"}, 0.0)
    # 1 + (2 + 3) || 6 = 1 + 30/11; the dead end to A.n9 goes
    assert [(first, second) for _, first, second, _ in merged] == [("A", "A.t0")]
    assert merged[0][3] == pytest.approx(1 + 30 / 11)
    assert {moved[node].split(".")[0] for node in ("A.n1", "A.n2", "A.n9")} == {"A"}
    # A.n1 sits 1 Ohm from A and 30/11 Ohm from A.t0, and A.n2 and its dead end A.n9 sit at A.n1's
    # potential plus 2/5 of the step from A.n1 to A.t0
    to_t0 = 1 / (1 + 30 / 11)
    assert shares["A.n1"] == {"A": pytest.approx(1 - to_t0), "A.t0": pytest.approx(to_t0)}
    to_t0 += (1 - to_t0) * 2 / 5
    assert shares["A.n2"] == shares["A.n9"] == {"A": pytest.approx(1 - to_t0), "A.t0": pytest.approx(to_t0)}
    assert shares["A"] == {"A": 1.0} and shares["A.t0"] == {"A.t0": 1.0}


def test_node_in_series_is_shared_by_conductance_whatever_the_order():
    # A.n1 is 1 Ohm from A and 2 + 3 Ohm from B, and A.n2 3 Ohm from A and 3 Ohm from B
    for text in ("A A.n1 1\nA.n1 A.n2 2\nA.n2 B 3", "A.n2 B 3\nA.n1 A.n2 2\nA A.n1 1"):
        _, _, shares = extract.merge_network(network(text), {"A", "B"}, 0.0)
        assert shares["A.n1"] == {"A": pytest.approx(5 / 6), "B": pytest.approx(1 / 6)}
        assert shares["A.n2"] == {"A": pytest.approx(1 / 2), "B": pytest.approx(1 / 2)}


@pytest.mark.parametrize("small,shorted", [(0.0499, True), (0.0501, False)])
def test_resistor_just_under_the_threshold_is_shorted(small, shorted):
    resistors = network(f"""
        A A.t0 {small}
        A.t0 A.t1 1
        A A.t1 {0.2 - small}
        """)
    merged, moved, shares = extract.merge_network(resistors, {"A", "A.t0", "A.t1"}, 0.05)
    if shorted:
        assert moved == {"A.t0": "A"} and shares["A.t0"] == {"A": 1.0}
        assert [(first, second) for _, first, second, _ in merged] == [("A", "A.t1")]
        assert merged[0][3] == pytest.approx(1 / (1 + 1 / (0.2 - small)))
    else:
        assert moved == {} and len(merged) == 3


def test_threshold_shorts_the_smaller_of_two_unequal_resistors_in_either_order():
    for text in ("A A.t0 0.01\nA.t0 A.t1 0.09", "A.t0 A.t1 0.09\nA A.t0 0.01"):
        merged, moved, _ = extract.merge_network(network(text), {"A", "A.t0", "A.t1"}, 0.05)
        assert moved == {"A.t0": "A"}
        assert [(first, second, pytest.approx(value)) for _, first, second, value in merged] == [("A", "A.t1", 0.09)]


def test_network_with_a_resistor_that_is_not_positive_fails():
    with pytest.raises(extract.ExtractError, match="is 0.0 Ohm"):
        extract.merge_network(network("A A.t0 0"), {"A"}, 0.05)


def test_merged_network_keeps_the_devices_on_their_nets(tmp_path):
    def terminals(ports, devices):
        return {node for device in devices for node in device.nodes}
    ports, elements, devices = combined(tmp_path, keep=terminals, threshold=1.5)
    resistors = [element for element in elements if element[0].startswith("R")]
    # D's chain of four 1 Ohm resistors passes D.t0 to the dead end D.n1, and the 1 Ohm
    # resistors of the other nets are shorted
    assert [(first, second, value) for _, first, second, value in resistors if first.startswith("D")] == \
        [("D", "D.t0", pytest.approx(3.0))]
    nets = extract.magic_nets(ports, elements, devices)
    assert [nets[node] for node in devices[0].nodes] == ["S", "G", "D", "B"]
    total = sum(value for name, _, _, value in elements if name.startswith("C"))
    assert total == farads(9.7e-15)

    # D.n2 and D.n10, 1 and 2 Ohm from D on its 3 Ohm to D.t0, bring 3.2 aF each to D and D.t0 by
    # thirds, and D.n1 brings its 1.0 aF to D.t0, so the substrate sees 13.7 and 8.3 aF of D's 22
    placed = placed_pieces(elements)
    assert placed[("B", "VSS")] == farads(1.1e-15)
    assert placed[("G", "VSS")] == farads(0.7e-15)
    d_to_g = {node: value for (node, other), value in placed.items() if other == "G"}
    assert d_to_g == {"D": farads(0.6e-15 * 13.7 / 22), "D.t0": farads(0.6e-15 * 8.3 / 22 + 0.6e-15)}


# names

def test_nets_take_the_schematic_names_and_their_other_pieces_net_k():
    nets = {"IP": "IP", "IP.n2": "IP", "IP.n10": "IP", "a_1_2.t0": "a_1_2.t0", "a_1_2.t1": "a_1_2.t0",
            "a_9_9#": "a_9_9#"}
    binding = extract.Binding(nets)
    binding.bind("IP", "IP", "port")
    binding.bind("XLEG1_MID", "a_1_2.t1", "test")
    names = extract.schematic_names(binding, nets)
    assert names == {"IP": "IP", "IP.n2": "IP__1", "IP.n10": "IP__2", "a_1_2.t0": "XLEG1_MID",
                     "a_1_2.t1": "XLEG1_MID__1", "a_9_9#": "a_9_9#"}


def test_label_that_names_a_net_the_schematic_puts_elsewhere_fails():
    nets = {"T1": "T1", "a_1_2.t0": "a_1_2.t0"}
    binding = extract.Binding(nets)
    binding.bind("T1", "a_1_2.t0", "test")
    with pytest.raises(extract.ExtractError, match="the name T1 would go to Magic's nodes T1 and a_1_2.t0"):
        extract.schematic_names(binding, nets)


# wells found from the devices

def test_wells_of_a_coupling_net_in_several_places_against_its_channels(tmp_path):
    boxes = [[0, 50, 10, 54], [20, 50, 26, 60], [40, 50, 44, 60]]
    gds = toy_layout(tmp_path / "toy.gds", boxes)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("toy")
    manifest = toy_manifest(coupling_wells=["A"], wells=[{"net": "A", "box": boxes[0]},
                                                         {"net": "A", "box": boxes[1]},
                                                         {"net": "VDD", "box": boxes[2]}])
    channels = {"A": [(5.0, 52.0), (22.0, 55.0)], "VDD": [(42.0, 55.0)]}
    found = extract.well_capacitance(layout, cell, manifest, channels)
    assert found["A"][:2] == pytest.approx((40 + 60, 28 + 32))

    # a well of A that the manifest leaves out, and one that it gives to A while its channels are on VDD
    with pytest.raises(extract.ExtractError, match="bulk on A, but no well of A in the manifest lies on it"):
        extract.well_capacitance(layout, cell, dict(manifest, wells=manifest["wells"][:1]), channels)
    wrong = dict(manifest, wells=manifest["wells"][:2] + [{"net": "A", "box": boxes[2]}])
    with pytest.raises(extract.ExtractError, match="gives the n-well at .* to A, but the bulk of its channels is on "
                                                   "VDD"):
        extract.well_capacitance(layout, cell, wrong, channels)
    with pytest.raises(extract.ExtractError, match="holds channels with their bulk on A and on B"):
        extract.well_capacitance(layout, cell, manifest, dict(channels, B=[(24.0, 58.0)]))


# the test cell halves: two inductor2 in series, an rppd and a cap_cmim

CASES = ROOT / "tests" / "cases"
# a stand-in until the project's model of inductor2 is built beside inductor3's
STAND_IN = """* stand-in for the project's inductor2 model
.subckt inductor2 LA LB B w=8u s=2.1u d=100u nr_r=2 lext=0
Ll LA n1 {1n + lext}
Rl n1 LB 1
.ends inductor2
"""
IMPEDANCE = """* halves: impedance of one netlist
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include "inductor2.spice"
.include "netlist.spice"
Xdut IP IN VSS halves
Vss VSS 0 0
Vin IN 0 0
Iin 0 IP dc 1m ac 1
.control
op
let ip_mv = 1000 * v(ip)
let t1_mv = 1000 * v(xdut.t1)
let mid_mv = 1000 * v(xdut.{mid})
print ip_mv t1_mv mid_mv
ac lin 1 1e9 1e9
let l1_nh = imag(v(ip)) / (2 * pi * 1e9) * 1e9
print l1_nh
ac lin 1 4e9 4e9
let l4_nh = imag(v(ip)) / (2 * pi * 4e9) * 1e9
print l4_nh
.endc
.end
"""


@pytest.fixture(scope="module")
def halves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("halves")
    result = run_script(CASES / "halves.py", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    out = folder / "halves.spice"
    extract.extract(folder / "halves.gds", folder / "halves.json", CASES / "halves.spice", out, folder / "work")
    return folder, out


def test_halves_keep_every_schematic_line_and_name_every_net(halves):
    folder, out = halves
    ports, lines = extract.read_subckts(out.read_text())["halves"]
    assert ports == ["IP", "IN", "VSS"]
    instances = {fields[0]: fields for fields in lines if fields[0].startswith("X")}
    _, schematic = extract.schematic_of(CASES / "halves.spice", "halves")
    assert sorted(instances) == sorted(fields[0] for fields in schematic)
    for fields in schematic:
        count = len(extract.nets_of(fields))
        assert instances[fields[0]][1 + count:] == fields[1 + count:]
        assert [node.split("__")[0] for node in instances[fields[0]][1:1 + count]] == fields[1:1 + count]

    # the turns' capacitance, half on each pad of an inductor2
    turns = [fields for fields in lines if fields[0].startswith("Cturns_")]
    assert sorted(fields[0] for fields in turns) == ["Cturns_L1N_LA", "Cturns_L1N_LB", "Cturns_L1S_LA",
                                                     "Cturns_L1S_LB"]
    for half in ("L1N", "L1S"):
        pair = [extract.spice_value(fields[3]) for fields in turns if fields[0].startswith(f"Cturns_{half}_")]
        assert pair[0] == pair[1]
        alone = extract.turns_capacitance(folder / "work" / f"halves_IND{1 if half == 'L1S' else 2}_turns" /
                                          f"halves_IND{1 if half == 'L1S' else 2}_turns.spice",
                                          f"halves_IND{1 if half == 'L1S' else 2}_turns")
        assert sum(pair) == farads(alone, rel=1e-5)

    # every node is a schematic net or one of its pieces
    nodes = {node for fields in lines if fields[0][0] in "RC" for node in fields[1:3]}
    assert {node.split("__")[0] for node in nodes} == {"IP", "IN", "VSS", "T1", "XLEG1_MID"}


def test_halves_in_ngspice_against_the_schematic(halves, built, tmp_path):
    folder, out = halves
    model = built / "models" / "inductor2.spice"
    model_text = model.read_text() if model.is_file() else STAND_IN
    found = {}
    for name, netlist, mid in (("extracted", out, "xleg1_mid"), ("schematic", CASES / "halves.spice", "xleg1.mid")):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(IMPEDANCE.replace("{mid}", mid))
        output = spice.run(deck, tmp_path / name, {"inductor2.spice": model_text, "netlist.spice": netlist.read_text()})
        found[name] = {key: values[0] for key, values in
                       spice.figures(output, ["ip_mv", "t1_mv", "mid_mv", "l1_nh", "l4_nh"]).items()}
    extracted, schematic = found["extracted"], found["schematic"]

    # the probes of inner nets reach T1 and the leg's MID, which carries no current at DC
    assert extracted["mid_mv"] == pytest.approx(extracted["t1_mv"], abs=1e-6)
    assert extracted["ip_mv"] >= schematic["ip_mv"] - 1e-6
    assert extracted["l1_nh"] == pytest.approx(schematic["l1_nh"], rel=0.02)

    # the rise of L to 4 GHz against the capacitance at IP and a quarter of that at the connection,
    # summed from the netlist's capacitors
    _, lines = extract.read_subckts(out.read_text())["halves"]

    def shunt(net):
        return sum(extract.spice_value(fields[3]) for fields in lines if fields[0].startswith("C")
                   and net in [node.split("__")[0] for node in fields[1:3]])
    inductance = schematic["l1_nh"] * 1e-9
    rise = 1 - schematic["l4_nh"] / extracted["l4_nh"]
    omega = 2 * math.pi * 4e9
    assert rise / (omega ** 2 * inductance) == pytest.approx(shunt("IP") + shunt("T1") / 4, rel=0.1)


def test_coupling_net_that_the_schematic_lacks_fails():
    wells = {"A": (1.0, 4.0, 1e-15), "b": (1.0, 4.0, 1e-15)}
    extract.check_coupling_nets({"A": wells["A"]}, {"A": "A", "B": "B"})
    with pytest.raises(extract.ExtractError, match="coupling nets b are no nets of the schematic"):
        extract.check_coupling_nets(wells, {"A": "A", "B": "B"})
