"""A row of PMOS devices in one or more n-wells, ringed and strapped to tracks.

The PMOS pair and the varactor array are both drawn as such a row. Each well
holds its devices above an n+ tie bar, the wells sit in the holes of one p+
ring, and every device terminal reaches a horizontal Metal2 track above or
below the ring through a vertical Metal3 strap.
"""

import math
from dataclasses import dataclass

import klayout.db as db

from routedtank import tech
from routedtank.primitives.draw import Rect, box, cuts, cut_positions, pin
from routedtank.primitives.guard_ring import draw_ring

# kit PMOS PCell geometry
COLUMN_OFFSET = 0.07
COLUMN_WIDTH = 0.16
GATE_OFFSET = 0.34
ACTIV_END = 0.30

# spacings used inside the row
DEVICE_GAP = 0.6
NWELL_MARGIN = 0.4
TIE_HEIGHT = 0.5
TIE_TO_ACTIV = 0.6
GATE_BAR_GAP = 0.25
GATE_BAR_HEIGHT = 0.42
NWELL_ABOVE_BAR = 0.3
BAR_INSET = 0.1
BAR_GAP = 0.4
STRAP_SPACE = 0.6
TRACK_SPACE = 0.6


@dataclass
class Device:
    name: str
    well: str
    w: float
    l: float
    ng: int
    drain: str
    gate: str
    source: str
    role: str = "device"
    group: str = ""

    @property
    def finger_w(self):
        return self.w / self.ng

    @property
    def pitch(self):
        return self.l + 0.38

    @property
    def length(self):
        return ACTIV_END + self.ng * self.pitch

    def column_net(self, k):
        return self.source if k % 2 == 0 else self.drain


def place_pcell(cell, device, x, y):
    layout = cell.layout()
    pcell = layout.create_cell("pmos", tech.PCELL_LIBRARY, {
        "w": f"{device.w:.4f}u", "l": f"{device.l:.4f}u", "ng": str(device.ng)})
    if pcell is None:
        raise RuntimeError(f"the {tech.PCELL_LIBRARY} pmos PCell is not loaded; run under klayout -zz "
                           "with KLAYOUT_PATH set to the kit's klayout folder")
    trans = db.DCplxTrans(1.0, 0, False, db.DVector(tech.snap(x), tech.snap(y)))
    cell.insert(db.DCellInstArray(pcell.cell_index(), trans))


def column_vias(cell, x_centre, bar):
    """Via1 cuts down a source or drain column inside a Metal2 bar."""
    rule = tech.CUTS["Via1"]
    ys = cut_positions(bar.y0, bar.y1, rule["size"], rule["space"], 0.05)
    half = rule["size"] / 2
    for y in ys:
        box(cell, "Via1", Rect(x_centre - half, y - half, x_centre + half, y + half))
    if ys:
        box(cell, "Metal1", Rect(x_centre - half - 0.01, ys[0] - half - 0.05,
                                 x_centre + half + 0.01, ys[-1] + half + 0.05))
    return len(ys)


def strap_slots(x0, x1, width):
    pitch = width + STRAP_SPACE
    count = max(1, math.floor((x1 - x0 + STRAP_SPACE) / pitch + 1e-9))
    used = count * width + (count - 1) * STRAP_SPACE
    start = tech.snap(x0 + (x1 - x0 - used) / 2)
    return [tech.snap(start + k * pitch) for k in range(count)]


def strap_roles(device, count):
    """Which net each strap slot of a device carries, gates at both ends."""
    nets = [device.source, device.drain, device.gate]
    if len(set(nets)) == 1:
        return [device.source] * count
    inner = [device.source] if device.source == device.drain else [device.source, device.drain]
    if count < 1 + len(inner):
        raise ValueError(f"{device.name}: too narrow for {1 + len(inner)} straps")
    if count == 1 + len(inner):
        return [device.gate] + inner
    middle = [inner[k % len(inner)] for k in range(count - 2)]
    return [device.gate] + middle + [device.gate]


