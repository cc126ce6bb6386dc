"""PTAT bias cell on IHP SG13G2, drawn with klayout.db from the kit's PCells and cells.

Devices sit in rows. Each terminal is taken on vias to a horizontal Metal3 lane of its
net over its row, and the lanes of a net meet on a vertical Metal4 spine to the right of
the rows. The rows below the bus band hold the core, the trim and the NMOS, the rows above
it the PMOS mirror, the LNA reference and its loop. Nets used on both sides cross on
Metal4 buses in the band, reached on Metal3 from below and on Metal5 from above.
"""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
PYCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
CELLS_GDS = os.path.join(KIT, "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

ACTIV, GATPOLY, CONT, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
METALS = [None, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [None, (19, 0), (29, 0), (49, 0), (66, 0)]
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)

GRID = 0.005
VIA = 0.19
END = 0.3
PAD_W, PAD_H = 0.28, 0.56
LANE = 0.26
SPINE = 0.4
SPINE_PITCH = 1.0

# kit npn13G2 cell, centred on its emitter
HBT_PITCH_X = 7.1
HBT_C, HBT_B = 1.14, -1.14
HBT_EMITTER = 0.45
HBT_STUB = 1.33


def kit_library():
    sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api", "source", "python")]
    import pya  # noqa: F401  (the PCell library registers itself through pya)
    import sg13g2_pycell_lib  # noqa: F401


class Sheet:
    def __init__(self, name, layout):
        kit_library()
        self.layout = layout
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pcells = {}
        cells = db.Layout()
        cells.read(CELLS_GDS)
        self.npn = self.layout.create_cell("npn13G2")
        self.npn.copy_tree(cells.cell("npn13G2"))

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, x, y, text):
        self.top.shapes(self.layout.layer(METALS[metal][0], 25)).insert(db.DText(text, x, y))

    def pcell(self, name, **values):
        key = (name, tuple(sorted(values.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))

    def shapes(self, cell, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return []
        boxes = {item.shape().bbox().transformed(item.trans()) for item in cell.begin_shapes_rec(index).each()
                 if not item.shape().is_text()}
        return sorted((box.to_dtype(self.layout.dbu) for box in boxes), key=lambda box: (box.left, box.bottom))

    def pad(self, metal, x, y, wide=False):
        w, h = (PAD_H, PAD_W) if wide else (PAD_W, PAD_H)
        self.box(METALS[metal], x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def via(self, x, y, lower, upper):
        for metal in range(lower, upper):
            self.box(VIAS[metal], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        for metal in range(lower + 1, upper):
            self.pad(metal, x, y)


class Rows:
    """Rows of devices on one side of the band, with their lanes and spines."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.lanes = {}  # (net, lane y): [xmin, xmax]
        self.nets = set()
        self.right = 0.0

    def lane(self, net, y, x):
        span = self.lanes.setdefault((net, round(y, 3)), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        self.nets.add(net)

    def reach(self, x):
        self.right = max(self.right, x)

    def terminal(self, net, x, low, high, metal, lane, pad=True):
        """Connect a terminal spanning low..high at x (on metal 1 or 2) to the lane at y = lane."""
        sheet = self.sheet
        x = round(x / 0.01) * 0.01
        if low - 1e-6 <= lane <= high + 1e-6:
            if metal == 1 and pad:
                sheet.pad(1, x, lane)
            sheet.via(x, lane, metal, 3)
        else:
            end = high if lane > high else low
            if metal == 1:
                if pad:
                    sheet.pad(1, x, end)
                sheet.via(x, end, 1, 2)
                sheet.pad(2, x, end)
            sheet.box(METALS[2], x - PAD_W / 2, end, x + PAD_W / 2, lane)
            sheet.pad(2, x, lane)
            sheet.via(x, lane, 2, 3)
        self.lane(net, lane, x)

    # devices

    def hbt(self, x, y, nets, lanes):
        """A kit npn13G2 at (x, y); nets (c, b, e) or None for a dummy, lanes {(net, terminal): y from the row}."""
        sheet = self.sheet
        sheet.place(sheet.npn, x, y)
        m2 = METALS[2]
        sheet.box(m2, x - 0.4, y + 1.03, x + 0.4, y + 1.26)
        sheet.box(m2, x - 0.4, y - 1.26, x + 0.4, y - 1.03)
        sheet.via(x, y + HBT_C, 1, 2)
        sheet.via(x, y + HBT_B, 1, 2)
        if nets is None:
            # dummy: collector, base and emitter shorted on metal 2
            sheet.box(m2, x, y + 1.03, x + HBT_STUB + 0.12, y + 1.26)
            sheet.box(m2, x, y - 1.26, x + HBT_STUB + 0.12, y - 1.03)
            sheet.box(m2, x + 0.5, y - 0.2, x + HBT_STUB + 0.12, y + 0.2)
            sheet.box(m2, x + HBT_STUB - 0.12, y - 1.26, x + HBT_STUB + 0.12, y + 1.26)
            self.terminal("GND", x + HBT_STUB, y - 1.26, y + 1.26, 2, y + lanes["dummy"])
            return
        c, b, e = nets
        if c == b:
            sheet.box(m2, x, y + 1.03, x + HBT_STUB + 0.12, y + 1.26)
            sheet.box(m2, x, y - 1.26, x + HBT_STUB + 0.12, y - 1.03)
            sheet.box(m2, x + HBT_STUB - 0.12, y - 1.26, x + HBT_STUB + 0.12, y + 1.26)
        else:
            self.terminal(c, x, y + HBT_C, y + HBT_C, 2, y + lanes[c, "c"])
        self.terminal(b, x, y + HBT_B, y + HBT_B, 2, y + lanes[b, "b"])
        to = lanes[e, "e"]
        if abs(to) <= HBT_EMITTER:
            self.terminal(e, x, y - HBT_EMITTER, y + HBT_EMITTER, 2, y + to)
        else:
            # emitter reached from the left, clear of the collector and base pads
            sheet.box(m2, x - HBT_STUB - 0.14, y - 0.2, x - 0.5, y + 0.2)
            self.terminal(e, x - HBT_STUB, y, y, 2, y + to)

    def mos(self, kind, x, y, size, nets, lanes, dummy=False):
        """A kit MOS PCell at (x, y) with nets (drain, gate, source); source on the outer strips."""
        sheet = self.sheet
        cell = sheet.pcell(kind, **size)
        sheet.place(cell, x, y)
        strips = [box for box in sheet.shapes(cell, METALS[1])]
        gates = [box for box in sheet.shapes(cell, GATPOLY)]
        top = max(box.top for box in strips)
        drain, gate, source = nets
        # gate strap over the finger ends
        bar = top + 0.18
        sheet.box(GATPOLY, x + min(gates[0].left, gates[0].center().x - 0.16), y + bar,
                  x + max(gates[-1].right, gates[-1].center().x + 0.16), y + bar + 0.48)
        for g in gates:
            centre = x + g.center().x
            sheet.box(CONT, centre - 0.08, y + bar + 0.16, centre + 0.08, y + bar + 0.32)
        sheet.box(METALS[1], x + min(gates[0].left + 0.1, gates[0].center().x - 0.3), y + bar + 0.11,
                  x + max(gates[-1].right - 0.1, gates[-1].center().x + 0.3), y + bar + 0.37)
        if dummy:
            for strip in strips:
                sheet.box(METALS[1], x + strip.left, y + strip.top, x + strip.right, y + bar + 0.37)
        else:
            mid = x + gates[len(gates) // 2].center().x
            self.terminal(gate, mid, y + bar + 0.24, y + bar + 0.24, 1, y + lanes[gate, "g"], pad=False)
        for n, strip in enumerate(strips):
            net = source if n % 2 == 0 else drain
            net = source if dummy else net
            self.terminal(net, x + strip.center().x, y + strip.bottom + 0.3, y + strip.top - 0.3, 1,
                          y + lanes[net, "sd"])
        return cell.dbbox()

    def resistor(self, kind, x, y, size, nets, lanes, offsets=(0.1, 0.9)):
        """A kit resistor PCell at (x, y); nets (first, second) on its two Metal1 pins, each taken to
        its lane through a Metal2 jog at its own fraction of the pin's width."""
        sheet = self.sheet
        cell = sheet.pcell(kind, **size)
        sheet.place(cell, x, y)
        pins = sheet.shapes(cell, (8, 2))
        pins = [pin for n, pin in enumerate(pins) if all(pin != other for other in pins[:n])]
        for net, pin, offset in zip(nets, pins, offsets):
            px = x + pin.left + offset * pin.width()
            py = y + pin.center().y
            self.terminal(net, px, py, py, 1, y + lanes[net])
        return cell.dbbox()

    def tap(self, kind, x, y, length, net, lane):
        cell = self.sheet.pcell(kind, w="1u", l=f"{length}u")
        self.sheet.place(cell, x, y)
        self.terminal(net, x + 0.5, y + 0.6, y + length - 0.6, 1, y + lane)

    # wiring

    def finish(self, spines, band, side):
        """Draw the lanes and the spines; nets on the band go to it on Metal3 (below) or Metal5 (above)."""
        sheet = self.sheet
        x = self.right + 2.0
        columns = {}
        for net in [net for net in spines if net in self.nets]:
            columns[net] = x
            x += SPINE_PITCH
        for (net, y), (low, high) in self.lanes.items():
            end = columns.get(net, high)
            sheet.box(METALS[3], low - END, y - LANE / 2, max(high, end) + END, y + LANE / 2)
        for net, cx in columns.items():
            ys = [y for (name, y) in self.lanes if name == net]
            if net in band.buses:
                edge = band.bottom - 1.0 if side == "below" else band.top + 1.0
                ys.append(edge)
                band.stub(net, cx, edge, side)
            sheet.box(METALS[4], cx - SPINE / 2, min(ys) - END, cx + SPINE / 2, max(ys) + END)
            for y in ys[:-1] if net in band.buses else ys:
                sheet.via(cx, y, 3, 4)
        return x


class Band:
    """Metal4 buses across the cell between the two sides."""

    def __init__(self, sheet, nets, bottom):
        self.sheet, self.bottom = sheet, bottom
        self.buses = {}
        y = bottom + 1.0
        for net in nets:
            width = 1.2 if net in ("GND", "VDD") else 0.5
            self.buses[net] = (y + width / 2, width)
            y += width + 0.8
        self.top = y + 0.2

    def draw(self, left, right):
        for y, width in self.buses.values():
            self.sheet.box(METALS[4], left, y - width / 2, right, y + width / 2)

    def stub(self, net, x, edge, side):
        sheet = self.sheet
        y, _ = self.buses[net]
        metal = 3 if side == "below" else 5
        if side == "below":
            sheet.via(x, edge, 3, 4)
        else:
            sheet.via(x, edge, 4, 5)
        sheet.box(METALS[metal], x - 0.15, min(y, edge) - END, x + 0.15, max(y, edge) + END)
        sheet.via(x, y, min(metal, 4), max(metal, 4))


def capacitor(sheet, band, x, y, width, length, nets, side):
    """A cap_cmim with its plates taken to the band on Metal5, the top plate through TopMetal1."""
    top, bottom = nets
    sheet.place(sheet.pcell("cmim", w=f"{width}u", l=f"{length}u"), x, y)
    plate, feed = (y, -1) if side == "above" else (y + length, 1)
    bus, _ = band.buses[bottom]
    sheet.box(METALS[5], x + 1.0, plate - feed * 2.0, x + 3.0, bus + feed * END)
    sheet.via(x + 2.0, bus, 4, 5)
    bus, _ = band.buses[top]
    right = x + width
    sheet.box(TOPMETAL1, right - 4.0, plate - feed * 2.0, right - 1.0, plate + feed * 4.2)
    sheet.box(TOPVIA1, right - 2.71, plate + feed * 3.28, right - 2.29, plate + feed * 3.7)
    sheet.box(METALS[5], right - 3.0, plate + feed * 3.0, right - 2.0, bus + feed * END)
    sheet.via(right - 2.5, bus, 4, 5)


# arrays

def core_units():
    """14 x 14 core: Q1 at rows and columns 3, 6, 7 and 10 of the inner 12 x 12, a ring of dummies."""
    q1 = {3, 6, 7, 10}
    grid = []
    for row in range(14):
        line = []
        for column in range(14):
            if row in (0, 13) or column in (0, 13):
                line.append(None)
            elif row in q1 and column in q1:
                line.append(("BASE", "BASE", "GND"))
            else:
                line.append(("C2", "BASE", "E2"))
        grid.append(line)
    return grid


# 4 x 16 a stage: R the LNA reference (22), M and N the I and Q mixer outputs, L and K the
# I and Q LO outputs, V the divider output (8 each), P and Q the core's XMP1 and XMP2
MIRROR_HALF = ["V R M N R L K R R K L R N M R V", "L K R M V N R P R N V M K L R R"]


def mirror_rows():
    """4 x 16 branches of the PMOS mirror, point-symmetric; XMP1 and XMP2 share the centre."""
    first = [line.split() for line in MIRROR_HALF]
    second = [["Q" if name == "P" else name for name in reversed(line)] for line in reversed(first)]
    return first + second


BRANCHES = {  # mirror drain, cascode drain
    "P": ("S1", "AM"), "Q": ("S2", "PG"), "R": ("SR", "X"),
    "M": ("SMI", "IMIXI"), "N": ("SMQ", "IMIXQ"), "L": ("SLI", "ILOI"), "K": ("SLQ", "ILOQ"), "V": ("SD", "IDIV"),
}
MIDS = ["S1", "S2", "SR", "SMI", "SMQ", "SLI", "SLQ", "SD"]
OUTS = ["AM", "PG", "X", "IMIXI", "IMIXQ", "ILOI", "ILOQ", "IDIV"]

# left edge of the PMOS rows and their well
PMOS_LEFT = 24.0

# power-down devices, (drain, gate, source, size)
POWER_DOWN_NMOS = [
    ("PD", "EN", "GND", dict(w="1u", ng=1)), ("RUN", "PD", "GND", dict(w="1u", ng=1)),
    ("SU", "PD", "GND", dict(w="1u", ng=1)), ("VB", "PD", "GND", dict(w="1u", ng=1)),
    ("IMIXI", "PD", "GND", dict(w="1u", ng=1)), ("IMIXQ", "PD", "GND", dict(w="1u", ng=1)),
    ("ILOI", "PD", "GND", dict(w="1u", ng=1)), ("ILOQ", "PD", "GND", dict(w="1u", ng=1)),
    ("IDIV", "PD", "GND", dict(w="1u", ng=1)),
    ("SH", "RUN", "VB", dict(w="20u", ng=2)), ("TR", "RUN", "DT", dict(w="20u", ng=2)),
]
POWER_DOWN_PMOS = [
    ("SW", "PD", "VDD", dict(w="1u", l="0.5u", ng=1)), ("PD", "GND", "VDD", dict(w="0.5u", l="20u", ng=1)),
    ("RUN", "PD", "VDD", dict(w="1u", l="0.5u", ng=1)), ("PG", "RUN", "VDD", dict(w="1u", l="0.5u", ng=1)),
    ("PC", "RUN", "VDD", dict(w="1u", l="0.5u", ng=1)), ("X", "RUN", "VDD", dict(w="1u", l="0.5u", ng=1)),
]

# trim units and the fixed part of the PTAT resistor, um
UNIT_L = 1.425
FIX_L = 26.2

TRIM_ORDER = "D 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 D"
TRIM_CHAIN = {
    "3": ["T3", "T3_1", "T3_2", "T3_3", "T3_4", "T3_5", "T3_6", "T3_7", "T2"],
    "2": ["T2", "T2_1", "T2_2", "T2_3", "T1"],
    "1": ["T1", "T1_1", "T0"],
    "0": ["T0", "GND"],
}

# XRB1, XRB3, XRB2, XRB4 by their bottom and top pins
BASE_UNITS = [("GND", "GND"), ("VB", "RB1"), ("RB2", "RB3"), ("RB2", "RB1"), ("BREF", "RB3"), ("GND", "GND")]


def draw(layout):
    sheet = Sheet("ptat_bias", layout)
    below, above = Rows(sheet), Rows(sheet)

    # below the band, top row first, rows going down

    # start-up and tracking NMOS
    y = -16.0
    lanes = {("SN", "sd"): -0.8, ("SU", "sd"): -1.55, ("PG", "sd"): -2.3, ("PC", "sd"): -3.05,
             ("DT", "sd"): -3.8, ("GND", "sd"): -4.55, ("SN", "g"): 10.2, ("SU", "g"): 10.95}
    x = 0.0
    for drain, gate, w, ng in (("SN", "SN", "1u", 1), ("SU", "SN", "4u", 1), ("PG", "SU", "1u", 1),
                               ("PC", "SU", "1u", 1), ("DT", "SN", "18u", 2)):
        below.tap("ptap1", x, y, 3, "GND", lanes["GND", "sd"])
        x += 3.0
        box = below.mos("nmosHV", x, y, dict(w=w, l="2u", ng=ng), (drain, gate, "GND"), lanes)
        x += box.width() + 2.0
    sheet.box(THICKOX, 2.0, y - 1.0, x - 1.0, y + 10.2)
    below.reach(x)

    # trim switches, one gate lane a bit
    y -= 30.0
    lanes = {("T3", "sd"): 1.0, ("T2", "sd"): 2.5, ("T1", "sd"): 4.0, ("T0", "sd"): 5.5, ("GND", "sd"): 7.0,
             ("TRIM3", "g"): 11.2, ("TRIM2", "g"): 11.95, ("TRIM1", "g"): 12.7, ("TRIM0", "g"): 13.45}
    x = 0.0
    for drain, gate, source in (("T3", "TRIM3", "T2"), ("T2", "TRIM2", "T1"), ("T1", "TRIM1", "T0"),
                                ("T0", "TRIM0", "GND")):
        below.tap("ptap1", x, y, 9, "GND", lanes["GND", "sd"])
        x += 3.0
        box = below.mos("nmos", x, y, dict(w="160u", l="0.13u", ng=16), (drain, gate, source), lanes)
        x += box.width() + 2.0
    below.reach(x)

    # trim units interdigitated by bit, the fixed part at the left
    y -= 34.0
    names = ["E2", "TC", "T3", "GND"] + [net for chain in TRIM_CHAIN.values() for net in chain[1:-1]] + ["T2", "T1", "T0"]
    order = []
    for net in names:
        if net not in order:
            order.append(net)
    lanes = {net: 2.6 + 0.75 * n for n, net in enumerate(order)}
    below.resistor("rppd", 0.0, y, dict(w="2u", l=f"{FIX_L}u", b=0), ("E2", "TC"), lanes)
    # the rsil part of the resistor beside it, for the resistor's temperature coefficient
    box = below.resistor("rsil", 5.0, y, dict(w="0.8u", l="27u"), ("TC", "T3"), lanes)
    x = 5.0 + box.width() + 3.0
    used = {bit: 0 for bit in TRIM_CHAIN}
    for unit in TRIM_ORDER.split():
        if unit == "D":
            nets = ("GND", "GND")
        else:
            chain = TRIM_CHAIN[unit]
            nets = (chain[used[unit]], chain[used[unit] + 1])
            used[unit] += 1
        below.resistor("rppd", x, y, dict(w="4u", l=f"{UNIT_L}u", b=0), nets, lanes, offsets=(0.2, 0.8))
        x += 5.0
    below.reach(x)

    # cascode diodes and the cascode-gate diode
    y -= 12.0
    lanes = {("DPC", "c"): HBT_C, ("BASE", "e"): 0.4, ("GND", "e"): -0.4, ("A", "b"): HBT_B, ("BASE", "b"): -1.9}
    x = 0.0
    for nets, count in ((("A", "A", "BASE"), 6), (("DPC", "BASE", "GND"), 4)):
        for _ in range(count):
            below.hbt(x, y, nets, lanes)
            x += HBT_PITCH_X
    below.reach(x)
    y -= 9.0
    lanes = {("PG", "c"): HBT_C, ("C2", "e"): 0.4, ("A", "b"): HBT_B}
    for n in range(6):
        below.hbt(n * HBT_PITCH_X, y, ("PG", "A", "C2"), lanes)

    # core array
    lanes = {("C2", "c"): HBT_C, ("GND", "e"): 0.4, ("E2", "e"): -0.4, ("BASE", "b"): HBT_B, "dummy": 2.9}
    y -= 12.0
    for line in core_units():
        for column, nets in enumerate(line):
            below.hbt(column * HBT_PITCH_X, y, nets, lanes)
        y -= 7.5
    below.reach(14 * HBT_PITCH_X)

    # above the band, bottom row first

    band_nets = ["GND", "PG", "PC", "SU", "SN", "DT", "DPC", "VB", "X", "BREF"]
    band = Band(sheet, band_nets, 2.0)

    # level shift, cascode-gate and follower resistors, emitter resistor
    y = band.top + 16.0
    lanes = {"PC": -1.2, "DPC": -1.95, "VDD": -2.7, "FC": -3.45, "ES": -4.2, "SH": -4.95,
             "ET": -5.7, "TR": -6.45, "EREF": -7.2, "GND": -7.95}
    x = 0.0
    for kind, size, nets in (("rppd", dict(w="0.5u", l="25u", b=9), ("PC", "DPC")),
                             ("rppd", dict(w="1u", l="15u", b=0), ("VDD", "FC")),
                             ("rppd", dict(w="1u", l="17.6u", b=0), ("ES", "SH")),
                             ("rppd", dict(w="1u", l="13.37u", b=0), ("ET", "TR")),
                             ("rsil", dict(w="10u", l="10u"), ("EREF", "GND"))):
        box = above.resistor(kind, x, y, size, nets, lanes)
        x += box.width() + 3.0
    above.reach(x)

    # power-down NMOS: EN level shift, clamps and the follower and tracking switches
    y += 35.0
    nets = ["GND", "PD", "RUN", "SU", "VB", "IMIXI", "IMIXQ", "ILOI", "ILOQ", "IDIV", "SH", "TR", "DT"]
    lanes = {(net, "sd"): -0.8 - 0.75 * n for n, net in enumerate(nets)}
    lanes.update({("EN", "g"): 11.2, ("PD", "g"): 11.95, ("RUN", "g"): 12.7})
    x = 0.0
    for drain, gate, source, size in POWER_DOWN_NMOS:
        above.tap("ptap1", x, y, 3 if size["w"] == "1u" else 9, "GND", lanes["GND", "sd"])
        x += 3.0
        box = above.mos("nmosHV", x, y, dict(l="0.5u", **size), (drain, gate, source), lanes)
        x += box.width() + 2.0
    sheet.box(THICKOX, 2.0, y - 1.0, x - 1.0, y + 11.2)
    above.reach(x)

    # replica, follower and tracking mirror beside the reference array
    y += 30.0
    lanes = {("X", "c"): HBT_C, ("FC", "c"): 1.9, ("VDD", "c"): 2.65, ("VB", "c"): 3.4,
             ("EF", "e"): 0.4, ("GND", "e"): -0.4, ("CR", "e"): 4.15, ("ET", "e"): -3.4,
             ("CASC", "b"): HBT_B, ("X", "b"): -1.9, ("DT", "b"): -2.65}
    x = 0.0
    for nets in (("X", "CASC", "CR"), ("FC", "X", "EF"), ("FC", "X", "EF"), ("FC", "X", "EF"),
                 ("FC", "X", "EF"), ("VDD", "CASC", "ET"), ("DT", "DT", "GND"), ("VB", "DT", "GND")):
        above.hbt(x, y, nets, lanes)
        x += HBT_PITCH_X
    above.reach(x)

    # LNA reference, 2 x 4 in a ring of dummies
    y += 10.0
    lanes = {("CR", "c"): HBT_C, ("EREF", "e"): 0.4, ("BREF", "b"): HBT_B, "dummy": 2.9}
    for row in range(4):
        for column in range(6):
            inner = row in (1, 2) and column in range(1, 5)
            above.hbt(column * HBT_PITCH_X, y, ("CR", "BREF", "EREF") if inner else None, lanes)
        y += 7.5
    above.reach(6 * HBT_PITCH_X)
    capacitor(sheet, band, 6 * HBT_PITCH_X + 4.0, y - 30.0, 20.0, 20.0, ("X", "BREF"), "above")

    # PMOS: start-up, cascode-gate and power-down devices
    left = PMOS_LEFT
    y += 10.0
    well_bottom = y - 5.0
    lanes = {("PC", "sd"): -0.8, ("VDD", "sd"): -1.55, ("SU", "sd"): -2.3, ("SS", "sd"): -3.05,
             ("SN", "sd"): -3.8, ("SW", "sd"): -4.55, ("PD", "sd"): -5.3, ("RUN", "sd"): -6.05,
             ("PG", "sd"): -6.8, ("X", "sd"): -7.55,
             ("PC", "g"): 11.2, ("GND", "g"): 11.95, ("PG", "g"): 12.7, ("PD", "g"): 13.45, ("RUN", "g"): 14.2}
    x = left
    for drain, gate, source, size in [("PC", "PC", "VDD", dict(w="2u", l="3u", ng=1)),
                                      ("SU", "GND", "SW", dict(w="0.5u", l="20u", ng=1)),
                                      ("SS", "PG", "VDD", dict(w="10u", l="2u", ng=1)),
                                      ("SN", "PC", "SS", dict(w="10u", l="1u", ng=1))] + POWER_DOWN_PMOS:
        above.tap("ntap1", x, y, 3, "VDD", lanes["VDD", "sd"])
        x += 3.0
        box = above.mos("pmosHV", x, y, size, (drain, gate, source), lanes)
        x += box.width() + 2.0
    above.reach(x)

    # PMOS mirror and cascode arrays, 12.5 uA units, dummies at the row ends
    unit_pitch = 10.6
    y += 18.0
    for stage, gate, length in (("mirror", "PG", "2u"), ("cascode", "PC", "1u")):
        # the cascode rows carry sixteen nets over a 10 um finger, on a closer lane pitch
        if stage == "mirror":
            supply, nets_here, first, pitch = 0.8, MIDS, 1.55, 0.75
        else:
            supply, nets_here, first, pitch = 0.6, MIDS + OUTS, 1.16, 0.56
        lanes = {(gate, "g"): 10.42, ("VDD", "sd"): supply}
        for n, net in enumerate(nets_here):
            lanes[net, "sd"] = first + pitch * n
        for line in mirror_rows():
            x = left
            for n, name in enumerate(["D"] + line + ["D"]):
                # a well tie every second unit keeps every PMOS within the latch-up distance
                if n % 2 == 0:
                    above.tap("ntap1", x, y, 9, "VDD", supply)
                    x += 2.5
                size = dict(w="40u", l=length, ng=4)
                if name == "D":
                    above.mos("pmosHV", x, y, size, ("VDD", "VDD", "VDD"), lanes, dummy=True)
                else:
                    mid, out = BRANCHES[name]
                    nets = (mid, gate, "VDD") if stage == "mirror" else (out, gate, mid)
                    above.mos("pmosHV", x, y, size, nets, lanes)
                x += unit_pitch
            above.tap("ntap1", x, y, 9, "VDD", supply)
            x += 2.5
            y += 11.4
    above.reach(x)
    sheet.box(NWELL, left - 1.0, well_bottom, x + 1.0, y)
    sheet.box(THICKOX, left - 1.0, well_bottom, x + 1.0, y)

    # spines
    below_spines = ["GND", "BASE", "C2", "E2", "A", "PG", "DPC", "PC", "SU", "SN", "DT", "T3", "T2", "T1", "T0"]
    above_spines = ["GND", "VDD", "PG", "PC", "SU", "SN", "DT", "DPC", "VB", "X", "BREF", "CASC", "FC", "ES",
                    "EF", "ET", "CR", "EREF"] + MIDS + OUTS[:1] + OUTS[3:] + ["SS", "PD", "RUN", "EN", "SH", "TR", "SW"]
    below_end = below.finish(below_spines, band, "below")
    above_end = above.finish(above_spines, band, "above")

    # reference base resistor, VB to BREF in four units interdigitated between dummies
    side = Rows(sheet)
    y = band.bottom - 160.0
    lanes = {"VB": -1.2, "RB2": -1.95, "BREF": -2.7, "GND": -3.45, "RB1": 155.4, "RB3": 156.15}
    x = below_end + 4.0
    for bottom, top in BASE_UNITS:
        side.resistor("rppd", x, y, dict(w="2u", l="154u", b=0), (bottom, top), lanes, offsets=(0.3, 0.7))
        x += 4.0
    side.reach(x)
    x = side.finish(["GND", "VB", "BREF"], band, "below")

    # the MIM area rule caps a device at 5625 um2, so XCVB is two halves
    for _ in range(2):
        capacitor(sheet, band, x + 4.0, band.bottom - 90.0, 40.0, 80.0, ("VB", "GND"), "below")
        x += 46.0
    band.draw(-4.0, max(x, above_end))

    # ports on their lanes
    ports = ["VB", "CASC", "IMIXI", "IMIXQ", "ILOI", "ILOQ", "IDIV", "TRIM3", "TRIM2", "TRIM1", "TRIM0",
             "EN", "A", "AM", "EF", "ES", "VDD", "GND"]
    for port in ports:
        for rows, metal in ((above, 3), (below, 3)):
            spans = [(y, span) for (net, y), span in rows.lanes.items() if net == port]
            if spans:
                y, (low, _) = spans[0]
                sheet.label(metal, low, y, port)
                break
    return sheet.layout
