"""Guard rings, matched groups and route pairs of built cells, read back from their GDS."""

import argparse
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from routedtank import tech

LAYERS = tech.LAYERS

METALS = tech.METALS
VIAS = [(via, lower, upper) for via, (lower, upper) in tech.VIA_METALS.items()]

CENTROID_TOLERANCE_UM = 0.0005
KINDS = {str: "a name", list: "a list", dict: "an object"}


class CheckError(ValueError):
    """A cell whose GDS or manifest cannot be read."""


class Result:
    def __init__(self, cell):
        self.cell = cell
        self.reasons = []
        self.counts = {}

    @property
    def passed(self):
        return not self.reasons

    def lines(self):
        if self.reasons:
            return [f"{self.cell}: fail"] + [f"  {reason}" for reason in self.reasons]
        return [f"{self.cell}: pass, {summary(self.counts)}"]


def plural(count, noun, nouns=None):
    return f"{count} {noun}" if count == 1 else f"{count} {nouns or noun + 's'}"


def summary(counts):
    wells, nets = counts["wells"], counts["nets"]
    groups, pairs = counts["groups"], counts["pairs"]
    rings = plural(counts["rings"], "ring")
    if not (wells or groups or pairs):
        text = "no coupling wells, matched groups or route pairs found"
        return f"{text}, {rings}" if counts["rings"] else text
    parts = [plural(wells, "coupling well") + (f" ({', '.join(nets)})" if nets else ""),
             rings, plural(len(groups), "matched group") + (f" ({', '.join(groups)})" if groups else ""),
             plural(len(pairs), "route pair")]
    text = ", ".join(parts)
    if pairs:
        text += " (" + "; ".join(f"{name}: {via_text(vias)} on each route" for name, vias in pairs) + ")"
    for name, boxes, area, reason in counts.get("exceptions", []):
        text += (f"; {name} leaves out {plural(len(boxes), 'box', 'boxes')}, {area:.6g} um2 in all "
                 f"({', '.join(boxes)}), for {reason}")
    return text


def via_text(vias):
    drawn = [f"{name} {count}" for name, count in vias.items() if count]
    return ", ".join(drawn) if drawn else "no vias"


# manifest reading

def need(entry, key, kind, where):
    if not isinstance(entry, dict):
        raise CheckError(f"{where} is not an object")
    if key not in entry:
        raise CheckError(f"{where} has no '{key}'")
    value = entry[key]
    if kind == "number":
        return number(value, f"{where}: '{key}'")
    if kind == "box":
        return box_of(value, f"{where}: '{key}'")
    if not isinstance(value, kind):
        raise CheckError(f"{where}: '{key}' is not {KINDS[kind]}")
    return value


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where} is not a number ({value!r})")
    return float(value)


def box_of(value, where):
    if not isinstance(value, list) or len(value) != 4:
        raise CheckError(f"{where} is not a box of four numbers ({value!r})")
    x0, y0, x1, y1 = (number(v, where) for v in value)
    if x0 >= x1 or y0 >= y1:
        raise CheckError(f"{where} has no area ({value!r})")
    return [x0, y0, x1, y1]


def strings(value, where):
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise CheckError(f"{where} is not a list of names")
    return value


