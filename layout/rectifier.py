# ============================================================================
# rectifier.py    Layout of the fathar_rectifier core
# ============================================================================
#
# The RFP side is drawn above the x axis and mirrored below it with the nets
# swapped. Every device terminal drops on Metal4 to a Metal3 trunk of its net
# in the channel above its row, and the trunks of one net are tied by a
# Metal4 joiner in the joiner field. Usage: rectifier.py [OUTPUT.gds]

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import kit  # noqa: E402
from kit import snap  # noqa: E402

CELL = "fathar_rectifier"

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# RFP-side name and its RFN-side mirror; other nets are shared
MIRROR = {
    "RFP":  "RFN",  "X":    "Y",
    "GN1P": "GN1N", "GP1P": "GP1N",
    "GN2X": "GN2Y", "GP2X": "GP2Y",
}
MIRROR.update({value: key for key, value in list(MIRROR.items())})

PORTS = ["RFP", "RFN", "VRECT", "VSS"]

# nets that carry the carrier current get wider trunks and drops
WIDE = {"RFP", "RFN", "X", "Y", "VD1", "VRECT", "VSS"}

# ----------------------------------------------------------------------------
# Devices of the RFP side
# ----------------------------------------------------------------------------
# name (RFP side, RFN side or None), part, size, lower left (um), channel, nets
#   nmos, pmos   size (w, l, ng)   nets d g s (b for pmos, its n-well tie)
#   nmos_iso     size (w, l, ng)   nets d g s b (p-well tie) nw (deep n-well ring), in the kit's isolbox
#   rhigh        size (w, l) or (w, l, bends)   nets a (first end) b (second end)
#   cmim         size (w, l)       nets top bottom
#   ptap         size (w, l)       nets t

