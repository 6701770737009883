# ----------------------------------------------------------------
# duira_short.py  layout of the electrode shorting switch
# ----------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import TAP, WELL, Canvas, ring as tap_ring

# ----------------------------------------------------------------
# Devices
# ----------------------------------------------------------------
# name: model, drain, gate, source, W, L, fingers

DEVICES = {
    "xsn":   ("nlvt", "ELEC",   "SHORT",  "VMID", 60, 0.15, 12),
    "xinvn": ("n",    "shortb", "SHORT",  "VSS",  1,  0.15, 1),
    "xinvp": ("p",    "shortb", "SHORT",  "VDD",  2,  0.15, 1),
    "xsp":   ("p",    "ELEC",   "shortb", "VMID", 40, 0.15, 8),
}
# rows from the bottom up
ROWS = ["xsn", "xinvn", "xinvp", "xsp"]

PORTS = ["VDD", "VSS", "SHORT", "ELEC", "VMID"]
ELEC = "ELEC"

# ----------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------

STRIP = 0.6       # source or drain strip between gates
TRACK = 1.0       # least met2 track pitch over a row
TRACK_GAP = 0.4
BAR = 0.5         # poly gate bar above a row
COLUMN = 0.6      # gap between met3 columns
RING = 0.6        # clearance inside a guard ring
COLLECTOR = 1.1   # between a ring and its collecting ring
ROW_GAP = 2.0

canvas = Canvas("duira_short")
box, cuts = canvas.box, canvas.cuts

# ----------------------------------------------------------------
# Channel
# ----------------------------------------------------------------
# Every net has one met3 column left of the rows, and each row wire
# runs left to its column at its own height. ELEC and VMID carry the
# electrode's discharge current, so their columns are as wide as the
# rails'.

WIDE = {"VDD", "VSS", "ELEC", "VMID"}
nets = ["VDD", "VSS", "ELEC", "VMID", "SHORT", "shortb"]
column, x = {}, 0.3
for net in nets:
    width = 2.0 if net in WIDE else 0.4
    column[net] = (x, x + width)
    x += width + COLUMN
row_x0 = x + 2.6
drops = {net: [] for net in nets}


def drop(net, y0, y1):
    """Via2 from a met2 wire's end, y0 to y1 high, to its column."""
    left, right = column[net]
    cuts("via2", left + 0.1, y0 + 0.1, right - 0.1, y1 - 0.1, 0.2, 0.4)
    drops[net] += [y0, y1]


# ----------------------------------------------------------------
# Rings
# ----------------------------------------------------------------

def ring(tap, ix0, iy0, ix1, iy1, well="full"):
    """Tap ring with its bottom and top sides strapped on met2 to the rail column. Returns the outer box."""
    rail = "VDD" if tap == "n" else "VSS"
    sides, outer = tap_ring(canvas, tap, ix0, iy0, ix1, iy1, well)
    for side in sides[:2]:
        cuts("via1", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2, 0.15, 0.5)
        box("met2", column[rail][0] - 0.05, side[1], side[2], side[3])
        drop(rail, side[1], side[3])
    return outer


def rings(model, ix0, iy0, ix1, iy1, collect):
    """A row's guard ring and, on ELEC, its collecting ring. Returns the outer box."""
    tap = "n" if model == "p" else "p"
    outer = ring(tap, ix0, iy0, ix1, iy1)
    if collect:
        # carriers that ELEC injects past a rail go to the other rail
        inner = (outer[0] - COLLECTOR, outer[1] - COLLECTOR, outer[2] + COLLECTOR, outer[3] + COLLECTOR)
        outer = ring("p" if tap == "n" else "n", *inner, well="ring")
    return outer


def skirt(model, collect):
    """Distance from a row's inner box to the outer edge of its rings."""
    width = TAP + (WELL if model == "p" else 0)
    if collect:
        width += COLLECTOR + TAP + (WELL if model != "p" else 0)
    return width


