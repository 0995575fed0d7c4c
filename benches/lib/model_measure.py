# ------------------------------------------------------------------------------
# model_measure.py    Block measurements of the model bench
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from model import fit
from model_decks import (SURVEY_KICK, TAIL, BenchError, code_levels, detector_group, fixture_instance,
                         next_start, oscillator_deck, pulse_train, pwl)

REFERENCE_PERIOD = 8e-9


# ------------------------------------------------------------------------------
# Survey of two bands
# ------------------------------------------------------------------------------
# Two bands at fine code 64, and the upper one stepped on to fine code 32 in
# the same run for the mean fine step. Each reading starts 1.5 ns into the
# run, or 0.6 ns after a code change, where the new bank has settled. The
# survey only places the oscillator run's codes and gives the band line, so
# it runs at a 4 ps step and each reading is corrected for the trapezoidal
# rule's slowing of the tank.

SURVEY = {4: ((64, 0.0),), 12: ((64, 0.0), (32, 2.6e-9))}
SURVEY_STOP = {4: 2.6e-9, 12: 4.2e-9}
SURVEY_FROM = 1.5e-9
SURVEY_SETTLE = 0.6e-9
SURVEY_STEP = 4e-12
SURVEY_BAND = 12


def start_levels(band, fine):
    return code_levels(band, fine, quarter=2, dither=0, prop=4, pulse=0, window=0)


def survey_name(band):
    return f"survey_{band}"


def trapezoid_corrected(frequency, step):
    """Frequency of a lossless tank read from a run at a fixed trapezoidal
    step, which turns each step by 2 atan(w h / 2) instead of w h."""
    if not 0 < math.pi * frequency * step < math.pi / 2:
        raise BenchError("the survey step is too long for the tank's frequency")
    return math.tan(math.pi * frequency * step) / (math.pi * step)


def survey_jobs(corner):
    jobs = []
    for band, codes in SURVEY.items():
        schedule = [(time, start_levels(band, fine)) for fine, time in codes]
        deck = oscillator_deck(corner, f"Oscillator survey, band {band}", schedule, SURVEY_STOP[band],
                               f"{survey_name(band)}.txt", saved=f"v(lp) v(ln) v({TAIL})", step=SURVEY_STEP)
        jobs.append((survey_name(band), deck))
    return jobs


@dataclass
class Survey:
    readings:  list
    swings:    dict
    fine_step: float
    starts:    dict

    def table(self):
        return fit.band_table(self.readings)

    def between(self, values, frequency):
        """A value of each band read, linear in frequency between them."""
        bands = sorted(self.readings, key=lambda reading: reading[1])
        frequencies = [frequency_read for _, frequency_read in bands]
        ends = [values[band] for band, _ in bands]
        slope = (ends[-1] - ends[0]) / (frequencies[-1] - frequencies[0])
        return ends[0] + slope * (frequency - frequencies[0])

    def fine_step_at(self, frequency):
        """Mean fine step of a band at a frequency, since a step of
        capacitance moves the frequency as its cube."""
        return self.fine_step * (frequency / dict(self.readings)[SURVEY_BAND]) ** 3

    def swing_at(self, frequency):
        """Swing a side at a frequency."""
        return self.between(self.swings, frequency)

    def start_at(self, frequency):
        """Tail start and kick of a run at a frequency."""
        tails = {band: start[0] for band, start in self.starts.items()}
        kicks = {band: start[1] for band, start in self.starts.items()}
        return self.between(tails, frequency), self.between(kicks, frequency)


def survey_result(corner):
    found, swings, starts = {}, {}, {}
    for band, codes in SURVEY.items():
        table = fit.read_table(corner.path(f"{survey_name(band)}.txt"))
        time, plus, minus = table["time"], table["v(lp)"], table["v(ln)"]
        rises = fit.crossings(time, plus - minus, 0.0, "rise")
        ends = [switch for _, switch in codes[1:]] + [SURVEY_STOP[band]]
        for (fine, switch), end in zip(codes, ends):
            begin = SURVEY_FROM if switch == 0 else switch + SURVEY_SETTLE
            inside = rises[(rises >= begin) & (rises <= end)]
            if inside.size < 4:
                raise BenchError(f"the survey of band {band}, fine code {fine} holds fewer than four periods")
            read = (inside.size - 1) / (inside[-1] - inside[0])
            found[band, fine] = trapezoid_corrected(read, SURVEY_STEP)
            if fine == 64:
                window = plus[(time >= begin) & (time <= end)]
                swings[band] = 0.5 * (window.max() - window.min())
                starts[band] = next_start(table, SURVEY_KICK, begin, end)
    (fine, _), (other, _) = SURVEY[SURVEY_BAND]
    step = (found[SURVEY_BAND, fine] - found[SURVEY_BAND, other]) / (fine - other)
    if step <= 0:
        raise BenchError("the fine bank does not raise the frequency")
    readings = [(band, frequency) for (band, fine), frequency in found.items() if fine == 64]
    return Survey(readings, swings, step, starts)


