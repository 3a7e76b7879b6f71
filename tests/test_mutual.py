import math
import time

import numpy as np
import pytest

from routedtank import inductor, mutual
from routedtank.blocks import qvco_layout
from routedtank.inductor import InductorError

TANK = (2, 8.0, 2.1, 204.61)
FOOTPRINT_UM = inductor.footprint_um(*TANK)
# example centre spacing of the QVCO's two spirals
EXAMPLE_SPACING_UM = 1.2 * FOOTPRINT_UM
NH_PER_UM = 1e-4


def shoelace(sides):
    starts, ends = sides[:, 0], sides[:, 1]
    return float(np.sum(starts[:, 0] * ends[:, 1] - ends[:, 0] * starts[:, 1])) / 2


def square(centre_x, centre_y, side):
    half = side / 2
    corners = [(centre_x - half, centre_y + half), (centre_x + half, centre_y + half),
               (centre_x + half, centre_y - half), (centre_x - half, centre_y - half)]
    return np.array([[corners[index], corners[(index + 1) % 4]] for index in range(4)], dtype=float)


def parallel_pair_nh(first, second):
    """Closed form of M (nH) for two straight filaments in a plane, zero unless they are parallel."""
    first_axis = (first[1] - first[0]) / np.linalg.norm(first[1] - first[0])
    second_axis = (second[1] - second[0]) / np.linalg.norm(second[1] - second[0])
    if abs(first_axis @ second_axis) < 1e-12:
        return 0.0
    assert abs(first_axis[0] * second_axis[1] - first_axis[1] * second_axis[0]) < 1e-12

    offset = second[0] - first[0]
    lateral = float(np.linalg.norm(offset - (offset @ first_axis) * first_axis))
    start, end = 0.0, float((first[1] - first[0]) @ first_axis)
    other_start, other_end = float(offset @ first_axis), float((second[1] - first[0]) @ first_axis)

    def antiderivative(u):
        if lateral == 0:
            return abs(u) * (math.log(abs(u)) - 1) if u else 0.0
        return u * math.asinh(u / lateral) - math.hypot(u, lateral)

    integral = (antiderivative(end - other_start) - antiderivative(end - other_end)
                - antiderivative(start - other_start) + antiderivative(start - other_end))
    return NH_PER_UM * integral


def test_the_rings_are_closed_octagons_on_the_centreline():
    sides = mutual.ring_filaments(*TANK)
    assert sides.shape == (16, 2, 2)
    for ring, inner in enumerate(inductor.ring_inner_diameters_um(*TANK)):
        octagon = sides[8 * ring:8 * ring + 8]
        assert np.allclose(octagon[:, 1], np.roll(octagon[:, 0], -1, axis=0))
        assert np.ptp(octagon[:, :, 0]) == pytest.approx(inner + 8.0)
        assert np.ptp(octagon[:, :, 1]) == pytest.approx(inner + 8.0)
        # clockwise, so the enclosed area comes out negative
        assert shoelace(octagon) == pytest.approx(-inductor.OCTAGON_AREA * (inner + 8.0) ** 2)


def test_the_mirror_image_runs_the_other_way_round():
    plain = mutual.ring_filaments(*TANK, centre_um=(500.0, 20.0))
    mirrored = mutual.ring_filaments(*TANK, centre_um=(500.0, 20.0), mirrored=True)
    assert np.allclose(mirrored[:, :, 0], 1000.0 - plain[:, :, 0])
    assert np.allclose(mirrored[:, :, 1], plain[:, :, 1])
    assert shoelace(mirrored) == pytest.approx(-shoelace(plain))
    assert shoelace(plain) < 0


def test_far_apart_the_spirals_couple_as_two_dipoles():
    # 4 outer diameters apart the sum reads -0.784 pH, 3.3 % over the dipoles' -0.759 pH
    spacing = 4 * inductor.outer_diameter_um(*TANK)
    area = sum(inductor.OCTAGON_AREA * (inner + 8.0) ** 2 for inner in inductor.ring_inner_diameters_um(*TANK))
    dipoles = -NH_PER_UM * area ** 2 / spacing ** 3
    assert mutual.mutual_inductance_nh(TANK, spacing) == pytest.approx(dipoles, rel=0.10)


def test_the_point_count_does_not_move_m_at_the_example_spacing():
    coarse = mutual.mutual_inductance_nh(TANK, EXAMPLE_SPACING_UM, points=6)
    fine = mutual.mutual_inductance_nh(TANK, EXAMPLE_SPACING_UM, points=2 * mutual.POINTS)
    assert coarse == pytest.approx(fine, rel=0.01)


@pytest.mark.parametrize("second", [square(150.0, 0.0, 100.0), square(140.0, 30.0, 60.0),
                                    square(120.0, -20.0, 100.0)[::-1, ::-1]])
