import hashlib
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from routedtank import measure
from routedtank.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
POINTS = 48
CYCLES = 160.25
EN_HALF = 1.025e-9
KICK = 2e-9
GROWTH = 0.5e-9
INITIAL = 1e-4
AMPLITUDE = 0.35
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

MANIFEST = {
    "gates": [{"device": "core1.msw1", "gate": "x1n", "others": ["x1p", "vdd", "a"]},
              {"device": "core1.mvar1", "gate": "ip", "others": ["vtune", "c"]}],
    "wells": ["a", "b", "c", "d"],
    "drains": [{"device": "core1.m1", "drain": "ip", "well": "x1p"},
               {"device": "core2.m3", "drain": "qp", "well": "vb1"}],
}


def grid(cycles=CYCLES, points=POINTS, uneven=False):
    end = cycles * PERIOD
    if not uneven:
        return np.arange(int(round(cycles * points)) + 1) * (PERIOD / points)
    steps = np.random.default_rng(3).uniform(0.3, 1.7, int(cycles * points * 1.2)) * PERIOD / points
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def grown(time, settled, growth=GROWTH):
    """Envelope that grows exponentially from INITIAL at KICK and saturates at settled."""
    elapsed = np.clip(time - KICK, 0, None)
    envelope = settled / np.sqrt(1 + (settled ** 2 / INITIAL ** 2 - 1) * np.exp(-2 * elapsed / growth))
    return np.where(time >= KICK, envelope, 0.0)


def ninety_percent(settled=AMPLITUDE, growth=GROWTH):
    """Time from the EN edge at which grown() reaches 90 % of settled."""
    return KICK + growth / 2 * math.log((settled ** 2 / INITIAL ** 2 - 1) / (1 / 0.81 - 1)) - EN_HALF


def record(time, phase=87.0, i_envelope=None, q_envelope=None, q_frequency=FREQUENCY, q_shape=np.sin):
    """Columns of a tran run: I+ - I- = envelope sin(wt), Q leading it by phase (deg, or a function of time)."""
    angle = 2 * np.pi * FREQUENCY * time
    q_angle = 2 * np.pi * q_frequency * time + np.radians(phase(time) if callable(phase) else phase)
    i_diff = (grown(time, AMPLITUDE) if i_envelope is None else i_envelope) * np.sin(angle)
    q_diff = (grown(time, AMPLITUDE) if q_envelope is None else q_envelope) * q_shape(q_angle)
    flat = np.ones_like(time)
    return {
        "time": time, "en": 1.2 * np.clip((time - 1e-9) / 50e-12, 0, 1), "vtune": 0.6 * flat, "vdd": 1.2 * flat,
        "idd": 2.5e-3 + 0.5e-3 * np.sin(2 * angle), "ip": 0.2 + i_diff / 2, "in": 0.2 - i_diff / 2,
        "qp": 0.2 + q_diff / 2, "qn": 0.2 - q_diff / 2, "x1p": 0.7 + i_diff, "x1n": 0.7 - i_diff,
        "a": 1.1 + 0.05 * np.sin(angle), "b": 1.1 - 0.05 * np.sin(angle), "c": 1.1 + 0.05 * np.sin(angle),
        "d": 0.55 + 0.05 * np.sin(angle), "vb1": 0.1 * flat,
    }


TABLES = {}


def write_table(path, columns):
    """Write columns as wrdata does after set numdgt=15."""
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    # formatting is most of the time of these tests, so equal tables are formatted once
    key = hashlib.sha1(" ".join(names).encode() + table.tobytes()).hexdigest()
    if key not in TABLES:
        row = " ".join(["% .15e"] * len(names))
        TABLES[key] = "".join(f" {name:<22}" for name in names) + "\n" + \
            "\n".join(row % tuple(values) for values in table.tolist()) + "\n"
    Path(path).write_text(TABLES[key])
    return path


def tran_of(folder, columns, manifest=MANIFEST):
    waveforms = measure.read_waveforms(write_table(Path(folder) / "tran.txt", columns), measure.TRAN_COLUMNS)
    return measure.tran(waveforms, manifest)


