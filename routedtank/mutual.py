"""Mutual inductance of the tank spirals from their current filaments.

Every ring is a current filament on its centreline, a regular octagon with
its flats on x and y and a width across flats of the ring's inner diameter
plus the ring width. M comes from Neumann's formula,

    M = mu0 / (4 pi) sum over side pairs of the double integral of dl1 . dl2 / |r1 - r2|,

with each straight side integrated by Gauss-Legendre quadrature at a fixed
number of points.

The PCell's path from LA to LB runs clockwise (seen from above) round every
ring, and M is signed for that current in both spirals. Two coplanar spirals
placed alike give a negative M, and a second spiral mirrored about a
vertical line runs anticlockwise and gives a positive M of the same size.

Two layouts are modelled. mutual_inductance_nh takes two inductor3 spirals
side by side in one plane, the rings alone. floorplan_coupling takes the
figure-eight floorplan of the QVCO, in which each core's tank is two
inductor2 halves in series, and sums Neumann's formula over the closed
current loop of each core: rings, leads, the connection between the halves
with its underpass, as routedtank.blocks.qvco_layout draws it, and a
straight return along the core's axis.
"""

import math
import numbers

import numpy as np

from routedtank import inductor
from routedtank.blocks import qvco_layout
from routedtank.inductor import InductorError

# Gauss-Legendre points per side
POINTS = 16
MOST_POINTS = 64
SIDES = 8
NH_PER_UM = inductor.MU0 / (4 * math.pi) * 1e-6 * 1e9

# figure-eight floorplan: heights of the metal centres above the substrate (sg13g2_beol.lyd25)
TOPMETAL2_Z_UM = 12.73
TOPMETAL1_Z_UM = 7.43
# one filament midway between the drawn returns, VSS on Metal5 (5.335 um) and
# VTUNE on Metal2 (2.245 um), because the split of the tank current between
# them is not known
RETURN_Z_UM = 3.79
TOPMETAL2_THICKNESS_UM = 3.0
CONNECTION_WIDTH_UM = qvco_layout.LEAD_WIDTH
# the inductor2 PCell draws its outermost ring this far above the marker edge
RING_BASE_UM = 30.0
HALF_KEYS = ("turns", "width_um", "spacing_um", "inner_um")
# the lead positions below are those of inductor2 with one or two rings
MOST_HALF_TURNS = 2
LONGEST_PIECE_UM = 5.0


def ring_filaments(turns, width_um, spacing_um, inner_um, centre_um=(0, 0), mirrored=False):
    """Centrelines of the rings as straight sides (um), an array of shape (turns * 8, 2, 2).

    Each side is [[x, y] of its start, [x, y] of its end], and every ring is
    a closed octagon run clockwise, or anticlockwise when mirrored about the
    vertical line through the centre. The crossings between rings and the
    leads are left out, so every ring carries the full current once.
    """
    inners = inductor.ring_inner_diameters_um(turns, width_um, spacing_um, inner_um)
    width = float(width_um)
    centre_x, centre_y = point(centre_um)
    if not isinstance(mirrored, (bool, np.bool_)):
        raise InductorError(f"mirrored = {mirrored!r} is not True or False")

    # vertices from the upper right, going clockwise
    angles = math.pi / SIDES - np.arange(SIDES + 1) * 2 * math.pi / SIDES
    rings = []
    for inner in inners:
        corner_radius = (inner + width) / 2 / math.cos(math.pi / SIDES)
        xs = corner_radius * np.cos(angles)
        ys = corner_radius * np.sin(angles)
        if mirrored:
            xs = -xs
        vertices = np.column_stack([centre_x + xs, centre_y + ys])
        rings.append(np.stack([vertices[:-1], vertices[1:]], axis=1))
    return np.concatenate(rings)


