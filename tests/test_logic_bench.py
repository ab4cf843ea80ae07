import subprocess

import pytest

from analysis import logic_bench

OUTPUT = """\
case = tt_16n
words = 4
expected_words = 4
failures = 2
reset_unknowns = 0
tb/ctrl_tb.sv:355: $finish called at 5113138356 (1ps)
"""

SDF = """\
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "ctrl")
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "ctrl")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT clk _281_/CLK (0.000:0.000:0.000))
    (INTERCONNECT rst_n _187_/B_N (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sg13g2_inv_1")
  (INSTANCE _137_)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.035:0.037:0.039) (0.037:0.041:0.044))
   )
  )
 )
)
"""

CELLS = """\
module sg13g2_a21o_1 (X, A1, A2, B1);
	specify
		if (B1 == 1'b0)
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone 
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone 
			(negedge A1 => (X : A1)) = (0.0,0.0);
	endspecify
endmodule
"""


def test_figures_known_answer():
    found = logic_bench.figures(OUTPUT, ("words", "failures", "reset_unknowns"))
    assert found == {"words": 4, "failures": 2, "reset_unknowns": 0}


@pytest.mark.parametrize("text", [
    OUTPUT.replace("failures = 2\n", ""),
    OUTPUT.replace("failures = 2", "failures = two"),
    OUTPUT.replace("failures = 2", "failures = 2.5"),
    OUTPUT + "failures = 0\n",
    "",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(text, ("words", "failures"))


def completed(code):
    return subprocess.CompletedProcess([], code, "", "")


def test_outcome():
    logic_bench.outcome(completed(0), 0)
    logic_bench.outcome(completed(1), 3)
    for code, figure in ((0, 3), (1, 0), (139, 0), (139, 2), (-9, 0)):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.outcome(completed(code), figure)


def test_clean_sdf():
    text = logic_bench.clean_sdf(SDF)
    assert "INTERCONNECT" not in text and "PROCESS" not in text
    assert "(VOLTAGE 1.200:1.200:1.200)" in text
    assert "(TEMPERATURE 25.000:25.000:25.000)" in text
    assert "(IOPATH A Y (0.035:0.037:0.039) (0.037:0.041:0.044))" in text
    assert text.count("(") == text.count(")")


@pytest.mark.parametrize("text", [
    SDF.replace("_281_/CLK (0.000:0.000:0.000)", "_281_/CLK (0.000:0.012:0.020)"),
    SDF.replace('"ctrl"', '"other"'),
    SDF.replace("IOPATH", "COND"),
    SDF[:SDF.index("(CELLTYPE \"sg13g2_inv_1\")") - 10],
])
def test_clean_sdf_rejects(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.clean_sdf(text)


def test_drop_ifnone_edges():
    text = logic_bench.drop_ifnone_edges(CELLS)
    assert "ifnone" not in text
    assert "if (B1 == 1'b0)\n\t\t\t(posedge A1 => (X : A1))" in text
    assert text.count("=>") == 1
    with pytest.raises(logic_bench.BenchError):
        logic_bench.drop_ifnone_edges(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.drop_ifnone_edges(CELLS + "\t\tifnone (A => Y) = (0.0,0.0);\n")


def test_check_near():
    near = {"near_edges": 1, "closest_lead_ps": 100}
    logic_bench.check_near("gate", "tt_near_end", near, "end")
    logic_bench.check_near("rtl", "tt_near_end", {"near_edges": 1, "closest_lead_ps": 530}, "end")
    logic_bench.check_near("gate", "tt_16n", {"near_edges": 0, "closest_lead_ps": -1}, "")
    for found in ({"near_edges": 1, "closest_lead_ps": 530}, {"near_edges": 1,
                  "closest_lead_ps": 20}, {"near_edges": 0, "closest_lead_ps": -1}):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.check_near("gate", "tt_near_end", found, "end")


def flop(name, bit, clock="cmp_i", net="edges", pins=("CLK", "D", "Q", "RESET_B")):
    nets = {"CLK": clock, "D": f"_001_[{bit}]", "Q": f"{net}[{bit}]", "RESET_B": "rst_n"}
    body = ",\n".join(f"    .{pin}({nets[pin]})" for pin in pins)
    return f"  sg13g2_dfrbpq_1 {name} (\n{body}\n  );\n"


def netlist(flops):
    return ("module ctrl(clk, cmp_i);\n  input cmp_i;\n  wire [7:0] edges;\n"
            "  sg13g2_nand2_1 _100_ (\n    .A(edges[2]),\n    .B(edges[1]),\n    .Y(_050_)\n  );\n"
            + "".join(flops) + "endmodule\n")


NAMES = [f"_{300 + bit}_" for bit in range(8)]


FOUND = [(name, f"edges[{bit}]") for bit, name in enumerate(NAMES)]


def test_counter_flops_known_answer():
    text = netlist(flop(name, bit) for bit, name in enumerate(NAMES))
    assert logic_bench.counter_flops(text) == FOUND
    assert logic_bench.counter_define(FOUND) == \
        "-DCOUNTER={" + ",".join(f"dut.edges[{bit}]" for bit in range(7, -1, -1)) + "}"


def test_counter_flops_either_order():
    # instances listed MSB first and pins in another order give the same answer
    text = netlist(flop(name, bit, pins=("Q", "RESET_B", "D", "CLK"))
                   for bit, name in reversed(list(enumerate(NAMES))))
    assert logic_bench.counter_flops(text) == FOUND


def test_counter_flops_after_place_and_route():
    # escaped bit names and instance names, and clock tree nets, as the stock flow writes them
    flops = [f" sg13g2_dfrbpq_1 \\edges[{bit}]$_DFF_PN0_  (.RESET_B(rst_n),\n    .D(_00{bit}_),\n"
             f"    .Q(\\edges[{bit}] ),\n    .CLK(clknet_1_{bit % 2}__leaf_cmp_i));\n"
             for bit in range(8)]
    found = logic_bench.counter_flops(netlist(flops))
    assert found == [(f"\\edges[{bit}]$_DFF_PN0_", f"\\edges[{bit}]") for bit in range(8)]
    assert logic_bench.counter_define(found).startswith("-DCOUNTER={dut.\\edges[7] ,dut.")


@pytest.mark.parametrize("flops", [
    [flop(name, bit) for bit, name in enumerate(NAMES) if bit != 5],
    [flop(name, bit, net="count") for bit, name in enumerate(NAMES)],
    [flop(name, bit, clock="cmp_r" if bit == 3 else "cmp_i") for bit, name in enumerate(NAMES)],
    [flop(name, bit) for bit, name in enumerate(NAMES)] + [flop("_399_", 4)],
    [flop(name, bit) for bit, name in enumerate(NAMES)] + [flop("_399_", 8)],
    [],
])
def test_counter_flops_missing_or_wrong(flops):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.counter_flops(netlist(flops))


def sdf(delays, timescale="1ns"):
    cells = "".join(f""" (CELL
  (CELLTYPE "sg13g2_dfrbpq_1")
  (INSTANCE {name})
  (DELAY
   (ABSOLUTE
    (IOPATH CLK Q ({rise}) ({fall}))
    (IOPATH RESET_B Q () (0.000:0.000:0.000))
   )
  )
 )
""" for name, (rise, fall) in delays.items())
    return f'(DELAYFILE\n (SDFVERSION "3.0")\n (TIMESCALE {timescale})\n{cells})\n'


DELAYS = {"_300_": ("0.226:0.231:0.236", "0.219:0.223:0.227"),
          "_301_": ("0.239:0.246:0.252", "0.212:0.216:0.219")}


def test_clock_to_output_known_answer():
    found = logic_bench.clock_to_output(sdf(DELAYS), ["_300_", "_301_"])
    assert found == {"_300_": (231, 223), "_301_": (246, 216)}
    assert logic_bench.sweep_leads(found) == list(range(205, 261, 5))


def test_clock_to_output_either_order():
    reverse = dict(reversed(list(DELAYS.items())))
    ps = {name: tuple(":".join(str(round(float(value) * 1000)) for value in triplet.split(":"))
                      for triplet in pair) for name, pair in reverse.items()}
    found = logic_bench.clock_to_output(sdf(ps, "1ps"), ["_301_", "_300_"])
    assert found == {"_300_": (231, 223), "_301_": (246, 216)}
    assert logic_bench.sweep_leads(found) == list(range(205, 261, 5))


@pytest.mark.parametrize("text, names", [
    (sdf(DELAYS), ["_300_", "_302_"]),
    (sdf(DELAYS).replace("0.226:0.231:0.236", "0.226::0.236"), ["_300_"]),
    (sdf(DELAYS).replace("0.226:0.231:0.236", "0.226:x:0.236"), ["_300_"]),
    (sdf(DELAYS).replace("0.219:0.223:0.227", "0.000:0.000:0.000"), ["_300_"]),
    (sdf(DELAYS).replace("(TIMESCALE 1ns)", ""), ["_300_"]),
    (sdf(DELAYS, "1us"), ["_300_"]),
    (sdf(DELAYS).replace("IOPATH CLK Q", "IOPATH D Q"), ["_300_"]),
    (sdf(DELAYS) + sdf({"_300_": DELAYS["_300_"]}), ["_300_"]),
])
def test_clock_to_output_garbled(text, names):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.clock_to_output(text, names)


def test_sweep_leads_out_of_range():
    for delays in ({}, {"_300_": (5.0, 4.0)}, {"_300_": (1995.0, 1990.0)}):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.sweep_leads(delays)


def test_check_lead():
    logic_bench.check_lead("gate", "tt_step_215ps", {"near_edges": 4, "closest_lead_ps": 215}, 215)
    for found in ({"near_edges": 4, "closest_lead_ps": 220}, {"near_edges": 0,
                  "closest_lead_ps": -1}):
        with pytest.raises(logic_bench.BenchError):
            logic_bench.check_lead("gate", "tt_step_215ps", found, 215)
