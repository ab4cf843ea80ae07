"""doc/datasheet.rst from the recorded results under results/."""

import csv
import json
import math
import os
import re
import sys

from analysis import bench_sources
from model import blocks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "results")
CORNERS = ("tt", "ss_cold", "ff_hot")
CHARACTERIZATION = "characterization.csv"
MODEL = "model_figures.csv"
LOGIC = "logic_figures.csv"
OVERRANGE = "overrange.txt"

CHARACTERIZE = "``make characterize``"
MODELLED = "model, model bench, ``make model-results``"
CLOCK_HZ = 32768
PIN_INPUTS = ("1n", "4n", "16n", "32n")

DIAGRAM = r"""
::

                vdd                                   vdd
                 |                                     |
   iin  --> [ steer (input) ] --ramp_i--+--[ comparator ]--cmp_i--+
                 ^   ncopy (i_I)        |      ^ vth_hi_i, vth_lo  |
                 |        |            C_i     |                   |
               park_i     v                    |                   v
                 |   [ tripgen: vth_lo, R_H, trimmed R_c,    ]   [ ctrl ] -- code[4:0], ovf, valid
                 |   [ compensation max(I_R - i_I, 0)        ]   [      ] <- clk, rst_n, en
                 |        ^ pcopy (I_R)        |                   ^
   iref --> [ steer (ref)  ] --ramp_r--+--[ comparator ]--cmp_r--+
                 | ncopy (I_R)         |      ^ vth_hi_r, vth_lo
                 v                    C_r
             [ bias ] -- i_h (4 x I_R) to vth_hi_r, comparator bias
"""


class ResultError(Exception):
    pass


class Figures:
    """Figures of one results table, looked up by bench, corner, point and name.

    A figure without a record reads as nan and is listed in missing, so that the document names
    every missing record at once and is never written with one.
    """

    def __init__(self, name, folder=RESULTS):
        self.path = os.path.join(folder, name)
        self.name = f"results/{name}"
        self.values = {}
        self.missing = []
        with open(self.path) as table:
            rows = csv.DictReader(line for line in table if not line.startswith("#"))
            for row in rows:
                key = (row["bench"], row["corner"], row["point"], row["name"])
                self.values[key] = float(row["value"])
        if not self.values:
            raise ResultError(f"{self.name} holds no figure")

    def get(self, bench, corner, name, point=""):
        key = (bench, corner, point, name)
        if key not in self.values:
            if key not in self.missing:
                self.missing.append(key)
            return math.nan
        return self.values[key]

    def over(self, bench, name, point="", corners=CORNERS):
        return [self.get(bench, corner, name, point) for corner in corners]

    def points(self, bench, corner, name=None):
        """Points of a bench at a corner, those that printed a figure if it is named."""
        found = {point for (b, c, point, figure) in self.values
                 if b == bench and c == corner and name in (None, figure)}
        return sorted(found, key=lambda point: float(point.split("=")[1]) if point else 0.0)

    def absent(self):
        """The missing records, each figure once with the corners and points that lack it."""
        figures = {}
        for bench, corner, point, name in self.missing:
            figures.setdefault((bench, name), []).append(" ".join(filter(None, [corner, point])))
        return [f"{bench} {name} at {', '.join(where)}" for (bench, name), where in figures.items()]

    def check(self):
        if self.missing:
            raise ResultError(f"{self.name} has no record of " + "; ".join(self.absent()))


def number(value, digits=3):
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def table(header, rows, widths=None):
    columns = len(header)
    lines = [".. list-table::", "   :header-rows: 1", ""]
    if widths:
        lines.insert(2, f"   :widths: {' '.join(str(width) for width in widths)}")
    for row in [header, *rows]:
        if len(row) != columns:
            raise ResultError(f"table row {row} has {len(row)} cells, not {columns}")
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def spread(values, digits=3):
    """Minimum, typical (tt) and maximum over the corners, typical first in the list."""
    return [number(min(values), digits), number(values[0], digits), number(max(values), digits)]


def span(values, digits=3):
    low, high = number(min(values), digits), number(max(values), digits)
    return low if low == high else f"{low} to {high}"


def source(kinds, bench, target=CHARACTERIZE):
    kind = "extracted core" if kinds[bench] == "extracted" else "schematic"
    return f"{kind}, {bench} bench, {target}"


