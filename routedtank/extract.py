"""The project's extraction of a cell that holds a spiral.

Magic treats the kit's inductor3 as plain metal and shorts its terminals, so
Magic extracts a copy of the layout from which the turns are removed, and the
spiral comes back as its model's instance between its terminal nets. Its own
capacitance to the substrate, from Magic's extraction of the turns alone, is
split evenly over its three terminals. Each coupling well gets its n-well to
substrate capacitance, which neither Magic nor the kit's models give.

Magic extracts the copy twice, because its resistance extraction puts a
capacitor to the substrate on every node of the R network on top of the
coupling capacitors. The run without it gives the capacitance, which is split
over nodes of the network, and the run with it gives the R network and the
devices' terminal nodes.

Magic writes one device for each finger on the kit's default card. Each drawn
device comes back instead as the schematic's instance, with its fingers and
its RF card, on the nodes of one of its fingers in Magic's R network.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from routedtank import geometry, tech

MAGIC_SCRIPT = Path(__file__).resolve().parent.parent / "magic" / "extract.tcl"
MAGIC_RC = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
MAGIC_DONE = "ROUTEDTANK EXTRACT DONE"
MAGIC_MINUTES = 20

# zero-bias n-well to substrate junction, from the kit's ddnwpsub diode
# (doutcaparea_mod, cj and cjsw at xd = 0); the wells sit reverse biased near
# VDD, where the junction holds about 0.55 times this
WELL_AREA_F_PER_UM2 = 70.13e-18
WELL_PERIMETER_F_PER_UM = 471.3e-18

SPIRAL_TERMINALS = ["LA", "LC", "LB", "B"]
# every metal and via that the turns may use
CONDUCTORS = tech.CONDUCTORS
# the layers that inductor3 draws its turns in
TURN_LAYERS = ["TopMetal1", "TopVia2", "TopMetal2"]
LABEL_LAYERS = {"TopMetal1": "TopMetal1.text", "TopMetal2": "TopMetal2.text"}

# the device models that Magic extracts on this kit, the manifest box that holds each,
# and the orders in which Magic's nodes may meet the model's terminals; drain and
# source are interchangeable, the plates of a MIM capacitor are not
MODELS = {
    "sg13_lv_pmos": ("activ", [(0, 1, 2, 3), (2, 1, 0, 3)]),
    "sg13_lv_nmos": ("activ", [(0, 1, 2, 3), (2, 1, 0, 3)]),
    "cap_cmim": ("mim", [(0, 1)]),
}
# micrometres between the size of a drawn device and its schematic instance
SIZE_TOLERANCE_UM = 1e-3

# pieces of each capacitor of Magic's C run, spread over the nodes of its two nets
PIECES = 4

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class ExtractError(ValueError):
    """A cell that the project's extraction cannot extract."""


# spice reading

def spice_value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"'{text}' is not a SPICE number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ExtractError(f"'{text}' is not a finite number")
    return value


def spice_lines(text):
    """Logical lines, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    """{name: (ports, elements)}, each element a list of its fields."""
    subckts, current = {}, None
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ExtractError(f"subcircuit {current} has no .ends before {fields[1]}")
            if len(fields) < 2:
                raise ExtractError("a .subckt line has no name")
            current = fields[1]
            subckts[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise ExtractError(f"element outside a subcircuit: {line}")
        else:
            subckts[current][1].append(fields)
    if current is not None:
        raise ExtractError(f"subcircuit {current} has no .ends")
    return subckts


def two_terminal(fields):
    """(name, first node, second node, value) of an R or C line."""
    if len(fields) < 4:
        raise ExtractError(f"'{' '.join(fields)}' lacks nodes or a value")
    return fields[0], fields[1], fields[2], spice_value(fields[3])


class Device(NamedTuple):
    """One device of Magic's, at the centre of the corner box that its .ext line gives, in um."""
    model: str
    x: float
    y: float
    nodes: tuple
    w: float
    l: float

    def where(self):
        return f"{self.model} at ({self.x:.3f}, {self.y:.3f}) um"


