import math
import os
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT
from routedtank import inductor, mutual, tran
from routedtank.analysis import lock, spirals
from routedtank.analysis.spirals import SpiralError

SCHEMATIC = (ROOT / "views" / "schematic" / "qvco.spice").read_text()
HALF = (2, 8.0, 2.1, 97.05, 0.168913, 0.2475)
HALF_GEOMETRY = HALF[:4]
HALF_KEYS = {"turns": 2, "width_um": 8.0, "spacing_um": 2.1, "inner_um": 97.05}
COMMITTED = tomllib.loads((ROOT / "params" / "qvco_sizes.toml").read_text())["floorplan"]


def test_coupling_lines_join_every_coil_of_core_1_to_every_coil_of_core_2():
    assert spirals.coupling_lines(0.01) == [
        "Kcores_l1n_l2e L.xdut.xl1n.Lcoil L.xdut.xl2e.Lcoil 0.01",
        "Kcores_l1n_l2w L.xdut.xl1n.Lcoil L.xdut.xl2w.Lcoil 0.01",
        "Kcores_l1s_l2e L.xdut.xl1s.Lcoil L.xdut.xl2e.Lcoil 0.01",
        "Kcores_l1s_l2w L.xdut.xl1s.Lcoil L.xdut.xl2w.Lcoil 0.01",
    ]


def test_coupling_lines_name_the_coils_that_the_tran_bench_couples():
    bench = {words[0]: words[1:3] for words in (line.split() for line in tran.coupling())
             if words and words[0].startswith("Kcores")}
    assert {words[0]: words[1:3] for words in (line.split() for line in spirals.coupling_lines(-0.002))} == bench


@pytest.mark.parametrize("k", [1.0, -1.0, math.nan, math.inf, True, "0.01"])
def test_a_coupling_factor_out_of_range_or_garbled_fails(k):
    with pytest.raises(SpiralError):
        spirals.coupling_lines(k)


def test_the_halves_are_read_from_the_schematic():
    assert spirals.tank_halves(SCHEMATIC) == HALF


LINES = {name: next(line for line in SCHEMATIC.splitlines() if line.startswith(name + " "))
         for name in ("XL1N", "XL1S", "XL2E", "XL2W")}


@pytest.mark.parametrize("edit, message", [
    # missing
    (("XL1N IP T1", "XR1N IP T1"), "has no XL1N"),
    (("XL1S T1 IN", "XR1S T1 IN"), "has no XL1S"),
    (("XL2E QP T2", "XR2E QP T2"), "has no XL2E"),
    (("XL2W T2 QN", "XR2W T2 QN"), "has no XL2W"),
    # unequal
    (("XL2E QP T2 VSS inductor2 w=8u", "XL2E QP T2 VSS inductor2 w=9u"), "halves differ"),
    ((LINES["XL2W"], LINES["XL2W"].replace("d=97.05u", "d=97.1u")), "halves differ"),
    ((LINES["XL1S"], LINES["XL1S"].replace("lext=0.168913n", "lext=0.2n")), "halves differ"),
    ((LINES["XL1N"], LINES["XL1N"].replace("rext=0.2475", "rext=0.3")), "halves differ"),
    # garbled
    (("XL1N IP T1 VSS inductor2 w=8u", "XL1N IP T1 VSS inductor2 w=8"), "lacks w, s, d, nr_r, lext or rext"),
    ((LINES["XL2W"], LINES["XL2W"].replace("lext=0.168913n", "lext=0.168913")), "lacks w, s, d, nr_r, lext"),
    ((LINES["XL2E"], LINES["XL2E"].replace("rext=0.2475", "rext=low")), "lacks w, s, d, nr_r, lext"),
    ((LINES["XL1S"], LINES["XL1S"].replace(" rext=0.2475", "")), "lacks w, s, d, nr_r, lext"),
    (("XL1N IP T1 VSS inductor2", "XL1N IP T1 inductor2"), "not an inductor2 on three nodes"),
    (("XL2E QP T2 VSS inductor2", "XL2E QP T2 VSS inductor3"), "not an inductor2 on three nodes"),
    (("XL1S T1 IN VSS", "XL1S IN T1 VSS"), "XL1N and XL1S do not run in series from IP to IN"),
    (("XL2E QP T2 VSS", "XL2E QN T2 VSS"), "XL2E and XL2W do not run in series from QP to QN"),
    ((LINES["XL2W"], LINES["XL2W"] + "\n" + LINES["XL2W"]), "places XL2W twice"),
])
def test_a_missing_unequal_or_garbled_half_fails(edit, message):
    assert edit[0] in SCHEMATIC
    with pytest.raises(SpiralError, match=message):
        spirals.tank_halves(SCHEMATIC.replace(*edit))


