# ----------------------------------------------------------------
# measure.py  figures of the channel benches
# ----------------------------------------------------------------

import numpy as np

from duira.wrdata import MeasurementError


# ----------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------

def _check_trace(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasurementError("time and current must be equal 1-D traces")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasurementError("trace holds a non-finite value")
    return time, current


def _window(time, start, stop):
    if not start < stop:
        raise MeasurementError(f"empty window {start} to {stop}")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start} to {stop} lies outside the trace")
    return (time >= start) & (time <= stop)


def mean_between(time, current, start, stop):
    """Time average of a piecewise-linear trace over [start, stop]."""
    time, current = _check_trace(time, current)
    grid = np.union1d(time[_window(time, start, stop)], [start, stop])
    values = np.interp(grid, time, current)
    return np.trapezoid(values, grid) / (stop - start)


def integral_between(time, current, start, stop):
    time, current = _check_trace(time, current)
    grid = np.union1d(time[_window(time, start, stop)], [start, stop])
    return np.trapezoid(np.interp(grid, time, current), grid)


# ----------------------------------------------------------------
# Phase edges
# ----------------------------------------------------------------

def crossings(time, signal, threshold, rising):
    """Times at which a logic trace crosses threshold, interpolated."""
    time, signal = _check_trace(time, signal)
    above = signal > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def phase_edges(time, msb, lsb, short, vdd):
    """Cathodic, gap, anodic and short edges of one full-scale cycle.

    A full-scale cycle runs codes 1, 64, 127, 64: the MSB falls at the
    cathodic edge and rises at the gap, the LSB rises at the anodic edge,
    and SHORT rises after the anodic phase.
    """
    half = vdd / 2
    falls = crossings(time, msb, half, rising=False)
    rises = crossings(time, msb, half, rising=True)
    # a rise before the cycle is the supply or reset coming up
    rises = rises[rises > falls[0]] if falls.size else rises
    if falls.size != 1 or rises.size != 1:
        raise MeasurementError(f"expected one cathodic phase, found {falls.size} falls and {rises.size} rises of the MSB")
    cathodic, gap = falls[0], rises[0]

    lsb_rises = crossings(time, lsb, half, rising=True)
    lsb_rises = lsb_rises[lsb_rises > gap]
    short_falls = crossings(time, short, half, rising=False)
    short_rises = crossings(time, short, half, rising=True)
    # a rise before the cycle is the supply or reset coming up
    short_rises = short_rises[short_rises > cathodic]
    if lsb_rises.size != 1 or short_rises.size != 1 or short_falls.size != 1:
        raise MeasurementError("expected one anodic phase and one short")
    anodic, shorted = lsb_rises[0], short_rises[0]
    # SHORT opens on the clock edge that starts the cathodic phase
    if abs(short_falls[0] - cathodic) > 0.5e-6 or not (cathodic < gap < anodic < shorted):
        raise MeasurementError("phase edges out of order")
    return cathodic, gap, anodic, shorted


