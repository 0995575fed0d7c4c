# ------------------------------------------------------------------------------
# model_bench.test.py    Known answers of the model bench's decks and readings
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[0:0] = [ROOT, os.path.join(ROOT, "benches", "lib")]

import model_decks as decks  # noqa: E402
import model_loop as loop  # noqa: E402
import model_measure as measure  # noqa: E402
from model import fit, measures, noise  # noqa: E402


def write_table(folder, name, columns, scale="time"):
    names = [scale] + [key for key in columns if key != scale]
    rows = np.column_stack([columns[key] for key in names])
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


class Folder:
    def __init__(self):
        self.folder = tempfile.mkdtemp(prefix="model_bench_")
        self.vdd = 1.2

    def path(self, name):
        return os.path.join(self.folder, name)


# ------------------------------------------------------------------------------
# Codes and sources
# ------------------------------------------------------------------------------

class CodeTest(unittest.TestCase):

    def test_levels(self):
        levels = decks.code_levels(coarse=10, fine=49, quarter=2, dither=1, prop=4, pulse=1, window=0)
        self.assertEqual([levels[f"C{bit}"] for bit in (3, 2, 1, 0)], [1, 0, 1, 0])
        self.assertEqual([levels[f"T{cell}"] for cell in range(6, -1, -1)], [0, 0, 0, 0, 1, 1, 1])
        self.assertEqual([levels[f"F{bit}"] for bit in (3, 2, 1, 0)], [0, 0, 0, 1])
        top = decks.code_levels(coarse=0, fine=127, quarter=0, dither=0, prop=0, pulse=0, window=0)
        self.assertEqual([top[f"T{cell}"] for cell in range(7)] + [top[f"F{bit}"] for bit in range(4)], [1] * 11)
        self.assertEqual([levels[f"Q{cell}"] for cell in (2, 1, 0)], [0, 1, 1])
        self.assertEqual([levels[f"P{unit}"] for unit in range(7, 0, -1)], [0, 0, 0, 1, 1, 1, 1])
        self.assertEqual((levels["D"], levels["P0"], levels["PW"]), (1, 1, 0))

    def test_out_of_range_fails(self):
        with self.assertRaises(decks.BenchError):
            decks.code_levels(coarse=16, fine=0, quarter=0, dither=0, prop=0, pulse=0, window=0)
        with self.assertRaises(decks.BenchError):
            decks.code_levels(coarse=0, fine=0, quarter=4, dither=0, prop=0, pulse=0, window=0)

    def test_sources_ramp_at_the_change(self):
        first = decks.code_levels(8, 64, 2, 0, 4, 0, 0)
        second = decks.code_levels(8, 63, 2, 0, 4, 0, 0)
        text = decks.code_sources([(0.0, first), (5e-9, second)], 1.2)
        self.assertIn("vcode_t3 code_t3 0 pwl(0.000000e+00 1.2 4.975000e-09 1.2 5.025000e-09 0)", text)
        self.assertIn("vcode_t2 code_t2 0 1.2", text)
        self.assertIn("vcode_f0 code_f0 0 pwl(0.000000e+00 0 4.975000e-09 0 5.025000e-09 1.2)", text)
        self.assertIn("vcode_c3 code_c3 0 1.2", text)
        with self.assertRaises(decks.BenchError):
            decks.code_sources([(1e-9, first)], 1.2)

    def test_fixture_takes_every_port(self):
        line = decks.fixture_instance()
        self.assertTrue(line.endswith(" osc_fixture"))
        self.assertEqual(len(line.split()), 1 + 5 + len(decks.FIXTURE_CODES) + 1)

    def test_ports_follow_the_fixture(self):
        with open(os.path.join(ROOT, "benches", "osc_fixture.spice")) as handle:
            text = handle.read().replace("\n+", " ")
        header = [line for line in text.splitlines() if line.lower().startswith(".subckt osc_fixture")][0]
        self.assertEqual(header.split()[7:], decks.FIXTURE_CODES)

    def test_pulse_train_charge(self):
        text = decks.pulse_train("ikick", "lp", "ln", [1e-9, 2e-9], 0.4e-3, 8e-12, 2e-12)
        values = [float(item) for item in text[text.index("(") + 1:-1].split()]
        times, currents = np.array(values[0::2]), np.array(values[1::2])
        charge = np.trapezoid(currents, times)
        self.assertAlmostEqual(charge, 2 * 0.4e-3 * 10e-12, delta=1e-20)
        with self.assertRaises(decks.BenchError):
            decks.pulse_train("ikick", "lp", "ln", [1e-9, 1.005e-9], 0.4e-3, 8e-12)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The decks look up the core's inner nets, here in the flat form of an
