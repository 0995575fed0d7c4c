# ------------------------------------------------------------------------------
# closed_loop.py    ctrl RTL in Icarus closed around the model's plant
# ------------------------------------------------------------------------------
"""Closed loop of the `ctrl` logic (Icarus, through cocotb) around model.Plant.

    from model.closed_loop import run_scenarios
    traces = run_scenarios([scenario, ...], parameters={"GEAR0_PROP": 12})

run_scenarios() builds the RTL once for each set of parameters (module
parameters of `ctrl`, default those of the RTL), runs every scenario in one
simulator call, and returns one trace for each scenario, in order. The caller
needs no cocotb knowledge. A scenario that fails inside the simulator raises
ScenarioError after the run.

Scenario, a dict of plain JSON values:

    name           text used in messages
    cycles         REF cycles run after reset
    oscillator     OscillatorParams fields; band_hz and fine_offset_hz as lists
    divider        DividerParams fields other than program and swallow, which
                   always follow the logic's p_out and s_out
    detector       DetectorParams fields, including seed
    start_error_s  DIV minus REF at the first REF edge while the counters run
                   free (default 0). The logic restarts the counters, after
                   which DIV lands by divider landing_s.
    monitor_phase  oscillator phase (cycles) of the first I edge (default 0)
    reset_cycles   REF edges with rst_n low before cycle 0 (default 2)
    preset         null for a cold start, or {"coarse", "fine", "gear"} with an
                   optional "swallow" (default 4), which sets preset_en and the
                   preset straps; swallow 3 starts at N = 31
    writes         [{"cycle", "address", "data"}]: a register write that the
                   logic takes at the REF edge of that cycle
    reads          [{"cycle", "address"}]: reg_rdata after the REF edge of
                   that cycle, returned in trace["reads"]
    ref_steps      [{"cycle", "step_s"}]: REF edges from that cycle on move
                   later by step_s (steps add up)
    ref_phase_s    one value for each cycle: REF edge k moves later by entry k,
                   on top of the steps. Edges after the last cycle keep the
                   last entry. Omitted, REF keeps its grid.
    changes        [{"cycle", "oscillator": {fields}}]: OscillatorParams
                   fields replaced from that cycle on (a frequency jump)

Trace, a dict. Arrays have one entry for each cycle k (REF edge k, counted
from the first edge after reset):

    phase_error_s  DIV minus REF at edge k + 1 (nan while DIV is held)
    early          detector decision at edge k + 1, which the logic uses at
                   edge k + 2
    frequency_hz   mean oscillator frequency over the cycle
    coarse fine quarter dither prop pulse
                   codes registered at edge k, decoded as model.Codes
    gear locked cal_fail restart mon_en mon_clr state reading
                   logic state after edge k (reading is the monitor
                   counter's last reading, state the sequencer's state code)
    monitor_edges  ripple edges that the plant counted in the cycle (CLR low)
    reads          [(cycle, address, value)]
    div_rises      [(cycle, time_s)]: every DIV rise, with the cycle whose
                   span (code arrival at edge k to that at edge k + 1) holds it
    pw_windows     [(cycle, start_s, end_s)]: every PW window in which the
                   pulsed unit could act, with the cycle in which it opened.
                   A window of no length, which the free-running DIV can
                   leave at time 0, is left out.
                   Times are seconds from the grid's REF edge 0, the plant's
                   own time base.
    name           the scenario's name
    cpu_seconds    {"plant", "total"}: CPU time in Plant.cycle and in the
                   whole scenario

The decoding of the segmented fine bank and of the thermometer cells is done
by decode_codes(), which refuses a pattern the logic must never drive.
"""

import hashlib
import json
import os
import pickle
import shutil
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from .detector import DetectorParams
from .divider import DividerParams
from .loop import Plant
from .oscillator import Codes, OscillatorParams

ROOT = Path(__file__).resolve().parent.parent
PERIOD_PS = 8000
SOURCES = ["band_search.sv", "ctrl.sv", "lock_detector.sv", "monitor_counter.sv",
           "pi_filter.sv", "register_block.sv", "sequencer.sv", "sigma_delta.sv"]

FIELDS = ["phase_error_s", "early", "frequency_hz", "coarse", "fine", "quarter",
          "dither", "prop", "pulse", "gear", "locked", "cal_fail", "restart",
          "mon_en", "mon_clr", "state", "reading", "monitor_edges"]


class ScenarioError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decoding of the logic's outputs
# ------------------------------------------------------------------------------

