"""Reference period before and after the input step of the window bench."""

import os
import sys

from simulation.waveforms import WaveformError, crossings, read_table

BEFORE = 200e-6
SETTLE = 100e-6
LEAST_PERIODS = 3


def mean_period(edges, start, stop, name):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < LEAST_PERIODS + 1:
        raise WaveformError(f"{len(inside)} cmp_r edges {name}, fewer than {LEAST_PERIODS + 1}")
    return float((inside[-1] - inside[0]) / (len(inside) - 1))


def figures(table, vdd):
    time = table["time"]
    level = table["level"]
    middle = 0.5 * (level[0] + level[-1])
    steps = crossings(time, level, middle, rising=level[-1] > level[0])
    if len(steps) != 1 or level[-1] == level[0]:
        raise WaveformError("the input level does not step exactly once")
    t_step = float(steps[0])
    if t_step - BEFORE < time[0] or t_step + SETTLE >= time[-1]:
        raise WaveformError("the step leaves no room for a window on either side")

    edges = crossings(time, table["cmp_r"], vdd / 2)
    before = mean_period(edges, t_step - BEFORE, t_step, "before the step")
    after = mean_period(edges, t_step + SETTLE, time[-1], "after the step")
    return {
        "t_r_low_us": before * 1e6,
        "t_r_high_us": after * 1e6,
        "t_r_shift_pct": 100 * abs(after / before - 1),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "window.dat")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"window_figures: SIGNOFF_VDD must be a number: {error}", file=sys.stderr)
        return 2
    try:
        lines = figures(read_table(path, ["cmp_r", "level"]), vdd)
    except WaveformError as error:
        print(f"window_figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
