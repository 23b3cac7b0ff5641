"""Trim capacitor layout"""

import gdstk

from primitives import box, moved, place, rects, size, snap, via_stack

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
