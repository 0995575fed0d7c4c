# ------------------------------------------------------------------------------
# closed_loop.test.py    Decoding, REF time base and traces of the harness
# ------------------------------------------------------------------------------

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import Codes, DetectorParams, DividerParams, OscillatorParams, linear_fine  # noqa: E402
from model.closed_loop import (TracedPlant, check_scenario, decode_codes, fine_code,  # noqa: E402
                               reference_offset, reference_offsets, thermometer_count)


class ThermometerTest(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(thermometer_count(0b0000000, 7), 0)
        self.assertEqual(thermometer_count(0b0000001, 7), 1)
        self.assertEqual(thermometer_count(0b0001111, 7), 4)
        self.assertEqual(thermometer_count(0b1111111, 7), 7)
        self.assertEqual(thermometer_count(0b011, 3), 2)

    def test_gap_fails(self):
        for bits in (0b0000010, 0b1000000, 0b0001101, 0b1111110):
            with self.assertRaises(ValueError, msg=f"{bits:07b}"):
                thermometer_count(bits, 7)

    def test_too_wide_fails(self):
        with self.assertRaises(ValueError):
            thermometer_count(0b1111, 3)
        with self.assertRaises(ValueError):
            thermometer_count(-1, 3)


class FineCodeTest(unittest.TestCase):

    def test_segments(self):
        self.assertEqual(fine_code(0b0000000, 0), 0)
        self.assertEqual(fine_code(0b0000000, 15), 15)
        self.assertEqual(fine_code(0b0000001, 0), 16)
        self.assertEqual(fine_code(0b0001111, 0), 64)
        self.assertEqual(fine_code(0b0000111, 15), 63)
        self.assertEqual(fine_code(0b0111111, 13), 109)
        self.assertEqual(fine_code(0b1111111, 15), 127)

    def test_binary_part_weights(self):
        # 1, 2, 4 and 8 steps, not the reverse order
        self.assertEqual([fine_code(0, 1 << bit) for bit in range(4)], [1, 2, 4, 8])

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            fine_code(0b0000010, 3)
        with self.assertRaises(ValueError):
            fine_code(0b0000001, 16)


class CodesTest(unittest.TestCase):

    def test_prop_and_pulse(self):
        codes = decode_codes(9, 0b0001111, 4, 0b011, 1, 0b0001_1111)
        self.assertEqual((codes.coarse, codes.fine, codes.quarter, codes.dither), (9, 68, 2, 1))
        self.assertEqual((codes.prop, codes.pulse), (4, 1))
        codes = decode_codes(0, 0, 0, 0b111, 0, 0b0011_1110)
        self.assertEqual((codes.prop, codes.pulse, codes.quarter), (5, 0, 3))
        codes = decode_codes(15, 0, 0, 0, 0, 0b0000_1110)
        self.assertEqual((codes.prop, codes.pulse), (3, 0))

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            decode_codes(16, 0, 0, 0, 0, 0)
        with self.assertRaises(ValueError):
            decode_codes(8, 0, 0, 0b010, 0, 0)
        with self.assertRaises(ValueError):
            decode_codes(8, 0, 0, 0, 2, 0)
        with self.assertRaises(ValueError):
            decode_codes(8, 0, 0, 0, 0, 0b0010_1110)
        with self.assertRaises(ValueError):
            decode_codes(8, 0, 0, 0, 0, 0x100)


class ReferenceStepTest(unittest.TestCase):

    def test_steps_add_from_their_cycle(self):
        offset = reference_offset([{"cycle": 10, "step_s": 20e-12}, {"cycle": 5, "step_s": -5e-12}])
        self.assertEqual(offset(4), 0.0)
        self.assertAlmostEqual(offset(5), -5e-12)
        self.assertAlmostEqual(offset(10), 15e-12)
        self.assertAlmostEqual(offset(100), 15e-12)
        self.assertEqual(reference_offset([])(100), 0.0)

    def test_phase_sequence_adds_to_steps(self):
        phases = [1e-12, -2e-12, 3e-12, 0.5e-12]
        table = reference_offsets([{"cycle": 2, "step_s": 10e-12}], phases, 6)
        np.testing.assert_allclose(table, [1e-12, -2e-12, 13e-12, 10.5e-12, 10.5e-12, 10.5e-12], atol=1e-24)
        offset = reference_offset([], phases, 4)
        # edge k moves later by entry k, not k + 1, and later edges keep the last
        self.assertEqual([offset(index) for index in (0, 1, 3, 9)], [1e-12, -2e-12, 0.5e-12, 0.5e-12])

    def test_many_steps(self):
        steps = [{"cycle": cycle, "step_s": 1e-15} for cycle in range(2000)]
        offset = reference_offset(steps, None, 2001)
        self.assertAlmostEqual(offset(999), 1000e-15, delta=1e-21)
        self.assertAlmostEqual(offset(1999), 2000e-15, delta=1e-21)

    def test_garbled_sequence_fails(self):
        for phases in ([], [[1e-12]], [1e-12, float("nan")], [float("inf")]):
            with self.assertRaises(ValueError, msg=repr(phases)):
                reference_offsets([], phases, 4)
        with self.assertRaises(ValueError):
            reference_offsets([{"cycle": -1, "step_s": 1e-12}], None, 4)


# ------------------------------------------------------------------------------
# DIV rises and PW windows of the plant
# ------------------------------------------------------------------------------
# Band 8 at fine code 64 with two quarter cells and four units gives 4 GHz,
# so at S = 4 a DIV period holds 32 oscillator cycles and its first F4 period
# five of them.

def plant(pw_delay=0.3e-9, start_error=0.0):
    base = 4e9 - 64 * 1e6 - 2 * 0.25e6 - 4 * 0.25e6
    oscillator = OscillatorParams(band_hz=base + 40e6 * (np.arange(16) - 8),
                                  fine_offset_hz=linear_fine(1e6), quarter_hz=0.25e6,
                                  dither_hz=0.25e6, prop_hz=0.25e6, pulse_hz=0.25e6,
                                  reference_hz=base, code_delay_s=0.2e-9)
    return TracedPlant(oscillator, DividerParams(pw_delay_s=pw_delay), DetectorParams(),
                       codes=Codes(), start_error_s=start_error)


class TracedPlantTest(unittest.TestCase):

    def test_rises_and_windows(self):
        traced = plant(pw_delay=0.3e-9, start_error=2e-12)
        for _ in range(12):
            traced.cycle(Codes(), restart=0)
        # cycle 0 runs from time 0 to the codes of edge 1, so it holds the
        # rise 2 ps after edge 0 and the one after edge 1
        rises = traced.div_times
        self.assertEqual([cycle for cycle, _ in rises], [0] + list(range(12)))
        for index, (_, time) in enumerate(rises):
            self.assertAlmostEqual(time, index * 8e-9 + 2e-12, delta=1e-15)
        windows = [window for window in traced.windows if window[2] is not None and window[2] > window[1]]
        # the last rise's window opens after the run ends
        self.assertEqual(len(windows), len(rises) - 1)
        for (_, rise), (cycle, start, end) in zip(rises, windows):
            self.assertAlmostEqual(start - rise, 0.3e-9, delta=1e-18)
            self.assertAlmostEqual(end - start, 5 / 4e9, delta=1e-15)
            # the cycle whose span, from its codes' arrival 0.2 ns after its
            # edge, holds the opening
            self.assertEqual(cycle, max(0, int((start - 0.2e-9) // 8e-9)))

    def test_window_follows_its_delay(self):
        early, late = plant(pw_delay=0.1e-9), plant(pw_delay=0.5e-9)
        for traced in (early, late):
            for _ in range(4):
                traced.cycle(Codes(), restart=0)
        starts = [[start for _, start, end in traced.windows if end is not None and end > start][-1]
                  for traced in (early, late)]
        self.assertAlmostEqual(starts[1] - starts[0], 0.4e-9, delta=1e-15)

    def test_unpaired_close_fails(self):
        traced = plant()
        with self.assertRaises(RuntimeError):
            traced._pulse_off()
            traced._pulse_off()


class ScenarioTest(unittest.TestCase):

    def base(self, **extra):
        return dict({"name": "case", "cycles": 100, "oscillator": {}}, **extra)

    def test_plain_scenario_passes(self):
        scenario = self.base(writes=[{"cycle": 3, "address": 1, "data": 3}],
                             reads=[{"cycle": 3, "address": 5}],
                             preset={"coarse": 9, "fine": 62, "gear": 1})
        self.assertIs(check_scenario(scenario), scenario)

    def test_swallow_and_phase_pass(self):
        scenario = self.base(preset={"coarse": 6, "fine": 55, "gear": 1, "swallow": 3},
                             ref_phase_s=[0.0] * 100, ref_steps=[{"cycle": 50, "step_s": 1e-12}])
        self.assertIs(check_scenario(scenario), scenario)

    def test_garbled_scenarios_fail(self):
        bad = [
            {"name": "case", "cycles": 100},
            self.base(cycles=0),
            self.base(cylces=10),
            self.base(writes=[{"cycle": 3, "address": 1, "data": 3}, {"cycle": 3, "address": 2, "data": 5}]),
            self.base(writes=[{"cycle": 100, "address": 1, "data": 3}]),
            self.base(writes=[{"cycle": 3, "address": 8, "data": 3}]),
            self.base(writes=[{"cycle": 3, "address": 1, "data": 1 << 16}]),
            self.base(writes=[{"cycle": 3, "address": 1}]),
            self.base(reads=[{"cycle": -1, "address": 1}]),
            self.base(preset={"coarse": 16, "fine": 62, "gear": 1}),
            self.base(preset={"coarse": 9, "fine": 62}),
            self.base(changes=[{"cycle": 5, "detector": {}}]),
            self.base(preset={"coarse": 9, "fine": 62, "gear": 1, "swallow": 8}),
            self.base(preset={"coarse": 9, "fine": 62, "gear": 1, "program": 6}),
            self.base(ref_phase_s=[0.0] * 99),
            self.base(ref_phase_s=[0.0] * 99 + [float("nan")]),
            self.base(ref_steps=[{"cycle": 5}]),
            self.base(ref_steps=[{"cycle": 5, "step_s": float("inf")}]),
        ]
        for scenario in bad:
            with self.assertRaises(ValueError, msg=repr(scenario)):
                check_scenario(scenario)


if __name__ == "__main__":
    unittest.main()
