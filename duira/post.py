# ----------------------------------------------------------------
# post.py  figures from the files the benches write
# ----------------------------------------------------------------

import argparse
import os
import re
import sys

import numpy as np

from duira import measure
from duira.wrdata import MeasurementError, read


def _folder():
    return os.environ.get("SIGNOFF_DIR", ".")


# ----------------------------------------------------------------
# Cycle
# ----------------------------------------------------------------

# sources of the channel in the cycle bench, each written as the power it delivers
POWER_SOURCES = ("vdd", "vrefh", "vrefl", "vrx", "vmid")
CYCLE_COLUMNS = ["ielec", "imid", "msb", "lsb", "short", "en"] + [f"p_{source}" for source in POWER_SOURCES]


def cycle(folder, vdd, amp, short_span=12e-6, period=20e-3, standby_span=5e-6):
    time, trace = read(os.path.join(folder, "cycle.txt"), CYCLE_COLUMNS)
    cathodic, gap, anodic, shorted = measure.phase_edges(time, trace["msb"], trace["lsb"], trace["short"], vdd)
    end = shorted + short_span
    if end > time[-1] * (1 + 1e-9):
        raise MeasurementError("the run stops before the short has lasted its span")
    end = min(end, time[-1])

    # ELEC current alone while SHORT is low, drive current once it is high
    elec = trace["ielec"]
    drive = trace["ielec"] + trace["imid"]

    anodic_ua, cathodic_ua = measure.full_scale(time, elec, gap, shorted)
    lsb = (anodic_ua + cathodic_ua) / (2 * amp)
    settle = max(
        measure.settle_lsb(time, elec, [cathodic, gap, anodic], [gap, anodic, shorted], lsb),
        measure.settle_lsb(time, drive, [shorted], [end], lsb),
    )
    # time to stay within 1 LSB after the cathodic, gap, anodic and short edges
    settle_times = measure.settle_times(time, elec, [cathodic, gap, anodic], [gap, anodic, shorted], lsb) \
        + measure.settle_times(time, drive, [shorted], [end], lsb)
    charge = measure.net_charge_pct(time, elec, cathodic, gap, shorted)
    powers = {source: trace[f"p_{source}"] for source in POWER_SOURCES}
    energies, standby, average = pulse_power(time, trace["en"], powers, vdd, cathodic, shorted, period, standby_span)
    figures = {
        "fs_ua": [anodic_ua * 1e6, cathodic_ua * 1e6],
        "settle_lsb": [settle],
        "settle_us": [value * 1e6 for value in settle_times],
        "charge_pct": [charge],
        "lsb_ua": [lsb * 1e6],
        "cathodic_us": [(gap - cathodic) * 1e6],
        "anodic_us": [(shorted - anodic) * 1e6],
        "pulse_nj": [sum(energies.values()) * 1e9],
    }
    for source in POWER_SOURCES:
        figures[f"pulse_{source}_nj"] = [energies[source] * 1e9]
    figures["standby_uw"] = [standby * 1e6]
    figures["pulse_power_uw"] = [average * 1e6]
    return figures


def pulse_power(time, en, powers, vdd, cathodic, shorted, period, standby_span):
    """Energy of one pulse above standby by source, standby power, and average power at one pulse a period.

    powers holds the power that each source delivers, which is negative
    while it sinks. Only delivered power is counted, instant by instant,
    since a sinking source returns nothing to the supply on a chip. The
    pulse's energy is taken from EN rising to the end of the run, less the
    standby power over that span; the standby power is the mean over the
    run's last standby_span.
    """
    rises = measure.crossings(time, en, vdd / 2, rising=True)
    falls = measure.crossings(time, en, vdd / 2, rising=False)
    rises = rises[rises < cathodic]
    falls = falls[falls > shorted]
    if rises.size != 1 or falls.size != 1:
        raise MeasurementError("expected EN to rise once before the cathodic phase and fall once after the short")
    start, end = rises[0], time[-1]
    if end - falls[0] < 2 * standby_span:
        raise MeasurementError("the run stops too soon after EN falls to read the standby power")
    energies, standby = {}, 0.0
    for source, power in powers.items():
        delivered = np.maximum(np.asarray(power, dtype=float), 0.0)
        idle = measure.mean_between(time, delivered, end - standby_span, end)
        energies[source] = measure.integral_between(time, delivered, start, end) - idle * (end - start)
        standby += idle
    average = standby + sum(energies.values()) / period
    return energies, standby, average


