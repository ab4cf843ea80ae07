"""doc/datasheet.rst from the recorded results under results/."""

import csv
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RESULTS = os.path.join(ROOT, "results")
CORNERS = ("tt", "ss_cold", "ff_hot")
CHARACTERIZATION = "results/characterization.csv"
MODEL = "results/model_figures.csv"
LOGIC = "results/logic_figures.csv"

EXTRACTED = "extracted core, ``make characterize``"
SCHEMATIC = "schematic, ``make characterize``"
MODELLED = "model, ``make model-results``"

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
    """Figures of one results table, looked up by bench, corner, point and name."""

    def __init__(self, relative):
        self.path = os.path.join(ROOT, relative)
        self.name = relative
        self.values = {}
        with open(self.path) as table:
            rows = csv.DictReader(line for line in table if not line.startswith("#"))
            for row in rows:
                key = (row["bench"], row["corner"], row["point"], row["name"])
                self.values[key] = float(row["value"])
        if not self.values:
            raise ResultError(f"{relative} holds no figure")

    def get(self, bench, corner, name, point=""):
        try:
            return self.values[(bench, corner, point, name)]
        except KeyError:
            raise ResultError(f"{self.name}: no {bench} {name} at {corner} {point}") from None

    def over(self, bench, name, point="", corners=CORNERS):
        return [self.get(bench, corner, name, point) for corner in corners]

    def points(self, bench, corner, name=None):
        """Points of a bench at a corner, those that printed a figure if it is named."""
        found = {point for (b, c, point, figure) in self.values
                 if b == bench and c == corner and name in (None, figure)}
        return sorted(found, key=lambda point: float(point.split("=")[1]) if point else 0.0)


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


def characteristics(measured, model):
    point = {iin: f"iin={iin:g}" for iin in (4e-9, 16e-9, 28e-9)}
    word_error = [max(measured.get("convert", corner, "abs_error_lsb", point[iin])
                      for iin in point) for corner in CORNERS]
    # at 1 nA the window can hold a single input edge, which gives no ratio of periods
    ratio = {corner: [measured.get("convert", corner, "ratio_error_lsb", p)
                      for p in measured.points("convert", corner, "ratio_error_lsb")
                      if float(p.split("=")[1]) >= 4e-9]
             for corner in CORNERS}
    ratio_low = [min(values) for values in ratio.values()]
    ratio_high = [max(values) for values in ratio.values()]
    rates = [min(measured.get("convert", corner, "rate_sps", p)
                 for p in measured.points("convert", corner)) for corner in CORNERS]
    conversion = [max(measured.get("convert", corner, "t_conv_us", p)
                      for p in measured.points("convert", corner)) for corner in CORNERS]
    rows = [
        ["Resolution", "", "", "5 bits and ``ovf``", "", "", "design"],
        ["Word error, \\|code - floor(32 i_I / I_R)\\|", "4, 16 and 28 nA, trim 4",
         *spread(word_error), "LSB", EXTRACTED],
        ["Ratio error before the floor", "4 to 31 nA, trim 4", number(min(ratio_low)),
         number(min(ratio["tt"])) + " to " + number(max(ratio["tt"])), number(max(ratio_high)),
         "LSB", EXTRACTED],
        ["Reference period T_R", "16 nA", *spread(measured.over("convert", "t_r_us", point[16e-9])),
         "us", EXTRACTED],
        ["Guaranteed rate, 1 / (2 T_REF + 2 T_R)", "1 to 31 nA", *spread(rates), "S/s", EXTRACTED],
        ["Conversion time, first result after power-up", "1 to 31 nA", *spread(conversion), "us",
         EXTRACTED],
        ["Start-up time of both loops", "supply ramp, capacitors at either rail",
         *spread(measured.over("startup", "start_us")), "us", EXTRACTED],
        ["Change of T_R with the input", "4 to 28 nA",
         *spread(measured.over("window", "t_r_shift_pct"), 2), "%", EXTRACTED],
        ["DNL, largest \\|DNL\\| of codes 1 to 30", "0 to 32 nA in 0.1 nA steps",
         *spread(model.over("model", "dnl_lsb"), 2), "LSB", MODELLED],
        ["INL, end-point line", "0 to 32 nA in 0.1 nA steps",
         *spread(model.over("model", "inl_lsb"), 2), "LSB", MODELLED],
        ["Missing codes", "0 to 32 nA in 0.1 nA steps",
         *spread(model.over("model", "missing_codes")), "codes", MODELLED],
        ["Input period, model against transistors", "16 nA",
         *spread(model.over("model", "period_error_pct"), 2), "%", MODELLED],
        ["Upper window V_H = vth_hi_r - vth_lo", "32 nA", *spread(measured.over("tripgen", "v_h_mv")),
         "mV", SCHEMATIC],
        ["Lower threshold vth_lo", "", *spread(measured.over("tripgen", "vth_lo_v")), "V",
         SCHEMATIC],
        ["Comparator delay, mean of both turning points", "reference loop",
         *spread(measured.over("comparator", "tau_us")), "us", SCHEMATIC],
        ["Comparator offset", "static trip points",
         *spread(measured.over("comparator", "offset_mv"), 2), "mV", SCHEMATIC],
        ["Steering cell source gain", "16 nA", *spread(measured.over("steer", "source_gain"), 4),
         "", SCHEMATIC],
        ["Steering cell sink gain", "16 nA", *spread(measured.over("steer", "sink_gain"), 4), "",
         SCHEMATIC],
    ]
    return table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows)


