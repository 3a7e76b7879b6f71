import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from routedtank import geometry, tech

GAP = tech.GRID
PSD_OVER_RING = 0.18

RING_OUTER = [-1.0, -1.0, 11.0, 5.0]
RING_HOLE = [-0.5, -0.5, 10.5, 4.5]
WELL = [0.0, 0.0, 10.0, 4.0]

MOS_AXIS = 25.0
MIM_AXIS = 50.0
ROUTE_AXIS = 25.0
MIM_UNIT = [[0.5, 0.5, 2.5, 2.5], [0.5, 2.5, 1.0, 2.8]]


def mirrored(box, axis):
    x0, y0, x1, y1 = box
    return [round(2 * axis - x1, 4), y0, round(2 * axis - x0, 4), y1]


def moved(box, dx=0.0, dy=0.0):
    x0, y0, x1, y1 = box
    return [round(x0 + dx, 4), round(y0 + dy, 4), round(x1 + dx, 4), round(y1 + dy, 4)]


class Drawing:
    """Plain rectangles in a top cell, a guard ring cell and a MIM unit cell placed twice."""

    def __init__(self, name):
        self.name = name
        self.shapes = {"top": {}, "guard": {}, "mim_unit": {}}
        self.placed = [("guard", db.DCplxTrans(db.DVector(0, 0))),
                       ("mim_unit", db.DCplxTrans(db.DVector(MIM_AXIS - 10, 0))),
                       ("mim_unit", db.DCplxTrans(1.0, 180, True, db.DVector(MIM_AXIS + 10, 0)))]
        self.extra_tops = []

    def region(self, layer, cell="top"):
        return self.shapes[cell].setdefault(layer, db.Region())

    def add(self, layer, box, cell="top"):
        self.region(layer, cell).insert(db.DBox(*box).to_itype(tech.DBU))

    def cut(self, layer, box, cell="top"):
        self.shapes[cell][layer] = self.region(layer, cell) - db.Region(db.DBox(*box).to_itype(tech.DBU))

    def drop(self, layer, cell="top"):
        self.shapes[cell].pop(layer, None)

    def write(self, path, top_name=None):
        layout = db.Layout()
        layout.dbu = tech.DBU
        used = ["top"] + list(dict.fromkeys(child for child, _ in self.placed))
        cells = {name: layout.create_cell(top_name or self.name if name == "top" else name) for name in used}
        for name in used:
            for layer, region in self.shapes[name].items():
                cells[name].shapes(layout.layer(*geometry.LAYERS[layer])).insert(region)
        for child, trans in self.placed:
            cells["top"].insert(db.DCellInstArray(cells[child].cell_index(), trans))
        for name in self.extra_tops:
            layout.create_cell(name).shapes(layout.layer(*tech.LAYERS["Metal1"])).insert(db.Box(0, 0, 100, 100))
        path.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(path))


def mos(drawing, manifest, name, group, box, gates, shift=(0.0, 0.0), grow=(0.0, 0.0)):
    dx, dy = shift
    box = moved(box, dx, dy)
    drawing.add("Activ", box)
    for x0, x1 in gates:
        drawing.add("GatPoly", [x0 + dx - grow[0], box[1] - 0.2, x1 + dx + grow[1], box[3] + 0.2])
    manifest["devices"].append({"name": name, "group": group, "role": "device", "activ": box})