def place(survey, target):
    """Band and fine code expected to hold the target."""
    table = survey.table()
    band = int(np.argmin(np.abs(table - target)))
    step = survey.fine_step_at(table[band])
    fine = int(round(64 + (target - table[band]) / step))
    return band, min(max(fine, 4), 123)


# ------------------------------------------------------------------------------
# Oscillator run
# ------------------------------------------------------------------------------
# One transient of the loaded fixture at the band and fine code that hold
# the target. After the start-up the fine code climbs from code - 2 to
# code + 2 one step a dwell, which gives the four local steps around the
# code. Then a quarter-step cell, the dither cell, a proportional unit and
# the pulsed unit (P0 held high, PW rising) turn on in turn, and a small
# current step into the tail node gives the oscillator's pushing, which
# turns the tail's slow noise into frequency. With the codes held, small
# charge kicks across LP and LN and into the tail node, taken in turn and
# spread over the phases of the cycle, give the impulse sensitivities of
# the tank and of the tail. Last, REF and DIV step the detector on the
# same supplies for its kickback.
#
# Each kick also moves the swing, and the swing moves the frequency for
# about a nanosecond after it. The kicks are kept to 0.5 fC, so that this
# part stays within the fit's residual.

ISF_KICKS = 12
ISF_STRIDE = 5
ISF_CURRENT = 0.05e-3
ISF_WIDTH = 8e-12
ISF_EDGE = 2e-12
ISF_CHARGE = ISF_CURRENT * (ISF_WIDTH + ISF_EDGE)
BIAS_POINTS = 8
KICK_LEAD = 0.2e-9

# Start-up before the first change, and the dwell of each group. The bank
# settles within 0.3 ns of a code edge, but the core's bias drifts for a few
# nanoseconds after the start kick and after the tail step, which the
# quadratic baseline of each fit takes up.
# The run's fixed step. Its readings are corrected for the trapezoidal
# rule as the survey's are.
RUN_STEP = 2e-12

SETTLE = 2.5e-9
DWELLS = {"fine": 1.0e-9, "last": 1.5e-9, "cell": 1.5e-9, "pulse": 1.5e-9, "tail": 1.5e-9}
DETECTOR_SPACING = 0.5e-9
PUSH_CURRENT = 40e-6
FINE_STATES = {-2: "start", -1: "fine-1", 0: "fine0", 1: "fine+1", 2: "fine+2"}


@dataclass
class OscillatorPlan:
    band:       int
    fine:       int
    push:       float
    schedule:   list
    segments:   list
    isf_times:  list
    tail_times: list
    detector:   dict
    stop:       float
    bias_state: str
    start:      tuple = None


def both_ways(before, after):
    """Whether a change turns some fine cells on and others off."""
    ports = [port for port in before if port[0] in "TF"]
    return (any(after[port] > before[port] for port in ports)
            and any(after[port] < before[port] for port in ports))


def oscillator_plan(band, fine, frequency, start=None, dwells=DWELLS, settle=SETTLE):
    if not 2 <= fine <= 125:
        raise BenchError(f"fine code {fine} leaves no room for the local steps")
    codes = dict(coarse=band, fine=fine - 2, quarter=2, dither=0, prop=4, pulse=1, window=0)
    # the fine code climbs through the lock code one step at a time, and
    # its last step is held longer, so that the first cell's fit starts
    # after any carry glitch. The quarter, dither and proportional cells
    # are one design and share their lag, and the pulsed unit adds the
    # delay of its gate.
    changes = [("fine-1", "fine", "", {"fine": fine - 1}), ("fine0", "fine", "", {"fine": fine}),
               ("fine+1", "fine", "", {"fine": fine + 1}), ("fine+2", "last", "fine", {"fine": fine + 2}),
               ("quarter", "cell", "", {"quarter": 3}), ("dither", "cell", "", {"dither": 1}),
               ("unit", "cell", "", {"prop": 5}), ("pulsed", "pulse", "cell", {"window": 1}),
               ("pushed", "tail", "", {})]

    schedule = [(0.0, code_levels(**codes))]
    segments = [fit.Segment(0.0, "start")]
    time = settle
    for name, group, lag, change in changes:
        codes.update(change)
        before, after = schedule[-1][1], code_levels(**codes)
        schedule.append((time, after))
        segments.append(fit.Segment(time, name, "fine" if group == "last" else group, lag,
                                    split=both_ways(before, after)))
        time += dwells[group]

    # One kick a period, its phase stepped on by ISF_STRIDE twelfths of a
    # cycle each time, so that a slow drift of the phase does not line up
    # with a harmonic of the sensitivity. The tail kicks follow the tank
    # kicks as a set of their own, because a tail kick close behind each
    # tank kick could not be told from it.
    period = 1.0 / frequency
    first = time + KICK_LEAD
    offsets = [(ISF_STRIDE * index) % ISF_KICKS / ISF_KICKS for index in range(ISF_KICKS)]
    isf_times = [first + (index + offset) * period for index, offset in enumerate(offsets)]
    second = first + (ISF_KICKS + 1) * period
    tail_times = [second + (index + offset) * period for index, offset in enumerate(offsets)]
    time = second + (ISF_KICKS + 1) * period + 0.3e-9

    detector = {"rise": time, "ref_fall": time + DETECTOR_SPACING, "div_fall": time + 2 * DETECTOR_SPACING}
    push = [segment.start for segment in segments if segment.state == "pushed"][0]
    return OscillatorPlan(band=band, fine=fine, push=push, schedule=schedule, segments=segments,
                          isf_times=isf_times, tail_times=tail_times, detector=detector,
                          stop=time + 3 * DETECTOR_SPACING, bias_state="pulsed", start=start)


