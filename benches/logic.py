#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    Self-checking bench of the logic around the loop model
# ------------------------------------------------------------------------------

import json
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

# The root goes first, because benches/model.py would hide the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "benches"))

from logic_checks import (code_changes, entries, excursion, first_high, first_low,  # noqa: E402
                          held, lock_cycle, longest_run, mean_frequency, monitor_windows)
from model.closed_loop import run_scenarios  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "logic_plant.json"
SOURCES = ["band_search.sv", "ctrl.sv", "ctrl_cosim.sv", "lock_detector.sv", "monitor_counter.sv",
           "pi_filter.sv", "register_block.sv", "sequencer.sv", "sigma_delta.sv"]

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

PERIOD_S      = 8e-9
LOCK_LIMIT    = 1250      # cycles from reset, the 10 us of lock time
RELOCK_LIMIT  = 1000      # cycles from a loss back to lock, gears and windows
PHASE_LIMIT_S = 5e-12     # DIV against REF while locked
FREQUENCY_TOL = 10e3      # mean frequency while locked, Hz
WRITE_LATENCY = 2         # cycles from a write of P or S to lock low and search
REF_WANDER_S  = 0.5e-12   # REF phase sequence of the harness case, 250 kHz sine
REF_WANDER_CYCLES = 500
REF_STEP_S    = 1e-12     # and a REF step on top of it
DJ_LIMIT_S    = 8e-12     # deterministic jitter in lock, peak-to-peak
TARGET_HZ     = 4.0e9     # N = 32

# ------------------------------------------------------------------------------
# Register map and sequencer states
# ------------------------------------------------------------------------------

PROGRAM, SWALLOW, WINDOW, MONITOR, READING, STATUS, CODES = range(7)
BIAS, SEARCH, START, RUN, HOLD = range(5)
CODE_NAMES = ["coarse", "fine", "quarter", "dither", "prop", "pulse"]


# ------------------------------------------------------------------------------
# Plant of each case
# ------------------------------------------------------------------------------

def load_settings():
    with open(CASE_FILE) as handle:
        return json.load(handle)


def plant(settings, variant=None, band_shift_hz=0.0):
    values = dict(settings["plant"])
    if variant:
        values.update(settings["variants"][variant])
    bands = [values["band_low_hz"] + band_shift_hz + values["band_step_hz"] * band for band in range(16)]
    oscillator = {
        "band_hz":        bands,
        "fine_offset_hz": [values["fine_step_hz"] * code for code in range(128)],
        "quarter_hz":     values["quarter_hz"],
        "dither_hz":      values["dither_hz"],
        "prop_hz":        values["prop_hz"],
        "pulse_hz":       values["pulse_hz"],
        "reference_hz":   values["reference_hz"],
        "code_delay_s":   values["code_delay_s"],
        "code_lag_s":     values["code_lag_s"],
    }
    return {"oscillator": oscillator, "divider": values["divider"],
            "detector": values["detector"], "monitor_phase": values["monitor_phase"]}


# ------------------------------------------------------------------------------
# Drift of the target across one fine boundary
# ------------------------------------------------------------------------------
# The plant has one local step at the boundary and one weight for the quarter,
# dither and unit cells. Band 9 is placed so that the preset code in gear 3,
# with two quarter cells and four units on, meets the target. REF then moves
# the target by fast_rate fine steps a cycle until the level stands
# margin_lsb from the carry, and by slow_rate from there on.

def drift_ramp(drift, weight, cycles):
    """Rise of the target in fine steps at each cycle, and the first cycle of
    the slow ramp."""
    reach = (1024 - drift["margin_lsb"]) / 256 * weight
    slow_from = drift["ramp_start"] + int(reach / drift["fast_rate"])
    cycle = np.arange(cycles)
    slope = np.where(cycle < drift["ramp_start"], 0.0,
                     np.where(cycle < slow_from, drift["fast_rate"], drift["slow_rate"]))
    return np.concatenate([[0.0], np.cumsum(slope)[:-1]]), slow_from