# extraction.
CORE = """.subckt prescaler_core LP LN VB IBMS IBPS C0 C0B C1 C2 RSTB I IB Q QB F4 VDDA VDD VSS
C1 xfast_master_p xfast_master_n 1f
C2 xsel_merged VSS 1f
.ends prescaler_core
"""


class DeckTest(unittest.TestCase):

    def setUp(self):
        folder = tempfile.mkdtemp(prefix="model_decks_")
        open(os.path.join(folder, "header.spice"), "w").close()
        with open(os.path.join(folder, "cells.spice"), "w") as handle:
            handle.write(CORE)
        self.corner = decks.Corner(folder=folder, header=os.path.join(folder, "header.spice"),
                                   netlist=os.path.join(folder, "cells.spice"), vdd=1.2, name="tt",
                                   coil_q=11.0)
        self.corner.prepare()

    def test_every_deck_builds(self):
        plan = measure.oscillator_plan(10, 50, 4e9)
        bias = [measure.BiasPoint(0.4 * index, 1.2, 1.2, 0.5) for index in range(measure.BIAS_POINTS)]
        jobs = measure.survey_jobs(self.corner) + measure.path_noise_jobs(self.corner) + [
            measure.oscillator_job(self.corner, plan), measure.detector_job(self.corner),
            measure.calibration_job(self.corner, 11.0, 0.5), measure.divider_job(self.corner, 1e-3, 0.5),
            measure.oscillator_noise_job(self.corner, measure.start_levels(10, 50), bias)]
        names = [name for name, _ in jobs]
        self.assertEqual(len(names), len(set(names)))
        for name, deck in jobs:
            self.assertTrue(deck.startswith("* "), name)
            self.assertIn(".control", deck, name)
            self.assertIn(".end", deck, name)
        oscillator = dict(jobs)["oscillator"]
        for source in ("ikick", "iisf", "itail", "ipush", "vref", "vdiv", "xfix"):
            self.assertIn(f"\n{source} ", oscillator)

    def test_plan_order(self):
        plan = measure.oscillator_plan(10, 50, 4e9)
        states = [segment.state for segment in plan.segments]
        self.assertEqual(states, ["start", "fine-1", "fine0", "fine+1", "fine+2",
                                  "quarter", "dither", "unit", "pulsed", "pushed"])
        fine = [levels for _, levels in plan.schedule]
        codes = [sum(16 * levels[f"T{cell}"] for cell in range(7)) + sum(levels[f"F{bit}"] << bit for bit in range(4))
                 for levels in fine]
        self.assertEqual(codes[:6], [48, 49, 50, 51, 52, 52])
        self.assertEqual([segment.split for segment in plan.segments[1:5]], [False, True, False, True])
        carry = measure.oscillator_plan(10, 48, 4e9)
        self.assertEqual([segment.split for segment in carry.segments[1:5]], [False, True, False, True])
        self.assertFalse(any(segment.split for segment in plan.segments[5:]))
        self.assertLess(plan.segments[-1].start, plan.isf_times[0])
        kicks = np.sort(np.r_[plan.isf_times, plan.tail_times])
        self.assertGreater(np.diff(kicks).min(), 3 * (measure.ISF_WIDTH + 2 * measure.ISF_EDGE))
        phases = np.sort((np.array(plan.isf_times) - plan.isf_times[0]) * 4e9 % 1)
        self.assertTrue(np.allclose(phases, np.arange(measure.ISF_KICKS) / measure.ISF_KICKS))
        order = np.argsort((np.array(plan.isf_times) - plan.isf_times[0]) * 4e9 % 1)
        self.assertFalse(np.all(np.diff(order) > 0))
        self.assertLess(max(plan.isf_times), min(plan.tail_times))
        self.assertLess(max(plan.tail_times), plan.detector["rise"])
        self.assertLess(plan.detector["div_fall"], plan.stop)
        with self.assertRaises(decks.BenchError):
            measure.oscillator_plan(10, 1, 4e9)


