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
    assert report.figures["settled_phase_deg"] == pytest.approx(87.0, abs=0.01)
    assert report.figures["window_phase_deg"] == pytest.approx(87.0, abs=0.01)
    assert report.figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("uneven", [False, True])
def test_swapped_i_and_q_give_the_same_error_and_q_lags(tmp_path, uneven):
    columns = record(grid(uneven=uneven), phase=87.0)
    columns["ip"], columns["in"], columns["qp"], columns["qn"] = \
        columns["qp"], columns["qn"], columns["ip"], columns["in"]
    report = tran_of(tmp_path, columns)
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert report.figures["q_leads_i"] == 0
    _, fit = measure.phase_study(columns, 5e-9)
    assert measure.wrap(fit.settled) == pytest.approx(-87.0, abs=0.01)


@pytest.mark.parametrize("uneven", [False, True])
def test_negated_q_gives_minus_93_deg_and_q_lags(tmp_path, uneven):
    columns = record(grid(uneven=uneven), phase=87.0)
    columns["qp"], columns["qn"] = columns["qn"], columns["qp"]
    report = tran_of(tmp_path, columns)
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert report.figures["q_leads_i"] == 0
    _, fit = measure.phase_study(columns, 5e-9)
    assert measure.wrap(fit.settled) == pytest.approx(-93.0, abs=0.01)


def test_sin_and_cos_give_plus_90_deg():
    time = grid()
    angle = 2 * np.pi * FREQUENCY * time
    times, phases = measure.phase_track(time, np.sin(angle), np.cos(angle))
    assert np.allclose(phases, 90.0, atol=0.01)
    assert times[0] == pytest.approx(1.75 * PERIOD, abs=1e-15)


# settled phase

PHASE_FIGURES = ["quadrature_error_deg", "q_leads_i", "settled_phase_deg", "phase_uncertainty_deg", "lock_tau_ns",
                 "remaining_deg", "window_phase_deg", "frequency_ghz"]


def settle(final, amplitude, tau, start=6e-9):
    """Phase of Q (deg) that approaches final from final - amplitude at start with time constant tau."""
    return lambda time: final - amplitude * np.exp(-np.clip(time - start, 0, None) / tau)


def two_modes(fast, fast_tau, slow, slow_tau, final=92.0, start=6e-9):
    def phase(time):
        elapsed = np.clip(time - start, 0, None)
        return final - fast * np.exp(-elapsed / fast_tau) - slow * np.exp(-elapsed / slow_tau)
    return phase


def refused_as_90_deg(report):
    return report.figures["quadrature_error_deg"] == 90.0 and report.figures["q_leads_i"] == 0


def test_a_fast_lock_from_the_seed_is_measured_and_accepted(tmp_path):
    report = tran_of(tmp_path, record(grid(), phase=settle(91.5, 11.5, 3e-9)))
    assert report.problems == {}
    assert report.figures["lock_tau_ns"] == pytest.approx(3.0, rel=0.05)
    assert report.figures["settled_phase_deg"] == pytest.approx(91.5, abs=0.02)
    assert report.figures["quadrature_error_deg"] == pytest.approx(1.5, abs=0.02)
    assert report.figures["q_leads_i"] == 1
    assert report.figures["phase_uncertainty_deg"] <= measure.FIT_UNCERTAINTY_DEG


def test_a_lock_still_moving_in_the_window_reads_its_settled_phase(tmp_path):
    phase = settle(91.0, 4.0, 8e-9)
    centre = (CYCLES - 0.25 - measure.WINDOW_CYCLES / 2) * PERIOD
    report = tran_of(tmp_path, record(grid(), phase=phase))
    assert report.problems == {}
    assert report.figures["window_phase_deg"] == pytest.approx(phase(centre), abs=0.02)
    assert phase(centre) < 90.8
    assert report.figures["quadrature_error_deg"] == pytest.approx(1.0, abs=0.02)


