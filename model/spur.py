# ------------------------------------------------------------------------------
# spur.py    Reference spur from the code sequence and the tank kicks
# ------------------------------------------------------------------------------

import cmath
import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.signal import lfilter


class SpurError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Excess phase of the oscillator
# ------------------------------------------------------------------------------
# Each reference cycle k holds the codes registered at REF edge k, which
# reach the banks code_delay_s later, and the pulsed unit's window. The
# frequency follows its target with the code lag, and each REF edge adds
# the phase kicks measured on the tank at the given offsets from it. The
# phase is read on a grid of points a cycle, in radians about its trend.

@dataclass
class Cycle:
    codes:  object
    window: tuple = None


def excess_phase(cycles, params, period, kicks=(), points=256):
    """Phase of the oscillator against its mean frequency on a grid.
    kicks holds (offset from the REF edge, phase step in seconds)."""
    if len(cycles) < 8:
        raise SpurError("too few cycles for a spur")
    count = len(cycles)
    step = period / points
    times = np.arange(count * points) * step
    target = np.empty(times.size)

    for index, cycle in enumerate(cycles):
        start = index * period + params.code_delay_s
        steady = params.frequency(replace(cycle.codes, pulse=0))
        pulsed = params.frequency(cycle.codes)
        inside = (times >= start) & (times < start + period)
        target[inside] = steady
        if cycle.window is not None and cycle.codes.pulse:
            low, high = index * period + cycle.window[0], index * period + cycle.window[1]
            target[(times >= low) & (times < high) & inside] = pulsed
    head = times < params.code_delay_s
    target[head] = params.frequency(replace(cycles[0].codes, pulse=0))

    # one-pole lag, integrated exactly for a target held over each step:
    #   f[n+1] = a f[n] + (1 - a) g[n],  phi[n+1] = phi[n] + g[n] h + (f[n] - g[n]) tau (1 - a)
    lag = params.code_lag_s
    decay = math.exp(-step / lag) if lag > 0 else 0.0
    frequency = np.empty(times.size)
    frequency[0] = target[0]
    if times.size > 1:
        held, _ = lfilter([1 - decay], [1, -decay], target[:-1], zi=[decay * target[0]])
        frequency[1:] = held
    increments = target * step + (frequency - target) * lag * (1 - decay)
    phase = np.concatenate([[0.0], np.cumsum(increments[:-1])])
    radians = 2 * math.pi * (phase - np.mean(frequency) * times)

    carrier = float(np.mean(frequency))
    for offset, shift in kicks:
        edges = np.arange(count) * period + offset
        steps = np.searchsorted(edges, times, side="right")
        radians += 2 * math.pi * carrier * shift * steps

    trend = np.polyfit(times, radians, 1)
    return times, radians - np.polyval(trend, times)


def line(times, radians, frequency):
    """Complex amplitude of the phase at a frequency that fits a whole
    number of times in the record."""
    span = times[-1] - times[0] + (times[1] - times[0])
    cycles = span * frequency
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 4:
        raise SpurError("the record does not hold a whole number of periods")
    return np.mean(radians * np.exp(-2j * math.pi * frequency * times))


def spur_dbc(times, radians, frequency):
    """Level of the first sideband against the carrier: a phase of
    2 |c| cos(w t) puts |c| on each side."""
    amplitude = abs(line(times, radians, frequency))
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(amplitude)
