"""Figures of the QVCO's tran and tune benches from the waveforms that ngspice wrote with wrdata.

    python3 -m routedtank.measure tran [--waveforms PATH] [--manifest PATH]
    python3 -m routedtank.measure tune [--waveforms PATH]
    python3 -m routedtank.measure phase FILE [--step-ns 5]

tran and tune read tran.txt and tune.txt in $SIGNOFF_DIR unless --waveforms
names the file. Every figure is printed as 'name = number'. A figure that
cannot be decided is left out and its reason goes to stderr, while the
figures that could be decided are still printed. The exit code is 1 only
where no figure could be decided, because signoff voids every figure of a
run whose post script fails, and a left-out figure already fails its row.
"""

import argparse
import json
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MANIFEST = ROOT / "build" / "manifest" / "qvco.json"
TRAN_COLUMNS = ("en", "vtune", "vdd", "idd", "ip", "in", "qp", "qn")
TUNE_COLUMNS = ("vtune", "ip", "in", "qp", "qn")
MIN_ROWS = 100

# oscillation and start-up
WINDOW_CYCLES = 32
MIN_AMPLITUDE_V = 10e-3
SETTLED_SHARE = 0.9
# mean cycle peak of the window's last quarter against its first quarter
GROWTH_LIMIT = 0.01
# a crossing counts only after the signal has fallen this share of its
# late peak below zero, so that chatter near zero is not taken for cycles
HYSTERESIS = 0.05
# largest distance of a crossing from its fitted line, in periods; more
# means a missed or extra crossing
CROSSING_RESIDUAL = 0.1
MIN_POINTS_PER_CYCLE = 20
RESAMPLE_POINTS = 64

# settled window
FFT_AGREEMENT_DEG = 0.5
FREQUENCY_LIMIT = 1e-4

# lock time constant
BLOCK_CYCLES = 8
MIN_FIT_BLOCKS = 12
FIT_BLOCK_CYCLES = 4
# tau in spans of the fitted stretch; past a few spans an exponential is a line,
# whose slope a fit would read from the crossings' noise and extrapolate
FIT_TAU_RANGE = (0.01, 3.0)
FIT_TAU_POINTS = 121
FIT_REFINE_POINTS = 41
PROFILE_F = 4.0
FIT_FLOOR_DEG = 1e-3
FIT_RESIDUAL_DEG = 0.2
FIT_UNCERTAINTY_DEG = 0.2
# a phase that overshoots quadrature a little is still settling
LEAVING_LIMIT_DEG = 1.0
# share of the extrapolated movement taken as the model's error; against 150 ns
# runs, fits stopped at 30 and 40 ns missed the settled phase by up to 0.9 of it
FIT_EXTRAPOLATION_SHARE = 1.0
MOVING_SIGMAS = 10.0
MIN_MOVING_BLOCKS = 3
PHASE_FLOOR_DEG = 1e-6

# tune
TUNE_LEVELS = tuple(round(0.2 * k, 1) for k in range(7))
LEVEL_TOLERANCE_V = 1e-3
STEP_CYCLES = 20
TUNE_FREQUENCY_LIMIT = 1e-3


class MeasureError(ValueError):
    """Waveforms, a manifest or a record from which a figure cannot be decided."""


@dataclass
class Report:
    """Figures by name, in print order, and the reasons (by check) for those left out."""
    figures: dict = field(default_factory=dict)
    problems: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Line:
    """Least-squares line t_k = start + k period through rising crossings, in s."""
    start: float
    period: float

    def cycles_at(self, time):
        return (time - self.start) / self.period


@dataclass(frozen=True)
class Output:
    """One differential output over the record and the window at its end."""
    name: str
    crossings: np.ndarray
    # largest |v| of cycle k, between crossings k and k + 1 (V)
    peaks: np.ndarray
    settled_v: float
    # start of the first cycle after which every peak stays at 90 % of settled_v or above (s)
    settled_from: float
    window: np.ndarray
    line: Line
    # mean cycle peak of the window's last quarter over its first quarter, less one
    change: float

    @property
    def settled(self):
        return abs(self.change) <= GROWTH_LIMIT and self.settled_from <= self.window[0]


