# ----------------------------------------------------------------
# test_measure.py  known answers for the bench measurements
# ----------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from duira import measure
from duira.wrdata import MeasurementError, read

LSB = 1.588e-6


# ----------------------------------------------------------------
# Synthetic cycle
# ----------------------------------------------------------------

def square_cycle(cathodic=-100e-6, anodic=100e-6, tau=0.2e-6, step=0.05e-6):
    """Ideal biphasic drive current with first-order edges."""
    edges = [10e-6, 110e-6, 130e-6, 230e-6]
    levels = [0.0, cathodic, 0.0, anodic, 0.0]
    time = np.arange(0, 340e-6, step)
    current = np.zeros_like(time)
    for index, edge in enumerate(edges):
        jump = levels[index + 1] - levels[index]
        elapsed = np.maximum(time - edge, 0.0)
        current += np.where(time >= edge, jump * (1 - np.exp(-elapsed / tau)), 0.0)
    return time, current, edges


def logic(time, edges, vdd=1.8):
    cathodic, gap, anodic, shorted = edges
    msb = np.where((time >= cathodic) & (time < gap), 0.0, vdd)
    lsb = np.where((time >= anodic) & (time < shorted), vdd, 0.0)
    short = np.where((time < cathodic) | (time >= shorted), vdd, 0.0)
    # supply and reset rise before the cycle
    short = np.where(time < 5e-6, 0.0, short)
    msb = np.where(time < 5e-6, 0.0, msb)
    return msb, lsb, short


def test_full_scale_signs():
    time, current, edges = square_cycle(cathodic=-90e-6, anodic=110e-6)
    anodic, cathodic = measure.full_scale(time, current, edges[1], edges[3])
    assert anodic == pytest.approx(110e-6, rel=1e-3)
    assert cathodic == pytest.approx(90e-6, rel=1e-3)


def test_net_charge_sign_and_size():
    # the anodic tail after the short edge is left out, the cathodic one is not
    span, tau = 100e-6, 0.2e-6
    time, current, edges = square_cycle(cathodic=-100e-6, anodic=105e-6, tau=tau)
    expected = 100 * (105 * (span - tau) - 100 * span) / (100 * (span - tau))
    assert measure.net_charge_pct(time, current, *edges[:2], edges[3]) == pytest.approx(expected, abs=0.01)
    time, current, edges = square_cycle(cathodic=-105e-6, anodic=100e-6, tau=tau)
    expected = 100 * (100 * (span - tau) - 105 * span) / (105 * (span - tau))
    assert measure.net_charge_pct(time, current, *edges[:2], edges[3]) == pytest.approx(expected, abs=0.01)
    assert expected < -4.5


def test_net_charge_needs_cathodic_phase():
    time, current, edges = square_cycle(cathodic=100e-6, anodic=-100e-6)
    with pytest.raises(MeasurementError):
        measure.net_charge_pct(time, current, *edges[:2], edges[3])


def test_settle_fast_and_slow():
    time, current, edges = square_cycle(tau=0.2e-6)
    ends = edges[1:] + [time[-1]]
    assert measure.settle_lsb(time, current, edges, ends, LSB) < 0.01
    # tau of 1 us leaves 100 uA * exp(-2) = 13.5 uA at 2 us after each edge
    time, current, edges = square_cycle(tau=1e-6)
    ends = edges[1:] + [time[-1]]
    assert measure.settle_lsb(time, current, edges, ends, LSB) == pytest.approx(100e-6 * np.exp(-2) / LSB, rel=0.02)


def test_settle_picks_worst_edge_in_both_orders():
    time, current, edges = square_cycle(tau=0.2e-6)
    glitch_late = current.copy()
    glitch_late[(time > 150e-6) & (time < 151e-6)] += 3 * LSB
    glitch_early = current.copy()
    glitch_early[(time > 50e-6) & (time < 51e-6)] += 2 * LSB
    ends = edges[1:] + [time[-1]]
    both = glitch_late + glitch_early - current
    assert measure.settle_lsb(time, both, edges, ends, LSB) == pytest.approx(3, rel=0.01)
    swapped = current.copy()
    swapped[(time > 150e-6) & (time < 151e-6)] += 2 * LSB
    swapped[(time > 50e-6) & (time < 51e-6)] += 3 * LSB
    assert measure.settle_lsb(time, swapped, edges, ends, LSB) == pytest.approx(3, rel=0.01)


def test_settle_time_of_a_ring_and_a_tail():
    # tests/cases/settle_ring.txt: a ring leaves the 1 LSB band for good at
    # 1.75 us after the first edge, a tail at 2.5 us after the second
    time, trace = read(pathlib.Path(__file__).resolve().parent / "cases" / "settle_ring.txt", ["current"])
    times = measure.settle_times(time, trace["current"], [0.0, 20e-6], [20e-6, 40e-6], 1e-6)
    assert times == pytest.approx([1.75e-6, 2.5e-6], abs=1e-12)


def test_settle_time_never_out_and_never_in():
    time, current, edges = square_cycle(tau=0.2e-6)
    assert measure.settle_times(time, current, [edges[0] + 5e-6], [edges[1]], LSB) == [0.0]
    drifting = current + np.where(time > edges[1], (time - edges[1]) * 1.0, 0.0)
    window = measure.settle_times(time, drifting, [edges[1]], [edges[2]], LSB)[0]
    assert window == pytest.approx(edges[2] - 0.1e-6 - edges[1], rel=1e-9)