def clean(name="clean", shift=None, grow=None):
    """One ringed coupling well, a mirrored MOS pair, an ABBA group, a mirrored MIM pair and a route pair."""
    shift = shift or {}
    grow = grow or {}
    drawing = Drawing(name)
    manifest = {"cell": name, "coupling_wells": ["A"], "wells": [{"net": "A", "box": WELL, "index": 0}],
                "rings": [{"net": "VSS", "outer": RING_OUTER, "holes": [RING_HOLE]}],
                "devices": [], "matched": [], "route_pairs": []}

    # guard ring around the A well
    ring = db.Region(db.DBox(*RING_OUTER).to_itype(tech.DBU)) - db.Region(db.DBox(*RING_HOLE).to_itype(tech.DBU))
    for layer in ("Activ", "Metal1"):
        drawing.region(layer, "guard").insert(ring)
    drawing.region("pSD", "guard").insert(ring.sized(round(PSD_OVER_RING / tech.DBU)))
    drawing.add("NWell", WELL)

    # MOS mirror pair, gates placed off centre
    left = [20.0, 10.0, 22.0, 12.0]
    gates = [(20.4, 20.6), (21.0, 21.2)]
    mos(drawing, manifest, "M1", "", left, gates, shift.get("M1", (0, 0)))
    mos(drawing, manifest, "M2", "", mirrored(left, MOS_AXIS),
        [tuple(2 * MOS_AXIS - x for x in reversed(gate)) for gate in gates], shift.get("M2", (0, 0)))
    manifest["matched"].append({"name": "pair", "kind": "mirror", "axis_x": MOS_AXIS, "pairs": [["M1", "M2"]]})

    # common-centroid row ABBA
    for k, (part, group) in enumerate([("A_left", "A"), ("B_left", "B"), ("B_right", "B"), ("A_right", "A")]):
        x0 = 3.0 * k
        mos(drawing, manifest, part, group, [x0, 20.0, x0 + 2.0, 22.0], [(x0 + 0.9, x0 + 1.1)],
            shift.get(part, (0, 0)), grow.get(part, (0.0, 0.0)))
    manifest["matched"].append({"name": "row", "kind": "common_centroid", "groups": ["A", "B"]})

    # MIM units, the second placed mirrored
    for box in MIM_UNIT:
        drawing.add("MIM", box, "mim_unit")
    unit = [MIM_AXIS - 10, 0.0, MIM_AXIS - 7, 3.0]
    manifest["devices"].append({"name": "C1", "group": "", "role": "device", "mim": unit})
    manifest["devices"].append({"name": "C2", "group": "", "role": "device", "mim": mirrored(unit, MIM_AXIS)})
    manifest["matched"].append({"name": "caps", "kind": "mirror", "axis_x": MIM_AXIS, "pairs": [["C1", "C2"]]})

    # route pair with two Via1 and one Via2 on each side
    route = [("Metal1", [10.0, 30.0, 12.0, 31.0]), ("Metal2", [10.0, 30.0, 20.0, 31.0]),
             ("Metal3", [18.8, 29.9, 19.4, 32.0])]
    cuts = [("Via1", [10.1, 30.1, 10.3, 30.3]), ("Via1", [10.5, 30.1, 10.7, 30.3]),
            ("Via2", [19.0, 30.1, 19.2, 30.3])]
    routes = []
    for net, place in (("P", lambda box: box), ("N", lambda box: mirrored(box, ROUTE_AXIS))):
        for layer, box in route + cuts:
            drawing.add(layer, place(box))
        routes.append({"net": net, "metal": [{"layer": layer, "box": place(box)} for layer, box in route]})
    drawing.add("Via1", [0.0, 30.1, 0.2, 30.3])
    manifest["route_pairs"].append({"name": "feed", "routes": routes})
    return drawing, manifest


def write(folder, drawing, manifest, top_name=None):
    gds = folder / "gds" / f"{drawing.name}.gds"
    drawing.write(gds, top_name)
    path = folder / "manifest" / f"{drawing.name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(manifest, indent=1))
    return gds, path


def check(folder, drawing, manifest, **options):
    gds, path = write(folder, drawing, manifest, **options)
    return geometry.check_cell(gds, path, drawing.name)


def reasons(result):
    return "\n".join(result.reasons)


# clean cell

def test_the_clean_cell_passes(tmp_path):
    result = check(tmp_path, *clean())
    assert result.passed, reasons(result)
    assert result.lines() == ["clean: pass, 1 coupling well (A), 1 ring, 3 matched groups (pair, row, caps), "
                              "1 route pair (feed: Via1 2, Via2 1 on each route)"]


def test_a_cell_with_nothing_to_match_passes_and_says_so(tmp_path):
    drawing = Drawing("spiral")
    drawing.placed = []
    drawing.add("TopMetal2", [0.0, 0.0, 10.0, 100.0])
    drawing.add("TopMetal2", [0.0, 90.0, 100.0, 100.0])
    manifest = {"cell": "spiral", "coupling_wells": [], "wells": [], "rings": [], "devices": [], "matched": []}
    result = check(tmp_path, drawing, manifest)
    assert result.passed, reasons(result)
    assert result.lines() == ["spiral: pass, no coupling wells, matched groups or route pairs found"]


# guard rings

@pytest.mark.parametrize("layer", ["Activ", "Metal1", "pSD"])
def test_a_one_grid_gap_in_the_ring_fails(tmp_path, layer):
    drawing, manifest = clean()
    drawing.cut(layer, [5.0, RING_OUTER[1] - 1.0, 5.0 + GAP, RING_HOLE[1] + 0.2], "guard")
    result = check(tmp_path, drawing, manifest)
    assert "the A well at [0, 0, 10, 4] lies in no closed guard ring" in reasons(result)
    assert "ring 1 (VSS) with outer box [-1, -1, 11, 5] and 1 hole is not in the GDS" in reasons(result)


