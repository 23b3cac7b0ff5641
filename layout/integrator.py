"""Integrator assembly"""

import gdstk

from primitives import box, label, moved, place, size, snap, via_stack


def integrator(blocks):
    """The array above one row of switches, string and op-amp, with vg and vint between them.

    vg reaches the array's met4 bar by short risers from the top of the row, and every control line
    leaves its switch at the bottom and runs straight down to the lower edge.
    """
    top = gdstk.Cell("integrator")
    (amp, amp_ports), (string, string_ports) = blocks["opamp"], blocks["rstring"]
    (array, array_ports), (switch, switch_ports) = blocks["cint"], blocks["tgate"]
    trim, trim_ports = blocks["ctrim"]
    gap, pad, bus = 2.0, 1.2, 1.5

    # row of blocks, tops level with the string's top
    row_top = size(string)[1]
    switch_height = size(switch)[1]
    x = 0.0
    placed = {}
    for name, cell, ports, space in (("sw_in", switch, switch_ports, gap), ("sw_ref", switch, switch_ports, gap),
                                     ("sw_az", switch, switch_ports, 3.0), ("string", string, string_ports, 2.0), ("sw_tap", switch, switch_ports, gap),
                                     ("sw_rst", switch, switch_ports, 3.0), ("amp", amp, amp_ports, 0.0)):
        width, height = size(cell)
        offset = place(top, cell, x, row_top - height)
        placed[name] = {port: (layer, moved(rect, *offset)) for port, (layer, rect) in ports.items()}
        placed[name]["box"] = (snap(x), snap(row_top - height), snap(x + width), row_top)
        x += width + space
    floor = min(block["box"][1] for block in placed.values()) - 4.0

    # array above, its vg bar on met4 over its vint bar on met3
    array_bottom = snap(row_top + 3.0)
    offset = place(top, array, 0.0, array_bottom)
    vg_bar = moved(array_ports["vg"][1], *offset)[1:4:2]
    vint_bar = moved(array_ports["vint"][1], *offset)[1:4:2]

    def rect(block, port):
        return placed[block][port][1]

    def riser_to_bar(x0, y0, x1, y1, bar, metal):
        """Stack up from a met2 pad and run on the bar's metal up into it."""
        via_stack(top, x0, y0, x1, y1, "met2", metal)
        box(top, metal, x0, y0, x1, (bar[0] + bar[1]) / 2)

    # nin: the input and reference switch outputs and the string's top, joined over the row
    nin_bus = (row_top + 0.6, row_top + 1.6)
    ends = [rect("sw_in", "b"), rect("sw_ref", "b"), rect("sw_az", "b"), rect("string", "nin")]
    for end in ends:
        box(top, "met2", end[0], end[1], end[2], nin_bus[1])
    box(top, "met2", ends[0][0], nin_bus[0], ends[-1][2], nin_bus[1])

    # tap: down the string's left side, under it on met3, and up to the tap switch
    tap, entry = rect("string", "tap"), rect("sw_tap", "a")
    lane = (snap(placed["string"]["box"][2] + 0.6), snap(placed["string"]["box"][2] + 1.6))
    under = (snap(placed["string"]["box"][1] - 2.0), snap(placed["string"]["box"][1] - 1.0))
    via_stack(top, *tap, "met2", "met3")
    box(top, "met3", tap[0], under[0], tap[2], tap[3])
    box(top, "met3", tap[0], under[0], lane[1], under[1])
    box(top, "met3", lane[0], under[0], lane[1], entry[3])
    via_stack(top, *entry, "met2", "met3")
    box(top, "met3", lane[0], entry[1], entry[2], entry[3])

    # vg: the string's end, the tap and reset switches and the op-amp input, each straight up to met4
    joined = (rect("sw_tap", "b")[0], rect("sw_rst", "a")[1], rect("sw_rst", "a")[2], rect("sw_rst", "a")[3])
    box(top, "met2", *joined)
    amp_input = placed["amp"]["inn"]
    via_stack(top, *amp_input[1], amp_input[0], "met2")
    for start in (rect("string", "vg"), joined, amp_input[1]):
        riser_to_bar(*start, vg_bar, "met4")

    # vint: the reset switch's far side up to the met3 bar
    riser_to_bar(*rect("sw_rst", "b"), vint_bar, "met3")

    # trim right of the op-amp, its vg bar on the array's and its plates 1.2 um under the vint bar
    trim_left = snap(placed["amp"]["box"][2] + 1.5)
    trim_offset = place(top, trim, trim_left, vg_bar[0] - 0.6 - (size(trim)[1] - 1.2))
    trim_at = {port: (layer, moved(rect, *trim_offset)) for port, (layer, rect) in trim_ports.items()}

    # agnd: the op-amp input to the auto-zero switch under the row's top, and to the trim over it
    inp = placed["amp"]["inp"][1]
    agnd_low = (snap(rect("sw_in", "a")[1] - 2.7), snap(rect("sw_in", "a")[1] - 1.7))
    agnd_high = (snap(row_top + 0.6), snap(row_top + 1.6))
    entry = rect("sw_az", "a")
    box(top, "met2", entry[0], agnd_low[0], entry[2], entry[3])
    box(top, "met2", entry[0], agnd_low[0], inp[2], agnd_low[1])
    via_stack(top, inp[0], agnd_low[0], inp[2], agnd_low[1], "met2", "met3")
    box(top, "met3", inp[0], inp[1], inp[2], agnd_high[1])
    via_stack(top, inp[0], agnd_high[0], inp[2], agnd_high[1], "met2", "met3")
    line = trim_at["agnd"][1]
    box(top, "met2", inp[0], agnd_high[0], line[2], agnd_high[1])
    box(top, "met2", line[0], line[1], line[2], agnd_high[1])

    # vrefn: the reference switch's far side over the nin bus on met3, then on met1 to the trim
    entry = rect("sw_ref", "a")
    vrefn_high = (snap(row_top + 1.9), snap(row_top + 2.5))
    via_stack(top, *entry, "met2", "met3")
    box(top, "met3", entry[0], entry[1], entry[2], vrefn_high[1])
    via_stack(top, entry[0], vrefn_high[0], entry[2], vrefn_high[1], "met1", "met3")
    line = trim_at["vrefn"][1]
    lane = (snap(trim_left + 2.5), snap(trim_left + 3.3))
    box(top, "met1", entry[0], vrefn_high[0], lane[1], vrefn_high[1])
    box(top, "met1", lane[0], line[1], lane[1], vrefn_high[1])
    via_stack(top, lane[0], line[1], lane[1], line[3], "met1", "met2")

    # supplies: a met1 vssa bus along the lower edge with a met2 vdda bus below it
    right = snap(trim_left + size(trim)[0])
    vssa_bus = (floor, floor + bus)
    vdda_bus = (snap(floor - bus - 0.6), snap(floor - 0.6))
    box(top, "met1", -4.0, vssa_bus[0], right, vssa_bus[1])
    box(top, "met2", -4.0, vdda_bus[0], right, vdda_bus[1])
    for first, second, side in (("sw_in", "sw_az", -1), ("sw_tap", "sw_rst", 1)):
        vss, vdd = rect(first, "vss"), rect(first, "vdd")
        end = rect(second, "vss")[2]
        if side < 0:
            vss_strap, vdd_strap = (vss[0] - 4.0, vss[0] - 3.0), (vss[0] - 2.0, vss[0] - 1.0)
        else:
            vss_strap, vdd_strap = (end + 1.0, end + 2.0), (end + 0.0, end + 0.6)
        box(top, "met1", min(vss[0], vss_strap[0]), vss[1], max(end, vss_strap[1]), vss[3])
        box(top, "met2", min(vdd[0], vdd_strap[0]), vdd[1], max(end, vdd_strap[1]), vdd[3])
        box(top, "met1", vss_strap[0], vssa_bus[0], vss_strap[1], vss[3])
        box(top, "met2", vdd_strap[0], vdda_bus[0], vdd_strap[1], vdd[3])
    strap = rect("string", "vssa")
    box(top, "met1", strap[0], vssa_bus[0], strap[2], strap[3])
    strap = trim_at["vssa"][1]
    box(top, "met1", strap[0], vssa_bus[0], strap[2], strap[3])

    # The op-amp brings both supplies out on met2, so vssa drops onto its bus through a via.
    layer, supply = placed["amp"]["vssa"]
    box(top, layer, supply[0], vssa_bus[0], supply[2], supply[3])
    via_stack(top, supply[0], vssa_bus[0], supply[2], vssa_bus[1], "met1", layer)
    layer, supply = placed["amp"]["vdda"]
    box(top, layer, supply[0], vdda_bus[0], supply[2], supply[3])
    if layer != "met2":
        raise ValueError("the op-amp's vdda must leave on met2")

    # controls straight down to the lower edge
    edge = snap(vdda_bus[0] - 3.0)
    ports = {"vssa": ("met1", (-4.0, vssa_bus[0], -2.0, vssa_bus[1])), "vdda": ("met2", (right - 2.0, vdda_bus[0], right, vdda_bus[1]))}
    for block, name in (("sw_in", "phi_in"), ("sw_ref", "phi_ref"), ("sw_az", "phi_az"), ("sw_tap", "sel64"),
                        ("sw_rst", "phi_rst")):
        control = rect(block, "ctl")
        box(top, "met3", control[0], edge, control[2], control[3])
        ports[name] = ("met3", (control[0], edge, control[2], edge + pad))
    for bit in range(6):
        control = trim_at[f"trim_plate{bit}"][1]
        box(top, "met3", control[0], edge, control[2], control[3])
        ports[f"trim_plate{bit}"] = ("met3", (control[0], edge, control[2], edge + pad))

    # remaining ports where they lie
    ports.update(vin=placed["sw_in"]["a"], vrefn=placed["sw_ref"]["a"], agnd=placed["amp"]["inp"],
                 vamp=placed["amp"]["out"], ib=placed["amp"]["ib"], vint=("met3", moved(array_ports["vint"][1], *offset)),
                 vg=("met4", moved(array_ports["vg"][1], *offset)))
    for port, (layer, (x0, y0, x1, y1)) in ports.items():
        label(top, port, layer, (x0 + x1) / 2, (y0 + y1) / 2)
    return top, ports
