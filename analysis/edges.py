"""Edge times, periods and conversion figures from converter waveforms."""

import math
from dataclasses import dataclass

import numpy as np

from simulation.waveforms import WaveformError, crossings

WINDOW_PERIODS = 32
FULL_SCALE = 32


@dataclass
class Conversion:
    code: int
    ovf: int
    ideal: int
    error_lsb: float
    ratio_error_lsb: float | None
    abs_error_lsb: float
    count_edges: int | None
    t_r: float
    t_ref: float
    rate_sps: float
    t_conv: float
    t_start: float | None
    t_stop: float | None
    timeout: int = 0


def ideal_code(iin, iref):
    return math.floor(FULL_SCALE * iin / iref + 1e-9)


def read_word(table, names, vdd, at):
    bits = [int(np.interp(at, table["time"], table[name]) > vdd / 2) for name in names]
    return sum(bit << position for position, bit in enumerate(bits))


def timeout_fault(edges_r, t_reset, t_valid, code, ovf):
    """Why the first stored word cannot be a timeout, or None.

    The control stores code 0 without overflow once 32 reference periods pass while it waits for
    the parking input edge, and valid follows within a few clk cycles.
    """
    if code or ovf:
        return f"the word is code {code} with ovf {ovf}, not the timeout's code 0"
    running = edges_r[(edges_r > t_reset) & (edges_r < t_valid)]
    if len(running) < WINDOW_PERIODS:
        return (f"valid rose {len(running)} cmp_r edges after reset, before {WINDOW_PERIODS} "
                f"could pass")
    last = running[-WINDOW_PERIODS:]
    period = float(np.median(np.diff(last)))
    gaps = np.diff(np.append(last, t_valid))
    if np.max(gaps) > 1.5 * period:
        return (f"no cmp_r edge for {np.max(gaps) * 1e6:.4g} us before valid, against a "
                f"{period * 1e6:.4g} us period")
    return None


def conversion(table, vdd, iin, iref):
    """Figures of the first conversion in a run of the convert bench.

    The window opens at the cmp_r edge that releases the parked input loop (park_i falls just
    after it) and closes at the 32nd cmp_r edge after that. A first word stored before such a
    window could close is the timeout's, whether the input parked too late or never, and it has no
    window.
    """
    time = table["time"]
    level = vdd / 2
    edges_i = crossings(time, table["cmp_i"], level)
    edges_r = crossings(time, table["cmp_r"], level)
    park_falls = crossings(time, table["park_i"], level, rising=False)
    valid_rises = crossings(time, table["valid"], level)
    valid_falls = crossings(time, table["valid"], level, rising=False)
    reset_rises = crossings(time, table["rst_n"], level)

    if len(reset_rises) == 0:
        raise WaveformError("rst_n never rises")
    if len(valid_rises) == 0:
        raise WaveformError("no valid pulse, so no result was stored")
    t_valid = valid_rises[0]
    later_falls = valid_falls[valid_falls > t_valid]
    if len(later_falls) == 0:
        raise WaveformError("the first valid pulse does not end")
    sample_at = 0.5 * (t_valid + later_falls[0])

    code = read_word(table, [f"code{bit}" for bit in range(5)], vdd, sample_at)
    ovf = read_word(table, ["ovf"], vdd, sample_at)
    reading = FULL_SCALE if ovf else code
    ideal = ideal_code(iin, iref)
    error = float(reading - ideal)

    # a window that opened after reset and closed before valid
    releases = park_falls[park_falls < t_valid]
    if len(releases) == 0:
        missed = "no release before valid"
    else:
        before = edges_r[edges_r <= releases[0]]
        if len(before) == 0:
            raise WaveformError("no cmp_r edge before the release")
        t_start = before[-1]
        after = edges_r[(edges_r > t_start) & (edges_r < t_valid)]
        missed = None
        if len(after) < WINDOW_PERIODS:
            missed = f"only {len(after)} cmp_r edges after the release, not {WINDOW_PERIODS}"

    if missed:
        fault = timeout_fault(edges_r, reset_rises[0], t_valid, code, ovf)
        if fault:
            raise WaveformError(f"{missed}, and no timeout: {fault}")
        t_r = float(np.mean(np.diff(edges_r)))
        return Conversion(code, ovf, ideal, error, None, abs(error), None, t_r,
                          WINDOW_PERIODS * t_r, 1 / ((2 * WINDOW_PERIODS + 2) * t_r),
                          t_valid - reset_rises[0], None, None, timeout=1)

    t_stop = after[WINDOW_PERIODS - 1]
    t_r = (t_stop - t_start) / WINDOW_PERIODS

    window = edges_i[(edges_i > t_start) & (edges_i <= t_stop)]
    count = len(window)
    if count >= 2:
        t_i = (window[-1] - window[0]) / (count - 1)
    elif count == 1:
        t_i = window[0] - t_start
    else:
        t_i = None
    ratio_error = None
    if t_i is not None:
        ratio_error = float(WINDOW_PERIODS * t_r / t_i - FULL_SCALE * iin / iref)

    magnitude = abs(error) if ratio_error is None else max(abs(error), abs(ratio_error))
    return Conversion(code, ovf, ideal, error, ratio_error, magnitude, count, t_r,
                      WINDOW_PERIODS * t_r, 1 / ((2 * WINDOW_PERIODS + 2) * t_r),
                      t_valid - reset_rises[0], t_start, t_stop)


def extremes(table, signal, t_start, t_stop):
    """Highest and lowest value of signal within [t_start, t_stop], with their times."""
    time = table["time"]
    inside = (time >= t_start) & (time <= t_stop)
    if not np.any(inside):
        raise WaveformError(f"no sample of {signal} between {t_start} and {t_stop}")
    values = table[signal][inside]
    times = time[inside]
    high, low = int(np.argmax(values)), int(np.argmin(values))
    return float(values[high]), float(times[high]), float(values[low]), float(times[low])


def steady_start(edges, tolerance=0.01, settled=4):
    """Time of the first edge from which every period lies within tolerance of the last one.

    Returns None where fewer than settled periods follow that edge, so a run that is still
    settling at its end never counts as started.
    """
    if len(edges) < settled + 2:
        return None
    periods = np.diff(edges)
    final = periods[-1]
    off = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    first = 0 if len(off) == 0 else off[-1] + 1
    if len(periods) - first < settled:
        return None
    return float(edges[first])
