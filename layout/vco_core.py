# Oscillator core layout

import os
import sys

import klayout.db as db

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Cut size, spacing, and enclosure by the metal below and above
CUT_RULES = {
    "Cont": (0.16, 0.2, 0.07, 0.05),
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.1, 0.42),
    "TopVia2": (0.9, 1.06, 0.5, 0.5),
}

# Bottom section (um)
RESISTOR_Y = 2.5
TAIL_X = -41.65
TAIL_Y = 7.5
TAIL_PITCH = 3.8
SOURCE_STRAP = (TAIL_X + 16.0, TAIL_X + 21.0)
IBIAS_LINE = (37.9, 38.5)

# Cross-coupled pair and its buses
PAIR_Y = 44.0
PAIR_UNIT = 2.02
PAIR_LO = (55.0, 55.6)
PAIR_HI = (56.1, 56.7)
SOURCE_UPPER = (42.0, 42.6)
SOURCE_LOWER = (40.9, 41.5)

# Control bundle across the core, each quiet line between two vss lines
BUNDLE = ["vss", "band0", "vss", "band1", "vss", "band2", "vss", "vctrl", "vss", "vdda", "vss", "vbias_hi", "vss",
          "vbias_lo", "vss"]
BUNDLE_Y = 59.0
EDGE = 55.4

# Capacitor column of the outp side (x, y and side of each MIM)
COUPLER_LOW = (-41.5, 74.6, 25.0)
COUPLER_HIGH = (-36.5, 101.4, 20.0)
UNIT = 5.8
BANK_ROWS = [(0, 123.2, 1), (1, 130.8, 2), (2, 138.4, 2), (2, 145.8, 2)]
UNIT_X = [-22.3, -29.7]
SPINE = (-36.0, -26.0)
TOP_Y = 153.7

# Bank switches on the axis and the bank_on lines that feed them
SWITCH_INNER = 2.7
SWITCH_LINES = {0: -2.0, 1: 0.0, 2: 2.0}

# Pull-ups at the outer edge, grouped by bit from the outside in
PULL_X = -53.4
PULL_PITCH = 0.85
PULL_Y = 58.5
PULL_GROUPS = {0: [0], 1: [1, 2], 2: [3, 4, 5, 6]}

# Varactors (y, finger, fingers, bias line and the riser's metal), gate feeds and risers
VARACTORS = [(77.0, 10.0, 4, "vbias_lo", "Metal3"), (98.9, 18.0, 5, "vbias_hi", "Metal4")]
VARACTOR_X = -14.4
FEED_X = -9.85
VCTRL_X = (-15.6, -14.8)
VSS_X = (-8.85, -8.45)
INVERTER_Y = 75.0


# Load the kit's PCell library
def load_kit():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    # The library imports pya, which the klayout module provides outside the KLayout application.
    import pya  # noqa: F401
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("vco_core: the kit's PCell library SG13_dev did not register")


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def um(value):
    return f"{value:g}u"


# Stretch a pad along its longer side to a metal's minimum area
def grown(x1, y1, x2, y2, area):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    width, height = x2 - x1, y2 - y1
    if width * height >= area:
        return x1, y1, x2, y2
    if width >= height:
        extra = snap((area / height - width) / 2 + 0.005)
        return x1 - extra, y1, x2 + extra, y2
    extra = snap((area / width - height) / 2 + 0.005)
    return x1, y1 - extra, x2, y2 + extra


