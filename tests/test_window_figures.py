import os

import pytest

from analysis import window_figures
from simulation.waveforms import WaveformError
from tests import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases")
STEP = 550e-6


def stepped_run(t_low, t_high, stop=900e-6, step=STEP, levels=(4.0, 28.0)):
    """Reference edges every t_low up to the step, a disturbed period after it, then every t_high."""
    rises, now = [], 5e-6
    while now < stop - t_high:
        rises.append(now)
        if now < step:
            now += t_low
        elif now < step + 50e-6:
            now += 1.5 * t_high
        else:
            now += t_high
    signals = {"cmp_r": synthetic.pulses(rises, t_low / 2),
               "level": synthetic.level([(step, levels[1])], initial=levels[0])}
    return synthetic.table(signals, stop)


def test_known_shift():
    lines = window_figures.figures(stepped_run(34e-6, 34.2e-6), synthetic.VDD)
    assert lines["t_r_low_us"] == pytest.approx(34.0, rel=1e-6)
    assert lines["t_r_high_us"] == pytest.approx(34.2, rel=1e-6)
    assert lines["t_r_shift_pct"] == pytest.approx(100 * (34.2 / 34 - 1), rel=1e-6)


def test_shorter_period_after_the_step_counts_the_same_way():
    lines = window_figures.figures(stepped_run(34.2e-6, 34e-6), synthetic.VDD)
    assert lines["t_r_low_us"] == pytest.approx(34.2, rel=1e-6)
    assert lines["t_r_shift_pct"] == pytest.approx(100 * (1 - 34 / 34.2), rel=1e-6)


def test_falling_level_is_read_too():
    lines = window_figures.figures(stepped_run(34e-6, 35e-6, levels=(28.0, 4.0)), synthetic.VDD)
    assert lines["t_r_shift_pct"] == pytest.approx(100 * (35 / 34 - 1), rel=1e-6)


def test_no_step_fails():
    run = stepped_run(34e-6, 34e-6, levels=(4.0, 4.0))
    with pytest.raises(WaveformError, match="step"):
        window_figures.figures(run, synthetic.VDD)


def test_too_few_periods_fail():
    with pytest.raises(WaveformError, match="fewer than"):
        window_figures.figures(stepped_run(80e-6, 34e-6), synthetic.VDD)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert window_figures.main([str(tmp_path / "window.dat")]) == 1


def test_garbled_file_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert window_figures.main([os.path.join(CASES, "garbled_convert.dat")]) == 1


def test_round_trip_prints_the_figure(tmp_path, monkeypatch, capsys):
    path = tmp_path / "window.dat"
    synthetic.write(path, stepped_run(34e-6, 34.1e-6))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert window_figures.main([str(path)]) == 0
    assert f"t_r_shift_pct = {100 * (34.1 / 34 - 1):.6g}" in capsys.readouterr().out
