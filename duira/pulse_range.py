# ----------------------------------------------------------------
# pulse_range.py  table of the pulse range runs
# ----------------------------------------------------------------

import argparse
import os
import re
import sys

from duira.wrdata import MeasurementError

CORNERS = ("tt", "slow", "fast")
RUN = re.compile(r"^w(\d+)_g(\d+)_(cathodic|anodic)-(\w+)$")


def figures(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
    return values


def runs(folder):
    """Figures of every run folder NAME-CORNER under folder, sorted by width, order and corner."""
    found = []
    for entry in os.listdir(folder):
        match = RUN.match(entry)
        if not match:
            continue
        width, gap, order, corner = int(match.group(1)), int(match.group(2)), match.group(3), match.group(4)
        log = os.path.join(folder, entry, "spec", "pulse", corner, "post.log")
        if not os.path.exists(log):
            raise MeasurementError(f"{entry} has no post.log, so the run failed or never ran")
        values = figures(log)
        if "charge_pct" not in values:
            raise MeasurementError(f"{entry} printed no charge")
        rank = CORNERS.index(corner) if corner in CORNERS else len(CORNERS)
        found.append(((width, gap, order != "cathodic", rank), width, gap, order, corner, values))
    if not found:
        raise MeasurementError(f"no runs under {folder}")
    return [run[1:] for run in sorted(found)]


def simple_table(header, rows):
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def table(folder):
    """Figures of each run, and the electrode's window where a run measured it."""
    figures = [["Width", "Gap", "First", "Corner", "Charge (%)", "Anodic, cathodic (uA)", "Settling (us)",
                "ELEC low, high (V)", "Headroom (V)"]]
    windows = [["Width", "First", "Corner", "Step (mV)", "Ramp (uV/LSB-cycle)", "Window (LSB-cycles)"]]
    for width, gap, order, corner, values in runs(folder):
        figures.append([
            str(width), str(gap), order, corner,
            f"{values['charge_pct'][0]:+.2f}",
            f"{values['fs_ua'][0]:.1f}, {values['fs_ua'][1]:.1f}",
            f"{max(values['settle_us']):.2f}",
            f"{values['elec_min_v'][0]:.3f}, {values['elec_max_v'][0]:.3f}",
            f"{values['headroom_v'][0]:+.3f}",
        ])
        if "window_lsb_cycles" in values:
            windows.append([
                str(width), order, corner,
                f"{values['elec_step_mv'][0]:.1f}",
                f"{values['elec_ramp_uv_per_lsb_cycle'][0]:.2f}",
                f"{values['window_lsb_cycles'][0]:.0f}",
            ])
    lines = simple_table(figures[0], figures[1:])
    if len(windows) > 1:
        lines += [""] + simple_table(windows[0], windows[1:])
    near = near_window(folder)
    if near:
        lines += [""] + simple_table(["Width", "First", "Corner", "Headroom (mV)", "Window (LSB-cycles)"], near)
    return "\n".join(lines) + "\n"


def near_window(folder, amp=63):
    """The window read from runs that end just inside or outside it.

    Each run whose headroom is within 20 mV adds its headroom over the ramp
    of the widest run of the same order and corner to its own width times
    amp, so the edge glitches on ELEC count, which the ramp's line leaves
    out.
    """
    found = runs(folder)
    ramps = {}
    for width, gap, order, corner, values in found:
        if "elec_ramp_uv_per_lsb_cycle" in values:
            ramps[(order, corner)] = values["elec_ramp_uv_per_lsb_cycle"][0] * 1e-6
    rows = []
    for width, gap, order, corner, values in found:
        headroom = values["headroom_v"][0]
        if abs(headroom) < 0.02 and (order, corner) in ramps:
            rows.append([str(width), order, corner, f"{headroom * 1e3:+.1f}",
                         f"{width * amp + headroom / ramps[(order, corner)]:.0f}"])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duira.pulse_range")
    parser.add_argument("folder", help="folder of the run folders, as make pulse-range leaves it")
    args = parser.parse_args(argv)
    try:
        sys.stdout.write(table(args.folder))
    except MeasurementError as error:
        print(f"pulse range: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
