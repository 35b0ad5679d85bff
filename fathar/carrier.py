# ============================================================================
# carrier.py    Carrier runs of the whole macro in one session
# ============================================================================

import dataclasses
import math
import os
import re
import resource
import sys
import time as clock
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from . import measure
from .spice import Session, SpiceError

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 100
SWITCH_ON = round(8e-6 / PERIOD) * PERIOD
# Largest step: the carrier is resolved by the truncation-error control, about 50 points a cycle,
# and a larger limit lets the carrier-off settling before SWITCH_ON take few points.
TMAX = 5e-9

# Blocks whose supply current counts as delivered power
METERED = ("Xreference", "Xregulator", "Xreset", "Xlimiter")

# Meters of the blocks whose current is delivered power, the limiter's being a loss
SUPPLIED = tuple(f"i(vmeter_{name.lower()})" for name in METERED if name != "Xlimiter")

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
def phase(corner, name):
    """Wall and CPU time of one step of a bench, appended to phases.log in the run folder."""
    wall, cpu = clock.monotonic(), cpu_seconds()
    try:
        yield
    finally:
        with open(corner.folder / "phases.log", "a") as log:
            log.write(f"{name:<24} wall {clock.monotonic() - wall:8.1f} s   cpu {cpu_seconds() - cpu:8.1f} s\n")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def top_instances(metered=METERED):
    """The instances of netlist/fathar.spice at bench level, with an ammeter in the supply of each metered block."""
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
        nodes = ["0" if node == "VSS" else node for node in nodes]
        if name in metered:
            if "VRECT" not in nodes:
                raise BenchError(f"{name} has no VRECT pin")
            nodes = [f"VRECT_{name}" if node == "VRECT" else node for node in nodes]
            meters.append(f"Vmeter_{name} VRECT VRECT_{name} 0")
        lines.append(" ".join([name, *nodes, cell]))
    return "\n".join(lines + meters)


def trim_inputs(code=8):
    """TRIM3..TRIM0 through 1 kOhm, each high at VRECT while its DC bit source is 1."""
    return "\n".join(f"Vtrimbit{bit} trimbit{bit} 0 {code >> bit & 1}\n"
                     f"Btrim{bit} trimsource{bit} 0 V=v(trimbit{bit})*v(VRECT)\n"
                     f"Rtrim{bit} trimsource{bit} TRIM{bit} 1k" for bit in (3, 2, 1, 0)) + "\n"


def deck(corner, load_ohms):
    """Macro, antenna fixture, VRECT hold, load and pin drivers."""
    return f"""* fathar carrier bench
.include "{corner.header}"
.include "{corner.netlist}"
.options method=gear reltol=1e-4

* source amplitude control, volts of source peak
* The carrier is gated on at a zero crossing by a PWL edge, whose breakpoint
* resets the time step that the slow settling before it has let grow.
Vamplitude amplitude 0 0
Vcarrier carrier 0 pwl(0 0 {SWITCH_ON!r} 0 {SWITCH_ON + 1e-11!r} 1)
Bsourcep sourcep middle V=v(carrier)*v(amplitude)/2*sin({2 * math.pi * FREQUENCY!r}*time)
Bsourcen middle sourcen V=v(carrier)*v(amplitude)/2*sin({2 * math.pi * FREQUENCY!r}*time)
Rmiddle middle 0 100meg

* antenna: 1.72 Ohm source, 6.0 nH with 1.72 Ohm loss, split about the midpoint
Rsourcep sourcep antennap 0.86
Lantennap antennap lossp 3n
Rlossp lossp pinp 0.86
Vpinp pinp RFP 0
Rsourcen sourcen antennan 0.86
Lantennan antennan lossn 3n
Rlossn lossn pinn 0.86
Vpinn pinn RFN 0

{top_instances()}

* VRECT held during the search, opened for the final run
Vhold hold 0 1.1
Rhold hold VRECT 20

* sensor: load at VREG, its reset input on PG
Rload VREG 0 {load_ohms}
CPG PG 0 50f

* static inputs through 1 kOhm, high at VRECT
Vpdlevel pdlevel 0 pwl(0 1 100n 1 101n 0)
Bpd pdsource 0 V=v(pdlevel)*v(VRECT)
Rpd pdsource PD 1k
{trim_inputs()}"""


# ----------------------------------------------------------------------------
# Session
# ----------------------------------------------------------------------------

