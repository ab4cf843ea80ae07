"""Power of the converter with 32 nA in: analog from the supply, logic from OpenSTA on the routed control."""

import argparse
import os
import resource
import sys

import numpy as np

from analysis import activity, decks, sta
from analysis.convert_figures import SIGNALS
from analysis.edges import conversion
from simulation import ngspice
from simulation.waveforms import WaveformError, crossings, read_table

IIN = 32e-9
IREF = 32e-9


def analog_power(table, vdd, start, stop):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(table["i_vdd"][inside], time[inside])
    return vdd * charge / (time[inside][-1] - time[inside][0])


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


def logic_power(f_cmp_i, f_cmp_r, folder):
    """The routed control in Icarus at the comparator rates, then OpenSTA with its activity."""
    begin = cpu_seconds()
    dump = activity.simulate({"cmp_i": f_cmp_i, "cmp_r": f_cmp_r}, folder)
    logic = sta.power(dump.path, dump.scope, dump.clocks, folder)
    print(f"gate-level run of {activity.CONVERSIONS} conversions ({dump.seconds * 1e3:.4g} ms "
          f"dumped, {dump.words} words checked) and OpenSTA took "
          f"{cpu_seconds() - begin:.2f} CPU seconds")
    print(f"logic_uw = {logic['logic_uw']:.6g}")
    print(f"logic_leak_uw = {logic['logic_leak_uw']:.6g}")
    print(f"logic_internal_uw = {logic['logic_internal_uw']:.6g}")
    print(f"logic_switching_uw = {logic['logic_switching_uw']:.6g}")
    print(f"logic_clock_uw = {logic['logic_clock_uw']:.6g}")
    print(f"annotated_pins = {logic['annotated_pins']}")
    for clock, (frequency, duty) in dump.clocks.items():
        print(f"dump_{clock}_khz = {frequency / 1e3:.6g}")
        print(f"dump_{clock}_duty = {duty:.4g}")
    return logic


def main(argv=None):
    parser = argparse.ArgumentParser(description="Converter power at 32 nA, or with --rates the "
                                     "control's logic power alone.")
    parser.add_argument("--rates", nargs=2, type=float, metavar=("F_CMP_I", "F_CMP_R"),
                        help="comparator rates in Hz; skips the converter run")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.out is None:
        parser.error("no --out and no SIGNOFF_DIR")
    folder = args.out
    sta.build_flow()
    if args.rates:
        logic_power(*args.rates, folder)
        return 0

    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = decks.convert_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              {"iin": IIN})
    ngspice.run(deck, folder, "power")
    table = read_table(os.path.join(folder, "convert.dat"), [*SIGNALS, "i_vdd"])
    result = conversion(table, vdd, IIN, IREF)
    if result.timeout:
        raise WaveformError("the conversion ended in the timeout, so the run has no window to "
                            "average over")
    window = result.t_stop - result.t_start

    edges_i = crossings(table["time"], table["cmp_i"], vdd / 2)
    inside = np.count_nonzero((edges_i > result.t_start) & (edges_i <= result.t_stop))
    f_cmp_i = inside / window
    f_cmp_r = 32 / window
    print(f"f_cmp_i_khz = {f_cmp_i / 1e3:.6g}")
    print(f"f_cmp_r_khz = {f_cmp_r / 1e3:.6g}")

    analog = analog_power(table, vdd, result.t_start, result.t_stop) * 1e6
    logic = logic_power(f_cmp_i, f_cmp_r, folder)
    print(f"analog_uw = {analog:.6g}")
    print(f"total_uw = {analog + logic['logic_uw']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, WaveformError, sta.StaError, activity.ActivityError,
            RuntimeError, KeyError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        sys.exit(1)
