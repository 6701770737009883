# ----------------------------------------------------------------
# draws.py  whole-channel mismatch draws against the model
# ----------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import stats

from duira import model, modelbench
from duira.modelbench import Bench
from duira.wrdata import MeasurementError

TEMPLATE = os.path.join("benches", "draws", "channel.sp")
CODES = (1, 64, 127)
DRAWS = 96
FIRST_SEED = 101
JOBS = 3
LEVEL = 0.9
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
# about 25 operating points a deck, within the runner's 300 s
GROUPS_PER_DECK = 7

# limits of a working channel at DC, beyond which a draw is refused
MIN_DRIVE = 40e-6
MAX_COPY_ERROR = 0.05
MAX_MIDDLE = 5e-6
MAX_OFFSET = 0.02


# ----------------------------------------------------------------
# Runs
# ----------------------------------------------------------------

def channel_deck(bench, seed=None):
    """One channel at codes 1, 64 and 127; under the kit's mismatch with its own seed, or nominal."""
    name = "nominal" if seed is None else f"channel_{seed}"
    header = bench.header if seed is None else bench.mismatch_header(seed)
    with open(os.path.join(bench.root, TEMPLATE)) as handle:
        text = handle.read()
    for key, value in {"HEADER": header, "NETLIST": bench.netlist, "ROOT": bench.root}.items():
        text = text.replace(f"@{key}@", value)
    with open(os.path.join(bench.folder, name + ".sp"), "w") as handle:
        handle.write(text)
    return name


def checked_run(bench, name):
    """Run a deck, refusing an operating point that ngspice fell back to a transient for."""
    figures = bench.run(name)
    with open(os.path.join(bench.folder, name + ".log")) as handle:
        if TRANSIENT_OP.search(handle.read()):
            raise MeasurementError(f"{name}: an operating point fell back to a transient")
    return figures


def check_point(figures):
    """Refuse a draw whose channel is not working at all three codes."""
    for code in (1, 127):
        ix, iz = figures[f"ix_{code}"], figures[f"iz_{code}"]
        if abs(ix) < MIN_DRIVE or np.sign(ix) != np.sign(code - model.ZERO):
            raise MeasurementError(f"{figures.name}: X current of {ix * 1e6:.3g} uA at code {code}")
        if abs(iz / ix - 1) > MAX_COPY_ERROR:
            raise MeasurementError(f"{figures.name}: Z current {iz * 1e6:.4g} uA against X {ix * 1e6:.4g} uA at code {code}")
    if abs(figures["iz_64"]) > MAX_MIDDLE:
        raise MeasurementError(f"{figures.name}: Z current of {figures['iz_64'] * 1e6:.3g} uA at code 64")
    for code in CODES:
        offset = figures[f"vx_{code}"] - figures[f"vy_{code}"]
        if abs(offset) > MAX_OFFSET:
            raise MeasurementError(f"{figures.name}: X {offset * 1e3:.3g} mV off the DAC at code {code}")
    return figures


# ----------------------------------------------------------------
# Figures of the draws
# ----------------------------------------------------------------

def table(figures):
    """Currents and voltages of one channel as arrays over codes 1, 64 and 127."""
    return {name: np.array([figures[f"{name}_{code}"] for code in CODES]) for name in ("vx", "vy", "ix", "iz")}


def charge(currents):
    currents = np.atleast_2d(currents)
    return model.net_charge_pct(currents[:, 0], currents[:, 1], currents[:, 2])


def parts(nominal, draws):
    """Net charge of each draw and its X and Z parts, against the nominal channel.

    The X part is the charge that the X currents alone would move, through
    the nominal channel's Z to X ratio at codes 1 and 127 and one to one at
    code 64. The Z part is the rest: the copies' gain errors and the
    class-AB copies' own code-64 current.
    """
    ix = np.array([draw["ix"] for draw in draws])
    iz = np.array([draw["iz"] for draw in draws])
    gain = nominal["iz"] / nominal["ix"]
    gain[1] = 1.0
    base = charge(nominal["iz"])[0]
    total = charge(iz)
    x_part = charge(nominal["iz"] + gain * (ix - nominal["ix"])) - base
    return total, x_part, total - base - x_part


def interval(sigma, count):
    return np.array(model.sigma_interval(sigma, count, LEVEL))


