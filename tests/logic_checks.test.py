# ------------------------------------------------------------------------------
# logic_checks.test.py    Known answers of the logic bench's measurements
# ------------------------------------------------------------------------------

import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from logic_checks import (code_changes, entries, excursion, first_high, first_low,  # noqa: E402
                          flags, held, lock_cycle, lock_steps, longest_run, mean_frequency,
                          monitor_windows, unknown_bits)


class FlagTest(unittest.TestCase):

    def test_garbled_fails(self):
        for column in ([0, 1, 2], [0, np.nan], [], [[0, 1]], [0.5]):
            with self.assertRaises(ValueError, msg=repr(column)):
                flags(column)


class LockTest(unittest.TestCase):

    def test_first_cycle_of_the_last_run(self):
        self.assertEqual(lock_cycle([0, 0, 1, 1, 1]), 2)
        # a glitch low moves lock to after it
        self.assertEqual(lock_cycle([0, 1, 1, 0, 1, 1]), 4)
        self.assertEqual(lock_cycle([1, 1, 1]), 0)

    def test_not_locked_at_the_end(self):
        self.assertIsNone(lock_cycle([0, 1, 1, 0]))
        self.assertIsNone(lock_cycle([0, 0, 0]))

    def test_span(self):
        locked = [0, 1, 1, 1, 0, 0, 1, 1]
        self.assertEqual(lock_cycle(locked, 0, 4), 1)
        self.assertEqual(lock_cycle(locked, 4), 6)
        self.assertEqual(lock_cycle(locked, 2, 4), 2)
        with self.assertRaises(ValueError):
            lock_cycle(locked, 3, 9)
        with self.assertRaises(ValueError):
            lock_cycle(locked, 5, 4)

    def test_first_low_and_high(self):
        self.assertEqual(first_low([1, 1, 0, 1], 0), 2)
        self.assertEqual(first_low([1, 1, 0, 0], 3), 3)
        self.assertIsNone(first_low([1, 1], 0))
        self.assertEqual(first_high([0, 0, 1, 0]), 2)
        self.assertIsNone(first_high([0, 0, 0]))


class CodesTest(unittest.TestCase):

    def test_held_and_moved(self):
        trace = {"fine": [5, 5, 5, 6], "coarse": [3, 3, 3, 3]}
        self.assertEqual(held(trace, ["fine", "coarse"], 0), ["fine"])
        self.assertEqual(held(trace, ["fine", "coarse"], 0, 3), [])
        with self.assertRaises(ValueError):
            held(trace, ["fine"], 3)
        with self.assertRaises(KeyError):
            held(trace, ["gear"], 0)

    def test_entries(self):
        self.assertEqual(entries([0, 1, 1, 3, 1, 1], 1), [1, 4])
        self.assertEqual(entries([1, 1, 0, 1], 1), [3])
        self.assertEqual(entries([0, 1, 1, 3, 1, 1], 1, 2), [4])
        with self.assertRaises(ValueError):
            entries([0, np.nan, 1], 1)

    def test_mean_frequency(self):
        trace = {"frequency_hz": [1.0, 2.0, 3.0, 6.0]}
        self.assertEqual(mean_frequency(trace, 2), 4.5)
        self.assertEqual(mean_frequency(trace, 0, 2), 1.5)
        with self.assertRaises(ValueError):
            mean_frequency({"frequency_hz": [1.0, np.nan]}, 0)
        with self.assertRaises(ValueError):
            mean_frequency(trace, 2, 2)


class DriftTest(unittest.TestCase):

    def test_excursion_of_a_sine(self):
        phase = 3e-12 * np.sin(2 * np.pi * np.arange(400) / 40) + 1e-12
        self.assertAlmostEqual(excursion(phase, 0) * 1e12, 6.0, places=6)
        # half a period runs from the mean to the crest and back
        self.assertAlmostEqual(excursion(phase, 0, 21) * 1e12, 3.0, places=6)
        self.assertAlmostEqual(excursion(phase, 10, 11), 0.0)

    def test_excursion_refuses_a_held_or_empty_span(self):
        phase = np.array([np.nan, 1.0, 2.0, -1.0])
        self.assertEqual(excursion(phase, 1), 3.0)
        with self.assertRaises(ValueError):
            excursion(phase, 0)
        with self.assertRaises(ValueError):
            excursion(phase, 2, 2)
        with self.assertRaises(ValueError):
            excursion(phase, 0, 9)

    def test_code_changes(self):
        fine = [63, 63, 64, 64, 63, 65]
        self.assertEqual(code_changes(fine), [(2, 63, 64), (4, 64, 63), (5, 63, 65)])
        self.assertEqual(code_changes(fine, 3, 5), [(4, 64, 63)])
        self.assertEqual(code_changes([7, 7, 7]), [])
        for garbled in ([63, np.nan], [63.5, 64], [[63, 64]]):
            with self.assertRaises(ValueError, msg=repr(garbled)):
                code_changes(garbled)

    def test_longest_run(self):
        early = [1, 1, 0, 0, 0, 1, 0, 0]
        self.assertEqual(longest_run(early), 3)
        self.assertEqual(longest_run(early[::-1]), 3)
        self.assertEqual(longest_run(early, 3), 2)
        self.assertEqual(longest_run(early, 6), 2)
        self.assertEqual(longest_run([0] * 5), 5)
        with self.assertRaises(ValueError):
            longest_run([1, 2, 0])


