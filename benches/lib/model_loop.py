# ------------------------------------------------------------------------------
# model_loop.py    Model of the loop at a corner, and its runs
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from model import divider, fit, measures, noise, spur
from model.oscillator import Codes, OscillatorParams

PERIOD = 8e-9
RATE = 1 / PERIOD
TARGETS = {32: 4.000e9, 31: 3.875e9}

# REF to the bridge outputs of the top cell: the logic's input inverter, the
# adc bridge (10 ps), the restore (1 ps), d_cosim (100 ps) and half of the
# dac bridge's 50 ps edge. The fitted delay runs from there to the tank.
LOGIC_DELAY = 20e-12 + 10e-12 + 1e-12 + 100e-12 + 25e-12


# ------------------------------------------------------------------------------
# Model from the block measurements
# ------------------------------------------------------------------------------

@dataclass
class Model:
    fields:      dict
    band:        int
    code:        int
    readings:    dict
    mean_step:   float
    divider:     dict
    detector:    dict
    wander:      float
    noise:       noise.PhaseNoise
    kicks:       list
    figures:     dict = field(default_factory=dict)

    def oscillator(self, modulus, fraction=0.5, step=None):
        """Fields for a run at a modulus with the target the given fraction
        of a step above its lock code; step, in mean steps, replaces the
        step at that code."""
        band, code = self.lock(modulus)
        table = fit.transplant(self.mean_step, self.readings, code) \
            if code != self.code else np.asarray(self.fields["fine_offset_hz"])
        if step is not None:
            table = fit.with_step(table, code, step * self.mean_step)
        fields = dict(self.fields, fine_offset_hz=list(table))
        return fit.place(fields, band, code, fraction, TARGETS[modulus])

    def lock(self, modulus):
        """Band whose fine range holds the target nearest mid-range, and the
        code below the target there."""
        params = OscillatorParams(**self.fields)
        best = None
        for band in range(16):
            low = params.frequency(Codes(coarse=band, fine=0, quarter=0, dither=0, prop=4))
            scale = (params.band_hz[band] / params.reference_hz) ** 3
            table = scale * params.fine_offset_hz
            offset = TARGETS[modulus] - low
            if not table[0] <= offset <= table[-1]:
                continue
            code = int(np.searchsorted(table, offset, side="right") - 1)
            if best is None or abs(code - 64) < abs(best[1] - 64):
                best = (band, min(max(code, 2), 125))
        if best is None:
            raise fit.FitError(f"no band holds {TARGETS[modulus] / 1e9:.3f} GHz")
        return best


