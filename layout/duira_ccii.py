# ----------------------------------------------------------------
# duira_ccii.py  layout of the CCII core and Z mirrors
# ----------------------------------------------------------------

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import TAP, WELL, Canvas, ring as tap_ring, snap

# ----------------------------------------------------------------
# Devices
# ----------------------------------------------------------------
# name: model, drain, gate, source, W, L, fingers

DEVICES = {
    "xm1":  ("nlvt", "d1",   "Y",    "tail", 100, 7,   8),
    "xm2":  ("nlvt", "d2",   "XS",   "tail", 100, 7,   8),
    "xmt":  ("n",    "tail", "VBN",  "VSS",  12,  2,   2),
    "xfbn": ("n",    "vbf",  "VBN",  "VSS",  2,   2,   1),
    "xfbp": ("p",    "vbf",  "vbf",  "VDD",  7.5, 6.5, 1),
    "xp1":  ("p",    "d1",   "vbf",  "VDD",  45,  6.5, 4),
    "xp2":  ("p",    "d2",   "vbf",  "VDD",  45,  6.5, 4),
    "xpc1": ("p",    "pull", "VCP",  "d1",   24,  1,   4),
    "xpc2": ("p",    "push", "VCP",  "d2",   24,  1,   4),
    "xns1": ("n",    "pull", "cm",   "VSS",  16,  8,   4),
    "xns2": ("n",    "push", "cm",   "VSS",  16,  8,   4),
    "xpq":  ("p",    "vq",   "VBP",  "VDD",  6,   2,   2),
    "xmq":  ("nlvt", "vq",   "vq",   "VSS",  4.8, 2,   1),
    "xts":  ("p",    "sm",   "VBP",  "VDD",  24,  2,   4),
    "xsa":  ("p",    "VSS",  "push", "sm",   4,   0.5, 1),
    "xsb":  ("p",    "VSS",  "pull", "sm",   4,   0.5, 1),
    "xsr1": ("p",    "cm",   "vq",   "sm",   4,   0.5, 1),
    "xsr2": ("p",    "cm",   "vq",   "sm",   4,   0.5, 1),
    "xfix": ("n",    "cm",   "VBN",  "VSS",  3,   2,   1),
    "xdcm": ("n",    "cm",   "cm",   "VSS",  12,  8,   3),
    "xmpu": ("nlvt", "GP",   "push", "VSS",  24,  2,   5),
    "xdp":  ("p",    "GP",   "GP",   "VDD",  200, 3.75, 8),
    "xmpl": ("nlvt", "pd",   "pull", "VSS",  24,  2,   5),
    "xdp2": ("p",    "pd",   "pd",   "VDD",  20,  1,   4),
    "xmp2": ("p",    "GN",   "pd",   "VDD",  20,  1,   4),
    "xdn":  ("n",    "GN",   "GN",   "VSS",  100, 4.5, 8),
    "xrpu": ("nlvt", "VCPO", "push", "VSS",  4.8, 2,   1),
    "xbp":  ("p",    "VCPO", "VCPO", "VDD",  8,   3.75, 2),
    "xrpl": ("p",    "VCNO", "pd",   "VDD",  4,   1,   1),
    "xbn":  ("n",    "VCNO", "VCNO", "VSS",  2.67, 4.5, 1),
    "xpox": ("p",    "pox",  "GP",   "VDD",  200, 3.75, 8),
    "xpcx": ("p",    "X",    "VCPO", "pox",  300, 0.5, 12),
    "xncx": ("n",    "X",    "VCNO", "nox",  150, 0.5, 8),
    "xnox": ("n",    "nox",  "GN",   "VSS",  100, 4.5, 8),
    "xpoz": ("p",    "poz",  "GP",   "VDD",  200, 3.75, 8),
    "xpcz": ("p",    "Z",    "VCPO", "poz",  300, 0.5, 12),
    "xncz": ("n",    "Z",    "VCNO", "noz",  150, 0.5, 8),
    "xnoz": ("n",    "noz",  "GN",   "VSS",  100, 4.5, 8),
    "xien": ("n",    "enb",  "EN",   "VSS",  1,   0.5, 1),
    "xiep": ("p",    "enb",  "EN",   "VDD",  2,   0.5, 1),
    "xkpu": ("n",    "push", "enb",  "VSS",  1,   0.5, 1),
    "xkpl": ("n",    "pull", "enb",  "VSS",  1,   0.5, 1),
    "xkgn": ("n",    "GN",   "enb",  "VSS",  1,   0.5, 1),
    "xkcn": ("n",    "VCNO", "enb",  "VSS",  1,   0.5, 1),
    "xkcm": ("n",    "cm",   "enb",  "VSS",  1,   0.5, 1),
    "xkvq": ("n",    "vq",   "enb",  "VSS",  1,   0.5, 1),
    "xkbf": ("p",    "vbf",  "EN",   "VDD",  1,   0.5, 1),
    "xkgp": ("p",    "GP",   "EN",   "VDD",  1,   0.5, 1),
    "xkpd": ("p",    "pd",   "EN",   "VDD",  1,   0.5, 1),
    "xkcp": ("p",    "VCPO", "EN",   "VDD",  1,   0.5, 1),
}

