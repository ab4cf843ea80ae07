import csv
import json
import os
import sys

import numpy as np

from model import blocks as block_runs
from model import converter, linearity, mismatch, mismatch_records, sweep, transistor_period

COMPARED_INPUT = 16e-9

# the corners of the row model_yield in signoff/maznanocount.toml; make model-yield records the
# others with the same draws
YIELD_CORNERS = ("ff_hot",)


def write_sweep(path, inputs, codes, ovf, counts, errors):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["iin_a", "code", "ovf", "count", "word_error"])
        for row in zip(inputs, codes, ovf, counts, errors):
            writer.writerow([f"{row[0]:.4e}", int(row[1]), int(row[2]), f"{row[3]:.6f}", int(row[4])])


def start_levels(params, current):
    """The three thresholds of the block runs at one input current."""
    thresholds = params["thresholds"]
    return {name: float(np.interp(current, thresholds["iin_a"], thresholds[name]))
            for name in ("vth_lo_v", "vth_hi_r_v", "vth_hi_i_v")}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    params = block_runs.plain(block_runs.run(folder))
    with open(os.path.join(folder, "model_params.json"), "w") as file:
        json.dump(params, file, indent=1)
    blocks = converter.Blocks(params)

    codes, ovf, counts = sweep.sweep(blocks)
    errors = sweep.word_errors(blocks, sweep.INPUTS, codes, ovf)
    write_sweep(os.path.join(folder, "model_sweep.csv"), sweep.INPUTS, codes, ovf, counts, errors)
    # fixed decimals, because an exact transfer gives rounding residue of 1e-15
    for name, value in sweep.figures(sweep.INPUTS, codes, ovf, blocks.iref).items():
        print(f"{name} = {value:.4f}")
    print(f"max_word_error_lsb = {abs(errors).max():.6g}")
    print(f"max_ratio_error_lsb = {sweep.max_ratio_error(blocks):.6g}")

    # the loops start from the thresholds of the block runs at 16 nA, because an operating point of
    # the whole converter with its loops closed fell back to a transient one at ss_cold
    measured = transistor_period.run(folder, start_levels(params, transistor_period.IIN))
    _, inner = converter.loops(blocks, COMPARED_INPUT)
    transistor = measured["input_period_s"]
    print(f"model_period_us = {inner.period_s * 1e6:.6g}")
    print(f"transistor_period_us = {transistor * 1e6:.6g}")
    print(f"period_error_pct = {100 * abs(inner.period_s - transistor) / transistor:.6g}")

    if blocks.corner in YIELD_CORNERS:
        print_yield(blocks)
    return 0


def print_yield(blocks, record=mismatch_records.COMPARATOR_RECORD, draws=mismatch.DRAWS):
    """The share of mismatch draws whose words all stay within 1 LSB, with the delay sigma from
    the comparator record at this corner. Without a whole record the yield is not printed, and
    stderr says why, so that its row alone fails."""
    try:
        given = mismatch.sigmas(blocks.corner, record)
    except mismatch_records.RecordError as error:
        print(f"model bench: no yield_pct at {blocks.corner}, since the comparator record is not "
              f"whole: {error}", file=sys.stderr)
        return
    figures = mismatch.corner_yield(blocks, given, draws)
    print(f"delay_diff_sigma_us = {given.delay_difference_s * 1e6:.6g}")
    print(f"yield_pct = {100 * figures['word']:.6g}")
    print(f"yield_dnl_pct = {100 * figures['dnl']:.6g}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (converter.ParameterError, linearity.SweepError, block_runs.SimulationError,
            block_runs.FigureError, KeyError, ValueError, OSError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