def test_a_slow_lock_over_a_short_track_is_refused_as_uncertain(tmp_path):
    # case 16 of the design review from the seed: 60 ns towards 92.8 deg, with 20 ns of track after start-up
    report = tran_of(tmp_path, record(grid(132.25), phase=settle(92.8, 12.8, 60e-9)))
    assert set(report.problems) == {"uncertainty"}
    assert refused_as_90_deg(report)
    # a tau beyond three spans of the fitted stretch reads as that bound
    assert report.figures["lock_tau_ns"] > 20.0
    assert report.figures["phase_uncertainty_deg"] > measure.FIT_UNCERTAINTY_DEG
    assert "swing_mvpp" in report.figures


@pytest.mark.parametrize("phase", [settle(75.0, -5.0, 5e-9), lambda time: 80.0 - 0.5e9 * np.clip(time - 6e-9, 0, None)],
                         ids=["settling", "drifting"])
def test_a_phase_leaving_its_seed_is_refused(tmp_path, phase):
    report = tran_of(tmp_path, record(grid(), phase=phase))
    assert "leaving" in report.problems
    assert refused_as_90_deg(report)


@pytest.mark.parametrize("uneven", [False, True])
def test_a_flat_track_at_the_seed_offset_keeps_its_offset_as_the_error(tmp_path, uneven):
    report = tran_of(tmp_path, record(grid(uneven=uneven), phase=80.0))
    assert report.problems == {}
    assert report.figures["quadrature_error_deg"] == pytest.approx(10.0, abs=0.01)
    assert report.figures["q_leads_i"] == 1


def test_a_flat_track_near_quadrature_reads_its_offset(tmp_path):
    # case 20 of the design review: a seed at 90 deg would pass a pair with no restoring force on this reading
    report = tran_of(tmp_path, record(grid(), phase=90.2))
    assert report.problems == {}
    assert report.figures["quadrature_error_deg"] == pytest.approx(0.2, abs=0.01)
    assert report.figures["q_leads_i"] == 1


SLOW_MODE_MISSED = pytest.mark.xfail(strict=True, reason=(
    "settling_fit decides a wrong settled phase within its uncertainty: the latter-half fit follows the fast mode, "
    "and a slow mode that moves little over the track is counted neither in the profile spread nor in the "
    "extrapolated movement"))


@pytest.mark.parametrize("fast, fast_tau, slow, slow_tau", [
    (11.0, 2e-9, 1.0, 5e-9), (11.0, 2e-9, 1.0, 10e-9), (9.0, 2e-9, 3.0, 20e-9),
    pytest.param(10.0, 3e-9, 1.0, 30e-9, marks=SLOW_MODE_MISSED),
    pytest.param(11.0, 3e-9, 1.0, 100e-9, marks=SLOW_MODE_MISSED),
    # the approach at ss_hot and VTUNE 1.2 V in the review of the first schematic
    pytest.param(20.0, 4e-9, 4.0, 250e-9, marks=SLOW_MODE_MISSED)])
def test_two_time_constants_give_the_settled_value_or_90_deg(tmp_path, fast, fast_tau, slow, slow_tau):
    report = tran_of(tmp_path, record(grid(), phase=two_modes(fast, fast_tau, slow, slow_tau)))
    error = report.figures["quadrature_error_deg"]
    assert error == 90.0 or error == pytest.approx(2.0, abs=measure.FIT_UNCERTAINTY_DEG)


@pytest.mark.parametrize("offset", [5e-4, -5e-4])
def test_a_beat_between_unlocked_cores_is_refused(tmp_path, offset):
    report = tran_of(tmp_path, record(grid(), q_frequency=FREQUENCY * (1 + offset)))
    assert report.problems
    assert refused_as_90_deg(report)
    assert report.figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("start, step, refused", [
    (90.0, 0.99, False), (90.0, 1.01, True), (90.0, -0.99, False), (90.0, -1.01, True),
    (-90.0, 1.01, True), (87.0, 2.0, False)])
