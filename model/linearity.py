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
    """Input of each transition from code k - 1 to k, for k = 1 to 31, NaN where the sweep never gets there.

    A transition sits halfway between the last input below it and the first at or above it. A
    transition that no input of the sweep reaches is not placed anywhere: the figures below take
    only the transitions found, and missing_codes counts the codes never returned. Since an input
    at or above code k is at or above every lower code too, the found transitions are always the
    first ones, 1 to some k.
    """
    inputs, words = outputs(inputs, codes, ovf)
    levels = np.full(CODES - 1, np.nan)
    for code in range(1, CODES):
        reached = np.flatnonzero(words >= code)
        if len(reached):
            if reached[0] == 0:
                raise SweepError(f"the sweep starts at or above code {code}")
            levels[code - 1] = 0.5 * (inputs[reached[0] - 1] + inputs[reached[0]])
    return levels


def _found(inputs, codes, ovf):
    """The transitions found, 1 to k, and the step of the end-point line through the first and last."""
    levels = transitions(inputs, codes, ovf)
    found = levels[np.isfinite(levels)]
    if len(found) < 3:
        raise SweepError(f"the sweep finds {len(found)} transitions, too few to measure a code's width")
    lsb = (found[-1] - found[0]) / (len(found) - 1)
    if lsb <= 0:
        raise SweepError("the first and the last transition found start at the same input")
    return found, lsb


def profile(inputs, codes, ovf):
    """DNL of the codes 1 to 30 and INL of the transitions 1 to 31, in LSB, NaN where not measured.

    The LSB is the step of the end-point line through transition 1 and the last transition the
    sweep finds, so that a gain error that keeps the top codes out of reach does not show as DNL
    or INL: full_scale_error gives it instead. A code has a DNL only where both its edges were
    found. Codes 0 and 31 are bounded by the ends of the input range and have no measured width.
    A missing inner code has a DNL of -1.
    """
    found, lsb = _found(inputs, codes, ovf)
    dnl = np.full(CODES - 2, np.nan)
    dnl[:len(found) - 1] = np.diff(found) / lsb - 1
    inl = np.full(CODES - 1, np.nan)
    inl[:len(found)] = (found - (found[0] + lsb * np.arange(len(found)))) / lsb
    return dnl, inl


def dnl(inputs, codes, ovf):
    """Largest |DNL| of the inner codes whose two edges the sweep finds, in LSB of the end-point line."""
    widths, _ = profile(inputs, codes, ovf)
    return float(np.nanmax(np.abs(widths)))


def inl(inputs, codes, ovf):
    """Largest |INL| of the transitions found against the end-point line, in LSB."""
    _, levels = profile(inputs, codes, ovf)
    return float(np.nanmax(np.abs(levels)))


def full_scale_error(inputs, codes, ovf, lsb):
    """The last transition the sweep finds against its ideal place, in ideal LSB of input.

    The ideal converter returns floor(i / lsb), and its transitions are taken from the same sweep,
    so that the half step by which the sweep places a transition cancels. Positive means later
    than ideal: the converter reads low near full scale. Where the sweep does not reach code 31,
    the last transition found is the one into the highest code returned, and missing_codes counts
    the codes above it.
    """
    inputs, _ = outputs(inputs, codes, ovf)
    if not lsb > 0:
        raise SweepError("the ideal LSB must be positive")
    levels = transitions(inputs, codes, ovf)
    found = np.flatnonzero(np.isfinite(levels))
    if len(found) == 0:
        raise SweepError("the sweep finds no transition")
    last = found[-1]
    ideal_words = np.floor(inputs / lsb + 1e-9).astype(int)
    ideal = transitions(inputs, np.where(ideal_words >= CODES, 0, ideal_words), ideal_words >= CODES)
    # an ideal converter that the sweep leaves below this transition has it at exactly (k) lsb
    place = ideal[last] if np.isfinite(ideal[last]) else (last + 1) * lsb
    return float((levels[last] - place) / lsb)