def drift_scenario(settings, name, step=None, weight=None, boundary=None, slow_rate=None,
                   cycles=None, falling=False):
    """Scenario of a drift case of the case file, or of the same ramp with the
    step, weight, boundary, slow rate or length given. A falling ramp crosses
    the step under the boundary code. Returns the scenario with the target
    frequency of each cycle and the first cycle of the slow ramp."""
    values = settings["plant"]
    drift = dict(settings["drift"])
    case = dict(drift["cases"][name]) if name in drift["cases"] else {}
    for key, given in (("step", step), ("weight", weight), ("boundary", boundary)):
        if given is not None:
            case[key] = given
    if slow_rate is not None:
        drift["slow_rate"] = slow_rate
    if cycles is not None:
        drift["cycles"] = cycles

    step_hz = values["fine_step_hz"]
    steps = np.full(127, step_hz)
    steps[case["boundary"] - 1 if falling else case["boundary"]] = case["step"] * step_hz
    fine = np.concatenate([[0.0], np.cumsum(steps)])
    cell = case["weight"] * step_hz
    tracking = fine[case["boundary"]] + cell * (6 + drift["pulse_share"])
    # band 9, whose weights scale with its own cube
    band = TARGET_HZ - tracking
    for _ in range(30):
        band = TARGET_HZ - tracking * (band / values["reference_hz"]) ** 3
    scale = (band / values["reference_hz"]) ** 3

    cycles = drift["cycles"]
    rise, slow_from = drift_ramp(drift, case["weight"], cycles)
    target = (-rise if falling else rise) * step_hz * scale
    periods = PERIOD_S * TARGET_HZ / (TARGET_HZ + target)
    offsets = np.concatenate([[0.0], np.cumsum(periods - PERIOD_S)[:-1]])
    oscillator = {
        "band_hz":        [band + values["band_step_hz"] * (index - 9) for index in range(16)],
        "fine_offset_hz": list(fine),
        "quarter_hz":     cell,
        "dither_hz":      cell,
        "prop_hz":        cell,
        "pulse_hz":       cell,
        "reference_hz":   values["reference_hz"],
        "code_delay_s":   values["code_delay_s"],
        "code_lag_s":     values["code_lag_s"],
    }
    # The counters land on REF, so gear 3 starts with no phase to pull in.
    scenario = {"name": name, "cycles": cycles, "oscillator": oscillator,
                "divider": dict(values["divider"], landing_s=0.0), "detector": values["detector"],
                "monitor_phase": values["monitor_phase"],
                "preset": {"coarse": 9, "fine": case["boundary"], "gear": 3},
                "ref_phase_s": list(offsets)}
    return scenario, TARGET_HZ + target, slow_from


def reading_request(at, window):
    """Register traffic for one monitor reading: window, request, then the
    MONITOR flags and the READING register once it must be done."""
    done = at + window + 12
    writes = [{"cycle": at, "address": WINDOW, "data": window},
              {"cycle": at + 1, "address": MONITOR, "data": 1}]
    reads = [{"cycle": done, "address": MONITOR}, {"cycle": done + 1, "address": READING}]
    return writes, reads


def scenario(name, cycles, base, writes=(), reads=(), **extra):
    return dict(base, name=name, cycles=cycles, writes=list(writes), reads=list(reads), **extra)