def test_a_phase_stepping_away_from_quadrature_by_over_1_deg_is_refused(tmp_path, start, step, refused):
    report = tran_of(tmp_path, record(grid(), phase=lambda time: start + step * (time >= 19e-9)))
    assert ("leaving" in report.problems) == refused
    if refused:
        assert refused_as_90_deg(report)


@pytest.mark.parametrize("wobble, refused", [(0.29, False), (0.32, True)])
def test_a_track_over_0p2_deg_rms_off_its_fit_is_refused(tmp_path, wobble, refused):
    # block means over four cycles keep 0.94 of a 4 ns wobble, so these lie 0.19 and 0.21 deg rms off the fit
    report = tran_of(tmp_path, record(grid(), phase=lambda time: 90.0 + wobble * np.sin(2 * np.pi * time / 4e-9)))
    assert ("residual" in report.problems) == refused
    if refused:
        assert refused_as_90_deg(report)


@pytest.mark.parametrize("uncertainty, refused", [(0.19, False), (0.21, True)])
def test_a_settled_phase_uncertain_by_over_0p2_deg_is_refused(tmp_path, uncertainty, refused):
    # at tau 8 ns the extrapolated movement is the largest term, so the amplitude is set from the
    # exponential at the mean time of the track's last block
    time, tau = grid(), 8e-9
    columns = record(time, phase=settle(91.0, 1.0, tau))
    times, _ = measure.phase_track(time, columns["ip"] - columns["in"], columns["qp"] - columns["qn"])
    end = times[-measure.FIT_BLOCK_CYCLES:].mean()
    amplitude = uncertainty / (measure.FIT_EXTRAPOLATION_SHARE * math.exp(-(end - 6e-9) / tau))
    report = tran_of(tmp_path, record(time, phase=settle(91.0, amplitude, tau)))
    assert report.figures["phase_uncertainty_deg"] == pytest.approx(uncertainty, rel=0.02)
    assert ("uncertainty" in report.problems) == refused
    assert refused_as_90_deg(report) == refused


@pytest.mark.parametrize("short, refused", [(1, True), (0, False)])
def test_a_track_of_fewer_than_12_blocks_is_refused(tmp_path, short, refused):
    # both outputs stay at a fifth of their swing until start-up ends the given number of cycles before the last
    time = grid()
    cycles = measure.MIN_FIT_BLOCKS * measure.FIT_BLOCK_CYCLES - short
    envelope = np.where(time < (CYCLES - 0.75 - cycles) * PERIOD, 0.2 * AMPLITUDE, AMPLITUDE)
    report = tran_of(tmp_path, record(time, i_envelope=envelope, q_envelope=envelope))
    if refused:
        assert f"at least {measure.MIN_FIT_BLOCKS} needed" in report.problems["track"]
        assert refused_as_90_deg(report)
        assert "settled_phase_deg" not in report.figures
    else:
        assert report.problems == {}
        assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("later", ["i", "q"])