def read_manifest(path, cell):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CheckError(f"manifest {path} is missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"manifest {path} cannot be read: {error}") from None
    if not isinstance(data, dict):
        raise CheckError(f"manifest {path} is not an object")

    name = need(data, "cell", str, "manifest")
    if name != cell:
        raise CheckError(f"manifest {path} is for cell {name}")
    manifest = {"coupling_wells": strings(need(data, "coupling_wells", list, "manifest"), "coupling_wells")}

    manifest["wells"] = []
    for k, entry in enumerate(need(data, "wells", list, "manifest")):
        where = f"wells[{k}]"
        manifest["wells"].append({"net": need(entry, "net", str, where), "box": need(entry, "box", "box", where)})

    manifest["rings"] = []
    for k, entry in enumerate(need(data, "rings", list, "manifest")):
        where = f"rings[{k}]"
        holes = need(entry, "holes", list, where)
        manifest["rings"].append({"net": need(entry, "net", str, where),
                                  "outer": need(entry, "outer", "box", where),
                                  "holes": [box_of(hole, f"{where}: hole {h}") for h, hole in enumerate(holes)]})

    manifest["devices"] = {}
    for k, entry in enumerate(need(data, "devices", list, "manifest")):
        where = f"devices[{k}]"
        device_name = need(entry, "name", str, where)
        if device_name in manifest["devices"]:
            raise CheckError(f"device {device_name} is listed twice")
        kinds = [kind for kind in ("activ", "mim") if kind in entry]
        if len(kinds) != 1:
            raise CheckError(f"device {device_name} needs exactly one of 'activ' and 'mim'")
        manifest["devices"][device_name] = {"group": need(entry, "group", str, where), "kind": kinds[0],
                                            "box": need(entry, kinds[0], "box", where)}

    manifest["matched"] = [read_group(entry, k, manifest["devices"])
                           for k, entry in enumerate(need(data, "matched", list, "manifest"))]

    pairs = data.get("route_pairs", [])
    if not isinstance(pairs, list):
        raise CheckError("manifest: 'route_pairs' is not a list")
    manifest["route_pairs"] = [read_route_pair(entry, k) for k, entry in enumerate(pairs)]
    return manifest


def read_group(entry, index, devices):
    where = f"matched[{index}]"
    group = {"name": need(entry, "name", str, where), "kind": need(entry, "kind", str, where)}
    where = f"matched group {group['name']}"
    if group["kind"] == "mirror":
        group["axis_x"] = need(entry, "axis_x", "number", where)
        group["pairs"] = read_pairs(entry, devices, where)
    elif group["kind"] == "diagonal":
        group["pairs"] = read_pairs(entry, devices, where)
        group["layers"] = strings(need(entry, "layers", list, where), f"{where}: 'layers'")
        if not group["layers"]:
            raise CheckError(f"{where}: 'layers' is empty")
        for layer in group["layers"]:
            if layer not in LAYERS:
                raise CheckError(f"{where} names layer {layer}, which is not in the layer table")
        group["region"] = need(entry, "region", "box", where)
        group["except"] = [box_of(box, f"{where}: except box {k}")
                           for k, box in enumerate(need(entry, "except", list, where))]
        if group["except"]:
            group["reason"] = need(entry, "reason", str, where)
            if not group["reason"].strip():
                raise CheckError(f"{where}: 'reason' is empty")
            group["largest_except_um2"] = need(entry, "largest_except_um2", "number", where)
            if group["largest_except_um2"] <= 0:
                raise CheckError(f"{where}: 'largest_except_um2' is not positive")
    elif group["kind"] == "common_centroid":
        group["groups"] = strings(need(entry, "groups", list, where), f"{where}: 'groups'")
        if len(group["groups"]) != 2:
            raise CheckError(f"{where} does not name two groups")
    else:
        raise CheckError(f"{where} is of unknown kind {group['kind']}")
    return group


def read_pairs(entry, devices, where):
    pairs = need(entry, "pairs", list, where)
    for pair in pairs:
        if len(strings(pair, f"{where}: pair {pair!r}")) != 2:
            raise CheckError(f"{where}: pair {pair!r} does not name two devices")
        for device in pair:
            if device not in devices:
                raise CheckError(f"{where} names device {device}, which is not in 'devices'")
    return pairs


def read_route_pair(entry, index):
    where = f"route_pairs[{index}]"
    pair = {"name": need(entry, "name", str, where), "routes": []}
    where = f"route pair {pair['name']}"
    routes = need(entry, "routes", list, where)
    if len(routes) != 2:
        raise CheckError(f"{where} holds {len(routes)} routes, not two")
    for side, route in enumerate(routes):
        here = f"{where}: route {side + 1}"
        metal = []
        for k, item in enumerate(need(route, "metal", list, here)):
            layer = need(item, "layer", str, f"{here}: metal {k}")
            if layer not in METALS:
                raise CheckError(f"{here}: metal {k} is on {layer}, which is not a metal of the kit")
            metal.append((layer, need(item, "box", "box", f"{here}: metal {k}")))
        if not metal:
            raise CheckError(f"{here} has no metal")
        pair["routes"].append({"net": need(route, "net", str, here), "metal": metal})
    return pair


# layout reading

def read_layout(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"GDS {path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(top.name for top in tops)) or "none"
        raise CheckError(f"GDS {path} holds {len(tops)} top cells ({names}), not one")
    if tops[0].name != cell:
        raise CheckError(f"GDS {path} has top cell {tops[0].name}")
    return layout, tops[0]


class Layers:
    """Merged flat regions of the top cell, read once per layer."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.regions = {}

    def __getitem__(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        return self.regions[name]


def um_box(box, dbu):
    return db.DBox(*box).to_itype(dbu)


def um_text(box, dbu):
    return "[" + ", ".join(f"{v * dbu:g}" for v in (box.left, box.bottom, box.right, box.top)) + "]"


def check_cell(gds, manifest_path, cell):
    result = Result(cell)
    manifest = layers = None
    try:
        manifest = read_manifest(manifest_path, cell)
    except CheckError as error:
        result.reasons.append(str(error))
    try:
        layout, top = read_layout(gds, cell)
        layers = Layers(layout, top)
    except CheckError as error:
        result.reasons.append(str(error))
    if manifest is None or layers is None:
        return result

    dbu = layers.layout.dbu
    check_rings(layers, manifest, dbu, result)
    check_matched(layers, manifest, dbu, result)
    check_routes(layers, manifest, dbu, result)
    return result


# guard rings

def ring_holes(ring):
    holes = []
    for polygon in ring.each():
        for k in range(polygon.holes()):
            holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(k)))))
    return holes


def check_rings(layers, manifest, dbu, result):
    nwell = layers["NWell"]
    ring = ((layers["Activ"] & layers["pSD"] & layers["Metal1"]) - nwell).merged()
    holes = ring_holes(ring)

    nets_of_well = {}
    for net in manifest["coupling_wells"]:
        boxes = [um_box(well["box"], dbu) for well in manifest["wells"] if well["net"] == net]
        if not boxes:
            result.reasons.append(f"coupling net {net} has no well in the manifest")
            continue
        for box in boxes:
            if nwell.overlapping(db.Region(box)).is_empty():
                result.reasons.append(f"the {net} well at {um_text(box, dbu)} has no NWell in the GDS")
        drawn = nwell.overlapping(db.Region(boxes))
        if drawn.is_empty():
            result.reasons.append(f"coupling net {net} has no n-well in the GDS")
        for polygon in drawn.each():
            nets_of_well.setdefault(polygon.bbox(), (polygon, []))[1].append(net)

    for bbox, (polygon, nets) in nets_of_well.items():
        where = f"the {' and '.join(nets)} well at {um_text(bbox, dbu)}"
        if len(nets) > 1:
            result.reasons.append(f"{where} carries more than one coupling net")
        well = db.Region(polygon)
        around = [hole for hole in holes if (well - hole).is_empty()]
        if not around:
            result.reasons.append(f"{where} lies in no closed guard ring")
            continue
        hole = min(around, key=lambda region: region.area())
        others = nwell.overlapping(hole).count() - 1
        if others:
            result.reasons.append(f"{where} shares its ring hole with {plural(others, 'other n-well')}")

    tolerance = round(tech.GRID / dbu)
    for k, entry in enumerate(manifest["rings"]):
        outer = um_box(entry["outer"], dbu)
        found = any(polygon.holes() == len(entry["holes"]) and close(polygon.bbox(), outer, tolerance)
                    for polygon in ring.each())
        if not found:
            result.reasons.append(f"ring {k + 1} ({entry['net']}) with outer box {um_text(outer, dbu)} and "
                                  f"{plural(len(entry['holes']), 'hole')} is not in the GDS")

    result.counts.update(wells=len(nets_of_well), nets=list(manifest["coupling_wells"]),
                         rings=len(manifest["rings"]))


def close(first, second, tolerance):
    return all(abs(a - b) <= tolerance for a, b in zip(
        (first.left, first.bottom, first.right, first.top),
        (second.left, second.bottom, second.right, second.top)))


# matched groups

def footprints(layers, devices, dbu, result):
    gate = layers["Activ"] & layers["GatPoly"]
    found = {}
    for name, device in devices.items():
        box = um_box(device["box"], dbu)
        shape = gate if device["kind"] == "activ" else layers["MIM"]
        region = shape & db.Region(box)
        if region.is_empty():
            layer = "Activ and GatPoly" if device["kind"] == "activ" else "MIM"
            result.reasons.append(f"device {name} has no {layer} in its box {um_text(box, dbu)}")
        else:
            found[name] = region
    return found


def moments(region):
    """Twice the area and six times the first moments in x and y, exact in integers."""
    area2 = moment_x = moment_y = 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(k)) for k in range(polygon.holes())]
        for k, points in enumerate(contours):
            a = mx = my = 0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = p.x * q.y - q.x * p.y
                a += cross
                mx += (p.x + q.x) * cross
                my += (p.y + q.y) * cross
            sign = (1 if a > 0 else -1) * (1 if k == 0 else -1)
            area2 += sign * a
            moment_x += sign * mx
            moment_y += sign * my
    return area2, moment_x, moment_y


def check_matched(layers, manifest, dbu, result):
    shapes = footprints(layers, manifest["devices"], dbu, result)
    result.counts["exceptions"] = []
    for group in manifest["matched"]:
        if group["kind"] == "mirror":
            check_mirror(group, shapes, dbu, result)
        elif group["kind"] == "diagonal":
            check_diagonal(group, layers, shapes, dbu, result)
        else:
            check_centroid(group, manifest["devices"], shapes, dbu, result)
    result.counts["groups"] = [group["name"] for group in manifest["matched"]]


def check_mirror(group, shapes, dbu, result):
    name = group["name"]
    twice = 2 * group["axis_x"] / dbu
    if abs(twice - round(twice)) > 1e-6:
        result.reasons.append(f"{name}: axis x = {group['axis_x']:.10g} um is not on a half database unit")
        return
    mirror = db.Trans(db.Trans.M90, db.Vector(round(twice), 0))
    for first, second in group["pairs"]:
        if first not in shapes or second not in shapes:
            continue
        difference = shapes[first].transformed(mirror) ^ shapes[second]
        if not difference.is_empty():
            result.reasons.append(f"{name}: {second} is not the mirror image of {first} about x = "
                                  f"{group['axis_x']:g} (they differ within {um_text(difference.bbox(), dbu)})")


def boxes_text(boxes, dbu, most=4):
    texts = [um_text(box, dbu) for box in boxes[:most]]
    if len(boxes) > most:
        texts.append(f"{len(boxes) - most} more")
    return texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + " and " + texts[-1]


def check_diagonal(group, layers, shapes, dbu, result):
    name = group["name"]
    diagonal = db.Trans(db.Trans.M45)

    for first, second in group["pairs"]:
        if first not in shapes or second not in shapes:
            continue
        difference = shapes[first].transformed(diagonal) ^ shapes[second]
        if difference.is_empty():
            continue
        areas = [shapes[device].area() * dbu * dbu for device in (first, second)]
        sizes = ""
        if areas[0] != areas[1]:
            sizes = f"{first} covers {areas[0]:.6g} um2 and {second} {areas[1]:.6g} um2, "
        result.reasons.append(f"{name}: {second} is not the mirror image of {first} across y = x "
                              f"({sizes}they differ within {um_text(difference.bbox(), dbu)})")

    # the window must be its own image, or the comparison below has no meaning
    region = um_box(group["region"], dbu)
    excepted = [um_box(box, dbu) for box in group["except"]]
    symmetric = True
    if region.transformed(diagonal) != region:
        result.reasons.append(f"{name}: the region {um_text(region, dbu)} is not its own mirror image across "
                              f"y = x ({um_text(region.transformed(diagonal), dbu)})")
        symmetric = False
    for box in excepted:
        image = box.transformed(diagonal)
        if image != box and image not in excepted:
            result.reasons.append(f"{name}: the except box {um_text(box, dbu)} is not its own mirror image "
                                  f"across y = x, and its image {um_text(image, dbu)} is not listed")
            symmetric = False

    limit = group.get("largest_except_um2")
    for box in excepted:
        area = box.area() * dbu * dbu
        if area > limit + 1e-9:
            result.reasons.append(f"{name}: the except box {um_text(box, dbu)} covers {area:.6g} um2, over "
                                  f"the {limit:g} um2 allowed")
    if excepted:
        area = db.Region(excepted).merged().area() * dbu * dbu
        result.counts["exceptions"].append((name, [um_text(box, dbu) for box in excepted], area,
                                            group["reason"]))
    if not symmetric:
        return

    window = db.Region(region) - db.Region(excepted)
    for layer in group["layers"]:
        drawn = (layers[layer] & window).merged()
        if drawn.is_empty():
            result.reasons.append(f"{name}: no {layer} is drawn inside the region outside the except boxes")
            continue
        # shapes whose exact image is not drawn
        unmatched = drawn.overlapping(drawn - drawn.transformed(diagonal))
        if not unmatched.is_empty():
            boxes = sorted((polygon.bbox() for polygon in unmatched.each()),
                           key=lambda box: (box.left, box.bottom, box.right, box.top))
            result.reasons.append(f"{name}: {layer} is not its own mirror image across y = x at "
                                  f"{boxes_text(boxes, dbu)}")


def check_centroid(group, devices, shapes, dbu, result):
    name = group["name"]
    centres = []
    for label in group["groups"]:
        members = [device for device, entry in devices.items() if entry["group"] == label]
        if not members:
            result.reasons.append(f"{name}: no device is in group {label}")
            return
        if any(member not in shapes for member in members):
            return
        totals = [sum(values) for values in zip(*(moments(shapes[member]) for member in members))]
        centres.append((label, totals))

    (first, (area_a, ax, ay)), (second, (area_b, bx, by)) = centres
    if area_a != area_b:
        result.reasons.append(f"{name}: group {first} covers {area_a / 2 * dbu ** 2:.6g} um2 and group {second} "
                              f"{area_b / 2 * dbu ** 2:.6g} um2")
    for axis, a, b in (("x", ax, bx), ("y", ay, by)):
        centre_a = a / (3 * area_a) * dbu
        centre_b = b / (3 * area_b) * dbu
        if abs(centre_a - centre_b) > CENTROID_TOLERANCE_UM + 1e-12:
            result.reasons.append(f"{name}: centroids of {first} and {second} differ by "
                                  f"{abs(centre_a - centre_b) * 1000:.4g} nm in {axis} "
                                  f"({centre_a:.4f} um and {centre_b:.4f} um)")


# route pairs

def route_vias(layers, route, dbu, result, where):
    metal = {}
    for layer, box in route["metal"]:
        region = db.Region(um_box(box, dbu))
        if not (region - layers[layer]).is_empty():
            result.reasons.append(f"{where}: the {layer} box {um_text(region.bbox(), dbu)} is not drawn")
        metal[layer] = metal.get(layer, db.Region()) + region

    counts = {}
    for via, below, above in VIAS:
        cuts = layers[via]
        inside = db.Region()
        for layer in (below, above):
            if layer in metal:
                inside += cuts.inside(metal[layer].merged())
        counts[via] = inside.merged().count()
    return counts


def check_routes(layers, manifest, dbu, result):
    checked = []
    for pair in manifest["route_pairs"]:
        counts = []
        for side, route in enumerate(pair["routes"]):
            where = f"route pair {pair['name']}: route {side + 1} ({route['net']})"
            counts.append(route_vias(layers, route, dbu, result, where))
        first, second = counts
        nets = [route["net"] for route in pair["routes"]]
        for via, _, _ in VIAS:
            if first[via] != second[via]:
                result.reasons.append(f"route pair {pair['name']}: {via} {first[via]} on {nets[0]} and "
                                      f"{second[via]} on {nets[1]}")
        checked.append((pair["name"], first))
    result.counts["pairs"] = checked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--manifest", required=True, help="folder of CELL.json")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        try:
            result = check_cell(Path(args.gds) / f"{cell}.gds", Path(args.manifest) / f"{cell}.json", cell)
        except Exception as error:
            # a crash on one cell still leaves a line for every other cell
            result = Result(cell)
            result.reasons.append(f"the check stopped: {type(error).__name__}: {error}")
        print("\n".join(result.lines()))
        failed |= not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