def test_neumann_matches_the_closed_form_of_parallel_filaments(second):
    first = square(0.0, 0.0, 100.0)
    closed_form = sum(parallel_pair_nh(one, other) for one in first for other in second)
    assert mutual.neumann_nh(first, second) == pytest.approx(closed_form, rel=0.005)


def test_the_example_spacing_gives_a_weak_coupling_of_either_sign():
    # M reads -18.96 pH and k -0.0095 for spirals placed alike
    alike = mutual.mutual_inductance_nh(TANK, EXAMPLE_SPACING_UM)
    mirrored = mutual.mutual_inductance_nh(TANK, EXAMPLE_SPACING_UM, mirrored=True)
    assert alike < 0
    assert mirrored == pytest.approx(-alike, rel=1e-9)
    assert alike == pytest.approx(-0.01896, rel=1e-3)

    k = mutual.coupling_factor(TANK, EXAMPLE_SPACING_UM)
    assert k == pytest.approx(alike / inductor.inductance_nh(*TANK), rel=1e-9)
    assert abs(k) < 0.1
    assert mutual.coupling_factor(TANK, EXAMPLE_SPACING_UM, mirrored=True) == pytest.approx(-k, rel=1e-9)


@pytest.mark.parametrize("spacings", [(1.2, 2.0), (2.0, 1.2)])
def test_m_falls_with_spacing(spacings):
    found = {spacing: mutual.mutual_inductance_nh(TANK, spacing * FOOTPRINT_UM) for spacing in spacings}
    assert abs(found[1.2]) > abs(found[2.0]) > 0
    sweep = [abs(mutual.mutual_inductance_nh(TANK, factor * FOOTPRINT_UM)) for factor in (1.0, 1.1, 1.5, 3.0, 5.0)]
    assert sweep == sorted(sweep, reverse=True)
    assert len(set(sweep)) == len(sweep)


def test_touching_footprints_are_taken_and_overlapping_ones_refused():
    assert mutual.mutual_inductance_nh(TANK, FOOTPRINT_UM) < 0
    with pytest.raises(InductorError, match="IND markers overlap"):
        mutual.mutual_inductance_nh(TANK, FOOTPRINT_UM - 0.01)
    with pytest.raises(InductorError, match="IND markers overlap"):
        mutual.coupling_factor(TANK, FOOTPRINT_UM - 0.01, mirrored=True)


@pytest.mark.parametrize("spacing, message", [
    (0, "centre_spacing_um = 0 is not a positive"),
    (-400.0, "centre_spacing_um = -400.0 is not a positive"),
    (math.nan, "centre_spacing_um = nan is not a positive"),
    (math.inf, "centre_spacing_um = inf is not a positive"),
    (None, "centre_spacing_um = None is not a number"),
    ("400", "centre_spacing_um = '400' is not a number"),
])
def test_a_garbled_spacing_is_refused(spacing, message):
    with pytest.raises(InductorError, match=message):
        mutual.mutual_inductance_nh(TANK, spacing)
    with pytest.raises(InductorError, match=message):
        mutual.coupling_factor(TANK, spacing)


@pytest.mark.parametrize("geometry, message", [
    ((2, 8.0, 2.1), "is not \\(turns"),
    ((2, 8.0, 2.1, 204.61, 1), "is not \\(turns"),
    (None, "is not \\(turns"),
    (204.61, "is not \\(turns"),
    ((2.5, 8.0, 2.1, 204.61), "turns = 2.5"),
    ((2, 8.0, 2.1, math.nan), "inner_um = nan"),
    ((2, 8.0, 2.1, 75.3), "under the PCell's"),
])
def test_a_garbled_geometry_is_refused(geometry, message):
    with pytest.raises(InductorError, match=message):
        mutual.mutual_inductance_nh(geometry, 400.0)
    with pytest.raises(InductorError, match=message):
        mutual.coupling_factor(geometry, 400.0)


@pytest.mark.parametrize("arguments, message", [
    ({"points": 0}, "points = 0"),
    ({"points": mutual.MOST_POINTS + 1}, f"points = {mutual.MOST_POINTS + 1}"),
    ({"points": 8.0}, "points = 8.0"),
    ({"points": True}, "points = True"),
    ({"mirrored": "yes"}, "mirrored = 'yes'"),
    ({"mirrored": 1}, "mirrored = 1"),
])
def test_a_garbled_option_is_refused(arguments, message):
    with pytest.raises(InductorError, match=message):
        mutual.mutual_inductance_nh(TANK, 400.0, **arguments)


def test_the_point_count_limits_are_taken():
    one = mutual.mutual_inductance_nh(TANK, 400.0, points=1)
    most = mutual.mutual_inductance_nh(TANK, 400.0, points=mutual.MOST_POINTS)
    assert one == pytest.approx(most, rel=0.05)


