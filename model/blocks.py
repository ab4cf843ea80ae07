"""Parameters of the behavioural model from block runs on the extracted core at one corner."""

import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import block_decks
from model.block_figures import (FigureError, capacitance, crossing_delay, gain, noise_figures,
                                 read_columns)
from simulation.ngspice import ROOT, SimulationError

MAX_STEP = 50e-9
IREF = 32e-9
WORKERS = 2

# pin current of the input cell while the comparators and ramps are measured
IIN = 16e-9

SLOPE_CURRENTS = (0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 32e-9, 40e-9)
CAPACITANCE_STEP = 32e-9
CAPACITANCE_HALF = 2e-6
RAMP_HELD = 2e-6

# a crossing run must start with the thresholds of the thresholds run
THRESHOLD_AGREEMENT = 0.5e-3

# noise slower than about one conversion window only moves the trip point, which every edge of a
# period shares, so the integral starts at 1 kHz
NOISE_LOW_HZ = 1e3


def trim_code():
    with open(os.path.join(ROOT, "benches", "trim_code.inc")) as handle:
        found = re.findall(r"^\.param trim=(\d+)\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise FigureError("benches/trim_code.inc does not set trim exactly once")
    return int(found[0])


def start_margin(slope, window):
    """How far inside the window a crossing run starts, so the comparator settles on the ramp first."""
    return min(max(slope * 5e-6, 15e-3), 0.6 * window)


class Blocks:
    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.cpu = {}

    def deck(self, template, name, params=None):
        result = block_decks.run(template, os.path.join(self.folder, name), self.header,
                                 self.netlist, params)
        self.cpu[name] = result.cpu_s
        return result

    def sweep(self, folder, name, columns):
        """One quantity against input current, from its 1 nA and 0.1 nA sweeps, rising in current."""
        parts = [read_columns(os.path.join(folder, f"{name}{part}.dat"), columns) for part in ("", "_fine")]
        table = {key: np.concatenate([part[key] for part in parts]) for key in parts[0]}
        table["scale"] = np.round(table["scale"], 15)
        _, first = np.unique(table["scale"], return_index=True)
        return {key: value[first] for key, value in table.items()}

    def thresholds(self):
        run = self.deck("thresholds.sp", "thresholds")
        names = ["vth_lo", "vth_hi_r", "vth_hi_i", "cmp_i", "cmp_r"]
        low, high = self.sweep(run.folder, "low", names), self.sweep(run.folder, "high", names)
        if not np.array_equal(low["scale"], high["scale"]):
            raise FigureError("the two threshold sweeps ran at different input currents")
        half = self.vdd / 2
        if np.any(low["cmp_i"] > half) or np.any(low["cmp_r"] > half):
            raise FigureError("a comparator is high with its ramp held below the window")
        if np.any(high["cmp_i"] < half) or np.any(high["cmp_r"] < half):
            raise FigureError("a comparator is low with its ramp held above the window")

        # each comparator spends about half of every period in each state
        figures = {"iin_a": low["scale"]}
        for name in ["vth_lo", "vth_hi_r", "vth_hi_i"]:
            figures[f"{name}_v"] = 0.5 * (low[name] + high[name])
        figures["state_shift_v"] = float(np.max(np.abs(low["vth_hi_r"] - low["vth_lo"]
                                                       - high["vth_hi_r"] + high["vth_lo"])))
        return figures

    def steer(self):
        run = self.deck("steer.sp", "steer")
        source = self.sweep(run.folder, "source", ["out_i", "out_r"])
        sink = self.sweep(run.folder, "sink", ["out_i", "out_r"])
        if not np.array_equal(source["scale"], sink["scale"]):
            raise FigureError("the source and sink sweeps ran at different input currents")
        pin = source["scale"]
        reference = np.full_like(pin, IREF)
        return {
            "iin_a": pin,
            "source_gain": gain(pin, source["out_i"]),
            "sink_gain": gain(pin, sink["out_i"], sink=True),
            "reference_source_gain": float(np.mean(gain(reference, source["out_r"]))),
            "reference_sink_gain": float(np.mean(gain(reference, sink["out_r"], sink=True))),
        }

    def ramp(self, middle, state):
        name = f"ramp_{'high' if state else 'low'}"
        run = self.deck("ramp.sp", name, {"iin": IIN, "middle": middle, "state": state, "held": RAMP_HELD,
                                          "step": CAPACITANCE_STEP, "half": CAPACITANCE_HALF})
        leak = block_decks.echoed(run.log, ["leak_i_pa", "leak_r_pa"])
        table = read_columns(os.path.join(run.folder, "ramp.dat"), ["ramp_i", "ramp_r", "cmp_i", "cmp_r"])
        for output in ("cmp_i", "cmp_r"):
            if np.any((table[output] > self.vdd / 2) != bool(state)):
                raise FigureError(f"{name}: {output} left the state it was set to")
        time = table["scale"] - RAMP_HELD
        return {
            "capacitance_i": capacitance(time, table["ramp_i"], CAPACITANCE_STEP, CAPACITANCE_HALF),
            "capacitance_r": capacitance(time, table["ramp_r"], CAPACITANCE_STEP, CAPACITANCE_HALF),
            "leak_i": 1e-12 * leak["leak_i_pa"],
            "leak_r": 1e-12 * leak["leak_r_pa"],
        }

    def noise(self, threshold):
        run = self.deck("noise.sp", "noise", {"iin": IIN, "threshold": threshold})
        values = block_decks.echoed(run.log, ["trip_v", "bias_v", "cmp_v", "stage_v"])
        if not max(values["cmp_v"], values["stage_v"]) < 0.1 * self.vdd:
            raise FigureError(f"noise: output {values['cmp_v']:.3g} V and push-pull stage "
                              f"{values['stage_v']:.3g} V below the trip point, not at their low rail")
        table = read_columns(os.path.join(run.folder, "noise.dat"), ["onoise", "inoise"])
        rms, bandwidth = noise_figures(table["scale"], table["onoise"], table["inoise"], NOISE_LOW_HZ)
        return {"input_rms_v": rms, "bandwidth_hz": bandwidth, "low_hz": NOISE_LOW_HZ,
                "trip_v": values["trip_v"], "bias_v": values["bias_v"]}

    def crossing(self, current, rising, levels, capacitance_f):
        vth_lo, vth_hi_r, vth_hi_i = levels
        window = min(vth_hi_r, vth_hi_i) - vth_lo
        slope = current / capacitance_f
        margin = start_margin(slope, window)
        # the offset delays the edge past the crossing by millivolts of ramp at the slowest slopes
        tstop = margin / slope + max(15e-3 / slope, 5e-6)
        if rising:
            params = {"start_i": vth_hi_i - margin, "start_r": vth_hi_r - margin, "start_state": 0}
        else:
            params = {"start_i": vth_lo + margin, "start_r": vth_lo + margin, "start_state": self.vdd}
        # the step is held to 50 ns at the slow slopes, because a 1 nA crossing at ss_cold with the
        # schmitt decision stopped with 'timestep too small' at a 116 ns step
        params.update({"iin": IIN, "slope_current": current if rising else -current,
                       "tstop": tstop, "tmax": min(tstop / 1000, MAX_STEP)})
        name = f"comparator_{'rise' if rising else 'fall'}_{current * 1e9:g}n"
        run = self.deck("comparator.sp", name, params)

        table = read_columns(os.path.join(run.folder, "comparator.dat"),
                             ["ramp_i", "ramp_r", "cmp_i", "cmp_r", "vth_lo", "vth_hi_r", "vth_hi_i"])
        time, level = table["scale"], self.vdd / 2
        for net, expected in zip(("vth_lo", "vth_hi_r", "vth_hi_i"), levels):
            if abs(table[net][0] - expected) > THRESHOLD_AGREEMENT:
                raise FigureError(f"{name}: {net} starts at {table[net][0]:.5g} V, not at its "
                                  f"operating point {expected:.5g} V")
        figures = {}
        for loop, upper in (("i", "vth_hi_i"), ("r", "vth_hi_r")):
            threshold = table[upper] if rising else table["vth_lo"]
            try:
                figures[loop] = crossing_delay(time, table[f"ramp_{loop}"], table[f"cmp_{loop}"],
                                               threshold, level, rising)
            except FigureError as error:
                raise FigureError(f"{name}, comparator {loop}: {error}") from error
        return figures


def run(folder):
    """Every block run at the corner that signoff sets, as a dict of the model's parameters."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    if not block_decks.core_is_extracted(netlist):
        raise FigureError("the block decks probe the extracted core's nets, and this netlist has "
                          "the core's schematic")
    blocks = Blocks(folder, header, netlist, vdd)

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        steer_job = pool.submit(blocks.steer)
        thresholds = blocks.thresholds()
        at = int(np.argmin(np.abs(thresholds["iin_a"] - IIN)))
        levels = tuple(float(thresholds[name][at]) for name in ("vth_lo_v", "vth_hi_r_v", "vth_hi_i_v"))
        middle = 0.5 * (levels[0] + levels[1])

        ramp_jobs = {state: pool.submit(blocks.ramp, middle, level)
                     for state, level in (("low", 0), ("high", vdd))}
        noise_job = pool.submit(blocks.noise, levels[2])
        ramps = {state: job.result() for state, job in ramp_jobs.items()}
        capacitance_i = float(np.mean([ramp["capacitance_i"] for ramp in ramps.values()]))
        capacitance_r = float(np.mean([ramp["capacitance_r"] for ramp in ramps.values()]))

        crossing_jobs = {(current, rising): pool.submit(blocks.crossing, current, rising, levels,
                                                        capacitance_i)
                         for rising in (True, False) for current in SLOPE_CURRENTS}
        crossings = {key: job.result() for key, job in crossing_jobs.items()}
        steer = steer_job.result()
        noise = noise_job.result()
    finally:
        pool.shutdown(cancel_futures=True)

    comparators = {}
    for loop in ("i", "r"):
        rise = [crossings[(current, True)][loop] for current in SLOPE_CURRENTS]
        fall = [crossings[(current, False)][loop] for current in SLOPE_CURRENTS]
        comparators[loop] = {
            "slope_v_per_s": [0.5 * (r[0] - f[0]) for r, f in zip(rise, fall)],
            "delay_rise_s": [r[1] for r in rise],
            "delay_fall_s": [f[1] for f in fall],
        }

    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "temp": temp,
        "trim": trim_code(),
        "iref_a": IREF,
        "ramp_capacitance_f": capacitance_i,
        "thresholds": {name: thresholds[name] for name in ("iin_a", "vth_lo_v", "vth_hi_r_v", "vth_hi_i_v")},
        "steer": {name: steer[name] for name in ("iin_a", "source_gain", "sink_gain")},
        "comparator": comparators["i"],
        # the control parks the input loop on a rising cmp_i, so its comparator stays high
        "leakage_a": ramps["high"]["leak_i"],
        "leakage_low_state_a": ramps["low"]["leak_i"],
        "noise": noise,
        "reference": {
            "ramp_capacitance_f": capacitance_r,
            "source_gain": steer["reference_source_gain"],
            "sink_gain": steer["reference_sink_gain"],
            "comparator": comparators["r"],
        },
        "threshold_state_shift_v": thresholds["state_shift_v"],
        "netlist": {"core": "extracted", "steer": "schematic", "bias": "schematic"},
        "cpu_s": dict(sorted(blocks.cpu.items()), total=sum(blocks.cpu.values())),
    }


def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m model.blocks PARAMS.json", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        folder = os.environ["SIGNOFF_DIR"]
        figures = run(folder)
    except (SimulationError, FigureError, KeyError, ValueError, OSError) as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1

    # a relative path lands in the run's folder, not in the project
    path = argv[0] if os.path.isabs(argv[0]) else os.path.join(folder, argv[0])
    record = {"generated_by": f"generated by python3 -m model.blocks {argv[0]}, run by signoff sim "
                              f"signoff/maznanocount.toml model --corner {corner}"}
    record.update(plain(figures))
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")
    for name, seconds in figures["cpu_s"].items():
        print(f"cpu_{name.replace('.', 'p')}_s = {seconds:.4g}")
    print(f"ramp_capacitance_pf = {figures['ramp_capacitance_f'] * 1e12:.5g}")
    print(f"leakage_pa = {figures['leakage_a'] * 1e12:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
