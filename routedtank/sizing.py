"""Hand sizing of the QVCO from the kit's characterised devices.

    python3 -m routedtank.sizing --params params/qvco.toml --out build/sizing

Every size is derived from the inputs of params/qvco.toml, the lead paper's
Table I and ngspice runs of the kit's devices at the sizes being chosen. The
derived sizes are written to qvco_sizes.toml, which the generators read, and
the steps are printed with the equation behind each.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from routedtank import inductor, mutual, params as parameters, tank
from routedtank.characterise import core, corners, mismatch, pmos_bias, spice, varactor_cv

ROOT = Path(__file__).resolve().parents[1]
CHARACTERISED = ROOT / "views" / "char"

# the lead paper, Table I
PAPER = {
    "switch_w_um": 38.0, "gate_w_um": 22.0, "varactor_w_um": 300.0, "device_l_um": 0.18,
    "c1_pf": 1.0, "c2_pf": 0.5, "inductance_nh": 1.0, "loss_ohm": 1.0, "vdd_v": 1.8, "vtune_v": 0.85,
}

# MIM capacitance of cornerCAP.lib by passive corner (cap_carea and cap_cpara)
MIM_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
MIM_AREA_FF = 1.5
MIM_EDGE_FF = 0.04
# TopMetal2 to substrate in the kit's Magic extraction rules, per um^2 and per um of edge
TOPMETAL2_AREA_AF = 3.233
TOPMETAL2_EDGE_AF = 31.175
VTUNES = varactor_cv.VTUNES
BUDGET_VTUNES = (0.0, 0.6, 1.2)
# [budget] keys of the offset study's figures, deg_per_pct_0v6 for VTUNE 0.6 V
SENSITIVITY_KEY = re.compile(r"deg_per_pct_(\d+)v(\d+)")
SENSITIVITY_RUN = ("routedtank.analysis.offset on the schematic of commit 1682c99 "
                   "(tt, 60 ns runs, 0.1 % on IP and IN)")
GATE_LIMIT_V = 1.65
PEAK_RANGE_V = (0.25, 0.45)
TAIL_ROOM_V = 0.15
SWITCH_STEP_UM = 16.0
# switch_pair draws each switch as two halves
SWITCH_HALVES = 2
# the inductor2 PCell draws d on a 0.01 um grid
HALF_GRID_UM = 0.01
ITERATIONS = 4
BISECTION_STEPS = 50
WELL_FLOOR_KOHM = 10.0


class SizingError(ValueError):
    """Inputs that cannot be sized, or a sizing step without a solution."""


@dataclass
class Design:
    """Everything that the figures of the QVCO depend on; widths in um, capacitances in F."""
    switch_w: float
    switch_instances: int
    gate_w: float
    gate_instances: int
    side_current_ma: float
    varactor_l: float
    varactor_w: float
    varactor_finger_w: float
    varactor_fingers: int
    c1: float
    c2: float
    inductance: float
    series_r: float
    c_spiral: float
    c_extra: float
    device_l: float = 0.13
    finger_w: float = 4.0
    bias: core.Bias = field(default_factory=core.Bias)
    gate_well: str = "source"

    @property
    def devices(self):
        return core.Devices(self.switch_w, self.switch_instances, self.gate_w, self.gate_instances,
                            self.device_l, self.finger_w, self.gate_well)

    @property
    def tail_current_ma(self):
        return 2 * self.side_current_ma

    @property
    def varactor_instances(self):
        return max(1, round(self.varactor_w / (self.varactor_finger_w * self.varactor_fingers)))


@dataclass
class Corner:
    """What one corner gives: the core at its operating point and the varactor's C-V at the outputs' level."""
    corner: corners.Corner
    nodes: core.CoreNodes
    curve: list

    def __post_init__(self):
        ordered = sorted(self.curve, key=lambda p: p.vtune_v)
        self.vtunes = np.array([p.vtune_v for p in ordered])
        self.c_per_um = np.array([p.c_gate_ff_per_um for p in ordered]) * 1e-15
        self.q = np.array([p.q for p in ordered])
        self.mim_scale = MIM_SCALE[self.corner.cap]

    @property
    def name(self):
        return self.corner.name


def inputs(path):
    """The hand-written parameter file, checked, without the derived sizes."""
    return parameters.load(path, sized=False)


# step 1: the spiral and the halves

def spiral(values):
    geometry = values["spiral"]
    side_nh = PAPER["inductance_nh"]
    inner = inductor.inner_for_inductance(2 * side_nh, geometry["turns"], geometry["width_um"],
                                          geometry["spacing_um"])
    area = inductor.metal_area_um2(geometry["turns"], geometry["width_um"], geometry["spacing_um"], inner)
    edge = 2 * area / geometry["width_um"]
    c_total = (area * TOPMETAL2_AREA_AF + edge * TOPMETAL2_EDGE_AF) * 1e-18
    return {
        "inner_um": inner,
        "outer_um": inductor.outer_diameter_um(geometry["turns"], geometry["width_um"], geometry["spacing_um"], inner),
        "inductance": side_nh * 1e-9,
        "series_r": PAPER["loss_ohm"] / PAPER["inductance_nh"] * side_nh,
        "c_terminal": c_total / 2,
        "ring_ohm": inductor.ring_resistance_ohm(geometry["turns"], geometry["width_um"], geometry["spacing_um"], inner),
    }


def halves(values, target_nh=2 * PAPER["inductance_nh"]):
    """The inductor2 halves of one core's figure-eight tank, for target_nh from IP to IN.

    One core's tank is its two halves in series through the connection:
    L = 2 L(half) + 2 M(halves) + L(connection), with M and L(connection) from
    mutual.floorplan_coupling at gap_um. Its inner diameter d is bisected on
    the PCell's grid from the PCell's minimum to inductor.LARGEST_INNER_UM.
    Each half carries half of the connection, whose loss is that of a
    TopMetal2 bar of 2 gap_um. The K factors are those of the halves' coils
    (L(half) each): k_halves couples the two coils of one core, and k_cores
    each coil of core 1 with each coil of core 2, so that the four together
    give M between the cores.
    """
    geometry = table(values, "halves", ("turns", "width_um", "spacing_um"))
    gap = table(values, "floorplan", ("gap_um",))["gap_um"]
    target = inductor.positive("target_nh", target_nh)

    def drawn(inner):
        return dict(geometry, inner_um=inner)

    def series(inner):
        found = mutual.floorplan_coupling(drawn(inner), gap)
        return 2 * found["half_nh"] + 2 * found["within_nh"] + found["connection_nh"], found

    smallest = inductor.minimum_inner_um(geometry["turns"], geometry["width_um"], geometry["spacing_um"])
    largest = inductor.LARGEST_INNER_UM
    low, high = series(smallest)[0], series(largest)[0]
    if not low <= target <= high:
        raise SizingError(f"{target:g} nH is out of reach for the halves at gap_um = {gap:g}: d from {smallest:g} "
                          f"to {largest:g} um gives {low:.4g} to {high:.4g} nH from IP to IN")

    lower, upper = smallest, largest
    while upper - lower > HALF_GRID_UM / 2:
        middle = (lower + upper) / 2
        if series(middle)[0] < target:
            lower = middle
        else:
            upper = middle
    inner = min(max(round((lower + upper) / 2, 2), smallest), largest)
    total, found = series(inner)
    half_nh, within_nh = found["half_nh"], found["within_nh"]
    turns, width, spacing = geometry["turns"], geometry["width_um"], geometry["spacing_um"]
    return {
        "inner_um": inner,
        "outer_um": inductor.outer_diameter_um(turns, width, spacing, inner),
        "footprint_um": inductor.footprint_um(turns, width, spacing, inner),
        "gap_um": gap,
        "half_nh": half_nh,
        "within_nh": within_nh,
        "connection_nh": found["connection_nh"],
        "series_nh": total,
        "between_nh": found["between_nh"],
        "k_between": found["k_between"],
        "coil_ohm": inductor.series_resistance_ohm(half_nh),
        "lext_nh": round(found["connection_nh"] / 2, 6),
        "rext_ohm": round(inductor.TOPMETAL2_OHM_PER_SQUARE * gap / mutual.CONNECTION_WIDTH_UM, 6),
        "k_halves": within_nh / half_nh,
        "k_cores": found["between_nh"] / 4 / half_nh,
    }


def table(values, name, keys):
    """The named table of values with keys, each a number; a missing or garbled one fails."""
    found = values.get(name)
    if not isinstance(found, dict):
        raise SizingError(f"the table [{name}] is missing")
    for key in keys:
        value = found.get(key)
        if value is None:
            raise SizingError(f"[{name}] {key} is missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"[{name}] {key} = {value!r} is not a number")
    return {key: found[key] for key in keys}


# the kit's devices at a design

def corner_runs(design, names, folder):
    """Core and varactor runs at the named corners; the varactor's gate sits at each corner's output level."""
    result = {}
    for name in names:
        corner = corners.named(name)
        nodes = core.measure(design.devices, corner, design.side_current_ma, Path(folder) / f"core_{name}",
                             design.bias)
        curve = varactor_cv.measure(Path(folder) / f"varactor_{name}", [corner], [design.varactor_l],
                                    vout_v=round(nodes.out_dc, 3))
        result[name] = Corner(corner, nodes, [p for p in curve if p.card == varactor_cv.RF_CARD])
    return result


def varactor_at(design, run, vtune, scale=1.0):
    """(capacitance in F, conductance in S) of one output's varactor array at vtune."""
    c_per_um = float(np.interp(vtune, run.vtunes, run.c_per_um))
    q = float(np.interp(vtune, run.vtunes, run.q))
    capacitance = c_per_um * design.varactor_w * scale
    omega = 2 * math.pi * core.FREQUENCY_HZ
    return capacitance, omega * capacitance / q