def thermometer_count(bits, width):
    """Number of cells on in a thermometer code whose cell 0 is bit 0."""
    if not 0 <= bits < (1 << width):
        raise ValueError(f"thermometer code {bits:#x} is wider than {width} bits")
    count = bin(bits).count("1")
    if bits != (1 << count) - 1:
        raise ValueError(f"{bits:0{width}b} is not a thermometer code")
    return count


def fine_code(therm, low):
    """Fine code of the segmented bank: 16 steps a thermometer cell plus
    the binary part."""
    if not 0 <= low < 16:
        raise ValueError(f"binary part {low} of the fine code is outside 0 to 15")
    return 16 * thermometer_count(therm, 7) + low


def decode_codes(coarse, fine_therm, fine_low, quarter, dither, prop):
    """model.Codes from the registered outputs of ctrl. prop is the 8-bit
    P7..P0 field: P7..P1 are a thermometer of units, P0 the pulsed unit."""
    if not 0 <= coarse < 16:
        raise ValueError(f"coarse code {coarse} is outside 0 to 15")
    if dither not in (0, 1):
        raise ValueError(f"dither {dither} is not a bit")
    if not 0 <= prop < 256:
        raise ValueError(f"proportional field {prop:#x} is wider than 8 bits")
    return Codes(coarse=coarse, fine=fine_code(fine_therm, fine_low),
                 quarter=thermometer_count(quarter, 3), dither=dither,
                 prop=thermometer_count(prop >> 1, 7), pulse=prop & 1)


# ------------------------------------------------------------------------------
# Scenario to model objects
# ------------------------------------------------------------------------------

def oscillator_params(fields):
    return OscillatorParams(**fields)


def divider_params(fields, program, swallow):
    fields = {key: value for key, value in fields.items() if key not in ("program", "swallow")}
    return DividerParams(program=program, swallow=swallow, **fields)


def check_scenario(scenario):
    """Refuses a scenario that the simulator side would misread."""
    name = scenario.get("name", "")
    for key in ("cycles", "oscillator"):
        if key not in scenario:
            raise ValueError(f"scenario {name!r} has no {key}")
    known = {"name", "cycles", "oscillator", "divider", "detector", "start_error_s",
             "monitor_phase", "reset_cycles", "preset", "writes", "reads", "ref_steps",
             "ref_phase_s", "changes"}
    unknown = set(scenario) - known
    if unknown:
        raise ValueError(f"scenario {name!r} has unknown keys {sorted(unknown)}")
    cycles = int(scenario["cycles"])
    if cycles < 1:
        raise ValueError(f"scenario {name!r} runs no cycle")
    preset = scenario.get("preset")
    if preset is not None:
        limits = {"coarse": 16, "fine": 128, "gear": 4, "swallow": 8}
        if not {"coarse", "fine", "gear"} <= set(preset) <= set(limits):
            raise ValueError(f"scenario {name!r}: preset needs coarse, fine and gear, and may hold swallow")
        for key in preset:
            if not 0 <= int(preset[key]) < limits[key]:
                raise ValueError(f"scenario {name!r}: preset {key} {preset[key]} is out of range")
    phases = scenario.get("ref_phase_s")
    if phases is not None:
        phases = np.asarray(phases, dtype=float)
        if phases.shape != (cycles,) or not np.all(np.isfinite(phases)):
            raise ValueError(f"scenario {name!r}: ref_phase_s needs one finite value for each of {cycles} cycles")
    for step in scenario.get("ref_steps", []):
        if set(step) != {"cycle", "step_s"} or not np.isfinite(float(step["step_s"])) or int(step["cycle"]) < 0:
            raise ValueError(f"scenario {name!r}: each REF step needs exactly a cycle and a finite step_s")
    for kind, fields in (("writes", ("cycle", "address", "data")), ("reads", ("cycle", "address"))):
        seen = set()
        for entry in scenario.get(kind, []):
            if set(entry) != set(fields):
                raise ValueError(f"scenario {name!r}: each of {kind} needs exactly {fields}")
            cycle = int(entry["cycle"])
            if not 0 <= cycle < cycles or cycle in seen:
                raise ValueError(f"scenario {name!r}: {kind} at cycle {cycle} is outside the run or twice")
            seen.add(cycle)
            if not 0 <= int(entry["address"]) < 8 or not 0 <= int(entry.get("data", 0)) < 1 << 16:
                raise ValueError(f"scenario {name!r}: {kind} entry {entry} is out of range")
    for entry in scenario.get("changes", []):
        if set(entry) != {"cycle", "oscillator"}:
            raise ValueError(f"scenario {name!r}: each change needs exactly cycle and oscillator")
    return scenario