@pytest.mark.parametrize("centre", [(0.0,), (0.0, math.nan), ("0", 0.0), None])
def test_a_garbled_centre_is_refused(centre):
    with pytest.raises(InductorError, match="centre_um"):
        mutual.ring_filaments(*TANK, centre_um=centre)


@pytest.mark.parametrize("sides, message", [
    (np.zeros((4, 3, 2)), "shape"),
    (np.zeros((0, 2, 2)), "shape"),
    ([[[0.0, 0.0], [0.0, "x"]]], "not an array of numbers"),
    ([[[0.0, 0.0], [0.0, math.inf]]], "not finite"),
    ([[[0.0, 0.0], [0.0, 0.0]]], "zero length"),
])
def test_garbled_filaments_are_refused(sides, message):
    with pytest.raises(InductorError, match=message):
        mutual.neumann_nh(sides, square(200.0, 0.0, 100.0))


def test_filaments_that_touch_are_refused():
    with pytest.raises(InductorError, match="touch"):
        mutual.neumann_nh(square(0.0, 0.0, 100.0), square(0.0, 0.0, 100.0), points=1)
    with pytest.raises(InductorError, match="coordinates"):
        mutual.neumann_nh(square(0.0, 0.0, 100.0), np.zeros((1, 2, 3)) + [[0.0, 0.0, 0.0], [1.0, 0.0, 0.0]])


def test_a_call_is_quick_and_silent(capsys):
    started = time.perf_counter()
    mutual.coupling_factor(TANK, EXAMPLE_SPACING_UM)
    assert time.perf_counter() - started < 1.0
    assert capsys.readouterr() == ("", "")


# figure-eight floorplan
HALVES = {"turns": 2, "width_um": 8.0, "spacing_um": 2.1, "inner_um": 113.84}
HALF = (2, 8.0, 2.1, 113.84)
# the sized halves of params/qvco_sizes.toml
SIZED = dict(HALVES, inner_um=97.05)
GAP_UM = 180.0
# design review case 25: halves at the corners of a 240 um square, centres 240 / sqrt(2) from the middle
SQUARE_GAP_UM = 240.0 / math.sqrt(2) - inductor.footprint_um(*HALF) / 2
# the drawn floorplan that every figure below holds: core 1's underpass centred on the
# crossing at y = +5.05, core 2's dummy centred at x = -48.5, 30 um underpasses with
# 8 um landings, 12 um stubs out of 8 um leads at x = -5.05 and +5.05
FLOORPLAN = {"CROSSING_CENTRE": 5.05, "DUMMY_CENTRE": -48.5, "UNDERPASS": 30.0, "LANDING": 8.0, "STUB": 12.0,
             "LEAD_WIDTH": 8.0, "LEAD_CENTRES": {"LA": -5.05, "LB": 5.05}}
# core 2's dummy, its 15 um half length and a stub: the smallest gap the floorplan draws
SMALLEST_GAP_UM = 48.5 + 15.0 + 12.0


def loop(gap, offset, core, halves=HALVES):
    return mutual.core_filaments(mutual.half_geometry(halves), gap, offset, core)


def jogs(parts, core):
    """Where the connection's TopMetal1 crosses from one lane to the other, along the core's own axis."""
    across, along = (0, 1) if core == 1 else (1, 0)
    sides = [side for side in parts["connection"]
             if np.all(side[:, 2] == mutual.TOPMETAL1_Z_UM) and side[0, across] != side[1, across]]
    return sorted({round(float(value), 6) for side in sides for value in side[:, along]})


def vias(parts, core):
    """Where the connection changes level, along the core's own axis."""
    along = 1 if core == 1 else 0
    sides = [side for side in parts["connection"] if side[0, 2] != side[1, 2]]
    return sorted({round(float(side[0, along]), 6) for side in sides})


def rings(parts):
    return np.concatenate([parts["north_rings"], parts["south_rings"]])


def reversed_sides(sides):
    return sides[::-1, ::-1]


def parallel_3d_nh(first, second):
    """Closed form of M (nH) for two parallel straight filaments in space."""
    axis = (first[1] - first[0]) / np.linalg.norm(first[1] - first[0])
    other_axis = (second[1] - second[0]) / np.linalg.norm(second[1] - second[0])
    assert abs(abs(axis @ other_axis) - 1) < 1e-12
    offset = second[0] - first[0]
    lateral = float(np.linalg.norm(offset - (offset @ axis) * axis))
    assert lateral > 0
    end = float((first[1] - first[0]) @ axis)
    other_start, other_end = float(offset @ axis), float((second[1] - first[0]) @ axis)

    def antiderivative(u):
        return u * math.asinh(u / lateral) - math.hypot(u, lateral)

    integral = (antiderivative(end - other_start) - antiderivative(end - other_end)
                - antiderivative(0.0 - other_start) + antiderivative(0.0 - other_end))
    return NH_PER_UM * integral


