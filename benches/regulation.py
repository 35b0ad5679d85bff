# ============================================================================
# regulation.py    Trimmed VREG at both ends of the carrier range
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier

POINTS = {"low":  carrier.Point(amplitude=0.65, load_ohms=10e3,  vrect=1.05),
          "high": carrier.Point(amplitude=0.90, load_ohms=100e3, vrect=1.55)}


def run():
    corner = carrier.Corner.from_environment()
    receiver = carrier.Receiver(corner, load_ohms=10e3)

    with carrier.phase(corner, "trim"):
        code, readings = receiver.trim()
    receiver.set_trim(code)
    figures = {"trim_code": code, "trim_error_mv": abs(readings[code] - 1.0) * 1e3,
               "trim_reversal_mv": carrier.largest_reversal(readings) * 1e3}

    for name, point in POINTS.items():
        with carrier.phase(corner, f"carrier-off curve {name}"):
            point.rest = receiver.blocks_curve(point.load_ohms)
    with carrier.phase(corner, "search"):
        found = carrier.settle_points(corner, POINTS.values())

    results = {}
    for (name, point), settled in zip(POINTS.items(), found):
        results[name] = result = receiver.final(point, settled)
        figures[f"vrect_{name}_v"] = result["vrect_v"]
        figures[f"vreg_{name}_v"] = result["vreg_v"]
        figures[f"power_good_{name}_v"] = result["power_good_v"]
        figures[f"drift_{name}_mv"] = result["drift_mv"]

    worst = lambda name, pick: pick(result[name] for result in results.values())
    figures["vreg_min_v"] = worst("vreg_min_v", min)
    figures["vreg_max_v"] = worst("vreg_max_v", max)
    figures["ripple_mv"] = worst("ripple_mv", max)
    figures["vrect_min_v"] = figures["vrect_low_v"]
    figures["settle_error_mv"] = worst("settle_error_mv", max)
    figures["amplitude_error_pct"] = worst("amplitude_error_pct", max)
    figures["drift_mv"] = worst("drift_mv", max)
    return figures


if __name__ == "__main__":
    carrier.main(run)
