# ----------------------------------------------------------------
# test_generated.py  committed netlists match their generators
# ----------------------------------------------------------------

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_dac_netlist_is_current():
    spec = importlib.util.spec_from_file_location("gen_dac", ROOT / "cells" / "gen_dac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "cells" / "duira_dac.sp").read_text() == generator.netlist()


def test_cycle_marks_are_current():
    spec = importlib.util.spec_from_file_location("gen_cycle_marks", ROOT / "benches" / "gen_cycle_marks.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (ROOT / "benches" / "cycle_marks.inc").read_text() == generator.netlist()


def test_pulse_range_deck_at_the_tied_timing_is_the_cycle_bench():
    spec = importlib.util.spec_from_file_location("gen_pulse_range", ROOT / "benches" / "gen_pulse_range.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    deck = generator.deck(100, 20, "cathodic").splitlines()
    cycle = (ROOT / "benches" / "cycle.sp").read_text().splitlines()
    marks = (ROOT / "benches" / "cycle_marks.inc").read_text().splitlines()
    # the marks and the run length are the cycle bench's own
    def source(lines):
        first = next(index for index, line in enumerate(lines) if line.startswith("vmarks"))
        last = next(index for index, line in enumerate(lines) if line.startswith("rmarks"))
        return lines[first:last + 1]

    assert source(deck) == source(marks)
    assert "tran 20n 263.0u 0 100n" in deck and "tran 20n 263u 0 100n" in cycle
    sequencer = [line for line in deck if line.startswith("xseq")]
    assert sequencer == ["xseq   vdd 0 clk rst_n start a5 a4 a3 a2 a1 a0 "
                         "dlow dlow dhigh dhigh dlow dlow dhigh dlow dlow dlow dlow dlow dhigh dlow dhigh dlow dlow "
                         "dlow c6 c5 c4 c3 c2 c1 c0 short busy en duira_seq_timed"]
    # every other line of the cycle bench is kept
    kept = set(deck)
    changed = ("cycle bench:", ".include benches/cycle_marks.inc", ".param tstop", "xseq", ".save i(velec)", "tran ",
               "wrdata")
    assert [line for line in cycle if not line.startswith(changed) and line not in kept] == []
