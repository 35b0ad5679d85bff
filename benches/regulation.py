# ============================================================================
# regulation.py    Trimmed VREG at both ends of the carrier range
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier

POINTS = (("low", 0.65, 10e3, 1.05), ("high", 0.90, 100e3, 1.6))


def run():
    corner = carrier.Corner.from_environment()
    receiver = carrier.Receiver(corner, load_ohms=10e3)

    with carrier.phase(corner, "trim"):
        code, readings = receiver.trim()
    receiver.set_trim(code)
    figures = {"trim_code": code, "trim_error_mv": abs(readings[code] - 1.0) * 1e3,
               "trim_reversal_mv": carrier.largest_reversal(readings) * 1e3}

    lowest, highest, ripple, settling, amplitude_errors = [], [], [], [], []
    for name, amplitude, load, guess in POINTS:
        receiver.settle(amplitude=amplitude, load_ohms=load, vrect=guess)
        result = receiver.final()
        lowest.append(result["vreg_min_v"])
        highest.append(result["vreg_max_v"])
        ripple.append(result["ripple_mv"])
        settling.append(result["settle_error_mv"])
        amplitude_errors.append(result["amplitude_error_pct"])
        figures[f"vrect_{name}_v"] = result["vrect_v"]
        figures[f"vreg_{name}_v"] = result["vreg_v"]
        figures[f"power_good_{name}_v"] = result["power_good_v"]

    figures["vreg_min_v"] = min(lowest)
    figures["vreg_max_v"] = max(highest)
    figures["ripple_mv"] = max(ripple)
    figures["vrect_min_v"] = figures["vrect_low_v"]
    figures["settle_error_mv"] = max(settling)
    figures["amplitude_error_pct"] = max(amplitude_errors)
    return figures


if __name__ == "__main__":
    carrier.main(run)