# ------------------------------------------------------------------------------
# Survey and placement
# ------------------------------------------------------------------------------

def trapezoid_read(frequency, step=measure.SURVEY_STEP):
    return math.atan(math.pi * frequency * step) / (math.pi * step)


def survey_folder(frequencies):
    """Survey tables whose tank runs at the given true frequency of each
    (band, fine), as a run at the survey's step reads it."""
    folder = Folder()
    for band, codes in measure.SURVEY.items():
        time = np.arange(0, measure.SURVEY_STOP[band], 2e-12)
        rate = np.zeros_like(time)
        for fine, switch in codes:
            rate[time >= switch] = trapezoid_read(frequencies[band, fine])
        phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
        write_table(folder.folder, f"{measure.survey_name(band)}.txt",
                    {"time": time, "v(lp)": 1.2 + 0.5 * np.sin(phase), "v(ln)": 1.2 - 0.5 * np.sin(phase),
                     f"v({decks.TAIL})": np.full_like(time, 0.3 + 0.01 * band)})
    return folder


class SurveyTest(unittest.TestCase):

    def test_readings_and_step(self):
        folder = survey_folder({(4, 64): 3.80e9, (12, 64): 4.10e9, (12, 32): 4.10e9 - 32e6})
        survey = measure.survey_result(folder)
        self.assertAlmostEqual(dict(survey.readings)[4], 3.80e9, delta=1e5)
        self.assertAlmostEqual(dict(survey.readings)[12], 4.10e9, delta=1e5)
        self.assertAlmostEqual(survey.fine_step, 1e6, delta=0.01e6)
        self.assertAlmostEqual(survey.swings[12], 0.5, delta=1e-3)
        band, fine = measure.place(survey, 4.0e9)
        table = survey.table()
        self.assertEqual(band, int(np.argmin(abs(table - 4e9))))
        self.assertLess(abs(table[band] + (fine - 64) * 1e6 * (table[band] / table[12]) ** 3 - 4e9), 1e6)

    def test_falling_fine_bank_fails(self):
        folder = survey_folder({(4, 64): 3.80e9, (12, 64): 4.10e9, (12, 32): 4.12e9})
        with self.assertRaises(decks.BenchError):
            measure.survey_result(folder)

    def test_trapezoid_correction(self):
        read = trapezoid_read(4e9, 4e-12)
        self.assertAlmostEqual(4e9 - read, 3.37e6, delta=0.05e6)
        self.assertAlmostEqual(measure.trapezoid_corrected(read, 4e-12), 4e9, delta=1.0)
        self.assertAlmostEqual(measure.trapezoid_corrected(read, 2e-12) - read, 0.84e6, delta=0.02e6)
        with self.assertRaises(decks.BenchError):
            measure.trapezoid_corrected(4e9, 200e-12)

    def test_missing_survey_fails(self):
        folder = survey_folder({(4, 64): 3.80e9, (12, 64): 4.10e9, (12, 32): 4.10e9 - 32e6})
        os.remove(folder.path(f"{measure.survey_name(4)}.txt"))
        with self.assertRaises(fit.FitError):
            measure.survey_result(folder)

    def test_swing_between_bands(self):
        survey = measure.Survey(readings=[(4, 3.8e9), (12, 4.1e9)], swings={4: 0.40, 12: 0.55}, fine_step=1e6,
                                starts={4: (0.30, 10e-3), 12: (0.34, 14e-3)})
        self.assertAlmostEqual(survey.swing_at(3.95e9), 0.475, delta=1e-9)
        tail, kick = survey.start_at(3.95e9)
        self.assertAlmostEqual(tail, 0.32, delta=1e-9)
        self.assertAlmostEqual(kick, 12e-3, delta=1e-12)

    def test_survey_starts(self):
        folder = survey_folder({(4, 64): 3.80e9, (12, 64): 4.10e9, (12, 32): 4.10e9 - 32e6})
        survey = measure.survey_result(folder)
        self.assertAlmostEqual(survey.starts[4][0], 0.34, delta=1e-6)
        self.assertAlmostEqual(survey.starts[12][0], 0.42, delta=1e-6)
        self.assertAlmostEqual(survey.starts[12][1], decks.SURVEY_KICK * decks.KICK_RATIO, delta=1e-3 * decks.SURVEY_KICK)

    def test_next_start(self):
        time = np.arange(0, 3e-9, 2e-12)
        swing = np.where(time < 0.5e-9, 0.4, 0.5) * np.sin(2 * math.pi * 4e9 * time)
        table = {"time": time, "v(lp)": 1.2 + swing, "v(ln)": 1.2 - swing,
                 f"v({decks.TAIL})": np.where(time < 1.5e-9, 0.2, 0.35)}
        tail, kick = decks.next_start(table, 8e-3, 1.5e-9, 3e-9)
        self.assertAlmostEqual(tail, 0.35, delta=1e-9)
        self.assertAlmostEqual(kick, 8e-3 * decks.KICK_RATIO * 1.25, delta=1e-5)
        del table[f"v({decks.TAIL})"]
        with self.assertRaises(decks.BenchError):
            decks.next_start(table, 8e-3, 1.5e-9, 3e-9)


