import math
import re
import threading
import time as clock
from pathlib import Path

import numpy as np
import pytest

from routedtank import measure
from routedtank.analysis import lock
from routedtank.analysis.lock import Lock, LockError, Row
from routedtank.characterise import corners, spice
from routedtank.measure import MeasureError

FREQUENCY = 5e9
PERIOD = 1 / FREQUENCY
POINTS = 40
KICK = 2e-9
GROWTH = 0.5e-9
INITIAL = 1e-4
AMPLITUDE = 0.35


def grown(time, settled=AMPLITUDE):
    elapsed = np.clip(time - KICK, 0, None)
    envelope = settled / np.sqrt(1 + (settled ** 2 / INITIAL ** 2 - 1) * np.exp(-2 * elapsed / GROWTH))
    return np.where(time >= KICK, envelope, 0.0)


def approach(start, final, tau):
    """Phase (deg) that moves from start at time zero towards final with time constant tau."""
    return lambda time: final + (start - final) * np.exp(-time / tau)


def waveforms(phase, cycles, i_envelope=None, q_envelope=None, q_frequency=FREQUENCY):
    """Columns of a lock run: I+ - I- = envelope sin(wt), and Q leading it by phase (deg, a function of time)."""
    time = np.arange(int(round(cycles * POINTS)) + 1) * (PERIOD / POINTS)
    i_diff = (grown(time) if i_envelope is None else i_envelope(time)) * np.sin(2 * np.pi * FREQUENCY * time)
    q_angle = 2 * np.pi * q_frequency * time + np.radians(phase(time))
    q_diff = (grown(time) if q_envelope is None else q_envelope(time)) * np.sin(q_angle)
    return {"time": time, "ip": 0.2 + i_diff / 2, "in": 0.2 - i_diff / 2,
            "qp": 0.2 + q_diff / 2, "qn": 0.2 - q_diff / 2}


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    row = " ".join(["% .15e"] * len(names))
    Path(path).write_text("".join(f" {name:<22}" for name in names) + "\n"
                          + "\n".join(row % tuple(values) for values in table.tolist()) + "\n")
    return path


def found(tau=2e-9, end_phase=90.0, remaining=0.01, fell_back=False):
    return Lock(6e-9, tau, fell_back, end_phase, 0.0, remaining, ((20e-9, end_phase + 1.0),))


# tau and phase against hand values

@pytest.mark.parametrize("start, final", [(0, 90), (180, 90), (0, -90), (180, 270)])
@pytest.mark.parametrize("tau", [3e-9, 10e-9])
def test_an_exponential_lock_from_either_start_gives_its_tau_and_phase(start, final, tau):
    result = lock.lock(waveforms(approach(start, final, tau), 20 * tau / PERIOD + 40), 20e-9)
    assert result.tau == pytest.approx(tau, rel=0.05)
    assert not result.fell_back
    assert result.end_phase == pytest.approx(measure.wrap(final), abs=0.01)
    assert result.state == "locked"


def test_remaining_movement_and_samples_against_hand_values():
    # a slow lock still 4.5 deg short at 60 ns; the end rate is that of the
    # centre of the last 16 Q crossings
    tau, cycles = 20e-9, 300.25
    phase = approach(0.0, 90.0, tau)
    result = lock.lock(waveforms(phase, cycles), 20e-9)
    centre = (math.floor(cycles) - 7.5) * PERIOD - 90 / 360 * PERIOD
    assert result.tau == pytest.approx(tau, rel=0.05)
    assert result.remaining == pytest.approx(90 * math.exp(-centre / tau), rel=0.05)
    assert result.rate > 0
    assert result.state == "moving"
    assert [at for at, _ in result.samples] == pytest.approx([20e-9, 40e-9])
    assert [value for _, value in result.samples] == pytest.approx([phase(20e-9), phase(40e-9)], abs=0.05)


def test_a_sample_before_the_track_starts_is_empty():
    result = lock.lock(waveforms(approach(0, 90, 3e-9), 100.25), 5e-9)
    assert result.settled_from > 5e-9
    assert result.samples[0] == (5e-9, None)
    assert all(value is not None for _, value in result.samples[1:])


