# ----------------------------------------------------------------
# duira_rx.py  layout of the X resistor RX
# ----------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Canvas, ring, stack

# ----------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------

WIDTH = 2.85
LENGTH = 20.3
HEAD = 2.3        # contact head beyond the body
GAP = 0.6         # between neighbouring bodies
CLEARANCE = 1.0   # inside the substrate ring

canvas = Canvas("duira_rx")
box, cuts = canvas.box, canvas.cuts


def resistor(x0, y0):
    """One res_high_po body along x with a contact head at each end. Returns the heads' met1 boxes."""
    end = x0 + 2 * HEAD + LENGTH
    box("poly", x0, y0, end, y0 + WIDTH)
    box("polyres", x0 + HEAD, y0, x0 + HEAD + LENGTH, y0 + WIDTH)

    # 0.19 um contact slots along the body
    slots = max(1, int((WIDTH - 0.16 + 0.17) / 0.36 + 1e-6))
    span = slots * 0.19 + (slots - 1) * 0.17
    centre = y0 + WIDTH / 2
    heads = []
    for left in (x0 + 0.1, end - 2.1):
        for k in range(slots):
            low = centre - span / 2 + k * 0.36
            box("licon", left, low, left + 2.0, low + 0.19)
        head = (left - 0.08, centre - span / 2 - 0.08, left + 2.08, centre + span / 2 + 0.08)
        box("li1", *head)
        box("met1", *head)
        cuts("mcon", left, centre - span / 2, left + 2.0, centre + span / 2, 0.17, 0.36)
        heads.append(head)
    return heads


# ----------------------------------------------------------------
# Bodies
# ----------------------------------------------------------------
# RX between two dummies of its own size. Both heads of a dummy go to
# the substrate ring, so the dummy is shorted and LVS drops it.

x0, y0 = 0.0, 0.0
bottom_dummy = resistor(x0, y0)
main = resistor(x0, y0 + WIDTH + GAP)
top_dummy = resistor(x0, y0 + 2 * (WIDTH + GAP))
x1, y1 = x0 + 2 * HEAD + LENGTH, y0 + 3 * WIDTH + 2 * GAP

for layer in ("rpm", "psdm", "npc"):
    box(layer, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

# ----------------------------------------------------------------
# Substrate ring and dummy ties
# ----------------------------------------------------------------

ix0, iy0, ix1, iy1 = x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE
sides, outer = ring(canvas, "p", ix0, iy0, ix1, iy1)

for head in bottom_dummy:
    box("met1", head[0], iy0 - 0.1, head[2], head[3])
for head in top_dummy:
    box("met1", head[0], head[1], head[2], iy1 + 0.1)

# ----------------------------------------------------------------
# Ports
# ----------------------------------------------------------------
# X and VRX are reached from above on met2, over the heads.

for net, head in zip(("X", "VRX"), main):
    stack(canvas, *head, "met1", "met2")
    canvas.pin(net, "met2", *head)
canvas.pin("VSS", "met1", *sides[2])

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/duira_rx.gds")