def summarize(nominal, draws):
    """Spread of the charge and its parts over whole-channel draws."""
    if len(draws) < 2:
        raise MeasurementError("a spread needs at least two draws")
    count = len(draws)
    total, x_part, z_part = parts(nominal, draws)
    offsets = np.array([draw["vx"] - draw["vy"] for draw in draws])
    taps = np.array([draw["vy"][1] for draw in draws])
    if np.std(total) == 0 or np.std(taps) == 0:
        raise MeasurementError("the draws do not differ")
    mean, sigma = float(np.mean(total)), float(np.std(total, ddof=1))
    x_sigma, z_sigma = np.std(x_part, ddof=1), np.std(z_part, ddof=1)
    offset_sigma = np.std(offsets, axis=0, ddof=1)
    return {
        "draws": count,
        "charge_nominal_pct": charge(nominal["iz"])[0],
        "charge_mean_pct": mean,
        "charge_sigma_pct": sigma,
        "charge_sigma_interval_pct": interval(sigma, count),
        "charge_3sigma_pct": abs(model.three_sigma(total)),
        "charge_3sigma_interval_pct": abs(mean) + 3 * interval(sigma, count),
        "charge_worst_pct": total[np.argmax(np.abs(total))],
        "x_sigma_pct": x_sigma,
        "x_sigma_interval_pct": interval(x_sigma, count),
        "z_sigma_pct": z_sigma,
        "z_sigma_interval_pct": interval(z_sigma, count),
        "xz_correlation": np.corrcoef(x_part, z_part)[0, 1],
        "vos_sigma_mv": offset_sigma * 1e3,
        "vos_sigma_interval_mv": interval(offset_sigma[1], count) * 1e3,
        "tap_sigma_mv": np.std(taps, ddof=1) * 1e3,
        "normality_p": stats.shapiro(total).pvalue,
    }


# ----------------------------------------------------------------
# Model beside the draws
# ----------------------------------------------------------------

def model_jobs(bench):
    """The model bench's decks that its charge spread rests on, with its seeds."""
    codes = " ".join(str(code) for code in modelbench.CORE_CODES)
    jobs = [bench.deck("core.sp", "core", CODES=codes, SLOPE=1, WINDOW="1 127", NOISE=1),
            bench.deck("taps.sp", "taps", NOISE=1)]
    for seed in range(1, modelbench.STRINGS + 1):
        jobs.append(bench.deck("taps.sp", f"string_{seed}", header=bench.mismatch_header(seed), NOISE=0))
    for seed in range(1, modelbench.DRAW_DECKS + 1):
        jobs.append(modelbench.draw_deck(bench, seed))
    return jobs


def model_spread(results, vdd, vrx, rsrc):
    """Charge spread of the model and its X and Z parts, as the model bench draws it."""
    channel = modelbench.build_channel(results["taps"], results["core"], vdd, vrx, rsrc)
    strings = np.array([modelbench.taps_of(results[f"string_{seed}"]) for seed in range(1, modelbench.STRINGS + 1)])
    draws = [draw for seed in range(1, modelbench.DRAW_DECKS + 1)
             for draw in modelbench.split_draws(results[f"draws_{seed}"])]
    spread, _ = modelbench.fit_spread(results["core"], channel.vtap, draws, strings)

    def charges(trial):
        currents = model.monte_carlo(channel, trial, modelbench.MONTE_CARLO, modelbench.SEED)
        return model.charge_from_currents(currents)

    # offset and string alone, then the copies alone
    offset_only = np.zeros((6, 6))
    offset_only[0, 0] = spread.covariance[0, 0]
    copies_only = spread.covariance.copy()
    copies_only[0, :] = copies_only[:, 0] = 0
    every = charges(spread)
    x_part = charges(model.replace(spread, covariance=offset_only))
    z_part = charges(model.replace(spread, covariance=copies_only, segment_sigma=0.0))

    count = spread.draws
    mean, sigma = float(np.mean(every)), float(np.std(every, ddof=1))
    x_sigma, z_sigma = np.std(x_part, ddof=1), np.std(z_part, ddof=1)
    offset_sigma = np.sqrt(spread.covariance[0, 0])
    return {
        "model_draws": count,
        "model_charge_mean_pct": mean,
        "model_charge_sigma_pct": sigma,
        "model_charge_sigma_interval_pct": interval(sigma, count),
        "model_charge_3sigma_pct": abs(model.three_sigma(every)),
        "model_charge_3sigma_interval_pct": abs(mean) + 3 * interval(sigma, count),
        "model_x_sigma_pct": x_sigma,
        "model_x_sigma_interval_pct": interval(x_sigma, count),
        "model_z_sigma_pct": z_sigma,
        "model_z_sigma_interval_pct": interval(z_sigma, count),
        "model_vos_sigma_mv": offset_sigma * 1e3,
        "model_vos_sigma_interval_mv": interval(offset_sigma, count) * 1e3,
    }