# Drawing on the top cell, mirrored about the axis when flipped
class Sketch:
    def __init__(self, layout, cell, flip=False):
        self.layout = layout
        self.cell = cell
        self.flip = flip

    def mirrored(self):
        return Sketch(self.layout, self.cell, not self.flip)

    def box(self, x1, y1, x2, y2):
        if self.flip:
            x1, x2 = -x2, -x1
        return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(self.box(x1, y1, x2, y2))

    def pin(self, layer, text, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        self.rect(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(number, 2)).insert(self.box(x1, y1, x2, y2))
        x = (x1 + x2) / 2
        self.cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, -x if self.flip else x, (y1 + y2) / 2))

    def device(self, name, x, y, **params):
        variant = self.layout.create_cell(name, "SG13_dev", params)
        if variant is None:
            sys.exit(f"vco_core: the kit has no PCell {name}")
        if self.flip:
            trans = db.DTrans(db.DTrans.M90, db.DVector(-x, y))
        else:
            trans = db.DTrans(db.DVector(x, y))
        self.cell.insert(db.DCellInstArray(variant.cell_index(), trans))

    # Fill a box with as many cuts as fit, centred
    def cuts(self, layer, x1, y1, x2, y2):
        size, space, _, _ = CUT_RULES[layer]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = int((x2 - x1 + space) / (size + space) + 1e-6)
        rows = int((y2 - y1 + space) / (size + space) + 1e-6)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {layer} fits in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
        x0 = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        y0 = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    # Stack metal from bottom to top over a box, with the cuts between
    def stack(self, x1, y1, x2, y2, bottom, top):
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            self.rect(METALS[level], *grown(x1, y1, x2, y2, 0.15 if level > 0 else 0.09))
        for level in range(first, last):
            cut = CUTS[level]
            margin = max(CUT_RULES[cut][2], CUT_RULES[cut][3])
            self.cuts(cut, min(x1, x2) + margin, min(y1, y2) + margin, max(x1, x2) - margin, max(y1, y2) - margin)


# A kit nmos or pmos with vertical fingers, placed by its active's lower left corner
class Mos:
    def __init__(self, sketch, kind, x, y, finger, length, fingers):
        self.sketch, self.x, self.y = sketch, x, y
        self.length, self.fingers = length, fingers
        self.pitch = length + 0.38
        self.top = y + finger
        sketch.device(kind, x, y, w=um(snap(finger * fingers)), l=um(length), ng=str(fingers))

    def strip(self, k):
        return snap(self.x + 0.15 + k * self.pitch)

    def gate(self, k):
        return snap(self.x + 0.34 + self.length / 2 + k * self.pitch)

    # Strap the gates above the active under a Metal1 bar 0.3 um high
    def gate_strap(self, left=None, right=None):
        s, y = self.sketch, self.top
        first, last = self.gate(0), self.gate(self.fingers - 1)
        s.rect("GatPoly", first - self.length / 2 - 0.1, y + 0.18, last + self.length / 2 + 0.1, y + 0.48)
        for k in range(self.fingers):
            s.rect("Cont", self.gate(k) - 0.08, y + 0.25, self.gate(k) + 0.08, y + 0.41)
        left = first - 0.13 if left is None else left
        right = last + 0.13 if right is None else right
        s.rect("Metal1", left, y + 0.2, right, y + 0.5)
        return y + 0.2, y + 0.5

    # Run strips down to a Metal1 bar below the active
    def strips_down(self, strips, bar_bottom, bar_top, left=None, right=None):
        s = self.sketch
        for k in strips:
            s.rect("Metal1", self.strip(k) - 0.08, bar_bottom, self.strip(k) + 0.08, self.y)
        left = self.strip(strips[0]) - 0.08 if left is None else left
        right = self.strip(strips[-1]) + 0.08 if right is None else right
        s.rect("Metal1", left, bar_bottom, right, bar_top)

    # Take a strip up on Metal2, over the gate bar, to a Metal3 bus
    def strip_up(self, k, y_to, bus=None):
        s, c = self.sketch, self.strip(k)
        s.rect("Metal1", c - 0.105, self.y, c + 0.105, self.top)
        s.cuts("Via1", c - 0.095, self.y + 0.05, c + 0.095, self.top - 0.05)
        s.rect("Metal2", c - 0.12, self.y, c + 0.12, y_to)
        if bus:
            s.cuts("Via2", c - 0.095, bus[0] + 0.05, c + 0.095, min(bus[1], y_to) - 0.05)


def tap(sketch, x1, y1, x2, y2):
    sketch.device("ptap1", min(x1, x2), y1, w=um(snap(abs(x2 - x1))), l=um(snap(y2 - y1)))


