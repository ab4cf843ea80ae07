import os
import subprocess

import pytest

from analysis import logic_bench
from model import stimulus
from tests.test_stimulus import small_case


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    work = tmp_path_factory.mktemp("ctrl_tb")
    binary = work / "rtl.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), logic_bench.BENCH,
                    logic_bench.SOURCE], check=True)
    return binary


def run(bench, path):
    return subprocess.run(["vvp", "-n", str(bench), f"+case={path}"], capture_output=True,
                          text=True)


def written(tmp_path, case):
    path = tmp_path / "small.case"
    stimulus.write_case(path, case, "pytest")
    return path


def test_known_case_passes(bench, tmp_path):
    done = run(bench, written(tmp_path, small_case()))
    found = logic_bench.figures(done.stdout, logic_bench.CASE_FIGURES)
    assert done.returncode == 0
    assert found["words"] == found["expected_words"] == 2
    assert found["failures"] == 0
    assert found["lower_words"] == 0


def test_wrong_word_fails(bench, tmp_path):
    case = small_case()
    case.words[1] = stimulus.control.Word(13, False, 13, case.words[1].stored_s,
                                          case.words[1].valid_s, (13, False))
    done = run(bench, written(tmp_path, case))
    assert done.returncode == 1
    assert logic_bench.figures(done.stdout, ("failures",))["failures"] == 1


def test_missing_word_fails(bench, tmp_path):
    case = small_case()
    case.words.append(case.words[1])
    done = run(bench, written(tmp_path, case))
    found = logic_bench.figures(done.stdout, logic_bench.CASE_FIGURES)
    assert (found["words"], found["expected_words"], found["failures"]) == (2, 3, 1)


def test_late_valid_fails(bench, tmp_path):
    case = small_case()
    word = case.words[0]
    case.words[0] = stimulus.control.Word(word.code, word.ovf, word.count, word.stored_s,
                                          word.valid_s + 2 * case.tolerance_s, word.lower)
    done = run(bench, written(tmp_path, case))
    assert logic_bench.figures(done.stdout, ("failures",))["failures"] == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("clock ", "clock x"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("end")),
    lambda text: text.replace("\ni 0\n", "\n", 1),
    lambda text: text.replace("set 1200000 en 1", "set 1200000 enable 1"),
    lambda text: text.replace("word 12 0 12 0", "word 12 x 12 0"),
    lambda text: text.replace("reference 10000000 5000000", "reference 10000000 15000000"),
])
def test_garbled_case_fails(bench, tmp_path, change):
    path = written(tmp_path, small_case())
    path.write_text(change(path.read_text()))
    done = run(bench, path)
    assert done.returncode != 0
    assert "case error" in done.stdout
    assert "failures =" not in done.stdout


def test_short_offsets_fail(bench, tmp_path):
    case = small_case()
    case.input_offsets = case.input_offsets[:3]
    done = run(bench, written(tmp_path, case))
    assert done.returncode != 0
    assert "no jitter offset" in done.stdout


def test_counter_figures_of_the_control(bench, tmp_path):
    done = run(bench, written(tmp_path, small_case()))
    found = logic_bench.figures(done.stdout, logic_bench.CASE_FIGURES)
    # the first edge parks at 7 us, then 12 edges a window and one parking edge after it
    assert (found["counter_edges"], found["counter_misses"], found["wrong_words"]) == (34, 0, 0)


def test_binary_counter_fails(tmp_path):
    # the planted fault: the words stay right in the RTL, every step to an even count moves
    # more than one bit
    source = tmp_path / "rtl" / "ctrl.sv"
    source.parent.mkdir()
    source.write_text(open(logic_bench.SOURCE).read())
    patch = os.path.join(os.path.dirname(__file__), "faults", "ctrl_binary_counter.patch")
    subprocess.run(["patch", "-s", "-p1", "-i", patch], cwd=tmp_path, check=True)
    binary = tmp_path / "binary.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), logic_bench.BENCH, str(source)],
                   check=True)
    done = run(binary, written(tmp_path, small_case()))
    found = logic_bench.figures(done.stdout, logic_bench.CASE_FIGURES)
    assert done.returncode == 1
    assert (found["counter_edges"], found["counter_misses"]) == (34, 17)
    assert found["failures"] == 17 and found["wrong_words"] == 0


# A stand-in for the control whose counter steps as +mode= says, each bit at its own time
# in either order, and which never parks the loop or gives a word.
STUB = """\
`timescale 1ps/1ps
module ctrl (input logic clk, rst_n, en, cmp_i, cmp_r, output logic park_i,
             output logic [4:0] code, output logic ovf, valid);
  localparam GRAY = 0, BINARY_UP = 1, BINARY_DOWN = 2, STUCK = 3, GLITCH = 4, UNKNOWN = 5;
  logic [7:0] edges = 8'bx, next;
  int n = 0, mode = GRAY;
  initial void'($value$plusargs("mode=%d", mode));
  assign {park_i, code, ovf, valid} = '0;
  always @(negedge rst_n) begin
    n = 0;
    edges = '0;
  end
  always @(posedge cmp_i)
    if (rst_n) begin
      n++;
      next = n ^ (n >> 1);
      if (mode == BINARY_UP || mode == BINARY_DOWN)
        next = n;
      if (mode == BINARY_DOWN)
        for (int k = 7; k >= 0; k--) #10 edges[k] = next[k];
      else if (mode == GLITCH) begin
        #200 edges = next;
        #50 edges[7] = ~edges[7];
        #50 edges[7] = ~edges[7];
      end else if (mode == UNKNOWN)
        #200 edges = n == 5 ? 8'bx : next;
      else if (mode != STUCK)
        for (int k = 0; k < 8; k++) #10 edges[k] = next[k];
    end
endmodule
"""

MODES = ("gray", "binary_up", "binary_down", "stuck", "glitch", "unknown")


@pytest.fixture(scope="module")
def stub(tmp_path_factory):
    work = tmp_path_factory.mktemp("ctrl_stub")
    (work / "stub.sv").write_text(STUB)
    binary = work / "stub.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), logic_bench.BENCH,
                    str(work / "stub.sv")], check=True)
    return binary


# Without a park the small case gives 36 input edges, at 7 + 26.3 k us; a binary count
# moves more than one bit on the 18 steps to an even count.
@pytest.mark.parametrize("mode, misses", [
    ("gray", 0), ("binary_up", 18), ("binary_down", 18), ("stuck", 36), ("glitch", 36),
    ("unknown", 2),
])
def test_counter_check_known_answers(stub, tmp_path, mode, misses):
    case = small_case()
    case.input_offsets += [0] * 10
    path = written(tmp_path, case)
    done = subprocess.run(["vvp", "-n", str(stub), f"+case={path}",
                           f"+mode={MODES.index(mode)}"], capture_output=True, text=True)
    found = logic_bench.figures(done.stdout, logic_bench.CASE_FIGURES)
    assert (found["counter_edges"], found["counter_misses"]) == (36, misses)
    assert found["failures"] == misses + 2  # and the two words that never came


def test_counter_without_its_name_fails(tmp_path):
    source = tmp_path / "renamed.sv"
    source.write_text(STUB.replace("edges", "count"))
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "renamed.vvp"),
                           logic_bench.BENCH, str(source)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "edges" in done.stdout + done.stderr
