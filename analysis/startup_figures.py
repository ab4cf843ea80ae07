"""Start-up time of both relaxation loops, from the two runs of the startup bench."""

import os
import sys

from analysis.edges import steady_start
from simulation.waveforms import WaveformError, crossings, read_table

RUNS = ("startup_low.dat", "startup_high.dat")
FULL_RUN = 1.1e-3 * (1 - 1e-6)


def start_time(table, vdd):
    """Latest time at which a loop of this run settles, or None if one never does."""
    starts = []
    for signal in ("cmp_i", "cmp_r"):
        start = steady_start(crossings(table["time"], table[signal], vdd / 2))
        if start is None:
            return None
        starts.append(start)
    return max(starts)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst = 0.0
    for name in RUNS:
        table = read_table(os.path.join(folder, name), ["cmp_i", "cmp_r"])
        start = start_time(table, vdd)
        if start is None:
            end = float(table["time"][-1])
            print(f"startup_figures: a loop of {name} is not steady by the end of the run",
                  file=sys.stderr)
            # a short run is taken again to its full length by the deck when its loops have not
            # settled, so only the full run's length is a lower bound on the start
            if end < FULL_RUN:
                return 1
            start = end
        worst = max(worst, start)
        print(f"start_{name.split('_')[1].split('.')[0]}_us = {start * 1e6:.6g}")
    print(f"start_us = {worst * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveformError, KeyError, ValueError) as error:
        print(f"startup_figures: {error}", file=sys.stderr)
        sys.exit(1)
