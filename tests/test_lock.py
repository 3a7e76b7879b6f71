import dataclasses
import math
import re
import threading
import time as clock
import tomllib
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
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def grown(time, settled=AMPLITUDE, kick=KICK):
    elapsed = np.clip(time - kick, 0, None)
    envelope = settled / np.sqrt(1 + (settled ** 2 / INITIAL ** 2 - 1) * np.exp(-2 * elapsed / GROWTH))
    return np.where(time >= kick, envelope, 0.0)


def approach(start, final, tau):
    """Phase (deg) that moves from start at time zero towards final with time constant tau."""
    return lambda time: final + (start - final) * np.exp(-time / tau)


def waveforms(phase, cycles, i_envelope=None, q_envelope=None, q_frequency=FREQUENCY):
    """Columns of a lock run: I+ - I- = envelope sin(wt), and Q leading it by phase (deg, a function of time)."""
    time = np.arange(int(round(cycles * POINTS)) + 1) * (PERIOD / POINTS)
    i_diff = (grown(time) if i_envelope is None else i_envelope(time)) * np.sin(2 * np.pi * FREQUENCY * time)
    q_angle = 2 * np.pi * q_frequency * time + np.radians(phase(time))
    q_diff = (grown(time) if q_envelope is None else q_envelope(time)) * np.sin(q_angle)
    return columns(time, i_diff, q_diff)


def columns(time, i_diff, q_diff):
    return {"time": time, "ip": 0.2 + i_diff / 2, "in": 0.2 - i_diff / 2,
            "qp": 0.2 + q_diff / 2, "qn": 0.2 - q_diff / 2}


def write(path, table_columns):
    names = list(table_columns)
    table = np.column_stack([table_columns[name] for name in names])
    row = " ".join(["% .15e"] * len(names))
    Path(path).write_text("".join(f" {name:<22}" for name in names) + "\n"
                          + "\n".join(row % tuple(values) for values in table.tolist()) + "\n")
    return path


SETTLING = measure.settling_fit(np.arange(200) * PERIOD, 90.0 - 10.0 * np.exp(-np.arange(200) / 40.0))


def found(tau=2e-9, settled=90.0, problems=None):
    settling = dataclasses.replace(SETTLING, settled=settled, tau=tau)
    return Lock(6e-9, settling, problems or {}, ((20e-9, settled + 1.0),))


# tau and phase against hand values

@pytest.mark.parametrize("start, final", [(0, 90), (180, 90), (0, -90), (180, 270), (45, 90), (-45, -90)])
@pytest.mark.parametrize("tau", [3e-9, 10e-9])
def test_an_exponential_lock_from_any_start_gives_its_tau_and_phase(start, final, tau):
    result = lock.lock(waveforms(approach(start, final, tau), 20 * tau / PERIOD + 40), 20e-9)
    assert result.tau == pytest.approx(tau, rel=0.05)
    assert result.settled == pytest.approx(measure.wrap(final), abs=0.01)
    assert result.order == ("leads" if measure.wrap(final) > 0 else "lags")
    assert result.state == "settled"


def test_a_slow_lock_is_extrapolated_to_its_settled_phase_and_sampled():
    # still 4.5 deg short at 60 ns, so the settled phase comes from the fit
    tau, cycles = 20e-9, 300.25
    phase = approach(0.0, 90.0, tau)
    result = lock.lock(waveforms(phase, cycles), 20e-9)
    assert result.tau == pytest.approx(tau, rel=0.05)
    assert result.settled == pytest.approx(90.0, abs=0.2)
    assert result.settling.remaining > 1.0
    assert [at for at, _ in result.samples] == pytest.approx([20e-9, 40e-9])
    assert [value for _, value in result.samples] == pytest.approx([phase(20e-9), phase(40e-9)], abs=0.05)