def half_circuit(design, run, vtune, scale=1.0):
    mim = run.mim_scale
    c_var, g_var = varactor_at(design, run, vtune, scale)
    return tank.HalfCircuit(design.inductance, design.series_r, design.c1 * mim, design.c2 * mim,
                            c_var + design.c_spiral + design.c_extra, g_var,
                            run.nodes.conductance.copy(), run.nodes.capacitances.copy())


def effective_capacitance(design, run, vtune, scale=1.0):
    """C_out + C_var + C_spiral + C_extra + C1' C2' / (C1' + C2'), with the device capacitances counted."""
    mim = run.mim_scale
    nodes = run.nodes
    c_var, _ = varactor_at(design, run, vtune, scale)
    first = design.c1 * mim + nodes.bridge
    second = design.c2 * mim + nodes.c_x
    return nodes.c_out + c_var + design.c_spiral + design.c_extra + tank.series(first, second)


def frequencies(design, run, scale=1.0, vtunes=VTUNES):
    return [half_circuit(design, run, vtune, scale).oscillation()[0] for vtune in vtunes]


def tank_resistance(design, run, vtune, frequency):
    """Single-ended parallel resistance of the spiral and the varactor at the output."""
    omega = 2 * math.pi * frequency
    _, g_var = varactor_at(design, run, vtune)
    reactance = omega * design.inductance
    g_spiral = design.series_r / (design.series_r ** 2 + reactance ** 2)
    return 1.0 / (g_var + g_spiral)


# step 3 and 4: the tank, C1, C2 and the varactor

def centre(design, run, frequency_hz, ratio):
    """C1 and C2 of a given varactor so that the middle of the tuning range sits at frequency_hz.

    The series pair C1' C2' / (C1' + C2') is found by bisection, with C1' of
    ratio times C2' and the device capacitances at x and between x and the
    output counted in C2' and C1'. C2 may come out negative, which the checks
    report.
    """
    trial = replace(design)
    low, high = 1e-15, 5e-12
    for _ in range(BISECTION_STEPS):
        series_c = math.sqrt(low * high)
        second = series_c * (1 + ratio) / ratio
        trial.c2 = second - run.nodes.c_x
        trial.c1 = ratio * second - run.nodes.bridge
        spread = [simple_frequency(trial, run, vtune) for vtune in (VTUNES[0], VTUNES[-1])]
        if (spread[0] + spread[1]) / 2 > frequency_hz:
            low = series_c
        else:
            high = series_c
    return trial


