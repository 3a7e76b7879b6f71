"""Mutual inductance of two inductor3 spirals placed side by side.

Every ring is a current filament on its centreline, a regular octagon with
its flats on x and y and a width across flats of the ring's inner diameter
plus the ring width. M comes from Neumann's formula,

    M = mu0 / (4 pi) sum over side pairs of the double integral of dl1 . dl2 / |r1 - r2|,

with each straight side integrated by Gauss-Legendre quadrature at a fixed
number of points. Both spirals lie in one plane, the second one
centre_spacing_um to the right of the first.

The PCell's path from LA to LB runs clockwise (seen from above) round every
ring, and M is signed for that current in both spirals. Two spirals placed
alike give a negative M, and a second spiral mirrored about a vertical line
runs anticlockwise and gives a positive M of the same size.
"""

import math
import numbers

import numpy as np

from routedtank import inductor
from routedtank.inductor import InductorError

# Gauss-Legendre points per side
POINTS = 16
MOST_POINTS = 64
SIDES = 8
NH_PER_UM = inductor.MU0 / (4 * math.pi) * 1e-6 * 1e9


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