def build(survey, oscillator, detector, pattern, phase_noise, detection):
    line = survey.table()
    plan = oscillator.plan
    frequency = oscillator.fit.frequency
    readings = oscillator.readings()
    mean_step = survey.fine_step_at(readings[plan.fine])
    table = fit.fine_table(mean_step, readings)
    cells = {name: oscillator.cell(name) for name in ("quarter", "dither", "unit", "pulsed")}
    delay = LOGIC_DELAY + oscillator.fit.delay["cell"]
    lag = oscillator.fit.lag["cell"]
    fields = fit.oscillator_fields(line, plan.band, readings[plan.fine], plan.fine, table, cells,
                                   delay, lag)

    kicks = [(response, oscillator.kicks[name] / readings[plan.fine])
             for name, response in (("ref_rise", 0.0), ("ref_fall", PERIOD / 2), ("div_fall", 3e-9))]
    model = Model(fields=fields, band=plan.band, code=plan.fine, readings=readings,
                  mean_step=mean_step,
                  divider={"landing_s": 0.0, "pw_delay_s": oscillator.fit.delay["pulse"],
                           "step_deviation_s": list(pattern.deviation)},
                  detector={"offset_s": detector["offset"], "gray_s": detector["gray"],
                            "polarity": detector["polarity"],
                            "noise_s": detection.white_s},
                  wander=detection.flicker, noise=phase_noise, kicks=kicks)

    steps = oscillator.local_steps()
    model.figures = {
        "band_step_mhz": (line[plan.band + 1] - line[plan.band]) / 1e6 if plan.band < 15 else
        (line[plan.band] - line[plan.band - 1]) / 1e6,
        "fine_step_mhz": mean_step / 1e6,
        "fine_step_lock_mhz": steps[plan.fine] / 1e6,
        "fine_step_local_min_mhz": min(steps.values()) / 1e6,
        "fine_step_local_max_mhz": max(steps.values()) / 1e6,
        "quarter_mhz": cells["quarter"] / 1e6,
        "dither_mhz": cells["dither"] / 1e6,
        "unit_mhz": cells["unit"] / 1e6,
        "pulsed_unit_mhz": cells["pulsed"] / 1e6,
        "code_delay_ns": delay * 1e9,
        "code_lag_ns": lag * 1e9,
        "fine_delay_ns": (LOGIC_DELAY + oscillator.fit.delay["fine"]) * 1e9,
        "fine_lag_ns": oscillator.fit.lag["fine"] * 1e9,
        "detector_polarity": detector["polarity"],
        "detector_offset_ps": detector["offset"] * 1e12,
        "detector_gray_ps": detector["gray"] * 1e12,
        "detector_hysteresis_ps": detector["hysteresis"] * 1e12,
        "detector_noise_fs": detection.white_s * 1e15,
        "f4_spread_ps": float(np.ptp(pattern.deviation)) * 1e12,
        "kick_ref_rise_fs": kicks[0][1] * 1e15,
        "kick_ref_fall_fs": kicks[1][1] * 1e15,
        "kick_div_fall_fs": kicks[2][1] * 1e15,
        "lock_band": plan.band,
        "lock_code": plan.fine,
        "fit_residual_fs": oscillator.fit.residual_s * 1e15,
        "fit_unsettled_changes": len(oscillator.fit.unsettled()),
        "pushing_mhz_per_ma": oscillator.pushing / 1e9,
        "tank_isf_rms_per_fc": oscillator.sensitivity.rms() * 1e-15,
        "tail_isf_rms_per_fc": oscillator.tail.rms() * 1e-15,
    }
    return model


# ------------------------------------------------------------------------------
# Scenarios
# ------------------------------------------------------------------------------
# A run in lock starts from the lock band and code in gear 2, which pulls in
# a start phase of tens of picoseconds before the final gear. N = 31 starts
# the same way through the swallow strap, since a write to S would restart
# the band search.

def scenario(model, name, modulus, cycles, oscillator, landing=0.0, detector=None, cold=False,
             divider=None):
    band, code = model.lock(modulus)
    entry = {"name": name, "cycles": int(cycles), "oscillator": oscillator,
             "divider": dict(model.divider, landing_s=landing, **(divider or {})),
             "detector": dict(model.detector, **(detector or {})),
             "start_error_s": landing, "monitor_phase": 1.3}
    if cold:
        entry["preset"] = None
    else:
        entry["preset"] = {"coarse": band, "fine": code, "gear": 2, "swallow": modulus - 28}
    return entry


def final_window(trace, length):
    """Last cycles of a trace, and whether they all run in the final gear."""
    gear = np.asarray(trace["gear"])
    if gear.size < length:
        raise measures.MeasureError(f"{trace['name']} holds fewer than {length} cycles")
    return slice(gear.size - length, gear.size), bool(np.all(gear[-length:] == 3))


# ------------------------------------------------------------------------------
# Exit from the final gear
# ------------------------------------------------------------------------------
# EARLY of trace cycle k reaches the logic at edge k + 2, and a loss shows as
# RESTART one edge after the window that ends it. The windows of a loss or a
# fall-back therefore end two cycles before the restart or the gear change.
# LOSS_WINDOW, LOSS_WINDOWS and LOSS_SUM must follow the lock detector's
# parameters in ctrl.

LOSS_WINDOW = 32
LOSS_WINDOWS = 3
LOSS_SUM = 24
EXIT_FIELDS = ("gear", "restart", "early", "fine")