def test_a_ring_deleted_from_the_gds_fails(tmp_path):
    drawing, manifest = clean()
    drawing.placed = [item for item in drawing.placed if item[0] != "guard"]
    result = check(tmp_path, drawing, manifest)
    assert "ring 1 (VSS) with outer box [-1, -1, 11, 5] and 1 hole is not in the GDS" in reasons(result)


@pytest.mark.parametrize("error,passed", [(0.005, True), (0.006, False)])
def test_the_ring_outline_matches_the_manifest_to_one_grid_step(tmp_path, error, passed):
    drawing, manifest = clean()
    manifest["rings"][0]["outer"] = moved(RING_OUTER, error)
    result = check(tmp_path, drawing, manifest)
    assert result.passed == passed, reasons(result)


def test_a_ring_with_fewer_holes_than_listed_fails(tmp_path):
    drawing, manifest = clean()
    manifest["rings"][0]["holes"].append([11.5, -0.5, 12.0, 4.5])
    result = check(tmp_path, drawing, manifest)
    assert "and 2 holes is not in the GDS" in reasons(result)


def test_a_coupling_well_missing_from_the_gds_fails(tmp_path):
    drawing, manifest = clean()
    drawing.drop("NWell")
    result = check(tmp_path, drawing, manifest)
    assert "the A well at [0, 0, 10, 4] has no NWell in the GDS" in reasons(result)
    assert "coupling net A has no n-well in the GDS" in reasons(result)


def test_a_coupling_net_without_a_well_in_the_manifest_fails(tmp_path):
    drawing, manifest = clean()
    manifest["coupling_wells"].append("B")
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "coupling net B has no well in the manifest"


def test_a_hole_holding_two_wells_fails(tmp_path):
    drawing, manifest = clean()
    drawing.drop("NWell")
    drawing.add("NWell", [0.0, 0.0, 4.0, 4.0])
    drawing.add("NWell", [6.0, 0.0, 10.0, 4.0])
    manifest["wells"] = [{"net": "A", "box": [0.0, 0.0, 4.0, 4.0]}, {"net": "VDD", "box": [6.0, 0.0, 10.0, 4.0]}]
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "the A well at [0, 0, 4, 4] shares its ring hole with 1 other n-well"


def test_one_well_on_two_coupling_nets_fails(tmp_path):
    drawing, manifest = clean()
    manifest["coupling_wells"] = ["A", "B"]
    manifest["wells"] = [{"net": "A", "box": [0.0, 0.0, 5.0, 4.0]}, {"net": "B", "box": [5.0, 0.0, 10.0, 4.0]}]
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "the A and B well at [0, 0, 10, 4] carries more than one coupling net"


# matched groups

@pytest.mark.parametrize("step", [0.001, GAP])
def test_a_mirror_pair_with_one_device_moved_fails(tmp_path, step):
    drawing, manifest = clean(shift={"M2": (step, 0.0)})
    result = check(tmp_path, drawing, manifest)
    assert reasons(result).startswith("pair: M2 is not the mirror image of M1 about x = 25")


def test_an_axis_between_database_units_fails(tmp_path):
    drawing, manifest = clean()
    manifest["matched"][0]["axis_x"] = MOS_AXIS + 0.00025
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "pair: axis x = 25.00025 um is not on a half database unit"


def test_a_translated_copy_is_not_a_mirror_image(tmp_path):
    drawing, manifest = clean()
    drawing.cut("GatPoly", [28.0, 9.0, 30.0, 13.0])
    for x0 in (28.4, 29.0):
        drawing.add("GatPoly", [x0, 9.8, x0 + 0.2, 12.2])
    result = check(tmp_path, drawing, manifest)
    assert reasons(result).startswith("pair: M2 is not the mirror image of M1")


def test_a_moved_mim_unit_fails(tmp_path):
    drawing, manifest = clean()
    drawing.placed[2] = ("mim_unit", db.DCplxTrans(1.0, 180, True, db.DVector(MIM_AXIS + 10 + GAP, 0)))
    result = check(tmp_path, drawing, manifest)
    assert reasons(result).startswith("caps: C2 is not the mirror image of C1 about x = 50")


@pytest.mark.parametrize("axis,shift", [("x", (GAP, 0.0)), ("y", (0.0, GAP))])
def test_a_common_centroid_part_moved_by_one_grid_step_fails(tmp_path, axis, shift):
    drawing, manifest = clean(shift={"A_right": shift})
    result = check(tmp_path, drawing, manifest)
    assert reasons(result).startswith(f"row: centroids of A and B differ by 2.5 nm in {axis}")


