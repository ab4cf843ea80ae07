"""Figures of the model's block runs: slopes, delays, capacitance, gains, noise and periods."""

import math

import numpy as np

from simulation.waveforms import crossings


class FigureError(ValueError):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file with vector names, keyed by name, the scale first."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error

    if not header:
        raise FigureError(f"{path}: no header line")
    missing = [name for name in names if name not in header[1:]]
    if missing:
        raise FigureError(f"{path}: no column {', '.join(missing)}")
    if not rows:
        raise FigureError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise FigureError(f"{path}: line {number} has {len(row)} fields, not {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise FigureError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: value that is not finite")

    columns = {"scale": data[:, 0]}
    for name in names:
        columns[name] = data[:, header.index(name, 1)]
    return columns


def first_edge(time, value, level, rising):
    edges = crossings(time, value, level, rising)
    if len(edges) == 0:
        raise FigureError(f"no {'rising' if rising else 'falling'} edge through {level:g}")
    return float(edges[0])


def line(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise FigureError(f"fewer than three samples between {start:g} and {stop:g} s")
    slope, offset = np.polyfit(time[inside], value[inside], 1)
    return float(slope), float(offset)


def crossing_delay(time, ramp, output, threshold, level, rising):
    """Ramp slope, and delay from the ramp crossing the threshold to the output edge.

    The ramp starts at time zero and is fitted well before the edge, so that a comparator whose
    offset trips it before the crossing gives a negative delay rather than a missed crossing.
    """
    if (output[0] > level) == rising:
        raise FigureError("output does not start on the far side of its edge")
    edge = first_edge(time, output, level, rising)
    if edge <= time[0]:
        raise FigureError("output edge at the start of the run")
    start, stop = time[0] + 0.1 * (edge - time[0]), time[0] + 0.8 * (edge - time[0])
    slope, offset = line(time, ramp, start, stop)
    if (slope > 0) != rising:
        direction = "rising" if rising else "falling"
        raise FigureError(f"ramp slope {slope:.4g} V/s runs against a {direction} edge")
    level_at = float(np.interp(stop, time, threshold))
    covered = (np.interp(edge, time, ramp) - ramp[0]) / (level_at - ramp[0])
    if not covered > 0.5:
        raise FigureError(f"output switched with the ramp {100 * covered:.0f} % of the way to its threshold")
    return slope, edge - (level_at - offset) / slope


def capacitance(time, ramp, step, half):
    """Capacitance of a node charged by +step for half, then discharged by -step."""
    rise, _ = line(time, ramp, 0.2 * half, 0.95 * half)
    fall, _ = line(time, ramp, 1.2 * half, 1.95 * half)
    if not rise > 0 > fall:
        raise FigureError(f"ramp slopes {rise:.4g} and {fall:.4g} V/s do not follow the step")
    return 2 * step / (rise - fall)


def gain(pin, current, sink=False):
    """Ramp current over pin current, the sink's current counted positive out of the ramp."""
    pin, current = np.asarray(pin, dtype=float), np.asarray(current, dtype=float)
    if pin.shape != current.shape or np.any(pin <= 0):
        raise FigureError("pin currents must be positive and match the ramp currents")
    return (-current if sink else current) / pin


def noise_figures(frequency, output, referred, low):
    """Input-referred rms noise from low to the -3 dB bandwidth of the gain, and that bandwidth.

    output and referred are noise densities in V/sqrt(Hz); their ratio is the gain.
    """
    frequency, output, referred = (np.asarray(a, dtype=float) for a in (frequency, output, referred))
    if np.any(np.diff(frequency) <= 0) or np.any(output <= 0) or np.any(referred <= 0):
        raise FigureError("noise spectra must be positive over rising frequencies")
    if not frequency[0] <= low < frequency[-1]:
        raise FigureError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz misses {low:g} Hz")
    log_f = np.log(frequency)
    gains = output / referred
    reference = float(np.interp(math.log(low), log_f, gains))
    below = np.nonzero((frequency > low) & (gains < reference / math.sqrt(2)))[0]
    if len(below) == 0:
        raise FigureError("gain does not fall by 3 dB within the spectrum")
    k = below[0]
    target = reference / math.sqrt(2)
    fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
    bandwidth = math.exp(log_f[k - 1] + fraction * (log_f[k] - log_f[k - 1]))
    if bandwidth <= low:
        raise FigureError("bandwidth below the lower bound of the integral")

    grid = np.exp(np.linspace(math.log(low), math.log(bandwidth), 400))
    density = np.exp(np.interp(np.log(grid), log_f, np.log(referred)))
    return math.sqrt(np.trapezoid(density ** 2, grid)), bandwidth


def settled_period(edges, skip=1, least=3):
    """Mean period of the edges after the first skip periods."""
    periods = np.diff(np.asarray(edges, dtype=float))[skip:]
    if len(periods) < least:
        raise FigureError(f"{len(periods)} periods after the first {skip}, fewer than {least}")
    if np.any(periods <= 0):
        raise FigureError("edges out of order")
    return float(np.mean(periods)), len(periods)


def periods_within(edges, start, stop):
    """Mean period of the edges from start to stop, and how many whole periods that is."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 2:
        raise FigureError(f"fewer than two edges between {start:g} and {stop:g} s")
    return float((inside[-1] - inside[0]) / (len(inside) - 1)), len(inside) - 1
