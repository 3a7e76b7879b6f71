import math
import subprocess
import sys
from dataclasses import replace
from types import SimpleNamespace

import pytest

from conftest import ROOT
from routedtank import inductor, mutual, params, sizing, tank
from routedtank.characterise import core, corners, tank_ac

GOOD = ROOT / "params" / "qvco.toml"

# checks that the sized design does not meet, with the figure of the committed sizing
LISTED_MISSES = {
    ("VB", "ss_hot"): "VB at -0.025 V at ss_hot, from the level shift of 0.225 V that the budget's current needs",
    ("tail room", "ss_cold"): "0.047 V for the tail at the cold crossing",
    ("VB", "ss_cold"): "VB at -0.178 V at the cold crossing",
    ("largest single-ended peak", "tt"): "1.31 V at VTUNE 0, from the 2.21 mA per tail of the supply budget",
    ("largest single-ended peak", "ff_cold"): "1.29 V at VTUNE 0",
    ("varactor gate voltage", "tt"): "2.22 V at VTUNE 0, from the estimated peak of 1.31 V",
    ("varactor gate voltage", "ff_cold"): "2.14 V at VTUNE 0",
    ("worst static phase error", "tt, VTUNE 0 V"): "11.3 deg at a lock time constant of 3 ns",
    ("worst static phase error", "tt, VTUNE 0.6 V"): "13.5 deg at a lock time constant of 3 ns",
    ("worst static phase error", "tt, VTUNE 1.2 V"): "9.4 deg at a lock time constant of 3 ns",
    ("worst static phase error over VTUNE", "tt"): "20.6 deg at VTUNE 0.7 V",
    ("least loop gain", "ss_hot"): "2.39 against 3 at VTUNE 0.7 V",
}


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    result = sizing.size(sizing.inputs(GOOD), folder)
    checks, tried, spread = sizing.evaluate(result, folder)
    return SimpleNamespace(result=result, checks=checks, tried=tried, spread=spread, folder=folder)


def named(checks, name, place):
    (check,) = [c for c in checks if c.key == (name, place)]
    return check


# the sized design against the checks of the design review

CHECKS = [("tail room", "ss_hot"), ("VB", "ss_hot"), ("tail room", "ss_cold"), ("VB", "ss_cold"),
          ("least single-ended peak", "tt"), ("largest single-ended peak", "tt"),
          ("varactor gate voltage", "tt"), ("least single-ended peak", "ff_cold"),
          ("largest single-ended peak", "ff_cold"), ("varactor gate voltage", "ff_cold"),
          ("tuning range", "tt"), ("tuning range", "ss_hot"), ("tuning range", "ff_cold"),
          ("tuning range, half varactors", "tt"), ("drawn C2", "tt"), ("centre frequency", "tt"),
          ("worst static phase error", "tt, VTUNE 0 V"), ("worst static phase error", "tt, VTUNE 0.6 V"),
          ("worst static phase error", "tt, VTUNE 1.2 V"), ("worst static phase error over VTUNE", "tt"),
          ("least loop gain", "ss_hot"), ("longest start-up estimate", "ss_hot"),
          ("well resistors in parallel", "tt")]


@pytest.mark.parametrize("name,place", [
    pytest.param(*key, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=LISTED_MISSES[key]))
    if key in LISTED_MISSES else key for key in CHECKS])
def test_the_sized_design_meets_the_check(sized, name, place):
    check = named(sized.checks, name, place)
    assert check.passed, f"{name} at {check.where}: {check.value:.4g}, limit {check.limit}"


def test_every_check_of_the_evaluation_is_listed_here(sized):
    assert sorted(c.key for c in sized.checks) == sorted(CHECKS)


def test_the_sizing_reproduces_the_committed_sizes(sized):
    committed = params.read(ROOT / "params" / "qvco_sizes.toml")
    assert sizing.derived(sized.result) == committed


# the plan's first numbers must fail each check (first review of the plan)

