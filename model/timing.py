from dataclasses import dataclass


@dataclass(frozen=True)
class LoopTiming:
    """Edge timing of one relaxation loop as the comparator output shows it.

    The rising edge of the output marks the upper turning point of the ramp.
    """

    period_s: float
    high_s: float
    first_period_s: float
    jitter_s: float = 0.0

    def __post_init__(self):
        if not self.period_s > 0 or not 0 < self.high_s < self.period_s:
            raise ValueError(f"loop timing out of range: {self}")
        if not self.first_period_s > self.period_s - self.high_s or self.jitter_s < 0:
            raise ValueError(f"loop timing out of range: {self}")


@dataclass(frozen=True)
class ConverterTiming:
    reference: LoopTiming
    input: LoopTiming
