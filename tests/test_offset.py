import math
from types import SimpleNamespace

import pytest

from routedtank.analysis import offset

SCHEMATIC = ".subckt qvco VDD VSS EN IBIAS VTUNE IP IN QP QN\nXL1 IP T1 IN VSS inductor3\n.ends qvco\n"


def fake_runner(phases, frequency=6e9):
    """A runner that gives the settled phase of phases[0] without an offset and phases[1] with one."""
    seen = []

    def runner(corner, vtune, start, stop_s, folder, files):
        shifted = "Coffset_p" in files["qvco.spice"]
        seen.append((corner, vtune, start, files["qvco.spice"]))
        problems = {} if phases[shifted] is not None else {"uncertainty": "uncertain"}
        found = SimpleNamespace(problems=problems, settled=phases[shifted])
        return offset.Run(found, frequency)
    return runner, seen


@pytest.mark.parametrize("nominal, shifted, expected", [(90.0, 91.0, 2.0), (90.0, 89.0, -2.0), (89.5, 90.5, 2.0)])
def test_the_sensitivity_is_the_phase_change_per_percent(tmp_path, nominal, shifted, expected):
    runner, _ = fake_runner((nominal, shifted))
    found = offset.point(0.6, tmp_path, {"qvco.spice": SCHEMATIC}, 1e-9, percent=0.5, runner=runner)
    assert found.deg_per_percent == pytest.approx(expected)


def test_the_offset_capacitor_is_the_percent_of_the_side_capacitance_on_both_i_outputs(tmp_path):
    runner, seen = fake_runner((90.0, 91.0), frequency=5e9)
    offset.point(0.0, tmp_path, {"qvco.spice": SCHEMATIC}, 1e-9, percent=0.5, runner=runner)
    side = 1 / ((2 * math.pi * 5e9) ** 2 * 1e-9)
    text = seen[1][3]
    assert f"Coffset_p IP VSS {0.005 * side:.6g}" in text and f"Coffset_n IN VSS {0.005 * side:.6g}" in text
    assert text.index("Coffset_n") < text.index(".ends qvco")
    assert [entry[:3] for entry in seen] == [("tt", 0.0, 80.0), ("tt", 0.0, 80.0)]


@pytest.mark.parametrize("phases", [(None, 91.0), (90.0, None)])
def test_an_undecided_run_fails_the_point(tmp_path, phases):
    runner, _ = fake_runner(phases)
    with pytest.raises(offset.OffsetError, match="cannot be decided"):
        offset.point(0.6, tmp_path, {"qvco.spice": SCHEMATIC}, 1e-9, runner=runner)


@pytest.mark.parametrize("text", [".subckt qvco A\n", SCHEMATIC + SCHEMATIC])
def test_a_schematic_without_exactly_one_end_of_qvco_fails(text):
    with pytest.raises(offset.OffsetError, match="exactly one"):
        offset.with_offset(text, 1e-15)


def test_the_side_inductance_is_half_of_the_spiral():
    assert offset.side_inductance() == pytest.approx(1.0e-9, rel=0.02)


def test_the_command_writes_the_table_and_fails_on_a_failed_point(tmp_path, monkeypatch):
    schematic = tmp_path / "qvco.spice"
    schematic.write_text(SCHEMATIC)
    runner, _ = fake_runner((90.0, 91.0))
    monkeypatch.setattr(offset.lock, "SPIRAL", schematic)
    assert offset.main(["--out", str(tmp_path / "out"), "--schematic", str(schematic), "--vtunes", "0,0.6"],
                       runner=runner) == 0
    text = (tmp_path / "out" / "offset.txt").read_text()
    assert text.startswith(offset.GENERATED) and text.count(" 10.00") == 2
    runner, _ = fake_runner((None, 91.0))
    assert offset.main(["--out", str(tmp_path / "bad"), "--schematic", str(schematic), "--vtunes", "0"],
                       runner=runner) == 1
    assert "failed" in (tmp_path / "bad" / "offset.txt").read_text()
