# ============================================================================
# power_good.py    Whole macro from rest to power-good
# ============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fathar import carrier, measure  # noqa: E402

LOAD      = 10e3
LIMIT     = 15e-6
PG_LEVEL  = 0.5
# time step of the waveform kept for the datasheet's plot
SAMPLE    = 10e-9


def run():
    corner = carrier.Corner.from_environment()
    receiver = carrier.Receiver(corner, load_ohms=LOAD)

    # source as in the start-up bench: 650 mV at the pins with VRECT held at 1.05 V
    with carrier.phase(corner, "source"):
        (source, pins), = carrier.on_rectifier(corner, "source_for", [carrier.START_SOURCE])

    with carrier.phase(corner, "start to power-good"):
        reached, _, length = receiver.start_from_rest(source, LOAD, PG_LEVEL, LIMIT, node="v(pg)", saved=("v(ready)",))

    time = receiver.vector("time") - carrier.SWITCH_ON
    signals = {name: receiver.vector(f"v({name})") for name in ("vrect", "vreg", "pg", "ready")}
    kept = time >= 0
    grid = np.append(np.arange(0, time[-1], SAMPLE), time[-1])
    table = np.column_stack([grid * 1e6] + [np.interp(grid, time[kept], signals[name][kept]) for name in ("vrect", "vreg", "pg")])
    np.savetxt(corner.folder / "start.csv", table, delimiter=",", fmt="%.5g", header="time_us,vrect_v,vreg_v,pg_v", comments="")

    def first(name, level):
        found = measure.rise_time(time, signals[name], level, 0.0)
        return length if found is None else found

    return {"power_good_us": (length if reached is None else reached) * 1e6, "reached": float(reached is not None),
            "vrect_1v05_us": first("vrect", 1.05) * 1e6, "ready_us": first("ready", 0.5) * 1e6,
            "vreg_0v97_us": first("vreg", 0.97) * 1e6, "vrect_v": float(signals["vrect"][-1]),
            "source_amplitude_mv": source * 1e3, "pin_amplitude_mv": pins * 1e3}


if __name__ == "__main__":
    carrier.main(run)