@pytest.mark.parametrize("step,passed", [(0.001, True), (0.002, False)])
def test_the_centroids_agree_to_half_a_nanometre(tmp_path, step, passed):
    drawing, manifest = clean(shift={"B_right": (step, 0.0)})
    result = check(tmp_path, drawing, manifest)
    assert result.passed == passed, reasons(result)


def test_a_hole_in_a_footprint_moves_its_centroid():
    square = db.Region(db.Box(0, 0, 100, 100)) - db.Region(db.Box(10, 10, 30, 30))
    area2, moment_x, moment_y = geometry.moments(square)
    assert area2 == 2 * 9600
    assert moment_x / (3 * area2) == pytest.approx(51.25)
    assert moment_y / (3 * area2) == pytest.approx(51.25)


@pytest.mark.parametrize("wider", ["A", "B"])
def test_common_centroid_groups_of_unequal_area_fail(tmp_path, wider):
    # both parts of one group grow towards the row centre, so only the areas differ
    drawing, manifest = clean(grow={f"{wider}_left": (0.0, GAP), f"{wider}_right": (GAP, 0.0)})
    result = check(tmp_path, drawing, manifest)
    areas = ("0.8", "0.82") if wider == "B" else ("0.82", "0.8")
    assert reasons(result) == f"row: group A covers {areas[0]} um2 and group B {areas[1]} um2"


# route pairs

@pytest.mark.parametrize("side", [0, 1])
def test_unequal_via_counts_fail_in_either_order(tmp_path, side):
    drawing, manifest = clean()
    extra = [11.0, 30.1, 11.2, 30.3]
    drawing.add("Via1", extra if side == 0 else mirrored(extra, ROUTE_AXIS))
    result = check(tmp_path, drawing, manifest)
    counts = (3, 2) if side == 0 else (2, 3)
    assert reasons(result) == f"route pair feed: Via1 {counts[0]} on P and {counts[1]} on N"


def test_a_cut_drawn_twice_counts_once(tmp_path):
    drawing, manifest = clean()
    drawing.add("Via1", [10.1, 30.1, 10.3, 30.3], "guard")
    result = check(tmp_path, drawing, manifest)
    assert result.passed, reasons(result)


def test_a_route_box_not_drawn_fails(tmp_path):
    drawing, manifest = clean()
    drawing.cut("Metal3", mirrored([18.8, 29.9, 19.4, 32.0], ROUTE_AXIS))
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "route pair feed: route 2 (N): the Metal3 box [30.6, 29.9, 31.2, 32] is not drawn"


# diagonal groups

CENTRE = [-17.0, -17.0, 17.0, 17.0]
DUMMY = [18.0, -6.0, 52.0, 6.0]
LARGEST_EXCEPT = 34.0 * 34.0
CORE_LAYERS = ["Activ", "GatPoly", "NWell", "Metal1", "Metal2", "TopMetal1", "TopVia2", "TopMetal2"]
CORE_WELL = [18.0, 38.0, 26.0, 44.0]
CORE_ACTIV = [20.0, 40.0, 24.0, 42.0]
CORE_GATE = [22.5, 39.5, 22.7, 42.5]
CORE_STRIP = [30.0, 55.0, 31.0, 65.0]
CORE_1 = [("NWell", CORE_WELL), ("Activ", CORE_ACTIV), ("GatPoly", [21.0, 39.5, 21.2, 42.5]),
          ("GatPoly", CORE_GATE), ("Metal1", [20.0, 43.0, 24.0, 43.5]), ("Metal2", CORE_STRIP),
          ("Metal2", [20.0, 45.0, 24.0, 46.0]), ("TopMetal1", [-40.0, 56.0, -32.0, 64.0]),
          ("TopVia2", [-37.0, 59.0, -36.1, 59.9]), ("TopMetal2", [-40.0, 56.0, -32.0, 68.0])]


def diagonal(box):
    x0, y0, x1, y1 = box
    return [y0, x0, y1, x1]


def text_of(box):
    return "[" + ", ".join(f"{value:g}" for value in box) + "]"


def via_pair(y0):
    return [[-1.96, y0, -1.06, y0 + 0.9], [1.06, y0, 1.96, y0 + 0.9]]


