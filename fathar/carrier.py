# ============================================================================
# carrier.py    Carrier runs of the macro and the rectifier
# ============================================================================

import dataclasses
import functools
import math
import multiprocessing
import os
import re
import resource
import sys
import time as clock
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import measure
from .spice import Session, SpiceError

ROOT                = Path(__file__).resolve().parent.parent
FREQUENCY           = 915e6
PERIOD              = 1 / FREQUENCY
STEP                = PERIOD / 100
SWITCH_ON           = round(8e-6 / PERIOD) * PERIOD
RECTIFIER_SWITCH_ON = round(100e-9 / PERIOD) * PERIOD
# Largest step: the carrier is resolved by the truncation-error control, about 50 points a cycle,
# and a larger limit lets the carrier-off settling before SWITCH_ON take few points.
TMAX = 5e-9

# Blocks whose supply current counts as delivered power
METERED = ("Xreference", "Xregulator", "Xreset", "Xlimiter")

# Meters of the blocks whose current is delivered power, the limiter's being a loss
SUPPLIED = tuple(f"i(vmeter_{name.lower()})" for name in METERED if name != "Xlimiter")

# Nodes of the benches' own sources and meters, which a handed-over state leaves to the operating point
BENCH_NODES = re.compile(r"(sourcep|sourcen|middle|antennap|antennan|lossp|lossn|pinp|pinn|amplitude|carrier|hold|"
                         r"trimbit\d|trimsource\d|pdlevel|pdhigh|pdsource|vrect_x\w+)$")

# Search bench instances, read first in both decks as in netlist/fathar.spice
RECTIFIER_PART = ("Xtuning", "Xrectifier", "Xlimiter")

# Source of the 650 mV starts: amplitude at the pins, VRECT held, tolerance, rounds, cycles a reading and a warm-up
# that covers the 1500 cycles the bias nodes take to recover from the carrier's start
START_SOURCE = (0.65, 1.05, 0.003, 12, 20, 1500)

# Blocks fed by the rectifier, for runs with VRECT imposed
BLOCKS = ("Xreference", "Xregulator", "Xreset")

# Carrier-off runs: wake-up after PD, dwell of each trim code and curve point, reading window at a dwell's end
REST_WAKE     = 6e-6
TRIM_DWELL    = 3e-6
CURVE_DWELL   = 2e-6
REST_WINDOW   = 0.5e-6

# Largest step of a carrier-off run, and of one made again from rest. With 20 ns some runs stopped with a time
# step too small a few hundred ns after a step of the hold, and far fewer with 10 ns, which costs a carrier bench
# about a quarter more (doc/failures.rst 2.22).
REST_STEP       = 20e-9
REST_STEP_AGAIN = 10e-9

# What ngspice prints when it gives up on a run's operating point or on its steps
GAVE_UP = re.compile(r"(?i)timestep too small|operating point could not be simulated")

# Final run of a point: cycles held, cycles free, window of the figures and of the drift
HELD_CYCLES   = 100
FREE_CYCLES   = 100
WINDOW_CYCLES = 50


class BenchError(RuntimeError):
    """A carrier run that can't give a trustworthy figure."""


@dataclasses.dataclass
class Corner:
    name: str
    temp: float
    header: str
    netlist: str
    folder: Path

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]))


