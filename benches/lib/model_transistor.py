# ------------------------------------------------------------------------------
# model_transistor.py    Transistor loop run and the model's repeat of it
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np

from model.closed_loop import run_scenarios
from model_decks import cpu_seconds

PERIOD = 8e-9
BAND_STEP = 40e6
CODE_DELAY = 0.2e-9
FIRST = 5
CYCLES = 10


class ResponseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Model error
# ------------------------------------------------------------------------------
# Both responses are DIV minus REF at REF edges 5 to 15: the step at edge 5,
# which the model is started on, and the ten cycles that answer it. The error
# is the largest difference over those ten cycles as a share of the step.

def response_error(transistor, model, cycles=CYCLES):
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or model.ndim != 1:
        raise ResponseError("each response must be one list of offsets")
    if transistor.size < cycles + 1 or model.size < cycles + 1:
        raise ResponseError(f"the responses hold {transistor.size} and {model.size} edges, "
                            f"not the step and {cycles} cycles")
    transistor, model = transistor[:cycles + 1], model[:cycles + 1]
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ResponseError("a response holds an offset that is not finite")
    step = transistor[0]
    if abs(step) < 1e-12:
        raise ResponseError(f"the step of {step * 1e12:.3f} ps is too small to scale an error")
    difference = np.abs(model[1:] - transistor[1:])
    worst = int(np.argmax(difference))
    return 100.0 * difference[worst] / abs(step), worst + FIRST + 1


# ------------------------------------------------------------------------------
# Files of the loop bench
# ------------------------------------------------------------------------------

def read_fit(path):
    """name value lines of fit.txt, with the fixture's fine readings
    (table_CODE, Hz) gathered into a dict of code to frequency."""
    values, table = {}, {}
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ResponseError(f"cannot read {path}: {error}") from None
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise ResponseError(f"{path} line {number} is not a name and a value")
        name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise ResponseError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ResponseError(f"{path} line {number}: {name} is not finite")
        if name.startswith("table_"):
            table[int(name[6:])] = value
        else:
            values[name] = value
    needed = {"band", "fine", "gear", "swallow", "quarter_hz", "unit_hz", "lag_s", "detector_offset_s",
              "run_hz"}
    missing = needed - set(values)
    if missing or len(table) < 2:
        raise ResponseError(f"{path} lacks {sorted(missing) or 'the fine readings'}")
    values["table"] = dict(sorted(table.items()))
    return values


