import numpy as np

from model import converter, linearity

# 0 to 32 nA in 0.1 nA steps
INPUTS = np.arange(321) * 1e-10
SEED = 1


def sweep(blocks, part=converter.NOMINAL, trim=None, seed=SEED, inputs=INPUTS):
    """Codes, overflow flags and analog counts over the input sweep, jitter from a fixed seed."""
    generator = np.random.default_rng(seed)
    words = [converter.convert(blocks, iin, part, trim, generator) for iin in inputs]
    return (np.array([word.code for word in words]), np.array([word.ovf for word in words]),
            np.array([word.count for word in words]))


def figures(inputs, codes, ovf, iref):
    """Linearity of a swept transfer, with the full-scale error against floor(32 i / I_R)."""
    return {"dnl_lsb": linearity.dnl(inputs, codes, ovf),
            "missing_codes": linearity.missing_codes(inputs, codes, ovf),
            "inl_lsb": linearity.inl(inputs, codes, ovf),
            "full_scale_error_lsb": linearity.full_scale_error(inputs, codes, ovf,
                                                               iref / converter.CODES)}


def word_errors(blocks, inputs, codes, ovf):
    """Stored word against floor(32 i / I_R), over range read as 32."""
    ideal = np.floor(converter.CODES * inputs / blocks.iref + 1e-9)
    return np.where(ovf, converter.CODES, codes) - np.minimum(ideal, converter.CODES)


def ratio_errors(blocks, inputs=INPUTS, part=converter.NOMINAL, trim=None):
    """32 T_R / T_I - 32 i_I / I_R of the model's periods at each input, before the floor.

    An input loop that does not turn has an endless period, so its ratio error is -32 i_I / I_R.
    Zero input has none (NaN), as the convert bench has none there either.
    """
    errors = np.full(len(inputs), np.nan)
    for index, iin in enumerate(inputs):
        if iin <= 0:
            continue
        _, inner = converter.loops(blocks, iin, part, trim)
        if inner is None:
            errors[index] = -converter.CODES * iin / blocks.iref
        else:
            errors[index] = converter.ratio_error(blocks, iin, part, trim)
    return errors


def max_ratio_error(blocks, inputs=INPUTS, part=converter.NOMINAL, trim=None):
    """Largest |ratio error| over the inputs above zero."""
    errors = ratio_errors(blocks, inputs, part, trim)
    if not np.any(np.isfinite(errors)):
        raise converter.ParameterError("the sweep has no input above zero")
    return float(np.nanmax(np.abs(errors)))
