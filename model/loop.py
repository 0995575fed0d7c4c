# ------------------------------------------------------------------------------
# loop.py    Analog side of the loop, one reference cycle a step
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field, replace

from .detector import Detector
from .divider import Ripple, Rotation
from .oscillator import Codes, Oscillator


@dataclass
class CycleResult:
    early:         int
    phase_error_s: float
    frequency_hz:  float
    monitor:       list = field(default_factory=list)
    div_rises:     list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------
# cycle() is called at every REF edge k with what the logic registered at that
# edge. Those codes reach the banks code_delay_s later and hold until the same
# delay after edge k + 1, so the oscillator, divider and monitor are known up
# to there, and the detector's decision at edge k + 1 is taken within that
# span. The logic sees that decision at edge k + 2, which is the loop's
# latency of one cycle.
#
# While RESTART is high the counters hold DIV high. RESTART low at edge k
# starts them at edge k + 1, and DIV first rises at edge k + 2 plus the
# landing offset of the counters.

class Plant:
    def __init__(self, oscillator, divider, detector, reference_period=8e-9,
                 codes=None, start_error_s=0.0, reference_offset=None,
                 phase_noise=None, monitor_phase=0.0):
        self.oscillator_params = oscillator
        self.divider = divider
        self.detector = Detector(detector)
        self.period = reference_period
        self.reference_offset = reference_offset or (lambda index: 0.0)
        self.phase_noise = phase_noise
        if phase_noise is None and oscillator.phase_steps is not None:
            self.phase_noise = self._phase_step
        self.monitor_phase = monitor_phase % 4.0

        margin = abs(detector.offset_s) + 6.0 * detector.noise_s + detector.gray_s
        if margin >= oscillator.code_delay_s:
            raise ValueError("the decision must fall before the codes of its cycle arrive")

        self.codes = codes or Codes()
        self.index = 0
        self.restart = 0
        self.pulse_window = False
        self.timed = []

        start = self.reference_time(0)
        frequency = oscillator.frequency(replace(self.codes, pulse=0))
        self.oscillator = Oscillator(lag_s=oscillator.code_lag_s, frequency=frequency, time=start)

        # DIV as the counters leave it: free running, first rise given
        self.rotation = Rotation(divider)
        self.rises = []
        self.held = False
        self.landing_time = None
        first_rise = start + start_error_s
        if start_error_s >= 0:
            self.next_rise_phase = frequency * start_error_s
            self._record_rise(first_rise - divider.modulus / frequency, frequency)
        else:
            self.next_rise_phase = divider.modulus + frequency * start_error_s
            self._record_rise(first_rise, frequency)

        self.ripple = Ripple()
        self.monitoring = False
        self.enable_before = 0
        self.enable_change = start
        self.next_i_phase = None
        self.monitor_events = []

    def _phase_step(self, index):
        steps = self.oscillator_params.phase_steps
        if steps is None or index >= steps.size:
            raise ValueError(f"cycle {index} outlasts the oscillator's phase steps")
        return float(steps[index])

    # --------------------------------------------------------------------------
    # Time base
    # --------------------------------------------------------------------------

    def reference_time(self, index):
        return index * self.period + self.reference_offset(index)

    # --------------------------------------------------------------------------
    # One reference cycle
    # --------------------------------------------------------------------------

    def cycle(self, codes, restart=0, mon_en=0, mon_clr=1):
        delay = self.oscillator_params.code_delay_s
        now = self.reference_time(self.index)
        arrival = now + delay
        horizon = self.reference_time(self.index + 1) + delay

        self._run_until(arrival)
        start_phase, start_time = self.oscillator.phase, self.oscillator.time

        # codes, restart and monitor controls arrive
        self.codes = codes
        self._retarget()
        if restart and not self.restart:
            self.held = True
            self.landing_time = None
        if self.restart and not restart:
            self.landing_time = self.reference_time(self.index + 2) + self.divider.landing_s
            self.rotation.reset()
        self.restart = restart
        self.monitor_events = []
        self._monitor_controls(arrival, mon_en, mon_clr)

        rises_before = len(self.rises)
        if self.phase_noise is not None:
            self.oscillator.phase += self.phase_noise(self.index)
        self._run_until(horizon)

        early, error = self._decide(self.reference_time(self.index + 1))
        frequency = (self.oscillator.phase - start_phase) / (self.oscillator.time - start_time)
        result = CycleResult(early=early, phase_error_s=error, frequency_hz=frequency,
                             monitor=[(time - now, bits) for time, bits in self.monitor_events],
                             div_rises=[rise for rise, _ in self.rises[rises_before:]])
        self.index += 1
        self._rebase()
        return result

    # --------------------------------------------------------------------------
    # Oscillator target
    # --------------------------------------------------------------------------

    def _retarget(self):
        pulse = self.codes.pulse if self.pulse_window else 0
        codes = replace(self.codes, pulse=pulse)
        self.oscillator.retarget(self.oscillator_params.frequency(codes))

    # --------------------------------------------------------------------------
    # Event loop up to a time
    # --------------------------------------------------------------------------
    # Timed events (PW window, DIV landing) split the span into pieces of one
    # target frequency; within a piece the phase events (DIV and I rises) are
    # found on the oscillator's phase.

    def _run_until(self, end):
        while True:
            timed = [time for time, _ in self.timed if time <= end]
            if self.landing_time is not None and self.landing_time <= end:
                timed.append(self.landing_time)
            limit = max(min(timed), self.oscillator.time) if timed else end

            event = self._next_phase_event(limit)
            if event is not None:
                time, kind = event
                self.oscillator.advance(time)
                if kind == "div":
                    self._div_rise(time)
                else:
                    self._i_rise(time)
                continue

            self.oscillator.advance(limit)
            if self.landing_time is not None and self.landing_time <= limit:
                self._land(self.landing_time)
            due = [entry for entry in self.timed if entry[0] <= limit]
            self.timed = [entry for entry in self.timed if entry[0] > limit]
            for _, action in sorted(due, key=lambda entry: entry[0]):
                action()
            if limit >= end and not due:
                return

    def _next_phase_event(self, limit):
        candidates = []
        if not self.held and self.landing_time is None:
            time = self.oscillator.time_of_phase(self.next_rise_phase, limit)
            if time is not None:
                candidates.append((time, "div"))
        if self.monitoring:
            if self.next_i_phase is None:
                cycles = math.ceil((self.oscillator.phase - self.monitor_phase) / 4.0)
                self.next_i_phase = self.monitor_phase + 4.0 * cycles
                if self.next_i_phase <= self.oscillator.phase:
                    self.next_i_phase += 4.0
            time = self.oscillator.time_of_phase(self.next_i_phase, limit)
            if time is not None:
                candidates.append((time, "i"))
        return min(candidates) if candidates else None

    # --------------------------------------------------------------------------
    # Divider
    # --------------------------------------------------------------------------

    def _record_rise(self, time, frequency):
        fall = time + self.divider.high_cycles / frequency
        self.rises.append((time, fall))
        del self.rises[:-4]
        pulse_start = time + self.divider.pw_delay_s
        pulse_end = pulse_start + self.divider.f4_cycles(0) / frequency
        self.timed.append((pulse_start, self._pulse_on))
        self.timed.append((pulse_end, self._pulse_off))

    def _div_rise(self, time):
        shift = self.rotation.advance_period()
        self.next_rise_phase += self.divider.modulus
        self._record_rise(time + shift, self.oscillator.frequency)

    def _land(self, time):
        self.held = False
        self.landing_time = None
        self.next_rise_phase = self.oscillator.phase + self.divider.modulus
        self._record_rise(time, self.oscillator.frequency)

    def _pulse_on(self):
        self.pulse_window = True
        self._retarget()

    def _pulse_off(self):
        self.pulse_window = False
        self._retarget()

    # --------------------------------------------------------------------------
    # Detector
    # --------------------------------------------------------------------------
    # DIV is high from each rise for the first three F4 periods, and held high
    # while the counters wait for their start. Once RESTART falls DIV is low
    # until the counters land it.

    # A DIV rise later than the code delay after REF comes after the cycle's
    # horizon, so the phase error takes the pending landing or the next rise
    # at the present frequency, whichever edge lies nearest REF.

    def _coming_rise(self, reference):
        if self.landing_time is not None:
            return self.landing_time
        if self.held:
            return None
        limit = reference + 0.5 * self.period
        time = self.oscillator.time_of_phase(self.next_rise_phase, limit)
        if time is None:
            return None
        shift, _ = self.rotation.next_period()
        return time + shift

    def _decide(self, reference):
        sample = self.detector.sampling_time(reference)
        coming = self._coming_rise(reference)
        if self.held or (self.landing_time is not None and not self.rises):
            if coming is None or not abs(coming - reference) < 0.5 * self.period:
                return 1, math.nan
            # DIV is low until it lands after REF, so REF wins the arbiter
            return 0, coming - reference

        edges = []
        for rise, fall in self.rises:
            edges.append((rise, True))
            edges.append((fall, False))
        before = [rise for rise, _ in self.rises if rise <= sample]
        if before:
            last = max(before)
            fall = dict(self.rises)[last]
            high = sample < fall
        else:
            high = self.landing_time is not None
        time, rising = min(edges, key=lambda edge: abs(sample - edge[0]))
        early = self.detector.decide(sample - time, high, rising)

        rises = [rise for rise, _ in self.rises] + ([coming] if coming is not None else [])
        nearest = min(rises, key=lambda rise: abs(rise - reference))
        return early, nearest - reference

    # --------------------------------------------------------------------------
    # Monitor
    # --------------------------------------------------------------------------

    def _monitor_controls(self, time, enable, clear):
        if self.ripple.enable != enable:
            self.enable_before = self.ripple.enable
            self.enable_change = time
        self.ripple.enable = enable
        if clear and not self.ripple.clear:
            if self.ripple.count:
                self.ripple.count = 0
                self.monitor_events.append((time, 0))
        self.ripple.clear = clear
        self.monitoring = bool(enable or self.enable_before or self.ripple.enable)
        if not self.monitoring:
            self.next_i_phase = None

    def _i_rise(self, time):
        fall = time - 2.0 / self.oscillator.frequency
        enabled = self.ripple.enable if fall >= self.enable_change else self.enable_before
        if self.ripple.rising_edge(enabled):
            self.monitor_events.append((time, self.ripple.bits()))
        self.next_i_phase += 4.0
        if not self.ripple.enable and fall >= self.enable_change:
            self.enable_before = 0
            self.monitoring = False
            self.next_i_phase = None

    # --------------------------------------------------------------------------
    # Phase rebase
    # --------------------------------------------------------------------------
    # Keeps the phase small in long runs. A multiple of 4 cycles keeps the I
    # edges where they were.

    def _rebase(self):
        if self.oscillator.phase < 2.0 ** 24:
            return
        shift = 4.0 * math.floor(self.oscillator.phase / 4.0)
        self.oscillator.phase -= shift
        self.next_rise_phase -= shift
        if self.next_i_phase is not None:
            self.next_i_phase -= shift
