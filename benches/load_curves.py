# ============================================================================
# load_curves.py    Rectifier output against load current
# ============================================================================

import csv
import math
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier, measure  # noqa: E402
from fathar.model import Thevenin  # noqa: E402
from fathar.spice import SpiceError  # noqa: E402

AMPLITUDES = (0.65, 0.70, 0.90)
LOADS      = (10e-6, 30e-6, 60e-6, 100e-6, 150e-6)
FIT_LOADS  = (10e-6, 100e-6)

# held warm-up from rest and reading window, in carrier cycles
WARMUP       = 1500
WINDOW       = 50
MOST_WINDOWS = 32

# A point is settled when VRECT moves at most DRIFT_LIMIT between its last two windows and the pins are within
# AMPLITUDE_LIMIT of the stated amplitude. The source is rescaled while the pins are off by more than RESCALE.
DRIFT_LIMIT     = 0.25e-3
AMPLITUDE_LIMIT = 0.01
RESCALE         = 0.003
FIRST_VRECT     = 1.13

COLUMNS = ("amplitude_mv", "load_ua", "vrect_v", "limiter_ua", "pin_amplitude_mv", "input_power_uw",
           "efficiency_pct", "drift_mv", "amplitude_error_pct", "cycles", "model_vrect_v", "status")
FIT_COLUMNS = ("amplitude_mv", "open_circuit_v", "resistance_ohm", "largest_error_pct", "status")


class Loaded(carrier.Bench):
    """The rectifier, tuning cell and limiter with a DC current load at VRECT, running free from point to point.

    The held search of the carrier benches reads the output current while the bias nodes still answer its last
    step, and at 900 mV its readings moved by up to 60 uA at one VRECT. A free run settles by itself, so every
    point follows the last one in a single carrier run and is read once VRECT has stopped moving."""

    SAVED = "time v(rfp) v(rfn) v(vrect) i(vmeter_xlimiter) lantennap#branch"

    def __init__(self, corner):
        super().__init__(corner, carrier.rectifier_deck(corner) + "\n* load\nIload VRECT 0 dc 0\n", "curves")

    def warm_up(self, source):
        """From rest with VRECT held, then the hold opened."""
        self.command(f"alter vhold dc={FIRST_VRECT}")
        self.command(f"alter vamplitude dc={source}")
        self.command("save " + self.SAVED)
        self.now = carrier.RECTIFIER_SWITCH_ON
        self.command(f"stop when time > {self.now!r}")
        self.command(f"tran {carrier.STEP!r} 1 0 {carrier.TMAX!r}")
        self.run_cycles(WARMUP)
        self.command("alter rhold 1e12")

    def point(self, amplitude, load, source):
        """The load applied and the run continued window by window until VRECT and the pins settle."""
        self.command(f"alter iload dc={load!r}")
        for window in range(1, MOST_WINDOWS + 1):
            time = self.run_cycles(WINDOW)
            start, stop = measure.window(time, carrier.FREQUENCY, WINDOW)
            pins = self.pins(time, start, stop)
            error = pins / amplitude - 1
            drift = measure.drift(time, self.vector("v(vrect)"), carrier.FREQUENCY, WINDOW) if window > 1 else math.inf
            self.session.note(f"{label(amplitude, load)} window {window}: VRECT "
                              f"{measure.mean(time, self.vector('v(vrect)'), start, stop):.4f} V, drift "
                              f"{drift * 1e3:+.3f} mV, pins {pins * 1e3:.2f} mV, source {source * 1e3:.3f} mV")
            if abs(drift) <= DRIFT_LIMIT and abs(error) <= AMPLITUDE_LIMIT:
                break
            if abs(error) > RESCALE:
                source /= 1 + error
                self.command(f"alter vamplitude dc={source!r}")
        return source, self.reading(amplitude, load, drift, window * WINDOW)

    def reading(self, amplitude, load, drift, cycles):
        """Figures over the last window."""
        time = self.vector("time")
        start, stop = measure.window(time, carrier.FREQUENCY, WINDOW)
        vrect = self.vector("v(vrect)")
        pins = self.vector("v(rfp)") - self.vector("v(rfn)")

        # The source floats on 100 MOhm, so the antenna current into RFP also leaves by RFN.
        current = self.vector("lantennap#branch")

        input_power = measure.mean_power(time, pins, current, start, stop)
        if input_power <= 0:
            raise carrier.BenchError("the pins take no power")
        level = measure.mean(time, vrect, start, stop)
        amplitude_error = abs(self.pins(time, start, stop) / amplitude - 1)
        settled = abs(drift) <= DRIFT_LIMIT and amplitude_error <= AMPLITUDE_LIMIT
        return {
            "amplitude_mv": amplitude * 1e3,
            "load_ua": load * 1e6,
            "vrect_v": level,
            "limiter_ua": measure.mean(time, self.vector("i(vmeter_xlimiter)"), start, stop) * 1e6,
            "pin_amplitude_mv": self.pins(time, start, stop) * 1e3,
            "input_power_uw": input_power * 1e6,
            "efficiency_pct": 100 * level * load / input_power,
            "drift_mv": abs(drift) * 1e3,
            "amplitude_error_pct": amplitude_error * 100,
            "cycles": cycles,
            "status": "settled" if settled else "not settled",
        }


