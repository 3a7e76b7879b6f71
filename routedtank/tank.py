"""Small-signal half circuit of one core: the tank, C1 and C2, and the measured core admittances."""

import math
from dataclasses import dataclass, field

import numpy as np


class TankError(ValueError):
    """A half circuit that has no oscillating mode or cannot be solved."""


@dataclass
class HalfCircuit:
    """One side of a core in differential mode, in SI units.

    Node x is the source of the common-gate device and node o the output.
    core_g and core_c are the real part and the imaginary part over omega of
    the core's 2x2 admittance matrix (x, o), measured at the operating point.
    """
    inductance: float
    series_r: float
    c1: float
    c2: float
    c_out: float
    g_out: float
    core_g: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))
    core_c: np.ndarray = field(default_factory=lambda: np.zeros((2, 2)))

    def matrices(self, gain=1.0):
        capacitance = np.array([[self.c1 + self.c2, -self.c1], [-self.c1, self.c1 + self.c_out]])
        capacitance = capacitance + self.core_c
        conductance = np.array([[0.0, 0.0], [0.0, self.g_out]]) + gain * self.core_g
        return capacitance, conductance

    def modes(self, gain=1.0):
        """Eigenvalues (1/s) of the state (v_x, v_o, i_L); the core's conductances are scaled by gain."""
        capacitance, conductance = self.matrices(gain)
        try:
            inverse = np.linalg.inv(capacitance)
        except np.linalg.LinAlgError:
            raise TankError("the capacitance matrix of the half circuit is singular") from None
        system = np.zeros((3, 3))
        system[:2, :2] = -inverse @ conductance
        system[:2, 2] = -inverse @ np.array([0.0, 1.0])
        system[2, 1] = 1.0 / self.inductance
        system[2, 2] = -self.series_r / self.inductance
        return np.linalg.eigvals(system)

    def oscillation(self, gain=1.0):
        """(frequency in Hz, growth rate in 1/s) of the complex pair of modes.

        A half circuit without exactly one pair of complex modes has no tank
        mode to speak of and fails.
        """
        values = self.modes(gain)
        pair = [value for value in values if value.imag > 0]
        if len(pair) != 1:
            raise TankError(f"the half circuit has {len(pair)} oscillating modes, not one: {values}")
        return pair[0].imag / (2 * math.pi), pair[0].real

    def latches(self, gain=1.0):
        """True where a real mode grows, so that the core settles to one side instead of oscillating."""
        return any(value.imag == 0 and value.real > 0 for value in self.modes(gain))

    def loop_gain(self, steps=60):
        """How many times the core's conductances exceed those at which the growth rate is zero.

        Found by bisection of the scale in a fixed number of steps. A core that
        does not grow at its full conductances has a loop gain under 1, which
        is returned as found; one that still grows at a thousandth fails.
        """
        low, high = 1e-3, 1.0
        if self.oscillation(low)[1] > 0:
            raise TankError("the half circuit grows even with its core conductances at a thousandth")
        while self.oscillation(high)[1] <= 0:
            if high >= 1e3:
                raise TankError("the half circuit does not grow at a thousand times its core conductances")
            low, high = high, min(2 * high, 1e3)
        for _ in range(steps):
            middle = math.sqrt(low * high)
            if self.oscillation(middle)[1] > 0:
                high = middle
            else:
                low = middle
        return 1.0 / math.sqrt(low * high)


def resonance_capacitance(frequency, inductance):
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def series(first, second):
    return first * second / (first + second)


def tuning_range(frequencies):
    """Span over the centre of the span, in per cent, as the specification defines it."""
    frequencies = list(frequencies)
    if not frequencies or not all(math.isfinite(value) and value > 0 for value in frequencies):
        raise TankError(f"{frequencies} are not all frequencies")
    highest, lowest = max(frequencies), min(frequencies)
    return 100 * (highest - lowest) / ((highest + lowest) / 2)


def single_ended_peak(tail_current, resistance):
    """Peak at each output of a tail current fully switched into a tank resistance."""
    return 2 / math.pi * tail_current * resistance


def startup_time(growth, tank_capacitance, peak, temperature_c=27.0, tail_on=1e-9):
    """From the EN edge: the tail's turn-on and the growth from the kT/C level to the final peak."""
    if math.isnan(growth):
        raise TankError("a growth rate that is not a number")
    if growth <= 0:
        return math.inf
    boltzmann = 1.380649e-23
    start = math.sqrt(boltzmann * (temperature_c + 273.15) / tank_capacitance)
    return tail_on + math.log(peak / start) / growth


def static_phase_error_deg(frequency, lock_time, relative_offset):
    """The coupled pair's static phase error: omega0 tau times the relative frequency offset of its tanks."""
    return math.degrees(2 * math.pi * frequency * lock_time * relative_offset)


def lock_time(deg_per_percent, frequency):
    """The lock time constant implied by a static phase error per percent of tank capacitance offset.

    One percent of tank capacitance moves the frequency by half a percent, so
    the error is 360 f tau times 0.005, or 1.8 f tau degrees per percent.
    """
    return deg_per_percent / (1.8 * frequency)