# ----------------------------------------------------------------
# Pulse range
# ----------------------------------------------------------------

PULSE_COLUMNS = CYCLE_COLUMNS + ["velec"]


def pulse(folder, vdd, amp, short_span=12e-6, margin=0.5, ramp_span=100e-6):
    """Charge, settling and electrode swing of a full-scale pulse at any width, gap and order.

    The settle row's figure is given only where every phase outlasts its
    2 us delay and 10 us final span; the settling times are read against
    the second half of each window.
    The swing's headroom is the least distance of ELEC from the window of
    margin to vdd - margin. Where the first phase lasts longer than
    ramp_span plus 10 us, a line fitted to ELEC over ramp_span from 5 us
    after the first edge gives the electrode's step and ramp, and from
    them the width times amp in LSB-cycles of 1 us that would just reach
    the window at this amp.
    """
    time, trace = read(os.path.join(folder, "pulse.txt"), PULSE_COLUMNS)
    first, first_end, second, shorted, anodic_first = measure.pulse_edges(
        time, trace["msb"], trace["lsb"], trace["short"], vdd)
    end = shorted + short_span
    if end > time[-1] * (1 + 1e-9):
        raise MeasurementError("the run stops before the short has lasted its span")
    end = min(end, time[-1])
    elec = trace["ielec"]
    drive = trace["ielec"] + trace["imid"]

    # currents over the end of each phase
    width = first_end - first
    span = min(50e-6, width / 2)
    first_mean = measure.mean_between(time, elec, first_end - span, first_end)
    second_mean = measure.mean_between(time, elec, shorted - span, shorted)
    anodic_ua, cathodic_ua = (first_mean, -second_mean) if anodic_first else (second_mean, -first_mean)
    lsb = (anodic_ua + cathodic_ua) / (2 * amp)

    # charge, from the first edge to the short
    cathodic = (second, shorted) if anodic_first else (first, first_end)
    cathodic_charge = measure.integral_between(time, elec, *cathodic)
    if cathodic_charge >= 0:
        raise MeasurementError("cathodic phase carries no negative charge")
    net = measure.integral_between(time, elec, first, shorted)

    # settling after each edge, against the end of its own window
    edges = [first] + ([first_end] if second - first_end > 0.5e-6 else []) + [second]
    ends = edges[1:] + [shorted]
    settle_times = [measure.settle_times(time, elec, [edge], [stop], lsb, final_span=(stop - edge) / 2)[0]
                    for edge, stop in zip(edges, ends)]
    settle_times += measure.settle_times(time, drive, [shorted], [end], lsb)

    # electrode swing
    velec = trace["velec"]
    window = (time >= first - 1e-6) & (time <= end)
    low, high = np.min(velec[window]), np.max(velec[window])
    figures = {
        "anodic_first": [int(anodic_first)],
        "width_us": [width * 1e6, (shorted - second) * 1e6],
        "gap_us": [(second - first_end) * 1e6],
        "fs_ua": [anodic_ua * 1e6, cathodic_ua * 1e6],
        "lsb_ua": [lsb * 1e6],
        "charge_pct": [100.0 * net / abs(cathodic_charge)],
        "net_pc": [net * 1e12],
        "settle_us": [value * 1e6 for value in settle_times],
        "elec_min_v": [low],
        "elec_max_v": [high],
        "headroom_v": [min(low - margin, vdd - margin - high)],
    }
    if all(stop - edge > 12.5e-6 for edge, stop in zip(edges, ends)):
        figures["settle_lsb"] = [max(measure.settle_lsb(time, elec, edges, ends, lsb),
                                     measure.settle_lsb(time, drive, [shorted], [end], lsb))]
    if width > ramp_span + 10e-6:
        fit = (time >= first + 5e-6) & (time <= first + 5e-6 + ramp_span)
        slope, offset = np.polyfit(time[fit] - first, velec[fit], 1)
        step = abs(offset - vdd / 2)
        per_cycle = abs(slope) * 1e-6 / amp
        figures["elec_step_mv"] = [step * 1e3]
        figures["elec_ramp_uv_per_lsb_cycle"] = [per_cycle * 1e6]
        figures["window_lsb_cycles"] = [(vdd / 2 - margin - step) / per_cycle]
    return figures


