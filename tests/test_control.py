import math

import pytest

from model import control
from model.timing import ConverterTiming, LoopTiming

US = 1e-6

# Reference edges at 5.5 + 10 k us and clock edges at 0.25 + k us. en rises at 1.2 us,
# reaches en_sync at 2.25 us and arms the control at 5.5 us. The first input edge at 7 us
# parks the loop, the park is seen at 15.5 us, and the window opens at t0 = 25.5 us and
# ends at t1 = 345.5 us. The word is stored at 355.5 us and valid rises three clock edges
# later, at 358.25 us.
REFERENCE = LoopTiming(10 * US, 5 * US, 10 * US)
START = [(1 * US, "rst_n", 1), (1.2 * US, "en", 1)]


def timing(period_us, first_us=None):
    first = period_us if first_us is None else first_us
    return ConverterTiming(REFERENCE, LoopTiming(period_us * US, period_us / 2 * US, first * US))


def simulate(converter, stop_us, schedule=START, input_phase_us=7):
    return control.simulate(converter, 5.5 * US, 1 * US, schedule, stop_us * US,
                            input_phase_s=input_phase_us * US, clock_phase_s=0.25 * US)


def test_count_at_ratio():
    # 26.3 us input periods in 320 us: edges at t0 + 26.3 j up to j = 12
    run = simulate(timing(26.3), 800)
    assert run.starts_s[:2] == pytest.approx([25.5 * US, 385.5 * US])
    assert [(word.code, word.ovf, word.count) for word in run.words] == [(12, False, 12)] * 2
    assert run.words[0].stored_s == pytest.approx(355.5 * US)
    assert run.words[0].valid_s == pytest.approx(358.25 * US)

    # the parking edge and 12 in the window, then one more parking edge and 12 again
    assert [word.counter for word in run.words] == [13, 26]

    # the second park waits for the input edge at 25.5 + 13 x 26.3 = 367.4 us
    assert run.parks_s[1] == pytest.approx(367.4 * US)
    assert run.words[1].stored_s == pytest.approx(715.5 * US)
    assert run.hazards == []


def test_timeout_without_input():
    run = simulate(ConverterTiming(REFERENCE, None), 700)
    assert [(word.code, word.ovf, word.count) for word in run.words] == [(0, False, None)] * 2
    assert [word.counter for word in run.words] == [None] * 2
    assert [word.stored_s for word in run.words] == pytest.approx([325.5 * US, 645.5 * US])
    assert run.words[0].valid_s == pytest.approx(328.25 * US)
    assert run.input_edges == 0


def test_over_range_is_sticky():
    # 260 input edges in the window, which the 8-bit counter holds as 4
    run = simulate(timing(1.23), 400)
    word = run.words[0]
    assert (word.code, word.ovf, word.count) == (0, True, 4)


def test_full_scale():
    # 32 edges at 25.5 + 9.95 j us, the last 1.1 us before t1
    run = simulate(timing(9.95), 400)
    assert (run.words[0].code, run.words[0].ovf, run.words[0].count) == (0, True, 32)
    run = simulate(timing(10.05), 400)
    assert (run.words[0].code, run.words[0].ovf, run.words[0].count) == (31, False, 31)


def test_word_stored_after_en_drops():
    # en falls in the first window, so that word is stored and the control goes idle
    schedule = START + [(100.2 * US, "en", 0)]
    run = simulate(timing(26.3), 1500, schedule)
    assert [(word.code, word.valid_s) for word in run.words] == [(12, pytest.approx(358.25 * US))]

    # raised again, it arms at 805.5 us and parks at the free edge 25.5 + 30 x 26.3 us
    schedule = schedule + [(800.2 * US, "en", 1)]
    run = simulate(timing(26.3), 1500, schedule)
    assert len(run.words) == 2
    assert run.parks_s[1] == pytest.approx(814.5 * US)
    assert run.words[1].code == 12
    assert run.words[1].valid_s == pytest.approx(1158.25 * US)


def test_reset_in_window_drops_the_word():
    # en_sync returns at 204.25 us, the control arms at 205.5 us and parks at 209.6 us
    schedule = START + [(200.2 * US, "rst_n", 0), (203.2 * US, "rst_n", 1)]
    run = simulate(timing(26.3), 600, schedule)
    assert run.parks_s[1] == pytest.approx(209.6 * US)
    assert [(word.code, word.valid_s) for word in run.words] == [(12, pytest.approx(558.25 * US))]


def test_edge_ahead_of_window_end():
    # first period chosen to put the twelfth edge 1 ns ahead of t1, then 1 ns after it
    ahead = simulate(timing(26.3, 320 - 11 * 26.3 - 0.001), 400).words[0]
    assert (ahead.code, ahead.lower) == (12, (11, False))
    behind = simulate(timing(26.3, 320 - 11 * 26.3 + 0.001), 400).words[0]
    assert (behind.code, behind.lower) == (11, (11, False))


def test_park_hazard():
    run = simulate(timing(26.3), 400, input_phase_us=15.5 - 1e-4)
    assert [kind for kind, _, _ in run.hazards] == ["park"]
    assert run.hazards[0][2] == pytest.approx(1e-10, rel=1e-3)


def test_jitter_draws():
    loop = LoopTiming(10 * US, 5 * US, 10 * US, 2e-9)
    assert control.jitter_offsets(loop, 5, 3) == control.jitter_offsets(loop, 5, 3)
    assert control.jitter_offsets(loop, 5, 3) != control.jitter_offsets(loop, 5, 4)
    draws = control.jitter_offsets(loop, 20000, 3)
    spread = math.sqrt(sum(value * value for value in draws) / len(draws))
    assert spread == pytest.approx(2e-9, rel=0.05)
    assert control.jitter_offsets(None, 3, 3) == [0.0] * 3


def test_offsets_run_out():
    with pytest.raises(control.ControlError):
        control.simulate(timing(26.3), 5.5 * US, 1 * US, START, 400 * US,
                         reference_offsets=[0.0] * 5, input_offsets=[0.0] * 40)


def test_unknown_signal():
    with pytest.raises(control.ControlError):
        simulate(timing(26.3), 100, [(1 * US, "reset", 1)])
