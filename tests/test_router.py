import klayout.db as db
import pytest

from routedtank import tech
from routedtank.primitives.draw import Rect
from routedtank.primitives.router import Route, RouteError, mirrored_pair, pair


# a cell does not keep its layout alive
LAYOUTS = []


def new_cell():
    layout = db.Layout()
    layout.dbu = tech.DBU
    LAYOUTS.append(layout)
    return layout.create_cell("routes")


def strap(net, x0, cuts_high=2.0):
    route = Route(net).wire("Metal3", Rect(x0, 0, x0 + 2, 10))
    return route.via("Via3", Rect(x0, 0, x0 + 2, cuts_high))


def cut_count(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.LAYERS[name]))).merged().count()


def test_a_route_and_its_mirror_carry_equal_vias():
    cell = new_cell()
    route = strap("XP", 1.0).stack(Rect(1.0, 8, 4.0, 11), "Metal4", "TopMetal1")
    entry = mirrored_pair(cell, "x", route, 20.0, "XN")
    first, second = entry["routes"]
    assert first["vias"] == second["vias"] and first["vias"]["Via3"] > 0
    assert set(first["vias"]) == {"Via3", "Via4", "TopVia1"}
    assert second["net"] == "XN" and entry["axis_x"] == 20.0
    boxes = [m["box"] for m in first["metal"]]
    mirrored = [[40.0 - x1, y0, 40.0 - x0, y1] for x0, y0, x1, y1 in boxes]
    for drawn, expected in zip((m["box"] for m in second["metal"]), mirrored):
        assert drawn == pytest.approx(expected)
    assert cut_count(cell, "Via3") == 2 * first["vias"]["Via3"]


@pytest.mark.parametrize("more", ["first", "second"])
def test_unequal_via_counts_are_an_error_in_either_order(more):
    short, tall = strap("A", 0.0, 2.0), strap("B", 10.0, 3.0)
    first, second = (tall, short) if more == "first" else (short, tall)
    with pytest.raises(RouteError, match="has vias"):
        pair(new_cell(), "ab", first, second)


def test_lengths_within_the_tolerance_pass_and_just_past_it_fail():
    def line(net, length):
        return Route(net).wire("Metal2", Rect(0, 0, length, 1))
    entry = pair(new_cell(), "ok", line("A", 100.0), line("B", 99.0), length_tolerance=0.01)
    assert [route["length_um"] for route in entry["routes"]] == [100.0, 99.0]
    with pytest.raises(RouteError, match="differ"):
        pair(new_cell(), "long", line("A", 100.0), line("B", 98.95), length_tolerance=0.01)
    with pytest.raises(RouteError, match="differ"):
        pair(new_cell(), "short", line("A", 98.95), line("B", 100.0), length_tolerance=0.01)


def test_an_axis_off_the_half_grid_is_refused():
    with pytest.raises(RouteError, match="half grid"):
        mirrored_pair(new_cell(), "x", strap("A", 0.0), 10.001)


def test_wrong_layers_are_refused():
    with pytest.raises(RouteError, match="not a metal"):
        Route("A").wire("Via1", Rect(0, 0, 1, 1))
    with pytest.raises(RouteError, match="not a via"):
        Route("A").via("Metal2", Rect(0, 0, 1, 1))
    with pytest.raises(RouteError, match="rise"):
        Route("A").stack(Rect(0, 0, 3, 3), "TopMetal1", "Metal4")