def test_a_sample_before_the_track_starts_is_empty():
    result = lock.lock(waveforms(approach(0, 90, 3e-9), 100.25), 5e-9)
    assert result.settled_from > 5e-9
    assert result.samples[0] == (5e-9, None)
    assert all(value is not None for _, value in result.samples[1:])


def test_a_still_phase_settles_where_it_stands():
    result = lock.lock(waveforms(lambda time: 45 + 0 * time, 200.25), 20e-9)
    assert result.settled == pytest.approx(45.0, abs=0.01)
    assert result.state == "settled"


def test_a_fast_first_mode_leaves_the_settled_phase_decided():
    # 0.003 deg still to come and 0.09 deg uncertain, but 0.27 deg rms off one exponential over the whole track
    result = lock.lock(waveforms(lambda time: 90 - 80 * np.exp(-time / 4e-9) - 5 * np.exp(-time / 20e-9), 750.25),
                       20e-9)
    assert result.settled == pytest.approx(90.0, abs=0.01)
    assert result.settling.uncertainty < measure.FIT_UNCERTAINTY_DEG
    assert result.state == "settled"


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_cores_at_different_frequencies_are_undecided(offset):
    result = lock.lock(waveforms(lambda time: 90 + 0 * time, 300.25, q_frequency=FREQUENCY * (1 + offset)), 20e-9)
    assert not result.decided
    assert result.state != "settled"


def test_a_phase_that_leaves_quadrature_is_named():
    result = lock.lock(waveforms(approach(80.0, 0.0, 5e-9), 400.25), 20e-9)
    assert "leaving" in result.problems
    assert result.state == "leaving"


@pytest.mark.parametrize("problems, state", [
    ({}, "settled"), ({"uncertainty": "u"}, "undecided"), ({"residual": "r"}, "undecided"),
    ({"leaving": "l"}, "leaving"), ({"residual": "r", "leaving": "l"}, "leaving")])
def test_the_state_names_why_a_phase_is_not_decided(problems, state):
    assert found(problems=problems).state == state


@pytest.mark.parametrize("settled, order", [(0.5, "leads"), (-0.5, "lags"), (179.5, "leads"), (190.0, "lags")])
def test_the_order_is_the_sign_of_the_wrapped_settled_phase(settled, order):
    assert found(settled=settled).order == order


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
        assert lock.lock(record, 20e-9).state == "settled"


@pytest.mark.parametrize("cycles, fails", [(50.5, True), (51.5, False)])
def test_fewer_than_51_rising_crossings_fail(cycles, fails):
    def steady(time):
        return AMPLITUDE + 0 * time
    record = waveforms(lambda time: 90 + 0 * time, cycles, i_envelope=steady, q_envelope=steady)
    if fails:
        with pytest.raises(MeasureError, match="50 rising crossings"):
            lock.lock(record, 5e-9)
    else:
        assert lock.lock(record, 5e-9).settled == pytest.approx(90.0, abs=0.01)


@pytest.mark.parametrize("cycles, fails", [(80.25, True), (81.25, False)])
def test_a_track_of_fewer_than_12_blocks_after_start_up_fails(cycles, fails):
    # start-up takes the first 33 cycles, leaving 47 and 48 points
    record = waveforms(lambda time: 90 + 0 * time, cycles)
    if fails:
        with pytest.raises(MeasureError, match="settling fit"):
            lock.lock(record, 5e-9)
    else:
        assert lock.lock(record, 5e-9).settled == pytest.approx(90.0, abs=0.01)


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
        lock.run("tt", 0.6, 45.0, 150e-9, tmp_path / "run", {})


def test_a_run_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        lock.run("tt", 0.6, 45.0, 150e-9, tmp_path / "run", {})


