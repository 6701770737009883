#!/usr/bin/env python3
# ----------------------------------------------------------------
# gen_pulse_range.py  cycle decks at other pulse timings
# ----------------------------------------------------------------

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gen_cycle_marks as cycle_marks  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLE = os.path.join(ROOT, "benches", "cycle.sp")
SEQUENCER = os.path.join(ROOT, "benches", "sequencer.sp")
RTL = os.path.join(ROOT, "rtl", "duira_sequencer.sv")

# outputs, from the project's root
DECKS      = "build/pulse_range/decks"
SEARCH     = "build/pulse_range/search"
VVP        = "$ROOT/build/rtl/duira_sequencer.vvp"
SEARCH_VVP = f"$ROOT/{SEARCH}/duira_sequencer.vvp"

WAKE_CYCLES = 20
TAIL        = 14.5e-6     # from SHORT closing to the end of the run, as in the cycle bench
ORDERS      = {"cathodic": 0, "anodic": 1}
SHORTEST    = re.compile(r"^(  localparam logic \[8:0\] WIDTH_MIN = 9'd)(\d+);$", re.MULTILINE)

# the variants of make pulse-range: width, gap, order
VARIANTS = [(width, 0, order) for width in (1, 2, 5, 10, 20, 25, 92, 100, 300, 511) for order in ORDERS] \
    + [(100, 20, "cathodic")]


def name(width, gap, order):
    return f"w{width}_g{gap}_{order}"


def bits(value, count):
    return ["dhigh" if value >> bit & 1 else "dlow" for bit in reversed(range(count))]


def stop_time(width, gap):
    return cycle_marks.WAKE + (WAKE_CYCLES + 2 * width + gap) * cycle_marks.CLOCK_PERIOD + TAIL


def rtl_text():
    with open(RTL) as handle:
        return handle.read()


def shortest():
    found = SHORTEST.findall(rtl_text())
    if len(found) != 1:
        raise ValueError("rtl/duira_sequencer.sv has no single WIDTH_MIN line")
    return int(found[0][1])


def search_rtl():
    """The sequencer with its shortest width lowered to 1, for the width search alone."""
    return SHORTEST.sub(r"\g<1>1;", rtl_text())


def search_sequencer():
    """benches/sequencer.sp running the search build of the sequencer."""
    with open(SEQUENCER) as handle:
        text = handle.read()
    if text.count(VVP) != 1:
        raise ValueError(f"benches/sequencer.sp does not name {VVP} once")
    return text.replace(VVP, SEARCH_VVP)


def deck(width, gap, order):
    """benches/cycle.sp with the programmable sequencer, its own marks and run length, and ELEC saved.

    A width under the sequencer's shortest runs the search build, since the
    sequencer itself would start no pulse.
    """
    if not (1 <= width <= 511 and 0 <= gap <= 255 and order in ORDERS):
        raise ValueError(f"no such timing: width {width}, gap {gap}, {order} first")
    stop = stop_time(width, gap)
    phases = (WAKE_CYCLES, width, gap, width)
    marks = cycle_marks.netlist(phases, stop, name=f"{name(width, gap, order)}.sp",
                                generator="benches/gen_pulse_range.py")
    ties = [
        "* timing ties",
        "ahigh  dhigh tie_high",
        "alow   dlow  tie_low",
        ".model tie_high d_pullup",
        ".model tie_low  d_pulldown",
    ]
    sequencer = ("xseq   vdd 0 clk rst_n start a5 a4 a3 a2 a1 a0 "
                 + " ".join(bits(width, 9) + bits(gap, 8) + bits(ORDERS[order], 1))
                 + " c6 c5 c4 c3 c2 c1 c0 short busy en duira_seq_timed")

    with open(CYCLE) as handle:
        lines = handle.read().splitlines()
    out, found = [], set()
    for index, line in enumerate(lines):
        words = line.split()
        word = words[0].lower() if words else ""
        if index == 0:
            line = f"pulse range bench: width {width}, gap {gap}, {order} first, amp 63"
            if width < shortest():
                line += ", search build of the sequencer"
        elif word == ".include" and words[1] == "benches/sequencer.sp" and width < shortest():
            out.extend(search_sequencer().splitlines())
            continue
        elif word == ".include" and words[1] == "benches/cycle_marks.inc":
            out.extend(marks.splitlines())
            found.add("marks")
            continue
        elif word == ".param" and words[1] == "tstop":
            line = f".param tstop  = {stop * 1e6:.1f}u"
            found.add("tstop")
        elif word == "xseq":
            out.extend(ties)
            line = sequencer
            found.add("xseq")
        elif word == ".save" and words[1] == "i(velec)":
            line = line + " v(elec)"
            found.add("save")
        elif word == "tran":
            line = f"tran 20n {stop * 1e6:.1f}u 0 100n"
            found.add("tran")
        elif word == "wrdata":
            line = line.replace("wrdata cycle.txt", "wrdata pulse.txt") + " v(elec)"
            found.add("wrdata")
        out.append(line)
    missing = {"marks", "tstop", "xseq", "save", "tran", "wrdata"} - found
    if missing:
        raise ValueError(f"benches/cycle.sp lacks the lines {sorted(missing)}")
    return "\n".join(out) + "\n"


def main():
    for folder in (DECKS, SEARCH):
        os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    with open(os.path.join(ROOT, SEARCH, "duira_sequencer.sv"), "w") as handle:
        handle.write(search_rtl())
    for width, gap, order in VARIANTS:
        with open(os.path.join(ROOT, DECKS, name(width, gap, order) + ".sp"), "w") as handle:
            handle.write(deck(width, gap, order))
    return 0


if __name__ == "__main__":
    sys.exit(main())