def magic_netlist(path, top):
    """Ports, R and C elements, and the device lines of Magic's netlist of top."""
    try:
        subckts = read_subckts(Path(path).read_text())
    except FileNotFoundError:
        raise ExtractError(f"Magic wrote no netlist {path}") from None
    matches = [name for name in subckts if name.lower() == top.lower()]
    if len(matches) != 1:
        raise ExtractError(f"Magic's netlist {path} has no subcircuit {top}")
    ports, elements = subckts[matches[0]]
    others = [fields[0] for fields in elements if fields[0][0].upper() not in "RCX"]
    if others:
        raise ExtractError(f"Magic wrote {len(others)} elements in {top} that are neither R, C nor a subcircuit "
                           f"device ({', '.join(others[:3])})")
    devices = [fields for fields in elements if fields[0][0].upper() == "X"]
    return ports, [two_terminal(fields) for fields in elements if fields[0][0].upper() != "X"], devices


def ext_unit(text, path):
    """Micrometres in one unit of a .ext file, from its scale line (the third figure is in centimicrons)."""
    scales = [line.split() for line in text.splitlines() if line.startswith("scale ")]
    try:
        unit = float(scales[0][3]) / 100
    except (IndexError, ValueError):
        unit = math.nan
    if not (math.isfinite(unit) and unit > 0):
        raise ExtractError(f"{path} has no readable scale line")
    return unit


def ext_records(text, path):
    """{(model, box): (parameters, node names in Magic's netlist order)} of the device lines of a .ext file."""
    records = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "device":
            continue
        if len(fields) < 8:
            raise ExtractError(f"{path}: device line '{line}' is cut short")
        kind, model = fields[1], fields[2]
        if model not in MODELS:
            raise ExtractError(f"Magic found a {model} in {path}, which the project's extraction does not handle "
                               f"(only {', '.join(MODELS)})")
        try:
            box = tuple(int(value) for value in fields[3:7])
        except ValueError:
            raise ExtractError(f"{path}: device line '{line}' has no box") from None
        rest = fields[7:]
        parameters = {}
        while rest and not rest[0].startswith('"'):
            key, _, value = rest.pop(0).partition("=")
            parameters[key] = value
        if not rest or (len(rest) - 1) % 3:
            raise ExtractError(f"{path}: device line '{line}' has no substrate or a cut terminal")
        substrate, terminals = rest[0].strip('"'), [name.strip('"') for name in rest[1::3]]
        # Magic's netlist writes a MOS as its second diffusion, gate, first diffusion and body, and a
        # capacitor as its two plates
        if kind == "msubckt" and len(terminals) == 3:
            nodes = (terminals[2], terminals[0], terminals[1], substrate)
        elif kind == "csubckt" and len(terminals) == 2 and substrate == "None":
            nodes = tuple(terminals)
        else:
            raise ExtractError(f"{path}: the {model} line '{line}' is not a {kind} as expected")
        if (model, box) in records:
            raise ExtractError(f"{path} holds two {model} at {box}")
        records[(model, box)] = (parameters, nodes)
    return records


def ext_devices(folder, top, netlist_devices):
    """Magic's devices of top, from its .ext file with the R network's node names from its .res.ext."""
    path = Path(folder) / f"{top}.ext"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ExtractError(f"Magic wrote no {path}") from None
    unit = ext_unit(text, path)
    renamed = {}
    resistance = path.with_suffix(".res.ext")
    if resistance.is_file():
        renamed = ext_records(resistance.read_text(), resistance)

    devices = []
    for (model, box), (parameters, nodes) in ext_records(text, path).items():
        if (model, box) in renamed:
            nodes = renamed[(model, box)][1]
        try:
            w, l = (float(parameters[key]) * unit for key in ("w", "l"))
        except (KeyError, ValueError):
            raise ExtractError(f"{path}: the {model} at {box} has no w and l") from None
        devices.append(Device(model, (box[0] + box[2]) / 2 * unit, (box[1] + box[3]) / 2 * unit, nodes, w, l))

    # the netlist must hold the same devices on the same nodes, drain and source either way round
    def either_way(model, nodes):
        if model not in MODELS or any(len(order) != len(nodes) for order in MODELS[model][1]):
            return model, tuple(nodes)
        return model, min(tuple(nodes[k] for k in order) for order in MODELS[model][1])

    written = Counter()
    for fields in netlist_devices:
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) < 2:
            raise ExtractError(f"Magic's device line '{' '.join(fields)}' names no model")
        written[either_way(nodes[-1], nodes[:-1])] += 1
    drawn = Counter(either_way(device.model, device.nodes) for device in devices)
    if written != drawn:
        extra = sorted((written - drawn).elements())[:2]
        lost = sorted((drawn - written).elements())[:2]
        raise ExtractError(f"Magic's netlist of {top} and {path} disagree: only in the netlist {extra}, "
                           f"only in the .ext {lost}")
    return devices


