# ------------------------------------------------------------------------------
# model_plant.test.py    Known answers of the loop model's analog side
# ------------------------------------------------------------------------------

import math
import os
import sys
import unittest
from dataclasses import replace

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import (Codes, DetectorParams, DividerParams, Oscillator,  # noqa: E402
                   OscillatorParams, Plant, divider, linear_fine)

PERIOD = 8e-9
TARGET = 4e9


def oscillator(lag=0.0, delay=0.2e-9, fine_step=1e6, target=TARGET):
    # band 8 at fine code 64, two quarter cells and four units gives the target
    base = target - 64 * fine_step - 2 * 0.25e6 - 4 * 0.25e6
    bands = base + 40e6 * (np.arange(16) - 8)
    return OscillatorParams(band_hz=bands, fine_offset_hz=linear_fine(fine_step),
                            quarter_hz=0.25e6, dither_hz=0.25e6, prop_hz=0.25e6,
                            pulse_hz=0.25e6, reference_hz=base,
                            code_delay_s=delay, code_lag_s=lag)


def run(plant, codes, cycles, **controls):
    return [plant.cycle(codes, **controls) for _ in range(cycles)]


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

class OscillatorTest(unittest.TestCase):

    def test_frequency_of_codes(self):
        params = oscillator()
        self.assertAlmostEqual(params.frequency(Codes()), TARGET, delta=1e-3)
        raised = params.frequency(Codes(fine=65))
        self.assertAlmostEqual(raised - TARGET, 1e6, delta=1.0)
        self.assertAlmostEqual(params.frequency(Codes(quarter=3)) - TARGET, 0.25e6, delta=1.0)

    def test_weights_scale_with_cube_of_band(self):
        params = oscillator()
        band = params.band_hz[12]
        step = params.frequency(Codes(coarse=12, fine=65)) - params.frequency(Codes(coarse=12, fine=64))
        self.assertAlmostEqual(step, 1e6 * (band / params.reference_hz) ** 3, delta=1.0)

    def test_lag_phase_matches_integral(self):
        lag = 0.5e-9
        ring = Oscillator(lag_s=lag, frequency=4e9)
        ring.retarget(4.001e9)
        ring.advance(2e-9)
        expected = 4.001e9 * 2e-9 - 1e6 * lag * (1 - math.exp(-4))
        self.assertAlmostEqual(ring.phase, expected, delta=1e-9)
        self.assertAlmostEqual(ring.frequency, 4.001e9 - 1e6 * math.exp(-4), delta=1e-3)

    def test_time_of_phase(self):
        ring = Oscillator(lag_s=0.0, frequency=4e9)
        self.assertAlmostEqual(ring.time_of_phase(32.0, 10e-9), 8e-9, delta=1e-18)
        self.assertIsNone(ring.time_of_phase(32.0, 7e-9))

    def test_bad_tables_fail(self):
        with self.assertRaises(ValueError):
            replace(oscillator(), fine_offset_hz=np.zeros(64))
        with self.assertRaises(ValueError):
            oscillator(lag=-1.0)
        with self.assertRaises(ValueError):
            oscillator().frequency(Codes(fine=128))


# ------------------------------------------------------------------------------
# Divider and detector
# ------------------------------------------------------------------------------

