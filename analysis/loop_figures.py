"""Ratio error of both relaxation loops running freely, from one run of the loops bench."""

import os
import sys

import numpy as np

from analysis.edges import FULL_SCALE
from simulation.waveforms import WaveformError, crossings, read_table

IREF = 32e-9
LEAST_PERIODS = 3

# the loops start within 331 us at ss_cold; at ff_hot their turning points pull each other by
# about 1 % from period to period, so the mean is taken over every whole period after settling
SETTLED = 350e-6


def settled_period(time, value, level, name):
    """Mean period of the rising edges after the thresholds have settled."""
    edges = crossings(time, value, level)
    edges = edges[edges >= SETTLED]
    if len(edges) < LEAST_PERIODS + 1:
        raise WaveformError(f"{name} has fewer than {LEAST_PERIODS} periods after {SETTLED * 1e6:g} us")
    return float((edges[-1] - edges[0]) / (len(edges) - 1)), len(edges) - 1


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
