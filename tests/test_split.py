import pytest

from routedtank.analysis import split

NETLIST = """.subckt switch_pair VDD VSS XP XN A B
Xdummy_left VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XA_left XP XN VDD A sg13_lv_pmos w=72u l=0.13u ng=18 rfmode=1
XB_left XN XP VDD B sg13_lv_pmos w=72u l=0.13u ng=18 rfmode=1
.ends switch_pair
.subckt varactor_pair VTUNE IP IN C D VSS
Xc_var0 VTUNE IP VTUNE C sg13_lv_pmos w=8u l=0.26u ng=4 rfmode=1
.ends varactor_pair
.subckt qvco VDD VSS EN IBIAS VTUNE IP IN QP QN
XM1_0 IP VB1 X1P X1P sg13_lv_pmos w=72u l=0.13u ng=18 rfmode=1
XMBP1 ENN EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends qvco
"""


def devices(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_each_rf_device_keeps_its_width_in_instances_of_the_given_fingers():
    text, counts = split.split(NETLIST, fingers=2, varactor_fingers=1)
    assert counts == {"switches": 18, "common_gate": 9, "varactors": 4}
    switch = devices(text, "XA_left_")
    assert len(switch) == 9
    assert switch[0] == "XA_left_0 XP XN VDD A sg13_lv_pmos w=8u ng=2 l=0.13u rfmode=1"
    assert devices(text, "Xc_var0_")[3] == "Xc_var0_3 VTUNE IP VTUNE C sg13_lv_pmos w=2u ng=1 l=0.26u rfmode=1"


def test_dummies_and_devices_off_the_rf_card_stay_whole():
    text, _ = split.split(NETLIST)
    assert devices(text, "Xdummy_left") == ["Xdummy_left VDD VDD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2"]
    assert devices(text, "XMBP1") == ["XMBP1 ENN EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1"]


@pytest.mark.parametrize("fingers", [4, 5])
def test_a_finger_count_that_does_not_divide_fails(fingers):
    with pytest.raises(split.SplitError, match="do not split"):
        split.split(NETLIST, fingers=fingers)


def test_a_multiplier_fails():
    with pytest.raises(split.SplitError, match="multiplier"):
        split.split(NETLIST.replace("ng=18 rfmode=1", "ng=18 m=2 rfmode=1"))


def test_a_netlist_without_varactors_fails():
    without = "\n".join(line for line in NETLIST.splitlines() if "_var" not in line)
    with pytest.raises(split.SplitError, match="no varactors"):
        split.split(without)


def test_the_command_writes_the_variant_and_fails_on_a_missing_file(tmp_path, capsys):
    source = tmp_path / "qvco.spice"
    source.write_text(NETLIST)
    assert split.main([str(source), str(tmp_path / "split.spice")]) == 0
    assert "varactors = 4" in capsys.readouterr().out
    assert (tmp_path / "split.spice").read_text().startswith("* split by routedtank.analysis.split")
    assert split.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    with pytest.raises(SystemExit) as stopped:
        split.main([str(source), str(tmp_path / "out.spice"), "--fingers", "0"])
    assert stopped.value.code == 1
