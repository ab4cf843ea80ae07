import math
import os
from dataclasses import dataclass

import numpy as np

from model.timing import ConverterTiming, LoopTiming

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CODES = 32


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Draw:
    """One part's mismatch, as factors on gains and capacitance and added delay."""

    source_gain: float = 1.0
    sink_gain: float = 1.0
    capacitance: float = 1.0
    delay_s: float = 0.0


@dataclass(frozen=True)
class Part:
    input: Draw = Draw()
    reference: Draw = Draw()
    compensation: float = 1.0


NOMINAL = Part()


class Side:
    """Ramp capacitance, steering gains and comparator delays of one loop."""

    def __init__(self, capacitance, steer_iin, source_gain, sink_gain, slope, delay_rise, delay_fall):
        self.capacitance = capacitance
        self.steer_iin = steer_iin
        self.source_gain = source_gain
        self.sink_gain = sink_gain
        self.slope = slope
        self.delay_rise = delay_rise
        self.delay_fall = delay_fall

    def gains(self, current):
        return (np.interp(current, self.steer_iin, self.source_gain),
                np.interp(current, self.steer_iin, self.sink_gain))

    def delays(self, slope):
        # the slopes span two decades and the delay turns negative at the slowest, where the offset
        # dominates, so interpolate the measured values on a log axis of slope
        position = np.log(slope)
        axis = np.log(self.slope)
        return (np.interp(position, axis, self.delay_rise),
                np.interp(position, axis, self.delay_fall))


class Blocks:
    """Block figures of one corner, interpolated between the measured points.

    The reference loop takes its own capacitance, gains at I_R and comparator delays where the
    block runs give them under "reference", and the input loop's otherwise.
    """

    def __init__(self, params):
        try:
            self.corner = params["corner"]
            self.temp = float(params["temp"])
            self.trim = int(params["trim"])
            self.iref = float(params["iref_a"])
            self.capacitance = float(params["ramp_capacitance_f"])
            self.leakage = float(params["leakage_a"])
            thresholds = params["thresholds"]
            self.threshold_iin = self._axis(thresholds["iin_a"], "thresholds")
            self.vth_lo = self._values(thresholds["vth_lo_v"], self.threshold_iin)
            self.vth_hi_r = self._values(thresholds["vth_hi_r_v"], self.threshold_iin)
            self.vth_hi_i = self._values(thresholds["vth_hi_i_v"], self.threshold_iin)
            steer = params["steer"]
            steer_iin = self._axis(steer["iin_a"], "steer")
            comparator = params["comparator"]
            slope = self._axis(comparator["slope_v_per_s"], "comparator")
            self.input = Side(self.capacitance, steer_iin,
                              self._values(steer["source_gain"], steer_iin),
                              self._values(steer["sink_gain"], steer_iin), slope,
                              self._values(comparator["delay_rise_s"], slope),
                              self._values(comparator["delay_fall_s"], slope))
            self.reference = self.input
            if "reference" in params:
                own = params["reference"]
                theirs = own["comparator"]
                slope = self._axis(theirs["slope_v_per_s"], "reference comparator")
                gains_at = np.array([self.iref, 2 * self.iref])
                self.reference = Side(float(own["ramp_capacitance_f"]), gains_at,
                                      np.full(2, float(own["source_gain"])),
                                      np.full(2, float(own["sink_gain"])), slope,
                                      self._values(theirs["delay_rise_s"], slope),
                                      self._values(theirs["delay_fall_s"], slope))
            self.noise_rms = float(params["noise"]["input_rms_v"])
        except (KeyError, TypeError, ValueError) as error:
            raise ParameterError(f"block parameters: {error!r}") from None
        if not (self.capacitance > 0 and self.reference.capacitance > 0 and self.iref > 0
                and self.noise_rms >= 0):
            raise ParameterError("block parameters: capacitance, reference or noise out of range")
        if np.any(self.vth_hi_r <= self.vth_lo):
            raise ParameterError("block parameters: upper threshold below vth_lo")

    @staticmethod
    def _axis(values, name):
        axis = np.asarray(values, dtype=float)
        if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise ParameterError(f"block parameters: {name} axis must rise with two points or more")
        return axis

    @staticmethod
    def _values(values, axis):
        values = np.asarray(values, dtype=float)
        if values.shape != axis.shape or not np.all(np.isfinite(values)):
            raise ParameterError("block parameters: values do not match their axis")
        return values

    def thresholds(self, iin):
        return (np.interp(iin, self.threshold_iin, self.vth_lo),
                np.interp(iin, self.threshold_iin, self.vth_hi_r),
                np.interp(iin, self.threshold_iin, self.vth_hi_i))


@dataclass(frozen=True)
class Ramp:
    period_s: float
    high_s: float
    slope_up: float
    slope_down: float


