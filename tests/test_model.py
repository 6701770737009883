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


def spread_of(covariance=None, source=12.0, sink=15.0, draws=96):
    return model.Spread(covariance=np.zeros((6, 6)) if covariance is None else covariance,
                        efficiency_source=source, efficiency_sink=sink, segment_sigma=0.0, draws=draws)


def test_monte_carlo_without_spread_is_the_channel():
    currents = model.monte_carlo(channel(gain_source=1.01), spread_of(), 3, seed=1)
    assert currents[:, 127] == pytest.approx(np.full(3, 1.01 * FULL))
    assert model.charge_from_currents(currents) == pytest.approx(np.ones(3))


def test_monte_carlo_offset_spread():
    covariance = np.zeros((6, 6))
    covariance[0, 0] = 1e-3 ** 2
    charges = model.charge_from_currents(model.monte_carlo(channel(), spread_of(covariance), 20000, seed=1))
    # 2.2 units of phase current over 100 units of cathodic charge, about 0.9 % a millivolt
    expected = 100 * 2.2e-3 / (63 * STEP)
    assert np.std(charges) == pytest.approx(expected, rel=0.03)
    assert abs(np.mean(charges)) < 0.05


def test_mirror_error_at_two_currents():
    # 0.3 mV of threshold and 0.1 % of current factor, gm/I of 10 and 25 per volt
    error = model.mirror_error(0.3e-3, 1e-3, [10.0, 25.0])
    assert error[0] == pytest.approx([0.004, 0.0085])
    assert model.split_mirror(error[0, 0], error[0, 1], 10.0, 25.0) == pytest.approx((0.3e-3, 1e-3))


def test_threshold_part_grows_towards_code_64():
    covariance = np.zeros((6, 6))
    covariance[1, 1] = 0.3e-3 ** 2
    # gm/I of 10 per volt at full scale and 25 near code 64
    efficiency = np.where(model.CODES >= 96, 10.0, 25.0)
    currents = model.monte_carlo(channel(), spread_of(covariance, source=efficiency), 20000, seed=2)
    nominal = channel().current(model.CODES)
    spread_127 = np.std(currents[:, 127] / nominal[127] - 1)
    spread_70 = np.std(currents[:, 70] / nominal[70] - 1)
    assert spread_127 == pytest.approx(10 * 0.3e-3, rel=0.03)
    assert spread_70 == pytest.approx(25 * 0.3e-3, rel=0.03)
    # the sink half does not move
    assert np.std(currents[:, 1]) == pytest.approx(0.0, abs=1e-15)


def test_mid_scale_offset_moves_every_code():
    covariance = np.zeros((6, 6))
    covariance[5, 5] = 100e-9 ** 2
    currents = model.monte_carlo(channel(), spread_of(covariance), 20000, seed=3)
    shift = currents - channel().current(model.CODES)
    assert np.allclose(shift, shift[:, :1])
    # 220 us of the shift against 100 us of full-scale current
    expected = 100 * 100e-9 * 220 / (FULL * 100)
    assert np.std(model.charge_from_currents(currents)) == pytest.approx(expected, rel=0.03)


def test_spread_rejects_a_short_covariance():
    with pytest.raises(MeasurementError):
        model.Spread(covariance=np.zeros((5, 5)), efficiency_source=12.0, efficiency_sink=15.0, segment_sigma=0.0, draws=96)
    with pytest.raises(MeasurementError):
        spread_of(source=-1.0)


# ----------------------------------------------------------------
# Interval of a sigma
# ----------------------------------------------------------------

def test_sigma_interval_of_96_draws():
    # chi-square with 95 degrees at 5 % and 95 %: 73.52 and 118.75
    low, high = model.sigma_interval(1.0, 96)
    assert low == pytest.approx(np.sqrt(95 / 118.752), rel=1e-3)
    assert high == pytest.approx(np.sqrt(95 / 73.520), rel=1e-3)
    assert model.sigma_interval(2.0, 96) == pytest.approx((2 * low, 2 * high))


def test_sigma_interval_narrows_with_draws():
    wide = model.sigma_interval(1.0, 32)
    narrow = model.sigma_interval(1.0, 96)
    assert wide[0] < narrow[0] < 1 < narrow[1] < wide[1]