def line(name, index=0):
    y = BUNDLE_Y + [i for i, n in enumerate(BUNDLE) if n == name][index]
    return y - 0.25, y + 0.25


def bank_plate(bit):
    rows = [y for b, y, _ in BANK_ROWS if b == bit]
    return rows[0] - 0.6, rows[-1] + UNIT + 0.6


# Place a cmim and tie its top plate up to TopMetal2
def cap(s, box):
    x, y, size = box
    s.device("cmim", x, y, w=um(size), l=um(size))
    inset = 0.38 if size < 10 else 0.51
    s.rect("TopMetal2", x + 0.5, y + 0.5, x + size - 0.5, y + size - 0.5)
    s.cuts("TopVia2", x + inset + 0.5, y + inset + 0.5, x + size - inset - 0.5, y + size - inset - 0.5)


def draw_tail(s):
    x0 = TAIL_X

    # Degeneration resistor and its tap row
    s.device("rppd", x0 - 4.5, RESISTOR_Y, w="30u", l="3u", b="0")
    head = RESISTOR_Y + 3.13, RESISTOR_Y + 3.43
    tap(s, x0 - 6.0, RESISTOR_Y - 1.9, x0 + 25.7, RESISTOR_Y - 1.12)
    s.rect("Metal1", x0 - 5.86, RESISTOR_Y - 1.76, x0 + 25.56, RESISTOR_Y - 1.26)
    for x in (x0 - 3.5, x0 + 4.0, x0 + 11.5, x0 + 19.0):
        s.rect("Metal1", x, RESISTOR_Y - 1.6, x + 3.0, RESISTOR_Y - 0.13)

    # Tail rows
    rows = [Mos(s, "nmos", x0, TAIL_Y + j * TAIL_PITCH, 2.0, 0.5, 26) for j in range(4)]
    for row in rows:
        bar = row.gate_strap(right=x0 + 24.15)
        s.cuts("Via1", x0 + 23.6, bar[0], x0 + 24.1, bar[1])
        row.strips_down(list(range(0, 27, 2)), row.y - 0.75, row.y - 0.35, left=x0 - 1.9)
        s.cuts("Via1", x0 - 1.8, row.y - 0.75, x0 - 0.6, row.y - 0.35)
        bus = row.y + 2.8, row.y + 3.4
        s.rect("Metal3", x0 + 0.8, bus[0], x0 + 22.4, bus[1])
        for k in range(1, 27, 2):
            row.strip_up(k, bus[1], bus)
        s.cuts("Via3", SOURCE_STRAP[0], bus[0], SOURCE_STRAP[1], bus[1])

    # Sources to the resistor, gates to the ibias line
    s.rect("Metal2", x0 - 1.85, head[0], x0 - 0.55, rows[-1].y - 0.35)
    s.rect("Metal2", x0 - 3.48, head[0], x0 + 23.0, head[1])
    s.cuts("Via1", x0 - 3.43, head[0], x0 + 22.95, head[1])
    s.rect("Metal2", x0 + 23.55, rows[0].top + 0.2, x0 + 24.15, IBIAS_LINE[1])
    s.cuts("Via2", x0 + 23.55, IBIAS_LINE[0], x0 + 24.15, IBIAS_LINE[1])

    # Tap column, tied up to the bottom vss line
    tap(s, x0 - 6.0, RESISTOR_Y - 1.12, x0 - 5.22, rows[-1].top + 0.5)
    s.rect("Metal1", x0 - 5.86, RESISTOR_Y - 1.76, x0 - 5.36, 24.0)
    s.cuts("Via1", x0 - 5.86, 23.5, x0 - 5.36, 24.0)
    s.rect("Metal2", x0 - 5.86, 23.5, x0 - 5.36, BUNDLE_Y + 0.25)
    s.cuts("Via1", x0 - 5.86, BUNDLE_Y - 0.25, x0 - 5.36, BUNDLE_Y + 0.25)
    s.rect("Metal1", x0 - 5.86, BUNDLE_Y - 0.25, x0 - 5.36, BUNDLE_Y + 0.25)

    # Drains up to the pair's sources
    s.rect("Metal4", SOURCE_STRAP[0], rows[0].y + 2.8, SOURCE_STRAP[1], SOURCE_UPPER[1])
    s.cuts("Via3", SOURCE_STRAP[0], SOURCE_UPPER[0], SOURCE_STRAP[1], SOURCE_UPPER[1])
    s.rect("Metal3", SOURCE_STRAP[0], SOURCE_UPPER[0], -0.6, SOURCE_UPPER[1])