def printed(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# hand check of the phase and its sense

@pytest.mark.parametrize("uneven", [False, True])
def test_q_leading_by_87_deg_gives_3_deg_and_q_leads(tmp_path, uneven):
    report = tran_of(tmp_path, record(grid(uneven=uneven), phase=87.0))
    assert report.problems == {}
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert report.figures["q_leads_i"] == 1
    assert report.figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("uneven", [False, True])
def test_swapped_i_and_q_give_the_same_error_and_q_lags(tmp_path, uneven):
    columns = record(grid(uneven=uneven), phase=87.0)
    columns["ip"], columns["in"], columns["qp"], columns["qn"] = \
        columns["qp"], columns["qn"], columns["ip"], columns["in"]
    report = tran_of(tmp_path, columns)
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert report.figures["q_leads_i"] == 0
    _, _, phase = measure.phase_study(columns, 5e-9)
    assert phase == pytest.approx(-87.0, abs=0.01)


@pytest.mark.parametrize("uneven", [False, True])
def test_negated_q_gives_minus_93_deg_and_q_lags(tmp_path, uneven):
    columns = record(grid(uneven=uneven), phase=87.0)
    columns["qp"], columns["qn"] = columns["qn"], columns["qp"]
    report = tran_of(tmp_path, columns)
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert report.figures["q_leads_i"] == 0
    _, _, phase = measure.phase_study(columns, 5e-9)
    assert phase == pytest.approx(-93.0, abs=0.01)


def test_sin_and_cos_give_plus_90_deg():
    time = grid()
    angle = 2 * np.pi * FREQUENCY * time
    times, phases = measure.phase_track(time, np.sin(angle), np.cos(angle))
    assert np.allclose(phases, 90.0, atol=0.01)
    assert times[0] == pytest.approx(1.75 * PERIOD, abs=1e-15)


# settled window

def step_at_middle(size):
    """Phase of Q that steps by size (deg) at the I crossing in the middle of the window."""
    middle = (CYCLES - 0.25 - measure.WINDOW_CYCLES / 2) * PERIOD
    return lambda time: 87.0 + size * (time >= middle)


@pytest.mark.parametrize("size, refused", [(0.19, False), (0.21, True), (-0.19, False), (-0.21, True)])
def test_a_phase_moving_between_the_halves_by_over_0p2_deg_is_refused(tmp_path, size, refused):
    report = tran_of(tmp_path, record(grid(), phase=step_at_middle(size)))
    assert ("halves" in report.problems) == refused
    assert "frequency" not in report.problems
    assert "quadrature_error_deg" not in report.figures


@pytest.mark.parametrize("offset, refused", [(0.9e-4, False), (1.1e-4, True), (-0.9e-4, False), (-1.1e-4, True)])
def test_i_and_q_frequencies_apart_by_over_0p01_pct_are_refused(tmp_path, offset, refused):
    # the slip of the phase across the window refuses every case by the halves
    report = tran_of(tmp_path, record(grid(), q_frequency=FREQUENCY * (1 + offset)))
    assert ("frequency" in report.problems) == refused
    assert "quadrature_error_deg" not in report.figures


def settling_phase(amplitude, tau):
    settled_from = 6e-9
    return lambda time: 91.5 - amplitude * np.exp(-np.clip(time - settled_from, 0, None) / tau)


def test_a_slow_lock_whose_window_looks_still_is_refused(tmp_path):
    # case 16 of the design review, within 300 cycles
    tau, amplitude = 60e-9, 1.5
    phase = settling_phase(amplitude, tau)
    report = tran_of(tmp_path, record(grid(300.25), phase=phase))
    assert set(report.problems) == {"remaining"}
    assert "quadrature_error_deg" not in report.figures
    assert report.figures["lock_tau_ns"] == pytest.approx(60.0, rel=0.05)
    window = 100 * PERIOD
    end = 300 * PERIOD
    centres = end - 0.75 * window, end - 0.25 * window
    drift = (phase(centres[1]) - phase(centres[0])) / (centres[1] - centres[0])
    assert drift * (centres[1] - centres[0]) < measure.HALVES_LIMIT_DEG
    assert report.figures["remaining_deg"] == pytest.approx(drift * tau, rel=0.05)


def test_a_lock_with_a_slow_second_mode_is_refused(tmp_path):
    # the approach seen at ss_hot and VTUNE 1.2 V in the review of the first schematic: 20 deg
    # settling with 4 ns and 4 deg with 250 ns
    settled_from = 6e-9

    def phase(time):
        elapsed = np.clip(time - settled_from, 0, None)
        return 92.0 - 20.0 * np.exp(-elapsed / 4e-9) - 4.0 * np.exp(-elapsed / 250e-9)

    report = tran_of(tmp_path, record(grid(300.25), phase=phase))
    assert phase(300 * PERIOD) < 92.0 - 3.0
    assert "quadrature_error_deg" not in report.figures


def test_a_fast_lock_is_measured_and_accepted(tmp_path):
    report = tran_of(tmp_path, record(grid(200.25), phase=settling_phase(10.0, 3e-9)))
    assert report.problems == {}
    assert report.figures["lock_tau_ns"] == pytest.approx(3.0, rel=0.05)
    assert report.figures["quadrature_error_deg"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("harmonic, refused", [(0.0080, False), (0.0095, True)])
def test_crossings_and_fundamental_apart_by_over_0p5_deg_are_refused(tmp_path, harmonic, refused):
    # a second harmonic in quadrature moves Q's crossings by about 57.3 harmonic deg
    # and leaves its fundamental where it was
    report = tran_of(tmp_path, record(grid(), q_shape=lambda angle: np.sin(angle) + harmonic * np.cos(2 * angle)))
    assert ("fft" in report.problems) == refused
    assert ("quadrature_error_deg" in report.figures) != refused


@pytest.mark.parametrize("step, refused", [(0.19, False), (0.21, True), (-0.19, False), (-0.21, True)])
def test_settling_halves_limit(step, refused):
    problems, _ = measure.settling(90.0, 90.0 + step, 10e-9, 5e9, 5e9, 1e-9)
    assert ("halves" in problems) == refused


@pytest.mark.parametrize("frequency_i, frequency_q, refused", [
    (5e9, 5e9 * (1 + 0.9e-4), False), (5e9 * (1 + 0.9e-4), 5e9, False),
    (5e9, 5e9 * (1 + 1.1e-4), True), (5e9 * (1 + 1.1e-4), 5e9, True)])
def test_settling_frequency_limit(frequency_i, frequency_q, refused):
    problems, _ = measure.settling(90.0, 90.0, 10e-9, frequency_i, frequency_q, 1e-9)
    assert ("frequency" in problems) == refused


@pytest.mark.parametrize("tau, refused", [(19e-9, False), (21e-9, True)])
def test_settling_remaining_limit(tau, refused):
    problems, remaining = measure.settling(90.0, 90.1, 10e-9, 5e9, 5e9, tau)
    assert remaining == pytest.approx(0.1 * tau / 10e-9)
    assert ("remaining" in problems) == refused


def test_an_undecaying_movement_is_refused():
    problems, remaining = measure.settling(90.0, 90.01, 10e-9, 5e9, 5e9, math.inf)
    assert "remaining" in problems and remaining == math.inf


# lock time constant

@pytest.mark.parametrize("tau", [3e-9, 10e-9, 60e-9])
def test_lock_time_constant_of_a_noisy_exponential(tau):
    times = 6e-9 + np.arange(400) * PERIOD
    noise = np.random.default_rng(5).normal(0, 0.002, len(times))
    phases = 90 + 5 * np.exp(-(times - times[0]) / tau) + noise
    assert measure.lock_time_constant(times, phases) == pytest.approx(tau, rel=0.05)


def test_a_still_phase_takes_the_whole_span_as_tau():
    times = 6e-9 + np.arange(400) * PERIOD
    phases = 90 + np.random.default_rng(5).normal(0, 0.002, len(times))
    assert measure.lock_time_constant(times, phases, span=85e-9) == 85e-9
    assert measure.lock_time_constant(times, phases) == pytest.approx(times[-1] - times[0])


def test_a_phase_drifting_at_a_steady_rate_does_not_settle():
    # the fitted slope of ln|rate| is zero but for rounding, so tau is
    # infinite or far longer than the track
    times = 6e-9 + np.arange(400) * PERIOD
    tau = measure.lock_time_constant(times, 90 + 0.5e9 * times)
    assert tau > 100 * (times[-1] - times[0])
    problems, _ = measure.settling(90.0, 90.005, 10e-9, 5e9, 5e9, tau)
    assert "remaining" in problems


def test_a_phase_moving_away_faster_and_faster_has_no_lock_time_constant():
    times = 6e-9 + np.arange(400) * PERIOD
    assert measure.lock_time_constant(times, 90 + np.exp(times / 20e-9)) == math.inf


def test_a_phase_track_too_short_fails():
    with pytest.raises(MeasureError):
        measure.lock_time_constant([1e-9, 2e-9], [90.0, 90.0])


# start-up

def test_startup_of_a_known_growth_lies_within_one_cycle(tmp_path):
    report = tran_of(tmp_path, record(grid(uneven=True)))
    hand = ninety_percent()
    assert hand - PERIOD <= report.figures["startup_ns"] * 1e-9 <= hand + 1e-12


@pytest.mark.parametrize("later", ["i", "q"])
def test_startup_is_the_later_of_i_and_q(tmp_path, later):
    time = grid()
    slow, fast = grown(time, AMPLITUDE, 0.7e-9), grown(time, AMPLITUDE, 0.4e-9)
    envelopes = {"i_envelope": slow, "q_envelope": fast} if later == "i" else {"i_envelope": fast, "q_envelope": slow}
    report = tran_of(tmp_path, record(time, **envelopes))
    hand = ninety_percent(growth=0.7e-9)
    assert hand - PERIOD <= report.figures["startup_ns"] * 1e-9 <= hand + 1e-12


def test_a_kick_that_rings_down_fails(tmp_path):
    time = grid()
    decay = np.where(time >= KICK, 0.01 * np.exp(-np.clip(time - KICK, 0, None) / 2e-9), 0.0)
    with pytest.raises(MeasureError, match="does not oscillate"):
        tran_of(tmp_path, record(time, i_envelope=decay, q_envelope=decay))


def test_a_dead_q_fails(tmp_path):
    with pytest.raises(MeasureError, match="Q does not oscillate"):
        tran_of(tmp_path, record(grid(), q_envelope=np.zeros_like(grid())))


@pytest.mark.parametrize("settled, fails", [(0.009, True), (0.011, False)])
def test_a_settled_peak_under_10_mv_fails(tmp_path, settled, fails):
    time = grid()
    envelope = grown(time, settled)
    if fails:
        with pytest.raises(MeasureError, match="under 10 mV"):
            tran_of(tmp_path, record(time, i_envelope=envelope, q_envelope=envelope))
    else:
        assert "startup_ns" in tran_of(tmp_path, record(time, i_envelope=envelope, q_envelope=envelope)).figures


@pytest.mark.parametrize("change, fails", [(0.009, False), (0.011, True), (-0.009, False), (-0.011, True)])
def test_a_peak_still_changing_by_over_1_pct_across_the_window_fails(tmp_path, change, fails):
    # a ramp over the window moves the mean of its last quarter by 0.75 of
    # the ramp against its first quarter
    time = grid()
    start = (CYCLES - 0.25 - measure.WINDOW_CYCLES) * PERIOD
    ramp = 1 + change / 0.75 * np.clip((time - start) / (measure.WINDOW_CYCLES * PERIOD), 0, 1)
    columns = record(time, i_envelope=grown(time, AMPLITUDE) * ramp)
    if fails:
        with pytest.raises(MeasureError, match="has not settled"):
            tran_of(tmp_path, columns)
    else:
        assert "startup_ns" in tran_of(tmp_path, columns).figures


def test_a_growth_that_ends_inside_the_window_fails(tmp_path):
    time = grid()
    # one low cycle in the middle of the window, where the quarters do not see it
    middle = (CYCLES - 0.25 - measure.WINDOW_CYCLES / 2) * PERIOD
    dip = np.where((time > middle) & (time < middle + PERIOD), 0.5, 1.0)
    with pytest.raises(MeasureError, match="inside the window"):
        tran_of(tmp_path, record(time, i_envelope=grown(time, AMPLITUDE) * dip))


def test_an_en_that_never_rises_gives_no_startup(tmp_path):
    columns = record(grid())
    columns["en"] = np.zeros_like(columns["time"])
    report = tran_of(tmp_path, columns)
    assert "startup" in report.problems
    assert "startup_ns" not in report.figures
    assert "quadrature_error_deg" in report.figures


def test_an_en_that_rises_after_the_oscillation_gives_no_startup(tmp_path):
    columns = record(grid())
    columns["en"] = 1.2 * (columns["time"] > 30e-9)
    report = tran_of(tmp_path, columns)
    assert "startup" in report.problems and "startup_ns" not in report.figures


# window checks

@pytest.mark.parametrize("points, fails", [(19, True), (21, False)])
def test_fewer_than_20_samples_per_cycle_fail(tmp_path, points, fails):
    columns = record(grid(points=points))
    if fails:
        with pytest.raises(MeasureError, match="samples per cycle"):
            tran_of(tmp_path, columns)
    else:
        # linear interpolation at a crossing is off by up to about 0.03 deg at this rate
        assert tran_of(tmp_path, columns).figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.03)


@pytest.mark.parametrize("cycles, fails", [(100.25, True), (101.25, False)])
def test_fewer_than_101_rising_crossings_of_i_fail(tmp_path, cycles, fails):
    # steady from the first sample, so every cycle has its crossing
    time = grid(cycles)
    columns = record(time, i_envelope=np.full_like(time, AMPLITUDE), q_envelope=np.full_like(time, AMPLITUDE))
    if fails:
        with pytest.raises(MeasureError, match="100 rising crossings, 101 needed"):
            tran_of(tmp_path, columns)
    else:
        report = tran_of(tmp_path, columns)
        assert report.figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)
        assert "startup" in report.problems


