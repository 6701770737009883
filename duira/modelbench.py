# ----------------------------------------------------------------
# modelbench.py  block runs, channel model and its figures
# ----------------------------------------------------------------

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from duira import model
from duira.measure import inl_endpoint
from duira.wrdata import MeasurementError

DECKS = os.path.join("benches", "model")
CORE_SCHEMATIC = ["cells/duira_ccii.sp", "cells/duira_follower.sp", "cells/duira_zmirror.sp"]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

CORE_CODES = [1, 16, 32, 40, 56, 60, 64, 68, 72, 88, 96, 112, 127]
DRAW_CODES = [1, 40, 64, 88, 127]
DRAW_DECKS = 12
CORES_PER_DECK = 8
STRINGS = 4
MONTE_CARLO = 20000
SEED = 1
LEVEL = 0.9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# busy falls, then the host's start passes its own register, the two
# synchroniser stages and the edge register before EN rises
START_CYCLES = 4
WAKE = 20e-6
# EN falls one clock after SHORT closes
LINGER = 1e-6
FAST_PERIOD = (START_CYCLES + 20 + 100 + 20 + 100 + 500) * 1e-6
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

    def operating_netlist(self):
        """The netlist with the core's schematic in place of an extraction, for operating points alone.

        The core is extracted with capacitance only, which carries no DC
        current, and its extraction holds every finger and dummy as a device
        of its own, which makes a deck of several mismatch draws about
        twenty times slower.
        """
        with open(self.netlist) as handle:
            text = handle.read()
        if re.search(r"^\.subckt\s+duira_follower\b", text, flags=re.MULTILINE | re.IGNORECASE):
            return self.netlist
        block = re.compile(r"^\.subckt\s+duira_ccii\b.*?^\.ends\b[^\n]*\n", flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        text, found = block.subn("", text)
        if found != 1:
            raise MeasurementError("the netlist holds no duira_ccii to replace")
        for name in CORE_SCHEMATIC:
            with open(os.path.join(self.root, name)) as handle:
                text += "\n" + handle.read()
        path = os.path.join(self.folder, "operating.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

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


def code_efficiency(figures, half):
    """gm/I of a half's output device at every code, from the sense device at the core codes."""
    values = figures.series(f"gmi_{half}", CORE_CODES)
    if np.any(values <= 0) or np.any(values > 45):
        raise MeasurementError(f"{half} gm/I outside 0 to 45 1/V: the sense device does not follow the output gate")
    return np.interp(model.CODES, CORE_CODES, values)


def build_channel(taps_figures, core, vdd, vrx, rsrc):
    taps = taps_of(taps_figures)
    codes = np.array(CORE_CODES)
    vy = core.series("vy", codes)
    loop_gain = model.effective_gain(vy, core.series("slope", codes), taps)
    middle = vdd / 2
    levels = core.series("ve_127", range(3))
    if abs(levels[1] - middle) > 1e-3:
        raise MeasurementError("the core's Z level is not mid-supply")

    def gain(code):
        ix, iz = core[f"ix_{code}"], core[f"iz_{code}"]
        if abs(ix) < 40e-6:
            raise MeasurementError(f"code {code}: X current of {ix * 1e6:.3g} uA, the core is not working")
        return iz / ix

    def conductance(code):
        return np.polyfit(core.series(f"ve_{code}", range(3)), core.series(f"iz_{code}", range(3)), 1)[0]

    rx = 0.5 * (taps_rx(taps_figures, "rx_source") + taps_rx(taps_figures, "rx_sink"))
    return model.Channel(vtap=taps, vrx=vrx, rx=rx, rsrc=rsrc, vos=core["vx_64"] - core["vy_64"],
                         loop_gain=loop_gain, gain_source=gain(127), gain_sink=gain(1),
                         gout_source=conductance(127), gout_sink=conductance(1), ve0=middle)


def save_channel(path, channel, corner, vdd, rsw):
    """The channel's parameters for the behavioural view."""
    references = {name.lower(): float(os.environ[f"SIGNOFF_{name}"]) for name in ("VREFH", "VREFL")}
    fields = {name: value.tolist() if isinstance(value, np.ndarray) else float(value)
              for name, value in vars(channel).items()}
    with open(path, "w") as handle:
        json.dump({"corner": corner, "vdd": vdd, **references, "rsw": float(rsw), **fields}, handle, indent=1)


def taps_rx(figures, key):
    value = figures[key]
    if not 1e3 < value < 1e4:
        raise MeasurementError(f"{key} of {value:.4g} Ohm is not RX")
    return value


# ----------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------

def fit_spread(nominal, taps, draws, strings):
    """Covariance of offset, mirror parts and code-64 current over the core draws, and the segment spread.

    The code-64 Z current that the X current does not explain is the
    class-AB copies' own offset. It is taken out of every code before the
    mirror errors are split, so that it is counted once.
    """
    g_source = code_efficiency(nominal, "source")
    g_sink = code_efficiency(nominal, "sink")

    def ratio(figures, code, middle=0.0):
        return (figures[f"iz_{code}"] - middle) / figures[f"ix_{code}"]

    def residual(figures):
        return figures["iz_64"] - figures["ix_64"]

    rows = []
    for draw in draws:
        middle = residual(draw) - residual(nominal)
        error = {code: ratio(draw, code, middle) / ratio(nominal, code) - 1 for code in (1, 40, 88, 127)}
        vt_source, beta_source = model.split_mirror(error[127], error[88], g_source[127], g_source[88])
        vt_sink, beta_sink = model.split_mirror(error[1], error[40], g_sink[1], g_sink[40])
        rows.append([draw["vx_64"] - draw["vy_64"], vt_source, beta_source, vt_sink, beta_sink, middle])
    rows = np.array(rows)
    if np.any(np.std(rows, axis=0) == 0) or len({round(row[0], 12) for row in rows}) < len(rows):
        raise MeasurementError("mismatch draws do not differ")

    deviation = np.diff(strings, axis=1) / np.diff(taps) - 1
    if np.std(deviation) == 0:
        raise MeasurementError("string draws do not differ")
    spread = model.Spread(covariance=np.cov(rows.T), efficiency_source=g_source, efficiency_sink=g_sink,
                          segment_sigma=float(np.std(deviation, ddof=1)), draws=len(rows))
    return spread, rows


def draw_deck(bench, seed):
    """One deck of CORES_PER_DECK core instances under the mismatch of its own seed."""
    duts, prints = [], []
    for k in range(1, CORES_PER_DECK + 1):
        duts += [f"xbias{k}  vdd 0 vbn{k} vbp{k} vcn{k} vcp{k} en duira_bias",
                 f"xccii{k}  vdd 0 y x{k} xs{k} z{k} vbn{k} vbp{k} vcn{k} vcp{k} en duira_ccii",
                 f"vix{k}    x{k} xs{k} 0",
                 f"xrx{k}    xs{k} vrx{k} 0 duira_rx",
                 f"rrx{k}    rxs vrx{k} {{rsrc}}",
                 f"viz{k}    z{k} zs 0", ""]
        prints += [f"  let vy_{{$code}}_{k} = v(y)",
                   f"  let vx_{{$code}}_{k} = v(xs{k})",
                   f"  let ix_{{$code}}_{k} = i(vix{k})",
                   f"  let iz_{{$code}}_{k} = i(viz{k})",
                   f"  print vy_{{$code}}_{k} vx_{{$code}}_{k} ix_{{$code}}_{k} iz_{{$code}}_{k}"]
    return bench.deck("draws.sp", f"draws_{seed}", header=bench.mismatch_header(seed),
                      NETLIST=bench.operating_netlist(), CODES=" ".join(str(code) for code in DRAW_CODES),
                      DUTS="\n".join(duts), PRINTS="\n".join(prints))


def split_draws(figures):
    """The figures of one multi-instance deck as one set of figures a core."""
    cores = []
    for k in range(1, CORES_PER_DECK + 1):
        values = {}
        for code in DRAW_CODES:
            for name in ("vy", "vx", "ix", "iz"):
                values[f"{name}_{code}"] = figures[f"{name}_{code}_{k}"]
        cores.append(Figures(f"{figures.name} core {k}", values))
    return cores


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

    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    for label, (residual, _, trace) in trains.items():
        axes[0].plot(np.arange(1, residual.size + 1), residual * 1e3, label=label)
        if trace is not None:
            axes[1].plot(trace[0] * 1e6, trace[1] * 1e3, label=label)
    axes[0].set_xlabel("pulse", fontsize=8)
    axes[0].set_ylabel("residual (mV)", fontsize=8)
    axes[1].set_xlabel("time in last period,\nfastest start (us)", fontsize=8)
    axes[1].set_ylabel("electrode (mV)", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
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

    return run_command_bench("model bench", evaluate)


def run_command_bench(title, evaluate_bench):
    """Run a command bench in the sign-off tool's environment and print its figures and CPU time."""
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ.get("SIGNOFF_CORNER", "")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vrx = float(os.environ["SIGNOFF_VRX"])
        rsrc = float(os.environ["SIGNOFF_RSRC"])
    except (KeyError, ValueError) as error:
        print(f"{title}: environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        figures = evaluate_bench(Bench(folder, header, netlist, os.getcwd()), corner, vdd, vrx, rsrc)
    except (MeasurementError, OSError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        print(f"{title}: {error}", file=sys.stderr)
        return 1
    for name, values in figures.items():
        for value in np.atleast_1d(values):
            print(f"{name} = {value:.6g}")
    used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    print(f"{title}: {used:.0f} s of CPU", file=sys.stderr)
    return 0


def score_points(channel, points):
    """Signed error of the model against the transistors over (code, ELEC level, current) points, worst first."""
    if not points:
        raise MeasurementError("no transistor points to score the model against")
    predicted = [float(channel.current(code, level)) for code, level, _ in points]
    return model.full_scale_error_pct(predicted, [current for _, _, current in points]), predicted


def transistor_points(reference, load, vdd):
    """Full-scale points of the whole channel: ELEC at both ends of the window and the phases into the electrode."""
    levels = {}
    for point, target in enumerate((0.5, vdd - 0.5)):
        rows = []
        for code in (1, 127):
            iz, irx, level = (reference[f"{name}_{code}_{point}"] for name in ("iz", "irx", "velec"))
            if irx == 0 or abs(iz / irx - 1) > 0.01:
                raise MeasurementError(f"code {code}: channel Z current {iz:.4g} A against X resistor current {irx:.4g} A")
            if abs(level - target) > 0.03:
                raise MeasurementError(f"code {code}: ELEC at {level:.3f} V, not {target:.3f} V")
            rows.append((code, level, iz))
        levels[("low", "high")[point]] = rows
    phases = []
    for code in (1, 127):
        current, level = load[f"iload_{code}"], load[f"vload_{code}"]
        if np.sign(current) != np.sign(code - model.ZERO) or abs(current) < 40e-6:
            raise MeasurementError(f"code {code}: phase current of {current * 1e6:.3g} uA into the electrode")
        phases.append((code, level, current))
    levels["load"] = phases
    return levels


def evaluate(bench, corner, vdd, vrx, rsrc):
    codes = " ".join(str(code) for code in CORE_CODES)
    jobs = [bench.deck("core.sp", "core", CODES=codes, SLOPE=1, WINDOW="1 127", NOISE=1),
            bench.deck("electrode.sp", "electrode"),
            bench.deck("taps.sp", "taps", NOISE=1),
            bench.deck("channel.sp", "channel")]
    for seed in range(1, STRINGS + 1):
        jobs.append(bench.deck("taps.sp", f"string_{seed}", header=bench.mismatch_header(seed), NOISE=0))
    for seed in range(1, DRAW_DECKS + 1):
        jobs.append(draw_deck(bench, seed))
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(jobs, pool.map(bench.run, jobs)))

    taps_figures, core = results["taps"], results["core"]
    channel = build_channel(taps_figures, core, vdd, vrx, rsrc)
    save_channel(os.path.join(bench.folder, "channel.json"), channel, corner, vdd, taps_figures["rsw"])

    # the model against the whole channel, apart from the fit's own point
    points = transistor_points(results["channel"], results["electrode"], vdd)
    parts = {name: score_points(channel, rows) for name, rows in points.items()}
    fs_error, _ = score_points(channel, [row for rows in points.values() for row in rows])

    # noise
    noise = {}
    for code in (127, 1):
        transfer = abs(channel.current(code) / (channel.vtap[code] + channel.vos - channel.vrx))
        dac = taps_figures[f"dac_{code}"] * transfer
        noise[code] = (model.output_noise(core[f"core_{code}"], dac), dac, core[f"core_{code}"], core[f"rx_{code}"])

    # mismatch
    strings = np.array([taps_of(results[f"string_{seed}"]) for seed in range(1, STRINGS + 1)])
    draws = [draw for seed in range(1, DRAW_DECKS + 1) for draw in split_draws(results[f"draws_{seed}"])]
    spread, rows = fit_spread(core, channel.vtap, draws, strings)
    currents = model.monte_carlo(channel, spread, MONTE_CARLO, SEED)
    charges = model.charge_from_currents(currents)
    inl_worst = model.worst_inl_lsb(currents)
    signed_3sigma = model.three_sigma(charges)
    charge_mean, charge_sigma = np.mean(charges), np.std(charges, ddof=1)
    sigma_band = np.array(model.sigma_interval(charge_sigma, spread.draws, LEVEL))

    # electrode drift, systematic and three-sigma channels
    load = model.Electrode()
    rsw = taps_figures["rsw"]
    middle = vdd / 2
    nominal_charge = float(model.cycle_charge_pct(channel))
    # the three-sigma channel takes its extra charge in the source mirror
    extra = (signed_3sigma - nominal_charge) / 100 * abs(channel.current(1)) / channel.current(127)
    worst = model.replace(channel, gain_source=channel.gain_source * (1 + extra))
    trains = {}
    for label, trial in (("systematic", channel), ("three sigma", worst)):
        for rate, period in (("50hz", SLOW_PERIOD), ("fast", FAST_PERIOD)):
            trains[(label, rate)] = model.pulse_train(trial, load, rsw, middle, period, PULSES, wake=WAKE,
                                                      linger=LINGER, points=200 if rate == "fast" else 0)

    shares = budget_shares(channel, vdd)
    shares["inl_crossover_lsb"] = crossover_lsb(core, channel)
    shares["charge_rout_pct"] = (model.pulse_charge_pct(channel, load, rsw, middle)
                                 - model.pulse_charge_pct(model.replace(channel, gout_source=0.0, gout_sink=0.0), load, rsw, middle))
    shares["charge_random_pct"] = 2.56 * charge_sigma

    plots(bench.folder, corner, inl_worst, charges,
          {f"{label}, {RATES[rate]}": value for (label, rate), value in trains.items()})

    inl_model = {}
    for name, ve in (("low", 0.5), ("mid", middle), ("high", vdd - 0.5)):
        inl_model[name] = inl_endpoint(np.arange(1, 128), channel.current(np.arange(1, 128), ve))
    every = np.concatenate(list(inl_model.values()))

    def sigma(index):
        return np.sqrt(spread.covariance[index, index])

    figures = {
        "fs_error_pct": fs_error,
        "fs_error_low_pct": parts["low"][0],
        "fs_error_high_pct": parts["high"][0],
        "fs_error_load_pct": parts["load"][0],
        "fs_model_ua": np.array(parts["load"][1]) * 1e6,
        "fs_channel_ua": np.array([row[2] for row in points["load"]]) * 1e6,
        "charge_3sigma_pct": abs(signed_3sigma),
        "charge_3sigma_interval_pct": abs(charge_mean) + 3 * sigma_band,
        "charge_mean_pct": charge_mean,
        "charge_sigma_pct": charge_sigma,
        "charge_sigma_interval_pct": sigma_band,
        "core_draws": spread.draws,
        "inl_p50_lsb": np.percentile(np.abs(inl_worst), 50),
        "inl_p99_lsb": np.percentile(np.abs(inl_worst), 99),
        "inl_model_lsb": [every.max(), every.min()],
        "inl_mid_lsb": [inl_model["mid"].max(), inl_model["mid"].min()],
        "vos_mv": channel.vos * 1e3,
        "gain_source": channel.gain_source,
        "gain_sink": channel.gain_sink,
        "loop_gain_db": [20 * np.log10(channel.loop_gain[code]) for code in (1, 64, 127)],
        "rout_mohm": [-1e-6 / channel.gout_source, -1e-6 / channel.gout_sink],
        "rx_ohm": channel.rx,
        "rsw_ohm": rsw,
        "vos_sigma_mv": sigma(0) * 1e3,
        "vos_sigma_interval_mv": np.array(model.sigma_interval(sigma(0), spread.draws, LEVEL)) * 1e3,
        "source_vt_sigma_mv": sigma(1) * 1e3,
        "source_beta_sigma_pct": sigma(2) * 100,
        "sink_vt_sigma_mv": sigma(3) * 1e3,
        "sink_beta_sigma_pct": sigma(4) * 100,
        "middle_sigma_na": sigma(5) * 1e9,
        "source_sigma_pct": np.std(rows[:, 2] + spread.efficiency_source[127] * rows[:, 1], ddof=1) * 100,
        "sink_sigma_pct": np.std(rows[:, 4] + spread.efficiency_sink[1] * rows[:, 3], ddof=1) * 100,
        "segment_sigma_pct": spread.segment_sigma * 100,
        "source_gm_per_i": [spread.efficiency_source[code] for code in (127, 88, 68)],
        "sink_gm_per_i": [spread.efficiency_sink[code] for code in (1, 40, 60)],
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
