# ------------------------------------------------------------------------------
# divider.py    Phase-switching divider, counters and monitor ripple chain
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
# N = 4P + S. The first S F4 periods of every DIV period hold a phase step of
# the prescaler and last five oscillator periods, the others four. Each step
# steps the selected phase on by 90 degrees, I to Q, Q to IB, IB to QB, QB to
# I, and step_deviation_s holds the deviation of the F4 period at each of the
# four steps from their mean. DIV rises with the F4 edge that ends a period,
# so its shift is the running sum of the deviations; at S = 4 every period
# holds all four steps and the sum stays put, at S = 3 it repeats every four
# periods. DIV is high for the first three F4 periods, and PW for the first.

@dataclass
class DividerParams:
    program:           int = 7
    swallow:           int = 4
    step_deviation_s:  np.ndarray = field(default_factory=lambda: np.zeros(4))
    landing_s:         float = 0.0
    pw_delay_s:        float = 0.0

    def __post_init__(self):
        self.step_deviation_s = np.asarray(self.step_deviation_s, dtype=float)
        if self.step_deviation_s.shape != (4,):
            raise ValueError("step_deviation_s needs the four phase steps")
        if not 1 <= self.program <= 7 or not 0 <= self.swallow <= 7:
            raise ValueError(f"P = {self.program} and S = {self.swallow} are outside the counters' range")
        if self.swallow > self.program:
            raise ValueError("S cannot exceed P")
        self.step_deviation_s = self.step_deviation_s - self.step_deviation_s.mean()

    @property
    def modulus(self):
        return 4 * self.program + self.swallow

    def f4_cycles(self, index):
        return 5 if index < self.swallow else 4

    @property
    def high_cycles(self):
        return sum(self.f4_cycles(index) for index in range(min(3, self.program)))


class Rotation:
    def __init__(self, params):
        self.params = params
        self.step = 0
        self.shift = 0.0

    def reset(self):
        self.step = 0
        self.shift = 0.0

    def advance_period(self):
        self.shift, self.step = self.next_period()
        return self.shift

    def next_period(self):
        """Shift and step after the next period, without taking it."""
        shift, step = self.shift, self.step
        for _ in range(self.params.swallow):
            shift += self.params.step_deviation_s[step]
            step = (step + 1) % 4
        return shift, step


# ------------------------------------------------------------------------------
# Monitor ripple chain
# ------------------------------------------------------------------------------
# ripple3 samples EN on each falling edge of I and counts the next rising edge
# when EN was high. CLR holds the count at zero. The count bits are what the
# logic reads as MON[2:0].

class Ripple:
    def __init__(self):
        self.count = 0
        self.enable = 0
        self.clear = 1

    def bits(self):
        return self.count & 7

    def rising_edge(self, enabled_at_fall):
        if self.clear:
            self.count = 0
            return False
        if enabled_at_fall:
            self.count = (self.count + 1) & 7
            return True
        return False


# ------------------------------------------------------------------------------
# Worst step pattern
# ------------------------------------------------------------------------------
# At N = 31 the DIV shift runs through the partial sums of the deviations
# taken in turn, so with every deviation inside a spread s it moves DIV by
# at most s peak to peak: two adjacent steps at +s/2 and the other two at
# -s/2.

def worst_pattern(spread):
    if not spread >= 0:
        raise ValueError("the spread of the F4 steps must be zero or more")
    half = 0.5 * spread
    return np.array([half, half, -half, -half])


# The same spread can instead split the four DIV edges into two pairs s/2
# apart, which leaves the detector no phase information between them: one
# step at -s/2 and the opposite one at +s/2.

def split_pattern(spread):
    if not spread >= 0:
        raise ValueError("the spread of the F4 steps must be zero or more")
    half = 0.5 * spread
    return np.array([0.0, -half, 0.0, half])


def shift_sequence(params, periods):
    """DIV shift after each of a number of periods from a restart."""
    rotation = Rotation(params)
    return np.array([rotation.advance_period() for _ in range(periods)])