def pulse_edges(time, msb, lsb, short, vdd, merge=0.2e-6):
    """Phase edges of a full-scale pulse in either order, with or without a gap.

    At full scale the MSB and LSB read (0, 1) at code 1, (1, 0) at code 64
    and (1, 1) at code 127. Bit changes closer than merge are one edge, as
    the two buffers switch a few nanoseconds apart. Returns the first
    phase's start and end, the second phase's start and end, and whether
    the anodic phase came first.
    """
    half = vdd / 2
    opens = crossings(time, short, half, rising=False)
    closes = crossings(time, short, half, rising=True)
    if opens.size != 1:
        raise MeasurementError(f"expected SHORT to open once, found {opens.size} openings")
    closes = closes[closes > opens[0]]
    if closes.size != 1:
        raise MeasurementError(f"expected SHORT to close once after it opens, found {closes.size} closings")
    opened, closed = opens[0], closes[0]

    changes = np.sort(np.concatenate([crossings(time, msb, half, rising) for rising in (True, False)]
                                     + [crossings(time, lsb, half, rising) for rising in (True, False)]))
    changes = changes[(changes > opened - 0.5e-6) & (changes < closed + 0.5e-6)]
    edges = []
    for change in changes:
        if not edges or change - edges[-1] > merge:
            edges.append(change)
    states = {(0, 1): "cathodic", (1, 0): "zero", (1, 1): "anodic"}
    after = []
    for edge in edges:
        level = (int(np.interp(edge + merge, time, msb) > half), int(np.interp(edge + merge, time, lsb) > half))
        if level not in states:
            raise MeasurementError(f"code bits {level} at {edge:.4g} s are not a full-scale code")
        after.append(states[level])
    gapless = ["cathodic", "anodic", "zero"], ["anodic", "cathodic", "zero"]
    gapped = ["cathodic", "zero", "anodic", "zero"], ["anodic", "zero", "cathodic", "zero"]
    if after in gapless:
        first, second, shorted = edges
        first_end = second
    elif after in gapped:
        first, first_end, second, shorted = edges
    else:
        raise MeasurementError(f"phases {after} are not one biphasic pulse")
    if abs(first - opened) > 0.5e-6 or abs(shorted - closed) > 0.5e-6:
        raise MeasurementError("the code and SHORT edges disagree")
    return first, first_end, second, shorted, after[0] == "anodic"


# ----------------------------------------------------------------
# Cycle figures
# ----------------------------------------------------------------

def full_scale(time, current, cathodic_end, anodic_end, span=50e-6):
    """Anodic current and negated cathodic current, each over the last span of its phase."""
    cathodic = mean_between(time, current, cathodic_end - span, cathodic_end)
    anodic = mean_between(time, current, anodic_end - span, anodic_end)
    return anodic, -cathodic


def net_charge_pct(time, current, cathodic, gap, shorted):
    """Signed net charge from the cathodic edge to the short edge, in % of the cathodic charge."""
    cathodic_charge = integral_between(time, current, cathodic, gap)
    if cathodic_charge >= 0:
        raise MeasurementError("cathodic phase carries no negative charge")
    net = integral_between(time, current, cathodic, shorted)
    return 100.0 * net / abs(cathodic_charge)


def settle_error(time, current, edge, end, delay=2e-6, final_span=10e-6):
    """Largest deviation from delay after edge to end, against the mean of the last final_span."""
    time, current = _check_trace(time, current)
    final = mean_between(time, current, end - final_span, end)
    inside = _window(time, edge + delay, end)
    grid = np.union1d(time[inside], [edge + delay, end])
    return np.max(np.abs(np.interp(grid, time, current) - final))


def settle_lsb(time, current, edges, ends, lsb, delay=2e-6, guard=0.1e-6):
    """Worst settling error over all phase edges, in LSB.

    Each window stops guard before the next edge, because the code and
    SHORT buffers switch a few nanoseconds apart on the same clock edge.
    """
    if lsb <= 0:
        raise MeasurementError("LSB must be positive")
    if len(edges) != len(ends) or not edges:
        raise MeasurementError("one end is needed for each edge")
    return max(settle_error(time, current, edge, end - guard, delay) for edge, end in zip(edges, ends)) / lsb


def band_entry(time, deviation, start, stop, band):
    """Time after start at which a deviation enters band for good before stop.

    The entry is interpolated between the last sample outside the band and
    the next one. A deviation still outside at stop is given the whole
    window, and one never outside it zero.
    """
    time, deviation = _check_trace(time, deviation)
    if band <= 0:
        raise MeasurementError("band must be positive")
    grid = np.union1d(time[_window(time, start, stop)], [start, stop])
    excess = np.abs(np.interp(grid, time, deviation)) - band
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == grid.size - 1:
        return stop - start
    t0, t1, e0, e1 = grid[last], grid[last + 1], excess[last], excess[last + 1]
    return t0 + e0 * (t1 - t0) / (e0 - e1) - start