def evaluate(bench, vdd, vrx, rsrc):
    seeds = range(FIRST_SEED, FIRST_SEED + DRAWS)
    draws = [channel_deck(bench, seed) for seed in seeds]
    jobs = [channel_deck(bench)] + draws + model_jobs(bench)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = dict(zip(jobs, pool.map(lambda name: checked_run(bench, name), jobs)))

    nominal = table(check_point(results["nominal"]))
    figures = summarize(nominal, [table(check_point(results[name])) for name in draws])
    figures.update(model_spread(results, vdd, vrx, rsrc))
    return figures


# ----------------------------------------------------------------
# One cycle sample at DC
# ----------------------------------------------------------------

SEQUENCER_OUTPUTS = ["c6", "c5", "c4", "c3", "c2", "c1", "c0", "short", "busy", "en"]
SAMPLE_CONTROL = """.control
set num_threads=1
foreach code 1 64 127
  if $code = 64
    alter vc6 dc = $&vhigh
    alter vc0 dc = 0
  end
  if $code = 127
    alter vc5 dc = $&vhigh
    alter vc4 dc = $&vhigh
    alter vc3 dc = $&vhigh
    alter vc2 dc = $&vhigh
    alter vc1 dc = $&vhigh
    alter vc0 dc = $&vhigh
  end
  op
  let vx_{$code} = v(xch.x)
  let vy_{$code} = v(xch.xcore.vdac)
  let ix_{$code} = i(vrxs)
  let iz_{$code} = i(velec)
  print vx_{$code} vy_{$code} ix_{$code} iz_{$code}
@PROBES@
end
rusage time
.endc
.end
"""
SAMPLE_FORCE = """.csparam vhigh = {vdd}
* codes and enable in place of the sequencer, whose devices stay in the
* deck so that every device keeps the cycle's draw
vc6    c6     0 0
vc5    c5     0 0
vc4    c4     0 0
vc3    c3     0 0
vc2    c2     0 0
vc1    c1     0 0
vc0    c0     0 {vdd}
vshort short  0 0
ven    en     0 {vdd}
"""


def dc_sample_text(text, seed=None, mismatch=True):
    """A cycle run deck of the sign-off tool turned into operating points at codes 1, 64 and 127.

    The device lines keep their order, since the kit draws every device's
    mismatch in netlist order from the seed. The electrode's capacitor
    becomes a short, so that ELEC settles near mid-supply, and the deck
    saves every vector.
    """
    lines = text.splitlines()
    out, skipping, found = [], False, set()
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            skipping = True
            continue
        if skipping:
            skipping = word != ".endc"
            continue
        if word == ".end":
            continue
        if word == "xseq":
            fields = line.split()
            if [field.lower() for field in fields[12:22]] != SEQUENCER_OUTPUTS:
                raise MeasurementError("the cycle deck's sequencer line is not as expected")
            fields[12:22] = [f"q{name}" for name in SEQUENCER_OUTPUTS]
            line = " ".join(fields)
            found.add(word)
        elif word == "cel":
            line = "vcel   eint   mid 0"
            found.add(word)
        elif word in (".ic", ".save"):
            continue
        elif word == "xch":
            out.append(SAMPLE_FORCE)
            found.add(word)
        elif re.match(r"\.option seed=", line) and seed is not None:
            line = f".option seed={seed}"
        elif re.match(r"\.param MC_MM_SWITCH=", line, re.IGNORECASE):
            line = f".param MC_MM_SWITCH={int(mismatch)}"
        out.append(line)
    if found != {"xseq", "cel", "xch"}:
        raise MeasurementError(f"the cycle deck lacks {sorted({'xseq', 'cel', 'xch'} - found)}")
    return "\n".join(out) + "\n" + SAMPLE_CONTROL


