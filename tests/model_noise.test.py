# ------------------------------------------------------------------------------
# model_noise.test.py    Known answers of phase noise and jitter
# ------------------------------------------------------------------------------

import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import fit, noise  # noqa: E402

FREQUENCY = np.geomspace(1e3, 1e10, 29)
PHASES = np.linspace(0, 2 * math.pi, 16, endpoint=False)


def cosine(amplitude, constant=0.0):
    return fit.Sensitivity(cosine=np.array([constant, amplitude]), sine=np.array([0.0, 0.0]))


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

class PhaseNoiseTest(unittest.TestCase):

    def white(self, amplitude=1e12, density=1e-22, tail=0.0):
        tank = np.full((16, FREQUENCY.size), density)
        return noise.phase_noise(4e9, PHASES, cosine(amplitude), cosine(tail),
                                 FREQUENCY, tank, np.full_like(tank, 1e-22), 0.0)

    def test_white_noise_through_cosine(self):
        # h = A cos x with a flat density S: S_w = A^2 S / 2, no dc term
        amplitude, density = 1e12, 1e-22
        result = self.white(amplitude, density)
        self.assertAlmostEqual(result.white, amplitude ** 2 * density / 2, delta=1e-6 * result.white)
        expected = amplitude ** 2 * density / 2 / (2 * (2 * math.pi * 1e6) ** 2)
        self.assertAlmostEqual(float(result.density(1e6)), expected, delta=1e-6 * expected)
        self.assertAlmostEqual(float(np.max(result.baseband)), 0.0, delta=1e-30)

    def test_tail_white_through_its_sensitivity(self):
        # a tail sensitivity of 3e11 cos x adds (3e11)^2 / 2 of the tail's density
        result = self.white(0.0, 0.0, 3e11)
        self.assertAlmostEqual(result.white, 9e22 / 2 * 1e-22, delta=1e-6 * result.white)

    def test_tail_flicker_through_pushing(self):
        pushing, flicker = 8e9, 1e-17
        tail = np.tile(flicker / FREQUENCY, (16, 1))
        result = noise.phase_noise(4e9, PHASES, cosine(1e12), cosine(0.0),
                                   FREQUENCY, np.zeros_like(tail), tail, pushing)
        expected = (2 * math.pi * pushing) ** 2 * flicker / 1e5
        self.assertAlmostEqual(float(result.frequency_noise(1e5)) - result.white, expected,
                               delta=1e-3 * expected)
        # the density falls as f^-3
        ratio = result.density(1e4) / result.density(1e5)
        self.assertAlmostEqual(float(ratio), 1000.0, delta=1.0)

    def test_jitter_of_white_fm(self):
        # L = k / f^2 gives sigma^2 = 2 k (1/low - 1/high) / (2 pi f0)^2
        result = self.white()
        k = float(result.density(1e6)) * 1e12
        expected = math.sqrt(2 * k * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * 4e9)
        self.assertAlmostEqual(result.jitter(1e4, 1e8, 2000), expected, delta=1e-3 * expected)

    def test_bad_spectra_fail(self):
        tank = np.full((16, FREQUENCY.size), 1e-22)
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise(4e9, PHASES[:8], cosine(1.0), cosine(0.0), FREQUENCY, tank, tank, 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise(4e9, PHASES, cosine(1.0), cosine(0.0), FREQUENCY[::-1], tank, tank, 0.0)
        bad = tank.copy()
        bad[3, 4] = np.nan
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise(4e9, PHASES, cosine(1.0), cosine(0.0), FREQUENCY, bad, tank, 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise(6e9, PHASES, cosine(1.0), cosine(0.0), FREQUENCY, tank, tank, 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.phase_noise(4e9, PHASES, cosine(1.0), cosine(0.0), FREQUENCY, tank, tank, math.nan)


# ------------------------------------------------------------------------------
# Edge noise
# ------------------------------------------------------------------------------

class EdgeTest(unittest.TestCase):

    def test_white_band_over_slope(self):
        frequency = np.linspace(1e3, 1e10, 20001)
        density = np.where(frequency < 5e9, 1e-16, 0.0)
        edge = noise.edge_noise(frequency, density, 2e10)
        expected = math.sqrt(1e-16 * (5e9 - 1e3)) / 2e10
        self.assertAlmostEqual(edge.white_s, expected, delta=2e-3 * expected)
        self.assertLess(edge.flicker, 1e-30)

    def test_flicker_kept_apart(self):
        frequency = np.geomspace(1e3, 1e10, 200)
        edge = noise.edge_noise(frequency, 1e-10 / frequency, 1e10)
        self.assertAlmostEqual(edge.flicker, 1e-10 / 1e20, delta=1e-33)
        self.assertLess(edge.white_s, 1e-16)

    def test_bad_slope_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.edge_noise(FREQUENCY, np.ones_like(FREQUENCY), 0.0)

    def test_combine(self):
        total = noise.combine([noise.EdgeNoise(3e-13, 1e-30), noise.EdgeNoise(4e-13, 2e-30)], [1.0, 0.5])
        self.assertAlmostEqual(total.white_s, math.sqrt(9e-26 + 4e-26), delta=1e-18)
        self.assertAlmostEqual(total.flicker, 1.5e-30, delta=1e-40)


# ------------------------------------------------------------------------------
# Sequences and integrated jitter
# ------------------------------------------------------------------------------

class SequenceTest(unittest.TestCase):

    def test_white_variance(self):
        rate, sigma = 125e6, 0.3e-12
        values = noise.sequence(lambda f: np.full(np.shape(f), 2 * sigma ** 2 / rate), 2 ** 16, rate, 7)
        self.assertAlmostEqual(np.std(values), sigma, delta=0.02 * sigma)

    def test_same_seed_same_sequence(self):
        density = lambda f: 1e-30 / np.asarray(f) ** 2
        first = noise.sequence(density, 1024, 125e6, 3)
        again = noise.sequence(density, 1024, 125e6, 3)
        other = noise.sequence(density, 1024, 125e6, 4)
        self.assertTrue(np.array_equal(first, again))
        self.assertFalse(np.allclose(first, other, rtol=1e-3, atol=0))

    def test_random_walk_slope(self):
        rate = 125e6
        values = noise.sequence(lambda f: 1e-20 / np.asarray(f) ** 2, 2 ** 16, rate, 11)
        _, (frequency, density) = noise.integrated_jitter(values, rate, 1e4, 1e7)
        low = np.mean(density[(frequency > 1e5) & (frequency < 2e5)])
        high = np.mean(density[(frequency > 1e6) & (frequency < 2e6)])
        self.assertAlmostEqual(math.log10(low / high), 2.0, delta=0.25)

    def test_oscillator_steps(self):
        amplitude, density = 1e12, 1e-22
        tank = np.full((16, FREQUENCY.size), density)
        result = noise.phase_noise(4e9, PHASES, cosine(amplitude), cosine(0.0),
                                   FREQUENCY, tank, np.zeros_like(tank), 0.0)
        rate = 125e6
        steps = noise.oscillator_steps(result, 2 ** 16, rate, 5)
        # white frequency noise of one-sided density S_w: each step has
        # variance S_w T / 2 rad^2
        expected = math.sqrt(result.white / rate / 2) / (2 * math.pi)
        self.assertAlmostEqual(np.std(steps[1:]), expected, delta=0.03 * expected)

    def test_odd_length_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.sequence(lambda f: np.ones_like(f), 1001, 1.0, 1)


class JitterTest(unittest.TestCase):

    def test_tone_inside_and_outside(self):
        rate = 125e6
        index = np.arange(2 ** 16)
        tone = 1e-12 * np.sin(2 * math.pi * 1.0e6 * index / rate)
        inside, _ = noise.integrated_jitter(tone, rate, 1e4, 1e8 if 1e8 <= rate / 2 else rate / 2)
        self.assertAlmostEqual(inside, 1e-12 / math.sqrt(2), delta=0.03e-12)
        outside, _ = noise.integrated_jitter(tone, rate, 2e6, rate / 2)
        self.assertLess(outside, 0.05e-12)

    def test_short_record_fails(self):
        with self.assertRaises(noise.NoiseError):
            noise.integrated_jitter(np.zeros(4096), 125e6, 1e4, 1e7)
        with self.assertRaises(noise.NoiseError):
            noise.integrated_jitter(np.zeros(2 ** 16), 125e6, 1e4, 1e8)
        bad = np.zeros(2 ** 16)
        bad[10] = np.nan
        with self.assertRaises(noise.NoiseError):
            noise.integrated_jitter(bad, 125e6, 1e4, 1e7)


if __name__ == "__main__":
    unittest.main()
