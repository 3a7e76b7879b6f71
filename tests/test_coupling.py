import math

import numpy as np
import pytest

from routedtank import measure
from routedtank.analysis import coupling
from routedtank.analysis.coupling import CouplingError, Gains, Row
from routedtank.characterise import corners, spice
from routedtank.measure import MeasureError

WELLS = {"a": 0.11, "b": 0.13, "c": 0.17, "d": 0.19}
STEP_S = 2e-12


def record(a_v=(1.5, 2.5), a_var=None, frequency=5e9, q_frequency=None, phase_deg=90.0, swing=0.8,
           duration=30e-9, growth=0.0, drop=()):
    """Waveforms of a QVCO with known gains: I and Q of differential peak swing, x below them by a_v.

    Every single-ended node carries a second harmonic, which the fundamental
    must ignore. growth is the envelope's rate (1/s).
    """
    a_var = WELLS if a_var is None else a_var
    q_frequency = frequency if q_frequency is None else q_frequency
    time = np.arange(0.0, duration, STEP_S)
    envelope = np.exp(growth * (time - time[-1]))
    turn_i = 2 * np.pi * frequency * time
    turn_q = 2 * np.pi * q_frequency * time + math.radians(phase_deg)
    i_half = swing / 2 * envelope * np.sin(turn_i)
    q_half = swing / 2 * envelope * np.sin(turn_q)
    harmonic_i = 0.02 * np.cos(2 * turn_i)
    harmonic_q = 0.02 * np.cos(2 * turn_q)
    waveforms = {
        "time": time,
        "ip": 0.2 + i_half + harmonic_i, "in": 0.2 - i_half + harmonic_i,
        "qp": 0.2 + q_half + harmonic_q, "qn": 0.2 - q_half + harmonic_q,
        "x1p": 0.8 + i_half / a_v[0] + harmonic_i / 3, "x1n": 0.8 - i_half / a_v[0] + harmonic_i / 3,
        "x2p": 0.8 + q_half / a_v[1] + harmonic_q / 3, "x2n": 0.8 - q_half / a_v[1] + harmonic_q / 3,
        # each well follows its varactor gate, delayed a little
        "well_a": 1.2 - a_var["a"] * swing / 2 * envelope * np.sin(turn_q - 0.2),
        "well_b": 1.2 + a_var["b"] * swing / 2 * envelope * np.sin(turn_q - 0.2),
        "well_c": 1.2 + a_var["c"] * swing / 2 * envelope * np.sin(turn_i - 0.2),
        "well_d": 1.2 - a_var["d"] * swing / 2 * envelope * np.sin(turn_i - 0.2),
    }
    for name in drop:
        del waveforms[name]
    return waveforms


# gains of synthetic runs

def test_known_gains():
    found = coupling.gains(record())
    assert found.a_v == pytest.approx((1.5, 2.5), rel=1e-4)
    for well, value in WELLS.items():
        assert found.a_var[well] == pytest.approx(value, rel=1e-4)
    assert found.frequency_i == pytest.approx(5e9, rel=1e-6)
    assert found.frequency_q == pytest.approx(5e9, rel=1e-6)
    assert found.levels[0] == pytest.approx((0.8, 0.8), abs=1e-3)


def test_cores_in_both_orders():
    assert coupling.gains(record(a_v=(1.5, 2.5))).a_v == pytest.approx((1.5, 2.5), rel=1e-4)
    assert coupling.gains(record(a_v=(2.5, 1.5))).a_v == pytest.approx((2.5, 1.5), rel=1e-4)


def test_each_well_over_its_own_gate():
    reverse = dict(zip(WELLS, reversed(WELLS.values())))
    found = coupling.gains(record(a_var=reverse))
    assert [found.a_var[well] for well in WELLS] == pytest.approx(list(reverse.values()), rel=1e-4)


def test_wells_at_the_frequency_of_their_gates():
    # unlocked cores: a and b follow Q, c and d follow I
    found = coupling.gains(record(q_frequency=5.2e9))
    assert found.frequency_q == pytest.approx(5.2e9, rel=1e-6)
    for well, value in WELLS.items():
        assert found.a_var[well] == pytest.approx(value, rel=2e-3)