@pytest.mark.parametrize("offset, fails", [(0.09, False), (0.12, True), (-0.09, False), (-0.12, True)])
def test_a_crossing_over_0p1_period_off_the_line_fails(offset, fails):
    crossings = np.arange(101) * PERIOD
    crossings[40] += offset * PERIOD
    if fails:
        with pytest.raises(MeasureError, match="off a line"):
            measure.fit_line(crossings, "I")
    else:
        assert measure.fit_line(crossings, "I").period == pytest.approx(PERIOD, rel=1e-3)


def test_a_half_turn_jump_of_i_in_the_window_fails(tmp_path):
    time = grid()
    columns = record(time)
    jump = np.where(time > (CYCLES - 30.1) * PERIOD, -1.0, 1.0)
    columns["ip"], columns["in"] = 0.2 + jump * (columns["ip"] - 0.2), 0.2 + jump * (columns["in"] - 0.2)
    with pytest.raises(MeasureError, match="off a line"):
        tran_of(tmp_path, columns)


def test_chatter_at_a_crossing_counts_once():
    time = np.linspace(0, 10 * PERIOD, 20001)
    signal = np.sin(2 * np.pi * FREQUENCY * time) + 0.03 * np.sin(2 * np.pi * 80 * FREQUENCY * time)
    assert len(measure.rising_crossings(time, signal)) > 10
    crossings = measure.rising_crossings(time, signal, hysteresis=0.05)
    assert len(crossings) == 9
    assert np.allclose(crossings, np.arange(1, 10) * PERIOD, atol=0.01 * PERIOD)