def characteristics(measured, model, kinds, trim):
    point = {iin: f"iin={iin:g}" for iin in (4e-9, 16e-9, 28e-9)}
    codes = {corner: [measured.get("convert", corner, "error_lsb", point[iin]) for iin in point]
             for corner in CORNERS}
    ratios = {corner: [measured.get("convert", corner, "ratio_error_lsb", point[iin]) for iin in point]
              for corner in CORNERS}
    # at 1 nA the window can hold a single input edge, which gives no ratio of periods
    ratio = {corner: [measured.get("convert", corner, "ratio_error_lsb", p)
                      for p in measured.points("convert", corner, "ratio_error_lsb")
                      if float(p.split("=")[1]) >= 4e-9]
             for corner in CORNERS}
    rates = [min(measured.get("convert", corner, "rate_sps", p)
                 for p in measured.points("convert", corner)) for corner in CORNERS]
    conversion = [max(measured.get("convert", corner, "t_conv_us", p)
                      for p in measured.points("convert", corner)) for corner in CORNERS]
    period_error = [100 * (modelled - simulated) / simulated
                    for modelled, simulated in zip(model.over("model", "model_period_us"),
                                                   model.over("model", "transistor_period_us"))]

    def signed(values):
        everything = [value for corner in CORNERS for value in values[corner]]
        return [number(min(everything)), span(values["tt"]), number(max(everything))]

    convert = source(kinds, "convert")
    comparator = source(kinds, "comparator")
    rows = [
        ["Resolution", "", "", "5 bits and ``ovf``", "", "", "design"],
        ["Code error, code - floor(32 i_I / I_R)", f"4, 16 and 28 nA, trim {trim}", *signed(codes), "LSB",
         convert],
        ["Ratio error, 32 T_R / T_I - 32 i_I / I_R", f"4, 16 and 28 nA, trim {trim}", *signed(ratios), "LSB",
         convert],
        ["Ratio error, 32 T_R / T_I - 32 i_I / I_R", f"4 to 31 nA, trim {trim}", *signed(ratio), "LSB",
         convert],
        ["Reference period T_R", "16 nA", *spread(measured.over("convert", "t_r_us", point[16e-9])),
         "us", convert],
        ["Guaranteed rate, 1 / (2 T_REF + 2 T_R)", "1 to 31 nA", *spread(rates), "S/s", convert],
        ["Conversion time, first result after power-up", "1 to 31 nA", *spread(conversion), "us",
         convert],
        ["Start-up time of both loops", "supply ramp, capacitors at either rail",
         *spread(measured.over("startup", "start_us")), "us", source(kinds, "startup")],
        ["Change of T_R with the input", "4 to 28 nA",
         *spread(measured.over("window", "t_r_shift_pct"), 2), "%", source(kinds, "window")],
        ["DNL, largest \\|DNL\\| of codes 1 to 30", "0 to 32 nA in 0.1 nA steps",
         *spread(model.over("model", "dnl_lsb"), 2), "LSB", MODELLED],
        ["INL, end-point line", "0 to 32 nA in 0.1 nA steps",
         *spread(model.over("model", "inl_lsb"), 2), "LSB", MODELLED],
        ["Missing codes", "0 to 32 nA in 0.1 nA steps",
         *spread(model.over("model", "missing_codes")), "codes", MODELLED],
        ["Input period error of the model, (T_model - T_transistor) / T_transistor", "16 nA",
         *spread(period_error, 2), "%", MODELLED],
        ["Upper window V_H = vth_hi_r - vth_lo", "32 nA", *spread(measured.over("tripgen", "v_h_mv")),
         "mV", source(kinds, "tripgen")],
        ["Lower threshold vth_lo", "", *spread(measured.over("tripgen", "vth_lo_v")), "V",
         source(kinds, "tripgen")],
        ["Comparator delay in the loop, mean of both comparators and turning points",
         "loops closed, 28 nA input", *spread(measured.over("comparator", "tau_us")), "us", comparator],
        ["Lower trip point, ramp below vth_lo at the output edge (offset and overshoot)",
         "1 nA ramp", *spread(measured.over("comparator", "slow_trip_lo_mv"), 2), "mV", comparator],
        ["Upper trip point, ramp above vth_hi_i at the output edge (offset and overshoot)",
         "1 nA ramp", *spread(measured.over("comparator", "slow_trip_hi_mv"), 2), "mV", comparator],
        ["Largest step of a threshold at the other comparator's decision", "loops closed, 28 nA input",
         *spread(measured.over("comparator", "threshold_step_mv"), 2), "mV", comparator],
        ["Largest net charge a period on a threshold net", "from its step and nominal decoupling",
         *spread(measured.over("comparator", "charge_fc"), 2), "fC", comparator],
        ["Overlap of the two threshold select pairs", "gates at mid-supply",
         *spread(measured.over("comparator", "overlap_ns"), 2), "ns", comparator],
        ["Steering cell source gain", "16 nA", *spread(measured.over("steer", "source_gain"), 4),
         "", source(kinds, "steer")],
        ["Steering cell sink gain", "16 nA", *spread(measured.over("steer", "sink_gain"), 4), "",
         source(kinds, "steer")],
    ]
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows)


