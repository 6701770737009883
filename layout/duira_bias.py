# ----------------------------------------------------------------
# duira_bias.py  layout of the beta multiplier and cascode bias
# ----------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import TAP, WELL, Canvas, resistor as resistor_heads, ring as tap_ring, snap

# ----------------------------------------------------------------
# Devices
# ----------------------------------------------------------------
# name: model, drain, gate, source, W, L, fingers

DEVICES = {
    "xcp1":  ("p", "ncore", "VBP",   "VDD",   4,    2,   1),
    "xcp2":  ("p", "VBP",   "VBP",   "VDD",   4,    2,   1),
    "xbp":   ("p", "pbn",   "VBP",   "VDD",   4,    2,   1),
    "xgp":   ("p", "VCN",   "VBP",   "VDD",   4,    2,   1),
    "xcn1":  ("n", "ncore", "ncore", "VSS",   4,    2,   1),
    "xcn2a": ("n", "VBP",   "ncore", "nres",  4,    2,   1),
    "xcn2b": ("n", "VBP",   "ncore", "nres",  4,    2,   1),
    "xcn2c": ("n", "VBP",   "ncore", "nres",  4,    2,   1),
    "xcn2d": ("n", "VBP",   "ncore", "nres",  4,    2,   1),
    "xhn":   ("n", "VCP",   "ncore", "VSS",   4,    2,   1),
    "xsd":   ("n", "kick",  "ncore", "VSS",   4,    2,   1),
    "xbn":   ("n", "nbn",   "VBN",   "VSS",   2,    2,   1),
    "xbnc":  ("n", "VBN",   "VCN",   "nbn",   2,    1,   1),
    "xgn":   ("n", "VCN",   "VCN",   "VSS",   0.42, 6,   1),
    "xsk":   ("n", "VBP",   "kick",  "ncore", 0.42, 1,   1),
    "xien":  ("n", "enb",   "EN",    "VSS",   1,    0.15, 1),
    "xkbn":  ("n", "VBN",   "enb",   "VSS",   1,    0.5, 1),
    "xkcn":  ("n", "VCN",   "enb",   "VSS",   1,    0.5, 1),
    "xknc":  ("n", "ncore", "enb",   "VSS",   1,    0.5, 1),
    "xkk":   ("n", "kick",  "enb",   "VSS",   1,    0.5, 1),
    "xbpc":  ("p", "VBN",   "VCP",   "pbn",   4,    1,   1),
    "xhp":   ("p", "VCP",   "VCP",   "VDD",   0.58, 4,   1),
    "xsg":   ("p", "sus",   "enb",   "VDD",   0.42, 1,   1),
    "xsu":   ("p", "kick",  "VCN",   "sus",   0.42, 20,  1),
    "xiep":  ("p", "enb",   "EN",    "VDD",   2,    0.15, 1),
    "xkbp":  ("p", "VBP",   "EN",    "VDD",   1,    0.5, 1),
    "xkcp":  ("p", "VCP",   "EN",    "VDD",   1,    0.5, 1),
}

# res_high_po_0p35 over the substrate (body VSS): ends, L
RESISTOR = ("nres", "VSS", 50.2)
RES_WIDTH = 0.35

# Rows from the bottom up, finger by finger. Every device keeps the
# schematic's single finger, because the mirrors on VBP and VBN in the
# core are sized against it, and 2 um fingers in the bias doubled the
# channel's idle power (narrow-width threshold shift). xcn1 sits between
# the four xcn2 devices, so both have their centroid on the row centre.
# xcp1 and xcp2 cannot, with one finger each, and lie mirrored about the
# centre between the copies xbp and xgp.
ROWS = [
    ["xcn2a", "xcn2b", "xcn1", "xcn2c", "xcn2d"],
    ["xbp", "xcp1", "xcp2", "xgp"],
    ["xhn", "xsd", "xbn", "xbnc"],
    ["xbpc", "xhp", "xsg", "xsu", "xiep", "xkbp", "xkcp"],
    ["xgn", "xsk", "xien", "xkbn", "xkcn", "xknc", "xkk"],
]

PORTS = ["VDD", "VSS", "VBN", "VBP", "VCN", "VCP", "EN"]

# ----------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------

STRIP = 0.6       # source or drain strip between gates
TRACK = 1.0       # least met2 track pitch over a row
TRACK_GAP = 0.4
LEVEL = 0.7       # gate strap pitch above a row
COLUMN = 1.0      # met3 column pitch in the channel
RAIL = 3.0        # supply column width
RING = 0.6        # clearance inside a guard ring
RES_RING = 1.0    # clearance inside the resistor's ring
RES_GAP = 0.6     # between the resistor and its dummies
HEAD = 2.3        # contact head beyond the resistor body
ROW_GAP = 2.0
ISLAND_GAP = 1.0

