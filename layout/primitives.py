"""Layout primitives"""

import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
MAGICRC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "capm": (89, 44), "boundary": (235, 4),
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


def even(x0, y0, x1, y1):
    """Trim a box so that its edges sum to an even number of grid steps.

    Cut arrays are centred on the 5 nm grid, so a box with an odd sum would get unevenly spaced cuts.
    """
    if round((x0 + x1) / GRID) % 2:
        x1 = snap(x1 - GRID)
    if round((y0 + y1) / GRID) % 2:
        y1 = snap(y1 - GRID)
    return x0, y0, x1, y1


def li_ring(cell, x0, y0, x1, y1, well, width):
    """Tap ring on li only, so that met1 can cross it; returns its outer box."""
    ox0, oy0, ox1, oy1 = snap(x0 - width), snap(y0 - width), snap(x1 + width), snap(y1 + width)
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, "tap", sx0, sy0, sx1, sy1)
        box(cell, "li", sx0, sy0, sx1, sy1)
        box(cell, "psdm" if well == "p" else "nsdm", sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
    for horizontal, (sx0, sy0, sx1, sy1) in zip((1, 1, 0, 0), sides):
        if horizontal:
            cuts(cell, "licon", *even(sx0 + width + 0.2, sy0, sx1 - width - 0.2, sy1))
        else:
            cuts(cell, "licon", *even(sx0, sy0 + 0.2, sx1, sy1 - 0.2))
    if well == "n":
        box(cell, "nwell", ox0 - 0.18, oy0 - 0.18, ox1 + 0.18, oy1 + 0.18)
    return (ox0, oy0, ox1, oy1)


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