def scenarios(settings):
    requests_32 = [reading_request(1300, 16), reading_request(1340, 64), reading_request(1420, 1024)]
    requests_31 = [reading_request(1300, 64), reading_request(1380, 28), reading_request(1430, 36)]
    request_s = reading_request(2550, 64)

    def joined(requests):
        return ([write for writes, _ in requests for write in writes],
                [read for _, reads in requests for read in reads])

    writes_32, reads_32 = joined(requests_32)
    writes_31, reads_31 = joined(requests_31)
    jumped = plant(settings, "jump", settings["variants"]["jump"]["band_shift_hz"])["oscillator"]
    return [
        scenario("cold_n32", 2470, plant(settings), writes_32, reads_32),
        scenario("cold_n31", 1490, plant(settings),
                 [{"cycle": 0, "address": SWALLOW, "data": 3}] + writes_31, reads_31),
        scenario("midway", 1400, plant(settings, "midway")),
        scenario("beyond_top", 700, plant(settings, "beyond_top")),
        scenario("beyond_bottom", 700, plant(settings, "beyond_bottom")),
        scenario("write_s_search", 1400, plant(settings),
                 [{"cycle": 80, "address": SWALLOW, "data": 3}]),
        scenario("write_s", 2630, plant(settings),
                 [{"cycle": 1300, "address": SWALLOW, "data": 3}] + request_s[0], request_s[1]),
        scenario("jump", 2500, plant(settings), [],
                 [{"cycle": 2498, "address": STATUS}],
                 changes=[{"cycle": 1300, "oscillator": {"band_hz": jumped["band_hz"]}}]),
        scenario("fine_gain_low", 1400, plant(settings, "fine_gain_low")),
        scenario("midway_gain_low", 1400, plant(settings, "midway_gain_low")),
        scenario("dead_fine", 1800, plant(settings, "dead_fine")),
        scenario("preset", 900, plant(settings), preset={"coarse": 9, "fine": 62, "gear": 1}),
        scenario("preset_n31", 900, plant(settings),
                 reads=[{"cycle": 0, "address": SWALLOW}, {"cycle": 898, "address": STATUS}],
                 preset={"coarse": 6, "fine": 55, "gear": 1, "swallow": 3}),
        scenario("ref_phase", 900, plant(settings), preset={"coarse": 9, "fine": 62, "gear": 1},
                 ref_phase_s=list(REF_WANDER_S * np.sin(2 * np.pi * np.arange(900) / REF_WANDER_CYCLES)),
                 ref_steps=[{"cycle": 700, "step_s": REF_STEP_S}]),
    ] + [drift_scenario(settings, name)[0] for name in settings["drift"]["cases"]]


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class Case:
    def __init__(self, name, trace):
        self.name = name
        self.trace = trace
        self.checks = 0
        self.failed = []
        self.figures = []

    def check(self, condition, text):
        self.checks += 1
        if not condition:
            self.failed.append(text)

    def figure(self, text):
        self.figures.append(text)

    def read(self, cycle, address):
        for entry in self.trace["reads"]:
            if entry[0] == cycle and entry[1] == address:
                return entry[2]
        raise ValueError(f"no read of register {address} at cycle {cycle}")


def check_lock(case, start=0, limit=LOCK_LIMIT, end=None, frequency=4.0e9):
    trace = case.trace
    locked = lock_cycle(trace["locked"], start, end)
    case.check(locked is not None and locked - start <= limit,
               f"lock within {limit} cycles of cycle {start} (got {locked})")
    if locked is None:
        return None
    case.figure(f"lock at cycle {locked} ({(locked - start) * PERIOD_S * 1e6:.2f} us)")
    stop = len(trace["locked"]) if end is None else end
    errors = np.asarray(trace["phase_error_s"][locked:stop])
    worst = float(np.max(np.abs(errors))) if errors.size else np.inf
    case.check(np.all(np.isfinite(errors)) and worst <= PHASE_LIMIT_S,
               f"DIV within {PHASE_LIMIT_S * 1e12:.0f} ps of REF while locked (worst {worst * 1e12:.2f} ps)")
    mean = mean_frequency(trace, locked, stop)
    case.check(abs(mean - frequency) <= FREQUENCY_TOL,
               f"mean frequency {mean / 1e9:.6f} GHz within {FREQUENCY_TOL / 1e3:.0f} kHz of {frequency / 1e9:.3f}")
    return locked


def check_no_fail(case):
    case.check(not np.any(case.trace["cal_fail"]), "cal_fail never set")


def reading_kind(length):
    """Trial (32 cycles), half (64) or whole (128) reading, from the cycles
    that CLR stays low, which exceed the window by a few cycles."""
    if length < 48:
        return "trial"
    return "half" if length < 100 else "whole"


