# ------------------------------------------------------------------------------
# model_decks.py    Decks and ngspice runs of the model bench
# ------------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import time as clock
from dataclasses import dataclass, field

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The code inputs of the oscillator fixture, in its port order. The fixture
# and the code sources are written from this list and from code_levels
# alone, so a change of the banks' ports is made here.

FIXTURE_CODES = ("C3 C2 C1 C0 T6 T5 T4 T3 T2 T1 T0 F3 F2 F1 F0 Q2 Q1 Q0 D "
                 "P7 P6 P5 P4 P3 P2 P1 P0 PW").split()


def code_levels(coarse, fine, quarter, dither, prop, pulse, window):
    """Level (0 or 1) of each fixture code input. The fine code is 16 steps
    a thermometer cell, from T0 up, plus the binary part on F3..F0. quarter
    and prop count the cells on, as the logic's thermometers set them:
    quarter cells from Q0 up, units from P1 up. pulse is P0 and window is
    PW."""
    if not (0 <= coarse < 16 and 0 <= fine < 128 and 0 <= quarter <= 3 and 0 <= prop <= 7):
        raise BenchError(f"codes out of range: {coarse} {fine} {quarter} {prop}")
    levels = {}
    for bit in range(4):
        levels[f"C{bit}"] = (coarse >> bit) & 1
    for cell in range(7):
        levels[f"T{cell}"] = int(cell < fine // 16)
    for bit in range(4):
        levels[f"F{bit}"] = ((fine % 16) >> bit) & 1
    for cell in range(3):
        levels[f"Q{cell}"] = int(cell < quarter)
    levels["D"] = int(bool(dither))
    for unit in range(1, 8):
        levels[f"P{unit}"] = int(unit <= prop)
    levels["P0"] = int(bool(pulse))
    levels["PW"] = int(bool(window))
    if sorted(levels) != sorted(FIXTURE_CODES):
        raise BenchError("the code levels do not match the fixture's ports")
    return levels


def fixture_instance(name="xfix", lp="lp", ln="ln", vdda="vdda", vdd="vdd", vss="0", prefix="code_"):
    nodes = " ".join(prefix + port.lower() for port in FIXTURE_CODES)
    return f"{name} {lp} {ln} {vdda} {vdd} {vss} {nodes} osc_fixture"


def code_sources(schedule, vdd, edge=50e-12, prefix="code_"):
    """One source a fixture input. schedule is a list of (time, levels),
    the first at time 0; each change is a ramp of length edge centred on
    its time, as the logic's bridge drives the kit buffers."""
    if not schedule or schedule[0][0] != 0:
        raise BenchError("the code schedule must start at time 0")
    lines = []
    for port in FIXTURE_CODES:
        level = schedule[0][1][port]
        points = [(0.0, level)]
        for time, levels in schedule[1:]:
            if levels[port] != level:
                points.append((time - edge / 2, level))
                points.append((time + edge / 2, levels[port]))
                level = levels[port]
        if len(points) == 1:
            lines.append(f"v{prefix}{port.lower()} {prefix}{port.lower()} 0 {level * vdd:g}")
        else:
            body = " ".join(f"{time:.6e} {value * vdd:g}" for time, value in points)
            lines.append(f"v{prefix}{port.lower()} {prefix}{port.lower()} 0 pwl({body})")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Corner and runs
# ------------------------------------------------------------------------------

@dataclass
class Run:
    name:    str
    seconds: float
    log:     str


@dataclass
class Corner:
    folder:  str
    header:  str
    netlist: str
    vdd:     float
    name:    str
    coil_q:  float
    runs:    list = field(default_factory=list)

    @classmethod
    def from_environment(cls):
        def setting(name):
            value = os.environ.get(f"SIGNOFF_{name}", "")
            if not value:
                raise BenchError(f"SIGNOFF_{name} is not set, so this is not a signoff run")
            return value
        corner = cls(folder=setting("DIR"), header=setting("HEADER"), netlist=setting("NETLIST"),
                     vdd=float(setting("VDD")), name=setting("CORNER"),
                     coil_q=float(setting("COIL_Q")))
        corner.prepare()
        return corner

    def prepare(self):
        kit = os.environ.get("PDK_ROOT", "/opt/pdk")
        os.environ["PDK_ROOT"] = kit
        os.environ["PDK"] = "ihp-sg13g2"
        init = os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(init):
            raise BenchError(f"the kit's {init} is missing")
        os.makedirs(self.folder, exist_ok=True)
        with open(init) as source, open(os.path.join(self.folder, ".spiceinit"), "w") as target:
            target.write(source.read() + "\nset num_threads=1\n")

    def includes(self, *files):
        kit = os.environ["PDK_ROOT"]
        paths = [self.header, self.netlist,
                 os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                              "sg13g2_stdcell.spice")]
        paths += [os.path.join(ROOT, path) for path in files]
        for path in paths:
            if not os.path.isfile(path):
                raise BenchError(f"include {path} is missing")
        return "\n".join(f'.include "{path}"' for path in paths)

    def path(self, name):
        return os.path.join(self.folder, name)

    def net(self, cell, instance, path):
        return inner_net(f'.include "{self.netlist}"', cell, instance, path)