def cores(name="cores", dummy=True):
    """Two cores, the second the image of the first across y = x, with crossing tank connections."""
    drawing = Drawing(name)
    drawing.placed = []
    manifest = {"cell": name, "coupling_wells": [], "wells": [], "rings": [], "devices": [],
                "matched": [], "route_pairs": []}

    for layer, box in CORE_1:
        drawing.add(layer, box)
        drawing.add(layer, diagonal(box))
    manifest["devices"] = [{"name": "M1", "group": "", "activ": CORE_ACTIV},
                           {"name": "M3", "group": "", "activ": diagonal(CORE_ACTIV)}]

    # T1 drops to TopMetal1 at the centre, T2 passes over it
    t1 = [("TopMetal2", [-4.0, 11.0, 4.0, 60.0]), ("TopMetal2", [-4.0, -60.0, 4.0, -11.0]),
          ("TopMetal1", [-4.0, -15.0, 4.0, 15.0])]
    t1_cuts = via_pair(12.5) + via_pair(-13.4)

    # T2 takes its dummy underpass beside the crossing
    if dummy:
        t2 = [("TopMetal2", [-60.0, -4.0, 24.0, 4.0]), ("TopMetal2", [46.0, -4.0, 60.0, 4.0]),
              ("TopMetal1", [20.0, -4.0, 50.0, 4.0])]
        t2_cuts = [diagonal(box) for box in via_pair(22.0) + via_pair(47.5)]
    else:
        t2 = [("TopMetal2", [-60.0, -4.0, 60.0, 4.0])]
        t2_cuts = []

    routes = []
    for net, route, cuts in (("T1", t1, t1_cuts), ("T2", t2, t2_cuts)):
        for layer, box in route:
            drawing.add(layer, box)
        for box in cuts:
            drawing.add("TopVia2", box)
        routes.append({"net": net, "metal": [{"layer": layer, "box": box} for layer, box in route]})
    manifest["route_pairs"].append({"name": "tank", "routes": routes})

    manifest["matched"].append({"name": "cores", "kind": "diagonal", "pairs": [["M1", "M3"]],
                                "layers": list(CORE_LAYERS), "region": [-70.0, -70.0, 70.0, 70.0],
                                "except": [CENTRE, DUMMY, diagonal(DUMMY)],
                                "reason": "the crossing of the tank connections",
                                "largest_except_um2": LARGEST_EXCEPT})
    return drawing, manifest


def test_two_diagonal_cores_pass(tmp_path):
    result = check(tmp_path, *cores())
    assert result.passed, reasons(result)
    assert result.lines() == [
        "cores: pass, 0 coupling wells, 0 rings, 1 matched group (cores), 1 route pair (tank: TopVia2 4 on "
        "each route); cores leaves out 3 boxes, 1972 um2 in all ([-17, -17, 17, 17], [18, -6, 52, 6], "
        "[-6, 18, 6, 52]), for the crossing of the tank connections"]


def test_the_tank_connections_differ_inside_the_except_boxes(tmp_path):
    drawing, manifest = cores()
    manifest["matched"][0]["except"] = []
    result = check(tmp_path, drawing, manifest)
    assert "cores: TopMetal1 is not its own mirror image across y = x at [-4, -15, 4, 15] and [20, -4, 50, 4]" \
        in reasons(result)


@pytest.mark.parametrize("dx,dy", [(0.001, 0.0), (0.0, 0.001)])
def test_a_shape_moved_by_one_database_unit_fails(tmp_path, dx, dy):
    drawing, manifest = cores()
    drawing.cut("Metal2", diagonal(CORE_STRIP))
    drawing.add("Metal2", moved(diagonal(CORE_STRIP), dx, dy))
    result = check(tmp_path, drawing, manifest)
    image = text_of(moved(diagonal(CORE_STRIP), dx, dy))
    assert reasons(result) == f"cores: Metal2 is not its own mirror image across y = x at [30, 55, 31, 65] " \
                              f"and {image}"


def test_a_moved_shape_inside_an_except_box_passes(tmp_path):
    drawing, manifest = cores()
    drawing.cut("Metal2", diagonal(CORE_STRIP))
    drawing.add("Metal2", moved(diagonal(CORE_STRIP), 0.001, 0.0))
    box = [29.0, 54.0, 32.0, 66.0]
    manifest["matched"][0]["except"] += [box, diagonal(box)]
    result = check(tmp_path, drawing, manifest)
    assert result.passed, reasons(result)
    assert result.lines()[0].endswith("cores leaves out 5 boxes, 2044 um2 in all ([-17, -17, 17, 17], "
                                      "[18, -6, 52, 6], [-6, 18, 6, 52], [29, 54, 32, 66], [54, 29, 66, 32]), "
                                      "for the crossing of the tank connections")


def test_a_missing_shape_fails(tmp_path):
    drawing, manifest = cores()
    drawing.cut("NWell", diagonal(CORE_WELL))
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "cores: NWell is not its own mirror image across y = x at [18, 38, 26, 44]"


def test_an_except_box_without_its_image_fails(tmp_path):
    drawing, manifest = cores()
    manifest["matched"][0]["except"].remove(diagonal(DUMMY))
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == ("cores: the except box [18, -6, 52, 6] is not its own mirror image across y = x, "
                               "and its image [-6, 18, 6, 52] is not listed")


