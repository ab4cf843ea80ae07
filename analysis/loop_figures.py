"""Ratio error of both relaxation loops running freely, from one run of the loops bench."""

import os
import sys

import numpy as np

from analysis.edges import FULL_SCALE, WaveformError, crossings, read_table, steady_start

IREF = 32e-9
LEAST_PERIODS = 3


def settled_period(time, value, level, name):
    """Mean period of the rising edges from the point where the loop runs steadily."""
    edges = crossings(time, value, level)
    start = steady_start(edges, settled=LEAST_PERIODS)
    if start is None:
        raise WaveformError(f"{name} has fewer than {LEAST_PERIODS} steady periods")
    steady = edges[edges >= start]
    return float((steady[-1] - steady[0]) / (len(steady) - 1)), len(steady) - 1


def figures(table, vdd, iin, iref=IREF):
    level = vdd / 2
    t_i, count_i = settled_period(table["time"], table["cmp_i"], level, "cmp_i")
    t_r, count_r = settled_period(table["time"], table["cmp_r"], level, "cmp_r")
    error = FULL_SCALE * t_r / t_i - FULL_SCALE * iin / iref
    return {
        "t_i_us": t_i * 1e6,
        "t_r_us": t_r * 1e6,
        "periods_i": count_i,
        "periods_r": count_r,
        "ratio_error_lsb": error,
        "abs_ratio_error_lsb": abs(error),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loops.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        iin = float(os.environ["SIGNOFF_IIN"])
    except (KeyError, ValueError) as error:
        print(f"loop_figures: SIGNOFF_VDD and SIGNOFF_IIN must be numbers: {error}", file=sys.stderr)
        return 2
    try:
        lines = figures(read_table(path, ["cmp_i", "cmp_r"]), vdd, iin)
    except WaveformError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