def test_a_still_phase_falls_back_to_the_whole_track_and_says_so():
    result = lock.lock(waveforms(lambda time: 90 + 0 * time, 200.25), 20e-9)
    assert result.fell_back
    assert result.tau == pytest.approx(200.25 * PERIOD - result.settled_from)
    assert result.state == "locked"


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_cores_at_different_frequencies_do_not_lock(offset):
    result = lock.lock(waveforms(lambda time: 90 + 0 * time, 300.25, q_frequency=FREQUENCY * (1 + offset)), 20e-9)
    assert result.state != "locked"
    assert result.remaining > measure.REMAINING_LIMIT_DEG


@pytest.mark.parametrize("remaining, state", [(0.19, "locked"), (0.21, "moving"), (math.inf, "drifting")])
def test_state_against_the_remaining_limit(remaining, state):
    tau = math.inf if math.isinf(remaining) else 2e-9
    assert found(tau=tau, remaining=remaining).state == state


# runs that must fail

def test_a_dead_q_fails():
    with pytest.raises(MeasureError, match="Q does not oscillate"):
        lock.lock(waveforms(lambda time: 90 + 0 * time, 200.25, q_envelope=lambda time: 0 * time), 20e-9)


def test_a_kick_that_rings_down_fails():
    def ringing(time):
        return np.where(time >= KICK, INITIAL * np.exp(-np.clip(time - KICK, 0, None) / 2e-9), 0.0)
    with pytest.raises(MeasureError, match="does not oscillate"):
        lock.lock(waveforms(lambda time: 90 + 0 * time, 200.25, i_envelope=ringing, q_envelope=ringing), 20e-9)


@pytest.mark.parametrize("settled, fails", [(0.009, True), (0.011, False)])
def test_a_final_peak_under_10_mv_fails(settled, fails):
    def envelope(time):
        return grown(time, settled)
    record = waveforms(lambda time: 90 + 0 * time, 200.25, i_envelope=envelope, q_envelope=envelope)
    if fails:
        with pytest.raises(MeasureError, match="final peak"):
            lock.lock(record, 20e-9)
    else:
        assert lock.lock(record, 20e-9).state == "locked"


@pytest.mark.parametrize("cycles, fails", [(50.5, True), (51.5, False)])
def test_fewer_than_51_rising_crossings_fail(cycles, fails):
    def steady(time):
        return AMPLITUDE + 0 * time
    record = waveforms(lambda time: 90 + 0 * time, cycles, i_envelope=steady, q_envelope=steady)
    if fails:
        with pytest.raises(MeasureError, match="50 rising crossings"):
            lock.lock(record, 5e-9)
    else:
        assert lock.lock(record, 5e-9).end_phase == pytest.approx(90.0, abs=0.01)


def test_missing_columns_fail():
    record = waveforms(lambda time: 90 + 0 * time, 200.25)
    del record["qn"]
    with pytest.raises(MeasureError, match="qn"):
        lock.lock(record, 20e-9)


def fake_spice(deck, folder, files=None, timeout_s=None):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return ""


@pytest.mark.parametrize("text", [None, "time ip in qp qn\n1 2 3\n", "garbage\n"])
def test_a_missing_or_garbled_waveform_file_fails(tmp_path, monkeypatch, text):
    def writes(deck, folder, files=None, timeout_s=None):
        fake_spice(deck, folder, files)
        if text is not None:
            (Path(folder) / lock.WAVEFORMS).write_text(text)
        return ""
    monkeypatch.setattr(spice, "run", writes)
    with pytest.raises(MeasureError):
        lock.run("tt", 0.6, 1, 150e-9, tmp_path / "run", {})


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        lock.run("tt", 0.6, 1, 150e-9, tmp_path / "run", {})


def test_the_command_fails_and_lists_the_run_whose_file_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_spice)
    assert lock.main(["--out", str(tmp_path), "--corners", "tt"]) == 1
    captured = capsys.readouterr()
    assert "error: tt_vtune_0.0_plus:" in captured.err and "cannot be read" in captured.err
    text = (tmp_path / "lock.txt").read_text()
    assert text.splitlines()[0] == lock.GENERATED
    assert "6 of 6 runs failed, so the summary is not given" in text
    assert "longest tau" not in text