def draw_row(cell, wells, top_tracks, bottom_tracks, layout_params, ring_net="VSS"):
    """Draw the row in cell and return its manifest and the count of vias per net.

    wells is a list of (net, devices), one entry for each n-well from left to right.
    """
    devices = [device for _, members in wells for device in members]
    if any(device.well != net for net, members in wells for device in members):
        raise ValueError("every device must sit in a well on its bulk net")
    strap_w = layout_params["strap_width"]
    track_w = layout_params["track_width"]
    ring_w = layout_params["ring_width"]
    clearance = layout_params["ring_clearance"]
    finger_w = {tech.snap(d.finger_w) for d in devices}
    if len(finger_w) != 1:
        raise ValueError("every device of a row must have the same finger width")
    finger_w = finger_w.pop()

    # vertical plan inside a well
    tie = Rect(0, NWELL_MARGIN, 0, NWELL_MARGIN + TIE_HEIGHT)
    activ_y0 = tie.y1 + TIE_TO_ACTIV
    activ_y1 = activ_y0 + finger_w
    bar_y0 = activ_y1 + GATE_BAR_GAP
    bar_y1 = bar_y0 + GATE_BAR_HEIGHT
    well_y1 = tech.snap(bar_y1 + NWELL_ABOVE_BAR)

    manifest = {"devices": [], "wells": [], "rings": [], "straps": []}
    bars = {}
    x = ring_w + clearance
    holes = []
    for index, (net, members) in enumerate(wells):
        well_x0 = x
        x += NWELL_MARGIN + strap_w + DEVICE_GAP
        for device in members:
            place_pcell(cell, device, x, activ_y0)
            activ = Rect(x, activ_y0, x + device.length, activ_y1)
            bars[device.name] = draw_device_wiring(cell, device, activ, strap_w)
            manifest["devices"].append({
                "name": device.name, "role": device.role, "group": device.group, "well": net,
                "activ": activ.as_list(), "w": device.w, "l": device.l, "ng": device.ng,
                "nets": {"d": device.drain, "g": device.gate, "s": device.source, "b": net}})
            x = activ.x1 + DEVICE_GAP
        x += strap_w + NWELL_MARGIN
        well = Rect(well_x0, 0, tech.snap(x), well_y1)
        psd_x0 = manifest["devices"][-len(members)]["activ"][0] - tech.RULES["psd_over_pactiv"]
        psd_x1 = manifest["devices"][-1]["activ"][2] + tech.RULES["psd_over_pactiv"]
        box(cell, "pSD", Rect(psd_x0, activ_y0 - tech.RULES["psd_over_gate_end"],
                              psd_x1, activ_y1 + tech.RULES["psd_over_gate_end"]))
        box(cell, "NWell", well)
        tie_rect = Rect(well.x0 + NWELL_MARGIN, tie.y0, well.x1 - NWELL_MARGIN, tie.y1)
        box(cell, "Activ", tie_rect)
        box(cell, "Metal1", tie_rect)
        cuts(cell, "Cont", tie_rect, enclosure=0.07)
        box(cell, "Metal2", tie_rect)
        cuts(cell, "Via1", tie_rect)
        straps = [tie_rect.x0, tie_rect.x1 - strap_w]
        bars[f"well{index}"] = {"bars": {net: tie_rect}, "straps": [(s, net) for s in straps]}
        manifest["wells"].append({"net": net, "box": well.as_list(), "index": index,
                                  "devices": [d.name for d in members]})
        hole = well.grown(clearance)
        holes.append(hole)
        x = tech.snap(hole.x1 + ring_w + clearance)

    outer = Rect(0, holes[0].y0 - ring_w, holes[-1].x1 + ring_w, holes[0].y1 + ring_w)
    draw_ring(cell, outer, holes)
    manifest["rings"].append({"net": ring_net, "outer": outer.as_list(),
                              "holes": [h.as_list() for h in holes]})
    pin(cell, "Metal1", Rect(outer.x0, holes[0].y0, outer.x0 + ring_w, holes[0].y0 + 2.0), ring_net)

    # tracks outside the ring
    tracks = {}
    y = outer.y1 + TRACK_SPACE
    for net in top_tracks:
        tracks[net] = Rect(outer.x0, y, outer.x1, y + track_w)
        y += track_w + TRACK_SPACE
    y = outer.y0 - TRACK_SPACE
    for net in bottom_tracks:
        tracks[net] = Rect(outer.x0, y - track_w, outer.x1, y)
        y -= track_w + TRACK_SPACE
    for net, rect in tracks.items():
        box(cell, "Metal2", rect)
        pin(cell, "Metal2", Rect(rect.x0, rect.y0, rect.x0 + 2.0, rect.y1), net)

    vias = {}
    for owner, plan in bars.items():
        for x0, net in plan["straps"]:
            if net not in tracks:
                raise ValueError(f"{owner}: net {net} has no track")
            bar = plan["bars"][net]
            track = tracks[net]
            strap = Rect(x0, min(bar.y0, track.y0), x0 + strap_w, max(bar.y1, track.y1))
            box(cell, "Metal3", strap)
            count = cuts(cell, "Via2", overlap(strap, bar))
            count += cuts(cell, "Via2", overlap(strap, track))
            vias[net] = vias.get(net, 0) + count
            manifest["straps"].append({"owner": owner, "net": net, "box": strap.as_list(), "via2": count})
    manifest["tracks"] = {net: rect.as_list() for net, rect in tracks.items()}
    manifest["bbox"] = Rect(outer.x0, min(r.y0 for r in tracks.values()),
                            outer.x1, max(r.y1 for r in tracks.values())).as_list()
    return manifest, vias