def oscillator_job(corner, plan, name="oscillator"):
    vdd = corner.vdd
    edge = 50e-12
    ref = pwl([(0, 0), (plan.detector["rise"] - edge / 2, 0), (plan.detector["rise"] + edge / 2, vdd),
               (plan.detector["ref_fall"] - edge / 2, vdd), (plan.detector["ref_fall"] + edge / 2, 0)])
    lag = DETECTOR_LAG
    div = pwl([(0, 0), (plan.detector["rise"] + lag - 15e-12, 0), (plan.detector["rise"] + lag + 15e-12, vdd),
               (plan.detector["div_fall"] - 15e-12, vdd), (plan.detector["div_fall"] + 15e-12, 0)])
    extra = "\n".join([
        pulse_train("iisf", "lp", "ln", plan.isf_times, ISF_CURRENT, ISF_WIDTH, ISF_EDGE),
        pulse_train("itail", "0", TAIL, plan.tail_times, ISF_CURRENT, ISF_WIDTH, ISF_EDGE),
        f"ipush 0 {TAIL} {pwl([(0, 0), (plan.push - 25e-12, 0), (plan.push + 25e-12, PUSH_CURRENT)])}",
        detector_group(ref, div)])
    deck = oscillator_deck(corner, f"Oscillator states, kicks and kickback, band {plan.band}",
                           plan.schedule, plan.stop, f"{name}.txt", extra=extra, start=plan.start, step=RUN_STEP,
                           saved=f"v(lp) v(ln) v({TAIL}) " + " ".join(f"v({node})" for node in SLOPE_NODES))
    return (name, deck)


@dataclass
class Oscillator:
    plan:        OscillatorPlan
    fit:         fit.StateFit
    kicks:       dict
    sensitivity: fit.Sensitivity
    tail:        fit.Sensitivity
    pushing:     float
    bias:        list
    slopes:      dict
    swing:       float
    frequency:   float

    def readings(self):
        """Frequency of each fine code read, from code - 2 to code + 2."""
        return {self.plan.fine + offset: self.fit.frequency[state] for offset, state in FINE_STATES.items()}

    def local_steps(self):
        """Fine steps from code - 2 to code + 2, by their lower code."""
        read = self.readings()
        return {code: read[code + 1] - read[code] for code in sorted(read)[:-1]}

    def cell(self, name):
        before = {"quarter": "fine+2", "dither": "quarter", "unit": "dither", "pulsed": "unit"}[name]
        return self.fit.frequency[name] - self.fit.frequency[before]


KICK_LABELS = ("ref_rise", "ref_fall", "div_fall")


