# ----------------------------------------------------------------
# common.py  layers, contacts and guard rings of the drawn blocks
# ----------------------------------------------------------------

import os

import klayout.db as db

# ----------------------------------------------------------------
# Layers (GDS layer, purpose)
# ----------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
    "met1_pin": (68, 16), "met1_label": (68, 5),
    "met2_pin": (69, 16), "met2_label": (69, 5),
    "met3_pin": (70, 16), "met3_label": (70, 5),
}

# guard rings (um)
TAP = 0.6         # ring width
WELL = 0.5        # n-well beyond an n+ tap


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """One top cell on the kit's 1 nm grid."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*numbers) for layer, numbers in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch):
        """Fill a box with square cuts, centred."""
        nx = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        sx = snap(x0 + (x1 - x0 - size - (nx - 1) * pitch) / 2)
        sy = snap(y0 + (y1 - y0 - size - (ny - 1) * pitch) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def pin(self, net, metal, x0, y0, x1, y1):
        """A port: pin shape and label on the metal, which must lie under it."""
        self.box(metal + "_pin", x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.cell.shapes(self.index[metal + "_label"]).insert(text)

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


# ----------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------

VIAS = {"li1": ("mcon", 0.17, 0.36), "met1": ("via1", 0.15, 0.32),
        "met2": ("via2", 0.2, 0.4), "met3": ("via3", 0.2, 0.4)}
METALS = ["li1", "met1", "met2", "met3", "met4"]


def stack(canvas, x0, y0, x1, y1, lower, upper):
    """Metal and cuts from one metal up to another over a box.

    The box must hold at least one cut of the largest via with its
    enclosures (about 0.6 um square from met2 up).
    """
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        canvas.box(METALS[level], x0, y0, x1, y1)
    for level in range(first, last):
        via, size, pitch = VIAS[METALS[level]]
        inset = 0.06 if via in ("mcon", "via1") else 0.1
        canvas.cuts(via, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, pitch)


def resistor(canvas, x0, y0, width, length, head=2.3):
    """A res_high_po body along x with a contact head at each end.

    Each head holds 0.19 um licon slots along the body, under li1 and
    met1. Returns the heads' met1 boxes, left first.
    """
    end = x0 + 2 * head + length
    canvas.box("poly", x0, y0, end, y0 + width)
    canvas.box("polyres", x0 + head, y0, x0 + head + length, y0 + width)
    slots = max(1, int((width - 0.16 + 0.17) / 0.36 + 1e-6))
    span = slots * 0.19 + (slots - 1) * 0.17
    centre = y0 + width / 2
    heads = []
    for left in (x0 + 0.1, end - 2.1):
        for k in range(slots):
            low = centre - span / 2 + k * 0.36
            canvas.box("licon", left, low, left + 2.0, low + 0.19)
        box = (left - 0.08, centre - span / 2 - 0.08, left + 2.08, centre + span / 2 + 0.08)
        canvas.box("li1", *box)
        canvas.box("met1", *box)
        canvas.cuts("mcon", left, centre - span / 2, left + 2.0, centre + span / 2, 0.17, 0.36)
        heads.append(box)
    return heads


# ----------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------

def ring(canvas, tap, ix0, iy0, ix1, iy1, well="full"):
    """Tap ring around an inner box, with li1 and met1 on all four sides.

    tap is "n" (n+ tap in n-well, to VDD) or "p" (p+ tap, to VSS). An
    n+ ring's n-well covers the whole box, or with well="ring" only the
    ring, as a collecting ring around an NMOS row. Every side carries
    licon and mcon at 0.5 um, so the ring reaches its rail on all four.
    Returns the four sides (bottom, top, left, right) and the outer box,
    the n-well's for an n+ ring.
    """
    implant = "nsdm" if tap == "n" else "psdm"
    ox0, oy0, ox1, oy1 = ix0 - TAP, iy0 - TAP, ix1 + TAP, iy1 + TAP
    sides = [(ox0, oy0, ox1, iy0), (ox0, iy1, ox1, oy1), (ox0, iy0, ix0, iy1), (ix1, iy0, ox1, iy1)]
    for side in sides:
        canvas.box("tap", *side)
        canvas.box("li1", *side)
        canvas.box("met1", *side)
        canvas.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        canvas.cuts("licon", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2, 0.17, 0.5)
        canvas.cuts("mcon", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2, 0.17, 0.5)

    if tap == "p":
        return sides, (ox0, oy0, ox1, oy1)
    wx0, wy0, wx1, wy1 = ox0 - WELL, oy0 - WELL, ox1 + WELL, oy1 + WELL
    if well == "full":
        canvas.box("nwell", wx0, wy0, wx1, wy1)
    else:
        hx0, hy0, hx1, hy1 = ix0 + WELL, iy0 + WELL, ix1 - WELL, iy1 - WELL
        for part in ((wx0, wy0, wx1, hy0), (wx0, hy1, wx1, wy1), (wx0, hy0, hx0, hy1), (hx1, hy0, wx1, hy1)):
            canvas.box("nwell", *part)
    return sides, (wx0, wy0, wx1, wy1)
