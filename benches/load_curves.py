# ============================================================================
# load_curves.py    Rectifier output against load current
# ============================================================================

import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier, measure  # noqa: E402
from fathar.model import Thevenin  # noqa: E402
from fathar.spice import SpiceError  # noqa: E402

AMPLITUDES = (0.65, 0.70, 0.90)
LOADS      = (10e-6, 30e-6, 60e-6, 100e-6, 150e-6)
FIT_LOADS  = (10e-6, 100e-6)
WINDOW     = 20

# carrier cycles before the first trial of a point
FIRST_WARMUP     = 1500
AMPLITUDE_WARMUP = 800
LOAD_WARMUP      = 400

# accepted errors of a settled point, as in the carrier benches' rows
SETTLE_LIMIT    = 1e-3
AMPLITUDE_LIMIT = 0.01

# first guess of VRECT, before any point is known
OPEN_CIRCUIT = 1.17
SLOPE        = 2.4
RESISTANCE   = 1400.0

COLUMNS = ("amplitude_mv", "load_ua", "vrect_v", "delivered_ua", "limiter_ua", "pin_amplitude_mv",
           "input_power_uw", "efficiency_pct", "settle_error_mv", "amplitude_error_pct", "trials", "model_vrect_v",
           "status")


class Chained(carrier.Rectifier):
    """The rectifier searched point after point in one run.

    The bias nodes take about 1500 cycles to recover from a carrier start, so only the first point starts from
    rest and every later search continues from the last one's state. Only the vectors read here are saved,
    because a run of all the points would otherwise hold every node for some 16000 cycles."""

    SAVED = "time v(rfp) v(rfn) v(vrect) i(vhold) i(vmeter_xlimiter) lantennap#branch"

    running = False

    def start(self, vrect, source):
        self.command(f"alter vhold dc={vrect}")
        self.command(f"alter vamplitude dc={source}")
        if self.running:
            return
        self.command("destroy all")
        self.command("save " + self.SAVED)
        self.command("delete all")
        self.now = carrier.RECTIFIER_SWITCH_ON
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {carrier.STEP!r} 1 0 {carrier.TMAX!r}")
        self.running = True

    def hand_over(self, settled):
        return settled


def order():
    """Points with the loads run down and up in turn, so that VRECT moves little from one point to the next."""
    for index, amplitude in enumerate(AMPLITUDES):
        for load in (LOADS if index % 2 == 0 else reversed(LOADS)):
            yield amplitude, load


def label(amplitude, load):
    return f"{round(amplitude * 1e3)}mv_{round(load * 1e6)}ua"


def guess(found, amplitude, load):
    """VRECT to start a search from: a line through the two nearest points of the same amplitude, else of the
    same load at other amplitudes, else a fixed source."""
    same = sorted(((entry["load"], entry["vrect"]) for entry in found if entry["amplitude"] == amplitude),
                  key=lambda known: abs(known[0] - load))[:2]
    across = sorted(((entry["amplitude"], entry["vrect"]) for entry in found if entry["load"] == load),
                    key=lambda known: abs(known[0] - amplitude))[:2]
    if len(same) == 2:
        (first_i, first_v), (second_i, second_v) = same
        value = first_v + (second_v - first_v) / (second_i - first_i) * (load - first_i)
    elif same:
        value = same[0][1] - RESISTANCE * (load - same[0][0])
    elif len(across) == 2:
        (first_a, first_v), (second_a, second_v) = across
        value = first_v + (second_v - first_v) / (second_a - first_a) * (amplitude - first_a)
    elif across:
        value = across[0][1] + SLOPE * (amplitude - across[0][0])
    else:
        value = OPEN_CIRCUIT + SLOPE * (amplitude - 0.65) - RESISTANCE * load
    return min(max(value, 0.6), 2.05)


def reading(rectifier, settled, amplitude, load):
    """Figures over the last whole cycles of the search's last trial."""
    time = rectifier.vector("time")
    start, stop = measure.window(time, carrier.FREQUENCY, WINDOW)
    vrect = rectifier.vector("v(vrect)")
    held = rectifier.vector("i(vhold)")
    pins = rectifier.vector("v(rfp)") - rectifier.vector("v(rfn)")

    # The source floats on 100 MOhm, so the antenna current into RFP also leaves by RFN.
    current = rectifier.vector("lantennap#branch")

    input_power = measure.mean_power(time, pins, current, start, stop)
    if input_power <= 0:
        raise carrier.BenchError("the pins take no power")
    delivered = measure.mean(time, held, start, stop)
    return {
        "amplitude_mv": amplitude * 1e3,
        "load_ua": load * 1e6,
        "vrect_v": measure.mean(time, vrect, start, stop),
        "delivered_ua": delivered * 1e6,
        "limiter_ua": measure.mean(time, rectifier.vector("i(vmeter_xlimiter)"), start, stop) * 1e6,
        "pin_amplitude_mv": rectifier.pins(time, start, stop) * 1e3,
        "input_power_uw": input_power * 1e6,
        "efficiency_pct": 100 * measure.mean_power(time, vrect, held, start, stop) / input_power,
        "settle_error_mv": settled.settle_error * 1e3,
        "amplitude_error_pct": settled.amplitude_error * 100,
        "trials": settled.trials,
    }