def ext_substrate(folder, top):
    """Name of the substrate node in Magic's .ext file of top."""
    path = Path(folder) / f"{top}.ext"
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.startswith("substrate ")]
    except FileNotFoundError:
        raise ExtractError(f"Magic wrote no {path}") from None
    if len(lines) != 1 or len(lines[0]) < 2:
        raise ExtractError(f"{path} has no substrate line")
    return lines[0][1].strip('"')


# layout

def um_box(values, dbu):
    return db.Box(*(round(value / dbu) for value in values))


def split_layout(gds, manifest):
    """A flat copy of the cell without the turns, and a cell of each spiral's turns alone."""
    cell_name = manifest["cell"]
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"GDS {gds} cannot be read: {error}") from None
    if not layout.has_cell(cell_name):
        raise ExtractError(f"GDS {gds} holds no cell {cell_name}")
    cell = layout.cell(cell_name)
    cell.flatten(True)
    dbu = layout.dbu

    alone = []
    for spiral in manifest["spirals"]:
        marker = db.Region(um_box(spiral["marker"], dbu))
        drawn = db.Region(cell.shapes(layout.layer(*tech.LAYERS["IND"])))
        if (marker & drawn).is_empty():
            raise ExtractError(f"spiral {spiral['name']} has no IND marker at {spiral['marker']}")
        turns = db.Layout()
        turns.dbu = dbu
        turns_cell = turns.create_cell(f"{cell_name}_{spiral['name']}_turns")
        pads = {}
        for terminal, (metal, box) in spiral["pins"].items():
            pads.setdefault(metal, db.Region()).insert(um_box(box, dbu))
            text = db.Text(spiral["terminals"][terminal], um_box(box, dbu).center().to_v())
            cell.shapes(layout.layer(*tech.LAYERS[LABEL_LAYERS[metal]])).insert(text)
        for name in CONDUCTORS:
            index = layout.find_layer(*tech.LAYERS[name])
            if index is None:
                continue
            shapes = db.Region(cell.shapes(index))
            pad = pads.get(name, db.Region())
            turns_cell.shapes(turns.layer(*tech.LAYERS[name])).insert((shapes & marker) - pad)
            kept = (shapes - marker) | (shapes & pad)
            cell.shapes(index).clear(db.Shapes.SRegions)
            cell.shapes(index).insert(kept)
        if turns_cell.bbox().empty():
            raise ExtractError(f"spiral {spiral['name']} has no metal inside its IND marker")
        stray = stray_metal(turns, turns_cell)
        if stray:
            raise ExtractError(f"spiral {spiral['name']}: {stray} inside the IND marker would be cut from the copy")
        alone.append((spiral, turns, turns_cell.name))
    return layout, cell, alone


def stray_metal(layout, cell):
    """What inside a marker is not one net of TopMetal1, TopVia2 and TopMetal2, as the turns are."""
    regions = {}
    for name in CONDUCTORS:
        index = layout.find_layer(*tech.LAYERS[name])
        regions[name] = db.Region(cell.shapes(index)).merged() if index is not None else db.Region()
    others = [name for name in CONDUCTORS if name not in TURN_LAYERS and not regions[name].is_empty()]
    if others:
        return " and ".join(others)

    # grow one net from a piece of TopMetal2 through the vias
    upper = regions["TopMetal2"]
    if upper.is_empty():
        return "turns without TopMetal2"
    net = {"TopMetal2": db.Region(next(iter(upper.each()))), "TopMetal1": db.Region(), "TopVia2": db.Region()}
    size = -1
    while size != sum(region.count() for region in net.values()):
        size = sum(region.count() for region in net.values())
        net["TopVia2"] = regions["TopVia2"].interacting(net["TopMetal1"] + net["TopMetal2"])
        for name in ("TopMetal1", "TopMetal2"):
            net[name] = regions[name].interacting(net["TopVia2"]) + net[name]
            net[name] = regions[name].interacting(net[name])
    left = [name for name in TURN_LAYERS if not (regions[name] - net[name]).is_empty()]
    return f"{' and '.join(left)} apart from the turns" if left else ""