def solve_tank(design, run, frequency_hz, range_pct, ratio):
    """Varactor width and the series C1-C2 that put the centre at frequency_hz with range_pct at this corner."""
    def range_of(width):
        trial = centre(replace(design, varactor_w=width), run, frequency_hz, ratio)
        spread = [simple_frequency(trial, run, vtune) for vtune in (VTUNES[0], VTUNES[-1])]
        return tank.tuning_range(spread)

    low, high = 1.0, 2000.0
    if range_of(high) < range_pct:
        raise SizingError(f"no varactor up to {high:g} um gives a tuning range of {range_pct:g} %")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if range_of(middle) < range_pct:
            low = middle
        else:
            high = middle
    return centre(replace(design, varactor_w=high), run, frequency_hz, ratio)


def simple_frequency(design, run, vtune):
    capacitance = effective_capacitance(design, run, vtune)
    if capacitance <= 0:
        return math.inf
    return 1.0 / (2 * math.pi * math.sqrt(design.inductance * capacitance))


@dataclass
class Sized:
    design: Design
    spiral: dict
    runs: dict
    steps: list
    lengths: list
    values: dict
    table_vb: dict
    wells: dict
    halves: dict


def resistance_spread(design, run):
    """Largest over smallest tank resistance over VTUNE at one corner, and the two."""
    values = [tank_resistance(design, run, v, simple_frequency(design, run, v)) for v in VTUNES]
    return max(values) / min(values), min(values), max(values)