def status(row):
    if row["settle_error_mv"] > SETTLE_LIMIT * 1e3 or row["amplitude_error_pct"] > AMPLITUDE_LIMIT * 100:
        return "not settled"
    return "settled"


def run(corner):
    rectifier = Chained(corner)
    rows, found, sources = [], [], {}

    # Points search
    last = None
    for amplitude, load in order():
        vrect = guess(found, amplitude, load)
        source = sources.get(amplitude, sources.get(last, amplitude / 7.3) * amplitude / (last or amplitude))
        warmup = FIRST_WARMUP if not rectifier.running else LOAD_WARMUP if amplitude == last else AMPLITUDE_WARMUP
        point = carrier.Point(amplitude=amplitude, load_ohms=math.inf, vrect=vrect,
                              rest=([0.3, 2.5], [load, load]), source=source)
        rectifier.session.note(f"load point {label(amplitude, load)}: VRECT {vrect:.4f} V to start, {warmup} cycles")
        last = amplitude
        try:
            with carrier.phase(corner, f"point {label(amplitude, load)}"):
                settled = rectifier.search(point, warmup=warmup)
                row = reading(rectifier, settled, amplitude, load)
        except (carrier.BenchError, measure.MeasureError, SpiceError) as error:
            rows.append({"amplitude_mv": amplitude * 1e3, "load_ua": load * 1e6, "status": f"failed: {error}"})
            rectifier.running = False
            continue
        row["status"] = status(row)
        rows.append(row)
        found.append({"amplitude": amplitude, "load": load, "vrect": row["vrect_v"]})
        sources[amplitude] = settled.source
    rows.sort(key=lambda row: (row["amplitude_mv"], row["load_ua"]))

    # Thevenin fit of each amplitude
    fits = []
    for amplitude in AMPLITUDES:
        curve = [row for row in rows if row["amplitude_mv"] == amplitude * 1e3 and not row["status"].startswith("failed")]
        ends = [row for row in curve if any(round(row["load_ua"]) == round(load * 1e6) for load in FIT_LOADS)]
        if len(ends) != len(FIT_LOADS):
            continue
        try:
            fit = Thevenin.fit(*((row["vrect_v"], row["delivered_ua"] * 1e-6) for row in ends))
        except measure.MeasureError as error:
            rectifier.session.note(f"no fit at {amplitude * 1e3:g} mV: {error}")
            continue
        for row in curve:
            row["model_vrect_v"] = fit.vrect(row["delivered_ua"] * 1e-6)
        fits.append({"amplitude_mv": amplitude * 1e3, "open_circuit_v": fit.open_circuit_v,
                     "resistance_ohm": fit.resistance_ohm,
                     "largest_error_pct": max(abs(row["model_vrect_v"] / row["vrect_v"] - 1) * 100 for row in curve)})
    return rows, fits


def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, restval="", extrasaction="raise", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def main():
    corner = carrier.Corner.from_environment()
    with carrier.phase(corner, "whole bench"):
        rows, fits = run(corner)
    write(corner.folder / "load_curves.csv", COLUMNS, rows)
    write(corner.folder / "fit.csv", ("amplitude_mv", "open_circuit_v", "resistance_ohm", "largest_error_pct"), fits)

    figures = {}
    for row in rows:
        if not row["status"].startswith("failed"):
            name = label(row["amplitude_mv"] / 1e3, row["load_ua"] / 1e6)
            figures[f"vrect_{name}_v"] = row["vrect_v"]
            figures[f"efficiency_{name}_pct"] = row["efficiency_pct"]
    for fit in fits:
        name = f"{round(fit['amplitude_mv'])}mv"
        figures[f"thevenin_{name}_v"] = fit["open_circuit_v"]
        figures[f"thevenin_{name}_ohm"] = fit["resistance_ohm"]
        figures[f"fit_error_{name}_pct"] = fit["largest_error_pct"]
    figures["points_not_settled"] = float(sum(row["status"] == "not settled" for row in rows))
    figures["points_failed"] = float(sum(row["status"].startswith("failed") for row in rows))
    carrier.report(figures)

    failed = [f"{row['amplitude_mv']:g} mV, {row['load_ua']:g} uA: {row['status']}" for row in rows
              if row["status"].startswith("failed")]
    if failed or len(fits) != len(AMPLITUDES):
        print("bench failed: " + ("; ".join(failed) or "a Thevenin fit lacks its points"), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (carrier.BenchError, measure.MeasureError, SpiceError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
