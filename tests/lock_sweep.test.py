# ------------------------------------------------------------------------------
# lock_sweep.test.py    Plants of the cold-start lock sweep
# ------------------------------------------------------------------------------

import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(1, os.path.join(ROOT, "benches"))

from lock_sweep import TARGET_HZ, band_table, draw, fine_table, histogram  # noqa: E402
from model import Codes, OscillatorParams  # noqa: E402


def mid_frequency(oscillator, band):
    return OscillatorParams(**oscillator).frequency(Codes(coarse=band, fine=64, quarter=2, dither=0, prop=4))


class BandTableTest(unittest.TestCase):

    def test_step_and_placement(self):
        tracking = 40e6
        bands = band_table(45e6, 9, 3.99e9, tracking)
        # the lock band reads mid_hz at the tracking offset
        self.assertAlmostEqual(bands[9] + (bands[9] / TARGET_HZ) ** 3 * tracking, 3.99e9, delta=1.0)
        # the step is the one asked for at 4 GHz and scales with f^3, as a
        # fixed capacitance step does
        self.assertAlmostEqual((bands[10] - bands[8]) / 2, 45e6 * (bands[9] / TARGET_HZ) ** 3, delta=0.1e6)
        steps = np.diff(bands)
        self.assertTrue(np.all(steps > 0) and steps[-1] > steps[0])

    def test_fine_table(self):
        random = np.random.default_rng(1)
        table = fine_table(random, 1e6)
        steps = np.diff(table)
        self.assertEqual(table.shape, (128,))
        self.assertEqual(table[0], 0.0)
        carries = steps[15::16]
        others = np.delete(steps, np.arange(15, 127, 16))
        self.assertTrue(np.all((carries >= 0.5e6) & (carries <= 1.5e6)))
        self.assertTrue(np.all((others >= 0.9e6) & (others <= 1.1e6)))


class DrawTest(unittest.TestCase):

    def test_target_within_half_a_band(self):
        random = np.random.default_rng(5)
        for index in range(40):
            scenario, value = draw(random, index)
            oscillator = scenario["oscillator"]
            offset = TARGET_HZ - mid_frequency(oscillator, value["lock_band"])
            # the sign is the drawn share: the lock band runs slow for a positive share
            self.assertAlmostEqual(offset / value["band_step_hz"], value["target_share"], delta=0.02)
            self.assertLessEqual(abs(value["target_share"]), 0.5)
            if value["midway"]:
                self.assertGreaterEqual(abs(value["target_share"]), 0.48)
            self.assertTrue(0.2e6 * 0.9 <= oscillator["dither_hz"] <= 0.3e6 * 1.1)
            self.assertTrue(-5e-12 <= scenario["detector"]["offset_s"] <= 5e-12)
            self.assertTrue(-0.5e-9 <= scenario["divider"]["landing_s"] <= 0.5e-9)
            self.assertIsNone(scenario["preset"])

    def test_gain_low_scales_the_fine_step(self):
        random = np.random.default_rng(7)
        drawn = [draw(random, index)[1] for index in range(60)]
        low = [value["fine_step_hz"] for value in drawn if value["gain_low"]]
        normal = [value["fine_step_hz"] for value in drawn if not value["gain_low"]]
        self.assertTrue(low and normal)
        self.assertTrue(all(0.7 * 0.79e6 <= step <= 0.7 * 1.10e6 for step in low))
        self.assertTrue(all(0.79e6 <= step <= 1.10e6 for step in normal))

    def test_record_holds_the_cells_used(self):
        random = np.random.default_rng(3)
        for index in range(40):
            scenario, value = draw(random, index)
            oscillator = scenario["oscillator"]
            self.assertTrue(0.2e6 <= value["cell_hz"] <= 0.3e6)
            self.assertAlmostEqual(oscillator["quarter_hz"] / value["cell_hz"], 1.0, delta=0.03)
            self.assertAlmostEqual(oscillator["prop_hz"] / value["cell_hz"], 1.0, delta=0.08)
            self.assertAlmostEqual(oscillator["dither_hz"] / value["cell_hz"], 1.0, delta=0.08)

    def test_fixed_seed(self):
        first = draw(np.random.default_rng(31), 0)[1]
        again = draw(np.random.default_rng(31), 0)[1]
        self.assertEqual(first, again)


class HistogramTest(unittest.TestCase):

    def test_known_bins(self):
        # a lock before 4 us and one at the run's last cycle are both counted
        bins = histogram([7.4, 5.2, 3.9, 5.1, 12.0], 12.0)
        self.assertEqual(bins, [(3.5, 1), (5.0, 2), (7.0, 1), (12.0, 1)])

    def test_later_runs_are_kept(self):
        bins = histogram([18.2, 7.3], 20.0)
        self.assertEqual(bins, [(7.0, 1), (18.0, 1)])
        self.assertEqual(sum(count for _, count in bins), 2)

    def test_garbled_fails(self):
        for locks in ([5.0, float("nan")], [5.0, 12.5], [-1.0], [[5.0]]):
            with self.assertRaises(ValueError, msg=str(locks)):
                histogram(locks, 12.0)


if __name__ == "__main__":
    unittest.main()
