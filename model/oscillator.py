# ------------------------------------------------------------------------------
# oscillator.py    Digitally controlled oscillator in the phase domain
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Codes:
    coarse:  int = 8
    fine:    int = 64
    quarter: int = 2
    dither:  int = 0
    prop:    int = 4
    pulse:   int = 0


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Every weight is taken at reference_hz and scales with the cube of the band's
# frequency, as a fixed capacitance step does in an LC tank. fine_offset_hz
# holds the frequency of each fine code against code 0, so a measured table
# carries the local steps and carries of the bank. phase_steps, when given,
# holds a seeded phase step in cycles for each reference cycle, the
# oscillator's own noise, which the plant adds as the cycle's codes arrive.

def linear_fine(step_hz, codes=128):
    return step_hz * np.arange(codes, dtype=float)


@dataclass
class OscillatorParams:
    band_hz:        np.ndarray
    fine_offset_hz: np.ndarray
    quarter_hz:     float
    dither_hz:      float
    prop_hz:        float
    pulse_hz:       float
    reference_hz:   float
    code_delay_s:   float = 0.2e-9
    code_lag_s:     float = 0.0
    phase_steps:    np.ndarray = None

    def __post_init__(self):
        self.band_hz = np.asarray(self.band_hz, dtype=float)
        self.fine_offset_hz = np.asarray(self.fine_offset_hz, dtype=float)
        if self.band_hz.shape != (16,):
            raise ValueError("band_hz needs one frequency for each of the 16 bands")
        if self.fine_offset_hz.shape != (128,):
            raise ValueError("fine_offset_hz needs one offset for each of the 128 fine codes")
        if not np.all(self.band_hz > 0) or self.reference_hz <= 0:
            raise ValueError("frequencies must be positive")
        if self.code_delay_s < 0 or self.code_lag_s < 0:
            raise ValueError("code delay and lag cannot be negative")
        if self.phase_steps is not None:
            self.phase_steps = np.asarray(self.phase_steps, dtype=float)
            if self.phase_steps.ndim != 1 or not np.all(np.isfinite(self.phase_steps)):
                raise ValueError("phase_steps must be one finite step a cycle")

    def frequency(self, codes):
        if not 0 <= codes.coarse < 16 or not 0 <= codes.fine < 128:
            raise ValueError(f"code out of range: {codes}")
        band = self.band_hz[codes.coarse]
        scale = (band / self.reference_hz) ** 3
        tracking = (self.fine_offset_hz[codes.fine]
                    + self.quarter_hz * codes.quarter
                    + self.dither_hz * codes.dither
                    + self.prop_hz * codes.prop
                    + self.pulse_hz * codes.pulse)
        return band + scale * tracking


# ------------------------------------------------------------------------------
# Phase integrator
# ------------------------------------------------------------------------------
# The frequency approaches its target with the code lag of the banks:
#   f(t)   = fT + (f0 - fT) exp(-(t - t0) / tau)
#   phi(t) = phi0 + fT (t - t0) + (f0 - fT) tau (1 - exp(-(t - t0) / tau))
# Phase is counted in oscillator cycles.

@dataclass
class Oscillator:
    lag_s:     float
    frequency: float
    time:      float = 0.0
    phase:     float = 0.0
    target:    float = field(default=None)

    def __post_init__(self):
        if self.target is None:
            self.target = self.frequency

    def _phase_after(self, span):
        if self.lag_s == 0.0:
            return self.phase + self.target * span
        settle = -math.expm1(-span / self.lag_s)
        return self.phase + self.target * span + (self.frequency - self.target) * self.lag_s * settle

    def _frequency_after(self, span):
        if self.lag_s == 0.0:
            return self.target
        return self.target + (self.frequency - self.target) * math.exp(-span / self.lag_s)

    def phase_at(self, time):
        if time < self.time:
            raise ValueError("the oscillator cannot look back")
        return self._phase_after(time - self.time)

    def advance(self, time):
        span = time - self.time
        if span < 0:
            raise ValueError("the oscillator cannot run backwards")
        self.phase = self._phase_after(span)
        self.frequency = self._frequency_after(span)
        self.time = time

    def retarget(self, frequency):
        self.target = frequency

    def time_of_phase(self, goal, limit):
        """Time at which the phase reaches goal, or None if not before limit."""
        if goal <= self.phase:
            return self.time
        if self.phase_at(limit) < goal:
            return None

        # Newton from the start frequency, kept inside the bracket
        low, high = self.time, limit
        time = min(high, self.time + (goal - self.phase) / max(self.frequency, self.target))
        tolerance = 1e-9 + 1e-14 * abs(goal)
        for _ in range(60):
            error = self._phase_after(time - self.time) - goal
            if abs(error) < tolerance:
                return time
            if error > 0:
                high = time
            else:
                low = time
            step = error / self._frequency_after(time - self.time)
            time = time - step
            if not low <= time <= high:
                time = 0.5 * (low + high)
        raise ArithmeticError("oscillator phase search did not converge")
