"""Preamplifier layout"""

import gdstk

from primitives import GRID, box, cuts, moved, place, rects, ring, snap, via_stack

PREAMP_DEVICES = {
    "preamp_pair": ("nfet_01v8_lvt", {"w": 15, "l": 0.5, "nf": 4, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_tail": ("nfet_01v8", {"w": 4, "l": 2, "nf": 12, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_diode": ("nfet_01v8", {"w": 4, "l": 2, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_load": ("pfet_01v8_lvt", {"w": 16, "l": 2, "nf": 2, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_res": ("res_high_po_0p69", {"l": 55, "nx": 10, "guard": 0}),
    "preamp_cap": ("cap_mim_m3_1", {"w": 22.25, "l": 22.25}),
}


def preamp(devices):
    """Capacitors and resistors at the bottom, then the loads, the tail and the pair, with met3 trunks at the sides."""
    core = gdstk.Cell("preamp_core")
    pair, tail, diode, load = (devices[f"preamp_{name}"] for name in ("pair", "tail", "diode", "load"))
    res, cap = devices["preamp_res"], devices["preamp_cap"]
    track, space = 1.0, 0.8
    ring_width = 0.5

    # Cut arrays are centred on the 5 nm grid, so a box whose edges sum to an odd number of grid steps
    # gets unevenly spaced cuts. Every box that carries cuts is trimmed to an even sum first.
    def even(x0, y0, x1, y1):
        if round((x0 + x1) / GRID) % 2:
            x1 = snap(x1 - GRID)
        if round((y0 + y1) / GRID) % 2:
            y1 = snap(y1 - GRID)
        return x0, y0, x1, y1

    def stack(x0, y0, x1, y1, bottom, top):
        via_stack(core, *even(x0, y0, x1, y1), bottom, top)

    def tap_ring(x0, y0, x1, y1, well):
        return ring(core, *even(x0, y0, x1, y1), well, width=ring_width)

    def hull(shapes):
        return tuple(extreme(r[k] for r in shapes) for k, extreme in enumerate((min, min, max, max)))

    def mirrored(rect, x, y, flip):
        y0, y1 = sorted((y + flip * rect[1], y + flip * rect[3]))
        return (snap(x + rect[0]), snap(y0), snap(x + rect[2]), snap(y1))

    # measure the pair unit
    pair_diff, pair_box = rects(pair, "diff")[0], pair.bounding_box()
    pair_strips = [r for r in rects(pair, "met1") if r[3] - r[1] > 2]
    pair_gates = [r for r in rects(pair, "met1") if r[3] - r[1] <= 2]
    pair_pitch = snap(pair_diff[2] - pair_diff[0] + 0.27)
    pair_gate_top = max(r[3] for r in pair_gates)

    # set out the pair ring and the side trunks
    slots = 18
    pair_span = (slots - 1) * pair_pitch + pair_box[1][0] - pair_box[0][0]
    pair_left = 2 * (track + space) + space
    pair_right = snap(pair_left + pair_span + 2 * (0.4 + ring_width))
    inp_x = (space / 2, space / 2 + track)
    outp_x = (inp_x[1] + space, inp_x[1] + space + track)
    outn_x = (pair_right + space, pair_right + space + track)
    inn_x = (outn_x[1] + space, outn_x[1] + space + track)
    center = snap((pair_left + pair_right) / 2)

    # place the capacitor units, outn at upper left and lower right
    cap_met3 = rects(cap, "met3")[0]
    cap_met4 = sorted(rects(cap, "met4"), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    plate, strip = cap_met4[1], cap_met4[0]
    cap_width, cap_height = cap_met3[2] - cap_met3[0], cap_met3[3] - cap_met3[1]
    pad_height = 1.2
    bottom_channel = (pad_height + 0.4, pad_height + 0.4 + track + 0.2)
    row_pitch = snap(strip[3] - strip[1] + 2 * 0.4 + track + 0.2)
    columns = (snap(outp_x[1] + 1.4), snap(outn_x[0] - 1.4 - cap_width))
    rows = (snap(bottom_channel[1] + 0.6), snap(bottom_channel[1] + 0.6 + row_pitch))
    units = {}
    for column, x in enumerate(columns):
        for row, y in enumerate(rows):
            units[column, row] = place(core, cap, x, y)
    top_channel = (snap(rows[1] + cap_height + 0.6), snap(rows[1] + cap_height + 0.6 + track + 0.2))
    middle_floor = snap(rows[0] + cap_height / 2 + strip[3] + 0.4)
    middle_channel = (middle_floor, snap(middle_floor + track + 0.2))

    # join the outp plates through the top and bottom channels
    box(core, "met4", outp_x[0], 0, outp_x[1], top_channel[1])
    upper_right, lower_left = moved(plate, *units[1, 1]), moved(plate, *units[0, 0])
    stub = 3.0
    box(core, "met4", outp_x[0], top_channel[0], upper_right[0] + 2 * stub, top_channel[1])
    box(core, "met4", upper_right[0] + stub, upper_right[3] - 1, upper_right[0] + 2 * stub, top_channel[1])
    box(core, "met4", outp_x[0], bottom_channel[0], lower_left[0] + 2 * stub, bottom_channel[1])
    box(core, "met4", lower_left[0] + stub, bottom_channel[0], lower_left[0] + 2 * stub, lower_left[1] + 1)

    # join the outn plates through the middle channel
    upper_left, lower_right = moved(plate, *units[0, 1]), moved(plate, *units[1, 0])
    box(core, "met4", outn_x[0], 0, outn_x[1], top_channel[1])
    box(core, "met4", upper_left[0] + stub, middle_channel[0], outn_x[1], middle_channel[1])
    box(core, "met4", upper_left[0] + stub, middle_channel[0], upper_left[0] + 2 * stub, upper_left[1] + 1)
    box(core, "met4", lower_right[0] + stub, lower_right[3] - 1, lower_right[0] + 2 * stub, middle_channel[1])

    # join the bottom plates across the gap
    gap = (snap(columns[0] + cap_width - 0.5), snap(columns[1] + 0.5))
    box(core, "met3", gap[0], rows[0], gap[1], rows[1] + cap_height)
    cap_top = top_channel[1]

    # drop the output trunks to met3
    for x in (outp_x, outn_x):
        stack(x[0], 0, x[1], pad_height, "met3", "met4")
        stack(x[0], top_channel[0], x[1], top_channel[1], "met3", "met4")

    # Segments 1, 4, 5 and 8 carry outn and 2, 3, 6 and 7 carry outp, so both resistors share a centroid.
    # Segments 0 and 9 are dummies.
    res_box = res.bounding_box()
    res_pads = rects(res, "met1")
    res_margin = 0.6
    res_left = snap(outn_x[1] + space)
    res_origin = place(core, res, res_left + ring_width + res_margin, pad_height + 0.4 + ring_width + res_margin)
    (low_x, low_y), (high_x, high_y) = res_box
    res_outline = (low_x - res_margin, low_y - res_margin, high_x + res_margin, high_y + res_margin)
    res_ring = tap_ring(*moved(res_outline, *res_origin), "p")
    bottoms = [moved(r, *res_origin) for r in res_pads if r[1] < 0]
    tops = [moved(r, *res_origin) for r in res_pads if r[1] > 0]
    bottoms.sort()
    tops.sort()

    # link the segments, nested links on met2
    for first, second, pads in ((2, 3, bottoms), (6, 7, bottoms), (4, 5, tops), (7, 8, tops)):
        box(core, "met1", pads[first][0], pads[first][1], pads[second][2], pads[first][1] + 0.6)
    for first, second, pads in ((1, 4, bottoms), (5, 8, bottoms), (3, 6, tops)):
        for index in (first, second):
            stack(*pads[index], "met1", "met2")
        edge = pads[first][3] if pads is bottoms else pads[first][1]
        box(core, "met2", pads[first][0], edge - 0.6, pads[second][2], edge)

    # tie the dummy segments to the ring
    for pads in (bottoms, tops):
        box(core, "met1", res_ring[0], pads[0][1], pads[0][2], pads[0][3])
        box(core, "met1", pads[9][0], pads[9][1], res_ring[2], pads[9][3])

    # bring out the resistor ends
    outn_line = (snap(max(res_ring[3], cap_top) + 0.8), snap(max(res_ring[3], cap_top) + 0.8 + track))
    outp_line = (snap(outn_line[1] + 0.8), snap(outn_line[1] + 0.8 + track))
    stack(*tops[1], "met1", "met2")
    box(core, "met2", tops[1][0], tops[1][1], tops[1][2], outn_line[1])
    box(core, "met2", outn_x[0], outn_line[0], tops[1][2], outn_line[1])
    stack(outn_x[0], outn_line[0], outn_x[1], outn_line[1], "met2", "met3")
    stack(*tops[2], "met1", "met2")
    box(core, "met2", tops[2][0], tops[2][1], tops[2][2], outp_line[1])
    box(core, "met2", outp_x[0], outp_line[0], tops[2][2], outp_line[1])
    stack(outp_x[0], outp_line[0], outp_x[1], outp_line[1], "met2", "met3")
    cm_x = (tops[7][0], tops[8][2])
    stack(cm_x[0], tops[7][1], cm_x[1], tops[7][3], "met1", "met3")

    # run vssa up the right edge
    vssa_x = (snap(res_ring[2] + space), snap(res_ring[2] + space + track))
    stack(vssa_x[0], 0, vssa_x[1], pad_height, "met2", "met3")
    ring_tie = (res_ring[1] + 2, res_ring[1] + 3)
    stack(res_ring[2] - ring_width, ring_tie[0], res_ring[2], ring_tie[1], "met1", "met2")
    box(core, "met2", res_ring[2] - ring_width, ring_tie[0], vssa_x[1], ring_tie[1])
    stack(vssa_x[0], ring_tie[0], vssa_x[1], ring_tie[1], "met2", "met3")

    # tie the bottom plates to the resistor ring
    plate_tie = (rows[0] + 3, rows[0] + 4)
    stack(columns[0] + cap_width + 0.4, plate_tie[0], columns[1] - 0.4, plate_tie[1], "met2", "met3")
    box(core, "met2", gap[0], plate_tie[0], res_ring[0] + ring_width, plate_tie[1])
    stack(res_ring[0], plate_tie[0], res_ring[0] + ring_width, plate_tie[1], "met1", "met2")

    # place the loads in one n-well, dummies at the ends
    load_diff, load_box = rects(load, "diff")[0], load.bounding_box()
    load_strips = [r for r in rects(load, "met1") if r[3] - r[1] > 2]
    load_gates = [r for r in rects(load, "met1") if r[3] - r[1] <= 2]
    load_pitch = snap(load_diff[2] - load_diff[0] + 0.27)
    load_order = "-nppn-"
    load_span = (len(load_order) - 1) * load_pitch + load_box[1][0] - load_box[0][0]
    load_inner = (snap(center - load_span / 2 - 0.4), snap(outp_line[1] + 0.8 + ring_width))
    load_origins = [place(core, load, load_inner[0] + 0.4 + i * load_pitch, load_inner[1] + 0.4)
                    for i in range(len(load_order))]
    load_top = max(moved((0, 0, 0, load_box[1][1]), *o)[3] for o in load_origins)
    load_ring = tap_ring(load_inner[0], load_inner[1], snap(load_inner[0] + load_span + 0.8), snap(load_top + 1.2), "n")
    for layer in ("psdm", "lvtn"):
        shapes = [moved(r, *o) for o in load_origins for r in rects(load, layer)]
        box(core, layer, *hull(shapes))

    # join the load drains on met2
    load_y = load_origins[0][1]
    load_buses = {"n": (load_y + load_strips[0][1] + 1.5, load_y + load_strips[0][1] + 2.7),
                  "p": (load_y + load_strips[0][1] + 4.5, load_y + load_strips[0][1] + 5.7)}
    box(core, "met2", outp_x[0], load_buses["p"][0], load_ring[2] - ring_width, load_buses["p"][1])
    box(core, "met2", load_ring[0] + ring_width, load_buses["n"][0], outn_x[1], load_buses["n"][1])
    stack(outp_x[0], load_buses["p"][0], outp_x[1], load_buses["p"][1], "met2", "met3")
    stack(outn_x[0], load_buses["n"][0], outn_x[1], load_buses["n"][1], "met2", "met3")
    for kind, origin in zip(load_order, load_origins):
        strips = [moved(r, *origin) for r in load_strips]
        gates = [moved(r, *origin) for r in load_gates]
        if kind == "-":
            for r in strips:
                box(core, "met1", r[0], load_ring[1], r[2], r[1] + 0.5)
            side = load_ring[0] if origin is load_origins[0] else load_ring[2]
            box(core, "met1", min(side, gates[0][0]), gates[0][1], max(side, gates[-1][2]), gates[0][3])
            continue
        for r in (strips[0], strips[2]):
            box(core, "met1", r[0], load_ring[1], r[2], r[1] + 0.5)
        drain = strips[1]
        stack(drain[0] - 0.085, load_buses[kind][0], drain[2] + 0.085, load_buses[kind][1], "met1", "met2")

    # join the load gates to cm
    gates = [moved(r, *o) for o in load_origins[1:-1] for r in load_gates]
    gate_bar = (min(r[0] for r in gates), gates[0][1], max(r[2] for r in gates), gates[0][3])
    box(core, "met1", *gate_bar)
    cm_y = (gate_bar[1], snap(gate_bar[1] + 0.6))
    stack(gate_bar[2] - 1.0, cm_y[0], gate_bar[2], cm_y[1], "met1", "met2")
    box(core, "met2", gate_bar[2] - 1.0, cm_y[0], cm_x[1], cm_y[1])
    box(core, "met3", cm_x[0], tops[7][1], cm_x[1], cm_y[1])
    stack(cm_x[0], cm_y[0], cm_x[1], cm_y[1], "met2", "met3")

    # bring vdda out to the right edge
    edge = snap(vssa_x[1] + space + pad_height)
    box(core, "met1", load_ring[2] - ring_width, load_ring[1], edge, load_ring[1] + pad_height)
    vdda_pad = (edge - pad_height, load_ring[1], edge, load_ring[1] + pad_height)

    # place the tail halves around the diode, dummies at the ends
    tail_strips = [r for r in rects(tail, "met1") if r[3] - r[1] > 2]
    tail_gates = [r for r in rects(tail, "met1") if r[3] - r[1] <= 2]
    diode_strips = [r for r in rects(diode, "met1") if r[3] - r[1] > 2]
    diode_gates = [r for r in rects(diode, "met1") if r[3] - r[1] <= 2]
    row = [diode, tail, diode, tail, diode]
    widths = [rects(cell, "diff")[0][2] - rects(cell, "diff")[0][0] for cell in row]
    tail_span = sum(widths) + 0.27 * (len(row) - 1)
    tail_bottom = snap(load_ring[3] + space + 0.3)
    tail_inner = (snap(center - tail_span / 2 - 0.6), snap(tail_bottom + ring_width),
                  snap(center + tail_span / 2 + 0.6))
    x = tail_inner[0] + 0.6
    tail_origins = []
    for cell, width in zip(row, widths):
        diff = rects(cell, "diff")[0]
        dx = snap(x - diff[0])
        dy = snap(tail_inner[1] + 0.6 - rects(cell, "nsdm")[0][1])
        core.add(gdstk.Reference(cell, (dx, dy)))
        tail_origins.append((dx, dy))
        x += width + 0.27
    tail_top = max(dy + max(r[3] for r in rects(cell, "poly")) for cell, (dx, dy) in zip(row, tail_origins))
    tail_ring = tap_ring(tail_inner[0], tail_inner[1], tail_inner[2], snap(tail_top + 1.2), "p")
    shapes = [moved(r, *o) for cell, o in zip(row, tail_origins) for r in rects(cell, "nsdm")]
    box(core, "nsdm", *hull(shapes))

    # wire the tail row
    tail_y = tail_origins[0][1]
    tail_bus = (tail_y + tail_strips[0][1] + 1.0, tail_y + tail_strips[0][1] + 2.2)
    box(core, "met2", tail_inner[0], tail_bus[0], tail_inner[2], tail_bus[1])
    gates = []
    for index, (cell, origin) in enumerate(zip(row, tail_origins)):
        if cell is tail:
            strips = [moved(r, *origin) for r in tail_strips]
            for k, r in enumerate(strips):
                if k % 2 == 0:
                    box(core, "met1", r[0], tail_ring[1], r[2], r[1] + 0.5)
                else:
                    stack(r[0] - 0.085, tail_bus[0], r[2] + 0.085, tail_bus[1], "met1", "met2")
            gates += [moved(r, *origin) for r in tail_gates]
            continue
        strips = [moved(r, *origin) for r in diode_strips]
        pad = moved(diode_gates[0], *origin)
        if index == 2:
            box(core, "met1", strips[0][0], tail_ring[1], strips[0][2], strips[0][1] + 0.5)
            box(core, "met1", strips[1][0], strips[1][3] - 0.5, strips[1][2], pad[3])
            gates.append(pad)
            continue
        for r in strips:
            box(core, "met1", r[0], tail_ring[1], r[2], r[1] + 0.5)
        side = tail_ring[0] if index == 0 else tail_ring[2]
        box(core, "met1", min(side, pad[0]), pad[1], max(side, pad[2]), pad[3])
    gate_bar = (min(r[0] for r in gates), gates[0][1], max(r[2] for r in gates), gates[0][3])
    box(core, "met1", *gate_bar)

    # bring ib out to the left edge
    ib_y = (gate_bar[1], snap(gate_bar[1] + 0.6))
    stack(gate_bar[0], ib_y[0], gate_bar[0] + 1.0, ib_y[1], "met1", "met2")
    box(core, "met2", 0, ib_y[0], gate_bar[0] + 1.0, ib_y[1])
    ib_pad = (0, ib_y[0] - 0.4, pad_height, ib_y[1] + 0.4)
    box(core, "met2", *ib_pad)

    # The rows run b a a b and a b b a, so both sides share the block's centre.
    # The upper row is mirrored, so every gate faces the channel between the rows.
    lower_order = "-" + "baab" * 4 + "-"
    upper_order = "-" + "abba" * 4 + "-"
    pair_inner = (snap(pair_left + ring_width), snap(tail_ring[3] + space + ring_width))
    x0 = pair_inner[0] + 0.4 - pair_box[0][0]
    lower_y = snap(pair_inner[1] + 0.4 - pair_box[0][1])
    channel = [lower_y + pair_gate_top + 0.4]
    for step in (track, 0.4, track, 0.4):
        channel.append(snap(channel[-1] + step))
    upper_y = snap(channel[-1] + pair_gate_top)
    inn_bus, inp_bus = (channel[0], channel[1]), (channel[2], channel[3])
    pair_ring = tap_ring(pair_inner[0], pair_inner[1], snap(pair_right - ring_width),
                         snap(upper_y - pair_box[0][1] + 0.4), "p")
    for layer in ("nsdm", "lvtn"):
        shape = rects(pair, layer)[0]
        right = x0 + (slots - 1) * pair_pitch + shape[2]
        box(core, layer, x0 + shape[0], lower_y + shape[1], right, lower_y + shape[3])
        box(core, layer, x0 + shape[0], upper_y - shape[3], right, upper_y - shape[1])

    # A p-tap strip down the channel keeps the inner diffusion within 15 um of a tap (LU.2).
    # It carries li only, so the gate stubs cross it on met1.
    middle = snap((lower_y + upper_y) / 2)
    strip_y = even(pair_ring[0], middle - 0.25, pair_ring[2], middle + 0.25)
    box(core, "tap", *strip_y)
    box(core, "li", *strip_y)
    box(core, "psdm", strip_y[0], strip_y[1] - 0.125, strip_y[2], strip_y[3] + 0.125)
    cuts(core, "licon", pair_ring[0] + ring_width + 0.2, strip_y[1], pair_ring[2] - ring_width - 0.2, strip_y[3])

    # run the channel buses to the input trunks
    box(core, "met2", inp_x[0], inp_bus[0], pair_ring[2] - ring_width, inp_bus[1])
    box(core, "met2", pair_ring[0] + ring_width, inn_bus[0], inn_x[1], inn_bus[1])
    stack(inp_x[0], inp_bus[0], inp_x[1], inp_bus[1], "met2", "met3")
    stack(inn_x[0], inn_bus[0], inn_x[1], inn_bus[1], "met2", "met3")

    # draw the row buses
    levels = {"t": (1.0, 2.2), "n": (4.2, 5.4), "p": (7.4, 8.6)}
    strip_bottom = pair_strips[0][1]
    tail_trunk = (snap(center - track / 2), snap(center + track / 2))
    buses = []
    for origin_y, flip, order in ((lower_y, 1, lower_order), (upper_y, -1, upper_order)):
        row_buses = {}
        for net, (low, high) in levels.items():
            y0, y1 = sorted((origin_y + flip * (strip_bottom + low), origin_y + flip * (strip_bottom + high)))
            row_buses[net] = (snap(y0), snap(y1))
        buses.append(row_buses)
        box(core, "met2", x0 + pair_strips[0][0], row_buses["t"][0], x0 + (slots - 1) * pair_pitch + pair_strips[-1][2],
            row_buses["t"][1])
        p_end = x0 + (slots - 2) * pair_pitch + pair_strips[-1][2]
        box(core, "met2", outp_x[0], row_buses["p"][0], p_end, row_buses["p"][1])
        box(core, "met2", x0 + pair_pitch + pair_strips[0][0], row_buses["n"][0], outn_x[1], row_buses["n"][1])
        stack(outp_x[0], row_buses["p"][0], outp_x[1], row_buses["p"][1], "met2", "met3")
        stack(outn_x[0], row_buses["n"][0], outn_x[1], row_buses["n"][1], "met2", "met3")
        stack(tail_trunk[0], row_buses["t"][0], tail_trunk[1], row_buses["t"][1], "met2", "met3")

        for slot, kind in enumerate(order):
            x = x0 + slot * pair_pitch
            core.add(gdstk.Reference(pair, (x, origin_y), x_reflection=flip < 0))
            strips = [mirrored(r, x, origin_y, flip) for r in pair_strips]
            pads = [mirrored(r, x, origin_y, flip) for r in pair_gates]
            bar = (pads[0][0], pads[0][1], pads[-1][2], pads[0][3])

            # tie the dummies to the ring
            if kind == "-":
                side = pair_ring[0] if slot == 0 else pair_ring[2]
                far = strips[0][1] if flip > 0 else strips[0][3] - 0.3
                box(core, "met1", min(side, strips[0][0]), far, max(side, strips[-1][2]), far + 0.3)
                box(core, "met1", min(side, bar[0]), bar[1], max(side, bar[2]), bar[3])
                continue

            # join sources and drains to their buses
            net = "n" if kind == "a" else "p"
            for k, r in enumerate(strips):
                bus = row_buses["t"] if k % 2 == 0 else row_buses[net]
                stack(r[0] - 0.085, bus[0], r[2] + 0.085, bus[1], "met1", "met2")

            # join the gates to their channel bus
            box(core, "met1", *bar)
            bus = inp_bus if kind == "a" else inn_bus
            stub = (x - 1.0, x - 0.6) if flip > 0 else (x + 0.6, x + 1.0)
            if flip > 0:
                box(core, "met1", stub[0], bar[1], stub[1], bus[1])
            else:
                box(core, "met1", stub[0], bus[0], stub[1], bar[3])
            stack(stub[0], bus[0], stub[1], bus[1], "met1", "met2")

    # draw the trunks
    top = snap(pair_ring[3] + space + pad_height)
    box(core, "met3", tail_trunk[0], tail_bus[0], tail_trunk[1], buses[1]["t"][1])
    stack(tail_trunk[0], tail_bus[0], tail_trunk[1], tail_bus[1], "met2", "met3")
    box(core, "met3", outp_x[0], 0, outp_x[1], buses[1]["p"][1])
    box(core, "met3", outn_x[0], 0, outn_x[1], buses[1]["n"][1])
    box(core, "met3", inp_x[0], inp_bus[0], inp_x[1], top)
    box(core, "met3", inn_x[0], inn_bus[0], inn_x[1], top)

    # tie the tail and pair rings to vssa
    for tie_ring in (tail_ring, pair_ring):
        tie = (tie_ring[1], tie_ring[1] + ring_width)
        stack(tie_ring[2] - 1.5, tie[0], tie_ring[2], tie[1], "met1", "met2")
        box(core, "met2", tie_ring[2] - 1.5, tie[0], vssa_x[1], tie[1])
        stack(vssa_x[0], tie[0], vssa_x[1], tie[1], "met2", "met3")
    box(core, "met3", vssa_x[0], 0, vssa_x[1], pair_ring[1] + ring_width + 0.5)

    ports = {
        "inp": ("met3", (inp_x[0], top - pad_height, inp_x[1], top)),
        "inn": ("met3", (inn_x[0], top - pad_height, inn_x[1], top)),
        "outp": ("met3", (outp_x[0], 0, outp_x[1], pad_height)),
        "outn": ("met3", (outn_x[0], 0, outn_x[1], pad_height)),
        "ib": ("met2", ib_pad),
        "vdda": ("met1", vdda_pad),
        "vssa": ("met3", (vssa_x[0], 0, vssa_x[1], pad_height)),
    }
    return core, ports
