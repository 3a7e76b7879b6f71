import klayout.db as db
import pytest

from layout_checks import flat_region, unringed_wells
from routedtank import tech
from routedtank.primitives import guard_ring
from routedtank.primitives.draw import Rect, box


def ringed_well(clearance=0.24, width=0.5):
    layout = db.Layout()
    layout.dbu = tech.DBU
    region = Rect(0, 0, 10, 4)
    ring = guard_ring(layout, "ring", region, clearance=clearance, width=width)
    box(ring.cell, "NWell", region)
    return layout, ring


def test_the_ring_encloses_its_well_at_the_clearance():
    layout, ring = ringed_well()
    assert unringed_wells(layout, ring.cell) == []
    hole = ring.manifest["rings"][0]["holes"][0]
    assert hole == pytest.approx([-0.24, -0.24, 10.24, 4.24])
    activ = flat_region(layout, ring.cell, "Activ")
    assert activ.count() == 1 and activ.holes().count() == 1
    assert not flat_region(layout, ring.cell, "Cont").is_empty()
    assert ring.subckt.ports == ["VSS"]


def test_the_ring_carries_its_label_on_metal1():
    layout, ring = ringed_well()
    index = layout.find_layer(*tech.LAYERS["Metal1.text"])
    labels = [shape.text.string for shape in ring.cell.shapes(index).each()]
    assert labels == ["VSS"]


def test_a_clearance_just_under_the_rule_fails():
    with pytest.raises(ValueError, match="under the kit's"):
        ringed_well(clearance=0.235)


def test_a_ring_too_narrow_for_a_contact_fails():
    with pytest.raises(ValueError, match="narrower than one contact"):
        ringed_well(width=0.295)