def well_capacitance(layout, cell, manifest):
    """{coupling net: (area um2, perimeter um, farads)} of its n-wells as drawn."""
    dbu = layout.dbu
    index = layout.find_layer(*tech.LAYERS["NWell"])
    nwell = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    found = {}
    for net in manifest["coupling_wells"]:
        boxes = [um_box(well["box"], dbu) for well in manifest["wells"] if well["net"] == net]
        if not boxes:
            raise ExtractError(f"coupling net {net} has no well in the manifest")
        drawn = nwell.interacting(db.Region(boxes))
        if drawn.is_empty():
            raise ExtractError(f"coupling net {net} has no n-well in the GDS")
        area, perimeter = drawn.area() * dbu * dbu, drawn.perimeter() * dbu
        found[net] = (area, perimeter, area * WELL_AREA_F_PER_UM2 + perimeter * WELL_PERIMETER_F_PER_UM)
    return found


# manifest and schematic

def read_manifest(path, cell):
    manifest = geometry.read_manifest(path, cell)
    raw = json.loads(Path(path).read_text())
    spirals = raw.get("spirals", [])
    if not isinstance(spirals, list):
        raise ExtractError(f"manifest {path}: 'spirals' is not a list")
    for k, spiral in enumerate(spirals):
        where = f"manifest {path}: spiral {k + 1}"
        try:
            geometry.need(spiral, "name", str, where)
            geometry.need(spiral, "marker", "box", where)
            terminals = geometry.need(spiral, "terminals", dict, where)
            pins = geometry.need(spiral, "pins", dict, where)
        except geometry.CheckError as error:
            raise ExtractError(str(error)) from None
        if sorted(terminals) != sorted(SPIRAL_TERMINALS):
            raise ExtractError(f"{where} has terminals {sorted(terminals)}, not {SPIRAL_TERMINALS}")
        if sorted(pins) != sorted(SPIRAL_TERMINALS[:3]):
            raise ExtractError(f"{where} has pins {sorted(pins)}, not {SPIRAL_TERMINALS[:3]}")
        for terminal, pin in pins.items():
            if (not isinstance(pin, list) or len(pin) != 2 or pin[0] not in LABEL_LAYERS):
                raise ExtractError(f"{where}: pin {terminal} is not [TopMetal1 or TopMetal2, box]")
            try:
                geometry.box_of(pin[1], f"{where}: pin {terminal}")
            except geometry.CheckError as error:
                raise ExtractError(str(error)) from None
    return dict(manifest, cell=cell, spirals=spirals)


def schematic_of(path, cell):
    try:
        subckts = read_subckts(Path(path).read_text())
    except FileNotFoundError:
        raise ExtractError(f"schematic {path} is missing") from None
    if cell not in subckts:
        raise ExtractError(f"schematic {path} has no subcircuit {cell}")
    return subckts[cell]


def spiral_instance(elements, spiral):
    """The schematic's line of the spiral, which must join the manifest's terminal nets."""
    name = f"X{spiral['name']}"
    lines = [fields for fields in elements if fields[0].upper() == name.upper()]
    if len(lines) != 1:
        raise ExtractError(f"the schematic has no instance {name} of the spiral")
    fields = lines[0]
    nodes = [field for field in fields[1:] if "=" not in field]
    wanted = [spiral["terminals"][terminal] for terminal in SPIRAL_TERMINALS]
    if nodes[:-1] != wanted or nodes[-1] != "inductor3":
        raise ExtractError(f"the schematic's {name} is '{' '.join(fields)}', not an inductor3 on {' '.join(wanted)}")
    return " ".join(fields)


# devices

def place_devices(devices, manifest):
    """{manifest device: its Magic devices}, each Magic device inside exactly one box of its kind."""
    found = {name: [] for name in manifest["devices"]}
    outside = []
    for device in devices:
        kind = MODELS[device.model][0]
        holders = [name for name, entry in manifest["devices"].items()
                   if entry["kind"] == kind and entry["box"][0] <= device.x <= entry["box"][2]
                   and entry["box"][1] <= device.y <= entry["box"][3]]
        if len(holders) > 1:
            raise ExtractError(f"Magic's {device.where()} lies in the {kind} boxes of {' and '.join(holders)}")
        if holders:
            found[holders[0]].append(device)
        else:
            outside.append(device)
    if outside:
        raise ExtractError(f"{len(outside)} of Magic's devices lie in no device box of the manifest: "
                           f"{', '.join(device.where() for device in outside[:3])}")
    missing = [name for name, fingers in found.items() if not fingers]
    if missing:
        raise ExtractError(f"Magic found no device in the box of {', '.join(missing)}")
    return found