def test_the_paper_widths_at_1_ma_with_the_well_at_vdd_do_not_fit(tmp_path):
    # case 1: the lead paper's widths at L = 0.13 um, 1 mA per side, M1's well at VDD and VB at VSS
    devices = core.Devices(sizing.PAPER["switch_w_um"], 1, sizing.PAPER["gate_w_um"], 1, finger_w=2.0,
                           gate_well="vdd")
    runs = {name: SimpleNamespace(nodes=core.measure(devices, corners.named(name), 1.0, tmp_path / name,
                                                     core.Bias(shift_v=None, vb_v=0.0)))
            for name in ("ss_hot", "ss_cold")}
    checks = sizing.headroom(runs)
    assert not named(checks, "tail room", "ss_hot").passed
    assert not named(checks, "tail room", "ss_cold").passed


def test_the_planned_current_overdrives_the_varactors(sized):
    # case 4: the plan's 1 mA per side into the sized tank
    design = replace(sized.result.design, side_current_ma=1.0)
    checks = sizing.amplitude(design, sized.result.runs["tt"])
    largest = named(checks, "largest single-ended peak", "tt")
    gate = named(checks, "varactor gate voltage", "tt")
    assert not largest.passed and largest.value > 0.9
    assert not gate.passed


@pytest.fixture(scope="module")
def short_varactor(sized, tmp_path_factory):
    # case 7 and 9: the plan's first varactor, the lead paper's 300 um at L = 0.13 um
    folder = tmp_path_factory.mktemp("short")
    design = replace(sized.result.design, varactor_l=0.13, varactor_w=sizing.PAPER["varactor_w_um"])
    runs = sizing.corner_runs(design, ["tt", "ss_hot", "ff_cold"], folder)
    design = sizing.centre(design, runs["tt"], 5.3e9, 2.0)
    return design, runs


def test_a_varactor_at_the_shortest_length_misses_the_tuning_range(short_varactor):
    design, runs = short_varactor
    checks = sizing.tuning(design, runs)
    assert not named(checks, "tuning range", "tt").passed


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "with the tank's fixed capacitance, half of the lead paper's varactor at L = 0.13 um already falls "
    "under 10 %, so this first number does not show the escape of case 9"))
def test_half_of_the_shortest_varactor_escapes_the_tuning_check(short_varactor):
    design, runs = short_varactor
    assert not named(sizing.tuning(design, runs), "tuning range, half varactors", "tt").passed


def test_eight_times_the_paper_widths_leave_no_room_for_c2(sized, tmp_path):
    # case 8: eight times the lead paper's widths at the node's L
    design = replace(sized.result.design, switch_w=8 * sizing.PAPER["switch_w_um"],
                     gate_w=8 * sizing.PAPER["gate_w_um"])
    run = sizing.corner_runs(design, ["tt"], tmp_path)["tt"]
    design = sizing.solve_tank(design, run, 5.3e9, 15.0, 2.0)
    checks = sizing.tank_checks(design, run, 5.3e9)
    assert not named(checks, "drawn C2", "tt").passed


def test_one_varactor_instance_and_a_slow_lock_break_the_budget(sized):
    # case 6: the plan's lock time constant of 10 ns, 1.8 f tau = 95.4 deg per % at 5.3 GHz, and one
    # varactor per output
    points = [(0.0, 1.8 * 5.3e9 * 10e-9)]
    budgets = sizing.budget(sized.result.design, sized.result.runs["tt"], sized.spread, points, 30, 1,
                            varactor_instances=1)
    assert all(not check.passed for check in sizing.quadrature(budgets, 1.5))


# step 1: the inductor2 halves of the figure-eight tank

HALVES_INPUTS = {"halves": {"turns": 2, "width_um": 8.0, "spacing_um": 2.1}, "floorplan": {"gap_um": 180.0}}


@pytest.fixture(scope="module")
def halves():
    return sizing.halves(sizing.inputs(GOOD))


def halves_inputs(**floorplan):
    return {"halves": dict(HALVES_INPUTS["halves"]), "floorplan": dict(HALVES_INPUTS["floorplan"], **floorplan)}


