# ----------------------------------------------------------------
# test_draws.py  whole-channel draws and the cycle sample at DC
# ----------------------------------------------------------------

import os
import re

import numpy as np
import pytest

from duira import draws, model
from duira.modelbench import Figures
from duira.wrdata import MeasurementError

CASE = os.path.join(os.path.dirname(__file__), "cases", "draws_channel.log")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


def decks():
    """The printed figures of each deck in the case file, by deck name."""
    found, name = {}, None
    with open(CASE) as handle:
        for line in handle:
            if line.startswith("# deck "):
                name = line.split()[2]
                found[name] = {}
            elif FIGURE.match(line):
                match = FIGURE.match(line)
                found[name][match[1]] = float(match[2])
    return {name: Figures(name, values) for name, values in found.items()}


@pytest.fixture
def case():
    runs = decks()
    nominal = draws.table(draws.check_point(runs.pop("nominal")))
    return nominal, [draws.table(draws.check_point(figures)) for figures in runs.values()]


def test_nominal_charge_by_hand(case):
    nominal, _ = case
    cathodic, middle, anodic = nominal["iz"]
    expected = 100 * (cathodic * 100e-6 + middle * 20e-6 + anodic * 100e-6) / abs(cathodic * 100e-6)
    assert draws.charge(nominal["iz"])[0] == pytest.approx(expected)


def test_parts_add_up_to_each_draw(case):
    nominal, channels = case
    total, x_part, z_part = draws.parts(nominal, channels)
    base = draws.charge(nominal["iz"])[0]
    assert np.allclose(x_part + z_part, total - base)
    assert np.all(np.abs(x_part) > 0) and np.all(np.abs(z_part) > 0)


def test_x_currents_of_the_nominal_leave_no_x_part(case):
    nominal, channels = case
    copy = dict(channels[0], ix=nominal["ix"].copy())
    _, x_part, _ = draws.parts(nominal, [copy])
    assert x_part[0] == pytest.approx(0.0, abs=1e-12)


def test_summary_of_the_case(case):
    nominal, channels = case
    figures = draws.summarize(nominal, channels)
    total, _, _ = draws.parts(nominal, channels)
    assert figures["draws"] == len(channels)
    assert figures["charge_sigma_pct"] == pytest.approx(np.std(total, ddof=1))
    low, high = figures["charge_sigma_interval_pct"]
    assert low < figures["charge_sigma_pct"] < high
    assert figures["charge_3sigma_pct"] == pytest.approx(abs(model.three_sigma(total)))
    assert figures["vos_sigma_mv"].shape == (3,)


@pytest.mark.parametrize("name, value", [("ix_127", 1e-7), ("ix_1", 9.5e-5), ("iz_64", 2e-5), ("vx_64", 1.2)])
def test_a_channel_that_is_not_working_is_refused(name, value):
    figures = decks()["nominal"]
    figures = Figures("broken", {**figures, name: value})
    with pytest.raises(MeasurementError):
        draws.check_point(figures)


def test_breakdown_leaves_the_rest():
    nominal = {"vx": np.array([0.8, 1.05, 1.3]), "vy": np.array([0.8, 1.05, 1.3]),
               "ix": np.array([-1e-4, 0.0, 1e-4]), "iz": np.array([-1e-4, 0.0, 1e-4])}
    sample = dict(nominal, vx=nominal["vx"] + 1e-3, iz=nominal["iz"] + 1e-8)
    sensitivities = [[0.5, 0.0, 0.0], [0.25, 2e-6, 0.0]]
    shares, rest = draws.breakdown(nominal, sample, [2e-3, 4e-3], sensitivities)
    assert shares[:, 0] == pytest.approx([1e-3, 1e-3])
    assert rest[0] == pytest.approx(-1e-3)
    assert rest[1] == pytest.approx(1e-8 - 8e-9)


CYCLE = """cycle bench
.param MC_MM_SWITCH=1
.option seed=2 
xb1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
cel    eint   mid 100n
.ic v(eint)={vdd/2}
.save i(velec)
xseq   vdd 0 clk rst_n start a5 a4 a3 a2 a1 a0 c6 c5 c4 c3 c2 c1 c0 short busy en duira_seq
xch    vddch 0 vrefh vrefl vrx vmid elec c6 c5 c4 c3 c2 c1 c0 short en duira_channel
xb2 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1
.control
tran 20n 263u 0 100n
.endc
.param MC_MM_SWITCH=1
.end
"""


def test_cycle_deck_at_dc_keeps_the_draw_order():
    text = draws.dc_sample_text(CYCLE, seed=9)
    lines = text.splitlines()
    devices = [line.split()[0] for line in lines if re.match(r"x\w+ ", line)]
    assert devices == ["xb1", "xseq", "xch", "xb2"]
    assert ".option seed=9" in lines
    assert lines.count(".param MC_MM_SWITCH=1") == 2
    assert "tran" not in text and ".ic" not in text and ".save" not in text
    assert "qc6 qc5 qc4 qc3 qc2 qc1 qc0 qshort qbusy qen duira_seq" in text
    assert "vcel   eint   mid 0" in lines


def test_nominal_cycle_deck_switches_mismatch_off():
    text = draws.dc_sample_text(CYCLE, mismatch=False)
    assert text.count(".param MC_MM_SWITCH=0") == 2
    assert ".option seed=2" in text


def test_cycle_deck_without_sequencer_is_refused():
    with pytest.raises(MeasurementError):
        draws.dc_sample_text(CYCLE.replace("xseq", "xother"))


CELLS = """.subckt duira_ccii VDD VSS Y X XS Z VBN VBP VCN VCP EN
X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.5 l=7
X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.5 l=7
X2 a h b VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=12.5 l=7
C0 a VSS 1f
.ends
.subckt duira_dac VDD VSS
xs a b c d sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_fingers_group_whichever_way_round():
    devices = draws.transistors(CELLS)
    assert [name for name, _ in devices] == [f"m.xch.xcore.xccii.x{index}.msky130_fd_pr__nfet_01v8" for index in range(3)]
    groups = [group for _, group in devices]
    assert groups[0] == groups[1] != groups[2]
