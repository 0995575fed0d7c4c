# ------------------------------------------------------------------------------
# model_sequences.test.py    Seeded phase steps and sampling offsets in the plant
# ------------------------------------------------------------------------------

import os
import sys
import unittest
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import (Codes, DetectorParams, DividerParams, OscillatorParams, Plant,  # noqa: E402
                   linear_fine)

TARGET = 4e9


def oscillator(**fields):
    base = TARGET - 64 * 1e6 - 2 * 0.25e6 - 4 * 0.25e6
    bands = base + 40e6 * (np.arange(16) - 8)
    return OscillatorParams(band_hz=bands, fine_offset_hz=linear_fine(1e6), quarter_hz=0.25e6,
                            dither_hz=0.25e6, prop_hz=0.25e6, pulse_hz=0.25e6,
                            reference_hz=base, **fields)


class PhaseStepTest(unittest.TestCase):

    def test_steps_move_div_earlier(self):
        # a step of s cycles each cycle brings DIV s / f earlier each cycle
        steps = np.full(10, 1e-3)
        plant = Plant(oscillator(phase_steps=steps), DividerParams(), DetectorParams(),
                      start_error_s=0.0)
        errors = [plant.cycle(Codes()).phase_error_s for _ in range(8)]
        self.assertTrue(np.allclose(np.diff(errors), -1e-3 / TARGET, atol=1e-17))

    def test_no_steps_no_drift(self):
        plant = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=0.0)
        errors = [plant.cycle(Codes()).phase_error_s for _ in range(8)]
        self.assertTrue(np.allclose(errors, 0.0, atol=1e-17))

    def test_sequence_too_short_fails(self):
        plant = Plant(oscillator(phase_steps=np.zeros(3)), DividerParams(), DetectorParams())
        for _ in range(3):
            plant.cycle(Codes())
        with self.assertRaises(ValueError):
            plant.cycle(Codes())

    def test_bad_steps_fail(self):
        with self.assertRaises(ValueError):
            oscillator(phase_steps=[0.0, np.nan])


class SamplingOffsetTest(unittest.TestCase):

    def decide(self, start_error, offset):
        detector = DetectorParams(offsets_s=[offset, 0.0])
        plant = Plant(oscillator(), DividerParams(), detector, start_error_s=start_error)
        return plant.cycle(Codes()).early

    def test_offset_moves_the_sample(self):
        # DIV 3 ps late is seen early once the sample moves 5 ps later
        self.assertEqual(self.decide(3e-12, 0.0), 0)
        self.assertEqual(self.decide(3e-12, 5e-12), 1)
        self.assertEqual(self.decide(-3e-12, 0.0), 1)
        self.assertEqual(self.decide(-3e-12, -5e-12), 0)

    def test_offsets_used_in_turn(self):
        detector = DetectorParams(offsets_s=[0.0, 5e-12])
        plant = Plant(oscillator(), DividerParams(), detector, start_error_s=3e-12)
        self.assertEqual([plant.cycle(Codes()).early for _ in range(2)], [0, 1])

    def test_offsets_run_out(self):
        plant = Plant(oscillator(), DividerParams(), DetectorParams(offsets_s=[0.0]))
        plant.cycle(Codes())
        with self.assertRaises(ValueError):
            plant.cycle(Codes())

    def test_bad_offsets_fail(self):
        with self.assertRaises(ValueError):
            DetectorParams(offsets_s=[[0.0, 1.0]])


if __name__ == "__main__":
    unittest.main()