def test_an_except_box_one_unit_off_its_image_fails(tmp_path):
    drawing, manifest = cores()
    manifest["matched"][0]["except"][2] = moved(diagonal(DUMMY), 0.001)
    result = check(tmp_path, drawing, manifest)
    assert "the except box [18, -6, 52, 6] is not its own mirror image" in reasons(result)
    assert "the except box [-5.999, 18, 6.001, 52] is not its own mirror image" in reasons(result)


def test_a_region_that_is_not_its_own_image_fails(tmp_path):
    drawing, manifest = cores()
    manifest["matched"][0]["region"] = [-70.0, -70.0, 70.0, 70.001]
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == ("cores: the region [-70, -70, 70, 70.001] is not its own mirror image across "
                               "y = x ([-70, -70, 70.001, 70])")


@pytest.mark.parametrize("grow,passed", [(0.0, True), (0.001, False)])
def test_an_except_box_over_the_limit_fails(tmp_path, grow, passed):
    drawing, manifest = cores()
    manifest["matched"][0]["except"][0] = [-17.0, -17.0, 17.0 + grow, 17.0 + grow]
    result = check(tmp_path, drawing, manifest)
    assert result.passed == passed, reasons(result)
    if not passed:
        assert reasons(result) == ("cores: the except box [-17, -17, 17.001, 17.001] covers 1156.07 um2, "
                                   "over the 1156 um2 allowed")


def test_a_layer_with_nothing_in_the_window_fails(tmp_path):
    drawing, manifest = cores()
    manifest["matched"][0]["layers"].append("Metal5")
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "cores: no Metal5 is drawn inside the region outside the except boxes"


@pytest.mark.parametrize("larger", ["M1", "M3"])
def test_unequal_core_devices_fail_in_either_order(tmp_path, larger):
    # the second gate of the larger device grows by one grid step
    drawing, manifest = cores()
    x0, y0, x1, y1 = CORE_GATE
    grown = [x0, y0, x1 + GAP, y1]
    drawing.add("GatPoly", grown if larger == "M1" else diagonal(grown))
    result = check(tmp_path, drawing, manifest)
    areas = ("0.81", "0.8") if larger == "M1" else ("0.8", "0.81")
    assert f"cores: M3 is not the mirror image of M1 across y = x (M1 covers {areas[0]} um2 and M3 " \
           f"{areas[1]} um2, they differ within [40, 22.7, 42, 22.705])" in reasons(result)
    assert "cores: GatPoly is not its own mirror image across y = x" in reasons(result)


@pytest.mark.parametrize("side", [0, 1])
def test_a_missing_via_array_on_either_tank_connection_fails(tmp_path, side):
    drawing, manifest = cores()
    cuts = via_pair(12.5) if side == 0 else [diagonal(box) for box in via_pair(47.5)]
    for box in cuts:
        drawing.cut("TopVia2", box)
    result = check(tmp_path, drawing, manifest)
    counts = (2, 4) if side == 0 else (4, 2)
    assert reasons(result) == f"route pair tank: TopVia2 {counts[0]} on T1 and {counts[1]} on T2"


def test_a_tank_connection_without_its_dummy_underpass_fails(tmp_path):
    drawing, manifest = cores(dummy=False)
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == "route pair tank: TopVia2 4 on T1 and 0 on T2"


def test_a_dummy_underpass_listed_but_not_drawn_fails(tmp_path):
    drawing, _ = cores(dummy=False)
    _, manifest = cores()
    result = check(tmp_path, drawing, manifest)
    assert reasons(result) == ("route pair tank: route 2 (T2): the TopMetal1 box [20, -4, 50, 4] is not drawn\n"
                               "route pair tank: TopVia2 4 on T1 and 0 on T2")


@pytest.mark.parametrize("key", ["pairs", "layers", "region", "except", "reason", "largest_except_um2"])
def test_a_diagonal_group_without_a_key_fails(tmp_path, capsys, key):
    drawing, manifest = cores()
    del manifest["matched"][0][key]
    assert failure(tmp_path, capsys, drawing, manifest) == f"  matched group cores has no '{key}'"