def box(x_low, x_high, y_low, y_high, z):
    return mutual.polyline([(x_low, y_low, z), (x_low, y_high, z), (x_high, y_high, z), (x_high, y_low, z),
                            (x_low, y_low, z)], longest_um=1e9)


def test_the_figures_hold_the_drawn_floorplan():
    assert {name: getattr(qvco_layout, name) for name in FLOORPLAN} == FLOORPLAN
    assert mutual.CONNECTION_WIDTH_UM == qvco_layout.LEAD_WIDTH


def test_the_parts_sit_where_the_floorplan_draws_them():
    one, two = loop(GAP_UM, 0.0, 1), loop(GAP_UM, 0.0, 2)
    # N's rings inside its marker, on the y-axis, TopMetal2
    north = one["north_rings"]
    assert np.ptp(north[:, :, 0]) == pytest.approx(113.84 + 2 * 10.11 + 8.0)
    assert north[:, :, 1].mean() == pytest.approx(GAP_UM + 105.02, abs=1e-9)
    assert GAP_UM + 30 < north[:, :, 1].min() and north[:, :, 1].max() < GAP_UM + 210.08 - 30
    assert np.all(north[:, :, 2] == mutual.TOPMETAL2_Z_UM)
    # IP at LA of N, IN at LB of S, the connection from LB of N to LA of S
    assert np.allclose(one["north_leads"][0, 0], [-5.05, GAP_UM, mutual.TOPMETAL1_Z_UM])
    assert np.allclose(one["connection"][0, 0], one["north_leads"][-1, 1])
    assert np.allclose(one["connection"][-1, 1], one["south_leads"][0, 0])
    assert np.allclose(one["south_leads"][-1, 1], [5.05, -GAP_UM, mutual.TOPMETAL1_Z_UM])
    assert np.allclose(one["return"][0, 0], one["south_leads"][-1, 1])
    assert np.allclose(one["return"][-1, 1], one["north_leads"][0, 0])
    # core 1 jogs on the crossing under core 2's track at y = +5.05, core 2 at its dummy at x = -48.5
    assert jogs(one, 1) == [5.05]
    assert jogs(two, 2) == [-48.5]
    # vias at the middle of each landing: 8 um inside the marker edge, 11 um from the underpass centre
    assert vias(one, 1) == pytest.approx([-GAP_UM + 8.0, 5.05 - 11.0, 5.05 + 11.0, GAP_UM - 8.0])
    assert vias(two, 2) == pytest.approx([-GAP_UM + 8.0, -48.5 - 11.0, -48.5 + 11.0, GAP_UM - 8.0])
    # core 2 keeps the y = +5.05 lane from E across the crossing to its dummy
    lanes = [side for side in two["connection"] if np.all(side[:, 2] == mutual.TOPMETAL2_Z_UM)]
    upper = np.array([side for side in lanes if np.allclose(side[:, 1], 5.05)])
    lower = np.array([side for side in lanes if np.allclose(side[:, 1], -5.05)])
    assert len(upper) + len(lower) == len(lanes)
    assert (upper[:, :, 0].min(), upper[:, :, 0].max()) == pytest.approx((-37.5, GAP_UM - 8.0))
    assert (lower[:, :, 0].min(), lower[:, :, 0].max()) == pytest.approx((-GAP_UM + 8.0, -59.5))
    # QP at LA of E
    assert np.allclose(two["north_leads"][0, 0], [GAP_UM, -5.05, mutual.TOPMETAL1_Z_UM])
    # the return midway between the drawn VSS on Metal5 and VTUNE on Metal2
    assert mutual.RETURN_Z_UM == pytest.approx((5.09 + 0.49 / 2 + 2.0 + 0.49 / 2) / 2)
    assert np.all(one["return"][1:-1, :, 2] == mutual.RETURN_Z_UM)


def test_the_loops_follow_the_constants_of_the_layout(monkeypatch):
    monkeypatch.setattr(qvco_layout, "CROSSING_CENTRE", -5.05)
    monkeypatch.setattr(qvco_layout, "DUMMY_CENTRE", 40.0)
    monkeypatch.setattr(qvco_layout, "UNDERPASS", 20.0)
    monkeypatch.setattr(qvco_layout, "LANDING", 6.0)
    monkeypatch.setattr(qvco_layout, "STUB", 16.0)
    one, two = loop(GAP_UM, 0.0, 1), loop(GAP_UM, 0.0, 2)
    assert jogs(one, 1) == [-5.05]
    assert jogs(two, 2) == [40.0]
    assert vias(one, 1) == pytest.approx([-GAP_UM + 13.0, -5.05 - 7.0, -5.05 + 7.0, GAP_UM - 13.0])
    assert vias(two, 2) == pytest.approx([-GAP_UM + 13.0, 40.0 - 7.0, 40.0 + 7.0, GAP_UM - 13.0])