def size(values, folder, characterised=CHARACTERISED, log=None):
    """Derive the design from the parameter inputs; every step is recorded with its equation.

    characterised is the folder of the PMOS table, which gives a second
    figure of VB beside the core runs.
    """
    folder = Path(folder)
    steps = []

    def note(name, value, equation):
        steps.append((name, value, equation))
        if log:
            log(f"{name:<34} {value:<24} {equation}")

    tank_in, core_in, varactor_in = values["tank"], values["core"], values["varactor"]
    coil = spiral(values)
    split = halves(values)
    tail = tail_from_budget(values)
    wells = well_bias(values)
    f0 = tank_in["frequency_ghz"] * 1e9
    ratio = PAPER["c1_pf"] / PAPER["c2_pf"]
    design = Design(
        switch_w=core_in["widest_switch_um"], switch_instances=SWITCH_HALVES,
        gate_w=core_in["widest_switch_um"] * core_in["gate_to_switch"], gate_instances=core_in["gate_instances"],
        side_current_ma=tail["side_ma"], varactor_l=parameters.VARACTOR_LENGTHS[1],
        varactor_w=100.0, varactor_finger_w=varactor_in["finger_w"], varactor_fingers=varactor_in["fingers"],
        c1=1e-12, c2=0.5e-12, inductance=coil["inductance"], series_r=coil["series_r"],
        c_spiral=coil["c_terminal"], c_extra=(tank_in["load_ff"] + tank_in["wiring_ff"]) * 1e-15,
        device_l=values["switch"]["l"], finger_w=values["switch"]["finger_w"],
        bias=core.Bias(shift_v=0.0))

    lengths = []
    for iteration in range(ITERATIONS):
        here = folder / f"pass{iteration}"
        design = widest_fitting(design, values, here, ratio, f0)
        slow = core.measure(design.devices, corners.named("ss_hot"), design.side_current_ma, here / "slow",
                            design.bias)
        design.bias = core.Bias(shift_v=round(core_in["tail_room_v"] - slow.vb_dc, 3))
        if iteration == 0:
            for length in parameters.VARACTOR_LENGTHS:
                trial = replace(design, varactor_l=length)
                trial_run = corner_runs(trial, ["tt"], here / f"length{length:g}")["tt"]
                trial = solve_tank(trial, trial_run, f0, tank_in["tuning_range_pct"], ratio)
                lengths.append((length, trial.varactor_w) + resistance_spread(trial, trial_run))
            design.varactor_l = min(lengths, key=lambda entry: entry[2])[0]
        run = corner_runs(design, ["tt"], here / "chosen")["tt"]
        design = solve_tank(design, run, f0, tank_in["tuning_range_pct"], ratio)
        # the drawn array is a whole number of instances, and C1 and C2 are centred on it
        design.varactor_w = design.varactor_instances * design.varactor_finger_w * design.varactor_fingers
        design = centre(design, run, f0, ratio)

    runs = corner_runs(design, ["tt", "ss_hot", "ff_cold", "ss_cold"], folder / "final")
    run = runs["tt"]
    nodes = run.nodes
    note("spiral inner diameter", f"{coil['inner_um']:.2f} um",
         f"current-sheet octagon, {values['spiral']['turns']} turns of {values['spiral']['width_um']:g} um, "
         "L(LA to LB) = 2 L(side)")
    note("spiral outer diameter", f"{coil['outer_um']:.1f} um", "d_in + 2 n w + 2 (n - 1) (s + 0.01 um), across flats")
    note("spiral series loss", f"{coil['series_r']:.2f} Ohm per side", "1 Ohm per nH, Table I")
    note("spiral ring resistance at DC", f"{coil['ring_ohm']:.2f} Ohm, LA to LB", "TopMetal2 at 11 mOhm per square")
    note("spiral capacitance", f"{coil['c_terminal'] * 1e15:.1f} fF per terminal",
         "(A 3.233 aF/um^2 + P 31.18 aF/um) / 2, TopMetal2 to substrate")
    split_in = values["halves"]
    note("halves inner diameter", f"{split['inner_um']:.2f} um",
         f"inductor2, {split_in['turns']} turns of {split_in['width_um']:g} um at {split_in['spacing_um']:g} um, "
         "2 L(half) + 2 M(halves) + L(connection) = 2 L(side)")
    note("halves outer diameter", f"{split['outer_um']:.1f} um, marker {split['footprint_um']:.1f} um",
         "d_in + 2 n w + 2 (n - 1) (s + 0.01 um), marker 2 x 30.01 um wider")
    note("L(half)", f"{split['half_nh']:.4f} nH", "current-sheet octagon, LA to LB")
    note("M(halves)", f"{split['within_nh'] * 1e3:.3f} pH",
         f"Neumann, rings and leads of N and S, gap_um = {split['gap_um']:g} um")
    note("L(connection)", f"{split['connection_nh']:.4f} nH",
         f"Grover, TopMetal2 bar of 2 gap_um x {mutual.CONNECTION_WIDTH_UM:g} um")
    note("L(IP to IN)", f"{split['series_nh']:.4f} nH", "2 L(half) + 2 M(halves) + L(connection)")
    note("connection share per half", f"{split['lext_nh']:.4f} nH, {split['rext_ohm']:.4f} Ohm",
         f"lext = L(connection) / 2, rext = {inductor.TOPMETAL2_OHM_PER_SQUARE * 1e3:g} mOhm x gap_um / "
         f"{mutual.CONNECTION_WIDTH_UM:g} um")
    note("halves series loss", f"{split['coil_ohm'] + split['rext_ohm']:.3f} Ohm per half",
         "1 Ohm per nH of L(half), Table I, + rext")
    note("M between the cores", f"{split['between_nh'] * 1e3:.4g} pH",
         "Neumann, closed loops of both cores, returns under the connections")
    note("k between the cores", f"{split['k_between']:.4g}", "M(cores) / L(IP to IN)")
    note("K of the halves of one core", f"{split['k_halves']:.4g}", "M(halves) / L(half)")
    note("K of a coil of each core", f"{split['k_cores']:.4g}", "M(cores) / 4 / L(half), four pairs")
    note("tank capacitance", f"{tank.resonance_capacitance(f0, coil['inductance']) * 1e15:.0f} fF per side",
         "C = 1 / ((2 pi f0)^2 L)")
    note("switch width (Msw)", f"{design.switch_w:g} um in {design.switch_instances} halves",
         f"widest on a {SWITCH_STEP_UM:g} um step that leaves C2 >= {tank_in['smallest_c2_ff']:g} fF")
    note("common-gate width (M1)", f"{design.gate_w:g} um in {design.gate_instances}",
         f"W(M1) = {core_in['gate_to_switch']:g} W(Msw)")
    note("level shift by the headroom rule", f"{design.bias.shift_v:.3f} V",
         f"V(centre tap) = VB + shift = {core_in['tail_room_v']:g} V at ss_hot, quiescent; the sizing's own runs")
    note("level shift below the centre tap", f"{values['level_shift']['shift_v']:.3f} V",
         "drawn, from the parameter file")
    note("node capacitance at x", f"{nodes.c_x * 1e15:.0f} fF", "AC at 5.3 GHz, tt, output held")
    note("node capacitance at the output", f"{nodes.c_out * 1e15:.0f} fF", "AC at 5.3 GHz, tt, x held")
    note("capacitance from x to the output", f"{nodes.bridge * 1e15:.0f} fF", "AC at 5.3 GHz, tt")
    note("varactor length", f"{design.varactor_l:g} um",
         "least spread of the tank resistance over VTUNE (table below)")
    note("varactor instances per output", f"{design.varactor_instances} of {design.varactor_fingers} x "
         f"{design.varactor_finger_w:g} um",
         f"nearest to the width for {tank_in['tuning_range_pct']:g} % at tt, centre {tank_in['frequency_ghz']:g} GHz")
    note("varactor width per output", f"{design.varactor_w:.1f} um", "instances x fingers x finger width")
    second = design.c2 + nodes.c_x
    note("C2' = C2 + C(x)", f"{second * 1e15:.0f} fF", "C1' C2' / (C1' + C2') from the centre frequency")
    note("C2 (drawn)", f"{design.c2 * 1e15:.0f} fF, {mim_side_um(design.c2):.2f} um square", "C2 = C2' - C(x)")
    note("C1 (drawn)", f"{design.c1 * 1e15:.0f} fF, {mim_side_um(design.c1):.2f} um square",
         f"C1 = {ratio:g} C2' - C(x to output)")
    note("tail fingers from the budget", f"{tail['fingers']} of {tail['finger_ua']:g} uA",
         f"({core_in['supply_budget_ma']:g} mA - {tail['follower_ma']:g} mA follower - {tail['reference_ma']:g} mA "
         f"reference - {tail['sinks_ma']:g} mA VB sinks) / 2, rounded down")
    note("tail current per core", f"{design.tail_current_ma:.3f} mA", "fingers x finger current")
    note("side current", f"{design.side_current_ma:.3f} mA", "I(tail) / 2")
    note("well tracking resistor R_t", f"{wells['tracking_kohm']:g} kOhm",
         f"R_v (VDD - drop) / drop, R_v = {wells['vdd_kohm']:g} kOhm, drop = {wells['drop_v']:g} V at VTUNE 0")
    for vtune, level in wells["levels"].items():
        note(f"well level at VTUNE {vtune:g} V", f"{level:.3f} V",
             f"(VDD R_t + VTUNE R_v) / (R_v + R_t), VDD = {wells['vdd_v']:g} V")
    note("well resistors in parallel", f"{wells['parallel_kohm']:.1f} kOhm",
         f"R_v R_t / (R_v + R_t), at least {WELL_FLOOR_KOHM:g} kOhm")
    note("VTUNE current per well at 0 V", f"{wells['vtune_ua']:.1f} uA", "VDD / (R_v + R_t), into VTUNE")
    table_vb = stack_from_table(design, pmos_bias.read_csv(Path(characterised) / "pmos_bias.csv"))
    return Sized(design, coil, runs, steps, lengths, values, table_vb, wells, split)


