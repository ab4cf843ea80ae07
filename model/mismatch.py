"""Mismatch draws of the model's parts, their sigmas at each corner, and the yield over the sweep."""

import csv
import math
import os
from dataclasses import dataclass

import numpy as np

from model import converter, linearity, mismatch_records, sweep

MIRROR_TABLE = os.path.join(converter.ROOT, "sizing", "tables", "mirror_match.csv")

# the capacitor ratio from the kit's MIM matching at 4 x 24 x 24 um. the compensation takes two
# 0.3/20 um copies of the difference diode, about 4 % each in weak inversion with the kit's A_vt
# of about 3.9 mV um, an estimate
CAPACITOR_SIGMA = 0.0003
COMPENSATION_SIGMA = 0.06

# the draws of the yield, the same for the model bench's row and make model-yield. 2000 sweeps
# take about 40 CPU seconds at ff_hot, and resolve the yield in steps of 0.05 %
DRAWS = 2000
SEED = 2027


def mirror_sigmas(path=MIRROR_TABLE):
    """Relative sigmas of the steering cell's source and sink gains, from sizing/mirror_match.py."""
    sigmas = {}
    with open(path) as table:
        rows = csv.DictReader(line for line in table if not line.startswith("#"))
        for row in rows:
            if row["role"] in ("source_gain", "sink_gain"):
                sigmas[row["role"]] = float(row["sigma_pct"]) / 100
    if set(sigmas) != {"source_gain", "sink_gain"}:
        raise converter.ParameterError(f"{path}: no source_gain and sink_gain sigma")
    return sigmas


@dataclass(frozen=True)
class Sigmas:
    """Relative sigmas of gains, capacitance and compensation, and the sigma of the delay difference."""

    source_gain: float
    sink_gain: float
    capacitance: float
    compensation: float
    delay_difference_s: float
    corner: str = ""


def sigmas(corner, record=mismatch_records.COMPARATOR_RECORD):
    """The sigmas at one corner: the delay difference from the comparator bench under mismatch at
    that corner, the rest from the kit's mismatch parameters. A record that is missing, garbled or
    without the corner raises mismatch_records.RecordError."""
    gains = mirror_sigmas()
    return Sigmas(source_gain=gains["source_gain"], sink_gain=gains["sink_gain"],
                  capacitance=CAPACITOR_SIGMA, compensation=COMPENSATION_SIGMA,
                  delay_difference_s=mismatch_records.delay_difference_sigma_s(corner, record),
                  corner=corner)


def draw_parts(count, seed, given):
    """Parts with their mismatch drawn from a fixed seed.

    The two comparators are the same cell, drawn apart, so each loop's delay takes the sigma of
    the recorded difference over sqrt(2); the delay added moves both the rising and the falling
    delay of that loop, as the recorded tau is the mean of the two.
    """
    generator = np.random.default_rng(seed)
    delay = given.delay_difference_s / math.sqrt(2)

    def loop():
        return converter.Draw(source_gain=1 + given.source_gain * generator.standard_normal(),
                              sink_gain=1 + given.sink_gain * generator.standard_normal(),
                              capacitance=1 + given.capacitance * generator.standard_normal(),
                              delay_s=delay * generator.standard_normal())

    return [converter.Part(input=loop(), reference=loop(),
                           compensation=1 + given.compensation * generator.standard_normal())
            for _ in range(count)]


def corner_yield(blocks, given, draws=DRAWS, seed=SEED):
    """Shares of the draws whose words all stay within 1 LSB and whose DNL stays within 0.5 LSB
    over the sweep, each draw with its own jitter seed."""
    word_ok = []
    dnl = []
    for index, part in enumerate(draw_parts(draws, seed, given)):
        codes, ovf, _ = sweep.sweep(blocks, part, seed=seed + index)
        errors = sweep.word_errors(blocks, sweep.INPUTS, codes, ovf)
        word_ok.append(np.abs(errors).max() <= 1)
        try:
            dnl.append(linearity.dnl(sweep.INPUTS, codes, ovf))
        except linearity.SweepError:
            # too few codes returned to measure any width: no DNL within any bound
            dnl.append(math.inf)
    dnl = np.array(dnl)
    return {"word": float(np.mean(word_ok)), "dnl": float(np.mean(dnl <= 0.5)),
            "dnl_median": float(np.median(dnl)), "dnl_worst": float(dnl.max())}


def ratio_spread(blocks, iin, given, draws=DRAWS, seed=SEED):
    """Mean and sigma of the ratio error at one input over the draws, before the floor."""
    errors = np.array([converter.ratio_error(blocks, iin, part)
                       for part in draw_parts(draws, seed, given)])
    return float(np.mean(errors)), float(np.std(errors, ddof=1))