# MIM capacitors: top plate, bottom plate, W, L
CAPACITORS = {
    "xcpu": ("cpu",  "VSS", 60, 60),
    "xcpl": ("cpl",  "VSS", 60, 60),
}

# res_high_po over the substrate (body VSS): ends, W, L
RESISTORS = {
    "xrzu": ("push", "cpu", 1.41, 15.675),
    "xrzl": ("pull", "cpl", 1.41, 15.675),
}

# rows from the bottom up, each led by its matched pair
ROWS = [
    ["xnox", "xnoz", "xdn"],
    ["xm1", "xm2"],
    ["xns1", "xns2", "xmt", "xfix", "xdcm", "xbn", "xfbn"],
    ["xp1", "xp2", "xfbp"],
    ["xpox", "xpoz", "xdp"],
]
# rows stacked beside the capacitors
ROWS_BESIDE = [
    ["xrzu", "xrzl"],
    ["xpcx", "xpcz"],
    ["xdp2", "xmp2", "xrpl", "xbp"],
    ["xpq", "xts", "xsa", "xsb", "xsr1", "xsr2"],
    ["xpc1", "xpc2"],
    ["xmpu", "xmpl", "xrpu", "xmq"],
    ["xncx", "xncz"],
    ["xkpu", "xkpl", "xkgn", "xkcn", "xkcm", "xkvq", "xien"],
    ["xkbf", "xkgp", "xkpd", "xkcp", "xiep"],
]

PORTS = ["VDD", "VSS", "Y", "X", "XS", "Z", "VBN", "VBP", "VCN", "VCP", "EN"]
ELEC = "Z"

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
COLLECTOR = 1.1   # between a ring and its collecting ring
RES_RING = 1.0    # clearance inside a resistor's ring
RES_GAP = 0.6     # between stacked resistors
HEAD = 2.3        # contact head beyond the resistor body
ROW_GAP = 2.0
ISLAND_GAP = 1.0
SEARCH_LIMIT = 50000

canvas = Canvas("duira_ccii")
box, cuts = canvas.box, canvas.cuts


def orders(counts):
    """Every distinct order of a multiset of tokens, given as token: count."""
    if not any(counts.values()):
        yield []
        return
    for token in sorted(counts):
        if counts[token]:
            counts[token] -= 1
            for order in orders(counts):
                yield [token] + order
            counts[token] += 1


def place(fingers):
    """Strips, gates and islands of a finger sequence, with a dummy at each end.

    Fingers flip to share a strip where the nets allow. A dummy has all
    its terminals on its neighbour strip's net, so extraction drops it.
    """
    strips, gates, islands = [], [], []
    x, current, width = 0.0, None, None
    sequence = [None] + fingers + [None]
    for k, name in enumerate(sequence):
        if name is None:
            neighbour = DEVICES[sequence[1] if k == 0 else sequence[k - 1]]
            net = neighbour[3] if k == 0 else current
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
            left = source
            strips.append((x, source))
            x += STRIP
        right = drain if left == source else source
        gates.append((x, length, gate, name))
        x += length
        strips.append((x, right))
        x += STRIP
        islands[-1][1] = x
        current, width = right, finger_width
    return strips, gates, islands, x


