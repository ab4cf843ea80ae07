import math
import os

import numpy as np
import pytest

from simulation.ngspice import SimulationError
from model import block_decks, blocks, transistor_period
from model.block_figures import (FigureError, capacitance, crossing_delay, gain, noise_figures,
                                 read_columns, settled_period)
from tests import synthetic

CASES = os.path.join(os.path.dirname(__file__), "cases")


def crossing_run(slope, threshold, delay, start, rising=True, stop=None):
    """A ramp from start at slope, and a comparator output that switches delay after the crossing."""
    edge = (threshold - start) / slope + delay
    stop = stop or 1.5 * edge
    time = np.linspace(0, stop, 20001)
    ramp = start + slope * time
    low, high = (0.0, synthetic.VDD) if rising else (synthetic.VDD, 0.0)
    output = np.where(time < edge, low, high)
    return time, ramp, output, np.full_like(time, threshold), edge


def test_rising_delay_after_the_crossing():
    time, ramp, output, threshold, _ = crossing_run(4.5e3, 0.44, 0.68e-6, 0.42)
    slope, delay = crossing_delay(time, ramp, output, threshold, 0.6, True)
    assert slope == pytest.approx(4.5e3, rel=1e-6)
    assert delay == pytest.approx(0.68e-6, abs=2e-9)


def test_early_trip_gives_a_negative_delay():
    time, ramp, output, threshold, _ = crossing_run(141.0, 0.44, -8.4e-6, 0.425)
    slope, delay = crossing_delay(time, ramp, output, threshold, 0.6, True)
    assert delay == pytest.approx(-8.4e-6, abs=0.02e-6)
    assert delay < 0


def test_falling_delay_at_the_lower_threshold():
    time, ramp, output, threshold, _ = crossing_run(-1.13e4, 0.297, 1.2e-6, 0.354, rising=False)
    slope, delay = crossing_delay(time, ramp, output, threshold, 0.6, False)
    assert slope == pytest.approx(-1.13e4, rel=1e-6)
    assert delay == pytest.approx(1.2e-6, abs=2e-9)


def test_output_already_switched_fails():
    time, ramp, output, threshold, _ = crossing_run(4.5e3, 0.44, 0.68e-6, 0.42)
    with pytest.raises(FigureError, match="far side"):
        crossing_delay(time, ramp, synthetic.VDD - output, threshold, 0.6, True)


def test_missing_edge_fails():
    time, ramp, output, threshold, edge = crossing_run(4.5e3, 0.44, 0.68e-6, 0.42)
    inside = time < 0.9 * edge
    with pytest.raises(FigureError, match="no rising edge"):
        crossing_delay(time[inside], ramp[inside], output[inside], threshold[inside], 0.6, True)


def test_output_switching_at_the_start_fails():
    time, ramp, output, threshold, edge = crossing_run(4.5e3, 0.44, 0.68e-6, 0.42)
    early = np.where(time < 0.05 * edge, 0.0, synthetic.VDD)
    with pytest.raises(FigureError, match="of the way"):
        crossing_delay(time, ramp, early, threshold, 0.6, True)


def test_ramp_against_its_edge_fails():
    time, ramp, output, threshold, _ = crossing_run(4.5e3, 0.44, 0.68e-6, 0.42)
    with pytest.raises(FigureError, match="runs against"):
        crossing_delay(time, 0.86 - ramp, output, threshold, 0.6, True)


def step_response(c, step=32e-9, half=2e-6, leak=0.3e-12):
    time = np.linspace(0, 2 * half, 4001)
    current = np.where(time < half, step, -step) + leak
    ramp = 0.36 + np.concatenate([[0], np.cumsum(current[:-1] * np.diff(time))]) / c
    return time, ramp


def test_capacitance_from_the_step():
    time, ramp = step_response(3.53e-12)
    assert capacitance(time, ramp, 32e-9, 2e-6) == pytest.approx(3.53e-12, rel=1e-4)


def test_capacitance_with_the_step_reversed_fails():
    time, ramp = step_response(3.53e-12, step=-32e-9)
    with pytest.raises(FigureError, match="do not follow"):
        capacitance(time, ramp, 32e-9, 2e-6)


def test_gains_of_source_and_sink():
    pin = np.array([1e-9, 16e-9])
    assert gain(pin, np.array([0.98e-9, 15.7e-9])) == pytest.approx([0.98, 0.98125])
    assert gain(pin, np.array([-0.99e-9, -15.9e-9]), sink=True) == pytest.approx([0.99, 0.99375])


def test_gain_at_zero_pin_current_fails():
    with pytest.raises(FigureError):
        gain(np.array([0.0, 1e-9]), np.array([1e-12, 1e-9]))


def single_pole(density, pole, dc_gain=230.0):
    frequency = np.logspace(2, 9, 141)
    referred = np.full_like(frequency, density)
    output = referred * dc_gain / np.sqrt(1 + (frequency / pole) ** 2)
    return frequency, output, referred


def test_noise_over_a_single_pole():
    frequency, output, referred = single_pole(0.3e-6, 110e3)
    rms, bandwidth = noise_figures(frequency, output, referred, 1e3)
    assert bandwidth == pytest.approx(110e3, rel=0.01)
    assert rms == pytest.approx(0.3e-6 * math.sqrt(110e3 - 1e3), rel=0.01)


def test_noise_with_a_gain_that_never_falls_fails():
    frequency, _, referred = single_pole(0.3e-6, 110e3)
    with pytest.raises(FigureError, match="3 dB"):
        noise_figures(frequency, 230 * referred, referred, 1e3)