def neumann_nh(first, second, points=POINTS):
    """Mutual inductance (nH) of two sets of straight filaments in um, each of shape (sides, 2, 2 or 3)."""
    first = filaments("first", first)
    second = filaments("second", second)
    if first.shape[2] != second.shape[2]:
        raise InductorError("the two sets of filaments differ in their number of coordinates")
    nodes, weights = np.polynomial.legendre.leggauss(point_count(points))
    fractions = (nodes + 1) / 2

    # quadrature points of every side
    first_steps = first[:, 1] - first[:, 0]
    second_steps = second[:, 1] - second[:, 0]
    first_points = first[:, None, 0] + fractions[None, :, None] * first_steps[:, None]
    second_points = second[:, None, 0] + fractions[None, :, None] * second_steps[:, None]

    # double integral of 1 / r over each pair, scaled to unit length
    distance = np.linalg.norm(first_points[:, :, None, None] - second_points[None, None], axis=-1)
    if not distance.min() > 0:
        raise InductorError("the two sets of filaments touch, where Neumann's integral diverges")
    kernel = np.einsum("k,ikjl,l->ij", weights, 1 / distance, weights) / 4

    return NH_PER_UM * float(np.sum(first_steps @ second_steps.T * kernel))


def mutual_inductance_nh(geometry, centre_spacing_um, mirrored=False, points=POINTS):
    """M (nH) between two identical spirals centre_spacing_um apart along x, the second one mirrored if asked."""
    drawn = spiral_geometry(geometry)
    spacing = inductor.positive("centre_spacing_um", centre_spacing_um)
    footprint = inductor.footprint_um(*drawn)
    if spacing < footprint:
        raise InductorError(f"centre_spacing_um = {spacing:g} is under the footprint of {footprint:g} um, "
                            "so the two IND markers overlap")
    return neumann_nh(ring_filaments(*drawn),
                      ring_filaments(*drawn, centre_um=(spacing, 0.0), mirrored=mirrored), points)


def coupling_factor(geometry, centre_spacing_um, mirrored=False):
    """k = M / L of two identical spirals, with L from inductor.inductance_nh."""
    mutual = mutual_inductance_nh(geometry, centre_spacing_um, mirrored)
    return mutual / inductor.inductance_nh(*spiral_geometry(geometry))


def floorplan_coupling(halves, gap_um, return_offset_um=0.0, points=POINTS):
    """Coupling of the two cores of the figure-eight floorplan, in nH and as a factor.

    halves is the inductor2 of every half as {"turns", "width_um",
    "spacing_um", "inner_um"}, and gap_um the distance from the block centre
    to each half's IND marker. Core 1 holds the halves N and S on the y-axis
    and core 2 is its image across y = x (E and W), except for the centre of
    its underpass. The floorplan's constants come from
    routedtank.blocks.qvco_layout, so the loops follow the drawn connections.
    Each core's return is a straight filament parallel to its own axis,
    return_offset_um off it (+x for core 1, +y for core 2).

    | Key | Value |
    |---|---|
    | between_nh | M between the closed loops of core 1 (IP to IN) and core 2 (QP to QN) |
    | k_between | between_nh over the series inductance of one core, 2 half_nh + 2 within_nh + connection_nh |
    | within_nh | M between the two halves of one core (rings and leads), counted once |
    | connection_nh | partial self-inductance of one connection, as a straight bar |
    | half_nh | inductor.inductance_nh of one half |

    The connection is taken as a TopMetal2 bar of length 2 gap_um,
    CONNECTION_WIDTH_UM wide and TOPMETAL2_THICKNESS_UM thick, with Grover's
    formula for the partial self-inductance of a straight bar of rectangular
    cross-section (F. W. Grover, Inductance Calculations, 1946, as used by
    H. M. Greenhouse, IEEE Trans. PHP-10, 1974, for planar inductors):

        L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 0.50049 + (w + t) / (3 l))

    Its jog and the 30 um of TopMetal1 in the underpass are left out, which
    puts it about 1 % high. Its mutual inductance with the return under it
    is not subtracted either, so connection_nh is the bar alone and not the
    inductance that the connection adds to the tank loop.
    """
    drawn = half_geometry(halves)
    gap = floorplan_gap(drawn, gap_um)
    offset = return_offset(return_offset_um, gap)
    point_count(points)
    first = core_filaments(drawn, gap, offset, core=1)
    second = core_filaments(drawn, gap, offset, core=2)

    between = loop_mutual_nh(whole_loop(first), whole_loop(second), points)
    within = loop_mutual_nh(np.concatenate([first["north_rings"], first["north_leads"]]),
                            np.concatenate([first["south_rings"], first["south_leads"]]), points)
    connection = bar_inductance_nh(2 * gap, CONNECTION_WIDTH_UM, TOPMETAL2_THICKNESS_UM)
    half = inductor.inductance_nh(*drawn)
    series = 2 * half + 2 * within + connection
    return {"between_nh": between, "k_between": between / series, "within_nh": within,
            "connection_nh": connection, "half_nh": half}


