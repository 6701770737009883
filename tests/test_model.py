# ----------------------------------------------------------------
# test_model.py  known answers for the channel model
# ----------------------------------------------------------------

import numpy as np
import pytest

from duira import model, modelbench
from duira.wrdata import MeasurementError

STEP = 0.5 / 128
RX = 2460.0
RSRC = 100.0
VRX = 1.05
VE0 = 0.9
FULL = 63 * STEP / (RX + RSRC)


def channel(**changes):
    base = model.Channel(vtap=VRX + (model.CODES - 64) * STEP, vrx=VRX, rx=RX, rsrc=RSRC, vos=0.0,
                         loop_gain=np.full(128, 1e12), gain_source=1.0, gain_sink=1.0,
                         gout_source=0.0, gout_sink=0.0, ve0=VE0)
    return model.replace(base, **changes)


# ----------------------------------------------------------------
# Static current
# ----------------------------------------------------------------

def test_ideal_channel():
    ideal = channel()
    assert ideal.current(127) == pytest.approx(FULL, rel=1e-9)
    assert ideal.current(1) == pytest.approx(-FULL, rel=1e-9)
    assert ideal.current(64) == pytest.approx(0.0, abs=1e-15)
    assert np.max(np.abs(model.inl_lsb(ideal.current(model.CODES)))) < 1e-9
    assert model.cycle_charge_pct(ideal) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("source, sink, charge", [(1.01, 1.0, 1.0), (1.0, 1.01, 100 * (1 / 1.01 - 1))])
def test_pure_gain_error(source, sink, charge):
    trial = channel(gain_source=source, gain_sink=sink)
    assert trial.current(127) == pytest.approx(source * FULL, rel=1e-9)
    assert trial.current(1) == pytest.approx(-sink * FULL, rel=1e-9)
    assert model.cycle_charge_pct(trial) == pytest.approx(charge, rel=1e-6)


def test_source_sink_asymmetry_bends_at_code_64():
    error = model.inl_lsb(channel(gain_source=1.01).current(model.CODES))[0]
    # the endpoint line splits the 0.63 LSB between the halves
    assert error[63] == pytest.approx(-0.315, abs=0.005)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_pure_offset(offset):
    trial = channel(vos=offset)
    anodic = (63 * STEP + offset) / (RX + RSRC)
    cathodic = (-63 * STEP + offset) / (RX + RSRC)
    gap = offset / (RX + RSRC)
    assert trial.current(127) == pytest.approx(anodic, rel=1e-9)
    assert trial.current(1) == pytest.approx(cathodic, rel=1e-9)
    expected = 100 * (100 * anodic + 20 * gap + 100 * cathodic) / abs(100 * cathodic)
    assert model.cycle_charge_pct(trial) == pytest.approx(expected, rel=1e-9)
    # about 0.9 % of charge a millivolt, with the offset's sign
    assert np.sign(expected) == np.sign(offset) and 0.85 < abs(expected) < 0.95


def test_finite_loop_gain():
    trial = channel(loop_gain=np.full(128, 1000.0))
    assert trial.current(127) == pytest.approx(FULL * 0.999, rel=1e-9)
    assert trial.current(1) == pytest.approx(-FULL * 0.999, rel=1e-9)


def test_pure_output_conductance():
    trial = channel(gout_source=-1e-7, gout_sink=-2e-7)
    assert trial.current(127, VE0 + 0.5) == pytest.approx(FULL - 0.5e-7, rel=1e-9)
    assert trial.current(127, VE0 - 0.5) == pytest.approx(FULL + 0.5e-7, rel=1e-9)
    assert trial.current(1, VE0 + 0.5) == pytest.approx(-FULL - 1e-7, rel=1e-9)
    assert trial.current(127) == pytest.approx(FULL, rel=1e-12)


def test_channel_rejects_short_tables():
    with pytest.raises(MeasurementError):
        channel(vtap=np.zeros(127))
    with pytest.raises(MeasurementError):
        channel(loop_gain=np.full(128, np.nan))