# Half of the pair: a dummy and units A B B A, where A ties its drain low and B high
def draw_pair_half(s):
    levels = {"A": (PAIR_LO, PAIR_HI, SOURCE_UPPER), "B": (PAIR_HI, PAIR_LO, SOURCE_LOWER)}
    for i, kind in enumerate("DABBA"):
        x = -9.75 + i * PAIR_UNIT
        unit = Mos(s, "nmos", x, PAIR_Y, 10.0, 0.13, 2)
        bar = unit.gate_strap(left=x + 0.005)
        if kind == "D":
            unit.strips_down([0, 1, 2], PAIR_Y - 0.75, PAIR_Y - 0.35, left=-10.84)
            s.rect("Metal1", unit.strip(0) - 0.08, unit.top, unit.strip(0) + 0.08, bar[1])
            continue
        drain, gate, source = levels[kind]
        unit.strips_down([0, 2], PAIR_Y - 0.75, PAIR_Y - 0.35)
        c = unit.strip(1)
        s.cuts("Via1", c - 0.4, PAIR_Y - 0.7, c + 0.4, PAIR_Y - 0.4)
        s.rect("Metal2", c - 0.45, source[0], c + 0.45, PAIR_Y - 0.35)
        s.cuts("Via2", c - 0.4, source[0] + 0.05, c + 0.4, source[1] - 0.05)
        unit.strip_up(1, drain[1])
        s.rect("Metal2", c - 0.12, bar[1] + 0.05, c + 0.65, drain[1])
        s.cuts("Via2", c - 0.07, drain[0] + 0.05, min(c + 0.6, -0.65), drain[1] - 0.05)
        g = x + 0.15
        s.cuts("Via1", g - 0.095, bar[0] + 0.05, g + 0.095, bar[1] - 0.05)
        s.rect("Metal2", g - 0.12, bar[0], g + 0.12, gate[1])
        s.cuts("Via2", g - 0.095, gate[0] + 0.05, g + 0.095, gate[1] - 0.05)

    # Buses in to the axis
    s.rect("Metal3", -14.0, PAIR_LO[0], -0.6, PAIR_LO[1])
    s.rect("Metal3", -7.8, PAIR_HI[0], -0.6, PAIR_HI[1])
    s.rect("Metal3", -5.6, SOURCE_LOWER[0], -0.6, SOURCE_LOWER[1])

    # Tap column and the tank exit
    tap(s, -10.98, 40.5, -10.2, 56.8)
    s.rect("Metal1", -10.84, 39.44, -10.34, 57.84)
    s.stack(-16.5, 53.8, -13.5, 56.8, "Metal3", "TopMetal2")


# Swap bus levels at the axis: the far bus's left part joins the near bus's right part on Metal3,
# and the near bus's left part jumps to the far bus's right part on Metal4
def cross_over(s, near, far):
    low, high = min(near[0], far[0]), max(near[1], far[1])
    s.rect("Metal3", -0.6, far[0], 0.15, far[1])
    s.rect("Metal3", -0.15, low, 0.15, high)
    s.rect("Metal3", -0.15, near[0], 0.6, near[1])
    s.cuts("Via3", -1.1, near[0] + 0.05, -0.6, near[1] - 0.05)
    s.rect("Metal4", -1.1, low, 1.1, high)
    s.cuts("Via3", 0.6, far[0] + 0.05, 1.1, far[1] - 0.05)