def test_a_missing_schematic_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lock, "SCHEMATIC", tmp_path / "qvco.spice")
    assert lock.main(["--out", str(tmp_path / "out"), "--corners", "tt"]) == 1
    assert "qvco.spice cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "out" / "lock.txt").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "nokit"], "no corner named nokit"),
    (["--corners", ","], "names no corner"),
    (["--stop-ns", "20"], "must be over 20"),
    (["--stop-ns", "x"], "invalid float"),
])
def test_bad_arguments_fail(tmp_path, capsys, arguments, message):
    def never(*point):
        raise AssertionError("no run may start")
    try:
        code = lock.main(["--out", str(tmp_path), *arguments], runner=never)
    except SystemExit as exit:
        code = exit.code
    assert code == 1
    assert message in capsys.readouterr().err


# deck

def test_the_deck_takes_each_point(tmp_path):
    text = lock.deck_text(1.2, -1, 150e-9)
    for line in (".param vtune=1.2", ".param qsign=-1", ".param stop=1.5e-07"):
        assert text.count(line + "\n") == 1


@pytest.mark.parametrize("edit", ["drop", "double"])
def test_a_deck_without_exactly_one_parameter_line_fails(tmp_path, edit):
    text = lock.DECK.read_text()
    text = text.replace(".param qsign=1\n", "" if edit == "drop" else ".param qsign=1\n.param qsign=1\n")
    deck = tmp_path / "lock.sp"
    deck.write_text(text)
    with pytest.raises(LockError, match=r"qsign"):
        lock.deck_text(0.6, 1, 150e-9, deck)


def test_both_kicks_carry_the_same_charge_at_the_same_instant():
    text = lock.DECK.read_text()
    i_kick = re.search(r"^Ikick IN IP pulse\(0 1u (.*)\)$", text, re.MULTILINE)
    q_kick = re.search(r"^Ikickq QN QP pulse\(0 \{qsign \* 1u\} (.*)\)$", text, re.MULTILINE)
    assert i_kick and q_kick and i_kick.group(1) == q_kick.group(1) == "2n 10p 10p 90p 1"


# study

def test_the_study_runs_every_point_at_most_three_at_once(tmp_path):
    running, most, seen, guard = [0], [0], [], threading.Lock()

    def runner(corner, vtune, qsign, stop_s, folder, files):
        with guard:
            running[0] += 1
            most[0] = max(most[0], running[0])
            seen.append(Path(folder).name)
        clock.sleep(0.05)
        with guard:
            running[0] -= 1
        return found()

    rows = lock.study(tmp_path, stop_ns=150.0, runner=runner)
    assert most[0] == lock.RUNS_AT_ONCE
    assert [(row.corner, row.vtune, row.qsign) for row in rows] == [
        (corner, vtune, qsign) for corner in ("tt", "ss_hot", "ff_cold") for vtune in (0.0, 0.6, 1.2)
        for qsign in (1, -1)]
    assert sorted(seen) == sorted(lock.run_name(row.corner, row.vtune, row.qsign) for row in rows)
    assert "ss_hot_vtune_1.2_minus" in seen


def rows_of(taus):
    return [Row(f"c{k}", 0.6, 1, lock=found(tau=tau)) for k, tau in enumerate(taus)]


@pytest.mark.parametrize("taus, worst", [
    ([2e-9, 5e-9], "c1"), ([5e-9, 2e-9], "c0"), ([math.inf, 5e-9], "c0"), ([5e-9, math.inf], "c1"),
    ([4e-9, 4e-9], "c0")])
def test_the_longest_tau_is_found_in_either_order(taus, worst):
    assert lock.longest(rows_of(taus)).corner == worst


def test_longest_of_no_measured_run_fails():
    with pytest.raises(LockError):
        lock.longest([Row("tt", 0.6, 1, error="failed")])


@pytest.mark.parametrize("first, second, expected", [
    (90.0, 90.9, "same phase, Q leads I"), (90.9, 90.0, "same phase, Q leads I"),
    (90.0, 91.1, "locked to phases 1.1 deg apart"), (91.1, 90.0, "locked to phases 1.1 deg apart"),
    (-90.0, -90.5, "same phase, Q lags I"), (179.6, -179.6, "same phase, Q leads I"),
    (90.0, -90.0, "locked to phases 180 deg apart")])
def test_the_two_starts_are_paired_by_their_end_phase(first, second, expected):
    plus = Row("tt", 0.6, 1, lock=found(end_phase=first))
    minus = Row("tt", 0.6, -1, lock=found(end_phase=second))
    assert lock.pairing(plus, minus) == expected