canvas = Canvas("duira_bias")
box, cuts = canvas.box, canvas.cuts


def opening(name, following):
    """Left net of a finger that starts an island: the shared net goes right, towards the next finger."""
    _, drain, _, source = DEVICES[name][:4]
    if following is not None and following != name and source in DEVICES[following][1:4:2]:
        return drain
    return source


def place(fingers):
    """Strips, gates and islands of a finger sequence, with a dummy at each end.

    Fingers flip to share a strip where the nets allow, and an island
    starts with the net that its second finger cannot share. A dummy
    has all its terminals on its neighbour strip's net, so extraction
    drops it.
    """
    strips, gates, islands = [], [], []
    x, current, width = 0.0, None, None
    sequence = [None] + fingers + [None]
    for k, name in enumerate(sequence):
        if name is None:
            neighbour = DEVICES[sequence[1] if k == 0 else sequence[k - 1]]
            net = opening(sequence[1], sequence[2]) if k == 0 else current
            drain, gate, source = net, net, net
            length, finger_width = neighbour[5], neighbour[4] / neighbour[6]
        else:
            _, drain, gate, source, w, length, count = DEVICES[name]
            finger_width = w / count
        finger_width = snap(finger_width)
        if current is not None and finger_width == width and current in (drain, source):
            left = current
        else:
            if current is not None:
                x += ISLAND_GAP
            islands.append([x, None, finger_width])
            left = opening(name, sequence[k + 1]) if name else drain
            strips.append((x, left))
            x += STRIP
        right = drain if left == source else source
        gates.append((x, length, gate, name))
        x += length
        strips.append((x, right))
        x += STRIP
        islands[-1][1] = x
        current, width = right, finger_width
    return strips, gates, islands, x


# ----------------------------------------------------------------
# Channel
# ----------------------------------------------------------------
# Every net has one met3 column left of the rows. Row wires run left
# to their column at their own height, so no two of them cross.

nets = sorted({net for device in DEVICES.values() for net in device[1:4]} | set(RESISTOR[:2]) | set(PORTS))
column, x = {}, 0.3
for net in nets:
    width = RAIL if net in ("VDD", "VSS") else 0.4
    column[net] = (x, x + width)
    x += width + COLUMN - 0.4
row_x0 = x + 3.2
drops = {net: [] for net in nets}


def drop(net, y0, y1):
    """Via2 from a met2 wire's end, y0 to y1 high, to its column."""
    left, right = column[net]
    cuts("via2", left + 0.1, y0 + 0.1, right - 0.1, y1 - 0.1, 0.2, 0.4)
    drops[net] += [y0, y1]


def ring(tap, ix0, iy0, ix1, iy1):
    """Tap ring with its bottom and top sides strapped on met2 to the rail column. Returns the outer box."""
    rail = "VDD" if tap == "n" else "VSS"
    sides, outer = tap_ring(canvas, tap, ix0, iy0, ix1, iy1)
    for side in sides[:2]:
        cuts("via1", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2, 0.15, 0.5)
        box("met2", column[rail][0] - 0.05, side[1], side[2], side[3])
        drop(rail, side[1], side[3])
    return outer


# ----------------------------------------------------------------
# Rows
# ----------------------------------------------------------------

