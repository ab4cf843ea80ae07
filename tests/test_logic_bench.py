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