def search_windows(case, start=0):
    """Monitor windows of the first band search from start, as lengths."""
    states = case.trace["state"]
    begin = next((cycle for cycle in range(start, len(states)) if states[cycle] == SEARCH), None)
    if begin is None:
        return []
    end = next((cycle for cycle in range(begin, len(states)) if states[cycle] != SEARCH), len(states))
    return [closed - opened for opened, closed, _, _ in monitor_windows(case.trace)
            if begin <= opened < end]


def check_search(case, moves=None):
    """Four trials, then the preset reading in two 64-cycle halves, or its
    first half and a 128-cycle reading of the band moved to."""
    kinds = [reading_kind(length) for length in search_windows(case)]
    trials = kinds.count("trial")
    presets = kinds[trials:]
    case.check(kinds[:4] == ["trial"] * 4 and trials == 4,
               f"four 32-cycle trials in the band search (got {kinds})")
    shapes = {0: ["half", "half"], 1: ["half", "whole"]}
    allowed = list(shapes.values()) if moves is None else [shapes[moves]]
    case.check(presets in allowed, f"preset readings {allowed} (got {presets})")
    return presets == shapes[1]


def check_readings(case):
    """Every reading of the logic is the plant's ripple edge count (R8)."""
    windows = monitor_windows(case.trace)
    wrong = [(opened, edges, reading) for opened, _, edges, reading in windows if edges != reading]
    case.check(windows and not wrong,
               f"each of {len(windows)} readings equals the ripple edges (wrong: {wrong[:3]})")


def check_user_reading(case, at, window, expected, residue=None):
    done = at + window + 12
    flags = case.read(done, MONITOR)
    value = case.read(done + 1, READING)
    case.check(flags == 0b100, f"W = {window}: MONITOR reads valid only ({flags:03b})")
    case.check(value == expected, f"W = {window}: reading {value}, expected {expected}")
    edges = [count for opened, _, count, reading in monitor_windows(case.trace) if at < opened < done]
    case.check(len(edges) == 1 and edges[0] == value,
               f"W = {window}: reading equals the ripple edges {edges}")
    if residue is not None:
        case.check(len(edges) == 1 and edges[0] % 8 == residue,
                   f"W = {window}: edge count {edges} is {residue} modulo 8")
    case.figure(f"W = {window}: {value}")


def check_held_codes(case, since):
    moved = held(case.trace, CODE_NAMES, since)
    case.check(not moved, f"codes held from cycle {since} (moved: {moved})")


