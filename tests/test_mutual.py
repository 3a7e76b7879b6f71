import math
import time

import numpy as np
import pytest

from routedtank import inductor, mutual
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
