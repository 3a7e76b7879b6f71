import json
import os
import tomllib

import numpy as np
import pytest

from routedtank import inductor, measure, tran
from routedtank.characterise import spice
from routedtank.characterise.spice import SpiceError
from conftest import ROOT
from test_measure import CYCLES, FREQUENCY, PERIOD, grid, record, settle

TOY = """* toy: a 1 GHz sine into an RC low-pass
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 0.1p
.end
"""
TOY_COLUMNS = {"a": "v(a)", "b": "v(b)"}


def toy_deck(tmp_path, text=TOY):
    deck = tmp_path / "toy.sp"
    deck.write_text(text)
    return deck


def ends_at(path):
    return measure.read_waveforms(path, ["a", "b"])["time"][-1]


# stops

@pytest.mark.parametrize("temp, stop", [(125, 22), (101, 22), (99, 18), (27, 18), (-40, 18)])
def test_a_sample_runs_the_shortest_length_only(temp, stop):
    assert tran.stops_ns(True, temp) == [stop]


@pytest.mark.parametrize("temp, first", [(125, 22), (27, 20)])
def test_a_nominal_run_is_checked_every_10_ns_up_to_300_ns(temp, first):
    stops = tran.stops_ns(False, temp)
    assert stops[0] == first and stops[1] == 30 and stops[-1] == 300
    assert np.all(np.diff(stops[1:]) == 10)


# driving ngspice

def test_a_run_stops_at_the_first_stop_where_it_is_finished(tmp_path):
    deck = toy_deck(tmp_path)
    seen = []

    def finished(found):
        seen.append(found["time"][-1])
        return found["time"][-1] > 25e-9

    assert tran.run(deck, [10, 20, 30, 40], finished, TOY_COLUMNS, outputs=("v(b)",)) == 30
    # each checkpoint holds the record up to the first step past its stop, at most the 10 ps step away
    assert seen == pytest.approx([10e-9, 20e-9, 30e-9], abs=10e-12)
    assert all(time >= stop for time, stop in zip(seen, [10e-9, 20e-9, 30e-9]))
    assert ends_at(tmp_path / tran.WAVEFORMS) == pytest.approx(30e-9, abs=10e-12)


def test_a_run_that_never_finishes_ends_at_its_last_stop(tmp_path):
    deck = toy_deck(tmp_path)
    assert tran.run(deck, [10, 20, 30], lambda found: False, TOY_COLUMNS, outputs=("v(b)",)) == 30
    assert ends_at(tmp_path / tran.WAVEFORMS) == pytest.approx(30e-9, rel=1e-9)


def test_a_run_in_steps_gives_the_waveform_of_one_run(tmp_path):
    (tmp_path / "steps").mkdir()
    (tmp_path / "once").mkdir()
    tran.run(toy_deck(tmp_path / "steps"), [7, 13, 30], lambda found: False, TOY_COLUMNS, outputs=("v(b)",))
    tran.run(toy_deck(tmp_path / "once"), [30], lambda found: False, TOY_COLUMNS, outputs=("v(b)",))
    steps = measure.read_waveforms(tmp_path / "steps" / tran.WAVEFORMS, ["b"])
    once = measure.read_waveforms(tmp_path / "once" / tran.WAVEFORMS, ["b"])
    # a halt restarts the integration with a small step, so the two agree within the default reltol of 1e-3
    assert np.interp(once["time"], steps["time"], steps["b"]) == pytest.approx(once["b"], abs=1e-3)


def test_a_single_stop_writes_no_checkpoint(tmp_path):
    tran.run(toy_deck(tmp_path), [20], lambda found: pytest.fail("a single stop is not checked"), TOY_COLUMNS,
             outputs=("v(b)",))
    assert not (tmp_path / tran.CHECKPOINT).exists()


@pytest.mark.parametrize("body, where", [
    ("X1 a b nosuchcell\n", "loading"),
    ("V2 a 0 dc 2\n", "tran"),
])
def test_a_deck_that_ngspice_refuses_fails(tmp_path, body, where):
    deck = toy_deck(tmp_path, TOY.replace(".end", body + ".end"))
    with pytest.raises(SpiceError, match=f"during .*{where}"):
        tran.run(deck, [10, 20], lambda found: False, TOY_COLUMNS, outputs=("v(b)",))


