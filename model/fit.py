# ------------------------------------------------------------------------------
# fit.py    Model parameters fitted from block benches
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tables and edges
# ------------------------------------------------------------------------------

def read_table(path, scale="time"):
    """Columns of an ngspice wrdata table written with wr_vecnames and
    wr_singlescale, keyed by lower-case name."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if len(header) < 2 or header[0].lower() != scale:
        raise FitError(f"{path} has no wrdata header with a {scale} column")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise FitError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise FitError(f"{path} holds a field that is not a number") from None
    if values.shape[0] < 2:
        raise FitError(f"{path} holds fewer than two time points")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{path} holds a value that is not finite")
    return {name.lower(): values[:, index] for index, name in enumerate(header)}


def crossings(time, value, level=0.0, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise FitError(f"edge must be rise, fall or both, not {edge}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise FitError("time and value must be columns of one length")
    above = value > 0
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    index = {"rise": rises, "fall": falls, "both": np.union1d(rises, falls)}[edge]
    left, right = value[index], value[index + 1]
    return time[index] - left * (time[index + 1] - time[index]) / (right - left)


@dataclass
class PhaseTrack:
    times:   np.ndarray
    phases:  np.ndarray
    falling: np.ndarray


def phase_track(time, value, start=0.0):
    """Phase in cycles at each zero crossing of a differential oscillator
    voltage from start on: half a cycle a crossing, falling crossings
    flagged so that a fit can take their offset."""
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    times = np.concatenate([rises, falls])
    falling = np.concatenate([np.zeros(rises.size, bool), np.ones(falls.size, bool)])
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    keep = times >= start
    times, falling = times[keep], falling[keep]
    if times.size < 8:
        raise FitError("fewer than eight crossings of the oscillator")
    if np.any(falling[1:] == falling[:-1]):
        raise FitError("the oscillator crossings do not alternate")
    spacing = np.diff(times)
    if spacing.max() > 1.5 * np.median(spacing):
        raise FitError("the oscillator skips a crossing")
    phases = 0.5 * np.arange(times.size)
    return PhaseTrack(times, phases, falling)


# ------------------------------------------------------------------------------
# Oscillator states from one transient
# ------------------------------------------------------------------------------
# A schedule holds the states of the codes in one run, each from the time
# its codes cross mid-supply at the buffer inputs. A change of group g
# moves the frequency after a delay d_g with a lag tau_g:
#   r(t) = 1 - exp(-(t - t_k - d_g) / tau_g)   for t > t_k + d_g
# The phase in cycles is fitted as
#   phi(t) = phi0 + sum_s f_s w_s(t) + D tau_D (1 - exp(-(t - t0) / tau_D))
#            + sum_j c_j u(t - t_j) + b [falling crossing]
# where w_s integrates the time the frequency spends in state s, D is the
# settling of the banks after start-up, and c_j are phase steps at the
# charge kicks t_j. The steps of a set of kicks are tied to a few
# coefficients through its basis (a Fourier series in the kick's phase for
# a sensitivity), so that they cannot follow the phase between crossings.
# The f_s, D, the coefficients and b are linear, the delays, lags and
# tau_D are found around them (variable projection).

@dataclass
class Segment:
    start: float
    state: str
    group: str = ""
    lag:   str = ""
    split: bool = False

    @property
    def lag_group(self):
        return self.lag or self.group


@dataclass
class KickSet:
    times: np.ndarray
    basis: np.ndarray

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.basis = np.asarray(self.basis, dtype=float)
        if self.basis.ndim != 2 or self.basis.shape[0] != self.times.size:
            raise FitError("a kick set needs one basis row for each kick")

    @classmethod
    def single(cls, times):
        return cls(times, np.eye(len(times)))


def fourier_basis(phases, orders):
    phases = np.asarray(phases, dtype=float)
    columns = [np.ones_like(phases)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * phases), np.sin(order * phases)]
    return np.column_stack(columns)


@dataclass
class StateFit:
    frequency:   dict
    delay:       dict
    lag:         dict
    kicks:       list
    drift_hz:    float
    drift_tau:   float
    falling:     float
    residual_s:  float
    samples:     int
    changes:     list = field(default_factory=list)

    def unsettled(self, share=1 / 3):
        """Changes whose lag exceeds the given share of their dwell, whose
        step the dwell cannot decide."""
        return [state for state, step, dwell in self.changes if step.lag > share * dwell]


def _ramp(times, start, delay, lag):
    span = np.clip(times - start - delay, 0.0, None)
    return span - lag * -np.expm1(-span / lag)


def _state_columns(times, segments, delays, lags):
    names = list(dict.fromkeys(segment.state for segment in segments))
    columns = np.zeros((times.size, len(names)))
    origin = segments[0].start
    columns[:, names.index(segments[0].state)] += times - origin
    for before, after in zip(segments[:-1], segments[1:]):
        ramp = _ramp(times, after.start, delays[after.group], lags[after.lag_group])
        columns[:, names.index(after.state)] += ramp
        columns[:, names.index(before.state)] -= ramp
    return names, columns


def fit_states(track, segments, kicks=(), drift=1, nominal=4e9,
               lag_bounds=(2e-12, 20e-9), delay_bounds=(0.0, 1e-9)):
    if len(segments) < 1:
        raise FitError("the schedule is empty")
    starts = [segment.start for segment in segments]
    if any(later <= earlier for earlier, later in zip(starts[:-1], starts[1:])):
        raise FitError("the schedule is not in time order")
    for segment in segments[1:]:
        if not segment.group:
            raise FitError(f"the change to state {segment.state} names no group")
    times = track.times[track.times >= segments[0].start]
    phases = track.phases[track.times >= segments[0].start]
    falling = track.falling[track.times >= segments[0].start].astype(float)
    for kick_set in kicks:
        if np.any(kick_set.times <= times[0]) or np.any(kick_set.times >= times[-1]):
            raise FitError("a kick lies outside the crossings read")

    groups = list(dict.fromkeys(segment.group for segment in segments[1:]))
    lag_groups = list(dict.fromkeys(segment.lag_group for segment in segments[1:]))
    origin = segments[0].start
    target = phases - nominal * (times - origin)

    # the state weights add up to the time elapsed, so the unknowns are
    # the offsets of the state frequencies from the nominal one
    def solve(parameters):
        delays = dict(zip(groups, parameters[:len(groups)]))
        lags = dict(zip(lag_groups, parameters[len(groups):len(groups) + len(lag_groups)]))
        names, columns = _state_columns(times, segments, delays, lags)
        extra = [np.ones_like(times), falling]
        for tau in parameters[len(parameters) - drift:] if drift else []:
            extra.append(tau * -np.expm1(-(times - origin) / tau))
        for kick_set in kicks:
            steps = (times[:, None] > kick_set.times[None, :]).astype(float)
            extra.append(steps @ kick_set.basis)
        matrix = np.column_stack([columns] + [np.reshape(column, (times.size, -1)) for column in extra])
        scale = np.maximum(np.abs(matrix).max(axis=0), 1e-30)
        solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
        solution = solution / scale
        return names, delays, lags, solution, matrix @ solution - target

    start = [50e-12] * len(groups) + [300e-12] * len(lag_groups)
    lower = [delay_bounds[0]] * len(groups) + [lag_bounds[0]] * len(lag_groups)
    upper = [delay_bounds[1]] * len(groups) + [lag_bounds[1]] * len(lag_groups)
    for order in range(drift):
        start.append(2e-9 * 4 ** order)
        lower.append(0.1e-9)
        upper.append(100e-9)
    # the search runs in nanoseconds, where its steps are well scaled
    start = np.clip(start, lower, upper) * 1e9
    if start.size:
        result = least_squares(lambda p: solve(p * 1e-9)[4], start,
                               bounds=(np.array(lower) * 1e9, np.array(upper) * 1e9),
                               xtol=1e-12, ftol=1e-15, gtol=1e-15, diff_step=1e-6)
        if result.status <= 0:
            raise FitError(f"the state fit did not converge: {result.message}")
        parameters = result.x * 1e-9
    else:
        parameters = start

    names, delays, lags, solution, residual = solve(parameters)
    count = len(names)
    frequency = {name: nominal + value for name, value in zip(names, solution[:count])}
    extra = solution[count:]
    drift_hz = float(np.sum(extra[2:2 + drift]))
    kick_values, position = [], 2 + drift
    for kick_set in kicks:
        width = kick_set.basis.shape[1]
        kick_values.append(np.array(extra[position:position + width]))
        position += width
    mean = np.mean(list(frequency.values()))
    return StateFit(frequency=frequency, delay=delays, lag=lags, kicks=kick_values,
                    drift_hz=drift_hz, drift_tau=float(parameters[-1]) if drift else 0.0,
                    falling=float(extra[1]), residual_s=float(np.sqrt(np.mean(residual ** 2)) / mean),
                    samples=int(times.size))


# ------------------------------------------------------------------------------
# Oscillator states, one change at a time
# ------------------------------------------------------------------------------
# Each change of state is fitted on its own window: the end of the dwell
# before it and its own dwell. Within the window
#   phi(t) = a + f (t - t_k) + c (t - t_k)^2 + D R(t - t_k) + b [falling]
# where R is the ramp of a step that starts d after t_k and lags by tau,
# and c takes up what is left of the start-up settling. A change of the
# segmented fine bank that turns some cells on and others off (a carry
# swaps a thermometer cell for the whole binary part) is split into two
# ramps, D1 R1 + D2 R2, with their own delays and lags, because a cell's
# pull-up is faster than its pull-down and the two halves leave a glitch.
# Its step is D1 + D2. A change that does not follow the model spoils its
# own step only. The state frequencies are
# chained from the first, and each group's delay and lag is the median of
# its changes.

@dataclass
class StepFit:
    step:       float
    before:     float
    delay:      float
    lag:        float
    residual_s: float
    parts:      list = field(default_factory=list)


def fit_step(track, start, event, stop, nominal=4e9, earlier=(), lag_bounds=(2e-12, 20e-9),
             delay_bounds=(0.0, 1e-9), split=False):
    """earlier holds (time, step, delay, lag) of changes already fitted,
    whose settling is taken out of the window, with a second (step,
    delay, lag) for a split change."""
    keep = (track.times >= start) & (track.times < stop)
    times, phases = track.times[keep], track.phases[keep]
    falling = track.falling[keep].astype(float)
    if np.count_nonzero(times < event) < 4 or np.count_nonzero(times > event) < 8:
        raise FitError(f"too few crossings around the change at {event * 1e9:.3f} ns")
    span = times - event
    target = phases - nominal * span
    for time, *parts in earlier:
        for size, delay, lag in zip(parts[0::3], parts[1::3], parts[2::3]):
            target = target - size * _ramp(times, time, delay, lag)
    ramps = 2 if split else 1

    def solve(parameters):
        columns = [np.ones_like(span), span, span ** 2, falling]
        for index in range(ramps):
            delay, lag = parameters[2 * index:2 * index + 2] * 1e-9
            columns.append(_ramp(times, event, delay, lag))
        matrix = np.column_stack(columns)
        scale = np.abs(matrix).max(axis=0)
        scale[scale == 0] = 1.0
        # two ramps that come close to each other are nearly one column, so
        # small singular values are cut to keep their sizes bounded
        solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=1e-9 if split else None)
        solution = solution / scale
        return solution, matrix @ solution - target

    # the residual has local minima in the delays, so the search starts
    # from a few delays and keeps the best
    lower = np.tile(np.array([delay_bounds[0], lag_bounds[0]]) * 1e9, ramps)
    upper = np.tile(np.array([delay_bounds[1], lag_bounds[1]]) * 1e9, ramps)
    guesses = ([0.05, 0.3], [0.25, 0.1], [0.45, 0.05])
    if split:
        edges = ([0.05, 0.03], [0.12, 0.05], [0.25, 0.1], [0.4, 0.2])
        guesses = [first + second for first in edges for second in edges if first != second]
    result = None
    for guess in guesses:
        trial = least_squares(lambda p: solve(p)[1], np.clip(guess, lower, upper), bounds=(lower, upper),
                              xtol=1e-12, ftol=1e-15, gtol=1e-15, diff_step=1e-6)
        if trial.status >= 0 and np.isfinite(trial.cost) and (result is None or trial.cost < result.cost):
            result = trial
    if result is None:
        raise FitError("the step fit failed from every start")
    solution, residual = solve(result.x)
    parts = [(float(solution[4 + index]), float(result.x[2 * index] * 1e-9), float(result.x[2 * index + 1] * 1e-9))
             for index in range(ramps)]
    # The larger part gives the delay. The lag is that of one ramp which
    # leaves the same share of the step unsettled at the end of the dwell,
    # which for a single ramp is its own lag.
    main = max(parts, key=lambda part: abs(part[0]))
    size = sum(part[0] for part in parts)
    after = stop - event - main[1]
    left = abs(sum(part[0] * math.exp(-max(stop - event - part[1], 0.0) / part[2]) for part in parts))
    if len(parts) == 1:
        lag = main[2]
    elif left == 0 or size == 0 or left >= abs(size) or after <= 0:
        lag = lag_bounds[1] if left else lag_bounds[0]
    else:
        lag = after / math.log(abs(size) / left)
    return StepFit(step=float(size), before=float(nominal + solution[1]), delay=main[1], lag=float(lag),
                   residual_s=float(np.sqrt(np.mean(residual ** 2)) / nominal), parts=parts)


def fit_changes(track, segments, end, baseline=1.5e-9, nominal=4e9, guard=0.1e-9, split_guard=0.5e-9,
                max_delay=0.3e-9):
    """A StateFit from one fit a change; end closes the last dwell. The
    window of a change starts guard after the change before it, or
    split_guard after a split change, whose glitch no ramp follows
    exactly."""
    if len(segments) < 2:
        raise FitError("the schedule holds no change")
    starts = [segment.start for segment in segments] + [end]
    if any(later <= earlier for earlier, later in zip(starts[:-1], starts[1:])):
        raise FitError("the schedule is not in time order")
    steps, earlier = [], []
    for index in range(1, len(segments)):
        if not segments[index].group:
            raise FitError(f"the change to state {segments[index].state} names no group")
        after = split_guard if segments[index - 1].split else guard
        if index == 1:
            after = 0.0
        before = max(starts[index - 1] + after, starts[index] - baseline)
        if before >= starts[index]:
            raise FitError(f"the dwell before the change to state {segments[index].state} is shorter than its guard")
        # A lag longer than the dwell cannot be told from drift. A delay of
        # more than max_delay would let the ramp leave the window and the
        # quadratic baseline take the step.
        dwell = starts[index + 1] - starts[index]
        step = fit_step(track, before, starts[index], starts[index + 1], nominal, earlier,
                        lag_bounds=(2e-12, dwell), delay_bounds=(0.0, min(0.5 * dwell, max_delay)),
                        split=segments[index].split)
        steps.append(step)
        earlier.append((starts[index],) + tuple(value for part in step.parts for value in part))

    frequency = {segments[0].state: steps[0].before}
    for segment, step in zip(segments[1:], steps):
        if segment.state in frequency:
            raise FitError(f"state {segment.state} is visited twice")
        frequency[segment.state] = frequency[list(frequency)[-1]] + step.step
    delays, lags = {}, {}
    for segment, step in zip(segments[1:], steps):
        delays.setdefault(segment.group, []).append(step.delay)
        lags.setdefault(segment.lag_group, []).append(step.lag)
    return StateFit(frequency=frequency,
                    delay={group: float(np.median(values)) for group, values in delays.items()},
                    lag={group: float(np.median(values)) for group, values in lags.items()},
                    kicks=[], drift_hz=0.0, drift_tau=0.0, falling=0.0,
                    residual_s=max(step.residual_s for step in steps), samples=0,
                    changes=[(segment.state, step, later - segment.start) for segment, step, later
                             in zip(segments[1:], steps, starts[2:])])


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------
# A fixed capacitance step in an LC tank makes 1/f^2 linear in the band
# code, so two or more readings give every band.

def band_table(readings, bands=16):
    codes = np.array([code for code, _ in readings], dtype=float)
    frequencies = np.array([frequency for _, frequency in readings], dtype=float)
    if codes.size < 2 or np.unique(codes).size < 2:
        raise FitError("the band line needs readings in two bands")
    if np.any(frequencies <= 0):
        raise FitError("a band reading is not a positive frequency")
    slope, intercept = np.polyfit(codes, frequencies ** -2.0, 1)
    if slope >= 0:
        raise FitError("the frequency does not rise with the band code")
    table = (intercept + slope * np.arange(bands)) ** -0.5
    if not np.all(np.isfinite(table)):
        raise FitError("the band line leaves the range of real frequencies")
    return table


# ------------------------------------------------------------------------------
# Fine bank
# ------------------------------------------------------------------------------
# The table of the 128 fine codes is the mean step everywhere but between
# the codes read around the lock code, where the read frequencies are kept.

def fine_table(mean_step, readings, codes=128):
    if mean_step <= 0:
        raise FitError("the mean fine step must be positive")
    table = mean_step * np.arange(codes, dtype=float)
    read = sorted(readings.items())
    if not read:
        return table
    known = [code for code, _ in read]
    if known != list(range(known[0], known[0] + len(known))):
        raise FitError("the fine codes read must be consecutive")
    if known[0] < 0 or known[-1] >= codes:
        raise FitError("a fine code read is out of range")
    base = read[0][1] - table[known[0]]
    table[known[0]:known[-1] + 1] = [frequency - base for _, frequency in read]
    table[known[-1] + 1:] += table[known[-1]] - mean_step * known[-1]
    return table


def with_step(table, code, size):
    """The fine table with the step from code to code + 1 set to size,
    every code above moved with it."""
    if not 0 <= code < table.size - 1:
        raise FitError(f"no step above fine code {code}")
    changed = np.array(table, dtype=float)
    changed[code + 1:] += size - (table[code + 1] - table[code])
    return changed


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
# A decision is the DIV offset (DIV after REF at the pins) and the EARLY
# that it gave. Each change of EARLY in a slide lies midway between its
# two cycles. The threshold of a slide is the mean of its changes and its
# gray zone their spread; the offset is the mean of the thresholds of a
# slide later and one earlier, and their difference is the hysteresis.

def flips(decisions):
    found = []
    for (offset_before, early_before), (offset, early) in zip(decisions[:-1], decisions[1:]):
        if early not in (0, 1) or early_before not in (0, 1):
            raise FitError("a decision is neither 0 nor 1")
        if early != early_before:
            found.append(0.5 * (offset + offset_before))
    if not found:
        raise FitError("the slide never changes EARLY")
    return found


def detector_figures(later, earlier, span=2e-12):
    later_flips, earlier_flips = flips(later), flips(earlier)
    for name, found in (("later", later_flips), ("earlier", earlier_flips)):
        if max(found) - min(found) > span:
            raise FitError(f"the {name} slide changes EARLY over {1e12 * (max(found) - min(found)):.2f} ps")
    rising = [early for _, early in later]
    if rising[0] != 1 or rising[-1] != 0:
        raise FitError("the later slide does not go from early to late")
    falling = [early for _, early in earlier]
    if falling[0] != 0 or falling[-1] != 1:
        raise FitError("the earlier slide does not go from late to early")
    up, down = np.mean(later_flips), np.mean(earlier_flips)
    gray = max(max(later_flips) - min(later_flips), max(earlier_flips) - min(earlier_flips))
    return {"offset": 0.5 * (up + down), "hysteresis": up - down, "gray": gray}


# ------------------------------------------------------------------------------
# F4 edge pattern
# ------------------------------------------------------------------------------
# An F4 period that holds a phase step lasts five input periods. Counted
# from the first step after the restart, the steps take the four phase
# steps in turn. DIV takes one F4 edge a period, so what reaches it is the
# deviation of each whole DIV period from N input periods: a period whose
# swallow steps start at step j holds every step but j + swallow (mod 4),
# and the deviations summing to zero, it deviates by minus that one. The
# step deviations are solved from the DIV periods, so that an F4 edge
# moved within the period counts only where DIV sees it.

@dataclass
class F4Pattern:
    deviation:    np.ndarray
    samples:      np.ndarray
    direct:       np.ndarray
    plain_spread: float


def f4_pattern(f4_rises, input_rises, start, swallow=3, program=7):
    if swallow not in (1, 2, 3):
        raise FitError("the pattern is read with one to three steps a period")
    f4_rises = np.asarray(f4_rises, dtype=float)
    input_rises = np.asarray(input_rises, dtype=float)
    f4_rises = f4_rises[f4_rises >= start]
    if f4_rises.size < 3 or input_rises.size < 10:
        raise FitError("too few F4 or input edges")

    lengths, deviations = [], []
    for left, right in zip(f4_rises[:-1], f4_rises[1:]):
        inside = input_rises[(input_rises >= left - 0.5e-9) & (input_rises <= right + 0.5e-9)]
        if inside.size < 3:
            raise FitError("the input edges do not cover an F4 period")
        period = np.mean(np.diff(inside))
        cycles = (right - left) / period
        whole = int(round(cycles))
        if whole not in (4, 5) or abs(cycles - whole) > 0.25:
            raise FitError(f"an F4 period holds {cycles:.2f} input periods")
        lengths.append(whole)
        deviations.append(right - left - whole * period)

    steps = np.cumsum([0] + [int(length == 5) for length in lengths])
    direct_sum, direct_count, plain = np.zeros(4), np.zeros(4, int), []
    for index, (length, deviation) in enumerate(zip(lengths, deviations)):
        if length == 5:
            direct_sum[steps[index] % 4] += deviation
            direct_count[steps[index] % 4] += 1
        else:
            plain.append(deviation)

    # whole DIV periods: the swallow steps and then the plain periods
    pattern = [5] * swallow + [4] * (program - swallow)
    totals, missing = [], []
    index = 0
    while index + program <= len(lengths):
        if lengths[index:index + program] == pattern and (index == 0 or lengths[index - 1] == 4):
            totals.append(sum(deviations[index:index + program]))
            missing.append((steps[index] + swallow) % 4)
            index += program
        else:
            index += 1
    if len(totals) < 4 or len(set(missing)) < 4:
        raise FitError(f"{len(totals)} whole DIV periods do not show every phase step")
    sums, counts = np.zeros(4), np.zeros(4, int)
    for total, step in zip(totals, missing):
        sums[step] += total
        counts[step] += 1
    means = sums / counts
    return F4Pattern(deviation=np.mean(means) - means, samples=counts,
                     direct=direct_sum / np.maximum(direct_count, 1),
                     plain_spread=(max(plain) - min(plain)) if plain else 0.0)


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------
# Each kick of charge q at phase x moves the phase by Gamma(x) q / q_max.
# The sensitivity h(x) = Gamma(x) / q_max in rad/C is kept as a Fourier
# series in x, x = 0 at a rising crossing of LP - LN.

@dataclass
class Sensitivity:
    cosine: np.ndarray
    sine:   np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.cosine[0])
        for order in range(1, self.cosine.size):
            value = value + self.cosine[order] * np.cos(order * phase) + self.sine[order] * np.sin(order * phase)
        return value

    def rms(self):
        return math.sqrt(self.cosine[0] ** 2 + 0.5 * np.sum(self.cosine[1:] ** 2 + self.sine[1:] ** 2))


def kick_phases(kick_times, rises):
    rises = np.asarray(rises, dtype=float)
    phases = []
    for time in kick_times:
        index = np.searchsorted(rises, time) - 1
        if index < 0 or index + 1 >= rises.size:
            raise FitError("a kick lies outside the rising crossings")
        left, right = rises[index], rises[index + 1]
        phases.append(2 * math.pi * (time - left) / (right - left))
    return np.array(phases)


def kick_basis(phases, orders=5):
    """Basis of a set of kicks that covers the cycle, for fit_states."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    if phases.size < 2 * orders + 2:
        raise FitError(f"{phases.size} kicks cannot fit {orders} harmonics")
    ordered = np.sort(phases)
    gaps = np.diff(np.concatenate([ordered, ordered[:1] + 2 * math.pi]))
    if gaps.max() > 2 * math.pi / (orders + 1):
        raise FitError("the kicks leave a gap in the cycle")
    return fourier_basis(phases, orders)


