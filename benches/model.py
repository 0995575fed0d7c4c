#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    Block measurements, fit and runs of the loop model
# ------------------------------------------------------------------------------

import json
import math
import os
import sys

# The figures must not hang on the host. On a processor with AVX-512, NumPy
# dispatches its float64 math to other kernels and OpenBLAS takes other matrix
# kernels, whose last digits can differ from those of the AVX2 ones, and the
# noiseless runs of a bang-bang loop can carry such a difference into its
# decisions. Every host takes the AVX2 kernels, which this project's CI hosts
# seen so far all have, on one thread. Set before NumPy loads; the logic
# simulator, whose plant imports NumPy too, inherits them.
os.environ["NPY_DISABLE_CPU_FEATURES"] = "X86_V4 AVX512_ICL AVX512_SPR"
os.environ["OPENBLAS_CORETYPE"] = "Haswell"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[0] = ROOT
sys.path.insert(1, os.path.join(ROOT, "benches", "lib"))

import numpy as np  # noqa: E402

import model_decks as decks  # noqa: E402
import model_loop as loop  # noqa: E402
import model_measure as measure  # noqa: E402
from model import measures, noise  # noqa: E402
from model.closed_loop import run_scenarios  # noqa: E402


class Stages:
    """CPU seconds of each stage, ngspice and the logic simulator included."""

    def __init__(self):
        self.seconds = {}

    def __call__(self, name, work):
        started = decks.cpu_seconds()
        result = work()
        self.seconds[name] = decks.cpu_seconds() - started
        return result