def test_the_phase_is_fitted_after_the_later_start_up(tmp_path, later):
    # Q leads by 90 deg until halfway between the two ends of start-up and by 80 deg after, so a
    # track from the earlier end would move away from quadrature
    time = grid()
    slow, fast = grown(time, AMPLITUDE, 0.7e-9), grown(time, AMPLITUDE, 0.4e-9)
    envelopes = {"i_envelope": slow, "q_envelope": fast} if later == "i" else {"i_envelope": fast, "q_envelope": slow}
    switch = EN_HALF + (ninety_percent(growth=0.4e-9) + ninety_percent(growth=0.7e-9)) / 2
    report = tran_of(tmp_path, record(time, phase=lambda moment: np.where(moment < switch, 90.0, 80.0), **envelopes))
    assert report.problems == {}
    assert report.figures["quadrature_error_deg"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("harmonic, fails", [(0.0080, False), (0.0095, True), (-0.0080, False), (-0.0095, True)])
def test_crossings_and_fundamental_apart_by_over_0p5_deg_fail(tmp_path, harmonic, fails):
    # a second harmonic in quadrature moves Q's crossings by about 57.3 harmonic deg
    # and leaves its fundamental where it was
    columns = record(grid(), q_shape=lambda angle: np.sin(angle) + harmonic * np.cos(2 * angle))
    if fails:
        with pytest.raises(MeasureError, match="by the fundamental"):
            tran_of(tmp_path, columns)
    else:
        assert tran_of(tmp_path, columns).problems == {}


# settling fit and its limits

def settling(**values):
    """A Settling that decides 90 deg, with the given fields changed."""
    fields = {"settled": 90.0, "amplitude": 0.0, "tau": 1e-9, "residual": 0.0, "uncertainty": 0.0,
              "start_time": 10e-9, "end_time": 30e-9, "start": 90.0, "end": 90.0}
    return measure.Settling(**{**fields, **values})


@pytest.mark.parametrize("values, refused", [
    ({}, set()),
    ({"residual": 0.19}, set()), ({"residual": 0.21}, {"residual"}), ({"residual": math.nan}, {"residual"}),
    ({"uncertainty": 0.19}, set()), ({"uncertainty": 0.21}, {"uncertainty"}),
    ({"uncertainty": math.nan}, {"uncertainty"}),
    ({"start": 80.0, "end": 79.01}, set()), ({"start": 80.0, "end": 78.99}, {"leaving"}),
    ({"start": 100.0, "end": 100.99}, set()), ({"start": 100.0, "end": 101.01}, {"leaving"}),
    ({"start": -80.0, "end": -79.01}, set()), ({"start": -80.0, "end": -78.99}, {"leaving"}),
    ({"start": 80.0, "end": 90.0}, set()),
    # a track unwrapped through 180 deg, from the seed to a lock with Q lagging
    ({"start": -280.0, "end": -90.0}, set()),
    ({"residual": 0.21, "uncertainty": 0.21, "start": 90.0, "end": 91.1}, {"residual", "uncertainty", "leaving"}),
])
def test_undecided_limits(values, refused):
    assert set(measure.undecided(settling(**values))) == refused


@pytest.mark.parametrize("faster, offset, refused", [
    ("q", 0.9e-4, False), ("q", 1.1e-4, True), ("i", 0.9e-4, False), ("i", 1.1e-4, True)])
def test_i_and_q_frequencies_apart_by_over_0p01_pct_are_refused(faster, offset, refused):
    # the lines are given against a still track, because a real offset moves the track and its fit
    # then accounts for it
    columns = record(grid(), phase=90.0)
    lines = {"i": measure.Line(0.0, PERIOD), "q": measure.Line(0.0, PERIOD)}
    lines[faster] = measure.Line(0.0, PERIOD / (1 + offset))
    fit, problems = measure.settled_phase(columns["time"], columns["ip"] - columns["in"], columns["qp"] - columns["qn"],
                                          7e-9, lines["i"], lines["q"], 29e-9)
    assert fit.settled == pytest.approx(90.0, abs=0.01)
    assert ("frequency" in problems) == refused


@pytest.mark.parametrize("offset, refused", [(0.9e-4, False), (1.1e-4, True), (-0.9e-4, False), (-1.1e-4, True)])
def test_the_frequency_limit_allows_for_the_fitted_approach(offset, refused):
    # the phase still moves at about 0.16 of the limit at the centre, so without the allowance 0.9e-4
    # above that rate would be refused and 1.1e-4 below it passed
    amplitude, tau, centre = 4.0, 8e-9, 29e-9
    columns = record(grid(), phase=settle(91.0, amplitude, tau))
    rate = amplitude / tau * math.exp(-(centre - 6e-9) / tau) / 360.0
    line_q = measure.Line(0.0, 1 / (FREQUENCY + rate + offset * FREQUENCY))
    _, problems = measure.settled_phase(columns["time"], columns["ip"] - columns["in"], columns["qp"] - columns["qn"],
                                        7e-9, measure.Line(0.0, PERIOD), line_q, centre)
    assert ("frequency" in problems) == refused


def frequency_problem(columns):
    time, i_diff, q_diff = columns["time"], columns["ip"] - columns["in"], columns["qp"] - columns["qn"]
    found = measure.quadrature(time, i_diff, q_diff)
    return "frequency" in found.problems


@pytest.mark.parametrize("sign", [1, -1])
def test_a_locked_pair_still_settling_at_20_ns_is_not_read_as_unlocked(sign):
    # case 27 of the design review: tau of 20 ns, 1.5 deg from the settled phase at the end of the run
    end = CYCLES * PERIOD
    amplitude = sign * 1.5 * math.exp((end - 6e-9) / 20e-9)
    assert not frequency_problem(record(grid(), phase=settle(90.0, amplitude, 20e-9)))


def drifting(drift):
    # case 27 of the design review: the Q frequency 0.02 % off the I frequency, with no settling
    return record(grid(), phase=80.0, q_frequency=FREQUENCY * (1 + drift))


@pytest.mark.parametrize("drift", [2e-4, -2e-4])
def test_a_steady_drift_of_0p02_pct_is_refused(drift):
    columns = drifting(drift)
    found = measure.quadrature(columns["time"], columns["ip"] - columns["in"], columns["qp"] - columns["qn"])
    assert not found.decided


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the settling fit takes a steady drift over the 26 ns track for an approach with tau at its bound of three "
    "spans, whose rate the frequency test then allows for, so the run is refused as uncertain (and as leaving "
    "where Q falls back) rather than as unlocked"))