# ----------------------------------------------------------------------------
# Bench process
# ----------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    """Run a bench and print its figures; a run that can't give them ends the process non-zero with the reason."""
    try:
        with phase(Corner.from_environment(), "whole bench"):
            figures = bench()
        report(figures)
    except (BenchError, measure.MeasureError, SpiceError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def cpu_seconds():
    """CPU time of this process and of the finished ones it started."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def phase(corner, name, *workers):
    """Wall and CPU time of one step of a bench, appended to phases.log in the run folder. A worker's process is
    still running, so its time is counted from what it reports."""
    wall, cpu = clock.monotonic(), cpu_seconds() + sum(worker.cpu for worker in workers)
    try:
        yield
    finally:
        used = cpu_seconds() + sum(worker.cpu for worker in workers) - cpu
        with open(corner.folder / "phases.log", "a") as log:
            log.write(f"{name:<24} wall {clock.monotonic() - wall:8.1f} s   cpu {used:8.1f} s\n")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def top_instances(metered=METERED, kept=None):
    """The instances of netlist/fathar.spice at bench level, in netlist order, with an ammeter in the supply of
    each metered block; kept, if given, names the only instances taken."""
    text = (ROOT / "netlist" / "fathar.spice").read_text()
    body = re.search(r"(?ims)^\.subckt\s+fathar\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise BenchError("netlist/fathar.spice holds no subcircuit fathar")
    lines, meters = [], []
    for line in body[2].split("\n"):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if kept is not None and name not in kept:
            continue
        nodes = ["0" if node == "VSS" else node for node in nodes]
        if name in metered:
            if "VRECT" not in nodes:
                raise BenchError(f"{name} has no VRECT pin")
            nodes = [f"VRECT_{name}" if node == "VRECT" else node for node in nodes]
            meters.append(f"Vmeter_{name} VRECT VRECT_{name} 0")
        lines.append(" ".join([name, *nodes, cell]))
    if kept is not None and len(lines) != len(kept):
        raise BenchError("netlist/fathar.spice lacks one of " + ", ".join(kept))
    return "\n".join(lines + meters)


def trim_inputs(code=8):
    """TRIM3..TRIM0 through 1 kOhm, each high at VRECT while its DC bit source is 1."""
    return "\n".join(f"Vtrimbit{bit} trimbit{bit} 0 {code >> bit & 1}\n"
                     f"Btrim{bit} trimsource{bit} 0 V=v(trimbit{bit})*v(VRECT)\n"
                     f"Rtrim{bit} trimsource{bit} TRIM{bit} 1k" for bit in (3, 2, 1, 0)) + "\n"


def fixture(switch_on, handed=None):
    """Carrier source and antenna up to the pins.

    With handed (the carrier's time at the handed-over state), the carrier runs from the start with that phase,
    and the source resistors are open for the operating point, so that the antenna holds no current while the
    handed-over node voltages are imposed, as at the zero crossing of its current where the state was taken."""
    if handed is None:
        gate = f"V=time > {switch_on!r} ? 1 : 0"
        phase, resistors = "time", ("Rsourcep sourcep antennap 0.86", "Rsourcen sourcen antennan 0.86")
    else:
        gate, phase = "V=1", f"(time+{handed!r})"
        resistors = tuple(f"B{name} {plus} {minus} I=v({plus},{minus})/(time > 1e-12 ? 0.86 : 1e12)"
                          for name, plus, minus in (("switchp", "sourcep", "antennap"), ("switchn", "sourcen", "antennan")))
    return f"""* source amplitude control, volts of source peak
* The carrier is gated on at a zero crossing, where the source is continuous. A
* PWL edge there set a breakpoint, which stopped carrier-off runs of the macro
* at slow_cold with a time step too small.
Vamplitude amplitude 0 0
Bcarrier carrier 0 {gate}
Bsourcep sourcep middle V=v(carrier)*v(amplitude)/2*sin({2 * math.pi * FREQUENCY!r}*{phase})
Bsourcen middle sourcen V=v(carrier)*v(amplitude)/2*sin({2 * math.pi * FREQUENCY!r}*{phase})
Rmiddle middle 0 100meg

* antenna: 1.72 Ohm source, 6.0 nH with 1.72 Ohm loss, split about the midpoint
{resistors[0]}
Lantennap antennap lossp 3n
Rlossp lossp pinp 0.86
Vpinp pinp RFP 0
{resistors[1]}
Lantennan antennan lossn 3n
Rlossn lossn pinn 0.86
Vpinn pinn RFN 0
"""


def deck(corner, load_ohms, handed=None):
    """Macro, antenna fixture, VRECT hold, load and pin drivers."""
    return f"""* fathar carrier bench
.include "{corner.header}"
.include "{corner.netlist}"
.options method=gear reltol=1e-4

{fixture(SWITCH_ON, handed)}
{top_instances()}

* VRECT held through the bench resistor, opened for free runs
Vhold hold 0 1.1
Rhold hold VRECT 20

{sensor_and_inputs(load_ohms)}"""


def sensor_and_inputs(load_ohms):
    """Sensor load, PD and trim, as every deck of the macro's blocks has them."""
    return f"""* sensor: load at VREG, its reset input on PG
Rload VREG 0 {load_ohms}
CPG PG 0 50f

* static inputs through 1 kOhm, high at VRECT
* PD is released at 100 ns while pdhigh is 1, and stays low while it is 0.
Vpdlevel pdlevel 0 pwl(0 1 100n 1 101n 0)
Vpdhigh pdhigh 0 1
Bpd pdsource 0 V=v(pdlevel)*v(pdhigh)*v(VRECT)
Rpd pdsource PD 1k
{trim_inputs()}"""


def blocks_deck(corner, load_ohms, rise=None):
    """Reference, regulator and reset alone, with VRECT held or following a rise given as (times, voltages).

    The rise is written into the deck, because ngspice cuts a command line, and with it an altered PWL, near
    1000 characters without a word."""
    if rise is None:
        wave = "0"
    else:
        pairs = [f"{time:.6e} {vrect:.6f}" for time, vrect in zip(*rise)]
        wave = "pwl(\n" + "\n".join("+ " + " ".join(pairs[at:at + 6]) for at in range(0, len(pairs), 6)) + "\n+ )"
    return f"""* fathar blocks bench
.include "{corner.header}"
.include "{corner.netlist}"
.options method=gear reltol=1e-4

{top_instances(kept=BLOCKS)}

* VRECT held through the bench resistor, or following the rise through its own
Vhold hold 0 1.1
Rhold hold VRECT 20
Vrise rise 0 {wave}
Rrise rise VRECT 1e12

* no carrier, but the carrier-off runs of the macro set its amplitude
Vamplitude amplitude 0 0

{sensor_and_inputs(load_ohms)}"""


def rectifier_deck(corner):
    """Pins, rectifier and limiter alone, with VRECT held."""
    return f"""* fathar rectifier search bench
.include "{corner.header}"
.include "{corner.netlist}"
.options method=gear reltol=1e-4

{fixture(RECTIFIER_SWITCH_ON)}
{top_instances(metered=("Xlimiter",), kept=RECTIFIER_PART)}

* VRECT held through the bench resistor
Vhold hold 0 1.1
Rhold hold VRECT 20
"""


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Point:
    """A carrier amplitude at the pins and a load at VREG, with the blocks' settled current against VRECT."""
    amplitude: float
    load_ohms: float
    vrect: float
    rest: tuple = None
    source: float = None


@dataclasses.dataclass
class Settled:
    """A point found on the rectifier alone."""
    vrect: float
    source: float
    settle_error: float
    amplitude_error: float
    slope: float
    output: float
    trials: int
    state: dict = None
    handed: float = None


# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

class Bench:
    """One ngspice session on one deck."""

    def __init__(self, corner, text, log_name):
        self.corner = corner
        self.session = Session(corner.folder / f"{log_name}.log")
        self.session.load(text)

    def command(self, text):
        return self.session.command(text)

    def vector(self, name):
        return self.session.vector(name)

    def pins(self, time, start, stop):
        return measure.amplitude(time, self.vector("v(rfp)") - self.vector("v(rfn)"), start, stop)

    def run_cycles(self, cycles):
        self.now += cycles * PERIOD
        self.command("delete all")
        self.command(f"stop when time > {self.now!r}")
        self.command("resume")
        time = self.vector("time")
        if time[-1] < self.now - PERIOD:
            raise BenchError(f"the transient stopped at {time[-1]:.4g} s before {self.now:.4g} s")
        return time


class Rectifier(Bench):
    """Rectifier and limiter alone, for the searches: several times cheaper a cycle than the macro."""

    def __init__(self, corner):
        super().__init__(corner, rectifier_deck(corner), "search")
        self.nodes = node_names(self)

    def start(self, vrect, source, states=True):
        """The carrier switched on at RECTIFIER_SWITCH_ON with VRECT held; with states, every node is saved for a
        hand-over."""
        self.command("destroy all")
        self.command(f"alter vhold dc={vrect}")
        self.command("alter vamplitude dc=0")
        self.command("save time v(rfp) v(rfn) v(vrect) i(vhold) i(vmeter_xlimiter) lantennap#branch")
        # Saves add up. A save line of some 2000 characters once failed with a parse error that the same line
        # passed in another run, so the node list goes in short lines.
        for at in range(0, len(self.nodes) if states else 0, 10):
            self.command("save " + " ".join(f"v({node})" for node in self.nodes[at:at + 10]))
        self.command("delete all")
        self.command(f"alter vamplitude dc={source}")
        self.now = RECTIFIER_SWITCH_ON
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {STEP!r} 1 0 {TMAX!r}")

    def search(self, point, trials=8, cycles=40, warmup=600):
        """Held VRECT for zero net storage current against the blocks' settled current, with the source scaled to
        the pin amplitude.

        Each trial continues from the last one's full state. The root comes from a straight line through the
        latest trials, so that one noisy reading can't throw the search, and each time the trials straddle the root
        they are made twice as long, up to 80 cycles, so that slow bias nodes average out. The warm-up is long
        and the trials few, because the bias nodes recover over about 1500 cycles from the carrier's start and
        readings at one VRECT keep moving with the trials before them. The search aims at half the accepted
        errors, so that the macro's final run keeps a margin.
        """
        vrect, source, amplitude = point.vrect, point.source or point.amplitude / 7.3, point.amplitude
        self.start(vrect, source)
        self.run_cycles(warmup)
        history = []
        for trial in range(trials):
            time = self.run_cycles(cycles)
            start, stop = measure.window(time, FREQUENCY, cycles // 2)
            measured = self.pins(time, start, stop)
            held = measure.mean(time, self.vector("i(vhold)"), start, stop)
            limiter = measure.mean(time, self.vector("i(vmeter_xlimiter)"), start, stop)
            level = measure.mean(time, self.vector("v(vrect)"), start, stop)
            surplus = held - float(np.interp(level, *point.rest))
            # The hold takes the whole output here, so VRECT sits above the held value by its drop; the point and
            # the slope are taken at the VRECT read, where the macro's hold will carry next to no current.
            history.append((level, surplus, source, measured))
            self.session.note(f"trial {trial}: VRECT {vrect:.4f} V held, {level:.4f} V read, surplus {surplus * 1e6:.3f} uA, "
                              f"pins {measured * 1e3:.2f} mV, source {source * 1e3:.3f} mV, {cycles} cycles")
            slope = _slope(history[-5:])
            settled = Settled(level, source, abs(surplus / slope), abs(measured / amplitude - 1), slope, held + limiter, trial + 1)
            if settled.amplitude_error <= 0.005 and settled.settle_error <= 0.5e-3:
                return self.hand_over(settled)
            if len(history) > 1 and history[-2][1] * surplus < 0:
                cycles = min(2 * cycles, 80)
            # Steps double once while the surplus keeps its sign, for a flat stretch where the slope says little,
            # and stay within 30 mV, because the bias nodes need microseconds to recover from a larger one.
            same = next((count for count, entry in enumerate(reversed(history)) if entry[1] * surplus <= 0), len(history))
            step = -surplus / slope * 2 ** min(max(same - 2, 0), 1)
            target = level + float(np.clip(step, -0.03, 0.03))
            # Once the latest four trials bracket the root, the next one stays inside the bracket, because a
            # reading taken soon after a large step can be off by tens of microamperes. Older trials are left out,
            # since the bias nodes keep settling over hundreds of cycles at one VRECT.
            recent = history[-4:]
            below = next((entry[0] for entry in reversed(recent) if entry[1] > 0), None)
            above = next((entry[0] for entry in reversed(recent) if entry[1] < 0), None)
            if below is not None and above is not None and below < above:
                margin = 0.1 * (above - below)
                target = min(max(target, below + margin), above - margin)
            vrect = min(max(vrect + target - level, 0.3), 2.3)
            source *= amplitude / measured
            if trial < trials - 1:
                self.command(f"alter vhold dc={vrect}")
                self.command(f"alter vamplitude dc={source}")
        self.session.note(f"no settled point after {trials} trials; the last one is kept")
        return self.hand_over(settled)

    def hand_over(self, settled):
        """The node voltages at the antenna current's last rising zero crossing, and the carrier's time there, for
        the macro's final run to start from."""
        time, current = self.vector("time"), self.vector("lantennap#branch")
        crossings = np.flatnonzero((current[:-1] < 0) & (current[1:] >= 0))
        if not crossings.size or time[crossings[-1]] < time[-1] - 2 * PERIOD:
            raise BenchError("the antenna current has no zero crossing in the last two cycles")
        index = crossings[-1]
        share = -current[index] / (current[index + 1] - current[index])
        settled.handed = float(time[index] + share * (time[index + 1] - time[index]))
        settled.state = {}
        for node in self.nodes:
            values = self.vector(f"v({node})")
            settled.state[node] = float(values[index] + share * (values[index + 1] - values[index]))
        return settled


    def source_for(self, amplitude, vrect, tolerance=0.003, rounds=12, cycles=20, warmup=100):
        """Source amplitude that gives amplitude at the pins with VRECT held at vrect, and the pins' last reading.

        The input resistance moves while the biases settle after the carrier starts, so the source is scaled
        until a reading lies within tolerance, for at most rounds readings."""
        source = amplitude / 7.3
        self.start(vrect, source, states=False)
        self.run_cycles(warmup)
        for _ in range(rounds):
            time = self.run_cycles(cycles)
            start, stop = measure.window(time, FREQUENCY, cycles // 2)
            measured = self.pins(time, start, stop)
            self.session.note(f"held at {vrect} V: pins {measured * 1e3:.2f} mV, source {source * 1e3:.3f} mV")
            if abs(measured / amplitude - 1) <= tolerance:
                break
            source *= amplitude / measured
            self.command(f"alter vamplitude dc={source}")
        return source, measured

    # ------------------------------------------------------------------------
    # Start from rest
    # ------------------------------------------------------------------------

    def from_rest(self, source, vrect, held=True):
        """Every node at 0 V and the carrier switched on at RECTIFIER_SWITCH_ON, VRECT held at vrect through the
        bench resistor or left free; paused at the switch-on."""
        self.command("destroy all")
        self.command(f"alter vhold dc={vrect}")
        self.command(f"alter rhold {20 if held else 1e12}")
        self.command(f"alter vamplitude dc={source}")
        self.command("save time v(rfp) v(rfn) v(vrect) i(vhold) i(vmeter_xlimiter)")
        self.command("delete all")
        self.now = RECTIFIER_SWITCH_ON
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {STEP!r} 1 0 {TMAX!r} uic")

    def ladder(self, source, rungs, window=50, least=2, most=10, tolerance=(1e-6, 0.02), amplitude=None, fresh=True):
        """Held current with VRECT held at each rung in turn, in one run from the lowest rung up: from rest, or
        continuing the paused run without fresh.

        Each rung is read window by window until two windows in a row agree within the absolute or relative
        tolerance, or most windows have passed, and its last window is kept. With amplitude, the source is scaled
        after every window towards that amplitude at the pins, and a rung also waits for the pins to come within
        half a percent. The charge of a rung is what its step took from the rectifier beyond the rung's last
        reading, the hold's spike and the recovery after it, which holds the pump and bias nodes' share. The run
        stays paused at the last rung."""
        if fresh:
            self.from_rest(source, rungs[0])
        else:
            self.command(f"alter vamplitude dc={source}")
        length = window * PERIOD
        found = []
        for vrect in rungs:
            self.command(f"alter vhold dc={vrect}")
            readings = []
            for count in range(1, most + 1):
                time = self.run_cycles(window)
                start, stop = measure.window(time, FREQUENCY, window)
                readings.append(measure.mean(time, self.vector("i(vhold)"), start, stop))
                pins = self.pins(time, start, stop)
                change = readings[-1] - readings[-2] if len(readings) > 1 else math.inf
                steady = abs(change) <= max(tolerance[0], tolerance[1] * abs(readings[-1]))
                near = amplitude is None or abs(pins / amplitude - 1) <= 0.005
                self.session.note(f"rung {vrect:.4f} V, window {count}: {readings[-1] * 1e6:.3f} uA, change {change * 1e6:+.3f} uA, "
                                  f"pins {pins * 1e3:.2f} mV, source {source * 1e3:.3f} mV")
                if count >= least and steady and near:
                    break
                if amplitude is not None:
                    source *= amplitude / pins
                    self.command(f"alter vamplitude dc={source}")
            charge = length * sum(readings[-1] - reading for reading in readings)
            found.append(Rung(vrect, measure.mean(time, self.vector("v(vrect)"), start, stop), readings[-1], pins, source,
                              count * window, change, steady and near, charge))
        return found

    def free_start(self, source, level, limit, chunk=250):
        """From rest with VRECT free and no load but the limiter, until VRECT passes level or for limit after
        the switch-on. Returns the time to level (None if not reached) and the waveform after the switch-on."""
        self.from_rest(source, 0.0, held=False)
        end = self.now + limit
        while self.now < end - PERIOD / 2:
            self.now = min(self.now + chunk * PERIOD, end)
            self.command("delete all")
            self.command(f"stop when time > {self.now!r}")
            self.command(f"stop when v(vrect) > {level!r}")
            self.command("resume")
            time, vrect = self.vector("time"), self.vector("v(vrect)")
            self.session.note(f"free start: VRECT {vrect[-1]:.4f} V at {(time[-1] - RECTIFIER_SWITCH_ON) * 1e6:.3f} us")
            if vrect[-1] > level:
                break
            if time[-1] < self.now - PERIOD:
                raise BenchError(f"the free start stopped at {time[-1]:.4g} s with VRECT at {vrect[-1]:.4g} V")
        kept = time >= RECTIFIER_SWITCH_ON
        reached = measure.rise_time(time, vrect, level, RECTIFIER_SWITCH_ON)
        return reached, time[kept] - RECTIFIER_SWITCH_ON, vrect[kept]

    def capacitance(self, voltages, step=0.02, settle=200e-9, dwell=60e-9):
        """Small-signal capacitance at VRECT with the carrier off, from the charge that a step of the hold draws
        through the bench resistor at each voltage. The current before the step is subtracted, so that the
        replicas' feeds and the limiter do not count."""
        self.command("destroy all")
        self.command("alter vamplitude dc=0")
        self.command("alter rhold 20")
        self.command(f"alter vhold dc={voltages[0]}")
        self.command("save time v(vrect) i(vhold)")
        self.command("delete all")
        self.now = settle
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {STEP!r} 1 0 {TMAX!r}")
        found = []
        for vrect in voltages:
            self.command(f"alter vhold dc={vrect}")
            self._pause_at(self.now + settle)
            before = self.vector("v(vrect)")[-1], self.vector("i(vhold)")[-1]
            self.command(f"alter vhold dc={vrect + step}")
            first = self.now
            time = self._pause_at(self.now + dwell)
            kept = time >= first
            current = self.vector("i(vhold)")[kept]
            charge = -np.trapezoid(current - before[1], time[kept])
            after = self.vector("v(vrect)")[-1]
            if after - before[0] < step / 2:
                raise BenchError(f"the hold step at {vrect} V moved VRECT by {(after - before[0]) * 1e3:.2f} mV")
            found.append(charge / (after - before[0]))
            self.session.note(f"capacitance at {vrect} V: {found[-1] * 1e12:.2f} pF")
        return np.asarray(voltages, dtype=float) + step / 2, np.array(found)

    def _pause_at(self, moment):
        self.now = moment
        self.command("delete all")
        self.command(f"stop when time > {self.now!r}")
        self.command("resume")
        time = self.vector("time")
        if time[-1] < self.now - 1e-12:
            raise BenchError(f"the carrier-off run stopped at {time[-1]:.4g} s before {self.now:.4g} s")
        return time


@dataclasses.dataclass
class Rung:
    """One held level of a ladder: the hold's voltage, VRECT and current read, the pins and the source, the cycles
    spent, the last change between windows, whether it settled and the charge its step took."""
    held: float
    vrect: float
    current: float
    pins: float
    source: float
    cycles: int
    change: float
    settled: bool
    charge: float


def node_names(bench):
    """The deck's node voltages that a handed-over state can impose: every node but the compact models' own,
    whose names the .ic line does not take, and the bench's sources and meters."""
    bench.command("save all")
    bench.command(f"tran {STEP!r} {10 * STEP!r}")
    nodes = [name for name in bench.session.names()
             if name != "time" and "#" not in name and not BENCH_NODES.match(name)]
    bench.command("destroy all")
    if not nodes:
        raise BenchError("the deck shows no node voltages")
    return nodes


def _final_run(corner, text, saved, held, free):
    bench = Bench(corner, text, "final")
    bench.command("save " + " ".join(saved))
    bench.now = held * PERIOD
    bench.command(f"stop when time > {bench.now!r}")
    bench.command(f"tran {STEP!r} {(held + free) * PERIOD!r} 0 {TMAX!r}")
    time = bench.vector("time")
    if time[-1] < bench.now - PERIOD:
        raise BenchError(f"the final run stopped at {time[-1]:.4g} s")
    start, stop = measure.window(time, FREQUENCY, held // 2)
    surplus = measure.mean(time, bench.vector("i(vhold)"), start, stop)
    bench.command("alter rhold 1e12")
    bench.run_cycles(free)
    return {name: bench.vector(name) for name in saved}, surplus


def _on_rectifier(corner, method, arguments):
    rectifier = Rectifier(corner)
    return [getattr(rectifier, method)(*argument) for argument in arguments]


def on_rectifier(corner, method, arguments):
    """Calls of a Rectifier method in a process of its own, because the library holds one circuit a process and
    the macro's session must stay loaded for the final runs."""
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
        return pool.submit(_on_rectifier, corner, method, list(arguments)).result()


class Worker:
    """A bench kept in a process of its own across calls, so that its paused run can be continued after other
    sessions have run: the library holds one circuit a process."""

    def __init__(self, corner, kind, *arguments):
        self.corner, self.kind, self.arguments, self.cpu = corner, kind, arguments, 0.0
        self.pool = ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn"))

    def call(self, method, *arguments):
        result, used = self.pool.submit(_worker_call, self.corner, self.kind, self.arguments, method, arguments).result()
        self.cpu += used
        return result

    def close(self):
        self.pool.shutdown()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


_KEPT = {}


def _worker_call(corner, kind, built, method, arguments):
    start = cpu_seconds()
    if kind not in _KEPT:
        _KEPT[kind] = kind(corner, *built)
    return getattr(_KEPT[kind], method)(*arguments), cpu_seconds() - start


def settle_points(corner, points):
    """Settled points on the rectifier alone."""
    return on_rectifier(corner, "search", [(point,) for point in points])


def carrier_off(method):
    """A carrier-off run of the macro, made again once from every node at 0 V if ngspice gave up on it.

    Each run starts from an operating point that Newton seeks from the session's last solution, with PD high and
    nodes that float in power-down; where that fails, or the steps after a step of the hold fail, the whole run
    is made again from rest (uic) with steps of at most REST_STEP_AGAIN. Its readings come after the same wake-up
    and dwells, so they are the same settled levels."""
    @functools.wraps(method)
    def again(self, *arguments, **keywords):
        try:
            return method(self, *arguments, **keywords)
        except SpiceError as error:
            if not GAVE_UP.search(str(error)):
                raise
            self.session.note(f"{method.__name__}: run again from rest after {error}")
        self.from_rest = True
        try:
            return method(self, *arguments, **keywords)
        finally:
            self.from_rest = False
    return again


class Receiver(Bench):
    """The whole macro in one ngspice session, so that a trim code and its carrier runs share one mismatch draw."""

    from_rest = False     # set while a carrier-off run is made again from rest

    def __init__(self, corner, load_ohms, log_name="carrier"):
        super().__init__(corner, deck(corner, load_ohms), log_name)
        self.code = 8

    def rest_start(self):
        """Largest step and start of a carrier-off run: its operating point, or every node at 0 V with the smaller
        step when made again."""
        return f"{REST_STEP_AGAIN!r} uic" if self.from_rest else f"{REST_STEP!r}"

    def set_trim(self, code):
        for bit in range(4):
            self.command(f"alter vtrimbit{bit} dc={code >> bit & 1}")
        self.code = code

    def rest_run(self, first, saved):
        """A carrier-off run with PD released at 100 ns, paused once the blocks are awake."""
        self.command("destroy all")
        self.command("alter vamplitude dc=0")
        self.command("alter vpdhigh dc=1")
        self.command("alter rhold 20")
        self.command("save " + " ".join(saved))
        self.command("delete all")
        self.now = first
        self.command(f"stop when time > {first!r}")
        self.command(f"tran 20n 1 0 {self.rest_start()}")

    def dwell(self, length):
        """The run continued by length, with its fresh reading window as (time, start, stop)."""
        self.now += length
        self.command("delete all")
        self.command(f"stop when time > {self.now!r}")
        self.command("resume")
        time = self.vector("time")
        if abs(time[-1] - self.now) > 25e-9:
            raise BenchError(f"the carrier-off run stopped at {time[-1]:.4g} s before {self.now:.4g} s")
        return time, self.now - REST_WINDOW, time[-1]

    # ------------------------------------------------------------------------
    # Trim
    # ------------------------------------------------------------------------

    @carrier_off
    def trim(self, vrect=1.5, target=1.0, load_ohms=20e3):
        """Every code at 27 C with the carrier off and VRECT held, keeping the code nearest target.

        The codes follow each other in one run, each read over the last REST_WINDOW of its own dwell, after the
        blocks have woken once. VREG still moves by about 1 mV in the 0.5 us before REST_WAKE, so the first code
        gets a full dwell after it too."""
        self.command("option temp=27")
        self.command(f"alter vhold dc={vrect}")
        self.command(f"alter rload {load_ohms}")
        self.set_trim(0)
        self.rest_run(REST_WAKE, ["time", "v(vreg)"])
        readings = []
        for code in range(16):
            self.set_trim(code)
            time, start, stop = self.dwell(TRIM_DWELL)
            vreg = self.vector("v(vreg)")
            readings.append(measure.mean(time, vreg, start, stop))
            earlier = measure.mean(time, vreg, start - REST_WINDOW, start)
            self.session.note(f"trim code {code}: VREG {readings[-1]:.5f} V over {start:.4g} to {stop:.4g} s, "
                              f"{(readings[-1] - earlier) * 1e3:+.3f} mV on the window before")
        self.command(f"option temp={self.corner.temp}")
        return pick_code(readings, target), readings

    # ------------------------------------------------------------------------
    # Blocks at rest
    # ------------------------------------------------------------------------

    def blocks_curve(self, load_ohms, voltages=tuple(np.round(np.arange(2.2, 0.35, -0.15), 2))):
        """Settled supply current of reference, regulator and reset against VRECT, with the carrier off.

        The search compares the rectifier with this curve rather than with the blocks' momentary current, which
        lags every VRECT step by over a microsecond while the LDO and the reference recover. VRECT steps down
        from the top in one run, so that the blocks wake once."""
        voltages, levels = self.blocks_levels(load_ohms, voltages)
        return voltages, levels["supplied"]

    @carrier_off
    def blocks_levels(self, load_ohms, voltages, signals=()):
        """The blocks' settled supply current as in blocks_curve, with the mean of each of signals at every
        VRECT, all in rising VRECT."""
        self.command(f"alter rload {load_ohms}")
        self.set_trim(self.code)
        self.command(f"alter vhold dc={voltages[0]}")
        self.rest_run(REST_WAKE, ["time", *SUPPLIED, *signals])
        levels = {name: [] for name in ("supplied", *signals)}
        for voltage in voltages:
            self.command(f"alter vhold dc={voltage}")
            time, start, stop = self.dwell(CURVE_DWELL)
            total = sum(self.vector(name) for name in SUPPLIED)
            levels["supplied"].append(measure.mean(time, total, start, stop))
            for name in signals:
                levels[name].append(measure.mean(time, self.vector(name), start, stop))
            self.session.note(f"rest at {voltage} V: blocks {levels['supplied'][-1] * 1e6:.3f} uA")
        order = np.argsort(voltages)
        return np.array(voltages, dtype=float)[order], {name: np.array(values)[order] for name, values in levels.items()}

    # ------------------------------------------------------------------------
    # Carrier
    # ------------------------------------------------------------------------

    @carrier_off
    def rest_state(self, vrect, load_ohms):
        """Node voltages of the macro settled with the carrier off, PD released and VRECT held at vrect."""
        self.command("destroy all")
        self.command(f"alter vhold dc={vrect}")
        self.command("alter rhold 20")
        self.command(f"alter rload {load_ohms}")
        self.command("alter vamplitude dc=0")
        self.command("alter vpdhigh dc=1")
        self.set_trim(self.code)
        self.command("save all")
        self.command("delete all")
        self.command(f"tran 20n {SWITCH_ON!r} 0 {self.rest_start()}")
        time = self.vector("time")
        if abs(time[-1] - SWITCH_ON) > 25e-9:
            raise BenchError(f"the carrier-off run stopped at {time[-1]:.4g} s")
        return {name: float(self.vector(name)[-1]) for name in self.session.names()
                if name != "time" and "#" not in name and not BENCH_NODES.match(name)}

    def final_deck(self, point, settled, blocks):
        """The macro on the handed-over state: the rectifier's nodes from the search, the blocks' from a carrier-off
        run at the same VRECT, PD low from the start and the bench resistor closed."""
        if not settled.state:
            raise BenchError("the search handed over no state")
        state = {**blocks, **settled.state}
        text = deck(self.corner, point.load_ohms, handed=settled.handed)
        text = text.replace("Vamplitude amplitude 0 0", f"Vamplitude amplitude 0 {float(settled.source)!r}")
        text = text.replace("Vhold hold 0 1.1", f"Vhold hold 0 {float(settled.vrect)!r}")
        text = text.replace("Vpdlevel pdlevel 0 pwl(0 1 100n 1 101n 0)", "Vpdlevel pdlevel 0 0")
        text = text.replace(trim_inputs(), trim_inputs(self.code))
        lines = [f"v({node})={value!r}" for node, value in sorted(state.items())]
        return text + "\n* handed-over state\n" + "".join(f".ic {' '.join(lines[at:at + 8])}\n" for at in range(0, len(lines), 8))

    def final(self, point, settled, held=HELD_CYCLES, free=FREE_CYCLES, window=WINDOW_CYCLES):
        """The macro from the state handed over by the search: held cycles with the bench resistor, then free
        cycles with it opened, figures over the last window and drift against the window before.

        The rectifier's bias nodes take about 1500 cycles to recover when a carrier starts from rest, so the final
        run starts from the search's settled state instead, in a process of its own because the library holds one
        circuit a process. The net current into the hold over the second half of the held cycles, over the
        search's slope, gives the projected VRECT error of the point in the whole macro."""
        saved = ["time", "v(rfp)", "v(rfn)", "i(vpinp)", "i(vpinn)", "v(vrect)", "v(vreg)", "v(vref)", "v(pg)", "i(vhold)",
                 *(f"i(vmeter_{name.lower()})" for name in METERED)]
        with phase(self.corner, "final carrier off"):
            text = self.final_deck(point, settled, self.rest_state(settled.vrect, point.load_ohms))
        with phase(self.corner, "final carrier"):
            with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as pool:
                vectors, surplus = pool.submit(_final_run, self.corner, text, saved, held, free).result()
        time = vectors["time"]
        start, stop = measure.window(time, FREQUENCY, window)
        vectors = {name.lower(): data for name, data in vectors.items()}
        value = lambda name: vectors[name.lower()]
        pins = value("v(rfp)") - value("v(rfn)")
        current = (value("i(vpinp)") - value("i(vpinn)")) / 2
        blocks = sum(value(name) for name in SUPPLIED)
        vrect = value("v(vrect)")
        measured = measure.amplitude(time, pins, start, stop)
        drift = measure.drift(time, vrect, FREQUENCY, window)
        figures = {
            "vreg_v": measure.mean(time, value("v(vreg)"), start, stop),
            "vreg_min_v": measure.extreme(time, value("v(vreg)"), start, stop, min),
            "vreg_max_v": measure.extreme(time, value("v(vreg)"), start, stop, max),
            "ripple_mv": measure.peak_to_peak(time, value("v(vreg)"), start, stop) * 1e3,
            "power_good_v": measure.mean(time, value("v(pg)"), start, stop),
            "vref_v": measure.mean(time, value("v(vref)"), start, stop),
            "vrect_v": measure.mean(time, vrect, start, stop),
            "pin_amplitude_mv": measured * 1e3,
            "limiter_ua": measure.mean(time, value("i(vmeter_xlimiter)"), start, stop) * 1e6,
            "blocks_ua": measure.mean(time, blocks, start, stop) * 1e6,
        }
        input_power = measure.mean_power(time, pins, current, start, stop)
        output_power = measure.mean_power(time, vrect, blocks, start, stop)
        if input_power <= 0:
            raise BenchError("the pins take no power")
        figures["input_power_uw"] = input_power * 1e6
        figures["efficiency_pct"] = 100 * output_power / input_power
        resistance, capacitance = measure.admittance(time, pins, current, FREQUENCY, start, stop)
        figures["input_resistance_ohm"] = resistance
        figures["input_capacitance_pf"] = capacitance * 1e12
        figures["source_amplitude_mv"] = settled.source * 1e3
        figures["settle_error_mv"] = abs(surplus / settled.slope) * 1e3
        figures["amplitude_error_pct"] = abs(measured / point.amplitude - 1) * 100
        figures["drift_mv"] = abs(drift) * 1e3
        self.session.note(f"final: held surplus {surplus * 1e6:.3f} uA, drift {drift * 1e3:+.4f} mV, search errors "
                          f"{settled.settle_error * 1e3:.3f} mV and {settled.amplitude_error * 100:.3f}% after {settled.trials} trials")
        return figures

    # ------------------------------------------------------------------------
    # Start from rest
    # ------------------------------------------------------------------------

    def start_from_rest(self, source, load_ohms, level, limit, chunk=0.25e-6, node="v(vrect)", saved=()):
        """Every node at 0 V and PD low, the carrier switched on at SWITCH_ON, run until node passes level or for
        limit after the switch-on. Returns the time to level (None if not reached), the node's last value and the
        run's length after the switch-on."""
        self.command("destroy all")
        self.command("alter rhold 1e12")
        self.command("alter vhold dc=0")
        self.command(f"alter rload {load_ohms}")
        self.command("alter vpdhigh dc=0")
        self.set_trim(self.code)
        self.command(f"alter vamplitude dc={source}")
        self.command(" ".join(["save time v(vrect) v(vreg)", *(name for name in (node, *saved) if name not in ("v(vrect)", "v(vreg)"))]))
        self.command("delete all")
        end = SWITCH_ON + limit
        self.now = SWITCH_ON
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {STEP!r} {end!r} 0 {TMAX!r} uic")
        while self.now < end - PERIOD / 2:
            self.now = min(self.now + chunk, end)
            self.command("delete all")
            self.command(f"stop when time > {self.now!r}")
            self.command(f"stop when {node} > {level!r}")
            self.command("resume")
            time, watched = self.vector("time"), self.vector(node)
            self.session.note(f"start: VRECT {self.vector('v(vrect)')[-1]:.4f} V, {node} {watched[-1]:.4f} V at "
                              f"{(time[-1] - SWITCH_ON) * 1e6:.3f} us after the switch-on")
            if watched[-1] > level:
                break
            if time[-1] < self.now - PERIOD and abs(time[-1] - end) > PERIOD:
                raise BenchError(f"the start-up run stopped at {time[-1]:.4g} s with {node} at {watched[-1]:.4g} V")
        reached = measure.rise_time(time, watched, level, SWITCH_ON)
        return reached, float(watched[-1]), float(time[-1] - SWITCH_ON)


class Blocks(Receiver):
    """Reference, regulator and reset alone, with VRECT held through the bench resistor or following a rise that
    the bench gives, in one session."""

    def __init__(self, corner, load_ohms, rise=None, log_name="blocks"):
        Bench.__init__(self, corner, blocks_deck(corner, load_ohms, rise), log_name)
        self.code = 8
        self.wave = rise

    def rest_run(self, first, saved):
        self.command("alter rrise 1e12")
        super().rest_run(first, saved)

    def rise(self, code, length, saved, step=10e-9):
        """Every node at 0 V, PD low and VRECT following the deck's rise for length; the saved vectors by name."""
        if self.wave is None:
            raise BenchError("the blocks' deck was loaded without a rise")
        self.command("destroy all")
        self.command("alter rhold 1e12")
        self.command("alter rrise 20")
        self.command("alter vpdhigh dc=0")
        self.set_trim(code)
        saved = ["time", "v(vrect)", *(name for name in saved if name != "v(vrect)")]
        self.command("save " + " ".join(saved))
        self.command("delete all")
        self.command(f"tran {step!r} {length!r} 0 {step!r} uic")
        time, vrect = self.vector("time"), self.vector("v(vrect)")
        if time[-1] < length * (1 - 1e-9):
            raise BenchError(f"the blocks' rise stopped at {time[-1]:.4g} s before {length:.4g} s")
        miss = np.max(np.abs(vrect - np.interp(time, *self.wave)))
        if miss > 0.01:
            raise BenchError(f"VRECT left the rise by {miss * 1e3:.1f} mV")
        return {name: self.vector(name) for name in saved}


def _slope(history, steepest=-3e-3, flattest=-0.2e-3):
    """Least-squares slope of surplus current against VRECT, held between the slopes of a 330 Ohm and a 5 kOhm
    source so that noisy trials can neither stall the search nor throw it; -1 uA/mV stands in while VRECT has
    not moved."""
    voltages = np.array([entry[0] for entry in history])
    currents = np.array([entry[1] for entry in history])
    if len(history) < 2 or np.ptp(voltages) < 1e-4:
        return -1e-3
    return float(np.clip(np.polyfit(voltages, currents, 1)[0], steepest, flattest))


def pick_code(readings, target, share=0.25):
    """The code whose reading lies nearest target, from readings that must be monotonic in code.

    A flat step (a missing code) is allowed, and so is a reversal of less than share of the mean step, which a
    binary trim with a differential error near one step gives. A larger reversal (a swapped or dead bit) is not."""
    readings = np.asarray(readings, dtype=float)
    if readings.size < 2 or not np.all(np.isfinite(readings)):
        raise BenchError("the trim search needs a finite reading for every code")
    steps = np.diff(readings) * np.sign(readings[-1] - readings[0])
    if readings[-1] == readings[0] or np.any(steps < -share * abs(readings[-1] - readings[0]) / (readings.size - 1)):
        raise BenchError("VREG is not monotonic in the trim code: " + " ".join(f"{value:.4f}" for value in readings))
    return int(np.argmin(np.abs(readings - target)))


def largest_reversal(readings):
    """Largest step of the trim readings against their overall direction, zero for a monotonic set."""
    readings = np.asarray(readings, dtype=float)
    steps = np.diff(readings) * np.sign(readings[-1] - readings[0])
    return float(max(0.0, -steps.min()))
