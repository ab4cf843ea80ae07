import math

import numpy as np
import pytest

from model import converter, sweep

CAPACITANCE = 3.7e-12
WINDOW = 0.15
IREF = 32e-9
TAU = 0.5e-6
INPUTS = [1e-9, 4e-9, 16e-9, 28e-9, 40e-9]


def params(tau=0.0, r_c=0.0, leakage=0.0, noise=0.0, source=1.0, sink=1.0, trim=4):
    iin = np.array(INPUTS)
    return {
        "corner": "tt", "vdd": 1.2, "temp": 27, "trim": trim, "iref_a": IREF,
        "ramp_capacitance_f": CAPACITANCE,
        "leakage_a": leakage,
        "thresholds": {"iin_a": INPUTS, "vth_lo_v": [0.3] * 5, "vth_hi_r_v": [0.3 + WINDOW] * 5,
                       "vth_hi_i_v": list(0.3 + WINDOW + r_c * np.maximum(IREF - iin, 0))},
        "steer": {"iin_a": INPUTS, "source_gain": [source] * 5, "sink_gain": [sink] * 5},
        "comparator": {"slope_v_per_s": [1e2, 1e3, 1e4, 1e5], "delay_rise_s": [tau] * 4,
                       "delay_fall_s": [tau] * 4},
        "noise": {"input_rms_v": noise, "bandwidth_hz": 1e6},
    }


def test_period_without_delay():
    blocks = converter.Blocks(params())
    reference, inner = converter.loops(blocks, 16e-9)
    assert reference.period_s == pytest.approx(2 * CAPACITANCE * WINDOW / IREF, rel=1e-12)
    assert inner.period_s == pytest.approx(2 * CAPACITANCE * WINDOW / 16e-9, rel=1e-12)
    assert inner.high_s == pytest.approx(inner.period_s / 2, rel=1e-12)


def test_each_period_gains_four_delays():
    blocks = converter.Blocks(params(tau=TAU))
    reference, _ = converter.loops(blocks, 16e-9)
    assert reference.period_s == pytest.approx(2 * CAPACITANCE * WINDOW / IREF + 4 * TAU, rel=1e-12)


def test_uncompensated_error_peaks_mid_range():
    # 32 r (1 - r) 4 tau / T_R0 to first order
    blocks = converter.Blocks(params(tau=TAU))
    t_r0 = 2 * CAPACITANCE * WINDOW / IREF
    for iin in (4e-9, 16e-9, 28e-9):
        ratio = iin / IREF
        expected = 32 * ratio * (1 - ratio) * 4 * TAU / t_r0
        assert converter.ratio_error(blocks, iin) == pytest.approx(expected, rel=0.05)
    assert converter.ratio_error(blocks, 16e-9) > converter.ratio_error(blocks, 4e-9) > 0


def test_compensation_makes_the_ratio_exact():
    # R_c C = 2 tau
    blocks = converter.Blocks(params(tau=TAU, r_c=2 * TAU / CAPACITANCE))
    for iin in (4e-9, 16e-9, 28e-9):
        assert converter.ratio_error(blocks, iin) == pytest.approx(0, abs=1e-9)


def test_trim_scales_the_compensation():
    # R_c right at code 4 is 8/5 of that at code 7, which adds 0.6 x 2 C R_c (I_R - i) / i
    blocks = converter.Blocks(params(tau=TAU, r_c=2 * TAU / CAPACITANCE))
    t_r = 2 * CAPACITANCE * WINDOW / IREF + 4 * TAU
    expected = 32 * t_r / (2 * t_r + 0.6 * 4 * TAU) - 16
    assert converter.ratio_error(blocks, 16e-9, trim=7) == pytest.approx(expected, rel=1e-9)
    assert expected < -0.2
    assert converter.compensation(blocks, 16e-9, converter.NOMINAL, 7) == pytest.approx(
        1.6 * converter.compensation(blocks, 16e-9, converter.NOMINAL, 4), rel=1e-12)


def test_leakage_charges_the_ramp():
    blocks = converter.Blocks(params(leakage=1e-9))
    _, inner = converter.loops(blocks, 4e-9)
    rise = CAPACITANCE * WINDOW / 5e-9
    fall = CAPACITANCE * WINDOW / 3e-9
    assert inner.period_s == pytest.approx(rise + fall, rel=1e-12)
    assert inner.high_s == pytest.approx(fall, rel=1e-12)


def test_gains_set_the_slopes():
    blocks = converter.Blocks(params(source=1.1, sink=0.9))
    _, inner = converter.loops(blocks, 16e-9)
    assert inner.slope_up == pytest.approx(1.1 * 16e-9 / CAPACITANCE, rel=1e-12)
    assert inner.slope_down == pytest.approx(0.9 * 16e-9 / CAPACITANCE, rel=1e-12)