def draw_pair(s):
    draw_pair_half(s)
    draw_pair_half(s.mirrored())

    # Ring rows, tied to the bottom vss line
    for y in (39.3, 57.2):
        tap(s, -10.98, y, 10.98, y + 0.78)
        s.rect("Metal1", -10.84, y + 0.14, 10.84, y + 0.64)
    for x in (-6.0, 5.5):
        s.rect("Metal1", x, 57.34, x + 0.5, BUNDLE_Y + 0.25)
        s.cuts("Via1", x, BUNDLE_Y - 0.25, x + 0.5, BUNDLE_Y + 0.25)

    # The halves are mirror images, so each net changes bus level at the axis.
    cross_over(s, PAIR_LO, PAIR_HI)
    cross_over(s, SOURCE_UPPER, SOURCE_LOWER)


# Source coupling capacitor on the axis, the mirror's diode above it
def draw_coupling(s):
    s.device("cmim", -15.0, 2.0, w="30u", l="30u")
    s.rect("TopMetal2", -14.0, 3.0, -2.0, 31.0)
    s.cuts("TopVia2", -13.5, 3.5, -2.5, 30.5)
    s.rect("TopMetal2", SOURCE_STRAP[0], 26.5, -14.0, 29.5)
    s.stack(SOURCE_STRAP[0], 26.5, SOURCE_STRAP[1], 29.5, "Metal4", "TopMetal2")
    s.rect("Metal5", 15.0, 26.5, -SOURCE_STRAP[0], 29.5)
    s.cuts("Via4", -SOURCE_STRAP[1], 26.5, -SOURCE_STRAP[0], 29.5)

    diode = Mos(s, "nmos", -1.03, 35.0, 2.0, 0.5, 2)
    bar = diode.gate_strap()
    s.rect("Metal1", -0.08, diode.top, 0.08, bar[0])
    diode.strips_down([0, 2], 34.25, 34.65, left=-3.06, right=3.06)
    for x in (-3.2, 2.42):
        tap(s, x, 33.9, x + 0.78, 37.6)
        s.rect("Metal1", x + 0.14, 37.44, x + 0.64, 39.44)
    s.cuts("Via1", -0.15, bar[0], 0.15, bar[1])
    s.rect("Metal2", -0.15, bar[0], 0.15, IBIAS_LINE[1])
    s.cuts("Via2", -0.15, IBIAS_LINE[0], 0.15, IBIAS_LINE[1])
    s.rect("Metal3", TAIL_X + 23.55, IBIAS_LINE[0], -(TAIL_X + 23.55), IBIAS_LINE[1])


def draw_caps(s):
    cap(s, COUPLER_LOW)
    cap(s, COUPLER_HIGH)
    for bit, y, count in BANK_ROWS:
        for x in UNIT_X[:count]:
            cap(s, (x, y, UNIT))
        s.rect("TopMetal2", SPINE[0], y + 0.5, -17.0, y + UNIT - 0.5)

    # One bottom plate for each bit, 0.6 um from the next (M5.f)
    for bit in range(3):
        count = max(c for b, _, c in BANK_ROWS if b == bit)
        s.rect("Metal5", UNIT_X[count - 1] - 0.6, bank_plate(bit)[0], -15.9, bank_plate(bit)[1])

    # Tank spine from the pin down to the pair
    s.rect("TopMetal2", SPINE[0], 53.8, SPINE[1], TOP_Y)
    s.rect("TopMetal2", SPINE[0], 53.8, -13.5, 56.8)


