"""The project's extraction of a cell that holds spirals.

Magic treats the kit's inductor2 and inductor3 as plain metal and shorts their
terminals, so Magic extracts a flat copy of the layout from which the turns
are removed, and each spiral comes back as its schematic instance between the
nets of its terminal pads. Its own capacitance to the substrate, from Magic's
extraction of its turns alone, is split evenly over its pads. Each coupling
well gets its n-well to substrate capacitance, which neither Magic nor the
kit's models give.

Magic extracts the copy twice, because its resistance extraction puts a
capacitor to the substrate on every node of the R network on top of the
coupling capacitors. The run without it gives the capacitance, and the run with
it gives the R network, the devices' terminal nodes and the capacitance of each
node, by which the first run's capacitance is spread over the merged network.

Magic writes one device for each finger on the kit's default card. Each
device of the flattened schematic comes back instead as its own instance
line, with its fingers and its RF card, and every net that the schematic
names takes that name.
"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path
from typing import NamedTuple

import klayout.db as db
import numpy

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

# the pads of each spiral model in its node order; the substrate B comes last
SPIRAL_MODELS = {"inductor2": ["LA", "LB"], "inductor3": ["LA", "LC", "LB"]}
# every metal and via that the turns may use
CONDUCTORS = tech.CONDUCTORS
# the layers that the spiral PCells draw their turns in
TURN_LAYERS = ["TopMetal1", "TopVia2", "TopMetal2"]
LABEL_LAYERS = {"TopMetal1": "TopMetal1.text", "TopMetal2": "TopMetal2.text"}
PIN_LAYERS = {metal: f"{metal}.pin" for metal in LABEL_LAYERS}
IND_PIN = (27, 2)

# the device models that Magic extracts on this kit, the manifest box that holds each,
# and the orders in which Magic's nodes may meet the model's terminals; drain and
# source are interchangeable, and so are the ends of a resistor, but not the plates
# of a MIM capacitor; an rppd has no manifest box and is found by its nets and size
MODELS = {
    "sg13_lv_pmos": ("activ", [(0, 1, 2, 3), (2, 1, 0, 3)]),
    "sg13_lv_nmos": ("activ", [(0, 1, 2, 3), (2, 1, 0, 3)]),
    "cap_cmim": ("mim", [(0, 1)]),
    "rppd": (None, [(0, 1, 2), (1, 0, 2)]),
}
MOS = ("sg13_lv_pmos", "sg13_lv_nmos")
# micrometres between the size of a drawn device and its schematic instance
SIZE_TOLERANCE_UM = 1e-3

# the names of the netlist's own capacitors, which Magic's C run does not give
TURNS, WELL = "Cturns_", "Cwell_"

# how far the netlist's mean resistance from a port to its capacitance to the
# substrate may lie from the same mean with the capacitance where Magic puts it
PLACEMENT_SHARE, PLACEMENT_OHM = 0.25, 0.5

# resistors of Magic's network under this are shorted once its series and parallel
# resistors are joined; the tank's own loss is about 2 Ohm a core
MERGE_OHM = 0.05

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


def scale_figure(text, path, index):
    """One figure of the scale line of a .ext file, which must be positive."""
    scales = [line.split() for line in text.splitlines() if line.startswith("scale ")]
    try:
        figure = float(scales[0][index])
    except (IndexError, ValueError):
        figure = math.nan
    if not (math.isfinite(figure) and figure > 0):
        raise ExtractError(f"{path} has no readable scale line")
    return figure


def ext_unit(text, path):
    """Micrometres in one unit of a .ext file, from its scale line (the third figure is in centimicrons)."""
    return scale_figure(text, path, 3) / 100


def ext_capacitance_unit(text, path):
    """Farads in one capacitance unit of a .ext file, from its scale line (the second figure is in aF)."""
    return scale_figure(text, path, 2) * 1e-18


def ext_records(text, path):
    """{(model, box): (parameters, node names in Magic's netlist order, body)} of the device lines of a .ext file.

    body is the node of an rppd's poly body, which Magic gives capacitance but
    no terminal in its netlist, and None for other devices.
    """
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
        # Magic's netlist writes a MOS as its second diffusion, gate, first diffusion and body, a
        # capacitor as its two plates, and a resistor as its two ends and the substrate
        body = None
        if kind == "msubckt" and len(terminals) == 3 and model in MOS:
            nodes = (terminals[2], terminals[0], terminals[1], substrate)
        elif kind == "csubckt" and len(terminals) == 2 and substrate == "None" and model == "cap_cmim":
            nodes = tuple(terminals)
        elif kind == "rsubckt" and len(terminals) == 3 and model == "rppd":
            nodes, body = (terminals[1], terminals[2], substrate), terminals[0]
        else:
            raise ExtractError(f"{path}: the {model} line '{line}' is not a {kind} as expected")
        if (model, box) in records:
            raise ExtractError(f"{path} holds two {model} at {box}")
        records[(model, box)] = (parameters, nodes, body)
    return records


def magic_text(path):
    """The text of a file that Magic writes, or an error where it wrote none."""
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise ExtractError(f"Magic wrote no {path}") from None


def ext_devices(folder, top, netlist_devices):
    """Magic's devices of top, from its .ext file with the R network's node names from its .res.ext."""
    path = Path(folder) / f"{top}.ext"
    text = magic_text(path)
    unit = ext_unit(text, path)
    renamed = {}
    resistance = path.with_suffix(".res.ext")
    if resistance.is_file():
        renamed = ext_records(resistance.read_text(), resistance)

    devices = []
    for (model, box), (parameters, nodes, _) in ext_records(text, path).items():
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


def ext_bodies(folder, top):
    """{body node: (first end, second end)} of the resistors in Magic's .ext file of top."""
    path = Path(folder) / f"{top}.ext"
    text = magic_text(path)
    return {body: nodes[:2] for _, nodes, body in ext_records(text, path).values() if body is not None}


def ext_substrate(folder, top):
    """Name of the substrate node in Magic's .ext file of top."""
    path = Path(folder) / f"{top}.ext"
    lines = [line.split() for line in magic_text(path).splitlines() if line.startswith("substrate ")]
    if len(lines) != 1 or len(lines[0]) < 2:
        raise ExtractError(f"{path} has no substrate line")
    return lines[0][1].strip('"')


# schematic

def line_name(name):
    """The flattened schematic's line of a manifest device (SW1.A_left is XSW1_XA_left)."""
    return "_".join(f"X{part}" for part in name.split("."))


def flatten(subckts, cell, path="schematic"):
    """Ports and kit device lines of cell with every subcircuit instance expanded.

    A device inside instance XSW1 is named XSW1_XA_left and an inner net N of
    it XSW1_N, as signoff flattens a schematic; the nets of the top level keep
    their names.
    """
    if cell not in subckts:
        raise ExtractError(f"{path} has no subcircuit {cell}")
    kit = set(MODELS) | set(SPIRAL_MODELS)
    lines = []

    def expand(name, nets, prefix, parents):
        ports, elements = subckts[name]
        for fields in elements:
            where = f"{path}: {' '.join(fields)}"
            if fields[0][0].upper() != "X":
                raise ExtractError(f"{where}: {fields[0]} is not a kit device, so it stands for nothing drawn")
            nodes = [field for field in fields[1:] if "=" not in field]
            if len(nodes) < 2 or fields[1:len(nodes) + 1] != nodes:
                raise ExtractError(f"{where}: cannot read the instance")
            model, nodes = nodes[-1], [nets.get(node, f"{prefix}{node}") for node in nodes[:-1]]
            if model in kit:
                lines.append([f"{prefix}{fields[0]}", *nodes, *fields[len(nodes) + 1:]])
            elif model in subckts:
                if model in parents:
                    raise ExtractError(f"{where}: subcircuit {model} holds itself")
                if len(fields) > len(nodes) + 2:
                    raise ExtractError(f"{where}: parameters of a subcircuit instance are not flattened")
                inner_ports = subckts[model][0]
                if len(inner_ports) != len(nodes):
                    raise ExtractError(f"{where}: {len(nodes)} nodes for the {len(inner_ports)} ports of {model}")
                expand(model, dict(zip(inner_ports, nodes)), f"{prefix}{fields[0]}_", parents | {model})
            else:
                raise ExtractError(f"{where}: {model} is neither a kit device that the extraction handles "
                                   f"nor a subcircuit of the schematic")

    ports = subckts[cell][0]
    expand(cell, {port: port for port in ports}, "", {cell})
    names = Counter(fields[0].upper() for fields in lines)
    twice = [name for name, count in names.items() if count > 1]
    if twice:
        raise ExtractError(f"{path}: the flattened schematic names {twice[0]} twice")
    return ports, lines


def schematic_of(path, cell):
    """Ports and flattened device lines of cell in the schematic at path."""
    try:
        subckts = read_subckts(Path(path).read_text())
    except FileNotFoundError:
        raise ExtractError(f"schematic {path} is missing") from None
    return flatten(subckts, cell, str(path))


def model_of(fields):
    nodes = [field for field in fields[1:] if "=" not in field]
    return nodes[-1] if nodes else ""


def nets_of(fields):
    return [field for field in fields[1:] if "=" not in field][:-1]


def check_schematic(elements, manifest, substrate):
    """The schematic's MOS must be drawn devices of the manifest, and its spirals must sit on the substrate."""
    boxed = {line_name(name).upper() for name, entry in manifest["devices"].items()}
    undrawn = [fields[0] for fields in elements if model_of(fields) in MOS and fields[0].upper() not in boxed]
    if undrawn:
        raise ExtractError(f"the schematic's {', '.join(undrawn)} stand for no device of the manifest")
    for fields in elements:
        model = model_of(fields)
        if model in SPIRAL_MODELS:
            count = len(SPIRAL_MODELS[model]) + 1
            nodes = nets_of(fields)
            if len(nodes) != count:
                raise ExtractError(f"the schematic's {fields[0]} is '{' '.join(fields)}', not an {model} on "
                                   f"{count} nodes")
            if nodes[-1] != substrate:
                raise ExtractError(f"the schematic's {fields[0]} has its substrate on {nodes[-1]}, not on {substrate}")


# layout

def um_box(values, dbu):
    return db.Box(*(round(value / dbu) for value in values))


def read_flat(gds, cell_name):
    """The layout of gds with cell_name flattened; only the labels of its own level stay, as signoff takes them."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"GDS {gds} cannot be read: {error}") from None
    if not layout.has_cell(cell_name):
        raise ExtractError(f"GDS {gds} holds no cell {cell_name}")
    cell = layout.cell(cell_name)
    marks = layout.find_layer(*tech.LAYERS["IND.text"])
    kit_texts = []
    if marks is not None:
        kit_texts = [(text.string, text.trans.disp.to_p()) for text in db.Texts(cell.begin_shapes_rec(marks)).each()]

    # a label inside a subcell names a net of that subcell, which after flattening would
    # name whatever net the instance puts there, and the PCells' own texts would short
    # their spirals' terminals by name
    for other in layout.each_cell():
        if other.cell_index() != cell.cell_index():
            for index in layout.layer_indexes():
                other.shapes(index).clear(db.Shapes.STexts)
    cell.flatten(True)
    if marks is not None:
        cell.shapes(marks).clear(db.Shapes.STexts)
    return layout, cell, kit_texts


def gds_pins(layout, cell, marker, kit_texts, where):
    """{terminal: (metal, box in um)} of a spiral PCell's pads, from its IND.pin shapes and IND.text labels."""
    dbu = layout.dbu
    index = layout.find_layer(*IND_PIN)
    shapes = db.Region(cell.shapes(index)).interacting(marker) if index is not None else db.Region()
    pins = {}
    for polygon in shapes.each():
        box = polygon.bbox()
        names = sorted({name for name, point in kit_texts if box.contains(point)})
        if len(names) != 1:
            raise ExtractError(f"{where}: the IND pin at {box.to_dtype(dbu)} has the labels {names or 'none'}")
        metals = [metal for metal, layer in PIN_LAYERS.items()
                  if layout.find_layer(*tech.LAYERS[layer]) is not None
                  and not db.Region(cell.shapes(layout.find_layer(*tech.LAYERS[layer]))).interacting(
                      db.Region(box)).is_empty()]
        if len(metals) != 1:
            raise ExtractError(f"{where}: the pin {names[0]} is drawn on {metals or 'no'} pin layer")
        if names[0] in pins:
            raise ExtractError(f"{where}: two pins are labelled {names[0]}")
        pins[names[0]] = (metals[0], [value * dbu for value in (box.left, box.bottom, box.right, box.top)])
    return pins


def find_spirals(layout, cell, manifest, kit_texts):
    """The manifest's spirals, and one more for every IND marker of the GDS that they do not cover.

    A spiral that the manifest does not list takes its pads from its PCell's
    IND.pin shapes and IND.text labels, and its model from their names.
    """
    dbu = layout.dbu
    index = layout.find_layer(*tech.LAYERS["IND"])
    drawn = db.Region(cell.shapes(index)).merged() if index is not None else db.Region()
    spirals, covered = [], db.Region()
    for spiral in manifest["spirals"]:
        marker = db.Region(um_box(spiral["marker"], dbu))
        if (marker & drawn).is_empty():
            raise ExtractError(f"spiral {spiral['name']} has no IND marker at {spiral['marker']}")
        model = "inductor3" if "LC" in spiral["terminals"] else "inductor2"
        spirals.append(dict(spiral, model=model, region=marker))
        covered += drawn.interacting(marker)

    found = sorted((drawn - covered).merged().each(), key=lambda polygon: (polygon.bbox().bottom,
                                                                          polygon.bbox().left))
    for k, polygon in enumerate(found):
        marker = db.Region(polygon)
        centre = polygon.bbox().center().to_dtype(dbu)
        where = f"the IND marker at ({centre.x:.3f}, {centre.y:.3f}) um"
        pins = gds_pins(layout, cell, marker, kit_texts, where)
        models = [model for model, pads in SPIRAL_MODELS.items() if sorted(pads) == sorted(pins)]
        if not models:
            raise ExtractError(f"{where} has the pads {sorted(pins) or 'none'}, which is neither "
                               f"{' nor '.join(f'{m} ({sorted(p)})' for m, p in SPIRAL_MODELS.items())}")
        spirals.append({"name": f"IND{k + 1}", "model": models[0], "region": marker, "pins": pins,
                        "marker": [value * dbu for value in (polygon.bbox().left, polygon.bbox().bottom,
                                                             polygon.bbox().right, polygon.bbox().top)]})
    return spirals


def label_finder(layout, cell):
    """A function from (metal, point in dbu) to the labels of the net of that metal there."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in CONDUCTORS:
        index = layout.find_layer(*tech.LAYERS[name])
        regions[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(regions[name])
    for via, (lower, upper) in tech.VIA_METALS.items():
        l2n.connect(regions[via], regions[lower])
        l2n.connect(regions[via], regions[upper])
    l2n.extract_netlist()

    labels = {}
    for metal in tech.METALS:
        for layer in (f"{metal}.text", f"{metal}.pin"):
            index = layout.find_layer(*tech.LAYERS[layer]) if layer in tech.LAYERS else None
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                net = l2n.probe_net(regions[metal], shape.text.trans.disp.to_p())
                if net is not None:
                    labels.setdefault(net.cluster_id, set()).add(shape.text.string)

    def find(metal, point):
        net = l2n.probe_net(regions[metal], point)
        if net is None:
            return None, set()
        return net.cluster_id, set(labels.get(net.cluster_id, set()))
    return find


def all_labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        found |= {shape.text.string for shape in cell.shapes(index).each(db.Shapes.STexts)}
    return found


def label_pads(layout, cell, spirals):
    """Label each spiral's pads in the copy with the name of their net, so that Magic's netlist shows where they land.

    A pad takes the one label of its net. A net without one takes the
    manifest's net of the terminal, or else the name of the first pad on it
    (IND1_LB), which no label of the layout may already use. Pads of one net
    share its name, because Magic cannot extract a net with two labels.
    """
    find = label_finder(layout, cell)
    taken = all_labels(layout, cell)
    named = {}
    for spiral in spirals:
        spiral["labels"] = {}
        for terminal, (metal, box) in spiral["pins"].items():
            pad = um_box(box, layout.dbu)
            where = f"pad {terminal} of spiral {spiral['name']}"
            net, names = find(metal, pad.center())
            if net is None:
                raise ExtractError(f"{where} has no {metal} under its centre")
            given = spiral.get("terminals", {}).get(terminal)
            if len(names) > 1:
                raise ExtractError(f"{where} is on a net labelled {' and '.join(sorted(names))}")
            if names and given and names != {given}:
                raise ExtractError(f"{where} is on {names.pop()}, but the manifest puts it on {given}")
            if names:
                label = names.pop()
            elif given:
                label = named.setdefault(net, given)
                if label != given:
                    raise ExtractError(f"{where} is on the net of {label}, but the manifest puts it on {given}")
            else:
                label = named.setdefault(net, f"{spiral['name']}_{terminal}")
                if label in taken:
                    raise ExtractError(f"the label {label} of the layout is the name that the extraction gives "
                                       f"{where}")
            spiral["labels"][terminal] = label
            cell.shapes(layout.layer(*tech.LAYERS[LABEL_LAYERS[metal]])).insert(db.Text(label, pad.center().to_v()))


def split_layout(gds, manifest):
    """A flat copy of the cell without the turns, and a cell of each spiral's turns alone."""
    cell_name = manifest["cell"]
    layout, cell, kit_texts = read_flat(gds, cell_name)
    dbu = layout.dbu
    spirals = find_spirals(layout, cell, manifest, kit_texts)

    alone = []
    for spiral in spirals:
        marker = spiral["region"]
        turns = db.Layout()
        turns.dbu = dbu
        turns_cell = turns.create_cell(f"{cell_name}_{spiral['name']}_turns")
        pads = {}
        for metal, box in spiral["pins"].values():
            pads.setdefault(metal, db.Region()).insert(um_box(box, dbu))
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
    label_pads(layout, cell, spirals)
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


def well_capacitance(layout, cell, manifest, channels=None):
    """{coupling net: (area um2, perimeter um, farads)} of its n-wells as drawn.

    The wells of a net are those that its manifest boxes touch. channels,
    where given, maps nets to the points (um) of the MOS channels whose bulk
    the extraction found on them. A well that holds a channel of a coupling
    net must then be one of that net's manifest wells, and a manifest well
    must hold no channel of another net, so that a well that the manifest
    leaves out or gives to the wrong net fails instead of going uncounted.
    """
    dbu = layout.dbu
    index = layout.find_layer(*tech.LAYERS["NWell"])
    nwell = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    owners = {}
    for net, points in (channels or {}).items():
        for x, y in points:
            spot = db.Region(db.Box(db.Point(round(x / dbu), round(y / dbu)), db.Point(round(x / dbu) + 1,
                                                                                    round(y / dbu) + 1)))
            for polygon in nwell.interacting(spot).each():
                where = polygon.bbox().to_dtype(dbu)
                owner = owners.setdefault(polygon.to_s(), (net, where))[0]
                if owner != net:
                    raise ExtractError(f"the n-well at {where} holds channels with their bulk on {owner} and on "
                                       f"{net}")

    found = {}
    for net in manifest["coupling_wells"]:
        boxes = [um_box(well["box"], dbu) for well in manifest["wells"] if well["net"] == net]
        if not boxes:
            raise ExtractError(f"coupling net {net} has no well in the manifest")
        drawn = nwell.interacting(db.Region(boxes))
        if drawn.is_empty():
            raise ExtractError(f"coupling net {net} has no n-well in the GDS")
        listed = {polygon.to_s() for polygon in drawn.each()}
        for key, (owner, where) in owners.items():
            if key in listed and owner != net:
                raise ExtractError(f"the manifest gives the n-well at {where} to {net}, but the bulk of its "
                                   f"channels is on {owner}")
            if key not in listed and owner == net:
                raise ExtractError(f"the n-well at {where} holds channels with their bulk on {net}, but no well "
                                   f"of {net} in the manifest lies on it")
        area, perimeter = drawn.area() * dbu * dbu, drawn.perimeter() * dbu
        found[net] = (area, perimeter, area * WELL_AREA_F_PER_UM2 + perimeter * WELL_PERIMETER_F_PER_UM)
    return found


# manifest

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
        models = [model for model, pads in SPIRAL_MODELS.items() if sorted(terminals) == sorted(pads + ["B"])]
        if not models:
            raise ExtractError(f"{where} has terminals {sorted(terminals)}, which are neither "
                               f"{' nor '.join(str(sorted(pads + ['B'])) for pads in SPIRAL_MODELS.values())}")
        if sorted(pins) != sorted(SPIRAL_MODELS[models[0]]):
            raise ExtractError(f"{where} has pins {sorted(pins)}, not {SPIRAL_MODELS[models[0]]}")
        for terminal, pin in pins.items():
            if (not isinstance(pin, list) or len(pin) != 2 or pin[0] not in LABEL_LAYERS):
                raise ExtractError(f"{where}: pin {terminal} is not [TopMetal1 or TopMetal2, box]")
            try:
                geometry.box_of(pin[1], f"{where}: pin {terminal}")
            except geometry.CheckError as error:
                raise ExtractError(str(error)) from None
    return dict(manifest, cell=cell, spirals=spirals)


def spiral_instance(elements, spiral):
    """The schematic's line of a manifest spiral, which must join the manifest's terminal nets."""
    name = f"X{spiral['name']}"
    lines = [fields for fields in elements if fields[0].upper() == name.upper()]
    if len(lines) != 1:
        raise ExtractError(f"the schematic has no instance {name} of the spiral")
    fields = lines[0]
    nodes = [field for field in fields[1:] if "=" not in field]
    model = "inductor3" if "LC" in spiral["terminals"] else "inductor2"
    wanted = [spiral["terminals"][terminal] for terminal in SPIRAL_MODELS[model] + ["B"]]
    if nodes[:-1] != wanted or nodes[-1] != model:
        raise ExtractError(f"the schematic's {name} is '{' '.join(fields)}', not an {model} on {' '.join(wanted)}")
    return " ".join(fields)


# devices

def sort_devices(devices, manifest):
    """Magic's devices that lie in a manifest box of their kind, and the passives that lie in none."""
    boxed, loose = [], []
    for device in devices:
        kind = MODELS[device.model][0]
        inside = any(entry["kind"] == kind and entry["box"][0] <= device.x <= entry["box"][2]
                     and entry["box"][1] <= device.y <= entry["box"][3] for entry in manifest["devices"].values())
        (loose if not inside and device.model not in MOS else boxed).append(device)
    return boxed, loose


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

    def trial(self, orders, nets):
        """(nodes, carrier) of the first order of Magic's nodes that can carry nets, or (None, reasons)."""
        reasons = []
        for nodes in orders:
            carrier = dict(self.carrier)
            trial = Binding(self.nets)
            trial.carrier = carrier
            problems = []
            for net, node in zip(nets, nodes):
                problem = trial.clash(net, node)
                if problem:
                    problems.append(f"{net}: {problem}")
                else:
                    carrier[net] = self.nets[node]
            if not problems:
                return list(nodes), carrier
            reasons.append(", ".join(problems))
        return None, reasons

    def fit(self, device, nets):
        """Magic's nodes of device in the order of the schematic's nets, or the reasons that no order fits."""
        orders = [[device.nodes[k] for k in order] for order in MODELS[device.model][1]]
        nodes, found = self.trial(orders, nets)
        if nodes is None:
            return None, found
        self.carrier = found
        return nodes, []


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
        instance = line_name(name)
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


def same_size(device, fields):
    """Whether Magic's passive has the w and l of the schematic's line (a MIM either way round)."""
    parameters = parameters_of(fields)
    try:
        w, l = (spice_value(parameters[key]) * 1e6 for key in ("w", "l"))
    except KeyError:
        raise ExtractError(f"the schematic's {fields[0]} has no w or l") from None
    sizes = [(w, l), (l, w)] if device.model == "cap_cmim" else [(w, l)]
    return any(abs(device.w - a) <= SIZE_TOLERANCE_UM and abs(device.l - b) <= SIZE_TOLERANCE_UM for a, b in sizes)


def pair_by_nets(items, lines, fit, binding, describe):
    """[(item, line, Magic's nodes in the line's order)]: each item with one schematic line whose nets it can carry.

    An item that fits several lines waits while others bind more nets,
    unless the lines are alike (the same nets and parameters). An item that
    fits none, or still several at the end, fails.
    """
    left, free, pairs = list(items), list(lines), []
    while left:
        progress = False
        for item in list(left):
            fits = []
            for fields in free:
                nodes, carrier = fit(item, fields)
                if nodes is not None:
                    fits.append((fields, nodes, carrier))
            if not fits:
                raise ExtractError(f"{describe(item)} matches no instance of the schematic")
            if len(fits) == 1 or len({tuple(fields[1:]) for fields, _, _ in fits}) == 1:
                fields, nodes, carrier = fits[0]
                binding.carrier = carrier
                pairs.append((item, fields, nodes))
                left.remove(item)
                free.remove(fields)
                progress = True
        if not progress:
            item = left[0]
            names = [fields[0] for fields in free if fit(item, fields)[0] is not None]
            raise ExtractError(f"{describe(item)} matches {' and '.join(names)} alike")
    return pairs, free


def passive_instances(loose, elements, used, binding):
    """The schematic's line of each resistor and MIM that lies in no manifest box, matched by its nets and size."""
    lines = [fields for fields in elements if model_of(fields) in ("cap_cmim", "rppd")
             and fields[0].upper() not in used]

    def fit(device, fields):
        count = len(device.nodes)
        if model_of(fields) != device.model or not same_size(device, fields):
            return None, []
        orders = [[device.nodes[k] for k in order] for order in MODELS[device.model][1]]
        return binding.trial(orders, fields[1:1 + count])

    def describe(device):
        nets = " ".join(binding.nets.get(node, node) for node in device.nodes)
        return f"Magic's {device.where()}, w={device.w:.4g}u l={device.l:.4g}u on {nets},"

    pairs, _ = pair_by_nets(sorted(loose, key=lambda device: (device.y, device.x)), lines, fit, binding, describe)
    return [" ".join([fields[0], *nodes, *fields[1 + len(nodes):]]) for _, fields, nodes in pairs]


def spiral_instances(spirals, elements, binding, substrate):
    """(spiral, the schematic's line on Magic's nodes) of each spiral, matched by the nets of its pads."""
    lines = [fields for fields in elements if model_of(fields) in SPIRAL_MODELS]

    def fit(spiral, fields):
        if model_of(fields) != spiral["model"]:
            return None, []
        order = [spiral["labels"][terminal] for terminal in SPIRAL_MODELS[spiral["model"]]] + [substrate]
        return binding.trial([order], fields[1:1 + len(order)])

    def describe(spiral):
        pads = ", ".join(f"{terminal} on {binding.nets.get(label, label)}"
                         for terminal, label in spiral["labels"].items())
        return f"spiral {spiral['name']} ({spiral['model']}, {pads})"

    pairs, free = pair_by_nets(sorted(spirals, key=lambda spiral: natural(spiral["name"])), lines, fit, binding,
                               describe)
    if free:
        raise ExtractError(f"the schematic's {', '.join(fields[0] for fields in free)} stand for no spiral of the "
                           f"layout")
    matched = []
    for spiral, fields, nodes in pairs:
        if "terminals" in spiral and fields[0].upper() != f"X{spiral['name']}".upper():
            raise ExtractError(f"spiral {spiral['name']} of the manifest lands on the schematic's {fields[0]}")
        matched.append((spiral, fields[0], " ".join([fields[0], *nodes, *fields[1 + len(nodes):]])))
    return matched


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
        ended = f"exit code {run.returncode}" if run.returncode else "no error printed"
        raise ExtractError(f"Magic stopped early on {top}: {errors[-1] if errors else ended}; see {log}")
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


# the R network

class ResNode(NamedTuple):
    """One node of Magic's R network: the points where it lies, in um, and the capacitance that the resistance
    run gives it, in F."""
    points: frozenset
    farads: float


def res_nodes(folder, top):
    """{node: ResNode} of the R network in Magic's .res.ext file of top."""
    path = Path(folder) / f"{top}.res.ext"
    text = magic_text(path)
    unit = ext_unit(text, path)
    scale = ext_capacitance_unit(text, path)
    points, farads = {}, Counter()
    for line in text.splitlines():
        if not line.startswith("rnode "):
            continue
        fields = line.split()
        try:
            if len(fields) != 7 or len(fields[1]) < 3 or fields[1][0] != '"' or fields[1][-1] != '"':
                raise ValueError
            x, y = int(fields[4]), int(fields[5])
            value = float(fields[3])
            if not (math.isfinite(value) and value >= 0):
                raise ValueError
        except ValueError:
            raise ExtractError(f"{path}: the node line '{line}' cannot be read") from None
        # a port labelled in two places is one node that lies at both, with the capacitance of both
        name = fields[1][1:-1]
        points.setdefault(name, set()).add((x * unit, y * unit))
        farads[name] += value * scale
    if not points:
        raise ExtractError(f"{path} gives no node of the R network")
    return {name: ResNode(frozenset(found), farads[name]) for name, found in points.items()}


def merge_network(resistors, keep, threshold):
    """Magic's resistors with series and parallel ones joined, dead ends dropped and those under threshold shorted.

    Nodes in keep are never dropped or joined through, though two of them
    may be shorted together. Returns the resistors, {node: the node that it
    was merged into}, where a dropped node goes to a neighbour on its net,
    and {node: {node of the merged network: share}} for every node. A node
    joined in series is shared between its two neighbours by their
    conductance to it, a dead end goes to its neighbour, and a shorted node
    to the node that it is shorted to, so the shares of a node are its
    weights in the merged network.
    """
    parent, moved, steps = {}, {}, []

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    def final(node):
        node = root(node)
        while node in moved:
            node = root(moved[node])
        return node

    def rank(node):
        return node not in keep, "." in node, natural(node)

    def join(first, second):
        first, second = root(first), root(second)
        if first != second:
            winner, loser = sorted((first, second), key=rank)
            parent[loser] = winner
            steps.append((loser, [(winner, 1.0)]))

    conductance = {}
    for _, first, second, value in resistors:
        if value <= 0:
            raise ExtractError(f"Magic's resistor between {first} and {second} is {value} Ohm")
        root(first)
        root(second)
        if first != second:
            pair = tuple(sorted((first, second)))
            conductance[pair] = conductance.get(pair, 0.0) + 1.0 / value

    while True:
        # series and parallel resistors, and dead ends, joined exactly until none is left, so that
        # the shorts below see one network whatever the order
        neighbours = {}
        for first, second in conductance:
            neighbours.setdefault(first, set()).add(second)
            neighbours.setdefault(second, set()).add(first)
        waiting = sorted((node for node in neighbours if node not in keep), key=natural, reverse=True)
        while waiting:
            node = waiting.pop()
            if node not in neighbours or len(neighbours[node]) > 2:
                continue
            around = sorted(neighbours.pop(node), key=natural)
            if not around:
                continue
            values = [conductance.pop(tuple(sorted((node, other)))) for other in around]
            for other in around:
                neighbours[other].discard(node)
            moved[node] = around[0]
            steps.append((node, [(other, value / sum(values)) for other, value in zip(around, values)]))
            if len(around) == 2:
                pair = tuple(sorted(around))
                conductance[pair] = conductance.get(pair, 0.0) + 1.0 / sum(1.0 / value for value in values)
                neighbours[around[0]].add(around[1])
                neighbours[around[1]].add(around[0])
            waiting += [other for other in around if other not in keep and len(neighbours[other]) <= 2]

        # the smallest resistors shorted
        small = [pair for pair, value in conductance.items() if 1.0 / value < threshold]
        if not small:
            break
        for first, second in small:
            join(first, second)
        merged = {}
        for (first, second), value in conductance.items():
            first, second = root(first), root(second)
            if first != second:
                pair = tuple(sorted((first, second)))
                merged[pair] = merged.get(pair, 0.0) + value
        conductance = merged

    # a node's neighbours at the step that took it out stay in the network until a later step
    shares = {}
    for node, targets in reversed(steps):
        shares[node] = Counter()
        for other, share in targets:
            for target, part in shares.get(other, {other: 1.0}).items():
                shares[node][target] += share * part
    kept = [(f"R{k}", first, second, 1.0 / value) for k, ((first, second), value)
            in enumerate(sorted(conductance.items(), key=lambda item: [natural(node) for node in item[0]]))]
    return (kept, {node: final(node) for node in parent if final(node) != node},
            {node: dict(shares.get(node, {node: 1.0})) for node in parent})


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


def body_capacitance(elements, bodies, substrate):
    """The C run's capacitors with each resistor body's share moved to the resistor's ends.

    The kit's rppd model (postsim=0) holds the capacitance of its body to its
    bulk, so Magic's body to substrate capacitor is dropped. A capacitor from
    the body to another net is split in halves between the two ends, and a
    half that would join an end to itself is dropped.
    """
    placed = []
    for name, first, second, value in elements:
        if (first in bodies and second == substrate) or (second in bodies and first == substrate):
            continue
        firsts = [(node, 0.5) for node in bodies[first]] if first in bodies else [(first, 1.0)]
        seconds = [(node, 0.5) for node in bodies[second]] if second in bodies else [(second, 1.0)]
        pieces = [(one, other, value * a * b) for one, a in firsts for other, b in seconds if one != other]
        if len(pieces) == 1 and pieces[0][:2] == (first, second):
            placed.append((name, first, second, value))
        else:
            placed += [(f"{name}b{k}", *piece) for k, piece in enumerate(pieces)]
    return placed


def nearest_nodes(nodes, others):
    """{node: the nodes of others nearest to it} for each of nodes, with points in um given for both."""
    names = sorted(others, key=natural)
    points = numpy.array([point for other in names for point in sorted(others[other])])
    owners = numpy.array([k for k, other in enumerate(names) for _ in others[other]])
    found = {}
    for node, where in nodes.items():
        distances = numpy.full(len(names), numpy.inf)
        for x, y in where:
            numpy.minimum.at(distances, owners, (points[:, 0] - x) ** 2 + (points[:, 1] - y) ** 2)
        found[node] = [names[k] for k in numpy.flatnonzero(distances == distances.min())]
    return found


def spread_capacitance(elements, mapping, r_nets, nodes, shares, substrate):
    """The C run's capacitors, spread over the merged R network as Magic's resistance run spreads capacitance.

    nodes gives each node of Magic's R network as .res.ext does, and shares
    each node's weights in the merged network, where it is not a node of
    its own. Each node's capacitance in .res.ext is carried onto the merged
    network by its shares, and a net's part of a capacitor is shared over
    the net's merged nodes by what they carry. A merged node lies at the
    points of the nodes that went wholly to it. Half of a capacitor goes
    from each node of its first net to the nearest node of the second, and
    the other half back, split evenly where several are equally near. Where
    one net is a single node (the substrate, or a net that Magic did not
    split), all of it goes from the other net's nodes to that node. Pieces
    on the same pair of nodes are joined.
    """
    ground = r_nets.get(substrate, substrate)
    split = {r_nets[node] for node in nodes if node in r_nets}
    carried, points = {}, {}
    for node, found in nodes.items():
        if node not in r_nets:
            continue
        moves = shares.get(node, {node: 1.0})
        if len(moves) == 1:
            points.setdefault(next(iter(moves)), set()).update(found.points)
        if found.farads > 0 and r_nets[node] != ground:
            for target, share in moves.items():
                carried.setdefault(r_nets[node], Counter())[target] += found.farads * share
    weights = {net: {node: value / sum(found.values()) for node, value in found.items()}
               for net, found in carried.items()}
    nearest = {}

    def towards(one, other):
        if (one, other) not in nearest:
            nearest[(one, other)] = nearest_nodes({node: points[node] for node in weights[one]},
                                                  {node: points[node] for node in weights[other]})
        return nearest[(one, other)]

    spread = Counter()
    for name, first, second, value in elements:
        nets = [mapping[first], mapping[second]]
        if nets[0] == nets[1]:
            raise ExtractError(f"Magic's {name} joins {first} and {second}, which are both on the R run's net "
                               f"{nets[0]}")
        if value == 0:
            continue
        ends = [substrate if net == ground else net for net in nets]
        empty = [net for net in nets if net in split and net not in weights and net != ground]
        if empty:
            raise ExtractError(f"Magic's {name} ends on the net {empty[0]}, whose nodes have no capacitance in "
                               f".res.ext")
        pieces = Counter()
        if nets[0] in weights and nets[1] in weights:
            for one, other, forward in ((nets[0], nets[1], True), (nets[1], nets[0], False)):
                targets = towards(one, other)
                for node, weight in weights[one].items():
                    for target in targets[node]:
                        pair = (node, target) if forward else (target, node)
                        pieces[pair] += value * weight / (2 * len(targets[node]))
        elif nets[0] in weights:
            pieces.update({(node, ends[1]): value * weight for node, weight in weights[nets[0]].items()})
        elif nets[1] in weights:
            pieces.update({(ends[0], node): value * weight for node, weight in weights[nets[1]].items()})
        else:
            pieces[tuple(ends)] += value
        for (one, other), piece in pieces.items():
            spread[tuple(sorted((one, other), key=natural))] += piece

    pairs = sorted(spread, key=lambda pair: [natural(node) for node in pair])
    return [(f"C{k}", one, other, spread[(one, other)]) for k, (one, other) in enumerate(pairs)]


def combine_runs(capacitance_folder, resistance_folder, top, substrate, keep=None, threshold=0.0):
    """Ports, R and C elements and devices of the R run, with the C run's capacitance in place of its own.

    keep, where given, is a function of the R run's ports and devices that
    returns the nodes that the R network must keep; the network is then
    merged at threshold (Ohm). The capacitance goes where the resistance
    run's .res.ext puts it, carried onto the merged network.
    """
    capacitance = magic_run(capacitance_folder, top)
    resistance = magic_run(resistance_folder, top)
    others = [name for name, *_ in capacitance[1] if name[0].upper() != "C"]
    if others:
        raise ExtractError(f"Magic's C run of {top} holds {len(others)} elements other than capacitors "
                           f"({', '.join(others[:3])})")
    bodies = ext_bodies(capacitance_folder, top)
    capacitance = (capacitance[0], body_capacitance(capacitance[1], bodies, capacitance[3]), *capacitance[2:])

    ports, elements, devices, r_substrate = resistance
    resistors = [element for element in elements if element[0][0].upper() == "R"]
    # Magic puts a device's terminal node at a different point of the terminal from one run to the next,
    # so such a node lies at the centres of its devices
    nodes = res_nodes(resistance_folder, top)
    lost = sorted({node for _, first, second, _ in resistors for node in (first, second)} - set(nodes), key=natural)
    if lost:
        raise ExtractError(f"Magic's .res.ext gives no place for the node {lost[0]}")
    centres = {}
    for device in devices:
        for node in device.nodes:
            centres.setdefault(node, set()).add((device.x, device.y))
    nodes = {node: found._replace(points=frozenset(centres[node])) if node in centres else found
             for node, found in nodes.items()}
    mapping, r_nets = net_map(capacitance, resistance, substrate)
    shares = {}
    if keep is not None:
        wanted = set(keep(ports, devices)) | set(ports) | {substrate}
        resistors, merged, shares = merge_network(resistors, wanted, threshold)
        devices = [device._replace(nodes=tuple(merged.get(node, node) for node in device.nodes))
                   for device in devices]
        others = [(name, merged.get(first, first), merged.get(second, second), value)
                  for name, first, second, value in elements if name[0].upper() != "R"]
        resistance = (ports, resistors + others, devices, r_substrate)
    placed = spread_capacitance(capacitance[1], mapping, r_nets, nodes, shares, substrate)
    return resistance[0], resistors + placed, resistance[2]


# netlist

def netlist(cell, ports, magic_elements, devices, spirals, wells, substrate, sources):
    lines = [f"* {cell}, extracted by routedtank.extract from {sources}",
             "* Magic's R network of the layout without the spirals' turns, merged, the C of Magic's run",
             "* without resistance extraction spread over that network, each device of the flattened",
             "* schematic as its own instance, each spiral's instance, the turns' own capacitance split over",
             "* their pads, and the coupling wells' junctions",
             f".subckt {cell} {' '.join(ports)}"]
    for name, first, second, value in magic_elements:
        lines.append(f"{name} {first} {second} {value:.6g}")
    lines.extend(devices)
    for spiral, instance, farads in spirals:
        lines.append(instance)
        pads = spiral["pads"]
        for terminal, node in pads.items():
            lines.append(f"{TURNS}{spiral['instance']}_{terminal} {node} {spiral['substrate']} "
                         f"{farads / len(pads):.6g}")
    for net, (area, perimeter, farads) in wells.items():
        lines.append(f"{WELL}{net} {net} {substrate} {farads:.6g} $ {area:.4g} um2, {perimeter:.4g} um")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def bind_nets(binding, ports, spirals):
    for port in ports:
        binding.bind(port, port, f"port {port}")
    for spiral in spirals:
        for terminal, net in spiral.get("terminals", {}).items():
            binding.bind(net, net, f"spiral {spiral['name']} terminal {terminal}")


def bind_labels(binding, magic_ports, schematic_nets):
    """Tie each schematic net that a label of the layout names to the net of that label."""
    for name in magic_ports:
        if name in schematic_nets and name not in binding.carrier:
            binding.bind(name, name, f"label {name}")


def schematic_names(binding, nets):
    """{Magic node: name}: each Magic net that carries a schematic net takes its name, its other nodes NET__k."""
    carried = {magic: net for net, magic in binding.carrier.items()}
    members = {}
    for node, net in nets.items():
        members.setdefault(net, []).append(node)
    names = {}
    for magic, nodes in members.items():
        if magic not in carried:
            names.update({node: node for node in nodes})
            continue
        rest = sorted((node for node in nodes if node != magic), key=natural)
        names[magic] = carried[magic]
        names.update({node: f"{carried[magic]}__{k}" for k, node in enumerate(rest, 1)})
    counts = Counter(names.values())
    twice = sorted(name for name, count in counts.items() if count > 1)
    if twice:
        holders = sorted(node for node, name in names.items() if name == twice[0])
        raise ExtractError(f"the name {twice[0]} would go to Magic's nodes {' and '.join(holders)}; a label of "
                           f"the layout names a net that the schematic gives another name")
    return names


def check_coupling_nets(wells, carrier):
    """Every coupling net of the manifest must be a net of the schematic, or its junction would float."""
    strays = sorted(net for net in wells if net not in carrier)
    if strays:
        raise ExtractError(f"the manifest's coupling nets {', '.join(strays)} are no nets of the schematic")


def renamed_line(line, names, count):
    fields = line.split()
    return " ".join([fields[0], *(names.get(node, node) for node in fields[1:1 + count]), *fields[1 + count:]])


def extract(gds, manifest_path, schematic, out, work, cell=None, substrate="VSS", script=MAGIC_SCRIPT,
            threshold=MERGE_OHM):
    cell = cell or Path(gds).stem
    manifest = read_manifest(manifest_path, cell)
    ports, elements = schematic_of(schematic, cell)
    check_schematic(elements, manifest, substrate)
    for spiral in manifest["spirals"]:
        spiral_instance(elements, spiral)

    layout, top, alone = split_layout(gds, manifest)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    copy = work / f"{cell}_without_turns.gds"
    layout.write(str(copy))

    turns = {}
    for spiral, spiral_layout, name in alone:
        path = work / f"{name}.gds"
        spiral_layout.write(str(path))
        turns[spiral["name"]] = turns_capacitance(run_magic(path, name, work / name, False, script), name)

    runs = work / cell
    for folder, resistance in (("capacitance", False), ("resistance", True)):
        run_magic(copy, cell, runs / folder, resistance, script)
    labels = {label for spiral, _, _ in alone for label in spiral["labels"].values()}

    def keep(magic_ports, devices):
        boxed, loose = sort_devices(devices, manifest)
        nodes = set(labels)
        for name, fingers in place_devices(boxed, manifest).items():
            nodes |= set(centre_finger(fingers, manifest["devices"][name]["box"]).nodes)
        return nodes | {node for device in loose for node in device.nodes}

    magic_ports, magic_elements, devices = combine_runs(runs / "capacitance", runs / "resistance", cell,
                                                        substrate, keep, threshold)
    nodes = set(magic_ports) | {node for _, first, second, _ in magic_elements for node in (first, second)}
    lost = [port for port in ports if port not in nodes]
    if lost:
        raise ExtractError(f"Magic's netlist of {cell} has no net {', '.join(lost)}")

    boxed, loose = sort_devices(devices, manifest)
    found = place_devices(boxed, manifest)
    nets = magic_nets(magic_ports, magic_elements, devices)
    binding = Binding(nets)
    bind_nets(binding, ports, manifest["spirals"])
    schematic_nets = {node for fields in elements for node in nets_of(fields)}
    bind_labels(binding, magic_ports, schematic_nets)
    kept = device_instances(found, manifest, elements, binding)
    used = {line.split()[0].upper() for line in kept}
    spirals = spiral_instances([spiral for spiral, _, _ in alone], elements, binding, substrate)
    kept += passive_instances(loose, elements, used, binding)
    written = {line.split()[0].upper() for line in kept} | {name.upper() for _, name, _ in spirals}
    undrawn = [fields[0] for fields in elements if fields[0].upper() not in written]
    if undrawn:
        raise ExtractError(f"the schematic's {', '.join(undrawn)} stand for no device of the layout")
    unbound = sorted(schematic_nets - set(binding.carrier))
    if unbound:
        raise ExtractError(f"the schematic's nets {', '.join(unbound)} have no net in Magic's netlist")

    channels = {}
    for name, fingers in found.items():
        for finger in fingers:
            if finger.model in MOS:
                channels.setdefault(nets[finger.nodes[3]], []).append((finger.x, finger.y))
    carried = {magic: net for net, magic in binding.carrier.items()}
    wells = well_capacitance(layout, top, manifest, {carried.get(net, net): points
                                                     for net, points in channels.items()})
    check_coupling_nets(wells, binding.carrier)

    names = schematic_names(binding, nets)
    magic_elements = [(name, names.get(first, first), names.get(second, second), value)
                      for name, first, second, value in magic_elements]
    kept = [renamed_line(line, names, len(MODELS[model_of(line.split())][1][0])) for line in kept]
    written_spirals = []
    for spiral, name, line in spirals:
        pads = SPIRAL_MODELS[spiral["model"]]
        record = dict(spiral, instance=name[1:], substrate=names.get(substrate, substrate),
                      pads={terminal: names.get(spiral["labels"][terminal], spiral["labels"][terminal])
                            for terminal in pads})
        written_spirals.append((record, renamed_line(line, names, len(pads) + 1), turns[spiral["name"]]))

    text = netlist(cell, ports, magic_elements, kept, written_spirals, wells, names.get(substrate, substrate),
                   f"{gds} and {manifest_path}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return written_spirals, wells, magic_elements, kept


# capacitance to the substrate by its resistance from a port

def placement_agrees(placed, magic):
    """Whether a mean resistance from a port to its capacitance lies within a quarter of Magic's, or within
    0.5 Ohm where that is more."""
    return abs(placed - magic) <= max(PLACEMENT_SHARE * magic, PLACEMENT_OHM)


def port_resistance(resistors, port):
    """{node: resistance in Ohm between port and node} over the network of resistors that holds port."""
    conductance = {port: Counter()}
    for name, first, second, value in resistors:
        if not (math.isfinite(value) and value > 0):
            raise ExtractError(f"resistor {name} between {first} and {second} is {value} Ohm")
        if first != second:
            conductance.setdefault(first, Counter())[second] += 1.0 / value
            conductance.setdefault(second, Counter())[first] += 1.0 / value
    reached, waiting = {port}, [port]
    while waiting:
        for other in conductance[waiting.pop()]:
            if other not in reached:
                reached.add(other)
                waiting.append(other)

    # with the port grounded, a node's own entry of the inverse is its resistance to the port
    nodes = sorted(reached - {port}, key=natural)
    index = {node: k for k, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for node, k in index.items():
        for other, value in conductance[node].items():
            matrix[k, k] += value
            if other != port:
                matrix[k, index[other]] -= value
    inverse = numpy.linalg.inv(matrix) if nodes else matrix
    return {port: 0.0, **{node: float(inverse[k, k]) for node, k in index.items()}}


def mean_resistance(pieces, resistance):
    """The mean of resistance over the nodes of pieces [(node, farads)], weighted by their capacitance."""
    total = sum(value for _, value in pieces)
    if not pieces or not total > 0:
        raise ExtractError("there is no capacitance to weigh")
    lost = sorted({node for node, _ in pieces if node not in resistance}, key=natural)
    if lost:
        raise ExtractError(f"the node {lost[0]} has no path through the resistors to the port")
    return sum(value * resistance[node] for node, value in pieces) / total


def substrate_pieces(text, cell, net, substrate):
    """The resistors of port net in an extracted netlist of cell, and its capacitors to substrate as
    (node, farads, from Magic's C run)."""
    subckts = read_subckts(text)
    if cell not in subckts:
        raise ExtractError(f"the netlist has no subcircuit {cell}")
    ports, lines = subckts[cell]
    for node in (net, substrate):
        if node not in ports:
            raise ExtractError(f"{node} is not a port of {cell}")
    resistors, pieces = [], []
    for fields in lines:
        if fields[0][0].upper() not in "RC":
            continue
        name, first, second, value = two_terminal(fields)
        if name[0].upper() == "R":
            if node_base(first) == net and node_base(second) == net:
                resistors.append((name, first, second, value))
            continue
        for one, other in ((first, second), (second, first)):
            if other == substrate and node_base(one) == net:
                pieces.append((one, value, not name.startswith((TURNS, WELL))))
    if not any(magic for _, _, magic in pieces):
        raise ExtractError(f"the netlist holds no capacitance of Magic's between {net} and {substrate}")
    return resistors, pieces


def substrate_resistance(text, cell, net, substrate):
    """The mean resistance from port net to its capacitance to substrate in an extracted netlist."""
    resistors, pieces = substrate_pieces(text, cell, net, substrate)
    return mean_resistance([(node, value) for node, value, _ in pieces], port_resistance(resistors, net))


def magic_substrate_resistance(text, cell, folder, top, net, substrate):
    """The same mean with the capacitance of Magic's C run spread over the R network of Magic's resistance run
    in folder by the capacitance that its .res.ext gives each node; the netlist's own capacitors stay."""
    resistors, pieces = substrate_pieces(text, cell, net, substrate)
    ports, elements, _ = magic_netlist(Path(folder) / f"{top}.spice", top)
    if net not in ports:
        raise ExtractError(f"{net} is not a port of Magic's netlist of {top}")
    resistance = port_resistance([element for element in elements if element[0][0].upper() == "R"], net)
    nodes = res_nodes(folder, top)
    lost = sorted(set(resistance) - set(nodes), key=natural)
    if lost:
        raise ExtractError(f"Magic's .res.ext gives no node {lost[0]}")
    spread = mean_resistance([(node, nodes[node].farads) for node in resistance], resistance)
    own = [(node, value) for node, value, magic in pieces if not magic]
    magic = sum(value for _, value, from_magic in pieces if from_magic)
    own_total = sum(value for _, value in own)
    own_mean = mean_resistance(own, port_resistance(resistors, net)) if own else 0.0
    return (magic * spread + own_total * own_mean) / (magic + own_total)


# comparison up to node names

def node_base(name):
    """The part of a node's name that names its net: X2P of X2P__7, and a_5_6# of a_5_6#.n10."""
    name = name.split("__", 1)[0]
    return re.sub(r"\.[a-z]+\d+$", "", name)


def netlist_shapes(texts, cell):
    """Each netlist's elements of cell, in which each node stands as a class that its name does not decide.

    Ports keep their names and every other node starts from its net's part
    of the name. The classes are then refined together over all the
    netlists, by the elements on each node and the classes of their other
    nodes, until they split no further. Returns for each netlist {(kind,
    classes): sorted values} of its R and C elements, the classes either way
    round, and {(name, model, parameters, classes in order): count} of its
    instances. Values are left out of the refinement, so that two netlists
    whose values differ slightly still give the same classes; the values of
    elements between nodes that the refinement cannot tell apart are
    compared as one group.
    """
    graphs = []
    for text in texts:
        subckts = read_subckts(text)
        if cell not in subckts:
            raise ExtractError(f"the netlist has no subcircuit {cell}")
        ports, lines = subckts[cell]
        elements = []
        for fields in lines:
            kind = fields[0][0].upper()
            if kind in "RC":
                name, first, second, value = two_terminal(fields)
                elements.append(((kind,), (first, second), True, value))
            elif kind == "X":
                nodes = [field for field in fields[1:] if "=" not in field]
                if len(nodes) < 2:
                    raise ExtractError(f"instance '{' '.join(fields)}' names no model")
                parameters = tuple(field for field in fields[1:] if "=" in field)
                elements.append(((fields[0], nodes[-1], parameters), tuple(nodes[:-1]), False, None))
            else:
                raise ExtractError(f"'{' '.join(fields)}' is neither R, C nor an instance")
        graphs.append((set(ports), elements))

    # plain integers for labels and classes, so that signatures sort and hash quickly
    labels = {label: k for k, label in enumerate(sorted({label for _, elements in graphs
                                                         for label, *_ in elements}, key=repr))}
    graphs = [(ports, [(labels[label], nodes, symmetric, value) for label, nodes, symmetric, value in elements])
              for ports, elements in graphs]
    start = [{node: ("port", node) if node in ports else ("net", node_base(node))
              for _, nodes, _, _ in elements for node in nodes} for ports, elements in graphs]
    order = {value: k for k, value in enumerate(sorted({value for first in start for value in first.values()}))}
    colour = [{node: order[value] for node, value in first.items()} for first in start]
    count = len(order)
    while True:
        signatures = []
        for (_, elements), colours in zip(graphs, colour):
            seen = {node: [] for node in colours}
            for label, nodes, symmetric, _ in elements:
                around = tuple(colours[node] for node in nodes)
                if symmetric:
                    around = tuple(sorted(around))
                for index, node in enumerate(nodes):
                    seen[node].append((label, -1 if symmetric else index, around))
            signatures.append({node: (colours[node], tuple(sorted(items))) for node, items in seen.items()})
        order = {value: k for k, value in enumerate(sorted({value for signature in signatures
                                                            for value in signature.values()}))}
        colour = [{node: order[value] for node, value in signature.items()} for signature in signatures]
        if len(order) == count:
            break
        count = len(order)

    named = {k: label for label, k in labels.items()}
    shapes = []
    for (_, elements), colours in zip(graphs, colour):
        values, instances = {}, Counter()
        for label, nodes, symmetric, value in elements:
            classes = tuple(colours[node] for node in nodes)
            if symmetric:
                values.setdefault((named[label][0], tuple(sorted(classes))), []).append(value)
            else:
                instances[(*named[label], classes)] += 1
        shapes.append(({key: sorted(found) for key, found in values.items()}, instances))
    return shapes


def netlist_differences(first, second, cell, tolerance=0.0):
    """Elements of cell that only one of two netlists holds, up to node names; empty where they are the same.

    An R or C element matches one of the other netlist between the same
    classes of nodes whose value is the same or differs from its own by
    less than tolerance, as a share of the larger.
    """
    (one_values, one_instances), (other_values, other_instances) = netlist_shapes([first, second], cell)
    only = {"first": [], "second": []}
    for key in sorted(set(one_values) | set(other_values), key=repr):
        kind, classes = key
        ones, others = one_values.get(key, []), other_values.get(key, [])
        k = m = 0
        while k < len(ones) or m < len(others):
            if k < len(ones) and m < len(others) and (ones[k] == others[m] or abs(ones[k] - others[m])
                                                      < tolerance * max(abs(ones[k]), abs(others[m]))):
                k, m = k + 1, m + 1
            elif m == len(others) or (k < len(ones) and ones[k] < others[m]):
                only["first"].append(f"{kind} {ones[k]:.6g} between classes {classes}")
                k += 1
            else:
                only["second"].append(f"{kind} {others[m]:.6g} between classes {classes}")
                m += 1
    for key in sorted(set(one_instances) | set(other_instances), key=repr):
        surplus = one_instances[key] - other_instances[key]
        side = "first" if surplus > 0 else "second"
        only[side] += [f"{key[0]} {key[1]} {' '.join(key[2])} on classes {key[3]}"] * abs(surplus)
    return [f"only in the {side}: {item}" for side in ("first", "second") for item in only[side]]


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
    parser.add_argument("--merge-ohm", type=float, default=MERGE_OHM,
                        help="resistors of the merged network under this are shorted")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not (math.isfinite(args.merge_ohm) and args.merge_ohm >= 0):
            raise ExtractError(f"--merge-ohm {args.merge_ohm} is not a resistance")
        spirals, wells, magic_elements, kept = extract(args.gds, args.manifest, args.schematic, args.out,
                                                       args.work, args.cell, args.substrate, args.magic_script,
                                                       args.merge_ohm)
    except (ExtractError, geometry.CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    seconds = time.monotonic() - start
    capacitors = [value for name, _, _, value in magic_elements if name[0].upper() == "C"]
    resistors = len(magic_elements) - len(capacitors)
    nodes = {node for _, first, second, _ in magic_elements for node in (first, second)}
    print(f"{args.out}: {resistors} R after merging at {args.merge_ohm:g} Ohm, {len(capacitors)} C "
          f"({sum(capacitors) * 1e15:.4g} fF from Magic's C run), {len(nodes)} nodes, {len(kept)} devices and "
          f"{len(spirals)} spirals as their schematic instances, in {seconds:.1f} s")
    for spiral, _, farads in spirals:
        share = farads / len(spiral["pads"])
        print(f"  spiral {spiral['instance']}: turns {farads * 1e15:.4g} fF to {spiral['substrate']}, "
              f"{share * 1e15:.4g} fF on each of {', '.join(spiral['pads'].values())}")
    for net, (area, perimeter, farads) in wells.items():
        print(f"  well {net}: {area:.4g} um2, {perimeter:.4g} um, {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
