#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_drift.py    Sweep of drifts across a fine boundary
# ------------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "benches"))

from logic import drift_scenario, load_settings  # noqa: E402
from logic_checks import (code_changes, excursion, first_high, first_low, lock_cycle,  # noqa: E402
                          longest_run)
from model.closed_loop import run_scenarios  # noqa: E402

STEPS     = [0.5, 0.82, 1.0, 1.23, 1.5]
WEIGHTS   = [0.25, 0.29, 0.32]
BOUNDARY  = {"thermometer": 63, "binary": 71}
SETTLE    = 1000      # cycles after the fast ramp before a static reading


def figures(trace, slow_from, static):
    """Lock, excursion, carries and longest run of one sweep point. After a
    loss the excursion is taken up to the loss."""
    locked = first_high(trace["locked"])
    held = locked is not None and lock_cycle(trace["locked"]) == locked
    start = slow_from + SETTLE if static else slow_from
    # the last phase is taken against an edge that the harness leaves unmoved
    end = len(trace["locked"]) - 1
    lost = None if locked is None or held else first_low(trace["locked"], locked)
    if lost is not None and lost > start:
        end = lost
    try:
        swing = excursion(trace["phase_error_s"], start, end) * 1e12
    except ValueError:
        swing = np.inf
    changes = code_changes(trace["fine"], slow_from)
    return {"held": held, "locked": locked, "lost": lost, "swing_ps": swing, "changes": changes,
            "run": longest_run(trace["early"], start, end)}


def main():
    parser = argparse.ArgumentParser(description="DIV excursion of slow drifts across a fine boundary")
    parser.add_argument("--boundary", choices=sorted(BOUNDARY), action="append")
    parser.add_argument("--steps", type=float, nargs="+", default=STEPS)
    parser.add_argument("--weights", type=float, nargs="+", default=WEIGHTS)
    parser.add_argument("--rate", type=float, default=None, help="slow ramp, fine steps a cycle")
    parser.add_argument("--cycles", type=int, default=None)
    parser.add_argument("--falling", action="store_true", help="ramp down across the step under the code")
    parser.add_argument("--seed", type=int, default=None, help="seed of the detector's noise")
    options = parser.parse_args()

    settings = load_settings()
    points = []
    for kind in options.boundary or sorted(BOUNDARY, reverse=True):
        for step in options.steps:
            for weight in options.weights:
                for static in (False, True):
                    scenario, _, slow_from = drift_scenario(
                        settings, f"{kind} {step} {weight} {'static' if static else 'drift'}",
                        step=step, weight=weight, boundary=BOUNDARY[kind],
                        slow_rate=0.0 if static else options.rate, cycles=options.cycles,
                        falling=options.falling)
                    if options.seed is not None:
                        scenario["detector"] = dict(scenario["detector"], seed=options.seed)
                    points.append((kind, step, weight, static, slow_from, scenario))

    began = time.process_time()
    traces = run_scenarios([point[-1] for point in points])
    cpu = sum(trace["cpu_seconds"]["total"] for trace in traces)

    print(f"{'boundary':<12} {'step':>5} {'weight':>6} {'4w':>5} {'run':<7} {'lock':<6} "
          f"{'DIV p-p (ps)':>12} {'carry':>6} {'lost':>6} {'longest':>7}")
    for (kind, step, weight, static, slow_from, _), trace in zip(points, traces):
        found = figures(trace, slow_from, static)
        carry = found["changes"][0][0] if found["changes"] else "-"
        print(f"{kind:<12} {step:5.2f} {weight:6.2f} {4 * weight:5.2f} {'static' if static else 'drift':<7} "
              f"{'held' if found['held'] else 'lost':<6} {found['swing_ps']:12.2f} {carry!s:>6} "
              f"{found['lost'] if found['lost'] is not None else '-'!s:>6} {found['run']:7d}")
    print(f"points = {len(points)}, {cpu:.1f} s of CPU in the simulator, "
          f"{time.process_time() - began:.1f} s in this process")


if __name__ == "__main__":
    main()