def test_phase_and_drift_by_hand():
    # Q leads by 80 deg; 1 MHz of offset turns the phase by 360 deg per us
    locked = coupling.gains(record(phase_deg=80.0))
    assert locked.phase == pytest.approx(80.0, abs=0.05)
    assert locked.drift == pytest.approx(0.0, abs=0.05)
    lagging = coupling.gains(record(phase_deg=-80.0))
    assert lagging.phase == pytest.approx(-80.0, abs=0.05)

    drifting = coupling.gains(record(q_frequency=5e9 + 1e6))
    span = drifting.drift / (360.0 * 1e6)
    assert span == pytest.approx(coupling.WINDOW_S, rel=0.02)
    assert drifting.phase == pytest.approx(90.0 + 360.0 * 1e6 * 30e-9, abs=0.3)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="well_c"):
        coupling.gains(record(drop=("well_c",)))


def test_flat_outputs_fail():
    waveforms = record()
    for name in ("ip", "in"):
        waveforms[name] = np.full_like(waveforms["time"], 0.2)
    with pytest.raises(MeasureError, match="I does not oscillate"):
        coupling.gains(waveforms)


def test_still_source_fails():
    waveforms = record()
    for name in ("x2p", "x2n"):
        waveforms[name] = np.full_like(waveforms["time"], 0.8)
    with pytest.raises(MeasureError, match="x2 does not swing"):
        coupling.gains(waveforms)


def test_source_just_past_its_limit():
    swing = 0.8
    coupling.gains(record(a_v=(swing / (1.02 * coupling.MIN_REFERENCE_V), 2.5), swing=swing))
    with pytest.raises(MeasureError, match="x1 does not swing"):
        coupling.gains(record(a_v=(swing / (0.98 * coupling.MIN_REFERENCE_V), 2.5), swing=swing))


def test_amplitude_just_past_its_limit():
    # a differential swing of exactly the fundamental
    coupling.gains(record(swing=1.02 * measure.MIN_AMPLITUDE_V))
    with pytest.raises(MeasureError, match="does not oscillate"):
        coupling.gains(record(swing=0.98 * measure.MIN_AMPLITUDE_V))


def test_cycles_just_past_their_limit():
    enough = (coupling.MIN_CYCLES + 1.5) / coupling.WINDOW_S
    short = (coupling.MIN_CYCLES - 0.5) / coupling.WINDOW_S
    coupling.gains(record(frequency=enough))
    with pytest.raises(MeasureError, match="cycles in the last"):
        coupling.gains(record(frequency=short))


def test_growth_just_past_its_limit():
    # the halves of the window lie 10 ns apart, so the change is exp(rate 10 ns) - 1
    half = coupling.WINDOW_S / 2
    coupling.gains(record(growth=math.log(1 + 0.9 * measure.GROWTH_LIMIT) / half))
    coupling.gains(record(growth=-math.log(1 + 0.9 * measure.GROWTH_LIMIT) / half))
    with pytest.raises(MeasureError, match="not settled"):
        coupling.gains(record(growth=math.log(1 + 1.1 * measure.GROWTH_LIMIT) / half))
    with pytest.raises(MeasureError, match="not settled"):
        coupling.gains(record(growth=-math.log(1 + 1.1 * measure.GROWTH_LIMIT) / half))


def test_short_run_fails():
    with pytest.raises(MeasureError, match="shorter than"):
        coupling.gains(record(duration=0.95 * coupling.WINDOW_S))


def test_garbled_waveforms_fail(tmp_path):
    waveforms = record()
    names = list(waveforms)
    lines = [" ".join(names)] + [" ".join(f"{waveforms[name][k]:.15g}" for name in names) for k in range(200)]
    lines[50] = lines[50].replace(lines[50].split()[3], "nan(")
    path = tmp_path / "coupling.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        coupling.gains(measure.read_waveforms(path, coupling.COLUMNS))


# coupling factor

def gains_of(a_v, a_var):
    return Gains(5e9, 5e9, a_v, a_var, 90.0, 0.0, ((0.8, 0.8), (0.8, 0.8)))


def test_coupling_factor_in_both_directions():
    row = Row("drawn", 0.6, gains_of((1.5, 2.5), WELLS), (0.2, 0.3))
    assert row.into_core1 == pytest.approx(2.5 * (0.11 + 0.13) / 2 * 0.2)
    assert row.into_core2 == pytest.approx(1.5 * (0.17 + 0.19) / 2 * 0.3)
    other = Row("drawn", 0.6, gains_of((2.5, 1.5), WELLS), (0.3, 0.2))
    assert other.into_core1 == pytest.approx(1.5 * (0.11 + 0.13) / 2 * 0.3)
    assert other.into_core2 == pytest.approx(2.5 * (0.17 + 0.19) / 2 * 0.2)


