import numpy as np
import pytest

from model import linearity

STEP = 0.1e-9
LSB = 1e-9
INPUTS = np.arange(321) * STEP


def words(edges):
    """Codes of the 0 to 32 nA sweep for transitions 1 to 32 at the given inputs."""
    codes = np.searchsorted(np.asarray(edges), INPUTS, side="right")
    over = codes >= 32
    return np.where(over, 0, codes), over


def ideal_edges():
    # halfway between sweep points, so the measured transitions are exact
    return (np.arange(1, 33) - 0.05) * LSB


def test_ideal_converter():
    codes, over = words(ideal_edges())
    assert linearity.missing_codes(INPUTS, codes, over) == 0
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(0, abs=1e-9)
    assert linearity.inl(INPUTS, codes, over) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("wide", [10, 11])
def test_dnl_picks_the_worst_code_in_either_order(wide):
    # one code 0.5 LSB wide and its neighbour 1.5 LSB wide, in both orders, plus a smaller error
    edges = ideal_edges().copy()
    edges[wide] += 0.5 * LSB if wide == 10 else -0.5 * LSB
    edges[20] += 0.2 * LSB
    codes, over = words(edges)
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(0.5, abs=1e-6)


def test_inl_of_a_bowed_transfer():
    # transitions bowed by 0.3 LSB at mid-scale, zero at the end points
    edges = ideal_edges().copy()
    bow = 0.3 * np.sin(np.pi * np.arange(31) / 30)
    edges[:31] += np.round(bow * 10) / 10 * LSB
    codes, over = words(edges)
    assert linearity.inl(INPUTS, codes, over) == pytest.approx(0.3, abs=1e-6)
    assert linearity.inl(INPUTS, codes, over) < 0.35


def test_negative_inl_counts_as_large():
    edges = ideal_edges().copy()
    edges[15] -= 0.4 * LSB
    codes, over = words(edges)
    assert linearity.inl(INPUTS, codes, over) == pytest.approx(0.4, abs=1e-6)


def test_missing_code():
    edges = ideal_edges().copy()
    edges[5] = edges[6]
    codes, over = words(edges)
    assert linearity.missing_codes(INPUTS, codes, over) == 1
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(1.0, abs=0.05)


def test_half_gain_misses_half_the_codes():
    # 32 nA reaches code 16 with transitions at twice the ideal inputs; the codes found are even
    edges = 2 * np.arange(1, 33) * LSB - 0.05 * LSB
    codes, over = words(edges)
    assert linearity.missing_codes(INPUTS, codes, over) == 15
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(0, abs=1e-9)
    # transition 16 at 31.95 nA against 15.95 nA
    assert linearity.full_scale_error(INPUTS, codes, over, LSB) == pytest.approx(16, abs=1e-9)


def test_ideal_converter_has_no_full_scale_error():
    codes, over = words(ideal_edges())
    assert linearity.full_scale_error(INPUTS, codes, over, LSB) == pytest.approx(0, abs=1e-9)


def gain_loss_edges():
    # every code 1.1 LSB wide: transition k at 1.1 k - 0.05 nA, so 29 at 31.85 nA and 30 beyond
    return (1.1 * np.arange(1, 33) - 0.05) * LSB


def test_top_codes_out_of_reach_are_missing_and_not_dnl():
    codes, over = words(gain_loss_edges())
    levels = linearity.transitions(INPUTS, codes, over)
    assert levels[:29] == pytest.approx(gain_loss_edges()[:29], abs=1e-15)
    assert np.all(np.isnan(levels[29:]))
    assert linearity.missing_codes(INPUTS, codes, over) == 2
    # the codes found are all equal, so nothing shows as DNL or INL
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(0, abs=1e-9)
    assert linearity.inl(INPUTS, codes, over) == pytest.approx(0, abs=1e-9)
    # transition 29 at 31.85 nA against 28.95 nA
    assert linearity.full_scale_error(INPUTS, codes, over, LSB) == pytest.approx(2.9, abs=1e-9)


def test_profile_leaves_codes_out_of_reach_unmeasured():
    codes, over = words(gain_loss_edges())
    dnl, inl = linearity.profile(INPUTS, codes, over)
    assert dnl.shape == (30,) and inl.shape == (31,)
    assert np.all(np.isfinite(dnl[:28])) and np.all(np.isnan(dnl[28:]))
    assert np.all(np.isfinite(inl[:29])) and np.all(np.isnan(inl[29:]))


def test_late_last_code_found_shows_its_width():
    # transitions 1 to 29 in place, 30 at 31.55 nA and 31 beyond the sweep: code 29 is 2.6 nA wide
    edges = ideal_edges().copy()
    edges[29] = 31.55 * LSB
    edges[30:] = [33.05 * LSB, 34.05 * LSB]
    codes, over = words(edges)
    assert linearity.missing_codes(INPUTS, codes, over) == 1
    step = (31.55 - 0.95) / 29
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(2.6 / step - 1, abs=1e-9)
    assert linearity.full_scale_error(INPUTS, codes, over, LSB) == pytest.approx(1.6, abs=1e-9)


def test_high_gain_reads_early():
    # every code 0.9 LSB wide: transition k at 0.9 k + 0.05 nA, so 31 at 27.95 nA against 30.95 nA
    edges = (0.9 * np.arange(1, 33) + 0.05) * LSB
    codes, over = words(edges)
    assert over[-1]
    assert linearity.missing_codes(INPUTS, codes, over) == 0
    assert linearity.dnl(INPUTS, codes, over) == pytest.approx(0, abs=1e-9)
    assert linearity.full_scale_error(INPUTS, codes, over, LSB) == pytest.approx(-3.0, abs=1e-9)


def test_too_few_transitions_fail():
    # 32 nA reaches code 2 only
    codes, over = words(16 * np.arange(1, 33) * LSB - 0.05 * LSB)
    with pytest.raises(linearity.SweepError):
        linearity.dnl(INPUTS, codes, over)
    with pytest.raises(linearity.SweepError):
        linearity.full_scale_error(INPUTS, codes, over, 0.0)


def test_over_range_is_not_code_zero():
    codes, over = words(ideal_edges() - 0.5 * LSB)
    assert over[-1] and codes[-1] == 0
    assert linearity.missing_codes(INPUTS, codes, over) == 0


@pytest.mark.parametrize("bad", [
    lambda x, c, o: (x[:-1], c, o),
    lambda x, c, o: (x[::-1], c, o),
    lambda x, c, o: (np.where(x > 1e-8, np.nan, x), c, o),
    lambda x, c, o: (x, c + 40, o),
    lambda x, c, o: (x, c.astype(float) + 0.5, o),
    lambda x, c, o: (x, np.full_like(c, 3), o),
])
def test_garbled_sweep_fails(bad):
    codes, over = words(ideal_edges())
    with pytest.raises(linearity.SweepError):
        arguments = bad(INPUTS, codes, over)
        linearity.missing_codes(*arguments)
        linearity.dnl(*arguments)