def draw_switch_half(s):
    for bit, y, _ in BANK_ROWS:
        y0 = y + 1.2
        below, above = (y0 - 1.2, y0 - 0.6), (y0 + 2.9, y0 + 3.5)
        fingers = 8 if bit == 0 else 16
        x = -SWITCH_INNER - snap(fingers * 0.51 + 0.3)
        switch = Mos(s, "nmos", x, y0, 2.0, 0.13, fingers)
        switch.gate_strap(right=0.0)

        # Take the bank_p strips down on Metal1, which keeps wiring capacitance across the switch low.
        switch.strips_down(list(range(0, fingers + 1, 2)), below[0], below[1])
        for k in range(0, fingers + 1, 2):
            s.stack(switch.strip(k) - 0.15, below[0], switch.strip(k) + 0.15, below[1], "Metal1", "Metal3")
        for k in range(1, fingers + 1, 2):
            switch.strip_up(k, above[1], above)

        # Buses in to the axis and out to the bank plate
        s.rect("Metal3", -13.8, below[0], -0.6, below[1])
        s.rect("Metal3", switch.strip(1) - 0.12, above[0], -0.6, above[1])
        s.stack(-15.4, below[0], -13.8, below[1], "Metal3", "Metal5")
        s.rect("Metal5", -15.9, below[0], -13.8, below[1])

    # Tap column, tied to the vss riser
    first, last = BANK_ROWS[0][1], BANK_ROWS[-1][1] + 4.7
    tie = first - 1.75, first - 1.25
    tap(s, -12.6, first, -11.82, last)
    s.rect("Metal1", -12.46, tie[0], -11.96, last - 0.14)
    s.cuts("Via1", -12.46, tie[0], -11.96, tie[1])
    s.rect("Metal2", -12.46, tie[0], VSS_X[1], tie[1])


def draw_switch_axis(s):
    for bit, y, _ in BANK_ROWS:
        y0 = y + 1.2
        cross_over(s, (y0 - 1.2, y0 - 0.6), (y0 + 2.9, y0 + 3.5))
        x = SWITCH_LINES[bit]
        s.cuts("Via1", x - 0.095, y0 + 2.255, x + 0.095, y0 + 2.445)


def draw_pullups(s):
    # Place the units 0.85 um apart so that their SalBlock merges, because a gap under 0.42 um breaks Sal.b.
    for j in range(7):
        s.device("rppd", PULL_X + j * PULL_PITCH, PULL_Y, w="0.5u", l="78u", b="0")
    bottom = PULL_Y - 0.43, PULL_Y - 0.13
    top = PULL_Y + 78.13, PULL_Y + 78.43
    for bit, members in PULL_GROUPS.items():
        x1 = PULL_X + members[0] * PULL_PITCH + 0.02
        x2 = PULL_X + members[-1] * PULL_PITCH + 0.48
        s.rect("Metal1", x1, bottom[0], x2, bottom[1])
        s.rect("Metal1", x1, top[0], x2, top[1])

        # Band end up to its line
        band = line(f"band{bit}")
        s.stack(x1, bottom[0], x2, bottom[1], "Metal1", "Metal3")
        s.rect("Metal3", x1, bottom[0], x2, band[1])
        s.cuts("Via2", x1, band[0], x2, band[1])

        # Bank end over to the bank plate
        plate = bank_plate(bit)
        bank = plate[0] + 3.0, plate[0] + 3.6
        s.stack(x1, top[0], x2, top[1], "Metal1", "Metal4")
        s.rect("Metal4", x1, min(top[0], bank[0]), x2, max(top[1], bank[1]))
        s.rect("Metal4", x1, bank[0], -20.0, bank[1])
        s.cuts("Via4", -21.5, bank[0], -20.0, bank[1])


def draw_bundle(s):
    for index in range(len(BUNDLE)):
        y = BUNDLE_Y + index
        s.rect("Metal2", -EDGE, y - 0.25, 0.0, y + 0.25)

    # Shield plane under the tank spine
    s.rect("Metal3", SPINE[0] - 1.5, BUNDLE_Y - 0.25, SPINE[1] + 1.5, BUNDLE_Y + len(BUNDLE) - 0.75)
    for index, name in enumerate(BUNDLE):
        if name == "vss":
            y = BUNDLE_Y + index
            s.cuts("Via2", SPINE[0] - 1.5, y - 0.25, SPINE[1] + 1.5, y + 0.25)