# ----------------------------------------------------------------
# Figures
# ----------------------------------------------------------------

@pytest.mark.parametrize("model_currents, expected", [([-1.0, 1.02], 2.0), ([-1.03, 1.02], 3.0),
                                                      ([-0.97, 1.02], -3.0), ([-1.02, 0.97], -3.0)])
def test_full_scale_error_keeps_sign_of_worse(model_currents, expected):
    assert model.full_scale_error_pct(model_currents, [-1.0, 1.0]) == pytest.approx(expected)


def test_full_scale_error_needs_pairs():
    with pytest.raises(MeasurementError):
        model.full_scale_error_pct([1.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        model.full_scale_error_pct([1.0], [0.0])


@pytest.mark.parametrize("shift, expected", [(1.0, 1.0 + 3), (-1.0, -1.0 - 3)])
def test_three_sigma_takes_the_side_of_the_mean(shift, expected):
    values = np.array([-1.0, 1.0, -1.0, 1.0]) * np.sqrt(3 / 4) + shift
    assert model.three_sigma(values) == pytest.approx(expected)


def test_net_charge_needs_a_cathodic_phase():
    with pytest.raises(MeasurementError):
        model.net_charge_pct(1e-4, 0.0, 1e-4)


def test_effective_gain_of_a_constant_slope():
    taps = VRX + (model.CODES - 64) * STEP
    gain = model.effective_gain([0.8, 1.05, 1.3], [0.999, 0.999, 0.999], taps)
    assert gain == pytest.approx(np.full(128, 1000.0), rel=1e-6)


def test_effective_gain_averages_from_code_64():
    taps = VRX + (model.CODES - 64) * STEP
    # slope rises linearly from 0.998 at code 64 to 0.999 at the top
    gain = model.effective_gain([0.8, 1.05, 1.3], [0.999, 0.998, 0.999], taps)
    top = 0.998 + 0.001 * 63 * STEP / 0.25
    assert 1 - 1 / gain[127] == pytest.approx((0.998 + top) / 2, abs=1e-7)
    assert gain[127] > gain[96] > gain[64]


def test_effective_gain_rejects_a_slope_above_one():
    with pytest.raises(MeasurementError):
        model.effective_gain([0.8, 1.3], [0.999, 1.001], VRX + (model.CODES - 64) * STEP)


@pytest.mark.parametrize("threshold, factor", [(0.3e-3, 0.001), (-0.3e-3, -0.002)])
def test_split_mirror_recovers_its_parts(threshold, factor):
    high, low = 12.0, 19.0
    found = model.split_mirror(factor + high * threshold, factor + low * threshold, high, low)
    assert found == pytest.approx((threshold, factor))


def test_monte_carlo_without_spread_is_the_channel():
    spread = model.Spread(covariance=np.zeros((5, 5)), efficiency_source=12.0, efficiency_sink=15.0, segment_sigma=0.0)
    currents = model.monte_carlo(channel(gain_source=1.01), spread, 3, seed=1)
    assert currents[:, 127] == pytest.approx(np.full(3, 1.01 * FULL))
    assert model.charge_from_currents(currents) == pytest.approx(np.ones(3))


def test_monte_carlo_offset_spread():
    covariance = np.zeros((5, 5))
    covariance[0, 0] = 1e-3 ** 2
    spread = model.Spread(covariance=covariance, efficiency_source=12.0, efficiency_sink=15.0, segment_sigma=0.0)
    charges = model.charge_from_currents(model.monte_carlo(channel(), spread, 20000, seed=1))
    # 2.2 units of phase current over 100 units of cathodic charge, about 0.9 % a millivolt
    expected = 100 * 2.2e-3 / (63 * STEP)
    assert np.std(charges) == pytest.approx(expected, rel=0.03)
    assert abs(np.mean(charges)) < 0.05


# ----------------------------------------------------------------
# Electrode
# ----------------------------------------------------------------

def test_known_net_charge_into_the_load():
    trial = channel(gain_source=1.01)
    load = model.Electrode(series=1e3, capacitance=100e-9, leakage=1e15)
    residual, mean_current, _ = model.pulse_train(trial, load, 1e15, VE0, 1e-3, 1)
    net = 0.01 * FULL * 100e-6
    assert residual[0] == pytest.approx(net / 100e-9, rel=1e-6)
    assert mean_current == pytest.approx(net / 1e-3, rel=1e-6)
    assert model.pulse_charge_pct(trial, load, 1e15, VE0) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("source", [1.01, 0.99])
def test_short_discharges_the_residual(source):
    trial = channel(gain_source=source)
    load = model.Electrode(series=1e3, capacitance=100e-9, leakage=1e15)
    rsw, short = 50.0, 500e-6
    residual, _, _ = model.pulse_train(trial, load, rsw, VE0, 220e-6 + short, 1)
    start = (source - 1) * FULL * 100e-6 / 100e-9
    expected = start * np.exp(-short / ((1e3 + rsw) * 100e-9))
    assert residual[0] == pytest.approx(expected, rel=1e-6)


def test_pulse_train_rejects_a_short_period():
    with pytest.raises(MeasurementError):
        model.pulse_train(channel(), model.Electrode(), 50.0, VE0, 200e-6, 10)


def test_noise_sums_in_power():
    assert model.output_noise(3e-9, 4e-9) == pytest.approx(5e-9)
    with pytest.raises(MeasurementError):
        model.output_noise(3e-9, np.nan)


# ----------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------

def test_parse_reads_printed_figures():
    figures = modelbench.parse("core", 0, ["Doing analysis", "vx_64 = 1.0500047354e+00", "iz_64 = -1.2e-08"])
    assert figures["vx_64"] == pytest.approx(1.0500047354)
    assert figures["iz_64"] == pytest.approx(-1.2e-8)


def test_missing_figure_fails():
    figures = modelbench.parse("core", 0, ["vx_64 = 1.05"])
    with pytest.raises(MeasurementError):
        figures["vy_64"]


@pytest.mark.parametrize("lines, notes, code", [
    (["vx_64 = 1.05x"], [], 0),
    (["vx_64 = nan"], [], 0),
    (["vx_64 = 1.05"], ["Error: RHS \"onoise_total\" invalid"], 0),
    (["vx_64 = 1.05"], ["noise simulation(s) aborted"], 0),
    (["vx_64 = 1.05"], [], 1),
    ([], [], 0),
])
def test_garbled_or_failed_run_fails(lines, notes, code):
    with pytest.raises(MeasurementError):
        modelbench.parse("core", code, lines, notes)


def test_taps_must_rise():
    values = {f"tap_{code}": 0.8 + code * STEP for code in range(128)}
    assert modelbench.taps_of(modelbench.Figures("taps", values))[127] == pytest.approx(0.8 + 127 * STEP)
    values["tap_40"] = values["tap_39"]
    with pytest.raises(MeasurementError):
        modelbench.taps_of(modelbench.Figures("taps", values))


@pytest.mark.parametrize("supply, gates", [(None, (0.5, 0.5 + np.log(2) / 10)), (1.8, (1.3, 1.3 - np.log(2) / 10))])
def test_efficiency_of_an_exponential_device(supply, gates):
    middle = np.sqrt(10e-6 * 20e-6)
    values = {"ix_1": -10e-6, "ix_2": -20e-6, "ix_3": middle, "ix_4": 4 * middle,
              "vg_1": gates[0], "vg_2": gates[1]}
    figures = modelbench.Figures("core", values)
    assert modelbench.efficiency(figures, "vg", 1, 2, 3, supply=supply) == pytest.approx(10.0)
    assert modelbench.efficiency(figures, "vg", 1, 2, 4, supply=supply) == pytest.approx(5.0)
