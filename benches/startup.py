# ============================================================================
# startup.py    Whole macro from rest on a 650 mV carrier
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier

LOAD      = 10e3
LEVEL     = 1.05
# the row holds the start to 3 us, so a run past 3.2 us would only cost time
LIMIT     = 3.2e-6


def run():
    corner = carrier.Corner.from_environment()
    receiver = carrier.Receiver(corner, load_ohms=LOAD)

    # Source amplitude for 650 mV at the pins with VRECT held at 1.05 V. Only the rectifier and the tuning
    # capacitors load the pins, so the held run needs neither the blocks nor the load.
    with carrier.phase(corner, "source"):
        (source, pins), = carrier.on_rectifier(corner, "source_for", [carrier.START_SOURCE])

    # A start that never reaches LEVEL reports the run's length, which fails the row.
    with carrier.phase(corner, "start from rest"):
        reached, vrect, length = receiver.start_from_rest(source, LOAD, LEVEL, LIMIT)
    return {"time_us": (length if reached is None else reached) * 1e6, "vrect_v": vrect,
            "reached": float(reached is not None), "source_amplitude_mv": source * 1e3, "pin_amplitude_mv": pins * 1e3}


if __name__ == "__main__":
    carrier.main(run)