@pytest.mark.parametrize("centres", [{"LA": -5.05, "LB": 5.0501}, {"LA": -5.0501, "LB": 5.05},
                                     {"LA": 5.05, "LB": -5.05}])
def test_stubs_that_miss_the_leads_of_the_pcell_are_refused(monkeypatch, centres):
    monkeypatch.setattr(qvco_layout, "LEAD_CENTRES", centres)
    with pytest.raises(InductorError, match="draws their stubs"):
        mutual.floorplan_coupling(HALVES, GAP_UM)


@pytest.mark.parametrize("halves", [dict(HALVES, spacing_um=2.2), dict(HALVES, width_um=8.01)])
def test_halves_whose_leads_miss_the_drawn_stubs_are_refused(halves):
    with pytest.raises(InductorError, match="draws their stubs at -5.05 and 5.05 um"):
        mutual.floorplan_coupling(halves, GAP_UM)


@pytest.mark.parametrize("offset", [0.0, 25.0, -30.0])
def test_each_core_is_one_closed_loop(offset):
    for core in (1, 2):
        parts = loop(GAP_UM, offset, core)
        for name in ("north_rings", "south_rings"):
            for octagon in parts[name].reshape(2, 8, 2, 3):
                assert np.allclose(octagon[:, 1], np.roll(octagon[:, 0], -1, axis=0))
        path = np.concatenate([parts[name] for name in ("north_leads", "connection", "south_leads", "return")])
        assert np.allclose(path[1:, 0], path[:-1, 1])
        assert np.allclose(path[0, 0], path[-1, 1])


def test_the_ring_senses_follow_the_current_from_ip_to_in():
    one, two = loop(GAP_UM, 0.0, 1), loop(GAP_UM, 0.0, 2)
    # N clockwise, S anticlockwise, and core 2 the mirror image of both
    assert shoelace(one["north_rings"][:, :, :2]) < 0
    assert shoelace(one["south_rings"][:, :, :2]) == pytest.approx(-shoelace(one["north_rings"][:, :, :2]))
    assert shoelace(two["north_rings"][:, :, :2]) == pytest.approx(-shoelace(one["north_rings"][:, :, :2]))
    assert shoelace(two["south_rings"][:, :, :2]) < 0


@pytest.mark.parametrize("gap", [GAP_UM, SQUARE_GAP_UM])
def test_the_rings_alone_cancel_between_the_cores(gap):
    first, second = loop(gap, 0.0, 1), loop(gap, 0.0, 2)
    assert abs(mutual.loop_mutual_nh(rings(first), rings(second))) < 1e-12
    # each of the four terms is that of two octagons side by side, turned by 45 deg
    term = mutual.loop_mutual_nh(first["north_rings"], second["north_rings"])
    centre = first["north_rings"][:, :, 1].mean()
    assert term == pytest.approx(mutual.mutual_inductance_nh(HALF, math.sqrt(2) * centre, mirrored=True), rel=1e-6)
    assert term > 1e-3


def test_the_cancellation_comes_from_the_senses_of_the_halves():
    first, second = loop(SQUARE_GAP_UM, 0.0, 1), loop(SQUARE_GAP_UM, 0.0, 2)
    term = mutual.loop_mutual_nh(first["north_rings"], second["north_rings"])
    # halves wound alike in both cores: the four terms add up
    alike_one = np.concatenate([first["north_rings"], reversed_sides(first["south_rings"])])
    alike_two = np.concatenate([second["north_rings"], reversed_sides(second["south_rings"])])
    alike = mutual.loop_mutual_nh(alike_one, alike_two)
    assert alike == pytest.approx(4 * term, rel=1e-6)
    assert alike > 0.02
    # one figure eight is enough: core 2 wound alike still cancels against core 1
    assert abs(mutual.loop_mutual_nh(rings(first), alike_two)) < 1e-12
    assert abs(mutual.loop_mutual_nh(alike_one, rings(second))) < 1e-12


def test_skipping_perpendicular_sides_leaves_neumann_unchanged():
    first, second = mutual.whole_loop(loop(GAP_UM, 0.0, 1)), mutual.whole_loop(loop(GAP_UM, 0.0, 2))
    assert mutual.loop_mutual_nh(first, second) == pytest.approx(mutual.neumann_nh(first, second), rel=1e-9)
    # sides crossing at right angles on one level, where neumann_nh refuses a touch
    cross = np.array([[[-1.0, 0.0, 0.0], [1.0, 0.0, 0.0]]]), np.array([[[0.0, -1.0, 0.0], [0.0, 1.0, 0.0]]])
    with pytest.raises(InductorError, match="touch"):
        mutual.neumann_nh(*cross, points=1)
    assert mutual.loop_mutual_nh(*cross, points=1) == 0.0


