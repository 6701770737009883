# ----------------------------------------------------------------
# spread.py  spread of the charge figure over mismatch samples
# ----------------------------------------------------------------
# Reads the post.log of each sample folder that `signoff sim ...
# --samples N` leaves (CORNER_sample_K) and prints the count, mean,
# sigma and worst sample of charge_pct. Every sample folder must give
# one value: a missing or unparsed figure stops the summary.

import argparse
import math
import os
import re
import sys

from duira.wrdata import MeasurementError

SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<index>\d+)$")
FIGURE = re.compile(r"^charge_pct = (\S+)\s*$", re.MULTILINE)


def sample_values(folder, corner):
    """charge_pct of every sample folder of the corner, in sample order."""
    found = {}
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if not match or match["corner"] != corner:
            continue
        path = os.path.join(folder, name, "post.log")
        try:
            with open(path) as handle:
                values = FIGURE.findall(handle.read())
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
        if len(values) != 1:
            raise MeasurementError(f"{path}: expected one charge_pct, found {len(values)}")
        try:
            found[int(match["index"])] = float(values[0])
        except ValueError as error:
            raise MeasurementError(f"{path}: charge_pct is not a number") from error
    if not found:
        raise MeasurementError(f"no sample folders of corner {corner} in {folder}")
    return [found[index] for index in sorted(found)]


def summary(values):
    """Count, mean, sample sigma (n - 1) and the sample of largest magnitude."""
    if len(values) < 2:
        raise MeasurementError("a sigma needs at least two samples")
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    worst = max(values, key=abs)
    return {"count": count, "mean": mean, "sigma": sigma, "worst": worst}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m duira.spread")
    parser.add_argument("folder", help="the cycle bench's spec folder, holding CORNER_sample_K")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        result = summary(sample_values(args.folder, args.corner))
    except MeasurementError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"samples = {result['count']}")
    print(f"charge_mean_pct = {result['mean']:.4f}")
    print(f"charge_sigma_pct = {result['sigma']:.4f}")
    print(f"charge_3sigma_pct = {abs(result['mean']) + 3 * result['sigma']:.4f}")
    print(f"charge_worst_pct = {result['worst']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
