import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from routedtank import inductor, mutual
from routedtank.analysis import spirals
from routedtank.analysis.spirals import SpiralError

SCHEMATIC = (ROOT / "views" / "schematic" / "qvco.spice").read_text()
GEOMETRY = (2, 8.0, 2.1, 204.61)


def test_coupling_lines_split_k_over_the_halves_with_their_senses():
    assert spirals.coupling_lines(0.01) == [
        "K_La_La L.Xdut.XL1.La L.Xdut.XL2.La 0.005",
        "K_La_Lb L.Xdut.XL1.La L.Xdut.XL2.Lb -0.005",
        "K_Lb_La L.Xdut.XL1.Lb L.Xdut.XL2.La -0.005",
        "K_Lb_Lb L.Xdut.XL1.Lb L.Xdut.XL2.Lb 0.005",
    ]


@pytest.mark.parametrize("k", [1.0, -1.0, math.nan, math.inf, True, "0.01"])
def test_a_coupling_factor_out_of_range_or_garbled_fails(k):
    with pytest.raises(SpiralError):
        spirals.coupling_lines(k)


def test_the_geometry_is_read_from_the_schematic_spirals():
    assert spirals.spiral_geometry(SCHEMATIC) == GEOMETRY


@pytest.mark.parametrize("edit", [
    ("XL2 QP T2 QN VSS inductor3", "XR2 QP T2 QN VSS inductor3"),
    ("XL2 QP T2 QN VSS inductor3 w=8u", "XL2 QP T2 QN VSS inductor3 w=9u"),
    ("XL1 IP T1 IN VSS inductor3 w=8u", "XL1 IP T1 IN VSS inductor3 w=8"),
    ("XL1 IP T1 IN VSS inductor3", "XL1 IP T1 IN inductor3"),
])
def test_a_missing_unequal_or_garbled_spiral_fails(edit):
    assert edit[0] in SCHEMATIC
    with pytest.raises(SpiralError):
        spirals.spiral_geometry(SCHEMATIC.replace(*edit))


def test_the_coupling_follows_the_last_subcircuit():
    text = spirals.coupled_schematic(SCHEMATIC, 0.002)
    tail = text[text.rindex(".ends"):].splitlines()
    assert [line.split()[0] for line in tail if line.startswith("K_")] == ["K_La_La", "K_La_Lb", "K_Lb_La", "K_Lb_Lb"]


def test_cases_take_k_from_the_mutual_model_nearer_first_in_both_orders():
    for spacings in ((1.2, 2.0), (2.0, 1.2)):
        found = {name: (centre, k) for name, centre, k, _ in spirals.cases(SCHEMATIC, spacings, mirrored=True)}
        assert found["uncoupled"] == (None, 0.0)
        footprint = inductor.footprint_um(*GEOMETRY)
        near, far = found["spacing_1.2"], found["spacing_2"]
        assert near[0] == pytest.approx(1.2 * footprint)
        assert near[1] == pytest.approx(mutual.coupling_factor(GEOMETRY, 1.2 * footprint, mirrored=True))
        assert near[1] > far[1] > 0
    translated = spirals.cases(SCHEMATIC, (1.2,), mirrored=False)[1][2]
    assert translated == pytest.approx(-near[1])


def test_ngspice_sees_the_mutual_inductance_of_the_coupling_lines(tmp_path):
    # second calculation: 1 A at 1 GHz from LA to LB of XL1 opens jwM across XL2
    model = inductor.spice_model(*GEOMETRY)
    k = 0.01
    deck = "\n".join([
        "* coupling lines against M = k L",
        model,
        ".subckt pair A1 B1 A2 B2",
        "XL1 A1 C1 B1 0 inductor3",
        "XL2 A2 C2 B2 0 inductor3",
        "Rc1 C1 0 1e9",
        "Rc2 C2 0 1e9",
        ".ends pair",
        "Xdut A1 B1 A2 B2 pair",
        "Iin B1 A1 dc 0 ac 1",
        "Rb B1 0 1e-3",
        "Ra2 A2 0 1e9",
        "Rb2 B2 0 1e-3",
        *spirals.coupling_lines(k),
        ".control",
        "ac lin 1 1e9 1e9",
        "let v2 = v(A2) - v(B2)",
        "print real(v2) imag(v2)",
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
    assert henry == pytest.approx(k * inductor.inductance_nh(*GEOMETRY) * 1e-9, rel=0.01)
    assert abs(values["real"]) < 0.01 * abs(values["imag"])


def test_the_command_fails_on_a_schematic_without_spirals(tmp_path, capsys):
    schematic = tmp_path / "qvco.spice"
    schematic.write_text(SCHEMATIC.replace("XL2 ", "XR2 "))
    assert spirals.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic)],
                        runner=lambda *args: pytest.fail("no run may start")) == 1
    assert "no XL2" in capsys.readouterr().err