def reference_offsets(steps, phases, edges):
    """Offset of each of the first edges REF edges from its grid, in seconds:
    the sum of the steps up to that edge plus its entry of phases, whose
    last entry holds for every later edge. Looked up, not summed, each cycle."""
    table = np.zeros(edges)
    for step in steps:
        cycle, size = int(step["cycle"]), float(step["step_s"])
        if cycle < 0 or not np.isfinite(size):
            raise ValueError(f"REF step {step} is not a cycle and a finite size")
        table[min(cycle, edges):] += size
    if phases is not None:
        phases = np.asarray(phases, dtype=float)
        if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
            raise ValueError("ref_phase_s must be one finite value a cycle")
        count = min(phases.size, edges)
        table[:count] += phases[:count]
        table[count:] += phases[-1]
    return table


def reference_offset(steps, phases=None, edges=None):
    """Plant.reference_offset for the scenario's REF: index to seconds."""
    edges = edges or 1 + max([int(step["cycle"]) for step in steps] + [0])
    table = reference_offsets(steps, phases, edges)
    last = table[-1]

    def offset(index):
        return table[index] if index < edges else last
    return offset


class TracedPlant(Plant):
    """Plant that keeps every DIV rise of its cycles, and the time at which
    each PW window opens and closes as the plant applies it to the pulsed
    unit. CycleResult.div_rises is not used, because Plant keeps only its
    last four rises and so reports none once four have passed."""

    def __init__(self, *args, **kwargs):
        self.windows = []
        self.div_times = []
        self.tracing = False
        super().__init__(*args, **kwargs)
        self.tracing = True

    def _record_rise(self, time, frequency):
        if self.tracing:
            self.div_times.append((self.index, time))
        super()._record_rise(time, frequency)

    def _pulse_on(self):
        self.windows.append([self.index, self.oscillator.time, None])
        super()._pulse_on()

    def _pulse_off(self):
        if not self.windows or self.windows[-1][2] is not None:
            raise RuntimeError(f"cycle {self.index}: a PW window closed that never opened")
        self.windows[-1][2] = self.oscillator.time
        super()._pulse_off()


# ------------------------------------------------------------------------------
# Simulator side (runs inside Icarus under cocotb)
# ------------------------------------------------------------------------------

