"""StrongARM latch layout"""

import gdstk

from primitives import box, cuts, even, li_ring, moved, rects, snap, via_stack

LATCH_DEVICES = {
    # nfets with the gate contact on top, pfets with it underneath, so every row's gates face its neighbour
    "latch_n1": ("nfet_01v8", {"w": 1, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "latch_n05": ("nfet_01v8", {"w": 0.5, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "latch_n2": ("nfet_01v8", {"w": 2, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "latch_n3": ("nfet_01v8", {"w": 3, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "latch_nsense": ("nfet_01v8", {"w": 0.42, "l": 0.5, "guard": 0, "topc": 1, "botc": 0}),
    "latch_p1": ("pfet_01v8", {"w": 1, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    "latch_p2": ("pfet_01v8", {"w": 2, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    "latch_p3": ("pfet_01v8", {"w": 3, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    "latch_p4": ("pfet_01v8", {"w": 4, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    "latch_p6": ("pfet_01v8", {"w": 6, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    # the input pair as 2/0.5 units of two 1 um fingers, sources outside and the drain between
    "latch_pair": ("pfet_01v8_lvt", {"w": 1, "l": 0.5, "nf": 2, "guard": 0, "topc": 1, "botc": 0}),
    # the clamp as single 4/0.15 fingers, since the generator alternates short gates' contacts top and bottom
    "latch_clamp": ("nfet_01v8_lvt", {"w": 4, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "latch_cap": ("cap_mim_m3_1", {"w": 4, "l": 4}),
}


def latch(devices):
    """Five rows of devices in their own tap rings with routing channels between them.

    From the bottom: the nfets and pfets of the clock gate, sense buffers, set gate, SR latch and
    output driver in columns that share a gate, then the StrongARM's reset and regeneration nfets,
    its regeneration pfets round the tail switch, and the input pair on top. Each row brings its
    sources and drains out on met1 into the channel on one side and its gates into the channel on
    the other; every channel carries met2 tracks, and met3 spines join a net's tracks across channels.
    The StrongARM rows are mirror images about x = 0, with the integration capacitors at the sides.
    """
    core = gdstk.Cell("latch_core")
    ring_width, margin_x, margin_y = 0.29, 0.5, 0.45
    track, pitch, edge, split = 0.2, 0.6, 0.7, 0.9
    spine_width = 0.4
    supplies = ("vdda", "vssa")

    def anatomy(cell):
        diff = rects(cell, "diff")[0]

        def within(r):
            return r[1] < diff[3] and r[3] > diff[1]
        metal, li = rects(cell, "met1"), rects(cell, "li")
        return {"diff": diff, "strips": sorted(r for r in metal if within(r)), "pads": sorted(r for r in metal if not within(r)),
                "li_strips": sorted(r for r in li if within(r)), "li_pads": sorted(r for r in li if not within(r)),
                "box": cell.bounding_box()}

    def hull(shapes):
        return tuple(snap(extreme(r[k] for r in shapes)) for k, extreme in enumerate((min, min, max, max)))

    def cut(layer, x, y, size):
        box(core, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(x, y):
        """A via between a met1 vertical and a met2 track, with the long enclosure along each."""
        cut("via", x, y, 0.15)
        box(core, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        box(core, "met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(x, y):
        cut("via2", x, y, 0.2)
        box(core, "met2", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        box(core, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(x, y):
        cut("via3", x, y, 0.2)
        box(core, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box(core, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


    # columns of the lower two rows, centred so that the sense buffers' gates sit either side of x = 0
    column = {c: snap((c - 5.5) * 1.5) for c in range(1, 14)}
    pair_pitch = 2.17
    unit = {k: snap((k - 2.5) * pair_pitch) for k in range(6)}
    tail_x = snap(unit[3] - 0.79 + 0.22)

    # rows from the bottom: name, well, side the sources and drains leave on, and devices as
    # (device, centre x, strip nets from left to right, gate net)
    rows = [
        ("digital_n", "p", "down", [
            ("latch_n1", column[1], ["vssa", "mid"], "en"),          # xg2n
            ("latch_n1", column[2], ["mid", "clkn"], "clk"),         # xg1n
            ("latch_n1", column[3], ["vssa", "clkg"], "clkn"),       # xb1n
            ("latch_n3", column[4], ["vssa", "clkb"], "clkg"),       # xb2n
            ("latch_n05", column[5], ["vssa", "bp"], "ap"),          # xun
            ("latch_n05", column[6], ["vssa", "set"], "an"),         # xs4
            ("latch_n05", column[7], ["vssa", "set"], "bp"),         # xs5
            ("latch_n05", column[8], ["vssa", "set"], "rst"),        # xs6
            ("latch_n1", column[9], ["vssa", "qb"], "set"),          # xq7
            ("latch_n1", column[10], ["vssa", "qb"], "qi"),          # xq8
            ("latch_n1", column[11], ["vssa", "qi"], "rst"),         # xq3
            ("latch_n1", column[12], ["vssa", "qi"], "qb"),          # xq4
            ("latch_n1", column[13], ["vssa", "q"], "qb"),           # xon
        ]),
        ("digital_p", "n", "up", [
            ("latch_p1", column[1], ["vdda", "clkn"], "en"),         # xg2p
            ("latch_p1", column[2], ["vdda", "clkn"], "clk"),        # xg1p
            ("latch_p2", column[3], ["vdda", "clkg"], "clkn"),       # xb1p
            ("latch_p6", column[4], ["vdda", "clkb"], "clkg"),       # xb2p
            ("latch_p1", column[5], ["vdda", "bp"], "ap"),           # xup
            ("latch_p3", column[6], ["vdda", "s1"], "an"),           # xs1
            ("latch_p3", column[7], ["s1", "s2"], "bp"),             # xs2
            ("latch_p3", column[8], ["s2", "set"], "rst"),           # xs3
            ("latch_p2", column[9], ["vdda", "q2"], "set"),          # xq5
            ("latch_p2", column[10], ["q2", "qb"], "qi"),            # xq6
            ("latch_p2", column[11], ["vdda", "q1"], "rst"),         # xq1
            ("latch_p2", column[12], ["q1", "qi"], "qb"),            # xq2
            ("latch_p2", column[13], ["vdda", "q"], "qb"),           # xop
        ]),
        ("core_n", "p", "down", [
            ("latch_nsense", -4.8, ["ap", "vssa"], "yp"),            # xsn
            ("latch_n1", -3.3, ["vssa", "xp"], "clkb"),              # xr1
            ("latch_n1", -2.0, ["vssa", "yp"], "clkb"),              # xr3
            # The regeneration nfets sit on the side of their gate net, so that yp and yn share one
            # level above the reset gates' clkb; their drains cross in the channel below instead.
            ("latch_n2", -0.7, ["vssa", "yn"], "yp"),                # xm6
            ("latch_n2", 0.7, ["yp", "vssa"], "yn"),                 # xm5
            ("latch_n1", 2.0, ["yn", "vssa"], "clkb"),               # xr4
            ("latch_n1", 3.3, ["xn", "vssa"], "clkb"),               # xr2
            ("latch_nsense", 4.8, ["vssa", "an"], "yn"),             # xtn
        ]),
        ("core_p", "n", "up", [
            ("latch_p1", -3.1, ["ap", "vdda"], "yp"),                # xsp
            ("latch_p4", -1.6, ["xp", "yp"], "yn"),                  # xm3
            # the tail switch as two mirrored halves whose tail strips lie under the B units' inner strips
            # and their gates joined under them, where the clkb spine comes up to meet them
            ("latch_p1", -tail_x, ["vdda", "tail"], "clkb_bar"),     # xm0a
            ("latch_p1", tail_x, ["tail", "vdda"], "clkb_bar"),      # xm0b
            ("latch_p4", 1.6, ["yn", "xn"], "yp"),                   # xm4
            ("latch_p1", 3.1, ["vdda", "an"], "yn"),                 # xtp
        ]),
        # dummy, A B B A, dummy: the pair shares one centroid
        ("pair", "n", "down", [
            ("latch_pair", unit[0], ["vdda", "vdda", "vdda"], "vdda"),
            ("latch_pair", unit[1], ["tail", "xp", "tail"], "inp"),  # xm1a
            ("latch_pair", unit[2], ["tail", "xn", "tail"], "inn"),  # xm2a
            ("latch_pair", unit[3], ["tail", "xn", "tail"], "inn"),  # xm2b
            ("latch_pair", unit[4], ["tail", "xp", "tail"], "inp"),  # xm1b
            ("latch_pair", unit[5], ["vdda", "vdda", "vdda"], "vdda"),
        ]),
        # the input clamp's diodes, each gate on its own drain
        ("clamp", "p", "down", [
            ("latch_clamp", -4.4, ["inn", "inp"], "inp"),         # xd1a
            ("latch_clamp", -3.2, ["inp", "inn"], "inp"),         # xd1b
            ("latch_clamp", -2.0, ["inn", "inp"], "inp"),         # xd1c
            ("latch_clamp", -0.8, ["inp", "inn"], "inp"),         # xd1d
            ("latch_clamp", 0.8, ["inn", "inp"], "inn"),          # xd2d
            ("latch_clamp", 2.0, ["inp", "inn"], "inn"),          # xd2c
            ("latch_clamp", 3.2, ["inn", "inp"], "inn"),          # xd2b
            ("latch_clamp", 4.4, ["inp", "inn"], "inn"),          # xd2a
        ]),
    ]

    # channels from the bottom, each with the tracks of the row below it, then of the row above,
    # level by level from the bottom; nets on one level must not overlap
    channels = [
        ("ch0", [], [["mid", "clkg", "bp", "qb", "q"], ["clkn", "clkb", "set"], ["qi"]]),
        # the sense outputs on their own level, out to spines beside the StrongARM rows
        ("ch12", [["en", "clk", "clkn", "clkg", "bp", "set", "qi", "qb"], ["ap", "an"], ["rst"]], []),
        ("ch23", [["clkn", "clkb", "s2", "q2", "q1", "q"], ["clkg", "bp", "set"], ["s1", "qb"], ["qi"]],
         [["ap", "an"], ["xp", "xn"], ["yp"], [], ["yn"]]),
        # the reset gates' clkb under yp and yn, which cross nothing there
        ("ch34", [["clkb"], ["yp", "yn"]], [["yp"], [], ["yn"]]),
        # and the tail between xp and xn
        ("ch45", [["ap", "an"], ["xp", "xn"], ["yp", "yn"]], [["xp"], ["tail"], ["xn"]]),
        ("ch5", [["inn"], ["inp"]], [["inn"], ["inp"]]),
        ("ch6", [["inp", "inn"]], []),
    ]
    # met3 spines, one x for each net that crosses channels or leaves the cell
    spines = {"en": column[1], "clk": column[2], "clkn": column[3], "clkg": column[4], "clkb": 0.0,
              "ap": -8.25, "an": 8.25, "bp": column[7], "rst": column[8], "set": column[9],
              "qi": column[10], "qb": column[12], "q": column[13],
              # the StrongARM's spines close in over its rows, to keep the x and y wires short
              "xp": -3.6, "yp": -2.6, "xn": 3.6, "yn": 2.6, "inp": unit[1], "inn": unit[4]}
    # tracks drawn longer than their terminals need, so that the pair's drains and inputs see equal wire
    # The xn track in ch23 runs on past its spine as a trim. Its level in ch45 leaves xn about 0.2 fF
    # lighter than xp, and with the small pair each fF on one x node offsets the latch by 2 to 5 mV.
    stretch = {("ch45", "high", "xn"): unit[1], ("ch5", "low", "inn"): unit[1], ("ch23", "high", "xn"): 5.6}

    # place the rows and the channels between them, bottom up
    y = 1.0
    track_y = {}       # (channel, net) -> track centre
    terminals = []     # (channel, half, net, x0, x1, y end at the device)
    rings = []
    tail_gates = []

    def lay_channel(name, low, high, y0):
        y = y0 + edge
        for half, levels in (("low", low), ("high", high)):
            if not levels:
                continue
            if half == "high" and low:
                y = y - pitch + split
            for level in levels:
                for net in level:
                    track_y[name, half, net] = snap(y)
                y += pitch
        return snap(y - pitch + edge)

    plan = dict((name, (low, high)) for name, low, high in channels)
    order = ["ch0", "digital_n", "ch12", "digital_p", "ch23", "core_n", "ch34", "core_p", "ch45", "pair", "ch5",
             "clamp", "ch6"]
    row_by_name = {row[0]: row for row in rows}
    for index, name in enumerate(order):
        if name.startswith("ch"):
            y = lay_channel(name, *plan[name], y)
            continue
        _, well, side, units = row_by_name[name]
        below, above = order[index - 1], order[index + 1]
        placed = []
        for key, cx, nets, gate in units:
            cell = devices[key]
            shape = anatomy(cell)
            dy = -shape["diff"][1] if side == "down" else -shape["diff"][3]
            placed.append((cell, shape, cx, dy, nets, gate))
        low = min(dy + shape["box"][0][1] for _, shape, _, dy, _, _ in placed)
        high = max(dy + shape["box"][1][1] for _, shape, _, dy, _, _ in placed)
        inner_bottom = snap(y + ring_width)
        shift = snap(inner_bottom + margin_y - low)
        inner_top = snap(high + shift + margin_y)
        left = min(cx + shape["box"][0][0] for _, shape, cx, _, _, _ in placed)
        right = max(cx + shape["box"][1][0] for _, shape, cx, _, _, _ in placed)
        inner = (snap(left - margin_x), inner_bottom, snap(right + margin_x), inner_top)
        outer = li_ring(core, *inner, well, ring_width)
        rings.append((name, well, outer))
        implant = "nsdm" if well == "p" else "psdm"
        layers = [implant] + (["lvtn"] if name in ("pair", "clamp") else [])
        for layer in layers:
            shapes = [moved(r, cx, dy + shift) for cell, _, cx, dy, _, _ in placed for r in rects(cell, layer)]
            box(core, layer, *hull(shapes))
        sd_channel, gate_channel = (below, above) if side == "down" else (above, below)
        sd_half = "high" if side == "down" else "low"
        gate_half = "low" if side == "down" else "high"
        for cell, shape, cx, dy, nets, gate in placed:
            dx, dy = cx, snap(dy + shift)
            core.add(gdstk.Reference(cell, (dx, dy)))
            strips = [moved(r, dx, dy) for r in shape["strips"]]
            li_strips = [moved(r, dx, dy) for r in shape["li_strips"]]
            pads = [moved(r, dx, dy) for r in shape["pads"]]
            li_pads = [moved(r, dx, dy) for r in shape["li_pads"]]
            if len(strips) != len(nets):
                raise ValueError(f"{name}: {len(strips)} strips for nets {nets}")
            for strip, li_strip, net in zip(strips, li_strips, nets):
                if net in supplies:
                    # a supply strip joins the ring on li
                    if side == "down":
                        box(core, "li", li_strip[0], inner[1] - 0.15, li_strip[2], li_strip[1] + 0.05)
                    else:
                        box(core, "li", li_strip[0], li_strip[3] - 0.05, li_strip[2], inner[3] + 0.15)
                else:
                    end = strip[1] if side == "down" else strip[3]
                    terminals.append((sd_channel, sd_half, net, strip[0], strip[2], end))
            bar = hull(pads)
            box(core, "met1", *bar)
            if gate in supplies:
                for pad in li_pads:
                    if side == "down":
                        box(core, "li", pad[0], pad[1], pad[2], inner[3] + 0.15)
                    else:
                        box(core, "li", pad[0], inner[1] - 0.15, pad[2], pad[3])
            elif gate == "clkb_bar":
                tail_gates.append(bar)
            else:
                x = snap((bar[0] + bar[2]) / 2)
                end = bar[3] if side == "down" else bar[1]
                terminals.append((gate_channel, gate_half, gate, snap(x - 0.115), snap(x + 0.115), end))
        y = outer[3]
    top = snap(y + 1.0)

    # The digital columns' gates run straight through the channel between the two lower rows,
    # so their terminals there take one track, whichever side they come from.
    # The tail switch's drain likewise rises through the lower half of its channel onto the tail
    # track, the lowest of the upper half.
    def key(channel, half, net):
        for k in ((channel, half, net), (channel, "low" if half == "high" else "high", net)):
            if k in track_y:
                return k
        raise ValueError(f"no track for {net} in {channel}")

    # extents of the tracks
    extent = {}
    for channel, half, net, x0, x1, _ in terminals:
        k = key(channel, half, net)
        centre = (x0 + x1) / 2
        lo, hi = extent.get(k, (centre, centre))
        extent[k] = (min(lo, centre), max(hi, centre))
    for k in track_y:
        channel, half, net = k
        if k not in extent:
            extent[k] = (spines[net], spines[net])
        lo, hi = extent[k]
        if net in spines:
            lo, hi = min(lo, spines[net]), max(hi, spines[net])
        if k in stretch:
            lo, hi = min(lo, stretch[k]), max(hi, stretch[k])
        extent[k] = (snap(lo - 0.2), snap(hi + 0.2))

    # no two tracks on one level may touch
    levels = {}
    for (channel, half, net), y0 in track_y.items():
        levels.setdefault((channel, y0), []).append((extent[channel, half, net], net))
    for (channel, y0), spans in levels.items():
        spans.sort()
        for (a, net_a), (b, net_b) in zip(spans, spans[1:]):
            if b[0] - a[1] < 0.3:
                raise ValueError(f"tracks {net_a} and {net_b} touch in {channel} at {y0}")

    # draw the tracks, the verticals to them and their vias
    for (channel, half, net), y0 in track_y.items():
        lo, hi = extent[channel, half, net]
        box(core, "met2", lo, y0 - track / 2, hi, y0 + track / 2)
    for channel, half, net, x0, x1, end in terminals:
        y0 = track_y[key(channel, half, net)]
        x = snap((x0 + x1) / 2)
        if end > y0:
            box(core, "met1", x0, y0 - 0.16, x1, end + 0.05)
        else:
            box(core, "met1", x0, end - 0.05, x1, y0 + 0.16)
        via1(x, y0)

    tail_y = track_y["ch45", "high", "tail"]

    # spines: met3 from a net's lowest track to its highest, with vias onto each
    ports = {}
    reach = {}
    for (channel, half, net), y0 in track_y.items():
        if net in spines:
            lo, hi = reach.get(net, (y0, y0))
            reach[net] = (min(lo, y0), max(hi, y0))
            via2(spines[net], y0)
    # the tail switch's gates, joined on met1, take the clkb spine up through the channel below them
    joined = hull(tail_gates)
    box(core, "met1", *joined)
    tail_gate_y = snap((joined[1] + joined[3]) / 2)
    via1(0.0, tail_gate_y)
    via2(0.0, tail_gate_y)
    reach["clkb"] = (reach["clkb"][0], tail_gate_y)

    # both capacitors sit level with the tail track, so the xp and xn spines reach up to it
    cap_y = tail_y
    for net in ("xp", "xn"):
        reach[net] = (min(reach[net][0], cap_y), max(reach[net][1], cap_y))
    for net in ("en", "clk", "rst", "q"):
        reach[net] = (0.0, reach[net][1])
        x = spines[net]
        ports[net] = ("met3", (snap(x - spine_width / 2), 0.0, snap(x + spine_width / 2), 1.0))
    for net in ("inp", "inn"):
        reach[net] = (reach[net][0], top)
        x = spines[net]
        ports[net] = ("met3", (snap(x - spine_width / 2), snap(top - 1.0), snap(x + spine_width / 2), top))
    for net, (lo, hi) in reach.items():
        if hi > lo or net in ports:
            x = spines[net]
            box(core, "met3", x - spine_width / 2, lo - 0.2 if lo > 0 else 0.0, x + spine_width / 2,
                hi + 0.2 if hi < top else top)

    # supply straps down both sides: vssa inside on the left and outside on the right, vdda the other way
    reach_x = max(max(abs(outer[0]), abs(outer[2])) for _, _, outer in rings)
    reach_x = max(reach_x, max(abs(x) for x in spines.values()) + spine_width / 2)
    inside, outside = snap(reach_x + 1.2), snap(reach_x + 2.6)
    strap = 0.8
    straps = {("vssa", -1): -inside, ("vdda", -1): -outside, ("vdda", 1): inside, ("vssa", 1): outside}
    strap_top = rings[-1][2][3]
    for (net, side), x in straps.items():
        box(core, "met1", x - strap / 2, 0.0, x + strap / 2, strap_top)
    ports["vssa"] = ("met1", (snap(-inside - strap / 2), 0.0, snap(-inside + strap / 2), 1.0))
    ports["vdda"] = ("met1", (snap(inside - strap / 2), 0.0, snap(inside + strap / 2), 1.0))

    # Each ring meets the strap of its net on both sides: on met1 where that strap is the inner one,
    # and on a met2 jumper over the inner strap where it is the outer one.
    for name, well, outer in rings:
        net = "vssa" if well == "p" else "vdda"
        yc = snap((outer[1] + outer[3]) / 2)
        y0, y1 = snap(yc - 0.4), snap(yc + 0.4)
        for side in (-1, 1):
            x = straps[net, side]
            side_box = (outer[0], y0, outer[0] + ring_width, y1) if side < 0 else (outer[2] - ring_width, y0, outer[2], y1)
            cuts(core, "mcon", *even(side_box[0], side_box[1] + 0.06, side_box[2], side_box[3] - 0.06))
            box(core, "met1", *side_box)
            if abs(x) == inside:
                box(core, "met1", min(x, side_box[0]), y0, max(x, side_box[2]), y1)
            else:
                hop = snap(side_box[0] - 0.3) if side < 0 else snap(side_box[2] + 0.3)
                box(core, "met1", min(hop, side_box[0]), y0, max(hop, side_box[2]), y1)
                via1(hop, yc)
                via1(x, yc)
                box(core, "met2", min(hop, x) - 0.16, yc - 0.15, max(hop, x) + 0.16, yc + 0.15)

    # integration capacitors, mirror images outside the straps: the top plate (xp, xn) faces the
    # core and meets its spine on met4, the bottom plate leaves on the outer met4 strip for vssa
    cap = devices["latch_cap"]
    plate = sorted(rects(cap, "met4"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))[-1]
    bottom_strip = sorted(rects(cap, "met4"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))[0]
    (cap_left, cap_bottom), (cap_right, cap_top) = cap.bounding_box()
    for net, side in (("xp", -1), ("xn", 1)):
        yc = cap_y
        inner_edge = snap(outside + strap / 2 + 2.0)
        # origin so that the cell's left edge (or mirrored right edge) sits at inner_edge from the centre
        if side > 0:
            origin = (snap(inner_edge - cap_left), yc)
            core.add(gdstk.Reference(cap, origin))
            top_plate = moved(plate, *origin)
            strip_rect = moved(bottom_strip, *origin)
        else:
            origin = (snap(-inner_edge + cap_left), yc)
            core.add(gdstk.Reference(cap, origin, rotation=3.141592653589793, x_reflection=True))
            top_plate = (snap(origin[0] - plate[2]), snap(yc + plate[1]), snap(origin[0] - plate[0]), snap(yc + plate[3]))
            strip_rect = (snap(origin[0] - bottom_strip[2]), snap(yc + bottom_strip[1]),
                          snap(origin[0] - bottom_strip[0]), snap(yc + bottom_strip[3]))
        x = spines[net]
        near = top_plate[0] if side > 0 else top_plate[2]
        box(core, "met4", min(x, near) - 0.2, yc - 0.25, max(x, near) + 0.2, yc + 0.25)
        via3(x, yc)
        # bottom plate: down the outer strip, under the capacitor and onto the vssa strap
        # The stack onto the strap must keep clear of the ring jumpers, which cross the straps at
        # the middle of each row on met2.
        low = snap(yc + cap_bottom - 2.0)
        while any(abs(low - (outer[1] + outer[3]) / 2) < 1.0 for _, _, outer in rings):
            low = snap(low - 0.5)
        box(core, "met4", strip_rect[0], low - 0.3, strip_rect[2], strip_rect[1] + 0.1)
        target = straps["vssa", side]
        box(core, "met4", min(target, strip_rect[0]) - 0.3, low - 0.3, max(target, strip_rect[2]) + 0.3, low + 0.3)
        via_stack(core, target - 0.3, low - 0.3, target + 0.3, low + 0.3, "met1", "met4")
    return core, ports