# ------------------------------------------------------------------------------
# Detector decisions
# ------------------------------------------------------------------------------

def detector_table(offsets, threshold, vdd=1.2, period=8e-9, sign=1):
    time = np.arange(0, (len(offsets) + 1) * period, 5e-12)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    early = np.zeros_like(time)
    for index, offset in enumerate(offsets):
        rise = 4e-9 + index * period
        ref[(time >= rise) & (time < rise + period / 2)] = vdd
        div[(time >= rise + offset) & (time < rise + offset + period / 2)] = vdd
        early[(time >= rise + period / 2 + 0.3e-9)] = vdd if (offset < threshold) == (sign > 0) else 0.0
    return {"time": time, "v(ref)": ref, "v(div)": div, "v(early)": early}


def ramped_detector_table(offsets, threshold, sign, vdd=1.2, period=8e-9, edge=40e-12):
    """REF and DIV with linear edges, so that the crossings read from 5 ps
    samples are exact."""
    time = np.arange(0, (len(offsets) + 1) * period, 5e-12)
    ref, div, early = (np.zeros_like(time) for _ in range(3))
    for index, offset in enumerate(offsets):
        rise = 4e-9 + index * period
        for wave, start in ((ref, rise), (div, rise + offset)):
            up = np.clip((time - start) / edge + 0.5, 0, 1)
            down = np.clip((time - start - period / 2) / edge + 0.5, 0, 1)
            wave += vdd * (up - down)
        early[(time >= rise + period / 2 + 0.3e-9)] = vdd if (offset < threshold) == (sign > 0) else 0.0
    return {"time": time, "v(ref)": ref, "v(div)": div, "v(early)": early}


def detector_offsets(threshold, sign):
    """DIV offsets of the detector run's cycles, as its control script
    moves DIV for a detector of that threshold and polarity."""
    offsets, shift, step, first, polarity, centre = [], 0.0, measure.SEARCH_STEP, 0, 0, 0.0
    half = (measure.SLIDE_CYCLES - 1) / 2 * measure.SLIDE_STEP
    last_search = measure.PROBE_CYCLES + measure.SEARCH_CYCLES - 1
    last_later = last_search + measure.SLIDE_CYCLES
    for cycle in range(measure.DETECTOR_CYCLES):
        offsets.append(shift)
        up = int((shift < threshold) == (sign > 0))
        if cycle == 0:
            shift = -measure.PROBE
        elif cycle == 1:
            first, shift = up, measure.PROBE
        elif cycle == 2:
            polarity, shift = first - up, 0.0
        elif cycle <= last_search:
            shift += step * (2 * up - 1) * polarity
            step /= 2
            if cycle == last_search:
                centre = shift
                shift = centre - half
        elif cycle < last_later:
            shift += measure.SLIDE_STEP
        elif cycle == last_later:
            shift = centre + half
        else:
            shift -= measure.SLIDE_STEP
    return offsets


