import json
import shutil

import klayout.db as db
import pytest

from routedtank import geometry, tech
from routedtank.blocks import qvco_layout
from routedtank.primitives.draw import Rect


def check(gds_folder, manifest_folder):
    result = geometry.check_cell(gds_folder / "qvco.gds", manifest_folder / "qvco.json", "qvco")
    return result.passed, "\n".join(result.lines())


def remove_shapes(source, target, layers, window):
    layout = db.Layout()
    layout.read(str(source))
    layout.flatten(layout.top_cell().cell_index(), -1, True)
    top = layout.top_cell()
    box = db.DBox(*window).to_itype(layout.dbu)
    for name in layers:
        shapes = top.shapes(layout.layer(*tech.LAYERS[name]))
        for shape in list(shapes.each_overlapping(box)):
            shapes.erase(shape)
    layout.write(str(target))


# floorplan

def test_the_two_connections_have_one_length_and_one_via_count():
    first, _, second, _ = qvco_layout.connections(180.0)
    assert first.length == pytest.approx(second.length)
    assert sorted(layer for layer, _ in first.vias) == sorted(layer for layer, _ in second.vias)


def test_core_2_connection_is_the_reflection_of_core_1_but_at_its_underpass():
    first, crossing, second, dummy = qvco_layout.connections(180.0)
    images = {tuple(qvco_layout.sigma(rect).as_list()) for _, rect in first.metal}
    outside = [rect for _, rect in second.metal if rect.x1 <= dummy.x0 or rect.x0 >= dummy.x1]
    assert outside
    for rect in outside:
        if rect.width < rect.height or rect.x0 > dummy.x1:
            assert tuple(rect.as_list()) in images
    assert crossing.centre[0] == pytest.approx(0.0)
    assert dummy.centre[0] == pytest.approx(qvco_layout.DUMMY_CENTRE)


def test_the_exceptions_are_their_own_reflection():
    boxes = qvco_layout.symmetric_boxes(qvco_layout.crossing_boxes([31.65, 34.65, 37.65, 40.65, 43.65]))
    listed = {tuple(rect.as_list()) for rect in boxes}
    assert {tuple(qvco_layout.sigma(rect).as_list()) for rect in boxes} == listed
    assert max(rect.width * rect.height for rect in boxes) <= qvco_layout.LARGEST_EXCEPTION_UM2


def test_a_slanted_wire_is_refused():
    with pytest.raises(ValueError, match="neither level nor upright"):
        qvco_layout.line(None, "Metal4", 0, 0, 1, 1)


def test_a_coupling_map_that_is_not_a_swap_of_cl_and_cr_is_refused():
    with pytest.raises(ValueError, match="does not map SW and VW"):
        qvco_layout.side(None, {}, "core_side_9", {"SW": "CL", "VW": "CL"})


def test_the_halves_sit_where_their_leads_meet_the_axes():
    gap = 180.0
    transforms = qvco_layout.half_transforms(gap)
    leads = {entry["half"]: {terminal: qvco_layout.transformed(qvco_layout.lead(terminal, 0.0), transforms[entry["half"]])
                             for terminal in ("LA", "LB")} for entry in qvco_layout.HALVES}
    assert leads["N"]["LA"].centre == pytest.approx((-5.05, gap))
    assert leads["S"]["LB"].centre == pytest.approx((5.05, -gap))
    assert leads["E"]["LA"].centre == pytest.approx((gap, -5.05))
    assert leads["W"]["LB"].centre == pytest.approx((-gap, 5.05))


# the drawn block

def test_the_block_passes_the_geometric_check(built):
    passed, text = check(built / "gds", built / "layout")
    assert passed, text
    assert "cores leaves out 12 boxes" in text


def test_the_block_without_its_dummy_underpass_fails_the_geometric_check(built, tmp_path):
    # design review, case 26: core 2's connection loses its TopMetal1 underpass and its
    # TopVia2 landings beside the crossing, so the two connections no longer match
    manifest = json.loads((built / "layout" / "qvco.json").read_text())
    _, _, _, dummy = qvco_layout.connections(manifest["floorplan"]["gap_um"])
    (tmp_path / "gds").mkdir()
    (tmp_path / "layout").mkdir()
    shutil.copy(built / "layout" / "qvco.json", tmp_path / "layout" / "qvco.json")
    remove_shapes(built / "gds" / "qvco.gds", tmp_path / "gds" / "qvco.gds", ["TopVia2", "TopMetal1"],
                  dummy.grown(0.5).as_list())
    passed, text = check(tmp_path / "gds", tmp_path / "layout")
    assert not passed
    assert "TopVia2" in text and "T2" in text


def test_the_block_with_a_strap_moved_fails_the_geometric_check(built, tmp_path):
    manifest = json.loads((built / "layout" / "qvco.json").read_text())
    strap = manifest["route_pairs"][1]["routes"][0]["metal"][0]["box"]
    (tmp_path / "gds").mkdir()
    (tmp_path / "layout").mkdir()
    shutil.copy(built / "layout" / "qvco.json", tmp_path / "layout" / "qvco.json")
    remove_shapes(built / "gds" / "qvco.gds", tmp_path / "gds" / "qvco.gds", ["Metal4"],
                  Rect(*strap).grown(-0.5).as_list())
    passed, text = check(tmp_path / "gds", tmp_path / "layout")
    assert not passed
