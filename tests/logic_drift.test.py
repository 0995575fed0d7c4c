# ------------------------------------------------------------------------------
# logic_drift.test.py    Plant and REF ramp of the drift cases
# ------------------------------------------------------------------------------

import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[0:0] = [ROOT, os.path.join(ROOT, "benches")]

from logic import PERIOD_S, TARGET_HZ, drift_scenario, load_settings  # noqa: E402
from model import Codes, OscillatorParams  # noqa: E402


class DriftScenarioTest(unittest.TestCase):

    def setUp(self):
        self.settings = load_settings()
        self.step_hz = self.settings["plant"]["fine_step_hz"]

    def build(self, **given):
        scenario, target, slow_from = drift_scenario(self.settings, "drift_carry_low", **given)
        oscillator = OscillatorParams(**scenario["oscillator"])
        return scenario, target, slow_from, oscillator

    def test_local_step_at_the_boundary(self):
        for falling, under in ((False, 63), (True, 62)):
            _, _, _, oscillator = self.build(step=0.5, boundary=63, falling=falling)
            steps = np.diff(oscillator.fine_offset_hz) / self.step_hz
            self.assertAlmostEqual(steps[under], 0.5)
            self.assertTrue(np.allclose(np.delete(steps, under), 1.0))

    def test_preset_meets_the_target(self):
        drift = self.settings["drift"]
        for weight in (0.25, 0.32):
            scenario, target, _, oscillator = self.build(weight=weight)
            self.assertEqual(scenario["preset"], {"coarse": 9, "fine": 63, "gear": 3})
            loaded = oscillator.frequency(Codes(coarse=9, fine=63, quarter=2, dither=0, prop=4))
            band = oscillator.band_hz[9]
            pulse = drift["pulse_share"] * weight * self.step_hz * (band / TARGET_HZ) ** 3
            self.assertAlmostEqual(loaded + pulse, TARGET_HZ, delta=1.0)
            self.assertEqual(target[0], TARGET_HZ)

    def test_ramp_reaches_the_carry_margin(self):
        drift = self.settings["drift"]
        for weight, falling in ((0.32, False), (0.29, True)):
            scenario, target, slow_from, oscillator = self.build(weight=weight, falling=falling)
            scale = (oscillator.band_hz[9] / TARGET_HZ) ** 3
            reached = (target[slow_from] - TARGET_HZ) / (self.step_hz * scale)
            planned = (1024 - drift["margin_lsb"]) / 256 * weight
            self.assertAlmostEqual(abs(reached), planned, delta=drift["fast_rate"])
            self.assertEqual(np.sign(reached), -1 if falling else 1)
            late = np.diff(target[slow_from:]) / (self.step_hz * scale)
            self.assertTrue(np.allclose(np.abs(late), drift["slow_rate"]))

    def test_reference_follows_the_target(self):
        scenario, target, _, _ = self.build()
        offsets = np.asarray(scenario["ref_phase_s"])
        self.assertEqual(offsets.size, self.settings["drift"]["cycles"])
        periods = PERIOD_S + np.diff(offsets)
        # N periods of the target fit one REF period
        self.assertTrue(np.allclose(periods * target[:-1], 32, rtol=0, atol=1e-9))

    def test_static_ramp_stops(self):
        _, target, slow_from, _ = self.build(slow_rate=0.0)
        self.assertTrue(np.all(target[slow_from:] == target[slow_from]))
        self.assertGreater(target[slow_from], target[slow_from - 100])

    def test_unknown_case_needs_every_value(self):
        with self.assertRaises(KeyError):
            drift_scenario(self.settings, "no_such_case", step=1.0)


if __name__ == "__main__":
    unittest.main()
