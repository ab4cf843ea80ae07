import numpy as np

CODES = 32


class SweepError(Exception):
    pass


def outputs(inputs, codes, ovf):
    """Checked sweep, with over range read as code 32."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    ovf = np.asarray(ovf, dtype=bool)
    if inputs.ndim != 1 or len(inputs) < 2 or codes.shape != inputs.shape or ovf.shape != inputs.shape:
        raise SweepError("inputs, codes and overflow flags must be equal-length lists")
    if not np.all(np.isfinite(inputs)) or np.any(np.diff(inputs) <= 0):
        raise SweepError("sweep inputs must be finite and rising")
    if not np.issubdtype(codes.dtype, np.integer) or np.any((codes < 0) | (codes >= CODES)):
        raise SweepError(f"codes must be integers from 0 to {CODES - 1}")
    return inputs, np.where(ovf, CODES, codes)


def missing_codes(inputs, codes, ovf):
    _, words = outputs(inputs, codes, ovf)
    return CODES - len(set(words[words < CODES].tolist()))


def transitions(inputs, codes, ovf):
    """Input of each transition from code k - 1 to k, for k = 1 to 31.

    A transition sits halfway between the last input below it and the first at or above it. A
    code that no input reaches gets its transition half a step past the end of the sweep, so the
    figures below are lower bounds for such a converter and missing_codes flags it.
    """
    inputs, words = outputs(inputs, codes, ovf)
    beyond = inputs[-1] + 0.5 * (inputs[-1] - inputs[-2])
    levels = np.full(CODES - 1, beyond)
    for code in range(1, CODES):
        reached = np.flatnonzero(words >= code)
        if len(reached):
            if reached[0] == 0:
                raise SweepError(f"the sweep starts at or above code {code}")
            levels[code - 1] = 0.5 * (inputs[reached[0] - 1] + inputs[reached[0]])
    return levels


def dnl(inputs, codes, ovf):
    """Largest |DNL| of the inner codes 1 to 30, in LSB of the end-point line.

    Codes 0 and 31 are bounded by the ends of the input range, so they have no measured width.
    A missing inner code has a DNL of -1.
    """
    levels = transitions(inputs, codes, ovf)
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise SweepError("codes 1 and 31 start at the same input")
    return float(np.max(np.abs(np.diff(levels) / lsb - 1)))


def inl(inputs, codes, ovf):
    """Largest |INL| of the transitions 1 to 31 against the end-point line, in LSB."""
    levels = transitions(inputs, codes, ovf)
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise SweepError("codes 1 and 31 start at the same input")
    line = levels[0] + lsb * np.arange(CODES - 1)
    return float(np.max(np.abs(levels - line) / lsb))