def test_noise_spectrum_that_misses_the_lower_bound_fails():
    frequency, output, referred = single_pole(0.3e-6, 110e3)
    with pytest.raises(FigureError, match="misses"):
        noise_figures(frequency, output, referred, 10.0)


def test_settled_period_leaves_out_the_first():
    edges = [2e-6, 76e-6, 148e-6, 220e-6, 292.3e-6]
    period, count = settled_period(edges, 1, 3)
    assert period == pytest.approx((292.3e-6 - 76e-6) / 3)
    assert count == 3


def test_too_few_periods_fail():
    with pytest.raises(FigureError, match="fewer than 3"):
        settled_period([2e-6, 76e-6, 148e-6, 220e-6], 1, 3)


def loops_table(t_i, t_r, first=2e-6, stop=330e-6):
    def rises(period, slow_first):
        times, now = [], first
        while now < stop - 1e-6:
            times.append(now)
            now += period * (1.01 if slow_first and len(times) == 1 else 1.0)
        return times
    return synthetic.table({"cmp_i": synthetic.pulses(rises(t_i, True), t_i / 2),
                            "cmp_r": synthetic.pulses(rises(t_r, False), t_r / 2)}, stop)


def test_transistor_periods_of_both_loops():
    result = transistor_period.figures(loops_table(72.1e-6, 35.9e-6), synthetic.VDD)
    assert result["input_period_s"] == pytest.approx(72.1e-6, rel=1e-6)
    assert result["reference_period_s"] == pytest.approx(35.9e-6, rel=1e-6)
    assert result["input_periods"] == 3
    assert result["input_period_spread_s"] == pytest.approx(0.0, abs=1e-12)


def test_transistor_periods_with_the_loops_swapped():
    result = transistor_period.figures(loops_table(35.9e-6, 72.1e-6, stop=700e-6), synthetic.VDD)
    assert result["input_period_s"] == pytest.approx(35.9e-6, rel=1e-6)
    with pytest.raises(FigureError, match="reference periods"):
        transistor_period.figures(loops_table(35.9e-6, 72.1e-6, stop=170e-6), synthetic.VDD)


def test_transistor_run_length_covers_the_counted_periods():
    assert transistor_period.run_length(0.297, 0.447) > 4 * 72.2e-6


def write_sweep(path, scale, columns):
    synthetic.write(path, {"i-sweep": np.asarray(scale), **columns})


def test_sweeps_merge_in_rising_current(tmp_path):
    write_sweep(tmp_path / "low.dat", [3.001e-9, 2.001e-9, 1.001e-9], {"vth_lo": np.array([0.3, 0.31, 0.32])})
    write_sweep(tmp_path / "low_fine.dat", [1.001e-9, 0.501e-9, 1e-12],
                {"vth_lo": np.array([0.32, 0.33, 0.34])})
    merged = blocks.Blocks(str(tmp_path), "", "", 1.2).sweep(str(tmp_path), "low", ["vth_lo"])
    assert merged["scale"] == pytest.approx([1e-12, 0.501e-9, 1.001e-9, 2.001e-9, 3.001e-9])
    assert merged["vth_lo"] == pytest.approx([0.34, 0.33, 0.32, 0.31, 0.3])


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        read_columns(str(tmp_path / "none.dat"), ["ramp_i"])
    with pytest.raises(FigureError, match="no column"):
        read_columns(os.path.join(CASES, "garbled_convert.dat"), ["ramp_i", "no_such_vector"])
    ragged = tmp_path / "ragged.dat"
    ragged.write_text("time ramp_i\n0 0.3\n1e-6\n")
    with pytest.raises(FigureError, match="fields"):
        read_columns(str(ragged), ["ramp_i"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time ramp_i\n0 0.3\n1e-6 0.3x\n")
    with pytest.raises(FigureError, match="unparsed"):
        read_columns(str(garbled), ["ramp_i"])


def test_echoed_values_must_appear_once():
    assert block_decks.echoed("leak_i_pa = 0.134837\n", ["leak_i_pa"]) == {"leak_i_pa": 0.134837}
    with pytest.raises(SimulationError, match="0 times"):
        block_decks.echoed("leak_r_pa = 0.1\n", ["leak_i_pa"])
    with pytest.raises(SimulationError, match="2 times"):
        block_decks.echoed("trip_v = 0.44\ntrip_v = 0.45\n", ["trip_v"])
    with pytest.raises(SimulationError, match="not a number"):
        block_decks.echoed("trip_v = nan(x)\n", ["trip_v"])


def test_transient_operating_point_voids_a_run():
    assert block_decks.failure("Note: Transient op started\nNote: Transient op finished successfully\n")
    stepped = "Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
    assert block_decks.failure(stepped) is None


def test_start_margin_stays_inside_the_window():
    assert blocks.start_margin(141.0, 0.14) == pytest.approx(15e-3)
    assert blocks.start_margin(4.5e3, 0.14) == pytest.approx(22.5e-3)
    assert blocks.start_margin(1.13e4, 0.09) == pytest.approx(0.054)


def test_blocks_without_signoff_fail(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main([str(tmp_path / "params.json")]) == 1
    with pytest.raises(KeyError):
        transistor_period.run(str(tmp_path), {"vth_lo_v": 0.3, "vth_hi_r_v": 0.45, "vth_hi_i_v": 0.46})
    assert not (tmp_path / "params.json").exists()
