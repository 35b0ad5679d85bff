# ============================================================================
# startup.py    Start-up ladder of the whole macro at 650 mV
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier, measure

RUNGS = (0.0, 0.3, 0.6, 0.9, 1.05)


def run():
    corner = carrier.Corner.from_environment()
    receiver = carrier.Receiver(corner, load_ohms=10e3)
    amplitude, source = 0.65, 0.65 / 7.3
    receiver.start(RUNGS[0], source, load_ohms=10e3)

    figures = {}
    for rung in RUNGS:
        receiver.command(f"alter vhold dc={rung}")
        # three source corrections, then the rung's reading over its last 50 cycles
        for _ in range(3):
            time = receiver.run_cycles(20)
            start, stop = measure.window(time, carrier.FREQUENCY, 10)
            pins = receiver.vector("v(rfp)") - receiver.vector("v(rfn)")
            source *= amplitude / measure.amplitude(time, pins, start, stop)
            receiver.command(f"alter vamplitude dc={source}")
        time = receiver.run_cycles(100)
        start, stop = measure.window(time, carrier.FREQUENCY, 50)
        pins = receiver.vector("v(rfp)") - receiver.vector("v(rfn)")
        label = f"{rung:.2f}".replace(".", "v")
        figures[f"charge_{label}_ua"] = measure.mean(time, receiver.vector("i(vhold)"), start, stop) * 1e6
        figures[f"pins_{label}_mv"] = measure.amplitude(time, pins, start, stop) * 1e3

    figures["least_charge_ua"] = min(value for name, value in figures.items() if name.startswith("charge_"))
    return figures


if __name__ == "__main__":
    carrier.main(run)