def loss_windows(early, cycle, count):
    """Sign sums, late +1, of the count windows that end two cycles before
    the given cycle, oldest first."""
    end = cycle - 2
    if end - count * LOSS_WINDOW < 0:
        return []
    signs = np.where(np.asarray(early[end - count * LOSS_WINDOW:end]) > 0.5, -1, 1)
    return [int(total) for total in signs.reshape(count, LOSS_WINDOW).sum(axis=1)]


def window_run(sums):
    """Whether the last LOSS_WINDOWS sums all reach LOSS_SUM, and their signs."""
    last = sums[-LOSS_WINDOWS:]
    if len(last) < LOSS_WINDOWS or any(abs(total) < LOSS_SUM for total in last):
        return None
    return "one sign" if len({total > 0 for total in last}) == 1 else "both signs"


def gear_exit(trace, length):
    """None if the last length cycles all run in the final gear, else the
    cycle at which the trace left it (or first reached it) and the reason."""
    missing = [key for key in EXIT_FIELDS if key not in trace]
    if missing:
        raise measures.MeasureError(f"{trace.get('name', 'a trace')} lacks {', '.join(missing)}")
    gear, restart, early, fine = (np.asarray(trace[key]) for key in EXIT_FIELDS)
    if not gear.size == restart.size == early.size == fine.size:
        raise measures.MeasureError(f"{trace['name']} holds columns of unequal length")
    window, held = final_window(trace, length)
    if held:
        return None

    first = window.start + int(np.argmax(gear[window] != 3))
    exits = [cycle for cycle in range(1, first + 1) if gear[cycle - 1] == 3 and gear[cycle] != 3]
    if not exits:
        reached = np.nonzero(gear == 3)[0]
        if reached.size == 0:
            return int(first), "never reached the final gear"
        return int(reached[0]), f"reached the final gear only {int(reached[0]) - window.start} cycles into the record"

    cycle = exits[-1]
    rise = next((index for index in range(cycle, max(cycle - 3, 0), -1)
                 if restart[index] and not restart[index - 1]), None)
    sums = loss_windows(early, rise if rise is not None else cycle, LOSS_WINDOWS + 1)
    shown = ", ".join(f"{total:+d}" for total in sums)
    run = window_run(sums)
    if rise is None:
        if gear[cycle] == 2 and run:
            return cycle, f"fall-back to gear 2 by windows of {run} (last windows {shown})"
        return cycle, f"gear {int(gear[cycle])} without a restart"
    if run:
        return cycle, f"loss of lock by windows of {run} (last windows {shown})"
    if np.any(np.isin(fine[max(rise - 3, 0):rise], (0, 127))):
        return cycle, "loss of lock with the integral at an end"
    return cycle, f"loss of lock by the lock reading or a write (last windows {shown})"


# ------------------------------------------------------------------------------
# Deterministic jitter
# ------------------------------------------------------------------------------
# Noiseless runs at N = 32 and 31. Every fractional code is run with the
# measured fine table, the measured F4 pattern and the later start phase.
# Every other one runs again from the earlier start phase, with the step at
# the lock code set to 0.5 and to 1.5 mean steps (the bounds of the project
# row on the worst step of the tracking range), and at N = 31 with the worst
# F4 patterns that the spread bound allows, the widest DIV swing and the
# widest gap between DIV edges. The peak-to-peak is the
# output's time error over the last DJ_WINDOW cycles, plus the sawtooth of
# the kicks at the REF and DIV edges.

# Bound on the spread of the four F4 step periods at N = 31 with mismatch,
# the limit of the prescaler's project row prescaler_f4_spread. It must
# follow that row.
F4_SPREAD_BOUND = 15.0e-12

DJ_FRACTIONS = (1 / 16, 3 / 16, 5 / 16, 7 / 16, 9 / 16, 11 / 16, 13 / 16, 15 / 16)
DJ_HALF_FRACTIONS = DJ_FRACTIONS[0::2]
DJ_LANDINGS = {"late": 10e-12, "early": -10e-12}
DJ_STEPS = {"measured": None, "0.5": 0.5, "1.5": 1.5}
DJ_WINDOW = 1024
DJ_CYCLES = 1400