def test_paper_factor():
    assert coupling.coupling_factor(8.0, 0.1, 0.25) == pytest.approx(0.2)


# netlist of the swapped assignment

DIVIDERS = """.subckt qvco VDD VSS IP IN QP QN
XC1P1 IP X1P cap_cmim w=27.9u l=27.9u
XC2P1 X1P VSS cap_cmim w=7.77u l=7.77u
XC1N1 IN X1N cap_cmim w=27.9u l=27.9u
XC2N1 X1N VSS cap_cmim w=7.77u l=7.77u
XCB1 VB1 T1 cap_cmim w=36.5u l=36.5u
XC1P2 QP X2P cap_cmim w=27.9u l=27.9u
XC2P2 X2P VSS cap_cmim w=7.77u l=7.77u
XC1N2 QN X2N cap_cmim w=27.9u l=27.9u
XC2N2 X2N VSS cap_cmim w=7.77u l=7.77u
.ends qvco
"""


def test_swap_exchanges_each_pair():
    swapped = coupling.swap_dividers(DIVIDERS)
    lines = swapped.splitlines()
    for core in (1, 2):
        for side in "PN":
            top = next(line for line in lines if line.startswith(f"XC1{side}{core} "))
            bottom = next(line for line in lines if line.startswith(f"XC2{side}{core} "))
            assert top.endswith("cap_cmim w=7.77u l=7.77u")
            assert bottom.endswith("cap_cmim w=27.9u l=27.9u")
            assert top.split()[1:3] == DIVIDERS.split(f"XC1{side}{core} ")[1].split()[:2]
    assert "XCB1 VB1 T1 cap_cmim w=36.5u l=36.5u" in lines
    assert coupling.swap_dividers(swapped) == DIVIDERS


def test_drawn_is_the_netlist_unchanged():
    assert coupling.netlist_text("drawn", DIVIDERS) == DIVIDERS
    with pytest.raises(CouplingError, match="no assignment"):
        coupling.netlist_text("mirrored", DIVIDERS)


def test_swap_without_a_capacitor_fails():
    with pytest.raises(CouplingError, match="XC2N2"):
        coupling.swap_dividers(DIVIDERS.replace("XC2N2 X2N VSS cap_cmim w=7.77u l=7.77u\n", ""))


def test_swap_of_a_garbled_capacitor_fails():
    with pytest.raises(CouplingError, match="XC1P2"):
        coupling.swap_dividers(DIVIDERS.replace("XC1P2 QP X2P cap_cmim w=27.9u l=27.9u",
                                                "XC1P2 QP X2P cap_cmim w=27.9u"))


def test_swap_of_a_doubled_capacitor_fails():
    with pytest.raises(CouplingError, match="twice"):
        coupling.swap_dividers(DIVIDERS + "XC1P1 IP X1P cap_cmim w=27.9u l=27.9u\n")


# switch transconductances

AC_DECK = """* generated by tests/test_coupling.py: g_m and g_mb of one switch half from the AC drain current
.include corner.spice
.include point.spice
Vs s 0 dc {vdd}
Vd d 0 dc {vdrain}
Vgg gg 0 dc {vgate} ac 1
Vgw gw 0 dc {vgate}
Vwg wg 0 dc {vdd}
Vww ww 0 dc {vdd} ac 1
Vig dg d dc 0
Xg dg gg s wg sg13_lv_pmos w=72u l=0.13u ng=18 rfmode=1
Viw dw d dc 0
Xw dw gw s ww sg13_lv_pmos w=72u l=0.13u ng=18 rfmode=1
.control
ac lin 1 1meg 1meg
let gm_ms = 1e3 * mag(i(vig))
let gmb_ms = 1e3 * mag(i(viw))
print gm_ms gmb_ms
.endc
.end
"""


