# ============================================================================
# kit.py    SG13G2 layers, PCells and drawing helpers
# ============================================================================

import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "nSD":        (7, 0),
    "Metal1":     (8, 0),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "Via2":       (29, 0),
    "Metal3":     (30, 0),
    "NWell":      (31, 0),
    "nBuLay":     (32, 0),
    "MIM":        (36, 0),
    "ThickGateOx": (44, 0),
    "Via3":       (49, 0),
    "Metal4":     (50, 0),
    "Via4":       (66, 0),
    "Metal5":     (67, 0),
    "TopVia1":    (125, 0),
    "TopMetal1":  (126, 0),
    "Vmim":       (129, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, enclosure below, enclosure above (um)
CUT_RULES = {
    "Via1":    (0.19, 0.22, 0.05, 0.05),
    "Via2":    (0.19, 0.22, 0.05, 0.05),
    "Via3":    (0.19, 0.22, 0.05, 0.05),
    "Via4":    (0.19, 0.22, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
}

MIN_WIDTH = {"Metal1": 0.16, "Metal2": 0.20, "Metal3": 0.20, "Metal4": 0.20,
             "Metal5": 0.20, "TopMetal1": 1.64}

# pin and text purposes of each metal
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25


# ----------------------------------------------------------------------------
# PCell library
# ----------------------------------------------------------------------------

def load_library(scratch):
    """Register the kit's SG13_dev PCells; scratch holds their preprocessed code."""
    # The library writes preprocessed modules under the temporary folder by a
    # fixed name, so each run gets its own folder to avoid clashes.
    os.makedirs(scratch, exist_ok=True)
    os.environ["TMPDIR"] = scratch
    import tempfile
    tempfile.tempdir = scratch
    root = os.environ.get("KLAYOUT_PATH") or os.path.join(
        os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path += [os.path.join(root, "python"),
                 os.path.join(root, "python", "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("SG13_dev PCell library did not register")
    return library


# ----------------------------------------------------------------------------
# Canvas
# ----------------------------------------------------------------------------

class Canvas:
    """One top cell with the kit's PCells and explicit shapes, in um."""

    def __init__(self, name, scratch):
        load_library(scratch)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.flip = False

    def place(self, x1, y1, x2, y2):
        """Box in top-cell um; with flip set, mirrored about the x axis."""
        if self.flip:
            y1, y2 = -y1, -y2
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def layer(self, name, purpose=0):
        number = LAYERS[name][0]
        return self.layout.layer(number, purpose if purpose else LAYERS[name][1])

    # shapes

    def box(self, name, x1, y1, x2, y2, purpose=0):
        shape = self.place(x1, y1, x2, y2)
        self.top.shapes(self.layer(name, purpose)).insert(shape)
        return shape

    def path(self, name, points, width):
        """Manhattan wire with square ends that reach half a width past the points."""
        sign = -1 if self.flip else 1
        wire = db.DPath([db.DPoint(x, sign * y) for x, y in points], width, width / 2, width / 2)
        self.top.shapes(self.layer(name)).insert(wire)

    def polygon(self, name, points):
        sign = -1 if self.flip else 1
        self.top.shapes(self.layer(name)).insert(db.DPolygon([db.DPoint(x, sign * y) for x, y in points]))

    # devices

    def device(self, pcell, params, x, y, mirror=False, rotation=0):
        """Place one PCell variant with its origin at (x, y); returns the local transform."""
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(pcell, "SG13_dev", dict(params))
            if cell is None:
                raise RuntimeError(f"PCell {pcell} {params} not created")
            self.variants[key] = cell
        cell = self.variants[key]
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        placed = db.DCplxTrans(1.0, 0, True, 0, 0) * transform if self.flip else transform
        self.top.insert(db.DCellInstArray(cell.cell_index(), placed))
        return cell, transform

    def shapes_of(self, cell, transform, name, purpose=0):
        """Boxes of one layer of a placed device, in local um."""
        layer = self.layout.find_layer(LAYERS[name][0], purpose if purpose else LAYERS[name][1])
        if layer is None:
            return []
        return sorted((shape.dbbox().transformed(transform) for shape in cell.shapes(layer).each()),
                      key=lambda b: (b.left, b.bottom))

    # cuts

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a box with an array of cuts, with both metals enclosing it."""
        size, space, below, above = CUT_RULES[cut]
        lower = METALS[CUTS.index(cut)]
        upper = METALS[CUTS.index(cut) + 1]
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        inner = max(below, above)
        columns = max(1, int((x2 - x1 - 2 * inner + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * inner + space) // (size + space)))
        span_x = columns * size + (columns - 1) * space
        span_y = rows * size + (rows - 1) * space
        left = snap((x1 + x2 - span_x) / 2)
        bottom = snap((y1 + y2 - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(cut, x, y, x + size, y + size)
        for metal, margin in ((lower, below), (upper, above)):
            grow = max(margin, (MIN_WIDTH[metal] - min(span_x, span_y)) / 2)
            self.box(metal, left - grow, bottom - grow, left + span_x + grow, bottom + span_y + grow)

    def stack(self, lower, upper, x1, y1, x2, y2):
        """Cut arrays from metal lower up to metal upper over one box."""
        first = METALS.index(lower)
        last = METALS.index(upper)
        for level in range(first, last):
            self.cuts(CUTS[level], x1, y1, x2, y2)

    # ports

    def label(self, text, name, x1, y1, x2, y2):
        """Port pin and label on a metal, at the centre of the box."""
        self.box(name, x1, y1, x2, y2)
        self.box(name, x1, y1, x2, y2, PIN_PURPOSE)
        middle = self.place(x1, y1, x2, y2).center()
        centre = db.DTrans(db.DVector(middle.x, middle.y))
        for purpose in (PIN_PURPOSE, TEXT_PURPOSE):
            self.top.shapes(self.layer(name, purpose)).insert(db.DText(text, centre))

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


# ----------------------------------------------------------------------------
# Transistor with its straps
# ----------------------------------------------------------------------------

class Terminals:
    """Strap boxes of a drawn transistor: gate and source on Metal1, drain on Metal2."""

    def __init__(self, gate, source, drain, outline, active, sources=(), drains=()):
        self.gate = gate
        self.source = source
        self.drain = drain
        self.outline = outline
        self.active = active              # box of the device's Activ
        self.sources = list(sources)      # x of each source strip
        self.drains = list(drains)        # x of each drain strip


def transistor(canvas, pcell, w, l, ng, x, y, strap=0.6):
    """Place nmosHV or pmosHV with its lower left active corner at (x, y).

    Sources leave downwards to a Metal1 bus, gates join through a poly strap on
    top, drains go up on Metal2 over the gate strap to a Metal2 bus.
    """
    width = w / ng
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng), "ws": f"{width:g}u"}
    cell, transform = canvas.device(pcell, params, x, y)
    strips = [b for b in canvas.shapes_of(cell, transform, "Metal1")]
    gates = [b for b in canvas.shapes_of(cell, transform, "GatPoly")]
    if len(strips) != ng + 1 or len(gates) != ng:
        raise RuntimeError(f"{pcell} drew {len(strips)} strips and {len(gates)} gates for ng={ng}")
    top = y + width
    left = strips[0].left
    right = strips[-1].right

    # gate strap
    canvas.box("GatPoly", gates[0].left, top + 0.12, gates[-1].right, top + 0.56)
    for gate in gates:
        centre = (gate.left + gate.right) / 2
        canvas.box("Cont", centre - 0.08, top + 0.30, centre + 0.08, top + 0.46)
    gate_bus = db.DBox(gates[0].left, top + 0.24, gates[-1].right, top + 0.52)
    canvas.box("Metal1", gate_bus.left, gate_bus.bottom, gate_bus.right, gate_bus.top)

    # sources down
    source_bus = db.DBox(left, y - 0.30 - strap, right, y - 0.30)
    for strip in strips[0::2]:
        canvas.box("Metal1", strip.left, source_bus.bottom, strip.right, y)
    canvas.box("Metal1", source_bus.left, source_bus.bottom, source_bus.right, source_bus.top)

    # drains up
    drain_bus = db.DBox(left, top + 0.85, right, top + 0.85 + strap)
    for strip in strips[1::2]:
        centre = (strip.left + strip.right) / 2
        canvas.cuts("Via1", centre - 0.145, y, centre + 0.145, top)
        canvas.box("Metal2", centre - 0.145, y + 0.05, centre + 0.145, drain_bus.top)
    canvas.box("Metal2", drain_bus.left, drain_bus.bottom, drain_bus.right, drain_bus.top)

    outline = db.DBox(left, source_bus.bottom, right, drain_bus.top)
    active = db.DBox()
    for box in canvas.shapes_of(cell, transform, "Activ"):
        active += box
    return Terminals(gate_bus, source_bus, drain_bus, outline, active,
                     [strip.center().x for strip in strips[0::2]], [strip.center().x for strip in strips[1::2]])
