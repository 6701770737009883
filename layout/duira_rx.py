# ----------------------------------------------------------------
# duira_rx.py  layout of the X resistor RX
# ----------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import Canvas, resistor, ring, stack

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


def body(x0, y0):
    """One res_high_po body along x with a contact head at each end. Returns the heads' met1 boxes."""
    return resistor(canvas, x0, y0, WIDTH, LENGTH, HEAD)


# ----------------------------------------------------------------
# Bodies
# ----------------------------------------------------------------
# RX between two dummies of its own size. Both heads of a dummy go to
# the substrate ring, so the dummy is shorted and LVS drops it.

x0, y0 = 0.0, 0.0
bottom_dummy = body(x0, y0)
main = body(x0, y0 + WIDTH + GAP)
top_dummy = body(x0, y0 + 2 * (WIDTH + GAP))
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