def test_the_coupling_follows_the_last_subcircuit():
    text = spirals.coupled_schematic(SCHEMATIC, 0.002)
    tail = text[text.rindex(".ends"):].splitlines()
    assert [line.split()[0] for line in tail if line.startswith("K")] == [
        "Kcores_l1n_l2e", "Kcores_l1n_l2w", "Kcores_l1s_l2e", "Kcores_l1s_l2w"]
    assert not any(line.startswith("K") for line in text[:text.rindex(".ends")].splitlines())


def test_the_side_by_side_spiral_carries_the_series_inductance_of_the_tank():
    spiral = spirals.side_by_side_spiral(spirals.tank_halves(SCHEMATIC))
    assert spiral == (2, 8.0, 2.1, 204.58)
    series = 2 * (inductor.inductance_nh(*HALF_GEOMETRY) + 0.168913)
    assert inductor.inductance_nh(*spiral) == pytest.approx(series, rel=1e-3)


def test_cases_take_m_from_the_mutual_model_nearer_first_in_both_orders():
    spiral = (2, 8.0, 2.1, 204.58)
    footprint = inductor.footprint_um(*spiral)
    half_nh = inductor.inductance_nh(*HALF_GEOMETRY)
    for spacings in ((1.2, 2.0), (2.0, 1.2)):
        found = {case.name: case for case in spirals.cases(SCHEMATIC, spacings, mirrored=True)}
        assert found["uncoupled"] == ("uncoupled", None, 0.0, 0.0, SCHEMATIC)
        near, far = found["spacing_1.2"], found["spacing_2"]
        assert near.centre_um == pytest.approx(1.2 * footprint)
        assert near.mutual_nh == pytest.approx(mutual.mutual_inductance_nh(spiral, 1.2 * footprint, mirrored=True))
        assert near.k == pytest.approx(near.mutual_nh / (4 * half_nh))
        assert near.text == spirals.coupled_schematic(SCHEMATIC, near.k)
        assert near.mutual_nh > far.mutual_nh > 0
        assert near.k > far.k > 0
    translated = spirals.cases(SCHEMATIC, (1.2,), mirrored=False)[1]
    assert translated.mutual_nh == pytest.approx(-near.mutual_nh)
    assert translated.k == pytest.approx(-near.k)


def test_the_pair_factor_of_the_centred_figure_eight_is_the_tran_benchs_k_cores():
    # make sizing writes k_cores from the same floorplan with each return under its own connection
    found = mutual.floorplan_coupling(HALF_KEYS, spirals.GAP_UM, 0.0)
    assert spirals.pair_factor(found["between_nh"], spirals.tank_halves(SCHEMATIC)) == pytest.approx(
        COMMITTED["k_cores"], rel=1e-9)


def test_ngspice_sees_the_mutual_inductance_of_the_loops(tmp_path):
    # second calculation: 1 A at 1 GHz from IP to IN through core 1 opens jwM from QP to QN across core 2
    mutual_nh = 0.02
    k = spirals.pair_factor(mutual_nh, spirals.tank_halves(SCHEMATIC))
    extra = "lext=0.168913n rext=0.2475"
    deck = "\n".join([
        "* coupling lines against M between the series loops",
        inductor.spice_model2(*HALF_GEOMETRY),
        ".subckt tanks IP IN QP QN",
        f"XL1N IP T1 0 inductor2 {extra}",
        f"XL1S T1 IN 0 inductor2 {extra}",
        f"XL2E QP T2 0 inductor2 {extra}",
        f"XL2W T2 QN 0 inductor2 {extra}",
        ".ends tanks",
        "Xdut IP IN QP QN tanks",
        "Iin IN IP dc 0 ac 1",
        "Rin IN 0 1e-3",
        "Rqp QP 0 1e9",
        "Rqn QN 0 1e-3",
        *spirals.coupling_lines(k),
        ".control",
        "ac lin 1 1e9 1e9",
        "let vq = v(QP) - v(QN)",
        "print real(vq) imag(vq)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "k.sp").write_text(deck)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    run = subprocess.run(["ngspice", "-b", "k.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    values = {}
    for line in run.stdout.splitlines():
        parts = line.replace("(", " ").replace(")", " ").split()
        if len(parts) == 4 and parts[0] in ("real", "imag") and parts[2] == "=":
            values[parts[0]] = float(parts[3])
    assert set(values) == {"real", "imag"}, run.stdout + run.stderr
    henry = values["imag"] / (2 * math.pi * 1e9)
    assert henry == pytest.approx(mutual_nh * 1e-9, rel=0.01)
    assert abs(values["real"]) < 0.01 * abs(values["imag"])


def test_the_command_fails_on_a_schematic_without_spirals(tmp_path, capsys):
    schematic = tmp_path / "qvco.spice"
    schematic.write_text(SCHEMATIC.replace("XL2E ", "XR2E ").replace("XL2W ", "XR2W "))
    assert spirals.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic)],
                        runner=lambda *args: pytest.fail("no run may start")) == 1
    assert "no XL2E or XL2W" in capsys.readouterr().err