def magic_nets(ports, elements, devices):
    """{node: net} of Magic's netlist, where a net holds the nodes that its resistors join.

    A net is named by its first port, or else by its first node in sorted order.
    """
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node in ports:
        root(node)
    for device in devices:
        for node in device.nodes:
            root(node)
    for name, first, second, _ in elements:
        if name[0].upper() == "R":
            parent[root(first)] = root(second)
        else:
            for node in (first, second):
                root(node)
    members = {}
    for node in sorted(parent):
        members.setdefault(root(node), []).append(node)
    names = {}
    for nodes in members.values():
        named = [port for port in ports if port in nodes]
        for node in nodes:
            names[node] = named[0] if named else nodes[0]
    return names


class Binding:
    """Which of Magic's nets carries each schematic net; no Magic net carries two."""

    def __init__(self, nets):
        self.nets = nets
        self.carrier = {}

    def clash(self, net, node):
        """Why node cannot carry the schematic's net, or '' where it can."""
        if node not in self.nets:
            return f"Magic's netlist has no node {node}"
        magic = self.nets[node]
        if net in self.carrier and self.carrier[net] != magic:
            return f"{node} is on Magic's net {magic}, but {net} is on {self.carrier[net]}"
        others = [other for other, carrier in self.carrier.items() if carrier == magic and other != net]
        if others:
            return f"{node} is on Magic's net {magic}, which carries {others[0]}"
        return ""

    def bind(self, net, node, where):
        problem = self.clash(net, node)
        if problem:
            raise ExtractError(f"{where}: schematic net {net}: {problem}")
        self.carrier[net] = self.nets[node]

    def fit(self, device, nets):
        """Magic's nodes of device in the order of the schematic's nets, or the reasons that no order fits."""
        reasons = []
        for order in MODELS[device.model][1]:
            nodes = [device.nodes[k] for k in order]
            trial = Binding(self.nets)
            trial.carrier = dict(self.carrier)
            problems = []
            for net, node in zip(nets, nodes):
                problem = trial.clash(net, node)
                if problem:
                    problems.append(f"{net}: {problem}")
                else:
                    trial.carrier[net] = self.nets[node]
            if not problems:
                self.carrier = trial.carrier
                return nodes, []
            reasons.append(", ".join(problems))
        return None, reasons


def parameters_of(fields):
    return {key.lower(): value for key, _, value in (field.partition("=") for field in fields if "=" in field)}


def check_size(instance, fields, fingers):
    """The fingers that Magic found must add up to the schematic's w, l and ng."""
    parameters = parameters_of(fields)
    try:
        w, l = (spice_value(parameters[key]) * 1e6 for key in ("w", "l"))
    except KeyError:
        raise ExtractError(f"the schematic's {instance} has no w or l") from None
    fingers_wanted = spice_value(parameters.get("ng", "1"))
    if fingers_wanted != int(fingers_wanted) or fingers_wanted < 1:
        raise ExtractError(f"the schematic's {instance} has ng={parameters['ng']}, not a whole number of fingers")
    fingers_wanted = int(fingers_wanted)
    drawn = sum(finger.w for finger in fingers)
    lengths = sorted({round(finger.l, 4) for finger in fingers})
    if (len(fingers) != fingers_wanted or abs(drawn - w) > SIZE_TOLERANCE_UM
            or any(abs(length - l) > SIZE_TOLERANCE_UM for length in lengths)):
        raise ExtractError(f"{instance} is w={w:.4g}u l={l:.4g}u ng={fingers_wanted} in the schematic, but Magic "
                           f"found {len(fingers)} fingers, w={drawn:.4g}u in all, l={' and '.join(map(str, lengths))}u")


def centre_finger(fingers, box):
    """The finger nearest the centre of the device's box, the lower and then the left one on a tie."""
    x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    return min(fingers, key=lambda finger: (round(math.hypot(finger.x - x, finger.y - y), 6), finger.y, finger.x))