@pytest.mark.parametrize("drain, gate", [(0.8, 0.8), (0.7, 0.55)])
def test_switch_against_an_ac_run(tmp_path, drain, gate):
    # needs ngspice and the kit; spice.run raises where either is missing
    corner = corners.named("tt")
    g_m, g_mb = coupling.switch_ratio(drain, gate, corner, tmp_path / "differences")
    deck = tmp_path / "ac.sp"
    deck.write_text(AC_DECK)
    point = f".param vdrain={drain:g} vgate={gate:g}\n"
    output = spice.run(deck, tmp_path / "ac", {"corner.spice": corner.header(), "point.spice": point})
    values = spice.figures(output, ("gm_ms", "gmb_ms"))
    assert g_m == pytest.approx(1e-3 * values["gm_ms"][0], rel=1e-2)
    assert g_mb == pytest.approx(1e-3 * values["gmb_ms"][0], rel=1e-2)
    assert 0 < g_mb / g_m < 1


def fake_run(output):
    def run(deck, folder, files=None):
        return output
    return run


def test_switch_garbled_output_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("current_ma = 4.2e-02\ngm_ms = 9.6e-01\ngmb_ms = 1.5e-0x\n"))
    with pytest.raises(spice.SpiceError):
        coupling.switch_ratio(0.8, 0.8, corners.named("tt"), tmp_path / "switch")


def test_switch_missing_figure_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("current_ma = 4.2e-02\ngm_ms = 9.6e-01\n"))
    with pytest.raises(spice.SpiceError, match="unequal or zero"):
        coupling.switch_ratio(0.8, 0.8, corners.named("tt"), tmp_path / "switch")


def test_switch_that_does_not_conduct_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", fake_run("current_ma = -1e-09\ngm_ms = 9.6e-01\ngmb_ms = 1.5e-01\n"))
    with pytest.raises(spice.SpiceError, match="not a conducting PMOS"):
        coupling.switch_ratio(0.8, 0.8, corners.named("tt"), tmp_path / "switch")


# A_v of the drawn assignment against the capacitive divider

# Fundamentals (V) of the differential output and source of each core over
# the last 20 ns of the tt runs of `python3 -m routedtank.analysis.coupling`,
# drawn assignment, rounded to four digits.
DRAWN_FUNDAMENTALS = {
    0.0: {"output": (1.0761, 1.0761), "source": (0.7404, 0.7403)},
    0.6: {"output": (0.9910, 0.9913), "source": (0.6827, 0.6823)},
    1.2: {"output": (0.8072, 0.8076), "source": (0.5520, 0.5525)},
}
C1_FF = 1172.0
C2_FF = 92.0
C_X_FF = 506.0


@pytest.mark.parametrize("vtune", sorted(DRAWN_FUNDAMENTALS))
def test_drawn_gain_against_the_divider(vtune):
    divider = (C1_FF + C2_FF + C_X_FF) / C1_FF
    fundamentals = DRAWN_FUNDAMENTALS[vtune]
    for output, source in zip(fundamentals["output"], fundamentals["source"]):
        assert output / source == pytest.approx(divider, rel=0.2)


# table and command line

def row_of(assignment, vtune):
    return Row(assignment, vtune, gains_of((1.45, 1.46), WELLS), (0.16, 0.17))


def test_table_names_its_writer_and_the_paper():
    text = coupling.table([row_of("drawn", 0.0), row_of("drawn", 0.6)])
    lines = text.splitlines()
    assert "generated by routedtank.analysis.coupling" in lines[0]
    assert lines[2].split()[:3] == ["assignment", "VTUNE", "(V)"]
    assert lines[4].split()[:5] == ["drawn", "0.0", "5.000", "1.450", "1.460"]
    paper = next(line for line in lines if line.startswith("paper"))
    assert paper.split() == ["paper", "8", "8", "0.1", "0.1", "0.1", "0.1"]


def test_failed_run_is_listed_and_fails(monkeypatch, tmp_path, capsys):
    reason = "swapped_vtune_0.6: I does not oscillate"
    monkeypatch.setattr(coupling, "study", lambda out, corner: ([row_of("drawn", 0.6)], [reason]))
    assert coupling.main(["--out", str(tmp_path)]) == 1
    text = (tmp_path / "coupling.txt").read_text()
    assert reason in text
    assert "error: " + reason in capsys.readouterr().err


def test_study_passes_only_whole(monkeypatch, tmp_path):
    monkeypatch.setattr(coupling, "study", lambda out, corner: ([row_of("drawn", 0.6)], []))
    assert coupling.main(["--out", str(tmp_path)]) == 0
    assert (tmp_path / "coupling.txt").read_text().startswith(coupling.TITLE)