def pin_table(measured):
    rows = []
    for level in PIN_INPUTS:
        rows.append([f"pin voltage at {level.replace('n', ' nA')}",
                     *(f"{measured.get('steer', corner, f'pin_v_{level}'):.3f} V" for corner in CORNERS)])
    rows.append(["input at which the pin comes within 0.1 V of ``vdd``",
                 *(f"{1e3 * measured.get('steer', corner, 'pin_limit_ua'):.0f} nA" for corner in CORNERS)])
    return table(["``iin``", *(f"``{corner}``" for corner in CORNERS)], rows)


def current(amperes):
    return f"{amperes * 1e6:g} uA" if amperes >= 1e-6 else f"{amperes * 1e9:g} nA"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def overrange(folder=RESULTS):
    """Inputs that the over-range record read as ovf = 1 with code 0, and what the record ran on."""
    path = os.path.join(folder, OVERRANGE)
    with open(path) as file:
        lines = file.read().splitlines()
    header = re.match(r"^# generated by make overrange: (.+)$", lines[0]) if lines else None
    if not header:
        raise ResultError(f"results/{OVERRANGE}: no line '# generated by make overrange: ...'")
    over = []
    for line in lines[1:]:
        match = re.match(r"^overrange \S+ iin=(\S+): (.*)$", line)
        if not match:
            raise ResultError(f"results/{OVERRANGE}: unparsed line '{line}'")
        figures = dict(pair.split("=") for pair in match.group(2).split(", "))
        if float(match.group(1)) > 32e-9 and figures.get("ovf") == "1" and figures.get("code") == "0":
            over.append(float(match.group(1)))
    if not over:
        raise ResultError(f"results/{OVERRANGE}: no input above 32 nA read as ovf = 1 with code 0")
    return sorted(over), header.group(1)


def timeouts(measured):
    """Points and corners at which the first conversion ended in the timeout."""
    found = {}
    for corner in CORNERS:
        for point in measured.points("convert", corner):
            if measured.get("convert", corner, "timeout", point) == 1:
                found.setdefault(point, []).append(corner)
    return found


def trim_table(params):
    from model import converter
    model = converter.Blocks(params)
    rows = []
    for code in range(8):
        error = converter.ratio_error(model, 16e-9, trim=code)
        rows.append([str(code), f"{110 * (1 + code)}", f"{error:+.3f}",
                     "chosen" if code == model.trim else ""])
    return table(["trim[2:0]", "R_c (kohm, nominal)", "ratio error at 16 nA (LSB)", ""], rows)