def core_filaments(drawn, gap_um, offset_um, core):
    """The closed current loop of one core as straight sides (um, x y z), split into its parts.

    Core 1 runs IP, N (clockwise from LA to LB), its connection, S
    (anticlockwise from LA to LB), IN and back along its return to IP. S is
    N mirrored about the x-axis. The connection leaves N's LB on a TopMetal1
    stub, runs down TopMetal2 and jogs over to S's LA in its TopMetal1
    underpass, centred at CROSSING_CENTRE on the y-axis for core 1 and at
    DUMMY_CENTRE for core 2, which is otherwise core 1 reflected across
    y = x. The crossings between rings are left out, as in ring_filaments,
    and the current turns at the middle of each underpass and at the middle
    of each via landing.
    """
    if core not in (1, 2):
        raise InductorError(f"core = {core!r} is not 1 or 2")
    turns, width, spacing, inner = drawn
    left, right = lead_centres(drawn)
    lead_z = TOPMETAL1_Z_UM if turns > 1 else TOPMETAL2_Z_UM
    # centreline of the innermost ring's near side, where the leads join it
    lead_end = RING_BASE_UM + turns * width + (turns - 1) * spacing - width / 2
    ring_centre = gap_um + lead_end + (inner + width) / 2

    # halves
    north_rings = lifted(ring_filaments(*drawn, centre_um=(0.0, ring_centre)), TOPMETAL2_Z_UM)
    near = gap_um + lead_end
    north_leads = polyline([(left, gap_um, lead_z), (left, near, lead_z), (left, near, TOPMETAL2_Z_UM),
                            (right, near, TOPMETAL2_Z_UM), (right, near, lead_z), (right, gap_um, lead_z)])
    parts = {"north_rings": north_rings, "north_leads": north_leads,
             "south_rings": reflected(north_rings, axis=1), "south_leads": reflected(north_leads, axis=1)}

    # connection
    middle = qvco_layout.CROSSING_CENTRE if core == 1 else qvco_layout.DUMMY_CENTRE
    reach = (qvco_layout.UNDERPASS - qvco_layout.LANDING) / 2
    stub = gap_um - qvco_layout.STUB + qvco_layout.LANDING / 2
    parts["connection"] = polyline([
        (right, gap_um, lead_z), (right, gap_um, TOPMETAL1_Z_UM),
        (right, stub, TOPMETAL1_Z_UM), (right, stub, TOPMETAL2_Z_UM),
        (right, middle + reach, TOPMETAL2_Z_UM), (right, middle + reach, TOPMETAL1_Z_UM),
        (right, middle, TOPMETAL1_Z_UM), (left, middle, TOPMETAL1_Z_UM),
        (left, middle - reach, TOPMETAL1_Z_UM), (left, middle - reach, TOPMETAL2_Z_UM),
        (left, -stub, TOPMETAL2_Z_UM), (left, -stub, TOPMETAL1_Z_UM),
        (left, -gap_um, TOPMETAL1_Z_UM), (left, -gap_um, lead_z)])

    # return from IN to IP
    parts["return"] = polyline([
        (right, -gap_um, lead_z), (right, -gap_um, RETURN_Z_UM), (offset_um, -gap_um, RETURN_Z_UM),
        (offset_um, gap_um, RETURN_Z_UM), (left, gap_um, RETURN_Z_UM), (left, gap_um, lead_z)])

    if core == 2:
        parts = {name: sides[:, :, [1, 0, 2]] for name, sides in parts.items()}
    return parts


