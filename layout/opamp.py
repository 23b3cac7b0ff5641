"""Op-amp layout"""

import gdstk

from primitives import GRID, box, cuts, moved, place, rects, ring, snap, via_stack

OPAMP_DEVICES = {
    "opamp_pair": ("nfet_01v8_lvt", {"w": 24, "l": 4, "nf": 1, "guard": 0}),
    "opamp_load": ("pfet_01v8_lvt", {"w": 12, "l": 12, "nf": 1, "guard": 0}),
    # the 36/2 output device as three 12 um fingers, the height of the load row
    "opamp_drive": ("pfet_01v8_lvt", {"w": 12, "l": 2, "nf": 3, "guard": 0}),
    "opamp_sink": ("nfet_01v8", {"w": 30, "l": 2, "nf": 1, "guard": 0}),
    "opamp_rz": ("res_high_po_0p69", {"w": 0.69, "l": 30.73}),
    "opamp_cc": ("cap_mim_m3_1", {"w": 27, "l": 27, "nx": 2, "ny": 2}),
}


def opamp(devices):
    """Return the op-amp core cell and its ports, each a (metal, rectangle) pair."""
    from math import pi

    core = gdstk.Cell("opamp_core")
    pair, load, drive, sink = (devices[f"opamp_{name}"] for name in ("pair", "load", "drive", "sink"))
    rz, cc = devices["opamp_rz"], devices["opamp_cc"]
    ring_width, inside, bus, gap = 0.4, 0.8, 0.7, 0.45

    def anatomy(cell):
        metal = rects(cell, "met1")
        gates = [r for r in metal if r[2] - r[0] > r[3] - r[1]]
        (_, bottom), (_, top) = cell.bounding_box()
        return {"diff": rects(cell, "diff")[0], "strips": sorted(r for r in metal if r not in gates),
                "top": sorted(r for r in gates if r[1] > 0), "bottom": sorted(r for r in gates if r[3] < 0),
                "extent": (bottom, top)}

    def row(units, x, y):
        """Place units left to right from a diffusion edge, 0.27 um apart, centred on y."""
        placed = []
        for cell, nets, gate in units:
            shape = anatomy(cell)
            (cell_left, cell_bottom), _ = cell.bounding_box()
            dx, dy = place(core, cell, x - shape["diff"][0] + cell_left, y + cell_bottom)
            unit = {key: [moved(r, dx, dy) for r in shape[key]] for key in ("strips", "top", "bottom")}
            unit.update(diff=moved(shape["diff"], dx, dy), offset=(dx, dy), cell=cell, nets=nets, gate=gate)
            placed.append(unit)
            x = unit["diff"][2] + 0.27
        return placed

    def cover(units, layer):
        found = [moved(r, *unit["offset"]) for unit in units for r in rects(unit["cell"], layer)]
        box(core, layer, min(r[0] for r in found), min(r[1] for r in found),
            max(r[2] for r in found), max(r[3] for r in found))

    def groups(units):
        """Source and drain strips in order, neighbours on one net merged, widened for vias."""
        found = []
        for unit in units:
            for strip, net in zip(unit["strips"], unit["nets"]):
                if found and found[-1][4] == net and strip[0] - found[-1][2] < 0.5:
                    found[-1][2] = snap(strip[2] + 0.05)
                else:
                    found.append([snap(strip[0] - 0.05), strip[1], snap(strip[2] + 0.05), strip[3], net])
        return found

    def stack(x0, y0, x1, y1, bottom, top):
        """A via stack cut back to whole hundredths of a micron.

        The cut arrays are centred, so an odd number of grid steps across would put them half a step
        off the grid and let the rounding close one gap below the minimum spacing.
        """
        x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
        x1 = snap(x1 - GRID * (round((x1 - x0) / GRID) % 2))
        y1 = snap(y1 - GRID * (round((y1 - y0) / GRID) % 2))
        via_stack(core, x0, y0, x1, y1, bottom, top)

    buses = {}

    def band(name, y0, height=bus):
        buses[name] = [float("inf"), snap(y0), float("-inf"), snap(y0 + height)]
        return buses[name]

    def reach(name, x0, x1):
        buses[name][0] = min(buses[name][0], x0)
        buses[name][2] = max(buses[name][2], x1)

    def riser(group, end, *names):
        """Strap a strip group to met2, run it to end, and drop vias onto the buses named."""
        x0, y0, x1, y1, _ = group
        stack(x0, y0 + 0.1, x1, y1 - 0.1, "met1", "met2")
        box(core, "met2", x0, min(end, y0 + 0.1), x1, max(end, y1 - 0.1))
        for name in names:
            reach(name, x0, x1)
            stack(x0, buses[name][1], x1, buses[name][3], "met1", "met2")

    def line(x, y0, y1, *names, width=0.4):
        """A met2 line at x between two heights, with vias onto the buses named."""
        x0, x1 = snap(x - width / 2), snap(x + width / 2)
        box(core, "met2", x0, y0, x1, y1)
        for name in names:
            reach(name, x0, x1)
            stack(x0, buses[name][1], x1, buses[name][3], "met1", "met2")

    def tie(unit, side):
        """Short a dummy's gate to both its strips."""
        strips, gate = unit["strips"], unit[side][0]
        if side == "top":
            box(core, "met1", strips[0][0], strips[0][3] - 0.5, strips[-1][2], gate[3])
        else:
            box(core, "met1", strips[0][0], gate[1], strips[-1][2], strips[0][1] + 0.5)

    def middle(rect):
        return snap((rect[0] + rect[2]) / 2)

    def ring_side(outer, which):
        x0, y0, x1, y1 = outer
        buses[which] = {"bottom": [x0, y0, x1, y0 + ring_width], "top": [x0, y1 - ring_width, x1, y1]}[which]
        return which

    # supply and tail spines on met2 down the left edge
    spine = {"vssa": (0.0, 1.0), "vdda": (1.4, 2.4), "tail": (2.8, 3.3)}
    left = 4.1

    # bias row height, and Cc with Rz above it on the right
    sink_shape, load_shape, pair_shape = anatomy(sink), anatomy(load), anatomy(pair)
    inner_n = 1.4 + ring_width
    centre_n = snap(inner_n + inside + 0.3 - sink_shape["bottom"][0][1])
    top_n = snap(centre_n + sink_shape["extent"][1] + inside + ring_width)
    (_, cap_bottom), (_, cap_top) = cc.bounding_box()
    cz_y = snap(0.5 + cap_top - cap_bottom + 0.4)
    rz_y = snap(cz_y + 0.5)
    (rz_left, _), (rz_right, _) = rz.bounding_box()

    # heights of the channels and rows above
    band("tail_low", max(top_n, rz_y + rz_right) + 0.6)
    band("out", buses["tail_low"][3] + gap)
    inner_p = buses["out"][3] + 0.6 + ring_width
    centre_p = snap(inner_p + inside - load_shape["extent"][0])
    top_p = snap(centre_p + load_shape["top"][0][3] + 0.3 + inside + ring_width)
    band("d2_load", top_p + 0.6)
    band("d1_load", buses["d2_load"][3] + gap)
    band("d2_pair", buses["d1_load"][3] + gap + 0.3)
    band("d1_pair", buses["d2_pair"][3] + gap)
    band("tail_high", buses["d1_pair"][3] + gap)
    inner_a = buses["tail_high"][3] + 0.6 + ring_width
    band("inp", inner_a + inside, 0.6)
    centre_a = snap(buses["inp"][3] + 0.4 - pair_shape["bottom"][0][1])
    band("inn", centre_a + pair_shape["top"][0][3] + 0.4, 0.6)
    top_a = buses["inn"][3] + inside + ring_width
    top = snap(top_a + 1.2)

    # bias row: the diode in the middle, a tail unit each side, sinks outside
    drains = ["out"] * 4 + ["tail", "ib", "tail"] + ["out"] * 5
    units = [(sink, ["vssa", "vssa"], "vssa")]
    units += [(sink, ["vssa", net] if index % 2 == 0 else [net, "vssa"], "ib") for index, net in enumerate(drains)]
    units.append((sink, ["vssa", "vssa"], "vssa"))

    # Split the row with a substrate tap column, because the 30 um fingers leave their middles more
    # than 15 um from the ring (LU.2).
    west = row(units[:7], left + ring_width + 1.0, centre_n)
    column = (snap(west[-1]["diff"][2] + 0.3), snap(west[-1]["diff"][2] + 0.71))
    east = row(units[7:], column[1] + 0.3, centre_n)
    bias_row = west + east
    outer_n = ring(core, left + ring_width, inner_n, bias_row[-1]["diff"][2] + 1.0, top_n - ring_width,
                   "p", width=ring_width)
    cover(west, "nsdm")
    cover(east, "nsdm")
    box(core, "tap", column[0], inner_n, column[1], top_n - ring_width)
    box(core, "li", column[0], inner_n, column[1], top_n - ring_width)
    box(core, "psdm", west[-1]["diff"][2] + 0.125, inner_n, east[0]["diff"][0] - 0.125, top_n - ring_width)
    cuts(core, "licon", column[0], inner_n + 0.2, column[1], top_n - ring_width - 0.2)

    # ib gate line along the bottom, with the diode's drain strip joined to it
    active = bias_row[1:-1]
    gate = active[0]["bottom"][0]
    ib_line = box(core, "met1", gate[0], gate[1] - 0.3, active[-1]["bottom"][0][2], gate[3])
    for unit in bias_row:
        if unit["gate"] == "vssa":
            tie(unit, "top")
        for strip, net in zip(unit["strips"], unit["nets"]):
            if net == "ib":
                box(core, "met1", strip[0], ib_line[3], strip[2], strip[1])
    diode = next(unit for unit in active if "ib" in unit["nets"])
    ib_x = middle(diode["bottom"][0])
    stack(ib_x - 0.5, ib_line[1], ib_x + 0.5, ib_line[3], "met1", "met2")
    box(core, "met2", ib_x - 0.5, 0, ib_x + 0.5, ib_line[3])
    ports = {"ib": ("met2", (ib_x - 0.5, 0, ib_x + 0.5, 1.0))}
    ring_side(outer_n, "bottom")
    for group in groups(bias_row):
        if group[4] == "vssa":
            riser(group, outer_n[1], "bottom")
        elif group[4] == "tail":
            riser(group, buses["tail_low"][3], "tail_low")
        elif group[4] == "out":
            riser(group, buses["out"][3], "out")

    # load row: dummy, A B B A, dummy, then the output device on the right
    units = [(load, ["vdda", "vdda"], "vdda"), (load, ["vdda", "d1"], "d1"), (load, ["d2", "vdda"], "d1"),
             (load, ["vdda", "d2"], "d1"), (load, ["d1", "vdda"], "d1"), (load, ["vdda", "vdda"], "vdda"),
             (drive, ["vdda", "out", "vdda", "out"], "d2")]
    load_row = row(units, left + ring_width + 1.0, centre_p)
    outer_p = ring(core, left + ring_width, inner_p, load_row[-1]["diff"][2] + 1.0, top_p - ring_width,
                   "n", width=ring_width)
    cover(load_row, "psdm")
    cover(load_row, "lvtn")
    ring_side(outer_p, "bottom")
    for unit in (load_row[0], load_row[5]):
        tie(unit, "bottom")
    for group in groups(load_row):
        if group[4] == "vdda":
            riser(group, outer_p[1], "bottom")
        elif group[4] == "out":
            riser(group, buses["out"][1], "out")
        elif group[4] == "d1":
            riser(group, buses["d1_load"][3], "d1_load")
        elif group[4] == "d2":
            riser(group, buses["d1_load"][3], "d2_load")

    # load gates: one d1 line over the top strips, fed from the two outer units
    mirror = load_row[1:5]
    gate = mirror[0]["top"][0]
    d1_line = box(core, "met1", gate[0], gate[1], mirror[-1]["top"][0][2], gate[3] + 0.3)
    for unit in (mirror[0], mirror[-1]):
        x = middle(unit["top"][0])
        stack(x - 0.3, d1_line[1], x + 0.3, d1_line[3], "met1", "met2")
        line(x, d1_line[1], buses["d1_load"][3], "d1_load", width=0.6)

    # output device gate, fed from d2
    fingers = load_row[-1]["top"]
    d2_line = box(core, "met1", fingers[0][0], fingers[0][1], fingers[-1][2], fingers[0][3] + 0.3)
    drive_x = middle(d2_line)
    stack(drive_x - 0.3, d2_line[1], drive_x + 0.3, d2_line[3], "met1", "met2")
    line(drive_x, d2_line[1], buses["d2_load"][3], "d2_load", width=0.6)

    # input pair: dummy, A B B A A B B A, dummy, centred over the load
    order = "ABBAABBA"
    width = sum(pair_shape["diff"][2] - pair_shape["diff"][0] for _ in range(10)) + 9 * 0.27
    centre_x = (mirror[0]["diff"][0] + mirror[-1]["diff"][2]) / 2
    units = [(pair, ["vssa", "vssa"], "vssa")]
    for index, side in enumerate(order):
        drain = "d1" if side == "A" else "d2"
        units.append((pair, ["tail", drain] if index % 2 == 0 else [drain, "tail"], side))
    units.append((pair, ["vssa", "vssa"], "vssa"))
    pair_row = row(units, snap(centre_x - width / 2), centre_a)
    outer_a = ring(core, pair_row[0]["diff"][0] - 1.0, inner_a, pair_row[-1]["diff"][2] + 1.0,
                   top_a - ring_width, "p", width=ring_width)
    cover(pair_row, "nsdm")
    cover(pair_row, "lvtn")
    ring_side(outer_a, "bottom")
    for unit in (pair_row[0], pair_row[-1]):
        tie(unit, "bottom")
    for group in groups(pair_row):
        if group[4] == "vssa":
            riser(group, outer_a[1], "bottom")
        elif group[4] == "tail":
            riser(group, buses["tail_high"][1], "tail_high")
        elif group[4] == "d1":
            riser(group, buses["d2_pair"][1], "d1_pair")
        elif group[4] == "d2":
            riser(group, buses["d2_pair"][1], "d2_pair")

    # pair gates: A from above onto inn, B from below onto inp, mirror images of each other
    for unit in pair_row[1:-1]:
        x = middle(unit["top"][0])
        if unit["gate"] == "A":
            box(core, "met1", x - 1.0, unit["top"][0][1], x + 1.0, buses["inn"][1])
            reach("inn", x - 1.0, x + 1.0)
        else:
            box(core, "met1", x - 1.0, buses["inp"][3], x + 1.0, unit["bottom"][0][3])
            reach("inp", x - 1.0, x + 1.0)

    # links between the pair's and the load's drain buses, over the load's dummies
    for name, unit in (("d1", load_row[0]), ("d2", load_row[5])):
        x = middle(unit["diff"])
        line(x, buses[f"{name}_load"][1], buses[f"{name}_pair"][3], f"{name}_load", f"{name}_pair")

    # inn straight up to the top edge
    inn_x = middle(buses["inn"])
    stack(inn_x - 0.5, buses["inn"][1], inn_x + 0.5, buses["inn"][3], "met1", "met2")
    box(core, "met2", inn_x - 0.5, buses["inn"][1], inn_x + 0.5, top)
    ports["inn"] = ("met2", (inn_x - 0.5, top - 1.0, inn_x + 0.5, top))

    # inp out over the ring's left side on met3, then up beside the ring
    inp_x = buses["inp"][0]
    stack(inp_x, buses["inp"][1], inp_x + 1.6, buses["inp"][3], "met1", "met3")
    inp_left = snap(outer_a[0] - 2.0)
    box(core, "met3", inp_left, buses["inp"][1], inp_x + 1.6, buses["inp"][3])
    box(core, "met3", inp_left, buses["inp"][1], inp_left + 1.0, top)
    ports["inp"] = ("met3", (inp_left, top - 1.0, inp_left + 1.0, top))

    # spines: supplies to the bottom edge, tail between the two channels
    x0, x1 = spine["vssa"]
    box(core, "met2", x0, 0, x1, outer_a[1] + ring_width)
    for outer in (outer_n, outer_a):
        box(core, "met1", x0, outer[1], outer[0] + ring_width, outer[1] + ring_width)
        stack(x0, outer[1], x1, outer[1] + ring_width, "met1", "met2")
    ports["vssa"] = ("met2", (x0, 0, x1, 1.0))
    x0, x1 = spine["vdda"]
    box(core, "met2", x0, 0, x1, outer_p[1] + 1.0)
    box(core, "met1", x0, outer_p[1], outer_p[0] + ring_width, outer_p[1] + 1.0)
    stack(x0, outer_p[1], x1, outer_p[1] + 1.0, "met1", "met2")
    ports["vdda"] = ("met2", (x0, 0, x1, 1.0))
    x0, x1 = spine["tail"]
    line((x0 + x1) / 2, buses["tail_low"][1], buses["tail_high"][3], "tail_low", "tail_high", width=x1 - x0)

    # Cc array right of the bias row, its bottom plates joined down the middle, top plates along the top
    cap_x0 = outer_n[2] + 2.0
    cx, cy = place(core, cc, cap_x0, 0.5)
    plates = [moved(r, cx, cy) for r in rects(cc, "met3")]
    box(core, "met3", plates[0][2], plates[0][1], plates[-1][0], plates[-1][3])
    stubs = [moved(r, cx, cy) for r in rects(cc, "met4") if r[3] - r[1] < 1.5 and r[1] > 0]
    for stub in stubs:
        box(core, "met4", stub[0], stub[3], stub[2], cz_y)

    # Rz on its side over the array, d2 at its right end under the d2 line, cz at its left
    d2_x = snap(outer_p[2] + 1.0)
    terminal = rects(rz, "met1")[-1]
    rz_x = snap(d2_x - (terminal[1] + terminal[3]) / 2)
    core.add(gdstk.Reference(rz, (rz_x, rz_y), rotation=pi / 2))
    terminals = sorted(moved((-r[3], r[0], -r[1], r[2]), rz_x, rz_y) for r in rects(rz, "met1"))
    cz_band = box(core, "met4", min(stubs[0][0], terminals[0][0]), cz_y, stubs[-1][2], cz_y + 1.0)
    stack(*terminals[0], "met1", "met4")
    box(core, "met4", terminals[0][0], cz_band[1], terminals[0][2], terminals[0][3])
    stack(*terminals[1], "met1", "met2")
    line(d2_x, rz_y, buses["d2_load"][3], "d2_load")

    # Rz's guard ring tied to the bias ring's right side
    guard = moved((-17.5, -0.995, 17.5, -0.825), rz_x, rz_y)
    cuts(core, "mcon", *guard)
    box(core, "met1", guard[0], guard[1] - 0.03, guard[2], guard[3] + 0.03)
    box(core, "met1", outer_n[2] - ring_width, guard[1] - 0.3, guard[0] + 0.5, guard[3] + 0.03)
    box(core, "met1", outer_n[2] - ring_width, outer_n[3] - ring_width, outer_n[2], guard[3] + 0.03)

    # out from the channel onto the array's right column, and up the right edge to the top
    out_x1 = plates[-1][2]
    reach("out", out_x1 - 2.0, out_x1)
    stack(out_x1 - 2.0, buses["out"][1], out_x1, buses["out"][3], "met1", "met3")
    box(core, "met3", out_x1 - 2.0, plates[-1][3], out_x1, top)
    ports["out"] = ("met3", (out_x1 - 2.0, top - 1.0, out_x1, top))

    # buses last, now that their reach is known
    for name, (x0, y0, x1, y1) in buses.items():
        if name not in ("bottom", "top"):
            box(core, "met1", x0, y0, x1, y1)
    return core, ports
