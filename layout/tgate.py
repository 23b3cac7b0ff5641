"""Transmission gate layout"""

import gdstk

from primitives import box, moved, place, rects, size, snap, via_stack

TGATE_DEVICES = {
    "tgate_nswitch": ("nfet_01v8_lvt", {"w": 8, "l": 0.15, "topc": 0}),
    "tgate_pswitch": ("pfet_01v8_lvt", {"w": 10, "l": 0.35, "nf": 2, "topc": 0}),
    "tgate_n1": ("nfet_01v8", {"w": 1, "l": 0.15, "topc": 0}),
    "tgate_p1": ("pfet_01v8", {"w": 2, "l": 0.15, "topc": 0}),
    "tgate_n2": ("nfet_01v8", {"w": 1, "l": 0.15, "botc": 0}),
    "tgate_p2": ("pfet_01v8", {"w": 2, "l": 0.15, "botc": 0}),
}


def tgate(devices):
    """Switch pair on top with a and b above it, driver row and control wiring underneath.

    Every gate is contacted on the side facing the drivers, so no control metal comes near a or b.
    """
    core = gdstk.Cell("tgate_core")
    rail = 1.0
    row, lower, upper, switches = 3.3, 7.4, 8.2, 9.2
    bar = 0.5

    # place the drivers, n2 n1 p1 p2 from the left
    drivers = {"tgate_n2": 0.0, "tgate_n1": 2.4, "tgate_p1": 5.6, "tgate_p2": 8.11}
    offsets = {name: place(core, devices[name], x, row) for name, x in drivers.items()}

    # centre the pmos switch over the p1 drain, which rises straight into its gate bar
    drain = min(rect for rect in rects(devices["tgate_p1"], "met1") if rect[3] - rect[1] > 0.6)
    centre = (drain[0] + drain[2]) / 2 + offsets["tgate_p1"][0]
    pswitch_width = size(devices["tgate_pswitch"])[0]
    offsets["tgate_pswitch"] = place(core, devices["tgate_pswitch"], centre - pswitch_width / 2, switches)
    offsets["tgate_nswitch"] = place(core, devices["tgate_nswitch"], 1.5, switches)

    # collect strips, gate pads and ring of each device
    parts = {}
    for name, (dx, dy) in offsets.items():
        metal = [moved(rect, dx, dy) for rect in rects(devices[name], "met1")]
        taps = [moved(rect, dx, dy) for rect in rects(devices[name], "tap")]
        parts[name] = {
            "strips": sorted(rect for rect in metal if rect[3] - rect[1] > 0.6),
            "gates": sorted(rect for rect in metal if rect[3] - rect[1] <= 0.6),
            "ring": (min(r[0] for r in taps), min(r[1] for r in taps), max(r[2] for r in taps), max(r[3] for r in taps)),
        }
    n1, n2, p1, p2 = (parts[name] for name in ("tgate_n1", "tgate_n2", "tgate_p1", "tgate_p2"))
    nswitch, pswitch = parts["tgate_nswitch"], parts["tgate_pswitch"]
    width = snap(size(core)[0])

    # cover both driver pfets with one n-well
    box(core, "nwell", drivers["tgate_p1"], row, width, row + size(devices["tgate_p2"])[1])

    # draw vss on met1 and vdd on met2 along the bottom
    box(core, "met1", 0, 0, width, rail)
    box(core, "met2", 0, rail + 0.3, width, 2 * rail + 0.3)

    # tie the driver sources to their rings
    for part, side in ((n1, 0), (n2, 0), (p1, 1), (p2, 1)):
        strip = part["strips"][side]
        middle = (strip[1] + strip[3]) / 2
        if side == 0:
            box(core, "li", part["ring"][0], middle - 0.15, strip[0] + 0.2, middle + 0.15)
        else:
            box(core, "li", strip[2] - 0.2, middle - 0.15, part["ring"][2], middle + 0.15)

    # strap the driver rings to the rails
    for part, side, top in ((n1, 0, rail), (n2, 0, rail), (p1, 1, 2 * rail + 0.3), (p2, 1, 2 * rail + 0.3)):
        ring = part["ring"]
        x0 = ring[0] + 0.1 if side == 0 else ring[2] - 0.5
        via_stack(core, x0, ring[1] - 0.14, x0 + 0.4, ring[1] + 0.17, "li", "met1")
        if side == 0:
            box(core, "met1", x0, 0, x0 + 0.4, ring[1])
        else:
            via_stack(core, x0, rail + 0.3, x0 + 0.4, top, "met1", "met2")
            box(core, "met1", x0, rail + 0.3, x0 + 0.4, ring[1])

    # strap the switch rings to the driver rings, clear of the risers beside them
    for switch, driver, x0 in ((nswitch, n1, 2.84), (pswitch, p1, p1["ring"][2] - 0.58)):
        via_stack(core, x0, switch["ring"][1] - 0.14, x0 + 0.44, switch["ring"][1] + 0.17, "li", "met1")
        via_stack(core, x0, driver["ring"][3] - 0.17, x0 + 0.44, driver["ring"][3] + 0.14, "li", "met1")
        box(core, "met1", x0, driver["ring"][3], x0 + 0.44, switch["ring"][1])

    # bring ctl from a met3 pad at the bottom to the first inverter
    gate_n1, gate_p1 = n1["gates"][0], p1["gates"][0]
    box(core, "met1", gate_n1[0], 2.5, gate_p1[2], 3.0)
    for gate in (gate_n1, gate_p1):
        box(core, "met1", gate[0], 2.5, gate[2], gate[3])
    middle = (n1["ring"][2] + p1["ring"][0]) / 2
    via_stack(core, middle - 0.25, 2.5, middle + 0.25, 3.0, "met1", "met3")
    box(core, "met3", middle - 0.6, 0, middle + 0.6, 3.0)

    # join ctlb on the lower bar: first inverter drains, second inverter gates, pmos switch gate
    landings = []
    for part in (n2, p2):
        gate = part["gates"][0]
        box(core, "met1", gate[0], gate[1], gate[2], lower + bar)
        landings.append((gate[0] + gate[2]) / 2)
    drain = n1["strips"][1]
    box(core, "met1", drain[0], drain[1], drain[2], lower + bar)
    landings.append((drain[0] + drain[2]) / 2)
    pgates = pswitch["gates"]
    box(core, "met1", pgates[0][0], pgates[0][1], pgates[-1][2], pgates[0][3])
    drain = p1["strips"][0]
    box(core, "met1", drain[0], drain[1], drain[2], pgates[0][3])
    landings.append((drain[0] + drain[2]) / 2)
    for x in landings:
        via_stack(core, x - 0.17, lower, x + 0.17, lower + bar, "met1", "met2")
    box(core, "met2", min(landings) - 0.17, lower, max(landings) + 0.17, lower + bar)

    # join ctlb2 on the upper bar: second inverter drains, nmos switch gate
    landings = []
    for part, side in ((n2, 1), (p2, 0)):
        drain = part["strips"][side]
        if side == 1:
            jog, riser = (drain[0], drain[2] + 0.295), (drain[2] + 0.005, drain[2] + 0.295)
        else:
            jog, riser = (drain[0] - 0.295, drain[2]), (drain[0] - 0.295, drain[0] - 0.005)
        box(core, "met1", jog[0], drain[1] + 0.3, jog[1], drain[3])
        box(core, "met1", riser[0], drain[1] + 0.3, riser[1], upper + bar)
        landings.append((riser[0] + riser[1]) / 2)
    gate = nswitch["gates"][0]
    box(core, "met1", gate[0], upper, gate[2], gate[3])
    landings.append((gate[0] + gate[2]) / 2)
    for x in landings:
        via_stack(core, x - 0.17, upper, x + 0.17, upper + bar, "met1", "met2")
    box(core, "met2", min(landings) - 0.17, upper, max(landings) + 0.17, upper + bar)

    # run a and b out on met2 bars across the top
    ceiling = max(pswitch["ring"][3], nswitch["ring"][3]) + 0.4
    a_bar, b_bar = (ceiling, ceiling + 1.0), (ceiling + 1.3, ceiling + 2.3)
    n_strips, p_strips = nswitch["strips"], pswitch["strips"]
    for strip, (y0, y1), grow in ((n_strips[0], a_bar, -1), (p_strips[1], a_bar, 0),
                                  (n_strips[1], b_bar, 1), (p_strips[0], b_bar, -1), (p_strips[2], b_bar, 1)):
        box(core, "met1", strip[0], strip[1], strip[2], y1)
        x0 = strip[2] - 0.34 if grow < 0 else strip[0] if grow > 0 else (strip[0] + strip[2]) / 2 - 0.17
        via_stack(core, x0, y0, x0 + 0.34, y1, "met1", "met2")
    box(core, "met2", 0, a_bar[0], p_strips[1][2] + 0.2, a_bar[1])
    box(core, "met2", 0, a_bar[0], 1.2, b_bar[1])
    box(core, "met2", 1.6, b_bar[0], width, b_bar[1])

    ports = {
        "a": ("met2", (0.0, snap(b_bar[1] - 1.2), 1.2, snap(b_bar[1]))),
        "b": ("met2", (snap(width - 1.2), snap(b_bar[0]), width, snap(b_bar[1]))),
        "ctl": ("met3", (snap(middle - 0.6), 0.0, snap(middle + 0.6), 1.2)),
        "vdd": ("met2", (0.0, rail + 0.3, width, 2 * rail + 0.3)),
        "vss": ("met1", (0.0, 0.0, width, rail)),
    }
    return core, ports