def whole_loop(parts):
    return np.concatenate(list(parts.values()))


def loop_mutual_nh(first, second, points=POINTS):
    """neumann_nh over the pairs of sides that are not perpendicular.

    Perpendicular sides add nothing to Neumann's sum, so they are skipped,
    which also lets filaments cross at right angles on one level without a
    touch being reported.
    """
    first = filaments("first", first)
    second = filaments("second", second)
    if first.shape[2] != second.shape[2]:
        raise InductorError("the two sets of filaments differ in their number of coordinates")
    total = 0.0
    for first_axis, first_sides in direction_groups(first):
        for second_axis, second_sides in direction_groups(second):
            if abs(first_axis @ second_axis) > 1e-9:
                total += neumann_nh(first_sides, second_sides, points)
    return total


def direction_groups(sides):
    """(unit direction, sides) for every direction among the sides, either sense counted as one."""
    steps = sides[:, 1] - sides[:, 0]
    units = steps / np.linalg.norm(steps, axis=1)[:, None]
    leading = np.argmax(np.abs(units) > 1e-9, axis=1)
    units = units * np.sign(units[np.arange(len(units)), leading])[:, None]
    keys, inverse = np.unique(np.round(units, 9), axis=0, return_inverse=True)
    inverse = inverse.reshape(-1)
    return [(keys[index], sides[inverse == index]) for index in range(len(keys))]