class PlantTest(unittest.TestCase):

    def test_locked_phase_holds(self):
        plant = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=10e-12)
        errors = [result.phase_error_s for result in run(plant, Codes(), 20)]
        self.assertTrue(np.allclose(errors, 10e-12, atol=1e-16))

    def test_fast_oscillator_drifts_early(self):
        # one fine step fast: DIV gains 32 / 4 GHz - 32 / 4.001 GHz a cycle
        plant = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=0.0)
        results = run(plant, Codes(fine=65), 10)
        drift = np.diff([result.phase_error_s for result in results])
        self.assertTrue(np.allclose(drift, 32 / 4.001e9 - 32 / 4e9, rtol=1e-6))
        self.assertAlmostEqual(drift[0] * 1e12, -1.9995, places=3)

    def test_sign_of_decision(self):
        late = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=3e-12)
        early = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=-3e-12)
        self.assertEqual(late.cycle(Codes()).early, 0)
        self.assertEqual(early.cycle(Codes()).early, 1)

    def test_offset_moves_threshold(self):
        params = DetectorParams(offset_s=5e-12)
        inside = Plant(oscillator(), DividerParams(), params, start_error_s=3e-12)
        outside = Plant(oscillator(), DividerParams(), params, start_error_s=7e-12)
        self.assertEqual(inside.cycle(Codes()).early, 1)
        self.assertEqual(outside.cycle(Codes()).early, 0)

    def test_far_late_div_reads_early_by_level(self):
        # DIV high for 15 of 32 periods: 3.75 ns after its rise it is low again
        low = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=-4.0e-9)
        high = Plant(oscillator(), DividerParams(), DetectorParams(), start_error_s=-3.5e-9)
        self.assertEqual(low.cycle(Codes()).early, 0)
        self.assertEqual(high.cycle(Codes()).early, 1)

    def test_pattern_at_n31(self):
        steps = np.array([1.0, -0.5, 0.25, -0.75]) * 1e-12
        divider = DividerParams(program=7, swallow=3, step_deviation_s=steps)
        params = oscillator(target=31 / PERIOD)
        plant = Plant(params, divider, DetectorParams(), start_error_s=0.0)
        errors = np.array([result.phase_error_s for result in run(plant, Codes(), 12)])
        pattern = errors - errors.mean()
        self.assertTrue(np.allclose(pattern[:4], pattern[4:8], atol=1e-16))
        self.assertTrue(np.allclose(pattern[:4], pattern[8:], atol=1e-16))
        # each period misses one step, so it moves by minus that step
        moves = np.diff(errors[:5])
        steps = steps - steps.mean()
        missing = [steps[(3 * index + 1) % 4] for index in range(4)]
        self.assertTrue(np.allclose(moves, -np.array(missing), atol=1e-16), (moves, missing))

    def test_restart_lands_two_edges_later(self):
        divider = DividerParams(landing_s=-0.3e-9)
        plant = Plant(oscillator(), divider, DetectorParams(), start_error_s=1.7e-9)
        plant.cycle(Codes(), restart=1)
        quiet = plant.cycle(Codes(), restart=0)
        landed = plant.cycle(Codes(), restart=0)
        self.assertEqual(quiet.div_rises, [])
        self.assertAlmostEqual(landed.div_rises[0], 3 * PERIOD - 0.3e-9, delta=1e-15)

    def test_late_landing_reads_late(self):
        # landing later than the code delay comes after the cycle's horizon
        for late in (0.35e-9, 0.45e-9):
            divider = DividerParams(landing_s=late)
            plant = Plant(oscillator(), divider, DetectorParams(), start_error_s=1.7e-9)
            plant.cycle(Codes(), restart=1)
            plant.cycle(Codes(), restart=0)
            landed = plant.cycle(Codes(), restart=0)
            after = plant.cycle(Codes(), restart=0)
            self.assertEqual(landed.early, 0)
            self.assertAlmostEqual(landed.phase_error_s, late, delta=1e-15)
            self.assertEqual(after.early, 0)
            self.assertAlmostEqual(after.phase_error_s, late, delta=1e-13)

    def test_pulse_unit_acts_for_one_f4_period(self):
        plant = Plant(oscillator(), DividerParams(), DetectorParams())
        errors = [result.phase_error_s for result in run(plant, Codes(pulse=1), 4)]
        # 0.25 MHz for five periods of 4 GHz, once a cycle
        expected = -0.25e6 * (5 / 4e9) / 4e9
        self.assertAlmostEqual(errors[3] - errors[2], expected, delta=1e-18)
        self.assertAlmostEqual(errors[2] - errors[1], expected, delta=1e-18)

    def test_pulsed_step_is_one_sided(self):
        # gear 3 drives P0 alone, so a late decision adds one unit and an
        # early one adds nothing, with no step below the bias
        plant = Plant(oscillator(), DividerParams(), DetectorParams())
        errors = [result.phase_error_s for result in run(plant, Codes(pulse=0), 4)]
        self.assertAlmostEqual(errors[3] - errors[2], 0.0, delta=1e-18)

    def test_reversed_polarity(self):
        for start, normal in ((3e-12, 0), (-3e-12, 1)):
            plant = Plant(oscillator(), DividerParams(), DetectorParams(polarity=-1), start_error_s=start)
            self.assertEqual(plant.cycle(Codes()).early, 1 - normal)
        with self.assertRaises(ValueError):
            DetectorParams(polarity=0)

    def test_worst_pattern_at_n31(self):
        spread = 1e-12
        worst = divider.worst_pattern(spread)
        self.assertAlmostEqual(np.ptp(worst), spread, delta=1e-18)
        params = DividerParams(program=7, swallow=3, step_deviation_s=worst)
        shifts = np.r_[0.0, divider.shift_sequence(params, 8)]
        self.assertAlmostEqual(np.ptp(shifts), spread, delta=1e-18)
        # no pattern inside the same spread moves DIV further
        random = np.random.default_rng(5)
        for _ in range(200):
            steps = random.uniform(0, 1, 4)
            steps = (steps - steps.min()) / np.ptp(steps) * spread
            other = DividerParams(program=7, swallow=3, step_deviation_s=steps)
            self.assertLessEqual(np.ptp(np.r_[0.0, divider.shift_sequence(other, 8)]), spread + 1e-18)
        with self.assertRaises(ValueError):
            divider.worst_pattern(-1e-12)

    def test_split_pattern_at_n31(self):
        spread = 2e-12
        split = divider.split_pattern(spread)
        self.assertAlmostEqual(np.ptp(split), spread, delta=1e-18)
        params = DividerParams(program=7, swallow=3, step_deviation_s=split)
        shifts = np.sort(divider.shift_sequence(params, 4))
        self.assertAlmostEqual(shifts[1] - shifts[0], 0.0, delta=1e-18)
        self.assertAlmostEqual(shifts[2] - shifts[1], 0.5 * spread, delta=1e-18)
        self.assertAlmostEqual(shifts[3] - shifts[2], 0.0, delta=1e-18)
        # no pattern inside the same spread leaves a wider middle gap
        random = np.random.default_rng(7)
        for _ in range(500):
            steps = random.uniform(0, 1, 4)
            steps = (steps - steps.min()) / np.ptp(steps) * spread
            other = DividerParams(program=7, swallow=3, step_deviation_s=steps)
            edges = np.sort(divider.shift_sequence(other, 4))
            self.assertLessEqual(edges[2] - edges[1], 0.5 * spread + 1e-18)
        with self.assertRaises(ValueError):
            divider.split_pattern(-1e-12)

    def test_code_delay_must_cover_decision(self):
        with self.assertRaises(ValueError):
            Plant(oscillator(delay=5e-12), DividerParams(), DetectorParams(offset_s=6e-12))


# ------------------------------------------------------------------------------
# Monitor
# ------------------------------------------------------------------------------

class MonitorTest(unittest.TestCase):

    def count_window(self, window, swallow=4):
        divider = DividerParams(program=7, swallow=swallow)
        params = oscillator(target=divider.modulus / PERIOD)
        plant = Plant(params, divider, DetectorParams(), monitor_phase=1.3)
        edges = 0
        plant.cycle(Codes(), mon_en=0, mon_clr=1)
        plant.cycle(Codes(), mon_en=0, mon_clr=0)
        for _ in range(window):
            result = plant.cycle(Codes(), mon_en=1, mon_clr=0)
            edges += len(result.monitor)
        for _ in range(3):
            result = plant.cycle(Codes(), mon_en=0, mon_clr=0)
            edges += len(result.monitor)
        return edges, plant.ripple.bits()

    def test_window_counts(self):
        for window, swallow, expected in ((64, 4, 512), (16, 4, 128), (64, 3, 496)):
            edges, bits = self.count_window(window, swallow)
            self.assertLessEqual(abs(edges - expected), 1, (window, swallow, edges))
            self.assertEqual(bits, edges % 8)


if __name__ == "__main__":
    unittest.main()
