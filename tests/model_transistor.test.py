# ------------------------------------------------------------------------------
# model_transistor.test.py    Model error and files of the loop bench
# ------------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(1, os.path.join(ROOT, "benches", "lib"))

import model_transistor as bench  # noqa: E402

# a gear-1 answer to a 20 ps step, in seconds
RESPONSE = np.array([20.0, 16.0, 12.0, 8.0, 4.0, 0.5, -3.0, -1.0, 2.0, -1.5, 1.0]) * 1e-12


def written(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class ResponseErrorTest(unittest.TestCase):

    def test_equal_responses_agree(self):
        error, _ = bench.response_error(RESPONSE, RESPONSE.copy())
        self.assertEqual(error, 0.0)

    def test_known_answer(self):
        model = RESPONSE.copy()
        model[4] += 3e-12
        error, edge = bench.response_error(RESPONSE, model)
        self.assertAlmostEqual(error, 15.0, places=9)
        self.assertEqual(edge, 9)

    def test_model_twice_as_fast(self):
        # a model that corrects twice as fast crosses zero two cycles early
        model = np.concatenate([[20e-12], 20e-12 - 2 * (20e-12 - RESPONSE[1:6]), RESPONSE[6:]])
        error, _ = bench.response_error(RESPONSE, model)
        self.assertGreater(error, 20.0)

    def test_swapped_sign(self):
        model = np.concatenate([[RESPONSE[0]], 2 * RESPONSE[0] - RESPONSE[1:]])
        error, _ = bench.response_error(RESPONSE, model)
        self.assertGreater(error, 100.0)

    def test_scaled_by_the_step_magnitude(self):
        error, _ = bench.response_error(-RESPONSE, -RESPONSE + np.r_[0, 2e-12, np.zeros(9)])
        self.assertAlmostEqual(error, 10.0, places=9)

    def test_worst_in_either_order(self):
        first = RESPONSE.copy()
        first[2] += 1e-12
        first[7] += 2e-12
        second = RESPONSE.copy()
        second[2] += 2e-12
        second[7] += 1e-12
        for model, edge in ((first, 12), (second, 7)):
            error, worst = bench.response_error(RESPONSE, model)
            self.assertAlmostEqual(error, 10.0, places=9)
            self.assertEqual(worst, edge)

    def test_short_response_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.response_error(RESPONSE[:8], RESPONSE)

    def test_missing_offset_fails(self):
        model = RESPONSE.copy()
        model[3] = np.nan
        with self.assertRaises(bench.ResponseError):
            bench.response_error(RESPONSE, model)

    def test_no_step_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.response_error(np.zeros(11), np.zeros(11))


class FilesTest(unittest.TestCase):

    FIT = ("band 9\nfine 62\ngear 1\nswallow 4\nquarter_hz 2.4e5\nunit_hz 2.5e5\n"
           "lag_s 3e-10\ndetector_offset_s -1e-12\nrun_hz 4.0003e9\ntable_61 3.999e9\n"
           "table_62 4.0e9\n")

    def test_fit_read(self):
        fit = bench.read_fit(written(self.FIT))
        self.assertEqual(fit["fine"], 62)
        self.assertEqual(list(fit["table"]), [61, 62])

    def test_fit_garbled_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_fit(written(self.FIT.replace("2.4e5", "many")))

    def test_start_at_run_frequency(self):
        fit = bench.read_fit(written(self.FIT))
        oscillator = bench.scenario(fit, -100e-12)["oscillator"]
        start = (oscillator["band_hz"][9] + oscillator["fine_offset_hz"][62]
                 + 2 * oscillator["quarter_hz"] + 4 * oscillator["prop_hz"])
        self.assertAlmostEqual(start / 4.0003e9, 1.0, places=12)
        steps = np.diff(oscillator["fine_offset_hz"][60:63])
        self.assertTrue(np.allclose(steps, 1e6))

    def test_fit_without_run_frequency_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_fit(written(self.FIT.replace("run_hz 4.0003e9\n", "")))

    def test_fit_missing_value_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_fit(written(self.FIT.replace("lag_s 3e-10\n", "")))

    def test_fit_missing_file_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_fit("/nonexistent/fit.txt")

    def test_response_read(self):
        edges, offsets, codes = bench.read_response(
            written("edge offset_ps fine\n4 -120.5 62\n5 20.0 64\n6 16.0 -1\n"))
        self.assertEqual(edges, [4, 5, 6])
        self.assertAlmostEqual(offsets[1], 20e-12)
        self.assertEqual(codes, [62, 64, -1])

    def test_response_gap_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_response(written("edge offset_ps fine\n4 1.0 62\n6 2.0 62\n"))

    def test_response_garbled_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_response(written("edge offset_ps fine\n4 1.0 62\n5 x 62\n"))

    def test_response_header_fails(self):
        with self.assertRaises(bench.ResponseError):
            bench.read_response(written("edge offset fine\n4 1.0 62\n"))


class FineOffsetsTest(unittest.TestCase):

    def test_readings_and_slope(self):
        offsets, base = bench.fine_offsets({60: 4.000e9, 62: 4.002e9})
        self.assertAlmostEqual(base, 4.000e9 - 60e6)
        self.assertAlmostEqual(offsets[61], 61e6)
        self.assertAlmostEqual(offsets[127], 127e6)

    def test_falling_readings_fail(self):
        with self.assertRaises(bench.ResponseError):
            bench.fine_offsets({60: 4.002e9, 62: 4.000e9})


if __name__ == "__main__":
    unittest.main()
