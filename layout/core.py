#!/usr/bin/env python3
"""dsadc core layout"""

import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
PIN = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, spacing, lower and upper enclosure (least, adjacent) for each cut
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "licon": (0.17, 0.17, (0.06, 0.06), (0.0, 0.08)),
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# primitives
def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    layer_number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, text, layer, x, y):
    layer_number, texttype = PIN[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def cuts(cell, cut, x0, y0, x1, y1):
    """Fill a rectangle with an array of cuts, centred, and return how many fit."""
    size, space, _, _ = CUTS[cut]
    pitch = size + space
    nx = max(int((x1 - x0 + space) // pitch), 0)
    ny = max(int((y1 - y0 + space) // pitch), 0)
    left = (x0 + x1 - (nx * pitch - space)) / 2
    bottom = (y0 + y1 - (ny * pitch - space)) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(left + i * pitch), snap(bottom + j * pitch)
            box(cell, cut, x, y, x + size, y + size)
    return nx * ny


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Join two metals over a rectangle: every metal between them is drawn on it, with cut arrays inside."""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        box(cell, metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        cut = CUT_ABOVE[metal]
        margin = max(CUTS[cut][2][1], CUTS[cut][3][1])
        if cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin) == 0:
            raise ValueError(f"no {cut} fits in {x1 - x0:.3f} x {y1 - y0:.3f} um")


def ring(cell, x0, y0, x1, y1, well, width=0.29):
    """Tap ring whose inner edge is the given box: p-tap for the substrate, n-tap inside an n-well.

    The ring carries li and met1 over a row of contacts on each side, and returns its outer box.
    """
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    implant = "psdm" if well == "p" else "nsdm"
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, "tap", sx0, sy0, sx1, sy1)
        box(cell, "li", sx0, sy0, sx1, sy1)
        box(cell, "met1", sx0, sy0, sx1, sy1)
        box(cell, implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    # contacts along each side, clear of the corners
    inset = width + 0.2
    for horizontal, (sx0, sy0, sx1, sy1) in zip((1, 1, 0, 0), sides):
        if horizontal:
            sx0, sx1 = sx0 + inset, sx1 - inset
        else:
            sy0, sy1 = sy0 + 0.2, sy1 - 0.2
        cuts(cell, "licon", sx0, sy0, sx1, sy1)
        cuts(cell, "mcon", sx0, sy0, sx1, sy1)
    if well == "n":
        box(cell, "nwell", ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
    return (ox0, oy0, ox1, oy1)


def rects(cell, layer):
    """Bounding boxes of a cell's own shapes on one layer, left to right, then bottom to top."""
    layer_number, datatype = LAYER[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == layer_number and polygon.datatype == datatype:
            (a, b), (c, d) = polygon.bounding_box()
            found.append((snap(a), snap(b), snap(c), snap(d)))
    return sorted(found)


def moved(rect, x, y):
    return (snap(rect[0] + x), snap(rect[1] + y), snap(rect[2] + x), snap(rect[3] + y))


def place(parent, child, x, y):
    """Place a cell with its lower-left corner at (x, y), and return the offset of its origin."""
    (left, bottom), _ = child.bounding_box()
    dx, dy = snap(x - left), snap(y - bottom)
    parent.add(gdstk.Reference(child, (dx, dy)))
    return dx, dy


def size(cell):
    (left, bottom), (right, top) = cell.bounding_box()
    return right - left, top - bottom


# devices from the kit's Magic generators
def generate(devices, folder):
    """Draw each device with Magic's generator and read it back, keyed by its unique name."""
    folder.mkdir(parents=True, exist_ok=True)

    # Remove the last build's cells first, because Magic's load reads a saved cell back and the
    # generator then draws over it, which merges an old device into a resized one.
    for name in devices:
        (folder / f"{name}.mag").unlink(missing_ok=True)
    script = []
    for name, (generator, params) in devices.items():
        script.append(f"set p [sky130::sky130_fd_pr__{generator}_defaults]")
        script += [f"dict set p {key} {value}" for key, value in params.items()]
        script += [f"load {name} -silent", f"sky130::sky130_fd_pr__{generator}_draw $p",
                   f"save {name}", f"gds write {name}.gds"]
    script.append("quit -noprompt")
    (folder / "devices.tcl").write_text("\n".join(script) + "\n")
    result = subprocess.run(f"magic -dnull -noconsole -rcfile {MAGICRC} devices.tcl", shell=True,
                            cwd=folder, capture_output=True, text=True, timeout=600)
    cells = {}
    for name in devices:
        path = folder / f"{name}.gds"
        if result.returncode != 0 or not path.is_file():
            raise RuntimeError(f"Magic did not write {name}: {result.stderr[-2000:]}")
        cells[name] = gdstk.read_gds(str(path))[name]
    return cells


def labelled(name, core, ports):
    """A top cell that holds one block and labels its ports, for the block's own checks."""
    top = gdstk.Cell(name)
    top.add(gdstk.Reference(core))
    for port, (layer, rect) in ports.items():
        label(top, port, layer, (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)
    return top


def write(name, top):
    """Write one top cell with everything below it."""
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    path = OUT / f"{name}.gds"
    library.write_gds(str(path))
    print(f"wrote {path.relative_to(ROOT)}")


# op-amp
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


# resistor string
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


# capacitor array
CINT_DEVICES = {
    "cint_array": ("cap_mim_m3_1", {"w": 28.35, "l": 28.35, "nx": 8, "ny": 4}),
}


def cint(devices):
    """Eight columns of four units, with vg on met4 and vint on met3 brought out along the bottom."""
    core = gdstk.Cell("cint_core")
    array = devices["cint_array"]
    bar = 1.2
    dx, dy = place(core, array, 0, bar + 1.8)
    (left, bottom), (right, _) = array.bounding_box()
    left, bottom, right = snap(left + dx), snap(bottom + dy), snap(right + dx)

    # The generator joins each column on met4 only: top plates by short stubs and bottom plates by
    # a strip along the column's right edge. Both reach the array's lower edge.
    edge = [moved(rect, dx, dy) for rect in rects(array, "met4") if snap(rect[1] + dy) == bottom]
    stubs = [rect for rect in edge if rect[3] - rect[1] < 5]
    strips = [rect for rect in edge if rect[3] - rect[1] > 5]

    # join the top plate stubs on a met4 bar for vg
    floor = 0.0
    box(core, "met4", left, floor, right, floor + bar)
    for x0, _, x1, _ in stubs:
        box(core, "met4", x0, floor, x1, bottom)

    # Join the bottom plate strips on a met3 bar under it for vint. Any other met3 must stay 1.2 um
    # from a plate (capm.2b), so each via3 sits 1.3 um below the plates.
    box(core, "met3", left, floor, right, floor + bar)
    plates = min(snap(rect[1] + dy) for rect in rects(array, "met3"))
    for x0, _, x1, _ in strips:
        via_stack(core, x0, plates - 1.9, x1, plates - 1.3, "met3", "met4")
        box(core, "met4", x0, plates - 1.9, x1, bottom)
        box(core, "met3", x0, floor, x1, plates - 1.3)

    middle = (left + right) / 2
    ports = {
        "vg": ("met4", (snap(middle - 20), floor, snap(middle - 18), floor + bar)),
        "vint": ("met3", (snap(middle + 18), floor, snap(middle + 20), floor + bar)),
    }
    return core, ports


# switch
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


# preamplifier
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


# latch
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

    # Cut arrays are centred, so a box whose edges sum to an odd number of grid steps would get
    # unevenly spaced cuts; every box that carries cuts is trimmed to an even sum first.
    def even(x0, y0, x1, y1):
        if round((x0 + x1) / GRID) % 2:
            x1 = snap(x1 - GRID)
        if round((y0 + y1) / GRID) % 2:
            y1 = snap(y1 - GRID)
        return x0, y0, x1, y1

    def lring(x0, y0, x1, y1, well):
        """Tap ring on li only, so that met1 can cross it; returns its outer box."""
        w = ring_width
        ox0, oy0, ox1, oy1 = snap(x0 - w), snap(y0 - w), snap(x1 + w), snap(y1 + w)
        sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
        for sx0, sy0, sx1, sy1 in sides:
            box(core, "tap", sx0, sy0, sx1, sy1)
            box(core, "li", sx0, sy0, sx1, sy1)
            box(core, "psdm" if well == "p" else "nsdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        for horizontal, (sx0, sy0, sx1, sy1) in zip((1, 1, 0, 0), sides):
            if horizontal:
                cuts(core, "licon", *even(sx0 + w + 0.2, sy0, sx1 - w - 0.2, sy1))
            else:
                cuts(core, "licon", *even(sx0, sy0 + 0.2, sx1, sy1 - 0.2))
        if well == "n":
            box(core, "nwell", ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
        return (ox0, oy0, ox1, oy1)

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
        outer = lring(*inner, well)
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


# integrator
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



# trim capacitors
TRIM_BITS = {5: (2, 16), 4: (1, 16), 3: (1, 8), 2: (1, 4), 1: (1, 2), 0: (1, 1)}
CTRIM_DEVICES = {
    **{f"ctrim_bit{bit}": ("cap_mim_m3_1", {"w": 1.84, "l": 1.84, "nx": nx, "ny": ny})
       for bit, (nx, ny) in TRIM_BITS.items()},
    "ctrim_pdrive": ("pfet_01v8_lvt", {"w": 2, "l": 0.35, "topc": 0}),
    "ctrim_ndrive": ("nfet_01v8", {"w": 1, "l": 0.15, "botc": 0}),
}


def ctrim(devices):
    """Columns of trim units with their tops level, and a pfet over an nfet under each bit's first column.

    The top plate stubs end at the top edge for vg. Every bottom plate leaves its column's lower end
    on met3, and every control runs down to the lower edge on met3, away from vg.
    """
    core = gdstk.Cell("ctrim_core")
    pitch, margin = 4.9, 5.0

    # columns from the left, bit 5 two wide, every plate's top 0.6 um under the top edge
    columns, stubs = [], []
    x = margin
    for bit, (nx, _) in TRIM_BITS.items():
        array = devices[f"ctrim_bit{bit}"]
        (_, bottom), (_, top) = array.bounding_box()
        plate_top = max(rect[3] for rect in rects(array, "met3"))
        dx, dy = place(core, array, x, -0.6 - (plate_top - bottom))
        metal = [moved(rect, dx, dy) for rect in rects(array, "met4")]
        plates = min(snap(rect[1] + dy) for rect in rects(array, "met3"))
        for column in range(nx):
            left = snap(x + column * pitch)
            strip = min(rect for rect in metal if rect[0] >= left + 3.0)

            # The single unit has no stub, so every column's stub is drawn from its top plate contact.
            centre = snap(left + 1.12)
            reach = max(rect[3] for rect in metal if rect[0] < centre < rect[2])
            stubs.append((snap(centre - 0.26), snap(reach - 0.1), snap(centre + 0.26), reach))
            columns.append((bit, strip, plates))
        x += nx * pitch

    # driver rows under the longest columns, the pfet to AGND over the nfet to VREFN
    pdrive, ndrive = devices["ctrim_pdrive"], devices["ctrim_ndrive"]
    lowest = min(column[2] for column in columns)
    p_height, n_height = size(pdrive)[1], size(ndrive)[1]
    p_centre = snap(lowest - 3.1 - p_height / 2)
    n_centre = snap(p_centre - p_height / 2 - 1.6 - n_height / 2)

    def parts(device, cx, cy):
        (left, bottom), (right, top) = device.bounding_box()
        dx, dy = place(core, device, cx - (right - left) / 2, cy - (top - bottom) / 2)
        metal = [moved(rect, dx, dy) for rect in rects(device, "met1")]
        taps = [moved(rect, dx, dy) for rect in rects(device, "tap")]
        return {"strips": sorted(rect for rect in metal if rect[3] - rect[1] > 0.6),
                "pad": [rect for rect in metal if rect[3] - rect[1] <= 0.6][0],
                "ring": (min(r[0] for r in taps), min(r[1] for r in taps), max(r[2] for r in taps), max(r[3] for r in taps))}

    lines, controls, first = {}, [], {}
    for bit, strip, plates in columns:
        # bottom plate out of the strip's lower end onto met3
        via_stack(core, strip[0], plates - 1.9, strip[2], plates - 1.3, "met3", "met4")
        box(core, "met4", strip[0], plates - 1.9, strip[2], strip[1] + 0.5)
        middle = snap((strip[0] + strip[2]) / 2)

        # join bit 5's second column to its first under the array
        if bit in first:
            other = first[bit]
            box(core, "met3", other - 0.3, plates - 2.5, middle + 0.3, plates - 1.9)
            box(core, "met3", middle - 0.3, plates - 2.5, middle + 0.3, plates - 1.3)
            continue
        first[bit] = middle

        # pfet drain under the plate line, nfet under the pfet
        p = parts(pdrive, middle - 0.32, p_centre)
        n = parts(ndrive, middle - 0.32, n_centre)
        (p_source, p_drain), (n_source, n_drain) = p["strips"], n["strips"]
        landing = snap((p_drain[0] + p_drain[2]) / 2)
        box(core, "met3", landing - 0.3, p_centre - 0.2, landing + 0.3, plates - 1.3)
        via_stack(core, landing - 0.2, p_centre - 0.2, landing + 0.2, p_centre + 0.2, "met1", "met3")

        # drains joined on met2
        n_landing = snap((n_drain[0] + n_drain[2]) / 2)
        n_middle = snap((n_drain[1] + n_drain[3]) / 2)
        via_stack(core, n_landing - 0.17, n_middle - 0.17, n_landing + 0.17, n_middle + 0.17, "met1", "met2")
        box(core, "met2", max(landing - 0.2, n_landing - 0.17), n_middle - 0.17,
            min(landing + 0.2, n_landing + 0.17), p_centre + 0.2)

        # pfet source and its n-tap ring onto the agnd line over the ring's top side
        ring = p["ring"]
        via_stack(core, ring[0], ring[3] - 0.2, ring[2], ring[3] + 0.2, "li", "met2")
        box(core, "met1", p_source[0], p_source[1], p_source[2], ring[3])
        lines["agnd"] = (snap(ring[3] - 0.2), snap(ring[3] + 0.4))

        # gates joined, the control leaving on met3 from a jog between the rows
        box(core, "met1", n["pad"][0], n["pad"][1], n["pad"][2], p["pad"][3])
        gap = snap((p["ring"][1] + n["ring"][3]) / 2)
        jog = snap(n["pad"][0] - 1.5)
        box(core, "met1", jog, gap - 0.2, n["pad"][2], gap + 0.2)
        via_stack(core, jog, gap - 0.25, jog + 0.5, gap + 0.25, "met1", "met3")
        controls.append((bit, jog, gap))

        # nfet source across its ring down to the vrefn line, the p-tap ring down to the vssa line
        ring = n["ring"]
        lines["vrefn"] = (snap(ring[1] - 0.9), snap(ring[1] - 0.3))
        lines["vssa"] = (snap(ring[1] - 2.0), snap(ring[1] - 1.3))
        box(core, "met1", n_source[0], lines["vrefn"][0], n_source[2], n_source[3])
        via_stack(core, n_source[0] - 0.06, lines["vrefn"][0], n_source[2] + 0.06, lines["vrefn"][1], "met1", "met2")
        via_stack(core, n_drain[0] + 0.2, ring[1] - 0.06, ring[2], ring[1] + 0.25, "li", "met1")
        box(core, "met1", n_drain[0] + 0.2, lines["vssa"][0], n_drain[0] + 0.6, ring[1])

    # lines across the drivers, open at the left edge
    right = snap(columns[-1][1][2] + 2.0)
    ports = {}
    for name, layer in (("agnd", "met2"), ("vrefn", "met2"), ("vssa", "met1")):
        y0, y1 = lines[name]
        box(core, layer, 0, y0, right, y1)
        ports[name] = (layer, (0.0, y0, 1.0, y1))

    # controls down to the lower edge
    bottom = snap(lines["vssa"][0] - 1.0)
    for bit, jog, gap in controls:
        box(core, "met3", jog, bottom, jog + 0.5, gap + 0.25)
        ports[f"trim_plate{bit}"] = ("met3", (jog, bottom, snap(jog + 0.5), snap(bottom + 1.2)))

    # top plate stubs up onto a vg bar, clear of the plate strips' upper ends
    for stub in stubs:
        box(core, "met4", stub[0], stub[3], stub[2], 1.2)
    ports["vg"] = ("met4", (stubs[0][0], 0.6, stubs[-1][2], 1.2))
    box(core, "met4", *ports["vg"][1])
    return core, ports

# analog macro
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


# current reference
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


BLOCKS = {"opamp": (opamp, OPAMP_DEVICES), "rstring": (rstring, RSTRING_DEVICES), "cint": (cint, CINT_DEVICES),
          "ctrim": (ctrim, CTRIM_DEVICES),
          "tgate": (tgate, TGATE_DEVICES), "preamp": (preamp, PREAMP_DEVICES), "latch": (latch, LATCH_DEVICES),
          "bias": (bias, BIAS_DEVICES)}


PARENTS = {"integrator": ["opamp", "rstring", "cint", "ctrim", "tgate"], "dsadc": ["integrator", "preamp", "latch", "bias"]}


def leaves(name):
    """The leaf blocks that a cell is drawn from."""
    if name in BLOCKS:
        return {name}
    return set().union(*(leaves(child) for child in PARENTS[name]))


def main():
    names = sys.argv[1:] or list(BLOCKS) + list(PARENTS)
    unknown = [name for name in names if name not in BLOCKS and name not in PARENTS]
    if unknown:
        raise ValueError(f"no such cell: {', '.join(unknown)}")
    needed = [block for block in BLOCKS if any(block in leaves(name) for name in names)]
    OUT.mkdir(parents=True, exist_ok=True)

    # generate the devices
    wanted = {}
    for block in needed:
        wanted.update(BLOCKS[block][1])
    print(f"generating {len(wanted)} devices in Magic")
    devices = generate(wanted, OUT / "devices")

    # draw each block on its own, then the integrator and the macro from them
    blocks = {}
    for block in needed:
        print(f"drawing {block}")
        blocks[block] = BLOCKS[block][0](devices)
        write(block, labelled(block, *blocks[block]))
    if "integrator" in names or "dsadc" in names:
        print("drawing integrator")
        blocks["integrator"] = integrator(blocks)
        write("integrator", blocks["integrator"][0])
    if "dsadc" in names:
        print("drawing dsadc")
        write("dsadc", macro(blocks))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, NotImplementedError, OSError, subprocess.TimeoutExpired) as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