def tail_from_budget(values):
    """Tail fingers per core from the supply budget, after the follower, the reference and both VB sinks.

    The count is rounded down to whole fingers of the mirror, so that the
    supply stays within the budget.
    """
    mirror, budget_ma = values["mirror"], values["core"]["supply_budget_ma"]
    finger_ua = mirror["ibias_ua"] / mirror["reference_fingers"]
    follower_ma = finger_ua * mirror["load_fingers"] / 1000
    reference_ma = mirror["ibias_ua"] / 1000
    sinks_ma = 2 * finger_ua * mirror["sink_fingers"] / 1000
    spare_ma = (budget_ma - follower_ma - reference_ma - sinks_ma) / 2
    fingers = math.floor(spare_ma * 1000 / finger_ua + 1e-9)
    if fingers < 1:
        raise SizingError(f"a supply budget of {budget_ma:g} mA leaves {spare_ma:.3f} mA per tail, "
                          f"not one finger of {finger_ua:g} uA")
    tail_ma = round(fingers * finger_ua / 1000, 6)
    return {"fingers": fingers, "finger_ua": finger_ua, "tail_ma": tail_ma, "side_ma": round(tail_ma / 2, 6),
            "follower_ma": round(follower_ma, 6), "reference_ma": round(reference_ma, 6),
            "sinks_ma": round(sinks_ma, 6)}


def well_bias(values):
    """The resistor from each coupling well to VTUNE, from the wells' drop below VDD at VTUNE 0.

    With R_v to VDD and R_t to VTUNE the well sits at
    (VDD R_t + VTUNE R_v) / (R_v + R_t), so a drop d at VTUNE 0 needs
    R_t = R_v (VDD - d) / d.
    """
    vdd = corners.named("tt").vdd
    wells = values["wells"]
    r_vdd, drop = wells["resistor_kohm"], wells["drop_v"]
    if not 0 < drop < vdd:
        raise SizingError(f"a well drop of {drop:g} V at VTUNE 0 does not lie between 0 and VDD = {vdd:g} V")
    r_tune = round(r_vdd * (vdd - drop) / drop, 2)
    return {
        "vdd_v": vdd, "vdd_kohm": r_vdd, "drop_v": drop, "tracking_kohm": r_tune,
        "levels": {vtune: (vdd * r_tune + vtune * r_vdd) / (r_vdd + r_tune) for vtune in (VTUNES[0], VTUNES[-1])},
        "parallel_kohm": r_vdd * r_tune / (r_vdd + r_tune),
        "vtune_ua": vdd / (r_vdd + r_tune) * 1000,
    }


def well_floor(wells):
    """R_v and R_t in parallel, which load each well at RF, no lower than the floor."""
    value = wells["parallel_kohm"]
    return [Check("well resistors in parallel", value, f">= {WELL_FLOOR_KOHM:g} kOhm", value >= WELL_FLOOR_KOHM,
                  "tt", "tt")]


def widest_fitting(design, values, folder, ratio, f0):
    """The widest switch on the step grid whose tank leaves C2 no smaller than the smallest drawn C2."""
    smallest = values["tank"]["smallest_c2_ff"] * 1e-15
    widest = values["core"]["widest_switch_um"]
    step = SWITCH_STEP_UM
    width = widest
    while width >= step:
        trial = replace(design, switch_w=width, gate_w=width * values["core"]["gate_to_switch"])
        run = corner_runs(trial, ["tt"], folder / f"w{width:g}")["tt"]
        try:
            solved = solve_tank(trial, run, f0, values["tank"]["tuning_range_pct"], ratio)
        except SizingError:
            solved = None
        if solved is not None and solved.c2 >= smallest:
            return solved
        width -= step
    raise SizingError(f"no switch width from {widest:g} um down to {step:g} um leaves C2 >= {smallest * 1e15:g} fF")


# step 5: the quadrature budget

@dataclass
class Budget:
    vtune: float
    frequency: float
    c_eff: float
    sigma_tank: float
    terms: dict
    phases_deg: list
    deg_per_pct: float

    @property
    def worst_deg(self):
        return max(abs(phase) for phase in self.phases_deg)


def mim_side_um(capacitance):
    """Side of a square cap_cmim of the kit's area and edge capacitance."""
    if capacitance <= 0:
        raise SizingError(f"a MIM of {capacitance * 1e15:.1f} fF cannot be drawn")
    area, edge = MIM_AREA_FF, 4 * MIM_EDGE_FF
    value = capacitance * 1e15
    return (-edge + math.sqrt(edge ** 2 + 4 * area * value)) / (2 * area)


def instance_of(design):
    return dict(w_um=design.varactor_finger_w * design.varactor_fingers, l_um=design.varactor_l,
                fingers=design.varactor_fingers)


def square(capacitance):
    side = mim_side_um(capacitance)
    return dict(w_um=side, l_um=side)


def spreads(design, folder, samples):
    """Relative spreads of one varactor instance by VTUNE, of C1 and of C2, and the core at every seed.

    The varactor and the MIM come from the kit's mismatch libraries, one seed
    per sample; the core from the same number of seeds of the core run.
    """
    seeds = range(1, samples + 1)
    first = mismatch.measure(instance_of(design), square(design.c1), Path(folder) / "c1", seeds)
    second = mismatch.measure(instance_of(design), square(design.c2), Path(folder) / "c2", seeds)
    tt = corners.named("tt")
    cores = [core.measure(design.devices, tt, design.side_current_ma, Path(folder) / f"core{seed}",
                          design.bias, mismatch=True, seed=seed) for seed in seeds]
    return {
        "varactor": {vtune: mismatch.relative_sigma(spread) for vtune, spread in first.varactor_c.items()},
        "c1": mismatch.relative_sigma(first.mim_c),
        "c2": mismatch.relative_sigma(second.mim_c),
        "cores": cores,
    }


def spreads_varactor(design, folder, samples):
    """Relative spread of one varactor instance by VTUNE alone."""
    result = mismatch.measure(instance_of(design), square(design.c2), Path(folder), range(1, samples + 1))
    return {vtune: mismatch.relative_sigma(spread) for vtune, spread in result.varactor_c.items()}


def sensitivity(budget_in):
    """(VTUNE, degrees per percent of tank offset) of every measured point in [budget], in order of VTUNE."""
    points = []
    for key, value in budget_in.items():
        found = SENSITIVITY_KEY.fullmatch(key)
        if found:
            points.append((float(f"{found[1]}.{found[2]}"), value))
    if not points:
        raise SizingError("[budget] gives no degrees per percent of tank offset (deg_per_pct_0v0 and so on)")
    return sorted(points)