def draw_varactors(s):
    for y, finger, fingers, bias, riser in VARACTORS:
        varactor = Mos(s, "nmos", VARACTOR_X, y, finger, 0.35, fingers)

        # Gate up to the coupler's bottom plate
        bar = varactor.gate_strap()
        gate_top = bar[0] + 1.15
        s.rect("Metal1", -14.0, bar[0], FEED_X + 0.48, bar[1])
        s.rect("Metal1", -14.0, bar[0], -11.6, gate_top)
        s.stack(-14.0, bar[1] + 0.05, -11.6, gate_top, "Metal1", "Metal5")
        s.rect("Metal5", -15.9, bar[1] + 0.05, -11.6, gate_top)

        # Source and drain to the vctrl riser
        varactor.strips_down(list(range(fingers + 1)), y - 0.75, y - 0.35, left=VCTRL_X[0])
        s.stack(VCTRL_X[0], y - 0.75, VCTRL_X[1], y - 0.35, "Metal1", "Metal3")

        # Gate feed down to its bias line
        # The low feed drops on Metal3 to the upper bias line, so the high feed can pass over it on Metal4.
        feed_y = bar[0] - 3.83
        s.device("rppd", FEED_X, feed_y, w="0.5u", l="3.7u", b="0")
        head = feed_y - 0.43, feed_y - 0.13
        target = line(bias)
        s.stack(FEED_X + 0.02, head[0], FEED_X + 0.48, head[1], "Metal1", riser)
        s.rect(riser, FEED_X + 0.02, target[0], FEED_X + 0.48, head[1])
        s.stack(FEED_X + 0.02, target[0], FEED_X + 0.48, target[1], "Metal2", riser)

        # Tap row below, tied to the vss riser
        y_tap = y - 2.2
        tap(s, VARACTOR_X, y_tap, VARACTOR_X + 3.2, y_tap + 0.78)
        s.rect("Metal1", VARACTOR_X + 0.14, y_tap + 0.14, VARACTOR_X + 3.06, y_tap + 0.64)
        s.cuts("Via1", -13.4, y_tap + 0.14, -12.2, y_tap + 0.64)
        s.rect("Metal2", -13.4, y_tap + 0.14, VSS_X[1], y_tap + 0.64)

    # vctrl riser under a vss shield
    high_y = VARACTORS[-1][0]
    s.stack(VCTRL_X[0], line("vctrl")[0], VCTRL_X[1], line("vctrl")[1], "Metal2", "Metal3")
    s.rect("Metal3", VCTRL_X[0], line("vctrl")[0], VCTRL_X[1], high_y - 0.35)
    shield = VCTRL_X[0] - 0.2, VCTRL_X[1] + 0.2
    s.stack(shield[0], line("vss", 3)[0], shield[1], line("vss", 3)[1], "Metal2", "Metal4")
    s.rect("Metal4", shield[0], line("vss", 3)[0], shield[1], high_y)

    # vss riser from the top line to the switch taps
    s.rect("Metal2", VSS_X[0], line("vss", -1)[0], VSS_X[1], BANK_ROWS[0][1] - 1.25)


