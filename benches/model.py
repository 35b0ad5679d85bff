# ============================================================================
# model.py    Model of start-up, fit and sensor record, from transistor runs
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier, model  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

AMPLITUDE     = 0.65
LOAD          = 10e3
LEVEL         = 1.05
RUNGS         = (0.0, 0.3, 0.6, 0.8, 0.9, 1.0, 1.05)
# Each rung is read until two 50-cycle windows agree within 1 uA or 2%, for at most
# 1000 cycles. At slow_cold the rungs at 0.3 to 0.8 V take 800 to 1000 cycles; a cap
# of 600 cut them short while they still rose, and the model started late
# (doc/failures.rst 7.3).
RUNG_WINDOWS  = 20

# One more rung at 1.15 V gives, with the top rung, the 650 mV source above
# the ladder, which holds VRECT near 1.2 V until the LDO draws its load.
ABOVE         = 1.15
CAPACITANCE   = tuple(np.round(np.arange(0.0, 1.35, 0.1), 2))
BLOCK_LEVELS  = (1.35, 1.2, 1.05, 1.0, 0.9, 0.8, 0.6, 0.3)

# blocks' runs on the model's VRECT; the row holds PG to 10 us
LENGTH        = 12e-6
MODEL_STEP    = 5e-9
RISE_STEP     = 100e-9
RISES         = 4
PG_LEVEL      = 0.5

# The free start is compared with the ladder up to the level it reaches, and
# stops at 2.2 us to hold the bench within its CPU budget: fast_hot reaches
# 1.05 V by then, tt about 0.9 V and slow_cold about 0.5 V.
FREE_LIMIT    = 2.2e-6

# Held points at 700 mV continue the ladder's run, so that the biases need no
# warm-up of their own. They span 100 to 10 uA at every corner; points placed
# from the readings before them landed within a few millivolts of each other
# near the open circuit, where the readings still carry the last step.
FIT_AMPLITUDE = 0.70
FIT_HOLDS     = (1.12, 1.16, 1.20, 1.24)
FIT_CURRENTS  = (100e-6, 10e-6)
CHECK_CURRENT = 50e-6

# A neural recording mote samples continuously at its idle current and sends
# one frame of samples every millisecond in a 100 us uplink burst, so the
# record is 10% duty at 1 kHz.
RECORD = model.Record(idle=10e-6, burst=100e-6, period=1e-3, width=100e-6, count=5)

SAVED = ("v(ready)", "v(vreg)", "v(pg)", *carrier.SUPPLIED)

# woken at the top level with code 8: each signal above half its level
WAKE_SIGNALS = ("v(ready)", "v(vreg)", "v(pg)")
WAKE_LEVELS  = {"v(ready)": BLOCK_LEVELS[0], "v(vreg)": 1.0, "v(pg)": 1.0}


# ----------------------------------------------------------------------------
# Blocks on the model's VRECT
# ----------------------------------------------------------------------------

def rise(corner, ladder, storage, code):
    """The blocks on transistors from rest, PD low and 10 kOhm at VREG, with VRECT as the model makes it.

    The first run takes VRECT from the ladder alone. Each later run takes it from the ladder less the blocks'
    current of the run before, which follows VRECT at 1/10 kOhm wherever the pass device is fully on, until VRECT
    up to PG and PG itself move by less than 10 mV and 50 ns. A first run in which a block never starts ends the
    iteration, since the blocks then have the most supply they can get."""
    times = np.arange(0.0, LENGTH + MODEL_STEP / 2, MODEL_STEP)
    kept = slice(None, None, round(RISE_STEP / MODEL_STEP))
    drawn, previous, history = (lambda moment, vrect: 0.0), None, []
    for attempt in range(RISES):
        vrect = model.charge_up(ladder, storage, drawn, times)
        with carrier.Worker(corner, carrier.Blocks, LOAD, (times[kept], vrect[kept]), f"rise{attempt}") as blocks:
            wave = blocks.call("rise", code, LENGTH, SAVED)
        current = sum(wave[name] for name in carrier.SUPPLIED)
        events = model.Delays.from_run(wave["time"], wave["v(vrect)"], wave["v(ready)"], wave["v(vreg)"], wave["v(pg)"],
                                       supply_level=LEVEL, power_good_level=PG_LEVEL)
        until = times <= (events.power_good if events.power_good is not None else LENGTH)
        change = None if previous is None else float(np.max(np.abs(vrect - previous)[until]))
        history.append((events.power_good, change))
        with open(corner.folder / "rises.log", "a") as log:
            log.write(f"rise {attempt}: PG at {events.power_good}, VRECT moved {change} V up to PG\n")
        if attempt == 0 and not events.started:
            break
        if change is not None and change < 10e-3 and None not in (events.power_good, history[-2][0]) \
                and abs(events.power_good - history[-2][0]) < 50e-9:
            break
        previous = vrect
        tracking = (wave["v(vreg)"] > 0.3) & (wave["v(vrect)"] - wave["v(vreg)"] < 0.1)
        drawn = follower(wave["time"], current, wave["v(vrect)"], tracking / LOAD, None if attempt == 0 else drawn)
    model_vrect = np.interp(wave["time"], times, vrect)
    return events, wave, model_vrect, history


