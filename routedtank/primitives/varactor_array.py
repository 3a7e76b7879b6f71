"""A MOS varactor: sg13_lv_pmos instances with drain and source tied, in one ringed n-well."""

from routedtank import netlist
from routedtank.netlist import Subckt
from routedtank.primitives.draw import Drawn
from routedtank.primitives.row import Device, draw_row


def varactor_array(layout, name, gate, channel, well, sizes, layout_params):
    """Draw sizes['instances'] devices of sizes['fingers'] fingers each.

    The array is drawn and netlisted as separate instances because the kit
    draws its width and length mismatch once per instance, so the spread of
    the capacitance falls with the number of instances.
    """
    count = sizes["instances"]
    fingers = sizes["fingers"]
    width = fingers * sizes["finger_w"]
    devices = [Device(f"var{k}", well, width, sizes["l"], fingers, channel, gate, channel, group=name)
               for k in range(count)]

    cell = layout.create_cell(name)
    manifest, vias = draw_row(cell, [(well, devices)], [gate], [channel, well], layout_params)
    manifest["coupling_wells"] = [well]
    manifest["via2"] = vias

    subckt = Subckt(name, [gate, channel, well, "VSS"])
    for device in devices:
        netlist.pmos(subckt, device.name, device.drain, device.gate, device.source,
                     device.well, device.w, device.l, device.ng)
    return Drawn(cell, subckt, manifest)