def _cocotb_test():
    import cocotb
    from cocotb.handle import Immediate
    from cocotb.triggers import Timer

    async def edge_wait(now, until):
        if until > now:
            await Timer(until - now, unit="step")
        return max(now, until)

    async def run_one(dut, scenario):
        cycles = int(scenario["cycles"])
        preset = scenario.get("preset")
        writes = {int(entry["cycle"]): entry for entry in scenario.get("writes", [])}
        reads = {int(entry["cycle"]): entry for entry in scenario.get("reads", [])}
        changes = sorted(scenario.get("changes", []), key=lambda entry: int(entry["cycle"]))
        oscillator_fields = dict(scenario["oscillator"])
        divider_fields = dict(scenario.get("divider", {}))

        # inputs and reset
        dut.clk.value = Immediate(0)
        dut.rst_n.value = Immediate(0)
        dut.early.value = Immediate(1)
        dut.mon.value = Immediate(0)
        dut.preset_en.value = Immediate(1 if preset else 0)
        dut.preset_coarse.value = Immediate(int(preset["coarse"]) if preset else 0)
        dut.preset_fine.value = Immediate(int(preset["fine"]) if preset else 0)
        dut.preset_gear.value = Immediate(int(preset["gear"]) if preset else 0)
        dut.preset_swallow.value = Immediate(int(preset.get("swallow", 4)) if preset else 4)
        dut.reg_addr.value = Immediate(0)
        dut.reg_wdata.value = Immediate(0)
        dut.reg_we.value = Immediate(0)
        half = PERIOD_PS // 2
        await Timer(half, unit="step")
        for _ in range(int(scenario.get("reset_cycles", 2))):
            dut.clk.value = Immediate(1)
            await Timer(half, unit="step")
            dut.clk.value = Immediate(0)
            await Timer(half, unit="step")
        dut.rst_n.value = Immediate(1)

        # Values are read through the raw handles, about six times faster
        # than handle.value; int(text, 2) still refuses x and z.
        names = ["coarse", "fine_therm", "fine_low", "quarter", "dither", "prop", "restart",
                 "mon_en", "mon_clr", "p_out", "s_out", "locked", "cal_fail", "gear",
                 "state_code", "reading"]
        handles = [getattr(dut, name)._handle for name in names]
        rdata = dut.reg_rdata._handle
        clock, early, mon = dut.clk, dut.early, dut.mon

        def sample():
            return [int(handle.get_signal_val_binstr(), 2) for handle in handles]

        port_busy = [False]

        def drive_port(cycle):
            entry = writes.get(cycle)
            if entry or port_busy[0]:
                dut.reg_we.value = Immediate(1 if entry else 0)
                port_busy[0] = bool(entry)
            if entry:
                dut.reg_addr.value = Immediate(int(entry["address"]))
                dut.reg_wdata.value = Immediate(int(entry["data"]))
            elif cycle in reads:
                dut.reg_addr.value = Immediate(int(reads[cycle]["address"]))

        decoded = {}
        columns = {field: [] for field in FIELDS}
        trace = {"reads": []}
        plant = None
        divider_now = None
        decision = 1
        driven = 1
        events = []
        mon_bits = 0
        idle = True

        # Times are counted from the edge of cycle 0, half a period after
        # reset is released. While the ripple is held cleared no monitor
        # edge can come within the cycle, so the outputs are read at the
        # falling edge and the cycle needs one wait less.
        run_start = time.process_time()
        plant_seconds = 0.0
        drive_port(0)
        await Timer(half, unit="step")
        now = 0
        for cycle in range(cycles):
            edge = cycle * PERIOD_PS
            falling = edge + half
            next_edge = edge + PERIOD_PS
            clock.value = Immediate(1)
            quiet = idle and not events and mon_bits == 0
            now = await edge_wait(now, falling if quiet else edge + 1)
            (coarse, fine_therm, fine_low, quarter, dither, prop, restart, mon_en, mon_clr,
             p_out, s_out, locked, cal_fail, gear, state_code, reading) = sample()

            raw = (coarse, fine_therm, fine_low, quarter, dither, prop)
            codes = decoded.get(raw)
            if codes is None:
                codes = decoded[raw] = decode_codes(*raw)
            if plant is None:
                divider = divider_params(divider_fields, p_out, s_out)
                offset = reference_offset(scenario.get("ref_steps", []), scenario.get("ref_phase_s"),
                                          cycles + 4)
                plant = TracedPlant(oscillator_params(oscillator_fields), divider,
                                    DetectorParams(**scenario.get("detector", {})),
                                    reference_period=PERIOD_PS * 1e-12, codes=codes,
                                    start_error_s=float(scenario.get("start_error_s", 0.0)),
                                    reference_offset=offset,
                                    monitor_phase=float(scenario.get("monitor_phase", 0.0)))
                divider_now = (p_out, s_out)
            elif (p_out, s_out) != divider_now:
                divider = divider_params(divider_fields, p_out, s_out)
                plant.divider = divider
                plant.rotation.params = divider
                divider_now = (p_out, s_out)

            while changes and int(changes[0]["cycle"]) <= cycle:
                oscillator_fields.update(changes.pop(0).get("oscillator", {}))
                plant.oscillator_params = oscillator_params(oscillator_fields)

            plant_start = time.process_time()
            result = plant.cycle(codes, restart=restart, mon_en=mon_en, mon_clr=mon_clr)
            plant_seconds += time.process_time() - plant_start
            if quiet and result.monitor:
                raise RuntimeError(f"cycle {cycle}: monitor edges while the ripple was held cleared")

            for name, value in (("phase_error_s", result.phase_error_s), ("early", result.early),
                                ("frequency_hz", result.frequency_hz), ("coarse", codes.coarse),
                                ("fine", codes.fine), ("quarter", codes.quarter),
                                ("dither", codes.dither), ("prop", codes.prop),
                                ("pulse", codes.pulse), ("gear", gear), ("locked", locked),
                                ("cal_fail", cal_fail), ("restart", restart), ("mon_en", mon_en),
                                ("mon_clr", mon_clr), ("state", state_code), ("reading", reading),
                                ("monitor_edges", 0 if mon_clr else len(result.monitor))):
                columns[name].append(value)

            if cycle in reads:
                trace["reads"].append((cycle, int(reads[cycle]["address"]),
                                       int(rdata.get_signal_val_binstr(), 2)))

            # Monitor edges, as offsets from this REF edge
            for offset, bits in result.monitor:
                events.append((edge + max(1, int(round(offset * 1e12))), bits))
            events.sort(key=lambda event: event[0])
            idle = bool(mon_clr)

            # EARLY from the decision taken at this edge, and the register
            # port for the next edge, both at the falling edge
            actions = [(falling, "fall")]
            actions += [(moment, bits) for moment, bits in events if moment < next_edge]
            events = [(moment, bits) for moment, bits in events if moment >= next_edge]
            actions.sort(key=lambda action: (action[0], action[1] == "fall"))
            for moment, what in actions:
                now = await edge_wait(now, moment)
                if what == "fall":
                    clock.value = Immediate(0)
                    if decision != driven:
                        early.value = Immediate(decision)
                        driven = decision
                    drive_port(cycle + 1)
                elif what != mon_bits:
                    mon.value = Immediate(what)
                    mon_bits = what
            decision = result.early
            now = await edge_wait(now, next_edge)

        trace.update({field: np.asarray(values, dtype=float) for field, values in columns.items()})
        trace["div_rises"] = list(plant.div_times)
        trace["pw_windows"] = [(cycle, start, end) for cycle, start, end in plant.windows
                               if end is not None and end > start]
        trace["name"] = scenario.get("name", "")
        trace["cpu_seconds"] = {"plant": plant_seconds, "total": time.process_time() - run_start}
        return trace

    @cocotb.test()
    async def closed_loop(dut):
        with open(os.environ["BULVANE_SCENARIOS"]) as handle:
            scenarios = json.load(handle)
        outcomes = []
        for scenario in scenarios:
            try:
                outcomes.append(await run_one(dut, scenario))
            except Exception as error:  # reported against the scenario, the others still run
                outcomes.append({"name": scenario.get("name", ""), "error": f"{type(error).__name__}: {error}"})
            # a fresh start for the next scenario
            dut.clk.value = Immediate(0)
            await Timer(PERIOD_PS, unit="step")
        with open(os.environ["BULVANE_TRACES"], "wb") as handle:
            pickle.dump(outcomes, handle)

    return closed_loop


