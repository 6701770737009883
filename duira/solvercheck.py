# ----------------------------------------------------------------
# solvercheck.py  cycle figures of the bench against a reference
# ----------------------------------------------------------------

import argparse
import os
import re
import sys

from duira.wrdata import MeasurementError

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")

# largest allowed difference of each figure
TOLERANCE = {
    "settle_lsb": 0.01,   # LSB
    "charge_pct": 0.01,   # % of the cathodic charge
    "fs_ua": 0.01,        # % of full scale
}


def figures(path):
    """Figures of one post.log, each as a list of its values."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    found.setdefault(match[1], []).append(float(match[2]))
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    for name in TOLERANCE:
        if name not in found:
            raise MeasurementError(f"{path}: no {name}")
    return found


def differences(bench, reference):
    """Largest difference of each figure, fs_ua in % of the reference."""
    result = {}
    for name in TOLERANCE:
        pairs = list(zip(bench[name], reference[name]))
        if len(pairs) != len(reference[name]) or len(bench[name]) != len(reference[name]):
            raise MeasurementError(f"{name}: {len(bench[name])} values against {len(reference[name])}")
        if name == "fs_ua":
            result[name] = max(abs(a - b) / abs(b) * 100 for a, b in pairs)
        else:
            result[name] = max(abs(a - b) for a, b in pairs)
    return result


def runs(out):
    """Pairs of post.log paths by run name: bench and reference."""
    pairs = {}
    for part in ("nominal", "samples"):
        folder = os.path.join(out, part, "spec", "cycle")
        for name in sorted(os.listdir(folder)):
            pairs[name] = (os.path.join(folder, name, "post.log"),
                           os.path.join(out, "reference", name, "post.log"))
    if not pairs:
        raise MeasurementError(f"{out}: no runs")
    return pairs


def main():
    parser = argparse.ArgumentParser(description="cycle bench against its reference runs")
    parser.add_argument("out")
    parser.add_argument("--corner", default="slow")
    args = parser.parse_args()

    try:
        pairs = runs(args.out)
        print(f"{'run':<16} {'settle (LSB)':>25} {'charge (%)':>23} {'full scale (uA)':>31}")
        worst = dict.fromkeys(TOLERANCE, 0.0)
        for name, (bench_log, reference_log) in sorted(pairs.items(), key=lambda item: _order(item[0])):
            bench, reference = figures(bench_log), figures(reference_log)
            for figure, value in differences(bench, reference).items():
                worst[figure] = max(worst[figure], value)
            fs = " ".join(f"{a:.3f}/{b:.3f}" for a, b in zip(bench["fs_ua"], reference["fs_ua"]))
            print(f"{name:<16} {bench['settle_lsb'][0]:>12.5f} {reference['settle_lsb'][0]:>12.5f}"
                  f" {bench['charge_pct'][0]:>11.5f} {reference['charge_pct'][0]:>11.5f} {fs:>31}")
    except MeasurementError as error:
        print(f"solver check failed: {error}", file=sys.stderr)
        return 1

    failed = False
    for figure, value in worst.items():
        verdict = "within" if value <= TOLERANCE[figure] else "OUTSIDE"
        failed |= value > TOLERANCE[figure]
        print(f"{figure}: largest difference {value:.5f}, {verdict} {TOLERANCE[figure]}")
    return 1 if failed else 0


def _order(name):
    match = re.search(r"_sample_(\d+)$", name)
    return int(match[1]) if match else 0


if __name__ == "__main__":
    sys.exit(main())
