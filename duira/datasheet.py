# ----------------------------------------------------------------
# datasheet.py  writes the datasheet and its curves from a run
# ----------------------------------------------------------------

import argparse
import csv
import datetime
import functools
import glob
import os
import re
import shutil
import subprocess
import sys
import tomllib

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from duira import measure, plot, post
from duira.wrdata import MeasurementError, read

CORNERS = ["tt", "slow", "fast"]
ELECTRODE_SHUNT = 1e6
CORNER_TEXT = {
    "tt": "tt, 1.8 V, 27 °C",
    "slow": "ss, 1.7 V, 0 °C, high R and C",
    "fast": "ff, 1.9 V, 85 °C, low R and C",
}
# the channel's top, whose benches simulate the drawn blocks' extractions
CHANNEL_INCLUDE = re.compile(r"^\.include\s+cells/duira_channel\.sp\s*$", re.IGNORECASE | re.MULTILINE)
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", re.IGNORECASE)


# ----------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------

def load_rows(root):
    """Every [[spec]] row of the channel configuration and its locked limits."""
    rows = []
    for name in ("signoff/duira.limits.toml", "signoff/duira.toml"):
        with open(os.path.join(root, name), "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def load_values(run):
    """Values of each row from the run's values.csv: {row: [(corner, value, netlist, where)]}."""
    path = os.path.join(run, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not table or set(table[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path}: not a values table")
    values = {}
    for line in table:
        corner = line["where"].split(",")[0].split()[0]
        values.setdefault(line["row"], []).append((corner, float(line["value"]), line["netlist"], line["where"]))
    return values


def bench_figures(folder):
    """Figures printed as 'name = number' in the logs of one bench run."""
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE_LINE.match(line.strip())
                if match:
                    figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def run_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasurementError(f"no run of bench {bench} at {corner} in {run}")
    return folder


@functools.cache
def channel_benches(root):
    """Benches of the channel configuration whose deck includes the channel's top."""
    with open(os.path.join(root, "signoff", "duira.toml"), "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    found = set()
    for bench in benches:
        if "deck" not in bench:
            continue
        with open(os.path.join(root, bench["deck"])) as handle:
            if CHANNEL_INCLUDE.search(handle.read()):
                found.add(bench["name"])
    return frozenset(found)


BLOCK_NAMES = {"duira_ccii": "CCII core", "duira_dac": "DAC", "duira_bias": "bias",
               "duira_short": "switch", "duira_rx": "RX"}


def series(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


@functools.cache
def extraction_text(root):
    """What the channel benches simulate: each block's extraction or schematic."""
    with open(os.path.join(root, "signoff", "duira.toml"), "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    drawn = [BLOCK_NAMES.get(cell["name"], cell["name"]) for cell in cells if cell.get("layout")]
    others = [BLOCK_NAMES.get(cell["name"], cell["name"]) for cell in cells if not cell.get("layout")]
    if not drawn:
        return "schematic"
    if not others:
        return "every block extracted"
    return f"extracted {series(drawn)}, with the {series(others)} as schematic{'s' if len(others) > 1 else ''}"


LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.MULTILINE)


def drawn_blocks(root):
    """Each configuration of kind analog: its cell, its one row and the LEF's size."""
    blocks = []
    for path in sorted(glob.glob(os.path.join(root, "signoff", "*.toml"))):
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        if config.get("kind") != "analog":
            continue
        if len(config.get("cell", [])) != 1 or len(config.get("spec", [])) != 1:
            raise MeasurementError(f"{path}: a drawn block's configuration needs one cell and one row")
        cell, row = config["cell"][0], config["spec"][0]
        if "lef" not in cell:
            raise MeasurementError(f"{path}: {cell['name']} has no LEF")
        with open(os.path.join(root, cell["lef"])) as handle:
            size = LEF_SIZE.search(handle.read())
        if not size:
            raise MeasurementError(f"{cell['lef']}: no SIZE")
        blocks.append({"config": config.get("name", os.path.basename(path)[:-5]), "cell": cell["name"],
                       "row": row, "width": float(size[1]), "height": float(size[2])})
    return blocks


def read_pending(root):
    rows = []
    with open(os.path.join(root, "signoff", "pending")) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                rows.append((key, reason.strip()))
    return rows


# ----------------------------------------------------------------
# Curves
# ----------------------------------------------------------------

def plot_inl(run, output, tstep, extracted):
    figure, axis = plt.subplots(figsize=(7.0, 4.6))
    codes = np.arange(1, 128)
    for corner in CORNERS:
        folder = run_folder(run, "inl", corner)
        for level, style in zip(range(3), (":", "-", "--")):
            time, trace = read(os.path.join(folder, f"inl_{level}"), ["iz", "irx", "velec", "code"])
            steps = post.staircase(time, trace, tstep, codes)
            error = measure.inl_endpoint(codes, steps["iz"])
            label = f"{corner}, ELEC {('0.5 V', 'VDD/2', 'VDD - 0.5 V')[level]}"
            axis.plot(codes, error, style, linewidth=0.9, label=label)
    axis.set_xlabel("code")
    axis.set_ylabel("INL (LSB)")
    axis.set_title(f"INL, endpoint fit, {extracted}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7.5, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.16))
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_compliance(run, output, extracted, tlevel=1e-6, tcode=4e-6, levels=25):
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    sweep = tcode + levels * tlevel
    for corner in CORNERS:
        time, trace = read(os.path.join(run_folder(run, "compliance", corner), "compliance.txt"), ["velec", "iz", "irx"])
        for index, code in enumerate((1, 127)):
            starts = index * sweep + tcode + np.arange(levels) * tlevel
            velec = [measure.mean_between(time, trace["velec"], start + 0.6 * tlevel, start + 0.95 * tlevel) for start in starts]
            iz = np.array([measure.mean_between(time, trace["iz"], start + 0.6 * tlevel, start + 0.95 * tlevel) for start in starts])
            middle = iz[len(iz) // 2]
            axis.plot(velec, 100 * (iz / middle - 1), "-" if code == 127 else "--", label=f"{corner}, code {code}")
    axis.set_xlabel("ELEC (V)")
    axis.set_ylabel("current change (%)")
    axis.set_ylim(-1.0, 0.5)
    axis.set_title(f"Full-scale current against electrode voltage, {extracted}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7.5, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def plot_noise(run, output, extracted):
    figure, axis = plt.subplots(figsize=(6.5, 3.4))
    folder = run_folder(run, "noise", "tt")
    for code in (127, 1):
        frequency, trace = read(os.path.join(folder, f"noise_c{code}"), ["density"])
        axis.loglog(frequency, trace["density"] / 1e3 * 1e12, label=f"code {code}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (pA/rtHz)")
    axis.set_title(f"Output current noise at tt, estimated from .noise, {extracted}")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


# ----------------------------------------------------------------
# Tables
# ----------------------------------------------------------------

def number(value):
    # Below 1e-12 in its table's unit a figure prints as 0: the INL's
    # endpoints are zero by definition and come out as round-off near
    # 1e-14, and the model's residual electrode voltage at 50 Hz has
    # decayed to below 1e-77 of its unit, which no bench resolves.
    if abs(value) < 1e-12:
        return "0"
    return f"{value:.3g}"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) if str(cell) else " "))
    return lines + [""]


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


def source_text(row, netlists, root="."):
    name = row["name"]
    if row["figure"].startswith("model."):
        return f"model, parameters from block runs ({extraction_text(root)})"
    if row["figure"].startswith("logic."):
        return "RTL in Icarus"
    if row["figure"].startswith("flow."):
        return "routed sequencer (OpenROAD)"
    if not netlists:
        return "not run"
    bench = row["figure"].split(".")[0]
    text = extraction_text(root) if bench in channel_benches(root) else "schematic"
    if name == "noise":
        text += ", estimated from .noise"
    return text


# conditions that a row's corners leave unsaid
ROW_CONDITIONS = {
    "compliance": "codes 1 and 127, ELEC from 0.5 V to VDD - 0.5 V",
}

# rows whose figure comes from no process corner
CONDITIONS = {
    "logic": "RTL in Icarus, no process corner",
    "flow": "sky130_fd_sc_hd ss 1.60 V -40 °C and ff 1.95 V -40 °C libraries, 5 % derate",
}


def conditions_text(row, corners):
    bench = row["figure"].split(".")[0]
    if bench in CONDITIONS:
        return CONDITIONS[bench]
    samples = f"worst of {row['samples']} mismatch samples a corner, " if row.get("samples") else ""
    condition = f"{ROW_CONDITIONS[row['name']]}, " if row["name"] in ROW_CONDITIONS else ""
    return condition + samples + (", ".join(corners) if corners else "not run")


def characteristics(rows, values, allowances, nominal=None):
    """One line a row: least, typical and greatest value over its corners.

    The typical value is the nominal run at tt. For a row judged on its
    worst mismatch sample, that comes from nominal ({bench: figures} of the
    runs without mismatch at tt), and the worst sample at tt is named
    beside it.
    """
    nominal = nominal or {}
    table = []
    for row in rows:
        found = values.get(row["name"], [])
        numbers = [value for _, value, _, _ in found]
        typical = [value for corner, value, _, _ in found if corner == "tt"]
        typical_text = " / ".join(number(value) for value in typical) if typical else ""
        if row.get("samples") and typical:
            bench, figure = row["figure"].split(".")
            if figure not in nominal.get(bench, {}):
                raise MeasurementError(f"no nominal run of {row['figure']} at tt")
            typical_text = (" / ".join(number(value) for value in nominal[bench][figure])
                            + f" (worst sample {number(max(typical, key=abs))})")
        if row["figure"].split(".")[0] in CONDITIONS:
            typical_text = " / ".join(number(value) for value in numbers)
        corners = sorted({corner for corner, _, _, _ in found}, key=lambda name: CORNERS.index(name) if name in CORNERS else 9)
        table.append([
            row.get("about", row["name"]) + (" (stretch)" if row.get("stretch") else ""),
            conditions_text(row, corners),
            number(min(numbers)) if numbers else "",
            typical_text,
            number(max(numbers)) if numbers else "",
            limit_text(row),
            allowances.get(row["name"], ""),
            row["figure"].split(".")[0],
            source_text(row, {netlist for _, _, netlist, _ in found}),
        ])
    return table


SETTLE_EDGES = ("Cathodic edge, code 64 to 1", "Gap edge, code 1 to 64", "Anodic edge, code 64 to 127",
                "Short edge, code 127 to 64 with SHORT closing")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+)_sample_(?P<index>\d+)$")


def settle_times(run, bench="cycle"):
    """Settling time to 1 LSB after each edge, nominal and the largest over the samples, by corner."""
    found = {}
    root = os.path.join(run, "spec", bench)
    names = os.listdir(root) if os.path.isdir(root) else []
    for corner in CORNERS:
        nominal = bench_figures(run_folder(run, bench, corner)).get("settle_us")
        samples = [bench_figures(os.path.join(root, name)).get("settle_us") for name in sorted(names)
                   if (match := SAMPLE_FOLDER.match(name)) and match["corner"] == corner]
        if not nominal or len(nominal) != len(SETTLE_EDGES):
            raise MeasurementError(f"{bench} bench printed no settle_us for each edge at {corner}")
        if not samples or any(not sample or len(sample) != len(SETTLE_EDGES) for sample in samples):
            raise MeasurementError(f"{bench} bench's samples at {corner} printed no settle_us for each edge")
        found[corner] = (nominal, [max(sample[index] for sample in samples) for index in range(len(SETTLE_EDGES))])
    return found


def settle_table(times):
    return [[edge] + [f"{number(times[corner][0][index])} / {number(times[corner][1][index])}" for corner in CORNERS]
            for index, edge in enumerate(SETTLE_EDGES)]


MARGIN_DEVICES = [
    ("xpox", "X-side pfet_01v8 output"), ("xpcx", "X-side pfet cascode"),
    ("xnox", "X-side nfet_01v8 output"), ("xncx", "X-side nfet cascode"),
    ("xpoz", "Z-side pfet_01v8 copy"), ("xpcz", "Z-side pfet cascode"),
    ("xnoz", "Z-side nfet_01v8 copy"), ("xncz", "Z-side nfet cascode"),
]


def margin_table(margins):
    table = []
    for device, text in MARGIN_DEVICES:
        cells = [f"{device} ({text})"]
        for code in (127, 1):
            for level in (0, 1):
                name = f"margin_{device}_c{code}_{level}_mv"
                found = [margins[corner][name][0] for corner in CORNERS if name in margins.get(corner, {})]
                if len(found) != len(CORNERS):
                    raise MeasurementError(f"margins: {name} missing at some corner")
                cells.append(f"{min(found):.0f}")
        table.append(cells)
    return table


# ----------------------------------------------------------------
# Document
# ----------------------------------------------------------------

INL_BUDGET = [
    ("Follower gain change with output current", 0.3, "inl_gain_lsb"),
    ("Source and sink mirror asymmetry", 0.1, "inl_asym_lsb"),
    ("Gain change of each half across the window", 0.3, "inl_window_lsb"),
    ("Class-AB crossover around code 64", 0.2, "inl_crossover_lsb"),
    ("String and the rest", 0.1, "inl_dac_lsb"),
]
CHARGE_BUDGET = [
    ("Random: follower offset and mirror mismatch", 1.4, "charge_random_pct"),
    ("Systematic: mirror asymmetry and follower offset", 0.5, "charge_sys_pct"),
    ("Output resistance", 0.1, "charge_rout_pct"),
]
ALLOWANCES = {
    "inl": "1 LSB, split in section 7",
    "charge": "2.5 %, split in section 7",
    "compliance": "0.3 % a half (INL share)",
    "settle": "0.5 % of charge for edges",
    "z_copy": "0.3 %",
}
CHECKS_LEFT_OUT = [
    ("LVS of the routed sequencer", "the stock flow's make lvs fails as installed, so the routed netlist is not compared with its layout"),
    ("Drawn top", "no top is drawn, so the wiring between the blocks, with the X and XS tie at RX's terminal, is the integrator's; the channel benches put estimated loads of those wires in the top's netlist"),
    ("Wire resistance of the drawn blocks", "sign-off extracts capacitance only; make zcopy-rc runs the core's Z copy row with wire resistance outside CI"),
    ("Drain-source margins on the layout", "the extraction renumbers and splits devices, so make margins reads them from the schematic"),
    ("Periodic noise of the clocked channel", "ngspice has no periodic noise analysis and its devices are silent in transient; the noise row is an estimate from .noise"),
    ("Crossings of the ranges", "make crossing runs outside CI; its figures in the README come from runs with only the CCII core drawn and were not rerun with the five blocks drawn, except the compliance bench's"),
    ("Pulse range on the drawn blocks", "make pulse-range ran with only the CCII core drawn, and the shortest width's margin of 0.02 % at slow was not checked again with the five blocks drawn"),
    ("Whole-channel draws on the drawn blocks", "make draws ran with only the CCII core drawn and was not rerun with the five blocks drawn"),
    ("Standby, wake and leakage under mismatch", "the standby, wake and leak benches run without mismatch samples"),
    ("Charge spread over 30 samples", "make spread runs outside CI; it was not rerun for this datasheet"),
]


def model_values(model, name):
    """One figure of the model bench at each corner, in corner order."""
    found = []
    for corner in CORNERS:
        if name not in model[corner]:
            raise MeasurementError(f"model bench printed no {name} at {corner}")
        found.append(model[corner][name])
    return found


def span(values):
    flat = [value for group in values for value in group]
    low, high = min(flat), max(flat)
    return number(low) if np.isclose(low, high) else f"{number(low)} to {number(high)}"


PULSE_RATES = (1, 10, 20, 50, 100, 200)

# cathodic first; en falls one cycle after SHORT closes
PULSE_DIAGRAM = [
    "           |<- 20 -->|<-- width -->|<-- gap -->|<-- width -->|<----- 500 ----->|",
    "start  _|--|_______________________________________________________________________",
    "busy   ____|-------------------------------------------------------------------|___",
    "en     ____|--------------------------------------------------|____________________",
    "short  --------------|_______________________________________|---------------------",
    "code           64    |  64 - amp   |    64     |  64 + amp   |         64",
]

# width times amp at full scale that keeps the bench electrode in the
# compliance window at the slow corner (note 'Pulse range')
PULSE_WINDOW = "18,700"


def modes(run, extracted):
    figures = {bench: [bench_figures(run_folder(run, bench, corner)) for corner in CORNERS]
               for bench in ("standby", "wake", "leak")}
    cycle = bench_figures(run_folder(run, "cycle", "tt"))
    idle = bench_figures(run_folder(run, "idle", "tt"))
    parts = [f"pulse_{source}_nj" for source in post.POWER_SOURCES]
    for name in ["pulse_nj", "standby_uw", "pulse_power_uw"] + parts:
        if name not in cycle:
            raise MeasurementError(f"cycle bench printed no {name} at tt")
    if "power_uw" not in idle:
        raise MeasurementError("idle bench printed no power_uw at tt")
    energy, standby = cycle["pulse_nj"][0], cycle["standby_uw"][0]

    lines = ["3 Modes", "-" * 7, "",
             "EN selects the mode. The sequencer raises EN at the synchronised start",
             "edge, 20 clock cycles before the first phase, and lowers it one cycle",
             "after SHORT closes, so the short runs in standby. The diagram shows one",
             "pulse with the cathodic phase first.", ""]
    lines += ["::", ""] + ["    " + line for line in PULSE_DIAGRAM] + [""]
    lines += ["The sequencer latches amp, width, gap and anodic_first at the start edge,",
              "two cycles after start rises, so the host holds them steady until then.",
              "A change after that edge does not affect the running pulse. With",
              "anodic_first high the two phases swap codes, and with gap 0 the second",
              "phase follows on the next edge. A start with a width under 92 cycles",
              "starts no pulse, so SHORT stays high at code 64 and EN and busy stay low.", "",
              "The shortest width comes from the cycle bench at gap 0 and amp 63 in",
              "both orders (make pulse-range, note 'Pulse range of the programmable",
              "sequencer', CCII core extracted, the other blocks as schematics). The",
              "second phase loses a nearly fixed charge of 36 to 50 pC at the",
              "turn-around, so the net charge falls as one over the width. At 92",
              "cycles the worst of ten mismatch samples is -2.98 % at slow, -2.73 % at",
              "tt and -2.45 % at fast, within the charge row's 3 %, while at 25 cycles",
              "four of ten samples at slow fall outside it in each order.", "",
              "The bench electrode stays inside the compliance window of 0.5 V to",
              f"VDD - 0.5 V up to {PULSE_WINDOW} LSB-cycles of width times amp at full",
              "scale (slow corner, cathodic first, same runs). A larger product drives",
              "ELEC out of the window at the end of the first phase, where the ramp",
              "of the electrode's charge meets a dip of about 10 mV at the",
              "turn-around edge.", ""]
    lines += list_table(["Mode", "EN", "What runs"], [
        ["Active", "high", "bias, DAC string and decoder, follower, class-AB control and Z mirrors"],
        ["Standby", "low", "leakage only; the string is open at both ends, the output devices are held off, SHORT still ties ELEC to VMID"],
        ["Wake", "rising", "the bias's start-up acts on every rise of EN as on a supply ramp"],
    ], [10, 8, 70])
    lines += ["The figures below come from the standby, wake and leak benches at each",
              f"corner and the idle and cycle benches at tt ({extracted}).", ""]
    table = []
    for text, bench, name in (
        ("Standby current, largest of VDD, VREFH, VREFL, VRX and VMID (uA)", "standby", "standby_ua"),
        ("Wake time to 1 LSB at codes 1 and 127 (us)", "wake", "wake_us"),
        ("ELEC leakage in standby with SHORT low, steady, after a pulse (nA)", "leak", "leak_pulse_na"),
        ("Same, from power-up (nA)", "leak", "leak_up_na"),
        ("Time from EN falling after a pulse to the ELEC leakage staying under 1 nA (us)", "leak", "leak_settle_us"),
    ):
        cells = []
        for found in figures[bench]:
            if name not in found:
                raise MeasurementError(f"{bench} bench printed no {name}")
            cells.append(" / ".join(number(value) for value in found[name]))
        table.append([text] + cells)
    table.append(["Active power from VDD at code 64 (uW)", number(idle["power_uw"][0]), "", ""])
    table.append(["Standby power, 6 to 11 us after EN falls (uW)", number(standby), "", ""])
    table.append(["Energy of one full-scale pulse above standby (nJ)", number(energy), "", ""])
    for source in post.POWER_SOURCES:
        table.append([f"Same, from {source.upper()} (nJ)", number(cycle[f"pulse_{source}_nj"][0]), "", ""])
    lines += list_table(["Figure"] + CORNERS, table)
    lines += ["The leakage is the mean over the last 0.5 ms of a 2 ms run, checked",
              "to have stopped moving (leak bench). The standby and pulse powers count",
              "the power that each source of the channel delivers (VDD, VREFH, VREFL,",
              "VRX and VMID), instant by instant, and credit none that a source sinks,",
              "since VRX and VMID are made from VDD on a chip and a sinking reference",
              "returns nothing to it. The average power at full scale is the standby",
              "power plus the pulse energy times the pulse rate (cycle bench at tt,",
              f"{extracted}). The pulse_power_uw row is its value at 50 Hz.", ""]
    lines += list_table(["Pulse rate (Hz)", "Average power (uW)"],
                        [[str(rate), number(standby + energy * 1e-3 * rate)] for rate in PULSE_RATES])
    return lines


def document(root, run, margins_run, out, label):
    rows = load_rows(root)
    values = load_values(run)
    label = run_text(root, run, label)
    margins = {corner: bench_figures(os.path.join(margins_run, corner, "spec", "margins", corner)) for corner in CORNERS}
    model = {corner: bench_figures(run_folder(run, "model", corner)) for corner in CORNERS}
    noise = bench_figures(run_folder(run, "noise", "tt"))
    if "noise_na" not in noise:
        raise MeasurementError("noise bench printed no noise_na")

    # curves
    plots = os.path.join(out, "plots")
    os.makedirs(plots, exist_ok=True)
    extracted = extraction_text(root)
    plot_inl(run, os.path.join(plots, "inl_corners.png"), 1.5e-6, extracted)
    plot_compliance(run, os.path.join(plots, "compliance.png"), extracted)
    plot_noise(run, os.path.join(plots, "noise_tt.png"), extracted)
    plot.cycle(run_folder(run, "cycle", "tt"), os.path.join(plots, "cycle_tt.png"), f"Full-scale cycle, {extracted}, tt")
    for name in ("model_inl.png", "model_charge.png", "model_drift.png"):
        shutil.copyfile(os.path.join(run_folder(run, "model", "tt"), name), os.path.join(plots, name))

    lsb = [bench_figures(run_folder(run, "cycle", corner)).get("lsb_ua") for corner in CORNERS]
    if not all(lsb):
        raise MeasurementError("cycle bench printed no lsb_ua at some corner")
    lsb = [value for found in lsb for value in found]
    lsb_text = f"{number(min(lsb))}, {number(lsb[0])} and {number(max(lsb))} uA"

    rule = "=" * 15
    lines = [
        "Duira datasheet", rule, "",
        ".. This file is generated by duira/datasheet.py (make datasheet) from the",
        "   whole sign-off run and make margins. Do not edit it by hand.", "",
    ]

    # 1 Description
    lines += [
        "1 Description", "-" * 13, "",
        "Duira is one channel of a biphasic current stimulator for a wearable",
        "neuromuscular stimulation chip, in SKY130 at 1.8 V. A 7-bit offset-binary",
        "code selects a tap of a 128-segment res_high_po string between 0.8 V and",
        "1.3 V. A CCII+ forces the tap voltage onto node X, where a 2.46 kOhm",
        "res_high_po resistor to 1.05 V turns it into a current. The follower's",
        "class-AB output devices carry that current, and cascoded copies on the",
        "same gates and cascode gates deliver it to the electrode pin ELEC. Codes",
        "1 to 127 give -63 to +63 LSB, code 64 gives zero, and positive current",
        f"leaves ELEC. The LSB is 1.588 uA by design and {lsb_text} in the cycle",
        "bench's runs without mismatch (min, typical, max over the three corners).",
        "A SystemVerilog sequencer steps the code",
        "through two phases of opposite sign and equal width, 92 to 511 clock",
        "cycles, with 0 to 255 cycles between them and either phase first, then",
        "closes the shorting switch from ELEC to VMID for at least 500 cycles.",
        "The sign-off benches run it at 1 MHz with 100 us phases and a 20 us gap,",
        "cathodic first. Between pulses the sequencer lowers EN, and the channel",
        "sleeps on leakage.", "",
        "::", "",
        "    VREFH --+",
        "            | 128 x Ru                   +------------ CCII+ ------------+",
        "    VREFL --+-- two-level decoder --VDAC-+-> Y   follower   push/pull     |",
        "                    ^                    |   X  XS ----> PO, NO ----+---- Z copies ---+--> ELEC",
        "         C6..C0     |                    +---|---|------------------+                 |",
        "      sequencer ----+                        +---+-- RX 2.46k -- VRX         short ---+--> VMID",
        "      (d_cosim)  --------------------------------------------------------------- SHORT",
        "                          bias: beta multiplier, VBN VBP VCN VCP",
        "      EN ---------------> bias, DAC, CCII+ (standby while low)", "",
    ]

    # 2 Pins
    lines += ["2 Pins", "-" * 6, "", "The pins of the channel are listed below.", ""]
    lines += list_table(["Pin", "Type", "Direction", "Allowed voltage", "Description"], [
        ["VDD", "supply", "input", "1.7 to 1.9 V", "Supply"],
        ["VSS", "supply", "input", "0 V", "Ground"],
        ["VREFH", "analog", "input", "1.3 V", "Top of the string, from a 100 Ohm source"],
        ["VREFL", "analog", "input", "0.8 V", "Bottom of the string, from a 100 Ohm source"],
        ["VRX", "analog", "input", "1.05 V", "Return of the X resistor, from a 100 Ohm source"],
        ["VMID", "analog", "input", "VDD / 2", "Return of the shorting switch"],
        ["C6 .. C0", "digital", "input", "0 or VDD", "DAC code, offset binary, code 0 unused"],
        ["SHORT", "digital", "input", "0 or VDD", "Shorting switch, active high"],
        ["EN", "digital", "input", "0 or VDD", "Enable, active high; low puts the channel in standby"],
        ["ELEC", "analog", "output", "0.5 V to VDD - 0.5 V", "Electrode current"],
    ], [10, 8, 8, 18, 40])
    lines += ["The sequencer's ports are listed below. Its outputs drive the channel's",
              "C6 .. C0, SHORT and EN.", ""]
    lines += list_table(["Port", "Direction", "Bits", "Description"], [
        ["clk", "input", "1", "Clock, 1 MHz in the benches; every count below is in its cycles"],
        ["rst_n", "input", "1", "Reset, active low, released through two flip-flops"],
        ["start", "input", "1", "A rising edge starts a pulse, taken through two flip-flops. A rising edge less "
         "than three clock cycles after rst_n rises is ignored; start must then fall and rise again."],
        ["amp", "input", "6", "Amplitude, 0 to 63 LSB"],
        ["width", "input", "9", "Width of each phase, 92 to 511 cycles; a start with a smaller width is ignored"],
        ["gap", "input", "8", "Cycles between the phases, 0 to 255"],
        ["anodic_first", "input", "1", "High for the anodic phase first, low for the cathodic phase first"],
        ["code", "output", "7", "DAC code, 64 - amp in the cathodic phase and 64 + amp in the anodic phase"],
        ["short", "output", "1", "Shorting switch, low during both phases and the gap"],
        ["busy", "output", "1", "High from the start edge to the end of the short"],
        ["en", "output", "1", "Channel enable, high from the start edge to one cycle after SHORT closes"],
    ], [14, 10, 6, 60])

    # 3 Modes
    lines += modes(run, extracted)

    # 4 Default conditions
    lines += ["4 Default conditions", "-" * 20, "",
              "Every figure below is taken at the three corners of the table unless its",
              "row names fewer. The references and the clock reach the channel through",
              "100 Ohm, and transient benches load ELEC with 1 kOhm in series with",
              "100 nF shunted by 1 MOhm, returned to mid-supply. DC, AC and noise",
              "benches return ELEC through the 1 kOhm to a DC source. The inl, margins",
              "and model benches set that source so that ELEC itself sits near each",
              "level under test, and the loop and noise benches set it to mid-supply. The",
              "compliance row is read at ELEC itself. Its bench steps the source in",
              "50 mV levels beyond both ends of the window, and the current at ELEC =",
              "0.5 V and VDD - 0.5 V is interpolated between the levels on either side.", ""]
    lines += list_table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"], [
        ["tt", "tt", "1.8 V", "27 °C", "typical"],
        ["slow", "ss", "1.7 V", "0 °C", "high"],
        ["fast", "ff", "1.9 V", "85 °C", "low"],
    ])

    # 5 Electrical characteristics
    binding = [row for row in rows if not row.get("stretch")]
    stretch = [row for row in rows if row.get("stretch")]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Budget", "Run", "Source"]
    nominal = {row["figure"].split(".")[0]: bench_figures(run_folder(run, row["figure"].split(".")[0], "tt"))
               for row in rows if row.get("samples")}
    lines += ["5 Electrical characteristics", "-" * 28, "",
              "The table gives each row of the sign-off configuration with the least,",
              "typical and greatest value over its corners from the whole run",
              f"({label}). Run names the bench. The typical value is the run at tt",
              "without mismatch; where a row is judged on its worst mismatch sample,",
              "that sample at tt is named beside it. The logic and flow rows have no",
              "process corner, and their conditions say what was run.",
              "Every channel bench simulates the capacitance-only extractions of the",
              "five drawn blocks, with estimated loads of the wires between them.", ""]
    lines += list_table(header, characteristics(binding, values, ALLOWANCES, nominal), [22, 10, 7, 9, 7, 10, 9, 7, 12])
    lines += ["The settle row reads the largest error from 2 us after each edge. The",
              "table below gives the time after each edge for the current to stay",
              f"within 1 LSB of its final value (cycle bench, {extracted}), from the",
              "run without mismatch and the largest over the mismatch samples at each",
              "corner.", ""]
    lines += list_table(["Time to 1 LSB, nominal / worst sample (us)"] + CORNERS, settle_table(settle_times(run)),
                        [40, 15, 15, 15])
    lines += ["Stretch rows are printed and gate nothing.", ""]
    lines += list_table(header, characteristics(stretch, values, ALLOWANCES, nominal), [22, 10, 7, 9, 7, 10, 9, 7, 12])

    # 6 Model
    fs_error = model_values(model, "fs_error_pct")
    fs_model = model_values(model, "fs_model_ua")
    fs_channel = model_values(model, "fs_channel_ua")
    parts = [model_values(model, f"fs_error_{name}_pct") for name in ("low", "high", "load")]
    lines += ["6 Model", "-" * 7, "",
              "The model I = a (Vtap + Vos - VRX) / (RX + Rsrc) (1 - 1/A) + Gout (VE - VE0)",
              "takes its parameters from block runs of the model bench at each corner,",
              f"with the blocks as the channel benches simulate them ({extracted}).",
              "Its gains are fitted with Z at mid-supply, so",
              "it is scored away from that point: against operating points of the whole",
              "channel at codes 1 and 127 with ELEC at 0.5 V and at VDD - 0.5 V, and",
              "against the phase currents of a transient of the whole channel into the",
              "electrode model. The row takes the worst of these.", ""]
    lines += list_table(["Corner", "Model into the electrode, codes 1 and 127 (uA)", "Channel into the electrode (uA)",
                         "Error, ELEC 0.5 V (%)", "Error, ELEC VDD - 0.5 V (%)", "Error into the electrode (%)", "Worst (%)"], [
        [corner, " / ".join(number(value) for value in fs_model[index]), " / ".join(number(value) for value in fs_channel[index])]
        + [number(part[index][0]) for part in parts] + [number(fs_error[index][0])] for index, corner in enumerate(CORNERS)])
    inl_mid = model_values(model, "inl_mid_lsb")
    inl_bench = [bench_figures(run_folder(run, "inl", corner)).get("inl_mid_lsb") for corner in CORNERS]
    if any(found is None for found in inl_bench):
        raise MeasurementError("the inl bench printed no inl_mid_lsb")
    lines += ["The table sets the model's INL with ELEC at mid-supply beside the inl",
              "bench's at the same level (endpoint fit, most positive and most negative).", ""]
    lines += list_table(["Corner", "Model (LSB)", f"inl bench, {extracted} (LSB)"], [
        [corner, " / ".join(number(value) for value in inl_mid[index]), " / ".join(number(value) for value in inl_bench[index])]
        for index, corner in enumerate(CORNERS)])
    mismatch = [
        ("Charge, mean plus three sigma in magnitude (%)", "charge_3sigma_pct"),
        ("Same, 90 % interval (%)", "charge_3sigma_interval_pct"),
        ("Charge, mean (%)", "charge_mean_pct"),
        ("Charge, sigma (%)", "charge_sigma_pct"),
        ("Same, 90 % interval (%)", "charge_sigma_interval_pct"),
        ("Core draws", "core_draws"),
        ("INL under mismatch, 50th percentile (LSB)", "inl_p50_lsb"),
        ("INL under mismatch, 99th percentile (LSB)", "inl_p99_lsb"),
        ("Follower offset sigma (mV)", "vos_sigma_mv"),
        ("Code-64 Z current sigma (nA)", "middle_sigma_na"),
        ("Source mirror sigma (%)", "source_sigma_pct"),
        ("Sink mirror sigma (%)", "sink_sigma_pct"),
        ("Residual electrode voltage, 1,000 pulses at 50 Hz (mV)", "drift_50hz_mv"),
        ("Residual electrode voltage, 1,000 pulses at the highest rate (mV)", "drift_fast_mv"),
        ("Same, three-sigma channel, 50 Hz (mV)", "drift_50hz_3s_mv"),
        ("Same, three-sigma channel, highest rate (mV)", "drift_fast_3s_mv"),
        ("Channel's mean output current over a period, 50 Hz (nA)", "error_current_50hz_na"),
        ("Channel's mean output current over a period, highest rate (nA)", "error_current_fast_na"),
        ("Output noise, codes 127 and 1 (nA)", "noise_model_na"),
    ]
    lines += ["The model's figures under mismatch come from its own Monte Carlo, fed by",
              "mismatch draws of the blocks with fixed seeds. The intervals are the 90 %",
              "chi-square intervals of a sigma from that many core draws. The drift rows",
              "run the systematic channel and a channel with the three-sigma charge over",
              "1,000 pulses into the electrode model and the shorting switch, with the",
              "sequencer's wake and standby timing.", ""]
    table = [[text] + [" / ".join(number(value) for value in found) for found in model_values(model, name)]
             for text, name in mismatch]
    # the electrode's own DC current flows through its 1 MOhm shunt
    for rate, text in (("50hz", "50 Hz"), ("fast", "highest rate")):
        table.append([f"Electrode's DC current through its 1 MOhm shunt, {text} (pA)"] +
                     [" / ".join(number(value / ELECTRODE_SHUNT * 1e9) for value in found)
                      for found in model_values(model, f"drift_{rate}_mv")])
    lines += list_table(["Figure (model)"] + CORNERS, table)
    lines += ["A 0 in this table stands for a figure below 1e-12 of its unit: at 50 Hz",
              "the residual has decayed to below 1e-77 mV between pulses.", ""]
    # whole-channel draws run outside CI, so their figures are typed in with their run
    lines += ["The stretch row charge_3sigma judges the model's figure above. Draws of the",
              "whole channel (`make draws` on the tree of e8a8287, 96 draws at DC at",
              "codes 1, 64 and 127 with ELEC at mid-supply, extracted core, outside CI)",
              "give the figures below beside the model's, each with the 90 % interval",
              "of a sigma from 96 draws (note 'Charge spread from the model', section",
              "7). The whole channel is over the row's 2 % at tt and slow, and at slow",
              "its whole interval lies above it, so the row stands open in the pending",
              "list (section 9). Fast was not drawn.", ""]
    lines += list_table(
        ["Figure", "tt, whole channel", "tt, model", "slow, whole channel", "slow, model"],
        [["Charge, mean plus three sigma in magnitude (%)",
          "2.10 (1.88 to 2.39)", "1.80 (1.62 to 2.04)", "2.28 (2.05 to 2.57)", "1.94 (1.75 to 2.19)"],
         ["Charge, sigma (%)",
          "0.699 (0.625 to 0.795)", "0.588 (0.526 to 0.668)", "0.724 (0.647 to 0.823)", "0.602 (0.538 to 0.684)"],
         ["Charge, mean (%)", "0.006", "0.040", "0.105", "0.139"],
         ["Follower offset sigma at code 64 (mV)",
          "0.573 (0.512 to 0.651)", "0.506 (0.452 to 0.575)", "0.562 (0.503 to 0.639)", "0.488 (0.437 to 0.555)"]])
    lines += ["The model's INL under mismatch, mirror sigmas and electrode drift have no",
              "whole-channel draws beside them: the draws are operating points at three",
              "codes, and a whole-channel drift would need 1,000 pulses a draw.", ""]
    lines += ["The channel's mean output current is the whole current leaving ELEC over",
              "a period, into the electrode and through the closed switch into VMID.",
              "The electrode's DC current is the residual electrode voltage over its",
              "1 MOhm shunt, the part that a tissue would carry as a DC current.", ""]
    lines += [f"The noise bench gives {' and '.join(number(value) for value in noise['noise_na'])} nA at codes",
              f"127 and 1 at tt (whole channel, {extracted}, estimated from .noise),",
              "beside the model's sum of its block contributions above.", ""]

    # 7 Error budget
    lines += ["7 Error budget", "-" * 14, "",
              "Each allowance of the error budget (Duira error budget, sections 2 and 3)",
              "is set beside the model's share of it, the greatest magnitude over the",
              "three corners.", ""]
    budget = []
    for text, allowance, name in INL_BUDGET:
        share = max(abs(value) for group in model_values(model, name) for value in group)
        budget.append([text, f"{allowance:g} LSB", f"{share:.3f} LSB", "within" if share <= allowance else "over"])
    for text, allowance, name in CHARGE_BUDGET:
        share = max(abs(value) for group in model_values(model, name) for value in group)
        budget.append([text, f"{allowance:g} %", f"{share:.3f} %", "within" if share <= allowance else "over"])
    nominal = []
    for corner in CORNERS:
        found = bench_figures(run_folder(run, "cycle", corner)).get("charge_pct")
        if not found:
            raise MeasurementError(f"cycle bench printed no charge_pct at {corner}")
        nominal += found
    edges = max(abs(value) for value in nominal)
    budget.append(["Edges: settling, decoder and switch injection", "0.5 %",
                   f"{edges:.3f} % (transistors: the cycle's whole charge without mismatch, edges and systematic together)",
                   "within" if edges <= 0.5 else "over"])
    lines += list_table(["Source", "Allowance", "Model share", "Status"], budget)

    # 8 Operating point
    lines += ["8 Operating-point margins", "-" * 25, "",
              "The table gives Vds - Vdsat in mV of each output device and cascode,",
              "the least over the three corners, with ELEC at 0.5 V and at VDD - 0.5 V",
              "(make margins, schematic, since the extraction renumbers and splits",
              "devices).", ""]
    lines += list_table(["Device", "Code 127, ELEC 0.5 V", "Code 127, ELEC VDD - 0.5 V",
                         "Code 1, ELEC 0.5 V", "Code 1, ELEC VDD - 0.5 V"], margin_table(margins))

    # 9 Open items
    lines += ["9 Open items", "-" * 12, "",
              "These items stand open in the pending list, which CI prints.", ""]
    lines += list_table(["Item", "Reason"], [[key, reason] for key, reason in read_pending(root)], [20, 80])

    # 10 Checks left out
    lines += ["10 Checks left out", "-" * 18, "", "These checks were not run, for the reasons given.", ""]
    with open(os.path.join(root, "signoff", "duira.toml"), "rb") as handle:
        undrawn = [BLOCK_NAMES.get(cell["name"], cell["name"]) for cell in tomllib.load(handle).get("cell", [])
                   if not cell.get("layout")]
    left_out = [list(item) for item in CHECKS_LEFT_OUT]
    if undrawn:
        left_out.insert(1, [f"Layout of the {series(undrawn)}",
                            "these blocks are simulated as schematics with estimated wire loads"])
    lines += list_table(["Check", "Reason"], left_out, [25, 75])

    # 11 Curves
    blocks = drawn_blocks(root)
    lines += ["11 Curves", "-" * 9, ""]
    for name, caption in (
        ("inl_corners.png", f"INL against code at the three corners and electrode levels (inl bench, {extracted})."),
        ("compliance.png", f"Full-scale current against electrode voltage (compliance bench, {extracted})."),
        ("cycle_tt.png", f"Full-scale cycle at tt (cycle bench, {extracted}, no mismatch)."),
        ("noise_tt.png", f"Output current noise density at tt (noise bench, {extracted}, estimated from .noise)."),
        ("model_inl.png", "INL histogram under mismatch at tt (model)."),
        ("model_charge.png", "Net charge histogram under mismatch at tt (model)."),
        ("model_drift.png", "Electrode voltage over 1,000 pulses at tt (model)."),
    ) + tuple((f"{block['cell']}_layout.png",
                f"Layout of the {BLOCK_NAMES.get(block['cell'], block['cell'])} (layout/{block['cell']}.py).")
               for block in blocks):
        lines += [f".. figure:: plots/{name}", "", f"   {caption}", ""]

    # 12 Drawn blocks
    lines += handover(root, blocks)
    return "\n".join(lines)


DRAWN_HEADER = ["Block", "Size (um)", "Area (um2)", "Row", *CORNERS, "Limit"]


def drawn_rows(root, blocks):
    """Each drawn block's size from its LEF and its own row at the three corners."""
    rows = []
    for block in blocks:
        row = block["row"]
        run = os.path.join(root, "build", "signoff", block["config"])
        bench, name = row["figure"].split(".", 1)
        found = []
        for corner in CORNERS:
            figures = bench_figures(run_folder(run, bench, corner))
            if name not in figures:
                raise MeasurementError(f"{bench} of {block['config']} printed no {name} at {corner}")
            found.append(" / ".join(number(value) for value in figures[name]))
        rows.append([block["cell"], f"{number(block['width'])} x {number(block['height'])}",
                     f"{block['width'] * block['height']:,.0f}", f"{row['name']} ({row.get('unit', '')})",
                     *found, limit_text(row)])
    return rows


def handover(root, blocks):
    lines = ["12 Drawn blocks and views", "-" * 25, "",
             "The channel is handed over as the drawn blocks below, each with its GDS and",
             "a LEF abstract written by Magic (make layout, into build/layout). No top is",
             "drawn yet, so the wiring between the blocks is the integrator's, and so is",
             "the tie of X and XS at RX's terminal, which keeps the follower's sense free",
             "of the drop in the X wire. The channel benches simulate the blocks'",
             "extractions with estimated loads of those wires, which the top's netlist",
             "holds (cells/duira_channel.sp).", ""]
    lines += ["Each block's own configuration checks DRC, LVS, extraction and its LEF, and",
              "judges one row on that block alone, on its extraction, at the three corners, in the same",
              "make test as the channel. Size is the LEF's.", ""]
    lines += list_table(DRAWN_HEADER, drawn_rows(root, blocks), [12, 14, 9, 20, 9, 9, 9, 14])
    lines += ["views/duira_channel.sv is a behavioural SystemVerilog view of the channel",
              "for an integrator's top-level simulation, with the top's ports. It gives",
              "ELEC's current as a real number from the code, EN and SHORT with the",
              "model's equation and parameters at tt (views/duira_channel_tt.json, from",
              "a model bench run), at an electrode voltage set by its parameter VE. It",
              "leaves out settling, noise, mismatch, leakage, the wake time and the",
              "compliance window. tests/test_view.py runs it in Icarus against the model",
              "at every code.", ""]
    return lines


README_BLOCKS = {
    "results": "<!-- results: generated by duira/datasheet.py from the whole sign-off run -->",
    "run": "<!-- run: generated by duira/datasheet.py -->",
    "open": "<!-- open items: generated by duira/datasheet.py from signoff/pending -->",
    "drawn": "<!-- drawn blocks: generated by duira/datasheet.py from the LEFs and each block's own run -->",
}
README_END = "<!-- end of {} -->"
# files that generation rewrites, left out of the tree's state
GENERATED = ("README.md", "doc/datasheet.rst", "doc/plots/")


def tree_text(root):
    """Short commit of the tree, and whether its sources differ from it."""
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    changed = [line[3:] for line in status if not line[3:].startswith(GENERATED)]
    return f"{commit}" + (" with uncommitted changes" if changed else "")


def run_text(root, run, label):
    """Words that name the run: the command, the tree and the day its values were written."""
    path = os.path.join(run, "spec", "values.csv")
    day = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"{label}, tree {tree_text(root)}, {day}"


def open_items_text(root):
    keys = [key for key, _ in read_pending(root)]
    if not keys:
        return "Nothing stands open in signoff/pending."
    return ("These items stand open in signoff/pending, which CI prints at its end, with their reasons in the "
            "datasheet's section 9: " + ", ".join(f"`{key}`" for key in keys) + ".")


def readme_table(root, run):
    rows = [row for row in load_rows(root) if not row.get("stretch")]
    values = load_values(run)
    lines = ["| Row | Limit | tt | slow | fast | Source |", "|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            numbers = [value for where, value, _, _ in found if where == corner]
            cells.append(span([numbers]) if numbers else "")
        source = source_text(row, {netlist for _, _, netlist, _ in found}, root)
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} |")
    return lines


def replace_block(text, name, lines):
    start, end = README_BLOCKS[name], README_END.format(name)
    if start not in text or end not in text:
        raise MeasurementError(f"README.md has no {name} block")
    head, rest = text.split(start, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([start] + lines + [end]) + tail


def update_readme(root, run, label):
    path = os.path.join(root, "README.md")
    with open(path) as handle:
        text = handle.read()
    text = replace_block(text, "results", readme_table(root, run))
    text = replace_block(text, "run", [f"The present figures come from {run_text(root, run, label)}."])
    text = replace_block(text, "open", [open_items_text(root)])
    drawn = ["| " + " | ".join(DRAWN_HEADER) + " |", "|" + "---|" * len(DRAWN_HEADER)]
    drawn += ["| " + " | ".join(row) + " |" for row in drawn_rows(root, drawn_blocks(root))]
    text = replace_block(text, "drawn", drawn)
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duira.datasheet")
    parser.add_argument("--run", default="build/signoff/duira", help="folder of the whole sign-off run")
    parser.add_argument("--margins", default="build/margins", help="folder of make margins")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--label", default="signoff run signoff/duira.toml in make test",
                        help="words that name the run in the datasheet")
    args = parser.parse_args(argv)
    try:
        text = document(".", args.run, args.margins, args.out, args.label)
        with open(os.path.join(args.out, "datasheet.rst"), "w") as handle:
            handle.write(text + "\n")
        update_readme(".", args.run, args.label)
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