def dj_cases():
    """(modulus, step, fraction, landing, F4 pattern) of every dj run."""
    cases = []
    for modulus in (32, 31):
        for fraction in DJ_FRACTIONS:
            cases.append((modulus, "measured", fraction, "late", "measured"))
        for fraction in DJ_HALF_FRACTIONS:
            cases.append((modulus, "measured", fraction, "early", "measured"))
            for step in ("0.5", "1.5"):
                cases.append((modulus, step, fraction, "late", "measured"))
            if modulus == 31:
                cases.append((modulus, "measured", fraction, "late", "bound"))
                cases.append((modulus, "measured", fraction, "late", "split"))
    return cases


def dj_scenarios(model):
    runs = []
    patterns = {"measured": None,
                "bound": {"step_deviation_s": list(divider.worst_pattern(F4_SPREAD_BOUND))},
                "split": {"step_deviation_s": list(divider.split_pattern(F4_SPREAD_BOUND))}}
    for modulus, step, fraction, landing, pattern in dj_cases():
        oscillator = model.oscillator(modulus, fraction, DJ_STEPS[step])
        name = f"dj_n{modulus}_step{step}_f4{pattern}_{fraction:.4f}_{landing}"
        runs.append(scenario(model, name, modulus, DJ_CYCLES, oscillator, DJ_LANDINGS[landing],
                             detector={"noise_s": 0.0}, divider=patterns[pattern]))
    return runs


def dj_figures(model, traces):
    """Worst peak-to-peak with the kicks, its run, every run's figure and
    the runs that left the final gear within their window, each with its
    cycle and reason."""
    found, unlocked = {}, []
    for trace in traces:
        modulus = 31 if "_n31_" in trace["name"] else 32
        error = measures.time_error(trace["frequency_hz"], PERIOD, modulus)
        window, _ = final_window(trace, DJ_WINDOW)
        found[trace["name"]] = measures.peak_to_peak(error[window])
        left = gear_exit(trace, DJ_WINDOW)
        if left:
            unlocked.append((trace["name"],) + left)
    name, value = measures.worst(found)
    kick = sum(abs(shift) for _, shift in model.kicks)
    return value + kick, name, found, unlocked


def dj_groups(found):
    """Worst peak-to-peak of each kind of run: modulus, step at the lock
    code and F4 pattern."""
    groups = {}
    for name, value in found.items():
        parts = name.split("_")
        if len(parts) != 6 or parts[0] != "dj":
            raise measures.MeasureError(f"{name} is not the name of a dj run")
        key = "_".join(parts[1:4])
        groups[key] = max(groups.get(key, value), value)
    return groups


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------
# The code sequence of each noiseless run with the measured table that held
# the final gear drives the oscillator's excess phase with its weights,
# delay and lag, the PW windows from DIV's rises and the kicks on the tank.

def spur_figure(model, traces, points=64):
    found = {}
    params = None
    for trace in traces:
        if "_stepmeasured_f4measured_" not in trace["name"]:
            continue
        window, held = final_window(trace, DJ_WINDOW)
        if not held:
            continue
        params = params or OscillatorParams(**model.fields)
        codes = [Codes(*(int(trace[key][index]) for key in ("coarse", "fine", "quarter", "dither", "prop", "pulse")))
                 for index in range(window.start, window.stop)]
        modulus = 31 if "_n31_" in trace["name"] else 32
        width = 5 * PERIOD / modulus
        windows = measures.pulse_windows(trace["phase_error_s"][window], PERIOD,
                                         model.divider["pw_delay_s"], width)
        times, radians = spur.excess_phase(codes, params, PERIOD, windows=windows,
                                           kicks=model.kicks, points=points)
        found[trace["name"]] = spur.spur_dbc(times, radians, RATE)
    if not found:
        raise measures.MeasureError("no run with the measured table held the final gear")
    return measures.worst(found)