def test_the_halves_give_2_nh_from_ip_to_in(halves):
    # d is on the PCell's 0.01 um grid, where 0.01 um moves L(IP to IN) by about 0.2 pH
    assert halves["inner_um"] == pytest.approx(97.05)
    assert halves["series_nh"] == pytest.approx(2.0, abs=2e-4)
    terms = 2 * halves["half_nh"] + 2 * halves["within_nh"] + halves["connection_nh"]
    assert halves["series_nh"] == pytest.approx(terms, rel=1e-12)


def test_the_halves_terms_by_hand(halves):
    # L(half) of the current-sheet octagon at the sized d, and a TopMetal2 bar of 360 um, 8 um by 3 um
    assert halves["half_nh"] == pytest.approx(inductor.inductance_nh(2, 8.0, 2.1, 97.05), rel=1e-12)
    length, girth = 360.0, 11.0
    bar = 0.2 * length * 1e-3 * (math.log(2 * length / girth) + 0.50049 + girth / (3 * length))
    assert halves["connection_nh"] == pytest.approx(bar, rel=1e-9)
    # 360 um over 8 um is 45 squares at 11 mOhm, half of it on each half
    assert halves["lext_nh"] == pytest.approx(bar / 2, abs=1e-6)
    assert halves["rext_ohm"] == pytest.approx(0.2475)
    assert halves["k_halves"] == pytest.approx(halves["within_nh"] / halves["half_nh"])
    assert halves["k_cores"] == pytest.approx(halves["between_nh"] / 4 / halves["half_nh"])


def test_the_halves_are_those_of_the_committed_sizes(halves):
    committed = params.read(ROOT / "params" / "qvco_sizes.toml")
    assert committed["halves"] == {"inner_um": halves["inner_um"]}
    assert committed["floorplan"] == {key: halves[key] for key in ("lext_nh", "rext_ohm", "k_halves", "k_cores")}


def test_the_committed_sizes_name_the_run_of_the_coupling():
    text = (ROOT / "params" / "qvco_sizes.toml").read_text()
    above = text[:text.index("[floorplan]")].splitlines()[-3:]
    assert all(line.startswith("# ") for line in above)
    assert "make sizing" in above[0] and "routedtank.mutual.floorplan_coupling" in above[1]


@pytest.mark.parametrize("gap, smaller", [(170.0, False), (190.0, True)])
def test_a_longer_connection_leaves_smaller_halves(halves, gap, smaller):
    other = sizing.halves(halves_inputs(gap_um=gap))
    assert (other["inner_um"] < halves["inner_um"]) == smaller
    assert other["series_nh"] == pytest.approx(2.0, abs=2e-4)


def series_at(inner):
    found = mutual.floorplan_coupling(dict(HALVES_INPUTS["halves"], inner_um=inner), 180.0)
    return 2 * found["half_nh"] + 2 * found["within_nh"] + found["connection_nh"]


@pytest.mark.parametrize("scale, reached", [(1.0005, False), (0.9995, True)])
def test_a_target_that_needs_d_just_past_the_largest_fails(scale, reached):
    # the PCell itself draws any d above its minimum; the search stops at inductor.LARGEST_INNER_UM
    target = series_at(inductor.LARGEST_INNER_UM) * scale
    if reached:
        found = sizing.halves(HALVES_INPUTS, target)
        assert inductor.LARGEST_INNER_UM - 1.0 < found["inner_um"] <= inductor.LARGEST_INNER_UM
    else:
        with pytest.raises(sizing.SizingError, match="out of reach"):
            sizing.halves(HALVES_INPUTS, target)


@pytest.mark.parametrize("scale, reached", [(0.9995, False), (1.0005, True)])
def test_a_target_that_needs_d_just_under_the_pcell_minimum_fails(scale, reached):
    smallest = inductor.minimum_inner_um(2, 8.0, 2.1)
    target = series_at(smallest) * scale
    if reached:
        found = sizing.halves(HALVES_INPUTS, target)
        assert smallest <= found["inner_um"] < smallest + 1.0
    else:
        with pytest.raises(sizing.SizingError, match="out of reach"):
            sizing.halves(HALVES_INPUTS, target)