def test_sigma_interval_covers_nine_draws_in_ten():
    generator = np.random.default_rng(4)
    samples = generator.standard_normal((4000, 96))
    covered = 0
    for row in samples:
        low, high = model.sigma_interval(np.std(row, ddof=1), 96)
        covered += low <= 1.0 <= high
    assert covered / 4000 == pytest.approx(0.90, abs=0.015)


def test_sigma_interval_needs_draws():
    with pytest.raises(MeasurementError):
        model.sigma_interval(1.0, 1)
    with pytest.raises(MeasurementError):
        model.sigma_interval(1.0, 96, level=1.5)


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


def core_figures(**changes):
    values = {f"gmi_source_{code}": 10.0 + (127 - code) / 8 for code in modelbench.CORE_CODES}
    values.update({f"gmi_sink_{code}": 14.0 + (code - 1) / 8 for code in modelbench.CORE_CODES})
    values.update(changes)
    return modelbench.Figures("core", values)


def test_code_efficiency_follows_the_core_codes():
    source = modelbench.code_efficiency(core_figures(), "source")
    assert source[127] == pytest.approx(10.0)
    assert source[88] == pytest.approx(10.0 + 39 / 8)
    # between core codes 119 and 127
    assert source[123] == pytest.approx(10.0 + 4 / 8)
    assert modelbench.code_efficiency(core_figures(), "sink")[40] == pytest.approx(14.0 + 39 / 8)


def test_code_efficiency_rejects_a_lost_sense_device():
    with pytest.raises(MeasurementError):
        modelbench.code_efficiency(core_figures(gmi_source_96=80.0), "source")
    with pytest.raises(MeasurementError):
        modelbench.code_efficiency(modelbench.Figures("core", {}), "sink")


# ----------------------------------------------------------------
# Fit of the spread
# ----------------------------------------------------------------

def nominal_core():
    values = dict(core_figures())
    for code in modelbench.DRAW_CODES:
        values[f"ix_{code}"] = (code - 64 + 0.05) * 1.5e-6
        values[f"iz_{code}"] = values[f"ix_{code}"] * 1.002 + 10e-9
        values[f"vy_{code}"] = VRX + (code - 64) * STEP
        values[f"vx_{code}"] = values[f"vy_{code}"] + 4e-6
    return modelbench.Figures("core", values)


def drawn_core(nominal, offset, source, sink, middle):
    """A core draw made from known parts: source and sink as (threshold, factor)."""
    values = {}
    for code in modelbench.DRAW_CODES:
        ix = nominal[f"ix_{code}"]
        half = source if code > 64 else sink
        gm_per_i = nominal[f"gmi_{'source' if code > 64 else 'sink'}_{code}"] if code != 64 else 0.0
        error = half[1] + gm_per_i * half[0] if code != 64 else 0.0
        values[f"ix_{code}"] = ix
        values[f"iz_{code}"] = nominal[f"iz_{code}"] / ix * (1 + error) * ix + middle if code != 64 else nominal[f"iz_{code}"] + middle
        values[f"vy_{code}"] = nominal[f"vy_{code}"]
        values[f"vx_{code}"] = nominal[f"vy_{code}"] + offset
    return modelbench.Figures("draw", values)


def test_fit_spread_recovers_known_parts():
    nominal = nominal_core()
    parts = [(0.4e-3, (0.2e-3, 1e-3), (-0.1e-3, 2e-3), 50e-9),
             (-0.3e-3, (-0.1e-3, -1e-3), (0.3e-3, -1e-3), -80e-9),
             (0.1e-3, (0.05e-3, 0.5e-3), (0.1e-3, 0.0), 20e-9)]
    draws = [drawn_core(nominal, *part) for part in parts]
    taps = VRX + (model.CODES - 64) * STEP
    strings = np.array([taps * (1 + 1e-3 * np.sin(model.CODES * k)) for k in (1, 2)])
    spread, rows = modelbench.fit_spread(nominal, taps, draws, strings)
    for row, (offset, source, sink, middle) in zip(rows, parts):
        assert row[0] == pytest.approx(offset)
        assert row[1:3] == pytest.approx(source, rel=1e-6, abs=1e-12)
        assert row[3:5] == pytest.approx(sink, rel=1e-6, abs=1e-12)
        assert row[5] == pytest.approx(middle, rel=1e-6)
    assert spread.draws == 3