def read_response(path):
    """Edge numbers, offsets in seconds and fine codes of response.txt."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ResponseError(f"cannot read {path}: {error}") from None
    if header != ["edge", "offset_ps", "fine"]:
        raise ResponseError(f"{path} has no header edge offset_ps fine")
    try:
        edges = [int(row[0]) for row in rows]
        offsets = [float(row[1]) * 1e-12 for row in rows]
        codes = [int(row[2]) for row in rows]
    except (ValueError, IndexError):
        raise ResponseError(f"{path} holds a row that is not an edge, an offset and a code") from None
    if any(len(row) != 3 for row in rows):
        raise ResponseError(f"{path} holds a row of other than three fields")
    if not edges or edges != list(range(edges[0], edges[0] + len(edges))):
        raise ResponseError(f"{path} does not hold consecutive edges")
    return edges, offsets, codes


# ------------------------------------------------------------------------------
# Model of the same start
# ------------------------------------------------------------------------------

def fine_offsets(table):
    """Frequency of every fine code against code 0: the readings, carried on
    by their mean slope outside them."""
    codes = np.array(list(table), dtype=float)
    values = np.array(list(table.values()), dtype=float)
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    if slope <= 0:
        raise ResponseError("the fine readings do not rise with the code")
    every = np.arange(128, dtype=float)
    frequency = np.interp(every, codes, values)
    frequency = np.where(every < codes[0], values[0] + slope * (every - codes[0]), frequency)
    frequency = np.where(every > codes[-1], values[-1] + slope * (every - codes[-1]), frequency)
    return frequency - frequency[0], frequency[0]


def scenario(fit, landing, steps=(), cycles=FIRST + CYCLES + 2):
    """The logic and plant from the transistor run's start: preset band and
    fine code in gear 1, one reset edge, the counters landing as on
    transistors, and REF moved from edge 5 on by steps. The fixture gives
    the steps around the start code, and the run its frequency there."""
    offsets, _ = fine_offsets(fit["table"])
    band = int(fit["band"])
    base = fit["run_hz"] - offsets[int(fit["fine"])]
    # the readings hold two quarter cells and four units
    bottom = base - 2 * fit["quarter_hz"] - 4 * fit["unit_hz"]
    bands = [bottom + BAND_STEP * (index - band) for index in range(16)]
    oscillator = {"band_hz": bands, "fine_offset_hz": offsets.tolist(),
                  "quarter_hz": fit["quarter_hz"], "dither_hz": fit["quarter_hz"],
                  "prop_hz": fit["unit_hz"], "pulse_hz": fit["unit_hz"],
                  "reference_hz": bottom, "code_delay_s": CODE_DELAY,
                  "code_lag_s": max(0.0, fit["lag_s"])}
    return {"name": "transistor_start", "cycles": cycles, "reset_cycles": 1,
            "oscillator": oscillator, "divider": {"landing_s": landing},
            "detector": {"offset_s": fit["detector_offset_s"]},
            "preset": {"coarse": band, "fine": int(fit["fine"]), "gear": int(fit["gear"]),
                       "swallow": int(fit["swallow"])},
            "ref_steps": [{"cycle": FIRST - 1, "step_s": step} for step in steps]}


# Edge e of the transistor run is edge e - 1 of the harness, which counts
# from the first edge after reset, and trace entry k holds DIV minus REF at
# harness edge k + 1, so at transistor edge k + 2.
def model_offsets(trace, first, count):
    offsets = np.asarray(trace["phase_error_s"], dtype=float)[first - 2:first - 2 + count]
    if offsets.size != count:
        raise ResponseError(f"the model ran {offsets.size} of the {count} edges from edge {first}")
    return offsets


def model_codes(trace, first, count):
    return np.asarray(trace["fine"], dtype=int)[first - 1:first - 1 + count]


def repeat(fit, edges, offsets):
    """Model offsets at edges 5 to 15 for the transistor run's landing at
    edge 4 and its offset at edge 5, and the model's fine codes after them."""
    offset = dict(zip(edges, offsets))
    if 4 not in offset or FIRST + CYCLES not in offset:
        raise ResponseError(f"the transistor response does not cover edges 4 to {FIRST + CYCLES}")
    landing = offset[4]
    first = run_scenarios([scenario(fit, landing)])[0]
    landed, start = model_offsets(first, FIRST - 1, 2)
    if not abs(landed - landing) < 1e-12:
        raise ResponseError(f"the model's DIV landed {landed * 1e12:.2f} ps from REF edge 4, "
                            f"the transistors' {landing * 1e12:.2f} ps")
    if not math.isfinite(start):
        raise ResponseError("the model's DIV has not landed by edge 5")
    trace = run_scenarios([scenario(fit, landing, [start - offset[FIRST]])])[0]
    return model_offsets(trace, FIRST, CYCLES + 1), model_codes(trace, FIRST, CYCLES + 1)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(root):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("model.py loop: SIGNOFF_DIR is not set, so this is not a signoff run")
    started = cpu_seconds()
    status = subprocess.call(["tclsh", os.path.join(root, "benches", "loop.tcl")], cwd=folder)
    sys.stdout.flush()
    if status != 0:
        raise SystemExit(f"model.py loop: the loop runner exited with {status}")
    runner = cpu_seconds() - started

    started = cpu_seconds()
    fit = read_fit(os.path.join(folder, "fit.txt"))
    edges, offsets, codes = read_response(os.path.join(folder, "response.txt"))
    model, model_fine = repeat(fit, edges, offsets)
    transistor = np.array([offsets[edges.index(edge)] for edge in range(FIRST, FIRST + CYCLES + 1)])
    error, worst_edge = response_error(transistor, model)

    with open(os.path.join(folder, "step_response.txt"), "w") as handle:
        handle.write("edge transistor_ps model_ps transistor_fine model_fine\n")
        for index, edge in enumerate(range(FIRST, FIRST + CYCLES + 1)):
            code = codes[edges.index(edge)]
            handle.write(f"{edge} {transistor[index] * 1e12:.3f} {model[index] * 1e12:.3f} "
                         f"{code} {int(model_fine[index])}\n")
            print(f"# edge {edge}: transistor {transistor[index] * 1e12:+.2f} ps, "
                  f"model {model[index] * 1e12:+.2f} ps, fine {code} and {int(model_fine[index])}")
    print(f"step_ps = {transistor[0] * 1e12:.3f}")
    print(f"model_worst_edge = {worst_edge}")
    print(f"model_error_pct = {error:.2f}")
    print(f"cpu_runner_s = {runner:.1f}")
    print(f"cpu_model_s = {cpu_seconds() - started:.1f}", flush=True)
