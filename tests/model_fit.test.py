# ------------------------------------------------------------------------------
# model_fit.test.py    Known answers of the fits from block benches
# ------------------------------------------------------------------------------

import math
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import fit  # noqa: E402

CASES = os.path.join(HERE, "cases")


# ------------------------------------------------------------------------------
# Tables and edges
# ------------------------------------------------------------------------------

class TableTest(unittest.TestCase):

    def test_reads_columns(self):
        table = fit.read_table(os.path.join(CASES, "wrdata_small.txt"))
        self.assertEqual(sorted(table), ["time", "v(a)", "v(b)"])
        self.assertAlmostEqual(table["v(b)"][2], 2e-2)

    def test_bad_tables_fail(self):
        for name in ("wrdata_garbled.txt", "wrdata_no_header.txt", "wrdata_short.txt", "missing.txt"):
            with self.assertRaises(fit.FitError, msg=name):
                fit.read_table(os.path.join(CASES, name))

    def test_scale_must_match(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(os.path.join(CASES, "wrdata_small.txt"), scale="frequency")


class CrossingTest(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 5e-9, 2e-12)
        self.value = np.sin(2 * math.pi * 1e9 * self.time - 0.3)

    def test_rise_and_fall(self):
        rises = fit.crossings(self.time, self.value, 0.0, "rise")
        falls = fit.crossings(self.time, self.value, 0.0, "fall")
        offset = 0.3 / (2 * math.pi * 1e9)
        self.assertTrue(np.allclose(rises, offset + np.arange(rises.size) * 1e-9, atol=1e-14))
        self.assertTrue(np.allclose(falls, offset + 0.5e-9 + np.arange(falls.size) * 1e-9, atol=1e-14))

    def test_bad_edge_fails(self):
        with self.assertRaises(fit.FitError):
            fit.crossings(self.time, self.value, 0.0, "up")

    def test_track_alternates(self):
        track = fit.phase_track(self.time, self.value)
        self.assertTrue(np.allclose(np.diff(track.phases), 0.5))
        self.assertFalse(track.falling[0])

    def test_dropped_crossing_fails(self):
        value = self.value.copy()
        value[(self.time > 2.6e-9) & (self.time < 3.2e-9)] = 0.5
        with self.assertRaises(fit.FitError):
            fit.phase_track(self.time, value)


# ------------------------------------------------------------------------------
# Oscillator states
# ------------------------------------------------------------------------------
# A phase made from the model itself, read every 125 ps, with a start-up
# drift, two groups and a set of kicks tied to a Fourier basis.

STATES = {"low": 4.0e9, "high": 4.0e9 + 1.0e6, "cell": 4.0e9 + 1.25e6}
DELAY = {"fine": 0.15e-9, "cell": 0.05e-9}
LAG = {"fine": 0.6e-9, "cell": 0.3e-9}


def synthetic(segments, kicks=(), coefficients=(), drift=2e6, tau=3e-9):
    times = np.arange(0.5e-9, 20e-9, 125e-12)
    frequency = STATES[segments[0].state] * (times - segments[0].start)
    for before, after in zip(segments[:-1], segments[1:]):
        step = STATES[after.state] - STATES[before.state]
        span = np.clip(times - after.start - DELAY[after.group], 0, None)
        lag = LAG[after.lag_group]
        frequency += step * (span - lag * -np.expm1(-span / lag))
    phase = frequency + drift * tau * -np.expm1(-(times - segments[0].start) / tau) + 0.1
    for kick_set, values in zip(kicks, coefficients):
        phase += (times[:, None] > kick_set.times[None, :]) @ (kick_set.basis @ values)
    falling = (np.arange(times.size) % 2).astype(bool)
    return fit.PhaseTrack(times, phase + 3e-4 * falling, falling)


class StateFitTest(unittest.TestCase):

    def test_known_states(self):
        segments = [fit.Segment(0.5e-9, "low"), fit.Segment(4e-9, "high", "fine"),
                    fit.Segment(8e-9, "cell", "cell")]
        phases = np.linspace(0, 4 * math.pi, 24, endpoint=False) % (2 * math.pi)
        kicks = fit.KickSet(12e-9 + np.arange(24) * 0.26e-9, fit.kick_basis(phases, 3))
        values = np.array([2e-4, 5e-4, -1e-4, 0, 0, 0, 1e-5])
        track = synthetic(segments, [kicks], [values])
        result = fit.fit_states(track, segments, kicks=[kicks])
        for state, frequency in STATES.items():
            self.assertAlmostEqual(result.frequency[state], frequency, delta=500.0)
        self.assertAlmostEqual(result.delay["fine"], DELAY["fine"], delta=2e-12)
        self.assertAlmostEqual(result.lag["cell"], LAG["cell"], delta=5e-12)
        self.assertAlmostEqual(result.drift_hz, 2e6, delta=1e3)
        self.assertTrue(np.allclose(result.kicks[0], values, atol=1e-7))
        self.assertAlmostEqual(result.falling, 3e-4, delta=1e-8)

    def test_step_down_keeps_its_sign(self):
        segments = [fit.Segment(0.5e-9, "cell"), fit.Segment(6e-9, "low", "fine")]
        result = fit.fit_states(synthetic(segments), segments)
        self.assertAlmostEqual(result.frequency["low"] - result.frequency["cell"], -1.25e6, delta=500.0)

    def test_shared_lag(self):
        segments = [fit.Segment(0.5e-9, "low"), fit.Segment(4e-9, "high", "cell"),
                    fit.Segment(8e-9, "cell", "fine", "cell")]
        result = fit.fit_states(synthetic(segments), segments)
        self.assertEqual(sorted(result.lag), ["cell"])
        self.assertAlmostEqual(result.frequency["cell"] - result.frequency["high"], 0.25e6, delta=500.0)

    def test_bad_schedules_fail(self):
        track = synthetic([fit.Segment(0.5e-9, "low")])
        with self.assertRaises(fit.FitError):
            fit.fit_states(track, [fit.Segment(5e-9, "low"), fit.Segment(4e-9, "high", "fine")])
        with self.assertRaises(fit.FitError):
            fit.fit_states(track, [fit.Segment(0.5e-9, "low"), fit.Segment(4e-9, "high")])
        with self.assertRaises(fit.FitError):
            fit.fit_states(track, [fit.Segment(0.5e-9, "low")], kicks=[fit.KickSet.single([30e-9])])


class ChangeFitTest(unittest.TestCase):

    segments = [fit.Segment(0.5e-9, "low"), fit.Segment(4e-9, "high", "fine"),
                fit.Segment(8e-9, "cell", "cell")]

    def test_known_states(self):
        result = fit.fit_changes(synthetic(self.segments, drift=0.0), self.segments, 12e-9)
        self.assertAlmostEqual(result.frequency["low"], STATES["low"], delta=100.0)
        self.assertAlmostEqual(result.frequency["high"] - result.frequency["low"], 1.0e6, delta=100.0)
        self.assertAlmostEqual(result.frequency["cell"] - result.frequency["high"], 0.25e6, delta=100.0)
        self.assertAlmostEqual(result.delay["fine"], DELAY["fine"], delta=1e-12)
        self.assertAlmostEqual(result.lag["cell"], LAG["cell"], delta=1e-12)
        self.assertLess(result.residual_s, 1e-17)
        self.assertEqual(result.unsettled(), [])
        self.assertEqual(result.unsettled(share=0.1), ["high"])

    def test_settling_left_from_the_start(self):
        # the quadratic term takes up most of a slow start-up settling
        result = fit.fit_changes(synthetic(self.segments, drift=0.2e6, tau=8e-9), self.segments, 12e-9)
        self.assertAlmostEqual(result.frequency["high"] - result.frequency["low"], 1.0e6, delta=10e3)
        self.assertAlmostEqual(result.frequency["cell"] - result.frequency["high"], 0.25e6, delta=8e3)

    def test_step_down_keeps_its_sign(self):
        segments = [fit.Segment(0.5e-9, "cell"), fit.Segment(6e-9, "low", "fine")]
        result = fit.fit_changes(synthetic(segments, drift=0.0), segments, 12e-9)
        self.assertAlmostEqual(result.frequency["low"] - result.frequency["cell"], -1.25e6, delta=500.0)

    def test_a_bad_change_stays_local(self):
        # a jump in phase within the last dwell leaves the first step alone
        track = synthetic(self.segments, drift=0.0)
        track.phases[track.times > 10e-9] += 2e-3
        result = fit.fit_changes(track, self.segments, 12e-9)
        self.assertAlmostEqual(result.frequency["high"] - result.frequency["low"], 1.0e6, delta=500.0)
        self.assertGreater(result.residual_s, 1e-14)

    def carry(self, up, down):
        """A carry: a thermometer cell up by 16 steps with a fast edge and
        the binary part down by 15 with a slower one, 1 MHz a step."""
        times = np.arange(0.5e-9, 8e-9, 125e-12)
        phase = 4.0e9 * (times - 0.5e-9) + 0.1
        for size, (delay, lag) in ((16e6, up), (-15e6, down)):
            span = np.clip(times - 4e-9 - delay, 0, None)
            phase = phase + size * (span - lag * -np.expm1(-span / lag))
        falling = (np.arange(times.size) % 2).astype(bool)
        return fit.PhaseTrack(times, phase, falling)

    def test_split_carry(self):
        for up, down in (((0.05e-9, 0.03e-9), (0.12e-9, 0.06e-9)), ((0.12e-9, 0.06e-9), (0.05e-9, 0.03e-9))):
            track = self.carry(up, down)
            split = [fit.Segment(0.5e-9, "low"), fit.Segment(4e-9, "high", "fine", split=True)]
            result = fit.fit_changes(track, split, 8e-9)
            self.assertAlmostEqual(result.frequency["high"] - result.frequency["low"], 1.0e6, delta=2e3)
            self.assertLess(result.residual_s, 1e-17)
            self.assertEqual(len(result.changes[0][1].parts), 2)
            # the two halves are settled well within the dwell
            self.assertLess(result.changes[0][1].lag, 0.15e-9)
            self.assertEqual(result.unsettled(), [])
            # a single ramp cannot follow the glitch
            single = fit.fit_changes(track, [split[0], fit.Segment(4e-9, "high", "fine")], 8e-9)
            self.assertGreater(single.residual_s, 1e-15)

    def test_bad_schedules_fail(self):
        track = synthetic(self.segments)
        with self.assertRaises(fit.FitError):
            fit.fit_changes(track, self.segments[:1], 12e-9)
        with self.assertRaises(fit.FitError):
            fit.fit_changes(track, self.segments, 7e-9)
        with self.assertRaises(fit.FitError):
            fit.fit_changes(track, [fit.Segment(0.5e-9, "low"), fit.Segment(4e-9, "high")], 12e-9)


# ------------------------------------------------------------------------------
# Bands and fine bank
# ------------------------------------------------------------------------------

class BandTest(unittest.TestCase):

    def test_lc_bands(self):
        inductance, fixed, step = 1.6e-9, 1.2e-12, 25e-15
        exact = 1 / (2 * math.pi * np.sqrt(inductance * (fixed - step * np.arange(16))))
        table = fit.band_table([(4, exact[4]), (12, exact[12])])
        self.assertTrue(np.allclose(table, exact, rtol=1e-12))

    def test_falling_bands_fail(self):
        with self.assertRaises(fit.FitError):
            fit.band_table([(4, 4.1e9), (12, 3.8e9)])
        with self.assertRaises(fit.FitError):
            fit.band_table([(4, 4.1e9)])


class FineTest(unittest.TestCase):

    def test_local_steps_kept(self):
        table = fit.fine_table(1e6, {48: 10e6, 49: 10.5e6, 50: 12.0e6})
        self.assertAlmostEqual(table[49] - table[48], 0.5e6)
        self.assertAlmostEqual(table[50] - table[49], 1.5e6)
        self.assertAlmostEqual(table[51] - table[50], 1e6)
        self.assertAlmostEqual(table[48], 48e6)
        self.assertAlmostEqual(table[127] - table[50], 77e6)

    def test_with_step(self):
        table = fit.fine_table(1e6, {})
        changed = fit.with_step(table, 63, 1.5e6)
        self.assertAlmostEqual(changed[64] - changed[63], 1.5e6)
        self.assertAlmostEqual(changed[63], 63e6)
        self.assertAlmostEqual(changed[100] - changed[64], 36e6)

    def test_gaps_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fine_table(1e6, {48: 10e6, 50: 12e6})
        with self.assertRaises(fit.FitError):
            fit.fine_table(-1e6, {})


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def slide(start, stop, threshold, step=0.1e-12):
    offsets = np.arange(start, stop, step if stop > start else -step)
    return [(offset, int(offset < threshold)) for offset in offsets]


class DetectorTest(unittest.TestCase):

    def test_offset_and_hysteresis(self):
        figures = fit.detector_figures(slide(-1e-12, 3e-12, 1.05e-12), slide(3e-12, -1e-12, 0.65e-12))
        self.assertAlmostEqual(figures["offset"], 0.85e-12, delta=0.06e-12)
        self.assertAlmostEqual(figures["hysteresis"], 0.4e-12, delta=0.11e-12)
        self.assertEqual(figures["gray"], 0.0)

    def test_gray_zone(self):
        later = slide(-1e-12, 3e-12, 1.05e-12)
        later[25] = (later[25][0], 1 - later[25][1])
        figures = fit.detector_figures(later, slide(3e-12, -1e-12, 1.05e-12))
        self.assertGreater(figures["gray"], 0.3e-12)

    def test_swapped_slides_fail(self):
        with self.assertRaises(fit.FitError):
            fit.detector_figures(slide(3e-12, -1e-12, 1e-12), slide(-1e-12, 3e-12, 1e-12))

    def test_no_change_fails(self):
        with self.assertRaises(fit.FitError):
            fit.detector_figures(slide(-1e-12, 3e-12, 9e-12), slide(3e-12, -1e-12, 1e-12))


# ------------------------------------------------------------------------------
# F4 pattern
# ------------------------------------------------------------------------------

def f4_edges(deviation, periods, swallow=3, program=7, period=1 / 3.875e9, spill=0.0, lead=0):
    """F4 edges with each step's deviation, a share spill of it moved into
    the next F4 period, after lead plain periods."""
    edges, time, step, carry = [0.0], 0.0, 0, 0.0
    for _ in range(lead):
        time += 4 * period
        edges.append(time)
    for _ in range(periods):
        for index in range(program):
            if index < swallow:
                moved = deviation[step % 4]
                time += 5 * period + moved * (1 - spill) + carry
                carry = moved * spill
                step += 1
            else:
                time += 4 * period + carry
                carry = 0.0
            edges.append(time)
    inputs = np.arange(-20, int(time / period) + 20) * period
    return np.array(edges), inputs


def div_shifts(deviation, periods, swallow=3):
    shifts, step, total = [], 0, 0.0
    for _ in range(periods):
        for _ in range(swallow):
            total += deviation[step % 4]
            step += 1
        shifts.append(total)
    return np.array(shifts)


class PatternTest(unittest.TestCase):

    deviation = np.array([1.0, -0.5, 0.25, -0.75]) * 1e-12

    def test_four_steps(self):
        edges, inputs = f4_edges(self.deviation, 5)
        pattern = fit.f4_pattern(edges, inputs, 0.0)
        self.assertTrue(np.allclose(pattern.deviation, self.deviation, atol=1e-16))
        self.assertTrue(np.allclose(pattern.direct, self.deviation, atol=1e-16))
        self.assertEqual(int(pattern.samples.sum()), 5)
        self.assertAlmostEqual(pattern.plain_spread, 0.0, delta=1e-16)

    def test_spilled_edge_keeps_div_pattern(self):
        edges, inputs = f4_edges(self.deviation, 6, spill=0.5, lead=2)
        pattern = fit.f4_pattern(edges, inputs, 0.0)
        self.assertGreater(pattern.plain_spread, 0.1e-12)
        found = div_shifts(pattern.deviation, 8)
        true = div_shifts(self.deviation, 8)
        self.assertTrue(np.allclose(found - found.mean(), true - true.mean(), atol=1e-16))

    def test_too_few_periods_fail(self):
        edges, inputs = f4_edges(self.deviation, 3)
        with self.assertRaises(fit.FitError):
            fit.f4_pattern(edges, inputs, 0.0)

    def test_miscount_fails(self):
        edges, inputs = f4_edges(np.zeros(4), 5)
        edges = np.delete(edges, 5)
        with self.assertRaises(fit.FitError):
            fit.f4_pattern(edges, inputs, 0.0)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

class SensitivityTest(unittest.TestCase):

    def test_from_coefficients(self):
        charge = 4e-15
        cycles = np.array([1e-5, 4e-4, -2e-4, 0, 0])
        result = fit.sensitivity(cycles, charge)
        scale = 2 * math.pi / charge
        self.assertAlmostEqual(result(0.0), scale * (1e-5 + 4e-4), delta=1e-3 * scale * 1e-5)
        self.assertAlmostEqual(result(math.pi / 2), scale * (1e-5 - 2e-4), delta=1e-3 * scale * 1e-5)
        grid = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
        self.assertAlmostEqual(result.rms(), math.sqrt(np.mean(result(grid) ** 2)), delta=1e-6 * result.rms())

    def test_kick_phases(self):
        rises = np.arange(10) * 250e-12
        phases = fit.kick_phases([312.5e-12, 1062.5e-12], rises)
        self.assertTrue(np.allclose(phases, [math.pi / 2, math.pi / 2]))

    def test_gap_fails(self):
        with self.assertRaises(fit.FitError):
            fit.kick_basis(np.linspace(0, math.pi, 24), 5)
        with self.assertRaises(fit.FitError):
            fit.kick_basis(np.linspace(0, 2 * math.pi, 8, endpoint=False), 5)


# ------------------------------------------------------------------------------
# Oscillator of the model
# ------------------------------------------------------------------------------

CELLS = {"quarter": 0.24e6, "dither": 0.23e6, "unit": 0.25e6, "pulsed": 0.26e6}


def model_of(fields):
    from model import OscillatorParams
    return OscillatorParams(**fields)


class ModelOscillatorTest(unittest.TestCase):

    def setUp(self):
        self.line = 3.7e9 + 36e6 * np.arange(16)
        self.table = fit.fine_table(0.95e6, {48: 10e6, 49: 10.6e6, 50: 12.0e6, 51: 12.9e6, 52: 13.9e6})

    def test_start_state_holds_its_reading(self):
        from model import Codes
        fields = fit.oscillator_fields(self.line, 10, 4.0012e9, 50, self.table, CELLS, 0.3e-9, 0.1e-9)
        model = model_of(fields)
        start = model.frequency(Codes(coarse=10, fine=50, quarter=2, dither=0, prop=4, pulse=0))
        self.assertAlmostEqual(start, 4.0012e9, delta=1.0)
        step = model.frequency(Codes(coarse=10, fine=50, quarter=3, prop=4)) - \
            model.frequency(Codes(coarse=10, fine=50, quarter=2, prop=4))
        self.assertAlmostEqual(step, CELLS["quarter"], delta=1.0)
        self.assertEqual(fields["code_delay_s"], 0.3e-9)

    def test_bands_follow_the_line(self):
        from model import Codes
        fields = fit.oscillator_fields(self.line, 10, self.line[10] + 0.4e6, 64, self.table, CELLS,
                                       0.3e-9, 0.0)
        model = model_of(fields)
        for band in (4, 12):
            survey = model.frequency(Codes(coarse=band, fine=64, quarter=2, dither=0, prop=4))
            self.assertAlmostEqual(survey - self.line[band], 0.4e6, delta=1.0)

    def test_dead_cell_fails(self):
        with self.assertRaises(fit.FitError):
            fit.oscillator_fields(self.line, 10, 4e9, 50, self.table, dict(CELLS, unit=0.0), 0.0, 0.0)

    def test_transplant(self):
        readings = {48: 10e6, 49: 10.6e6, 50: 12.0e6, 51: 12.9e6, 52: 13.9e6}
        moved = fit.transplant(0.95e6, readings, 30)
        self.assertTrue(np.allclose(np.diff(moved[28:33]), np.diff(self.table[48:53])))
        self.assertAlmostEqual(moved[40] - moved[39], 0.95e6)
        with self.assertRaises(fit.FitError):
            fit.transplant(0.95e6, readings, 126)

    def test_place_puts_the_target_between_codes(self):
        from model import Codes
        fields = fit.oscillator_fields(self.line, 10, 4.0012e9, 50, self.table, CELLS, 0.3e-9, 0.0)
        for fraction in (0.1, 0.75):
            placed = model_of(fit.place(fields, 10, 49, fraction, 4.0e9))
            low = placed.frequency(Codes(coarse=10, fine=49, quarter=0, dither=0, prop=4))
            high = placed.frequency(Codes(coarse=10, fine=50, quarter=0, dither=0, prop=4))
            self.assertAlmostEqual((4.0e9 - low) / (high - low), fraction, delta=1e-4)
        with self.assertRaises(fit.FitError):
            fit.place(fields, 10, 49, 1.2, 4.0e9)


if __name__ == "__main__":
    unittest.main()