def model_yield(folder=RESULTS):
    path = os.path.join(folder, "model_yield.txt")
    with open(path) as file:
        lines = [line.split() for line in file if line.strip() and not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    if len(rows) != len(CORNERS):
        raise ResultError("results/model_yield.txt must hold one row a corner")
    return table(header, rows)


def layout_size(measured):
    return (measured.get("layout", "core", "width_um"), measured.get("layout", "core", "height_um"))


def document(folder=RESULTS):
    measured = Figures(CHARACTERIZATION, folder)
    model = Figures(MODEL, folder)
    logic = Figures(LOGIC, folder)
    kinds = bench_sources.sources(["convert", "startup", "window", "power", "tripgen", "steer",
                                   "comparator"])
    params = {}
    for corner in CORNERS:
        with open(os.path.join(folder, f"model_params_{corner}.json")) as file:
            params[corner] = json.load(file)
    params_tt = params["tt"]

    # the model's records must be of the trim code that the converter runs with
    trim = blocks.trim_code()
    for corner in CORNERS:
        if params[corner].get("trim") != trim:
            raise ResultError(f"results/model_params_{corner}.json holds trim {params[corner].get('trim')}, "
                              f"and benches/trim_code.inc sets {trim}")
    width, height = layout_size(measured)
    power = [measured.get("power", "tt", name, "iin=3.2e-08")
             for name in ("analog_uw", "logic_uw", "total_uw")]

    # pin voltage, over range and the result's latency
    pin_low = min(measured.over("steer", "pin_v_1n"))
    pin_high = max(measured.over("steer", "pin_v_32n"))
    limit_ss = measured.get("steer", "ss_cold", "pin_limit_ua")
    pin_1u_tt = measured.get("steer", "tt", "pin_v_1u")
    over, over_run = overrange(folder)
    periods = measured.over("convert", "t_r_us", "iin=1.6e-08")
    windows = measured.over("convert", "t_ref_us", "iin=1.6e-08")
    clock_us = 1e6 / CLOCK_HZ
    timed_out = timeouts(measured)
    if timed_out:
        ended = "In " + CHARACTERIZE + " the first conversion ended in the timeout at " + listing(
            f"{current(float(point.split('=')[1]))} ({listing(f'``{corner}``' for corner in corners)})"
            for point, corners in timed_out.items()) + "."
    else:
        ended = "In " + CHARACTERIZE + " no first conversion ended in the timeout."
    steer = source(kinds, "steer")
    tau_i = measured.get("comparator", "tt", "tau_i_us")
    tau_r = measured.get("comparator", "tt", "tau_r_us")

    sections = [
        "..\n   generated by make datasheet (python3 -m analysis.datasheet) from results/; "
        "edit the generator, not this file",
        "",
        "maznanocount datasheet",
        "======================",
        "",
        "maznanocount is a 5-bit current-to-frequency ADC hard block for IHP SG13G2. It converts a "
        "current of 0 to 32 nA flowing into ``iin`` to ``floor(32 i_I / I_R)``, codes 0 to 31 with an "
        "overflow bit, against a 32 nA reference current into ``iref``. It runs from 1.08 to "
        f"1.32 V at 0 to 70 C and draws {number(power[2], 2)} uW at typical with 32 nA into ``iin``.",
        "",
        "Two identical relaxation loops charge and discharge equal capacitors between two "
        "thresholds. The conversion control parks the input loop until both loops leave their "
        "upper turning points together, then counts the input periods that fit in 32 reference "
        "periods. Each turning point costs a comparator delay, and the trip-point generator "
        "raises the input comparator's upper threshold by R_c (I_R - i_I), which makes the ratio "
        "of periods exact when R_c C equals twice the delay. R_c is trimmed on ``trim[2:0]``.",
        "",
        "Figures are marked by their source. *Extracted* figures are transistor-level runs with "
        "the drawn core (comparator pair, integrating capacitors, trip-point generator) from its "
        "Magic extraction with capacitance, and the steering cells and bias as schematic. "
        "*Schematic* figures are block runs on the schematics. *Model* figures come from the "
        "behavioural model with the block parameters of the same corner. Each row names its bench "
        "and the make target that ran it, recorded under results/.",
        "",
        "Block diagram",
        "-------------",
        DIAGRAM,
        "Ports",
        "-----",
        "",
        table(["Pin", "Direction", "Level", "Function"], [
            ["``vdd``, ``vss``", "supply", "1.08 to 1.32 V", "analog blocks and control"],
            ["``iin``", "input, current sink", f"0 to 32 nA, pin at {pin_low:.2f} to {pin_high:.2f} V",
             "converted current"],
            ["``iref``", "input, current sink", "32 nA", "reference current"],
            ["``trim[2:0]``", "input, static", "rail levels", "R_c trim code"],
            ["``clk``", "input", "32.768 kHz", "host clock of ``en``, ``rst_n`` and the result"],
            ["``rst_n``", "input", "rail levels", "asynchronous reset, active low"],
            ["``en``", "input", "rail levels", "back-to-back conversions while high"],
            ["``code[4:0]``, ``ovf``", "output", "rail levels",
             "last result, stable between ``valid`` pulses"],
            ["``valid``", "output", "rail levels", "one ``clk`` cycle high for each new result"],
        ]),
        "",
        "Operating conditions",
        "--------------------",
        "",
        table(["Condition", "Min", "Typ", "Max", "Unit"], [
            ["Supply ``vdd``", "1.08", "1.2", "1.32", "V"],
            ["Temperature", "0", "27", "70", "C"],
            ["Input current ``iin``", "0", "", "32", "nA"],
            ["Reference current ``iref``", "", "32", "", "nA"],
            ["Host clock ``clk``", "", "32.768", "", "kHz"],
        ]),
        "",
        "The corners are ``tt`` (1.2 V, 27 C, typical passives), ``ss_cold`` (slow MOS, 1.08 V, "
        "0 C, ``wcs`` resistors and capacitors) and ``ff_hot`` (fast MOS, 1.32 V, 70 C, ``bcs``).",
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        f"Min and max are taken over the three corners and typical is ``tt``, with trim code {trim} at "
        "every corner. Where a row spans several inputs, typical gives the range at ``tt``.",
        "",
        characteristics(measured, model, kinds, trim),
        "",
        "Every test point of the code error sits on a code edge, so an analog count a few "
        "hundredths below n reads n - 1 and gives a code error of -1. The ratio error, taken "
        "from the measured periods before the floor, shows the margin. A mismatch run of 16 "
        "samples at 16 nA, typical, with trim code 4 and no trim of its own gave ratio errors from "
        "-0.224 to +0.181 LSB (extracted core, row ``mismatch`` of the sign-off run of ``.ci/run`` "
        "on commit 47761cf, before the comparator's break-before-make select, its Schmitt decision "
        "stage and the smaller threshold decoupling).",
        "",
        "The comparator rows come from both loops closed around the extracted core with 28 nA into "
        "the input cell, and from a 1 nA ramp through each threshold of the input comparator. A "
        "trip point is positive when the output edge comes after the ramp has passed the "
        "threshold. The charge on a threshold net is its step at the loop's own output edges, "
        "summed over a period and multiplied by the net's nominal MIM decoupling. An overlap of "
        "zero means that one select pair always opened before the other closed. At ``tt`` the "
        f"input comparator's delay is {number(tau_i)} us and the reference comparator's "
        f"{number(tau_r)} us.",
        "",
        "Yield over mismatch draws of the steering gains, capacitors, comparator delays and "
        "compensation copies, the whole 0 to 32 nA sweep judged on each draw (model, "
        "``make model-yield``):",
        "",
        model_yield(folder),
        "",
        "Input pin and over range",
        "------------------------",
        "",
        "The input cell takes ``iin`` into a diode and cascode stack, so the pin voltage follows "
        f"the input current and the corner ({steer}):",
        "",
        pin_table(measured),
        "",
        "Inputs above 32 nA read ``ovf`` = 1 with code 0, as recorded at "
        f"{listing(current(amperes) for amperes in over)} ({over_run}, ``make overrange``). The pin "
        f"stays at least 0.1 V below ``vdd`` up to {1e3 * limit_ss:.0f} nA at ``ss_cold`` (1.08 V). "
        "The over-range runs drive ``iin`` from an ideal current source, which holds its current "
        f"whatever the pin voltage, and at 1 uA the steer bench gives {pin_1u_tt:.2f} V on the pin "
        "at ``tt``.",
        "",
        "Trim",
        "----",
        "",
        "R_c is eight 110 kohm segments of rhigh, of which ``trim[2:0]`` shorts all but 1 + code "
        "through transmission gates. One code is chosen at typical and held at every corner and "
        "part. The table gives the model's ratio error at 16 nA for each code at ``tt``; the code "
        "was chosen by ``make trim`` on the extracted core.",
        "",
        trim_table(params_tt),
        "",
        "Result handshake",
        "----------------",
        "",
        "The window opens at t0, a reference edge, and closes at t1, the 32nd reference edge after "
        "it. The control stores the result at the next reference edge, one reference period after "
        "t1, and the result crosses to ``clk`` by a toggle and a two-flop synchronizer. ``code`` "
        "and ``ovf`` change on the rising ``clk`` edge that raises ``valid``, 2 to 3 ``clk`` periods "
        "after the store, and hold until the next ``valid``. Over range reads ``ovf`` = 1 with code "
        "0. An input that gives no edge within 32 reference periods of the arm stores code 0 with "
        "``ovf`` = 0. These times are those of the control's RTL and of its event-level model, "
        "against which the logic bench checks every ``valid`` of the RTL and of the mapped netlist.",
        "",
        table(["Timing", "Value"], [
            ["t1 to the store", f"1 reference period (T_R, {number(min(periods))} to "
                                f"{number(max(periods))} us at 16 nA, {source(kinds, 'convert')})"],
            ["Store to ``valid``", f"2 to 3 ``clk`` periods ({2 * clock_us:.0f} to {3 * clock_us:.0f} us "
                                   "at 32.768 kHz)"],
            ["t1 to ``valid``", f"T_R + 2 to 3 ``clk`` periods ({min(periods) + 2 * clock_us:.0f} to "
                                f"{max(periods) + 3 * clock_us:.0f} us)"],
            ["``valid`` high", "1 ``clk`` period"],
            ["``en`` rise to the arm", "2 ``clk`` periods, then the next reference edge"],
            ["Results while ``en`` is high", "back to back, one a conversion"],
        ]),
        "",
        "After power-up the input ramp must charge its capacitor into its window before the first "
        "input edge, which takes about C V / i_I (about 0.9 ms at 1.5 nA). The control waits at "
        f"most T_REF = 32 T_R ({number(min(windows))} to {number(max(windows))} us at 16 nA) for "
        "the parking edge, so the first conversion at low input can end in the timeout and return "
        "code 0. The convert bench reports such a conversion with ``timeout`` = 1. " + ended,
        "",
        "Power",
        "-----",
        "",
        table(["Part", "Power (uW)", "Source"], [
            ["Analog blocks and both input currents", number(power[0], 4), source(kinds, "power")],
            ["Conversion control", number(power[1], 4),
             "OpenSTA on the routed control, activity of a gate-level run at the rates of that run"],
            ["Total", number(power[2], 4), source(kinds, "power")],
        ]),
        "",
        "At 1.2 V, typical, with 32 nA into ``iin``, both input currents drawn from ``vdd``.",
        "",
        "Conversion control",
        "------------------",
        "",
        "The control is checked in Icarus against the model's words on its RTL and its mapped "
        "netlist, and run through the kit's stock OpenROAD flow (logic and flow benches, "
        "``make model-results``).",
        "",
        table(["Check", "Result"], [
            ["Self-checking testbench, failed checks", number(logic.get("logic", "tt", "failures"))],
            ["Unknown outputs after reset, gate level", number(logic.get("logic", "tt", "reset_unknowns"))],
            ["Routing violations, stock OpenROAD flow", number(logic.get("flow", "tt", "route_violations"))],
            ["Worst setup slack, slow and fast Liberty, 5 % derate (ns)",
             number(logic.get("flow", "tt", "setup_slack_ns"))],
            ["Worst hold slack, slow and fast Liberty, 5 % derate (ns)",
             number(logic.get("flow", "tt", "hold_slack_ns"))],
        ]),
        "",
        "Layout",
        "------",
        "",
        f"The drawn core measures {width:.1f} x {height:.1f} um. Only the core is drawn. The "
        "steering cells and bias are simulated as schematic, and the control is placed and routed "
        "on its own by the stock flow.",
        "",
        ".. image:: core_layout.png",
        "   :width: 60%",
        "",
        "Curves",
        "------",
        "",
        "Transfer curve, DNL and INL of the model at each corner:",
        "",
        ".. image:: model_transfer.png",
        "   :width: 90%",
        "",
        "Ratio error against input on the extracted converter:",
        "",
        ".. image:: ratio_error.png",
        "   :width: 70%",
        "",
    ]
    missing = [f"{figures.name}: {'; '.join(figures.absent())}" for figures in (measured, model, logic)
               if figures.missing]
    if missing:
        raise ResultError("no record of " + "; ".join(missing))
    return "\n".join(sections)


def main():
    text = document()
    with open(os.path.join(ROOT, "doc", "datasheet.rst"), "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, ResultError, bench_sources.SourceError,
            blocks.FigureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