def trim_table(params):
    from model import converter
    blocks = converter.Blocks(params)
    rows = []
    for code in range(8):
        error = converter.ratio_error(blocks, 16e-9, trim=code)
        rows.append([str(code), f"{110 * (1 + code)}", f"{error:+.3f}",
                     "chosen" if code == blocks.trim else ""])
    return table(["trim[2:0]", "R_c (kohm, nominal)", "ratio error at 16 nA (LSB)", ""], rows)


def model_yield():
    path = os.path.join(RESULTS, "model_yield.txt")
    with open(path) as file:
        lines = [line.split() for line in file if line.strip() and not line.startswith("#")]
    header, rows = lines[0], lines[1:]
    if len(rows) != len(CORNERS):
        raise ResultError("results/model_yield.txt must hold one row a corner")
    return table(header, rows)


def layout_size(measured):
    return (measured.get("layout", "core", "width_um"), measured.get("layout", "core", "height_um"))


def document():
    measured = Figures(CHARACTERIZATION)
    model = Figures(MODEL)
    logic = Figures(LOGIC)
    with open(os.path.join(RESULTS, "model_params_tt.json")) as file:
        params_tt = json.load(file)
    width, height = layout_size(measured)
    power = [measured.get("power", "tt", name, "iin=3.2e-08")
             for name in ("analog_uw", "logic_uw", "total_uw")]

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
        "1.32 V at 0 to 70 C and draws about 1 uW.",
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
        "behavioural model with the block parameters of the same corner. The runs are the make "
        "targets named in each row, recorded under results/.",
        "",
        "Block diagram",
        "-------------",
        DIAGRAM,
        "Ports",
        "-----",
        "",
        table(["Pin", "Direction", "Level", "Function"], [
            ["``vdd``, ``vss``", "supply", "1.08 to 1.32 V", "analog blocks and control"],
            ["``iin``", "input, current sink", "0 to 32 nA, pin near 0.3 V",
             "converted current, over range up to 1 uA"],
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
        "Min and max are taken over the three corners and typical is ``tt``, with trim code 4 at "
        "every corner.",
        "",
        characteristics(measured, model),
        "",
        "Every test point of the word error sits on a code edge, so an analog count a few "
        "hundredths below n reads n - 1 and gives a word error of exactly 1. The ratio error "
        "before the floor shows the margin. A mismatch run of 16 samples at 16 nA, typical, with "
        "trim code 4 and no trim of its own gave ratio errors from -0.224 to +0.181 LSB (extracted "
        "core, row ``mismatch`` of the sign-off run of ``.ci/run`` on commit 47761cf, with the "
        "same circuits).",
        "",
        "Yield over mismatch draws of the steering gains, capacitors, comparator delays and "
        "compensation copies, the whole 0 to 32 nA sweep judged on each draw (model, "
        "``make model-yield``):",
        "",
        model_yield(),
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
        "A result is stored at t1, the 32nd reference edge after t0, in the reference domain, and "
        "crosses to ``clk`` by a toggle and a two-flop synchronizer. ``code`` and ``ovf`` change "
        "on the same rising ``clk`` edge that raises ``valid``, 2 to 3 ``clk`` periods after t1, "
        "and hold until the next ``valid``. Over range reads ``ovf`` = 1 with code 0. An input "
        "that gives no edge within 32 reference periods of the arm stores code 0 with ``ovf`` = 0.",
        "",
        table(["Timing", "Value"], [
            ["``valid`` high", "1 ``clk`` period"],
            ["t1 to ``valid``", "2 to 3 ``clk`` periods (61 to 92 us at 32.768 kHz)"],
            ["``en`` rise to the arm", "2 ``clk`` periods, then the next reference edge"],
            ["Results while ``en`` is high", "back to back, one a conversion"],
        ]),
        "",
        "Power",
        "-----",
        "",
        table(["Part", "Power (uW)", "Source"], [
            ["Analog blocks and both input currents", number(power[0], 4), EXTRACTED],
            ["Conversion control", number(power[1], 4),
             "OpenSTA on the routed control, activity of a gate-level run at the rates of that run"],
            ["Total", number(power[2], 4), EXTRACTED],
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
    return "\n".join(sections)


def main():
    text = document()
    with open(os.path.join(ROOT, "doc", "datasheet.rst"), "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, KeyError, ResultError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