def test_a_column_that_ngspice_cannot_write_fails(tmp_path):
    with pytest.raises(SpiceError):
        tran.run(toy_deck(tmp_path), [10], lambda found: False, {"c": "v(nosuchnode)"}, outputs=("v(nosuchnode)",))


def test_ngspice_that_ends_with_an_error_code_fails(tmp_path, monkeypatch):
    # a stand-in that answers like ngspice and exits with 3 when it quits
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/usr/bin/env python3\nimport sys\n"
                    "for line in sys.stdin:\n"
                    "    if line.startswith('echo '):\n"
                    "        print(line[5:].strip(), flush=True)\n"
                    "    elif line.startswith('quit'):\n"
                    "        sys.exit(3)\n"
                    "    elif line.startswith('wrdata '):\n"
                    "        name = line.split()[1]\n"
                    "        rows = ''.join(f' {k * 1e-10:.15e} {k:.15e} {k:.15e}\\n' for k in range(201))\n"
                    "        open(name, 'w').write(' time a b\\n' + rows)\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="exit code 3"):
        tran.run(toy_deck(tmp_path), [20], lambda found: False, TOY_COLUMNS, outputs=("v(b)",))


def test_ngspice_missing_from_the_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        tran.run(toy_deck(tmp_path), [10], lambda found: False, TOY_COLUMNS, outputs=("v(b)",))


class Writing:
    """Stands in for ngspice: its wrdata writes the given text beside the record."""

    def __init__(self, folder, text=None):
        self.folder, self.text = folder, text

    def command(self, text):
        if text.startswith("wrdata ") and self.text is not None:
            (self.folder / text.split()[1]).write_text(self.text)
        return []


@pytest.mark.parametrize("short, fails", [(0.5e-6, False), (2e-6, True)])
def test_a_record_that_ends_before_its_stop_fails(tmp_path, short, fails):
    end = 30e-9 * (1 - short)
    simulator = Writing(tmp_path, " time b\n" + "".join(f" {end * k / 199:.15e} {k:.15e}\n" for k in range(200)))
    if fails:
        with pytest.raises(SpiceError, match="before its stop"):
            tran.written(simulator, tmp_path / "record.txt", ["b"], 30e-9)
    else:
        assert tran.written(simulator, tmp_path / "record.txt", ["b"], 30e-9)["time"][-1] == pytest.approx(end)


def test_a_garbled_record_fails(tmp_path):
    simulator = Writing(tmp_path, " time b\n" + "".join(f" {k * 1e-10:.15e} x\n" for k in range(200)))
    with pytest.raises(measure.MeasureError):
        tran.written(simulator, tmp_path / "record.txt", ["b"], 1e-9)


def test_a_stale_checkpoint_is_never_read(tmp_path):
    (tmp_path / tran.CHECKPOINT).write_text(" time b\n" + "".join(f" {k * 1e-10:.15e} {k:.15e}\n" for k in range(200)))
    with pytest.raises(measure.MeasureError, match="cannot be read"):
        tran.written(Writing(tmp_path), tmp_path / tran.CHECKPOINT, ["b"], 1e-9)


# the deck