@pytest.mark.parametrize("remaining", [(0.3, 0.01), (0.01, 0.3)])
def test_a_start_that_has_not_locked_is_named(remaining):
    plus = Row("tt", 0.6, 1, lock=found(remaining=remaining[0]))
    minus = Row("tt", 0.6, -1, lock=found(remaining=remaining[1]))
    name = "plus" if remaining[0] > remaining[1] else "minus"
    assert lock.pairing(plus, minus) == f"not locked ({name} moving)"


def test_the_table_counts_taus_over_3_ns_and_names_fallbacks():
    rows = [Row("tt", 0.0, 1, lock=found(tau=2.9e-9)), Row("tt", 0.0, -1, lock=found(tau=3.1e-9)),
            Row("tt", 0.6, 1, lock=found(tau=140e-9, fell_back=True)),
            Row("tt", 0.6, -1, lock=found(tau=math.inf, remaining=math.inf))]
    lines = lock.table(rows, 150.0)
    assert lines[0].split() == ["corner", "vtune_v", "start", "tau_ns", "tau_from", "end_deg", "remaining_deg",
                                "state", "at_20ns", "at_40ns", "at_60ns", "at_80ns", "at_100ns", "at_120ns",
                                "at_140ns"]
    assert lines[1].split() == ["tt", "0.0", "plus", "2.90", "fit", "90.00", "0.010", "locked", "91.0",
                                "-", "-", "-", "-", "-", "-"]
    assert lines[3].split()[3:5] == ["140.00", "span"]
    assert lines[4].split()[3] == "inf" and lines[4].split()[7] == "drifting"
    assert "longest tau: inf ns at tt, VTUNE 0.6 V, start minus" in lines
    assert "tau over 3 ns: 3 of 4 runs" in lines
    assert "tau is the whole track (no measurable movement) at: tt_vtune_0.6_plus" in lines
    assert "tt, VTUNE 0.0 V: same phase, Q leads I" in lines
    assert "tt, VTUNE 0.6 V: not locked (minus drifting)" in lines


def test_the_command_writes_the_table(tmp_path, capsys):
    def runner(corner, vtune, qsign, stop_s, folder, files):
        return found(end_phase=90.0 if vtune < 1 else -90.0)
    assert lock.main(["--out", str(tmp_path), "--corners", "tt,ff_cold", "--stop-ns", "60"], runner=runner) == 0
    printed = capsys.readouterr().out
    text = (tmp_path / "lock.txt").read_text()
    assert text == lock.GENERATED + "\n" + printed
    assert "ff_cold, VTUNE 1.2 V: same phase, Q lags I" in text
    assert len([line for line in text.splitlines() if line.startswith("        tt")]) == 6


# ngspice: the sense of the two kicks

@pytest.mark.parametrize("qsign, start", [(1, 0.0), (-1, 180.0)])
def test_the_q_kick_starts_q_in_or_against_the_phase_of_i(tmp_path, qsign, start):
    # 2.5 ns after the kick the pair is still in the first cycles of its growth,
    # so Q sits near the phase that the kicks gave it
    deck = tmp_path / "lock.sp"
    deck.write_text(lock.deck_text(0.6, qsign, 4.5e-9))
    spice.run(deck, tmp_path / "run", {"corner.spice": corners.named("tt").header(), **lock.netlists()})
    record = measure.read_waveforms(tmp_path / "run" / lock.WAVEFORMS, lock.COLUMNS)
    after = record["time"] >= 2.2e-9
    times, phases = measure.phase_track(record["time"][after], (record["ip"] - record["in"])[after],
                                        (record["qp"] - record["qn"])[after])
    assert abs(measure.wrap(phases[0] - start)) < 30.0


def test_reread_measures_the_waveforms_left_by_an_earlier_run(tmp_path):
    folder = tmp_path / lock.run_name("tt", 0.6, 1)
    folder.mkdir()
    write(folder / lock.WAVEFORMS, waveforms(approach(60.0, 90.0, 10e-9), 600.25))
    found_lock = lock.reread("tt", 0.6, 1, 150e-9, folder, {})
    assert found_lock.tau == pytest.approx(10e-9, rel=0.05)
    assert found_lock.end_phase == pytest.approx(90.0, abs=0.01)


def test_reread_of_a_folder_without_waveforms_fails(tmp_path):
    with pytest.raises(MeasureError):
        lock.reread("tt", 0.6, 1, 150e-9, tmp_path / "absent", {})