def row(fingers, y0):
    """One row of fingers in its guard ring. Returns the ring's top edge."""
    model = DEVICES[fingers[0]][0]
    strips, gates, islands, x = place(fingers)

    tracks = sorted({net for _, net in strips})
    levels = sorted({net for _, _, net, _ in gates})
    high = max(island[2] for island in islands)
    height = max(high, len(tracks) * TRACK)
    margin = TAP + WELL
    x0 = row_x0 + 0.9 + margin + RING
    x1 = x0 + x
    base = y0 + margin + RING + 0.3

    def level_y(net):
        return base + height + LEVEL + LEVEL * levels.index(net)

    pitch = height / len(tracks)

    def track_span(net):
        low = base + pitch * tracks.index(net) + TRACK_GAP / 2
        return low, low + pitch - TRACK_GAP

    # diffusion, implant
    for left, right, finger_width in islands:
        box("diff", x0 + left, base, x0 + right, base + finger_width)
    implant = "psdm" if model == "p" else "nsdm"
    box(implant, x0 - 0.25, base - 0.25, x1 + 0.25, base + high + 0.25)

    # gates and their straps; a short gate gets a poly pad under its contact
    for left, length, net, _ in gates:
        yc = level_y(net)
        centre = x0 + left + length / 2
        box("poly", x0 + left, base - 0.3, x0 + left + length, yc + 0.2)
        if length < 0.27:
            box("poly", centre - 0.165, yc - 0.2, centre + 0.165, yc + 0.2)
        box("licon", centre - 0.085, yc - 0.085, centre + 0.085, yc + 0.085)
        box("mcon", centre - 0.085, yc - 0.085, centre + 0.085, yc + 0.085)
    for net in levels:
        yc = level_y(net)
        ends = [x0 + left + length / 2 + span for left, length, gate, _ in gates if gate == net for span in (-0.165, 0.165)]
        box("li1", min(ends), yc - 0.225, max(ends), yc + 0.225)
        box("met1", x0 - 0.35, yc - 0.225, x1, yc + 0.225)
        cuts("via1", x0 - 0.3, yc - 0.175, x0 + 0.7, yc + 0.175, 0.15, 0.32)
        box("met2", column[net][0] - 0.05, yc - 0.225, x0 + 0.75, yc + 0.225)
        drop(net, yc - 0.225, yc + 0.225)
    top_edge = level_y(levels[-1]) + 0.225
    box("npc", x0 - 0.2, level_y(levels[0]) - 0.4, x1 + 0.2, top_edge + 0.2)

    # source and drain strips
    island_of = lambda left: next(island for island in islands if island[0] <= left < island[1])
    for left, net in strips:
        centre = x0 + left + STRIP / 2
        finger_width = island_of(left)[2]
        box("li1", centre - 0.165, base, centre + 0.165, base + finger_width)
        cuts("licon", centre - 0.085, base + 0.1, centre + 0.085, base + finger_width - 0.1, 0.17, 0.34)
        cuts("mcon", centre - 0.085, base + 0.1, centre + 0.085, base + finger_width - 0.1, 0.17, 0.36)
        box("met1", centre - 0.16, base, centre + 0.16, base + height)
        low, high_end = track_span(net)
        cuts("via1", centre - 0.075, low + 0.1, centre + 0.075, high_end - 0.1, 0.15, 0.32)
    for net in tracks:
        low, high_end = track_span(net)
        box("met2", column[net][0] - 0.05, low, x1, high_end)
        drop(net, low, high_end)

    tap = "n" if model == "p" else "p"
    return ring(tap, x0 - RING, base - 0.3 - RING, x1 + RING, top_edge + RING)[3]


# ----------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------
# The resistor lies straight along x between two dummies of its own
# size. Every head but nres goes to the substrate ring on met1, so the
# dummies are shorted and LVS drops them.

def resistor_body(x0, y0):
    """One res_high_po body with its contact heads. Returns the heads' met1 boxes."""
    return resistor_heads(canvas, x0, y0, RES_WIDTH, RESISTOR[2], HEAD)


def resistor(y0):
    """The resistor, its dummies and its substrate ring. Returns the ring's top edge."""
    ix0 = row_x0 + 2.0
    x0 = ix0 + RES_RING
    base = y0 + TAP + RES_RING
    pitch = RES_WIDTH + RES_GAP
    lower = resistor_body(x0, base)
    main = resistor_body(x0, base + pitch)
    upper = resistor_body(x0, base + 2 * pitch)
    x1 = x0 + 2 * HEAD + RESISTOR[2]
    top = base + 2 * pitch + RES_WIDTH
    for layer in ("rpm", "psdm", "npc"):
        box(layer, x0 - 0.2, base - 0.2, x1 + 0.2, top + 0.2)

    iy0, iy1 = base - RES_RING, top + RES_RING
    outer = ring("p", ix0, iy0, x1 + RES_RING, iy1)

    # dummies and the VSS end to the ring
    for head in lower:
        box("met1", head[0], iy0 - 0.1, head[2], head[3])
    for head in upper:
        box("met1", head[0], head[1], head[2], iy1 + 0.1)
    box("met1", main[1][0], main[1][1], main[1][2], iy1 + 0.1)

    # nres end on met2, over the ring, to its column
    head = main[0]
    yc = (head[1] + head[3]) / 2
    cuts("via1", head[0] + 0.1, yc - 0.075, head[2] - 0.1, yc + 0.075, 0.15, 0.32)
    box("met2", column[RESISTOR[0]][0] - 0.05, yc - 0.2, head[2], yc + 0.2)
    drop(RESISTOR[0], yc - 0.2, yc + 0.2)
    return outer[3]


# ----------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------

y = 0.0
for fingers in ROWS:
    y = row(fingers, y) + ROW_GAP
y = resistor(y) + ROW_GAP

for net, heights in drops.items():
    low, high = min(heights), max(heights)
    left, right = column[net]
    box("met3", left, min(low, high - 1.7) - 0.3, right, high + 0.3)
    if net in PORTS:
        canvas.pin(net, "met3", left, high - 1.7, right, high + 0.3)

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/duira_bias.gds")