def test_the_deck_includes_the_header_and_netlist_after_the_title(tmp_path):
    text = tran.deck_text("/run/header.spice", "/run/cells.spice").splitlines()
    assert text[0].startswith("* tran:")
    assert text[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert text[-1] == ".end" and text.count(".end") == 1
    assert any(line.startswith("Xdut ") and line.endswith(" qvco") for line in text)


@pytest.mark.parametrize("body, message", [
    ("* title\nR1 a 0 1k\n", "does not end with .end"),
    ("* title\nR1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n", "control section"),
    ("", "does not end with .end"),
])
def test_a_body_without_end_or_with_its_own_control_fails(tmp_path, body, message):
    path = tmp_path / "body.sp"
    path.write_text(body)
    with pytest.raises(SpiceError, match=message):
        tran.deck_text("h", "n", path)


def test_every_net_that_the_measurement_reads_is_written():
    manifest = json.loads((ROOT / "build" / "manifest" / "qvco.json").read_text())
    needed = {net for entry in manifest["gates"] for net in [entry["gate"], *entry["others"]]}
    needed |= {net for entry in manifest["drains"] for net in (entry["drain"], entry["well"])}
    needed |= set(manifest["wells"])
    needed -= {"vss"}
    assert {manifest["columns"][net] for net in needed} <= set(tran.COLUMNS)
    assert set(measure.TRAN_COLUMNS) <= set(tran.COLUMNS)


# signoff's variables

SETTINGS = {"SIGNOFF_DIR": "/run", "SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice",
            "SIGNOFF_SEED": "", "SIGNOFF_TEMP": "125"}


@pytest.mark.parametrize("seed, sample", [("", False), ("  ", False), ("10002", True)])
def test_an_empty_seed_is_a_nominal_run(seed, sample):
    assert tran.settings(SETTINGS | {"SIGNOFF_SEED": seed})[3] == sample


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP not set"),
    ({"SIGNOFF_SEED": None}, "SIGNOFF_SEED not set"),
    ({"SIGNOFF_DIR": None, "SIGNOFF_NETLIST": None}, "SIGNOFF_DIR, SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_TEMP": "hot"}, "not a temperature"),
    ({"SIGNOFF_TEMP": "nan"}, "not a temperature"),
    ({"SIGNOFF_SEED": "x1"}, "not a seed"),
])
def test_a_missing_or_garbled_variable_fails(change, message):
    environment = {name: value for name, value in (SETTINGS | change).items() if value is not None}
    with pytest.raises(SpiceError, match=message):
        tran.settings(environment)


def test_the_command_outside_signoff_fails_and_says_why(capsys):
    assert tran.main([], environment={}) == 1
    error = capsys.readouterr().err
    assert error.startswith("error: ") and "signoff runs this bench" in error


def test_the_command_fails_on_a_missing_manifest(tmp_path, capsys):
    environment = SETTINGS | {"SIGNOFF_DIR": str(tmp_path)}
    assert tran.main(["--manifest", str(tmp_path / "none.json")], environment=environment) == 1
    assert "cannot be read" in capsys.readouterr().err


# when a nominal run may stop

def checkpoint(columns):
    return {"time": columns["time"], "v(ip)": columns["ip"], "v(in)": columns["in"],
            "v(qp)": columns["qp"], "v(qn)": columns["qn"]}


def test_a_decided_phase_finishes_the_run():
    assert tran.finished(checkpoint(record(grid(), phase=settle(91.5, 11.5, 3e-9))))


def test_a_slow_lock_goes_on():
    assert not tran.finished(checkpoint(record(grid(132.25), phase=settle(92.8, 12.8, 60e-9))))


@pytest.mark.parametrize("columns", [
    record(grid(), phase=settle(75.0, -5.0, 5e-9)),
    record(grid(), q_frequency=FREQUENCY * (1 + 5e-4)),
    record(grid(), q_frequency=FREQUENCY * (1 - 5e-4)),
], ids=["leaving", "beat above", "beat below"])
def test_a_phase_leaving_quadrature_or_a_beat_finishes_the_run(columns):
    assert tran.finished(checkpoint(columns))


def test_outputs_that_cannot_be_read_finish_the_run():
    columns = record(grid())
    columns["qp"] = columns["qn"] = np.full_like(columns["time"], 0.2)
    assert tran.finished(checkpoint(columns))


def drifting_towards_quadrature(phase_at_window):
    # 0.02 deg/ns towards 90 deg, slow enough to stay undecided and never leaving
    sense = 1 if phase_at_window < 90 else -1
    centre = (CYCLES - 0.25 - measure.WINDOW_CYCLES / 2) * PERIOD
    return record(grid(), phase=lambda time: phase_at_window + sense * 0.02e9 * (time - centre))


@pytest.mark.parametrize("phase, done", [(69.5, True), (70.5, False), (110.5, True), (109.5, False)])
def test_a_phase_more_than_20_deg_from_quadrature_finishes_the_run(phase, done):
    columns = checkpoint(drifting_towards_quadrature(phase))
    found = measure.quadrature(columns["time"], columns["v(ip)"] - columns["v(in)"],
                               columns["v(qp)"] - columns["v(qn)"])
    assert not found.decided and not found.final
    assert found.phase == pytest.approx(phase, abs=0.05)
    assert tran.finished(columns) == done


