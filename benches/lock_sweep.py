#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lock_sweep.py    Cold-start lock time of the logic over the corners
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

# The root goes first, because benches/model.py would hide the model package.
ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "benches"))

from logic_checks import STEPS, lock_steps  # noqa: E402
from model.closed_loop import build, run_scenarios  # noqa: E402

PERIOD_S  = 8e-9
TARGET_HZ = 4.0e9
SEED      = 31

# ------------------------------------------------------------------------------
# Plant ranges
# ------------------------------------------------------------------------------
# Each range spans the model's fits at tt, ss_hot and ff_cold with some room.
# Weights are given at 4 GHz and scale with the cube of the band frequency.

RANGES = {
    "band_step_hz":  (37e6, 47e6),
    "fine_step_hz":  (0.79e6, 1.10e6),
    "cell_hz":       (0.20e6, 0.30e6),
    "code_delay_s":  (0.22e-9, 0.25e-9),
    "code_lag_s":    (0.26e-9, 0.30e-9),
    "offset_s":      (-5e-12, 5e-12),
    "noise_s":       (0.15e-12, 0.40e-12),
    "gray_s":        (0.0, 0.3e-12),
    "landing_s":     (-0.5e-9, 0.5e-9),
    "start_error_s": (-4e-9, 4e-9),
    "pw_delay_s":    (0.1e-9, 0.3e-9),
    "lock_band":     (5, 12),
}
GAIN_LOW_SHARE = 0.25      # runs with the fine gain 30 % low
MIDWAY_SHARE   = 0.25      # runs with the target midway between two bands
CARRY_SPREAD   = 0.5       # steps at the 16-code carries within 0.5 to 1.5 mean steps

# One cell size a corner, and each kind of cell within a few per cent of it:
# the model's fits put the dither cell 0.4 to 6 % from the quarter cells and
# the units within 3 % of them. The pulsed unit only sets the final gain.
CELL_SPREAD = {"quarter": 0.03, "dither": 0.08, "prop": 0.08}
STEP_SPREAD    = 0.1       # other steps within 0.9 to 1.1 mean steps


def fine_table(random, mean_step):
    steps = mean_step * (1 + random.uniform(-STEP_SPREAD, STEP_SPREAD, 127))
    carries = np.arange(1, 128) % 16 == 0
    steps[carries] = mean_step * (1 + random.uniform(-CARRY_SPREAD, CARRY_SPREAD, carries.sum()))
    return np.concatenate([[0.0], np.cumsum(steps)])


def band_table(band_step, lock_band, mid_hz, tracking):
    """Bands whose 1/f^2 is linear in the code, with the band step at 4 GHz
    and lock_band reading mid_hz at the tracking offset (mid-range codes)."""
    slope = 2 * band_step / TARGET_HZ ** 3
    low = mid_hz
    for _ in range(8):
        low = mid_hz - (low / TARGET_HZ) ** 3 * tracking
    inverse = 1 / low ** 2 - slope * (np.arange(16) - lock_band)
    return 1 / np.sqrt(inverse)


def draw(random, index):
    """One cold start: its scenario and the values drawn for it."""
    value = {name: float(random.uniform(*span)) for name, span in RANGES.items() if name != "lock_band"}
    value["lock_band"] = int(random.integers(RANGES["lock_band"][0], RANGES["lock_band"][1] + 1))
    value["gain_low"] = bool(random.random() < GAIN_LOW_SHARE)
    value["midway"] = bool(random.random() < MIDWAY_SHARE)
    if value["gain_low"]:
        value["fine_step_hz"] *= 0.7
    # The cell size drawn above is not the one used. It is drawn again here,
    # as in the recorded runs, so that the fixed-seed plants stay the same,
    # and the record takes the size that the plant uses.
    cell = float(random.uniform(*RANGES["cell_hz"]))
    value["cell_hz"] = cell
    cells = {name: cell * (1 + float(random.uniform(-spread, spread))) for name, spread in CELL_SPREAD.items()}
    cells["pulse"] = float(random.uniform(*RANGES["cell_hz"]))

    # place the target within half a band step of the lock band's mid-range
    side = 1.0 if random.random() < 0.5 else -1.0
    share = side * random.uniform(0.48, 0.5) if value["midway"] else random.uniform(-0.5, 0.5)
    value["target_share"] = float(share)
    table = fine_table(random, value["fine_step_hz"])
    tracking = table[64] + 2 * cells["quarter"] + 4 * cells["prop"]
    bands = band_table(value["band_step_hz"], value["lock_band"],
                       TARGET_HZ - share * value["band_step_hz"], tracking)

    oscillator = {"band_hz": bands.tolist(), "fine_offset_hz": table.tolist(),
                  "quarter_hz": cells["quarter"], "dither_hz": cells["dither"],
                  "prop_hz": cells["prop"], "pulse_hz": cells["pulse"], "reference_hz": TARGET_HZ,
                  "code_delay_s": value["code_delay_s"], "code_lag_s": value["code_lag_s"]}
    scenario = {
        "name": f"cold_{index}",
        "oscillator": oscillator,
        "divider": {"landing_s": value["landing_s"], "pw_delay_s": value["pw_delay_s"],
                    "step_deviation_s": [0.0, 0.0, 0.0, 0.0]},
        "detector": {"offset_s": value["offset_s"], "gray_s": value["gray_s"],
                     "noise_s": value["noise_s"], "seed": 1000 + index},
        "start_error_s": value["start_error_s"],
        "monitor_phase": float(random.uniform(0, 4)),
        "preset": None,
    }
    return scenario, value


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_chunk(arguments):
    scenarios, parameters = arguments
    traces = run_scenarios(scenarios, parameters=parameters)
    found = []
    for trace in traces:
        steps, lock, losses, extra = lock_steps(trace)
        found.append({"name": trace["name"], "lock": lock, "steps": steps, "losses": losses,
                      "extra_windows": extra, "cpu": trace["cpu_seconds"]["total"]})
    return found