class Receiver:
    """The whole macro in one ngspice session, so that a trim code and its carrier runs share one mismatch draw."""

    def __init__(self, corner, load_ohms, log_name="carrier"):
        self.corner = corner
        self.session = Session(corner.folder / f"{log_name}.log")
        self.session.load(deck(corner, load_ohms))
        self.code = 8

    def command(self, text):
        return self.session.command(text)

    def vector(self, name):
        return self.session.vector(name)

    def set_trim(self, code):
        for bit in range(4):
            self.command(f"alter vtrimbit{bit} dc={code >> bit & 1}")
        self.code = code

    # ------------------------------------------------------------------------
    # Trim
    # ------------------------------------------------------------------------

    def trim(self, vrect=1.5, target=1.0, load_ohms=20e3):
        """Every code at 27 C with the carrier off and VRECT held, keeping the code nearest target."""
        self.command("option temp=27")
        self.command(f"alter vhold dc={vrect}")
        self.command(f"alter rload {load_ohms}")
        self.command("alter vamplitude dc=0")
        self.command("save time v(vreg)")
        readings = []
        for code in range(16):
            self.set_trim(code)
            # every earlier plot is destroyed first, so the reading can only come from this run
            self.command("destroy all")
            self.command("tran 20n 6u 0 20n")
            time = self.vector("time")
            if not self.session.current_plot().startswith("tran") or abs(time[-1] - 6e-6) > 1e-9:
                raise BenchError(f"the trim run of code {code} gave no fresh reading")
            readings.append(measure.mean(time, self.vector("v(vreg)"), 5e-6, 6e-6))
        self.command(f"option temp={self.corner.temp}")
        return pick_code(readings, target), readings

    # ------------------------------------------------------------------------
    # Blocks at rest
    # ------------------------------------------------------------------------

    def blocks_curve(self, load_ohms, voltages=tuple(np.round(np.arange(0.4, 2.3, 0.15), 2))):
        """Settled supply current of reference, regulator and reset against VRECT, with the carrier off.

        The search compares the rectifier with this curve rather than with the blocks' momentary current, which
        lags every VRECT step by over a microsecond while the LDO and the reference recover."""
        self.command("destroy all")
        self.command(f"alter rload {load_ohms}")
        self.command("alter vamplitude dc=0")
        self.command("alter rhold 20")
        self.set_trim(self.code)
        self.command("save time " + " ".join(SUPPLIED))
        currents = []
        kept = []
        for voltage in voltages:
            self.command(f"alter vhold dc={voltage}")
            try:
                self.command("destroy all")
                self.command("tran 20n 6u 0 20n")
            except SpiceError:
                # a start-up edge can stall the coarse step; one retry on a finer one
                try:
                    self.command("destroy all")
                    self.command("tran 2n 6u 0 2n")
                except SpiceError as error:
                    self.session.note(f"rest run at {voltage} V left out: {error}")
                    continue
            time = self.vector("time")
            if abs(time[-1] - 6e-6) > 1e-9:
                raise BenchError(f"the rest run at {voltage} V stopped early")
            total = sum(self.vector(name) for name in SUPPLIED)
            kept.append(voltage)
            currents.append(measure.mean(time, total, 5e-6, 6e-6))
        # the curve is interpolated, so a lone point left out costs little; many would leave it unknown
        if len(kept) < 0.8 * len(voltages):
            raise BenchError(f"only {len(kept)} of {len(voltages)} rest runs of the blocks converged")
        self.rest = (np.array(kept, dtype=float), np.array(currents))
        return self.rest

    # ------------------------------------------------------------------------
    # Carrier
    # ------------------------------------------------------------------------

    def start(self, vrect, source, load_ohms):
        """Blocks settled with the carrier off, then the carrier switched on at a zero crossing."""
        self.command("destroy all")
        self.command(f"alter vhold dc={vrect}")
        self.command("alter rhold 20")
        self.command(f"alter rload {load_ohms}")
        self.command("alter vamplitude dc=0")
        self.set_trim(self.code)
        saved = ["time", "v(rfp)", "v(rfn)", "i(vpinp)", "i(vpinn)", "v(vrect)", "v(vreg)", "v(vref)", "v(pg)", "i(vhold)",
                 *(f"i(vmeter_{name.lower()})" for name in METERED)]
        self.command("save " + " ".join(saved))
        self.saved = saved
        self.command("delete all")
        self.command(f"alter vamplitude dc={source}")
        self.now = SWITCH_ON
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {STEP!r} 1 0 {TMAX!r}")

    def run_cycles(self, cycles):
        self.now += cycles * PERIOD
        self.command("delete all")
        self.command(f"stop when time > {self.now!r}")
        self.command("resume")
        time = self.vector("time")
        if time[-1] < self.now - PERIOD:
            raise BenchError(f"the transient stopped at {time[-1]:.4g} s before {self.now:.4g} s")
        return time

    def settle(self, amplitude, load_ohms, vrect=1.1, source=None):
        """Settled point in two passes. The first searches VRECT and the source amplitude. Its VRECT steps of tens
        of millivolts disturb the reference and the LDO for about 1.5 us, so the second starts again from the
        carrier being switched on with VRECT held at the first pass's answer, and takes one more trial there.

        A point that is not accepted still gives its figures: settle_error_mv and amplitude_error_pct tell how
        far it is from acceptance, and rows of their own judge them."""
        with phase(self.corner, "carrier-off curve"):
            self.blocks_curve(load_ohms)
        with phase(self.corner, "search"):
            first = self.search(amplitude, load_ohms, vrect, source or amplitude / 7.3, trials=12)
        vrect, _, source, measured = first[-1]
        with phase(self.corner, "second pass"):
            self.history = first + self.search(amplitude, load_ohms, vrect, source * amplitude / measured, trials=1, cycles=80)
        return self.history

    def search(self, amplitude, load_ohms, vrect, source, trials=12, cycles=40):
        """Search on the held VRECT for zero net storage current, with the source scaled to the pin amplitude.

        Each trial continues from the last one's full state. The root comes from a straight line through the
        latest trials, so that one noisy reading can't throw the search, and once the trials straddle the root
        they are made twice as long, so that slow bias nodes average out.
        """
        self.start(vrect, source, load_ohms)
        self.run_cycles(300)
        history = []
        for trial in range(trials):
            time = self.run_cycles(cycles)
            start, stop = measure.window(time, FREQUENCY, cycles // 2)
            pins = self.vector("v(rfp)") - self.vector("v(rfn)")
            measured = measure.amplitude(time, pins, start, stop)
            # rectifier less limiter, against what the blocks draw once settled at this VRECT
            delivered = self.vector("i(vhold)") + sum(self.vector(name) for name in SUPPLIED)
            level = measure.mean(time, self.vector("v(vrect)"), start, stop)
            surplus = measure.mean(time, delivered, start, stop) - float(np.interp(level, *self.rest))
            history.append((vrect, surplus, source, measured))
            self.session.note(f"trial {trial}: VRECT {vrect:.4f} V held, {level:.4f} V read, surplus {surplus * 1e6:.3f} uA, "
                              f"pins {measured * 1e3:.2f} mV, source {source * 1e3:.3f} mV, {cycles} cycles")
            slope = _slope(history[-5:])
            self.settle_error = abs(surplus / slope)
            self.amplitude_error = abs(measured / amplitude - 1)
            if self.amplitude_error <= 0.01 and self.settle_error <= 1e-3:
                return history
            if len(history) > 1 and history[-2][1] * surplus < 0:
                cycles = min(2 * cycles, 80)
            # steps grow while the surplus keeps its sign, for a flat stretch where the slope says little
            same = next((count for count, entry in enumerate(reversed(history)) if entry[1] * surplus <= 0), len(history))
            step = -surplus / slope * 2 ** max(same - 2, 0)
            vrect = min(max(vrect + float(np.clip(step, -0.08, 0.08)), 0.3), 2.3)
            source *= amplitude / measured
            if trial < trials - 1:
                self.command(f"alter vhold dc={vrect}")
                self.command(f"alter vamplitude dc={source}")
        self.session.note(f"no settled point after {trials} trials; the last one is kept")
        return history

    def final(self, cycles=140, window=50):
        """Bench resistor opened, the run continued, figures taken over the last window cycles."""
        self.command("alter rhold 1e12")
        with phase(self.corner, "final"):
            self.run_cycles(cycles)
        vectors = self.session.plot(self.corner.folder / "final.raw", self.saved[1:])
        self.names = sorted(vectors)
        time = vectors["time"]
        start, stop = measure.window(time, FREQUENCY, window)
        vectors = {name.lower(): data for name, data in vectors.items()}
        value = lambda name: vectors[name.lower()]
        pins = value("v(rfp)") - value("v(rfn)")
        current = (value("i(vpinp)") - value("i(vpinn)")) / 2
        blocks = sum(value(name) for name in SUPPLIED)
        vrect = value("v(vrect)")
        figures = {
            "vreg_v": measure.mean(time, value("v(vreg)"), start, stop),
            "vreg_min_v": measure.extreme(time, value("v(vreg)"), start, stop, min),
            "vreg_max_v": measure.extreme(time, value("v(vreg)"), start, stop, max),
            "ripple_mv": measure.peak_to_peak(time, value("v(vreg)"), start, stop) * 1e3,
            "power_good_v": measure.mean(time, value("v(pg)"), start, stop),
            "vref_v": measure.mean(time, value("v(vref)"), start, stop),
            "vrect_v": measure.mean(time, vrect, start, stop),
            "pin_amplitude_mv": measure.amplitude(time, pins, start, stop) * 1e3,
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
        figures["source_amplitude_mv"] = self.history[-1][2] * 1e3
        figures["settle_error_mv"] = self.settle_error * 1e3
        figures["amplitude_error_pct"] = self.amplitude_error * 100
        return figures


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