def evaluate(traces, settings):
    by_name = {trace["name"]: trace for trace in traces}
    cases = []

    def new(name, scenario_name):
        case = Case(name, by_name[scenario_name])
        cases.append(case)
        return case

    # cold start at N = 32 with readings at 16, 64 and 1024 cycles
    case = new("cold_n32", "cold_n32")
    check_lock(case)
    check_no_fail(case)
    check_search(case)

    case = new("monitor_n32", "cold_n32")
    check_user_reading(case, 1300, 16, 128)
    check_user_reading(case, 1340, 64, 512)
    check_user_reading(case, 1420, 1024, 8192)
    check_readings(case)

    # cold start at N = 31, readings with 1 and 7 edges past a wrap (R8)
    case = new("cold_n31", "cold_n31")
    check_lock(case, frequency=3.875e9)
    check_no_fail(case)

    case = new("monitor_n31", "cold_n31")
    check_user_reading(case, 1300, 64, 496)
    check_user_reading(case, 1380, 28, 217, residue=1)
    check_user_reading(case, 1430, 36, 279, residue=7)
    check_readings(case)

    # target midway between two bands 45 MHz apart (R12)
    case = new("midway_r12", "midway")
    check_search(case, moves=1)
    bands = set(case.trace["coarse"][np.asarray(case.trace["state"]) == RUN].astype(int))
    case.check(bands <= {8, 9} and len(bands) == 1, f"one of bands 8 and 9 kept (got {sorted(bands)})")
    check_lock(case)
    check_no_fail(case)

    # targets beyond the end bands: cal_fail, codes held
    for name, end_band in (("beyond_top", 15), ("beyond_bottom", 0)):
        case = new(f"{name}_cal_fail", name)
        failed = first_high(case.trace["cal_fail"])
        case.check(failed is not None and failed <= 400, f"cal_fail within 400 cycles (got {failed})")
        if failed is not None:
            case.figure(f"cal_fail at cycle {failed}")
            case.check(lock_cycle(case.trace["cal_fail"], failed) == failed, "cal_fail stays set")
            check_held_codes(case, failed)
            case.check(int(case.trace["coarse"][-1]) == end_band, f"band held at {end_band}")
            case.check(np.all(case.trace["restart"][failed:] == 1), "counters held in restart")
        case.check(not np.any(case.trace["locked"]), "never locked")

    # write to S in lock (R4)
    case = new("write_s_r4", "write_s")
    check_lock(case, end=1300)
    dropped = first_low(case.trace["locked"], 1300)
    case.check(dropped is not None and dropped - 1300 <= WRITE_LATENCY,
               f"lock drops within {WRITE_LATENCY} cycles of the write (got {dropped})")
    searched = entries(case.trace["state"], SEARCH, 1300)
    case.check(searched and searched[0] - 1300 <= WRITE_LATENCY and case.trace["restart"][searched[0]] == 1,
               f"band search restarts with the counters held within {WRITE_LATENCY} cycles (got {searched[:1]})")
    check_lock(case, start=1300, frequency=3.875e9)
    check_user_reading(case, 2550, 64, 496)

    # write to S while a trial reading is under way: that reading is dropped
    case = new("write_s_searching", "write_s_search")
    searches = entries(case.trace["state"], SEARCH)
    case.check(len(searches) == 1, f"one search, begun again in place (got {len(searches)})")
    lengths = search_windows(case)
    trials = sum(1 for length in lengths if length < 64)
    case.check(trials == 6, f"two trials before the write and four after it (got {trials})")
    trace = case.trace
    strays = [opened for opened, closed, _, _ in monitor_windows(trace)
              if (trace["state"][opened] == SEARCH) != (trace["state"][closed] == SEARCH)
              or (trace["state"][opened] != SEARCH and trace["gear"][opened] != 3)]
    case.check(not strays, f"every reading inside the search or the lock check (strays at {strays})")
    check_lock(case, start=80, frequency=3.875e9)

    # frequency jump in lock: lost, back to gear 0, regained
    case = new("jump", "jump")
    check_lock(case, end=1300)
    lost = first_low(case.trace["locked"], 1300)
    case.check(lost is not None and lost - 1300 <= 200, f"lock lost within 200 cycles of the jump (got {lost})")
    if lost is not None:
        case.figure(f"lost at cycle {lost}")
        case.check(not entries(case.trace["state"], SEARCH, 1300), "no band search after one loss")
        case.check(entries(case.trace["gear"], 0, lost) != [], "back to gear 0")
        check_lock(case, start=lost, limit=RELOCK_LIMIT)
    status = case.read(2498, STATUS)
    case.check((status >> 4) & 0xF == 1, f"one loss counted (STATUS {status:#06x})")
    check_no_fail(case)

    # fine gain 30 % low (R3), alone and with the target midway
    case = new("fine_gain_low_r3", "fine_gain_low")
    check_lock(case)
    check_no_fail(case)

    case = new("midway_gain_low_r3", "midway_gain_low")
    check_search(case, moves=1)
    check_lock(case)
    check_no_fail(case)

    # a fine bank that does not move: two searches, then cal_fail
    case = new("dead_fine_cal_fail", "dead_fine")
    searches = entries(case.trace["state"], SEARCH)
    case.check(len(searches) == 2, f"two band searches (got {len(searches)})")
    failed = first_high(case.trace["cal_fail"])
    case.check(failed is not None, "cal_fail set after the second search")
    if failed is not None:
        case.figure(f"cal_fail at cycle {failed}")
        case.check(len(searches) == 2 and failed > searches[1], "cal_fail after the second search")
        check_held_codes(case, failed)
    case.check(not np.any(case.trace["locked"]), "never locked")

    # preset straps as the transistor benches use them
    case = new("preset_start", "preset")
    trace = case.trace
    case.check(trace["restart"][0] == 1 and not np.any(trace["restart"][1:]),
               "restart high at the first edge after reset only")
    first = [int(trace[name][0]) for name in ("coarse", "fine", "gear")]
    case.check(first == [9, 62, 1], f"preset codes and gear out of reset (got {first})")
    moved = held(trace, ["fine", "quarter", "prop"], 0, 4)
    case.check(not moved and held(trace, ["fine", "quarter", "prop"], 0, 5) != [],
               "filter acts from the fifth edge after reset, not before")
    case.check(not entries(trace["state"], SEARCH), "no band search")
    case.check(not held(trace, ["coarse"], 0), "band held at the preset")
    check_lock(case, limit=700)

    # N = 31 from the straps, as the transistor benches start it
    case = new("preset_n31", "preset_n31")
    trace = case.trace
    case.check(case.read(0, SWALLOW) == 3, f"S reads 3 out of reset (got {case.read(0, SWALLOW)})")
    case.check(not entries(trace["state"], SEARCH), "no band search")
    case.check(not held(trace, ["coarse"], 0), "band held at the preset")
    check_lock(case, limit=700, frequency=3.875e9)
    status = case.read(898, STATUS)
    case.check(status & 0x2 == 0 and (status >> 4) & 0xF == 0, f"no cal_fail and no loss (STATUS {status:#06x})")

    # the harness's REF phase, DIV rises and PW windows, through the logic
    case = new("harness_trace", "ref_phase")
    check_harness(case, settings)
    check_lock(case, limit=700)

    # slow drift across a carry with the worst steps the rows allow
    for name in settings["drift"]["cases"]:
        check_drift(new(name, name), settings)
    return cases