def oscillator_result(corner, plan, name="oscillator", fit_from=1.5e-9):
    table = fit.read_table(corner.path(f"{name}.txt"))
    time, plus, minus = table["time"], table["v(lp)"], table["v(ln)"]
    track = fit.phase_track(time, plus - minus, start=fit_from)

    # the code changes one at a time, then the kicks with the codes held
    segments = [fit.Segment(fit_from, plan.segments[0].state)] + plan.segments[1:]
    hold = plan.isf_times[0] - KICK_LEAD
    changes = fit.fit_changes(track, segments, hold)
    response = 50e-12
    detector_kicks = [plan.detector["rise"] + response, plan.detector["ref_fall"] + response,
                      plan.detector["div_fall"] + response]
    rises = fit.crossings(time, plus - minus, 0.0, "rise")
    tank_set = fit.KickSet(plan.isf_times, fit.kick_basis(fit.kick_phases(plan.isf_times, rises)))
    tail_set = fit.KickSet(plan.tail_times, fit.kick_basis(fit.kick_phases(plan.tail_times, rises)))
    held = fit.fit_states(track, [fit.Segment(hold, "held")], drift=2,
                          kicks=[tank_set, tail_set, fit.KickSet.single(detector_kicks)])
    kicks = dict(zip(KICK_LABELS, held.kicks[2]))
    changes.kicks = held.kicks
    changes.frequency = {state: trapezoid_corrected(value, RUN_STEP) for state, value in changes.frequency.items()}
    changes.residual_s = max(changes.residual_s, held.residual_s)
    result = changes

    # iisf moves charge from LP to LN, itail puts it into the tail node
    sensitivity = fit.sensitivity(-result.kicks[0], ISF_CHARGE)
    tail = fit.sensitivity(result.kicks[1], ISF_CHARGE)

    # bias points: one cycle of the lock state, late in its dwell
    state = [segment for segment in plan.segments if segment.state == plan.bias_state][0]
    following = plan.segments[plan.segments.index(state) + 1].start
    cycle = rises[(rises < following - 0.1e-9)][-2:]
    if cycle.size < 2:
        raise BenchError("no whole cycle of the lock state to take bias points from")
    bias = []
    for index in range(BIAS_POINTS):
        when = cycle[0] + (cycle[1] - cycle[0]) * index / BIAS_POINTS
        bias.append(BiasPoint(phase=2 * math.pi * index / BIAS_POINTS,
                              plus=float(np.interp(when, time, plus)),
                              minus=float(np.interp(when, time, minus)),
                              tail=float(np.interp(when, time, table[f"v({TAIL})"]))))
    window = plus[(time > cycle[0] - 1e-9) & (time < cycle[1])]
    pushing = (result.frequency["pushed"] - result.frequency["pulsed"]) / PUSH_CURRENT
    return Oscillator(plan=plan, fit=result, kicks=kicks, sensitivity=sensitivity, tail=tail,
                      pushing=pushing,
                      bias=bias, slopes=edge_slopes(table, corner.vdd, plan.detector["rise"] - 0.1e-9),
                      swing=0.5 * (window.max() - window.min()),
                      frequency=trapezoid_corrected(1.0 / (cycle[1] - cycle[0]), RUN_STEP))


@dataclass
class BiasPoint:
    phase: float
    plus:  float
    minus: float
    tail:  float


# Nodes of the paths into the detector's arbiter, inside refbuf and bbpd
SLOPE_NODES = ("xrefb.refb", "ref", "xdut.refn", "xdut.ra", "divb", "div", "xdut.divn", "xdut.da")


def edge_slopes(table, vdd, after):
    """Slope at mid-supply of the first edge of each path node after the
    REF and DIV rise, from the oscillator run's 2 ps samples."""
    slopes = {}
    for node in SLOPE_NODES:
        value = table[f"v({node})"]
        crossing = fit.crossings(table["time"], value, vdd / 2, "both")
        crossing = crossing[crossing > after]
        if crossing.size == 0:
            raise BenchError(f"{node} never crosses mid-supply after the REF edge")
        index = np.searchsorted(table["time"], crossing[0])
        slopes[node] = abs(value[index] - value[index - 1]) / (table["time"][index] - table["time"][index - 1])
    return slopes


# ------------------------------------------------------------------------------
# Detector offset and gray zone
# ------------------------------------------------------------------------------
# The detector with its loop loads alone. After a first cycle, the DIV
# source moves PROBE earlier and then PROBE later, which puts DIV at least
# PROBE_MARGIN early and late at the pins and gives the detector's
# polarity. DIV is then moved against REF each cycle by a binary search on
# EARLY, taken with that polarity, over +-128 ps in 11 cycles, and slid
# across the threshold it found, later and then earlier, in steps of
# SLIDE_STEP. Each decision is read from the pins afterwards. The search
# alternates its decisions, and DIV's delay to the pins follows the last
# decision by up to a picosecond, so the slides span +-2 ps around it.

PROBE = 120e-12
PROBE_MARGIN = 20e-12
PROBE_CYCLES = 3
SEARCH_CYCLES = 11
SEARCH_STEP = 64e-12
SLIDE_STEP = 0.5e-12
SLIDE_CYCLES = 9
DETECTOR_FIRST = 4e-9
DETECTOR_CYCLES = PROBE_CYCLES + 1 + SEARCH_CYCLES + 2 * SLIDE_CYCLES
# the DIV source lags REF's by about the delay that refbuf and its source add
DETECTOR_LAG = 30e-12