@pytest.mark.parametrize("iin, code, ovf", [(0.0, 0, False), (1e-12, 0, False), (4.05e-9, 4, False),
                                            (16.05e-9, 16, False), (31.95e-9, 31, False),
                                            (32.05e-9, 0, True), (100e-9, 0, True)])
def test_conversion(iin, code, ovf):
    word = converter.convert(converter.Blocks(params()), iin)
    assert (word.code, word.ovf) == (code, ovf)


def test_jitter_moves_only_an_edge_near_its_limit():
    blocks = converter.Blocks(params(noise=1e-4))
    generator = np.random.default_rng(1)
    assert converter.convert(blocks, 16.5e-9, generator=generator).code == 16
    codes = {converter.convert(blocks, 16e-9, generator=generator).code for _ in range(40)}
    assert codes == {15, 16}


class Ones:
    def standard_normal(self, count):
        return np.ones(count)


def test_walk_carries_each_crossing():
    blocks = converter.Blocks(params(noise=1e-3, source=2.0, sink=1.0))
    _, inner = converter.loops(blocks, 16e-9)
    sigma_up = 1e-3 / inner.slope_up
    sigma_down = 1e-3 / inner.slope_down
    lateness = converter.walk(blocks, inner, 3, Ones())
    per_period = sigma_up * (1 + 2.0) + sigma_down * (1 + 0.5)
    assert lateness[0] == pytest.approx(sigma_up + sigma_down * 1.5, rel=1e-12)
    assert np.diff(lateness) == pytest.approx([per_period] * 2, rel=1e-12)


def test_timing_for_the_logic_bench():
    timing = converter.timing(converter.Blocks(params(tau=TAU)), 16e-9)
    assert timing.reference.period_s == pytest.approx(2 * CAPACITANCE * WINDOW / IREF + 4 * TAU)
    assert converter.timing(converter.Blocks(params()), 0.0).input is None


@pytest.mark.parametrize("change", [
    lambda p: p.pop("ramp_capacitance_f"),
    lambda p: p["steer"].update(sink_gain=[1.0] * 4),
    lambda p: p["comparator"].update(slope_v_per_s=[1e2, 1e4, 1e3, 1e5]),
    lambda p: p["thresholds"].update(vth_hi_r_v=[0.3] * 5),
    lambda p: p.update(ramp_capacitance_f="3.7p"),
    lambda p: p["noise"].update(input_rms_v=math.nan),
])
def test_garbled_parameters_fail(change):
    broken = params()
    change(broken)
    with pytest.raises(converter.ParameterError):
        converter.Blocks(broken)


def test_sweep_ratio_error_is_the_convert_benches_figure():
    # uncompensated: the largest error is at 16 nA, where 32 T_R / T_I - 16 is exact
    blocks = converter.Blocks(params(tau=TAU))
    t_r = 2 * CAPACITANCE * WINDOW / IREF + 4 * TAU
    t_i = 2 * CAPACITANCE * WINDOW / 16e-9 + 4 * TAU
    errors = sweep.ratio_errors(blocks, np.array([0.0, 4e-9, 16e-9, 28e-9]))
    assert np.isnan(errors[0])
    assert errors[2] == pytest.approx(32 * t_r / t_i - 16, rel=1e-12)
    assert sweep.max_ratio_error(blocks) == pytest.approx(errors[2], rel=1e-3)


def test_compensation_in_one_direction_only_leaves_mid_range_uncompensated():
    # R_c carries max(0.5 I_R - i_I, 0), as with the steering cell's PMOS copy at half width:
    # exact at zero input, uncompensated from 16 nA up
    r_c = 2 * TAU / CAPACITANCE
    half = params(tau=TAU)
    half["thresholds"]["vth_hi_i_v"] = list(0.3 + WINDOW + r_c * np.maximum(IREF / 2 - np.array(INPUTS), 0))
    blocks = converter.Blocks(half)
    uncompensated = converter.Blocks(params(tau=TAU))
    assert converter.ratio_error(blocks, 16e-9) == pytest.approx(
        converter.ratio_error(uncompensated, 16e-9), rel=1e-12)
    # within 1 to 28 nA, where the thresholds of params() hold their points without clamping
    inside = np.arange(10, 281) * 1e-10
    assert sweep.max_ratio_error(blocks, inside) == pytest.approx(
        sweep.max_ratio_error(uncompensated, inside), rel=1e-3)
    assert sweep.max_ratio_error(converter.Blocks(params(tau=TAU, r_c=r_c)), inside) < 1e-9


def test_an_input_loop_that_stops_has_an_endless_period():
    # 2 nA of leakage outruns the sink at 1 nA, so the ramp never falls
    blocks = converter.Blocks(params(leakage=2e-9))
    assert sweep.ratio_errors(blocks, np.array([1e-9]))[0] == pytest.approx(-1.0, rel=1e-12)
