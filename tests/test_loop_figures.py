import os

import pytest

from analysis import loop_figures
from simulation.waveforms import WaveformError
from tests import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases")


def free_run(t_r, t_i, stop=800e-6, settle=300e-6):
    """Both loops running, with slower and uneven periods before they settle."""
    def rises(period):
        times, now = [], 5e-6
        while now < stop - period:
            times.append(now)
            now += period * (1.3 if now < settle else 1.0)
        return times
    signals = {"cmp_i": synthetic.pulses(rises(t_i), t_i / 2),
               "cmp_r": synthetic.pulses(rises(t_r), t_r / 2)}
    return synthetic.table(signals, stop)


def test_known_ratio_error():
    lines = loop_figures.figures(free_run(34e-6, 68.5e-6), synthetic.VDD, 16e-9)
    assert lines["t_r_us"] == pytest.approx(34.0, rel=1e-6)
    assert lines["t_i_us"] == pytest.approx(68.5, rel=1e-6)
    assert lines["ratio_error_lsb"] == pytest.approx(32 * 34 / 68.5 - 16, abs=1e-6)
    assert lines["ratio_error_lsb"] < 0
    assert lines["abs_ratio_error_lsb"] == pytest.approx(16 - 32 * 34 / 68.5, abs=1e-6)


def test_fast_input_gives_positive_error():
    lines = loop_figures.figures(free_run(34e-6, 66e-6), synthetic.VDD, 16e-9)
    assert lines["ratio_error_lsb"] == pytest.approx(32 * 34 / 66 - 16, abs=1e-6)
    assert lines["ratio_error_lsb"] > 0


def test_settling_periods_are_left_out():
    lines = loop_figures.figures(free_run(34e-6, 68e-6), synthetic.VDD, 16e-9)
    assert lines["abs_ratio_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_too_few_steady_periods_fail():
    with pytest.raises(WaveformError, match="fewer than 3 periods"):
        loop_figures.figures(free_run(34e-6, 150e-6, stop=700e-6), synthetic.VDD, 16e-9)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_IIN", "16e-9")
    assert loop_figures.main([str(tmp_path / "loops.dat")]) == 1


def test_garbled_file_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_IIN", "16e-9")
    assert loop_figures.main([os.path.join(CASES, "garbled_convert.dat")]) == 1


def test_round_trip_prints_the_figure(tmp_path, monkeypatch, capsys):
    path = tmp_path / "loops.dat"
    data = free_run(34e-6, 68.5e-6)
    synthetic.write(path, {"time": data["time"], "cmp_i": data["cmp_i"], "cmp_r": data["cmp_r"]})
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_IIN", "16e-9")
    assert loop_figures.main([str(path)]) == 0
    assert f"abs_ratio_error_lsb = {16 - 32 * 34 / 68.5:.6g}" in capsys.readouterr().out