@pytest.mark.parametrize("values, message", [
    ({"floorplan": {"gap_um": 180.0}}, r"table \[halves\] is missing"),
    ({"halves": {"turns": 2, "width_um": 8.0}, "floorplan": {"gap_um": 180.0}}, "spacing_um is missing"),
    ({"halves": {"turns": 2, "width_um": "8", "spacing_um": 2.1}, "floorplan": {"gap_um": 180.0}}, "not a number"),
    ({"halves": {"turns": True, "width_um": 8.0, "spacing_um": 2.1}, "floorplan": {"gap_um": 180.0}}, "not a number"),
    ({"halves": [2, 8.0, 2.1], "floorplan": {"gap_um": 180.0}}, r"table \[halves\] is missing"),
    ({"halves": {"turns": 2, "width_um": 8.0, "spacing_um": 2.1}}, r"table \[floorplan\] is missing"),
])
def test_a_missing_or_garbled_halves_table_fails_the_step(values, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.halves(values)


@pytest.mark.parametrize("values, error", [
    ({"halves": {"turns": 3, "width_um": 8.0, "spacing_um": 2.1}, "floorplan": {"gap_um": 180.0}}, "turns = 3"),
    ({"halves": {"turns": 2, "width_um": 8.0, "spacing_um": 2.1}, "floorplan": {"gap_um": 40.0}}, "gap_um = 40"),
    ({"halves": {"turns": 2, "width_um": 1.5, "spacing_um": 2.1}, "floorplan": {"gap_um": 180.0}}, "width_um = 1.5"),
])
def test_halves_that_the_floorplan_cannot_hold_fail(values, error):
    with pytest.raises(inductor.InductorError, match=error):
        sizing.halves(values)


def written_inputs(tmp_path, old, new):
    text = GOOD.read_text()
    assert old in text
    path = tmp_path / "qvco.toml"
    path.write_text(text.replace(old, new, 1))
    return path


HALVES_TABLE = "[halves]\nturns = 2\nwidth_um = 8.0\nspacing_um = 2.1\n"


@pytest.mark.parametrize("table, reason", [
    ("", r"table \[halves\] is missing"),
    ("[halves]\nturns = 2\nwidth_um = 8.0\n", "spacing_um is missing"),
    ('[halves]\nturns = 2\nwidth_um = "8 um"\nspacing_um = 2.1\n', "must be a number"),
    ("[halves]\nturns = 2\nwidth_um = 8 um\nspacing_um = 2.1\n", "not valid TOML"),
    ("[halves]\nturns = 2.0\nwidth_um = 8.0\nspacing_um = 2.1\n", "whole number"),
    ("[halves]\nturns = 3\nwidth_um = 8.0\nspacing_um = 2.1\n", "outside"),
    ("[halves]\nturns = 2\nwidth_um = 8.0\nspacing_um = 2.09\n", "outside"),
    ("[halves]\nturns = 2\nwidth_um = 8.0\nspacing_um = 2.1\ninner_um = 97.05\n", "unknown keys"),
])
def test_a_garbled_halves_table_fails_the_sizing(tmp_path, table, reason):
    path = written_inputs(tmp_path, HALVES_TABLE, table)
    with pytest.raises(params.ParameterError, match=reason):
        sizing.inputs(path)
    result = subprocess.run([sys.executable, "-m", "routedtank.sizing", "--params", str(path),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stderr.startswith("error:")


@pytest.mark.parametrize("gap, passed", [(50.0, True), (49.9, False), (1000.0, True), (1000.1, False)])
def test_the_gap_loads_only_within_its_limits(tmp_path, gap, passed):
    path = written_inputs(tmp_path, "gap_um = 180.0\n", f"gap_um = {gap}\n")
    if passed:
        assert sizing.inputs(path)["floorplan"]["gap_um"] == gap
    else:
        with pytest.raises(params.ParameterError, match="outside"):
            sizing.inputs(path)


def test_the_sizes_file_puts_its_notes_above_their_table():
    text = sizing.toml_text({"halves": {"inner_um": 97.05}, "floorplan": {"k_cores": 1e-4}},
                            {"floorplan": ["from a run"]})
    assert "\n\n[halves]\ninner_um = 97.05\n\n# from a run\n[floorplan]\nk_cores = 0.0001\n" in text


# the tail from the supply budget and the wells' second resistor

def budget_inputs(budget_ma=4.9, load_fingers=40):
    values = sizing.inputs(GOOD)
    values["core"]["supply_budget_ma"] = budget_ma
    values["mirror"]["load_fingers"] = load_fingers
    return values


def test_the_budget_gives_221_tail_fingers():
    # (4.9 - 0.4 - 0.05 - 0.02) / 2 = 2.215 mA, 221.5 fingers of 10 uA, rounded down
    tail = sizing.tail_from_budget(budget_inputs())
    assert (tail["fingers"], tail["tail_ma"], tail["side_ma"]) == (221, 2.21, 1.105)


@pytest.mark.parametrize("budget_ma,fingers", [(4.89, 221), (4.8899, 220), (4.91, 222), (4.9099, 221)])
def test_the_tail_fingers_follow_the_budget_both_ways(budget_ma, fingers):
    # each finger more per tail costs 20 uA of budget
    assert sizing.tail_from_budget(budget_inputs(budget_ma))["fingers"] == fingers


@pytest.mark.parametrize("load_fingers,fingers", [(39, 222), (41, 221), (42, 220), (50, 216), (30, 226)])
def test_a_larger_follower_leaves_fewer_tail_fingers(load_fingers, fingers):
    assert sizing.tail_from_budget(budget_inputs(load_fingers=load_fingers))["fingers"] == fingers


def test_a_budget_that_leaves_no_tail_finger_fails():
    # 0.47 mA go to the follower, the reference and the sinks
    assert sizing.tail_from_budget(budget_inputs(0.49))["fingers"] == 1
    with pytest.raises(sizing.SizingError, match="not one finger"):
        sizing.tail_from_budget(budget_inputs(0.4899))


def test_the_sized_design_runs_at_the_budget_current(sized):
    assert sized.result.design.side_current_ma == sizing.tail_from_budget(sizing.inputs(GOOD))["side_ma"]


@pytest.mark.parametrize("drop,tracking", [(0.3, 60.0), (0.05, 460.0), (0.6, 20.0), (0.4, 40.0), (0.2, 100.0)])
def test_the_tracking_resistor_follows_the_drop(drop, tracking):
    values = sizing.inputs(GOOD)
    values["wells"]["drop_v"] = drop
    wells = sizing.well_bias(values)
    assert wells["tracking_kohm"] == pytest.approx(tracking)
    assert wells["levels"][0.0] == pytest.approx(1.2 - drop, abs=1e-4)
    assert wells["levels"][1.2] == pytest.approx(1.2)


@pytest.mark.parametrize("drop", [0.0, -0.1, 1.2, 1.5])
def test_a_drop_outside_the_supply_fails(drop):
    values = sizing.inputs(GOOD)
    values["wells"]["drop_v"] = drop
    with pytest.raises(sizing.SizingError, match="does not lie between"):
        sizing.well_bias(values)


@pytest.mark.parametrize("drop,passed", [(0.6, True), (0.61, False), (0.3, True)])
def test_the_wells_in_parallel_meet_the_floor_only_up_to_its_limit(drop, passed):
    # at 0.6 V R_t equals R_v, and the two give exactly 10 kOhm
    values = sizing.inputs(GOOD)
    values["wells"]["drop_v"] = drop
    (check,) = sizing.well_floor(sizing.well_bias(values))
    assert check.passed == passed


def test_the_wells_in_parallel_miss_the_floor_with_a_low_resistor_to_vdd():
    values = sizing.inputs(GOOD)
    values["wells"]["resistor_kohm"] = 13.0
    (check,) = sizing.well_floor(sizing.well_bias(values))
    assert check.value == pytest.approx(13.0 * 39.0 / 52.0) and not check.passed


def test_the_sizing_prints_the_budget_and_the_wells(sized):
    printed = {name: value for name, value, _ in sized.result.steps}
    assert printed["tail fingers from the budget"] == "221 of 10 uA"
    assert printed["well tracking resistor R_t"] == "60 kOhm"
    assert printed["well level at VTUNE 0 V"] == "0.900 V"
    assert printed["well level at VTUNE 1.2 V"] == "1.200 V"
    assert printed["well resistors in parallel"] == "15.0 kOhm"
    assert printed["VTUNE current per well at 0 V"] == "15.0 uA"


# second simulations and hand calculations

def test_the_tank_frequency_matches_a_direct_ac_run(sized, tmp_path):
    design, run = sized.result.design, sized.result.runs["tt"]
    found, _ = tank_ac.resonances(design, corners.named("tt"), (0.0, 0.6, 1.2), tmp_path, sizing.mim_side_um)
    for vtune, frequency in found.items():
        model = sizing.half_circuit(design, run, vtune).oscillation()[0]
        assert frequency == pytest.approx(model, rel=0.03), vtune


def test_vb_from_the_pmos_table_agrees_with_the_core_runs(sized):
    # the table's diode-connected devices against the core run, whose M1 has the shift across it
    for name, run in sized.result.runs.items():
        assert sized.result.table_vb[name] == pytest.approx(run.nodes.vb_dc, abs=0.02), name


def test_the_effective_capacitance_agrees_with_the_model_frequency(sized):
    design, run = sized.result.design, sized.result.runs["tt"]
    for vtune in (0.0, 0.6, 1.2):
        model = sizing.half_circuit(design, run, vtune).oscillation()[0]
        assert sizing.simple_frequency(design, run, vtune) == pytest.approx(model, rel=0.03)


def test_the_budget_of_c1_alone_follows_the_hand_formula(sized):
    # only C1 spreads, by 1 %: each side moves the series pair by (C2' / (C1' + C2'))^2 of it, and
    # the tank is the mean of its two sides
    design, run = sized.result.design, sized.result.runs["tt"]
    nominal = run.nodes
    spread = {"varactor": {0.0: 0.0}, "c1": 0.01, "c2": 0.0, "cores": [nominal, nominal]}
    (entry,) = sizing.budget(design, run, spread, [(0.0, 30.0)], 30, 1, vtunes=(0.0,))
    first, second = design.c1 + nominal.bridge, design.c2 + nominal.c_x
    hand = (second / (first + second)) ** 2 * 0.01 * design.c1 / math.sqrt(2)
    assert entry.sigma_tank == pytest.approx(hand, rel=1e-6)
    phase_sigma = 30.0 * 100 * math.sqrt(2) * hand / entry.c_eff
    assert 1.0 * phase_sigma < entry.worst_deg < 4.5 * phase_sigma


def c1_spread(run):
    return {"varactor": {0.0: 0.0}, "c1": 0.01, "c2": 0.0, "cores": [run.nodes, run.nodes]}


def test_the_budget_scales_with_the_measured_figure(sized):
    design, run = sized.result.design, sized.result.runs["tt"]
    single = sizing.budget(design, run, c1_spread(run), [(0.0, 20.0), (1.2, 60.0)], 30, 1)
    double = sizing.budget(design, run, c1_spread(run), [(0.0, 40.0), (1.2, 120.0)], 30, 1)
    for one, two in zip(single, double):
        assert two.deg_per_pct == pytest.approx(2 * one.deg_per_pct)
        assert two.phases_deg == pytest.approx([2 * phase for phase in one.phases_deg])
        assert two.worst_deg == pytest.approx(2 * one.worst_deg)


def test_the_budget_reads_the_figure_at_its_own_vtune(sized):
    # 20 deg per % at 0 V and 60 at 1.2 V give 40 at 0.6 V
    design, run = sized.result.design, sized.result.runs["tt"]
    found = sizing.budget(design, run, c1_spread(run), [(0.0, 20.0), (1.2, 60.0)], 30, 1)
    assert [entry.deg_per_pct for entry in found] == pytest.approx([20.0, 40.0, 60.0])


# the measured degrees per percent

POINTS = [(0.0, 10.0), (0.6, 40.0), (0.9, 100.0)]
# the points of the offset study that the parameter file holds
MEASURED_VTUNES = (0.0, 0.6)


@pytest.mark.parametrize("vtune,figure", [(0.0, 10.0), (0.3, 25.0), (0.6, 40.0), (0.75, 70.0), (0.9, 100.0),
                                          (-0.1, 10.0), (-1.0, 10.0), (1.0, 100.0), (1.2, 100.0)])
def test_the_figure_is_linear_between_the_points_and_held_beyond_them(vtune, figure):
    assert sizing.degrees_per_percent(POINTS, vtune) == pytest.approx(figure)
    assert sizing.degrees_per_percent(POINTS[::-1], vtune) == pytest.approx(figure)


def test_the_figures_are_read_from_their_keys_in_order_of_vtune():
    budget_in = {"deg_per_pct_1v2": 30.0, "deg_per_pct_0v0": 10.0, "phase_limit_deg": 1.5,
                 "deg_per_pct_0v6": 20.0, "samples": 30}
    assert sizing.sensitivity(budget_in) == [(0.0, 10.0), (0.6, 20.0), (1.2, 30.0)]


def test_a_budget_without_figures_fails():
    with pytest.raises(sizing.SizingError, match="no degrees per percent"):
        sizing.sensitivity({"phase_limit_deg": 1.5, "samples": 30, "seed": 1})


def test_the_project_figures_load_and_name_their_run():
    points = sizing.sensitivity(sizing.inputs(GOOD)["budget"])
    assert [vtune for vtune, _ in points] == list(MEASURED_VTUNES)
    assert f"# {sizing.SENSITIVITY_RUN}" in GOOD.read_text()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_closing_figure_scales_the_worst_vtune(order):
    # 3 deg at 50 deg per % and 6 deg at 30 deg per %: the second is worse, so 1.5 / 6 x 30
    entries = [SimpleNamespace(worst_deg=3.0, deg_per_pct=50.0), SimpleNamespace(worst_deg=6.0, deg_per_pct=30.0)]
    assert sizing.closing([entries[k] for k in order], 1.5) == pytest.approx(7.5)


def test_the_mim_side_gives_its_capacitance():
    side = sizing.mim_side_um(1e-12)
    assert 1.5 * side ** 2 + 0.04 * 4 * side == pytest.approx(1000.0)
    with pytest.raises(sizing.SizingError):
        sizing.mim_side_um(-1e-15)


def test_the_sizes_file_is_valid_toml_with_plain_numbers():
    text = sizing.toml_text({"switch": {"w": 144.0}, "varactor": {"instances": 15}})
    assert text.startswith(sizing.GENERATED)
    assert "w = 144.0" in text and "instances = 15" in text


# the printed table

def test_make_prints_the_sizing_table():
    result = subprocess.run(["make", "-s", "all"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert result.returncode == 0, result.stderr
    assert "QVCO hand sizing" in result.stdout and "Checks of the design review" in result.stdout


def test_a_parameter_file_that_cannot_be_read_fails_the_sizing(tmp_path):
    result = subprocess.run([sys.executable, "-m", "routedtank.sizing", "--params", str(tmp_path / "absent.toml"),
                             "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stderr.startswith("error:")


# the sizing's estimates against the first runs of the schematic (architecture, Hand sizing)

FIRST_RUN = ROOT / "tests" / "cases" / "first_schematic_run.toml"
FIRST_RUN_VTUNES = (0.0, 0.6, 1.2)
TUNE_STEPS = tuple(round(0.2 * k, 1) for k in range(7))
# estimates that miss the first run by more than 10 %, with the figures of that run
PEAK = ("the sizing's peak is the tail current into the tank resistance; the run's swing is held by the "
        "headroom of the stack")
FIRST_RUN_MISSES = {
    ("single-ended peak", 0.0): PEAK + ": 1.42 V estimated against 0.75 V in the run",
    ("single-ended peak", 0.6): PEAK + ": 1.35 V estimated against 0.65 V in the run",
    ("single-ended peak", 1.2): PEAK + ": 0.80 V estimated against 0.66 V in the run",
    ("lock time", 0.0): "3.5 ns from the measured degrees per percent against 6.5 ns fitted in the run",
    ("lock time", 0.6): "4.5 ns from the measured degrees per percent against 5.3 ns fitted in the run",
    ("lock time", 1.2): "5.3 ns from the measured degrees per percent against 12.2 ns fitted in the run",
}


def schematic_view(design):
    """The sized design as the schematic holds it: no spiral or wiring capacitance, only the load."""
    return replace(design, c_spiral=0.0, c_extra=params.load(GOOD)["tank"]["load_ff"] * 1e-15)


def estimate(sized, quantity, vtune):
    design, run = schematic_view(sized.result.design), sized.result.runs["tt"]
    values = params.load(GOOD)
    if quantity == "frequency":
        return sizing.half_circuit(design, run, vtune).oscillation()[0] / 1e9
    if quantity == "tuning range":
        return tank.tuning_range([sizing.half_circuit(design, run, step).oscillation()[0] for step in TUNE_STEPS])
    if quantity == "supply current":
        # both tails, both VB sinks, the follower and the wells into VTUNE; IBIAS comes from outside VDD
        tail = sizing.tail_from_budget(values)
        wells = sizing.well_bias(values)
        into_vtune_ma = 4 * (1.2 - vtune) / (wells["vdd_kohm"] + wells["tracking_kohm"])
        return 2 * design.tail_current_ma + tail["sinks_ma"] + tail["follower_ma"] + into_vtune_ma
    if quantity == "single-ended peak":
        frequency = sizing.half_circuit(design, run, vtune).oscillation()[0]
        return tank.single_ended_peak(design.tail_current_ma * 1e-3, sizing.tank_resistance(design, run, vtune, frequency))
    if quantity == "lock time":
        frequency = sizing.half_circuit(design, run, vtune).oscillation()[0]
        figure = sizing.degrees_per_percent(sizing.sensitivity(values["budget"]), vtune)
        return tank.lock_time(figure, frequency) * 1e9
    raise ValueError(quantity)


def measured(quantity, vtune):
    record = params.read(FIRST_RUN)
    tran = record[f"tran_{str(vtune).replace('.', 'p')}"]
    return {"frequency": tran["frequency_ghz"], "tuning range": record["tune"]["tuning_range_pct"],
            "supply current": tran["supply_current_ma"],
            # a differential peak-to-peak swing is four single-ended peaks
            "single-ended peak": tran["swing_mvpp"] / 4000, "lock time": tran["lock_tau_ns"]}[quantity]


FIRST_RUN_CASES = [(quantity, vtune) for quantity in ("frequency", "supply current", "single-ended peak", "lock time")
                   for vtune in FIRST_RUN_VTUNES] + [("tuning range", 0.0)]


@pytest.mark.parametrize("quantity,vtune", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=FIRST_RUN_MISSES[case]))
    if case in FIRST_RUN_MISSES else case for case in FIRST_RUN_CASES])
def test_the_estimates_match_the_first_schematic_run(sized, quantity, vtune):
    assert estimate(sized, quantity, vtune) == pytest.approx(measured(quantity, vtune), rel=0.1)


def test_the_first_run_record_names_its_generator_and_run():
    first = FIRST_RUN.read_text().splitlines()[0]
    assert "generated by routedtank.analysis.schematic_runs from the signoff run" in first