def test_the_command_fails_and_lists_the_run_whose_file_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", fake_spice)
    monkeypatch.setattr(lock, "netlists", lambda schematic=None: {})
    assert lock.main(["--out", str(tmp_path), "--corners", "tt", "--vtunes", "0,0.6"]) == 1
    captured = capsys.readouterr()
    assert "error: tt_vtune_0.00_start_0:" in captured.err and "cannot be read" in captured.err
    text = (tmp_path / "lock.txt").read_text()
    assert text.splitlines()[0] == lock.GENERATED
    assert "tt: 8 of 8 runs failed, so its summary is not given" in text
    assert "lock range" not in text


def test_a_missing_schematic_fails(tmp_path, capsys):
    schematic = tmp_path / "variant" / "qvco.spice"
    assert lock.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic)],
                     runner=never) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"error: {schematic} cannot be read")
    assert not (tmp_path / "out").exists()


def never(*point):
    raise AssertionError("no run may start")


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "nokit"], "no corner named nokit"),
    (["--corners", ","], "names no corner"),
    (["--stop-ns", "20"], "must be over 20"),
    (["--stop-ns", "x"], "invalid float"),
    (["--vtunes", "0,x"], "--vtunes must be a comma list of numbers"),
    (["--vtunes", ","], "--vtunes names no value"),
    (["--vtunes", "0.6,0.6"], "--vtunes names a value twice"),
    (["--vtunes", "0,nan"], "not a finite number"),
    (["--vtunes", "0.125"], "whole multiples of 10 mV, not 0.125"),
    (["--starts", "-180"], "(-180, 180] deg, not -180"),
    (["--starts", "180.1"], "(-180, 180] deg, not 180.1"),
    (["--starts", "45,45"], "--starts names a value twice"),
    (["--jobs", "0"], "--jobs must be at least 1"),
    (["--jobs", "1.5"], "invalid int"),
])
def test_bad_arguments_fail(tmp_path, capsys, arguments, message):
    try:
        code = lock.main(["--out", str(tmp_path), *arguments], runner=never)
    except SystemExit as exit:
        code = exit.code
    assert code == 1
    assert message in capsys.readouterr().err


# deck

@pytest.mark.parametrize("start", [0.0, 180.0, 45.0, -45.0])
def test_the_deck_takes_each_point(start):
    text = lock.deck_text(1.2, start, 150e-9)
    for line in (".param vtune=1.2", f".param qlead={start:g}", ".param stop=1.5e-07"):
        assert text.count(line + "\n") == 1
    assert "qsign" not in text


@pytest.mark.parametrize("edit", ["drop", "double"])
def test_a_deck_without_exactly_one_qlead_line_fails(tmp_path, edit):
    text = lock.DECK.read_text()
    assert text.count(".param qlead=80\n") == 1
    text = text.replace(".param qlead=80\n", "" if edit == "drop" else ".param qlead=80\n.param qlead=80\n")
    deck = tmp_path / "lock.sp"
    deck.write_text(text)
    with pytest.raises(LockError, match=r"qlead"):
        lock.deck_text(0.6, 45.0, 150e-9, deck)


def spice_value(text, names):
    """A number or brace expression of the deck, with the parameters in names."""
    expression = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?(?:e[+-]?\d+)?)([fpnum])(?!\w)",
                        lambda match: f"({match.group(1)} * {SUFFIXES[match.group(2)]})", text.strip("{}"))
    return eval(expression, {"__builtins__": {}}, dict(names))


def kicks(text):
    """(time in s, sign on the P node against the N node) of the I and Q kicks of a deck."""
    names = {}
    for name, value in re.findall(r"^\.param (\w+)=(.*)$", text, re.MULTILINE):
        names[name] = spice_value(value, names)
    found_kicks = {}
    for name, drawn, fed, arguments in re.findall(r"^(Ikickq?) (\S+) (\S+) pulse\((.*)\)$", text, re.MULTILINE):
        values = [spice_value(item, names) for item in re.findall(r"\{[^}]*\}|\S+", arguments)]
        nodes = {"Ikick": ("IP", "IN"), "Ikickq": ("QP", "QN")}[name]
        # ngspice's current source drives its current out of its second node
        sign = {nodes: 1, nodes[::-1]: -1}[(fed, drawn)]
        found_kicks[name] = (values[2], sign * values[1])
    return found_kicks["Ikick"], found_kicks["Ikickq"], names["fseed"]