def test_fit_spread_needs_differing_draws():
    nominal = nominal_core()
    same = drawn_core(nominal, 0.1e-3, (0.1e-3, 0.0), (0.1e-3, 0.0), 0.0)
    taps = VRX + (model.CODES - 64) * STEP
    with pytest.raises(MeasurementError):
        modelbench.fit_spread(nominal, taps, [same, same], np.array([taps, taps * 1.001]))


# ----------------------------------------------------------------
# Scoring against the transistors
# ----------------------------------------------------------------

def points_of(trial, levels=(0.5, 1.3)):
    return [(code, level, float(trial.current(code, level))) for level in levels for code in (1, 127)]


def test_scoring_a_true_model_gives_zero():
    truth = channel(gout_source=-1e-7, gout_sink=-2e-7, loop_gain=np.full(128, 1000.0))
    error, _ = modelbench.score_points(truth, points_of(truth))
    assert error == pytest.approx(0.0, abs=1e-9)


def test_wrong_output_conductance_moves_the_score():
    truth = channel(gout_source=-1e-7, gout_sink=-2e-7)
    error, _ = modelbench.score_points(channel(), points_of(truth))
    # worst is the sink with ELEC at 0.5 V: -FULL + 2e-7 x 0.4 V against the model's -FULL
    assert error == pytest.approx(100 * (FULL / (FULL - 0.8e-7) - 1), rel=1e-6)
    # at the fit's own level the same slip is invisible
    assert modelbench.score_points(channel(), points_of(truth, levels=(VE0,)))[0] == pytest.approx(0.0, abs=1e-9)


def test_wrong_loop_gain_moves_the_score():
    truth = channel(loop_gain=np.full(128, 1000.0))
    error, _ = modelbench.score_points(channel(), points_of(truth))
    assert error == pytest.approx(100 * (1 / 0.999 - 1), rel=1e-6)


def test_a_lost_lsb_in_the_channel_fails_the_row():
    truth = points_of(channel())
    # code 1 of the channel reads tap 2
    slipped = [(code, level, current * 62 / 63 if code == 1 else current) for code, level, current in truth]
    error, _ = modelbench.score_points(channel(), slipped)
    assert error == pytest.approx(100 * (63 / 62 - 1), rel=1e-6)
    assert abs(error) > 1.0


def reference_figures(vdd=1.8, **changes):
    values = {}
    for point, level in enumerate((0.5, vdd - 0.5)):
        for code, sign in ((1, -1), (127, 1)):
            values[f"iz_{code}_{point}"] = sign * FULL
            values[f"irx_{code}_{point}"] = sign * FULL
            values[f"velec_{code}_{point}"] = level
    load = {"iload_1": -FULL, "vload_1": 0.75, "iload_127": FULL, "vload_127": 0.97}
    for key, value in changes.items():
        (load if key in load else values)[key] = value
    return modelbench.Figures("channel", values), modelbench.Figures("electrode", load)


def test_transistor_points_read_both_levels_and_the_load():
    reference, load = reference_figures()
    points = modelbench.transistor_points(reference, load, 1.8)
    assert sorted(points) == ["high", "load", "low"]
    assert points["low"][0] == (1, 0.5, -FULL)
    assert points["load"][1] == (127, 0.97, FULL)


@pytest.mark.parametrize("change", [{"velec_127_1": 0.9}, {"irx_1_0": -0.9 * FULL}, {"iload_127": -FULL},
                                    {"iload_1": -1e-6}])
def test_transistor_points_reject_a_wrong_run(change):
    reference, load = reference_figures(**change)
    with pytest.raises(MeasurementError):
        modelbench.transistor_points(reference, load, 1.8)


def test_transistor_points_need_every_figure():
    reference, load = reference_figures()
    del load["vload_1"]
    with pytest.raises(MeasurementError):
        modelbench.transistor_points(reference, load, 1.8)
