# ----------------------------------------------------------------
# inl_split.py  inl bench's INL split into X side and Z copy
# ----------------------------------------------------------------

import argparse
import os

import numpy as np

from duira import measure, post
from duira.wrdata import read

LEVELS = ("0.5 V", "VDD/2", "VDD - 0.5 V")


def split(folder, tstep):
    codes = np.arange(1, 128)
    results = []
    for level in range(3):
        time, trace = read(os.path.join(folder, f"inl_{level}"), ["iz", "irx", "velec", "code"])
        steps = post.staircase(time, trace, tstep, codes)
        results.append({
            "iz": steps["iz"],
            "irx": steps["irx"],
            "inl_z": measure.inl_endpoint(codes, steps["iz"]),
            "inl_x": measure.inl_endpoint(codes, steps["irx"]),
            "lsb": (steps["iz"][-1] - steps["iz"][0]) / (codes[-1] - codes[0]),
        })
    return codes, results


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the inl bench at one corner")
    parser.add_argument("--tstep", type=float, default=1.5e-6)
    parser.add_argument("--codes", default="1,64,96,103,110,120,127")
    args = parser.parse_args(argv)
    codes, results = split(args.folder, args.tstep)
    shown = [int(code) for code in args.codes.split(",")]

    for level, result in zip(LEVELS, results):
        worst = np.argmax(np.abs(result["inl_z"]))
        print(f"ELEC at {level}: INL {result['inl_z'][worst]:+.4f} LSB at code {codes[worst]}, "
              f"X-side INL {result['inl_x'].min():+.4f} to {result['inl_x'].max():+.4f} LSB, "
              f"LSB {result['lsb'] * 1e6:.4f} uA")
        print("  code   Iz (uA)  Iz - Irx (nA)  INL (LSB)  X-side INL (LSB)")
        for code in shown:
            index = code - 1
            print(f"  {code:4d} {result['iz'][index] * 1e6:9.3f} {(result['iz'][index] - result['irx'][index]) * 1e9:14.1f}"
                  f" {result['inl_z'][index]:10.4f} {result['inl_x'][index]:17.4f}")


if __name__ == "__main__":
    main()
