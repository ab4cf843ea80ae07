"""Power of the converter with 32 nA in: analog from the supply, logic from OpenSTA on the routed control."""

import os
import sys

import numpy as np

from analysis import decks, sta
from analysis.convert_figures import SIGNALS
from analysis.edges import WaveformError, conversion, crossings, read_table

IIN = 32e-9
IREF = 32e-9
F_CLK = 32768.0


def analog_power(table, vdd, start, stop):
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(table["i_vdd"][inside], time[inside])
    return vdd * charge / (time[inside][-1] - time[inside][0])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    sta.build_flow()
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = decks.convert_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                              {"iin": IIN})
    decks.run(deck, folder, "power")
    table = read_table(os.path.join(folder, "convert.dat"), [*SIGNALS, "i_vdd"])
    result = conversion(table, vdd, IIN, IREF)
    if result.t_start is None:
        raise WaveformError("the input never parked, so the run has no window to average over")
    window = result.t_stop - result.t_start

    edges_i = crossings(table["time"], table["cmp_i"], vdd / 2)
    inside = np.count_nonzero((edges_i > result.t_start) & (edges_i <= result.t_stop))
    f_cmp_i = inside / window
    f_cmp_r = 32 / window

    analog = analog_power(table, vdd, result.t_start, result.t_stop) * 1e6
    logic = sta.power({"cmp_i": f_cmp_i, "cmp_r": f_cmp_r, "clk": F_CLK}, folder)
    print(f"analog_uw = {analog:.6g}")
    print(f"logic_uw = {logic['logic_uw']:.6g}")
    print(f"total_uw = {analog + logic['logic_uw']:.6g}")
    print(f"logic_leak_uw = {logic['logic_leak_uw']:.6g}")
    print(f"logic_clock_uw = {logic['logic_clock_uw']:.6g}")
    print(f"f_cmp_i_khz = {f_cmp_i / 1e3:.6g}")
    print(f"f_cmp_r_khz = {f_cmp_r / 1e3:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, WaveformError, sta.StaError, RuntimeError, KeyError) as error:
        print(f"power_bench: {error}", file=sys.stderr)
        sys.exit(1)
