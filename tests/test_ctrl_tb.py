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
