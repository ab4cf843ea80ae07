import numpy as np
import pytest

from analysis.convert_figures import SIGNALS, figures
from analysis.edges import conversion, ideal_code, steady_start
from simulation.waveforms import WaveformError, read_table
from tests import synthetic

T_R = 39e-6


def test_ideal_code_on_and_off_edges():
    assert ideal_code(16e-9, 32e-9) == 16
    assert ideal_code(4e-9, 32e-9) == 4
    assert ideal_code(28e-9, 32e-9) == 28
    assert ideal_code(16.4e-9, 32e-9) == 16
    assert ideal_code(40e-9, 32e-9) == 40


def test_known_count_and_ratio():
    # 32 t_r / t_i = 16.5, so 16 input edges fall in the window
    t_i = 32 * T_R / 16.5
    data, t_start, t_stop = synthetic.conversion_run(T_R, t_i, code=16)
    result = conversion(data, synthetic.VDD, 16e-9, 32e-9)
    assert result.count_edges == 16
    assert result.code == 16 and result.ovf == 0
    assert result.error_lsb == 0
    assert result.ratio_error_lsb == pytest.approx(0.5, abs=1e-3)
    assert result.abs_error_lsb == pytest.approx(0.5, abs=1e-3)
    assert result.t_r == pytest.approx(T_R, rel=1e-6)
    assert result.t_start == pytest.approx(t_start, abs=2e-9)
    assert result.rate_sps == pytest.approx(1 / (66 * T_R), rel=1e-6)
    assert result.timeout == 0
    lines = figures(data, synthetic.VDD, 16e-9)
    assert lines["timeout"] == 0 and lines["ideal_code"] == 16


def test_edge_that_lands_on_the_window_end_counts():
    # the 16th input edge falls exactly on t1, and (t0, t1] includes it
    t_i = 32 * T_R / 16
    data, _, t_stop = synthetic.conversion_run(T_R, t_i, code=16)
    result = conversion(data, synthetic.VDD, 16e-9, 32e-9)
    assert result.count_edges == 16
    assert result.ratio_error_lsb == pytest.approx(0.0, abs=1e-3)


def test_slow_input_reads_low_with_negative_ratio_error():
    t_i = 32 * T_R / 15.2
    data, _, _ = synthetic.conversion_run(T_R, t_i, code=15)
    result = conversion(data, synthetic.VDD, 16e-9, 32e-9)
    assert result.count_edges == 15
    assert result.error_lsb == -1
    assert result.ratio_error_lsb == pytest.approx(-0.8, abs=1e-3)
    assert result.abs_error_lsb == pytest.approx(1.0)


def test_worst_of_code_and_ratio_error_in_both_orders():
    # ratio error larger than the code error
    data, _, _ = synthetic.conversion_run(T_R, 32 * T_R / 17.6, code=17)
    high_ratio = conversion(data, synthetic.VDD, 16e-9, 32e-9)
    assert high_ratio.error_lsb == 1
    assert high_ratio.abs_error_lsb == pytest.approx(1.6, abs=1e-3)

    # code error larger than the ratio error, the control having stored a wrong code
    data, _, _ = synthetic.conversion_run(T_R, 32 * T_R / 16.2, code=19)
    high_code = conversion(data, synthetic.VDD, 16e-9, 32e-9)
    assert high_code.error_lsb == 3
    assert high_code.abs_error_lsb == pytest.approx(3.0)


def test_overflow_reads_as_full_scale():
    data, _, _ = synthetic.conversion_run(T_R, 32 * T_R / 100, code=0, ovf=1)
    result = conversion(data, synthetic.VDD, 100e-9, 32e-9)
    assert result.ovf == 1
    assert result.count_edges == 100
    assert result.error_lsb == 32 - 100


def test_timeout_without_window():
    data, _, _ = synthetic.conversion_run(T_R, 1.0, code=0, park=False)
    result = conversion(data, synthetic.VDD, 0.0, 32e-9)
    assert result.code == 0 and result.count_edges is None
    assert result.ratio_error_lsb is None
    assert result.error_lsb == 0
    assert result.t_r == pytest.approx(T_R, rel=1e-6)
    assert result.timeout == 1


# a slow input after power-up parks just before the timeout and is released before valid
T_SLOW = 35.9e-6


