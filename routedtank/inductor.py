"""Inductance model of the kit's inductor3 spiral.

The model is the current-sheet expression of Mohan, Hershenson, Boyd and Lee,
"Simple accurate expressions for planar spiral inductances" (IEEE JSSC, 1999),
with the coefficients of the octagonal spiral.

    L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

Here d_avg = (d_out + d_in) / 2 and rho = (d_out - d_in) / (d_out + d_in),
with both diameters across flats. The series loss is 1 Ohm per nH, as in
Section III of "A Colpitts CMOS Quadrature VCO Using Direct Connection of
Substrates for Coupling".

The arguments are those of the kit's inductor3 PCell, as its drawing code
(inductors_code.py) uses them.

| Argument | inductor3 | Drawn meaning |
|---|---|---|
| turns | nr_r | number of TopMetal2 rings, each a regular octagon. The path from LA to LB runs once round every ring, so n = nr_r. |
| width_um | w | width of every ring |
| spacing_um | s | gap between rings. The PCell adds 0.01 um to every ring step, so the drawn gap is s + 0.01 um. |
| inner_um | d | inner edge of the innermost ring, across flats (across corners is 1.082 times larger) |

The PCell silently raises d to its own minimum for w, s and nr_r, so a
smaller d is refused here. inductor3 needs two rings or more. The kit's
inductor2 is drawn by the same code with one ring or more, so the same
expression serves both.
"""

import math
import numbers

MU0 = 4e-7 * math.pi
# c1 to c4 of the octagonal spiral
OCTAGON = (1.07, 2.29, 0.0, 0.19)
OHM_PER_NH = 1.0
# TopMetal2 sheet resistance of the kit's res_extraction.lvs
TOPMETAL2_OHM_PER_SQUARE = 0.011
RING_STEP_EXTRA_UM = 0.01
# reach of the IND marker and the fill blocks beyond the outermost ring
MARKER_MARGIN_UM = 30.0
# rule minima of the PCell (Wmin, Smin)
SMALLEST_WIDTH_UM = 2.0
SMALLEST_SPACING_UM = 2.1
# PCell grid of the minimum diameter
GRID_UM = 0.005
LARGEST_INNER_UM = 400.0
BISECTION_STEPS = 60
# area of a regular octagon over the square of its width across flats
OCTAGON_AREA = 2 * (math.sqrt(2) - 1)
# the coil of the inductor2 model, which K elements of a bench name
COIL = "Lcoil"


class InductorError(ValueError):
    """A geometry or target that the model cannot take."""


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise InductorError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise InductorError(f"{name} = {value!r} is not a positive number")
    return float(value)


def whole_turns(turns):
    if isinstance(turns, bool) or not isinstance(turns, numbers.Integral) or turns < 1:
        raise InductorError(f"turns = {turns!r} is not a whole number of rings, 1 or more")
    return int(turns)


def grid_fix(value_um):
    return math.floor(value_um / GRID_UM + 0.001) * GRID_UM


def minimum_inner_um(turns, width_um, spacing_um):
    """The PCell's smallest inner diameter d (um) for these rings (utility_functions.inductor_minD)."""
    turns = whole_turns(turns)
    width = positive("width_um", width_um)
    spacing = positive("spacing_um", spacing_um)
    root2 = math.sqrt(2)
    cross = grid_fix(width / root2 + spacing / 2) + grid_fix(spacing * 0.4143)
    if turns == 1:
        return grid_fix((spacing + 2 * width) * (1 + root2) / 2 + 0.02) * 2
    if turns == 2:
        return grid_fix((cross + 0.02 + width) * 2 * (1 + root2) + 0.01)
    return grid_fix((cross * 2 + 2 * spacing + 4 * width) * (1 + root2))