# ----------------------------------------------------------------
# INL and compliance
# ----------------------------------------------------------------

def z_current_check(code, iz, irx, limit=0.01):
    """Z current against the X resistor current at codes 1 and 127.

    A Z copy pushed into triode by a wrong electrode level would pass the
    INL and noise figures with a nearly idle output, so it fails here.
    """
    for end in (1, 127):
        pick = code == end
        if not np.any(pick):
            raise MeasurementError(f"code {end} missing")
        ratio = iz[pick][0] / irx[pick][0]
        if abs(ratio - 1) > limit:
            raise MeasurementError(f"code {end}: Z current is {ratio:.4f} of the X resistor current")


def staircase(time, values, tstep, codes, settle=0.8, end_guard=0.05):
    """Mean of each trace over the settled end of every code's step.

    Code c occupies [c tstep, (c + 1) tstep); the window is the part of the
    step after settle of its length, less end_guard of it at the end.
    """
    rows = {name: [] for name in values}
    for code in codes:
        start = (code + settle) * tstep
        stop = (code + 1 - end_guard) * tstep
        for name, trace in values.items():
            rows[name].append(measure.mean_between(time, trace, start, stop))
    return {name: np.array(row) for name, row in rows.items()}


def inl(folder, vdd, tstep):
    worst_high, worst_low = -np.inf, np.inf
    codes = np.arange(1, 128)
    for level, target in enumerate((0.5, vdd / 2, vdd - 0.5)):
        time, trace = read(os.path.join(folder, f"inl_{level}"), ["iz", "irx", "velec", "code"])
        steps = staircase(time, trace, tstep, codes)
        if np.max(np.abs(steps["code"] - codes)) > 0.01:
            raise MeasurementError(f"level {level}: the code staircase is off its timing")
        if np.max(np.abs(steps["velec"] - target)) > 0.03:
            raise MeasurementError(f"level {level}: ELEC strays from {target} V")
        z_current_check(codes, steps["iz"], steps["irx"])
        error = measure.inl_endpoint(codes, steps["iz"])
        worst_high, worst_low = max(worst_high, error.max()), min(worst_low, error.min())
        if level == 1:
            middle = [error.max(), error.min()]
    return {"inl_lsb": [worst_high, worst_low], "inl_mid_lsb": middle}


def compliance(folder, low, high, tlevel=1e-6, tcode=4e-6, levels=25, settle=0.6, end_guard=0.05):
    """Current change over the electrode window at codes 1 and 127.

    The electrode level steps every tlevel after tcode for the code change,
    first at code 1 and then at code 127; each level is the mean over its
    settled end. ELEC sits I x 1 kOhm from the source's level, so the
    window's ends fall between levels: the current there is interpolated
    between the levels on either side, since the nearest level inside can
    miss the last 50 mV, where the cascodes leave saturation.
    """
    time, trace = read(os.path.join(folder, "compliance.txt"), ["velec", "iz", "irx"])
    sweep = tcode + levels * tlevel
    if time[-1] < 2 * sweep * (1 - 1e-9):
        raise MeasurementError("the run stops before the second sweep ends")
    figures = []
    for index, code in enumerate((1, 127)):
        starts = index * sweep + tcode + np.arange(levels) * tlevel
        steps = {name: np.array([measure.mean_between(time, values, start + settle * tlevel,
                                                      start + (1 - end_guard) * tlevel)
                                 for start in starts])
                 for name, values in trace.items()}
        velec, iz = steps["velec"], steps["iz"]
        if np.any(np.diff(velec) <= 0):
            raise MeasurementError(f"code {code}: ELEC does not rise with every level")
        if velec[0] > low or velec[-1] < high:
            raise MeasurementError(f"code {code}: the levels do not reach {low} V and {high} V")
        middle = np.argmin(np.abs(velec - (low + high) / 2))
        ratio = iz[middle] / steps["irx"][middle]
        if abs(ratio - 1) > 0.01:
            raise MeasurementError(f"code {code}: Z current is {ratio:.4f} of the X resistor current at mid-supply")
        inside = (velec > low) & (velec < high)
        window = np.concatenate(([np.interp(low, velec, iz)], iz[inside], [np.interp(high, velec, iz)]))
        figures.append(measure.change_pct(window))
    return {"change_pct": figures}


