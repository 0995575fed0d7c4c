# ------------------------------------------------------------------------------
# model_measures.test.py    Known answers of the loop figures
# ------------------------------------------------------------------------------

import math
import os
import sys
import unittest

import numpy as np
from scipy.signal import lfilter

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import measures  # noqa: E402

PERIOD = 8e-9


class TimeErrorTest(unittest.TestCase):

    def test_fast_cycles_pull_ahead(self):
        # one cycle 1 MHz fast moves every later edge by 1e6 / 4e9 * 8 ns
        frequency = np.full(6, 4e9)
        frequency[2] += 1e6
        error = measures.time_error(frequency, PERIOD, 32)
        self.assertTrue(np.allclose(error[:3], 0.0))
        self.assertTrue(np.allclose(error[3:], 2e-12, rtol=1e-9))

    def test_modulus_sets_the_nominal(self):
        error = measures.time_error(np.full(4, 31 / PERIOD), PERIOD, 31)
        self.assertTrue(np.allclose(error, 0.0, atol=1e-20))
        self.assertLess(measures.time_error(np.full(4, 31 / PERIOD), PERIOD, 32)[-1], -1e-10)

    def test_bad_frequencies_fail(self):
        with self.assertRaises(measures.MeasureError):
            measures.time_error([4e9, np.nan, 4e9], PERIOD, 32)

    def test_peak_to_peak_and_worst(self):
        self.assertAlmostEqual(measures.peak_to_peak([1.0, -2.0, 0.5]), 3.0)
        self.assertEqual(measures.worst({"a": 1.0, "b": 3.0}), ("b", 3.0))
        self.assertEqual(measures.worst({"b": 3.0, "a": 1.0}), ("b", 3.0))
        with self.assertRaises(measures.MeasureError):
            measures.peak_to_peak([np.nan, 1.0])


class TransferTest(unittest.TestCase):

    def lowpass(self, corner, count=2 ** 14):
        frequencies = measures.tones([0.2e6, 0.5e6, 1e6, 2e6, 4e6, 8e6, 16e6], PERIOD, count)
        stimulus = measures.modulation(frequencies, 0.2e-12, PERIOD, count)
        pole = math.exp(-2 * math.pi * corner * PERIOD)
        response = lfilter([1 - pole], [1, -pole], stimulus)
        return frequencies, measures.transfer(response, stimulus, frequencies, PERIOD)

    def test_first_order_corner(self):
        # a sampled one-pole filter falls 3 dB close to its corner
        frequencies, gains = self.lowpass(2e6)
        self.assertAlmostEqual(abs(gains[0]), 1.0, delta=0.01)
        self.assertAlmostEqual(measures.bandwidth(frequencies, gains) / 2e6, 1.0, delta=0.08)
        frequencies, gains = self.lowpass(4e6)
        self.assertAlmostEqual(measures.bandwidth(frequencies, gains) / 4e6, 1.0, delta=0.08)

    def test_inverted_response_keeps_its_sign(self):
        frequencies = measures.tones([1e6], PERIOD, 4096)
        stimulus = measures.modulation(frequencies, 1e-12, PERIOD, 4096)
        gains = measures.transfer(-stimulus, stimulus, frequencies, PERIOD)
        self.assertAlmostEqual(gains[0].real, -1.0, delta=1e-9)

    def test_no_fall_fails(self):
        frequencies = np.array([1e6, 2e6, 4e6])
        with self.assertRaises(measures.MeasureError):
            measures.bandwidth(frequencies, np.ones(3))
        with self.assertRaises(measures.MeasureError):
            measures.transfer(np.zeros(4096), np.zeros(4096), [1.1e3], PERIOD)


class LockTest(unittest.TestCase):

    def test_first_lock(self):
        locked = np.zeros(100)
        locked[40:] = 1
        locked[60] = 0
        self.assertAlmostEqual(measures.lock_time(locked, PERIOD), 40 * PERIOD)
        self.assertIsNone(measures.lock_time(np.zeros(10), PERIOD))
        with self.assertRaises(measures.MeasureError):
            measures.lock_time([0, 2], PERIOD)

    def test_pulse_windows(self):
        windows = measures.pulse_windows([1e-12, np.nan, -2e-12], PERIOD, 0.1e-9, 1.25e-9)
        self.assertEqual(len(windows), 2)
        self.assertAlmostEqual(windows[0][0], PERIOD + 1e-12 + 0.1e-9)
        self.assertAlmostEqual(windows[1][0], 3 * PERIOD - 2e-12 + 0.1e-9)
        self.assertAlmostEqual(windows[1][1] - windows[1][0], 1.25e-9)
        with self.assertRaises(measures.MeasureError):
            measures.pulse_windows([np.nan], PERIOD, 0.0, 1e-9)


if __name__ == "__main__":
    unittest.main()