def check_drift(case, settings):
    """Lock before the ramp, held through one carry of the held code, with
    DIV inside the jitter limit across it."""
    trace = case.trace
    _, target, slow_from = drift_scenario(settings, case.name)
    boundary = settings["drift"]["cases"][case.name]["boundary"]
    start = settings["drift"]["ramp_start"]
    # The harness moves no REF edge past the last cycle, so the last phase
    # is taken against an edge off the ramp and is left out.
    end = len(trace["locked"]) - 1
    locked = first_high(trace["locked"])
    case.check(locked is not None and locked < start and lock_cycle(trace["locked"]) == locked,
               f"locked before cycle {start} and held to the end (first lock {locked})")
    if locked is None:
        return
    phase = np.asarray(trace["phase_error_s"][locked:end])
    worst = float(np.max(np.abs(phase))) if np.all(np.isfinite(phase)) else np.inf
    case.check(worst <= PHASE_LIMIT_S,
               f"DIV within {PHASE_LIMIT_S * 1e12:.0f} ps of REF while locked (worst {worst * 1e12:.2f} ps)")
    error = mean_frequency(trace, locked) - float(np.mean(target[locked:]))
    case.check(abs(error) <= FREQUENCY_TOL,
               f"mean frequency within {FREQUENCY_TOL / 1e3:.0f} kHz of the moving target ({error / 1e3:.2f} kHz)")
    case.check(np.all(np.asarray(trace["gear"][locked:]) == 3), "gear 3 throughout")
    changes = code_changes(trace["fine"], locked)
    case.check(len(changes) == 1 and changes[0][1:] == (boundary, boundary + 1) and changes[0][0] > slow_from,
               f"one carry from {boundary} to {boundary + 1} on the slow ramp (got {len(changes)}: {changes[:4]})")
    # A restart of the counters holds DIV, which leaves no excursion to measure
    try:
        swing = excursion(trace["phase_error_s"], slow_from, end)
    except ValueError:
        swing = np.inf
    case.check(swing <= DJ_LIMIT_S,
               f"DIV within {DJ_LIMIT_S * 1e12:.0f} ps peak-to-peak on the slow ramp (got {swing * 1e12:.2f} ps)")
    if changes:
        case.figure(f"carry at cycle {changes[0][0]}")
    case.figure(f"{swing * 1e12:.2f} ps peak-to-peak, longest run {longest_run(trace['early'], slow_from)}")