def transistors(cells, subckts=("duira_ccii", "duira_bias")):
    """The MOSFETs of the named subcircuits, each with its ngspice device name and its group of parallel fingers."""
    found, current = [], None
    for line in cells.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1].lower() if fields[1].lower() in subckts else None
            continue
        if head == ".ends":
            current = None
            continue
        if current is None or not head.startswith("x") or len(fields) < 6 or "fet" not in fields[5]:
            continue
        drain, gate, source, body, kind = fields[1:6]
        sizes = dict(re.findall(r"(\w+)=(\S+)", line))
        device = f"m.xch.xcore.x{current[6:]}.{head}.m{kind}".lower()
        group = (current, kind, tuple(sorted((drain, source))), gate, body, sizes.get("w"), sizes.get("l"))
        found.append((device, group))
    if not found:
        raise MeasurementError("no transistors found in the cells")
    return found


def probe_lines(devices):
    """Print each transistor's threshold shift at code 64."""
    lines = ["  if $code = 64"]
    for index, (device, _) in enumerate(devices):
        lines += [f"    let dvt{index} = @{device}[delvto]", f"    print dvt{index}"]
    return "\n".join(lines + ["  end"])


def sensitivity_control(devices, thresholds, groups, step):
    """Operating points at each code with each group's thresholds raised by step in turn."""
    lines = [".control", "set num_threads=1"]
    for code in CODES:
        bits = [int(bit) for bit in f"{code:07b}"]
        for bit, name in zip(bits, ("vc6", "vc5", "vc4", "vc3", "vc2", "vc1", "vc0")):
            lines.append(f"alter {name} dc = {'$&vhigh' if bit else 0}")
        for group, members in [(None, [])] + groups:
            for index in members:
                lines.append(f"alter @{devices[index][0]}[delvto] = {thresholds[index] + step:.9g}")
            label = "base" if group is None else f"g{group}"
            lines += ["op",
                      f"let vx_{code}_{label} = v(xch.x)",
                      f"let vy_{code}_{label} = v(xch.xcore.vdac)",
                      f"let ix_{code}_{label} = i(vrxs)",
                      f"let iz_{code}_{label} = i(velec)",
                      f"print vx_{code}_{label} vy_{code}_{label} ix_{code}_{label} iz_{code}_{label}"]
            for index in members:
                lines.append(f"alter @{devices[index][0]}[delvto] = {thresholds[index]:.9g}")
    return "\n".join(lines + ["rusage time", ".endc", ".end", ""])


def figures_at(figures, label=None):
    suffix = "" if label is None else f"_{label}"
    return {name: np.array([figures[f"{name}_{code}{suffix}"] for code in CODES]) for name in ("vx", "vy", "ix", "iz")}


def outputs(point):
    """Offset at code 64, the Z current that the X current leaves at code 64, and the net charge."""
    return np.array([point["vx"][1] - point["vy"][1], point["iz"][1] - point["ix"][1], charge(point["iz"])[0]])


def breakdown(nominal, sample, shifts, sensitivities):
    """Each group's share of the sample's offset, code-64 residual and charge: its mean shift times its sensitivity.

    shifts holds each group's mean threshold shift, sensitivities each
    group's change of the three outputs per volt. Returns the shares, one
    row a group, and the part that the groups leave unexplained.
    """
    shares = np.asarray(sensitivities) * np.asarray(shifts)[:, None]
    return shares, outputs(sample) - outputs(nominal) - shares.sum(axis=0)


def report_points(before, after):
    for label, point in (("sample", after), ("nominal", before)):
        offset, residual, net = outputs(point)
        print(f"{label}: offset {offset * 1e3:.4g} mV, code-64 residual {residual * 1e9:.4g} nA, charge {net:.4g} %")
    for index, code in enumerate(CODES):
        print(f"code {code}: ix {after['ix'][index] * 1e6:.5g} uA, iz {after['iz'][index] * 1e6:.5g} uA, "
              f"tap {after['vy'][index] * 1e3:.5g} mV (nominal {before['vy'][index] * 1e3:.5g} mV)")


