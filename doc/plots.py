# ============================================================================
# plots.py    Datasheet plots from run results under build/
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("doc/plots.py needs matplotlib (python3 -m pip install matplotlib)")

ROOT    = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")
PLOTS   = ("curves", "start", "loop")
COLOURS = {"650": "tab:red", "700": "tab:blue", "900": "tab:green",
           "tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:orange"}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def columns(path, names, delimiter=","):
    """Named float columns of a table whose first line names them."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if line.strip()]
    if delimiter is None:
        header, body = lines[0].split(), [line.split() for line in lines[1:]]
    else:
        reader = list(csv.reader(lines, delimiter=delimiter))
        header, body = [name.strip() for name in reader[0]], reader[1:]
    missing = [name for name in names if name not in header]
    if missing or not body:
        sys.exit(f"{path} lacks " + (", ".join(missing) if missing else "rows"))
    return {name: np.array([float(row[header.index(name)]) if row[header.index(name)].strip() else np.nan
                            for row in body]) for name in names}


def inputs(arguments):
    """Every file that the chosen plots read, stopping on the first that is missing."""
    needed = {}
    if "curves" in arguments.plots:
        needed["curves"] = (arguments.curves / "load_curves.csv", arguments.curves / "fit.csv")
    if "start" in arguments.plots:
        needed["start"] = tuple(arguments.start / corner / "start.csv" for corner in arguments.corners)
    if "loop" in arguments.plots:
        needed["loop"] = tuple(arguments.loop / corner / "loop_gain.txt" for corner in arguments.corners)
    missing = [str(path) for paths in needed.values() for path in paths if not path.is_file()]
    if missing:
        sys.exit("plot input missing: " + ", ".join(missing))
    return needed


def save(figure, name):
    path = ROOT / "doc" / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)} written")


# ----------------------------------------------------------------------------
# Load curves
# ----------------------------------------------------------------------------

def curves(points_path, fits_path):
    points = columns(points_path, ("amplitude_mv", "load_ua", "vrect_v", "efficiency_pct"))
    fits = columns(fits_path, ("amplitude_mv", "open_circuit_v", "resistance_ohm"))
    amplitudes = sorted(set(points["amplitude_mv"]))

    figure, axis = plt.subplots(figsize=(6, 3.6))
    for amplitude in amplitudes:
        colour = COLOURS.get(f"{amplitude:.0f}", "black")
        chosen = (points["amplitude_mv"] == amplitude) & np.isfinite(points["vrect_v"])
        axis.plot(points["load_ua"][chosen], points["vrect_v"][chosen], "o", color=colour,
                  label=f"{amplitude:.0f} mV, transistors")
        fitted = np.flatnonzero(fits["amplitude_mv"] == amplitude)
        if fitted.size:
            current = np.linspace(0, points["load_ua"].max() * 1.05, 50)
            line = fits["open_circuit_v"][fitted[0]] - fits["resistance_ohm"][fitted[0]] * current * 1e-6
            axis.plot(current, line, "--", color=colour, linewidth=1, label=f"{amplitude:.0f} mV, model")
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("VRECT (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "load_vrect.png")

    figure, axis = plt.subplots(figsize=(6, 3.2))
    for amplitude in amplitudes:
        chosen = (points["amplitude_mv"] == amplitude) & np.isfinite(points["efficiency_pct"])
        axis.plot(points["load_ua"][chosen], points["efficiency_pct"][chosen], "o-",
                  color=COLOURS.get(f"{amplitude:.0f}", "black"), label=f"{amplitude:.0f} mV")
    axis.axhline(30, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("Load current (uA)")
    axis.set_ylabel("Efficiency (%)")
    axis.set_ylim(bottom=0)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "load_efficiency.png")


# ----------------------------------------------------------------------------
# Start from rest
# ----------------------------------------------------------------------------

def start(paths):
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    for path in paths:
        corner = path.parent.name
        values = columns(path, ("time_us", "vrect_v", "vreg_v", "pg_v"))
        for axis, name in zip(axes, ("vrect_v", "vreg_v", "pg_v")):
            axis.plot(values["time_us"], values[name], color=COLOURS.get(corner, "black"), linewidth=1, label=corner)
    for axis, label in zip(axes, ("VRECT (V)", "VREG (V)", "PG (V)")):
        axis.set_ylabel(label)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    axes[-1].set_xlabel("Time after the carrier start (us)")
    save(figure, "start.png")


# ----------------------------------------------------------------------------
# LDO loop
# ----------------------------------------------------------------------------

def loop(paths):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for path in paths:
        corner = path.parent.name
        values = columns(path, ("frequency", "tmag", "tfix"), delimiter=None)
        colour = COLOURS.get(corner, "black")
        magnitude.semilogx(values["frequency"], values["tmag"], color=colour, linewidth=1, label=corner)
        phase.semilogx(values["frequency"], values["tfix"], color=colour, linewidth=1)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    phase.axhline(-180, color="grey", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("Phase of T (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    magnitude.legend(fontsize=7)
    save(figure, "loop_gain.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from run results under build/")
    parser.add_argument("plots", nargs="*", help="any of " + ", ".join(PLOTS) + "; all by default")
    parser.add_argument("--curves", type=Path, default=ROOT / "build/bench/load-curves/spec/load_curves/tt")
    parser.add_argument("--start", type=Path, default=ROOT / "build/bench/power-good/spec/power_good")
    parser.add_argument("--loop", type=Path, default=ROOT / "build/signoff/fathar/spec/regulator_loop")
    parser.add_argument("--corners", type=lambda text: text.split(","), default=list(CORNERS))
    arguments = parser.parse_args()
    arguments.plots = arguments.plots or list(PLOTS)
    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        parser.error("no plot named " + ", ".join(unknown))

    needed = inputs(arguments)
    if "curves" in needed:
        curves(*needed["curves"])
    if "start" in needed:
        start(needed["start"])
    if "loop" in needed:
        loop(needed["loop"])


if __name__ == "__main__":
    main()