def degrees_per_percent(points, vtune):
    """The measured figure at vtune, linear between the points and held at the end values beyond them."""
    vtunes, figures = zip(*sorted(points))
    return float(np.interp(vtune, vtunes, figures))


def budget(design, run, spread, points, samples, seed, vtunes=BUDGET_VTUNES, varactor_instances=None):
    """The static phase error of samples draws of the two tanks at each VTUNE.

    Each tank's effective capacitance moves by the varactor arrays, C1 and C2
    of both sides (each side carries half the weight of the tank) and by the
    core, which the core run already measures for the whole tank. A MIM in
    C1 or C2 moves the effective capacitance through the series pair by the
    square of the other capacitor's share. The phase of a pair is the
    measured degrees per percent (points, see sensitivity) times the
    percent by which the I tank exceeds the Q tank.
    """
    instances = varactor_instances or design.varactor_instances
    nodes = run.nodes
    first = design.c1 * run.mim_scale + nodes.bridge
    second = design.c2 * run.mim_scale + nodes.c_x
    weight_first = (second / (first + second)) ** 2
    weight_second = (first / (first + second)) ** 2
    result = []
    for vtune in vtunes:
        # the same draws at every VTUNE: the samples are the same pairs of tanks
        rng = np.random.default_rng(seed)
        frequency, _ = half_circuit(design, run, vtune).oscillation()
        c_eff = effective_capacitance(design, run, vtune)
        c_var, _ = varactor_at(design, run, vtune)
        relative = spread["varactor"][min(spread["varactor"], key=lambda v: abs(v - vtune))]
        side = {
            "varactor": relative * c_var / math.sqrt(instances),
            "c1": weight_first * spread["c1"] * design.c1 * run.mim_scale,
            "c2": weight_second * spread["c2"] * design.c2 * run.mim_scale,
        }
        terms = {name: value / math.sqrt(2) for name, value in side.items()}
        # each core sample moves the tank's frequency through its whole admittance
        # matrix and through the outputs' DC level, which the varactor reads as a
        # shift of VTUNE; the spread is turned into the capacitance that moves it as much
        shifted = [half_circuit(design, replace(run, nodes=nodes),
                                min(max(vtune - (nodes.out_mean - run.nodes.out_mean), VTUNES[0]), VTUNES[-1]))
                   .oscillation()[0] for nodes in spread["cores"]]
        terms["core"] = 2 * c_eff * float(np.std(shifted, ddof=1)) / frequency
        sigma = math.sqrt(sum(value ** 2 for value in terms.values()))
        offsets = rng.normal(0.0, sigma, size=(samples, 2))
        figure = degrees_per_percent(points, vtune)
        phases = [figure * 100 * (i_tank - q_tank) / c_eff for i_tank, q_tank in offsets]
        result.append(Budget(vtune, frequency, c_eff, sigma, terms, phases, figure))
    return result


# step 6: loop gain and start-up

def startup(design, run, vtune, gain=True):
    circuit = half_circuit(design, run, vtune)
    frequency, growth = circuit.oscillation()
    resistance = tank_resistance(design, run, vtune, frequency)
    peak = tank.single_ended_peak(design.tail_current_ma * 1e-3, resistance)
    c_eff = effective_capacitance(design, run, vtune)
    return {"frequency": frequency, "growth": growth, "loop_gain": circuit.loop_gain() if gain else None,
            "peak": peak, "resistance": resistance,
            "startup": tank.startup_time(growth, c_eff, peak, run.corner.temp)}


def stack_from_table(design, table, names=("tt", "ss_hot", "ff_cold", "ss_cold")):
    """VB = VDD - Vsg(Msw) - Vsg(M1) at each corner, from the characterised table of diode-connected devices."""
    result = {}
    for name in names:
        vdd = corners.named(name).vdd
        result[name] = (vdd - pmos_bias.vsg(table, name, "source", design.switch_w, design.side_current_ma)
                        - pmos_bias.vsg(table, name, "source", design.gate_w, design.side_current_ma))
    return result


# checks of the design review

@dataclass
class Check:
    """One check; place (a corner or a VTUNE point) names it with name, and where says where its figure lies."""
    name: str
    value: float
    limit: str
    passed: bool
    place: str
    where: str = ""

    @property
    def key(self):
        return (self.name, self.place)


def headroom(runs, names=("ss_hot", "ss_cold")):
    """The stack fits where VB stays at or above VSS and the tail keeps 0.15 V (first review, case 1)."""
    result = []
    for name in names:
        nodes = runs[name].nodes
        result.append(Check("tail room", nodes.out_dc, f">= {TAIL_ROOM_V} V", nodes.out_dc >= TAIL_ROOM_V, name, name))
        result.append(Check("VB", nodes.vb_dc, ">= 0 V", nodes.vb_dc >= 0, name, name))
    return result


def amplitude(design, run, vtunes=VTUNES):
    """Single-ended peak within 0.25 to 0.45 V and the varactor's largest gate voltage under 1.65 V (case 4).

    The peak is found at every VTUNE point, and the least, the largest and the
    largest gate voltage are checked where they occur.
    """
    vdd, out = run.corner.vdd, run.nodes.out_dc
    peaks, gates = [], []
    for vtune in vtunes:
        frequency = half_circuit(design, run, vtune).oscillation()[0]
        peak = tank.single_ended_peak(design.tail_current_ma * 1e-3, tank_resistance(design, run, vtune, frequency))
        peaks.append((peak, vtune))
        gates.append((max(abs(out + peak - vtune), abs(out - peak - vtune), abs(vdd - (out - peak)),
                          abs(out + peak - vdd)), vtune))
    low, high = PEAK_RANGE_V
    least, largest, gate = min(peaks), max(peaks), max(gates)
    name = run.name
    return [Check("least single-ended peak", least[0], f">= {low} V", least[0] >= low, name,
                  f"{name}, VTUNE {least[1]:g} V"),
            Check("largest single-ended peak", largest[0], f"<= {high} V", largest[0] <= high, name,
                  f"{name}, VTUNE {largest[1]:g} V"),
            Check("varactor gate voltage", gate[0], f"< {GATE_LIMIT_V} V", gate[0] < GATE_LIMIT_V, name,
                  f"{name}, VTUNE {gate[1]:g} V")]