def geometry(turns, width_um, spacing_um, inner_um):
    turns = whole_turns(turns)
    width = positive("width_um", width_um)
    spacing = positive("spacing_um", spacing_um)
    inner = positive("inner_um", inner_um)
    if width < SMALLEST_WIDTH_UM:
        raise InductorError(f"width_um = {width:g} is under the kit's {SMALLEST_WIDTH_UM:g} um")
    if spacing < SMALLEST_SPACING_UM:
        raise InductorError(f"spacing_um = {spacing:g} is under the kit's {SMALLEST_SPACING_UM:g} um")
    smallest = minimum_inner_um(turns, width, spacing)
    if inner < smallest - 1e-9:
        raise InductorError(f"inner_um = {inner:g} is under the PCell's {smallest:g} um for {turns} turns "
                            f"of {width:g} um at {spacing:g} um, which it would draw instead")
    return turns, width, spacing, inner


def ring_inner_diameters_um(turns, width_um, spacing_um, inner_um):
    turns, width, spacing, inner = geometry(turns, width_um, spacing_um, inner_um)
    return [inner + 2 * ring * (width + spacing + RING_STEP_EXTRA_UM) for ring in range(turns)]


def outer_diameter_um(turns, width_um, spacing_um, inner_um):
    """Outer edge of the outermost ring across flats (um)."""
    return ring_inner_diameters_um(turns, width_um, spacing_um, inner_um)[-1] + 2 * float(width_um)


def footprint_um(turns, width_um, spacing_um, inner_um):
    """Width of the IND marker octagon across flats (um), the spiral's keep-out."""
    return outer_diameter_um(turns, width_um, spacing_um, inner_um) + 2 * (MARKER_MARGIN_UM + RING_STEP_EXTRA_UM)


def footprint_area_um2(turns, width_um, spacing_um, inner_um):
    """Area of the IND marker octagon (um^2)."""
    return OCTAGON_AREA * footprint_um(turns, width_um, spacing_um, inner_um) ** 2


def metal_area_um2(turns, width_um, spacing_um, inner_um):
    """Area of the rings as closed octagonal bands (um^2), without leads, crossings or the centre tap."""
    inners = ring_inner_diameters_um(turns, width_um, spacing_um, inner_um)
    width = float(width_um)
    return sum(OCTAGON_AREA * ((inner + 2 * width) ** 2 - inner ** 2) for inner in inners)


def ring_resistance_ohm(turns, width_um, spacing_um, inner_um):
    """DC resistance of the rings on TopMetal2 (Ohm), without leads, underpasses, vias or skin effect."""
    squares = metal_area_um2(turns, width_um, spacing_um, inner_um) / float(width_um) ** 2
    return TOPMETAL2_OHM_PER_SQUARE * squares


def inductance_nh(turns, width_um, spacing_um, inner_um):
    """Inductance from LA to LB (nH), by the current-sheet expression."""
    turns, _, _, inner = geometry(turns, width_um, spacing_um, inner_um)
    outer = outer_diameter_um(turns, width_um, spacing_um, inner_um)
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    c1, c2, c3, c4 = OCTAGON
    henry = MU0 * turns ** 2 * average * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)
    return henry * 1e9


def series_resistance_ohm(inductance_nh):
    """Series loss (Ohm) at 1 Ohm per nH."""
    return OHM_PER_NH * positive("inductance_nh", inductance_nh)


def inner_for_inductance(target_nh, turns, width_um, spacing_um, largest_inner_um=LARGEST_INNER_UM):
    """Inner diameter d (um, on the PCell's 0.01 um grid of d) that gives target_nh from LA to LB.

    The search runs over d from the PCell's minimum to largest_inner_um, where
    the inductance rises with d, in a fixed number of bisection steps.
    """
    target = positive("target_nh", target_nh)
    largest = positive("largest_inner_um", largest_inner_um)
    smallest = minimum_inner_um(turns, width_um, spacing_um)
    if largest <= smallest:
        raise InductorError(f"largest_inner_um = {largest:g} is not above the PCell's minimum of {smallest:g} um")
    low = inductance_nh(turns, width_um, spacing_um, smallest)
    high = inductance_nh(turns, width_um, spacing_um, largest)
    if not low <= target <= high:
        raise InductorError(f"{target:g} nH is out of reach for {turns} turns of {width_um:g} um at {spacing_um:g} um: "
                            f"d from {smallest:g} to {largest:g} um gives {low:.4g} to {high:.4g} nH")

    lower, upper = smallest, largest
    for _ in range(BISECTION_STEPS):
        middle = (lower + upper) / 2
        if inductance_nh(turns, width_um, spacing_um, middle) < target:
            lower = middle
        else:
            upper = middle
    return max(round((lower + upper) / 2, 2), smallest)


