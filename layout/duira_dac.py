# ----------------------------------------------------------------
# duira_dac.py  layout of the resistor-string DAC
# ----------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import TAP, WELL, Canvas, resistor, ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "cells", "duira_dac.sp")

# ----------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------

MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p",
          "sky130_fd_pr__nfet_01v8_lvt": "nlvt"}


def read_devices():
    devices = {}
    for line in open(NETLIST):
        fields = line.split()
        if not fields or not fields[0].startswith("x") or fields[5] not in MODELS:
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
        devices[fields[0]] = {"name": fields[0], "d": fields[1], "g": fields[2], "s": fields[3],
                              "model": MODELS[fields[5]], "w": float(sizes["w"]), "l": float(sizes["l"])}
    return devices


DEVICES = read_devices()
PORTS = ["VDD", "VSS", "VREFH", "VREFL", "C6", "C5", "C4", "C3", "C2", "C1", "C0", "VDAC", "EN"]

# ----------------------------------------------------------------
# Rules (um)
# ----------------------------------------------------------------

ROW = 8.5           # row pitch of the string and the switch banks
SLOT = 0.6          # met2 track pitch over a string row
SLOT_LOW = 0.6      # first track centre above the row base
SLOT_WIDTH = 0.3
SHIELD = (-0.1, 5.6)    # met3 shield over the tracks, from the row base
ROW_SHIELD = (6.8, 8.2) # met2 shield on VSS between one row's tracks and the next
UPPER_SHIELD = {"nlvt": 7.0, "pfet": 7.7}  # met3 shield above the gate pads and the nlvt group wire
GATE_Y = 6.3        # gate contacts above the row base
NLVT_WIRE = 7.1     # group wires on met3, above the gate contacts
PFET_WIRE = 7.8
STRIP = 0.6
WIDE_STRIP = 1.6    # VDAC strip, room for its via stack beside the gate's
ISLAND_GAP = 1.0
RING = 0.6          # clearance inside a guard ring
RES_RING = 1.0      # clearance inside the string's ring
DNW_GAP = 1.5       # p+ ring to the deep n-well's ring
DNW_SPACE = 5.0     # deep n-well to the pfet bank's n-well
LINE = 0.4          # met3 line and met4 wire width
PITCH = 0.8         # met3 line pitch in a channel

# string segments
SEG_W = 5.73
SEG_L = 2.7
HEAD = 2.3          # contact head beyond the body
SEG_GAP = 1.0
SEG_PITCH = 2 * HEAD + SEG_L + SEG_GAP

# string end switches, fingers within the schematic's width bin
END_W = 40.0
END_ROW = 43.0

# logic rows
TRACK = 0.8
TRACK_GAP = 0.4
LEVEL = 0.7
ROW_GAP = 2.0

canvas = Canvas("duira_dac")
box, cuts = canvas.box, canvas.cuts


