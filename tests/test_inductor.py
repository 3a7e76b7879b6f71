import math

import pytest

from conftest import run_script
from routedtank import inductor
from routedtank.characterise import spice
from routedtank.inductor import InductorError

# lEstim and rEstim of the kit's inductor3 at its PCell defaults (inductors_code.py)
INDUCTOR3_DEFAULT = (2, 2.0, 2.1, 25.84)
INDUCTOR3_L_NH = 0.2215
INDUCTOR3_R_OHM = 1.386
# lEstim of the single-ring inductor2 at its defaults, drawn by the same code
INDUCTOR2_DEFAULT = (1, 2.0, 2.1, 15.48)
INDUCTOR2_L_NH = 0.033303
# turns, width and spacing of the tank spiral
TANK = (2, 8.0, 2.1)

DRAW = """
import pya
layout = pya.Layout()
cell = layout.create_cell("inductor3", "SG13_dev", {"w": float(w) * 1e-6, "s": float(s) * 1e-6,
                                                    "d": float(d) * 1e-6, "nr_r": int(turns)})
dbu = layout.dbu
rings = pya.Region(cell.begin_shapes_rec(layout.find_layer(134, 0))).merged()
under = pya.Region(cell.begin_shapes_rec(layout.find_layer(126, 0))).merged()
marker = pya.Region(cell.begin_shapes_rec(layout.find_layer(27, 0))).merged()
box = rings.bbox()
# above y = 30 um only the rings, their crossings and the lead ends are drawn
spiral = pya.Region(pya.Box(box.left, round(30 / dbu), box.right, box.top))
print(f"outer_um = {box.width() * dbu:.4f}")
print(f"marker_um = {marker.bbox().width() * dbu:.4f}")
print(f"metal_um2 = {((rings + under) & spiral).merged().area() * dbu * dbu:.2f}")
"""


def relative(model, reference):
    return (model - reference) / reference


def test_the_kit_default_inductor3_is_within_15_percent_of_its_estimate():
    # the model reads 213.9 pH, 3.4 % under the kit's 221.5 pH
    model = inductor.inductance_nh(*INDUCTOR3_DEFAULT)
    assert abs(relative(model, INDUCTOR3_L_NH)) < 0.15
    assert relative(model, INDUCTOR3_L_NH) == pytest.approx(-0.034, abs=0.002)


def test_the_kit_default_single_ring_is_within_15_percent_of_its_estimate():
    # the model reads 35.2 pH, 5.8 % over the kit's 33.3 pH
    model = inductor.inductance_nh(*INDUCTOR2_DEFAULT)
    assert abs(relative(model, INDUCTOR2_L_NH)) < 0.15
    assert relative(model, INDUCTOR2_L_NH) == pytest.approx(0.058, abs=0.002)


def test_the_default_geometry_by_hand():
    # d_out = 25.84 + 2 (2 + 2.11) + 2 x 2 = 38.06 um, d_avg = 31.95 um, rho = 12.22 / 63.9
    rho = 12.22 / 63.9
    hand = 4e-7 * math.pi * 4 * 31.95e-6 * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2) * 1e9
    assert inductor.outer_diameter_um(*INDUCTOR3_DEFAULT) == pytest.approx(38.06)
    assert inductor.inductance_nh(*INDUCTOR3_DEFAULT) == pytest.approx(hand, rel=1e-9)


def test_the_rings_alone_come_under_the_kits_resistance_estimate():
    # 1.165 Ohm of rings against 1.386 Ohm with leads, underpasses and vias
    rings = inductor.ring_resistance_ohm(*INDUCTOR3_DEFAULT)
    assert 0.8 * INDUCTOR3_R_OHM < rings < INDUCTOR3_R_OHM


def drawn(tmp_path, turns, width, spacing, inner):
    script = tmp_path / "draw.py"
    script.write_text(DRAW)
    result = run_script(script, tmp_path / "unused", turns=turns, w=width, s=spacing, d=inner)
    if result.returncode != 0:
        raise RuntimeError(f"klayout failed: {result.stderr[-2000:]}")
    values = spice.figures(result.stdout, ["outer_um", "marker_um", "metal_um2"], "klayout")
    return {name: found[0] for name, found in values.items()}


@pytest.mark.parametrize("geometry", [INDUCTOR3_DEFAULT, (2, 8.0, 2.1, 204.61), (3, 6.0, 2.1, 105.67)])
def test_diameters_and_metal_area_match_the_drawn_pcell(tmp_path, geometry):
    pcell = drawn(tmp_path, *geometry)
    assert inductor.outer_diameter_um(*geometry) == pytest.approx(pcell["outer_um"], abs=0.005)
    assert inductor.footprint_um(*geometry) == pytest.approx(pcell["marker_um"], abs=0.005)
    assert inductor.metal_area_um2(*geometry) == pytest.approx(pcell["metal_um2"], rel=0.02)


