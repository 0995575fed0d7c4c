# ------------------------------------------------------------------------------
# spur.py    Reference spur from the code sequence and the tank kicks
# ------------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
from scipy.signal import lfilter


class SpurError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Excess phase of the oscillator
# ------------------------------------------------------------------------------
# codes[k] holds the codes registered at REF edge k, which reach the banks
# code_delay_s later. The pulsed unit acts inside the PW windows, given in
# absolute time, whenever the codes then present have it on. The frequency
# follows its target with the code lag, and each REF edge adds the phase
# kicks measured on the tank at the given offsets from it. The phase is read
# on a grid of points a cycle, in radians about its trend.

def excess_phase(codes, params, period, windows=(), kicks=(), points=256):
    """Phase of the oscillator against its mean frequency on a grid.
    kicks holds (offset from the REF edge, phase step in seconds)."""
    if len(codes) < 8:
        raise SpurError("too few cycles for a spur")
    count = len(codes)
    step = period / points
    times = np.arange(count * points) * step

    # codes present at each point, the first codes also before they arrive
    present = np.clip(np.floor((times - params.code_delay_s) / period).astype(int), 0, count - 1)
    steady_of = np.array([params.frequency(replace(code, pulse=0)) for code in codes])
    pulsed_of = np.array([params.frequency(code) for code in codes])
    target = steady_of[present]
    window = np.zeros(times.size, dtype=bool)
    for low, high in windows:
        if high <= low:
            raise SpurError("a PW window ends before it starts")
        window[(times >= low) & (times < high)] = True
    target = np.where(window, pulsed_of[present], target)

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
