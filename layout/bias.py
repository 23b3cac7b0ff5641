"""Current reference layout"""

import gdstk

from primitives import GRID, box, cuts, moved, rects, ring, snap, via_stack

BIAS_DEVICES = {
    "bias_unit": ("nfet_01v8", {"w": 20, "l": 1, "nf": 1, "guard": 0, "topc": 1, "botc": 0}),
    "bias_mirror": ("pfet_01v8", {"w": 12, "l": 4, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    "bias_sense_up": ("pfet_01v8", {"w": 1, "l": 20, "nf": 1, "guard": 0}),
    # the 80/1 pull-down as four 20 um fingers, the height of the core row
    "bias_sense_down": ("nfet_01v8", {"w": 20, "l": 1, "nf": 4, "guard": 0, "topc": 1, "botc": 0}),
    "bias_kick": ("nfet_01v8", {"w": 1, "l": 1, "nf": 1, "guard": 0, "topc": 0, "botc": 1}),
    "bias_res": ("res_high_po_0p69", {"w": 0.69, "l": 59}),
}


def bias(devices):
    """Beta multiplier row under the mirror row, start-up branch to their right, resistor along the bottom.

    Both rows face their gates into the channel between them, where vnb and vpb cross on met2.
    """
    from math import pi

    core = gdstk.Cell("bias_core")
    unit, mirror, res = devices["bias_unit"], devices["bias_mirror"], devices["bias_res"]
    sense_up, sense_down, kick = devices["bias_sense_up"], devices["bias_sense_down"], devices["bias_kick"]
    ring_width, inside, gap = 0.4, 0.8, 0.27

    def even(x0, y0, x1, y1):
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        if round((x0 + x1) / GRID) % 2:
            x1 = snap(x1 - GRID)
        if round((y0 + y1) / GRID) % 2:
            y1 = snap(y1 - GRID)
        return x0, y0, x1, y1

    def stack(x0, y0, x1, y1, bottom="met1", top="met2"):
        via_stack(core, *even(x0, y0, x1, y1), bottom, top)

    def put(cell, x, y):
        """Place a device with the lower-left corner of its diffusion at (x, y), and return its shapes."""
        diff = rects(cell, "diff")[0]
        dx, dy = snap(x - diff[0]), snap(y - diff[1])
        core.add(gdstk.Reference(cell, (dx, dy)))
        metal = [moved(r, dx, dy) for r in rects(cell, "met1")]
        return {"diff": moved(diff, dx, dy), "cell": cell, "offset": (dx, dy),
                "strips": sorted(r for r in metal if r[3] - r[1] > r[2] - r[0]),
                "pads": sorted(r for r in metal if r[3] - r[1] <= r[2] - r[0])}

    def row(cell, count, x, y):
        units = []
        for _ in range(count):
            units.append(put(cell, x, y))
            x = units[-1]["diff"][2] + gap
        return units

    def cover(units, layer):
        found = [moved(r, *u["offset"]) for u in units for r in rects(u["cell"], layer)]
        box(core, layer, min(r[0] for r in found), min(r[1] for r in found),
            max(r[2] for r in found), max(r[3] for r in found))

    def drop(strip, y0, y1):
        """Via a strip up to met2 over the height of a bus."""
        stack(strip[0] - 0.085, y0, strip[2] + 0.085, y1)

    def column(x0, x1, y0, y1):
        """A tap column across a ring, carrying li only."""
        box(core, "tap", x0, y0, x1, y1)
        box(core, "li", x0, y0, x1, y1)
        cuts(core, "licon", x0, y0 + 0.2, x1, y1 - 0.2)

    def middle(rect):
        return snap((rect[0] + rect[2]) / 2)

    def width(cell):
        diff = rects(cell, "diff")[0]
        return diff[2] - diff[0]

    # set the heights from the vssa bar up
    floor = 1.0
    res_y = floor + 1.6
    n_outer = snap(res_y + 1.72)
    n_inner = snap(n_outer + ring_width)
    n_diff = snap(n_inner + 1.0)
    n_mid = snap(n_diff + 10.0)

    # set the x plan from the mirror row
    left = 0.6
    mirror_x = snap(left + 1.0)
    mirror_end = snap(mirror_x + 10 * width(mirror) + 9 * gap)
    centre = snap((mirror_x + mirror_end) / 2)
    tap_x = (snap(mirror_end + 0.3), snap(mirror_end + 0.71))
    sense_x = snap(tap_x[1] + 1.0)
    right = snap(sense_x + width(sense_up) + 1.0)

    # place the beta multiplier row: dummy, four units, the diode, four units, dummy
    core_x = snap(centre - (11 * width(unit) + 10 * gap) / 2)
    beta = row(unit, 11, core_x, n_diff)
    cover(beta, "nsdm")
    vnb_line = (beta[1]["pads"][0][1], snap(beta[1]["pads"][0][3] + 0.3))
    n_top = snap(vnb_line[1] + inside)
    n_ring = ring(core, *even(left, n_inner, right, n_top), "p", width=ring_width)

    # place the start-up pull-down at the right end, the kick beside it, behind a p-tap column
    pull_down = put(sense_down, snap(right - 1.0 - width(sense_down)), n_diff)
    kicker = put(kick, snap(pull_down["diff"][0] - 1.0 - width(kick)), snap(n_mid + 3.1))
    column(*tap_x, n_inner, n_top)
    box(core, "psdm", tap_x[0] - 0.125, n_inner, tap_x[1] + 0.125, n_top)

    # choose the met2 bus heights of the core row and of st
    vr_bus = (snap(n_mid - 1.4), snap(n_mid - 0.2))
    vpb_bus = (snap(n_mid + 3.2), snap(n_mid + 4.4))
    st_bus = (snap(n_mid + 1.8), snap(n_mid + 2.9))

    # wire the core row, odd units running source then drain
    for index, device in enumerate(beta):
        strips, pad = device["strips"], device["pads"][0]
        if index in (0, 10):
            box(core, "met1", strips[0][0], strips[0][3] - 0.5, strips[-1][2], pad[3])
            for strip in strips:
                box(core, "met1", strip[0], n_inner, strip[2], strip[1] + 0.5)
            continue
        source, drain = strips if index % 2 else strips[::-1]
        if index == 5:
            box(core, "met1", source[0], n_inner, source[2], source[1] + 0.5)
            box(core, "met1", drain[0], drain[3] - 0.5, drain[2], vnb_line[0])
            continue
        drop(source, *vr_bus)
        drop(drain, *vpb_bus)

    # draw the vnb gate lines over the core row and the pull-down fingers
    box(core, "met1", beta[1]["pads"][0][0], vnb_line[0], beta[9]["pads"][0][2], vnb_line[1])
    startup_x = snap(kicker["strips"][1][0] - 0.4)
    box(core, "met1", startup_x, vnb_line[0], pull_down["pads"][-1][2], vnb_line[1])

    # The right dummy's tied gate sits in the line's path, so the two lines are joined over it on met2.
    jumper = (snap(beta[9]["pads"][0][2] - 0.6), snap(startup_x + 0.6))
    box(core, "met2", jumper[0], vnb_line[0], jumper[1], vnb_line[1])
    stack(jumper[0], vnb_line[0], jumper[0] + 0.6, vnb_line[1])
    stack(startup_x, vnb_line[0], jumper[1], vnb_line[1])
    for strip in pull_down["strips"][::2]:
        box(core, "met1", strip[0], n_inner, strip[2], strip[1] + 0.5)
    for strip in pull_down["strips"][1::2]:
        drop(strip, *st_bus)

    # wire the kick with its drain on vpb, source up to vnb and gate down onto st
    kick_drain, kick_source = kicker["strips"]
    kick_gate = kicker["pads"][0]
    drop(kick_drain, kick_drain[1], kick_drain[3])
    box(core, "met1", kick_source[0], kick_source[3] - 0.3, kick_source[2], vnb_line[0])
    box(core, "met1", kick_gate[0], st_bus[0], kick_gate[2], kick_gate[3])
    stack(kick_gate[0], st_bus[0], kick_gate[2], st_bus[1])

    # set the mirror row heights, the vpb line below it
    p_outer = snap(n_ring[3] + 2.4)
    p_inner = snap(p_outer + ring_width)
    pad_depth = rects(mirror, "diff")[0][1] - rects(mirror, "met1")[1][1]
    p_diff = snap(p_inner + inside + 0.3 + pad_depth)
    p_mid = snap(p_diff + 6.0)

    # place the mirror row as dummy, P O P M D P O P, dummy, so that every group shares its centre
    order = "-POPMDPOP-"
    drains = {"P": "ib_preamp", "O": "ib_opamp", "M": "vnb", "D": "vpb"}
    mirrors = row(mirror, 10, mirror_x, p_diff)
    cover(mirrors, "psdm")
    p_top = snap(mirrors[0]["diff"][3] + 1.0)

    # place the sense stack in the same well, behind an n-tap column
    sense_y = [snap(p_mid + offset - 0.5) for offset in (4.2, 1.4, -1.4, -4.2)]
    senses = [put(sense_up, sense_x, y) for y in sense_y]
    column(*tap_x, p_inner, p_top)
    box(core, "nsdm", mirror_end + 0.125, p_inner, sense_x - 0.125, p_top)
    p_ring = ring(core, *even(left, p_inner, right, p_top), "n", width=ring_width)

    # wire the mirror row, with ib_preamp above ib_opamp and vnb taken from the bottom of M
    preamp_bus = (snap(p_mid + 3.0), snap(p_mid + 4.2))
    opamp_bus = (snap(p_mid + 0.6), snap(p_mid + 1.8))
    vnb_tap = (snap(p_mid - 5.0), snap(p_mid - 3.8))
    vpb_line = (snap(mirrors[1]["pads"][0][1] - 0.3), mirrors[1]["pads"][0][3])
    box(core, "met1", mirrors[1]["pads"][0][0], vpb_line[0], mirrors[8]["pads"][0][2], vpb_line[1])
    taps = {}
    for index, (kind, device) in enumerate(zip(order, mirrors)):
        strips, pad = device["strips"], device["pads"][0]
        if kind == "-":
            box(core, "met1", strips[0][0], pad[1], strips[-1][2], strips[0][1] + 0.5)
            for strip in strips:
                box(core, "met1", strip[0], strip[3] - 0.5, strip[2], p_top)
            continue
        source, drain = strips if index % 2 else strips[::-1]
        box(core, "met1", source[0], source[3] - 0.5, source[2], p_top)
        net = drains[kind]
        taps.setdefault(net, []).append(drain)
        if net == "ib_preamp":
            drop(drain, *preamp_bus)
        elif net == "ib_opamp":
            drop(drain, *opamp_bus)
        elif net == "vnb":
            drop(drain, *vnb_tap)
        else:
            box(core, "met1", drain[0], vpb_line[1] - 0.1, drain[2], drain[1] + 0.5)

    # take vnb from M down to the core row's gate line
    strip = taps["vnb"][0]
    x0, x1 = snap(strip[0] - 0.085), snap(strip[2] + 0.085)
    box(core, "met2", x0, vnb_line[0], x1, vnb_tap[1])
    stack(x0, vnb_line[0], x1, vnb_line[1])

    # take vpb from the core row's drain bus up to the mirror's gate line beside D
    strip = taps["vpb"][0]
    x0, x1 = snap(strip[0] - 0.085), snap(strip[2] + 0.085)
    box(core, "met2", x0, vpb_bus[0], x1, vpb_line[1])
    stack(x0, vpb_line[0], x1, vpb_line[1])

    # run the vpb bus out to the kick
    box(core, "met2", beta[1]["strips"][0][0] - 0.085, vpb_bus[0], kick_drain[2] + 0.085, vpb_bus[1])

    # snake the sense stack from vdda at the top right to st at the bottom right
    for upper, lower, side in ((senses[0], senses[1], 0), (senses[1], senses[2], 1), (senses[2], senses[3], 0)):
        top_strip, bottom_strip = upper["strips"][side], lower["strips"][side]
        bar = (top_strip[0] - 0.5, top_strip[0] - 0.2) if side == 0 else (top_strip[2] + 0.2, top_strip[2] + 0.5)
        box(core, "met1", bar[0], bottom_strip[1], bar[1], top_strip[3])
        for strip in (top_strip, bottom_strip):
            box(core, "met1", min(strip[0], bar[0]), strip[1], max(strip[2], bar[1]), strip[3])
    strip = senses[0]["strips"][1]
    box(core, "met1", strip[0], strip[1], right, strip[3])

    # take st from the bottom of the stack down to the pull-down drains
    strip = senses[3]["strips"][1]
    x0, x1 = snap(strip[0] - 0.085), snap(strip[2] + 0.085)
    stack(x0, strip[1], x1, strip[3])
    box(core, "met2", x0, st_bus[0], x1, strip[3])
    box(core, "met2", kick_gate[0], st_bus[0], x1, st_bus[1])

    # join the sense gates on one met1 bar and take them down to the core ring on met2
    gate_x = middle(senses[0]["diff"])
    gate_low = snap(senses[3]["pads"][0][1] - 0.6)
    box(core, "met1", gate_x - 0.5, gate_low, gate_x + 0.5, senses[0]["pads"][-1][3])
    stack(gate_x - 0.5, gate_low, gate_x + 0.5, gate_low + 0.5)
    box(core, "met2", gate_x - 0.5, n_ring[3] - ring_width, gate_x + 0.5, gate_low + 0.5)
    stack(gate_x - 0.5, n_ring[3] - ring_width, gate_x + 0.5, n_ring[3])

    # lay the resistor on its side along the bottom, vr at its left head
    res_x = snap((left + right) / 2)
    core.add(gdstk.Reference(res, (res_x, res_y), rotation=pi / 2))
    heads = sorted(moved((-r[3], r[0], -r[1], r[2]), res_x, res_y) for r in rects(res, "met1"))
    head = heads[0]
    stack(*head)
    box(core, "met2", head[0], head[1], head[2], vr_bus[1])
    box(core, "met2", head[0], vr_bus[0], beta[-2]["strips"][-1][2] + 0.085, vr_bus[1])

    # tie the guard ring and the right head down to the vssa bar
    guard = (snap(res_x - 30.0), snap(res_y - 0.995), snap(res_x + 30.0), snap(res_y - 0.825))
    cuts(core, "mcon", *guard)
    box(core, "met1", guard[0] - 0.1, 0, guard[2] + 0.1, guard[3] + 0.03)
    head = heads[1]
    box(core, "met1", head[0], 0, head[2], head[3])

    # draw the vssa bar along the bottom, strapped to the core ring, and the vdda bar along the top
    width = snap(right + ring_width + 0.6)
    top = snap(p_ring[3] + 1.0)
    box(core, "met1", 0, 0, width, floor)
    for x0 in (n_ring[0], n_ring[2] - ring_width):
        box(core, "met1", x0, 0, x0 + ring_width, n_ring[1] + ring_width)
    box(core, "met1", 0, p_ring[3] - ring_width, width, top)

    # bring the outputs straight up to the top edge, ib_opamp over the left dummy and ib_preamp over the last P
    opamp_x = middle(mirrors[0]["diff"])
    box(core, "met2", opamp_x - 0.5, opamp_bus[0], taps["ib_opamp"][-1][2] + 0.085, opamp_bus[1])
    box(core, "met2", opamp_x - 0.5, opamp_bus[0], opamp_x + 0.5, top)
    preamp_x = middle(taps["ib_preamp"][-1])
    box(core, "met2", taps["ib_preamp"][0][0] - 0.085, preamp_bus[0], preamp_x + 0.5, preamp_bus[1])
    box(core, "met2", preamp_x - 0.5, preamp_bus[0], preamp_x + 0.5, top)

    ports = {
        "vdda": ("met1", (0, snap(top - 1.0), 2.0, top)),
        "vssa": ("met1", (0, 0, 2.0, floor)),
        "ib_opamp": ("met2", (snap(opamp_x - 0.5), snap(top - 1.0), snap(opamp_x + 0.5), top)),
        "ib_preamp": ("met2", (snap(preamp_x - 0.5), snap(top - 1.0), snap(preamp_x + 0.5), top)),
    }
    return core, ports