if os.environ.get("BULVANE_SCENARIOS") and "cocotb" in sys.modules:
    closed_loop = _cocotb_test()


# ------------------------------------------------------------------------------
# Caller side
# ------------------------------------------------------------------------------

def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, (np.floating, np.integer)):
        return value.item()
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def build(parameters=None, build_root=None, rebuild=False):
    """Compiles ctrl for cocotb, unless an image newer than every source is
    there and rebuild is false. Returns the build folder."""
    from cocotb_tools.runner import get_runner

    parameters = dict(parameters or {})
    key = hashlib.sha1(json.dumps(parameters, sort_keys=True).encode()).hexdigest()[:10]
    folder = Path(build_root or ROOT / "build" / "closed_loop") / key
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / name for name in SOURCES], hdl_toplevel="ctrl",
                 parameters=parameters, build_args=["-g2012"], timescale=("1ps", "1ps"),
                 build_dir=folder, always=rebuild, log_file=folder / "build.log")
    return folder


def run_scenarios(scenarios, parameters=None, build_root=None, rebuild=False):
    """Runs each scenario once and returns its trace, in order."""
    from cocotb_tools.runner import get_runner

    scenarios = [check_scenario(_plain(scenario)) for scenario in scenarios]
    folder = build(parameters, build_root, rebuild)
    work = Path(tempfile.mkdtemp(prefix="run_", dir=folder))
    scenario_file = work / "scenarios.json"
    trace_file = work / "traces.pickle"
    scenario_file.write_text(json.dumps(scenarios))
    runner = get_runner("icarus")
    runner.test(test_module="model.closed_loop", hdl_toplevel="ctrl", hdl_toplevel_lang="verilog",
                build_dir=folder, test_dir=work, parameters=dict(parameters or {}),
                timescale=("1ps", "1ps"), log_file=work / "sim.log",
                results_xml=str(work / "results.xml"),
                extra_env={"BULVANE_SCENARIOS": str(scenario_file),
                           "BULVANE_TRACES": str(trace_file),
                           "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])})

    # the folder is kept for its log when the run went wrong
    if not trace_file.exists():
        raise ScenarioError(f"the simulator wrote no traces (see {work / 'sim.log'})")
    with open(trace_file, "rb") as handle:
        outcomes = pickle.load(handle)
    shutil.rmtree(work)
    if len(outcomes) != len(scenarios):
        raise ScenarioError(f"{len(outcomes)} traces for {len(scenarios)} scenarios")
    failed = [f"{outcome['name']}: {outcome['error']}" for outcome in outcomes if "error" in outcome]
    if failed:
        raise ScenarioError("; ".join(failed))
    return outcomes