def sensitivity(coefficients, charge):
    """Sensitivity in rad/C from the Fourier coefficients, in cycles, of
    the phase steps that kicks of the given charge made."""
    coefficients = 2 * math.pi * np.asarray(coefficients, dtype=float) / charge
    if coefficients.size < 3 or coefficients.size % 2 != 1:
        raise FitError("a sensitivity needs a constant and pairs of harmonics")
    cosine = np.concatenate([[coefficients[0]], coefficients[1::2]])
    sine = np.concatenate([[0.0], coefficients[2::2]])
    return Sensitivity(cosine=cosine, sine=sine)


# ------------------------------------------------------------------------------
# Oscillator of the model
# ------------------------------------------------------------------------------
# The band line gives each band at the survey's codes (fine code 64, two
# quarter cells, four units). Its offset is set by the oscillator run, whose
# start state (code, two quarter cells, four units) fixes the band read
# there. Weights are those read at that band, which is the reference.

SURVEY_CODES = {"fine": 64, "quarter": 2, "prop": 4}
START_CODES = {"quarter": 2, "prop": 4}


def oscillator_fields(line, band, start_hz, code, table, cells, delay, lag):
    line = np.asarray(line, dtype=float)
    table = np.asarray(table, dtype=float)
    if line.shape != (16,) or table.shape != (128,):
        raise FitError("the band line needs 16 bands and the fine table 128 codes")
    for name in ("quarter", "dither", "unit", "pulsed"):
        if not cells.get(name, 0) > 0:
            raise FitError(f"the {name} cell does not raise the frequency")
    quarter, unit = cells["quarter"], cells["unit"]
    survey = table[SURVEY_CODES["fine"]] + SURVEY_CODES["quarter"] * quarter + SURVEY_CODES["prop"] * unit
    reference = start_hz - table[code] - START_CODES["quarter"] * quarter - START_CODES["prop"] * unit

    # the line, moved to meet the start state, read at the survey's codes:
    #   x_b + (x_b / reference)^3 survey = line_b + (reference + survey - line_B)
    shifted = line + (reference + survey - line[band])
    bands = shifted - survey
    for _ in range(8):
        bands = shifted - (bands / reference) ** 3 * survey
    return {"band_hz": bands.tolist(), "fine_offset_hz": table.tolist(),
            "quarter_hz": float(quarter), "dither_hz": float(cells["dither"]),
            "prop_hz": float(unit), "pulse_hz": float(cells["pulsed"]),
            "reference_hz": float(reference), "code_delay_s": float(delay),
            "code_lag_s": float(lag)}


