# ============================================================================
# model.py    Behavioural model of the Fathar receiver
# ============================================================================

import dataclasses

import numpy as np

from . import measure


class ModelError(ValueError):
    """The model's parameters or a record can't give the figure asked for."""


# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Thevenin:
    """VRECT = open_circuit_v - resistance_ohm * I at one carrier amplitude and corner."""
    open_circuit_v: float
    resistance_ohm: float

    @classmethod
    def fit(cls, first, second):
        """From two settled (VRECT, output current) points."""
        return cls(*measure.thevenin(first, second))

    def vrect(self, current):
        return self.open_circuit_v - self.resistance_ohm * current

    def current(self, vrect):
        return (self.open_circuit_v - vrect) / self.resistance_ohm


@dataclasses.dataclass(frozen=True)
class Ladder:
    """I_rect(V): the rectifier's current at held rungs of VRECT, linear between rungs and held below the
    lowest, and the Thevenin source above the top rung where one is given."""
    vrect: tuple
    current: tuple
    above: Thevenin = None

    def __post_init__(self):
        vrect, current = np.asarray(self.vrect, dtype=float), np.asarray(self.current, dtype=float)
        if vrect.ndim != 1 or vrect.size < 2 or vrect.shape != current.shape:
            raise ModelError("a ladder needs two or more rungs, each with a current")
        if np.any(np.diff(vrect) <= 0) or not np.all(np.isfinite(current)):
            raise ModelError("the rungs must rise strictly and carry finite currents")

    def __call__(self, vrect):
        vrect = np.asarray(vrect, dtype=float)
        inside = np.interp(vrect, self.vrect, self.current)
        if self.above is None:
            return inside
        return np.where(vrect > self.vrect[-1], self.above.current(vrect), inside)

    def less(self, vrect, current):
        """The ladder less a current drawn at each of its rungs, interpolated in VRECT from (vrect, current)."""
        return Ladder(self.vrect, tuple(np.asarray(self.current) - np.interp(self.vrect, vrect, current)), self.above)


# ----------------------------------------------------------------------------
# Storage node
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Storage:
    """Charge Q(V) that the storage node holds from 0 V, linear between the given points, so that C(V) = dQ/dV is
    constant between them and keeps its last value above them."""
    vrect: tuple
    held: tuple

    def __post_init__(self):
        vrect, held = np.asarray(self.vrect, dtype=float), np.asarray(self.held, dtype=float)
        if vrect.size < 2 or vrect.shape != held.shape or vrect[0] != 0.0 or held[0] != 0.0:
            raise ModelError("the storage charge needs two or more points, starting with no charge at 0 V")
        if np.any(np.diff(vrect) <= 0) or np.any(np.diff(held) <= 0):
            raise ModelError("the storage charge must rise strictly with VRECT")

    @classmethod
    def from_capacitance(cls, vrect, farads):
        """From samples of C(V), linear between them and held beyond them."""
        vrect = np.asarray(vrect, dtype=float)
        grid = np.unique(np.concatenate(([0.0], vrect, [vrect[-1] + 1.0])))
        values = np.interp(grid, vrect, farads)
        return cls(tuple(grid), tuple(np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))))

    @classmethod
    def from_steps(cls, vrect, charges):
        """From the charge that each step up a ladder took, the first rung at 0 V."""
        return cls((0.0, *vrect[1:]), tuple(np.concatenate(([0.0], np.cumsum(charges[1:])))))

    def __call__(self, vrect):
        slopes = np.diff(self.held) / np.diff(self.vrect)
        index = np.clip(np.searchsorted(self.vrect, vrect, side="right") - 1, 0, slopes.size - 1)
        return slopes[index]

    def charge(self, vrect):
        vrect = np.asarray(vrect, dtype=float)
        top = self.held[-1] + (vrect - self.vrect[-1]) * self(self.vrect[-1])
        return np.where(vrect > self.vrect[-1], top, np.interp(vrect, self.vrect, self.held))


def rise_time(source, storage, level, points=4001):
    """Time for VRECT to climb from 0 V to level on source(V) alone: the integral of dQ / I(V). None if the current
    is not positive all the way."""
    vrect = np.linspace(0.0, level, points)
    current = source((vrect[1:] + vrect[:-1]) / 2)
    if np.any(current <= 0):
        return None
    return float(np.sum(np.diff(storage.charge(vrect)) / current))