def tuning(design, runs, target=(14.0, 16.0), least=10.0):
    """Tuning range at tt within target and at least least at ss_hot and ff_cold; half varactors under least (7, 9)."""
    result = []
    for name, run in runs.items():
        if name not in ("tt", "ss_hot", "ff_cold"):
            continue
        value = tank.tuning_range(frequencies(design, run))
        if name == "tt":
            result.append(Check("tuning range", value, f"{target[0]:g} to {target[1]:g} %",
                                target[0] <= value <= target[1], name, name))
        else:
            result.append(Check("tuning range", value, f">= {least:g} %", value >= least, name, name))
    half = tank.tuning_range(frequencies(design, runs["tt"], scale=0.5))
    result.append(Check("tuning range, half varactors", half, f"< {least:g} %", half < least, "tt", "tt"))
    return result


def tank_checks(design, run, frequency_hz, tolerance=0.1):
    """The drawn C2 is not negative and the centre frequency lands within 10 % (case 8)."""
    spread = frequencies(design, run, vtunes=(VTUNES[0], VTUNES[-1]))
    centre = sum(spread) / 2
    miss = abs(centre / frequency_hz - 1)
    return [Check("drawn C2", design.c2 * 1e15, ">= 0 fF", design.c2 >= 0, "tt", "tt"),
            Check("centre frequency", centre / 1e9, f"within {tolerance * 100:g} % of {frequency_hz / 1e9:g} GHz",
                  miss <= tolerance, "tt", "tt")]


def quadrature(budgets, limit):
    """The worst of the budget's samples under limit at each VTUNE (case 6)."""
    return [Check("worst static phase error", entry.worst_deg, f"< {limit:g} deg", entry.worst_deg < limit,
                  f"tt, VTUNE {entry.vtune:g} V", f"tt, VTUNE {entry.vtune:g} V") for entry in budgets]


def quadrature_sweep(budgets, limit):
    """The worst of the budget over every VTUNE point, where the tuning is steepest as well."""
    worst = max(budgets, key=lambda entry: entry.worst_deg)
    return [Check("worst static phase error over VTUNE", worst.worst_deg, f"< {limit:g} deg",
                  worst.worst_deg < limit, "tt", f"tt, VTUNE {worst.vtune:g} V")]


def dynamics(design, run, least_gain=3.0, longest=12e-9, vtunes=VTUNES):
    """The least loop gain and the longest start-up estimate over VTUNE at one corner."""
    found = [(startup(design, run, vtune), vtune) for vtune in vtunes]
    gain = min(found, key=lambda item: item[0]["loop_gain"])
    slow = max(found, key=lambda item: item[0]["startup"])
    return [Check("least loop gain", gain[0]["loop_gain"], f">= {least_gain:g}", gain[0]["loop_gain"] >= least_gain,
                  run.name, f"{run.name}, VTUNE {gain[1]:g} V"),
            Check("longest start-up estimate", slow[0]["startup"] * 1e9, f"< {longest * 1e9:g} ns",
                  slow[0]["startup"] < longest, run.name, f"{run.name}, VTUNE {slow[1]:g} V")]


# what the sizing writes

GENERATED = "# generated by routedtank.sizing from params/qvco.toml (make sizing); not edited"


def derived(sized):
    design = sized.design
    return {
        "switch": {"w": design.switch_w},
        "varactor": {"l": design.varactor_l, "instances": design.varactor_instances},
        "common_gate": {"w": design.gate_w, "instances": design.gate_instances},
        "mim": {"c1_ff": round(design.c1 * 1e15, 1), "c2_ff": round(design.c2 * 1e15, 1),
                "c1_side_um": round(mim_side_um(design.c1), 2), "c2_side_um": round(mim_side_um(design.c2), 2)},
        "bias": {"side_current_ma": design.side_current_ma,
                 "level_shift_v": sized.values["level_shift"]["shift_v"]},
        "spiral": {"inner_um": sized.spiral["inner_um"]},
        "wells": {"tracking_kohm": sized.wells["tracking_kohm"]},
        "halves": {"inner_um": sized.halves["inner_um"]},
        "floorplan": {key: sized.halves[key] for key in ("lext_nh", "rext_ohm", "k_halves", "k_cores")},
    }


def toml_text(tables, notes=None):
    """The sizes file; notes gives comment lines above a table, by its name."""
    notes = notes or {}
    lines = [GENERATED]
    for heading, fields in tables.items():
        lines += [""] + [f"# {note}" for note in notes.get(heading, [])] + [f"[{heading}]"]
        lines += [f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {float(value)!r}"
                  for name, value in fields.items()]
    return "\n".join(lines) + "\n"


NOTES = {"floorplan": ["connection share of each half and K factors of the halves' coils, made by make sizing",
                       "(step 1) with routedtank.mutual.floorplan_coupling at the sized halves and gap_um,",
                       "each core's return under its own connection"]}


def attempts(sized, folder, spread):
    """The budget of the design and of two splits into more instances, each against the same tank."""
    design, run, budget_in = sized.design, sized.runs["tt"], sized.values["budget"]
    points, samples, seed = sensitivity(budget_in), budget_in["samples"], budget_in["seed"]
    split = replace(design, switch_instances=round(design.switch_w / (2 * design.finger_w)),
                    gate_instances=round(design.gate_w / (2 * design.finger_w)))
    split_spread = spreads(split, Path(folder) / "split", samples)
    single = replace(split, varactor_fingers=1)
    single_spread = dict(split_spread, varactor=spreads_varactor(single, Path(folder) / "single", samples))
    return [
        (f"as sized: Msw in {design.switch_instances}, M1 in {design.gate_instances}, "
         f"varactor in {design.varactor_instances} per output",
         budget(design, run, spread, points, samples, seed)),
        (f"Msw in {split.switch_instances} and M1 in {split.gate_instances} instances of 2 fingers",
         budget(design, run, split_spread, points, samples, seed)),
        (f"and the varactor in {single.varactor_instances} single fingers",
         budget(design, run, single_spread, points, samples, seed, varactor_instances=single.varactor_instances)),
    ]