def device_instances(found, manifest, elements, binding):
    """The schematic's line of each drawn device, on the nodes of its centre finger."""
    lines = {fields[0].upper(): fields for fields in elements}
    written = []
    for name, fingers in found.items():
        instance = f"X{name}"
        fields = lines.get(instance.upper())
        if fields is None:
            raise ExtractError(f"the schematic has no instance {instance} of the drawn device {name}")
        model = fingers[0].model
        count = len(fingers[0].nodes)
        nets, rest = fields[1:1 + count], fields[1 + count:]
        if len(nets) < count or any("=" in net for net in nets) or not rest or rest[0] != model:
            raise ExtractError(f"the schematic's {instance} is '{' '.join(fields)}', not the {model} that is drawn")
        check_size(instance, fields, fingers)

        # the centre finger first, so that it sets the nets, then every finger against them
        chosen = centre_finger(fingers, manifest["devices"][name]["box"])
        nodes = None
        for finger in [chosen] + [finger for finger in fingers if finger is not chosen]:
            placed, reasons = binding.fit(finger, nets)
            if placed is None:
                turned = f"; with drain and source swapped, {reasons[1]}" if len(reasons) > 1 else ""
                raise ExtractError(f"{instance} ({' '.join(nets)}): Magic's {finger.where()} does not fit the "
                                   f"schematic's nets ({reasons[0]}{turned})")
            nodes = nodes or placed
        written.append(" ".join([fields[0], *nodes, *rest]))
    return written


# magic