def detector_job(corner, name="detector"):
    period = REFERENCE_PERIOD
    cycles = DETECTOR_CYCLES
    stop = DETECTOR_FIRST + cycles * period
    width = period / 2 - 50e-12
    half = (SLIDE_CYCLES - 1) / 2 * SLIDE_STEP
    level = corner.vdd / 2
    last_search = PROBE_CYCLES + SEARCH_CYCLES - 1
    last_later = PROBE_CYCLES + SEARCH_CYCLES + SLIDE_CYCLES - 1
    deck = "\n".join([
        "* Detector polarity, offset and gray zone with its loop loads",
        corner.includes(),
        "vsup vdd 0 {vdd}",
        detector_group(f"pulse(0 {{vdd}} {DETECTOR_FIRST:g} 50p 50p {width:g} {period:g})",
                       f"pulse(0 {{vdd}} {DETECTOR_FIRST + DETECTOR_LAG:g} 30p 30p {period / 2:g} {period:g})"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(div) v(early)",
        "let shift = 0",
        f"let step = {SEARCH_STEP:g}",
        "let polarity = 0",
        "let first = 0",
        "let cycle = 0",
        f"stop when time > {DETECTOR_FIRST + 0.75 * period:g}",
        f"tran 20p {stop:g} 0 50p",
        f"while cycle < {cycles - 1}",
        "  let decision = v(early)[length(v(early)) - 1]",
        "  let up = 0",
        f"  if decision > {level:g}",
        "    let up = 1",
        "  end",
        "  if cycle = 0",
        f"    let shift = -{PROBE:g}",
        "  end",
        "  if cycle = 1",
        "    let first = up",
        f"    let shift = {PROBE:g}",
        "  end",
        "  if cycle = 2",
        "    let polarity = first - up",
        "    let shift = 0",
        "  end",
        f"  if cycle >= {PROBE_CYCLES}",
        f"    if cycle <= {last_search}",
        "      let shift = shift + step * (2 * up - 1) * polarity",
        "      let step = step / 2",
        f"      if cycle = {last_search}",
        "        let centre = shift",
        f"        let shift = centre - {half:g}",
        "      end",
        "    else",
        f"      if cycle < {last_later}",
        f"        let shift = shift + {SLIDE_STEP:g}",
        "      end",
        f"      if cycle = {last_later}",
        f"        let shift = centre + {half:g}",
        "      end",
        f"      if cycle > {last_later}",
        f"        let shift = shift - {SLIDE_STEP:g}",
        "      end",
        "    end",
        "  end",
        f"  let delay = {DETECTOR_FIRST + DETECTOR_LAG:g} + shift",
        f"  alter @vdiv[pulse] = [ 0 {corner.vdd:g} $&delay 30p 30p {period / 2:g} {period:g} ]",
        "  let cycle = cycle + 1",
        "  delete all",
        f"  let next = {DETECTOR_FIRST + 0.75 * period:g} + cycle * {period:g}",
        "  stop when time > $&next",
        "  resume",
        "end",
        "delete all",
        "resume",
        f"wrdata {name}.txt v(ref) v(div) v(early)",
        ".endc",
        ".end", ""])
    return (name, deck)


def decisions(table, vdd, period=REFERENCE_PERIOD):
    """Offset of DIV after REF at the pins, and EARLY three quarters of a
    period after each REF rise."""
    time = table["time"]
    level = vdd / 2
    refs = fit.crossings(time, table["v(ref)"], level, "rise")
    divs = fit.crossings(time, table["v(div)"], level, "rise")
    found = []
    for ref in refs:
        sample = ref + 0.75 * period
        if sample > time[-1]:
            break
        nearest = divs[np.argmin(np.abs(divs - ref))]
        if abs(nearest - ref) > period / 4:
            raise BenchError("a REF edge has no DIV edge near it")
        found.append((nearest - ref, int(np.interp(sample, time, table["v(early)"]) > level)))
    return found


def polarity(early_probe, late_probe):
    """+1 when EARLY is high for DIV early and low for DIV late, -1 when
    the detector answers the other way round."""
    (early_offset, early_decision), (late_offset, late_decision) = early_probe, late_probe
    if not (early_offset < -PROBE_MARGIN and late_offset > PROBE_MARGIN):
        raise BenchError("the polarity probes did not put DIV early and then late")
    if early_decision == late_decision:
        raise BenchError("EARLY did not change between DIV early and DIV late")
    return 1 if early_decision else -1


def detector_result(corner, name="detector"):
    found = decisions(fit.read_table(corner.path(f"{name}.txt")), corner.vdd)
    if len(found) != DETECTOR_CYCLES:
        raise BenchError(f"the detector run gave {len(found)} decisions, not {DETECTOR_CYCLES}")
    sign = polarity(found[1], found[2])
    if sign < 0:
        found = [(offset, 1 - early) for offset, early in found]
    begin = PROBE_CYCLES + 1
    search = found[begin:begin + SEARCH_CYCLES]
    if len({early for _, early in search}) < 2:
        raise BenchError("the detector's threshold lies outside the search range")
    later = found[begin + SEARCH_CYCLES:begin + SEARCH_CYCLES + SLIDE_CYCLES]
    earlier = found[begin + SEARCH_CYCLES + SLIDE_CYCLES:]
    return dict(fit.detector_figures(later, earlier), polarity=sign)


# ------------------------------------------------------------------------------
# F4 edge pattern at N = 31
# ------------------------------------------------------------------------------
# The prescaler with its counters and the monitor's input stages, driven from
# the coil at the corner's Q, tuned to 3.875 GHz by a capacitor and fed by a
# sine current for the swing that the oscillator gives at that frequency,
# as the prescaler bench drives it. The tank starts at a peak of its
# steady state, with the dividers in opposite states, so the counters are
# released on the second REF edge at 1.5 ns and read from DIVIDER_FROM. The
# step is 25 an input period, against the prescaler bench's 35.

DIVIDER_INPUT = 31 / REFERENCE_PERIOD
DIVIDER_PERIODS = 4
DIVIDER_STEPS = 25
DIVIDER_FROM = 3.0e-9
COIL_HENRY = 1.6e-9


def tank_capacitance(frequency):
    omega = 2 * math.pi * frequency
    return 1.0 / (omega * omega * COIL_HENRY) - 25e-15


def tank_current(frequency, coil_q, swing):
    series = 2 * 2 * math.pi * 4e9 * 0.8e-9 / coil_q
    reactance = 2 * math.pi * frequency * COIL_HENRY
    return 2.0 * swing / (reactance * reactance / series)


def tank(frequency, current, swing):
    return "\n".join([
        "xcoil  LP LN VDDA VSS coil",
        f"ctank  LP LN {tank_capacitance(frequency):.5g}",
        f"idrive LN LP sin(0 {current:.6g} {frequency:.6g} 0 0 90)",
        f".ic v(LP)={{vdd + {swing:.4f}}} v(LN)={{vdd - {swing:.4f}}}"])


def tank_bias():
    return "\n".join([
        "vsupa VDDA 0 {vdd}",
        "vsupd VDD  0 {vdd}",
        "vgnd  VSS  0 0",
        "xbias idco IBMS IBPS icml VB VDD VSS bias",
        "xidco idco idco VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "xicml icml icml VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 m=1"])


# The tank's load in the drive runs is the whole prescaler core, held in
# reset with RSTB low and C0, C1, C2 and C0B at the levels that pscctrl
# gives them there, so div2ms drives the inputs of phasesel.
CORE_LOAD = "xcore LP LN VB IBMS IBPS VSS VDD VSS VSS VSS i ib q qb f4 VDDA VDD VSS prescaler_core"


def calibration_job(corner, coil_q, swing, name="calibration"):
    frequency = DIVIDER_INPUT
    step = 1.0 / frequency / 50
    master_p = corner.net("prescaler_core", "xcore", "xfast.master_p")
    master_n = corner.net("prescaler_core", "xcore", "xfast.master_n")
    deck = "\n".join([
        "* Tank drive for the F4 pattern",
        corner.includes(),
        tank_bias(),
        tank(frequency, tank_current(frequency, coil_q, swing), swing),
        CORE_LOAD,
        f".ic v({master_p})={{vdd}} v({master_n})={{vdd-0.4}} v(i)={{vdd}} v(ib)={{vdd-0.4}}",
        ".option gminsteps=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(lp)",
        f"tran {step:.6g} 3n 0 {step:.6g}",
        f"wrdata {name}.txt v(lp)",
        ".endc",
        ".end", ""])
    return (name, deck)


def calibrated_current(corner, coil_q, swing, name="calibration"):
    table = fit.read_table(corner.path(f"{name}.txt"))
    window = table["v(lp)"][table["time"] >= 2e-9]
    reached = 0.5 * (window.max() - window.min())
    if reached <= 0:
        raise BenchError("the tank drive gave no swing")
    return tank_current(DIVIDER_INPUT, coil_q, swing) * swing / reached


def divider_job(corner, current, swing, name="divider"):
    frequency = DIVIDER_INPUT
    step = 1.0 / frequency / DIVIDER_STEPS
    # the first periods after the restart drop steps (two at ff_cold), so
    # two more are run
    stop = 1.5e-9 + (DIVIDER_PERIODS + 2) * REFERENCE_PERIOD + 0.4e-9
    vdd = corner.vdd
    master_p = corner.net("prescaler_core", "xdiv.xpsc.xcore", "xfast.master_p")
    master_n = corner.net("prescaler_core", "xdiv.xpsc.xcore", "xfast.master_n")
    merged = corner.net("prescaler_core", "xdiv.xpsc.xcore", "xsel.merged")
    static = []
    for pin, bit in zip(("P2", "P1", "P0", "S2", "S1", "S0"), (1, 1, 1, 0, 1, 1)):
        static += [f"v{pin} {pin}_in 0 {bit * vdd:g}", f"r{pin} {pin}_in {pin} 1k"]
    deck = "\n".join([
        "* F4 edge pattern at N = 31",
        corner.includes("spice/prescaler.spice", "spice/divider.spice"),
        tank_bias(),
        tank(frequency, current, swing),
        f"vref   ref_in 0 {pwl([(0, 0), (0.275e-9, 0), (0.325e-9, vdd), (0.975e-9, vdd), (1.025e-9, 0), (1.475e-9, 0), (1.525e-9, vdd)])}",
        "rref   ref_in ref_src 100",
        "xref   REF ref_src VDD VSS sg13g2_buf_2",
        "xwref  REF VSS cparasitic C=20f",
        f"vrst   restart_in 0 {pwl([(0, vdd), (0.6e-9, vdd), (0.65e-9, 0)])}",
        "xrst   RESTART restart_in VDD VSS sg13g2_buf_1",
        f"vrstb  rstb_in 0 {pwl([(0, 0), (0.6e-9, 0), (0.65e-9, vdd)])}",
        "xrstb  RSTB rstb_in VDD VSS sg13g2_buf_1",
        *static,
        "xdiv LP LN VB IBMS IBPS RSTB REF RESTART P2 P1 P0 S2 S1 S0",
        "+ I IB Q QB F4 DIV DIVB PW VDDA VDD VSS divider",
        "ven    en_in 0 0",
        "ren    en_in EN 1k",
        "xmoni  I IB EN mon_ck VDD VSS rip_front",
        "xmonq  Q QB EN mon_dummy VDD VSS rip_front",
        "xwdiv  DIV VSS cparasitic C=10f",
        "xwdivb DIVB VSS cparasitic C=10f",
        "xldiv  div_load DIV VDD VSS sg13g2_inv_1",
        "xldivb divb_load DIVB VDD VSS sg13g2_inv_1",
        "xwpw   PW VSS cparasitic C=15f",
        "xlpw   pw_load PW VDD VSS sg13g2_inv_1",
        f".ic v({master_p})={{vdd}} v({master_n})={{vdd-0.4}}",
        ".ic v(I)={vdd} v(IB)={vdd-0.4}",
        f".ic v({merged})={{vdd}} v(F4)=0",
        ".option gminsteps=0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(lp) v(ln) v(f4)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "let vin = v(lp) - v(ln)",
        f"wrdata {name}.txt vin v(f4)",
        ".endc",
        ".end", ""])
    return (name, deck)


def divider_result(corner, name="divider"):
    table = fit.read_table(corner.path(f"{name}.txt"))
    time = table["time"]
    f4 = fit.crossings(time, table["v(f4)"], corner.vdd / 2, "rise")
    inputs = fit.crossings(time, table["vin"], 0.0, "rise")
    pattern = fit.f4_pattern(f4, inputs, DIVIDER_FROM)
    if pattern.samples.sum() < DIVIDER_PERIODS:
        raise BenchError(f"only {pattern.samples.sum()} whole DIV periods were read")
    return pattern


# ------------------------------------------------------------------------------
# Device noise of the oscillator
# ------------------------------------------------------------------------------
# The fixture at the lock codes with LP, LN and the tail node held by
# sources at each bias point of the cycle. The rest of the circuit takes its
# DC point there, so every other node follows the tank at once. Two current-
# controlled sources read the differential short-circuit current of the
# tank, (i(vlp) - i(vln)) / 2, and a third the current into the tail node;
# they serve the analysis only. KLU is not used, since it breaks .noise.
# Every operating point of the run, two a bias point, goes straight to
# source stepping (noopiter), because the direct attempt fails here after
# 100 Newton iterations, which took more than half of the run's time.

NOISE_SWEEP = "dec 4 1k 10g"
NOISE_OUTPUTS = ("tank", "tail")

# The core pair's own noise reaches the held tail node too, where the tail
# is a current source on chip, so its share is taken out of the tail's.
PAIR = ("xfix.xdco.xcore.xm1.nsg13_lv_nmos", "xfix.xdco.xcore.xm2.nsg13_lv_nmos")


def oscillator_noise_job(corner, levels, bias, name="osc_noise"):
    lines = [
        "* Noise currents of the oscillator at its bias points",
        corner.includes("spice/dco.spice", "benches/osc_fixture.spice"),
        "vsupa vdda 0 {vdd}",
        "vsupd vdd  0 {vdd}",
        "\n".join(f"vcode_{port.lower()} code_{port.lower()} 0 {level * corner.vdd:g}"
                  for port, level in levels.items()),
        fixture_instance(),
        "vlp lp 0 dc {vdd} ac 1",
        "vln ln 0 dc {vdd}",
        f"vtail {TAIL} 0 dc 0.3",
        "hplus  sense_half 0 vlp 0.5",
        "hminus tank sense_half vln -0.5",
        "htail  tail 0 vtail 1",
        ".option gminsteps=0 noopiter",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames"]
    # the spectrum lies in the plot before the integrated noise that each
    # analysis leaves current
    for index, point in enumerate(bias):
        lines += [f"alter vlp dc = {point.plus:.6f}",
                  f"alter vln dc = {point.minus:.6f}",
                  f"alter vtail dc = {point.tail:.6f}"]
        lines += [f"noise v(tank) vlp {NOISE_SWEEP}",
                  "setplot previous",
                  f"wrdata {name}_tank_{index:02d}.txt onoise_spectrum",
                  f"noise v(tail) vlp {NOISE_SWEEP} 1",
                  "setplot previous",
                  f"wrdata {name}_tail_{index:02d}.txt onoise_spectrum "
                  + " ".join(f"onoise_n.{device}" for device in PAIR)]
    lines += [".endc", ".end", ""]
    return (name, "\n".join(lines))


def oscillator_noise_result(corner, count, name="osc_noise"):
    """Frequencies and, for each output, the noise current density squared
    (A^2/Hz) at each bias point."""
    frequency = None
    spectra = {output: [] for output in NOISE_OUTPUTS}
    for output in NOISE_OUTPUTS:
        for index in range(count):
            path = corner.path(f"{name}_{output}_{index:02d}.txt")
            table = fit.read_table(path, scale="frequency")
            density = [column for key, column in table.items() if key.endswith("onoise_spectrum")]
            if len(density) != 1:
                raise BenchError(f"{path} holds no noise spectrum")
            if frequency is None:
                frequency = table["frequency"]
            elif table["frequency"].shape != frequency.shape or not np.allclose(table["frequency"], frequency):
                raise BenchError("the noise spectra do not share their frequencies")
            power = density[0] ** 2
            if output == "tail":
                for device in PAIR:
                    column = table.get(f"onoise_n.{device}")
                    if column is None:
                        raise BenchError(f"{path} holds no noise of {device}")
                    power = power - column ** 2
                if np.any(power < -1e-6 * density[0] ** 2):
                    raise BenchError(f"{path}: the pair's noise exceeds the tail's")
                power = np.clip(power, 0.0, None)
            spectra[output].append(power)
    return frequency, {output: np.array(rows) for output, rows in spectra.items()}


# ------------------------------------------------------------------------------
# Timing noise of the detector's input paths
# ------------------------------------------------------------------------------
# Each stage of the paths into the detector's arbiter, from refbuf's input
# through REF and from the DIV source through the counters' output pair, is
# held at its switching point by a source on its input that only serves the
# analysis. Its output noise over the slope of its edge in the oscillator
# run is its timing noise. A whole path held at one level would count each
# stage's noise with the gain of the stages after it. The arbiter sees
# rail-to-rail edges from the two paths, so its own noise over that slope
# is left out.

PATH_STAGES = {
    "ref": (("refsrc", "xrefb.refb"), ("xrefb.refb", "ref"), ("ref", "xdut.refn"),
            ("xdut.refn", "xdut.ra")),
    "div": (("divsrc", "divb"), ("divb", "div"), ("div", "xdut.divn"), ("xdut.divn", "xdut.da")),
}
PATH_SWEEP = "dec 5 1k 100g"


def stage_name(node):
    return node.replace(".", "_")


def stages():
    seen = {}
    for path in PATH_STAGES.values():
        for stage in path:
            seen[stage] = f"stage_{stage_name(stage[1])}"
    return seen


# the DIV source already drives divsrc, so it holds that stage itself
DRIVEN = {"divsrc": "vdiv"}


def path_noise_jobs(corner):
    jobs = []
    half = corner.vdd / 2
    for (source, output), name in stages().items():
        force = DRIVEN.get(source, "vforce")
        div = f"dc {half:g} ac 1" if force == "vdiv" else "dc 0"
        jobs.append((name, "\n".join([
            f"* Timing noise of one stage, {source} to {output}",
            corner.includes(),
            "vsup vdd 0 {vdd}",
            detector_group("dc 0", div),
            "" if force == "vdiv" else f"vforce {source} 0 dc {half:g} ac 1",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc {force} 0 {corner.vdd:g} 4m",
            f"meas dc level when v({output})={half:g}",
            'set level = "$&level"',
            f"alter {force} dc = $level",
            f"noise v({output}) {force} {PATH_SWEEP}",
            "setplot previous",
            f"wrdata {name}.txt onoise_spectrum",
            ".endc",
            ".end", ""])))
    return jobs


def path_noise_result(corner, slopes):
    """Edge noise of each path, the sum of its stages."""
    from model import noise
    found = {}
    for (source, output), name in stages().items():
        path = corner.path(f"{name}.txt")
        table = fit.read_table(path, scale="frequency")
        density = [column for key, column in table.items() if key.endswith("onoise_spectrum")]
        if len(density) != 1:
            raise BenchError(f"{path} holds no noise spectrum")
        found[(source, output)] = noise.edge_noise(table["frequency"], density[0] ** 2, slopes[output])
    return {path: noise.combine([found[stage] for stage in chain]) for path, chain in PATH_STAGES.items()}


def detector_noise(paths):
    """Timing noise of a decision: the arbiter takes the order of the REF
    and DIV edges, so each path moves it whole."""
    from model import noise
    return noise.combine([paths["ref"], paths["div"]])