def sheet_lines():
    """The .param lines of the current-sheet inductance (ltotal) and its loss (rtotal) in w, s, d and nr_r."""
    c1, c2, c3, c4 = OCTAGON
    return (f".param step = {{w + s + {RING_STEP_EXTRA_UM:g}u}}\n"
            ".param dout = {d + 2 * (nr_r - 1) * step + 2 * w}\n"
            ".param davg = {(dout + d) / 2}\n"
            ".param rho = {(dout - d) / (dout + d)}\n"
            f".param ltotal = {{{MU0!r} * nr_r * nr_r * davg * {c1:g} / 2 "
            f"* (ln({c2:g} / rho) + {c3:g} * rho + {c4:g} * rho * rho)}}\n"
            f".param rtotal = {{ltotal * {OHM_PER_NH:g}e9}}\n")


def spice_model(turns, width_um, spacing_um, inner_um):
    """The project's SPICE model of inductor3, named as the kit's device.

    L comes from the current-sheet expression, written in the subcircuit's
    own parameters so that any drawn geometry gets its own value, and the
    series loss is 1 Ohm per nH. Each half from an end to the centre tap
    carries half of L and half of the loss. The halves are not coupled, so
    the model holds for the differential mode only. The defaults are the
    given geometry, checked here against the PCell's limits.

    The pins are those of the kit's symbol and LVS deck, in their order: LA,
    the centre tap LC, LB and the substrate B. Nothing of the model sits on
    B; the spiral's capacitance to the substrate comes from extraction.
    """
    turns, width, spacing, inner = geometry(turns, width_um, spacing_um, inner_um)
    return (
        ".subckt inductor3 LA LC LB B "
        f"w={width:g}u s={spacing:g}u d={inner:g}u nr_r={turns}\n"
        + sheet_lines() +
        "La LA na {ltotal / 2}\n"
        "Ra na LC {rtotal / 2}\n"
        "Lb LB nb {ltotal / 2}\n"
        "Rb nb LC {rtotal / 2}\n"
        ".ends inductor3\n")


def spice_model2(turns, width_um, spacing_um, inner_um):
    """The project's SPICE model of inductor2, named as the kit's device.

    The coil carries L of the current-sheet expression and 1 Ohm per nH of
    series loss, written in the subcircuit's own parameters as in the
    inductor3 model. The coil is the element Lcoil, so that a bench can
    couple the coils of two instances with a K element that names them by
    their flattened names (L.xdut.xl1n.Lcoil).

    Two instance parameters add the share of the drawn connection that
    leads to the half's series neighbour, which Magic does not extract: lext
    (H) in series with the coil, and rext (Ohm) added to its loss. Both
    default to 0. The kit's LVS deck reads only w, s, d and nr_r, so an
    instance with lext and rext is still matched as an inductor2 of its
    geometry. The connection is drawn metal, so it reaches the simulation
    this way rather than as an ideal inductor in the schematic, which LVS
    would refuse.

    The pins are those of the kit's LVS deck, in its order: LA, LB and the
    substrate B. Nothing of the model sits on B.
    """
    turns, width, spacing, inner = geometry(turns, width_um, spacing_um, inner_um)
    return (
        ".subckt inductor2 LA LB B "
        f"w={width:g}u s={spacing:g}u d={inner:g}u nr_r={turns} lext=0 rext=0\n"
        + sheet_lines() +
        f"{COIL} LA na {{ltotal}}\n"
        "Lext na nb {lext}\n"
        "R nb LB {rtotal + rext}\n"
        ".ends inductor2\n")