@pytest.mark.parametrize("start", [0.0, 180.0, 45.0, -45.0])
@pytest.mark.parametrize("vtune", [0.0, 0.6, 1.2])
def test_each_start_kicks_q_at_the_phase_it_names(start, vtune):
    # each tank rings at the seed frequency from its kick with the kick's sign
    (i_time, i_sign), (q_time, q_sign), frequency = kicks(lock.deck_text(vtune, start, 150e-9))
    assert abs(i_sign) == abs(q_sign) == 1e-6
    time = np.arange(int(round(120 * POINTS)) + 1) / (POINTS * frequency)

    def ring(kick, sign):
        return np.sign(sign) * grown(time, kick=kick) * np.cos(2 * np.pi * frequency * (time - kick))

    result = lock.lock(columns(time, ring(i_time, i_sign), ring(q_time, q_sign)), 20e-9)
    assert abs(measure.wrap(result.settled - start)) < 0.1


def test_the_deck_takes_the_benches_integration_options():
    options = tomllib.loads((lock.ROOT / "signoff" / "lo.toml").read_text())["spice"]["options"]
    assert options == "klu method=gear reltol=3e-3"
    assert re.findall(r"^\.option .*$", lock.DECK.read_text(), re.MULTILINE) == [f".option {options}"]


# study

def test_the_study_runs_every_point_at_most_jobs_at_once(tmp_path):
    running, most, seen, guard = [0], [0], [], threading.Lock()

    def runner(corner, vtune, start, stop_s, folder, files):
        with guard:
            running[0] += 1
            most[0] = max(most[0], running[0])
            seen.append(Path(folder).name)
        clock.sleep(0.02)
        with guard:
            running[0] -= 1
        return found()

    rows = lock.study(tmp_path, vtunes=(0.0, 1.05), stop_ns=150.0, jobs=2, runner=runner, files={})
    assert most[0] == 2
    assert [(row.corner, row.vtune, row.start) for row in rows] == [
        (corner, vtune, start) for corner in ("tt", "ss_hot", "ff_cold") for vtune in (0.0, 1.05)
        for start in (0.0, 180.0, 45.0, -45.0)]
    assert sorted(seen) == sorted(lock.run_name(row.corner, row.vtune, row.start) for row in rows)
    assert "ss_hot_vtune_1.05_start_-45" in seen


def test_the_default_points_are_nine_vtunes_and_four_starts():
    assert lock.VTUNES == pytest.approx([0.15 * k for k in range(9)])
    assert lock.STARTS == (0.0, 180.0, 45.0, -45.0)


def test_a_variant_schematic_goes_into_every_run_as_qvco_spice(tmp_path, monkeypatch):
    schematic = tmp_path / "variant.spice"
    schematic.write_text("* variant\n")
    decks = {}

    def ringing_spice(deck, folder, files=None, timeout_s=None):
        fake_spice(deck, folder)
        decks[Path(folder).name] = (Path(deck).read_text(), dict(files), timeout_s)
        write(Path(folder) / lock.WAVEFORMS, waveforms(approach(45.0, 90.0, 3e-9), 200.25))
        return ""

    monkeypatch.setattr(spice, "run", ringing_spice)
    assert lock.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic), "--corners", "tt",
                      "--vtunes", "0.3,0.13", "--starts", "-45", "--stop-ns", "40"]) == 0
    assert sorted(decks) == ["tt_vtune_0.13_start_-45", "tt_vtune_0.30_start_-45"]
    deck, files, timeout_s = decks["tt_vtune_0.30_start_-45"]
    assert files["qvco.spice"] == "* variant\n"
    assert set(files) == {"corner.spice", "inductor2.spice", "qvco.spice", "coupling.spice"}
    assert ".param qlead=-45\n" in deck and ".param vtune=0.3\n" in deck and ".param stop=4e-08\n" in deck
    assert timeout_s == pytest.approx(lock.TIMEOUT_S_PER_NS * 40)
    assert lock.run("tt", 0.3, -45.0, 10e-9, tmp_path / "short", files).state == "settled"
    assert decks["short"][2] == spice.TIMEOUT_S