def test_timeout_after_a_late_park():
    data, t_valid = synthetic.timeout_run(T_SLOW)
    result = conversion(data, synthetic.VDD, 1.5e-9, 32e-9)
    assert result.timeout == 1
    assert result.code == 0 and result.ovf == 0
    assert result.ideal == 1
    assert result.error_lsb == -1
    assert result.abs_error_lsb == pytest.approx(1.0)
    assert result.ratio_error_lsb is None and result.count_edges is None
    assert result.t_start is None and result.t_stop is None
    assert result.t_r == pytest.approx(T_SLOW, rel=1e-6)
    assert result.t_conv == pytest.approx(t_valid - 5e-6, abs=2e-9)

    lines = figures(data, synthetic.VDD, 1.5e-9)
    assert lines["timeout"] == 1
    assert lines["code"] == 0 and lines["ideal_code"] == 1 and lines["error_lsb"] == -1
    assert "ratio_error_lsb" not in lines and "count_edges" not in lines


def test_timeout_error_follows_the_input():
    data, _ = synthetic.timeout_run(T_SLOW)
    assert conversion(data, synthetic.VDD, 2.5e-9, 32e-9).error_lsb == -2
    assert conversion(data, synthetic.VDD, 0.5e-9, 32e-9).error_lsb == 0


def test_short_window_with_a_code_fails():
    data, _ = synthetic.timeout_run(T_SLOW, code=5)
    with pytest.raises(WaveformError, match="only 0 cmp_r edges after the release.*code 5"):
        conversion(data, synthetic.VDD, 1.5e-9, 32e-9)


def test_word_too_soon_after_reset_fails():
    data, _ = synthetic.timeout_run(T_SLOW, timeout_edge=20)
    with pytest.raises(WaveformError, match="before 32 could pass"):
        conversion(data, synthetic.VDD, 1.5e-9, 32e-9)


def test_truncated_reference_before_a_timeout_fails():
    # five reference periods missing from the file in the last 32 before valid
    data, t_valid = synthetic.timeout_run(T_SLOW, timeout_edge=45)
    keep = (data["time"] < t_valid - 20 * T_SLOW) | (data["time"] > t_valid - 14 * T_SLOW)
    truncated = {name: values[keep] for name, values in data.items()}
    with pytest.raises(WaveformError, match="no cmp_r edge for"):
        conversion(truncated, synthetic.VDD, 1.5e-9, 32e-9)
    without_park = {name: values for name, values in truncated.items()}
    without_park["park_i"] = np.zeros_like(without_park["park_i"])
    with pytest.raises(WaveformError, match="no release before valid, and no timeout"):
        conversion(without_park, synthetic.VDD, 1.5e-9, 32e-9)


def test_figures_report_ramp_extremes_and_headroom():
    data, _, _ = synthetic.conversion_run(T_R, 32 * T_R / 16.5, code=16)
    lines = figures(data, synthetic.VDD, 16e-9)
    assert lines["ramp_i_max_v"] == pytest.approx(0.45, abs=2e-3)
    assert lines["ramp_i_min_v"] == pytest.approx(0.30, abs=2e-3)
    assert lines["tail_i_vsd_mv"] == pytest.approx(300, abs=1e-6)


def test_missing_valid_pulse_fails():
    data, _, _ = synthetic.conversion_run(T_R, 32 * T_R / 16.5, code=16)
    data["valid"] = np.zeros_like(data["valid"])
    with pytest.raises(WaveformError, match="valid"):
        conversion(data, synthetic.VDD, 16e-9, 32e-9)


def test_window_cut_short_fails():
    data, _, t_stop = synthetic.conversion_run(T_R, 32 * T_R / 16.5, code=16)
    data["cmp_r"] = np.where(data["time"] > t_stop - 5 * T_R, 0.0, data["cmp_r"])
    with pytest.raises(WaveformError, match="cmp_r edges"):
        conversion(data, synthetic.VDD, 16e-9, 32e-9)


def test_steady_start():
    edges = np.array([0.0, 50.0, 90.0, 129.0, 168.0, 207.0, 246.0, 285.0])
    assert steady_start(edges) == pytest.approx(90.0)
    assert steady_start(edges[:5]) is None
    drifting = np.cumsum([10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0, 80.0])
    assert steady_start(drifting) is None


def test_read_table_round_trip(tmp_path):
    data, _, _ = synthetic.conversion_run(T_R, 32 * T_R / 16.5, code=16)
    path = tmp_path / "convert.dat"
    synthetic.write(path, data)
    again = read_table(path, SIGNALS)
    assert conversion(again, synthetic.VDD, 16e-9, 32e-9).code == 16
