# ------------------------------------------------------------------------------
# noise.py    Device noise to phase noise and random jitter
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import welch


class NoiseError(ValueError):
    pass


def _loglog(frequency, values, at):
    """Log-log interpolation of a positive spectrum, held flat past its ends."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    at = np.clip(np.asarray(at, dtype=float), frequency[0], frequency[-1])
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(values)))


def _check_spectrum(frequency, spectra):
    frequency = np.asarray(frequency, dtype=float)
    spectra = np.asarray(spectra, dtype=float)
    if frequency.ndim != 1 or frequency.size < 4 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("the noise frequencies must rise from above zero")
    if spectra.shape[-1] != frequency.size:
        raise NoiseError("a noise spectrum does not match its frequencies")
    if not np.all(np.isfinite(spectra)) or np.any(spectra < 0):
        raise NoiseError("a noise spectrum holds a negative or undefined value")
    return frequency, spectra


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------
# A current i(t) injected where the sensitivity is h(x) in rad/C moves the
# phase by dphi/dt = h(w0 t) i(t) (Hajimiri and Lee, Section III). With the
# density S(x, f) of each current taken at the bias point of each phase x,
# white noise near the harmonics gives
#   S_w = mean_x h_tank(x)^2 S_tank(x, f0) + mean_x h_tail(x)^2 S_tail(x, 2 f0)
# in (rad/s)^2/Hz. Near DC the tank's excess over its white level goes
# through the dc term of h_tank, taking every bias point's noise with one
# sign, and the tail current through the oscillator's pushing K (Hz/A),
# read from a step of the tail current:
#   S_b(f) = [mean_x h_tank(x) sqrt(S_tank(x, f) - S_tank(x, f0))]^2
#            + (2 pi K)^2 mean_x S_tail(x, f)
# and L(f) = (S_w + S_b(f)) / (2 (2 pi f)^2).

@dataclass
class PhaseNoise:
    carrier:   float
    frequency: np.ndarray
    white:     float
    baseband:  np.ndarray
    parts:     dict

    def frequency_noise(self, at):
        return self.white + _loglog(self.frequency, self.baseband, at)

    def density(self, at):
        """L(f), single-sideband phase noise as a ratio per hertz."""
        at = np.asarray(at, dtype=float)
        return self.frequency_noise(at) / (2 * (2 * math.pi * at) ** 2)

    def jitter(self, low, high, points=400):
        """rms time jitter of the free-running oscillator from low to high."""
        grid = np.geomspace(low, high, points)
        power = np.trapezoid(2 * self.density(grid), grid)
        return math.sqrt(power) / (2 * math.pi * self.carrier)


def phase_noise(carrier, phases, tank, tail, frequency, tank_spectra, tail_spectra, pushing):
    """tank and tail are sensitivities (callables of phase, rad/C); the
    spectra hold one row of A^2/Hz at each bias phase; pushing in Hz/A."""
    frequency, tank_spectra = _check_spectrum(frequency, tank_spectra)
    frequency, tail_spectra = _check_spectrum(frequency, tail_spectra)
    phases = np.asarray(phases, dtype=float)
    if tank_spectra.shape[0] != phases.size or tail_spectra.shape[0] != phases.size:
        raise NoiseError("the spectra need one row for each bias phase")
    if phases.size < 8:
        raise NoiseError("too few bias points to span the cycle")
    if not frequency[0] <= 2 * carrier <= frequency[-1]:
        raise NoiseError("the noise sweep does not reach twice the carrier")
    if not math.isfinite(pushing):
        raise NoiseError("the pushing is undefined")

    h_tank, h_tail = tank(phases), tail(phases)
    at_carrier = np.array([_loglog(frequency, row, carrier) for row in tank_spectra])
    at_double = np.array([_loglog(frequency, row, 2 * carrier) for row in tail_spectra])
    white_tank = float(np.mean(h_tank ** 2 * at_carrier))
    white_tail = float(np.mean(h_tail ** 2 * at_double))
    excess = np.clip(tank_spectra - at_carrier[:, None], 0.0, None)
    tank_dc = np.mean(h_tank[:, None] * np.sqrt(excess), axis=0) ** 2
    tail_dc = (2 * math.pi * pushing) ** 2 * np.mean(tail_spectra, axis=0)
    return PhaseNoise(carrier=carrier, frequency=frequency, white=white_tank + white_tail,
                      baseband=tank_dc + tail_dc,
                      parts={"white_tank": white_tank, "white_tail": white_tail,
                             "tank_dc": tank_dc, "tail_dc": tail_dc})


# ------------------------------------------------------------------------------
# Edge jitter of a logic path
# ------------------------------------------------------------------------------
# The output noise of a path held at its switching point, over the slope of
# its edge, is its timing noise. The part that follows a/f at the bottom of
# the sweep is kept apart as a slow wander of the edge.

@dataclass
class EdgeNoise:
    white_s: float
    flicker: float


def edge_noise(frequency, density, slope):
    frequency, density = _check_spectrum(frequency, density)
    if slope <= 0:
        raise NoiseError("the edge slope must be positive")
    flicker = float(density[0] * frequency[0])
    wander = flicker / frequency
    total = float(np.trapezoid(np.clip(density - wander, 0.0, None), frequency))
    return EdgeNoise(white_s=math.sqrt(total) / slope, flicker=flicker / slope ** 2)


def combine(edges, weights=None):
    weights = weights or [1.0] * len(edges)
    white = math.sqrt(sum((weight * edge.white_s) ** 2 for weight, edge in zip(weights, edges)))
    flicker = sum(weight ** 2 * edge.flicker for weight, edge in zip(weights, edges))
    return EdgeNoise(white_s=white, flicker=flicker)


# ------------------------------------------------------------------------------
# Seeded sequences
# ------------------------------------------------------------------------------
# A real sequence of count samples at rate with one-sided density S(f),
# made in the frequency domain: |X_k|^2 = S(f_k) rate count / 2.

def sequence(density, count, rate, seed):
    if count < 4 or count % 2:
        raise NoiseError("the sequence length must be even")
    random = np.random.default_rng(seed)
    frequencies = np.arange(count // 2 + 1) * rate / count
    scale = np.zeros(frequencies.size)
    scale[1:] = np.sqrt(np.asarray(density(frequencies[1:]), dtype=float) * rate * count / 2)
    scale[-1] *= math.sqrt(2)
    spectrum = scale * (random.standard_normal(frequencies.size)
                        + 1j * random.standard_normal(frequencies.size)) / math.sqrt(2)
    spectrum[-1] = spectrum[-1].real
    return np.fft.irfft(spectrum, n=count)


def aliased(density, rate, images=64):
    """Density of a process sampled at rate: its images folded down."""
    def folded(frequency):
        frequency = np.asarray(frequency, dtype=float)
        total = density(frequency)
        for image in range(1, images + 1):
            total = total + density(image * rate - frequency) + density(image * rate + frequency)
        return total
    return folded


def oscillator_steps(noise, count, rate, seed):
    """Phase steps in cycles, one a reference cycle, of the free-running
    oscillator sampled at the reference rate."""
    phase = sequence(aliased(lambda f: 2 * noise.density(f) / (2 * math.pi) ** 2, rate),
                     count, rate, seed)
    return np.diff(phase, prepend=phase[0])


# ------------------------------------------------------------------------------
# Integrated jitter
# ------------------------------------------------------------------------------

def integrated_jitter(times, rate, low, high, segment=None):
    """rms of a sampled time error from low to high, from its Welch density."""
    times = np.asarray(times, dtype=float)
    if times.size < 64 or not np.all(np.isfinite(times)):
        raise NoiseError("the time error holds too few or undefined samples")
    if not 0 < low < high <= rate / 2:
        raise NoiseError("the band must lie between zero and half the rate")
    segment = segment or min(times.size, 2 ** int(math.log2(times.size / 2)))
    if rate / segment > low:
        raise NoiseError(f"{times.size} samples cannot resolve {low:g} Hz")
    frequency, density = welch(times, fs=rate, nperseg=segment, detrend="linear")
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(np.trapezoid(density[inside], frequency[inside])), (frequency, density)