# ------------------------------------------------------------------------------
# Inner nets
# ------------------------------------------------------------------------------
# A deck names an inner net as the schematic does (xfast.master_p). An
# extracted cell is flat, and signoff names its nets with the instances
# joined by underscores (xfast_master_p), so the form that the included
# netlist holds is looked up. A net found in neither form is an error, so
# that no .ic or probe is lost without notice.

def subcircuits(text, depth=0):
    """Ports and element lines of each subcircuit, by lower-case name.
    .include lines are followed, .lib sections (models) are not."""
    if depth > 4:
        raise BenchError(".include nested more than four deep")
    cells = {}
    name = None
    for line in text.replace("\n+", " ").splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] in (".include", ".inc"):
            included = line.split()[1].strip("\"'")
            if not os.path.isfile(included):
                raise BenchError(f"cannot read the included netlist {included}")
            with open(included) as handle:
                cells.update(subcircuits(handle.read(), depth + 1))
        elif words[0] == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            body = []
        elif words[0] == ".ends" and name:
            cells[name] = (ports, body)
            name = None
        elif name and words[0][0] not in ".*":
            body.append(words)
    return cells


def holds(cell, net):
    ports, body = cell
    return net in ports or any(net in words[1:] for words in body)


def inner_net(netlist, cell, instance, path):
    """Probe path of the net path (instances and net joined by dots) of
    cell, whose instance in the deck is instance."""
    cells = subcircuits(netlist)
    top = cell.lower()
    if top not in cells:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    parts = path.lower().split(".")
    current = top
    for part in parts[:-1]:
        found = [[word for word in words if "=" not in word][-1]
                 for words in cells[current][1] if words[0] == part and part.startswith("x")]
        current = found[0] if found and found[0] in cells else None
        if current is None:
            break
    if current is not None and holds(cells[current], parts[-1]):
        net = ".".join(parts)
    elif holds(cells[top], "_".join(parts)):
        net = "_".join(parts)
    else:
        raise BenchError(f"{cell} holds no net {path}, neither in its hierarchy nor flat as {'_'.join(parts)}")
    return f"{instance}.{net}" if instance else net


ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|failed!|singular matrix", re.IGNORECASE | re.MULTILINE)