@pytest.mark.parametrize("second", [box(-9.05, 9.05, -9.95, 20.05, 7.43), box(-40.0, 30.0, 1.05, 9.05, 12.73),
                                    box(-63.5, -33.5, -9.05, 9.05, 3.79)])
def test_loop_mutual_matches_the_closed_form_for_loops_near_the_crossing(second):
    # the first loop is a track on TopMetal2 and its return below it, as core 2's at the crossing;
    # the others are the outlines of core 1's underpass, of a TopMetal2 loop and of the dummy
    first = mutual.polyline([(-60.0, 5.05, 12.73), (60.0, 5.05, 12.73), (60.0, 5.05, 3.79), (60.0, 0.0, 3.79),
                             (-60.0, 0.0, 3.79), (-60.0, 5.05, 3.79), (-60.0, 5.05, 12.73)])
    closed_form = sum(parallel_3d_nh(one, other) for one in first for other in second
                      if abs(abs(np.dot(one[1] - one[0], other[1] - other[0]))
                             - np.linalg.norm(one[1] - one[0]) * np.linalg.norm(other[1] - other[0])) < 1e-9)
    assert mutual.loop_mutual_nh(first, second) == pytest.approx(closed_form, rel=1e-6)
    assert abs(closed_form) > 1e-4


def test_the_bar_formula_matches_the_average_over_its_cross_section():
    # second calculation: the exact M of parallel filaments, averaged over pairs of points of an 8 x 3 um section
    length, width, thickness = 360.0, 8.0, 3.0
    nodes_a, weights_a = np.polynomial.legendre.leggauss(11)
    nodes_b, weights_b = np.polynomial.legendre.leggauss(12)
    xa, ya = np.meshgrid(nodes_a * width / 2, nodes_a * thickness / 2, indexing="ij")
    xb, yb = np.meshgrid(nodes_b * width / 2, nodes_b * thickness / 2, indexing="ij")
    wa = np.outer(weights_a, weights_a).ravel() / 4
    wb = np.outer(weights_b, weights_b).ravel() / 4
    distance = np.hypot(xa.ravel()[:, None] - xb.ravel()[None], ya.ravel()[:, None] - yb.ravel()[None])
    pairs = 2 * NH_PER_UM * length * (np.arcsinh(length / distance) - np.sqrt(1 + (distance / length) ** 2)
                                      + distance / length)
    average = float(wa @ pairs @ wb)
    assert mutual.bar_inductance_nh(length, width, thickness) == pytest.approx(average, rel=0.005)


def test_the_connection_is_the_bar_between_the_markers():
    found = mutual.floorplan_coupling(HALVES, GAP_UM)
    assert found["connection_nh"] == pytest.approx(mutual.bar_inductance_nh(2 * GAP_UM, 8.0, 3.0), rel=1e-12)
    # about 0.15 nH for the 189 um of the plan's diagonal connection
    assert mutual.bar_inductance_nh(189.0, 8.0, 3.0) == pytest.approx(0.15, rel=0.05)
    assert found["connection_nh"] == pytest.approx(0.3378, rel=1e-3)


def test_the_result_holds_the_terms_that_the_sizing_counts():
    found = mutual.floorplan_coupling(HALVES, SMALLEST_GAP_UM)
    assert set(found) == {"between_nh", "k_between", "within_nh", "connection_nh", "half_nh"}
    assert found["half_nh"] == pytest.approx(inductor.inductance_nh(*HALF), rel=1e-12)
    series = 2 * found["half_nh"] + 2 * found["within_nh"] + found["connection_nh"]
    assert found["k_between"] == pytest.approx(found["between_nh"] / series, rel=1e-12)
    # halves of opposite sense side by side couple positively, about 0.12 % of a half at the smallest gap
    assert found["within_nh"] == pytest.approx(1.202e-3, rel=0.01)
    assert mutual.floorplan_coupling(HALVES, GAP_UM)["within_nh"] < found["within_nh"]