def overlap(a, b):
    rect = Rect(max(a.x0, b.x0), max(a.y0, b.y0), min(a.x1, b.x1), min(a.y1, b.y1))
    if rect.width <= 0 or rect.height <= 0:
        raise ValueError(f"a strap at x = {a.x0:.3f} misses its bar")
    return rect


def draw_device_wiring(cell, device, activ, strap_w):
    """Gate bar, source and drain bars and their cuts for one placed PCell."""
    gate_bar = Rect(activ.x0 + GATE_OFFSET, activ.y1 + GATE_BAR_GAP,
                    activ.x0 + GATE_OFFSET + (device.ng - 1) * device.pitch + device.l,
                    activ.y1 + GATE_BAR_GAP + GATE_BAR_HEIGHT)
    for finger in range(device.ng):
        x0 = activ.x0 + GATE_OFFSET + finger * device.pitch
        box(cell, "GatPoly", Rect(x0, activ.y1, x0 + device.l, gate_bar.y0 + 0.01))
    box(cell, "GatPoly", gate_bar)
    box(cell, "Metal1", gate_bar)
    cuts(cell, "Cont", gate_bar, enclosure=0.07)

    inner_y0 = activ.y0 + BAR_INSET
    inner_y1 = activ.y1 - BAR_INSET
    if device.source == device.drain:
        bars = {device.source: Rect(activ.x0, inner_y0, activ.x1, inner_y1)}
    else:
        half = (inner_y1 - inner_y0 - BAR_GAP) / 2
        bars = {device.source: Rect(activ.x0, inner_y0, activ.x1, tech.snap(inner_y0 + half)),
                device.drain: Rect(activ.x0, tech.snap(inner_y1 - half), activ.x1, inner_y1)}

    gate_metal = Rect(activ.x0, gate_bar.y0, activ.x1, gate_bar.y1)
    columns = dict(bars)
    if device.gate in bars:
        if len(bars) != 1:
            raise ValueError(f"{device.name}: a gate may share its net only with both source and drain")
        # one plate where gate, source and drain share a net (dummies)
        plate = Rect(activ.x0, inner_y0, activ.x1, gate_bar.y1)
        bars = {device.gate: plate}
        box(cell, "Metal2", plate)
    else:
        bars[device.gate] = gate_metal
        for rect in bars.values():
            box(cell, "Metal2", rect)
    cuts(cell, "Via1", gate_bar)

    for k in range(device.ng + 1):
        x_centre = activ.x0 + COLUMN_OFFSET + COLUMN_WIDTH / 2 + k * device.pitch
        column_vias(cell, x_centre, columns[device.column_net(k)])

    slots = strap_slots(activ.x0, activ.x1, strap_w)
    roles = strap_roles(device, len(slots))
    return {"bars": bars, "straps": list(zip(slots, roles))}
