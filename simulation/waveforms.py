"""Vectors of ngspice wrdata tables, and the times at which they cross a level."""

import numpy as np


class WaveformError(ValueError):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with one time column and vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if not header or header[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two rows")

    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise WaveformError(f"{path}: line {number} has {len(row)} fields, not {width}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    table = {name: data[:, header.index(name)] for name in ["time", *columns]}
    return table


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