def arrange(names):
    """Finger sequence of one row.

    Units of two fingers (an odd finger alone) are ordered so that every
    device with more than one finger has its centroid on the row centre,
    scored at the drawn positions with dummies and island gaps.
    The first two devices, a main device and its copy, then get second
    moments as close as that allows, against a quadratic gradient or
    source rail drop.
    Rows with too many orders are searched as mirror images of a half.
    """
    counts = {}
    for name in names:
        fingers = DEVICES[name][6]
        counts[(name, 2)] = fingers // 2
        counts[(name, 1)] = fingers % 2
    total = math.factorial(sum(counts.values()))
    for count in counts.values():
        total //= math.factorial(count)
    mirrored, middle = total > SEARCH_LIMIT, []
    if mirrored:
        middle = sorted(token for token, count in counts.items() if count % 2)
        counts = {token: count // 2 for token, count in counts.items()}

    def score(fingers):
        _, gates, _, extent = place(fingers)
        moments = {name: [0, 0.0, 0.0] for name in names}
        for left, length, _, name in gates:
            if name is None:
                continue
            offset = left + length / 2 - extent / 2
            moments[name][0] += 1
            moments[name][1] += offset
            moments[name][2] += offset * offset
        spread = sum(abs(moment[1] / moment[0]) for name, moment in moments.items() if DEVICES[name][6] > 1)
        second = [moments[name][2] / moments[name][0] for name in names[:2]]
        return round(spread, 3), round(max(second) - min(second), 3)

    ranked = []
    for order in orders(counts):
        if mirrored:
            order = order + middle + order[::-1]
        fingers = [name for name, count in order for _ in range(count)]
        ranked.append((score(fingers), fingers))
    # among equals, fewest gate straps (dummies add theirs), then fewest islands
    best = min(rank for rank, _ in ranked)
    ties = [fingers for rank, fingers in ranked if rank == best]

    def extent(fingers):
        strips, gates, islands, _ = place(fingers)
        return len({net for _, _, net, _ in gates}), len(islands)

    return min(ties, key=extent)


# ----------------------------------------------------------------
# Channel
# ----------------------------------------------------------------
# Every net has one met3 column left of the rows. Row wires run left
# to their column at their own height, so no two of them cross. The
# supplies get wide columns, because their drop would otherwise shift
# the mirrors that copy the external bias.

nets = sorted({net for device in DEVICES.values() for net in device[1:4]} |
              {net for part in (*CAPACITORS.values(), *RESISTORS.values()) for net in part[:2]} |
              set(PORTS))
column, x = {}, 0.3
for net in nets:
    width = RAIL if net in ("VDD", "VSS") else 0.4
    column[net] = (x, x + width)
    x += width + COLUMN - 0.4
row_x0 = x + 3.2
drops = {net: [] for net in nets}


def drop(net, y0, y1, metal):
    """Via stack from a wire's end, y0 to y1 high, down or up to its column."""
    left, right = column[net]
    if metal == "met1":
        cuts("via1", left, y0 + 0.1, right, y1 - 0.1, 0.15, 0.32)
        box("met2", left - 0.05, y0, right + 0.05, y1)
    if metal in ("met1", "met2"):
        cuts("via2", left + 0.1, y0 + 0.1, right - 0.1, y1 - 0.1, 0.2, 0.4)
    if metal == "met4":
        cuts("via3", left + 0.1, y0 + 0.1, right - 0.1, y1 - 0.1, 0.2, 0.4)
    drops[net] += [y0, y1]


# ----------------------------------------------------------------
# Rows
# ----------------------------------------------------------------

def ring(tap, ix0, iy0, ix1, iy1, well="full"):
    """Tap ring around an inner box, with met1 on all four sides.

    The bottom and top sides are strapped on met2 to the rail column.
    An n+ ring sits in n-well, either over the whole box or, for a
    collecting ring around an NMOS row, along the ring alone.
    Returns the outer box.
    """
    rail = "VDD" if tap == "n" else "VSS"
    sides, outer = tap_ring(canvas, tap, ix0, iy0, ix1, iy1, well)

    # rail straps on met2, which passes over an outer ring's met1
    for side in sides[:2]:
        cuts("via1", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2, 0.15, 0.5)
        box("met2", column[rail][0] - 0.05, side[1], side[2], side[3])
        drop(rail, side[1], side[3], "met2")
    return outer


def rings(model, ix0, iy0, ix1, iy1, collect):
    """A row's guard ring and, where its drains reach ELEC, a collecting ring. Returns the top and right edges."""
    tap = "n" if model == "p" else "p"
    edges = ring(tap, ix0, iy0, ix1, iy1)
    if collect:
        # carriers that ELEC injects past a rail go to the other rail
        inner = [edge + COLLECTOR * sign for edge, sign in zip(edges, (-1, -1, 1, 1))]
        edges = ring("p" if tap == "n" else "n", *inner, well="ring")
    return edges[3], edges[2]


def skirt(model, collect):
    """Distance from a row's inner box to the outer edge of its rings."""
    width = TAP + (WELL if model == "p" else 0)
    if collect:
        width += COLLECTOR + TAP + (WELL if model != "p" else 0)
    return width


def row(names, y0):
    """One row of fingers in its ring. Returns the ring's top and right edges."""
    if names[0] in RESISTORS:
        return resistors(names, y0)
    model = DEVICES[names[0]][0]
    strips, gates, islands, x = place(arrange(names))

    tracks = sorted({net for _, net in strips})
    levels = sorted({net for _, _, net, _ in gates})
    high = max(island[2] for island in islands)
    height = max(high, len(tracks) * TRACK)
    collect = any(ELEC in DEVICES[name][1:4] for name in names)
    margin = skirt(model, collect)
    # inner boxes line up unless a collecting ring needs the room
    x0 = row_x0 + 0.9 + max(margin, skirt("p", False)) + RING
    x1 = x0 + x
    base = y0 + margin + RING + 0.3

    def level_y(net):
        return base + height + LEVEL + LEVEL * levels.index(net)

    # tracks share the row height, so the source rails stay wide
    pitch = height / len(tracks)

    def track_span(net):
        low = base + pitch * tracks.index(net) + TRACK_GAP / 2
        return low, low + pitch - TRACK_GAP

    # diffusion, implant, threshold
    for left, right, finger_width in islands:
        box("diff", x0 + left, base, x0 + right, base + finger_width)
    implant = "psdm" if model == "p" else "nsdm"
    box(implant, x0 - 0.25, base - 0.25, x1 + 0.25, base + high + 0.25)
    if model == "nlvt":
        box("lvtn", x0 - 0.3, base - 0.3, x1 + 0.3, base + high + 0.3)

    # gates and their straps
    for left, length, net, _ in gates:
        yc = level_y(net)
        centre = x0 + left + length / 2
        box("poly", x0 + left, base - 0.3, x0 + left + length, yc + 0.2)
        box("licon", centre - 0.085, yc - 0.085, centre + 0.085, yc + 0.085)
        box("mcon", centre - 0.085, yc - 0.085, centre + 0.085, yc + 0.085)
    # straps leave on met2, over the guard rings' met1
    for net in levels:
        yc = level_y(net)
        ends = [x0 + left + span for left, length, gate, _ in gates if gate == net for span in (0, length)]
        box("li1", min(ends), yc - 0.225, max(ends), yc + 0.225)
        box("met1", x0 - 0.35, yc - 0.225, x1, yc + 0.225)
        cuts("via1", x0 - 0.3, yc - 0.175, x0 + 0.7, yc + 0.175, 0.15, 0.32)
        box("met2", column[net][0] - 0.05, yc - 0.225, x0 + 0.75, yc + 0.225)
        drop(net, yc - 0.225, yc + 0.225, "met2")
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
        low, high = track_span(net)
        cuts("via1", centre - 0.075, low + 0.1, centre + 0.075, high - 0.1, 0.15, 0.32)
    for net in tracks:
        low, high = track_span(net)
        box("met2", column[net][0] - 0.05, low, x1, high)
        drop(net, low, high, "met2")

    return rings(model, x0 - RING, base - 0.3 - RING, x1 + RING, top_edge + RING, collect)


# ----------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------
# Each res_high_po lies along x with a contact head at each end. The
# left end leaves on met2 at the body's height, the right end on met2
# one band higher, so the two wires pass each other on their way to
# the channel.

def resistors(names, y0):
    """A stack of resistors in one substrate ring. Returns the ring's top and right edges."""
    ix0 = row_x0 + 2.0
    x0, y = ix0 + RES_RING, y0 + 0.6 + RES_RING
    lowest, x1 = y, x0
    for name in names:
        first, second, w, l = RESISTORS[name]
        yc = y + w / 2
        end = x0 + 2 * HEAD + l
        box("poly", x0, y, end, y + w)
        box("polyres", x0 + HEAD, y, x0 + HEAD + l, y + w)

        # contact heads, 0.19 um slots along the body
        slots = max(1, int((w - 0.16 + 0.17) / 0.36 + 1e-6))
        span = slots * 0.19 + (slots - 1) * 0.17
        upper = yc + w / 2 + 0.7
        for left, net in ((x0 + 0.1, first), (end - 2.1, second)):
            for k in range(slots):
                low = yc - span / 2 + k * 0.36
                box("licon", left, low, left + 2.0, low + 0.19)
            box("li1", left - 0.08, yc - span / 2 - 0.08, left + 2.08, yc + span / 2 + 0.08)
            cuts("mcon", left, yc - span / 2, left + 2.0, yc + span / 2, 0.17, 0.36)
            if net == first:
                box("met1", left - 0.08, yc - span / 2 - 0.08, left + 2.08, yc + span / 2 + 0.08)
                cuts("via1", left, yc - 0.175, left + 2.0, yc + 0.175, 0.15, 0.32)
                box("met2", column[net][0] - 0.05, yc - 0.225, left + 2.08, yc + 0.225)
                drop(net, yc - 0.225, yc + 0.225, "met2")
            else:
                box("met1", left - 0.08, yc - span / 2 - 0.08, left + 2.08, upper + 0.225)
                cuts("via1", left, upper - 0.225, left + 2.0, upper + 0.225, 0.15, 0.32)
                box("met2", column[net][0] - 0.05, upper - 0.225, left + 2.08, upper + 0.225)
                drop(net, upper - 0.225, upper + 0.225, "met2")
        y, x1 = upper + 0.225 + RES_GAP, max(x1, end)

    # high-resistance implant, p+ implant and poly contact mark over the stack
    top_edge = y - RES_GAP
    for layer in ("rpm", "psdm", "npc"):
        box(layer, x0 - 0.2, lowest - 0.2, x1 + 0.2, top_edge + 0.2)
    return rings("n", ix0, y0 + skirt("n", False), x1 + RES_RING, top_edge + RES_RING, False)


# ----------------------------------------------------------------
# MIM capacitors
# ----------------------------------------------------------------

def capacitor(name, x0, y0):
    """One MIM capacitor with its plate tab. Returns its top edge."""
    plate, bottom, w, l = CAPACITORS[name]
    cx, cy = x0 + 4.5, y0 + 0.5
    box("met3", cx - 0.5, cy - 0.5, cx + w + 0.5, cy + l + 0.5)
    box("met3", cx - 4.5, cy - 0.5, cx, cy + 2.5)
    box("capm", cx, cy, cx + w, cy + l)
    box("met4", cx, cy, cx + w, cy + l)
    cuts("via3", cx + 0.5, cy + 0.5, cx + w - 0.5, cy + l - 0.5, 0.2, 2.0)

    # both plates leave on met4, over the rows
    cuts("via3", cx - 4.3, cy - 0.3, cx - 1.5, cy + 2.3, 0.2, 0.5)
    box("met4", column[bottom][0] - 0.1, cy - 0.5, cx - 1.3, cy + 2.5)
    drop(bottom, cy - 0.5, cy + 2.5, "met4")
    box("met4", column[plate][0] - 0.1, cy + l - 2.0, cx, cy + l - 0.5)
    drop(plate, cy + l - 2.0, cy + l - 0.5, "met4")
    return cy + l + 0.5


# ----------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------

y = 0.0
for names in ROWS:
    y = row(names, y)[0] + ROW_GAP
cluster, right = y, 0.0
for names in ROWS_BESIDE:
    y, edge = row(names, y)
    y, right = y + ROW_GAP, max(right, edge)
stack = cluster
for name in CAPACITORS:
    stack = capacitor(name, right + 3.0, stack) + ROW_GAP
y = max(y, stack)

for net, heights in drops.items():
    low, high = (min(heights), max(heights)) if heights else (y - 2.0, y)
    left, right = column[net]
    box("met3", left, min(low, high - 1.7) - 0.3, right, high + 0.3)
    if net in PORTS:
        canvas.pin(net, "met3", left, high - 1.7, right, high + 0.3)

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/duira_ccii.gds")