def test_the_tank_spiral_gives_2_nh():
    inner = inductor.inner_for_inductance(2.0, *TANK)
    assert inner == pytest.approx(204.61, abs=0.01)
    assert inductor.inductance_nh(*TANK, inner) == pytest.approx(2.0, rel=1e-3)
    assert inductor.outer_diameter_um(*TANK, inner) == pytest.approx(240.83, abs=0.01)
    assert inductor.series_resistance_ohm(inductor.inductance_nh(*TANK, inner)) == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("target", [0.5, 1.0, 2.0, 4.0])
def test_the_search_returns_the_inner_diameter_of_the_target(target):
    inner = inductor.inner_for_inductance(target, 2, 5.0, 2.1)
    assert inductor.inductance_nh(2, 5.0, 2.1, inner) == pytest.approx(target, rel=1e-3)


def test_inductance_rises_with_inner_diameter_and_turns():
    assert inductor.inductance_nh(2, 8.0, 2.1, 100.0) < inductor.inductance_nh(2, 8.0, 2.1, 101.0)
    assert inductor.inductance_nh(2, 6.0, 2.1, 110.0) < inductor.inductance_nh(3, 6.0, 2.1, 110.0)


def test_a_target_out_of_reach_is_refused_on_both_sides():
    smallest = inductor.minimum_inner_um(*TANK)
    low = inductor.inductance_nh(*TANK, smallest)
    high = inductor.inductance_nh(*TANK, inductor.LARGEST_INNER_UM)
    with pytest.raises(InductorError, match="out of reach"):
        inductor.inner_for_inductance(low * 0.999, *TANK)
    with pytest.raises(InductorError, match="out of reach"):
        inductor.inner_for_inductance(high * 1.001, *TANK)
    assert inductor.inner_for_inductance(low * 1.001, *TANK) >= smallest
    assert inductor.inner_for_inductance(high * 0.999, *TANK) <= inductor.LARGEST_INNER_UM
    with pytest.raises(InductorError, match="out of reach"):
        inductor.inner_for_inductance(2.0, 4, 5.0, 2.1)


def test_a_search_range_under_the_minimum_is_refused():
    with pytest.raises(InductorError, match="not above the PCell's minimum"):
        inductor.inner_for_inductance(2.0, *TANK, largest_inner_um=inductor.minimum_inner_um(*TANK))


def test_the_pcell_minimum_of_the_inner_diameter():
    assert inductor.minimum_inner_um(2, 2.0, 2.1) == pytest.approx(25.84)
    smallest = inductor.minimum_inner_um(3, 6.0, 2.1)
    assert inductor.inductance_nh(3, 6.0, 2.1, smallest) > 0
    with pytest.raises(InductorError, match="under the PCell's"):
        inductor.inductance_nh(3, 6.0, 2.1, smallest - 0.01)


def test_the_kit_rule_minima_of_width_and_spacing():
    assert inductor.inductance_nh(2, 2.0, 2.1, 30.0) > 0
    with pytest.raises(InductorError, match="width_um = 1.99 is under"):
        inductor.inductance_nh(2, 1.99, 2.1, 30.0)
    with pytest.raises(InductorError, match="spacing_um = 2.09 is under"):
        inductor.inductance_nh(2, 2.0, 2.09, 30.0)


@pytest.mark.parametrize("arguments, message", [
    ((0, 8.0, 2.1, 200.0), "turns = 0"),
    ((2.5, 8.0, 2.1, 200.0), "turns = 2.5"),
    (("2", 8.0, 2.1, 200.0), "turns = '2'"),
    ((True, 8.0, 2.1, 200.0), "turns = True"),
    ((2, 0.0, 2.1, 200.0), "width_um = 0.0 is not a positive"),
    ((2, -8.0, 2.1, 200.0), "width_um = -8.0 is not a positive"),
    ((2, 8.0, 0, 200.0), "spacing_um = 0 is not a positive"),
    ((2, 8.0, 2.1, -200.0), "inner_um = -200.0 is not a positive"),
    ((2, 8.0, 2.1, None), "inner_um = None is not a number"),
    ((2, 8.0, "2.1", 200.0), "spacing_um = '2.1' is not a number"),
    ((2, math.nan, 2.1, 200.0), "width_um = nan is not a positive"),
    ((2, 8.0, 2.1, math.inf), "inner_um = inf is not a positive"),
])
def test_a_garbled_or_non_positive_argument_is_refused(arguments, message):
    with pytest.raises(InductorError, match=message):
        inductor.inductance_nh(*arguments)
    with pytest.raises(InductorError, match=message):
        inductor.outer_diameter_um(*arguments)
    with pytest.raises(InductorError, match=message):
        inductor.metal_area_um2(*arguments)


def test_a_missing_argument_is_refused():
    with pytest.raises(TypeError):
        inductor.inductance_nh(2, 8.0, 2.1)
    with pytest.raises(TypeError):
        inductor.inner_for_inductance(2.0, 2, 8.0)