# ------------------------------------------------------------------------------
# Random jitter and jitter transfer
# ------------------------------------------------------------------------------
# One run at N = 32 with the device noise as seeded sequences: the
# oscillator's phase steps, the detector's white noise and the slow wander
# of its input paths. Its output time error is integrated from 10 kHz to
# half the reference rate, and the free-running oscillator adds the rest to
# 100 MHz. The same run with tones of REF phase modulation at the detector
# gives the jitter transfer, read from the difference of the two outputs.

RJ_WARMUP = 2048
RJ_RECORD = 2 ** 15
BW_RECORD = 2 ** 14
BW_TONES = (0.25e6, 0.5e6, 1e6, 1.5e6, 2e6, 3e6, 5e6, 8e6, 12e6)
BW_AMPLITUDE = 0.1e-12
SEED = 20250101


def noise_fields(model, cycles, seed):
    steps = noise.oscillator_steps(model.noise, cycles, RATE, seed)
    wander = noise.sequence(lambda f: model.wander / np.asarray(f), cycles, RATE, seed + 1)
    return steps, wander


def rj_scenarios(model):
    cycles = RJ_WARMUP + RJ_RECORD
    steps, wander = noise_fields(model, cycles, SEED)
    oscillator = dict(model.oscillator(32, 0.5), phase_steps=list(steps))
    quiet = scenario(model, "rj", 32, cycles, oscillator, detector={"offsets_s": list(wander), "seed": SEED + 2})
    frequencies = measures.tones(BW_TONES, PERIOD, BW_RECORD)
    stimulus = measures.modulation(frequencies, BW_AMPLITUDE, PERIOD, cycles)
    # the transfer run follows the noise run's sequences, so it stops once
    # its own record is in
    shorter = RJ_WARMUP + BW_RECORD
    modulated = scenario(model, "transfer", 32, shorter, oscillator,
                         detector={"offsets_s": list((wander + stimulus)[:shorter]), "seed": SEED + 2})
    return [quiet, modulated], frequencies, stimulus


def rj_figures(model, traces, frequencies, stimulus):
    quiet, modulated = traces
    record = slice(RJ_WARMUP, RJ_WARMUP + RJ_RECORD)
    exits = [(trace["name"],) + left for trace, length in ((quiet, RJ_RECORD), (modulated, BW_RECORD))
             if (left := gear_exit(trace, length))]
    error = measures.time_error(quiet["frequency_hz"], PERIOD, 32)[record]
    inside, spectrum = noise.integrated_jitter(error, RATE, 1e4, RATE / 2)
    outside = model.noise.jitter(RATE / 2, 1e8)
    rj = math.hypot(inside, outside)

    shifted = measures.time_error(modulated["frequency_hz"], PERIOD, 32)
    tail = slice(RJ_WARMUP, RJ_WARMUP + BW_RECORD)
    if shifted.size < tail.stop:
        raise measures.MeasureError("the transfer run is shorter than its record")
    gains = measures.transfer((shifted - measures.time_error(quiet["frequency_hz"], PERIOD, 32)[:shifted.size])[tail],
                              stimulus[tail], frequencies, PERIOD)
    return rj, inside, outside, spectrum, gains, exits


# ------------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------------
# Cold starts at N = 32 over fixed-seed start phases within the restart's
# +-0.5 ns and residual errors of the band table within half a band step.

LOCK_RUNS = 8
LOCK_CYCLES = 2000


def lock_scenarios(model):
    random = np.random.default_rng(SEED + 7)
    runs = []
    step = model.figures["band_step_mhz"] * 1e6
    for index in range(LOCK_RUNS):
        landing = random.uniform(-0.5e-9, 0.5e-9)
        shift = random.uniform(-0.5, 0.5) * step
        oscillator = dict(model.fields, band_hz=list(np.asarray(model.fields["band_hz"]) + shift))
        runs.append(scenario(model, f"lock_{index}_{landing * 1e12:+.0f}ps_{shift / 1e6:+.2f}MHz", 32,
                             LOCK_CYCLES, oscillator, landing, cold=True))
    return runs


def lock_figures(traces):
    times = {}
    for trace in traces:
        found = measures.lock_time(trace["locked"], PERIOD)
        times[trace["name"]] = found if found is not None else math.inf
    return measures.worst(times), times