class DecisionTest(unittest.TestCase):

    def run_detector(self, threshold, sign):
        folder = Folder()
        write_table(folder.folder, "detector.txt",
                    ramped_detector_table(detector_offsets(threshold, sign), threshold, sign))
        return measure.detector_result(folder)

    def test_offset_and_polarity(self):
        for threshold in (3.1e-12, -2.3e-12):
            for sign in (1, -1):
                found = self.run_detector(threshold, sign)
                self.assertEqual(found["polarity"], sign)
                self.assertAlmostEqual(found["offset"], threshold, delta=0.3e-12)

    def test_polarity_probes(self):
        self.assertEqual(measure.polarity((-40e-12, 1), (160e-12, 0)), 1)
        self.assertEqual(measure.polarity((-40e-12, 0), (160e-12, 1)), -1)
        with self.assertRaises(decks.BenchError):
            measure.polarity((-40e-12, 1), (160e-12, 1))
        with self.assertRaises(decks.BenchError):
            measure.polarity((100e-12, 1), (-100e-12, 0))
        with self.assertRaises(decks.BenchError):
            measure.polarity((-5e-12, 1), (160e-12, 0))

    def test_short_detector_run_fails(self):
        folder = Folder()
        offsets = detector_offsets(1e-12, 1)[:-3]
        write_table(folder.folder, "detector.txt", detector_table(offsets, 1e-12))
        with self.assertRaises(decks.BenchError):
            measure.detector_result(folder)

    def test_offsets_and_signs(self):
        offsets = [-20e-12, 10e-12, 0.5e-12, -3e-12]
        found = measure.decisions(detector_table(offsets, 1e-12), 1.2)
        self.assertEqual([early for _, early in found], [1, 0, 1, 1])
        # step edges cross mid-supply inside their sample, at most 5 ps off
        self.assertTrue(np.allclose([offset for offset, _ in found], offsets, atol=5e-12))

    def test_missing_div_fails(self):
        table = detector_table([0.0, 0.0], 0.0)
        table["v(div)"][:] = 0.0
        table["v(div)"][-10:] = 1.2
        with self.assertRaises(decks.BenchError):
            measure.decisions(table, 1.2)


# ------------------------------------------------------------------------------
# Detector noise
# ------------------------------------------------------------------------------

class DetectionTest(unittest.TestCase):

    def test_weights(self):
        paths = {"ref": noise.EdgeNoise(300e-15, 1e-30), "div": noise.EdgeNoise(400e-15, 2e-30)}
        total = measure.detector_noise(paths)
        self.assertAlmostEqual(total.white_s, 500e-15, delta=1e-18)
        self.assertAlmostEqual(total.flicker, 3e-30, delta=1e-40)

    def test_slopes(self):
        time = np.arange(0, 2e-9, 2e-12)
        table = {"time": time}
        for node in measure.SLOPE_NODES:
            table[f"v({node})"] = np.clip((time - 1e-9) * 2e10 + 0.6, 0, 1.2)
        slopes = measure.edge_slopes(table, 1.2, 0.5e-9)
        self.assertTrue(all(abs(value - 2e10) < 1e7 for value in slopes.values()))
        with self.assertRaises(decks.BenchError):
            measure.edge_slopes(table, 1.2, 1.5e-9)


# ------------------------------------------------------------------------------
# Loop figures from traces
# ------------------------------------------------------------------------------

def trace(name, errors, gear=3):
    frequency = 32 / loop.PERIOD * (1 + np.diff(np.concatenate([[0.0], errors])) / loop.PERIOD)
    count = frequency.size
    return {"name": name, "frequency_hz": frequency, "gear": np.full(count, gear),
            "restart": np.zeros(count), "early": np.arange(count) % 2, "fine": np.full(count, 64)}