def sample_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m duira.draws sample",
                                     description="one cycle mismatch sample at DC, set apart by device")
    parser.add_argument("deck", help="run.sp of a cycle sample written by signoff sim")
    parser.add_argument("--seed", type=int, help="the sample's seed, when the deck is of another sample")
    parser.add_argument("--out", required=True)
    parser.add_argument("--step", type=float, default=1e-3, help="threshold step of the sensitivity runs (V)")
    parser.add_argument("--top", type=int, default=8)
    parser.add_argument("--points", action="store_true", help="the sample's operating points alone, without sensitivities")
    args = parser.parse_args(argv)

    source = os.path.dirname(os.path.abspath(args.deck))
    root = os.getcwd()
    os.makedirs(args.out, exist_ok=True)
    bench = Bench(args.out, None, None, root)
    with open(args.deck) as handle:
        text = handle.read()
    with open(os.path.join(source, "cells.spice")) as handle:
        cells = handle.read()
    with open(os.path.join(args.out, "cells.spice"), "w") as handle:
        handle.write(cells)
    for name in os.listdir(source):
        if name.startswith("cosim") and not os.path.exists(os.path.join(args.out, name)):
            os.symlink(os.path.realpath(os.path.join(source, name)), os.path.join(args.out, name))

    devices = transistors(cells)
    probes = probe_lines(devices)
    for name, mismatch in (("sample", True), ("nominal", False)):
        deck = dc_sample_text(text, args.seed, mismatch).replace("@PROBES@", probes)
        with open(os.path.join(args.out, name + ".sp"), "w") as handle:
            handle.write(deck)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sample, nominal = (check_point(figures) for figures in pool.map(lambda name: checked_run(bench, name),
                                                                         ("sample", "nominal")))
    before, after = figures_at(nominal), figures_at(sample)
    report_points(before, after)
    if args.points:
        return 0
    thresholds = np.array([nominal[f"dvt{index}"] for index in range(len(devices))])
    shifts = np.array([sample[f"dvt{index}"] for index in range(len(devices))]) - thresholds

    keys = list(dict.fromkeys(group for _, group in devices))
    members = [[index for index, (_, group) in enumerate(devices) if group == key] for key in keys]
    numbered = list(enumerate(members))
    parts_of = [numbered[start:start + GROUPS_PER_DECK] for start in range(0, len(numbered), GROUPS_PER_DECK)]
    base = dc_sample_text(text, None, False)
    base = base[:base.index(".control")]
    names = []
    for part, groups in enumerate(parts_of):
        names.append(f"sensitivity_{part}")
        with open(os.path.join(args.out, names[-1] + ".sp"), "w") as handle:
            handle.write(base + sensitivity_control(devices, thresholds, groups, args.step))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda name: checked_run(bench, name), names))

    sensitivities = []
    for group in range(len(keys)):
        run = runs[group // GROUPS_PER_DECK]
        sensitivities.append((outputs(figures_at(run, f"g{group}")) - outputs(figures_at(run, "base"))) / args.step)
    if not np.any(np.abs(sensitivities) > 0):
        raise MeasurementError("no threshold step moved the channel: the alters did not reach the devices")
    group_shifts = np.array([shifts[indices].mean() for indices in members])
    shares, rest = breakdown(before, after, group_shifts, sensitivities)

    print("share      group                                                       shift mV  offset mV  residual nA  charge %")
    for column, label in ((0, "offset"), (1, "residual"), (2, "charge")):
        order = np.argsort(-np.abs(shares[:, column]))[:args.top]
        for group in order:
            subckt, kind, ends, gate, body, width, length = keys[group]
            name = f"{subckt} {kind.replace('sky130_fd_pr__', '')} {width}/{length} {'-'.join(ends)} g={gate} x{len(members[group])}"
            print(f"{label:<10} {name:<60} {group_shifts[group] * 1e3:8.3f}  {shares[group, 0] * 1e3:9.4f}  "
                  f"{shares[group, 1] * 1e9:11.2f}  {shares[group, 2]:8.4f}")
    print(f"{'sum':<71} {'':8}  {shares[:, 0].sum() * 1e3:9.4f}  {shares[:, 1].sum() * 1e9:11.2f}  {shares[:, 2].sum():8.4f}")
    print(f"{'rest':<71} {'':8}  {rest[0] * 1e3:9.4f}  {rest[1] * 1e9:11.2f}  {rest[2]:8.4f}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["sample"]:
        try:
            return sample_main(argv[1:])
        except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
            print(f"draws sample: {error}", file=sys.stderr)
            return 1
    parser = argparse.ArgumentParser(prog="python3 -m duira.draws", description="whole-channel mismatch draws")
    parser.parse_args(argv)
    return modelbench.run_command_bench(
        "draws", lambda bench, corner, vdd, vrx, rsrc: evaluate(bench, vdd, vrx, rsrc))


if __name__ == "__main__":
    sys.exit(main())