def transplant(mean_step, readings, code):
    """A fine table of mean steps with the steps read around one code moved
    to another code."""
    known = sorted(readings)
    centre = known[len(known) // 2]
    moved = {code + (read - centre): readings[read] for read in known}
    if min(moved) < 0 or max(moved) > 127:
        raise FitError(f"the steps read cannot be moved to fine code {code}")
    return fine_table(mean_step, moved)


def place(fields, band, code, fraction, target, prop=4):
    """The fields with every band moved so that target lies the given
    fraction of the step above fine code, with the quarter and dither
    cells off and prop units on."""
    if not 0 <= fraction < 1:
        raise FitError("the fraction of a step lies in [0, 1)")
    bands = np.asarray(fields["band_hz"], dtype=float)
    table = np.asarray(fields["fine_offset_hz"], dtype=float)
    if not 0 <= code < 127:
        raise FitError(f"no step above fine code {code}")
    tracking = table[code] + fraction * (table[code + 1] - table[code]) + prop * fields["prop_hz"]

    # the weights scale with the band, so the band is found by iteration
    here = bands[band]
    for _ in range(6):
        here = target - (here / fields["reference_hz"]) ** 3 * tracking
    placed = dict(fields)
    placed["band_hz"] = (bands + (here - bands[band])).tolist()
    return placed