def order():
    """Points with the loads run down and up in turn, so that VRECT moves little from one point to the next."""
    for index, amplitude in enumerate(AMPLITUDES):
        for load in (LOADS if index % 2 == 0 else reversed(LOADS)):
            yield amplitude, load


def label(amplitude, load):
    return f"{round(amplitude * 1e3)}mv_{round(load * 1e6)}ua"


def run(corner):
    rectifier = Loaded(corner)
    rows = []

    # Points
    source, last = None, None
    for amplitude, load in order():
        if source is None:
            source = amplitude / 7.3
            with carrier.phase(corner, "warm-up"):
                rectifier.warm_up(source)
        elif amplitude != last:
            source *= amplitude / last
        last = amplitude
        with carrier.phase(corner, f"point {label(amplitude, load)}"):
            source, row = rectifier.point(amplitude, load, source)
        rows.append(row)
    rows.sort(key=lambda row: (row["amplitude_mv"], row["load_ua"]))

    # Thevenin fit of each amplitude
    fits = []
    for amplitude in AMPLITUDES:
        curve = [row for row in rows if row["amplitude_mv"] == amplitude * 1e3]
        ends = [row for row in curve if any(round(row["load_ua"]) == round(load * 1e6) for load in FIT_LOADS)]
        try:
            fit = Thevenin.fit(*((row["vrect_v"], row["load_ua"] * 1e-6) for row in ends))
        except measure.MeasureError as error:
            fits.append({"amplitude_mv": amplitude * 1e3, "status": f"no fit: {error}"})
            continue
        for row in curve:
            row["model_vrect_v"] = fit.vrect(row["load_ua"] * 1e-6)
        fits.append({"amplitude_mv": amplitude * 1e3, "open_circuit_v": fit.open_circuit_v,
                     "resistance_ohm": fit.resistance_ohm,
                     "largest_error_pct": max(abs(row["model_vrect_v"] / row["vrect_v"] - 1) * 100 for row in curve),
                     "status": "fitted"})
    return rows, fits


def write(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, restval="", extrasaction="raise", lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value for name, value in row.items()})


def main():
    corner = carrier.Corner.from_environment()
    described = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True)
    if described.returncode:
        raise carrier.BenchError("git describe failed: " + described.stderr.strip())
    (corner.folder / "commit.txt").write_text(described.stdout)

    with carrier.phase(corner, "whole bench"):
        rows, fits = run(corner)
    write(corner.folder / "load_curves.csv", COLUMNS, rows)
    write(corner.folder / "fit.csv", FIT_COLUMNS, fits)

    figures = {}
    for row in rows:
        name = label(row["amplitude_mv"] / 1e3, row["load_ua"] / 1e6)
        figures[f"vrect_{name}_v"] = row["vrect_v"]
        figures[f"efficiency_{name}_pct"] = row["efficiency_pct"]
    for fit in (fit for fit in fits if fit["status"] == "fitted"):
        name = f"{round(fit['amplitude_mv'])}mv"
        figures[f"thevenin_{name}_v"] = fit["open_circuit_v"]
        figures[f"thevenin_{name}_ohm"] = fit["resistance_ohm"]
        figures[f"fit_error_{name}_pct"] = fit["largest_error_pct"]
    figures["drift_mv"] = max(row["drift_mv"] for row in rows)
    figures["amplitude_error_pct"] = max(row["amplitude_error_pct"] for row in rows)
    figures["points_not_settled"] = float(sum(row["status"] != "settled" for row in rows))
    carrier.report(figures)

    missing = [f"{fit['amplitude_mv']:g} mV: {fit['status']}" for fit in fits if fit["status"] != "fitted"]
    if missing:
        raise carrier.BenchError("; ".join(missing))


if __name__ == "__main__":
    try:
        main()
    except (carrier.BenchError, measure.MeasureError, SpiceError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
