"""Input and reference periods of the free-running loops at 16 nA, extracted core, at one corner."""

import os

import numpy as np

from model import block_decks
from model.block_figures import FigureError, periods_within, settled_period
from simulation.waveforms import crossings, read_table

IIN = 16e-9
IREF = 32e-9

# the first input period after the start is left out, and three are averaged
SKIPPED = 1
COUNTED = 3

# both ramps start this far below their upper thresholds, so the first edges come within microseconds
START_MARGIN = 10e-3

# ramp capacitance for the length of the run only, above the extracted 3.53 pF at typical and 3.88 pF
# at ss_cold so that every corner gets its periods; the delays add about 2 us a period
CAPACITANCE_BOUND = 4.2e-12
DELAY_BOUND = 3e-6


def run_length(vth_lo, vth_hi_i):
    period = 2 * CAPACITANCE_BOUND * (vth_hi_i - vth_lo) / IIN + DELAY_BOUND
    return (SKIPPED + COUNTED + 0.6) * period


def figures(table, vdd):
    """Mean input period after settling, and the mean reference period from then to the end."""
    level = vdd / 2
    input_edges = crossings(table["time"], table["cmp_i"], level)
    reference_edges = crossings(table["time"], table["cmp_r"], level)
    period_i, count_i = settled_period(input_edges, SKIPPED, COUNTED)
    counted = np.diff(input_edges)[SKIPPED:]
    period_r, count_r = periods_within(reference_edges, input_edges[SKIPPED], table["time"][-1])
    if count_r < 2 * COUNTED:
        raise FigureError(f"{count_r} reference periods beside {count_i} input periods")
    return {"input_period_s": period_i, "reference_period_s": period_r,
            "input_periods": count_i, "reference_periods": count_r,
            "input_period_spread_s": float(np.max(counted) - np.min(counted))}


def run(folder, levels):
    """The loops deck at the corner that signoff sets, as a dict of its periods, started from the
    thresholds vth_lo_v, vth_hi_r_v and vth_hi_i_v that the block runs found at 16 nA."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    params = {"iin": IIN, "iref": IREF,
              "start_i": levels["vth_hi_i_v"] - START_MARGIN,
              "start_r": levels["vth_hi_r_v"] - START_MARGIN,
              "tstop": run_length(levels["vth_lo_v"], levels["vth_hi_i_v"])}
    loops = block_decks.run("loops.sp", os.path.join(folder, "loops"), header, netlist, params)
    table = read_table(os.path.join(loops.folder, "loops.dat"), ["cmp_i", "cmp_r"])
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd,
              "temp": float(os.environ["SIGNOFF_TEMP"]), "iin_a": IIN, "iref_a": IREF}
    result.update(figures(table, vdd))
    result["netlist"] = {"core": "extracted" if block_decks.core_is_extracted(netlist) else "schematic",
                         "steer": "schematic", "bias": "schematic"}
    result["cpu_s"] = {"loops": loops.cpu_s}
    return result
