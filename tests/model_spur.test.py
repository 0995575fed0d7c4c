# ------------------------------------------------------------------------------
# model_spur.test.py    Known answers of the reference spur
# ------------------------------------------------------------------------------

import cmath
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Codes, OscillatorParams, linear_fine  # noqa: E402
from model import spur  # noqa: E402

PERIOD = 8e-9


def params(lag=0.0, delay=0.2e-9, unit=0.25e6):
    bands = 3.9e9 + 40e6 * (np.arange(16) - 8)
    return OscillatorParams(band_hz=bands, fine_offset_hz=linear_fine(1e6), quarter_hz=0.25e6,
                            dither_hz=0.25e6, prop_hz=0.25e6, pulse_hz=unit,
                            reference_hz=bands[8], code_delay_s=delay, code_lag_s=lag)


def steady(count, pulse=0):
    return [Codes(pulse=pulse) for _ in range(count)]


def windows(count, start, width):
    return [(index * PERIOD + start, index * PERIOD + start + width) for index in range(count)]


class SpurTest(unittest.TestCase):

    def test_kick_sawtooth(self):
        # a phase step s each cycle that the loop takes back: |c| = f s
        carrier = params().frequency(Codes())
        times, radians = spur.excess_phase(steady(64), params(), PERIOD, kicks=[(1e-9, 1e-12)])
        self.assertAlmostEqual(spur.spur_dbc(times, radians, 1 / PERIOD),
                               20 * math.log10(carrier * 1e-12), delta=0.05)

    def test_kick_sign_turns_the_line(self):
        _, up = spur.excess_phase(steady(64), params(), PERIOD, kicks=[(1e-9, 1e-12)])
        times, down = spur.excess_phase(steady(64), params(), PERIOD, kicks=[(1e-9, -1e-12)])
        ratio = spur.line(times, down, 1 / PERIOD) / spur.line(times, up, 1 / PERIOD)
        self.assertAlmostEqual(abs(ratio), 1.0, delta=1e-6)
        self.assertAlmostEqual(abs(cmath.phase(ratio)), math.pi, delta=1e-6)

    def test_pulsed_unit(self):
        # a step of df for tau each cycle: |c| = df T sin(pi tau / T) / pi
        width = 1.25e-9
        times, radians = spur.excess_phase(steady(64, pulse=1), params(), PERIOD,
                                           windows=windows(64, 1.0e-9, width), points=800)
        unit = params().frequency(Codes(pulse=1)) - params().frequency(Codes())
        expected = unit * PERIOD * math.sin(math.pi * width / PERIOD) / math.pi
        self.assertAlmostEqual(spur.spur_dbc(times, radians, 1 / PERIOD), 20 * math.log10(expected),
                               delta=0.05)

    def test_lag_filters_the_pulse(self):
        width, lag = 1.25e-9, 0.5e-9
        edges = windows(64, 1.0e-9, width)
        times, fast = spur.excess_phase(steady(64, pulse=1), params(), PERIOD, windows=edges, points=800)
        _, slow = spur.excess_phase(steady(64, pulse=1), params(lag=lag), PERIOD, windows=edges,
                                    points=800)
        ratio = abs(spur.line(times, slow, 1 / PERIOD) / spur.line(times, fast, 1 / PERIOD))
        self.assertAlmostEqual(ratio, 1 / math.hypot(1, 2 * math.pi * lag / PERIOD), delta=2e-3)

    def test_window_follows_the_codes(self):
        # P0 off in every other cycle halves the line of the pulsed unit
        width = 1.25e-9
        edges = windows(64, 1.0e-9, width)
        times, every = spur.excess_phase(steady(64, pulse=1), params(), PERIOD, windows=edges, points=800)
        alternate = [Codes(pulse=index % 2) for index in range(64)]
        _, half = spur.excess_phase(alternate, params(), PERIOD, windows=edges, points=800)
        ratio = abs(spur.line(times, half, 1 / PERIOD) / spur.line(times, every, 1 / PERIOD))
        self.assertAlmostEqual(ratio, 0.5, delta=0.01)

    def test_steady_codes_give_no_line(self):
        times, radians = spur.excess_phase(steady(64), params(), PERIOD)
        self.assertLess(spur.spur_dbc(times, radians, 1 / PERIOD), -200)

    def test_bad_records_fail(self):
        with self.assertRaises(spur.SpurError):
            spur.excess_phase(steady(4), params(), PERIOD)
        times, radians = spur.excess_phase(steady(64), params(), PERIOD)
        with self.assertRaises(spur.SpurError):
            spur.line(times[:-100], radians[:-100], 1 / PERIOD)
        with self.assertRaises(spur.SpurError):
            spur.excess_phase(steady(64), params(), PERIOD, windows=[(2e-9, 1e-9)])


if __name__ == "__main__":
    unittest.main()
