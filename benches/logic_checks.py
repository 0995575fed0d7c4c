# ------------------------------------------------------------------------------
# logic_checks.py    Measurements of the logic bench on traces
# ------------------------------------------------------------------------------

import numpy as np


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def flags(values, name="flag"):
    """A trace column of 0 and 1 as booleans. Anything else is refused."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: expected a non-empty column")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: holds values other than 0 and 1")
    return array == 1


def _span(length, start, end):
    end = length if end is None else end
    if not 0 <= start <= end <= length:
        raise ValueError(f"span {start} to {end} is outside a trace of {length} cycles")
    return start, end


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

def lock_cycle(locked, start=0, end=None):
    """First cycle at or after start from which locked holds up to end
    (exclusive), or None."""
    high = flags(locked, "locked")
    start, end = _span(len(high), start, end)
    if end == start or not high[end - 1]:
        return None
    low = np.nonzero(~high[start:end])[0]
    return start if low.size == 0 else start + int(low[-1]) + 1


def first_low(values, start=0, end=None):
    """First cycle at or after start where the flag is low, or None."""
    high = flags(values)
    start, end = _span(len(high), start, end)
    low = np.nonzero(~high[start:end])[0]
    return None if low.size == 0 else start + int(low[0])


def first_high(values, start=0, end=None):
    """First cycle at or after start where the flag is high, or None."""
    high = flags(values)
    start, end = _span(len(high), start, end)
    found = np.nonzero(high[start:end])[0]
    return None if found.size == 0 else start + int(found[0])


# ------------------------------------------------------------------------------
# Codes and states
# ------------------------------------------------------------------------------

def held(trace, names, start, end=None):
    """Names of the columns that change anywhere within start to end."""
    moved = []
    for name in names:
        column = np.asarray(trace[name], dtype=float)
        first, last = _span(len(column), start, end)
        if last - first < 2:
            raise ValueError(f"{name}: a hold needs at least two cycles")
        if np.any(column[first:last] != column[first]):
            moved.append(name)
    return moved


def entries(values, level, start=0, end=None):
    """Cycles at which a column steps onto level from another value."""
    column = np.asarray(values, dtype=float)
    if column.ndim != 1 or not np.all(np.isfinite(column)):
        raise ValueError("entries: expected a finite column")
    start, end = _span(len(column), start, end)
    found = []
    for cycle in range(max(start, 1), end):
        if column[cycle] == level and column[cycle - 1] != level:
            found.append(cycle)
    return found


def mean_frequency(trace, start, end=None):
    frequency = np.asarray(trace["frequency_hz"], dtype=float)
    start, end = _span(len(frequency), start, end)
    if end <= start or not np.all(np.isfinite(frequency[start:end])):
        raise ValueError("mean_frequency: no finite frequency in the span")
    return float(np.mean(frequency[start:end]))


# ------------------------------------------------------------------------------
# Drift across a fine boundary
# ------------------------------------------------------------------------------

def excursion(phase, start, end=None):
    """Peak-to-peak of DIV against REF over start to end, in the unit given.
    A span with a held DIV (nan) or no sample is refused."""
    values = np.asarray(phase, dtype=float)
    if values.ndim != 1:
        raise ValueError("excursion: expected a column")
    start, end = _span(len(values), start, end)
    span = values[start:end]
    if span.size == 0 or not np.all(np.isfinite(span)):
        raise ValueError(f"excursion: no finite phase over cycles {start} to {end}")
    return float(span.max() - span.min())


def code_changes(values, start=0, end=None):
    """(cycle, old, new) for each change of a code column within the span."""
    column = np.asarray(values, dtype=float)
    if column.ndim != 1 or not np.all(np.isfinite(column)) or np.any(column != np.round(column)):
        raise ValueError("code_changes: expected a column of whole codes")
    start, end = _span(len(column), start, end)
    return [(cycle, int(column[cycle - 1]), int(column[cycle]))
            for cycle in range(max(start, 1), end) if column[cycle] != column[cycle - 1]]


def longest_run(early, start=0, end=None):
    """Most decisions of one sign in a row within the span."""
    decisions = flags(early, "early")
    start, end = _span(len(decisions), start, end)
    best = run = 0
    for cycle in range(start, end):
        run = run + 1 if cycle > start and decisions[cycle] == decisions[cycle - 1] else 1
        best = max(best, run)
    return best


# ------------------------------------------------------------------------------
# Monitor
# ------------------------------------------------------------------------------

def monitor_windows(trace):
    """Each reading of the monitor: CLR low from its release to the reading.

    Returns (first cycle with CLR low, first cycle with CLR high again, ripple
    edges that the plant counted in between, reading of the logic in the
    cycle CLR rises). A window still open at the end of the trace is left
    out."""
    clear = flags(trace["mon_clr"], "mon_clr")
    edges = np.asarray(trace["monitor_edges"], dtype=float)
    reading = np.asarray(trace["reading"], dtype=float)
    if not (len(edges) == len(reading) == len(clear)):
        raise ValueError("monitor_windows: columns of unequal length")
    windows = []
    opened = None
    for cycle, high in enumerate(clear):
        if not high and opened is None:
            opened = cycle
        elif high and opened is not None:
            windows.append((opened, cycle, int(edges[opened:cycle].sum()), int(reading[cycle])))
            opened = None
    return windows


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def unknown_bits(text):
    """Positions (from the left) of x, z, u, w or - in a binary string."""
    if not isinstance(text, str) or text == "":
        raise ValueError("unknown_bits: expected a binary string")
    bad = [index for index, bit in enumerate(text.lower()) if bit not in "01"]
    strange = [index for index in bad if text[index].lower() not in "xzuw-"]
    if strange:
        raise ValueError(f"unknown_bits: {text!r} is not a logic value")
    return bad


# ------------------------------------------------------------------------------
# Cold start by step
# ------------------------------------------------------------------------------

STEPS = ["bias", "trials", "preset", "restart", "gear0", "gear1", "gear2", "windows", "recovery"]


def lock_steps(trace, trial_longest=48, window=32):
    """Cycles of a cold start spent in each step before lock.

    trials run from the search's start to the release of its first reading
    longer than trial_longest cycles, preset from there to the end of the
    search (the readings and any band move), windows are the final gear's
    cycles, and recovery holds everything from the first loss on. Returns
    the steps, the lock cycle (None when the trace never locks, and then the
    steps run to its end), the losses and the final gear's windows beyond
    the first four that lock needs."""
    state = np.asarray(trace["state"], dtype=float)
    gear = np.asarray(trace["gear"], dtype=float)
    locked = flags(trace["locked"], "locked")
    if not (state.ndim == gear.ndim == 1 and state.size == gear.size == locked.size):
        raise ValueError("lock_steps: state, gear and locked must be columns of one length")
    if not np.all(np.isin(state, (0, 1, 2, 3, 4))) or not np.all(np.isin(gear, (0, 1, 2, 3))):
        raise ValueError("lock_steps: unknown state or gear")

    found = np.nonzero(locked)[0]
    lock = int(found[0]) if found.size else None
    end = state.size if lock is None else lock

    long_reads = [opened for opened, closed, _, _ in monitor_windows(trace)
                  if closed - opened > trial_longest and state[opened] == 1]
    preset_from = long_reads[0] if long_reads else end

    losses = [cycle for cycle in range(1, end) if state[cycle - 1] == 3 and state[cycle] != 3]
    recovery_from = losses[0] if losses else end

    steps = dict.fromkeys(STEPS, 0)
    for cycle in range(end):
        here = state[cycle]
        if cycle >= recovery_from:
            steps["recovery"] += 1
        elif here == 0:
            steps["bias"] += 1
        elif here == 1:
            steps["trials" if cycle < preset_from else "preset"] += 1
        elif here == 2:
            steps["restart"] += 1
        elif here == 3:
            steps["windows" if gear[cycle] == 3 else f"gear{int(gear[cycle])}"] += 1
        else:
            steps["recovery"] += 1
    extra = max(0, steps["windows"] // window - 4)
    return steps, lock, len(losses), extra
