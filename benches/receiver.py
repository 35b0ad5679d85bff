# ============================================================================
# receiver.py    Whole macro at 700 mV and 100 uA
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier


def run():
    corner = carrier.Corner.from_environment()
    receiver = carrier.Receiver(corner, load_ohms=10e3)
    point = carrier.Point(amplitude=0.7, load_ohms=10e3, vrect=1.15)

    with carrier.phase(corner, "trim"):
        code, readings = receiver.trim()
    receiver.set_trim(code)

    with carrier.phase(corner, "carrier-off curve"):
        point.rest = receiver.blocks_curve(point.load_ohms)
    with carrier.phase(corner, "search"):
        settled, = carrier.settle_points(corner, [point])
    figures = receiver.final(point, settled)

    figures["trim_code"] = code
    figures["trim_error_mv"] = abs(readings[code] - 1.0) * 1e3
    figures["trim_reversal_mv"] = carrier.largest_reversal(readings) * 1e3
    return figures


if __name__ == "__main__":
    carrier.main(run)
