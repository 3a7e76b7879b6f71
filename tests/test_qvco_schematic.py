import json
import re

import pytest

from conftest import ROOT
from routedtank import inductor, params, sizing, tran
from routedtank.blocks import qvco
from routedtank.characterise import spice

SIZED = params.load(ROOT / "params" / "qvco.toml")
KIT_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "cap_cmim", "rppd", "inductor2"}

# each side of each core: its output, its own X node and that of the other side
SIDES = {
    "P1": ("IP", "X1P", "X1N"),
    "N1": ("IN", "X1N", "X1P"),
    "P2": ("QP", "X2P", "X2N"),
    "N2": ("QN", "X2N", "X2P"),
}

# the coupling table of the plan: well, the side whose switch sits in it, the output of the varactors on it
COUPLING = {
    "A": ("P1", "QN"),
    "B": ("N1", "QP"),
    "C": ("P2", "IP"),
    "D": ("N2", "IN"),
}


def subcircuits(text):
    """Instance lines of each subcircuit, keyed by its name."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name and not line.startswith("*"):
            found[name]["lines"].append(words)
    return found


@pytest.fixture(scope="module")
def netlist(built):
    return subcircuits((built / "schematic" / "qvco.spice").read_text())


@pytest.fixture(scope="module")
def manifest(built):
    return json.loads((built / "manifest" / "qvco.json").read_text())


def instance(netlist, name):
    return next(words for words in netlist["qvco"]["lines"] if words[0] == f"X{name}")


def named(netlist, pattern):
    """Instance lines of qvco whose name without its X matches pattern in full, keyed by that name."""
    return {words[0][1:]: words for words in netlist["qvco"]["lines"] if re.fullmatch(pattern, words[0][1:])}


def mos(netlist):
    """Drain, gate, source and bulk of every kit MOS of qvco, keyed by its name without the X."""
    return {words[0][1:]: words[1:5] for words in netlist["qvco"]["lines"]
            if len(words) > 5 and words[5] in ("sg13_lv_pmos", "sg13_lv_nmos")}


def tails(netlist, core):
    rows = named(netlist, rf"MT{core}_\d+")
    assert rows, f"core {core} has no tail"
    return rows


def test_ports_come_in_the_stated_order(netlist):
    assert netlist["qvco"]["ports"] == ["VDD", "VSS", "EN", "IBIAS", "VTUNE", "IP", "IN", "QP", "QN"]


def test_every_device_is_a_kit_device_or_a_cell_of_the_project(netlist):
    for name, cell in netlist.items():
        for words in cell["lines"]:
            assert words[0][0] == "X", f"{name}: {words[0]} is not a subcircuit call"
            model = next(word for word in reversed(words) if "=" not in word)
            assert model in KIT_MODELS | set(netlist), f"{name}: {words[0]} is a {model}"


def test_no_own_subcircuit_takes_a_multiplier(netlist):
    for cell in netlist.values():
        for words in cell["lines"]:
            assert not any(word.lower().startswith("m=") for word in words)


@pytest.mark.parametrize("well", COUPLING)
def test_each_coupling_well_joins_one_switch_well_with_the_varactor_of_the_other_core(netlist, well):
    side, output = COUPLING[well]
    _, x, other = SIDES[side]
    devices = mos(netlist)
    in_well = {name for name, nodes in devices.items() if nodes[3] == well}
    switches = {name for name in in_well if re.fullmatch(r"[PN][12]_sw\d+", name)}
    assert switches == {f"{side}_sw0", f"{side}_sw1"}
    for name in switches:
        assert devices[name] == [x, other, "VDD", well], name

    # every varactor on the output is in the well, and nothing else but the switch halves
    varactors = {name for name, nodes in devices.items() if re.fullmatch(r"[PN][12]_var\d+", name)
                 and nodes[1] == output}
    assert len(varactors) == SIZED["varactor"]["instances"]
    assert in_well == switches | varactors
    for name in varactors:
        assert SIDES[name.split("_")[0]][0] == output
    # the other core's varactors
    assert {name[1] for name in varactors} == {"2" if side[1] == "1" else "1"}


def test_core_one_drives_i_and_core_two_drives_q(netlist):
    for side, (_, x, other) in SIDES.items():
        halves = named(netlist, rf"{side}_sw\d+")
        assert sorted(halves) == [f"{side}_sw0", f"{side}_sw1"]
        for words in halves.values():
            assert words[1:4] == [x, other, "VDD"], words[0]


# the figure-eight tank: two inductor2 halves per core, LA, LB and the substrate in the kit's order

TANK = {
    "L1N": ["IP", "T1", "VSS"],
    "L1S": ["T1", "IN", "VSS"],
    "L2E": ["QP", "T2", "VSS"],
    "L2W": ["T2", "QN", "VSS"],
}


@pytest.mark.parametrize("name", TANK)
def test_each_core_runs_through_its_two_halves_and_the_centre_tap(netlist, name):
    words = instance(netlist, name)
    assert words[1:4] == TANK[name] and words[4] == "inductor2"


def test_the_tank_holds_only_the_four_halves(netlist):
    inductors = [words[0] for words in netlist["qvco"]["lines"] if words[0].upper().startswith("XL")]
    assert sorted(inductors) == sorted(f"X{name}" for name in TANK)


def test_the_halves_take_the_sized_geometry_and_the_connection_share(netlist):
    halves, share = SIZED["halves"], SIZED["floorplan"]
    for name in TANK:
        values = parameters(instance(netlist, name))
        assert values == {"w": "8u", "s": "2.1u", "d": f"{halves['inner_um']:g}u", "nr_r": "2",
                          "lext": f"{share['lext_nh']:g}n", "rext": f"{share['rext_ohm']:g}"}


def test_the_bench_couples_the_halves_that_the_schematic_holds(built):
    assert sorted(f"X{name}" for name in TANK) == sorted(name.upper() for pair in tran.HALVES.values()
                                                           for name in pair)
    assert tran.uncoupled(built / "schematic" / "qvco.spice") == []


def test_each_core_gives_the_sized_inductance_in_ngspice(tmp_path, built):
    # the four halves as the schematic writes them, driven from IP with IN on ground and the tap open
    halves = [" ".join(instance(subcircuits((built / "schematic" / "qvco.spice").read_text()), name))
              for name in ("L1N", "L1S")]
    deck = tmp_path / "core.sp"
    deck.write_text("* one core's tank from IP to IN\n"
                    ".include model.spice\n"
                    + "\n".join(halves) + "\n"
                    "Vn IN 0 0\n"
                    "Vs VSS 0 0\n"
                    "Ip 0 IP dc 0 ac 1\n"
                    ".control\nac lin 1 1e9 1e9\n"
                    "let l_nh = imag(v(IP)) / (2 * pi * 1e9) * 1e9\n"
                    "let r_ohm = real(v(IP))\n"
                    "print l_nh r_ohm\n.endc\n.end\n")
    model = (built / "models" / "inductor2.spice").read_text()
    figures = spice.figures(spice.run(deck, tmp_path / "run", {"model.spice": model}), ["l_nh", "r_ohm"])
    halves_in = SIZED["halves"]
    half = inductor.inductance_nh(halves_in["turns"], halves_in["width_um"], halves_in["spacing_um"],
                                  halves_in["inner_um"])
    share = SIZED["floorplan"]
    # the coupling between the halves, 0.1 pH, comes from the bench's K lines, not from the schematic
    assert figures["l_nh"][0] == pytest.approx(2 * half + 2 * share["lext_nh"], rel=1e-5)
    assert figures["l_nh"][0] == pytest.approx(2.0, abs=2e-3)
    assert figures["r_ohm"][0] == pytest.approx(2 * half + 2 * share["rext_ohm"], rel=1e-5)


def test_colpitts_divider_runs_from_the_output_to_x_and_from_x_to_ground(netlist):
    for side, (output, x, _) in SIDES.items():
        assert instance(netlist, f"{side}_C1")[1:3] == [output, x]
        assert instance(netlist, f"{side}_C2")[1:3] == [x, "VSS"]


def test_common_gate_devices_sit_in_wells_tied_to_their_sources(netlist):
    for side, (output, x, _) in SIDES.items():
        halves = named(netlist, rf"{side}_cg\d+")
        assert sorted(halves) == [f"{side}_cg0", f"{side}_cg1"]
        for words in halves.values():
            assert words[1:5] == [output, f"VB{side[1]}", x, x], words[0]


def test_enable_switch_sits_between_the_centre_tap_and_the_tail_source(netlist):
    for core in (1, 2):
        assert instance(netlist, f"MEN{core}")[1:5] == [f"T{core}", "ENB", f"S{core}", "VSS"]
        rows = tails(netlist, core)
        for words in rows.values():
            assert words[1:5] == [f"S{core}", "NB", "VSS", "VSS"], words[0]
        # the whole tail hangs below the switch
        on_source = {name for name, nodes in mos(netlist).items() if f"S{core}" in nodes}
        assert on_source == {f"MEN{core}", *rows}


def test_tail_mirror_ratio_gives_the_sized_current(manifest):
    tail_ma = manifest["bias"]["tail_ma"]
    assert tail_ma == pytest.approx(2 * SIZED["bias"]["side_current_ma"], rel=0.01)


def test_tail_fingers_are_those_of_the_supply_budget(netlist, manifest):
    fingers = sizing.tail_from_budget(params.load(ROOT / "params" / "qvco.toml", sized=False))["fingers"]
    assert manifest["bias"]["tail_fingers"] == fingers
    finger_w = SIZED["mirror"]["finger_w"]
    for core in (1, 2):
        rows = [parameters(words) for words in tails(netlist, core).values()]
        assert sum(int(row["ng"]) for row in rows) == fingers
        assert sum(float(row["w"].rstrip("u")) for row in rows) == pytest.approx(fingers * finger_w)


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


def rppd_ohm(words):
    values = parameters(words)
    return qvco.RPPD_OHM_PER_SQUARE * float(values["l"].rstrip("u")) / float(values["w"].rstrip("u"))


# the gate line NB, its follower and the reference

MIRROR = {
    "RREF": ["IBIAS", "DREF", "VSS"],
    "MREF": ["DREF", "NB", "VSS", "VSS"],
    "MF": ["VDD", "IBIAS", "NB", "VSS"],
    "MSF": ["NB", "NB", "VSS", "VSS"],
    "CIB": ["IBIAS", "VSS"],
}


@pytest.mark.parametrize("name", MIRROR)
def test_mirror_devices_sit_on_their_nets(netlist, name):
    words = instance(netlist, name)
    assert words[1:1 + len(MIRROR[name])] == MIRROR[name]


def test_the_gate_line_reaches_the_tails_the_sinks_the_reference_and_the_follower(netlist):
    rows = [name for core in (1, 2) for name in tails(netlist, core)]
    on_line = {words[0][1:] for words in netlist["qvco"]["lines"] if "NB" in words[1:5]}
    assert on_line == {*rows, "MS1", "MS2", "MREF", "MF", "MSF"}
    for name in (*rows, "MS1", "MS2", "MREF", "MSF"):
        assert instance(netlist, name)[2] == "NB", name
    # IBIAS feeds only the follower's gate, the reference resistor and its capacitor
    on_input = {words[0][1:] for words in netlist["qvco"]["lines"] if "IBIAS" in words[1:5]}
    assert on_input == {"RREF", "MF", "CIB"}


def test_mirror_sizes_follow_the_parameter_file(netlist, manifest):
    mirror = SIZED["mirror"]
    follower = parameters(instance(netlist, "MF"))
    assert follower == {"w": "40u", "l": "0.13u", "ng": "10"}
    load = parameters(instance(netlist, "MSF"))
    assert load["ng"] == str(mirror["load_fingers"]) and load["l"] == "0.5u"
    assert float(load["w"].rstrip("u")) == pytest.approx(mirror["load_fingers"] * mirror["finger_w"])
    reference = parameters(instance(netlist, "MREF"))
    assert reference == {"w": "24u", "l": "0.5u", "ng": "5"}
    assert rppd_ohm(instance(netlist, "RREF")) == pytest.approx(mirror["reference_resistor_kohm"] * 1e3, rel=1e-3)
    side = f"{mirror['bypass_side_um']:g}u"
    assert parameters(instance(netlist, "CIB")) == {"w": side, "l": side}
    assert manifest["bias"]["follower_ua"] == pytest.approx(400.0)


# coupling wells: to VDD and to VTUNE

def test_well_resistors_are_at_least_ten_kilohm(netlist):
    for well in COUPLING:
        words = instance(netlist, f"RW{well}")
        assert words[1:3] == [well, "VDD"]
        assert rppd_ohm(words) >= 10e3


@pytest.mark.parametrize("well", COUPLING)
def test_each_well_tracks_vtune_through_its_second_resistor(netlist, well):
    to_vdd, to_tune = instance(netlist, f"RW{well}"), instance(netlist, f"RT{well}")
    assert to_tune[1:3] == [well, "VTUNE"]
    r_vdd, r_tune = rppd_ohm(to_vdd), rppd_ohm(to_tune)
    drop = SIZED["wells"]["drop_v"]
    # the well's level at VTUNE 0, with VDD at 1.2 V
    assert 1.2 * r_tune / (r_vdd + r_tune) == pytest.approx(1.2 - drop, abs=1e-3)
    assert r_vdd * r_tune / (r_vdd + r_tune) >= 10e3


def loaded_with(tmp_path, old, new):
    text = (ROOT / "params" / "qvco.toml").read_text()
    assert old in text
    path = tmp_path / "qvco.toml"
    path.write_text(text.replace(old, new, 1))
    (tmp_path / "qvco_sizes.toml").write_text((ROOT / "params" / "qvco_sizes.toml").read_text())
    return params.load(path, sized=False)


@pytest.mark.parametrize("drop,length", [(0.05, 884.615), (0.3, 115.385), (0.6, 38.46)])
def test_the_tracking_resistor_length_follows_the_drop(tmp_path, drop, length):
    # R_t = 20 kOhm (1.2 V - drop) / drop, drawn at 260 Ohm per square and 0.5 um wide
    values = loaded_with(tmp_path, "drop_v = 0.3\n", f"drop_v = {drop}\n")
    tracking = sizing.well_bias(values)["tracking_kohm"]
    sized = dict(SIZED, wells=dict(SIZED["wells"], tracking_kohm=tracking))
    assert qvco.bias_sizes(sized)["tracking_l"] == pytest.approx(length, abs=0.005)


@pytest.mark.parametrize("drop,longer", [(0.25, True), (0.35, False)])
def test_a_smaller_drop_draws_a_longer_tracking_resistor(tmp_path, drop, longer):
    base = sizing.well_bias(SIZED)
    other = sizing.well_bias(loaded_with(tmp_path, "drop_v = 0.3\n", f"drop_v = {drop}\n"))
    assert (other["tracking_kohm"] > base["tracking_kohm"]) == longer
    # R_t is given to 10 Ohm
    assert other["levels"][0.0] == pytest.approx(1.2 - drop, abs=1e-4)


@pytest.mark.parametrize("edit,reason", [
    ("", "drop_v is missing"),
    ('drop_v = "0.3 V"\n', "must be a number"),
    ("drop_v = 0.3 V\n", "not valid TOML"),
    ("drop_v = 0.045\n", "outside"),
    ("drop_v = 0.605\n", "outside"),
])
def test_a_missing_garbled_or_out_of_range_drop_fails(tmp_path, edit, reason):
    with pytest.raises(params.ParameterError, match=reason):
        loaded_with(tmp_path, "drop_v = 0.3\n", edit)


def test_level_shift_resistor_gives_the_sized_shift(netlist, manifest):
    shift = rppd_ohm(instance(netlist, "RS1")) * manifest["bias"]["sink_ua"] * 1e-6
    assert shift == pytest.approx(SIZED["bias"]["level_shift_v"], rel=0.01)


def test_manifest_lists_the_switches_and_varactors_on_the_block_nets(manifest):
    gates = {entry["device"]: entry for entry in manifest["gates"]}
    assert gates["P1_sw0"]["gate"] == "x1n"
    assert set(gates["P1_sw0"]["others"]) == {"x1p", "vdd", "a"}
    assert gates["N2_var0"]["gate"] == "qn"
    assert set(gates["N2_var0"]["others"]) == {"vtune", "a"}
    # every switch half and varactor, from the coupling table
    for well, (side, output) in COUPLING.items():
        _, x, other = SIDES[side]
        for k in (0, 1):
            entry = gates[f"{side}_sw{k}"]
            assert entry["gate"] == other.lower() and set(entry["others"]) == {x.lower(), "vdd", well.lower()}
        varactor_side = next(name for name, nets in SIDES.items() if nets[0] == output)
        for k in range(SIZED["varactor"]["instances"]):
            entry = gates[f"{varactor_side}_var{k}"]
            assert entry["gate"] == output.lower() and set(entry["others"]) == {"vtune", well.lower()}


def test_spiral_model_gives_the_current_sheet_inductance_in_ngspice(tmp_path):
    spiral = SIZED["spiral"]
    geometry = (spiral["turns"], spiral["width_um"], spiral["spacing_um"], spiral["inner_um"])
    deck = tmp_path / "spiral.sp"
    deck.write_text("* spiral model against the current-sheet expression\n"
                    ".include model.spice\n"
                    "XL LA LC LB 0 inductor3\n"
                    "Vc LC 0 0\n"
                    "Ia 0 LA dc 0 ac 1\n"
                    "Rb LB 0 1e12\n"
                    ".control\nac lin 1 1e9 1e9\n"
                    "let la_nh = imag(v(LA)) / (2 * pi * 1e9) * 1e9\n"
                    "let ra_ohm = real(v(LA))\n"
                    "print la_nh ra_ohm\n.endc\n.end\n")
    output = spice.run(deck, tmp_path / "run", {"model.spice": inductor.spice_model(*geometry)})
    figures = spice.figures(output, ["la_nh", "ra_ohm"])
    expected = inductor.inductance_nh(*geometry)
    # LA to the centre tap is one half of the spiral
    assert figures["la_nh"][0] == pytest.approx(expected / 2, rel=1e-4)
    assert figures["ra_ohm"][0] == pytest.approx(expected / 2, rel=1e-4)


def test_spiral_model_follows_the_geometry_given_on_the_instance(tmp_path):
    deck = tmp_path / "spiral.sp"
    deck.write_text("* spiral model at another inner diameter\n"
                    ".include model.spice\n"
                    "XL LA LC LB 0 inductor3 w=8u s=2.1u d=150u nr_r=2\n"
                    "Vc LC 0 0\n"
                    "Ia 0 LA dc 0 ac 1\n"
                    "Rb LB 0 1e12\n"
                    ".control\nac lin 1 1e9 1e9\n"
                    "let la_nh = imag(v(LA)) / (2 * pi * 1e9) * 1e9\n"
                    "print la_nh\n.endc\n.end\n")
    output = spice.run(deck, tmp_path / "run", {"model.spice": inductor.spice_model(2, 8.0, 2.1, 204.61)})
    value = spice.figures(output, ["la_nh"])["la_nh"][0]
    assert value == pytest.approx(inductor.inductance_nh(2, 8.0, 2.1, 150.0) / 2, rel=1e-4)


def test_spiral_model_refuses_a_geometry_the_pcell_would_not_draw():
    with pytest.raises(inductor.InductorError):
        inductor.spice_model(2, 8.0, 2.1, 10.0)