@pytest.mark.parametrize("drift", [2e-4, -2e-4])
def test_a_steady_drift_of_0p02_pct_is_read_as_unlocked(drift):
    assert frequency_problem(drifting(drift))


@pytest.mark.parametrize("tau, decided", [(3e-9, True), (10e-9, False), (60e-9, False)])
def test_settling_fit_of_a_noisy_exponential(tau, decided):
    times = 6e-9 + np.arange(130) * PERIOD
    noise = np.random.default_rng(5).normal(0, 0.002, len(times))
    fit = measure.settling_fit(times, 91.5 - 11.5 * np.exp(-(times - times[0]) / tau) + noise)
    # past three spans of the latter half, tau reads as that bound
    bound = measure.FIT_TAU_RANGE[1] * (fit.end_time - fit.start_time)
    assert fit.tau == pytest.approx(min(tau, bound), rel=0.05)
    assert abs(fit.settled - 91.5) <= fit.uncertainty
    assert fit.uncertainty >= measure.FIT_EXTRAPOLATION_SHARE * fit.remaining * (1 - 1e-9)
    assert fit.residual < 0.01
    assert (measure.undecided(fit) == {}) == decided


def test_a_phase_moving_away_faster_and_faster_is_refused():
    times = 6e-9 + np.arange(130) * PERIOD
    problems = measure.undecided(measure.settling_fit(times, 90 + np.exp((times - times[0]) / 20e-9) - 1))
    assert {"uncertainty", "leaving"} <= set(problems)


@pytest.mark.parametrize("case, message", [
    ("lengths", "as many times as phases"), ("not finite", "not a finite number"),
    ("falling", "do not rise"), ("short", f"at least {measure.MIN_FIT_BLOCKS} needed")])
def test_a_garbled_or_short_phase_track_fails(case, message):
    count = measure.MIN_FIT_BLOCKS * measure.FIT_BLOCK_CYCLES
    times, phases = 6e-9 + np.arange(count) * PERIOD, np.full(count, 90.0)
    assert measure.settling_fit(times, phases).settled == pytest.approx(90.0)
    if case == "lengths":
        phases = phases[:-1]
    elif case == "not finite":
        phases[10] = math.nan
    elif case == "falling":
        times = times[::-1]
    else:
        times, phases = times[:-1], phases[:-1]
    with pytest.raises(MeasureError, match=message):
        measure.settling_fit(times, phases)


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
    problems = measure.undecided(measure.settling_fit(times, 90 + 0.5e9 * times))
    assert "uncertainty" in problems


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