def check_harness(case, settings):
    """DIV rises against phase_error_s under the scenario's REF, and a PW
    window after every rise."""
    trace = case.trace
    divider = settings["plant"]["divider"]
    offsets = REF_WANDER_S * np.sin(2 * np.pi * np.arange(len(trace["locked"])) / REF_WANDER_CYCLES)
    offsets[700:] += REF_STEP_S
    rises = {cycle: time for cycle, time in trace["div_rises"]}
    errors = []
    for cycle, error in enumerate(trace["phase_error_s"]):
        if np.isfinite(error) and cycle in rises and cycle + 1 < offsets.size:
            edge = (cycle + 1) * PERIOD_S + offsets[cycle + 1]
            errors.append(abs(rises[cycle] - edge - error))
    case.check(len(errors) > 800 and max(errors) < 1e-15,
               f"phase_error_s is each DIV rise less its moved REF edge "
               f"({len(errors)} rises, worst {max(errors, default=np.inf):.2e} s)")
    # At S = 4 the first F4 period of each DIV period holds a phase step,
    # five oscillator cycles.
    width = 5 / 4e9
    starts = np.array([start for _, start, _ in trace["pw_windows"]])
    unmatched = [rise for _, rise in trace["div_rises"][:-1]
                 if starts.size == 0 or np.min(np.abs(starts - rise - divider["pw_delay_s"])) > 1e-15]
    case.check(len(trace["div_rises"]) > 800 and not unmatched,
               f"a PW window opens pw_delay_s after each DIV rise "
               f"({len(trace['div_rises'])} rises, {len(unmatched)} without a window)")
    widths = [end - start for _, start, end in trace["pw_windows"]]
    case.check(widths and max(abs(value / width - 1) for value in widths) < 0.01,
               f"PW windows last five oscillator cycles "
               f"({min(widths, default=0) * 1e12:.1f} to {max(widths, default=0) * 1e12:.1f} ps)")


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def reset_test():
    from cocotb_tools.runner import get_runner

    folder = ROOT / "build" / "logic_reset"
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="ctrl_cosim",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), build_dir=folder, always=True,
                 log_file=folder / "build.log")
    with tempfile.TemporaryDirectory(dir=folder) as work:
        result = Path(work) / "reset.json"
        runner.test(test_module="logic_reset", hdl_toplevel="ctrl_cosim", hdl_toplevel_lang="verilog",
                    build_dir=folder, test_dir=work, log_file=Path(work) / "sim.log",
                    results_xml=str(Path(work) / "results.xml"),
                    extra_env={"BULVANE_RESET_RESULT": str(result),
                               "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)])})
        if not result.exists():
            raise RuntimeError("the reset test wrote no result")
        report = json.loads(result.read_text())
    if not report["before_reset"]:
        raise RuntimeError("the reset test saw no unknown output before reset, so it reads nothing")
    if report["samples"] < 600 or report["width"] != 55:
        raise RuntimeError(f"the reset test took {report['samples']} samples of {report['width']} bits")
    return report


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    settings = load_settings()
    traces = run_scenarios(scenarios(settings), rebuild=True)
    cases = evaluate(traces, settings)

    failures = 0
    for case in cases:
        verdict = "pass" if not case.failed else "MISS"
        print(f"case {case.name:<22} {verdict:<4} {case.checks:2d} checks  {'; '.join(case.figures)}")
        for text in case.failed:
            print(f"    failed: {text}")
        failures += len(case.failed)

    report = reset_test()
    if report["unknown"]:
        print(f"reset: unknown or floating output bits {report['unknown']}")
    cpu = sum(trace["cpu_seconds"]["total"] for trace in traces)
    print(f"reset: {report['samples']} samples of {report['width']} output bits after reset")
    print(f"scenarios: {sum(len(trace['locked']) for trace in traces)} cycles in {len(traces)}, "
          f"{cpu:.1f} s of CPU in the simulator")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {len(report['unknown'])}")


if __name__ == "__main__":
    main()