def follower(time, current, vrect, conductance, earlier=None):
    """The blocks' current of a run as a function of time, moved by conductance times the change of VRECT, and
    averaged with the earlier estimate where there is one: the LDO's load sets in later as VRECT sags, so an
    undamped update swings between a late and an early start."""
    def drawn(moment, value):
        now = float(np.interp(moment, time, current) + np.interp(moment, time, conductance) * (value - np.interp(moment, time, vrect)))
        return now if earlier is None else (now + earlier(moment, value)) / 2
    return drawn


def regulator_of(levels, voltages, events, wave):
    """VREG and the blocks' own current at the held levels at 10 kOhm, PG's level from the rise."""
    vreg = levels["v(vreg)"]
    level = float(np.interp(events.power_good, wave["time"], wave["v(vreg)"]))
    return model.Regulator(tuple(voltages), tuple(vreg), tuple(levels["supplied"] - vreg / LOAD), level)


# ----------------------------------------------------------------------------
# Fit at 700 mV
# ----------------------------------------------------------------------------

def fit(rectifier, source):
    """Held points at 700 mV in rising VRECT, and VRECT at any current from the parabola through those that
    deliver current."""
    points = rectifier.call("ladder", source * FIT_AMPLITUDE / AMPLITUDE, FIT_HOLDS, 50, 2, 4, (1e-6, 0.02), FIT_AMPLITUDE, False)
    used = [point for point in points if point.current > 0]
    currents = np.array([point.current for point in used])
    if len(used) < 3 or np.any(np.diff(currents) >= 0):
        raise carrier.BenchError("the held current at 700 mV does not fall through three positive readings: "
                                 + " ".join(f"{point.current * 1e6:.1f}" for point in points) + " uA")
    curve = np.polyfit(currents, [point.vrect for point in used], 2)
    return points, lambda current: float(np.polyval(curve, current))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run():
    corner = carrier.Corner.from_environment()
    figures = {}

    # Blocks at rest: a block that does not start with VRECT held at the top level ends the bench here
    with carrier.Worker(corner, carrier.Blocks, LOAD) as blocks, carrier.phase(corner, "blocks at rest", blocks):
        _, awake = blocks.call("blocks_levels", LOAD, BLOCK_LEVELS[:1], WAKE_SIGNALS)
        figures["blocks_started"] = float(all(awake[name][0] > 0.5 * level for name, level in WAKE_LEVELS.items()))
        if not figures["blocks_started"]:
            figures["power_good_us"] = LENGTH * 1e6
            return figures
        code, _ = blocks.call("trim")
        blocks.call("set_trim", code)
        voltages, levels = blocks.call("blocks_levels", LOAD, BLOCK_LEVELS, ("v(vreg)",))
    figures["trim_code"] = code

    with carrier.Worker(corner, carrier.Rectifier) as rectifier:

        # Source, storage capacitance and ladder
        with carrier.phase(corner, "source", rectifier):
            source, pins = rectifier.call("source_for", *carrier.START_SOURCE)
        with carrier.phase(corner, "capacitance", rectifier):
            storage = model.Storage.from_capacitance(*rectifier.call("capacitance", CAPACITANCE))
        with carrier.phase(corner, "ladder", rectifier):
            *rungs, top = rectifier.call("ladder", source, (*RUNGS, ABOVE), 50, 2, RUNG_WINDOWS)
        above = model.Thevenin.fit((rungs[-1].vrect, rungs[-1].current), (top.vrect, top.current))
        ladder = model.Ladder(tuple(rung.vrect for rung in rungs), tuple(rung.current for rung in rungs))
        start = model.Ladder(ladder.vrect, ladder.current, above)
        effective = model.Storage.from_steps([rung.vrect for rung in rungs], [rung.charge for rung in rungs])
        figures.update(source_amplitude_mv=source * 1e3, pin_amplitude_mv=pins * 1e3,
                       storage_low_pf=float(storage(0.3)) * 1e12, storage_high_pf=float(storage(1.0)) * 1e12,
                       effective_low_pf=float(effective(0.15)) * 1e12, effective_high_pf=float(effective(1.02)) * 1e12,
                       thevenin_650_v=above.open_circuit_v, thevenin_650_ohm=above.resistance_ohm)
        for rung in (*rungs, top):
            name = f"rung_{rung.held:.2f}".replace(".", "v")
            figures.update({f"{name}_ua": rung.current * 1e6, f"{name}_cycles": rung.cycles,
                            f"{name}_change_ua": rung.change * 1e6, f"{name}_settled": float(rung.settled)})
        figures["ladder_settled"] = float(all(rung.settled for rung in (*rungs, top)))

        # Blocks on the model's rise
        net = ladder.less(voltages, levels["supplied"])
        figures["ladder_net_min_ua"] = float(np.min(net.current)) * 1e6
        with carrier.phase(corner, "blocks on the rise"):
            events, wave, model_vrect, history = rise(corner, start, effective, code)
        table = np.column_stack([wave["time"] * 1e6, model_vrect, wave["v(vreg)"], wave["v(pg)"], wave["v(ready)"],
                                 sum(wave[name] for name in carrier.SUPPLIED) * 1e6])
        np.savetxt(corner.folder / "start.csv", table, delimiter=",", fmt="%.5g",
                   header="time_us,vrect_v,vreg_v,pg_v,ready_v,blocks_ua", comments="")
        figures["rises"] = len(history)
        if history[-1][1] is not None:
            figures["rise_change_mv"] = history[-1][1] * 1e3
        for name in ("supply", "ready", "regulated", "power_good"):
            figures[f"{name}_reached"] = float(getattr(events, name) is not None)
        figures["power_good_us"] = (events.power_good if events.power_good is not None else LENGTH) * 1e6
        figures["power_good_held"] = float(wave["v(pg)"][-1] > PG_LEVEL)
        if not events.started:
            return figures
        figures["supply_us"] = events.supply * 1e6 if events.supply is not None else LENGTH * 1e6
        for later, earlier in (("ready", "supply"), ("regulated", "ready"), ("power_good", "regulated")):
            delay = events.delay(later, earlier)
            if delay is not None:
                figures[f"{later}_delay_us"] = delay * 1e6

        # Fit and check at 700 mV
        with carrier.phase(corner, "fit", rectifier):
            points, transistors = fit(rectifier, rungs[-1].source)
        thevenin = model.Thevenin.fit(*((transistors(current), current) for current in FIT_CURRENTS))
        figures.update(thevenin_700_v=thevenin.open_circuit_v, thevenin_700_ohm=thevenin.resistance_ohm,
                       vrect_50u_v=transistors(CHECK_CURRENT), model_50u_v=thevenin.vrect(CHECK_CURRENT),
                       rectifier_error_pct=abs(thevenin.vrect(CHECK_CURRENT) / transistors(CHECK_CURRENT) - 1) * 100,
                       fit_amplitude_error_pct=max(abs(point.pins / FIT_AMPLITUDE - 1) for point in points) * 100)
        for index, point in enumerate(points):
            figures.update({f"fit_{index}_v": point.vrect, f"fit_{index}_ua": point.current * 1e6,
                            f"fit_{index}_pins_mv": point.pins * 1e3, f"fit_{index}_settled": float(point.settled)})
        figures["fit_settled"] = float(all(point.settled for point in points))

        # Free start against the ladder
        with carrier.phase(corner, "free start", rectifier):
            reached, time, vrect = rectifier.call("free_start", source, LEVEL, FREE_LIMIT)
    level = LEVEL if reached is not None else float(vrect[-1])
    free = reached if reached is not None else float(time[-1])
    integrated = model.rise_time(ladder, effective, level)
    small_signal = model.rise_time(ladder, storage, level)
    if integrated is None or small_signal is None:
        raise carrier.BenchError("the ladder's current is not positive below the free start's level")
    figures.update(free_start_us=free * 1e6, free_start_v=float(vrect[-1]), start_level_v=level,
                   ladder_us=integrated * 1e6, start_gap_pct=abs(integrated / free - 1) * 100,
                   ladder_small_signal_us=small_signal * 1e6, ladder_loaded_reached=float(model.rise_time(net, effective, LEVEL) is not None))

    # Sensor record at 700 mV
    regulator = regulator_of(levels, voltages, events, wave)
    _, record_vrect, record_vreg, held = model.play(RECORD, thevenin, effective, regulator)
    figures.update(duty_vreg_min_v=float(record_vreg.min()), duty_vrect_min_v=float(record_vrect.min()),
                   duty_pg_held=float(held), power_good_vreg_v=regulator.power_good_level)
    return figures


if __name__ == "__main__":
    carrier.main(run)