def running_point(path, names=("irun", "idrive")):
    """Currents of the running operating point, by name, in the order of names."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if not words:
                    continue
                if len(words) != 2 or words[0] in values:
                    raise MeasurementError(f"{path}: unreadable line {line.strip()!r}")
                values[words[0]] = float(words[1])
    except (OSError, ValueError) as error:
        raise MeasurementError(f"running point unreadable: {error}") from error
    if set(values) != set(names) or not all(np.isfinite(list(values.values()))):
        raise MeasurementError(f"{path}: needs finite {' and '.join(names)}")
    return tuple(values[name] for name in names)


def startup(folder, vdd, design=5e-6, amp=63, drive_design=100e-6):
    """Start-up times after both ramps, against the running operating point.

    The bias figure runs from the supply at 90 % to the bias current
    staying within 5 %. The drive figure runs from the supply at 99.9 %,
    the bottom of its range at the slow corner, to the drive current at
    code 64 + amp staying within one LSB of its running value, because
    below the range the output stage has no headroom for full scale. Each running value must lie near its
    design value (a factor of 1.6 for the bias, 1.4 for the drive), so an
    operating point that also found a dead state fails.
    """
    running, drive = running_point(os.path.join(folder, "startup_run.txt"))
    if not design / 1.6 <= running <= design * 1.6:
        raise MeasurementError(f"running bias current {running:.3g} A is far from its design value")
    if not drive_design / 1.4 <= drive <= drive_design * 1.4:
        raise MeasurementError(f"running drive current {drive:.3g} A is far from its design value")
    bias_times, drive_times = [], []
    for name in ("startup_1u", "startup_1m"):
        time, trace = read(os.path.join(folder, name), ["idd", "vdd", "ielec"])
        bias_times.append(measure.start_time(time, trace["vdd"], -trace["idd"], vdd, running) * 1e6)
        drive_times.append(measure.start_time(time, trace["vdd"], trace["ielec"], vdd, drive, band=1 / amp, level=0.999) * 1e6)
    return {"start_us": bias_times, "drive_us": drive_times}


# ----------------------------------------------------------------
# Standby and wake
# ----------------------------------------------------------------

STANDBY_SOURCES = ("vdd", "vrefh", "vrefl", "vrx", "vmid")


def standby(folder, vdd, window=20e-6, running=10e-6):
    """Largest mean current in standby, after a pulse and from power-up.

    Each of the five sources of both channels is averaged over the last
    window of the run, which must start after EN has fallen. The channel
    after the pulse must have drawn more than running from VDD just
    before EN fell, so a pulse that never ran is not taken for standby.
    """
    columns = ["en", "vddup"] + [f"{source}_pulse" for source in STANDBY_SOURCES] \
        + [f"{source}_up" for source in STANDBY_SOURCES]
    time, trace = read(os.path.join(folder, "standby.txt"), columns)
    falls = measure.crossings(time, trace["en"], vdd / 2, rising=False)
    rises = measure.crossings(time, trace["en"], vdd / 2, rising=True)
    if falls.size != 1 or rises.size != 0:
        raise MeasurementError(f"expected EN to fall once after the pulse, found {falls.size} falls and {rises.size} rises")
    start, stop = time[-1] - window, time[-1]
    if start <= falls[0]:
        raise MeasurementError("the window starts before EN falls")
    if np.min(trace["vddup"][time >= start]) < 0.99 * vdd:
        raise MeasurementError("the powered-up supply is below 99 % in the window")
    before = -measure.mean_between(time, trace["vdd_pulse"], falls[0] - 1e-6, falls[0])
    if before < running:
        raise MeasurementError(f"the channel drew only {before:.3g} A before EN fell")

    def worst(way):
        return max(abs(measure.mean_between(time, trace[f"{source}_{way}"], start, stop))
                   for source in STANDBY_SOURCES)

    pulse, up = worst("pulse"), worst("up")
    return {"standby_ua": [max(pulse, up) * 1e6], "after_pulse_ua": [pulse * 1e6], "power_up_ua": [up * 1e6]}


def wake(folder, vdd, amp=63, drive_design=100e-6, shortest=20e-6, guard=0.1e-6):
    """Wake time at codes 64 - amp and 64 + amp after each rise of EN.

    The reference is the running operating point, and the band one LSB
    from the two running currents. Each window runs from a rise of EN to
    guard before the next fall or to the end of the run, and must last at
    least shortest, so that a drive that never wakes is given a figure
    above any limit under it.
    """
    low, high = running_point(os.path.join(folder, "wake_run.txt"), ("idrive1", "idrive127"))
    for name, value in (("code 1", -low), ("code 127", high)):
        if not drive_design / 1.4 <= value <= drive_design * 1.4:
            raise MeasurementError(f"running drive current at {name} is {value:.3g} A, far from its design value")
    lsb = (high - low) / (2 * amp)

    time, trace = read(os.path.join(folder, "wake.txt"), ["en", "ilow", "ihigh"])
    rises = measure.crossings(time, trace["en"], vdd / 2, rising=True)
    falls = measure.crossings(time, trace["en"], vdd / 2, rising=False)
    if rises.size == 0:
        raise MeasurementError("EN never rises")
    times = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] - guard if later.size else time[-1]
        if end - rise < shortest:
            raise MeasurementError(f"the wake window at {rise:.3g} s lasts less than {shortest:.3g} s")
        for current, running in ((trace["ilow"], low), (trace["ihigh"], high)):
            times.append(measure.wake_time(time, current, rise, end, running, lsb))
    return {"wake_us": [max(times) * 1e6]}


# ----------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------

LEAK_CURRENTS = ("low_pulse", "high_pulse", "low_up", "high_up")


def leak(folder, vdd, span=0.5e-3, band=1e-9, drift=0.05, drift_floor=0.01e-9, driven=50e-6):
    """Steady ELEC current in standby, and its settling after a pulse.

    Each of the four currents (ELEC low and high, after a pulse and from
    power-up) is averaged over the last span of the run, and must differ
    from its mean over the span before by no more than drift of itself or
    drift_floor, so that a current still moving is not taken as steady.
    The settling time runs from EN falling to the pulse's currents staying
    within band, the whole window if they never do.
    """
    time, trace = read(os.path.join(folder, "leak.txt"), ["en", "vddup"] + list(LEAK_CURRENTS))
    falls = measure.crossings(time, trace["en"], vdd / 2, rising=False)
    rises = measure.crossings(time, trace["en"], vdd / 2, rising=True)
    if falls.size != 1 or rises.size != 0:
        raise MeasurementError(f"expected EN to fall once after the pulse, found {falls.size} falls and {rises.size} rises")
    fall, stop = falls[0], time[-1]
    start = stop - 2 * span
    if start <= fall:
        raise MeasurementError("the windows start before EN falls")
    if np.min(trace["vddup"][time >= start]) < 0.99 * vdd:
        raise MeasurementError("the powered-up supply is below 99 % in the windows")
    for name in ("low_pulse", "high_pulse"):
        if np.max(np.abs(trace[name][time < fall])) < driven:
            raise MeasurementError(f"{name}: the pulse never drove the electrode")

    steady = {}
    for name in LEAK_CURRENTS:
        last = measure.mean_between(time, trace[name], stop - span, stop)
        before = measure.mean_between(time, trace[name], start, stop - span)
        if abs(last - before) > max(drift * abs(last), drift_floor):
            raise MeasurementError(f"{name}: {before:.3g} A then {last:.3g} A, not steady")
        steady[name] = abs(last)

    settle = max(measure.band_entry(time, trace[name], fall, stop, band) for name in ("low_pulse", "high_pulse"))
    return {
        "leak_na": [max(steady.values()) * 1e9],
        "leak_pulse_na": [max(steady["low_pulse"], steady["high_pulse"]) * 1e9],
        "leak_up_na": [max(steady["low_up"], steady["high_up"]) * 1e9],
        "leak_settle_us": [settle * 1e6],
    }


# ----------------------------------------------------------------
# Noise
# ----------------------------------------------------------------

NOISE_PART = re.compile(r"^onoise_total_(\S+)_thermal = (\S+)$")
NOISE_BLOCKS = {"string": r"r\.xch\.xcore\.xdac\.", "bias_resistor": r"r\.xch\.xcore\.xbias\.",
                "rx": r"r\.xch\.xcore\.xrx\."}


def noise_shares(path, load=1e3):
    """Thermal noise current (nA rms) of the string, the bias resistor and RX, each summed over its block."""
    if not os.path.exists(path):
        raise MeasurementError(f"no noise shares in {path}")
    power = {name: 0.0 for name in NOISE_BLOCKS}
    with open(path) as handle:
        for line in handle:
            match = NOISE_PART.match(line.strip())
            if not match:
                continue
            for name, prefix in NOISE_BLOCKS.items():
                if re.match(prefix, match[1]):
                    power[name] += float(match[2]) ** 2
            if match[1] == "rrx":
                power["bench_rx"] = float(match[2]) ** 2
    for name in NOISE_BLOCKS:
        if power[name] <= 0:
            raise MeasurementError(f"{path}: the {name.replace('_', ' ')} is silent in .noise")
    if "bench_rx" not in power:
        raise MeasurementError(f"{path}: no share of the bench's RX source resistor")
    shares = {name: np.sqrt(value) / load * 1e9 for name, value in power.items()}
    shares["rx_floor"] = np.sqrt(power["rx"] + power["bench_rx"]) / load * 1e9
    return shares


def noise(folder, codes=(127, 1)):
    shares = [noise_shares(os.path.join(folder, f"noise_parts_c{code}")) for code in codes]
    return {f"{name}_na": [share[name] for share in shares] for name in ("string", "bias_resistor", "rx_floor")}


# ----------------------------------------------------------------
# Command line
# ----------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duira.post")
    parser.add_argument("bench", choices=["cycle", "pulse", "inl", "compliance", "startup", "standby", "wake", "leak",
                                          "noise"])
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--amp", type=int, default=63)
    parser.add_argument("--tstep", type=float, default=2e-6)
    parser.add_argument("--short-span", type=float, default=12e-6)
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    folder = _folder()
    try:
        if not np.isfinite(vdd):
            raise MeasurementError("supply voltage unknown")
        if args.bench == "cycle":
            figures = cycle(folder, vdd, args.amp, args.short_span)
        elif args.bench == "pulse":
            figures = pulse(folder, vdd, args.amp, args.short_span)
        elif args.bench == "inl":
            figures = inl(folder, vdd, args.tstep)
        elif args.bench == "compliance":
            figures = compliance(folder, 0.5, vdd - 0.5)
        elif args.bench == "standby":
            figures = standby(folder, vdd)
        elif args.bench == "wake":
            figures = wake(folder, vdd, amp=args.amp)
        elif args.bench == "leak":
            figures = leak(folder, vdd)
        elif args.bench == "noise":
            figures = noise(folder)
        else:
            figures = startup(folder, vdd, amp=args.amp)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