def via(layer, cx, cy):
    size = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}[layer]
    box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def gate_pad(cx, cy):
    """Poly pad, licon, li1, mcon and met1 over one gate at cy."""
    box("poly", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    box("li1", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
    box("met1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
    via("licon", cx, cy)
    via("mcon", cx, cy)


def up_to_met3(cx, cy):
    """via1, met2 pad and via2 over a met1 pad at (cx, cy)."""
    box("met2", cx - 0.19, cy - 0.19, cx + 0.19, cy + 0.19)
    via("via1", cx, cy)
    via("via2", cx, cy)


def up_to_met4(cx, cy, level):
    """From a met1 pad at cy to a met4 wire at level, through a met3 stub."""
    up_to_met3(cx, cy)
    low, high = min(cy, level), max(cy, level)
    box("met3", cx - LINE / 2, low - 0.3, cx + LINE / 2, high + 0.3)
    via("via3", cx, level)


def gate_up(cx, cy):
    """From a met1 pad to a met4 line, with a met3 pad of legal area."""
    up_to_met3(cx, cy)
    box("met3", cx - LINE / 2, cy - 0.3, cx + LINE / 2, cy + 0.3)
    via("via3", cx, cy)


def slot_y(y0, slot):
    return y0 + SLOT_LOW + SLOT * slot


def track(y0, slot, x0, x1):
    y = slot_y(y0, slot)
    box("met2", x0, y - SLOT_WIDTH / 2, x1, y + SLOT_WIDTH / 2)


# ----------------------------------------------------------------
# Channels
# ----------------------------------------------------------------
# A channel is a set of met3 lines, one a net. Wires reach a line on
# met2 (via2) or met4 (via3) at their own height, and each line spans
# the heights that reach it.

class Channel:
    def __init__(self, nets, x0, widths=None):
        self.x, self.reach, x = {}, {}, x0
        for net in nets:
            width = (widths or {}).get(net, LINE)
            self.x[net] = (x, x + width)
            self.reach[net] = []
            x += width + PITCH - LINE
        self.right = x

    def centre(self, net):
        return sum(self.x[net]) / 2

    def drop(self, net, y0, y1, metal):
        left, right = self.x[net]
        cut = "via2" if metal == "met2" else "via3"
        cuts(cut, left + 0.1, y0 + 0.05, right - 0.1, y1 - 0.05, 0.2, 0.4)
        self.reach[net] += [y0, y1]

    def draw(self, pins=(), top=None):
        for net, heights in self.reach.items():
            if not heights:
                continue
            left, right = self.x[net]
            low, high = min(heights) - 0.3, max(heights) + 0.3
            if net in pins:
                high = max(high, top)
                canvas.pin(net, "met3", left, high - 1.7, right, high)
            box("met3", left, low, right, high)


def corner_stacks(sides):
    """met1 to met3 at the left end of a ring's bottom and top sides."""
    for side in sides[:2]:
        x0, y0, x1, y1 = side
        box("met2", x0, y0, x0 + TAP, y1)
        box("met3", x0, y0, x0 + TAP, y1)
        cuts("via1", x0 + 0.1, y0 + 0.1, x0 + TAP - 0.1, y1 - 0.1, 0.15, 0.32)
        cuts("via2", x0 + 0.1, y0 + 0.1, x0 + TAP - 0.1, y1 - 0.1, 0.2, 0.4)


# ----------------------------------------------------------------
# String order
# ----------------------------------------------------------------
# A linear gradient across the array adds to each tap the running sum
# of its segments' offsets from the array centre. Placed in string
# order, eight segments of a row and sixteen rows of groups give
# running sums up to 8 and 32 pitches; the orders below keep them to
# 2 and 4 (and the quadratic sums to 4 and 18 pitches squared), so a
# gradient's INL falls by four along the rows and by eight across them.
# Every group has the same column order, so a gradient along the rows
# repeats the same small sawtooth in each group.

COLUMN_ORDER = [2, 7, 3, 1, 6, 4, 0, 5]                            # tap in group -> column
ROW_ORDER = [4, 14, 3, 9, 11, 0, 12, 5, 6, 15, 7, 1, 8, 13, 2, 10]  # group -> row

GROUPS = 16
GROUP = 8

# One dummy column at each side and one dummy row at each end. Both
# heads of every dummy are tied to the VSS ring, so LVS drops them as
# shorted devices, and every real segment sees neighbours on all sides.
COLUMNS = GROUP + 2
ROWS = GROUPS + 2

row_y = [ROW * row for row in range(ROWS)]
group_y = [row_y[1 + ROW_ORDER[group]] for group in range(GROUPS)]


def tap_net(index):
    return "rbot" if index == 0 else "rtop" if index == GROUP * GROUPS else f"t{index}"


# ----------------------------------------------------------------
# String array
# ----------------------------------------------------------------

array_x0 = 0.0
array_x1 = array_x0 + COLUMNS * SEG_PITCH - SEG_GAP
array_y0, array_y1 = row_y[0], row_y[-1] + SEG_W


def segment(x, y):
    """One segment along x with a contact head at each end. Returns the heads' met1 spans."""
    return resistor(canvas, x, y, SEG_W, SEG_L, HEAD)


def head_via(head, y0, slot):
    y = slot_y(y0, slot)
    cuts("via1", head[0] + 0.3, y - 0.075, head[2] - 0.3, y + 0.075, 0.15, 0.32)


string_ring, string_outer = ring(canvas, "p", array_x0 - RES_RING, array_y0 - RES_RING,
                                 array_x1 + RES_RING, array_y1 + RES_RING)
corner_stacks(string_ring)
for layer in ("rpm", "psdm", "npc"):
    box(layer, array_x0 - 0.2, array_y0 - 0.2, array_x1 + 0.2, array_y1 + 0.2)

for row in range(ROWS):
    for column in range(COLUMNS):
        x = array_x0 + column * SEG_PITCH
        heads = segment(x, row_y[row])
        dummy_row = row in (0, ROWS - 1)
        if dummy_row or column in (0, COLUMNS - 1):
            # dummy heads run on met1 to the ring: dummy rows outwards,
            # dummy columns from the bottom side to the top side
            for head in heads:
                if column in (0, COLUMNS - 1):
                    box("met1", head[0], array_y0 - RES_RING, head[2], array_y1 + RES_RING)
                elif row == 0:
                    box("met1", head[0], array_y0 - RES_RING, head[2], head[3])
                else:
                    box("met1", head[0], head[1], head[2], array_y1 + RES_RING)
            continue
        position = COLUMN_ORDER.index(column - 1)
        head_via(heads[0], row_y[row], position)
        head_via(heads[1], row_y[row], position + 1)

# ----------------------------------------------------------------
# Join channel
# ----------------------------------------------------------------
# Each group's top tap (track 8) joins the next group's bottom tap
# (track 0) on a met3 line left of the array, where no other track
# passes. The shortest joins lie nearest the array, so few tracks
# cross a line; rtop and rbot run down to the end switches.

def join_span(index):
    return abs(ROW_ORDER[index] - ROW_ORDER[index + 1])


join_nets = (["rbot", "rtop"] +
             [tap_net(GROUP * (group + 1)) for group in sorted(range(GROUPS - 1), key=join_span, reverse=True)])
joins = Channel(join_nets, string_outer[0] - 2.0 - len(join_nets) * PITCH)

# ----------------------------------------------------------------
# Switch banks
# ----------------------------------------------------------------
# The nfet_01v8_lvt bank sits in an isolated p-well on VREFL (deep
# n-well with its n-well ring on VDD), the pfet_01v8 bank in an n-well
# on VREFH. Each string row has its group's eight tap switches and the
# group switch in both banks, in the same columns, so the tap tracks
# run straight through. A met3 shield on the bank's body supply covers
# the tracks of each row, and above the gate pads the space up to the
# next row, so the tap gates' and VDAC's met4 lines above it couple
# mostly to that net (each coupled pair is one more capacitor in every
# bench). Group gates leave on met3, between the shields, for the
# logic channel.

def bank_islands(kind):
    column = "column{}" if kind == "nlvt" else "column{}b"
    islands = []
    for pair in range(GROUP // 2):
        first, second = 2 * pair, 2 * pair + 1
        islands.append([("tap", first), column.format(first), ("bus", None),
                        column.format(second), ("tap", second)])
    islands.append([("bus", None), "group", ("VDAC", None)])
    return islands


def bank_layout(kind, x0):
    """Strip and gate positions of a group row. Returns strips, gates, islands and the right edge."""
    strips, gates, islands, x = [], [], [], x0
    for island in bank_islands(kind):
        start = x
        for element in island:
            if isinstance(element, tuple):
                width = WIDE_STRIP if element[0] == "VDAC" else STRIP
                strips.append((x, width, element))
                x += width
            else:
                gates.append((x, element))
                x += 0.15
        islands.append((start, x))
        x += ISLAND_GAP
    return strips, gates, islands, x - ISLAND_GAP


def strip_column(cx, y0, height, slot_ranges):
    """li1, contacts and met1 of one strip, with via1 over its tracks."""
    box("li1", cx - 0.165, y0, cx + 0.165, y0 + height)
    cuts("licon", cx - 0.085, y0 + 0.1, cx + 0.085, y0 + height - 0.1, 0.17, 0.34)
    cuts("mcon", cx - 0.085, y0 + 0.1, cx + 0.085, y0 + height - 0.1, 0.17, 0.36)
    for low, high in slot_ranges:
        cuts("via1", cx - 0.075, low, cx + 0.075, high, 0.15, 0.32)


def group_row(kind, x0, y0, group):
    """One group's switches in one bank. Returns the tap and bus strip x and VDAC's line x."""
    strips, gates, islands, _ = bank_layout(kind, x0)
    width = DEVICES["xnt0" if kind == "nlvt" else "xpt0"]["w"]
    base = y0 + 0.2
    if kind == "nlvt":
        # Bare poly under a track couples its gate to that tap, a gate
        # over diffusion does not. The short nlvt switches therefore sit
        # at the top of the tracks, so their gates leave upwards at once.
        base = y0 + SHIELD[1] - 0.1 - width
    for left, right in islands:
        box("diff", left, base, right, base + width)
    implant = "nsdm" if kind == "nlvt" else "psdm"
    first, last = islands[0][0], islands[-1][1]
    box(implant, first - 0.13, base - 0.13, last + 0.13, base + width + 0.13)
    if kind == "nlvt":
        box("lvtn", first - 0.18, base - 0.18, last + 0.18, y0 + GATE_Y + 0.3)
    box("npc", first - 0.2, y0 + GATE_Y - 0.3, last + 0.2, y0 + GATE_Y + 0.3)

    reach, vdac = {}, None
    for left, strip_width, (net, position) in strips:
        cx = left + strip_width / 2
        slot = 8 if net in ("bus", "VDAC") else position
        if net == "VDAC":
            strip_column(cx, base, width, [])
            box("met1", cx - 0.16, y0 + 0.1, cx + 0.16, y0 + GATE_Y + 0.16)
            gate_up(cx, y0 + GATE_Y)
            vdac = cx
            continue
        y = slot_y(y0, slot)
        strip_column(cx, base, width, [(y - 0.075, y + 0.075)])
        box("met1", cx - 0.16, y0 + 0.1, cx + 0.16, y0 + SLOT_LOW + 8 * SLOT + 0.2)
        reach.setdefault(slot, []).append(cx)

    lines = {}
    for left, name in gates:
        cx = left + 0.075
        box("poly", left, base - 0.13, left + 0.15, y0 + GATE_Y)
        gate_pad(cx, y0 + GATE_Y)
        if name != "group":
            gate_up(cx, y0 + GATE_Y)
            lines[name] = (cx, None)
        elif kind == "nlvt":
            up_to_met3(cx, y0 + GATE_Y)
            box("met3", cx - LINE / 2, y0 + GATE_Y - 0.3, cx + LINE / 2, y0 + NLVT_WIRE + 0.2)
            lines[f"group{group}"] = (cx, y0 + NLVT_WIRE)
        else:
            # over the nlvt group wire on a met4 stub
            gate_up(cx, y0 + GATE_Y)
            box("met4", cx - LINE / 2, y0 + GATE_Y - 0.2, cx + LINE / 2, y0 + PFET_WIRE + 0.2)
            via("via3", cx, y0 + PFET_WIRE)
            lines[f"group{group}b"] = (cx, y0 + PFET_WIRE)
    return reach, vdac, lines


def end_row(kind, x0, y0, node, reference):
    """One end's switch fingers in one bank. Returns strip x by net and the gate's met4 wire."""
    name = ("xnetop0" if kind == "nlvt" else "xpetop0")
    total = sum(device["w"] for device in DEVICES.values()
                if device["d"] == node and device["model"] == DEVICES[name]["model"])
    fingers = round(total / END_W)
    base = y0 + 0.2
    top = base + END_W
    x = x0
    strips, gates = [], []
    for finger in range(fingers):
        strips.append((x, reference if finger % 2 == 0 else node))
        x += STRIP
        gates.append(x)
        x += 0.15
    strips.append((x, reference if fingers % 2 == 0 else node))
    x += STRIP
    box("diff", x0, base, x, top)
    implant = "nsdm" if kind == "nlvt" else "psdm"
    box(implant, x0 - 0.13, base - 0.13, x + 0.13, top + 0.13)
    gate_y = top + 0.8
    if kind == "nlvt":
        box("lvtn", x0 - 0.18, base - 0.18, x + 0.18, gate_y + 0.3)
    box("npc", x0 - 0.2, gate_y - 0.3, x + 0.2, gate_y + 0.3)

    halves = {node: (base + 0.1, base + END_W / 2 - 0.3), reference: (base + END_W / 2 + 0.3, top - 0.1)}
    reach = {}
    for left, net in strips:
        cx = left + STRIP / 2
        strip_column(cx, base, END_W, [halves[net]])
        box("met1", cx - 0.16, base, cx + 0.16, top)
        reach.setdefault(net, []).append(cx)

    for left in gates:
        box("poly", left, base - 0.13, left + 0.15, gate_y)
        gate_pad(left + 0.075, gate_y)
    box("li1", gates[0] - 0.11, gate_y - 0.185, gates[-1] + 0.26, gate_y + 0.185)
    box("met1", gates[0] - 0.085, gate_y - 0.16, gates[-1] + 0.235, gate_y + 0.16)
    level = gate_y if kind == "nlvt" else gate_y + 0.8
    cx = gates[-1] + 0.075
    up_to_met4(cx, gate_y, level)
    return reach, halves, (cx, level)


# ----------------------------------------------------------------
# Bank placement
# ----------------------------------------------------------------

end_y = {"rtop": row_y[1] - END_ROW, "rbot": row_y[1] - 2 * END_ROW}
bank_y0 = end_y["rbot"] + 0.07 - RING
bank_y1 = row_y[GROUPS] + PFET_WIRE + 0.5 + RING

# deep n-well bank: p+ ring on VREFL inside an n-well ring on VDD
nlvt_x0 = string_outer[2] + 3.0 + WELL + 2 * TAP + DNW_GAP + RING
_, _, _, nlvt_x1 = bank_layout("nlvt", nlvt_x0)
vrefl_sides, vrefl_outer = ring(canvas, "p", nlvt_x0 - RING, bank_y0, nlvt_x1 + RING, bank_y1)
vdd_sides, dnw_outer = ring(canvas, "n", vrefl_outer[0] - DNW_GAP, vrefl_outer[1] - DNW_GAP,
                            vrefl_outer[2] + DNW_GAP, vrefl_outer[3] + DNW_GAP, well="ring")
box("dnwell", dnw_outer[0] + 0.4, dnw_outer[1] + 0.4, dnw_outer[2] - 0.4, dnw_outer[3] - 0.4)
corner_stacks(vrefl_sides)
corner_stacks(vdd_sides)

# pfet bank in its n-well on VREFH
pfet_x0 = dnw_outer[2] - 0.4 + DNW_SPACE + WELL + TAP + RING
_, _, _, pfet_x1 = bank_layout("pfet", pfet_x0)
vrefh_sides, pfet_outer = ring(canvas, "n", pfet_x0 - RING, bank_y0, pfet_x1 + RING, bank_y1)
corner_stacks(vrefh_sides)

rails = {"VSS": string_ring[0][0], "VDD": vdd_sides[0][0], "VREFL": vrefl_sides[0][0],
         "VREFH": vrefh_sides[0][0]}
# The group wires cross the pfet ring's left side on met3, so VREFH's
# rail stops below the group rows and each row's shield reaches the
# ring through its own stack, under the tracks.
rail_tops = {"VREFH": row_y[1] - 1.0}

# group rows
logic_left = pfet_outer[2] + 3.0
group_wires = []
column_lines = {}
vdac_lines = set()
for group in range(GROUPS):
    y0 = group_y[group]
    reach_n, vdac_n, lines_n = group_row("nlvt", nlvt_x0, y0, group)
    reach_p, vdac_p, lines_p = group_row("pfet", pfet_x0, y0, group)
    vdac_lines |= {vdac_n, vdac_p}
    for lines in (lines_n, lines_p):
        for net, (cx, level) in lines.items():
            if level is None:
                column_lines[net] = cx
            else:
                group_wires.append((net, cx, level))

    # shields on the banks' body supplies
    low, high = y0 + SHIELD[0], y0 + SHIELD[1]
    box("met3", rails["VREFL"], low, nlvt_x1 + RING, high)
    box("met3", rails["VREFH"], low, pfet_x1 + RING, high)

    # Above the gate pads each shield reaches up to the next row's, left
    # of the group gate and clear of the group wires, so the column
    # lines see the tracks of two rows through one narrow band only.
    gate_n = next(cx for cx, level in lines_n.values() if level is not None)
    gate_p = next(cx for cx, level in lines_p.values() if level is not None)
    box("met3", rails["VREFL"], y0 + UPPER_SHIELD["nlvt"], gate_n - 0.6, y0 + ROW + SHIELD[0])
    box("met3", rails["VREFH"], y0 + UPPER_SHIELD["pfet"], gate_p - 0.6, y0 + ROW + SHIELD[0])
    x = rails["VREFH"]
    box("met2", x, y0 - 0.09, x + TAP, y0 + 0.23)
    cuts("via1", x + 0.1, y0 - 0.005, x + TAP - 0.1, y0 + 0.145, 0.15, 0.32)
    cuts("via2", x + 0.1, y0 - 0.03, x + TAP - 0.1, y0 + 0.17, 0.2, 0.4)

    # taps from the string through both banks, bus across both banks
    top, bottom = tap_net(GROUP * (group + 1)), tap_net(GROUP * group)
    for position in range(GROUP):
        start = joins.x[bottom][0] - 0.1 if position == 0 else array_x0
        track(y0, position, start, max(reach_p[position]) + 0.2)
    track(y0, 8, min(reach_n[8]) - 0.2, max(reach_p[8]) + 0.2)

    # the group's top tap ends on its join line, its bottom tap passes one
    track(y0, 8, joins.x[top][0] - 0.1, array_x1)
    for net, slot in ((top, 8), (bottom, 0)):
        y = slot_y(y0, slot)
        joins.drop(net, y - 0.15, y + 0.15, "met2")

# column and VDAC lines on met4, from the lowest group row up
lines_low = min(group_y) + GATE_Y - 0.3
zone = bank_y1 + 2 * TAP + DNW_GAP + 2.0

# end switches, both banks of one end on shared tracks
end_wires = []
for node, reference in (("rtop", "VREFH"), ("rbot", "VREFL")):
    y0 = end_y[node]
    reach_n, halves, wire_n = end_row("nlvt", nlvt_x0, y0, node, reference)
    reach_p, _, wire_p = end_row("pfet", pfet_x0, y0, node, reference)
    end_wires += [("EN", *wire_n), ("enb", *wire_p)]
    right = max(reach_p[node] + reach_p[reference]) + 0.2
    low, high = halves[node]
    box("met2", joins.x[node][0] - 0.1, low, right, high)
    joins.drop(node, low, high, "met2")
    low, high = halves[reference]
    left = rails[reference] if reference == "VREFL" else min(reach_n[reference]) - 0.2
    box("met2", left - 0.1, low, right, high)
    rail = rails[reference]
    cuts("via2", rail + 0.1, low + 0.1, rail + TAP - 0.1, high - 0.1, 0.2, 0.4)

joins.draw()

# Between group rows a met2 strip on VSS runs beside the tracks from
# the join lines to the pfet bank's ring, so the top track of one row
# and the bottom track of the next couple to VSS instead of each other.
shield_left = min(left for left, _ in joins.x.values()) - 0.1
for row in range(1, GROUPS):
    low, high = row_y[row] + ROW_SHIELD[0], row_y[row] + ROW_SHIELD[1]
    box("met2", shield_left, low, pfet_outer[2] - WELL, high)
    for side in string_ring[2:]:
        cuts("via1", side[0] + 0.1, low + 0.1, side[2] - 0.1, high - 0.1, 0.15, 0.32)

# ----------------------------------------------------------------
# Logic
# ----------------------------------------------------------------
# Bit buffers, decoders and the enable inverter in rows of one device
# type, each in its own ring, beside a channel with one met3 line a
# net. Row wires run left to their line at their own height, as in
# the core.

def stacks(prefix, count, depth):
    """NAND stacks in turn reversed, so neighbours share their VSS strip."""
    names = []
    for index in range(count):
        stack = [f"{prefix}{index}_{k}" for k in range(depth)]
        names += stack[::-1] if index % 2 == 0 else stack
    return names


# Rows from the bottom up. The group decoders face the middle of the
# banks and the column decoders the top, where the column lines turn,
# so each channel line spans few rows and crosses few wires.
BITS = range(6, -1, -1)
GROUP_ROWS = 4
LOGIC_ROWS = [
    [f"xnsg{index}" for index in range(GROUPS)],
    [f"xpsg{index}" for index in range(GROUPS)],
    stacks("xndg", GROUPS, 4),
    [f"xpdg{index}_{k}" for index in range(GROUPS) for k in range(4)],
    [name for bit in BITS for name in (f"xnbb{bit}", f"xnbt{bit}")] + ["xnen"],
    [name for bit in BITS for name in (f"xpbb{bit}", f"xpbt{bit}")] + ["xpen"],
    stacks("xndc", GROUP, 3),
    [f"xpdc{index}_{k}" for index in range(GROUP) for k in range(3)],
    [f"xnsc{index}" for index in range(GROUP)],
    [f"xpsc{index}" for index in range(GROUP)],
]

# nets that only join two neighbouring devices of one row need no contact
uses = {}
for device in DEVICES.values():
    for terminal in ("d", "g", "s"):
        uses.setdefault(device[terminal], []).append((device["name"], terminal))
row_of = {name: index for index, names in enumerate(LOGIC_ROWS) for name in names}


def local(net):
    return net not in PORTS and all(terminal != "g" and row_of.get(name) == row_of.get(uses[net][0][0])
                                    and name in row_of for name, terminal in uses[net])


def place(names):
    """Strips, gates and islands of a row of single fingers, sharing strips where the nets allow."""
    strips, gates, islands = [], [], []
    x, current, width = 0.0, None, None
    for index, name in enumerate(names):
        device = DEVICES[name]
        if current is not None and device["w"] == width and current in (device["d"], device["s"]):
            left = current
        else:
            if current is not None:
                x += ISLAND_GAP
            islands.append([x, None, device["w"]])
            after = DEVICES[names[index + 1]] if index + 1 < len(names) else None
            shared = after is not None and after["w"] == device["w"]
            flip = shared and device["s"] in (after["d"], after["s"]) and device["d"] not in (after["d"], after["s"])
            left = device["d"] if flip else device["s"]
            strips.append((x, left))
            x += STRIP
        right = device["s"] if left == device["d"] else device["d"]
        gates.append((x, device["l"], device["g"]))
        x += device["l"]
        strips.append((x, right))
        x += STRIP
        islands[-1][1] = x
        current, width = right, device["w"]
    return strips, gates, islands, x


def row_size(names):
    """Strips, gates, islands, extent, tracks, levels and track height of a row."""
    strips, gates, islands, extent = place(names)
    tracks = sorted({net for _, net in strips if not local(net)})
    levels = sorted({net for _, _, net in gates})
    height = max(max(island[2] for island in islands), len(tracks) * TRACK)
    return strips, gates, islands, extent, tracks, levels, height


def row_height(names):
    """Ring to ring height of a row, as logic_row draws it."""
    *_, levels, height = row_size(names)
    margin = TAP + (WELL if DEVICES[names[0]]["model"] == "p" else 0)
    return 2 * (margin + RING) + 0.3 + height + LEVEL * len(levels) + 0.225


# the group rows' middle at the middle of the banks' group rows
heights = [row_height(names) + ROW_GAP for names in LOGIC_ROWS]
bank_middle = (min(group_y) + max(group_y) + ROW) / 2
logic_y0 = bank_middle - sum(heights[:GROUP_ROWS]) / 2
logic_middle = bank_middle

# Channel lines from the banks outwards: group lines nearest, ordered
# by their bank row's distance from the group rows' middle, so a wire
# from a far row crosses no line of a nearer one; logic-only nets and
# the supplies face the rows.
by_distance = sorted(range(GROUPS), key=lambda group: abs(group_y[group] - logic_middle))
logic_nets = ([net for group in by_distance for net in (f"group{group}", f"group{group}b")] +
              [f"column{index}" for index in range(GROUP)] + [f"column{index}b" for index in range(GROUP)] +
              ["EN", "enb"] + [f"bit{bit}{suffix}" for bit in BITS for suffix in ("", "b")] +
              [f"C{bit}" for bit in BITS] + ["VSS", "VDD"])
assert set(logic_nets) == ({DEVICES[name][terminal] for names in LOGIC_ROWS for name in names
                            for terminal in ("d", "g", "s")} - {net for net in uses if local(net)})
channel = Channel(logic_nets, logic_left, {"VSS": 2.0, "VDD": 2.0})
logic_x0 = channel.right + 3.0


def logic_row(names, y0):
    """One row of logic devices in its ring. Returns the ring's top edge."""
    model = DEVICES[names[0]]["model"]
    strips, gates, islands, extent, tracks, levels, height = row_size(names)
    high = max(island[2] for island in islands)
    tap = "n" if model == "p" else "p"
    rail = "VDD" if tap == "n" else "VSS"
    margin = TAP + (WELL if tap == "n" else 0)
    x0 = logic_x0 + margin + RING
    x1 = x0 + extent
    base = y0 + margin + RING + 0.3

    def level_y(net):
        return base + height + LEVEL + LEVEL * levels.index(net)

    pitch = height / len(tracks)

    def track_span(net):
        low = base + pitch * tracks.index(net) + TRACK_GAP / 2
        return low, low + pitch - TRACK_GAP

    # diffusion, implant
    for left, right, width in islands:
        box("diff", x0 + left, base, x0 + right, base + width)
    implant = "psdm" if model == "p" else "nsdm"
    box(implant, x0 - 0.25, base - 0.25, x1 + 0.25, base + high + 0.25)

    # gates and their straps
    for left, length, net in gates:
        yc = level_y(net)
        centre = x0 + left + length / 2
        box("poly", x0 + left, base - 0.13, x0 + left + length, yc)
        gate_pad(centre, yc)
    for net in levels:
        yc = level_y(net)
        ends = [x0 + left + length / 2 for left, length, gate in gates if gate == net]
        box("li1", min(ends) - 0.185, yc - 0.225, max(ends) + 0.185, yc + 0.225)
        box("met1", x0 - 0.35, yc - 0.225, x1, yc + 0.225)
        cuts("via1", x0 - 0.3, yc - 0.175, x0 + 0.7, yc + 0.175, 0.15, 0.32)
        box("met2", channel.x[net][0] - 0.05, yc - 0.225, x0 + 0.75, yc + 0.225)
        channel.drop(net, yc - 0.225, yc + 0.225, "met2")
    top_edge = level_y(levels[-1]) + 0.225
    box("npc", x0 - 0.2, level_y(levels[0]) - 0.4, x1 + 0.2, top_edge + 0.2)

    # source and drain strips
    island_of = lambda left: next(island for island in islands if island[0] <= left < island[1])
    for left, net in strips:
        if local(net):
            continue
        centre = x0 + left + STRIP / 2
        width = island_of(left)[2]
        low, top = track_span(net)
        strip_column(centre, base, width, [(low + 0.1, top - 0.1)])
        box("met1", centre - 0.16, base, centre + 0.16, base + height)
    for net in tracks:
        low, top = track_span(net)
        box("met2", channel.x[net][0] - 0.05, low, x1, top)
        channel.drop(net, low, top, "met2")

    # ring, strapped on met2 to its rail line at the bottom and top
    sides, outer = ring(canvas, tap, x0 - RING, base - 0.3 - RING, x1 + RING, top_edge + RING)
    for side in sides[:2]:
        cuts("via1", side[0] + 0.2, side[1] + 0.2, side[2] - 0.2, side[3] - 0.2, 0.15, 0.5)
        box("met2", channel.x[rail][0] - 0.05, side[1], side[2], side[3])
        channel.drop(rail, side[1], side[3], "met2")
    return outer[3]


y = logic_y0
for names, height in zip(LOGIC_ROWS, heights):
    top_edge = logic_row(names, y)
    assert abs(top_edge + ROW_GAP - y - height) < 1e-6
    y += height
logic_top = y

# group wires turn from met3 to met4 past the pfet bank, end-switch
# gate wires are on met4 from the start
turn = pfet_outer[2] + 1.5
for net, cx, level in group_wires:
    box("met3", cx - LINE / 2, level - LINE / 2, turn + 0.2, level + LINE / 2)
    via("via3", turn, level)
    box("met4", turn - 0.2, level - LINE / 2, channel.x[net][1] + 0.1, level + LINE / 2)
    channel.drop(net, level - LINE / 2, level + LINE / 2, "met4")
for net, cx, level in end_wires:
    box("met4", cx - LINE / 2, level - LINE / 2, channel.x[net][1] + 0.1, level + LINE / 2)
    channel.drop(net, level - LINE / 2, level + LINE / 2, "met4")

# ----------------------------------------------------------------
# Top: column lines, rails and pins
# ----------------------------------------------------------------
# Above the banks each column line turns onto met3 at its own height,
# and onto met4 again past the pfet bank for its channel line. The
# rails lie over the left sides of their rings.

level = zone
for net in sorted(column_lines):
    cx = column_lines[net]
    box("met4", cx - LINE / 2, lines_low, cx + LINE / 2, level + 0.3)
    via("via3", cx, level)
    box("met3", cx - LINE / 2, level - LINE / 2, turn + 0.2, level + LINE / 2)
    via("via3", turn, level)
    box("met4", turn - 0.2, level - LINE / 2, channel.x[net][1] + 0.1, level + LINE / 2)
    channel.drop(net, level - LINE / 2, level + LINE / 2, "met4")
    level += PITCH

vdac_left, vdac_right = sorted(vdac_lines)
for cx in (vdac_left, vdac_right):
    box("met4", cx - LINE / 2, lines_low, cx + LINE / 2, level + 0.3)
    via("via3", cx, level)
box("met3", vdac_left - LINE / 2, level - LINE / 2, vdac_right + LINE / 2, level + LINE / 2)
vdac_level = level

for net in ("VSS", "VDD"):
    level += PITCH + 0.2
    x = rails[net]
    box("met4", x, level - LINE / 2, channel.x[net][1], level + LINE / 2)
    cuts("via3", x + 0.1, level - 0.1, x + TAP - 0.1, level + 0.1, 0.2, 0.4)
    channel.drop(net, level - LINE / 2, level + LINE / 2, "met4")
top = max(level + 2.5, logic_top)

ring_bottoms = {"VSS": string_ring[0][1], "VDD": vdd_sides[0][1], "VREFL": vrefl_sides[0][1],
                "VREFH": vrefh_sides[0][1]}
for net, x in rails.items():
    if net in rail_tops:
        bottom = ring_bottoms[net]
        box("met3", x, bottom, x + TAP, rail_tops[net])
        canvas.pin(net, "met3", x, bottom, x + TAP, bottom + 1.7)
    else:
        box("met3", x, ring_bottoms[net], x + TAP, top)
        canvas.pin(net, "met3", x, top - 1.7, x + TAP, top)
box("met3", vdac_left - LINE / 2, vdac_level, vdac_left + LINE / 2, top)
canvas.pin("VDAC", "met3", vdac_left - LINE / 2, top - 1.7, vdac_left + LINE / 2, top)

channel.draw(pins=[net for net in PORTS if net in channel.x], top=top)

canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/duira_dac.gds")