class LoopFigureTest(unittest.TestCase):

    def test_worst_dj_in_both_orders(self):
        model = loop.Model(fields={}, band=0, code=0, readings={}, mean_step=1e6, divider={}, detector={},
                           wander=0.0, noise=None, kicks=[(0.0, 1e-15), (4e-9, -2e-15)])
        small = trace("dj_n32_a", 1e-12 * np.sin(np.arange(2000)))
        large = trace("dj_n32_b", 3e-12 * np.sin(np.arange(2000)))
        for order in ([small, large], [large, small]):
            value, name, _, unlocked = loop.dj_figures(model, order)
            self.assertEqual(name, "dj_n32_b")
            self.assertEqual(unlocked, [])
            self.assertAlmostEqual(value, 6e-12 + 3e-15, delta=0.02e-12)

    def test_dj_cases(self):
        cases = loop.dj_cases()
        self.assertEqual(len(cases), len(set(cases)))
        for modulus in (32, 31):
            mine = [case for case in cases if case[0] == modulus]
            fractions = {case[2] for case in mine if case[1:2] == ("measured",) and case[3:] == ("late", "measured")}
            self.assertEqual(fractions, set(loop.DJ_FRACTIONS))
            for step in ("0.5", "1.5"):
                self.assertTrue(any(case[1] == step for case in mine))
            self.assertTrue(any(case[3] == "early" for case in mine))
        self.assertTrue(all(case[0] == 31 for case in cases if case[4] == "bound"))
        self.assertTrue(any(case[4] == "bound" for case in cases))

    def test_dj_groups_in_both_orders(self):
        found = {"dj_n31_step1.5_f4measured_0.0625_late": 5e-12,
                 "dj_n31_step1.5_f4measured_0.4375_late": 7e-12,
                 "dj_n32_stepmeasured_f4measured_0.0625_early": 3e-12}
        for order in (found, dict(reversed(list(found.items())))):
            groups = loop.dj_groups(order)
            self.assertEqual(groups, {"n31_step1.5_f4measured": 7e-12, "n32_stepmeasured_f4measured": 3e-12})
        with self.assertRaises(measures.MeasureError):
            loop.dj_groups({"dj_n31_0.0625": 1e-12})

    def test_wrong_gear_is_flagged(self):
        self.assertFalse(loop.final_window(trace("dj_n32_a", np.zeros(2000), gear=2), 1024)[1])
        self.assertTrue(loop.final_window(trace("dj_n32_a", np.zeros(2000)), 1024)[1])
        with self.assertRaises(measures.MeasureError):
            loop.final_window(trace("dj_n32_a", np.zeros(100)), 1024)

    def test_spur_needs_a_held_run(self):
        model = loop.Model(fields={}, band=0, code=0, readings={}, mean_step=1e6, divider={}, detector={},
                           wander=0.0, noise=None, kicks=[])
        with self.assertRaises(measures.MeasureError):
            loop.spur_figure(model, [trace("dj_n32_stepmeasured_f4measured_0.0625_late", np.zeros(2000), gear=0)])

    def test_slowest_lock_in_both_orders(self):
        early = {"name": "early", "locked": np.r_[np.zeros(400), np.ones(100)]}
        late = {"name": "late", "locked": np.r_[np.zeros(450), np.ones(50)]}
        never = {"name": "never", "locked": np.zeros(500)}
        for order in ([early, late], [late, early]):
            (name, value), _ = loop.lock_figures(order)
            self.assertEqual(name, "late")
            self.assertAlmostEqual(value, 450 * loop.PERIOD)
        (name, value), _ = loop.lock_figures([early, never])
        self.assertEqual((name, value), ("never", math.inf))


# ------------------------------------------------------------------------------
# Exit from the final gear
# ------------------------------------------------------------------------------

def signs(late, early):
    return [0] * late + [1] * early