# summary

def rows_at(corner, states, taus=None):
    """Rows of one corner from the settled phase of each start at each VTUNE (None for an undecided start)."""
    rows = []
    for k, (vtune, phases) in enumerate(states.items()):
        for start, phase in zip(lock.STARTS, phases):
            tau = 2e-9 if taus is None else taus[k]
            problems = {"uncertainty": "uncertain"} if phase is None else {}
            rows.append(Row(corner, vtune, start, lock=found(tau=tau, settled=30.0 if phase is None else phase,
                                                      problems=problems)))
    return rows


LEADS = (90.0, 90.2, 89.8, 90.0)
LAGS = (-90.0, -90.1, -90.0, -89.9)


def corner_summary(lines, corner="tt"):
    first = lines.index(corner)
    return {line.split(":")[0].strip(): line.split(":", 1)[1].strip() for line in lines[first + 1:first + 7]}


def test_a_bistable_point_in_the_middle_ends_the_lock_range():
    rows = rows_at("tt", {0.0: LEADS, 0.15: LEADS, 0.3: (90.0, -90.0, 90.0, -90.0), 0.45: LEADS, 0.6: LAGS})
    found_summary = corner_summary(lock.summary(rows))
    assert found_summary["Q leads"] == "0.00 0.15 0.45 V"
    assert found_summary["Q lags"] == "0.60 V"
    assert found_summary["bistable"] == "0.30 V"
    assert found_summary["undecided"] == "none"
    assert found_summary["lock range"] == "0.00 to 0.15 V"


def test_a_first_point_that_lags_leaves_no_lock_range():
    rows = rows_at("tt", {0.0: LAGS, 0.15: LEADS, 0.3: LEADS})
    found_summary = corner_summary(lock.summary(rows))
    assert found_summary["Q leads"] == "0.15 0.30 V"
    assert found_summary["lock range"] == "none, Q does not settle leading at 0.00 V"


def test_every_point_leading_makes_the_whole_range():
    rows = rows_at("tt", {vtune: LEADS for vtune in lock.VTUNES})
    assert corner_summary(lock.summary(rows))["lock range"] == "0.00 to 1.20 V"


@pytest.mark.parametrize("phases, state", [
    ((90.0, 91.0, 90.0, 90.0), "leads"), ((90.0, 91.1, 90.0, 90.0), "bistable"),
    ((91.1, 90.0, 90.0, 90.0), "bistable"), ((179.6, -179.6, 179.6, 179.6), "bistable"),
    ((0.3, -0.3, 0.3, 0.3), "bistable"), ((90.0, None, 90.0, 90.0), "undecided"),
    ((90.0, None, -90.0, 90.0), "bistable"), ((None, None, None, None), "undecided"),
    (LAGS, "lags")])
def test_a_point_is_classed_by_the_phases_of_its_starts(phases, state):
    assert lock.point_state(rows_at("tt", {0.6: phases})) == state


@pytest.mark.parametrize("taus, worst", [((2e-9, 5e-9), 0.15), ((5e-9, 2e-9), 0.0), ((4e-9, 4e-9), 0.0)])
def test_the_longest_tau_is_found_in_either_order(taus, worst):
    rows = rows_at("tt", {0.0: LEADS, 0.15: LEADS}, taus)
    assert lock.longest(rows).vtune == worst
    assert corner_summary(lock.summary(rows))["longest tau"] == (
        f"{1e9 * max(taus):.2f} ns at VTUNE {worst:.2f} V, start 0 deg")