@pytest.mark.parametrize("target", [0, -2.0, None, "2", math.nan])
def test_a_garbled_or_non_positive_target_is_refused(target):
    with pytest.raises(InductorError, match="target_nh"):
        inductor.inner_for_inductance(target, *TANK)


@pytest.mark.parametrize("value", [0, -1.0, None, math.inf])
def test_a_non_positive_inductance_has_no_series_resistance(value):
    with pytest.raises(InductorError, match="inductance_nh"):
        inductor.series_resistance_ohm(value)


# the inductor2 model of the tank halves

HALF = (2, 8.0, 2.1, 97.05)

MODEL_DECK = """* inductor2 model from LA to LB at 1 GHz
.include model.spice
XL LA LB 0 inductor2 {instance}
Ia 0 LA dc 0 ac 1
Vb LB 0 0
.control
ac lin 1 1e9 1e9
let l_nh = imag(v(LA)) / (2 * pi * 1e9) * 1e9
let r_ohm = real(v(LA))
print l_nh r_ohm
.endc
.end
"""


def model_run(tmp_path, instance, model=None):
    deck = tmp_path / "half.sp"
    deck.write_text(MODEL_DECK.format(instance=instance))
    output = spice.run(deck, tmp_path / "run", {"model.spice": model or inductor.spice_model2(*HALF)})
    values = spice.figures(output, ["l_nh", "r_ohm"])
    return values["l_nh"][0], values["r_ohm"][0]


def test_the_half_model_takes_the_pins_of_the_kit_lvs_deck():
    first = inductor.spice_model2(*HALF).splitlines()[0].split()
    assert first[:5] == [".subckt", "inductor2", "LA", "LB", "B"]
    assert first[5:] == ["w=8u", "s=2.1u", "d=97.05u", "nr_r=2", "lext=0", "rext=0"]


def test_the_half_model_gives_the_current_sheet_inductance_in_ngspice(tmp_path):
    inductance, resistance = model_run(tmp_path, "")
    expected = inductor.inductance_nh(*HALF)
    assert inductance == pytest.approx(expected, rel=1e-4)
    assert resistance == pytest.approx(inductor.series_resistance_ohm(expected), rel=1e-4)


def test_the_half_model_adds_the_connection_share_of_the_instance(tmp_path):
    inductance, resistance = model_run(tmp_path, "lext=0.1689n rext=0.2475")
    expected = inductor.inductance_nh(*HALF)
    assert inductance == pytest.approx(expected + 0.1689, rel=1e-4)
    assert resistance == pytest.approx(expected + 0.2475, rel=1e-4)


def test_the_half_model_follows_the_geometry_given_on_the_instance(tmp_path):
    inductance, _ = model_run(tmp_path, "w=8u s=2.1u d=150u nr_r=2")
    assert inductance == pytest.approx(inductor.inductance_nh(2, 8.0, 2.1, 150.0), rel=1e-4)


COUPLED_DECK = """* two inductor2 instances in series, their coils coupled by their flattened names
.include model.spice
.subckt pair A B C
XL1N A T C inductor2
XL1S T B C inductor2
.ends pair
Xdut LA 0 0 pair
K1 L.xdut.xl1n.{coil} L.xdut.xl1s.{coil} {k}
Ia 0 LA dc 0 ac 1
.control
ac lin 1 1e9 1e9
let l_nh = imag(v(LA)) / (2 * pi * 1e9) * 1e9
print l_nh
.endc
.end
"""


@pytest.mark.parametrize("k", [0.01, -0.01])
def test_a_k_element_couples_the_coils_of_two_halves_by_their_flattened_names(tmp_path, k):
    deck = tmp_path / "pair.sp"
    deck.write_text(COUPLED_DECK.format(coil=inductor.COIL, k=k))
    output = spice.run(deck, tmp_path / "run", {"model.spice": inductor.spice_model2(*HALF)})
    half = inductor.inductance_nh(*HALF)
    assert spice.figures(output, ["l_nh"])["l_nh"][0] == pytest.approx(2 * half * (1 + k), rel=1e-4)


def test_a_k_element_that_names_no_coil_fails(tmp_path):
    deck = tmp_path / "pair.sp"
    deck.write_text(COUPLED_DECK.format(coil="Lnone", k=0.01))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path / "run", {"model.spice": inductor.spice_model2(*HALF)})


@pytest.mark.parametrize("arguments, message", [
    ((2, 8.0, 2.1, 10.0), "under the PCell's"),
    ((2, 1.99, 2.1, 100.0), "width_um = 1.99 is under"),
    ((0, 8.0, 2.1, 100.0), "turns = 0"),
    ((2, 8.0, 2.1, None), "inner_um = None is not a number"),
])
def test_the_half_model_refuses_a_geometry_the_pcell_would_not_draw(arguments, message):
    with pytest.raises(InductorError, match=message):
        inductor.spice_model2(*arguments)
