"""Figures of one run of the comparator bench, printed as 'name = number' lines."""

import os
import re
import sys

import numpy as np

from simulation.waveforms import WaveformError, crossings, read_table

LOOPS = ("i", "r")
THRESHOLDS = ("vth_lo", "vth_hi_i", "vth_hi_r")
SETTLE = 60e-6
SLOPE_SPAN = 2e-6
SLOPE_GAP = 0.1e-6
STEP_BEFORE = 0.3e-6
STEP_AFTER = 0.3e-6

# nominal mim density of the kit, used only to turn a threshold step into an estimate of charge
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_EDGE_F_PER_UM = 40e-18
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def decoupling(path=os.path.join(ROOT, "spice", "tripgen.spice")):
    """Nominal mim capacitance on each threshold net of tripgen, in farads."""
    totals = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error
    pattern = re.compile(r"^x\w+\s+(\S+)\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", re.IGNORECASE)
    for line in lines:
        match = pattern.match(line)
        if match:
            net, width, length = match.group(1), float(match.group(2)), float(match.group(3))
            capacitance = MIM_AREA_F_PER_UM2 * width * length + MIM_EDGE_F_PER_UM * 2 * (width + length)
            totals[net] = totals.get(net, 0.0) + capacitance
    missing = [net for net in THRESHOLDS if net not in totals]
    if missing:
        raise WaveformError(f"{path}: no decoupling on {', '.join(missing)}")
    return totals


def value_at(table, name, time):
    return float(np.interp(time, table["time"], table[name]))


def edges(table, signal, vdd, after=0.0):
    """Rising and falling output edges after a time."""
    rising = crossings(table["time"], table[signal], vdd / 2, rising=True)
    falling = crossings(table["time"], table[signal], vdd / 2, rising=False)
    return rising[rising > after], falling[falling > after]


def delay(table, loop, edge, upper):
    """Loop delay at one turning point: the overshoot past the selected threshold over the slope before it."""
    threshold = f"vth_hi_{loop}" if upper else "vth_lo"
    ramp = f"ramp_{loop}"
    before = edge - SLOPE_GAP
    slope = (value_at(table, ramp, before) - value_at(table, ramp, before - SLOPE_SPAN)) / SLOPE_SPAN
    if slope == 0 or (slope > 0) != upper:
        raise WaveformError(f"ramp_{loop} does not move toward its threshold before the edge at {edge:.6g} s")
    overshoot = value_at(table, ramp, edge) - value_at(table, threshold, before)
    return overshoot / slope


def loop_delays(table, loop, vdd):
    rising, falling = edges(table, f"cmp_{loop}", vdd, SETTLE)
    if len(rising) < 1 or len(falling) < 1:
        raise WaveformError(f"cmp_{loop} has no rising and falling edge after {SETTLE * 1e6:g} us")
    if len(rising) < 2:
        raise WaveformError(f"cmp_{loop} has no whole period after {SETTLE * 1e6:g} us")
    up = delay(table, loop, rising[-1], upper=True)
    down = delay(table, loop, falling[-1], upper=False)
    return up, down, rising[-1] - rising[-2]


def step(table, name, edge):
    return value_at(table, name, edge + STEP_AFTER) - value_at(table, name, edge - STEP_BEFORE)


def threshold_steps(table, vdd):
    """Largest step of a threshold that the other comparator uses at one comparator's output edge, its
    own largest step, and each loop's net charge a period."""
    largest = own = 0.0
    charges = {}
    capacitance = decoupling()
    for loop, other in (("i", "r"), ("r", "i")):
        rising, falling = edges(table, f"cmp_{loop}", vdd, SETTLE)
        for edge in np.concatenate([rising, falling]):
            for name in ("vth_lo", f"vth_hi_{other}"):
                largest = max(largest, abs(step(table, name, edge)))
            own = max(own, abs(step(table, f"vth_hi_{loop}", edge)))
        if len(rising) < 2:
            raise WaveformError(f"cmp_{loop} has no whole period after {SETTLE * 1e6:g} us")
        start, stop = rising[-2], rising[-1]
        period_edges = [edge for edge in np.concatenate([rising, falling]) if start <= edge < stop]
        for name in ("vth_lo", f"vth_hi_{loop}"):
            moved = sum(step(table, name, edge) for edge in period_edges)
            charges[f"charge_{name}_{loop}_fc"] = moved * capacitance[name] * 1e15
    return largest, own, charges