def charge_up(source, storage, drawn, times, start=0.0):
    """VRECT at each of times from C(V) dV/dt = source(V) - drawn(t, V).

    Each step is backward Euler on the charge, solved by Newton's method, so that a step may span many of the
    node's time constants once VRECT has settled. VRECT never falls below 0 V, where the rectifier's switches
    would clamp it."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ModelError("the times of a record must rise strictly")
    top = 3.0
    grid = np.linspace(0.0, top, 6001)
    charge = storage.charge(grid)
    vrect = np.empty(times.size)
    vrect[0] = start
    for index in range(1, times.size):
        step, moment, last = times[index] - times[index - 1], times[index], vrect[index - 1]
        held = np.interp(last, grid, charge)

        def residual(value):
            return np.interp(value, grid, charge) - held - step * (source(value) - drawn(moment, value))

        value = last
        for _ in range(50):
            error = residual(value)
            slope = (residual(value + 1e-6) - error) / 1e-6
            if slope <= 0:
                raise ModelError(f"the storage node has no unique state at {value:.4f} V")
            change = -error / slope
            if value == 0.0 and change < 0:
                break
            value = min(max(value + change, 0.0), top)
            if abs(change) < 1e-7:
                break
        else:
            raise ModelError(f"no VRECT found for the step at {moment:.4g} s")
        vrect[index] = value
    return vrect


def refined(length, edges, first=2e-9, growth=1.25, largest=0.2e-6):
    """Time points up to length, fine after each edge and growing geometrically away from it."""
    points = [0.0, length]
    for edge in sorted(set([0.0, *edges])):
        step, moment = first, edge
        while moment < length:
            points.append(moment)
            moment += step
            step = min(step * growth, largest)
    return np.unique(np.clip(points, 0.0, length))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

def crossing(time, excess, after=None):
    """Interpolated time at which excess first rises through 0, at or after the time after; with after None, the
    last rise, provided that excess ends above 0. None if there is none."""
    above = excess > 0
    rising = np.flatnonzero(above[1:] & ~above[:-1])
    if after is not None:
        rising = rising[time[rising + 1] >= after]
    if rising.size == 0 or (after is None and not above[-1]):
        return None
    index = rising[0] if after is not None else rising[-1]
    low, high = excess[index], excess[index + 1]
    return float(time[index] + (time[index + 1] - time[index]) * low / (low - high))


@dataclasses.dataclass(frozen=True)
class Delays:
    """Start-up events after the carrier starts, from a transistor run of the blocks on the model's VRECT: VRECT
    first reaches supply_level, READY rises past half VRECT for good, and after that VREG first reaches
    regulated_level and PG first passes power_good_level. READY's last rise is taken, so that a glitch at low VRECT
    does not count, and PG is gated by READY. A missing event is None."""
    supply: float
    ready: float
    regulated: float
    power_good: float

    @classmethod
    def from_run(cls, time, vrect, ready, vreg, pg, supply_level=1.05, regulated_level=0.9, power_good_level=0.5):
        time, vrect = np.asarray(time, dtype=float), np.asarray(vrect, dtype=float)
        supply = crossing(time, vrect - supply_level, after=0.0)
        ready = crossing(time, np.asarray(ready, dtype=float) - 0.5 * vrect)
        if ready is None:
            return cls(supply, None, None, None)
        return cls(supply, ready, crossing(time, np.asarray(vreg, dtype=float) - regulated_level, after=ready),
                   crossing(time, np.asarray(pg, dtype=float) - power_good_level, after=ready))

    def delay(self, later, earlier):
        later, earlier = getattr(self, later), getattr(self, earlier)
        return None if later is None or earlier is None else later - earlier

    @property
    def started(self):
        return None not in (self.ready, self.regulated, self.power_good)


@dataclasses.dataclass(frozen=True)
class Regulator:
    """VREG and the blocks' own current against VRECT, from held levels at full load, and the level of VREG at which
    PG rose on transistors. A lighter load drops less across the pass device, so VREG taken at full load is the
    lower bound. The loop's step response is not modelled."""
    vrect: tuple
    output: tuple
    quiescent: tuple
    power_good_level: float

    def vreg(self, vrect):
        return np.interp(vrect, self.vrect, self.output)

    def blocks(self, vrect):
        return np.interp(vrect, self.vrect, self.quiescent)


# ----------------------------------------------------------------------------
# Sensor record
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Record:
    """Sensor current at VREG: idle, with a burst at the start of every period."""
    idle: float
    burst: float
    period: float
    width: float
    count: int

    def __post_init__(self):
        if not 0 < self.width < self.period or self.count < 1:
            raise ModelError("a record needs bursts shorter than their period and at least one period")

    @property
    def length(self):
        return self.count * self.period

    @property
    def edges(self):
        starts = np.arange(self.count) * self.period
        return np.concatenate((starts, starts + self.width))

    def __call__(self, time):
        return np.where(np.mod(time, self.period) < self.width, self.burst, self.idle)


def play(record, source, storage, regulator, settle=5e-6):
    """The record on the storage node from its idle state: VRECT, VREG and whether PG stayed high, at each time
    point. The first settle seconds idle, so that VRECT starts from the idle load's level."""
    def drawn(moment, vrect):
        return regulator.blocks(vrect) + record(moment - settle)

    times = refined(settle + record.length, settle + record.edges)
    idle = source.vrect(record.idle + regulator.blocks(source.vrect(record.idle)))
    vrect = charge_up(source.current, storage, drawn, times, start=idle)
    vreg = regulator.vreg(vrect)
    kept = times >= settle
    return times[kept] - settle, vrect[kept], vreg[kept], bool(np.all(vreg[kept] >= regulator.power_good_level))
