"""Analog macro assembly"""

import gdstk

from primitives import box, label, moved, place, size, snap, via_stack


def macro(blocks):
    """The integrator with the comparator on its right and the reference beside the op-amp.

    vg and vint leave the array's bars at their right end, side by side, for the preamplifier's inputs.
    Every control, the clock and cmp run straight down to the lower edge on met3, across the supply
    rails, and the analog inputs leave on the left edge.
    """
    top = gdstk.Cell("dsadc")
    integ, integ_ports = blocks["integrator"]
    (pre, pre_ports), (lat, lat_ports), (ref, ref_ports) = (blocks[name] for name in ("preamp", "latch", "bias"))
    top.add(gdstk.Reference(integ))
    (integ_left, integ_bottom), (integ_right, integ_top) = integ.bounding_box()
    rail, pad, space = 3.0, 1.2, 6.0
    pins = {}

    def at(ports, offset, name):
        return moved(ports[name][1], *offset)

    # preamplifier right of the array, its inputs level with the bars
    bar = integ_ports["vint"][1][1], integ_ports["vint"][1][3]
    pre_width, pre_height = size(pre)
    pre_top = snap(bar[0] - 1.9)
    pre_offset = place(top, pre, integ_right + space, pre_top - pre_height)
    inp, inn = at(pre_ports, pre_offset, "inp"), at(pre_ports, pre_offset, "inn")

    # vint on met3 and vg on met4 from the bars' right ends
    box(top, "met3", integ_right, bar[0], inp[2], bar[1])
    box(top, "met3", inp[0], inp[1], inp[2], bar[1])
    box(top, "met4", integ_right, bar[0], inn[2], bar[1])
    via_stack(top, inn[0], bar[0], inn[2], bar[1], "met3", "met4")
    box(top, "met3", inn[0], inn[1], inn[2], bar[1])

    # op-amp output up into the vint bar
    vamp = integ_ports["vamp"][1]
    box(top, "met3", vamp[0], vamp[1], vamp[2], bar[0] + 0.6)

    # latch under the preamplifier, centred between its outputs
    outp, outn = at(pre_ports, pre_offset, "outp"), at(pre_ports, pre_offset, "outn")
    pre_bottom = snap(pre_top - pre_height)
    lat_height = size(lat)[1]
    (lat_left, lat_low), _ = lat.bounding_box()
    inputs_middle = (sum(lat_ports["inp"][1][::2]) + sum(lat_ports["inn"][1][::2])) / 4
    lat_x = snap((outp[0] + outp[2] + outn[0] + outn[2]) / 4 - inputs_middle)
    lat_offset = place(top, lat, lat_x + lat_left, pre_bottom - space - 2.0 - lat_height)

    # outp to inp and outn to inn through the channel between them, mirror images
    channel = (snap(pre_bottom - space / 2 - 1.5), snap(pre_bottom - space / 2 - 0.5))
    for source, sink in ((outp, at(lat_ports, lat_offset, "inp")), (outn, at(lat_ports, lat_offset, "inn"))):
        box(top, "met3", source[0], channel[0], source[2], source[3])
        box(top, "met3", min(source[0], sink[0]), channel[0], max(source[2], sink[2]), channel[1])
        box(top, "met3", sink[0], sink[1], sink[2], channel[1])

    # reference under the op-amp, its op-amp output under the op-amp's bias input
    amp_ib = integ_ports["ib"][1]
    ref_height = size(ref)[1]
    (ref_left, ref_low), _ = ref.bounding_box()
    ref_ib = ref_ports["ib_opamp"][1]
    ref_x = snap((amp_ib[0] + amp_ib[2]) / 2 - (ref_ib[0] + ref_ib[2]) / 2)
    ref_offset = place(top, ref, ref_x + ref_left, integ_bottom - 5.0 - ref_height)

    # ib_opamp straight up on met3 across the integrator's supply buses
    source = at(ref_ports, ref_offset, "ib_opamp")
    middle = snap((source[0] + source[2]) / 2)
    via_stack(top, middle - 0.5, source[3] - 1.0, middle + 0.5, source[3], "met2", "met3")
    via_stack(top, middle - 0.5, amp_ib[1], middle + 0.5, amp_ib[3], "met2", "met3")
    box(top, "met3", middle - 0.5, source[3] - 1.0, middle + 0.5, amp_ib[3])

    # ib_preamp under the integrator, up its right side and into the preamplifier's left edge
    source = at(ref_ports, ref_offset, "ib_preamp")
    sink = at(pre_ports, pre_offset, "ib")
    middle = snap((source[0] + source[2]) / 2)
    lane = (snap(integ_bottom - 3.0), snap(integ_bottom - 2.0))
    riser = (snap(integ_right + 1.5), snap(integ_right + 2.5))
    via_stack(top, middle - 0.5, source[3] - 1.0, middle + 0.5, source[3], "met2", "met3")
    box(top, "met3", middle - 0.5, source[3] - 1.0, middle + 0.5, lane[1])

    # The lane crosses the trim controls, so it runs on met4 between two via stacks.
    via_stack(top, middle - 0.5, lane[0], middle + 0.5, lane[1], "met3", "met4")
    box(top, "met4", middle - 0.5, lane[0], riser[1], lane[1])
    via_stack(top, riser[0], lane[0], riser[1], lane[1], "met3", "met4")
    box(top, "met3", riser[0], lane[0], riser[1], sink[3])
    via_stack(top, riser[0], sink[1], riser[1], sink[3], "met2", "met3")
    box(top, "met2", riser[0], sink[1], sink[2], sink[3])

    # supply rails along the lower edge, vssa on met1 above vdda on met2
    edge_low = snap(min(lat_offset[1] + lat_low, ref_offset[1] + ref_low) - 14.0)
    edge_left, edge_right = snap(integ_left - 6.0), snap(pre_offset[0] + pre_width + 6.0)
    vssa_rail = (snap(edge_low + 8.0), snap(edge_low + 8.0 + rail))
    vdda_rail = (snap(edge_low + 4.0), snap(edge_low + 4.0 + rail))
    box(top, "met1", edge_left, vssa_rail[0], edge_right, vssa_rail[1])
    box(top, "met2", edge_left, vdda_rail[0], edge_right, vdda_rail[1])
    pins["vssa"] = ("met1", (edge_left, vssa_rail[0], edge_left + pad, vssa_rail[1]))
    pins["vdda"] = ("met2", (edge_left, vdda_rail[0], edge_left + pad, vdda_rail[1]))

    def drop(rect, layer):
        """Run a supply strip straight down onto its rail, through a via where it changes metal."""
        x0, _, x1, y1 = rect
        if layer == "met1":
            box(top, "met1", x0, vssa_rail[0], x1, y1)
        elif layer == "met2":
            box(top, "met2", x0, vdda_rail[0], x1, y1)
        else:
            box(top, layer, x0, vssa_rail[0], x1, y1)
            via_stack(top, x0, vssa_rail[0], x1, vssa_rail[1], "met1", layer)

    # integrator: vssa from the left end of its bus, vdda from the right end of its bus
    drop(integ_ports["vssa"][1], "met1")
    drop(integ_ports["vdda"][1], "met2")

    # reference: vdda up onto the integrator's vdda bus, vssa down onto the rail
    supply = at(ref_ports, ref_offset, "vdda")
    bus = integ_ports["vdda"][1]
    box(top, "met1", supply[0], supply[1], supply[2], bus[3])
    via_stack(top, supply[0], bus[1], supply[2], bus[3], "met1", "met2")
    drop(at(ref_ports, ref_offset, "vssa"), "met1")

    # preamplifier: vdda from its right edge on met2 down past the latch, vssa on met3
    supply = at(pre_ports, pre_offset, "vdda")
    strap = (snap(pre_offset[0] + pre_width + 2.0), snap(pre_offset[0] + pre_width + 4.0))
    via_stack(top, supply[2] - 1.2, supply[1], supply[2], supply[3], "met1", "met2")
    box(top, "met2", supply[2] - 1.2, supply[1], strap[1], supply[3])
    drop((strap[0], 0, strap[1], supply[3]), "met2")
    drop(at(pre_ports, pre_offset, "vssa"), "met3")

    # latch: vssa down onto its rail, vdda across it onto the vdda rail on met2
    drop(at(lat_ports, lat_offset, "vssa"), "met1")
    supply = at(lat_ports, lat_offset, "vdda")
    landing = (snap(vssa_rail[1] + 0.6), snap(vssa_rail[1] + 1.6))
    box(top, "met1", supply[0], landing[0], supply[2], supply[3])
    via_stack(top, supply[0], landing[0], supply[2], landing[1], "met1", "met2")
    drop((supply[0], 0, supply[2], landing[1]), "met2")

    # controls and the latch's clock, enable and output straight down to the lower edge
    for name in ("phi_in", "phi_ref", "phi_az", "sel64", "phi_rst", *(f"trim_plate{bit}" for bit in range(6))):
        x0, _, x1, y1 = integ_ports[name][1]
        box(top, "met3", x0, edge_low, x1, y1)
        pins[name] = ("met3", (x0, edge_low, x1, edge_low + pad))
    for name, pin in (("clk", "clk"), ("en", "cmp_en"), ("q", "cmp")):
        x0, y0, x1, _ = at(lat_ports, lat_offset, name)
        box(top, "met3", x0, edge_low, x1, y0 + 0.5)
        pins[pin] = ("met3", (x0, edge_low, x1, edge_low + pad))

    # latch reset joined to phi_rst by a met4 link under the rails
    link = (snap(edge_low + 1.8), snap(edge_low + 2.8))
    reset = at(lat_ports, lat_offset, "rst")
    middle = snap((reset[0] + reset[2]) / 2)
    box(top, "met3", reset[0], link[0], reset[2], reset[1] + 0.5)
    via_stack(top, middle - 0.5, link[0], middle + 0.5, link[1], "met3", "met4")
    control = integ_ports["phi_rst"][1]
    via_stack(top, control[0], link[0], control[2], link[1], "met3", "met4")
    box(top, "met4", control[0], link[0], middle + 0.5, link[1])

    # sel64 and phi_ref to the preamplifier's band-limit switches: met4 lanes over the two rails, then up
    # on met3 between the integrator and the preamplifier, and into its left edge on met2
    lanes = {"phi_ref": (snap(vdda_rail[0] + 0.6), snap(vdda_rail[0] + 1.4)),
             "sel64": (snap(vssa_rail[0] + 0.6), snap(vssa_rail[0] + 1.4))}
    risers = {"sel64": (snap(integ_right + 3.0), snap(integ_right + 3.8)),
              "phi_ref": (snap(integ_right + 4.4), snap(integ_right + 5.2))}
    for name, lane in lanes.items():
        control, riser = integ_ports[name][1], risers[name]
        sink = at(pre_ports, pre_offset, name)
        via_stack(top, control[0], lane[0], control[2], lane[1], "met3", "met4")
        box(top, "met4", control[0], lane[0], riser[1], lane[1])
        via_stack(top, riser[0], lane[0], riser[1], lane[1], "met3", "met4")
        box(top, "met3", riser[0], lane[0], riser[1], sink[3])
        via_stack(top, riser[0], sink[1], riser[1], sink[3], "met2", "met3")
        box(top, "met2", riser[0], sink[1], sink[2], sink[3])

    # analog inputs out to the left edge: vin on met2, vrefn on met3, agnd on met2 below them
    x0, y0, x1, y1 = integ_ports["vin"][1]
    box(top, "met2", edge_left, y0, x1, y1)
    pins["vin"] = ("met2", (edge_left, y0, edge_left + pad, y1))
    x0, y0, x1, y1 = integ_ports["vrefn"][1]
    via_stack(top, x0, y0, x1, y1, "met2", "met3")
    box(top, "met3", edge_left, y0, x1, y1)
    pins["vrefn"] = ("met3", (edge_left, y0, edge_left + pad, y1))
    x0, _, x1, _ = integ_ports["agnd"][1]
    level = (snap(integ_ports["vin"][1][1] - 2.7), snap(integ_ports["vin"][1][1] - 1.7))
    via_stack(top, x0, level[0], x1, level[1], "met2", "met3")
    box(top, "met2", edge_left, level[0], x1, level[1])
    pins["agnd"] = ("met2", (edge_left, level[0], edge_left + pad, level[1]))

    # outline and pin labels
    box(top, "boundary", edge_left, edge_low, edge_right, snap(integ_top + 1.0))
    for name, (layer, (x0, y0, x1, y1)) in pins.items():
        label(top, name, layer, (x0 + x1) / 2, (y0 + y1) / 2)
    return top