# The quadrature is converged: 4 and 32 points, and pieces of 1.25 um instead of 5 um, give
# the same figures to 7 digits. 1 % therefore holds the drawn filaments, while a change of
# the modelled path moves them by far more (the whole return on Metal5 instead of midway
# between Metal5 and Metal2 turns the centred 1.96e-4 of the sized halves at 180 um into 0.56e-4).
@pytest.mark.parametrize("halves, gap, offset, between, k", [
    (HALVES, GAP_UM, 0.0, 4.052e-4, 1.733e-4),
    (HALVES, GAP_UM, 15.0, 1.160e-3, 4.959e-4),
    (HALVES, GAP_UM, 30.0, 6.788e-4, 2.903e-4),
    (SIZED, GAP_UM, 0.0, 3.914e-4, 1.957e-4),
    (SIZED, GAP_UM, 15.0, 1.176e-3, 5.880e-4),
    (SIZED, GAP_UM, -15.0, 1.174e-3, 5.873e-4),
    (SIZED, GAP_UM, 25.0, 1.268e-3, 6.342e-4),
    (SIZED, GAP_UM, -25.0, -2.702e-4, -1.351e-4),
    (SIZED, GAP_UM, 30.0, 7.875e-4, 3.938e-4),
    (SIZED, GAP_UM, -30.0, -1.498e-3, -7.492e-4),
    (SIZED, SMALLEST_GAP_UM, 0.0, 5.263e-4, 2.958e-4),
    (SIZED, SMALLEST_GAP_UM, 15.0, -1.750e-5, -9.834e-6),
    (SIZED, SMALLEST_GAP_UM, -15.0, -1.812e-4, -1.018e-4),
    (SIZED, SMALLEST_GAP_UM, 25.0, -2.562e-3, -1.440e-3),
    (SIZED, SMALLEST_GAP_UM, -25.0, -4.368e-3, -2.455e-3),
    (SIZED, SMALLEST_GAP_UM, 30.0, -5.017e-3, -2.820e-3),
    (SIZED, SMALLEST_GAP_UM, -30.0, -7.621e-3, -4.284e-3),
])
def test_the_closed_loops_couple_the_cores_by_the_return_and_the_crossing(halves, gap, offset, between, k):
    found = mutual.floorplan_coupling(halves, gap, offset)
    assert found["between_nh"] == pytest.approx(between, rel=0.01)
    assert found["k_between"] == pytest.approx(k, rel=0.01)


@pytest.mark.parametrize("halves", [HALVES, SIZED])
def test_the_240_um_square_cannot_hold_the_dummy_underpass(halves):
    # case 25's square leaves 64.67 um for halves of 1 nH and 73.06 um for the sized ones
    gap = 240.0 / math.sqrt(2) - inductor.footprint_um(*mutual.half_geometry(halves)) / 2
    assert gap < SMALLEST_GAP_UM - 2.0
    with pytest.raises(InductorError, match="under the 75.5 um from the centre that core 2's dummy underpass"):
        mutual.floorplan_coupling(halves, gap)


def test_the_closed_loop_is_not_the_rings_alone():
    # the rings cancel, the Z of the connection and the dummy underpass do not
    found = mutual.floorplan_coupling(HALVES, GAP_UM)
    assert abs(mutual.loop_mutual_nh(rings(loop(GAP_UM, 0.0, 1)), rings(loop(GAP_UM, 0.0, 2)))) < 1e-12
    assert found["between_nh"] > 1e-4


@pytest.mark.parametrize("offsets", [(25.0, -25.0), (-25.0, 25.0)])
def test_the_two_sides_of_the_connection_differ(offsets):
    found = {offset: mutual.floorplan_coupling(HALVES, GAP_UM, offset)["k_between"] for offset in offsets}
    assert found[25.0] == pytest.approx(5.121e-4, rel=0.01)
    assert found[-25.0] == pytest.approx(-1.459e-4, rel=0.01)


def test_the_point_count_does_not_move_the_floorplan_figures():
    coarse = mutual.floorplan_coupling(HALVES, GAP_UM, 30.0, points=4)
    fine = mutual.floorplan_coupling(HALVES, GAP_UM, 30.0, points=32)
    for key in coarse:
        assert coarse[key] == pytest.approx(fine[key], rel=1e-5)


@pytest.mark.parametrize("gap, message", [
    (-180.0, "gap_um = -180.0 is not a positive"),
    (0.0, "gap_um = 0.0 is not a positive"),
    (math.nan, "gap_um = nan"),
    (math.inf, "gap_um = inf"),
    ("180", "gap_um = '180' is not a number"),
    (None, "gap_um = None is not a number"),
    (SMALLEST_GAP_UM - 0.01, "under the 75.5 um from the centre that core 2's dummy underpass"),
])
def test_a_garbled_gap_is_refused(gap, message):
    with pytest.raises(InductorError, match=message):
        mutual.floorplan_coupling(HALVES, gap)


def test_the_smallest_gaps_are_taken_and_overlapping_halves_refused():
    assert mutual.floorplan_coupling(HALVES, SMALLEST_GAP_UM)["between_nh"] != 0
    # 300 um inside: markers 396.24 um across, touching at a gap of 82.07 um
    large = dict(HALVES, inner_um=300.0)
    touching = inductor.footprint_um(2, 8.0, 2.1, 300.0) * (1 / math.sqrt(2) - 0.5)
    assert touching == pytest.approx(82.07, abs=0.01)
    assert mutual.floorplan_coupling(large, touching)["half_nh"] > 0
    with pytest.raises(InductorError, match="halves overlap"):
        mutual.floorplan_coupling(large, touching - 0.01)


