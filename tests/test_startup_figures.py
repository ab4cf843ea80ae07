import pytest

from analysis import startup_figures
from simulation.waveforms import WaveformError
from tests import synthetic

PERIOD = 39e-6
STOP = 700e-6


def settling_edges(start, period=PERIOD, stop=STOP):
    """Two long periods of a loop still settling, then steady edges from start."""
    edges = [start - 2.6 * period, start - 1.2 * period]
    now = start
    while now < stop - period:
        edges.append(now)
        now += period
    return edges


def write_run(path, start_i, start_r):
    signals = {"cmp_i": synthetic.pulses(settling_edges(start_i), PERIOD / 2),
               "cmp_r": synthetic.pulses(settling_edges(start_r, 0.93 * PERIOD), PERIOD / 2)}
    synthetic.write(path, synthetic.table(signals, STOP))


def figures(tmp_path, monkeypatch, capsys, low, high):
    write_run(tmp_path / "startup_low.dat", *low)
    write_run(tmp_path / "startup_high.dat", *high)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    assert startup_figures.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


def test_later_loop_of_the_worse_run(tmp_path, monkeypatch, capsys):
    # input loop later in the low run, reference loop later in the high run, which is worse
    lines = figures(tmp_path, monkeypatch, capsys, low=(250e-6, 200e-6), high=(180e-6, 300e-6))
    assert lines["start_low_us"] == pytest.approx(250, abs=1e-3)
    assert lines["start_high_us"] == pytest.approx(300, abs=1e-3)
    assert lines["start_us"] == pytest.approx(300, abs=1e-3)


def test_later_loop_of_the_worse_run_swapped(tmp_path, monkeypatch, capsys):
    # reference loop later in the low run, which is worse, input loop later in the high run
    lines = figures(tmp_path, monkeypatch, capsys, low=(200e-6, 320e-6), high=(280e-6, 150e-6))
    assert lines["start_low_us"] == pytest.approx(320, abs=1e-3)
    assert lines["start_high_us"] == pytest.approx(280, abs=1e-3)
    assert lines["start_us"] == pytest.approx(320, abs=1e-3)


def write_unsettled(path, stop):
    edges = [20e-6 * 1.08 ** k for k in range(1, 60) if 20e-6 * 1.08 ** k < stop - 10e-6]
    signals = {"cmp_i": synthetic.pulses(edges, 2e-6),
               "cmp_r": synthetic.pulses(settling_edges(150e-6, stop=stop), PERIOD / 2)}
    synthetic.write(path, synthetic.table(signals, stop))


def test_loop_unsettled_in_a_short_run_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "startup_low.dat", 200e-6, 220e-6)
    write_unsettled(tmp_path / "startup_high.dat", STOP)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    assert startup_figures.main() == 1
    printed = capsys.readouterr()
    assert "start_us" not in printed.out
    assert "not steady" in printed.err


def test_loop_unsettled_in_the_full_run_reads_as_its_length(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "startup_low.dat", 200e-6, 220e-6)
    write_unsettled(tmp_path / "startup_high.dat", 1.1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    assert startup_figures.main() == 0
    printed = capsys.readouterr()
    assert "start_us = 1100" in printed.out
    assert "not steady" in printed.err


def test_missing_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path / "startup_low.dat", 200e-6, 220e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(synthetic.VDD))
    with pytest.raises(WaveformError, match="startup_high.dat"):
        startup_figures.main()
