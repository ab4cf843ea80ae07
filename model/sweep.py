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


def figures(inputs, codes, ovf):
    return {"dnl_lsb": linearity.dnl(inputs, codes, ovf),
            "missing_codes": linearity.missing_codes(inputs, codes, ovf),
            "inl_lsb": linearity.inl(inputs, codes, ovf)}


def word_errors(blocks, inputs, codes, ovf):
    """Stored word against floor(32 i / I_R), over range read as 32."""
    ideal = np.floor(converter.CODES * inputs / blocks.iref + 1e-9)
    return np.where(ovf, converter.CODES, codes) - np.minimum(ideal, converter.CODES)
