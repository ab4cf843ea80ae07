"""Figures of one run of the convert bench, printed as 'name = number' lines."""

import os
import sys

import numpy as np

from analysis.edges import conversion, extremes
from simulation.waveforms import WaveformError, read_table

SIGNALS = ["cmp_i", "cmp_r", "park_i", "valid", "rst_n", "ovf",
           "code0", "code1", "code2", "code3", "code4",
           "ramp_i", "ramp_r", "tail_i", "tail_r"]
IREF = 32e-9


def figures(table, vdd, iin, iref=IREF):
    result = conversion(table, vdd, iin, iref)
    lines = {
        "code": result.code,
        "ideal_code": result.ideal,
        "ovf": result.ovf,
        "timeout": result.timeout,
        "error_lsb": result.error_lsb,
        "abs_error_lsb": result.abs_error_lsb,
        "t_r_us": result.t_r * 1e6,
        "t_ref_us": result.t_ref * 1e6,
        "rate_sps": result.rate_sps,
        "t_conv_us": result.t_conv * 1e6,
    }
    if result.ratio_error_lsb is not None:
        lines["ratio_error_lsb"] = result.ratio_error_lsb
    if result.count_edges is not None:
        lines["count_edges"] = result.count_edges

    # ramp extremes over the window, with the input pair's tail at that moment
    start = result.t_start if result.t_start is not None else table["time"][0]
    stop = result.t_stop if result.t_stop is not None else table["time"][-1]
    for loop in ("i", "r"):
        high, t_high, low, _ = extremes(table, f"ramp_{loop}", start, stop)
        tail = float(np.interp(t_high, table["time"], table[f"tail_{loop}"]))
        lines[f"ramp_{loop}_max_v"] = high
        lines[f"ramp_{loop}_min_v"] = low
        lines[f"tail_{loop}_vsd_mv"] = (vdd - tail) * 1e3
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "convert.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        iin = float(os.environ["SIGNOFF_IIN"])
    except (KeyError, ValueError) as error:
        print(f"convert_figures: SIGNOFF_VDD and SIGNOFF_IIN must be numbers: {error}", file=sys.stderr)
        return 2
    try:
        table = read_table(path, SIGNALS)
        lines = figures(table, vdd, iin)
    except WaveformError as error:
        print(f"convert_figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