AMPLITUDE_FIGURES = ("startup_ns", "swing_mvpp", "iq_mismatch_db", "supply_current_ma", "max_device_v",
                     "drain_above_well_v")


def amplitude_figures(report):
    return [name for name in report.figures if name in AMPLITUDE_FIGURES or name.startswith("well_")]


@pytest.mark.parametrize("output", ["i", "q"])
@pytest.mark.parametrize("change, refused", [(0.009, False), (0.011, True), (-0.009, False), (-0.011, True)])
def test_a_peak_still_changing_by_over_1_pct_across_the_window_leaves_out_the_amplitude(tmp_path, output, change,
                                                                                         refused):
    # a ramp over the window moves the mean of its last quarter by 0.75 of
    # the ramp against its first quarter
    time = grid()
    start = (CYCLES - 0.25 - measure.WINDOW_CYCLES) * PERIOD
    ramp = 1 + change / 0.75 * np.clip((time - start) / (measure.WINDOW_CYCLES * PERIOD), 0, 1)
    report = tran_of(tmp_path, record(time, **{f"{output}_envelope": grown(time, AMPLITUDE) * ramp}))
    assert list(report.figures)[:len(PHASE_FIGURES)] == PHASE_FIGURES
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)
    if refused:
        assert report.problems["envelope"].startswith(f"{output.upper()} has not settled")
        assert amplitude_figures(report) == []
    else:
        assert report.problems == {}
        assert len(amplitude_figures(report)) == len(AMPLITUDE_FIGURES) + 4 * len(MANIFEST["wells"])


def test_an_envelope_still_falling_at_the_end_leaves_out_the_amplitude(tmp_path):
    # case 21 of the design review: the peak overshoots by a quarter and falls back with 10 ns
    time = grid()
    envelope = grown(time, AMPLITUDE) * (1 + 0.25 * np.exp(-np.clip(time - 6e-9, 0, None) / 10e-9))
    report = tran_of(tmp_path, record(time, i_envelope=envelope, q_envelope=envelope))
    assert set(report.problems) == {"envelope"}
    assert list(report.figures) == PHASE_FIGURES
    assert report.figures["quadrature_error_deg"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("output", ["i", "q"])
def test_a_growth_that_ends_inside_the_window_leaves_out_the_amplitude(tmp_path, output):
    # two low cycles in the middle of the window, where the quarters do not see them
    time = grid()
    middle = (CYCLES - 0.25 - measure.WINDOW_CYCLES / 2) * PERIOD
    dip = np.where((time > middle) & (time < middle + 2 * PERIOD), 0.5, 1.0)
    report = tran_of(tmp_path, record(time, **{f"{output}_envelope": grown(time, AMPLITUDE) * dip}))
    assert report.problems["envelope"].startswith(f"{output.upper()}: start-up ends inside the window")
    assert amplitude_figures(report) == []
    # the track after so late a start-up is too short to fit
    assert "track" in report.problems and refused_as_90_deg(report)
    assert report.figures["window_phase_deg"] == pytest.approx(87.0, abs=0.01)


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


@pytest.mark.parametrize("cycles, fails", [(32.25, True), (33.25, False)])
def test_fewer_than_33_rising_crossings_of_i_fail(tmp_path, cycles, fails):
    # steady from the first sample, so every cycle has its crossing
    time = grid(cycles)
    columns = record(time, i_envelope=np.full_like(time, AMPLITUDE), q_envelope=np.full_like(time, AMPLITUDE))
    if fails:
        with pytest.raises(MeasureError, match="32 rising crossings, 33 needed"):
            tran_of(tmp_path, columns)
    else:
        report = tran_of(tmp_path, columns)
        assert report.figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)
        assert report.figures["window_phase_deg"] == pytest.approx(87.0, abs=0.01)
        assert "startup" in report.problems
        # the 31 points of track are too few to fit
        assert "track" in report.problems and refused_as_90_deg(report)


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
    assert result.stderr == ""
    figures = printed(result.stdout)
    wells = [f"well_{net}_{kind}" for net in "abcd" for kind in ("min_v", "max_v", "below_vdd_v", "below_vtune_v")]
    assert list(figures) == [*PHASE_FIGURES, "startup_ns", "swing_mvpp", "iq_mismatch_db", "supply_current_ma",
                             "max_device_v", *wells, "drain_above_well_v"]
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


