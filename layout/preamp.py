"""Preamplifier layout"""

import gdstk

from primitives import CUTS, box, cuts, even, li_ring, moved, place, rects, ring, snap, via_stack

PREAMP_DEVICES = {
    "preamp_pair": ("nfet_01v8_lvt", {"w": 15, "l": 1, "nf": 4, "guard": 0, "topc": 1, "botc": 0}),
    # cascodes inside the dummies at the ends of the pair's rows, their bias diode at the end of the
    # tail's row, its pfet (placed twice, as the pfet and the diode of its mirror) and the bypass on vcas
    "preamp_cascode": ("nfet_01v8_lvt", {"w": 15, "l": 0.5, "nf": 4, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_cascode_diode": ("nfet_01v8_lvt", {"w": 1, "l": 4, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_cascode_bias": ("pfet_01v8_lvt", {"w": 1, "l": 2, "guard": 0, "topc": 1, "botc": 0}),
    # the mirror's feed from the reference, an nfet copy of the bias diode past the cascode diode
    "preamp_cascode_copy": ("nfet_01v8", {"w": 3, "l": 8, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_vcas_bypass": ("nfet_01v8", {"w": 10, "l": 8, "nf": 2, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_tail": ("nfet_01v8", {"w": 5.35, "l": 2, "nf": 12, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_diode": ("nfet_01v8", {"w": 4, "l": 2, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_load": ("pfet_01v8_lvt", {"w": 21.5, "l": 2, "nf": 2, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_res": ("res_high_po_0p69", {"l": 41.25, "nx": 10, "guard": 0}),
    "preamp_cap": ("cap_mim_m3_1", {"w": 11.5, "l": 11.5}),
    # band-limit switches with the gate contact below, and the nand that drives them
    "preamp_switch": ("nfet_01v8", {"w": 4, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    "preamp_nand_n": ("nfet_01v8", {"w": 1, "l": 0.15, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_nand_p": ("pfet_01v8", {"w": 1, "l": 0.15, "guard": 0, "topc": 0, "botc": 1}),
    # output clamp: the generator puts the clamp's gate contacts at alternate ends, because L = 0.15
    "preamp_clamp": ("nfet_01v8_lvt", {"w": 5, "l": 0.15, "nf": 4, "guard": 0}),
    "preamp_follower": ("pfet_01v8_lvt", {"w": 6, "l": 0.5, "nf": 2, "guard": 0, "topc": 1, "botc": 0}),
    "preamp_follower_bias": ("pfet_01v8_lvt", {"w": 0.5, "l": 2, "guard": 0, "topc": 1, "botc": 0}),
    # bypass capacitor on the tail gates, an nfet's gate over its grounded channel
    "preamp_bypass": ("nfet_01v8", {"w": 20, "l": 8, "nf": 4, "guard": 0, "topc": 1, "botc": 0}),
}

# outer top of the nand's pfet ring, which sits between the capacitor columns
NAND_RING_TOP = 11.69


def preamp(devices):
    """Capacitors and resistors at the bottom, then the loads, the tail and the pair, with met3 trunks at the sides.

    The band-limit switches and their nand sit in the gap between the capacitor columns, and the output
    clamp sits in two mirrored columns beside the loads.
    """
    core = gdstk.Cell("preamp_core")
    pair, tail, diode, load = (devices[f"preamp_{name}"] for name in ("pair", "tail", "diode", "load"))
    res, cap = devices["preamp_res"], devices["preamp_cap"]
    track, space = 1.0, 0.8
    ring_width = 0.5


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

    # measure the cascode unit, which shares the pair's diffusion height, strips and gate row
    cascode = devices["preamp_cascode"]
    cascode_diff = rects(cascode, "diff")[0]
    cascode_strips = [r for r in rects(cascode, "met1") if r[3] - r[1] > 2]
    cascode_gates = [r for r in rects(cascode, "met1") if r[3] - r[1] <= 2]
    if (cascode_diff[1], cascode_diff[3]) != (pair_diff[1], pair_diff[3]):
        raise ValueError("the cascode's diffusion does not line up with the pair's")

    # set out the pair ring and the side trunks: each row is a dummy, outp's cascode, sixteen pair
    # units, outn's cascode and a dummy, with their origins as offsets from the first dummy's
    slots = 18
    cascode_pitch = snap(cascode_diff[2] - cascode_diff[0] + 0.27)
    cascode_x = {"p": snap(pair_diff[2] + 0.27 - cascode_diff[0]),
                 "n": snap(pair_diff[2] + 0.27 - cascode_diff[0] + cascode_pitch + (slots - 2) * pair_pitch)}

    def slot_x(slot):
        """Origin offset of a pair or dummy slot, past the cascodes that come before it."""
        return snap(slot * pair_pitch + cascode_pitch * ((slot > 0) + (slot == slots - 1)))

    pair_span = slot_x(slots - 1) + pair_box[1][0] - pair_box[0][0]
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
    # The upper row stands high enough for the band-limit switches under it to clear the nand's
    # n-well, whose ring tops out at 11.69 um, by 1 um.
    switch = devices["preamp_switch"]
    switch_drop = 1.73 + rects(switch, "diff")[0][3] - min(r[1] for r in rects(switch, "poly")) + 0.55 + ring_width
    rows = (snap(bottom_channel[1] + 0.6),
            snap(max(bottom_channel[1] + 0.6 + row_pitch, NAND_RING_TOP + 0.18 + 1.0 + switch_drop)))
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
    # The lines and the loads above them sit clear of the resistors and of the tail bypass, which
    # stands on the capacitors at the left with its gate landing at its top.
    (_, bypass_low), (_, bypass_high) = devices["preamp_bypass"].bounding_box()
    bypass_outer = cap_top + space + 2 * ring_width + 0.8 + bypass_high - bypass_low
    base = max(res_ring[3], cap_top, bypass_outer)
    outn_line = (snap(base + 0.8), snap(base + 0.8 + track))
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

    # Each clamp column stands far enough from the load ring for its follower's own n-well to keep
    # the 1.27 um well spacing from the vdda well.
    clamp_x = {"p": snap(load_ring[0] - 3.4), "n": snap(load_ring[2] + 3.4)}

    # join the load drains on met2, each bus running on to the far clamp column
    load_y = load_origins[0][1]
    load_buses = {"n": (load_y + load_strips[0][1] + 1.5, load_y + load_strips[0][1] + 2.7),
                  "p": (load_y + load_strips[0][1] + 4.5, load_y + load_strips[0][1] + 5.7)}
    box(core, "met2", outp_x[0], load_buses["p"][0], clamp_x["n"] + 1.3, load_buses["p"][1])
    box(core, "met2", clamp_x["p"] - 1.3, load_buses["n"][0], outn_x[1], load_buses["n"][1])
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
    stack(gate_bar[0], cm_y[0], gate_bar[0] + 1.0, cm_y[1], "met1", "met2")
    box(core, "met2", clamp_x["p"] + 0.5, cm_y[0], gate_bar[0] + 1.0, cm_y[1])
    box(core, "met3", cm_x[0], tops[7][1], cm_x[1], cm_y[1])
    stack(cm_x[0], cm_y[0], cm_x[1], cm_y[1], "met2", "met3")

    # bring vdda out to the right edge
    edge = snap(vssa_x[1] + space + pad_height)
    box(core, "met1", load_ring[2] - ring_width, load_ring[1], edge, load_ring[1] + pad_height)
    vdda_pad = (edge - pad_height, load_ring[1], edge, load_ring[1] + pad_height)

    # band-limit switches and their nand in the gap between the capacitor columns
    switch, nand_n, nand_p = (devices[f"preamp_{name}"] for name in ("switch", "nand_n", "nand_p"))
    gap = (snap(columns[0] + cap_width), columns[1])
    mid_x = snap((gap[0] + gap[1]) / 2)
    capm = rects(cap, "capm")[0]

    def via1(x, y):
        box(core, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box(core, "met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        box(core, "met2", x - 0.16, y - 0.145, x + 0.16, y + 0.145)

    def lane(x0, x1, y):
        box(core, "met2", x0, y - 0.16, x1, y + 0.16)

    def ring_pad(x0, y0, x1, y1, side):
        """A met1 landing on an li ring side, with its contacts where the two overlap."""
        box(core, "met1", x0, y0, x1, y1)
        cuts(core, "mcon", *even(max(x0, side[0]), max(y0, side[1]), min(x1, side[2]), min(y1, side[3])))

    # The bottom plates of each side sit on the diagonal (lower left and upper right for outp), so
    # the upper plates reach the switches straight across the gap and the lower ones by met1 risers.
    # The left plates end 1.66 um past their capm and take their vias there; the right ones are cut
    # back to 0.2 um and take theirs in the gap.
    lower_stub = (snap(rows[0] + cap_height - 1.25), snap(rows[0] + cap_height - 0.65))
    direct = (snap(rows[1] + 0.12), snap(rows[1] + 0.72))
    direct_y = snap((direct[0] + direct[1]) / 2)
    low_y = {"n": snap(rows[1] - 1.38), "p": snap(rows[1] - 0.68)}
    margin = (snap(moved(capm, *units[0, 0])[2] + 0.3), snap(gap[0] - 0.16))
    left_riser = (snap(gap[0] + 0.74), snap(gap[0] + 1.14))
    right_riser = (snap(gap[1] - 1.18), snap(gap[1] - 0.78))
    right_stack = (snap(gap[1] - 0.68), snap(gap[1] + 0.02))

    # place the switches, outn's on the left, sources inward
    diff_top = snap(rows[1] - 1.73)
    switch_y = snap(diff_top - rects(switch, "diff")[0][3])
    switch_x = {"n": snap(mid_x - 2.0), "p": snap(mid_x + 2.0)}
    for x in switch_x.values():
        core.add(gdstk.Reference(switch, (x, switch_y)))
    strips = sorted(rects(switch, "met1"), key=lambda r: (r[1], r[0]))
    gate_pad, strip_left, strip_right = strips[0], strips[1], strips[2]
    drain = {"n": moved(strip_left, switch_x["n"], switch_y), "p": moved(strip_right, switch_x["p"], switch_y)}
    source = {"n": moved(strip_right, switch_x["n"], switch_y), "p": moved(strip_left, switch_x["p"], switch_y)}
    switch_ring = tap_ring(snap(left_riser[1] + 0.8), snap(switch_y + rects(switch, "poly")[0][1] - 0.55),
                           snap(right_riser[0] - 0.8), snap(direct[1] + 0.35), "p")

    # drains up to their tracks, sources up to the ring
    for side, r in drain.items():
        x = snap((r[0] + r[2]) / 2)
        box(core, "met1", r[0], r[3], r[2], direct[1])
        via1(x, low_y[side])
        via1(x, direct_y)
    for r in source.values():
        box(core, "met1", r[0], r[3], r[2], switch_ring[3] - ring_width)

    # upper plates straight to the far switch
    stack(margin[0], direct[0], margin[1], direct[1], "met2", "met3")
    box(core, "met2", margin[0], direct[0], drain["n"][2], direct[1])
    box(core, "met3", right_stack[0], direct[0], snap(gap[1] + 0.5), direct[1])
    stack(right_stack[0], direct[0], right_stack[1], direct[1], "met2", "met3")
    box(core, "met2", drain["p"][0], direct[0], right_stack[1], direct[1])

    # lower plates up their risers to the far switch
    stack(margin[0], lower_stub[0], margin[1], lower_stub[1], "met1", "met3")
    box(core, "met1", margin[1], lower_stub[0], left_riser[1], lower_stub[1])
    box(core, "met1", left_riser[0], lower_stub[0], left_riser[1], low_y["p"] + 0.16)
    via1(snap((left_riser[0] + left_riser[1]) / 2), low_y["p"])
    lane(left_riser[0], drain["p"][2], low_y["p"])
    box(core, "met3", right_riser[0], lower_stub[0], snap(gap[1] + 0.5), lower_stub[1])
    stack(right_riser[0], lower_stub[0], snap(right_riser[0] + 0.6), lower_stub[1], "met1", "met3")
    box(core, "met1", right_riser[0], lower_stub[0], right_riser[1], low_y["n"] + 0.16)
    via1(snap((right_riser[0] + right_riser[1]) / 2), low_y["n"])
    lane(drain["n"][0], right_riser[1], low_y["n"])

    # tie the switch ring to the resistor ring between the capacitor rows
    tie = (snap(rows[1] - 0.93), snap(rows[1] - 0.43))
    stack(switch_ring[2] - ring_width, tie[0], switch_ring[2], tie[1], "met1", "met2")
    box(core, "met2", switch_ring[2] - ring_width, tie[0], res_ring[0] + ring_width, tie[1])
    stack(res_ring[0], tie[0], res_ring[0] + ring_width, tie[1], "met1", "met2")

    # join the switch gates under the row
    pads = [moved(gate_pad, x, switch_y) for x in switch_x.values()]
    gate_y = snap((pads[0][1] + pads[0][3]) / 2)
    box(core, "met1", pads[0][0], pads[0][1], pads[1][2], pads[0][3])
    via1(mid_x, gate_y)

    # nand: nfets in a p ring at the bottom of the gap, pfets in an n ring above, gates facing
    nand_x = {"sel64": snap(mid_x - 1.0), "phi_ref": snap(mid_x + 1.0)}
    n_diff, p_diff = rects(nand_n, "diff")[0], rects(nand_p, "diff")[0]
    n_strips = sorted(r for r in rects(nand_n, "met1") if r[1] < n_diff[3])
    n_pad = [r for r in rects(nand_n, "met1") if r[1] >= n_diff[3]][0]
    p_strips = sorted(r for r in rects(nand_p, "met1") if r[3] > p_diff[1])
    p_pad = [r for r in rects(nand_p, "met1") if r[3] <= p_diff[1]][0]
    n_li = sorted(r for r in rects(nand_n, "li") if r[1] < n_diff[3])
    p_li = sorted(r for r in rects(nand_p, "li") if r[3] > p_diff[1])
    n_y = snap(4.3 - n_diff[1])
    p_y = snap(8.6 - p_pad[1])
    for x in nand_x.values():
        core.add(gdstk.Reference(nand_n, (x, n_y)))
        core.add(gdstk.Reference(nand_p, (x, p_y)))
    nfet_ring = li_ring(core, snap(mid_x - 2.0), 2.49, snap(mid_x + 2.0), 6.2, "p", 0.29)
    pfet_ring = li_ring(core, snap(mid_x - 2.0), 8.19, snap(mid_x + 2.0), NAND_RING_TOP - 0.29, "n", 0.29)

    # band_on from the nfet drain under the row and the pfet drains over theirs, up to the switch gates
    a, b = nand_x["sel64"], nand_x["phi_ref"]
    drain_n = moved(n_strips[0], a, n_y)
    box(core, "met1", drain_n[0], 2.84, drain_n[2], drain_n[1])
    via1(snap((drain_n[0] + drain_n[2]) / 2), 3.0)
    lane(snap((drain_n[0] + drain_n[2]) / 2), mid_x + 0.16, 3.0)
    inner = moved(n_strips[1], a, n_y), moved(n_strips[0], b, n_y)
    for r in inner:
        box(core, "met1", r[0], 3.6, r[2], r[1])
    box(core, "met1", inner[0][0], 3.6, inner[1][2], 3.9)
    inner = moved(p_strips[1], a, p_y), moved(p_strips[0], b, p_y)
    for r in inner:
        box(core, "met1", r[0], r[3], r[2], 10.8)
    box(core, "met1", inner[0][0], 10.5, inner[1][2], 10.8)
    via1(mid_x, 10.65)
    box(core, "met2", mid_x - 0.16, 2.855, mid_x + 0.16, gate_y + 0.145)

    # outer strips to the rings: vssa under the nfets, vdda over the pfets
    r = moved(n_li[1], b, n_y)
    box(core, "li", r[0], nfet_ring[1], r[2], r[1])
    for x, r in ((a, p_li[0]), (b, p_li[1])):
        r = moved(r, x, p_y)
        box(core, "li", r[0], r[3], r[2], pfet_ring[3])

    # gates joined across the channel and fed from the inputs
    gate_channel_y = 7.2
    inputs = {"sel64": (snap(mid_x - 2.35), snap(mid_x - 2.05), (1.0, 1.5)),
              "phi_ref": (snap(mid_x + 2.05), snap(mid_x + 2.35), (0.2, 0.7))}
    for name, x in nand_x.items():
        low, high = moved(n_pad, x, n_y), moved(p_pad, x, p_y)
        box(core, "met1", low[0], low[1], low[2], high[3])
        via1(x, gate_channel_y)
        x0, x1, line = inputs[name]
        box(core, "met2", 0, line[0], x1, line[1])
        box(core, "met2", x0, line[0], x1, gate_channel_y + 0.145)
        box(core, "met2", min(x0, x), gate_channel_y - 0.145, max(x1, x), gate_channel_y + 0.145)

    # nand rings to the supplies: vssa up to the switch ring, vdda down from the load ring on met3
    ring_pad(snap(mid_x - 3.35), 3.4, nfet_ring[0] + 0.29, 3.8,
             (nfet_ring[0], nfet_ring[1], nfet_ring[0] + 0.29, nfet_ring[3]))
    via1(snap(mid_x - 3.2), 3.6)
    via1(snap(mid_x - 3.2), snap(switch_ring[1] + ring_width / 2))
    box(core, "met2", snap(mid_x - 3.36), 3.6, snap(mid_x - 3.04), snap(switch_ring[1] + ring_width / 2))
    ring_pad(snap(mid_x + 1.2), snap(pfet_ring[3] - 0.39), snap(mid_x + 2.2), snap(pfet_ring[3] + 0.21),
             (pfet_ring[0], pfet_ring[3] - 0.29, pfet_ring[2], pfet_ring[3]))
    stack(snap(mid_x + 1.2), snap(pfet_ring[3] - 0.39), snap(mid_x + 2.2), snap(pfet_ring[3] + 0.21), "met1", "met3")
    box(core, "met3", mid_x - 0.3, snap(pfet_ring[3] - 0.39), mid_x + 2.2, snap(pfet_ring[3] + 0.21))
    box(core, "met3", mid_x - 0.3, snap(pfet_ring[3] - 0.39), mid_x + 0.3, load_ring[1] + ring_width)
    stack(mid_x - 0.3, load_ring[1], mid_x + 0.3, load_ring[1] + ring_width, "met1", "met3")

    # place the tail halves around the diode, dummies at the ends
    tail_strips = [r for r in rects(tail, "met1") if r[3] - r[1] > 2]
    tail_gates = [r for r in rects(tail, "met1") if r[3] - r[1] <= 2]
    diode_strips = [r for r in rects(diode, "met1") if r[3] - r[1] > 2]
    diode_gates = [r for r in rects(diode, "met1") if r[3] - r[1] <= 2]
    row = [diode, tail, diode, tail, diode]
    widths = [rects(cell, "diff")[0][2] - rects(cell, "diff")[0][0] for cell in row]
    tail_span = sum(widths) + 0.27 * (len(row) - 1)
    tail_bottom = snap(load_ring[3] + space + 0.3)
    # The cascodes' bias diode sits past the row's right end in the same ring, its source on the tail
    # bus, and the nfet copy of the bias diode past it.
    cascode_diode = devices["preamp_cascode_diode"]
    diode_diff = rects(cascode_diode, "diff")[0]
    row_right = snap(center + tail_span / 2)
    diode_x = snap(row_right + 1.5 - diode_diff[0])
    copy = devices["preamp_cascode_copy"]
    copy_diff = rects(copy, "diff")[0]
    copy_x = snap(diode_x + diode_diff[2] + 0.8 - copy_diff[0])
    tail_inner = (snap(center - tail_span / 2 - 0.6), snap(tail_bottom + ring_width),
                  snap(copy_x + copy_diff[2] + 0.6))
    x = tail_inner[0] + 0.6

    # The diodes are narrower than the tail fingers, so the row is aligned at the top, where the
    # gate contacts meet one bar.
    tail_y = snap(tail_inner[1] + 0.6 - rects(tail, "nsdm")[0][1])
    poly_top = {id(cell): max(r[3] for r in rects(cell, "poly")) for cell in (tail, diode)}
    tail_origins = []
    for cell, width in zip(row, widths):
        diff = rects(cell, "diff")[0]
        dx = snap(x - diff[0])
        dy = snap(tail_y + poly_top[id(tail)] - poly_top[id(cell)])
        core.add(gdstk.Reference(cell, (dx, dy)))
        tail_origins.append((dx, dy))
        x += width + 0.27
    tail_top = max(dy + max(r[3] for r in rects(cell, "poly")) for cell, (dx, dy) in zip(row, tail_origins))
    tail_ring = tap_ring(tail_inner[0], tail_inner[1], tail_inner[2], snap(tail_top + 1.2), "p")
    shapes = [moved(r, *o) for cell, o in zip(row, tail_origins) for r in rects(cell, "nsdm")]
    box(core, "nsdm", *hull(shapes))

    # wire the tail row
    tail_bus = (tail_y + tail_strips[0][1] + 1.0, tail_y + tail_strips[0][1] + 2.2)
    cascode_diode_strips = sorted(r for r in rects(cascode_diode, "met1") if r[1] < diode_diff[3])
    cascode_diode_pad = [r for r in rects(cascode_diode, "met1") if r[1] >= diode_diff[3]][0]
    box(core, "met2", tail_inner[0], tail_bus[0], diode_x + cascode_diode_strips[0][2] + 0.085, tail_bus[1])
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

    # The cascode diode's source lands on the tail bus below its gate, and its drain joins the gate,
    # which rises to vcas on met3 from a stack over the gate contact.
    diode_y = snap(tail_bus[1] + 0.14 - cascode_diode_pad[1])
    core.add(gdstk.Reference(cascode_diode, (diode_x, diode_y)))
    source, drain = (moved(r, diode_x, diode_y) for r in cascode_diode_strips)
    diode_gate = moved(cascode_diode_pad, diode_x, diode_y)
    stack(source[0] - 0.085, tail_bus[0], source[2] + 0.085, tail_bus[1], "met1", "met2")
    box(core, "met1", snap(drain[0] - 0.3), drain[1], drain[2], diode_gate[3])
    vcas_x = (snap(drain[2] - 0.6), drain[2])
    vcas_stack = (snap(diode_gate[3] - 0.23), snap(diode_gate[3] + 0.4))
    stack(vcas_x[0], vcas_stack[0], vcas_x[1], vcas_stack[1], "met1", "met3")

    # The copy stands on the ring's lower side, clear of the dummy's gate tie above it. Its source
    # drops to the ring, its drain takes the mirror's line down on met3 from a stack beside its lower
    # end, and its gate takes ib on met2 from the right end of the gate bar.
    copy_strips = sorted(r for r in rects(copy, "met1") if r[3] - r[1] > 0.5)
    copy_pad = [r for r in rects(copy, "met1") if r[3] - r[1] <= 0.5][0]
    copy_y = snap(tail_inner[1] + 0.6 - copy_diff[1])
    core.add(gdstk.Reference(copy, (copy_x, copy_y)))
    copy_drain, copy_source = (moved(r, copy_x, copy_y) for r in copy_strips)
    copy_gate = moved(copy_pad, copy_x, copy_y)
    box(core, "met1", copy_source[0], tail_ring[1], copy_source[2], copy_source[1] + 0.5)
    mirror_x = (snap(copy_drain[2] - 0.6), copy_drain[2])
    mirror_top = (snap(copy_drain[1] + 0.2), snap(copy_drain[1] + 0.8))
    if mirror_x[0] < vcas_x[1] + 0.3 or copy_gate[1] + 0.6 > gate_bar[1] - 0.14:
        raise ValueError("the copy does not fit beside vcas and under the dummy's gate tie")
    stack(mirror_x[0], mirror_top[0], mirror_x[1], mirror_top[1], "met1", "met3")
    copy_gate_x = (snap((copy_gate[0] + copy_gate[2]) / 2 - 0.3), snap((copy_gate[0] + copy_gate[2]) / 2 + 0.3))
    stack(copy_gate_x[0], copy_gate[1], copy_gate_x[1], snap(copy_gate[1] + 0.6), "met1", "met2")

    # bring ib out to the left edge, and over the diode to the copy's gate
    ib_y = (gate_bar[1], snap(gate_bar[1] + 0.6))
    stack(gate_bar[0], ib_y[0], gate_bar[0] + 1.0, ib_y[1], "met1", "met2")
    box(core, "met2", 0, ib_y[0], gate_bar[0] + 1.0, ib_y[1])
    stack(gate_bar[2] - 1.0, ib_y[0], gate_bar[2], ib_y[1], "met1", "met2")
    box(core, "met2", gate_bar[2] - 1.0, ib_y[0], copy_gate_x[1], ib_y[1])
    box(core, "met2", copy_gate_x[0], copy_gate[1], copy_gate_x[1], ib_y[1])
    ib_pad = (0, ib_y[0] - 0.4, pad_height, ib_y[1] + 0.4)
    box(core, "met2", *ib_pad)

    # output clamp, a mirrored column each side of the loads: the clamp nfet across the load buses,
    # its follower above in an n-well of its own, and the follower's bias pfet in the vdda well
    clamp, follower, follower_bias = (devices[f"preamp_{name}"] for name in ("clamp", "follower", "follower_bias"))
    clamp_strips = sorted(r for r in rects(clamp, "met1") if r[3] - r[1] > 1)
    clamp_pads = [r for r in rects(clamp, "met1") if r[3] - r[1] <= 1]
    follower_strips = sorted(r for r in rects(follower, "met1") if r[3] - r[1] > 1)
    follower_pads = [r for r in rects(follower, "met1") if r[3] - r[1] <= 1]
    follower_li = sorted(r for r in rects(follower, "li") if r[3] - r[1] > 1)
    bias_strips = sorted(r for r in rects(follower_bias, "met1") if r[1] < 0)
    bias_pad = [r for r in rects(follower_bias, "met1") if r[1] >= 0][0]
    clamp_y = snap((load_buses["n"][0] + load_buses["p"][1]) / 2)
    follower_y = snap(clamp_y + 8.0)
    bias_y = snap(cm_y[0] - bias_pad[1])
    trunks = {"p": outp_x, "n": outn_x}

    def via1_column(x, y0, y1):
        """Land one narrow strip on a met2 bus through a column of single vias."""
        size, space, _, (_, end) = CUTS["via"]
        box(core, "met1", x - 0.13, y0, x + 0.13, y1)
        count = int((y1 - y0 - 2 * end + space + 1e-6) // (size + space))
        bottom = (y0 + y1 - count * (size + space) + space) / 2
        for k in range(count):
            y = snap(bottom + k * (size + space))
            box(core, "via", x - size / 2, y, x + size / 2, y + size)

    for side, sign in (("p", -1), ("n", 1)):
        x = clamp_x[side]
        outer = 1 if sign > 0 else 0

        def out(offset):
            return snap(x + sign * offset)

        # clamp nfet in a p-tap ring on li, so that its gate wiring can leave on met1
        core.add(gdstk.Reference(clamp, (x, clamp_y)))
        left, right = sorted((out(1.9), out(-1.505)))
        clamp_ring = li_ring(core, left, snap(clamp_y - 3.14), right, snap(clamp_y + 3.14), "p", 0.29)

        # Sources go to the bus that runs on from the far side, drains to the bus of this side.
        own, far = ("p", "n") if side == "p" else ("n", "p")
        for k, r in enumerate(clamp_strips):
            bus = load_buses[far] if k % 2 == 0 else load_buses[own]
            middle_x = snap(x + (r[0] + r[2]) / 2)
            via1_column(middle_x, max(bus[0], clamp_y + r[1]), min(bus[1], clamp_y + r[3]))

        # gate contacts at both ends, joined round the outer side
        pads = [moved(r, x, clamp_y) for r in clamp_pads]
        rail = sorted((out(1.37), out(1.6)))
        for upper in (False, True):
            ends = [r for r in pads if (r[1] > clamp_y) == upper]
            box(core, "met1", min(rail[0], *(r[0] for r in ends)), ends[0][1], max(rail[1], *(r[2] for r in ends)),
                ends[0][3])
        low, high = min(r[1] for r in pads), max(r[3] for r in pads)
        box(core, "met1", rail[0], low, rail[1], high)

        # follower in an n-tap ring tied to its sources
        core.add(gdstk.Reference(follower, (x, follower_y)))
        follower_ring = li_ring(core, snap(x - 1.35), snap(follower_y - 3.6), snap(x + 1.35), snap(follower_y + 3.6),
                                "n", 0.29)
        for r in (follower_li[0], follower_li[-1]):
            r = moved(r, x, follower_y)
            box(core, "li", r[0], follower_ring[1], r[2], r[1])

        # follower source up from the clamp gates, drain down onto the clamp ring
        source = moved(follower_strips[-outer], x, follower_y)
        drain = moved(follower_strips[1], x, follower_y)
        box(core, "met1", source[0], high - 0.23, source[2], source[1])
        top_side = (clamp_ring[0], clamp_ring[3] - 0.29, clamp_ring[2], clamp_ring[3])
        ring_pad(snap(x - 0.2), top_side[1], snap(x + 0.2), drain[1], top_side)

        # follower gate from its own output's trunk
        pads = [moved(r, x, follower_y) for r in follower_pads]
        gate = (pads[0][0], pads[0][1], pads[-1][2], snap(pads[0][1] + 0.375))
        box(core, "met1", *gate)
        gate_y = snap((gate[1] + gate[3]) / 2)
        via1(x, gate_y)
        trunk = trunks[side]
        box(core, "met2", min(trunk[0], x - 0.16), gate_y - 0.25, max(trunk[1], x + 0.16), gate_y + 0.25)
        stack(trunk[0], gate_y - 0.25, trunk[1], gate_y + 0.25, "met2", "met3")

        # bias pfet beside the load ring, its gate under the cm lane and its well joined to the loads' well
        bias_x = out(-1.5)
        core.add(gdstk.Reference(follower_bias, (bias_x, bias_y)))
        well = moved(rects(follower_bias, "nwell")[0], bias_x, bias_y)
        ring_edge = load_ring[0] if side == "p" else load_ring[2]
        box(core, "nwell", min(well[0], ring_edge), well[1], max(well[2], ring_edge), well[3])
        pad = moved(bias_pad, bias_x, bias_y)
        stack(pad[0], cm_y[0], pad[2], cm_y[1], "met1", "met2")
        bias_source = moved(bias_strips[1 - outer], bias_x, bias_y)
        bias_drain = moved(bias_strips[outer], bias_x, bias_y)
        ring_middle = snap(ring_edge - sign * ring_width / 2)
        box(core, "met1", min(bias_source[0], ring_middle), bias_source[1], max(bias_source[2], ring_middle),
            bias_source[3])
        top_side = (follower_ring[0], follower_ring[3] - 0.29, follower_ring[2], follower_ring[3])
        middle_x = snap((bias_drain[0] + bias_drain[2]) / 2)
        ring_pad(snap(middle_x - 0.2), top_side[1], snap(middle_x + 0.2), snap(top_side[3] + 0.1), top_side)
        box(core, "met1", bias_drain[0], top_side[3], bias_drain[2], bias_drain[3])

        # clamp ring up to the tail ring on a met1 strap
        strap = sorted((out(2.79), out(3.39)))
        box(core, "met1", strap[0], snap(clamp_y - 0.3), strap[1], tail_ring[1] + ring_width)
        left, right = sorted((out(1.9), out(2.19)))
        outer_side = (left, clamp_ring[1], right, clamp_ring[3])
        left, right = sorted((out(1.9), out(3.0)))
        ring_pad(left, snap(clamp_y - 0.3), right, snap(clamp_y + 0.3), outer_side)

    # cascode bias pfet under the diode, and the diode of its mirror to its right, in an n-well of their
    # own tied to vdda: their gates joined under the cm lane, the bias pfet's drain up to vcas, the
    # diode's drain to the line from the copy on met3, and the sources and ring to the vdda bar
    kb_cell = devices["preamp_cascode_bias"]
    kb_diff = rects(kb_cell, "diff")[0]
    kb_strips = sorted(r for r in rects(kb_cell, "met1") if r[1] < kb_diff[3])
    kb_pad = [r for r in rects(kb_cell, "met1") if r[1] >= kb_diff[3]][0]
    kb_x = snap((vcas_x[0] + vcas_x[1]) / 2 - (kb_strips[1][0] + kb_strips[1][2]) / 2)
    kb_y = snap(cm_y[0] - kb_pad[1])
    core.add(gdstk.Reference(kb_cell, (kb_x, kb_y)))
    kp_x = snap(kb_x + 3.0)
    core.add(gdstk.Reference(kb_cell, (kp_x, kb_y)))
    implant = rects(kb_cell, "psdm")[0]
    box(core, "psdm", *moved((implant[0], implant[1], implant[2] + kp_x - kb_x, implant[3]), kb_x, kb_y))
    kb_ring = li_ring(core, snap(kb_x - 1.8), snap(kb_y - 1.2), snap(kp_x + 1.8), snap(kb_y + 1.1), "n", 0.29)
    if kb_ring[0] - 0.18 < clamp_x["n"] + 1.35 + 0.29 + 0.18 + 1.27:
        raise ValueError("the cascode bias pfet's well is too close to the outn follower's well")
    pad = moved(kb_pad, kb_x, kb_y)
    box(core, "met1", pad[0], pad[1], snap(pad[2] + kp_x - kb_x), pad[3])
    kb_li = sorted(r for r in rects(kb_cell, "li") if r[1] < kb_diff[3])
    kb_source = moved(kb_li[0], kb_x, kb_y)
    box(core, "li", kb_ring[0], kb_source[1], kb_source[2], kb_source[3])
    kp_source = moved(kb_li[1], kp_x, kb_y)
    box(core, "li", kp_source[0], kp_source[1], kb_ring[2], kp_source[3])
    kp_drain = moved(kb_strips[0], kp_x, kb_y)
    box(core, "met1", kp_drain[0], kp_drain[1], snap(kp_drain[2] + 0.3), pad[3])
    mirror_low = (snap(cm_y[1] + 0.3), snap(cm_y[1] + 0.9))
    if mirror_low[1] > tail_ring[1] - 0.14 or mirror_x[0] < kp_drain[0] - 0.5 or mirror_x[1] > kp_drain[2] + 0.8:
        raise ValueError("the mirror's line does not land over the diode's drain")
    stack(mirror_x[0], mirror_low[0], mirror_x[1], mirror_low[1], "met1", "met3")
    box(core, "met1", mirror_x[0], pad[1], mirror_x[1], mirror_low[1])
    box(core, "met3", mirror_x[0], mirror_low[0], mirror_x[1], mirror_top[1])
    kb_drain = moved(kb_strips[1], kb_x, kb_y)
    kb_stack = (snap(cm_y[0] - 1.0), snap(cm_y[0] - 0.4))
    stack(vcas_x[0], kb_stack[0], vcas_x[1], kb_stack[1], "met1", "met3")
    box(core, "met1", kb_drain[0], kb_stack[0], kb_drain[2], kb_drain[3])
    vdda_x = (snap(kb_x - 1.6), snap(kb_x - 0.6))
    bottom_side = (kb_ring[0], kb_ring[1], kb_ring[2], snap(kb_ring[1] + 0.29))
    ring_pad(vdda_x[0], snap(bottom_side[3] - 0.6), vdda_x[1], bottom_side[3], bottom_side)
    stack(vdda_x[0], snap(bottom_side[3] - 0.6), vdda_x[1], bottom_side[3], "met1", "met3")
    box(core, "met3", vdda_x[0], load_ring[1], vdda_x[1], bottom_side[3])
    stack(vdda_x[0], load_ring[1], vdda_x[1], load_ring[1] + pad_height, "met1", "met3")

    # The rows run b a a b and a b b a, so both sides share the block's centre.
    # The upper row is mirrored, so every gate faces the channel between the rows.
    lower_order = "-" + "baab" * 4 + "-"
    upper_order = "-" + "abba" * 4 + "-"
    pair_inner = (snap(pair_left + ring_width), snap(tail_ring[3] + space + ring_width))
    x0 = snap(pair_inner[0] + 0.4 - pair_box[0][0])
    lower_y = snap(pair_inner[1] + 0.4 - pair_box[0][1])
    gate_top = max(pair_gate_top, max(r[3] for r in cascode_gates))
    channel = [lower_y + gate_top + 0.4]
    for step in (track, 0.4, track, 0.4, track, 0.4):
        channel.append(snap(channel[-1] + step))
    upper_y = snap(channel[-1] + gate_top)
    inn_bus, inp_bus, vcas_bus = (channel[0], channel[1]), (channel[2], channel[3]), (channel[4], channel[5])
    pair_ring = tap_ring(pair_inner[0], pair_inner[1], snap(pair_right - ring_width),
                         snap(upper_y - pair_box[0][1] + 0.4), "p")
    for layer in ("nsdm", "lvtn"):
        shape = rects(pair, layer)[0]
        left, right = x0 + shape[0], x0 + slot_x(slots - 1) + shape[2]
        box(core, layer, left, lower_y + shape[1], right, lower_y + shape[3])
        box(core, layer, left, upper_y - shape[3], right, upper_y - shape[1])

    # A p-tap strip down the channel keeps the inner diffusion within 15 um of a tap (LU.2).
    # It carries li only, so the gate stubs cross it on met1.
    middle = snap((lower_y + upper_y) / 2)
    strip_y = even(pair_ring[0], middle - 0.25, pair_ring[2], middle + 0.25)
    box(core, "tap", *strip_y)
    box(core, "li", *strip_y)
    box(core, "psdm", strip_y[0], strip_y[1] - 0.125, strip_y[2], strip_y[3] + 0.125)
    cuts(core, "licon", pair_ring[0] + ring_width + 0.2, strip_y[1], pair_ring[2] - ring_width - 0.2, strip_y[3])

    # run the channel buses to the input trunks; vcas spans the cascodes
    box(core, "met2", inp_x[0], inp_bus[0], pair_ring[2] - ring_width, inp_bus[1])
    box(core, "met2", pair_ring[0] + ring_width, inn_bus[0], inn_x[1], inn_bus[1])
    stack(inp_x[0], inp_bus[0], inp_x[1], inp_bus[1], "met2", "met3")
    stack(inn_x[0], inn_bus[0], inn_x[1], inn_bus[1], "met2", "met3")
    box(core, "met2", pair_ring[0] + ring_width, vcas_bus[0], pair_ring[2] - ring_width, vcas_bus[1])

    # draw the row buses: t the tail, n and p the pair's drains, o the cascodes' drains
    levels = {"t": (1.0, 2.2), "n": (4.2, 5.4), "p": (7.4, 8.6), "o": (10.6, 11.8)}
    strip_bottom = pair_strips[0][1]
    tail_trunk = (snap(center - track / 2), snap(center + track / 2))
    buses = []
    for origin_y, flip, order in ((lower_y, 1, lower_order), (upper_y, -1, upper_order)):
        row_buses = {}
        for net, (low, high) in levels.items():
            y0, y1 = sorted((origin_y + flip * (strip_bottom + low), origin_y + flip * (strip_bottom + high)))
            row_buses[net] = (snap(y0), snap(y1))
        buses.append(row_buses)
        box(core, "met2", x0 + slot_x(1) + pair_strips[0][0], row_buses["t"][0],
            x0 + slot_x(slots - 2) + pair_strips[-1][2], row_buses["t"][1])
        box(core, "met2", x0 + cascode_x["p"] + cascode_strips[0][0], row_buses["p"][0],
            x0 + slot_x(slots - 2) + pair_strips[-1][2], row_buses["p"][1])
        box(core, "met2", x0 + slot_x(1) + pair_strips[0][0], row_buses["n"][0],
            x0 + cascode_x["n"] + cascode_strips[-1][2], row_buses["n"][1])
        box(core, "met2", outp_x[0], row_buses["o"][0], x0 + cascode_x["p"] + cascode_strips[-2][2], row_buses["o"][1])
        box(core, "met2", x0 + cascode_x["n"] + cascode_strips[1][0], row_buses["o"][0], outn_x[1], row_buses["o"][1])
        stack(outp_x[0], row_buses["o"][0], outp_x[1], row_buses["o"][1], "met2", "met3")
        stack(outn_x[0], row_buses["o"][0], outn_x[1], row_buses["o"][1], "met2", "met3")
        stack(tail_trunk[0], row_buses["t"][0], tail_trunk[1], row_buses["t"][1], "met2", "met3")

        for slot, kind in enumerate(order):
            x = x0 + slot_x(slot)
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

        # Each cascode's outer strips take its side's pair drains and its inner strips its output;
        # its gates drop to vcas in the channel.
        for side in ("p", "n"):
            x = x0 + cascode_x[side]
            core.add(gdstk.Reference(cascode, (x, origin_y), x_reflection=flip < 0))
            strips = [mirrored(r, x, origin_y, flip) for r in cascode_strips]
            pads = [mirrored(r, x, origin_y, flip) for r in cascode_gates]
            for k, r in enumerate(strips):
                bus = row_buses[side] if k % 2 == 0 else row_buses["o"]
                stack(r[0] - 0.085, bus[0], r[2] + 0.085, bus[1], "met1", "met2")
            box(core, "met1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
            stub = (x - 0.2, x + 0.2)
            if flip > 0:
                box(core, "met1", stub[0], pads[0][1], stub[1], vcas_bus[1])
            else:
                box(core, "met1", stub[0], vcas_bus[0], stub[1], pads[0][3])
            stack(stub[0], vcas_bus[0], stub[1], vcas_bus[1], "met1", "met2")

    # join each side's drain buses across the rows on met3, over its cascodes' outer strips
    for side, strip in (("p", cascode_strips[0]), ("n", cascode_strips[-1])):
        middle_x = x0 + cascode_x[side] + (strip[0] + strip[2]) / 2
        strap = (snap(middle_x - 0.3), snap(middle_x + 0.3))
        for row_buses in buses:
            stack(strap[0], row_buses[side][0], strap[1], row_buses[side][1], "met2", "met3")
        box(core, "met3", strap[0], buses[0][side][0], strap[1], buses[1][side][1])

    # vcas bypass in its own p ring between the capacitors and the lines, under the vcas riser: its
    # strips drop to the ring, the ring joins the resistors' ring on met1, and its gates rise to vcas
    vcas_bypass = devices["preamp_vcas_bypass"]
    vb_strips = [r for r in rects(vcas_bypass, "met1") if r[3] - r[1] > 2]
    vb_gates = [r for r in rects(vcas_bypass, "met1") if r[3] - r[1] <= 2]
    (vb_left, vb_low), (vb_right, vb_high) = vcas_bypass.bounding_box()
    vb_x = snap((vcas_x[0] + vcas_x[1]) / 2)
    vb_y = snap((cap_top + outn_line[0]) / 2 - (vb_low + vb_high) / 2)
    core.add(gdstk.Reference(vcas_bypass, (vb_x, vb_y)))
    vb_ring = li_ring(core, snap(vb_x + vb_left - 0.4), snap(vb_y + vb_low - 0.4), snap(vb_x + vb_right + 0.4),
                      snap(vb_y + vb_high + 0.4), "p", 0.29)
    if vb_ring[1] < cap_top + space or vb_ring[3] > outn_line[0] - space or vb_ring[2] > outn_x[0] - space:
        raise ValueError("the vcas bypass does not fit between the capacitors, the lines and the outn trunk")
    for r in vb_strips:
        r = moved(r, vb_x, vb_y)
        box(core, "li", r[0], vb_ring[1], r[2], r[1] + 0.2)
    box(core, "nsdm", *moved(rects(vcas_bypass, "nsdm")[0], vb_x, vb_y))
    pads = [moved(r, vb_x, vb_y) for r in vb_gates]
    bar = (min(r[0] for r in pads), pads[0][1], max(r[2] for r in pads), pads[0][3])
    box(core, "met1", *bar)
    vb_stack = (bar[1], snap(bar[1] + 0.6))
    stack(vcas_x[0], vb_stack[0], vcas_x[1], vb_stack[1], "met1", "met3")
    right_side = (snap(vb_ring[2] - 0.29), vb_ring[1], vb_ring[2], vb_ring[3])
    tie_y = (snap(vb_y - 0.3), snap(vb_y + 0.3))
    ring_pad(right_side[0], tie_y[0], res_ring[0] + ring_width, tie_y[1], right_side)

    # vcas on met3 from the bypass past the bias pfet and the diode to the channel
    box(core, "met3", vcas_x[0], vb_stack[0], vcas_x[1], vcas_bus[1])
    stack(vcas_x[0], vcas_bus[0], vcas_x[1], vcas_bus[1], "met2", "met3")

    # draw the trunks
    top = snap(pair_ring[3] + space + pad_height)
    box(core, "met3", tail_trunk[0], tail_bus[0], tail_trunk[1], buses[1]["t"][1])
    stack(tail_trunk[0], tail_bus[0], tail_trunk[1], tail_bus[1], "met2", "met3")
    box(core, "met3", outp_x[0], 0, outp_x[1], buses[1]["o"][1])
    box(core, "met3", outn_x[0], 0, outn_x[1], buses[1]["o"][1])
    box(core, "met3", inp_x[0], inp_bus[0], inp_x[1], top)
    box(core, "met3", inn_x[0], inn_bus[0], inn_x[1], top)

    # bypass capacitor in its own p ring at the left, between the capacitors and the loads: its
    # strips drop to the ring, which runs to vssa with the others below, and its gates rise to ib on met3
    bypass = devices["preamp_bypass"]
    bypass_strips = [r for r in rects(bypass, "met1") if r[3] - r[1] > 2]
    bypass_gates = [r for r in rects(bypass, "met1") if r[3] - r[1] <= 2]
    bypass_box = bypass.bounding_box()
    bypass_inner = (snap(outp_x[1] + space + 1.0 + ring_width), snap(cap_top + space + ring_width))
    bypass_origin = place(core, bypass, bypass_inner[0] + 0.4, bypass_inner[1] + 0.4)
    bypass_top = snap(bypass_box[1][1] + bypass_origin[1] + 0.4)
    bypass_right = snap(bypass_box[1][0] + bypass_origin[0] + 0.4)
    bypass_ring = tap_ring(bypass_inner[0], bypass_inner[1], bypass_right, bypass_top, "p")
    if bypass_ring[3] > load_ring[1] - space:
        raise ValueError("the bypass capacitor does not fit under the loads")
    box(core, "nsdm", *hull([moved(r, *bypass_origin) for r in rects(bypass, "nsdm")]))
    for r in bypass_strips:
        r = moved(r, *bypass_origin)
        box(core, "met1", r[0], bypass_ring[1], r[2], r[1] + 0.5)
    pads = [moved(r, *bypass_origin) for r in bypass_gates]
    bar = (min(r[0] for r in pads), pads[0][1], max(r[2] for r in pads), pads[0][3])
    box(core, "met1", *bar)
    riser = (snap(outp_x[1] + space), snap(outp_x[1] + space + track))
    # The landing sits over the middle of the first gate finger, clear of the strips and the ring.
    finger = snap((pads[0][0] + pads[0][2]) / 2)
    landing = (snap(bar[3] - 0.6), bar[3])
    stack(finger - 0.5, landing[0], finger + 0.5, landing[1], "met1", "met2")
    box(core, "met2", riser[0], landing[0], finger + 0.5, landing[1])
    stack(riser[0], landing[0], riser[1], landing[1], "met2", "met3")
    box(core, "met3", riser[0], landing[0], riser[1], ib_y[1])
    stack(riser[0], ib_y[0], riser[1], ib_y[1], "met2", "met3")

    # tie the tail, pair and bypass rings to vssa
    for tie_ring in (tail_ring, pair_ring, bypass_ring):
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
        "sel64": ("met2", (0, 1.0, pad_height, 1.5)),
        "phi_ref": ("met2", (0, 0.2, pad_height, 0.7)),
    }
    return core, ports
