import numpy as np

EDGE = 1e-9
VDD = 1.2


def pulses(rises, width):
    """Breakpoints of rail-to-rail pulses that rise (mid-swing) at the given times."""
    points = []
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + width - EDGE / 2, VDD), (rise + width + EDGE / 2, 0.0)]
    return points


def level(changes, initial=0.0):
    """Breakpoints of a signal that steps to new levels, mid-swing at the given times."""
    points = [(0.0, initial)]
    value = initial
    for when, new in changes:
        points += [(when - EDGE / 2, value), (when + EDGE / 2, new)]
        value = new
    return points


def table(signals, stop):
    grid = {0.0, stop}
    for points in signals.values():
        grid.update(t for t, _ in points if 0 <= t <= stop)
    time = np.array(sorted(grid))
    result = {"time": time}
    for name, points in signals.items():
        if not points:
            points = [(0.0, 0.0)]
        t = np.array([p[0] for p in points])
        v = np.array([p[1] for p in points])
        result[name] = np.interp(time, t, v) if len(t) > 1 else np.full_like(time, v[0])
    return result


def write(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def conversion_run(t_r, t_i, code, ovf=0, t_start=100e-6, park=True, stop=None):
    """A run of the convert bench: reference edges every t_r, input released at t_start."""
    reset = 5e-6
    ref = [10e-6 + k * t_r for k in range(200) if 10e-6 + k * t_r < (stop or 1)]
    if park:
        t_start = min(r for r in ref if r >= t_start)
        t_stop = t_start + 32 * t_r
        before = [t_start - 0.6 * t_r]
        inputs = before + [t_start + k * t_i for k in range(1, 400) if t_start + k * t_i < t_stop + 3 * t_r]
        park_changes = [(before[0] + 2e-9, VDD), (t_start + 2e-9, 0.0)]
    else:
        t_stop = t_start + 32 * t_r
        inputs = []
        park_changes = []
    t_valid = t_stop + 70e-6
    stop = stop or t_valid + 80e-6
    ref = [r for r in ref if r < stop]
    signals = {
        "cmp_i": pulses(inputs, min(t_i, 1) / 2 if inputs else 1e-6),
        "cmp_r": pulses(ref, t_r / 2),
        "park_i": level(park_changes),
        "valid": pulses([t_valid], 30.5e-6),
        "rst_n": level([(reset, VDD)]),
    }
    add_word_and_ramps(signals, t_valid, code, ovf, t_r, stop)
    return table(signals, stop), t_start, t_stop


def add_word_and_ramps(signals, t_valid, code, ovf, t_r, stop):
    signals["ovf"] = level([(t_valid - 1e-6, VDD * ovf)])
    for bit in range(5):
        signals[f"code{bit}"] = level([(t_valid - 1e-6, VDD * ((code >> bit) & 1))])
    ramp = [(t, 0.3 + 0.15 * ((t / t_r) % 1)) for t in np.linspace(0, stop, 4000)]
    signals["ramp_i"] = ramp
    signals["ramp_r"] = ramp
    signals["tail_i"] = [(0.0, 0.9), (stop, 0.9)]
    signals["tail_r"] = [(0.0, 0.9), (stop, 0.9)]


def timeout_run(t_r, timeout_edge=33, code=0, late_park=True):
    """A first conversion that ends in the timeout, stopped at the end of its valid pulse.

    The word is stored at reference edge timeout_edge after reset and valid rises 45 us later.
    With late_park the input parks just before that edge and is released at the next one, before
    valid, as a slow input does after power-up.
    """
    reset = 5e-6
    ref = [10e-6 + k * t_r for k in range(timeout_edge + 10)]
    t_timeout = ref[timeout_edge]
    t_valid = t_timeout + 45e-6
    stop = t_valid + 32e-6
    ref = [r for r in ref if r < stop]
    inputs, park_changes = [], []
    if late_park:
        inputs = [t_timeout - 0.4 * t_r]
        park_changes = [(inputs[0] + 2e-9, VDD), (ref[timeout_edge + 1] + 2e-9, 0.0)]
    signals = {
        "cmp_i": pulses(inputs, 1e-6),
        "cmp_r": pulses(ref, t_r / 2),
        "park_i": level(park_changes),
        "valid": pulses([t_valid], 30.5e-6),
        "rst_n": level([(reset, VDD)]),
    }
    add_word_and_ramps(signals, t_valid, code, 0, t_r, stop)
    return table(signals, stop), t_valid