# ----------------------------------------------------------------
# Rows
# ----------------------------------------------------------------

def row(name, y0):
    """One device's fingers in its rings, source strips at both ends. Returns the rings' top edge."""
    model, drain, gate, source, w, length, count = DEVICES[name]
    finger = w / count
    collect = ELEC in (drain, source)
    margin = skirt(model, collect)
    x0 = row_x0 + max(margin, skirt("p", True)) + RING
    base = y0 + margin + RING + 0.3

    tracks = sorted({drain, source})
    height = max(finger, len(tracks) * TRACK)
    pitch = height / len(tracks)
    extent = (count + 1) * STRIP + count * length
    x1 = x0 + extent

    # diffusion, implant, threshold
    box("diff", x0, base, x1, base + finger)
    implant = "psdm" if model == "p" else "nsdm"
    box(implant, x0 - 0.25, base - 0.25, x1 + 0.25, base + finger + 0.25)
    if model == "nlvt":
        box("lvtn", x0 - 0.3, base - 0.3, x1 + 0.3, base + finger + 0.3)

    # gates on one poly bar, which leaves on met2 over the rings' met1
    yc = base + height + 0.7
    bx0, bx1 = x0 + STRIP - 0.2, x1 - STRIP + 0.2
    for k in range(count):
        left = x0 + STRIP + k * (STRIP + length)
        box("poly", left, base - 0.3, left + length, yc)
    box("poly", bx0, yc - BAR / 2, bx1, yc + BAR / 2)
    cuts("licon", bx0 + 0.05, yc - 0.085, bx1 - 0.05, yc + 0.085, 0.17, 0.5)
    box("li1", bx0, yc - 0.225, bx1, yc + 0.225)
    cuts("mcon", bx0 + 0.05, yc - 0.085, bx1 - 0.05, yc + 0.085, 0.17, 0.5)
    box("met1", x0 - 0.35, yc - 0.225, bx1, yc + 0.225)
    cuts("via1", x0 - 0.3, yc - 0.175, x0 + 0.4, yc + 0.175, 0.15, 0.32)
    box("met2", column[gate][0] - 0.05, yc - 0.225, x0 + 0.45, yc + 0.225)
    drop(gate, yc - 0.225, yc + 0.225)
    box("npc", bx0 - 0.2, yc - 0.4, bx1 + 0.2, yc + 0.4)
    top_edge = yc + 0.4

    # source and drain strips
    for k in range(count + 1):
        net = source if k % 2 == 0 else drain
        centre = x0 + k * (STRIP + length) + STRIP / 2
        box("li1", centre - 0.165, base, centre + 0.165, base + finger)
        cuts("licon", centre - 0.085, base + 0.1, centre + 0.085, base + finger - 0.1, 0.17, 0.34)
        cuts("mcon", centre - 0.085, base + 0.1, centre + 0.085, base + finger - 0.1, 0.17, 0.36)
        box("met1", centre - 0.16, base, centre + 0.16, base + height)
        low = base + pitch * tracks.index(net) + TRACK_GAP / 2
        cuts("via1", centre - 0.075, low + 0.1, centre + 0.075, low + pitch - TRACK_GAP - 0.1, 0.15, 0.32)
    for index, net in enumerate(tracks):
        low = base + pitch * index + TRACK_GAP / 2
        box("met2", column[net][0] - 0.05, low, x1, low + pitch - TRACK_GAP)
        drop(net, low, low + pitch - TRACK_GAP)

    outer = rings(model, x0 - RING, base - 0.3 - RING, x1 + RING, top_edge + RING, collect)
    return outer[3]


# ----------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------

y = 0.0
for name in ROWS:
    y = row(name, y) + ROW_GAP

for net, heights in drops.items():
    low, high = min(heights), max(heights)
    left, right = column[net]
    box("met3", left, low - 0.3, right, high + 0.3)
    if net in PORTS:
        canvas.pin(net, "met3", left, high - 1.7, right, high + 0.3)

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/duira_short.gds")