def test_the_longest_tau_is_that_of_a_settled_run():
    rows = rows_at("tt", {0.0: LEADS, 0.15: (90.0, None, 90.0, 90.0)}, (5e-9, 9e-9))
    assert lock.longest(rows).lock.tau == 9e-9 and lock.longest(rows).start == 0.0
    assert lock.longest(rows_at("tt", {0.0: (None,) * 4})) is None
    assert corner_summary(lock.summary(rows_at("tt", {0.0: (None,) * 4})))["longest tau"] == "no run settled"


def test_each_corner_gets_its_own_summary():
    rows = rows_at("tt", {0.0: LEADS, 0.15: LAGS}) + rows_at("ss_hot", {0.0: LAGS, 0.15: LEADS})
    lines = lock.summary(rows)
    assert corner_summary(lines, "tt")["lock range"] == "0.00 to 0.00 V"
    assert corner_summary(lines, "ss_hot")["lock range"] == "none, Q does not settle leading at 0.00 V"


def test_the_table_has_a_row_per_run_and_the_reasons_of_undecided_runs():
    rows = [Row("tt", 0.0, 0.0, lock=found(tau=2.9e-9)),
            Row("tt", 0.0, -45.0, lock=found(tau=31e-9, settled=-88.5, problems={"leaving": "moves away"}))]
    lines = lock.table(rows, 150.0)
    assert lines[0].split() == ["corner", "vtune_v", "start_deg", "tau_ns", "settled_deg", "order",
                                "uncertainty_deg", "remaining_deg", "state", "at_20ns", "at_40ns", "at_60ns",
                                "at_80ns", "at_100ns", "at_120ns", "at_140ns"]
    uncertainty = f"{SETTLING.uncertainty:.3f}"
    remaining = [f"{row.lock.settling.remaining:.3f}" for row in rows]
    assert lines[1].split() == ["tt", "0.00", "0", "2.90", "90.00", "leads", uncertainty, remaining[0], "settled",
                                "91.0", "-", "-", "-", "-", "-", "-"]
    assert lines[2].split()[2:9] == ["-45", "31.00", "-88.50", "lags", uncertainty, remaining[1], "leaving"]
    assert "tt_vtune_0.00_start_-45: moves away" in lines
    assert corner_summary(lines)["undecided"] == "0.00 V"
    assert len({len(line) for line in lines[:3]}) == 1


def test_a_failed_run_shows_in_the_table_and_stops_the_summary():
    rows = rows_at("tt", {0.0: LEADS}) + [Row("tt", 0.15, 0.0, error="ngspice failed")]
    lines = lock.table(rows, 150.0)
    assert lines[5].split() == ["tt", "0.15", "0", "failed:", "ngspice", "failed"]
    assert lines[-1] == "tt: 1 of 5 runs failed, so its summary is not given"
    assert not any("lock range" in line for line in lines)


def test_a_failed_run_stops_only_the_summary_of_its_corner():
    # the failed run in either corner, so that the order of the corners does not decide
    for bad, good in (("tt", "ff_cold"), ("ff_cold", "tt")):
        rows = (rows_at("tt", {0.0: LEADS}) + rows_at("ff_cold", {0.0: LEADS})
                + [Row(bad, 0.15, 0.0, error="ngspice failed")])
        lines = lock.table(rows, 150.0)
        assert f"{bad}: 1 of 5 runs failed, so its summary is not given" in lines
        assert good in lines and bad not in lines
        assert not any(line.startswith(f"{good}: ") for line in lines)
        assert sum("lock range" in line for line in lines) == 1