def draw_inverters(s):
    y = INVERTER_Y
    for bit, line_x in SWITCH_LINES.items():
        x = line_x - 0.66
        Mos(s, "pmos", x, y, 1.0, 0.13, 1)
        Mos(s, "nmos", x, y + 2.0, 0.5, 0.13, 1)

        # Common gate with its contact, joined drains, sources to the supply bars
        s.rect("GatPoly", x + 0.34, y + 1.18, x + 0.47, y + 1.82)
        s.rect("GatPoly", x - 0.4, y + 1.35, x + 0.47, y + 1.65)
        s.rect("Cont", x - 0.33, y + 1.42, x - 0.17, y + 1.58)
        s.rect("Metal1", x - 0.4, y + 1.35, x - 0.1, y + 1.65)
        s.rect("Metal1", x + 0.555, y + 1.0, x + 0.765, y + 2.0)
        s.rect("Metal1", x + 0.07, y - 0.9, x + 0.23, y)
        s.rect("Metal1", x + 0.07, y + 2.5, x + 0.23, y + 3.25)

        # Output up to the switch gates
        s.cuts("Via1", x + 0.565, y + 1.405, x + 0.755, y + 1.595)
        gate_bar = [row_y for b, row_y, _ in BANK_ROWS if b == bit][-1] + 3.7
        s.rect("Metal2", line_x - 0.12, y + 1.35, line_x + 0.12, gate_bar)

        # Input down to the band line
        s.cuts("Via1", x - 0.345, y + 1.405, x - 0.155, y + 1.595)
        s.rect("Metal2", x - 0.4, y + 1.25, x - 0.1, y + 1.75)
        s.cuts("Via2", x - 0.345, y + 1.405, x - 0.155, y + 1.595)
        band = line(f"band{bit}")
        s.rect("Metal3", x - 0.4, band[0], x - 0.1, y + 1.65)
        s.cuts("Via2", x - 0.345, band[0], x - 0.155, band[1])

    # Supply bars to the vss risers and the vdda line
    s.rect("Metal1", VSS_X[0], y + 2.85, -VSS_X[0], y + 3.25)
    for x in (VSS_X[0], -VSS_X[1]):
        s.cuts("Via1", x + 0.005, y + 2.85, x + 0.395, y + 3.25)
    s.rect("Metal1", -5.22, y - 0.9, 3.7, y - 0.5)
    s.stack(3.2, line("vdda")[0], 3.7, line("vdda")[1], "Metal2", "Metal3")
    s.rect("Metal3", 3.2, line("vdda")[0], 3.7, y - 0.5)
    s.stack(3.2, y - 0.9, 3.7, y - 0.5, "Metal1", "Metal3")

    # Keep the n-well tap 1 um wide, because a narrower one breaks NBL.a.
    s.device("ntap1", -5.3, y - 0.4, w="1u", l="1u")
    s.rect("Metal1", -5.22, y - 0.9, -4.38, y - 0.37)
    s.rect("NWell", -5.6, y - 1.2, 3.9, y + 1.31)


# Fixed capacitor on the axis: top plate to the outp spine, bottom plate to the outn spine
def draw_fixed(s):
    cap(s, (-3.95, 92.0, 7.9))
    s.rect("TopMetal2", SPINE[1], 92.5, -3.45, 99.4)
    s.rect("Metal5", 4.55, 93.5, 8.5, 98.4)
    s.stack(6.0, 93.5, 8.5, 98.4, "Metal5", "TopMetal2")
    s.rect("TopMetal2", 6.0, 93.5, -SPINE[1], 98.4)


def draw_pins(s):
    s.pin("TopMetal2", "outp", SPINE[0], TOP_Y - 2.0, SPINE[1], TOP_Y)
    s.mirrored().pin("TopMetal2", "outn", SPINE[0], TOP_Y - 2.0, SPINE[1], TOP_Y)
    for name in ("band0", "band1", "band2", "vctrl", "vbias_hi", "vbias_lo", "vdda", "vss"):
        y = line(name)
        s.pin("Metal2", name, -EDGE, y[0], -EDGE + 1.0, y[1])
    s.rect("Metal3", -EDGE, IBIAS_LINE[0], TAIL_X + 23.55, IBIAS_LINE[1])
    s.pin("Metal3", "ibias", -EDGE, IBIAS_LINE[0], -EDGE + 1.0, IBIAS_LINE[1])


def main(path):
    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("vco_core")
    axis = Sketch(layout, top)

    # Draw the outp half and its mirror image
    for side, s in (("outp", axis), ("outn", axis.mirrored())):
        print(f"vco_core: drawing the {side} half")
        draw_tail(s)
        draw_caps(s)
        draw_switch_half(s)
        draw_pullups(s)
        draw_bundle(s)
        draw_varactors(s)

    # Draw what sits on the axis
    print("vco_core: drawing the pair, coupling capacitor, switches, inverters and fixed capacitor")
    draw_coupling(axis)
    draw_pair(axis)
    draw_switch_axis(axis)
    draw_inverters(axis)
    draw_fixed(axis)
    draw_pins(axis)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"vco_core: wrote {path} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: vco_core.py LAYOUT.gds")
    main(sys.argv[1])