class MonitorTest(unittest.TestCase):

    def test_windows(self):
        trace = {
            "mon_clr":       [1, 0, 0, 0, 1, 1, 0, 0, 1, 0],
            "monitor_edges": [0, 0, 8, 9, 0, 0, 3, 0, 0, 5],
            "reading":       [0, 0, 0, 0, 17, 17, 17, 17, 3, 3],
        }
        # the last window is still open and left out
        self.assertEqual(monitor_windows(trace), [(1, 4, 17, 17), (6, 8, 3, 3)])

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            monitor_windows({"mon_clr": [1, 0, 2], "monitor_edges": [0, 0, 0], "reading": [0, 0, 0]})
        with self.assertRaises(ValueError):
            monitor_windows({"mon_clr": [1, 0, 1], "monitor_edges": [0, 0], "reading": [0, 0, 0]})


class LockStepsTest(unittest.TestCase):

    @staticmethod
    def trace(states, gears, locked, clear):
        count = len(states)
        return {"state": states, "gear": gears, "locked": locked, "mon_clr": clear,
                "monitor_edges": [0] * count, "reading": [0] * count}

    def cold_start(self):
        # bias 2, a search of 9 cycles whose long reading (CLR low for 6)
        # starts at cycle 7, restart 1, gears of 2, 3 and 1, final gear 4,
        # lock at 22
        states = [0, 0] + [1] * 9 + [2] + [3] * 14
        gears = [0] * 12 + [0, 0, 1, 1, 1, 2, 3, 3, 3, 3, 3, 3, 3, 3]
        locked = [0] * 22 + [1] * 4
        clear = [1, 1, 1, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0, 1] + [1] * 12
        return self.trace(states, gears, locked, clear)

    def test_known_split(self):
        steps, lock, losses, extra = lock_steps(self.cold_start(), trial_longest=4, window=1)
        self.assertEqual(lock, 22)
        self.assertEqual((steps["bias"], steps["trials"], steps["preset"], steps["restart"]), (2, 5, 4, 1))
        self.assertEqual((steps["gear0"], steps["gear1"], steps["gear2"], steps["windows"]), (2, 3, 1, 4))
        self.assertEqual((steps["recovery"], losses, extra), (0, 0, 0))
        self.assertEqual(sum(steps.values()), lock)

    def test_loss_goes_to_recovery(self):
        trace = self.cold_start()
        # a loss at cycle 19 restarts the counters for two cycles
        trace["state"] = trace["state"][:19] + [2, 2] + [3] * 5
        steps, lock, losses, extra = lock_steps(trace, trial_longest=4, window=1)
        self.assertEqual((lock, losses, steps["recovery"], steps["windows"]), (22, 1, 3, 1))

    def test_extra_windows_and_no_lock(self):
        trace = self.cold_start()
        trace["locked"] = [0] * 26
        steps, lock, losses, extra = lock_steps(trace, trial_longest=4, window=2)
        self.assertIsNone(lock)
        self.assertEqual((steps["windows"], extra), (8, 0))
        steps, lock, losses, extra = lock_steps(trace, trial_longest=4, window=1)
        self.assertEqual(extra, 4)

    def test_garbled_fails(self):
        trace = self.cold_start()
        for key, value in (("state", [5] + trace["state"][1:]), ("gear", trace["gear"][:-1]),
                           ("locked", [2] + trace["locked"][1:])):
            with self.assertRaises(ValueError, msg=key):
                lock_steps(dict(trace, **{key: value}))


class UnknownTest(unittest.TestCase):

    def test_positions(self):
        self.assertEqual(unknown_bits("0101"), [])
        self.assertEqual(unknown_bits("0x1z"), [1, 3])
        self.assertEqual(unknown_bits("XZ10"), [0, 1])
        self.assertEqual(unknown_bits("1u0w-"), [1, 3, 4])

    def test_garbled_fails(self):
        for text in ("", "012", "1 0", None):
            with self.assertRaises(ValueError, msg=repr(text)):
                unknown_bits(text)


if __name__ == "__main__":
    unittest.main()
