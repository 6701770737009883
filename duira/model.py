# ----------------------------------------------------------------
# model.py  error and noise model of the stimulator channel
# ----------------------------------------------------------------

from dataclasses import dataclass, replace

import numpy as np
from scipy import integrate, stats

from duira.wrdata import MeasurementError

CODES = np.arange(128)
ZERO = 64


# ----------------------------------------------------------------
# Channel
# ----------------------------------------------------------------

@dataclass(frozen=True)
class Channel:
    """Block parameters of one channel at one corner.

    vtap and loop_gain hold one value a code (0 to 127). The source
    mirror serves codes above 64 and the sink mirror those below; at
    code 64 the sign of the X current picks the mirror.
    """
    vtap: np.ndarray
    vrx: float
    rx: float
    rsrc: float
    vos: float
    loop_gain: np.ndarray
    gain_source: float
    gain_sink: float
    gout_source: float
    gout_sink: float
    ve0: float

    def __post_init__(self):
        for name in ("vtap", "loop_gain"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != CODES.shape or not np.all(np.isfinite(value)):
                raise MeasurementError(f"{name} needs one finite value for each of the 128 codes")
            object.__setattr__(self, name, value)
        if np.any(self.loop_gain <= 1):
            raise MeasurementError("loop gain must exceed 1")
        if self.rx + self.rsrc <= 0:
            raise MeasurementError("RX must be positive")

    def x_current(self, code):
        """Current through RX, out of X, ahead of the mirrors."""
        code = np.asarray(code)
        drive = self.vtap[code] + self.vos - self.vrx
        return drive / (self.rx + self.rsrc) * (1 - 1 / self.loop_gain[code])

    def current(self, code, ve=None):
        """Current out of ELEC at code with the electrode at ve."""
        code = np.asarray(code)
        ve = self.ve0 if ve is None else np.asarray(ve, dtype=float)
        ix = self.x_current(code)
        source = (code > ZERO) | ((code == ZERO) & (ix >= 0))
        gain = np.where(source, self.gain_source, self.gain_sink)
        gout = np.where(source, self.gout_source, self.gout_sink)
        # output conductance grows with the current of the half
        share = np.abs(code - ZERO) / (ZERO - 1)
        return gain * ix + gout * share * (ve - self.ve0)


def ideal(channel):
    """The same channel without offset, gain error, asymmetry or output conductance."""
    lsb = (channel.vtap[-1] - channel.vtap[0]) / 127
    taps = channel.vrx + (CODES - ZERO) * lsb
    return replace(channel, vtap=taps, vos=0.0, loop_gain=np.full(128, 1e12),
                   gain_source=1.0, gain_sink=1.0, gout_source=0.0, gout_sink=0.0)


# ----------------------------------------------------------------
# Static figures
# ----------------------------------------------------------------

def full_scale_error_pct(model_currents, transistor_currents):
    """Signed error of the model against the transistors, the worse of the pairs by magnitude."""
    model_currents = np.asarray(model_currents, dtype=float)
    transistor_currents = np.asarray(transistor_currents, dtype=float)
    if model_currents.shape != transistor_currents.shape or model_currents.size == 0:
        raise MeasurementError("one transistor current is needed for each model current")
    if not (np.all(np.isfinite(model_currents)) and np.all(np.isfinite(transistor_currents))):
        raise MeasurementError("full-scale currents must be finite")
    if np.any(transistor_currents == 0):
        raise MeasurementError("transistor current is zero")
    errors = 100.0 * (model_currents / transistor_currents - 1)
    return errors[np.argmax(np.abs(errors))]


def inl_lsb(currents):
    """Endpoint INL of codes 1 to 127 in LSB, for each row of currents (128 columns)."""
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[-1] != 128 or not np.all(np.isfinite(currents)):
        raise MeasurementError("INL needs 128 finite currents a row")
    used = currents[:, 1:]
    lsb = (used[:, -1] - used[:, 0]) / 126
    if np.any(lsb == 0):
        raise MeasurementError("end codes give the same current")
    line = used[:, :1] + lsb[:, None] * np.arange(127)
    return (used - line) / np.abs(lsb)[:, None]


def worst_inl_lsb(currents):
    """Signed INL of largest magnitude for each row."""
    error = inl_lsb(currents)
    index = np.argmax(np.abs(error), axis=1)
    return error[np.arange(error.shape[0]), index]


def effective_gain(vy, slope, vtap, zero=ZERO):
    """Large-signal follower gain (1 - 1/A) of every tap from small-signal slopes.

    The slope dVx/dVy is read at a few codes and integrated from the tap of
    code 64, since the loop gain changes with the output current.
    """
    vy = np.asarray(vy, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if vy.ndim != 1 or vy.shape != slope.shape or vy.size < 2 or np.any(np.diff(vy) <= 0):
        raise MeasurementError("slopes need rising input levels, one slope each")
    if np.any((slope <= 0) | (slope >= 1)):
        raise MeasurementError("follower slope must lie between 0 and 1")
    vtap = np.asarray(vtap, dtype=float)
    if vtap.min() < vy[0] - 0.02 or vtap.max() > vy[-1] + 0.02:
        raise MeasurementError("taps lie outside the levels of the slopes")
    start = vtap[zero]
    gain = np.empty_like(vtap)
    for code, level in enumerate(vtap):
        if abs(level - start) < 1e-6:
            gain[code] = np.interp(level, vy, slope)
            continue
        value, _ = integrate.quad(lambda v: np.interp(v, vy, slope), start, level, points=vy[(vy - start) * (vy - level) < 0])
        gain[code] = value / (level - start)
    return 1 / (1 - gain)


# ----------------------------------------------------------------
# Charge
# ----------------------------------------------------------------

def net_charge_pct(cathodic, gap, anodic, t_cathodic=100e-6, t_gap=20e-6, t_anodic=100e-6):
    """Net charge of a cycle in % of the cathodic charge, positive when the anodic charge is larger."""
    cathodic, gap, anodic = (np.asarray(value, dtype=float) for value in (cathodic, gap, anodic))
    if np.any(cathodic >= 0):
        raise MeasurementError("cathodic current must be negative")
    charge = cathodic * t_cathodic
    return 100.0 * (charge + gap * t_gap + anodic * t_anodic) / np.abs(charge)


def cycle_charge_pct(channel, amplitude=63):
    return net_charge_pct(channel.current(ZERO - amplitude), channel.current(ZERO), channel.current(ZERO + amplitude))


def three_sigma(values):
    """Mean plus or minus three sigma, whichever is larger in magnitude, signed."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a spread needs at least two finite values")
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean + 3 * sigma if mean >= 0 else mean - 3 * sigma


def sigma_interval(sigma, count, level=0.9):
    """Two-sided interval of a normal sigma estimated from count draws (chi-square, count - 1 degrees)."""
    if count < 2 or sigma < 0 or not 0 < level < 1:
        raise MeasurementError("an interval needs at least two draws, a sigma and a level between 0 and 1")
    freedom = count - 1
    tail = (1 - level) / 2
    low = sigma * np.sqrt(freedom / stats.chi2.ppf(1 - tail, freedom))
    high = sigma * np.sqrt(freedom / stats.chi2.ppf(tail, freedom))
    return low, high


# ----------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------

def split_mirror(error_high, error_low, efficiency_high, efficiency_low):
    """Threshold and current-factor parts of a mirror's gain error.

    A gain error e = b + g dV at two currents, g being the output device's
    gm/I there, gives the current-factor part b and the threshold part dV.
    """
    error_high, error_low = np.asarray(error_high, dtype=float), np.asarray(error_low, dtype=float)
    if efficiency_high <= 0 or efficiency_low <= 0 or abs(efficiency_high - efficiency_low) < 1e-3 * efficiency_high:
        raise MeasurementError("the two currents need distinct positive gm/I")
    threshold = (error_low - error_high) / (efficiency_low - efficiency_high)
    factor = error_high - efficiency_high * threshold
    return threshold, factor


@dataclass(frozen=True)
class Spread:
    """Fitted mismatch of the blocks.

    covariance orders its variables as offset (V), source threshold (V),
    source current factor, sink threshold (V), sink current factor and
    the Z current at code 64 (A). The efficiencies hold the output
    devices' gm/I at each code's current, one value a code.
    """
    covariance: np.ndarray
    efficiency_source: np.ndarray
    efficiency_sink: np.ndarray
    segment_sigma: float
    draws: int

    def __post_init__(self):
        covariance = np.asarray(self.covariance, dtype=float)
        if covariance.shape != (6, 6) or not np.all(np.isfinite(covariance)):
            raise MeasurementError("the spread needs a finite 6 x 6 covariance")
        object.__setattr__(self, "covariance", covariance)
        for name in ("efficiency_source", "efficiency_sink"):
            value = np.broadcast_to(np.asarray(getattr(self, name), dtype=float), CODES.shape).copy()
            if not np.all(np.isfinite(value)) or np.any(value <= 0):
                raise MeasurementError(f"{name} must be positive at every code")
            object.__setattr__(self, name, value)
        if self.draws < 2:
            raise MeasurementError("a spread needs at least two draws")


def mirror_error(threshold, factor, efficiency):
    """Gain error b + g dV of a mirror at each code, for each draw (rows)."""
    threshold = np.atleast_1d(np.asarray(threshold, dtype=float))
    factor = np.atleast_1d(np.asarray(factor, dtype=float))
    return factor[:, None] + np.asarray(efficiency, dtype=float)[None, :] * threshold[:, None]


def monte_carlo(channel, spread, count, seed):
    """Currents of count mismatch draws of the channel at VE0, one row of 128 codes a draw."""
    generator = np.random.default_rng(seed)
    draws = generator.multivariate_normal(np.zeros(6), spread.covariance, size=count)
    offset, vt_source, beta_source, vt_sink, beta_sink, middle = draws.T

    # string from its segments, each drawn on its own
    segments = np.diff(channel.vtap)
    segments = segments * (1 + spread.segment_sigma * generator.standard_normal((count, segments.size)))
    top = channel.vtap[-1] - channel.vtap[0]
    taps = channel.vtap[0] + np.concatenate([np.zeros((count, 1)), np.cumsum(segments, axis=1)], axis=1)
    # the references hold the ends, so the string's sum is kept
    taps = channel.vtap[0] + (taps - channel.vtap[0]) * top / (taps[:, -1:] - channel.vtap[0])

    drive = (taps + (channel.vos + offset)[:, None] - channel.vrx) / (channel.rx + channel.rsrc) * (1 - 1 / channel.loop_gain)
    source = channel.gain_source * (1 + mirror_error(vt_source, beta_source, spread.efficiency_source))
    sink = channel.gain_sink * (1 + mirror_error(vt_sink, beta_sink, spread.efficiency_sink))
    upper = (CODES > ZERO) | ((CODES == ZERO) & (drive >= 0))
    return np.where(upper, source * drive, sink * drive) + middle[:, None]


def charge_from_currents(currents, amplitude=63):
    currents = np.atleast_2d(currents)
    return net_charge_pct(currents[:, ZERO - amplitude], currents[:, ZERO], currents[:, ZERO + amplitude])


# ----------------------------------------------------------------
# Electrode
# ----------------------------------------------------------------

@dataclass(frozen=True)
class Electrode:
    series: float = 1e3
    capacitance: float = 100e-9
    leakage: float = 1e6


def _segment(channel, load, code, rsw, vmid, active=True):
    """Rate and drive of du/dt = rate u + drive for the capacitor voltage u against VMID.

    In standby (active false) the channel's output is off and only the
    switch and the electrode's own leakage act.
    """
    zero = channel.current(code, channel.ve0) if active else 0.0
    share = abs(code - ZERO) / (ZERO - 1)
    gout = (channel.gout_source if code >= ZERO else channel.gout_sink) * share if active else 0.0
    offset = vmid - channel.ve0
    if rsw is None:
        # ELEC driven by the channel alone: I = zero + gout (e + offset), e = u + Rs I
        scale = 1 / (1 - gout * load.series)
        rate = gout * scale / load.capacitance - 1 / (load.leakage * load.capacitance)
        drive = (zero + gout * offset) * scale / load.capacitance
        return rate, drive, (scale * gout, scale * (zero + gout * offset))
    # ELEC also returned to VMID through the switch
    conductance = 1 / load.series + 1 / rsw - gout
    # e = (zero + gout offset + u / Rs) / conductance; current into the capacitor is (e - u) / Rs
    e_u = 1 / (load.series * conductance)
    e_0 = (zero + gout * offset) / conductance
    rate = ((e_u - 1) / load.series) / load.capacitance - 1 / (load.leakage * load.capacitance)
    drive = (e_0 / load.series) / load.capacitance
    # channel current as a function of u
    return rate, drive, (gout * e_u, zero + gout * (e_0 + offset))


def _advance(u, rate, drive, duration):
    if rate == 0:
        return u + drive * duration, (u + drive * duration / 2) * duration
    final = -drive / rate
    decay = np.exp(rate * duration)
    end = final + (u - final) * decay
    area = final * duration + (u - final) * (decay - 1) / rate
    return end, area


def pulse_charge_pct(channel, load, rsw, vmid, amplitude=63, phases=(100e-6, 20e-6, 100e-6)):
    """Net charge of one pulse into the load from rest, in % of its cathodic charge."""
    if rsw <= 0:
        raise MeasurementError("switch resistance must be positive")
    u, charges = 0.0, []
    for code, duration in zip((ZERO - amplitude, ZERO, ZERO + amplitude), phases):
        rate, drive, (slope, base) = _segment(channel, load, code, None, vmid)
        start = u
        u, area = _advance(start, rate, drive, duration)
        charges.append(slope * area + base * duration)
    if charges[0] >= 0:
        raise MeasurementError("cathodic charge must be negative")
    return 100.0 * sum(charges) / abs(charges[0])


def pulse_train(channel, load, rsw, vmid, period, count, amplitude=63,
                phases=(100e-6, 20e-6, 100e-6), wake=0.0, linger=0.0, points=0):
    """Capacitor voltage against VMID after each period, and the mean channel current of the last.

    Each period runs the wake time at code 64 with the switch closed, the
    cathodic phase, the gap and the anodic phase with the switch open, and
    then linger at code 64 with the switch closed before the channel goes
    to standby, the switch still closed, until the period ends.
    With points > 0 the last period is also sampled for plotting.
    """
    if wake < 0 or linger < 0:
        raise MeasurementError("wake and linger times cannot be negative")
    if period <= sum(phases) + wake + linger:
        raise MeasurementError("the period is shorter than the pulse")
    if rsw <= 0 or count < 1:
        raise MeasurementError("switch resistance and pulse count must be positive")
    steps = [(ZERO, rsw, wake, True), (ZERO - amplitude, None, phases[0], True), (ZERO, None, phases[1], True),
             (ZERO + amplitude, None, phases[2], True), (ZERO, rsw, linger, True),
             (ZERO, rsw, period - sum(phases) - wake - linger, False)]
    segments = [(_segment(channel, load, code, switch, vmid, active), duration)
                for code, switch, duration, active in steps if duration > 0]

    u = 0.0
    residual = np.empty(count)
    for index in range(count):
        charge = 0.0
        for (rate, drive, (slope, base)), duration in segments:
            start = u
            u, area = _advance(start, rate, drive, duration)
            charge += slope * area + base * duration
        residual[index] = u
    mean_current = charge / period

    trace = None
    if points:
        times, values = [], []
        elapsed, state = 0.0, residual[-2] if count > 1 else 0.0
        for (rate, drive, _), duration in segments:
            grid = np.linspace(0, duration, points)
            for t in grid:
                end, _ = _advance(state, rate, drive, t)
                times.append(elapsed + t)
                values.append(end)
            state, _ = _advance(state, rate, drive, duration)
            elapsed += duration
        trace = (np.array(times), np.array(values))
    return residual, mean_current, trace


# ----------------------------------------------------------------
# Noise
# ----------------------------------------------------------------

def output_noise(*contributions):
    """RMS sum of independent block contributions."""
    values = np.asarray(contributions, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise MeasurementError("noise contributions must be finite and not negative")
    return float(np.sqrt(np.sum(values ** 2)))
