"""Integrating capacitor layout"""

import gdstk

from primitives import box, moved, place, rects, snap, via_stack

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