def settle_times(time, current, edges, ends, lsb, band=1.0, guard=0.1e-6, final_span=10e-6):
    """Time after each edge to stay within band LSB of the final value, one a window.

    The final value is the mean of the last final_span before the window's
    end, which stops guard before the next edge as in settle_lsb.
    """
    time, current = _check_trace(time, current)
    if lsb <= 0:
        raise MeasurementError("LSB must be positive")
    if len(edges) != len(ends) or not edges:
        raise MeasurementError("one end is needed for each edge")
    times = []
    for edge, end in zip(edges, ends):
        stop = end - guard
        final = mean_between(time, current, stop - final_span, stop)
        times.append(band_entry(time, current - final, edge, stop, band * lsb))
    return times


# ----------------------------------------------------------------
# Static figures
# ----------------------------------------------------------------

def inl_endpoint(codes, current):
    """INL in LSB against the line through the end codes."""
    codes = np.asarray(codes, dtype=float)
    current = np.asarray(current, dtype=float)
    if codes.ndim != 1 or codes.shape != current.shape or codes.size < 3:
        raise MeasurementError("INL needs at least three codes with one current each")
    if not np.all(np.isfinite(current)):
        raise MeasurementError("current holds a non-finite value")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes must rise")
    lsb = (current[-1] - current[0]) / (codes[-1] - codes[0])
    if lsb == 0:
        raise MeasurementError("end codes give the same current")
    line = current[0] + lsb * (codes - codes[0])
    return (current - line) / abs(lsb)


def change_pct(current):
    """Spread of a current over a sweep, in % of its mean magnitude."""
    current = np.asarray(current, dtype=float)
    if current.size < 2 or not np.all(np.isfinite(current)):
        raise MeasurementError("change needs at least two finite points")
    middle = np.mean(np.abs(current))
    if middle == 0:
        raise MeasurementError("current is zero")
    return 100.0 * (np.max(current) - np.min(current)) / middle


def integrated_noise(frequency, density, low, high):
    """RMS value of a spectral density (per root hertz) between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise MeasurementError("noise needs equal frequency and density traces")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("frequency must rise and density must not be negative")
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise MeasurementError("band lies outside the sweep")
    # integrate on a fine logarithmic grid, as density * f is smooth in log f
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return np.sqrt(np.trapezoid(values ** 2 * grid, np.log(grid)))


# ----------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------

def start_time(time, supply, current, vdd, running, band=0.05, level=0.9):
    """Time from the supply at level of vdd to the current staying within band of running.

    running comes from a separate operating point, so a bias stuck at
    zero current, whose own final value is only leakage, never settles.
    """
    time, current = _check_trace(time, current)
    supply = np.asarray(supply, dtype=float)
    if running <= 0:
        raise MeasurementError("running current must be positive")
    up = crossings(time, supply, level * vdd, rising=True)
    if up.size != 1:
        raise MeasurementError(f"supply does not cross {100 * level:g} % exactly once")
    outside = np.abs(current - running) > band * running
    if outside[-1]:
        raise MeasurementError("current is not within its band at the end of the run")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # interpolate the entry into the band after the last sample outside it
    settled = time[last + 1]
    return max(0.0, settled - up[0])


def wake_time(time, current, rise, end, running, band):
    """Time from rise until current stays within band of running up to end.

    A current outside the band at end never woke, and its figure is the
    whole window, end - rise.
    """
    time, current = _check_trace(time, current)
    if band <= 0:
        raise MeasurementError("band must be positive")
    inside = (time >= rise) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("wake window holds too few samples")
    outside = inside & (np.abs(current - running) > band)
    if outside[np.nonzero(inside)[0][-1]]:
        return end - rise
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[last + 1] - rise
