import csv
import json
import os
import sys

from model import blocks as block_runs
from model import converter, sweep, transistor_period

COMPARED_INPUT = 16e-9


def write_sweep(path, inputs, codes, ovf, counts, errors):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["iin_a", "code", "ovf", "count", "word_error"])
        for row in zip(inputs, codes, ovf, counts, errors):
            writer.writerow([f"{row[0]:.4e}", int(row[1]), int(row[2]), f"{row[3]:.6f}", int(row[4])])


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
    for name, value in sweep.figures(sweep.INPUTS, codes, ovf).items():
        print(f"{name} = {value:.4f}")
    print(f"max_word_error_lsb = {abs(errors).max():.6g}")

    measured = transistor_period.run(folder)
    _, inner = converter.loops(blocks, COMPARED_INPUT)
    transistor = measured["input_period_s"]
    print(f"model_period_us = {inner.period_s * 1e6:.6g}")
    print(f"transistor_period_us = {transistor * 1e6:.6g}")
    print(f"period_error_pct = {100 * abs(inner.period_s - transistor) / transistor:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (converter.ParameterError, block_runs.SimulationError, block_runs.FigureError, KeyError,
            ValueError, OSError, RuntimeError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