DEVICES = [
    # stage 1 and 2 NMOS, bias replicas; stage 2 in the isolated p-well
    (("MN1P", "MN1N"), "nmos", (270, 0.45, 18),       0.0,   6.0, "N", dict(d="RFP", g="GN1P", s="VSS")),
    (("TN1P", "TN1N"), "ptap", (0.78, 15),           -3.0,   6.0, "N", dict(t="VSS")),
    (("MRN1", None),   "nmos", (160, 0.45, 16),      24.0,   6.0, "N", dict(d="BN1", g="BN1", s="VSS")),
    (("TRN1", None),   "ptap", (0.78, 10),           21.0,   6.0, "N", dict(t="VSS")),
    (("MN2X", "MN2Y"), "nmos_iso", (540, 0.45, 36),  50.0,   6.0, "N",
     dict(d="X", g="GN2X", s="VD1", b="VD1", nw="VRECT")),
    (("MRN2", None),   "nmos_iso", (160, 0.45, 16),  97.0,   6.0, "N",
     dict(d="BN2", g="BN2", s="VD1", b="VD1", nw="VRECT")),

    # stage 1 and 2 PMOS, bias replicas
    (("MP1P", "MP1N"), "pmos", (405, 0.40, 27),       0.0,  56.0, "P", dict(d="RFP", g="GP1P", s="VD1", b="VD1")),
    (("MP2X", "MP2Y"), "pmos", (405, 0.40, 27),      30.0,  56.0, "P", dict(d="X", g="GP2X", s="VRECT", b="VRECT")),
    (("MRP1", None),   "pmos", (48, 0.40, 4),        60.0,  56.0, "P", dict(d="BP1", g="BP1", s="VD1", b="VD1")),
    (("MRP2", None),   "pmos", (48, 0.40, 4),        74.0,  56.0, "P", dict(d="BP2", g="BP2", s="VRECT", b="VRECT")),

    # gate bleeds and replica feeds
    (("RG1", "RG2"),   "rhigh", (0.5, 7.35),          0.0, 100.0, "R", dict(a="GN1P", b="BN1")),
    (("RG3", "RG4"),   "rhigh", (0.5, 7.35),          4.0, 100.0, "R", dict(a="GP1P", b="BP1")),
    (("RG5", "RG6"),   "rhigh", (0.5, 7.35),          8.0, 100.0, "R", dict(a="GN2X", b="BN2")),
    (("RG7", "RG8"),   "rhigh", (0.5, 7.35),         12.0, 100.0, "R", dict(a="GP2X", b="BP2")),
    (("RRN1", None),   "rhigh", (0.5, 184, 5),       20.0, 100.0, "R", dict(a="VRECT", b="BN1")),
    (("RRP1", None),   "rhigh", (0.5, 28),           32.0, 100.0, "R", dict(a="BP1", b="VSS")),
    (("RRN2", None),   "rhigh", (0.5, 46, 1),        38.0, 100.0, "R", dict(a="VRECT", b="BN2")),
    (("RRP2", None),   "rhigh", (0.5, 138, 4),       46.0, 100.0, "R", dict(a="BP2", b="VSS")),

    # gate coupling capacitors
    (("CG1", "CG2"),   "cmim", (42.4, 42.4),          0.0, 162.0, "C", dict(top="GN1P", bottom="RFN")),
    (("CG3", "CG4"),   "cmim", (42.4, 42.4),         48.0, 162.0, "C", dict(top="GP1P", bottom="RFN")),
    (("CG5", "CG6"),   "cmim", (42.4, 42.4),         96.0, 162.0, "C", dict(top="GN2X", bottom="Y")),
    (("CG7", "CG8"),   "cmim", (42.4, 42.4),        144.0, 162.0, "C", dict(top="GP2X", bottom="RFN")),

    # bias decoupling
    (("CDN2", None),   "cmim", (36.5, 36.5),          0.0, 230.0, "D", dict(top="BN2", bottom="VD1")),
    (("CDN3", None),   "cmim", (36.5, 36.5),         42.0, 230.0, "D", dict(top="VRECT", bottom="BN2")),
    (("CDP2", None),   "cmim", (51.6, 51.6),         84.0, 230.0, "D", dict(top="VRECT", bottom="BP2")),
    (("CDN1", None),   "cmim", (18.3, 18.3),        142.0, 230.0, "D", dict(top="BN1", bottom="VSS")),
    (("CDP1", None),   "cmim", (18.3, 18.3),        166.0, 230.0, "D", dict(top="BP1", bottom="VSS")),
]

# lowest trunk of each channel, RFP side
CHANNELS = {"N": 28.0, "P": 76.0, "R": 134.0, "C": 212.0, "D": 289.0, "CP": 52.0, "S": 58.0}
TRUNK_PITCH = 2.5

# x span of the trunks and of the joiner field
CORE_LEFT  = -25.0
JOIN_LEFT  = 196.0

# ----------------------------------------------------------------------------
# Pump capacitors C_P, one common-centroid row across the axis
# ----------------------------------------------------------------------------
# top plate and bottom plate of each unit, left to right; C_P of X and of Y
# have eight units each, and both centroids fall on the middle of the row
CP_UNITS = [
    ("X", "RFP"),
    ("Y", "RFN"),
    ("Y", "RFN"),
    ("X", "RFP"),
    ("Y", "RFN"),
    ("X", "RFP"),
    ("X", "RFP"),
    ("Y", "RFN"),
    ("Y", "RFN"),
    ("X", "RFP"),
    ("X", "RFP"),
    ("Y", "RFN"),
    ("X", "RFP"),
    ("Y", "RFN"),
    ("Y", "RFN"),
    ("X", "RFP"),
]
CP_UNIT  = 73.0
CP_PITCH = 77.5
CP_LEFT  = 250.0

# ----------------------------------------------------------------------------
# Storage capacitor C_S, one block above and its mirror below
# ----------------------------------------------------------------------------
# ten MIM units, five a side, over the middle of the C_P row
CS_UNIT    = 74.5
CS_PITCH   = 78.5
CS_COLUMNS = 5
CS_ROWS    = 1
CS_BOTTOM  = 68.0