def run_magic(gds, top, folder, resistance, script=MAGIC_SCRIPT):
    """Magic's netlist of top, written in folder, with the R network where resistance is true."""
    flag = {False: "0", True: "1"}.get(resistance)
    if flag is None:
        raise ExtractError(f"resistance extraction must be on or off, not {resistance!r}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExtractError("PDK_ROOT is not set")
    rcfile = Path(pdk_root) / MAGIC_RC
    if not rcfile.is_file():
        raise ExtractError(f"the kit's Magic start-up file {rcfile} is missing")
    if not Path(script).is_file():
        raise ExtractError(f"the Magic script {script} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in (".spice", ".ext", ".res.ext"):
        (folder / f"{top}{suffix}").unlink(missing_ok=True)
    env = dict(os.environ, RT_GDS=str(Path(gds).resolve()), RT_TOP=top, RT_RESISTANCE=flag, PDK="ihp-sg13g2")
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(Path(script).resolve())]
    try:
        run = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                             timeout=MAGIC_MINUTES * 60, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise ExtractError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ExtractError(f"Magic did not finish {top} within {MAGIC_MINUTES} minutes") from None
    log = folder / f"{top}.log"
    log.write_text(run.stdout + run.stderr)
    if MAGIC_DONE not in run.stdout.splitlines():
        errors = [line for line in (run.stdout + run.stderr).splitlines() if line.startswith("Error")]
        raise ExtractError(f"Magic stopped early on {top}: {errors[-1] if errors else 'no error printed'}; see {log}")
    return folder / f"{top}.spice"


def turns_capacitance(path, top):
    """Capacitance of the turns alone, all of it to the substrate since the turns are one net."""
    _, elements, devices = magic_netlist(path, top)
    if devices:
        raise ExtractError(f"Magic found devices on the turns of {top}")
    farads = sum(value for name, first, second, value in elements if name[0].upper() == "C" and first != second)
    if farads <= 0:
        raise ExtractError(f"Magic found no capacitance on the turns of {top}")
    return farads


# capacitance on the R network

def magic_run(folder, top):
    """Ports, R and C elements, devices and substrate node of one of Magic's runs of top."""
    ports, elements, lines = magic_netlist(Path(folder) / f"{top}.spice", top)
    return ports, elements, ext_devices(folder, top, lines), ext_substrate(folder, top)


def natural(name):
    """Sort key that puts XP.n2 before XP.n10."""
    return [int(part) if k % 2 else part for k, part in enumerate(re.split(r"(\d+)", name))]


def net_map(capacitance, resistance, substrate):
    """{net of the C run: net of the R run}, by name and by the devices' terminals, and {node: net} of the R run.

    The C run's substrate node goes to the net of substrate.
    """
    c_ports, c_elements, c_devices, c_substrate = capacitance
    r_ports, r_elements, r_devices, _ = resistance
    r_nets = magic_nets(r_ports, r_elements, r_devices)

    c_nets = set(c_ports) | {node for _, first, second, _ in c_elements for node in (first, second)}
    c_nets |= {node for device in c_devices for node in device.nodes}
    found = {net: {r_nets[net]} if net in r_nets else set() for net in c_nets}

    # the same device in both runs joins its terminal nets
    places = {(device.model, device.x, device.y): device for device in r_devices}
    lost = [device for device in c_devices if (device.model, device.x, device.y) not in places]
    if lost or len(c_devices) != len(r_devices):
        where = lost[0].where() if lost else f"{len(c_devices)} against {len(r_devices)} devices"
        raise ExtractError(f"Magic's C and R runs found different devices ({where})")
    for device in c_devices:
        for node, other in zip(device.nodes, places[(device.model, device.x, device.y)].nodes):
            found[node].add(r_nets[other])

    mapping = {}
    for net in sorted(c_nets - {c_substrate}, key=natural):
        if not found[net]:
            raise ExtractError(f"net {net} of Magic's C run has no net in its R run, by name or by a device's "
                               f"terminal")
        if len(found[net]) > 1:
            raise ExtractError(f"net {net} of Magic's C run lands on the R run's nets "
                               f"{' and '.join(sorted(found[net], key=natural))}")
        mapping[net] = found[net].pop()
    carried = {}
    for net, target in mapping.items():
        carried.setdefault(target, []).append(net)
    shared = [(target, nets) for target, nets in carried.items() if len(nets) > 1]
    if shared:
        target, nets = shared[0]
        raise ExtractError(f"the R run's net {target} carries the C run's nets {' and '.join(nets)}")
    mapping[c_substrate] = r_nets.get(substrate, substrate)
    return mapping, r_nets


def spread_capacitance(elements, mapping, r_nets, resistors, substrate, pieces=PIECES):
    """The C run's capacitors, each split evenly over pieces node pairs of the R network of its two nets.

    A net's nodes are taken at even steps through its resistors' nodes in natural order. A net without
    resistors has its one node, and pieces that fall on the same pair are joined.
    """
    network = {}
    for _, first, second, _ in resistors:
        for node in (first, second):
            network.setdefault(r_nets[node], set()).add(node)

    # the substrate has no R network of its own, so its end stays on the substrate node rather than
    # on the resistors of the metal that taps it
    network[r_nets.get(substrate, substrate)] = {substrate}

    def chosen(net):
        nodes = sorted(network.get(net, {net}), key=natural)
        return [nodes[k * len(nodes) // pieces] for k in range(pieces)]

    placed = []
    for name, first, second, value in elements:
        nets = [mapping[first], mapping[second]]
        if nets[0] == nets[1]:
            raise ExtractError(f"Magic's {name} joins {first} and {second}, which are both on the R run's net "
                               f"{nets[0]}")
        pairs = Counter(zip(chosen(nets[0]), chosen(nets[1])))
        for k, ((one, other), count) in enumerate(pairs.items()):
            placed.append((f"{name}_{k}", one, other, value * count / pieces))
    return placed


def combine_runs(capacitance_folder, resistance_folder, top, substrate):
    """Ports, R and C elements and devices of the R run, with the C run's capacitance in place of its own."""
    capacitance = magic_run(capacitance_folder, top)
    resistance = magic_run(resistance_folder, top)
    others = [name for name, *_ in capacitance[1] if name[0].upper() != "C"]
    if others:
        raise ExtractError(f"Magic's C run of {top} holds {len(others)} elements other than capacitors "
                           f"({', '.join(others[:3])})")
    mapping, r_nets = net_map(capacitance, resistance, substrate)
    resistors = [element for element in resistance[1] if element[0][0].upper() == "R"]
    placed = spread_capacitance(capacitance[1], mapping, r_nets, resistors, substrate)
    return resistance[0], resistors + placed, resistance[2]


# netlist

def netlist(cell, ports, magic_elements, devices, spirals, wells, substrate, sources):
    lines = [f"* {cell}, extracted by routedtank.extract from {sources}",
             "* Magic's R network of the layout without the spiral turns, the C of Magic's run without",
             "* resistance extraction spread over that network, each drawn device as its schematic instance,",
             "* the spiral's model instance, the turns' own capacitance split over their terminals, and the",
             "* coupling wells' junctions",
             f".subckt {cell} {' '.join(ports)}"]
    for name, first, second, value in magic_elements:
        lines.append(f"{name} {first} {second} {value:.6g}")
    lines.extend(devices)
    for spiral, instance, farads in spirals:
        lines.append(instance)
        for terminal in SPIRAL_TERMINALS[:3]:
            lines.append(f"Cturns_{spiral['name']}_{terminal} {spiral['terminals'][terminal]} "
                         f"{spiral['terminals']['B']} {farads / 3:.6g}")
    for net, (area, perimeter, farads) in wells.items():
        lines.append(f"Cwell_{net} {net} {substrate} {farads:.6g} $ {area:.4g} um2, {perimeter:.4g} um")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def bind_nets(binding, ports, spirals):
    for port in ports:
        binding.bind(port, port, f"port {port}")
    for spiral in spirals:
        for terminal in SPIRAL_TERMINALS:
            net = spiral["terminals"][terminal]
            binding.bind(net, net, f"spiral {spiral['name']} terminal {terminal}")


def extract(gds, manifest_path, schematic, out, work, cell=None, substrate="VSS", script=MAGIC_SCRIPT):
    cell = cell or Path(gds).stem
    manifest = read_manifest(manifest_path, cell)
    ports, elements = schematic_of(schematic, cell)
    instances = [spiral_instance(elements, spiral) for spiral in manifest["spirals"]]
    drawn = {f"X{name}".upper() for name in manifest["devices"]} | {f"X{spiral['name']}".upper()
                                                                     for spiral in manifest["spirals"]}
    undrawn = [fields[0] for fields in elements if fields[0].upper() not in drawn]
    if undrawn:
        raise ExtractError(f"the schematic's {', '.join(undrawn)} stand for no device or spiral of the manifest")

    layout, top, alone = split_layout(gds, manifest)
    wells = well_capacitance(layout, top, manifest)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    copy = work / f"{cell}_without_turns.gds"
    layout.write(str(copy))

    spirals = []
    for (spiral, turns, name), instance in zip(alone, instances):
        path = work / f"{name}.gds"
        turns.write(str(path))
        spirals.append((spiral, instance, turns_capacitance(run_magic(path, name, work / name, False, script),
                                                            name)))

    runs = work / cell
    for folder, resistance in (("capacitance", False), ("resistance", True)):
        run_magic(copy, cell, runs / folder, resistance, script)
    magic_ports, magic_elements, devices = combine_runs(runs / "capacitance", runs / "resistance", cell, substrate)
    nodes = set(magic_ports) | {node for _, first, second, _ in magic_elements for node in (first, second)}
    lost = [port for port in ports if port not in nodes]
    if lost:
        raise ExtractError(f"Magic's netlist of {cell} has no net {', '.join(lost)}")

    found = place_devices(devices, manifest)
    binding = Binding(magic_nets(magic_ports, magic_elements, devices))
    bind_nets(binding, ports, manifest["spirals"])
    kept = device_instances(found, manifest, elements, binding)

    text = netlist(cell, ports, magic_elements, kept, spirals, wells, substrate, f"{gds} and {manifest_path}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return spirals, wells, magic_elements, kept


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m routedtank.extract", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True)
    parser.add_argument("--manifest", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", required=True, help="folder for the copies and Magic's runs")
    parser.add_argument("--cell", help="default: the GDS file's name")
    parser.add_argument("--substrate", default="VSS", help="net of the substrate under the wells")
    parser.add_argument("--magic-script", default=str(MAGIC_SCRIPT))
    args = parser.parse_args(argv)
    try:
        spirals, wells, magic_elements, kept = extract(args.gds, args.manifest, args.schematic, args.out,
                                                       args.work, args.cell, args.substrate, args.magic_script)
    except (ExtractError, geometry.CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    capacitors = [value for name, _, _, value in magic_elements if name[0].upper() == "C"]
    print(f"{args.out}: {len(magic_elements) - len(capacitors)} R from Magic's R run, {sum(capacitors) * 1e15:.4g} fF "
          f"from its C run in {len(capacitors)} pieces, {len(kept)} devices as their schematic instances")
    for spiral, _, farads in spirals:
        print(f"  spiral {spiral['name']}: turns {farads * 1e15:.4g} fF to {spiral['terminals']['B']}, "
              f"{farads / 3 * 1e15:.4g} fF on each terminal")
    for net, (area, perimeter, farads) in wells.items():
        print(f"  well {net}: {area:.4g} um2, {perimeter:.4g} um, {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