@pytest.mark.parametrize("key,value,message", [
    ("region", [-70.0, -70.0, 70.0], "'region' is not a box of four numbers ([-70.0, -70.0, 70.0])"),
    ("region", [-70.0, -70.0, 70.0, "70"], "'region' is not a number ('70')"),
    ("region", [70.0, 70.0, -70.0, -70.0], "'region' has no area ([70.0, 70.0, -70.0, -70.0])"),
    ("except", [[0.0, 0.0, 1.0]], "except box 0 is not a box of four numbers ([0.0, 0.0, 1.0])"),
    ("except", CENTRE, "except box 0 is not a box of four numbers (-17.0)"),
    ("layers", "Metal1", "'layers' is not a list"),
    ("layers", [], "'layers' is empty"),
    ("reason", " ", "'reason' is empty"),
    ("largest_except_um2", "1156", "'largest_except_um2' is not a number ('1156')"),
    ("largest_except_um2", 0.0, "'largest_except_um2' is not positive"),
    ("pairs", [["M1", "M3", "M1"]], "pair ['M1', 'M3', 'M1'] does not name two devices"),
])
def test_a_garbled_diagonal_group_fails(tmp_path, capsys, key, value, message):
    drawing, manifest = cores()
    manifest["matched"][0][key] = value
    assert failure(tmp_path, capsys, drawing, manifest) == f"  matched group cores: {message}"


def test_a_diagonal_group_naming_an_unknown_layer_fails(tmp_path, capsys):
    drawing, manifest = cores()
    manifest["matched"][0]["layers"].append("Metal9")
    assert failure(tmp_path, capsys, drawing, manifest) == \
        "  matched group cores names layer Metal9, which is not in the layer table"


def test_a_diagonal_group_naming_an_unknown_device_fails(tmp_path, capsys):
    drawing, manifest = cores()
    manifest["matched"][0]["pairs"] = [["M1", "M4"]]
    assert failure(tmp_path, capsys, drawing, manifest) == \
        "  matched group cores names device M4, which is not in 'devices'"


def test_a_group_of_unknown_kind_fails(tmp_path, capsys):
    drawing, manifest = cores()
    manifest["matched"][0]["kind"] = "diagonal45"
    assert failure(tmp_path, capsys, drawing, manifest) == "  matched group cores is of unknown kind diagonal45"


# unreadable inputs