@pytest.mark.parametrize("stub", [{25.0: 3e-4, -25.0: -5e-4}, {25.0: -5e-4, -25.0: 3e-4}])
def test_the_figure_eight_takes_the_side_that_couples_more(monkeypatch, stub):
    def coupling(halves, gap_um, return_offset_um):
        assert halves == HALF_KEYS
        assert gap_um == 180.0
        return {"between_nh": stub[return_offset_um], "k_between": stub[return_offset_um] / 2}

    monkeypatch.setattr(mutual, "floorplan_coupling", coupling)
    worst = max(stub, key=lambda offset: abs(stub[offset]))
    expected = (worst, {"between_nh": -5e-4, "k_between": -2.5e-4})
    assert spirals.figure_eight(spirals.Half(*HALF), 180.0, 25.0) == expected
    assert spirals.figure_eight(spirals.Half(*HALF), 180.0, -25.0) == expected


def test_the_last_case_is_the_figure_eight_at_the_largest_return_offset():
    case = spirals.cases(SCHEMATIC, (1.2,), mirrored=True)[-1]
    both = {offset: mutual.floorplan_coupling(HALF_KEYS, spirals.GAP_UM, offset)["between_nh"]
            for offset in (25.0, -25.0)}
    # with core 1's underpass on the crossing at y = +5.05 and core 2's dummy at x = -48.5:
    # about +1.27 pH with the returns at +25 um and -0.27 pH at -25 um, on the dummy's side
    assert both[25.0] == pytest.approx(1.268e-3, rel=0.01)
    assert both[-25.0] == pytest.approx(-0.270e-3, rel=0.01)
    k = both[25.0] / (4 * inductor.inductance_nh(*HALF_GEOMETRY))
    assert (case.name, case.centre_um, case.mutual_nh) == ("eight_return_+25", None, both[25.0])
    assert case.k == pytest.approx(k, rel=1e-12)
    assert case.text == spirals.coupled_schematic(SCHEMATIC, case.k)


@pytest.mark.parametrize("option, message", [
    (["--gap", "45"], "dummy underpass"),
    (["--gap", "nan"], "gap_um = nan"),
    (["--return-offset", "180"], "under the IND marker"),
    (["--return-offset", "inf"], "return_offset_um = inf"),
])
def test_the_command_fails_on_a_figure_eight_it_cannot_take(tmp_path, capsys, option, message):
    schematic = tmp_path / "qvco.spice"
    schematic.write_text(SCHEMATIC)
    assert spirals.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic)] + option,
                        runner=lambda *args: pytest.fail("no run may start")) == 1
    assert message in capsys.readouterr().err


def test_the_command_prints_and_runs_the_figure_eight_case(tmp_path, capsys):
    schematic = tmp_path / "qvco.spice"
    schematic.write_text(SCHEMATIC)
    seen = {}

    def runner(corner, vtune, start, stop_s, folder, files):
        seen[folder.parent.name] = [line for line in files["qvco.spice"].splitlines() if line.startswith("K")]
        raise lock.LockError("not run here")

    assert spirals.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic), "--spacings", "4",
                         "--vtunes", "0.6"], runner=runner) == 1
    between = mutual.floorplan_coupling(HALF_KEYS, 180.0, 25.0)["between_nh"]
    k = between / (4 * inductor.inductance_nh(*HALF_GEOMETRY))
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == (f"eight_return_+25: M {1e3 * between:.4g} pH between the loops, k {k:.4g} per coil pair "
                          "at a gap of 180 um")
    assert sorted(seen) == ["eight_return_+25", "spacing_4", "uncoupled"]
    assert seen["uncoupled"] == []
    assert seen["eight_return_+25"] == spirals.coupling_lines(k)
    assert any(line.split()[:2] == ["eight_return_+25", "-"] and "failed" in line for line in printed)