def start(corner, name, deck):
    with open(corner.path(f"{name}.sp"), "w") as handle:
        handle.write(deck)
    for stale in (f"{name}.log",):
        if os.path.exists(corner.path(stale)):
            os.remove(corner.path(stale))
    log = open(corner.path(f"{name}.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=corner.folder,
                               stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def finish(corner, name, process, status, usage):
    code = os.waitstatus_to_exitcode(status)
    with open(corner.path(f"{name}.log")) as handle:
        text = handle.read()
    corner.runs.append(Run(name, usage.ru_utime + usage.ru_stime, text))
    print(f"# ngspice run {name}: {usage.ru_utime + usage.ru_stime:.1f} s of CPU", flush=True)
    found = ERRORS.search(text)
    if code != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {code}"
        raise BenchError(f"ngspice run {name} failed: {reason} (see {corner.path(name + '.log')})")
    return text


# ------------------------------------------------------------------------------
# Oscillator decks
# ------------------------------------------------------------------------------
# The fixture starts from its DC point and is kicked by a current pulse of
# 100 ps across the tank, as in the osc bench. A survey run starts from the
# DC point with a kick of SURVEY_KICK. Later runs start the core's tail at
# the mean that the survey read and scale the kick so that the first swing
# lies 3 % above the settled one, which takes most of the start-up drift
# of the core's bias out.
# OSCILLATOR_STEP is the fixed step of the osc and loop decks.

OSCILLATOR_STEP = 2e-12
TAIL = "xfix.xdco.xcore.tail"
SURVEY_KICK = 12e-3
KICK_RATIO = 1.03
KICK_WINDOW = 0.3e-9


def oscillator_deck(corner, title, schedule, stop, table, extra="", saved="v(lp) v(ln)",
                    step=OSCILLATOR_STEP, start=None):
    """start is (tail, kick) of a run after the survey, None for a survey
    run."""
    kick = start[1] if start else SURVEY_KICK
    return "\n".join([
        f"* {title}",
        corner.includes("spice/dco.spice", "benches/osc_fixture.spice"),
        "vsupa vdda 0 {vdd}",
        "vsupd vdd  0 {vdd}",
        code_sources(schedule, corner.vdd),
        fixture_instance(),
        f"ikick lp ln pulse(0 {kick:.6g} 0 10p 10p 100p 1)",
        f".ic v({TAIL})={start[0]:.6g}" if start else "",
        extra,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {step:g} {stop:.6e} 0 {step:g}",
        f"wrdata {table} {saved}",
        ".endc",
        ".end", ""])


def next_start(table, kick, begin, end):
    """Tail mean and scaled kick for the next run, from a run's table with
    v(lp), v(ln) and the tail, read over a settled window."""
    missing = {"time", "v(lp)", "v(ln)", f"v({TAIL})"} - set(table)
    if missing:
        raise BenchError(f"the run's table holds no {', '.join(sorted(missing))}")
    time = table["time"]
    difference = table["v(lp)"] - table["v(ln)"]
    window = (time >= begin) & (time <= end)
    first = difference[time <= KICK_WINDOW]
    if not window.any() or first.size == 0 or first.max() <= 0:
        raise BenchError("the run holds no start-up swing or no settled window")
    tail = float(np.mean(table[f"v({TAIL})"][window]))
    return tail, kick * KICK_RATIO * float(difference[window].max()) / float(first.max())


def pulse_train(name, plus, minus, times, current, width, edge=2e-12):
    """Current pulses of one height from plus to minus, centred on times."""
    points = [(0.0, 0.0)]
    for time in sorted(times):
        begin = time - width / 2 - edge
        if begin <= points[-1][0]:
            raise BenchError("the pulses of a train overlap")
        points += [(begin, 0.0), (begin + edge, current),
                   (begin + edge + width, current), (begin + 2 * edge + width, 0.0)]
    body = " ".join(f"{time:.6e} {value:g}" for time, value in points)
    return f"{name} {plus} {minus} pwl({body})"


# The detector with its loop loads on the fixture's supplies: REF through
# refbuf from a source behind 100 Ohm, loaded by the counters' restart flop,
# the logic's inverter and 20 fF; DIV and DIVB from a pair sized as the
# counters' output pair with 12 fF each; EARLY into the logic's inverter.
def detector_group(ref, div):
    return "\n".join([
        f"vref   refin 0 {ref}",
        "rref   refin refsrc 100",
        "xrefb  refsrc REF vdd 0 refbuf",
        "xgo    rstl REF gol vdd 0 cnt_dff",
        "vrstl  rstl 0 0",
        "xrefl  refl REF vdd 0 sg13g2_inv_1",
        "xwref  REF 0 cparasitic C=20f",
        f"vdiv   divsrc 0 {div}",
        "xdivbp DIVB divsrc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1",
        "xdivbn DIVB divsrc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xdivp  DIV DIVB vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1",
        "xdivn  DIV DIVB 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
        "xwdiv  DIV 0 cparasitic C=12f",
        "xwdivb DIVB 0 cparasitic C=12f",
        "xdut   REF DIV DIVB EARLY vdd 0 bbpd",
        "xearly earlyl EARLY vdd 0 sg13g2_inv_1",
        "xwout  EARLY 0 cparasitic C=10f"])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


# ------------------------------------------------------------------------------
# Runs with prerequisites
# ------------------------------------------------------------------------------
# Each job is (name, make, needs): make() returns the deck once every job
# named in needs has finished, so it can place itself from their results.
# Ready jobs start in list order, at most parallel at once.

def cpu_seconds():
    """CPU time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def run_jobs(corner, jobs, parallel=1, timeout=1800):
    waiting = list(jobs)
    running = []
    finished = set()
    names = {name for name, _, _ in jobs}
    for name, _, needs in jobs:
        unknown = set(needs) - names
        if unknown:
            raise BenchError(f"job {name} needs unknown jobs {sorted(unknown)}")
    try:
        while waiting or running:
            for entry in list(waiting):
                if len(running) >= parallel:
                    break
                name, make, needs = entry
                if set(needs) <= finished:
                    waiting.remove(entry)
                    running.append((name, start(corner, name, make()), clock.monotonic()))
            if not running:
                raise BenchError(f"jobs {[name for name, _, _ in waiting]} wait on each other")
            for entry in list(running):
                name, process, begun = entry
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    running.remove(entry)
                    process.returncode = 0
                    finish(corner, name, process, status, usage)
                    finished.add(name)
                elif clock.monotonic() - begun > timeout:
                    raise BenchError(f"ngspice run {name} took over {timeout:.0f} s")
            clock.sleep(0.05)
    except BaseException:
        for _, process, _ in running:
            if process.returncode is None:
                process.kill()
                try:
                    os.wait4(process.pid, 0)
                except ChildProcessError:
                    pass
        raise