# reading

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveforms(path, columns=()):
    """The columns of a wrdata table by lower-case name, as float arrays (time in s).

    columns lists names that must be present besides time. Note that wrdata
    writes 9 significant digits by default, and ngspice-45 ends a transient
    with a step of about 1e-21 s, so its last two rows print the same time
    and are refused here. The decks set numdgt=15 before wrdata.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header_number, names = lines[0]
    names = [name.lower() for name in names]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path}:{header_number}: no header of column names")
    if names[0] != "time":
        raise MeasureError(f"{path}:{header_number}: the first column is {names[0]}, not time")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}:{header_number}: columns named twice: {', '.join(repeated)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}:{header_number}: no column {', '.join(missing)}")

    rows = lines[1:]
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} values in a row of {len(names)} columns")
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} needed")
    try:
        values = np.array([token for _, tokens in rows for token in tokens], dtype=float)
    except ValueError:
        for number, tokens in rows:
            for token in tokens:
                if not is_number(token):
                    raise MeasureError(f"{path}:{number}: {token} is not a number") from None
        raise
    values = values.reshape(len(rows), len(names))

    bad = np.flatnonzero(~np.isfinite(values).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0]][0]}: a value is not a finite number")
    bad = np.flatnonzero(np.diff(values[:, 0]) <= 0)
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0] + 1][0]}: time does not rise")
    return {name: values[:, k] for k, name in enumerate(names)}


def read_manifest(path):
    """The QVCO's manifest, with its gates, wells, drains and optional columns checked for shape.

    columns, where given, maps a net to the name of its column in the
    waveforms, for nets whose own name cannot be a vector in ngspice.
    """
    path = Path(path)
    try:
        manifest = json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    if not isinstance(manifest, dict):
        raise MeasureError(f"{path}: not a JSON object")
    missing = [key for key in ("gates", "wells", "drains") if key not in manifest]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")

    def text(value):
        return isinstance(value, str) and value != ""

    gates, wells, drains = manifest["gates"], manifest["wells"], manifest["drains"]
    if not isinstance(gates, list) or not gates or not all(
            isinstance(entry, dict) and text(entry.get("device")) and text(entry.get("gate"))
            and isinstance(entry.get("others"), list) and entry["others"]
            and all(text(net) for net in entry["others"]) for entry in gates):
        raise MeasureError(f"{path}: gates must be a list of device, gate and others")
    if not isinstance(wells, list) or not wells or not all(text(net) for net in wells):
        raise MeasureError(f"{path}: wells must be a list of net names")
    if not isinstance(drains, list) or not drains or not all(
            isinstance(entry, dict) and all(text(entry.get(key)) for key in ("device", "drain", "well"))
            for entry in drains):
        raise MeasureError(f"{path}: drains must be a list of device, drain and well")
    columns = manifest.get("columns", {})
    if not isinstance(columns, dict) or not all(text(net) and text(name) for net, name in columns.items()):
        raise MeasureError(f"{path}: columns must map net names to column names")
    return manifest


def require(waveforms, columns):
    missing = [name for name in ("time", *columns) if name not in waveforms]
    if missing:
        raise MeasureError(f"no column {', '.join(missing)} in the waveforms")


def voltage(waveforms, net, columns):
    net = net.lower()
    if net == "vss":
        return np.zeros_like(waveforms["time"])
    name = columns.get(net, net).lower()
    if name == "time" or name not in waveforms:
        raise MeasureError(f"net {net} of the manifest has no column {name} in the waveforms")
    return waveforms[name]


# crossings and fits

def wrap(degrees):
    """An angle in degrees wrapped into (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def rising_crossings(time, signal, hysteresis=0.0):
    """Times (s) at which signal rises through zero, interpolated linearly between samples.

    After one crossing the next counts only once the signal has been below
    -hysteresis.
    """
    below = signal < 0
    candidates = np.flatnonzero(below[:-1] & ~below[1:])
    armed = np.flatnonzero(signal < -hysteresis)
    latest = np.searchsorted(armed, candidates, side="right") - 1
    kept = []
    previous = -1
    for index, position in zip(candidates.tolist(), latest.tolist()):
        if position >= 0 and armed[position] > previous:
            kept.append(index)
            previous = index
    kept = np.array(kept, dtype=int)
    if not kept.size:
        return np.array([])
    before, after = signal[kept], signal[kept + 1]
    return time[kept] + (time[kept + 1] - time[kept]) * (-before) / (after - before)


def late_hysteresis(time, signal):
    late = time >= time[-1] - (time[-1] - time[0]) / 4
    return HYSTERESIS * float(np.max(np.abs(signal[late])))


def fit_line(crossings, name):
    """The line through consecutive crossings. Too few, or one far off the line, fails."""
    if len(crossings) < 3:
        raise MeasureError(f"{name}: {len(crossings)} rising crossings, too few for a period")
    index = np.arange(len(crossings), dtype=float)
    index_offset = index - index.mean()
    period = float(index_offset @ (crossings - crossings.mean()) / (index_offset @ index_offset))
    start = float(crossings.mean() - period * index.mean())
    residual = np.max(np.abs(crossings - start - period * index)) / period
    if not period > 0 or residual > CROSSING_RESIDUAL:
        raise MeasureError(f"{name}: the rising crossings are {residual:.3g} periods off a line; "
                           "a crossing is missing or extra")
    return Line(start, period)


def between(crossings, start, stop):
    return crossings[(crossings >= start) & (crossings <= stop)]


def phase_between(line_i, line_q, time):
    """Q-to-I phase (deg) of two crossing lines at time, positive where Q leads."""
    return wrap(360.0 * (line_q.cycles_at(time) - line_i.cycles_at(time)))


def fundamental(time, signal, start, stop, period, reference):
    """Complex amplitude (V) of signal at 1/period, its angle that of a cosine at time reference.

    The signal is resampled uniformly over the whole periods from start that
    end by stop.
    """
    cycles = math.floor((stop - start) / period + 1e-6)
    while cycles > 0 and start + cycles * period > time[-1]:
        cycles -= 1
    if cycles < 1:
        raise MeasureError("no whole period to take a fundamental over")
    turns = np.arange(cycles * RESAMPLE_POINTS) / RESAMPLE_POINTS
    values = np.interp(start + turns * period, time, signal)
    amplitude = 2.0 * np.mean(values * np.exp(-2j * np.pi * turns))
    return amplitude * np.exp(2j * np.pi * (reference - start) / period)


def mean_between(time, values, start, stop):
    """Time average of values from start to stop, trapezoidal over the samples between them."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    points = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(points, times) / (stop - start))


def cycle_peaks(time, signal, crossings):
    edges = np.searchsorted(time, crossings)
    magnitude = np.abs(signal)
    return np.array([magnitude[first:last + 1].max() for first, last in zip(edges[:-1], edges[1:])])


def output(name, time, signal, span=None):
    """One output's crossings, cycle peaks, settling and window fit.

    span is the window (s). Without it the window is the last WINDOW_CYCLES
    cycles of this output. An envelope that still moves is recorded in the
    Output's change, not refused here, so that the phase can still be read.
    """
    crossings = rising_crossings(time, signal, late_hysteresis(time, signal))
    if span is None:
        if len(crossings) < WINDOW_CYCLES + 1:
            raise MeasureError(f"{name} does not oscillate: {len(crossings)} rising crossings, "
                               f"{WINDOW_CYCLES + 1} needed")
        span = (crossings[-WINDOW_CYCLES - 1], crossings[-1])
    inside = np.flatnonzero((crossings >= span[0]) & (crossings <= span[1]))
    if len(inside) < WINDOW_CYCLES // 2 + 1:
        raise MeasureError(f"{name} does not oscillate: {len(inside)} rising crossings in the window")

    peaks = cycle_peaks(time, signal, crossings)
    window_peaks = peaks[inside[0]:inside[-1]]
    settled = float(window_peaks.mean())
    if settled < MIN_AMPLITUDE_V:
        raise MeasureError(f"{name} does not oscillate: settled peak {1e3 * settled:.3g} mV, "
                           f"under {1e3 * MIN_AMPLITUDE_V:g} mV")
    quarter = len(window_peaks) // 4
    change = float(window_peaks[-quarter:].mean() / window_peaks[:quarter].mean() - 1)

    low = np.flatnonzero(peaks < SETTLED_SHARE * settled)
    first_settled = int(low[-1]) + 1 if low.size else 0
    return Output(name, crossings, peaks, settled, float(crossings[first_settled]), crossings[inside],
                  fit_line(crossings[inside], name), change)


def oscillation(time, i_diff, q_diff):
    """The I and Q outputs over the window of the last WINDOW_CYCLES I cycles."""
    i_output = output("I", time, i_diff)
    q_output = output("Q", time, q_diff, (i_output.window[0], i_output.window[-1]))
    return i_output, q_output


def envelope_problem(outputs):
    """Why the window is not yet in steady oscillation, or an empty string."""
    for item in outputs:
        if abs(item.change) > GROWTH_LIMIT:
            return (f"{item.name} has not settled: its cycle peak changes by {100 * item.change:+.3g} % "
                    f"across the window, over {100 * GROWTH_LIMIT:g} %")
        if item.settled_from > item.window[0]:
            return f"{item.name}: start-up ends inside the window, at {1e9 * item.settled_from:.4g} ns"
    return ""


# phase track and lock

def phase_track(time, i_diff, q_diff):
    """Times (s) of the Q crossings and the Q-to-I phase (deg) at each, unwrapped.

    Each phase is the share of the I period, between the I crossings on
    either side, by which the Q crossing comes before the next I crossing.
    The track is shifted by whole turns so that its last point lies in
    (-180, 180].
    """
    i_crossings = rising_crossings(time, i_diff, late_hysteresis(time, i_diff))
    q_crossings = rising_crossings(time, q_diff, late_hysteresis(time, q_diff))
    following = np.searchsorted(i_crossings, q_crossings, side="right")
    inside = (following >= 1) & (following < len(i_crossings))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few Q crossings between I crossings for a phase track")
    times = q_crossings[inside]
    following = following[inside]
    following_time, preceding_time = i_crossings[following], i_crossings[following - 1]
    phases = np.unwrap(360.0 * (following_time - times) / (following_time - preceding_time), period=360.0)
    return times, phases + (wrap(phases[-1]) - phases[-1])


def lock_time_constant(times, phases, span=None):
    """Time constant (s) of the phase's approach to its final value.

    The track is cut into blocks of BLOCK_CYCLES points, and the rate between
    the means of neighbouring blocks is kept where it stands MOVING_SIGMAS
    times above its noise. ln|rate| is fitted over the latter half of the
    longest run of such rates of one sign, and tau is minus the inverse of
    its slope (infinite where the rate does not fall).
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if len(times) != len(phases) or len(times) < 3:
        raise MeasureError(f"a phase track of {len(times)} points cannot give a lock time constant")
    if span is None:
        span = times[-1] - times[0]

    # noise of one point of the track, from its second differences
    noise = max(1.4826 * float(np.median(np.abs(np.diff(phases, 2)))) / math.sqrt(6), PHASE_FLOOR_DEG)
    blocks = len(times) // BLOCK_CYCLES
    block_times = times[:blocks * BLOCK_CYCLES].reshape(blocks, BLOCK_CYCLES).mean(axis=1)
    block_phases = phases[:blocks * BLOCK_CYCLES].reshape(blocks, BLOCK_CYCLES).mean(axis=1)
    rates = np.diff(block_phases) / np.diff(block_times)
    rate_times = (block_times[1:] + block_times[:-1]) / 2
    rate_noise = noise * math.sqrt(2 / BLOCK_CYCLES) / np.diff(block_times)
    sign = np.where(np.abs(rates) > MOVING_SIGMAS * rate_noise, np.sign(rates), 0)

    best, run_start = (0, 0), 0
    for k in range(1, len(sign) + 1):
        if k == len(sign) or sign[k] != sign[run_start]:
            if sign[run_start] != 0 and k - run_start > best[1] - best[0]:
                best = (run_start, k)
            run_start = k
    if best[1] - best[0] < MIN_MOVING_BLOCKS:
        # the phase never moves measurably after start-up; the whole settled
        # part of the run is taken as tau, which overstates the remaining
        # movement and so refuses rather than passes a doubtful window
        return float(span)
    # the latter half of the run only, because a fast first approach can hide
    # a slow mode that sets the movement still to come
    first = max(best[0], best[1] - max(MIN_MOVING_BLOCKS, (best[1] - best[0]) // 2))
    chosen = slice(first, best[1])
    slope = np.polyfit(rate_times[chosen] - rate_times[chosen].mean(), np.log(np.abs(rates[chosen])), 1)[0]
    return -1.0 / slope if slope < 0 else math.inf


@dataclass(frozen=True)
class Settling:
    """Exponential fit phi(t) = settled + amplitude exp(-(t - start_time) / tau) of a phase track (deg, s)."""
    settled: float
    amplitude: float
    tau: float
    # rms of the latter half's block means about its fit
    residual: float
    # half the spread of the settled phase over every tau that the blocks allow
    uncertainty: float
    start_time: float
    end_time: float
    start: float
    end: float

    def at(self, time):
        return self.settled + self.amplitude * math.exp(-(time - self.start_time) / self.tau)

    @property
    def remaining(self):
        """Movement (deg) still to come after the end of the track."""
        return abs(self.at(self.end_time) - self.settled)


def block_means(times, phases, size=FIT_BLOCK_CYCLES):
    blocks = len(times) // size
    if blocks < MIN_FIT_BLOCKS:
        raise MeasureError(f"a phase track of {len(times)} points gives {blocks} blocks of {size}, "
                           f"at least {MIN_FIT_BLOCKS} needed for a settling fit")
    # the blocks end at the last point, so that the end of the track is never dropped
    cut = len(times) - blocks * size
    return (np.asarray(times[cut:], dtype=float).reshape(blocks, size).mean(axis=1),
            np.asarray(phases[cut:], dtype=float).reshape(blocks, size).mean(axis=1))


def exponential_fits(block_times, block_phases, taus):
    """(squared residual, settled, amplitude, tau) of the linear fit at each tau."""
    start_time = block_times[0]
    fits = []
    for tau in taus:
        basis = np.column_stack((np.ones_like(block_times), np.exp(-(block_times - start_time) / tau)))
        coefficients, *_ = np.linalg.lstsq(basis, block_phases, rcond=None)
        squared = float(np.sum((basis @ coefficients - block_phases) ** 2))
        fits.append((squared, float(coefficients[0]), float(coefficients[1]), float(tau)))
    return fits


def fit_blocks(block_times, block_phases, noise):
    """(best fit, half the spread of the settled phase within the profile bound) over one stretch of blocks."""
    span = float(block_times[-1] - block_times[0])
    taus = span * np.logspace(math.log10(FIT_TAU_RANGE[0]), math.log10(FIT_TAU_RANGE[1]), FIT_TAU_POINTS)
    fits = exponential_fits(block_times, block_phases, taus)
    index = min(range(len(fits)), key=lambda k: fits[k][0])
    # refine tau between the neighbouring grid points
    low, high = taus[max(index - 1, 0)], taus[min(index + 1, len(taus) - 1)]
    fits += exponential_fits(block_times, block_phases, np.geomspace(low, high, FIT_REFINE_POINTS))
    best = min(fits)
    # profile bound for one parameter at about 95 %, with the track's own
    # noise as a floor so that a fit at the simulator's rounding is not overtrusted
    count = len(block_times)
    bound = best[0] * (1 + PROFILE_F / (count - 3)) + PROFILE_F * noise ** 2
    allowed = [fit[1] for fit in fits if fit[0] <= bound]
    return best, (max(allowed) - min(allowed)) / 2


def settling_fit(times, phases):
    """The Settling of a phase track, fitted to its means over blocks of FIT_BLOCK_CYCLES points.

    For each tau on a logarithmic grid the settled phase and the amplitude
    are a linear least-squares fit. The settled phase is that of the latter
    half of the track, because a fast first approach can hide a slow mode.
    Its uncertainty is the largest of three: half the spread of the settled
    phase over the taus whose residual lies within the profile bound, half
    its largest distance from the fits of the whole track and of its last
    third, and a share of the movement that the fit extrapolates beyond the
    end of the track.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if times.shape != phases.shape or times.ndim != 1:
        raise MeasureError("a phase track needs as many times as phases")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(phases))):
        raise MeasureError("a phase track holds a value that is not a finite number")
    block_times, block_phases = block_means(times, phases)
    if np.any(np.diff(block_times) <= 0):
        raise MeasureError("the times of a phase track do not rise")
    # noise of one block mean, from the track's second differences
    noise = max(1.4826 * float(np.median(np.abs(np.diff(phases, 2)))) / math.sqrt(6 * FIT_BLOCK_CYCLES),
                FIT_FLOOR_DEG)

    whole, _ = fit_blocks(block_times, block_phases, noise)
    half = len(block_times) // 2
    latter, latter_spread = fit_blocks(block_times[half:], block_phases[half:], noise)
    third = len(block_times) - max(len(block_times) // 3, MIN_FIT_BLOCKS // 2)
    last, _ = fit_blocks(block_times[third:], block_phases[third:], noise)
    squared, settled, amplitude, tau = latter
    start_time, end_time = float(block_times[half]), float(block_times[-1])
    remaining = abs(amplitude) * math.exp(-(end_time - start_time) / tau)
    spread = max(abs(settled - whole[1]), abs(settled - last[1]))
    uncertainty = max(latter_spread, spread / 2, FIT_EXTRAPOLATION_SHARE * remaining)
    return Settling(settled=settled, amplitude=amplitude, tau=tau,
                    residual=math.sqrt(squared / (len(block_times) - half)),
                    uncertainty=uncertainty, start_time=start_time, end_time=end_time,
                    start=float(block_phases[0]), end=float(block_phases[-1]))


def undecided(settling):
    """The reasons (by check) why a settling fit decides no settled phase, empty where it does."""
    problems = {}
    if not settling.residual <= FIT_RESIDUAL_DEG:
        problems["residual"] = (f"the phase track lies {settling.residual:.3g} deg rms off its settling fit, "
                                f"over {FIT_RESIDUAL_DEG:g} deg")
    if not settling.uncertainty <= FIT_UNCERTAINTY_DEG:
        problems["uncertainty"] = (f"the settled phase {wrap(settling.settled):.4g} deg is uncertain by "
                                   f"{settling.uncertainty:.3g} deg, over {FIT_UNCERTAINTY_DEG:g} deg")
    start_error = abs(abs(wrap(settling.start)) - 90.0)
    end_error = abs(abs(wrap(settling.end)) - 90.0)
    if end_error > start_error + LEAVING_LIMIT_DEG:
        problems["leaving"] = (f"the phase moves away from quadrature, from {settling.start:.4g} to "
                               f"{settling.end:.4g} deg")
    return problems


# benches

def settled_phase(time, i_diff, q_diff, settled_from, line_i, line_q, centre):
    """(Settling or None, problems by check) of the phase after start-up.

    The I and Q frequencies of the window must differ by no more than the
    rate of the fitted approach accounts for, so that a window whose phase
    moves other than the fit says is refused.
    """
    after = time >= settled_from
    try:
        fit = settling_fit(*phase_track(time[after], i_diff[after], q_diff[after]))
    except MeasureError as error:
        return None, {"track": f"the phase after start-up cannot be fitted: {error}"}
    problems = undecided(fit)
    frequency_i, frequency_q = 1 / line_i.period, 1 / line_q.period
    rate_hz = -fit.amplitude / fit.tau * math.exp(-(centre - fit.start_time) / fit.tau) / 360.0
    offset = (frequency_q - frequency_i - rate_hz) / ((frequency_i + frequency_q) / 2)
    if abs(offset) > FREQUENCY_LIMIT:
        problems["frequency"] = (f"the Q frequency is {100 * offset:+.3g} % off the I frequency beyond the fitted "
                                 f"approach, over {100 * FREQUENCY_LIMIT:g} %; the cores have not locked")
    return fit, problems


@dataclass(frozen=True)
class Quadrature:
    """The Q-to-I phase of a record: the outputs, their window and the settling fit after start-up.

    q_output and fit are None for a beat, whose Q crossings leave a line.
    problems holds the reasons (by check) why no settled phase is decided.
    """
    i_output: Output
    q_output: Output = None
    window: np.ndarray = None
    i_fundamental: complex = 0j
    q_fundamental: complex = 0j
    phase: float = math.nan
    fit: Settling = None
    problems: dict = field(default_factory=dict)

    @property
    def decided(self):
        return not self.problems

    @property
    def final(self):
        """True where a longer run cannot decide the phase: the cores beat or the phase leaves quadrature."""
        return "beat" in self.problems or "leaving" in self.problems


def quadrature(time, i_diff, q_diff):
    """The Quadrature of a record. An unreadable waveform, or crossings and fundamentals apart, fails."""
    i_output = output("I", time, i_diff)
    try:
        q_output = output("Q", time, q_diff, (i_output.window[0], i_output.window[-1]))
    except MeasureError as error:
        # Q oscillates but its crossings wander off a line: a beat of cores that have not locked
        if not str(error).startswith("Q: the rising crossings"):
            raise
        return Quadrature(i_output, problems={"beat": f"{error}, so the cores have not locked"})
    start, stop = i_output.window[0], i_output.window[-1]
    window = (time >= start) & (time <= stop)
    points = np.count_nonzero(window) / (len(i_output.window) - 1)
    if points < MIN_POINTS_PER_CYCLE:
        raise MeasureError(f"{points:.3g} samples per cycle in the window, at least {MIN_POINTS_PER_CYCLE} needed")

    # phase by crossings against the fundamental, over the window
    centre = (start + stop) / 2
    phase = phase_between(i_output.line, q_output.line, centre)
    i_fundamental = fundamental(time, i_diff, start, stop, i_output.line.period, centre)
    q_fundamental = fundamental(time, q_diff, start, stop, q_output.line.period, centre)
    phase_fft = wrap(math.degrees(np.angle(q_fundamental) - np.angle(i_fundamental)))
    if abs(wrap(phase - phase_fft)) > FFT_AGREEMENT_DEG:
        raise MeasureError(f"the phase is {phase:.4g} deg by crossings and {phase_fft:.4g} deg by the fundamental, "
                           f"over {FFT_AGREEMENT_DEG:g} deg apart")

    settled_from = max(i_output.settled_from, q_output.settled_from)
    fit, problems = settled_phase(time, i_diff, q_diff, settled_from, i_output.line, q_output.line, centre)
    return Quadrature(i_output, q_output, window, i_fundamental, q_fundamental, phase, fit, problems)


def tran(waveforms, manifest):
    """Figures of the tran bench from its waveforms and the QVCO's manifest.

    The quadrature error is that of the settled phase of the fit. Where the
    fit cannot decide it, the error is printed as 90 deg, the largest
    possible, and the phase order as 0, with the reasons, so that the run
    can never pass its row and a Monte Carlo row stays measured. A waveform
    that cannot be read at all prints nothing.
    """
    require(waveforms, TRAN_COLUMNS)
    columns = {net.lower(): name for net, name in manifest.get("columns", {}).items()}
    gates = [(voltage(waveforms, entry["gate"], columns),
              [voltage(waveforms, net, columns) for net in entry["others"]]) for entry in manifest["gates"]]
    wells = [(net.lower(), voltage(waveforms, net, columns)) for net in manifest["wells"]]
    drains = [(voltage(waveforms, entry["drain"], columns), voltage(waveforms, entry["well"], columns))
              for entry in manifest["drains"]]

    time = waveforms["time"]
    i_diff = waveforms["ip"] - waveforms["in"]
    q_diff = waveforms["qp"] - waveforms["qn"]
    found = quadrature(time, i_diff, q_diff)
    report = Report()
    figures, problems = report.figures, report.problems
    problems.update(found.problems)
    if found.q_output is None:
        figures.update({"quadrature_error_deg": 90.0, "q_leads_i": 0,
                        "frequency_ghz": 1e-9 / found.i_output.line.period})
        return report

    fit = found.fit
    if found.problems:
        figures["quadrature_error_deg"] = 90.0
        figures["q_leads_i"] = 0
    else:
        figures["quadrature_error_deg"] = abs(abs(wrap(fit.settled)) - 90.0)
        figures["q_leads_i"] = 1 if 0 < wrap(fit.settled) < 180 else 0
    if fit is not None:
        figures["settled_phase_deg"] = wrap(fit.settled)
        figures["phase_uncertainty_deg"] = fit.uncertainty
        figures["lock_tau_ns"] = 1e9 * fit.tau
        figures["remaining_deg"] = fit.remaining
    figures["window_phase_deg"] = found.phase
    figures["frequency_ghz"] = 1e-9 / found.i_output.line.period
    i_output, q_output, window = found.i_output, found.q_output, found.window
    start, stop = i_output.window[0], i_output.window[-1]
    settled_from = max(i_output.settled_from, q_output.settled_from)

    # start-up, amplitude, current and device voltages, from a settled window only
    problem = envelope_problem((i_output, q_output))
    if problem:
        problems["envelope"] = problem
        return report
    enable = rising_crossings(time, waveforms["en"] - waveforms["vdd"] / 2)
    if not enable.size:
        problems["startup"] = "EN never rises through VDD/2"
    elif settled_from <= enable[0]:
        problems["startup"] = "the outputs oscillate before EN rises"
    else:
        figures["startup_ns"] = 1e9 * (settled_from - enable[0])
    figures["swing_mvpp"] = 1e3 * min(np.ptp(i_diff[window]), np.ptp(q_diff[window]))
    figures["iq_mismatch_db"] = abs(20 * math.log10(abs(found.i_fundamental) / abs(found.q_fundamental)))
    figures["supply_current_ma"] = 1e3 * mean_between(time, waveforms["idd"], start, stop)
    figures["max_device_v"] = max(float(np.max(np.abs(gate[window] - other[window])))
                                  for gate, others in gates for other in others)
    for net, level in wells:
        figures[f"well_{net}_min_v"] = float(np.min(level[window]))
        figures[f"well_{net}_max_v"] = float(np.max(level[window]))
        figures[f"well_{net}_below_vdd_v"] = float(np.max(waveforms["vdd"][window] - level[window]))
        figures[f"well_{net}_below_vtune_v"] = float(np.max(waveforms["vtune"][window] - level[window]))
    figures["drain_above_well_v"] = max(float(np.max(drain[window] - well[window])) for drain, well in drains)
    return report


def flat_run(time, vtune, level):
    """The samples of the longest stretch of time over which vtune stays within 1 mV of level, or None."""
    near = np.abs(vtune - level) <= LEVEL_TOLERANCE_V
    edges = np.flatnonzero(np.diff(np.concatenate(([0], near.astype(int), [0]))))
    runs = list(zip(edges[::2], edges[1::2] - 1))
    if not runs:
        return None
    first, last = max(runs, key=lambda run: time[run[1]] - time[run[0]])
    return slice(first, last + 1)


def step_frequencies(time, i_diff, q_diff, level):
    """I and Q frequencies (Hz) over the last 20 I cycles of one step."""
    where = f"VTUNE {level:.1f} V"
    for name, signal in (("I", i_diff), ("Q", q_diff)):
        if np.max(np.abs(signal)) < MIN_AMPLITUDE_V:
            raise MeasureError(f"{where}: {name} does not oscillate")
    i_crossings = rising_crossings(time, i_diff, late_hysteresis(time, i_diff))
    if len(i_crossings) < STEP_CYCLES + 1:
        raise MeasureError(f"{where}: {max(len(i_crossings) - 1, 0)} I cycles in the step, "
                           f"at least {STEP_CYCLES} needed")
    last = i_crossings[-STEP_CYCLES - 1:]
    q_crossings = between(rising_crossings(time, q_diff, late_hysteresis(time, q_diff)), last[0], last[-1])
    if len(q_crossings) < STEP_CYCLES // 2 + 1:
        raise MeasureError(f"{where}: {len(q_crossings)} Q crossings over the last {STEP_CYCLES} I cycles")
    return 1 / fit_line(last, f"{where}, I").period, 1 / fit_line(q_crossings, f"{where}, Q").period


def tune(waveforms):
    """Figures of the tune bench. Any missing or short step, or any step where I and Q differ, fails whole."""
    require(waveforms, TUNE_COLUMNS)
    time, vtune = waveforms["time"], waveforms["vtune"]
    i_diff = waveforms["ip"] - waveforms["in"]
    q_diff = waveforms["qp"] - waveforms["qn"]
    frequencies, problems = {}, []
    for level in TUNE_LEVELS:
        run = flat_run(time, vtune, level)
        if run is None:
            problems.append(f"VTUNE never holds {level:.1f} V within {1e3 * LEVEL_TOLERANCE_V:g} mV")
            continue
        try:
            frequency_i, frequency_q = step_frequencies(time[run], i_diff[run], q_diff[run], level)
        except MeasureError as error:
            problems.append(str(error))
            continue
        offset = (frequency_q - frequency_i) / ((frequency_i + frequency_q) / 2)
        if abs(offset) > TUNE_FREQUENCY_LIMIT:
            problems.append(f"VTUNE {level:.1f} V: the Q frequency is {100 * offset:+.3g} % off the I frequency, "
                            f"over {100 * TUNE_FREQUENCY_LIMIT:g} %; the cores have unlocked")
        frequencies[level] = (frequency_i + frequency_q) / 2
    if problems:
        raise MeasureError("; ".join(problems))

    report = Report()
    for level, frequency in frequencies.items():
        report.figures[f"f_{level:.1f}_ghz".replace(".", "p")] = 1e-9 * frequency
    highest, lowest = max(frequencies.values()), min(frequencies.values())
    report.figures["tuning_range_pct"] = 100 * (highest - lowest) / ((highest + lowest) / 2)
    report.figures["f_low_ghz"] = 1e-9 * lowest
    report.figures["f_high_ghz"] = 1e-9 * highest
    return report


def phase_study(waveforms, step_s):
    """(rows of time in s and phase in deg every step_s from the end of start-up, Settling of the track)."""
    require(waveforms, ("ip", "in", "qp", "qn"))
    time = waveforms["time"]
    i_diff = waveforms["ip"] - waveforms["in"]
    q_diff = waveforms["qp"] - waveforms["qn"]
    i_output, q_output = oscillation(time, i_diff, q_diff)
    settled_from = max(i_output.settled_from, q_output.settled_from)
    after = time >= settled_from
    times, phases = phase_track(time[after], i_diff[after], q_diff[after])
    samples = np.arange(settled_from, times[-1], step_s)
    rows = list(zip(samples.tolist(), np.interp(samples, times, phases).tolist()))
    return rows, settling_fit(times, phases)


# command line

class Parser(argparse.ArgumentParser):
    """Argument errors exit with 1 and one error line, as a refused figure does."""

    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        raise SystemExit(1)


def waveform_path(given, name):
    if given:
        return Path(given)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set and no --waveforms was given")
    return Path(folder) / name


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.7g}"


def print_report(report):
    for name, value in report.figures.items():
        print(f"{name} = {number(value)}")
    # a left-out figure is refused, not a failed run, so that the figures decided beside it stand
    for reason in report.problems.values():
        print(f"refused: {reason}", file=sys.stderr)
    return 0 if report.figures else 1


def main(argv=None):
    parser = Parser(description=__doc__.splitlines()[0])
    benches = parser.add_subparsers(dest="bench", required=True)
    tran_parser = benches.add_parser("tran")
    tran_parser.add_argument("--waveforms", help="default $SIGNOFF_DIR/tran.txt")
    tran_parser.add_argument("--manifest", default=str(MANIFEST))
    tune_parser = benches.add_parser("tune")
    tune_parser.add_argument("--waveforms", help="default $SIGNOFF_DIR/tune.txt")
    phase_parser = benches.add_parser("phase")
    phase_parser.add_argument("file", help="waveforms of a tran run")
    phase_parser.add_argument("--step-ns", type=float, default=5.0)
    args = parser.parse_args(argv)
    if args.bench == "phase" and not args.step_ns > 0:
        parser.error("--step-ns must be positive")

    try:
        if args.bench == "tran":
            manifest = read_manifest(args.manifest)
            report = tran(read_waveforms(waveform_path(args.waveforms, "tran.txt"), TRAN_COLUMNS), manifest)
        elif args.bench == "tune":
            report = tune(read_waveforms(waveform_path(args.waveforms, "tune.txt"), TUNE_COLUMNS))
        else:
            rows, fit = phase_study(read_waveforms(args.file, ("ip", "in", "qp", "qn")), 1e-9 * args.step_ns)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.bench != "phase":
        return print_report(report)
    print("time_ns phase_deg")
    for time, phase in rows:
        print(f"{1e9 * time:9.3f} {phase:9.3f}")
    report = Report(problems=undecided(fit))
    report.figures.update({"settled_phase_deg": wrap(fit.settled), "phase_uncertainty_deg": fit.uncertainty,
                           "lock_tau_ns": 1e9 * fit.tau, "remaining_deg": fit.remaining})
    return print_report(report)


if __name__ == "__main__":
    sys.exit(main())