def histogram(lock_us, run_us, width=0.5):
    """Locks by bin of width microseconds from 0 up to the run's end, as
    (low edge, count) pairs of the bins that hold any."""
    lock_us = np.asarray(lock_us, dtype=float)
    if lock_us.ndim != 1 or not np.all(np.isfinite(lock_us)) or np.any((lock_us < 0) | (lock_us > run_us)):
        raise ValueError(f"histogram: lock times must lie within the run's {run_us} us")
    edges = np.arange(0.0, run_us + 2 * width, width)
    counts, edges = np.histogram(lock_us, bins=edges)
    return [(float(low), int(count)) for low, count in zip(edges, counts) if count]


def quantiles(values):
    values = np.asarray(values, dtype=float)
    return {name: float(np.quantile(values, share)) for name, share in
            (("min", 0.0), ("median", 0.5), ("p90", 0.9), ("p99", 0.99), ("max", 1.0))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=int, default=400)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=1500)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parameters", default="{}", help="module parameters of ctrl, as JSON")
    parser.add_argument("--out", default=str(ROOT / "build" / "lock_sweep.json"))
    parser.add_argument("--worst", type=int, default=10)
    options = parser.parse_args()
    parameters = json.loads(options.parameters)

    random = np.random.default_rng(options.seed)
    drawn = [draw(random, index) for index in range(options.runs)]
    scenarios = [dict(scenario, cycles=options.cycles) for scenario, _ in drawn]
    values = {scenario["name"]: value for scenario, value in drawn}

    build(parameters)
    chunks = [(scenarios[start::options.jobs], parameters) for start in range(options.jobs)]
    with ProcessPoolExecutor(options.jobs) as pool:
        results = [result for chunk in pool.map(run_chunk, chunks) for result in chunk]
    results.sort(key=lambda result: int(result["name"].split("_")[1]))

    unlocked = [result["name"] for result in results if result["lock"] is None]
    cycles = [result["lock"] if result["lock"] is not None else math.inf for result in results]
    finite = [cycle for cycle in cycles if math.isfinite(cycle)]
    summary = quantiles(finite) if finite else {}
    print(f"runs {len(results)}, seed {options.seed}, parameters {parameters or 'default'}")
    print(f"unlocked within {options.cycles} cycles: {len(unlocked)} {unlocked[:10]}")
    print("lock (us): " + ", ".join(f"{name} {value * PERIOD_S * 1e6:.2f}" for name, value in summary.items()))
    bins = histogram(np.asarray(finite) * PERIOD_S * 1e6, options.cycles * PERIOD_S * 1e6)
    print("histogram (us): " + ", ".join(f"{low:.1f}:{count}" for low, count in bins))
    means = {step: float(np.mean([result["steps"][step] for result in results])) for step in STEPS}
    print("mean cycles by step: " + ", ".join(f"{step} {value:.1f}" for step, value in means.items()))
    print(f"runs with a loss: {sum(1 for result in results if result['losses'])}, "
          f"with extra windows: {sum(1 for result in results if result['extra_windows'])}")

    order = sorted(results, key=lambda result: -(result["lock"] if result["lock"] is not None else 1e9))
    print("slowest:")
    for result in order[:options.worst]:
        value = values[result["name"]]
        print(f"  {result['name']:<9} lock {result['lock']} losses {result['losses']} "
              f"extra {result['extra_windows']}  " +
              " ".join(f"{step}={count}" for step, count in result["steps"].items() if count))
        print(f"            band {value['lock_band']} step {value['band_step_hz'] / 1e6:.1f} MHz "
              f"share {value['target_share']:+.3f} fine {value['fine_step_hz'] / 1e6:.3f} MHz "
              f"landing {value['landing_s'] * 1e12:+.0f} ps offset {value['offset_s'] * 1e12:+.2f} ps "
              f"lag {value['code_lag_s'] * 1e9:.3f} ns")

    cpu = sum(result["cpu"] for result in results)
    print(f"cpu in the simulator: {cpu:.1f} s for {len(results) * options.cycles} cycles")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(json.dumps({"parameters": parameters, "seed": options.seed,
                                             "results": results, "values": values}, indent=1))


if __name__ == "__main__":
    main()