def ramp(side, leakage, current, window, draw):
    """One loop's turning points.

    The ramp rises at (g_src i + i_leak) / C and falls at (g_snk i - i_leak) / C. Each
    comparator trips a delay after its threshold, so each turning point overshoots by
    slope x delay and the swing between turning points is the window plus both overshoots.
    """
    source_gain, sink_gain = side.gains(current)
    capacitance = side.capacitance * draw.capacitance
    slope_up = (source_gain * draw.source_gain * current + leakage) / capacitance
    slope_down = (sink_gain * draw.sink_gain * current - leakage) / capacitance
    if slope_up <= 0 or slope_down <= 0:
        return None
    delay_rise, delay_fall = side.delays(slope_up)[0], side.delays(slope_down)[1]
    swing = (window + slope_up * (delay_rise + draw.delay_s)
             + slope_down * (delay_fall + draw.delay_s))
    rise = swing / slope_up
    fall = swing / slope_down
    return Ramp(period_s=rise + fall, high_s=fall, slope_up=slope_up, slope_down=slope_down)


def compensation(blocks, iin, part, trim):
    """Input window above the reference window, R_c (I_R - i_I), scaled to another trim code."""
    _, vth_hi_r, vth_hi_i = blocks.thresholds(iin)
    return (vth_hi_i - vth_hi_r) * (1 + trim) / (1 + blocks.trim) * part.compensation


def loops(blocks, iin, part=NOMINAL, trim=None):
    """Both loops' ramps at an input current, or None for the input loop that never turns."""
    trim = blocks.trim if trim is None else trim
    vth_lo, vth_hi_r, _ = blocks.thresholds(iin)
    reference = ramp(blocks.reference, blocks.leakage, blocks.iref, vth_hi_r - vth_lo, part.reference)
    if reference is None:
        raise ParameterError("the reference loop does not turn")
    window = vth_hi_r - vth_lo + compensation(blocks, iin, part, trim)
    inner = ramp(blocks.input, blocks.leakage, iin, window, part.input) if iin > 0 else None
    return reference, inner


def jitter(blocks, slope):
    """Edge jitter, the comparator's input noise over the ramp slope (an estimate from .noise)."""
    return blocks.noise_rms / slope


def timing(blocks, iin, part=NOMINAL, trim=None):
    """Edge timing for the control's testbench; None for an input without edges."""
    reference, inner = loops(blocks, iin, part, trim)

    def loop(ramp_):
        return LoopTiming(period_s=ramp_.period_s, high_s=ramp_.high_s,
                          first_period_s=ramp_.period_s,
                          jitter_s=float(jitter(blocks, min(ramp_.slope_up, ramp_.slope_down))))

    return ConverterTiming(reference=loop(reference), input=loop(inner) if inner else None)


@dataclass(frozen=True)
class Word:
    code: int
    ovf: bool
    count: float


def convert(blocks, iin, part=NOMINAL, trim=None, generator=None):
    """One conversion as the control runs it.

    The input loop is parked at its upper turning point and released on a reference edge, so
    both ramps leave their upper turning points together at t0. The count is the number of input
    upper turning points in (t0, t0 + 32 T_R]. A count of 32 or more is over range. An input
    that gives no edge within 32 reference periods of the arm times out to code 0.

    With a generator, each threshold crossing is late by a normal draw of the comparator's
    input noise over its slope, and the loop carries that delay into every later edge, since the
    ramp turns late and returns from higher. Reference edges take the same treatment.
    """
    reference, inner = loops(blocks, iin, part, trim)
    window = CODES * reference.period_s
    if generator is not None:
        window += reference_walk(blocks, reference, generator)
    if inner is None or inner.period_s > window:
        return Word(code=0, ovf=False, count=0.0)

    count = math.floor(window / inner.period_s)
    if generator is not None:
        edges = inner.period_s * np.arange(1, count + 2)
        edges = edges + walk(blocks, inner, count + 1, generator)
        count = int(np.count_nonzero(edges <= window))
    if count >= CODES:
        return Word(code=0, ovf=True, count=window / inner.period_s)
    return Word(code=count, ovf=False, count=window / inner.period_s)


def walk(blocks, ramp_, periods, generator):
    """Lateness of each upper turning point, accumulated over a number of periods.

    A crossing late by d turns the ramp d late, and it returns from higher by slope x d, so
    every later edge moves by d (1 + slope_up / slope_down) for an upper crossing and
    d (1 + slope_down / slope_up) for a lower one. The edge of an upper crossing itself is late
    by d alone.
    """
    up_over_down = ramp_.slope_up / ramp_.slope_down
    upper = generator.standard_normal(periods) * jitter(blocks, ramp_.slope_up)
    lower = generator.standard_normal(periods) * jitter(blocks, ramp_.slope_down)
    carried = np.cumsum(upper * (1 + up_over_down) + lower * (1 + 1 / up_over_down))
    return carried - upper * up_over_down


def reference_walk(blocks, reference, generator):
    return float(walk(blocks, reference, CODES, generator)[-1])


def ratio_error(blocks, iin, part=NOMINAL, trim=None):
    """32 T_R / T_I - 32 i_I / I_R, the continuous figure of the convert bench."""
    reference, inner = loops(blocks, iin, part, trim)
    return CODES * reference.period_s / inner.period_s - CODES * iin / blocks.iref