def test_a_pair_near_minus_90_deg_finishes_the_run():
    assert tran.finished(checkpoint(drifting_towards_quadrature(-100.0)))


# inner nets of the netlist

def test_the_schematic_holds_every_inner_net_that_the_bench_probes():
    assert tran.unprobed(ROOT / "build" / "schematic" / "qvco.spice", tran.COLUMNS) == []


def test_an_inner_net_missing_from_the_netlist_is_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qvco VDD VSS EN\nXM1 A NB VSS VSS sg13_lv_nmos w=1u l=1u\n"
                       "+ ng=1\n.ends qvco\n.subckt other DREF\n.ends other\n")
    columns = {"nb": "v(xdut.nb)", "dref": "v(xdut.dref)", "a": "v(xdut.a)", "en": "v(EN)"}
    assert tran.unprobed(netlist, columns) == ["dref"]


@pytest.mark.parametrize("text", ["", ".subckt other A\n.ends\n"])
def test_a_netlist_without_the_cell_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(SpiceError, match="no subcircuit qvco"):
        tran.unprobed(netlist, tran.COLUMNS)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        tran.unprobed(tmp_path / "none.spice", tran.COLUMNS)


def test_the_command_fails_before_ngspice_when_a_probed_net_is_missing(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qvco VDD VSS EN IBIAS VTUNE IP IN QP QN\n.ends qvco\n")
    environment = SETTINGS | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist)}
    assert tran.main(["--manifest", str(ROOT / "build" / "manifest" / "qvco.json")], environment=environment) == 1
    assert "qvco has no net" in capsys.readouterr().err
    assert not (tmp_path / tran.DECK).exists()


# coupling of the tank coils

SIZES_TEXT = (ROOT / "params" / "qvco_sizes.toml").read_text()
COMMITTED = tomllib.loads(SIZES_TEXT)["floorplan"]


def k_lines(lines):
    return {words[0]: words[1:] for words in (line.split() for line in lines) if words and words[0][0] in "Kk"}


def test_the_coupling_joins_the_halves_of_each_core_and_every_pair_across_the_cores():
    found = k_lines(tran.coupling())
    halves, cores = str(COMMITTED["k_halves"]), str(COMMITTED["k_cores"])
    assert found == {
        "Khalves1": ["L.xdut.xl1n.Lcoil", "L.xdut.xl1s.Lcoil", halves],
        "Khalves2": ["L.xdut.xl2e.Lcoil", "L.xdut.xl2w.Lcoil", halves],
        "Kcores_l1n_l2e": ["L.xdut.xl1n.Lcoil", "L.xdut.xl2e.Lcoil", cores],
        "Kcores_l1n_l2w": ["L.xdut.xl1n.Lcoil", "L.xdut.xl2w.Lcoil", cores],
        "Kcores_l1s_l2e": ["L.xdut.xl1s.Lcoil", "L.xdut.xl2e.Lcoil", cores],
        "Kcores_l1s_l2w": ["L.xdut.xl1s.Lcoil", "L.xdut.xl2w.Lcoil", cores],
    }


def test_the_coupling_names_its_source():
    assert tran.coupling()[0] == "* coupling of the tank coils, from [floorplan] of qvco_sizes.toml (make sizing)"


def test_the_run_deck_holds_the_coupling_before_its_end():
    text = tran.deck_text("/run/header.spice", "/run/cells.spice", coupling=tran.coupling()).splitlines()
    assert text[-1] == ".end"
    assert text[-7:-1] == tran.coupling()[1:]


def test_the_tune_bench_holds_the_same_coupling():
    lines = (ROOT / "benches" / "tune.sp").read_text().splitlines()
    assert k_lines(lines) == k_lines(tran.coupling())


def sizes_with(tmp_path, old, new):
    assert old in SIZES_TEXT
    path = tmp_path / "qvco_sizes.toml"
    path.write_text(SIZES_TEXT.replace(old, new, 1))
    return path


@pytest.mark.parametrize("key", tran.COUPLINGS)
def test_a_missing_factor_fails(tmp_path, key):
    line = f"{key} = {COMMITTED[key]!r}\n"
    with pytest.raises(SpiceError, match=f"{key} is missing"):
        tran.coupling(sizes_with(tmp_path, line, ""))