def run_cli(folder, *cells, python=sys.executable):
    return subprocess.run([python, "-m", "routedtank.geometry", "--gds", str(folder / "gds"),
                           "--manifest", str(folder / "manifest"), *cells],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("python", [sys.executable, "python3"])
def test_the_command_passes_a_clean_cell_under_either_python(tmp_path, python):
    write(tmp_path, *clean())
    result = run_cli(tmp_path, "clean", python=shutil.which(python) or python)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("clean: pass, 1 coupling well (A)")


def test_the_command_fails_if_any_cell_fails(tmp_path):
    write(tmp_path, *clean())
    drawing, manifest = clean("moved", shift={"M2": (GAP, 0.0)})
    write(tmp_path, drawing, manifest)
    result = run_cli(tmp_path, "clean", "moved")
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert lines[0].startswith("clean: pass")
    assert lines[1] == "moved: fail"
    assert lines[2].startswith("  pair: M2 is not the mirror image of M1")


def test_the_command_fails_on_a_missing_gds(tmp_path):
    drawing, manifest = clean()
    write(tmp_path, drawing, manifest)
    (tmp_path / "gds" / "clean.gds").unlink()
    result = run_cli(tmp_path, "clean")
    assert result.returncode == 1
    assert result.stdout == f"clean: fail\n  GDS {tmp_path / 'gds' / 'clean.gds'} is missing\n"


def test_the_command_fails_on_a_missing_manifest(tmp_path):
    write(tmp_path, *clean())
    (tmp_path / "manifest" / "clean.json").unlink()
    result = run_cli(tmp_path, "clean")
    assert result.returncode == 1
    assert result.stdout == f"clean: fail\n  manifest {tmp_path / 'manifest' / 'clean.json'} is missing\n"


def test_the_command_fails_on_a_garbled_manifest(tmp_path):
    write(tmp_path, *clean())
    (tmp_path / "manifest" / "clean.json").write_text('{"cell": "clean", "wells": [')
    result = run_cli(tmp_path, "clean")
    assert result.returncode == 1
    assert "clean.json cannot be read: Expecting value" in result.stdout


def test_the_command_fails_on_a_garbled_gds(tmp_path):
    write(tmp_path, *clean())
    noise = bytes((37 * k * k + 11 * k + 5) % 256 for k in range(4096))
    (tmp_path / "gds" / "clean.gds").write_bytes(noise)
    result = run_cli(tmp_path, "clean")
    assert result.returncode == 1
    assert "clean.gds cannot be read" in result.stdout
    assert "pass" not in result.stdout


def failure(tmp_path, capsys, drawing, manifest, **options):
    write(tmp_path, drawing, manifest, **options)
    status = geometry.main(["--gds", str(tmp_path / "gds"), "--manifest", str(tmp_path / "manifest"), drawing.name])
    lines = capsys.readouterr().out.splitlines()
    assert status == 1
    assert lines[0] == f"{drawing.name}: fail"
    return "\n".join(lines[1:])


def test_a_manifest_without_coupling_wells_fails(tmp_path, capsys):
    drawing, manifest = clean()
    del manifest["coupling_wells"]
    assert failure(tmp_path, capsys, drawing, manifest) == "  manifest has no 'coupling_wells'"


def test_a_box_of_three_numbers_fails(tmp_path, capsys):
    drawing, manifest = clean()
    manifest["wells"][0]["box"] = [0.0, 0.0, 10.0]
    assert failure(tmp_path, capsys, drawing, manifest) == \
        "  wells[0]: 'box' is not a box of four numbers ([0.0, 0.0, 10.0])"


def test_a_box_of_text_fails(tmp_path, capsys):
    drawing, manifest = clean()
    manifest["rings"][0]["outer"] = [-1.0, -1.0, 11.0, "5"]
    assert failure(tmp_path, capsys, drawing, manifest) == "  rings[0]: 'outer' is not a number ('5')"


def test_a_gds_with_two_top_cells_fails(tmp_path, capsys):
    drawing, manifest = clean()
    drawing.extra_tops = ["stray"]
    assert "holds 2 top cells (clean, stray), not one" in failure(tmp_path, capsys, drawing, manifest)


def test_a_top_cell_of_another_name_fails(tmp_path, capsys):
    drawing, manifest = clean()
    assert "has top cell other" in failure(tmp_path, capsys, drawing, manifest, top_name="other")


def test_a_manifest_of_another_cell_fails(tmp_path, capsys):
    drawing, manifest = clean()
    manifest["cell"] = "other"
    assert "is for cell other" in failure(tmp_path, capsys, drawing, manifest)


def test_a_device_without_a_footprint_fails_the_command(tmp_path, capsys):
    drawing, manifest = clean()
    manifest["devices"][0]["activ"] = [60.0, 60.0, 62.0, 62.0]
    assert "device M1 has no Activ and GatPoly in its box [60, 60, 62, 62]" in \
        failure(tmp_path, capsys, drawing, manifest)


def test_a_mirror_pair_naming_an_unknown_device_fails(tmp_path, capsys):
    drawing, manifest = clean()
    manifest["matched"][0]["pairs"] = [["M1", "M9"]]
    assert failure(tmp_path, capsys, drawing, manifest) == \
        "  matched group pair names device M9, which is not in 'devices'"


def test_a_route_pair_of_three_routes_fails(tmp_path, capsys):
    drawing, manifest = clean()
    routes = manifest["route_pairs"][0]["routes"]
    routes.append(routes[0])
    assert failure(tmp_path, capsys, drawing, manifest) == "  route pair feed holds 3 routes, not two"


# built cells

@pytest.mark.parametrize("cell", ["switch_pair", "varactor_pair"])
def test_the_built_cells_pass(built, cell):
    result = geometry.check_cell(built / "gds" / f"{cell}.gds", built / "manifest" / f"{cell}.json", cell)
    assert result.passed, reasons(result)


def test_the_command_passes_the_built_cells(built):
    result = subprocess.run([sys.executable, "-m", "routedtank.geometry", "--gds", str(built / "gds"),
                             "--manifest", str(built / "manifest"), "switch_pair", "varactor_pair"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "switch_pair: pass, 4 coupling wells (A, B), 1 ring, 1 matched group (switch_pair_devices), 0 route pairs",
        "varactor_pair: pass, 2 coupling wells (C, D), 2 rings, 1 matched group (varactors), 0 route pairs"]


def test_a_gap_in_the_built_switch_ring_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gds" / "switch_pair.gds"))
    top = layout.top_cells()[0]
    top.flatten(True)
    manifest = json.loads((built / "manifest" / "switch_pair.json").read_text())
    ring = manifest["rings"][0]
    hole = ring["holes"][1]
    middle = tech.snap((hole[0] + hole[2]) / 2)
    gap = db.Region(db.DBox(middle, ring["outer"][1] - 1.0, middle + GAP, hole[1] + 0.01).to_itype(tech.DBU))
    index = layout.layer(*tech.LAYERS["Activ"])
    region = db.Region(top.shapes(index)) - gap
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "switch_pair.gds"))
    result = geometry.check_cell(tmp_path / "gds" / "switch_pair.gds",
                                 built / "manifest" / "switch_pair.json", "switch_pair")
    assert "the A well at [8.02, 0, 20.08, 6.47] lies in no closed guard ring" in reasons(result)