# thick-oxide gate capacitors under each block (w, l, ng, count on the RFP side
# and on the RFN side), gate on VRECT, source, drain and body on VSS
CS_GATES = (60, 20, 6, (18, 18))


# ============================================================================
# Drawing
# ============================================================================

class Drawing:
    def __init__(self, canvas):
        self.canvas = canvas
        self.picks = []           # (net, x, y, channel, side) with the terminal's stack up to Metal4
        self.trunks = {}          # (channel, side, net) -> y of its trunk

    # nets of one side

    def net(self, name, side):
        return MIRROR.get(name, name) if side < 0 else name

    def pick(self, net, x, y, channel, lower):
        """A terminal at (x, y) on metal lower, stacked up to Metal4."""
        canvas = self.canvas
        if kit.METALS.index(lower) < kit.METALS.index("Metal4"):
            canvas.stack(lower, "Metal4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        elif lower == "Metal5":
            canvas.cuts("Via4", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        side = -1 if canvas.flip else 1
        self.picks.append((net, x, y, channel, side))

    # devices

    def transistor(self, part, size, x, y, channel, nets, side):
        canvas = self.canvas
        w, l, ng = size
        pcell = "nmosHV" if part == "nmos" else "pmosHV"
        mos = kit.transistor(canvas, pcell, w, l, ng, x, y)
        span = mos.outline.right - mos.outline.left

        # gate reached from the left end of its bus
        gate_y = mos.gate.center().y
        canvas.box("Metal1", mos.gate.left - 1.5, mos.gate.bottom, mos.gate.left, mos.gate.top)
        self.pick(self.net(nets["g"], side), mos.gate.left - 0.95, gate_y, channel, "Metal1")
        if span >= 8.0:
            # on a strip, so the pick's pads merge with it
            source_x = min(mos.sources, key=lambda x: abs(x - mos.outline.left - 0.25 * span))
            drain_x = min(mos.drains, key=lambda x: abs(x - mos.outline.left - 0.75 * span))
        else:
            # a narrow device has no room inside, so its buses reach out to the right
            source_x = mos.outline.right + 1.5
            drain_x = mos.outline.right + 3.7
            canvas.box("Metal1", mos.source.right, mos.source.bottom, source_x, mos.source.top)
            canvas.box("Metal2", mos.drain.right, mos.drain.bottom, drain_x, mos.drain.top)
        self.pick(self.net(nets["s"], side), source_x, mos.source.center().y, channel, "Metal1")
        self.pick(self.net(nets["d"], side), drain_x, mos.drain.center().y, channel, "Metal2")

        if part == "pmos":
            # n-well tie below the source bus
            tap_y = y - 2.6
            canvas.device("ntap1", {"w": f"{span:g}u", "l": "1u"}, mos.outline.left, tap_y)
            canvas.box("NWell", mos.outline.left - 1.2, tap_y - 0.5, mos.outline.right + 1.2,
                       y + w / ng + 0.62)
            self.pick(self.net(nets["b"], side), mos.outline.left + 0.5 * span, tap_y + 0.5,
                      channel, "Metal1")
        return mos

    def isolated(self, size, x, y, channel, nets, side):
        """NMOS in the kit's isolated p-well, with a p-well tie on its left and,
        where the device is wider than 16 um, one on its right too."""
        canvas = self.canvas
        w, l, ng = size
        mos = self.transistor("nmos", size, x, y, channel, nets, side)
        height = w / ng
        canvas.device("ptap1", {"w": "0.78u", "l": f"{height:g}u"}, x - 3.0, y)
        self.pick(self.net(nets["b"], side), x - 2.21, y + height - 0.5, channel, "Metal1")

        # no part of the N+ Activ more than 20 um from a tie (LU.b): the left
        # tie reaches 17.8 um into the device, so one wider than 16 um gets a
        # second tie 2.22 um past its right end, as the first is before its left
        right = x - 2.22
        if mos.active.right - x > 16.0:
            tie_x = snap(mos.active.right + 2.22)
            canvas.device("ptap1", {"w": "0.78u", "l": f"{height:g}u"}, tie_x, y)
            self.pick(self.net(nets["b"], side), tie_x + 0.39, y + height - 0.5, channel, "Metal1")
            right = tie_x + 0.78

        # box 2 um clear of the ties, the source bus and the drain bus
        left, bottom = x - 5.0, y - 2.9
        inner_x, inner_y = max(mos.outline.right + 2.0, right + 2.0) - left, height + 6.35
        canvas.device("isolbox", {"l": f"{inner_x + 2.1:.2f}u", "w": f"{inner_y + 2.1:.2f}u", "cont_ring": "O"},
                      left, bottom)
        self.pick(self.net(nets["nw"], side), left - 0.54, bottom + inner_y / 2, channel, "Metal1")

    def tap(self, size, x, y, channel, nets, side):
        w, l = size
        self.canvas.device("ptap1", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
        self.pick(self.net(nets["t"], side), x + w / 2 + 0.4, y + l - 0.5, channel, "Metal1")

    def resistor(self, size, x, y, channel, nets, side):
        canvas = self.canvas
        w, l = size[:2]
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
        if len(size) > 2:
            # the PCell's l is one segment; each bend adds 2 w and the 0.18 um poly space
            bends = size[2]
            params = {"w": f"{w:g}u", "l": f"{kit.snap((l - bends * (2 * w + 0.18)) / (bends + 1), 0.01):g}u",
                      "b": str(bends)}
        cell, transform = canvas.device("rhigh", params, x, y)
        first, second = canvas.shapes_of(cell, transform, "Metal1")[:2]

        # ends moved aside where a drop would pass the other end
        canvas.box("Metal1", first.left - 1.5, first.bottom, first.right, first.top)
        self.pick(self.net(nets["a"], side), first.left - 1.25, first.center().y, channel, "Metal1")
        if second.top < first.top + 1.0:
            canvas.box("Metal1", second.left, second.bottom, second.right + 1.5, second.top)
            self.pick(self.net(nets["b"], side), second.right + 1.25, second.center().y, channel, "Metal1")
        else:
            self.pick(self.net(nets["b"], side), second.center().x, second.center().y, channel, "Metal1")

    def capacitor(self, size, x, y, channel, nets, side):
        canvas = self.canvas
        w, l = size
        canvas.device("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
        top = y + l

        if w < 12.0:
            raise ValueError(f"cmim of {w:g} um is too narrow for its two tabs")

        # bottom plate tab
        bottom_x = snap(x + 0.27 * w)
        canvas.box("Metal5", bottom_x - 1.0, top, bottom_x + 1.0, top + 2.6)
        self.pick(self.net(nets["bottom"], side), bottom_x, top + 1.9, channel, "Metal5")

        # top plate tab up to a Metal5 island
        top_x = snap(x + 0.71 * w)
        canvas.box("TopMetal1", top_x - 2.0, top - 1.0, top_x + 2.0, top + 5.5)
        canvas.cuts("TopVia1", top_x - 1.5, top + 3.0, top_x + 1.5, top + 5.0)
        self.pick(self.net(nets["top"], side), top_x, top + 4.0, channel, "Metal5")

    def devices(self, side):
        self.canvas.flip = side < 0
        for names, part, size, x, y, channel, nets in DEVICES:
            if side < 0 and names[1] is None:
                continue
            if part in ("nmos", "pmos"):
                self.transistor(part, size, x, y, channel, nets, side)
            elif part == "nmos_iso":
                self.isolated(size, x, y, channel, nets, side)
            elif part == "ptap":
                self.tap(size, x, y, channel, nets, side)
            elif part == "rhigh":
                self.resistor(size, x, y, channel, nets, side)
            elif part == "cmim":
                self.capacitor(size, x, y, channel, nets, side)
            else:
                raise ValueError(f"unknown part {part}")
        self.canvas.flip = False

    # pump capacitors

    def pump_capacitors(self):
        """Each unit's top plate leaves on the side of its pumped node, its bottom plate on the side of its pin."""
        canvas = self.canvas
        half = CP_UNIT / 2
        # Metal5 bus of the pins, TopMetal1 bus of the pumped nodes, both outside the plates
        plate_bus = (half + 1.9, half + 3.9)
        pumped_bus = (half + 5.4, half + 8.4)
        if CHANNELS["CP"] < pumped_bus[1] + 3.0:
            raise ValueError("channel CP must lie above the C_P buses")
        sides = {"X": 1, "RFP": 1, "Y": -1, "RFN": -1}
        for index, (top, bottom) in enumerate(CP_UNITS):
            x = CP_LEFT + index * CP_PITCH
            canvas.device("cmim", {"w": f"{CP_UNIT:g}u", "l": f"{CP_UNIT:g}u"}, x, -half)

            # bottom plate tabs up to the pin's Metal5 bus
            canvas.flip = sides[bottom] < 0
            for offset in (5.0, CP_UNIT - 15.0):
                canvas.box("Metal5", x + offset, half, x + offset + 10.0, plate_bus[1])
            self.pick(bottom, x + 10.0, sum(plate_bus) / 2, "CP", "Metal5")

            # top plate tab up to the pumped node's TopMetal1 bus
            canvas.flip = sides[top] < 0
            canvas.box("TopMetal1", x + 20.0, half - 1.0, x + CP_UNIT - 20.0, pumped_bus[1])
            centre = x + half
            canvas.box("Metal5", centre - 1.5, pumped_bus[0] + 0.5, centre + 1.5, pumped_bus[1] - 0.5)
            canvas.cuts("TopVia1", centre - 1.5, pumped_bus[0] + 0.5, centre + 1.5, pumped_bus[1] - 0.5)
            self.pick(top, centre, sum(pumped_bus) / 2, "CP", "Metal5")
        canvas.flip = False

        # buses over the units that reach them
        for net, layer, (low, high), inset in (("RFP", "Metal5", plate_bus, 0.0), ("RFN", "Metal5", plate_bus, 0.0),
                                               ("X", "TopMetal1", pumped_bus, 20.0), ("Y", "TopMetal1", pumped_bus, 20.0)):
            columns = [index for index, unit in enumerate(CP_UNITS) if net in unit]
            if not columns:
                continue
            canvas.flip = sides[net] < 0
            first = CP_LEFT + columns[0] * CP_PITCH
            last = CP_LEFT + columns[-1] * CP_PITCH + CP_UNIT
            canvas.box(layer, first + inset, low, last - inset, high)
        canvas.flip = False

    # storage capacitor

    def storage_capacitor(self):
        canvas = self.canvas
        width = CS_COLUMNS * CS_PITCH - (CS_PITCH - CS_UNIT)
        row = len(CP_UNITS) * CP_PITCH - (CP_PITCH - CP_UNIT)
        left = snap(CP_LEFT + (row - width) / 2)
        height = CS_ROWS * CS_PITCH - (CS_PITCH - CS_UNIT)
        for side in (1, -1):
            canvas.flip = side < 0
            canvas.box("Metal5", left - 0.6, CS_BOTTOM - 0.6, left + width + 0.6, CS_BOTTOM + height + 0.6)
            for column in range(CS_COLUMNS):
                x = left + column * CS_PITCH
                for row in range(CS_ROWS):
                    y = CS_BOTTOM + row * CS_PITCH
                    canvas.device("cmim", {"w": f"{CS_UNIT:g}u", "l": f"{CS_UNIT:g}u"}, x, y)
                    # top plate grid
                    if column + 1 < CS_COLUMNS:
                        canvas.box("TopMetal1", x + CS_UNIT - 2.0, y + 30.0, x + CS_PITCH + 2.0, y + 44.0)
                    if row + 1 < CS_ROWS:
                        canvas.box("TopMetal1", x + 30.0, y + CS_UNIT - 2.0, x + 44.0, y + CS_PITCH + 2.0)

                # VRECT from the bottom row's top plate
                centre = x + CS_UNIT / 2
                canvas.box("TopMetal1", centre - 3.0, CS_BOTTOM - 6.0, centre + 3.0, CS_BOTTOM + 2.0)
                for offset in (-1.5, 1.5):
                    canvas.box("Metal5", centre + offset - 1.2, CS_BOTTOM - 5.5, centre + offset + 1.2,
                               CS_BOTTOM - 3.0)
                    canvas.cuts("TopVia1", centre + offset - 1.2, CS_BOTTOM - 5.5, centre + offset + 1.2,
                                CS_BOTTOM - 3.0)
                    self.pick("VRECT", centre + offset, CS_BOTTOM - 4.25, "S", "Metal5")

                # VSS from the bottom plates
                for tab in (x + 10.0, x + CS_UNIT - 10.0):
                    canvas.box("Metal5", tab - 1.5, CS_BOTTOM - 6.0, tab + 1.5, CS_BOTTOM)
                    self.pick("VSS", tab, CS_BOTTOM - 5.0, "S", "Metal5")

            if CS_GATES:
                self.gate_capacitors(left, width, height, CS_GATES[3][0 if side > 0 else 1])
        canvas.flip = False

    def gate_capacitors(self, left, width, height, count):
        """Rows of thick-oxide gates under a C_S block, tied up to its VSS plane."""
        canvas = self.canvas
        w, l, ng = CS_GATES[:3]
        span = ng * (l + 0.38) + 0.16
        pitch_x, pitch_y = span + 5.0, w / ng + 6.0
        per_row = int((width - 4.0) // pitch_x)
        if per_row < 1:
            raise ValueError(f"gate capacitors of {span:.1f} um are wider than the C_S block")
        rows = -(-count // per_row)

        # rows beyond the MIM block stay under a Metal5 plane of their own on VSS
        top = CS_BOTTOM + 3.0 + rows * pitch_y
        if top > CS_BOTTOM + height:
            canvas.box("Metal5", left - 0.6, CS_BOTTOM + height, left + width + 0.6, top + 0.6)
        for index in range(count):
            x = left + 4.0 + (index % per_row) * pitch_x
            y = CS_BOTTOM + 3.0 + (index // per_row) * pitch_y
            mos = kit.transistor(canvas, "nmosHV", w, l, ng, x, y)
            canvas.device("ptap1", {"w": "0.78u", "l": f"{w / ng:g}u"}, x - 3.0, y)

            # gate to VRECT from the left end of its bus
            canvas.box("Metal1", mos.gate.left - 1.5, mos.gate.bottom, mos.gate.left, mos.gate.top)
            self.pick("VRECT", mos.gate.left - 0.95, mos.gate.center().y, "S", "Metal1")

            # source, drain and tie straight up to the plane
            for fraction in (0.2, 0.5, 0.8):
                at = mos.outline.left + fraction * (mos.outline.right - mos.outline.left)
                canvas.stack("Metal1", "Metal5", at - 0.5, mos.source.bottom, at + 0.5, mos.source.top)
                canvas.stack("Metal2", "Metal5", at - 0.5, mos.drain.bottom, at + 0.5, mos.drain.top)
            canvas.stack("Metal1", "Metal5", x - 2.9, y + w / ng - 1.0, x - 1.9, y + w / ng)

            # substrate tie along the row, 2 um over its gate strap, so that no
            # part of the 122 um device is more than 20 um from one (LU.b):
            # the tie at its left end reaches only the first 17.8 um
            tie_y = y + w / ng + 2.6
            canvas.device("ptap1", {"w": f"{mos.active.width():g}u", "l": "0.78u"}, mos.active.left, tie_y)
            for fraction in (0.2, 0.5, 0.8):
                at = mos.outline.left + fraction * (mos.outline.right - mos.outline.left)
                canvas.stack("Metal1", "Metal5", at - 0.5, tie_y, at + 0.5, tie_y + 0.78)

    # trunks, drops and joiners

    def wiring(self):
        canvas = self.canvas
        right = CP_LEFT + len(CP_UNITS) * CP_PITCH
        nets_in = {}
        for net, x, y, channel, side in self.picks:
            nets_in.setdefault((channel, side), [])
            if net not in nets_in[(channel, side)]:
                nets_in[(channel, side)].append(net)

        # trunks
        joiner_nets = sorted({net for net, *_ in self.picks})
        joiner_x = {net: JOIN_LEFT + index * TRUNK_PITCH for index, net in enumerate(joiner_nets)}
        join_right = JOIN_LEFT + len(joiner_nets) * TRUNK_PITCH
        spans = {"CP": (JOIN_LEFT - 1.0, right), "S": (JOIN_LEFT - 1.0, right)}
        levels = {}
        trunks = []
        for (channel, side), nets in nets_in.items():
            left, end = spans.get(channel, (CORE_LEFT, join_right))
            for index, net in enumerate(nets):
                y = side * (CHANNELS[channel] + index * TRUNK_PITCH)
                width = 1.5 if net in WIDE else 1.0
                trunks.append((net, canvas.box("Metal3", left, y - width / 2, end, y + width / 2)))
                self.trunks[(channel, side, net)] = y
                levels.setdefault(net, []).append(y)

        # drops
        wires = []
        for net, x, y, channel, side in self.picks:
            trunk = self.trunks[(channel, side, net)]
            width = 1.0 if net in WIDE else 0.6
            wire = canvas.box("Metal4", x - width / 2, min(side * y, trunk) - 0.5, x + width / 2,
                              max(side * y, trunk) + 0.5)
            wires.append((net, wire))
            canvas.cuts("Via3", x - 0.5, trunk - 0.5, x + 0.5, trunk + 0.5)

        # joiners
        for net, ys in levels.items():
            x = joiner_x[net]
            width = 1.5 if net in WIDE else 1.0
            if len(ys) > 1:
                wires.append((net, canvas.box("Metal4", x - width / 2, min(ys) - 0.75, x + width / 2, max(ys) + 0.75)))
                for y in ys:
                    canvas.cuts("Via3", x - width / 2, y - 0.5, x + width / 2, y + 0.5)

        # Metal3 trunks or Metal4 wires of two nets closer than the wide-metal space
        for layer, shapes in (("Metal3", trunks), ("Metal4", wires)):
            clashes = [f"{one} and {other} near ({a.center().x:.2f}, {a.center().y:.2f})"
                       for index, (one, a) in enumerate(shapes) for other, b in shapes[index + 1:]
                       if one != other and a.enlarged(0.3, 0.3).overlaps(b)]
            if clashes:
                raise RuntimeError(f"{layer} wires of different nets meet: " + "; ".join(clashes[:10]))

        # ports on their trunks
        for net in PORTS:
            channel, side = next((c, s) for (c, s, n) in self.trunks if n == net)
            y = self.trunks[(channel, side, net)]
            left = spans.get(channel, (CORE_LEFT, join_right))[0]
            canvas.label(net, "Metal3", left + 2.0, y - 0.5, left + 6.0, y + 0.5)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "gds", f"{CELL}.gds")
    canvas = kit.Canvas(CELL, os.path.join(ROOT, "build", "tmp", "pcells"))
    drawing = Drawing(canvas)
    for side in (1, -1):
        drawing.devices(side)
    drawing.pump_capacitors()
    drawing.storage_capacitor()
    drawing.wiring()
    canvas.write(output)
    box = canvas.top.dbbox()
    print(f"{CELL}: {box.width():.1f} x {box.height():.1f} um, written to {output}")


if __name__ == "__main__":
    main()