def bar_inductance_nh(length_um, width_um, thickness_um):
    """Partial self-inductance (nH) of a straight bar of rectangular cross-section, by Grover's formula."""
    length = inductor.positive("length_um", length_um)
    girth = inductor.positive("width_um", width_um) + inductor.positive("thickness_um", thickness_um)
    if length < girth:
        raise InductorError(f"length_um = {length:g} is under the width plus the thickness, "
                            "where the formula for a long bar does not hold")
    return 2 * NH_PER_UM * length * (math.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def half_geometry(halves):
    """(turns, width_um, spacing_um, inner_um) of the halves, from the mapping that floorplan_coupling takes."""
    try:
        keys = set(halves)
        values = [halves[key] for key in HALF_KEYS]
    except (TypeError, KeyError):
        raise InductorError(f"halves = {halves!r} is not a mapping of {', '.join(HALF_KEYS)}") from None
    if keys != set(HALF_KEYS):
        raise InductorError(f"halves holds {', '.join(sorted(map(str, keys)))}, not {', '.join(HALF_KEYS)}")
    drawn = inductor.geometry(*values)
    if drawn[0] > MOST_HALF_TURNS:
        raise InductorError(f"turns = {drawn[0]} is over {MOST_HALF_TURNS}, for which the model does not "
                            "place the leads of inductor2")
    lead_centres(drawn)
    return drawn


def lead_centres(drawn):
    """x of LA and LB in N's frame, where the floorplan draws the stubs and the PCell must put its leads."""
    _, width, spacing, _ = drawn
    pcell = (width + spacing) / 2
    stubs = qvco_layout.LEAD_CENTRES["LA"], qvco_layout.LEAD_CENTRES["LB"]
    if not (math.isclose(stubs[0], -pcell, abs_tol=1e-6) and math.isclose(stubs[1], pcell, abs_tol=1e-6)):
        raise InductorError(f"width_um = {width:g} and spacing_um = {spacing:g} put the leads of inductor2 at "
                            f"x = -{pcell:g} and +{pcell:g} um, but the floorplan draws their stubs at "
                            f"{stubs[0]:g} and {stubs[1]:g} um")
    return stubs


def floorplan_gap(drawn, gap_um):
    """gap_um, checked against the IND markers of neighbouring halves and against the underpasses."""
    gap = inductor.positive("gap_um", gap_um)
    footprint = inductor.footprint_um(*drawn)
    # N and E face each other across the diagonal, each with a marker flat footprint / 2 from its centre
    touching = footprint * (1 / math.sqrt(2) - 0.5)
    if gap < touching - 1e-9:
        raise InductorError(f"gap_um = {gap:g} is under the {touching:.2f} um at which the IND markers of "
                            "neighbouring halves touch, so the halves overlap")

    # an underpass must end where the TopMetal1 stub out of a lead begins
    stub = qvco_layout.STUB
    reaches = {"core 1's underpass": abs(qvco_layout.CROSSING_CENTRE) + qvco_layout.UNDERPASS / 2 + stub,
               "core 2's dummy underpass": abs(qvco_layout.DUMMY_CENTRE) + qvco_layout.UNDERPASS / 2 + stub}
    name, reach = max(reaches.items(), key=lambda item: item[1])
    if gap < reach - 1e-9:
        raise InductorError(f"gap_um = {gap:g} is under the {reach:g} um from the centre that {name} and the "
                            f"{stub:g} um stub of a lead take")
    return gap


def return_offset(value, gap):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise InductorError(f"return_offset_um = {value!r} is not a finite number")
    if abs(value) >= gap:
        raise InductorError(f"return_offset_um = {value:g} puts the return under the IND marker of a "
                            f"neighbouring half, {gap:g} um from the centre")
    return float(value)


def lifted(sides, z_um):
    return np.concatenate([sides, np.full(sides.shape[:2] + (1,), float(z_um))], axis=2)


def reflected(sides, axis):
    image = sides.copy()
    image[:, :, axis] = -image[:, :, axis]
    return image


def polyline(corners, longest_um=LONGEST_PIECE_UM):
    """Sides from corner to corner, each cut into equal pieces no longer than longest_um."""
    corners = np.asarray(corners, dtype=float)
    sides = []
    for start, end in zip(corners[:-1], corners[1:]):
        length = float(np.linalg.norm(end - start))
        if length == 0:
            continue
        cuts = np.linspace(0.0, 1.0, math.ceil(length / longest_um) + 1)[:, None]
        marks = start + cuts * (end - start)
        sides.append(np.stack([marks[:-1], marks[1:]], axis=1))
    return np.concatenate(sides)


def spiral_geometry(geometry):
    try:
        turns, width, spacing, inner = geometry
    except (TypeError, ValueError):
        raise InductorError(f"geometry = {geometry!r} is not (turns, width_um, spacing_um, inner_um)") from None
    return inductor.geometry(turns, width, spacing, inner)


def point(value):
    try:
        x, y = value
    except (TypeError, ValueError):
        raise InductorError(f"centre_um = {value!r} is not an (x, y) pair") from None
    for coordinate in (x, y):
        if isinstance(coordinate, bool) or not isinstance(coordinate, numbers.Real) or not math.isfinite(coordinate):
            raise InductorError(f"centre_um = {value!r} is not an (x, y) pair of finite numbers")
    return float(x), float(y)


def point_count(points):
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or not 1 <= points <= MOST_POINTS:
        raise InductorError(f"points = {points!r} is not a whole number from 1 to {MOST_POINTS}")
    return int(points)


def filaments(name, sides):
    try:
        array = np.asarray(sides, dtype=float)
    except (TypeError, ValueError):
        raise InductorError(f"the {name} filaments are not an array of numbers") from None
    if array.ndim != 3 or array.shape[0] < 1 or array.shape[1] != 2 or array.shape[2] not in (2, 3):
        raise InductorError(f"the {name} filaments have the shape {array.shape}, not (sides, 2, 2 or 3)")
    if not np.isfinite(array).all():
        raise InductorError(f"the {name} filaments hold a coordinate that is not finite")
    if not (np.linalg.norm(array[:, 1] - array[:, 0], axis=-1) > 0).all():
        raise InductorError(f"the {name} filaments hold a side of zero length")
    return array