# amplitude, current and device voltages

@pytest.mark.parametrize("amplitudes", [(0.40, 0.35), (0.35, 0.40)])
def test_swing_is_the_smaller_and_mismatch_the_ratio_in_either_order(tmp_path, amplitudes):
    time = grid()
    i_amplitude, q_amplitude = amplitudes
    report = tran_of(tmp_path, record(time, i_envelope=grown(time, i_amplitude),
                                      q_envelope=grown(time, q_amplitude)))
    assert report.figures["swing_mvpp"] == pytest.approx(700.0, rel=2e-3)
    assert report.figures["iq_mismatch_db"] == pytest.approx(20 * math.log10(0.40 / 0.35), abs=0.01)


def test_supply_current_is_the_mean_over_whole_cycles(tmp_path):
    columns = record(grid(uneven=True))
    angle = 2 * np.pi * FREQUENCY * columns["time"]
    columns["idd"] = 2.5e-3 + 1e-3 * np.sin(angle + 0.3) + 0.4e-3 * np.cos(3 * angle)
    report = tran_of(tmp_path, columns)
    assert report.figures["supply_current_ma"] == pytest.approx(2.5, rel=1e-3)


def test_device_voltages_wells_and_drains_against_hand_values(tmp_path):
    report = tran_of(tmp_path, record(grid()))
    # ip against well c: 1.1 + 0.05 s - (0.2 + 0.175 s), at s = -1
    assert report.figures["max_device_v"] == pytest.approx(1.025, abs=1e-3)
    assert report.figures["well_a_min_v"] == pytest.approx(1.05, abs=1e-3)
    assert report.figures["well_a_max_v"] == pytest.approx(1.15, abs=1e-3)
    assert report.figures["well_a_below_vdd_v"] == pytest.approx(0.15, abs=1e-3)
    assert report.figures["well_d_below_vtune_v"] == pytest.approx(0.1, abs=1e-3)
    assert report.figures["well_d_below_vdd_v"] == pytest.approx(0.7, abs=1e-3)
    # qp against vb1: 0.2 + 0.175 sin(wt + 87 deg) - 0.1, its sampled peak
    assert report.figures["drain_above_well_v"] == pytest.approx(0.275, abs=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_device_and_drain_are_found_first_or_last(tmp_path, order):
    manifest = {"gates": MANIFEST["gates"][::order], "wells": ["a"], "drains": MANIFEST["drains"][::order]}
    report = tran_of(tmp_path, record(grid()), manifest)
    assert report.figures["max_device_v"] == pytest.approx(1.025, abs=1e-3)
    assert report.figures["drain_above_well_v"] == pytest.approx(0.275, abs=1e-3)
    assert [name for name in report.figures if name.startswith("well_")] == \
        ["well_a_min_v", "well_a_max_v", "well_a_below_vdd_v", "well_a_below_vtune_v"]


def test_the_manifest_may_name_the_column_of_a_net(tmp_path):
    columns = record(grid())
    columns["well_c"] = columns.pop("c") + 0.01
    manifest = dict(MANIFEST, columns={"c": "well_c", "x1n": "x1n"})
    report = tran_of(tmp_path, columns, manifest)
    assert report.figures["well_c_min_v"] == pytest.approx(1.06, abs=1e-3)
    assert report.figures["max_device_v"] == pytest.approx(1.035, abs=1e-3)
    with pytest.raises(MeasureError, match="no column c in"):
        tran_of(tmp_path, columns)


def test_vss_in_the_manifest_is_ground(tmp_path):
    manifest = dict(MANIFEST, gates=[{"device": "core1.msw1", "gate": "vdd", "others": ["vss"]}])
    assert tran_of(tmp_path, record(grid()), manifest).figures["max_device_v"] == pytest.approx(1.2)


# tune

def tune_record(frequencies, q_frequencies=None, cycles=None, levels=measure.TUNE_LEVELS):
    """Columns of a tune run: VTUNE held at each level for cycles (default 25) of its frequency, with 0.2 ns ramps."""
    q_frequencies = q_frequencies or frequencies
    cycles = cycles or [25] * len(levels)
    ramp = 0.2e-9
    step = PERIOD / POINTS
    pieces = {"time": [], "vtune": [], "i": [], "q": []}
    start, i_angle, q_angle = 0.0, 0.0, np.pi / 2
    for k, level in enumerate(levels):
        held = cycles[k] / frequencies[k]
        time = start + np.arange(int((held + ramp) / step)) * step
        following = levels[k + 1] if k + 1 < len(levels) else level
        vtune = level + (following - level) * np.clip((time - start - held) / ramp, 0, 1)
        pieces["time"].append(time)
        pieces["vtune"].append(vtune)
        pieces["i"].append(i_angle + 2 * np.pi * frequencies[k] * (time - start))
        pieces["q"].append(q_angle + 2 * np.pi * q_frequencies[k] * (time - start))
        i_angle = pieces["i"][-1][-1] + 2 * np.pi * frequencies[k] * step
        q_angle = pieces["q"][-1][-1] + 2 * np.pi * q_frequencies[k] * step
        start = time[-1] + step
    time, vtune, i_angle, q_angle = (np.concatenate(pieces[name]) for name in ("time", "vtune", "i", "q"))
    i_diff, q_diff = 0.35 * np.sin(i_angle), 0.35 * np.sin(q_angle)
    return {"time": time, "vtune": vtune, "ip": 0.2 + i_diff / 2, "in": 0.2 - i_diff / 2,
            "qp": 0.2 + q_diff / 2, "qn": 0.2 - q_diff / 2}


def tune_of(folder, columns):
    path = write_table(Path(folder) / "tune.txt", columns)
    return measure.tune(measure.read_waveforms(path, measure.TUNE_COLUMNS))


FALLING = [5.40e9, 5.30e9, 5.20e9, 5.05e9, 4.90e9, 4.80e9, 4.72e9]


@pytest.mark.parametrize("frequencies", [FALLING, FALLING[::-1]])
def test_tune_frequencies_and_range_against_hand_values(tmp_path, frequencies):
    report = tune_of(tmp_path, tune_record(frequencies))
    names = [f"f_{level:.1f}_ghz".replace(".", "p") for level in measure.TUNE_LEVELS]
    assert names[0] == "f_0p0_ghz" and names[-1] == "f_1p2_ghz"
    for name, frequency in zip(names, frequencies):
        assert report.figures[name] == pytest.approx(frequency / 1e9, rel=1e-5)
    assert report.figures["f_low_ghz"] == pytest.approx(4.72, rel=1e-6)
    assert report.figures["f_high_ghz"] == pytest.approx(5.40, rel=1e-6)
    assert report.figures["tuning_range_pct"] == pytest.approx(100 * 0.68 / 5.06, rel=1e-5)


@pytest.mark.parametrize("offset, fails", [(0.9e-3, False), (1.1e-3, True), (-0.9e-3, False), (-1.1e-3, True)])
def test_tune_fails_where_i_and_q_differ_by_over_0p1_pct(tmp_path, offset, fails):
    q_frequencies = list(FALLING)
    q_frequencies[6] *= 1 + offset
    columns = tune_record(FALLING, q_frequencies)
    if fails:
        with pytest.raises(MeasureError, match="unlocked"):
            tune_of(tmp_path, columns)
    else:
        report = tune_of(tmp_path, columns)
        assert report.figures["f_1p2_ghz"] == pytest.approx(4.72 * (1 + offset / 2), rel=1e-6)


def test_tune_fails_on_a_missing_level(tmp_path):
    levels = measure.TUNE_LEVELS[:3] + measure.TUNE_LEVELS[4:]
    columns = tune_record(FALLING[:6], levels=levels)
    with pytest.raises(MeasureError, match="never holds 0.6 V"):
        tune_of(tmp_path, columns)


@pytest.mark.parametrize("error_v, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_tune_levels_are_held_within_1_mv(tmp_path, error_v, fails):
    columns = tune_record(FALLING)
    held = np.abs(columns["vtune"] - 0.4) < 1e-9
    columns["vtune"] = np.where(held, 0.4 + error_v, columns["vtune"])
    if fails:
        with pytest.raises(MeasureError, match=r"0\.4 V"):
            tune_of(tmp_path, columns)
    else:
        assert "f_0p4_ghz" in tune_of(tmp_path, columns).figures


@pytest.mark.parametrize("held, fails", [(19.5, True), (21.5, False)])
def test_tune_fails_on_a_step_under_20_cycles(tmp_path, held, fails):
    cycles = [25] * 7
    cycles[2] = held
    columns = tune_record(FALLING, cycles=cycles)
    if fails:
        with pytest.raises(MeasureError, match="at least 20 needed"):
            tune_of(tmp_path, columns)
    else:
        assert "f_0p4_ghz" in tune_of(tmp_path, columns).figures


def test_tune_fails_where_q_stops(tmp_path):
    columns = tune_record(FALLING)
    columns["qp"] = columns["qn"] = np.full_like(columns["time"], 0.2)
    with pytest.raises(MeasureError, match="Q does not oscillate"):
        tune_of(tmp_path, columns)


# garbled inputs

def small_table(tmp_path, text):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    return path


def good_rows(count=measure.MIN_ROWS):
    return [f" {k * 1e-12:.8e}  {0.1:.8e}  {0.2:.8e}" for k in range(count)]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n".join(good_rows()), "no header"),
    (" time v1\n" + "\n".join(good_rows()), "3 values in a row of 2"),
    (" time v1 v2\n" + "\n".join(good_rows()[:-1] + [" 1e-9 0.1"]), "2 values in a row of 3"),
    (" time v1 v2\n" + "\n".join(good_rows() + [" 1e-9 0.1 abc"]), "abc is not a number"),
    (" time v1 v2\n" + "\n".join(good_rows() + [" 1e-9 nan 0.2"]), "not a finite number"),
    (" time v1 v2\n" + "\n".join(good_rows() + [" 1e-12 0.1 0.2"]), "time does not rise"),
    (" time v1 v2\n" + "\n".join(good_rows() + good_rows()[-1:]), "time does not rise"),
    (" time v1 v2\n" + "\n".join(good_rows(measure.MIN_ROWS - 1)), "at least"),
    (" v1 time v2\n" + "\n".join(good_rows()), "not time"),
    (" time v1 v1\n" + "\n".join(good_rows()), "named twice"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_waveforms(small_table(tmp_path, text))


def test_a_bad_row_is_named_by_its_line(tmp_path):
    text = " time v1 v2\n" + "\n".join(good_rows() + [" 1e-9 0.1 abc"])
    with pytest.raises(MeasureError, match=r"tran.txt:102:"):
        measure.read_waveforms(small_table(tmp_path, text))


def test_a_table_of_exactly_the_least_rows_is_read(tmp_path):
    waveforms = measure.read_waveforms(small_table(tmp_path, " TIME V1 v2\n" + "\n".join(good_rows())), ["v1"])
    assert set(waveforms) == {"time", "v1", "v2"} and len(waveforms["v2"]) == measure.MIN_ROWS


def test_a_missing_file_or_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_waveforms(tmp_path / "none.txt")
    columns = record(grid())
    del columns["idd"]
    with pytest.raises(MeasureError, match="no column idd"):
        tran_of(tmp_path, columns)


def manifest_file(tmp_path, content):
    path = tmp_path / "qvco.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return path


@pytest.mark.parametrize("content, message", [
    ("{not json", "not JSON"),
    ([1, 2], "not a JSON object"),
    ({"wells": ["a"], "drains": MANIFEST["drains"]}, "no gates"),
    ({"gates": MANIFEST["gates"], "drains": MANIFEST["drains"]}, "no wells"),
    ({"gates": MANIFEST["gates"], "wells": ["a"]}, "no drains"),
    (dict(MANIFEST, gates=[]), "gates must be"),
    (dict(MANIFEST, gates=[{"device": "core1.msw1", "gate": "x1n"}]), "gates must be"),
    (dict(MANIFEST, wells=["a", 3]), "wells must be"),
    (dict(MANIFEST, drains=[{"device": "core1.m1", "drain": "ip"}]), "drains must be"),
    (dict(MANIFEST, columns=["a"]), "columns must map"),
    (dict(MANIFEST, columns={"a": ""}), "columns must map"),
])
def test_a_garbled_manifest_fails(tmp_path, content, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_manifest(manifest_file(tmp_path, content))


def test_a_missing_manifest_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot be read"):
        measure.read_manifest(tmp_path / "qvco.json")


@pytest.mark.parametrize("manifest", [
    dict(MANIFEST, gates=[{"device": "core1.msw1", "gate": "x9n", "others": ["vdd"]}]),
    dict(MANIFEST, wells=["a", "e"]),
    dict(MANIFEST, drains=[{"device": "core1.m1", "drain": "ip", "well": "time"}]),
])
def test_a_manifest_net_without_a_column_fails(tmp_path, manifest):
    with pytest.raises(MeasureError, match="has no column"):
        tran_of(tmp_path, record(grid()), manifest)


# command line

def run_cli(*arguments, folder=None):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "routedtank.measure", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_cli_tran_prints_every_figure(tmp_path):
    write_table(tmp_path / "tran.txt", record(grid()))
    manifest = manifest_file(tmp_path, MANIFEST)
    result = run_cli("tran", "--manifest", str(manifest), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    wells = [f"well_{net}_{kind}" for net in "abcd" for kind in ("min_v", "max_v", "below_vdd_v", "below_vtune_v")]
    assert list(figures) == ["startup_ns", "quadrature_error_deg", "q_leads_i", "lock_tau_ns", "remaining_deg",
                             "swing_mvpp", "iq_mismatch_db", "supply_current_ma", "max_device_v", *wells,
                             "drain_above_well_v", "frequency_ghz"]
    assert figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert figures["q_leads_i"] == 1
    assert figures["supply_current_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)
    assert "q_leads_i = 1\n" in result.stdout


def test_cli_tune_prints_every_figure(tmp_path):
    write_table(tmp_path / "tune.txt", tune_record(FALLING))
    result = run_cli("tune", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["f_0p0_ghz", "f_0p2_ghz", "f_0p4_ghz", "f_0p6_ghz", "f_0p8_ghz", "f_1p0_ghz",
                             "f_1p2_ghz", "tuning_range_pct", "f_low_ghz", "f_high_ghz"]
    assert figures["tuning_range_pct"] == pytest.approx(100 * 0.68 / 5.06, rel=1e-5)


def test_cli_refused_phase_leaves_out_only_the_phase_figures(tmp_path):
    write_table(tmp_path / "tran.txt", record(grid(), phase=step_at_middle(0.5)))
    manifest = manifest_file(tmp_path, MANIFEST)
    result = run_cli("tran", "--manifest", str(manifest), folder=tmp_path)
    assert result.returncode == 0
    figures = printed(result.stdout)
    assert "quadrature_error_deg" not in figures and "q_leads_i" not in figures
    assert "swing_mvpp" in figures
    assert "between the halves" in result.stderr


@pytest.mark.parametrize("case", ["no file", "empty", "no manifest", "no gates", "garbled row", "unlocked tune"])
def test_cli_refused_input_prints_nothing_and_fails(tmp_path, case, capsys):
    columns = record(grid())
    manifest = manifest_file(tmp_path, MANIFEST)
    bench = "tran"
    if case == "empty":
        (tmp_path / "tran.txt").write_text("")
    elif case != "no file":
        write_table(tmp_path / "tran.txt", columns)
    if case == "no manifest":
        manifest.unlink()
    if case == "no gates":
        manifest = manifest_file(tmp_path, {"wells": ["a"], "drains": MANIFEST["drains"]})
    if case == "garbled row":
        lines = (tmp_path / "tran.txt").read_text().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    if case == "unlocked tune":
        bench = "tune"
        q_frequencies = list(FALLING)
        q_frequencies[0] *= 1.002
        write_table(tmp_path / "tune.txt", tune_record(FALLING, q_frequencies))
    arguments = [bench, "--waveforms", str(tmp_path / f"{bench}.txt")]
    if bench == "tran":
        arguments += ["--manifest", str(manifest)]
    assert measure.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: ")


def test_cli_phase_study_refuses_a_step_that_is_not_positive(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        measure.main(["phase", str(tmp_path / "run.txt"), "--step-ns", "0"])
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


def test_cli_without_signoff_dir_or_waveforms_fails(tmp_path):
    result = run_cli("tune")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr


def test_cli_phase_study_output(tmp_path):
    path = write_table(tmp_path / "run.txt", record(grid(200.25), phase=settling_phase(10.0, 3e-9)))
    result = run_cli("phase", str(path), "--step-ns", "5")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["time_ns", "phase_deg"]
    rows = [[float(value) for value in line.split()] for line in lines[1:-2]]
    assert np.allclose(np.diff([row[0] for row in rows]), 5.0)
    assert rows[-1][1] == pytest.approx(91.5, abs=0.05)
    figures = printed("\n".join(lines[-2:]))
    assert list(figures) == ["lock_tau_ns", "phase_final_deg"]
    assert figures["lock_tau_ns"] == pytest.approx(3.0, rel=0.05)
    assert figures["phase_final_deg"] == pytest.approx(91.5, abs=0.02)
