import json

import pytest

from conftest import ROOT
from routedtank import inductor, params, sizing
from routedtank.blocks import qvco
from routedtank.characterise import spice

SIZED = params.load(ROOT / "params" / "qvco.toml")
KIT_MODELS = {"sg13_lv_pmos", "sg13_lv_nmos", "cap_cmim", "rppd", "inductor3"}

# the coupling table of the plan: well, the switch whose well it is, the output of the varactor on it
COUPLING = {
    "A": ("SW1", "XA", "QN"),
    "B": ("SW1", "XB", "QP"),
    "C": ("SW2", "XA", "IP"),
    "D": ("SW2", "XB", "IN"),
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
    switch, port, output = COUPLING[well]
    cells = {"SW1": "switch_pair", "SW2": "switch_pair", "VAR1": "varactor_pair", "VAR2": "varactor_pair"}
    wired = {}
    for name, cell in cells.items():
        words = instance(netlist, name)
        wired[name] = dict(zip(netlist[cell]["ports"], words[1:-1]))
    assert wired[switch][port.removeprefix("X")] == well
    varactor = next(name for name in ("VAR1", "VAR2") if output in wired[name].values())
    side = "C" if wired[varactor]["IP"] == output else "D"
    assert wired[varactor][side] == well
    # the other core's varactor
    assert (switch == "SW1") == (varactor == "VAR2")


def test_core_one_drives_i_and_core_two_drives_q(netlist):
    # inductor3 takes LA, the centre tap LC, LB and the substrate, in the kit's order
    assert instance(netlist, "L1")[1:5] == ["IP", "T1", "IN", "VSS"]
    assert instance(netlist, "L2")[1:5] == ["QP", "T2", "QN", "VSS"]
    assert instance(netlist, "SW1")[3:5] == ["X1P", "X1N"]
    assert instance(netlist, "SW2")[3:5] == ["X2P", "X2N"]


def test_colpitts_divider_runs_from_the_output_to_x_and_from_x_to_ground(netlist):
    for core, outputs, xs in ((1, ("IP", "IN"), ("X1P", "X1N")), (2, ("QP", "QN"), ("X2P", "X2N"))):
        for suffix, output, x in zip("PN", outputs, xs):
            assert instance(netlist, f"C1{suffix}{core}")[1:3] == [output, x]
            assert instance(netlist, f"C2{suffix}{core}")[1:3] == [x, "VSS"]


def test_common_gate_devices_sit_in_wells_tied_to_their_sources(netlist):
    for name in ("M1_0", "M2_1", "M3_0", "M4_1"):
        drain, gate, source, bulk = instance(netlist, name)[1:5]
        assert source == bulk and gate in ("VB1", "VB2")


def test_enable_switch_sits_between_the_centre_tap_and_the_tail_source(netlist):
    for core in (1, 2):
        assert instance(netlist, f"MEN{core}")[1:5] == [f"T{core}", "ENB", f"S{core}", "VSS"]
        assert instance(netlist, f"MT{core}")[1:5] == [f"S{core}", "NB", "VSS", "VSS"]


def test_tail_mirror_ratio_gives_the_sized_current(manifest):
    tail_ma = manifest["bias"]["tail_ma"]
    assert tail_ma == pytest.approx(2 * SIZED["bias"]["side_current_ma"], rel=0.01)


def test_tail_fingers_are_those_of_the_supply_budget(netlist, manifest):
    fingers = sizing.tail_from_budget(params.load(ROOT / "params" / "qvco.toml", sized=False))["fingers"]
    assert manifest["bias"]["tail_fingers"] == fingers
    for core in (1, 2):
        assert parameters(instance(netlist, f"MT{core}"))["ng"] == str(fingers)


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
    on_line = {words[0][1:] for words in netlist["qvco"]["lines"] if "NB" in words[1:5]}
    assert on_line == {"MT1", "MT2", "MS1", "MS2", "MREF", "MF", "MSF"}
    for name in ("MT1", "MT2", "MS1", "MS2", "MREF", "MSF"):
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
    assert gates["SW1.A_left"]["gate"] == "x1n"
    assert set(gates["SW1.A_left"]["others"]) == {"x1p", "vdd", "a"}
    assert gates["VAR2.d_var0"]["gate"] == "qn"
    assert set(gates["VAR2.d_var0"]["others"]) == {"vtune", "a"}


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