def test_phase_edges_found_in_order():
    time, current, edges = square_cycle()
    msb, lsb, short = logic(time, edges)
    found = measure.phase_edges(time, msb, lsb, short, 1.8)
    assert np.allclose(found, edges, atol=0.06e-6)


def test_phase_edges_swapped_logic_fails():
    time, current, edges = square_cycle()
    msb, lsb, short = logic(time, edges)
    with pytest.raises(MeasurementError):
        measure.phase_edges(time, lsb, msb, short, 1.8)


def pulse_logic(time, first, width, gap, anodic_first, vdd=1.8, skew=3e-9):
    """Code bits and SHORT of a full-scale pulse, the LSB buffer a few ns behind the MSB."""
    second = first + width + gap
    shorted = second + width
    cathodic_start = second if anodic_first else first
    msb = np.where((time >= cathodic_start) & (time < cathodic_start + width), 0.0, vdd)
    late = time - skew
    driven = ((late >= first) & (late < first + width)) | ((late >= second) & (late < shorted))
    lsb = np.where(driven, vdd, 0.0)
    short = np.where((time < first) | (time >= shorted), vdd, 0.0)
    return msb, lsb, short, (first, first + width, second, shorted, anodic_first)


@pytest.mark.parametrize("gap", [0.0, 20e-6])
@pytest.mark.parametrize("anodic_first", [False, True])
def test_pulse_edges_either_order_and_gap(gap, anodic_first):
    time = np.arange(0, 120e-6, 1e-9)
    msb, lsb, short, expected = pulse_logic(time, 10e-6, 25e-6, gap, anodic_first)
    found = measure.pulse_edges(time, msb, lsb, short, 1.8)
    assert found[4] == anodic_first
    assert np.allclose(found[:4], expected[:4], atol=5e-9)


def test_pulse_edges_two_pulses_fail():
    time = np.arange(0, 80e-6, 1e-9)
    msb, lsb, short, _ = pulse_logic(time, 10e-6, 10e-6, 0.0, False)
    short = np.where((time > 50e-6) & (time < 60e-6), 0.0, short)
    with pytest.raises(MeasurementError):
        measure.pulse_edges(time, msb, lsb, short, 1.8)


def test_window_outside_trace_fails():
    time, current, edges = square_cycle()
    with pytest.raises(MeasurementError):
        measure.mean_between(time, current, 300e-6, 400e-6)


def test_garbled_trace_fails():
    time, current, edges = square_cycle()
    current[5] = np.nan
    with pytest.raises(MeasurementError):
        measure.full_scale(time, current, edges[1], edges[3])


# ----------------------------------------------------------------
# INL, compliance and noise
# ----------------------------------------------------------------

def test_inl_of_straight_line_is_zero():
    codes = np.arange(1, 128)
    assert np.max(np.abs(measure.inl_endpoint(codes, (codes - 64) * LSB))) < 1e-9


def test_inl_bow_in_both_signs():
    codes = np.arange(1, 128)
    bow = 0.8 * LSB * (1 - ((codes - 64) / 63.0) ** 2)
    error = measure.inl_endpoint(codes, (codes - 64) * LSB + bow)
    assert error.max() == pytest.approx(0.8, abs=1e-6)
    error = measure.inl_endpoint(codes, (codes - 64) * LSB - bow)
    assert error.min() == pytest.approx(-0.8, abs=1e-6)


def test_inl_gain_error_alone_is_zero():
    codes = np.arange(1, 128)
    assert np.max(np.abs(measure.inl_endpoint(codes, 2 * (codes - 64) * LSB))) < 1e-9


def test_inl_step_at_mid_code():
    codes = np.arange(1, 128)
    current = (codes - 64) * LSB + np.where(codes >= 64, 0.5 * LSB, 0.0)
    error = measure.inl_endpoint(codes, current)
    # the end points tilt the line by half the step, so code 64 reads a quarter LSB
    assert error.max() == pytest.approx(0.25 / (126.5 / 126), abs=1e-6)


def test_inl_rejects_short_or_unordered_input():
    with pytest.raises(MeasurementError):
        measure.inl_endpoint([1, 2], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.inl_endpoint([3, 2, 1], [0.0, 1.0, 2.0])


def test_change_pct():
    assert measure.change_pct([99e-6, 100e-6, 101e-6]) == pytest.approx(2.0, rel=1e-3)
    assert measure.change_pct([-99e-6, -100e-6, -101e-6]) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.change_pct([0.0, 0.0])


def test_integrated_white_noise():
    frequency = np.logspace(1, 6, 101)
    density = np.full_like(frequency, 10e-12)
    rms = measure.integrated_noise(frequency, density, 100, 100e3)
    assert rms == pytest.approx(10e-12 * np.sqrt(100e3 - 100), rel=1e-4)


def test_integrated_flicker_noise():
    frequency = np.logspace(1, 6, 101)
    density = 1e-9 / np.sqrt(frequency)
    rms = measure.integrated_noise(frequency, density, 100, 100e3)
    assert rms == pytest.approx(1e-9 * np.sqrt(np.log(1000)), rel=1e-4)


def test_noise_band_outside_sweep_fails():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError):
        measure.integrated_noise(frequency, np.ones_like(frequency), 100, 100e3)


# ----------------------------------------------------------------
# wrdata reader
# ----------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(" 0 1 0 2\n 1 3 1 4\n")
    scale, data = read(path, ["a", "b"])
    assert list(scale) == [0, 1]
    assert list(data["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["", " 0 1 0\n", " 0 x 0 2\n", " 0 nan 0 2\n"])
def test_read_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "trace.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read(path, ["a", "b"])


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read(tmp_path / "none.txt", ["a"])