def evaluate(sized, folder):
    """Every check of the design review on the sized design, the quadrature budget and its attempts."""
    design, runs, values = sized.design, sized.runs, sized.values
    spread = spreads(design, Path(folder) / "mismatch", values["budget"]["samples"])
    tried = attempts(sized, Path(folder) / "mismatch", spread)
    budgets = tried[0][1]
    budget_in = values["budget"]
    sweep = budget(design, runs["tt"], spread, sensitivity(budget_in), budget_in["samples"], budget_in["seed"],
                   vtunes=VTUNES)
    limit = budget_in["phase_limit_deg"]
    checks = (headroom(runs) + amplitude(design, runs["tt"]) + amplitude(design, runs["ff_cold"]) + tuning(design, runs)
              + tank_checks(design, runs["tt"], values["tank"]["frequency_ghz"] * 1e9)
              + quadrature(budgets, limit) + quadrature_sweep(sweep, limit) + dynamics(design, runs["ss_hot"])
              + well_floor(sized.wells))
    return checks, tried + [("every VTUNE point, as sized", sweep)], spread


def rows(header, body):
    widths = [max(len(str(row[k])) for row in [header] + body) for k in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return lines


def closing(entries, limit):
    """Degrees per percent at which the worst of entries would reach limit, scaled at its own VTUNE."""
    worst = max(entries, key=lambda entry: entry.worst_deg)
    if worst.worst_deg == 0:
        return math.inf
    return limit / worst.worst_deg * worst.deg_per_pct


def report(sized, checks, tried, spread):
    design, values = sized.design, sized.values
    points = sensitivity(values["budget"])
    limit = values["budget"]["phase_limit_deg"]
    budgets = tried[0][1]
    lines = ["QVCO hand sizing (routedtank.sizing)", ""]
    lines += rows(["Quantity", "Value", "Equation"], [list(step) for step in sized.steps])
    lines += ["", "Varactor length, each solved for the tuning range at tt"]
    lines += rows(["L (um)", "W per output (um)", "R largest / least", "least R (Ohm)", "largest R (Ohm)"],
                  [[f"{l:g}", f"{w:.1f}", f"{r:.2f}", f"{low:.0f}", f"{high:.0f}"]
                   for l, w, r, low, high in sized.lengths])
    lines += ["", "Corners (the outputs sit at the centre tap's level)"]
    body = []
    for name, run in sized.runs.items():
        spread_f = frequencies(design, run)
        body.append([name, f"{run.nodes.x_dc:.3f}", f"{run.nodes.out_dc:.3f}", f"{run.nodes.vb_dc:.3f}",
                     f"{sized.table_vb[name]:.3f}",
                     f"{min(spread_f) / 1e9:.3f}", f"{max(spread_f) / 1e9:.3f}",
                     f"{tank.tuning_range(spread_f):.1f}"])
    lines += rows(["Corner", "x (V)", "output (V)", "VB (V)", "VB from the table (V)", "f at 1.2 V (GHz)",
                   "f at 0 V (GHz)", "range (%)"], body)
    lines += ["", f"Quadrature budget of the sized design, worst of {values['budget']['samples']} samples, "
              f"at the degrees per percent of tank offset measured by {SENSITIVITY_RUN}"]
    lines += rows(["VTUNE (V)", "varactor (fF)", "C1 (fF)", "C2 (fF)", "core (fF)", "sigma (fF)", "deg per %",
                   "worst (deg)"],
                  [[f"{entry.vtune:g}"] + [f"{entry.terms[name] * 1e15:.3f}" for name in
                                           ("varactor", "c1", "c2", "core")]
                   + [f"{entry.sigma_tank * 1e15:.3f}", f"{entry.deg_per_pct:.1f}", f"{entry.worst_deg:.2f}"]
                   for entry in budgets])
    lines += ["Measured: " + ", ".join(f"{figure:g} deg per % at {vtune:g} V" for vtune, figure in points)
              + ", linear in VTUNE between the points and held beyond them."]
    lines += [f"One varactor instance: {', '.join(f'{100 * v:.3f} % at {k:g} V' for k, v in spread['varactor'].items())}."
              f" C1 {100 * spread['c1']:.3f} %, C2 {100 * spread['c2']:.3f} %."]
    lines += ["", "Attempts at the budget (worst phase error in deg at VTUNE 0, 0.6 and 1.2 V, and the degrees "
              f"per percent at which the worst reaches {limit:g} deg, the figure at the worst VTUNE times "
              f"{limit:g} deg over the worst)"]
    lines += rows(["Attempt", "Worst (deg)", "Closes at (deg per %)"],
                  [[label, " / ".join(f"{entry.worst_deg:.2f}" for entry in entries), f"{closing(entries, limit):.2f}"]
                   for label, entries in tried[:3]])
    sweep = tried[3][1]
    lines += ["", "Worst phase error of the sized design at every VTUNE point (V: deg)",
              ", ".join(f"{entry.vtune:g}: {entry.worst_deg:.1f}" for entry in sweep)]
    lines += ["", "Checks of the design review"]
    lines += rows(["Check", "Where", "Value", "Limit", "Result"],
                  [[check.name, check.where or check.place, f"{check.value:.3g}", check.limit,
                    "pass" if check.passed else "MISS"]
                   for check in checks])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", default=str(ROOT / "params" / "qvco.toml"))
    parser.add_argument("--char", default=str(CHARACTERISED), help="folder of the characterisation tables")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        values = inputs(args.params)
        sized = size(values, out / "runs", args.char)
        checks, tried, spread = evaluate(sized, out / "runs")
    except (OSError, SizingError, spice.SpiceError, tank.TankError, parameters.ParameterError,
            inductor.InductorError, mismatch.MismatchError, corners.CornerError, pmos_bias.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "qvco_sizes.toml").write_text(toml_text(derived(sized), NOTES))
    text = report(sized, checks, tried, spread)
    (out / "sizing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
