"""Two sg13_lv_pmos in common-centroid order (ABBA) with a dummy at each end."""

from routedtank import netlist
from routedtank.netlist import Subckt
from routedtank.primitives.draw import Drawn
from routedtank.primitives.row import Device, draw_row


def pmos_pair(layout, name, device_a, device_b, source, sizes, layout_params, split_wells=True,
              shared_bulk=None):
    """Draw the pair and return it with its subcircuit and manifest.

    device_a and device_b are dictionaries with the drain, gate and bulk nets
    of the two devices. Each device is drawn as two halves of w / 2. With
    split_wells each half sits in an n-well of its own, and the two dummies
    sit in wells of their own tied to the source, so that every coupling well
    carries the same area and has a well on either side. Otherwise every device
    shares one well on shared_bulk.
    """
    w, l, finger_w = sizes["w"], sizes["l"], sizes["finger_w"]
    half_fingers = round(w / 2 / finger_w)
    dummy_fingers = sizes["dummy_fingers"]
    if not split_wells and shared_bulk is None:
        raise ValueError(f"{name}: a shared well needs its bulk net")
    well_a = device_a["bulk"] if split_wells else shared_bulk
    well_b = device_b["bulk"] if split_wells else shared_bulk
    well_dummy = source if split_wells else shared_bulk

    def half(label, device, well, suffix):
        return Device(f"{label}{suffix}", well, w / 2, l, half_fingers,
                      device["drain"], device["gate"], source, group=label)

    def dummy(suffix, well):
        return Device(f"dummy{suffix}", well, dummy_fingers * finger_w, l, dummy_fingers,
                      source, source, source, role="dummy")

    devices = [
        dummy("_left", well_dummy),
        half("A", device_a, well_a, "_left"),
        half("B", device_b, well_b, "_left"),
        half("B", device_b, well_b, "_right"),
        half("A", device_a, well_a, "_right"),
        dummy("_right", well_dummy),
    ]
    if split_wells:
        wells = [(device.well, [device]) for device in devices]
    else:
        wells = [(shared_bulk, devices)]

    drain_nets = [device_a["drain"], device_b["drain"]]
    gate_nets = [device_a["gate"], device_b["gate"]]
    top = list(dict.fromkeys(drain_nets + gate_nets))
    bulks = list(dict.fromkeys([well_a, well_b]))
    bottom = [source] + [net for net in bulks if net != source]

    cell = layout.create_cell(name)
    manifest, vias = draw_row(cell, wells, top, bottom, layout_params)
    manifest["matched"] = [{"name": name, "kind": "common_centroid", "groups": ["A", "B"]}]
    manifest["coupling_wells"] = bulks if split_wells else []
    manifest["via2"] = vias

    subckt = Subckt(name, list(dict.fromkeys(top + bottom + ["VSS"])))
    for device in devices:
        netlist.pmos(subckt, device.name, device.drain, device.gate, device.source,
                     device.well, device.w, device.l, device.ng)
    return Drawn(cell, subckt, manifest)