def exit_trace(sums, restart=600, length=1000):
    """Gear 3 from cycle 10, then a restart after windows of the given sign
    sums that end two cycles before it. Each window starts on its late
    decisions, and the cycles around the run differ from its edges, so a
    window moved by one cycle changes a sum."""
    gear = np.full(length, 3)
    gear[:10] = 2
    gear[restart + 1:] = 0
    early = np.arange(length) % 2
    start = restart - 2 - len(sums) * loop.LOSS_WINDOW
    early[start - 1] = 0
    for index, total in enumerate(sums):
        begin = start + index * loop.LOSS_WINDOW
        early[begin:begin + loop.LOSS_WINDOW] = signs((32 + total) // 2, (32 - total) // 2)
    early[restart - 2:restart] = 1
    pulse = np.zeros(length)
    pulse[restart:restart + 2] = 1
    return {"name": "rj", "gear": gear, "restart": pulse, "early": early, "fine": np.full(length, 64)}


class GearExitTest(unittest.TestCase):

    def test_held(self):
        self.assertIsNone(loop.gear_exit(trace("rj", np.zeros(2000)), 1024))

    def test_windows_of_both_signs_in_both_orders(self):
        for sums in ([2, -26, 24, -28], [-2, 24, -28, -26]):
            cycle, reason = loop.gear_exit(exit_trace(sums), 900)
            self.assertEqual(cycle, 601)
            self.assertIn("windows of both signs", reason)
            self.assertTrue(reason.endswith(", ".join(f"{total:+d}" for total in sums) + ")"), reason)

    def test_windows_of_one_sign(self):
        cycle, reason = loop.gear_exit(exit_trace([0, -24, -28, -26]), 900)
        self.assertEqual(cycle, 601)
        self.assertEqual(reason, "loss of lock by windows of one sign (last windows +0, -24, -28, -26)")

    def test_short_run_of_windows_is_no_window_loss(self):
        cycle, reason = loop.gear_exit(exit_trace([0, 22, -26, 24]), 900)
        self.assertIn("lock reading", reason)

    def test_integral_at_an_end(self):
        found = exit_trace([0, 2])
        found["fine"][598] = 127
        self.assertEqual(loop.gear_exit(found, 900), (601, "loss of lock with the integral at an end"))
        found["fine"][598] = 64
        self.assertIn("lock reading", loop.gear_exit(found, 900)[1])

    def test_fallback(self):
        found = exit_trace([4, -30, -26, -32])
        found["restart"][:] = 0
        found["gear"][600:] = 2
        self.assertEqual(loop.gear_exit(found, 900),
                         (600, "fall-back to gear 2 by windows of one sign (last windows +4, -30, -26, -32)"))

    def test_late_entry_and_none(self):
        found = exit_trace([0, 0])
        found["gear"][:] = 3
        found["gear"][:200] = 2
        self.assertEqual(loop.gear_exit(found, 900), (200, "reached the final gear only 100 cycles into the record"))
        found["gear"][:] = 1
        self.assertEqual(loop.gear_exit(found, 900), (100, "never reached the final gear"))

    def test_loss_rule_follows_the_logic(self):
        with open(os.path.join(ROOT, "rtl", "ctrl.sv")) as handle:
            text = handle.read()
        for name, value in (("LOCK_WINDOW", loop.LOSS_WINDOW), ("LOSS_WINDOWS", loop.LOSS_WINDOWS),
                            ("LOSS_SUM", loop.LOSS_SUM)):
            found = re.search(rf"parameter int {name}\s*=\s*(\d+)", text)
            self.assertIsNotNone(found, name)
            self.assertEqual(int(found.group(1)), value, name)

    def test_missing_or_short_input_fails(self):
        found = exit_trace([0, -26, 24, -24])
        del found["restart"]
        with self.assertRaises(measures.MeasureError):
            loop.gear_exit(found, 900)
        found = exit_trace([0, -26, 24, -24])
        found["early"] = found["early"][:-1]
        with self.assertRaises(measures.MeasureError):
            loop.gear_exit(found, 900)
        with self.assertRaises(measures.MeasureError):
            loop.gear_exit(exit_trace([0, -26, 24, -24]), 2000)


if __name__ == "__main__":
    unittest.main()
