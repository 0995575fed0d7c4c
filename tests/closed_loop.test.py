# ------------------------------------------------------------------------------
# closed_loop.test.py    Decoding of the logic's outputs for the model
# ------------------------------------------------------------------------------

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model.closed_loop import (check_scenario, decode_codes, fine_code,  # noqa: E402
                               reference_offset, thermometer_count)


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
        self.assertEqual(reference_offset([])(100), 0.0)


class ScenarioTest(unittest.TestCase):

    def base(self, **extra):
        return dict({"name": "case", "cycles": 100, "oscillator": {}}, **extra)

    def test_plain_scenario_passes(self):
        scenario = self.base(writes=[{"cycle": 3, "address": 1, "data": 3}],
                             reads=[{"cycle": 3, "address": 5}],
                             preset={"coarse": 9, "fine": 62, "gear": 1})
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
        ]
        for scenario in bad:
            with self.assertRaises(ValueError, msg=repr(scenario)):
                check_scenario(scenario)


if __name__ == "__main__":
    unittest.main()
