# ----------------------------------------------------------------
# plot.py  plot of one full-scale cycle
# ----------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from duira.post import CYCLE_COLUMNS
from duira.wrdata import MeasurementError, read


def cycle(folder, output, title):
    time, trace = read(os.path.join(folder, "cycle.txt"), CYCLE_COLUMNS)
    figure, (current, logic) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), height_ratios=[3, 1])
    current.plot(time * 1e6, trace["ielec"] * 1e6, label="ELEC")
    current.plot(time * 1e6, (trace["ielec"] + trace["imid"]) * 1e6, "--", label="drive")
    current.set_ylabel("current (uA)")
    current.set_title(title)
    current.legend(loc="upper left")
    current.grid(True, alpha=0.3)
    logic.plot(time * 1e6, trace["short"], label="SHORT")
    logic.plot(time * 1e6, trace["msb"], label="C6")
    logic.plot(time * 1e6, trace["en"], ":", label="EN")
    logic.set_xlabel("time (us)")
    logic.set_ylabel("V")
    logic.legend(loc="center right", ncol=3, fontsize="small")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duira.plot")
    parser.add_argument("folder", help="run folder that holds cycle.txt")
    parser.add_argument("output")
    parser.add_argument("--title", default="Full-scale cycle, extracted core, tt")
    args = parser.parse_args(argv)
    try:
        cycle(args.folder, args.output, args.title)
    except MeasurementError as error:
        print(f"plot failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
