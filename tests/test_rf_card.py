import re

import pytest

from conftest import ROOT
from routedtank import netlist
from routedtank.blocks import qvco
from routedtank.netlist import NetlistError, Subckt, off_rf_card

# tank and coupling nets of each cell, from the QVCO's device and coupling tables
TANK_AND_COUPLING = {
    "switch_pair": ["XP", "XN", "A", "B"],
    "varactor_pair": ["IP", "IN", "C", "D"],
    "cg_pair": ["IP", "IN", "XP", "XN"],
    "qvco": ["IP", "IN", "QP", "QN", "X1P", "X1N", "X2P", "X2N", "A", "B", "C", "D", "T1", "T2", "VB1", "VB2"],
}

# cells of passives alone, which hold no MOS to put on a card
PASSIVE = ["mim_pair", "spiral"]


def test_every_built_cell_has_its_tank_and_coupling_nets_listed(built):
    cells = sorted(path.stem for path in (built / "schematic").glob("*.spice"))
    assert cells == sorted([*TANK_AND_COUPLING, *PASSIVE])


@pytest.mark.parametrize("cell", PASSIVE)
def test_passive_cells_hold_no_mos(built, cell):
    assert netlist.kit_mos((built / "schematic" / f"{cell}.spice").read_text()) == []


@pytest.mark.parametrize("cell", TANK_AND_COUPLING)
def test_tank_and_coupling_devices_take_the_rf_card(built, cell):
    assert off_rf_card(built / "schematic" / f"{cell}.spice", TANK_AND_COUPLING[cell]) == []
    assert off_rf_card(ROOT / "views" / "schematic" / f"{cell}.spice", TANK_AND_COUPLING[cell]) == []


def test_the_dummies_stay_on_the_default_card(built):
    devices = netlist.kit_mos((built / "schematic" / "switch_pair.spice").read_text())
    cards = {device.name: device.params.get("rfmode", "0") for device in devices}
    assert cards == {"dummy_left": "0", "A_left": "1", "B_left": "1", "B_right": "1", "A_right": "1",
                     "dummy_right": "0"}


def test_the_mirror_and_its_follower_stay_on_the_default_card(built):
    # the gate line and the reference carry no RF; the VB sinks take the card through VB1 and VB2
    assert not {"NB", "DREF", "IBIAS"} & set(qvco.QVCO_RF_NETS)
    devices = netlist.kit_mos((built / "schematic" / "qvco.spice").read_text())
    cards = {device.name: device.params.get("rfmode", "0") for device in devices}
    assert {name: cards[name] for name in ("MF", "MSF", "MREF", "MS1", "MS2")} == {
        "MF": "0", "MSF": "0", "MREF": "0", "MS1": "1", "MS2": "1"}
    # each tail is drawn in rows, every one of them an instance of its own
    for core in (1, 2):
        rows = {name: card for name, card in cards.items() if re.fullmatch(rf"MT{core}_\d+", name)}
        assert rows, f"core {core} has no tail"
        assert set(rows.values()) == {"0"}, rows


@pytest.mark.parametrize("cell,device,edit", [
    ("varactor_pair", "d_var5", ""),
    ("varactor_pair", "c_var0", " rfmode=0"),
    ("switch_pair", "A_right", ""),
    ("switch_pair", "B_left", " rfmode=0"),
    ("cg_pair", "M2_right", ""),
])
def test_a_device_left_on_the_default_card_is_found(built, tmp_path, cell, device, edit):
    lines = (built / "schematic" / f"{cell}.spice").read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith(f"X{device} "))
    lines[index] = lines[index].replace(" rfmode=1", edit)
    path = tmp_path / f"{cell}.spice"
    path.write_text("\n".join(lines) + "\n")
    assert off_rf_card(path, TANK_AND_COUPLING[cell]) == [device]


def test_a_card_given_on_a_continuation_line_counts(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell G W\nXv S G S W sg13_lv_pmos w=2u l=0.5u\n+ ng=1 rfmode=1\n.ends cell\n")
    assert off_rf_card(path, ["G", "W"]) == []


def test_a_model_name_in_capitals_is_still_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".SUBCKT cell G W\nXv S G S W SG13_LV_PMOS w=2u l=0.5u\n.ENDS cell\n")
    assert off_rf_card(path, ["G"]) == ["v"]


@pytest.mark.parametrize("line,reason", [
    ("Xv S G S W sg13_lv_pmos w=2u rfmode=2", "neither 0 nor 1"),
    ("Xv S G S W sg13_lv_pmos w=2u rfmode=", "cannot read the parameter"),
    ("Xv S G S W sg13_lv_pmos rfmode=1 rfmode=0", "cannot read the parameter"),
    ("Xv S G W sg13_lv_pmos w=2u rfmode=1", "needs 4 terminals"),
    ("Xv S G w=2u S W sg13_lv_pmos rfmode=1", "cannot read"),
    ("Mv S G S W sg13_lv_pmos w=2u", "is not read"),
    (".model sg13_lv_pmos pmos", "unknown directive"),
])
def test_a_garbled_netlist_fails(tmp_path, line, reason):
    path = tmp_path / "cell.spice"
    path.write_text(f".subckt cell G W S\nXw S G S W sg13_lv_pmos w=2u rfmode=1\n{line}\n.ends cell\n")
    with pytest.raises(NetlistError, match=reason):
        off_rf_card(path, ["G", "W"])


def test_a_leading_continuation_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("+ rfmode=1\n.subckt cell G W\n.ends cell\n")
    with pytest.raises(NetlistError, match="nothing to continue"):
        off_rf_card(path, ["G"])


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read the netlist"):
        off_rf_card(tmp_path / "absent.spice", ["G"])


def test_a_net_that_no_device_reaches_fails(built):
    with pytest.raises(NetlistError, match=r"no kit MOS sits on \['XQ'\]"):
        off_rf_card(built / "schematic" / "switch_pair.spice", ["XP", "XQ"])


def test_the_writer_refuses_a_net_that_no_device_reaches():
    subckt = Subckt("cell", ["G", "W"])
    netlist.pmos(subckt, "v", "S", "G", "S", "W", 2.0, 0.5, 1)
    with pytest.raises(ValueError, match="no device sits on"):
        netlist.use_rf_card(subckt, ["G", "Q"])
    netlist.use_rf_card(subckt, ["W"])
    assert subckt.instances[0].params["rfmode"] == 1
