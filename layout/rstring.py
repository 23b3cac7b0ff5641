"""Resistor string layout"""

import gdstk

from primitives import box, moved, place, rects, snap, via_stack

RSTRING_DEVICES = {
    "rstring_row": ("res_xhigh_po_0p69", {"l": 50.72, "nx": 18}),
}


def rstring(devices):
    """Sixteen segments in series between two dummies, in the generator's own p-tap ring."""
    core = gdstk.Cell("rstring_core")
    row = devices["rstring_row"]
    dx, dy = place(core, row, 1.6, 1.3)

    # find the heads and the ring in the generated cell
    heads = [moved(rect, dx, dy) for rect in rects(row, "met1")]
    bottoms = sorted((rect for rect in heads if rect[1] < dy), key=lambda rect: rect[0])
    tops = sorted((rect for rect in heads if rect[1] > dy), key=lambda rect: rect[0])
    taps = [moved(rect, dx, dy) for rect in rects(row, "tap")]
    left = min(rect[0] for rect in taps)
    right = max(rect[2] for rect in taps)
    floor = min(rect[1] for rect in taps)

    # tie both heads of each dummy to the ring
    for head in (tops[0], bottoms[0]):
        box(core, "li", left, head[1] - 0.025, head[2] + 0.05, head[3] + 0.03)
    for head in (tops[-1], bottoms[-1]):
        box(core, "li", head[0] - 0.05, head[1] - 0.025, right, head[3] + 0.03)

    # join the segments in series, alternately at the bottom and the top
    for k in range(1, 16):
        heads_here = bottoms if k % 2 else tops
        first, second = heads_here[k], heads_here[k + 1]
        box(core, "met1", first[0], first[1], second[2], first[3])

    # bring nin, tap and vg out on met2 over the dummies and the ring
    pad = 1.2
    ports = {}
    exits = {"nin": (tops[1], -1), "tap": (bottoms[1], -1), "vg": (tops[16], 1)}
    for name, (head, side) in exits.items():
        y0 = (head[1] + head[3]) / 2 - pad / 2
        via_stack(core, head[0], y0, head[2], y0 + pad, "met1", "met2")
        if side < 0:
            x0 = left - 0.6 - pad
            box(core, "met2", x0, y0, head[2], y0 + pad)
        else:
            x0 = right + 0.6
            box(core, "met2", head[0], y0, x0 + pad, y0 + pad)
        ports[name] = ("met2", (snap(x0), snap(y0), snap(x0 + pad), snap(y0 + pad)))

    # strap the bottom of the ring on met1 for vssa
    strap = (left, floor - 1.1, right, floor + 0.23)
    via_stack(core, *strap, "li", "met1")
    ports["vssa"] = ("met1", tuple(snap(value) for value in strap))
    return core, ports
