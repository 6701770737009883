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