@pytest.mark.parametrize("crossing, dummy, name, reach", [
    (5.05, -48.5, "core 2's dummy underpass", 75.5),
    (5.05, 48.5, "core 2's dummy underpass", 75.5),
    (-60.0, -48.5, "core 1's underpass", 87.0),
    (60.0, 10.0, "core 1's underpass", 87.0),
])
def test_the_gap_must_hold_the_farther_underpass_and_a_stub(monkeypatch, crossing, dummy, name, reach):
    monkeypatch.setattr(qvco_layout, "CROSSING_CENTRE", crossing)
    monkeypatch.setattr(qvco_layout, "DUMMY_CENTRE", dummy)
    drawn = mutual.half_geometry(HALVES)
    assert mutual.floorplan_gap(drawn, reach) == reach
    with pytest.raises(InductorError, match=f"under the {reach:g} um from the centre that {name} and the 12 um"):
        mutual.floorplan_gap(drawn, reach - 0.01)


@pytest.mark.parametrize("halves, message", [
    (None, "is not a mapping"),
    ((2, 8.0, 2.1, 113.84), "is not a mapping"),
    ({"turns": 2, "width_um": 8.0, "spacing_um": 2.1}, "is not a mapping"),
    (dict(HALVES, d=113.84), "not turns, width_um"),
    (dict(HALVES, turns=3, inner_um=130.0), "turns = 3 is over 2"),
    (dict(HALVES, turns=2.0), "turns = 2.0"),
    (dict(HALVES, inner_um=60.0), "under the PCell's"),
    (dict(HALVES, width_um=-8.0), "width_um = -8.0"),
    (dict(HALVES, spacing_um=math.nan), "spacing_um = nan"),
])
def test_garbled_halves_are_refused(halves, message):
    with pytest.raises(InductorError, match=message):
        mutual.floorplan_coupling(halves, GAP_UM)


@pytest.mark.parametrize("offset, message", [
    (math.nan, "return_offset_um = nan"),
    (math.inf, "return_offset_um = inf"),
    (True, "return_offset_um = True"),
    ("25", "return_offset_um = '25'"),
    (180.0, "under the IND marker"),
    (-180.0, "under the IND marker"),
])
def test_a_garbled_return_offset_is_refused(offset, message):
    with pytest.raises(InductorError, match=message):
        mutual.floorplan_coupling(HALVES, GAP_UM, offset)


def test_the_largest_offsets_are_taken():
    for offset in (179.99, -179.99):
        assert math.isfinite(mutual.floorplan_coupling(HALVES, GAP_UM, offset)["between_nh"])


@pytest.mark.parametrize("points", [0, mutual.MOST_POINTS + 1, 8.0, True])
def test_a_garbled_point_count_is_refused_by_the_floorplan(points):
    with pytest.raises(InductorError, match="points = "):
        mutual.floorplan_coupling(HALVES, GAP_UM, points=points)


def test_the_floorplan_call_is_quick_enough_for_the_sizing_and_silent(capsys):
    started = time.perf_counter()
    mutual.floorplan_coupling(HALVES, GAP_UM, 25.0)
    assert time.perf_counter() - started < 10.0
    assert capsys.readouterr() == ("", "")


@pytest.mark.parametrize("arguments, message", [
    ((10.9, 8.0, 3.0), "under the width plus the thickness"),
    ((360.0, 0.0, 3.0), "width_um = 0.0"),
    ((360.0, 8.0, math.nan), "thickness_um = nan"),
    ((-360.0, 8.0, 3.0), "length_um = -360.0"),
])
def test_a_bar_the_formula_cannot_take_is_refused(arguments, message):
    with pytest.raises(InductorError, match=message):
        mutual.bar_inductance_nh(*arguments)
    assert mutual.bar_inductance_nh(11.0, 8.0, 3.0) > 0


def test_one_ring_halves_keep_their_leads_on_topmetal2():
    drawn = mutual.half_geometry(dict(HALVES, turns=1, inner_um=178.87))
    parts = mutual.core_filaments(drawn, GAP_UM, 0.0, 1)
    assert np.all(parts["north_leads"][:, :, 2] == mutual.TOPMETAL2_Z_UM)
    # the ring's near side at 34 um above the marker edge, where the PCell's leads end
    assert parts["north_leads"][:, :, 1].max() == pytest.approx(GAP_UM + 34.0)
    path = np.concatenate([parts[name] for name in ("north_leads", "connection", "south_leads", "return")])
    assert np.allclose(path[1:, 0], path[:-1, 1]) and np.allclose(path[0, 0], path[-1, 1])