@pytest.mark.parametrize("value, passed", [
    ("1.0", True), ("-1.0", True), ("1.0001", False), ("-1.0001", False), ('"1e-4"', False), ("true", False),
    ("nan", False), ("inf", False),
])
def test_a_factor_is_read_only_as_a_number_from_minus_1_to_1(tmp_path, value, passed):
    line = f"k_cores = {COMMITTED['k_cores']!r}\n"
    path = sizes_with(tmp_path, line, f"k_cores = {value}\n")
    if passed:
        assert k_lines(tran.coupling(path))["Kcores_l1n_l2e"][-1] == repr(float(value))
    else:
        with pytest.raises(SpiceError, match="is not a coupling factor"):
            tran.coupling(path)


@pytest.mark.parametrize("old, new, message", [
    ("[floorplan]", "[elsewhere]", r"no table \[floorplan\]"),
    ("[floorplan]", "[floorplan", "cannot be read"),
])
def test_sizes_without_a_readable_floorplan_table_fail(tmp_path, old, new, message):
    with pytest.raises(SpiceError, match=message):
        tran.coupling(sizes_with(tmp_path, old, new))


def test_missing_sizes_fail(tmp_path):
    with pytest.raises(SpiceError, match="cannot be read"):
        tran.coupling(tmp_path / "none.toml")


COUPLED = """* the four halves of the tank, coupled as the run deck couples them
.include model.spice
.subckt tanks IP IN QP QN T1 T2 VSS
XL1N IP T1 VSS inductor2
XL1S T1 IN VSS inductor2
XL2E QP T2 VSS inductor2
XL2W T2 QN VSS inductor2
.ends tanks
Xdut IP 0 QP 0 T1 T2 0 tanks
Ip 0 IP dc 0 ac 1
Rq QP 0 1e12
{coupling}
.control
ac lin 1 1e9 1e9
let l_nh = imag(v(IP)) / (2 * pi * 1e9) * 1e9
let m_nh = imag(v(QP)) / (2 * pi * 1e9) * 1e9
print l_nh m_nh
.endc
.end
"""


def test_the_coupling_reaches_the_coils_in_ngspice(tmp_path):
    # 1 % and 0.1 % in place of the committed factors, so that both show in a 1 GHz run
    path = sizes_with(tmp_path, f"k_halves = {COMMITTED['k_halves']!r}\n", "k_halves = 0.01\n")
    path.write_text(path.read_text().replace(f"k_cores = {COMMITTED['k_cores']!r}\n", "k_cores = 0.001\n"))
    deck = tmp_path / "tanks.sp"
    deck.write_text(COUPLED.format(coupling="\n".join(tran.coupling(path))))
    geometry = (2, 8.0, 2.1, 97.05)
    output = spice.run(deck, tmp_path / "run", {"model.spice": inductor.spice_model2(*geometry)})
    found = spice.figures(output, ["l_nh", "m_nh"])
    half = inductor.inductance_nh(*geometry)
    # IP to IN is both coils of core 1 with M between them; QP sees M of both its coils to both of them
    assert found["l_nh"][0] == pytest.approx(2 * half * 1.01, rel=1e-5)
    assert found["m_nh"][0] == pytest.approx(4 * 0.001 * half, rel=1e-4)


# the halves that the bench couples

def test_a_half_missing_from_the_netlist_is_named(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt qvco IP IN QP QN VSS\nXL1N IP T1 VSS inductor2 w=8u s=2.1u\n+ d=97.05u nr_r=2\n"
                       "XL1S T1 IN VSS inductor2 w=8u\nXL2E QP T2 VSS inductor3 w=8u\nXL2W T2 QN T2 VSS inductor2\n"
                       ".ends qvco\n")
    assert tran.uncoupled(netlist) == ["xl2e", "xl2w"]


def test_the_command_fails_before_ngspice_when_a_half_is_missing(tmp_path, capsys):
    schematic = (ROOT / "build" / "schematic" / "qvco.spice").read_text()
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.replace("XL2W ", "XL2X "))
    environment = SETTINGS | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist)}
    assert tran.main(["--manifest", str(ROOT / "build" / "manifest" / "qvco.json")], environment=environment) == 1
    assert "qvco has no inductor2 xl2w" in capsys.readouterr().err
    assert not (tmp_path / tran.DECK).exists()
