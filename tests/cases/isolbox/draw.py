# ============================================================================
# draw.py    One NMOS in the isolated p-well, for extraction
# ============================================================================

import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import kit  # noqa: E402

canvas = kit.Canvas("iso_trial", os.path.join(ROOT, "build", "tmp", "isolbox"))

# isolation box, 20 um outside, contact ring on its n-well
canvas.device("isolbox", {"l": "20u", "w": "20u", "cont_ring": "O"}, 0, 0)
canvas.label("NW", "Metal1", -0.68, 6.0, -0.40, 8.0)

# NMOS in the p-well
mos = kit.transistor(canvas, "nmosHV", 4.0, 0.45, 2, 6.0, 6.0)
gate, source, drain = mos.gate, mos.source, mos.drain
canvas.path("Metal1", [(gate.left, gate.center().y), (4.0, gate.center().y)], 0.28)
canvas.label("G", "Metal1", 3.8, gate.bottom, 4.2, gate.top)
canvas.label("S", "Metal1", source.left, source.bottom, source.right, source.top)
canvas.label("D", "Metal2", drain.left, drain.bottom, drain.right, drain.top)

# p-well tap
canvas.device("ptap1", {"w": "4u", "l": "0.78u"}, 6.0, 2.5)
canvas.label("B", "Metal1", 6.2, 2.6, 9.8, 3.2)

# substrate tap outside the box
canvas.device("ptap1", {"w": "4u", "l": "0.78u"}, 6.0, -4.0)
canvas.label("VSS", "Metal1", 6.2, -3.9, 9.8, -3.3)

# two MIM units against one schematic capacitor of the same area
for index in range(2):
    x = 30.0 + index * 32.0
    canvas.device("cmim", {"w": "30u", "l": "30u"}, x, 0.0)
    canvas.box("TopMetal1", x + 0.55, 29.45, x + 29.45 + 32.0 * (1 - index), 32.0)
canvas.box("Metal5", 29.4 + 30.6, 10.0, 62.6, 12.0)
canvas.label("CT", "TopMetal1", 40.0, 30.0, 44.0, 32.0)
canvas.label("CB", "Metal5", 60.0, 10.0, 62.0, 12.0)

canvas.write(os.path.join(ROOT, "build", "gds", "iso_trial.gds"))
