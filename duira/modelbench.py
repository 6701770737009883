# ----------------------------------------------------------------
# modelbench.py  block runs, channel model and its figures
# ----------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from duira import model
from duira.measure import change_pct, inl_endpoint
from duira.wrdata import MeasurementError

DECKS = os.path.join("benches", "model")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

CORE_CODES = [1, 9, 16, 24, 32, 40, 48, 56, 60, 64, 68, 72, 80, 88, 96, 104, 112, 119, 127]
DRAW_CODES = [1, 40, 64, 88, 127]
DRAWS = 32
STRINGS = 4
MONTE_CARLO = 20000
SEED = 1

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# busy falls, then the host's start passes its own register, the two
# synchroniser stages and the edge register before the cathodic edge
START_CYCLES = 4
FAST_PERIOD = (100 + 20 + 100 + 500 + START_CYCLES) * 1e-6
SLOW_PERIOD = 1 / 50
PULSES = 1000
RATES = {"50hz": "50 Hz", "fast": "fastest start"}


# ----------------------------------------------------------------
# Runs
# ----------------------------------------------------------------

class Bench:
    def __init__(self, folder, header, netlist, root):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.root = root
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)

    def deck(self, template, name, header=None, **fields):
        with open(os.path.join(self.root, DECKS, template)) as handle:
            text = handle.read()
        fields = {"HEADER": header or self.header, "NETLIST": self.netlist, "ROOT": self.root, **fields}
        for key, value in fields.items():
            text = text.replace(f"@{key}@", str(value))
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise MeasurementError(f"{template}: unfilled fields {sorted(set(left))}")
        path = os.path.join(self.folder, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        return name

    def run(self, name):
        """Run one deck and return the figures that it printed."""
        log = os.path.join(self.folder, name + ".log")
        errors = os.path.join(self.folder, name + ".err")
        with open(log, "w") as output, open(errors, "w") as messages:
            result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=self.folder,
                                    stdout=output, stderr=messages, timeout=300)
        with open(log) as handle:
            lines = handle.read().splitlines()
        with open(errors) as handle:
            notes = handle.read().splitlines()
        return parse(name, result.returncode, lines, notes)

    def mismatch_header(self, seed):
        """Copy of the corner's header with the kit's mismatch switched on and its own seed."""
        with open(self.header) as handle:
            text = handle.read()
        text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
        text, seeded = re.subn(r"^\.option seed=\d*\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
        if switched != 1 or seeded != 1:
            raise MeasurementError("the header holds no mismatch switch or seed to set")
        path = os.path.join(self.folder, f"mismatch_{seed}.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path


def parse(name, returncode, lines, notes=()):
    """Figures that a deck printed as 'name = value'; any ngspice error voids the run."""
    failures = [line for line in list(lines) + list(notes) if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
                or "aborted" in line or "simulation interrupted" in line]
    if returncode != 0 or failures:
        raise MeasurementError(f"{name}: ngspice failed ({returncode}): {failures[:3]}")
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match[2])
            except ValueError as error:
                raise MeasurementError(f"{name}: unreadable value in '{line}'") from error
            if not np.isfinite(value):
                raise MeasurementError(f"{name}: non-finite value in '{line}'")
            figures[match[1].lower()] = value
    if not figures:
        raise MeasurementError(f"{name}: no figures printed")
    return Figures(name, figures)


class Figures(dict):
    def __init__(self, name, values):
        super().__init__(values)
        self.name = name

    def __missing__(self, key):
        raise MeasurementError(f"{self.name}: figure {key} missing")

    def series(self, prefix, keys):
        return np.array([self[f"{prefix}_{key}"] for key in keys])


# ----------------------------------------------------------------
# Block parameters
# ----------------------------------------------------------------

def taps_of(figures):
    taps = figures.series("tap", range(128))
    if np.any(np.diff(taps) <= 0):
        raise MeasurementError("DAC taps do not rise with the code")
    return taps


def efficiency(figures, gate, first, second, code, supply=None):
    """gm/I of an output device at code, from two codes' gate voltages and X currents.

    The ratio is taken between first and second and carried to code's
    current as in strong inversion, where gm/I goes as one over root I.
    """
    current = np.abs([figures[f"ix_{first}"], figures[f"ix_{second}"]])
    gate_source = np.array([figures[f"{gate}_{first}"], figures[f"{gate}_{second}"]])
    if supply is not None:
        gate_source = supply - gate_source
    step = gate_source[1] - gate_source[0]
    if step == 0 or np.any(current <= 0):
        raise MeasurementError(f"{gate}: gate voltage does not move between codes {first} and {second}")
    ratio = np.log(current[1] / current[0]) / step
    return ratio * np.sqrt(np.sqrt(current[0] * current[1]) / abs(figures[f"ix_{code}"]))


def build_channel(taps_figures, core, vdd, vrx, rsrc):
    taps = taps_of(taps_figures)
    codes = np.array(CORE_CODES)
    vy = core.series("vy", codes)
    loop_gain = model.effective_gain(vy, core.series("slope", codes), taps)
    middle = vdd / 2
    levels = core.series("ve_127", range(5))
    if abs(levels[2] - middle) > 1e-3:
        raise MeasurementError("the core's Z level is not mid-supply")

    def gain(code):
        ix, iz = core[f"ix_{code}"], core[f"iz_{code}"]
        if abs(ix) < 40e-6:
            raise MeasurementError(f"code {code}: X current of {ix * 1e6:.3g} uA, the core is not working")
        return iz / ix

    def conductance(code):
        window = slice(1, 4)
        fit = np.polyfit(core.series(f"ve_{code}", range(5))[window], core.series(f"iz_{code}", range(5))[window], 1)
        return fit[0]

    rx = 0.5 * (taps_rx(taps_figures, "rx_source") + taps_rx(taps_figures, "rx_sink"))
    return model.Channel(vtap=taps, vrx=vrx, rx=rx, rsrc=rsrc, vos=core["vx_64"] - core["vy_64"],
                         loop_gain=loop_gain, gain_source=gain(127), gain_sink=gain(1),
                         gout_source=conductance(127), gout_sink=conductance(1), ve0=middle)


def taps_rx(figures, key):
    value = figures[key]
    if not 1e3 < value < 1e4:
        raise MeasurementError(f"{key} of {value:.4g} Ohm is not RX")
    return value


# ----------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------

def fit_spread(nominal, taps, draws, strings, vdd):
    """Covariance of offset and mirror parts over the core draws, and the segment spread."""
    g_source = (efficiency(nominal, "vgp", 119, 127, 127, supply=vdd), efficiency(nominal, "vgp", 80, 88, 88, supply=vdd))
    g_sink = (efficiency(nominal, "vgn", 9, 1, 1), efficiency(nominal, "vgn", 48, 40, 40))

    def ratio(figures, code):
        return figures[f"iz_{code}"] / figures[f"ix_{code}"]

    rows = []
    for draw in draws:
        error = {code: ratio(draw, code) / ratio(nominal, code) - 1 for code in (1, 40, 88, 127)}
        vt_source, beta_source = model.split_mirror(error[127], error[88], *g_source)
        vt_sink, beta_sink = model.split_mirror(error[1], error[40], *g_sink)
        rows.append([draw["vx_64"] - draw["vy_64"], vt_source, beta_source, vt_sink, beta_sink])
    rows = np.array(rows)
    if np.any(np.std(rows, axis=0) == 0) or len({round(row[0], 12) for row in rows}) < len(rows):
        raise MeasurementError("mismatch draws do not differ")

    deviation = np.diff(strings, axis=1) / np.diff(taps) - 1
    if np.std(deviation) == 0:
        raise MeasurementError("string draws do not differ")
    spread = model.Spread(covariance=np.cov(rows.T), efficiency_source=g_source[0],
                          efficiency_sink=g_sink[0], segment_sigma=float(np.std(deviation, ddof=1)))
    return spread, rows


# ----------------------------------------------------------------
# Plots
# ----------------------------------------------------------------

def plots(folder, corner, inl_worst, charges, trains):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def histogram(values, color, label, title, name):
        figure, axis = plt.subplots(figsize=(4, 2.6), dpi=100)
        axis.hist(values, bins=60, color=color)
        axis.set_xlabel(label)
        axis.set_ylabel("draws")
        axis.set_title(f"{title}, model, {corner}", fontsize=9)
        figure.tight_layout()
        figure.savefig(os.path.join(folder, name))
        plt.close(figure)

    histogram(inl_worst, "tab:blue", "worst INL (LSB)", "INL under mismatch", "model_inl.png")
    histogram(charges, "tab:green", "net charge (%)", "Net charge under mismatch", "model_charge.png")

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 2.6), dpi=100)
    for label, (residual, _, trace) in trains.items():
        axes[0].plot(np.arange(1, residual.size + 1), residual * 1e3, label=label)
        if trace is not None:
            axes[1].plot(trace[0] * 1e6, trace[1] * 1e3, label=label)
    axes[0].set_xlabel("pulse")
    axes[0].set_ylabel("residual (mV)")
    axes[1].set_xlabel("time in last period at the fastest start (us)")
    axes[1].set_ylabel("electrode (mV)")
    axes[0].legend(fontsize=6)
    figure.suptitle(f"Electrode against VMID, model, {corner}", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_drift.png"))
    plt.close(figure)


# ----------------------------------------------------------------
# Figures
# ----------------------------------------------------------------

def budget_shares(channel, vdd):
    """The model's share of each INL and charge allowance of the error budget."""
    base = model.ideal(channel)
    lsb = (channel.vtap[-1] - channel.vtap[0]) / 127 / (channel.rx + channel.rsrc)

    def inl(trial, ve=None):
        return np.max(np.abs(model.inl_lsb(trial.current(model.CODES, ve))))

    def charge(trial):
        return float(model.cycle_charge_pct(trial))

    gain = model.replace(base, loop_gain=channel.loop_gain)
    asym = model.replace(base, gain_source=channel.gain_source, gain_sink=channel.gain_sink)
    window = model.replace(base, gout_source=channel.gout_source, gout_sink=channel.gout_sink)
    offset = model.replace(base, vos=channel.vos)
    return {
        "inl_gain_lsb": inl(gain),
        "inl_asym_lsb": inl(asym),
        "inl_window_lsb": max(inl(window, 0.5), inl(window, vdd - 0.5)),
        "inl_dac_lsb": inl(model.replace(base, vtap=channel.vtap)),
        "charge_asym_pct": charge(asym),
        "charge_offset_pct": charge(offset),
        "charge_gain_pct": charge(gain),
        "charge_sys_pct": charge(channel),
        "lsb_ua": lsb * 1e6,
    }


def crossover_lsb(core, channel, codes=(56, 60, 64, 68, 72)):
    """Z current near code 64 that the mirror gains of the two halves leave out, in LSB."""
    lsb = (channel.vtap[-1] - channel.vtap[0]) / 127 / (channel.rx + channel.rsrc)
    residual = []
    for code in codes:
        ix, iz = core[f"ix_{code}"], core[f"iz_{code}"]
        gain = channel.gain_source if (code > model.ZERO or (code == model.ZERO and ix >= 0)) else channel.gain_sink
        residual.append(abs(iz - gain * ix))
    return max(residual) / lsb


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m duira.modelbench", description="channel model bench").parse_args(argv)

    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vrx = float(os.environ["SIGNOFF_VRX"])
        rsrc = float(os.environ["SIGNOFF_RSRC"])
    except (KeyError, ValueError) as error:
        print(f"model bench: environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        figures = evaluate(Bench(folder, header, netlist, os.getcwd()), corner, vdd, vrx, rsrc)
    except (MeasurementError, OSError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in np.atleast_1d(values):
            print(f"{name} = {value:.6g}")
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"model bench: {used:.0f} s of CPU", file=sys.stderr)
    return 0


def evaluate(bench, corner, vdd, vrx, rsrc):
    codes = " ".join(str(code) for code in CORE_CODES)
    draws = " ".join(str(code) for code in DRAW_CODES)
    jobs = [bench.deck("taps.sp", "taps", NOISE=1),
            bench.deck("core.sp", "core", CODES=codes, SLOPE=1, WINDOW="1 127", NOISE=1),
            bench.deck("channel.sp", "channel"),
]
    for seed in range(1, STRINGS + 1):
        jobs.append(bench.deck("taps.sp", f"string_{seed}", header=bench.mismatch_header(seed), NOISE=0))
    for seed in range(1, DRAWS + 1):
        jobs.append(bench.deck("core.sp", f"draw_{seed}", header=bench.mismatch_header(seed),
                               CODES=draws, SLOPE=0, WINDOW="", NOISE=0))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(bench.run, jobs)))

    taps_figures, core = results["taps"], results["core"]
    channel = build_channel(taps_figures, core, vdd, vrx, rsrc)

    # transistor reference
    reference = results["channel"]
    transistor, predicted = [], []
    for code in (1, 127):
        iz, irx = reference[f"iz_{code}"], reference[f"irx_{code}"]
        if irx == 0 or abs(iz / irx - 1) > 0.01:
            raise MeasurementError(f"code {code}: channel Z current {iz:.4g} A against X resistor current {irx:.4g} A")
        transistor.append(iz)
        predicted.append(float(channel.current(code, reference[f"velec_{code}"])))
    fs_error = model.full_scale_error_pct(predicted, transistor)

    # noise
    noise = {}
    for code in (127, 1):
        transfer = abs(channel.current(code) / (channel.vtap[code] + channel.vos - channel.vrx))
        dac = taps_figures[f"dac_{code}"] * transfer
        noise[code] = (model.output_noise(core[f"core_{code}"], dac), dac, core[f"core_{code}"], core[f"rx_{code}"])

    # mismatch
    strings = np.array([taps_of(results[f"string_{seed}"]) for seed in range(1, STRINGS + 1)])
    spread, rows = fit_spread(core, channel.vtap, [results[f"draw_{seed}"] for seed in range(1, DRAWS + 1)], strings, vdd)
    currents = model.monte_carlo(channel, spread, MONTE_CARLO, SEED)
    charges = model.charge_from_currents(currents)
    inl_worst = model.worst_inl_lsb(currents)
    charge_3sigma = model.three_sigma(charges)

    # electrode drift, systematic and three-sigma channels
    load = model.Electrode()
    rsw = taps_figures["rsw"]
    middle = vdd / 2
    nominal_charge = float(model.cycle_charge_pct(channel))
    # the three-sigma channel takes its extra charge in the source mirror
    extra = (charge_3sigma - nominal_charge) / 100 * abs(channel.current(1)) / channel.current(127)
    worst = model.replace(channel, gain_source=channel.gain_source * (1 + extra))
    trains = {}
    for label, trial in (("systematic", channel), ("three sigma", worst)):
        for rate, period in (("50hz", SLOW_PERIOD), ("fast", FAST_PERIOD)):
            trains[(label, rate)] = model.pulse_train(trial, load, rsw, middle, period, PULSES,
                                                      points=200 if rate == "fast" else 0)

    shares = budget_shares(channel, vdd)
    shares["inl_crossover_lsb"] = crossover_lsb(core, channel)
    shares["charge_rout_pct"] = (model.pulse_charge_pct(channel, load, rsw, middle)
                                 - model.pulse_charge_pct(model.replace(channel, gout_source=0.0, gout_sink=0.0), load, rsw, middle))
    shares["charge_random_pct"] = 2.56 * np.std(charges, ddof=1)

    plots(bench.folder, corner, inl_worst, charges,
          {f"{label}, {RATES[rate]}": value for (label, rate), value in trains.items()})

    inl_model = []
    for ve in (0.5, middle, vdd - 0.5):
        error = inl_endpoint(np.arange(1, 128), channel.current(np.arange(1, 128), ve))
        inl_model += [error.max(), error.min()]

    figures = {
        "fs_error_pct": fs_error,
        "fs_model_ua": np.array(predicted) * 1e6,
        "fs_channel_ua": np.array(transistor) * 1e6,
        "charge_3sigma_pct": charge_3sigma,
        "charge_mean_pct": np.mean(charges),
        "charge_sigma_pct": np.std(charges, ddof=1),
        "inl_p50_lsb": np.percentile(np.abs(inl_worst), 50),
        "inl_p99_lsb": np.percentile(np.abs(inl_worst), 99),
        "inl_model_lsb": [max(inl_model), min(inl_model)],
        "vos_mv": channel.vos * 1e3,
        "gain_source": channel.gain_source,
        "gain_sink": channel.gain_sink,
        "loop_gain_db": [20 * np.log10(channel.loop_gain[code]) for code in (1, 64, 127)],
        "rout_mohm": [-1e-6 / channel.gout_source, -1e-6 / channel.gout_sink],
        "z_window_pct": [change_pct(core.series(f"iz_{code}", range(5))) for code in (127, 1)],
        "rx_ohm": channel.rx,
        "rsw_ohm": rsw,
        "vos_sigma_mv": np.sqrt(spread.covariance[0, 0]) * 1e3,
        "source_vt_sigma_mv": np.sqrt(spread.covariance[1, 1]) * 1e3,
        "source_beta_sigma_pct": np.sqrt(spread.covariance[2, 2]) * 100,
        "sink_vt_sigma_mv": np.sqrt(spread.covariance[3, 3]) * 1e3,
        "sink_beta_sigma_pct": np.sqrt(spread.covariance[4, 4]) * 100,
        "source_sigma_pct": np.std(rows[:, 2] + spread.efficiency_source * rows[:, 1], ddof=1) * 100,
        "sink_sigma_pct": np.std(rows[:, 4] + spread.efficiency_sink * rows[:, 3], ddof=1) * 100,
        "segment_sigma_pct": spread.segment_sigma * 100,
        "source_gm_per_i": spread.efficiency_source,
        "sink_gm_per_i": spread.efficiency_sink,
        "noise_model_na": [noise[code][0] * 1e9 for code in (127, 1)],
        "noise_dac_na": [noise[code][1] * 1e9 for code in (127, 1)],
        "noise_core_na": [noise[code][2] * 1e9 for code in (127, 1)],
        "noise_rx_na": [noise[code][3] * 1e9 for code in (127, 1)],
    }
    for label, key in (("systematic", ""), ("three sigma", "_3s")):
        for rate in ("50hz", "fast"):
            residual, mean_current, _ = trains[(label, rate)]
            figures[f"drift_{rate}{key}_mv"] = residual[-1] * 1e3
            figures[f"error_current_{rate}{key}_na"] = mean_current * 1e9
    figures.update(shares)
    return figures


if __name__ == "__main__":
    sys.exit(main())