def say(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def measure_blocks(corner):
    found = {}

    def survey():
        if "survey" in found:
            return
        found["survey"] = measure.survey_result(corner)
        band, fine = measure.place(found["survey"], loop.TARGETS[32])
        found["plan"] = measure.oscillator_plan(band, fine, loop.TARGETS[32],
                                                found["survey"].start_at(loop.TARGETS[32]))
        found["swing"] = found["survey"].swing_at(measure.DIVIDER_INPUT)

    def oscillator_deck():
        survey()
        return measure.oscillator_job(corner, found["plan"])[1]

    def calibration_deck():
        survey()
        return measure.calibration_job(corner, corner.coil_q, found["swing"])[1]

    def divider_deck():
        current = measure.calibrated_current(corner, corner.coil_q, found["swing"])
        return measure.divider_job(corner, current, found["swing"])[1]

    def noise_deck():
        found["oscillator"] = measure.oscillator_result(corner, found["plan"])
        plan = found["plan"]
        levels = measure.start_levels(plan.band, plan.fine)
        return measure.oscillator_noise_job(corner, levels, found["oscillator"].bias)[1]

    jobs = [(name, (lambda deck=deck: deck), []) for name, deck in measure.survey_jobs(corner)]
    surveys = [name for name, _, _ in jobs]
    jobs += [("oscillator", oscillator_deck, surveys),
             ("calibration", calibration_deck, surveys),
             ("divider", divider_deck, ["calibration"]),
             ("detector", lambda: measure.detector_job(corner)[1], [])]
    jobs += [(name, (lambda deck=deck: deck), []) for name, deck in measure.path_noise_jobs(corner)]
    jobs += [("osc_noise", noise_deck, ["oscillator"])]
    decks.run_jobs(corner, jobs)

    found["detector"] = measure.detector_result(corner)
    found["pattern"] = measure.divider_result(corner)
    oscillator = found["oscillator"]
    frequency, spectra = measure.oscillator_noise_result(corner, len(oscillator.bias))
    found["phase_noise"] = noise.phase_noise(
        oscillator.frequency, [point.phase for point in oscillator.bias], oscillator.sensitivity,
        oscillator.tail, frequency, spectra["tank"], spectra["tail"], oscillator.pushing)
    found["paths"] = measure.path_noise_result(corner, oscillator.slopes)
    found["detection"] = measure.detector_noise(found["paths"])
    return found


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def model_runs(model):
    dj_runs = loop.dj_scenarios(model)
    rj_runs, tones, stimulus = loop.rj_scenarios(model)
    lock_runs = loop.lock_scenarios(model)
    traces = run_scenarios(dj_runs + rj_runs + lock_runs)
    dj_traces = traces[:len(dj_runs)]
    rj_traces = traces[len(dj_runs):len(dj_runs) + len(rj_runs)]
    lock_traces = traces[len(dj_runs) + len(rj_runs):]

    try:
        spur = loop.spur_figure(model, dj_traces)
    except measures.MeasureError as error:
        spur = error
    results = {"dj": loop.dj_figures(model, dj_traces),
               "spur": spur,
               "rj": loop.rj_figures(model, rj_traces, tones, stimulus),
               "lock": loop.lock_figures(lock_traces),
               "tones": tones,
               "cpu": sum(trace["cpu_seconds"]["total"] for trace in traces)}
    return results


def record(corner, found, model, results):
    """What the phase-noise plot reads, in the run folder."""
    phase_noise = found["phase_noise"]
    grid = np.geomspace(1e4, 1e8, 81)
    rj, inside, outside, spectrum, gains, _ = results["rj"]
    frequency, density = spectrum
    carrier = loop.TARGETS[32]
    keep = frequency > 0
    data = {
        "corner": corner.name,
        "carrier_hz": carrier,
        "offset_hz": grid.tolist(),
        "oscillator_dbc": (10 * np.log10(phase_noise.density(grid))).tolist(),
        "oscillator_white_dbc": (10 * np.log10(phase_noise.white / (2 * (2 * math.pi * grid) ** 2))).tolist(),
        "oscillator_tank_dc_dbc": (10 * np.log10(np.maximum(
            np.interp(grid, phase_noise.frequency, phase_noise.parts["tank_dc"]), 1e-300)
            / (2 * (2 * math.pi * grid) ** 2))).tolist(),
        "oscillator_tail_dc_dbc": (10 * np.log10(np.maximum(
            np.interp(grid, phase_noise.frequency, phase_noise.parts["tail_dc"]), 1e-300)
            / (2 * (2 * math.pi * grid) ** 2))).tolist(),
        "loop_offset_hz": frequency[keep].tolist(),
        "loop_dbc": (10 * np.log10(density[keep] * (2 * math.pi * carrier) ** 2 / 2)).tolist(),
        "detector_rms_fs": model.detector["noise_s"] * 1e15,
        "reference_hz": loop.RATE,
        "transfer_hz": list(map(float, results["tones"])),
        "transfer_db": (20 * np.log10(np.abs(gains))).tolist(),
        "rj_rms_ps": rj * 1e12,
    }
    with open(corner.path("phase_noise.json"), "w") as handle:
        json.dump(data, handle, indent=1)


def main():
    corner = decks.Corner.from_environment()
    stages = Stages()
    found = stages("measure", lambda: measure_blocks(corner))
    model = stages("fit", lambda: loop.build(found["survey"], found["oscillator"], found["detector"],
                                                     found["pattern"], found["phase_noise"],
                                                     found["detection"]))
    results = stages("model", lambda: model_runs(model))

    # fitted parameters, from the schematic at this corner
    for name, value in model.figures.items():
        say(name, float(value) if isinstance(value, (float, np.floating)) else int(value))
    for index, deviation in enumerate(found["pattern"].deviation):
        say(f"f4_step{index}_ps", float(deviation) * 1e12)
    for offset, label in ((1e4, "10khz"), (1e5, "100khz"), (1e6, "1mhz")):
        say(f"phase_noise_{label}_dbc", float(10 * np.log10(found["phase_noise"].density(offset))))

    for state, step, dwell in found["oscillator"].fit.changes:
        print(f"# change to {state}: {step.step / 1e6:.4f} MHz, delay {step.delay * 1e12:.1f} ps, "
              f"lag {step.lag * 1e12:.1f} ps in a dwell of {dwell * 1e9:.1f} ns, "
              f"residual {step.residual_s * 1e15:.2f} fs")

    # model figures
    dj, dj_name, dj_found, dj_unlocked = results["dj"]
    rj, inside, outside, _, gains, rj_exits = results["rj"]
    (lock_name, lock_seconds), lock_times = results["lock"]
    unlocked = [name for name, value in lock_times.items() if math.isinf(value)]
    print(f"# worst dj: {dj_name}")
    for key, value in sorted(loop.dj_groups(dj_found).items()):
        print(f"# dj {key.replace('_', ' ')}: {value * 1e12:.3f} ps before the kicks")
    print(f"# slowest lock: {lock_name}")
    for name, cycle, reason in dj_unlocked + rj_exits:
        print(f"# left the final gear: {name} at cycle {cycle}, {reason}")
    for name in unlocked:
        print(f"# no lock within {loop.LOCK_CYCLES} cycles: {name}")
    print("# rj_rms_ps is an estimate from device noise: .noise at the bias points, the impulse")
    print("# sensitivity from charge kicks and the detector paths' noise, shaped by the RTL loop")
    say("dj_pp_ps", dj * 1e12)
    if isinstance(results["spur"], measures.MeasureError):
        print(f"# ref_spur_dbc not decided: {results['spur']}")
    else:
        print(f"# worst spur: {results['spur'][0]}")
        say("ref_spur_dbc", results["spur"][1])
    say("rj_rms_ps", rj * 1e12)
    say("rj_loop_rms_ps", inside * 1e12)
    say("rj_free_running_tail_ps", outside * 1e12)
    say("lock_time_us", (loop.LOCK_CYCLES * loop.PERIOD if unlocked else lock_seconds) * 1e6)
    say("dj_runs_out_of_gear", len(dj_unlocked))
    say("lock_runs_unlocked", len(unlocked))
    say("rj_runs_out_of_gear", len(rj_exits))
    if rj_exits:
        print(f"# bandwidth_mhz not decided: {', '.join(name for name, _, _ in rj_exits)} left the final gear")
    else:
        try:
            say("bandwidth_mhz", measures.bandwidth(results["tones"], gains) / 1e6)
        except measures.MeasureError as error:
            print(f"# bandwidth_mhz not decided: {error}")

    record(corner, found, model, results)
    for name in ("measure", "fit", "model"):
        say(f"cpu_{name}_s", stages.seconds[name], 4)
    for run in corner.runs:
        say(f"cpu_spice_{run.name}_s", run.seconds, 4)
    say("cpu_loop_runs_s", results["cpu"], 4)


if __name__ == "__main__":
    if sys.argv[1:] == ["loop"]:
        import model_transistor
        model_transistor.main(ROOT)
    elif sys.argv[1:]:
        raise SystemExit(f"model.py: the only argument is loop, not {' '.join(sys.argv[1:])}")
    else:
        main()
