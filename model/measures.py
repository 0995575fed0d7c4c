# ------------------------------------------------------------------------------
# measures.py    Loop figures read from closed-loop traces
# ------------------------------------------------------------------------------

import math

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Output time error
# ------------------------------------------------------------------------------
# frequency_hz[k] is the mean oscillator frequency over cycle k, so the
# output's time error against an ideal clock of modulus / period is
#   x[k] = sum_{j < k} (f[j] - f0) / f0 * period
# read at the same point of every cycle.

def time_error(frequency_hz, period, modulus):
    frequency = np.asarray(frequency_hz, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or not np.all(np.isfinite(frequency)):
        raise MeasureError("the trace's frequencies are missing or undefined")
    nominal = modulus / period
    return np.concatenate([[0.0], np.cumsum((frequency[:-1] - nominal) / nominal * period)])


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take a peak-to-peak from")
    return float(values.max() - values.min())


def worst(figures):
    """The largest figure and its key, from a dict."""
    if not figures:
        raise MeasureError("no figures to take the worst of")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# ------------------------------------------------------------------------------
# Jitter transfer
# ------------------------------------------------------------------------------
# Tones of REF phase modulation, each a whole number of times in the record,
# are read back from the output time error by their Fourier coefficients.

def tones(frequencies, period, count):
    """Nearest frequencies that fit a whole number of times in count cycles."""
    resolution = 1.0 / (period * count)
    snapped = [max(1, round(frequency / resolution)) * resolution for frequency in frequencies]
    if len(set(snapped)) != len(snapped):
        raise MeasureError("two tones fall on one frequency of the record")
    return np.array(snapped)


def modulation(frequencies, amplitude, period, count, start=0):
    index = np.arange(count) + start
    return sum(amplitude * np.sin(2 * math.pi * frequency * index * period) for frequency in frequencies)


def transfer(response, stimulus, frequencies, period):
    response = np.asarray(response, dtype=float)
    stimulus = np.asarray(stimulus, dtype=float)
    if response.shape != stimulus.shape or response.size < 16:
        raise MeasureError("response and stimulus must be records of one length")
    index = np.arange(response.size)
    gains = []
    for frequency in frequencies:
        cycles = frequency * period * response.size
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"{frequency:g} Hz does not fit the record a whole number of times")
        basis = np.exp(-2j * math.pi * frequency * period * index)
        reference = np.sum(stimulus * basis)
        if abs(reference) == 0:
            raise MeasureError(f"the stimulus holds no tone at {frequency:g} Hz")
        gains.append(np.sum((response - response.mean()) * basis) / reference)
    return np.array(gains)


def bandwidth(frequencies, gains):
    """Frequency at which |H| falls through 1/sqrt(2) of its value at the
    lowest tone, past any peak, interpolated in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(gains)) / abs(gains[0])
    if frequencies.size < 3 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("the tones must rise")
    level = 1 / math.sqrt(2)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError("the transfer never falls 3 dB within the tones")
    index = below[0]
    if index == 0:
        raise MeasureError("the transfer is already down at the lowest tone")
    low, high = magnitude[index - 1], magnitude[index]
    share = (low - level) / (low - high)
    return float(np.exp(np.log(frequencies[index - 1])
                        + share * (np.log(frequencies[index]) - np.log(frequencies[index - 1]))))


# ------------------------------------------------------------------------------
# Lock time and PW windows
# ------------------------------------------------------------------------------

def lock_time(locked, period):
    """Time of the REF edge that first shows lock, counted from the first
    edge after reset, or None."""
    locked = np.asarray(locked, dtype=float)
    if locked.size == 0 or not np.all(np.isin(locked, (0.0, 1.0))):
        raise MeasureError("the lock flag is missing or not a bit")
    found = np.nonzero(locked > 0.5)[0]
    if found.size == 0:
        return None
    return found[0] * period


def pulse_windows(phase_error_s, period, delay, width):
    """Absolute PW windows from DIV's rises: DIV rises phase_error_s[k]
    after REF edge k + 1, and PW follows delay later for width."""
    windows = []
    for index, error in enumerate(np.asarray(phase_error_s, dtype=float)):
        if not math.isfinite(error):
            continue
        start = (index + 1) * period + error + delay
        windows.append((start, start + width))
    if not windows:
        raise MeasureError("DIV never rose in the trace")
    return windows