def test_the_command_writes_the_table(tmp_path, capsys):
    def runner(corner, vtune, start, stop_s, folder, files):
        return found(settled=90.0 if vtune < 1 else -90.0)
    assert lock.main(["--out", str(tmp_path), "--corners", "tt,ff_cold", "--stop-ns", "60", "--vtunes", "1.2,0"],
                     runner=runner) == 0
    printed = capsys.readouterr().out
    text = (tmp_path / "lock.txt").read_text()
    assert text == lock.GENERATED + "\n" + printed
    lines = text.splitlines()
    assert [line.split()[1] for line in lines[2:6]] == ["0.00"] * 4
    assert corner_summary(lines, "ff_cold")["Q lags"] == "1.20 V"
    assert corner_summary(lines, "ff_cold")["lock range"] == "0.00 to 0.00 V"
    assert len([line for line in lines if line.split()[:1] == ["tt"] and len(line.split()) > 1]) == 8


# ngspice: the sense of the Q kick

def test_the_q_kick_starts_q_behind_i_for_a_negative_start(tmp_path):
    # 1.5 ns after the kick the pair is in the first cycles of its growth, so
    # Q sits near its seed; the seed's frequency fit is a few percent off the
    # schematic's, which moves the seed by up to about 10 deg
    deck = tmp_path / "lock.sp"
    deck.write_text(lock.deck_text(0.6, -45.0, 4.5e-9))
    spice.run(deck, tmp_path / "run", {"corner.spice": corners.named("tt").header(), **lock.netlists()})
    record = measure.read_waveforms(tmp_path / "run" / lock.WAVEFORMS, lock.COLUMNS)
    after = record["time"] >= 2.2e-9
    times, phases = measure.phase_track(record["time"][after], (record["ip"] - record["in"])[after],
                                        (record["qp"] - record["qn"])[after])
    assert abs(measure.wrap(phases[0] + 45.0)) < 30.0


def test_reread_measures_the_waveforms_left_by_an_earlier_run(tmp_path, capsys):
    folder = tmp_path / lock.run_name("tt", 0.6, 45.0)
    folder.mkdir()
    write(folder / lock.WAVEFORMS, waveforms(approach(60.0, 90.0, 10e-9), 750.25))
    found_lock = lock.reread("tt", 0.6, 45.0, 150e-9, folder, {})
    assert found_lock.tau == pytest.approx(10e-9, rel=0.05)
    assert found_lock.settled == pytest.approx(90.0, abs=0.01)
    assert lock.main(["--out", str(tmp_path), "--reread", "--corners", "tt", "--vtunes", "0.6", "--starts", "45",
                      "--schematic", str(tmp_path / "absent.spice")]) == 0
    assert "0.60 to 0.60 V" in capsys.readouterr().out


def test_reread_of_a_folder_without_waveforms_fails(tmp_path):
    with pytest.raises(MeasureError):
        lock.reread("tt", 0.6, 45.0, 150e-9, tmp_path / "absent", {})


@pytest.mark.parametrize("cycles, fails", [(749.0, True), (750.0, False)])
def test_reread_of_waveforms_that_end_before_the_stop_fails(tmp_path, cycles, fails):
    # 749 cycles end at 149.8 ns, just past the 0.1 % by which a run may fall short of 150 ns
    folder = tmp_path / lock.run_name("tt", 0.6, 45.0)
    folder.mkdir()
    write(folder / lock.WAVEFORMS, waveforms(approach(60.0, 90.0, 10e-9), cycles))
    if fails:
        with pytest.raises(LockError, match="before the run's stop"):
            lock.reread("tt", 0.6, 45.0, 150e-9, folder, {})
    else:
        assert lock.reread("tt", 0.6, 45.0, 150e-9, folder, {}).settled == pytest.approx(90.0, abs=0.01)


def test_a_failed_run_shows_the_file_name_of_a_path_in_its_message():
    rows = rows_at("tt", {0.0: LEADS}) + [Row("tt", 0.15, 0.0, error="/tmp/tmpab12/run/lock.sp: ngspice failed")]
    (line,) = [line for line in lock.table(rows, 150.0) if "failed:" in line]
    assert line.endswith("failed: lock.sp: ngspice failed") and "/tmp" not in line
