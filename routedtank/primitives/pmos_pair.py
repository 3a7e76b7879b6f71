"""Two sg13_lv_pmos in common-centroid order (ABBA) with a dummy at each end."""

from routedtank import netlist
from routedtank.netlist import Subckt
from routedtank.primitives.draw import Drawn
from routedtank.primitives.row import Device, draw_row


def pmos_pair(layout, name, device_a, device_b, source, sizes, layout_params, split_wells=True,
              shared_bulk=None, dummy=None):
    """Draw the pair and return it with its subcircuit and manifest.

    device_a and device_b are dictionaries with the drain, gate and bulk nets
    of the two devices, and optionally a source net of their own (else source)
    and a label (else A and B), which names their halves and matched groups.
    Each device is drawn as two halves of w / 2. With split_wells each half
    sits in an n-well of its own, and the two dummies sit in wells of their
    own, so that every coupling well carries the same area and has a well on
    either side. Otherwise every device shares one well on shared_bulk. Every
    terminal of the dummies, and their wells when split, is on dummy, which
    defaults to source.
    """
    w, l, finger_w = sizes["w"], sizes["l"], sizes["finger_w"]
    half_fingers = round(w / 2 / finger_w)
    dummy_fingers = sizes["dummy_fingers"]
    if not split_wells and shared_bulk is None:
        raise ValueError(f"{name}: a shared well needs its bulk net")
    dummy = source if dummy is None else dummy
    if dummy is None:
        raise ValueError(f"{name}: the dummies need a net")
    well_a = device_a["bulk"] if split_wells else shared_bulk
    well_b = device_b["bulk"] if split_wells else shared_bulk
    well_dummy = dummy if split_wells else shared_bulk
    label_a = device_a.get("label", "A")
    label_b = device_b.get("label", "B")
    if label_a == label_b:
        raise ValueError(f"{name}: both devices are labelled {label_a}")

    def half(label, device, well, suffix):
        own_source = device.get("source", source)
        if own_source is None:
            raise ValueError(f"{name}: device {label} has no source net")
        return Device(f"{label}{suffix}", well, w / 2, l, half_fingers,
                      device["drain"], device["gate"], own_source, group=label)

    def dummy_device(suffix, well):
        return Device(f"dummy{suffix}", well, dummy_fingers * finger_w, l, dummy_fingers,
                      dummy, dummy, dummy, role="dummy")

    devices = [
        dummy_device("_left", well_dummy),
        half(label_a, device_a, well_a, "_left"),
        half(label_b, device_b, well_b, "_left"),
        half(label_b, device_b, well_b, "_right"),
        half(label_a, device_a, well_a, "_right"),
        dummy_device("_right", well_dummy),
    ]
    if split_wells:
        wells = [(device.well, [device]) for device in devices]
    else:
        wells = [(shared_bulk, devices)]

    drain_nets = [device_a["drain"], device_b["drain"]]
    gate_nets = [device_a["gate"], device_b["gate"]]
    top = list(dict.fromkeys(drain_nets + gate_nets))
    sources = list(dict.fromkeys(device.source for device in devices if device.role == "device"))
    bulks = list(dict.fromkeys([well_a, well_b]))
    bottom = sources + [net for net in bulks if net not in sources]
    if dummy not in top + bottom:
        bottom.append(dummy)

    cell = layout.create_cell(name)
    manifest, vias = draw_row(cell, wells, top, bottom, layout_params)
    manifest["matched"] = [{"name": name, "kind": "common_centroid", "groups": [label_a, label_b]}]
    manifest["coupling_wells"] = bulks if split_wells else []
    manifest["via2"] = vias

    subckt = Subckt(name, list(dict.fromkeys(top + bottom + ["VSS"])))
    for device in devices:
        netlist.pmos(subckt, device.name, device.drain, device.gate, device.source,
                     device.well, device.w, device.l, device.ng)
    return Drawn(cell, subckt, manifest)