def test_cli_refused_phase_prints_90_deg_and_the_other_figures(tmp_path):
    write_table(tmp_path / "tran.txt", record(grid(132.25), phase=settle(92.8, 12.8, 60e-9)))
    manifest = manifest_file(tmp_path, MANIFEST)
    result = run_cli("tran", "--manifest", str(manifest), folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert "quadrature_error_deg = 90\n" in result.stdout and "q_leads_i = 0\n" in result.stdout
    assert figures["lock_tau_ns"] > 20.0
    assert {"settled_phase_deg", "window_phase_deg", "startup_ns", "swing_mvpp", "drain_above_well_v"} <= set(figures)
    assert result.stderr.startswith("refused: the settled phase")
    assert all(line.startswith("refused: ") for line in result.stderr.splitlines())


@pytest.mark.parametrize("case", ["no file", "empty", "no manifest", "no gates", "garbled row", "missing column",
                                  "few rows", "short run", "fft", "unlocked tune"])
def test_cli_refused_input_prints_nothing_and_fails(tmp_path, case, capsys):
    columns = record(grid())
    if case == "missing column":
        del columns["qn"]
    if case == "few rows":
        columns = {name: values[:measure.MIN_ROWS - 1] for name, values in columns.items()}
    if case == "short run":
        time = grid(measure.WINDOW_CYCLES + 0.25)
        columns = record(time, i_envelope=np.full_like(time, AMPLITUDE), q_envelope=np.full_like(time, AMPLITUDE))
    if case == "fft":
        columns = record(grid(), q_shape=lambda angle: np.sin(angle) + 0.0095 * np.cos(2 * angle))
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
    path = write_table(tmp_path / "run.txt", record(grid(), phase=settle(91.5, 11.5, 3e-9)))
    result = run_cli("phase", str(path), "--step-ns", "5")
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["time_ns", "phase_deg"]
    rows = [[float(value) for value in line.split()] for line in lines[1:-4]]
    assert np.allclose(np.diff([row[0] for row in rows]), 5.0)
    assert rows[-1][1] == pytest.approx(91.5, abs=0.05)
    figures = printed("\n".join(lines[-4:]))
    assert list(figures) == ["settled_phase_deg", "phase_uncertainty_deg", "lock_tau_ns", "remaining_deg"]
    assert figures["settled_phase_deg"] == pytest.approx(91.5, abs=0.02)
    assert figures["lock_tau_ns"] == pytest.approx(3.0, rel=0.05)


def test_cli_phase_study_of_an_undecided_track_prints_its_reasons(tmp_path, capsys):
    path = write_table(tmp_path / "run.txt", record(grid(132.25), phase=settle(92.8, 12.8, 60e-9)))
    assert measure.main(["phase", str(path)]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert list(printed("\n".join(lines[-4:]))) == ["settled_phase_deg", "phase_uncertainty_deg", "lock_tau_ns",
                                                    "remaining_deg"]
    assert printed("\n".join(lines[-4:]))["lock_tau_ns"] > 20.0
    assert captured.err.startswith("refused: the settled phase")


def test_a_beat_whose_q_crossings_leave_a_line_prints_90_deg(tmp_path):
    # review case R19: a strongly pulled beat puts the Q crossings up to 0.17 periods off a line
    report = tran_of(tmp_path, record(grid(), phase=lambda time: 80.0 + 60.0 * np.sin(2 * np.pi * 3e8 * time)))
    assert set(report.problems) == {"beat"}
    assert refused_as_90_deg(report)
    assert report.figures["frequency_ghz"] == pytest.approx(5.0, rel=1e-6)