def overlap(table, loop, vdd):
    """Longest time in which a switch of each select pair has its gate on, in seconds."""
    level = vdd / 2
    time = table["time"]

    # each gate's margin past mid-supply, positive while its switch conducts, so that the
    # overlap is timed by interpolated crossings and not by the simulator's time steps
    upper = np.maximum(table[f"enable_hi_{loop}"] - level, level - table[f"hi_off_{loop}"])
    lower = np.maximum(table[f"cmp_{loop}"] - level, level - table[f"lo_off_{loop}"])
    both = np.minimum(upper, lower)

    starts = list(crossings(time, both, 0.0, rising=True))
    stops = list(crossings(time, both, 0.0, rising=False))
    if both[0] > 0:
        starts.insert(0, time[0])
    if both[-1] > 0:
        stops.append(time[-1])
    return max((stop - start for start, stop in zip(starts, stops)), default=0.0)


def crossing(table, vdd, upper):
    """Output edges of one slow crossing of the input comparator, and how far past its threshold the
    ramp stood at the first edge (offset and overshoot together), in volts."""
    rising, falling = edges(table, "cmp_i", vdd)
    count = len(rising) + len(falling)
    first = rising if upper else falling
    if len(first) == 0:
        return count, None
    threshold = "vth_hi_i" if upper else "vth_lo"
    past = value_at(table, "ramp_i", first[0]) - value_at(table, threshold, first[0] - SLOPE_GAP)
    return count, past if upper else -past


def figures(loops, lower, upper, vdd):
    lines = {}
    delays = {}
    for loop in LOOPS:
        up, down, period = loop_delays(loops, loop, vdd)
        delays[loop] = 0.5 * (up + down)
        lines[f"tau_up_{loop}_us"] = up * 1e6
        lines[f"tau_down_{loop}_us"] = down * 1e6
        lines[f"tau_{loop}_us"] = delays[loop] * 1e6
        lines[f"period_{loop}_us"] = period * 1e6
    lines["tau_us"] = 0.5 * (delays["i"] + delays["r"]) * 1e6

    largest, own, charges = threshold_steps(loops, vdd)
    lines["threshold_step_mv"] = largest * 1e3
    lines["own_step_mv"] = own * 1e3
    lines.update(charges)
    lines["charge_fc"] = max(abs(value) for value in charges.values())
    lines["overlap_ns"] = max(overlap(loops, loop, vdd) for loop in LOOPS) * 1e9

    counts = []
    for name, table, is_upper in (("lo", lower, False), ("hi", upper, True)):
        count, past = crossing(table, vdd, is_upper)
        counts.append(count)
        lines[f"slow_edges_{name}"] = count
        if past is not None:
            lines[f"slow_trip_{name}_mv"] = past * 1e3
    lines["edge_count_error"] = max(abs(count - 1) for count in counts)
    return lines


LOOP_COLUMNS = ["ramp_i", "ramp_r", "cmp_i", "cmp_r", *THRESHOLDS, "enable_hi_i", "hi_off_i", "lo_off_i",
                "enable_hi_r", "hi_off_r", "lo_off_r"]
CROSSING_COLUMNS = ["ramp_i", "cmp_i", "vth_lo", "vth_hi_i"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"comparator_figures: SIGNOFF_VDD must be a number: {error}", file=sys.stderr)
        return 2
    try:
        loops = read_table(os.path.join(folder, "comparator_loops.dat"), LOOP_COLUMNS)
        lower = read_table(os.path.join(folder, "comparator_lower.dat"), CROSSING_COLUMNS)
        upper = read_table(os.path.join(folder, "comparator_upper.dat"), CROSSING_COLUMNS)
        lines = figures(loops, lower, upper, vdd)
    except WaveformError as error:
        print(f"comparator_figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
