"""LNA core of tokl1fe: the cell lna of spice/lna.spice, in um with the centre line at x = 0."""

import os
from pathlib import Path

import klayout.db as db

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "GatPoly": (5, 0), "Cont": (6, 0), "ThickGateOx": (44, 0),
}
PIN = 2
TEXT = 25

# unit pitch of the input array, with two tracks in each row gap
PITCH_X = 7.1
PITCH_Y = 10.0
COLUMNS = 10
ROWS = 10
CASCODE_ROW = 10

# npn13G2 unit, local to its centre
COLLECTOR_Y = (1.02, 1.26)
BASE_Y = (-1.25, -1.01)
TRACK_WIDTH = 0.6
TRACK_OFFSET = 0.6
EMITTER_OFFSET = 0.45

# ring and trunks beside the array, left side
RING_X = 36.2
BASE_TRUNK = 40.0
EMITTER_TRUNK = 42.0

RING_BOTTOM = -4.8
RING_TOP = 106.6

# XMEN, the divider's switch, with its sources on the GND line
SWITCH_X = -74.0
SWITCH_Y = 114.75

# tank, as XCTANK and XRTANKP/XRTANKN of spice/lna.spice
TANK_CAP_SIDE = 28.0
TANK_RESISTOR_L = 8.82


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.vias = {}

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hline(self, name, x1, x2, y, width):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vline(self, name, x, y1, y2, width):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, bottom, top, x, y, columns=2, rows=2):
        key = (bottom, top, columns, rows)
        if key not in self.vias:
            self.vias[key] = self.layout.create_cell("via_stack", "SG13_dev", {
                "b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows})
        self.place(self.vias[key], x, y)

    def pcell(self, name, **parameters):
        return self.layout.create_cell(name, "SG13_dev", parameters)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def pin(self, name, net, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        self.cell.shapes(self.layer(name, PIN)).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layer(name, PIN)).insert(db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def name(self, name, net, x, y):
        self.cell.shapes(self.layer(name, TEXT)).insert(db.DText(net, db.DTrans(x, y)))

    def pads(self, cell, x, y, rotation=0):
        """Metal1 contact pads of a placed resistor, lowest or leftmost first."""
        trans = db.DTrans(rotation, False, x, y)
        pads = [shape.dbox.transformed(trans) for shape in cell.shapes(self.layer("Metal1", PIN)).each()]
        return sorted(pads, key=lambda pad: (pad.center().x, pad.center().y))


def mim_block(draw, side, x, y, columns, rows):
    """MIM squares of one size from their lower left corner at x, y, 2 um apart, with both plates filled across"""
    unit = draw.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    pitch = side + 2.0
    for column in range(columns):
        for row in range(rows):
            draw.place(unit, x + column * pitch, y + row * pitch)
    right, top = x + columns * pitch - 2.0, y + rows * pitch - 2.0
    draw.box("Metal5", x - 0.6, y - 0.6, right + 0.6, top + 0.6)
    draw.box("TopMetal1", x + 0.15, y + 0.15, right - 0.15, top - 0.15)


def kit_npn(layout):
    kit = db.Layout()
    kit.read(str(KIT_CELLS))
    npn = layout.create_cell("npn13G2")
    npn.copy_tree(kit.cell("npn13G2"))
    return npn


def column_x(column):
    return (column - (COLUMNS - 1) / 2) * PITCH_X


def row_y(row):
    return row * PITCH_Y


def input_unit(row, column):
    """'a' for Q1a, 'b' for Q1b, None for a dummy: a checkerboard inside a ring of dummies."""
    if not (1 <= row <= ROWS - 2 and 1 <= column <= COLUMNS - 2):
        return None
    return "a" if (row + column) % 2 == 0 else "b"


def cascode_unit(column):
    if 1 <= column <= 4:
        return "a"
    if 5 <= column <= 8:
        return "b"
    return None


def flipped(row):
    # odd rows have the collector up, even rows down, so two rows share each gap
    return row % 2 == 0 and row != CASCODE_ROW


def strip_y(row, strip):
    low, high = strip
    y = row_y(row)
    return (y - high, y - low) if flipped(row) else (y + low, y + high)


def stub(draw, x, row, strip, to_y, width=0.7):
    low, high = strip_y(row, strip)
    draw.vline("Metal1", x, min(low, to_y), max(high, to_y), width)
    draw.via("Metal1", "Metal2", x, to_y, 2 if width > 0.5 else 1, 1)


def short_dummy(draw, x, y):
    draw.box("Metal1", x - 0.975, y - 1.26, x + 0.975, y + 1.26)


def draw_array(draw, npn):
    side = {"a": -1, "b": 1}

    # units
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = column_x(column), row_y(row)
            draw.place(npn, x, y, mirror=flipped(row))
            if input_unit(row, column) is None:
                short_dummy(draw, x, y)
    for column in range(COLUMNS):
        x, y = column_x(column), row_y(CASCODE_ROW)
        draw.place(npn, x, y)
        if cascode_unit(column) is None:
            short_dummy(draw, x, y)

    # dummies tied to the ring
    for row in (0, ROWS - 1):
        draw.hline("Metal1", -RING_X, RING_X, row_y(row), 0.6)
    for row in list(range(1, ROWS - 1)) + [CASCODE_ROW]:
        draw.hline("Metal1", -RING_X, column_x(0), row_y(row), 0.6)
        draw.hline("Metal1", column_x(COLUMNS - 1), RING_X, row_y(row), 0.6)

    # collector and base tracks, Q1a on the lower track of each gap
    # the 8 collectors of a gap feed one cascode unit straight above on Metal4
    inner = column_x(COLUMNS - 2) + 0.9
    cascode_y = row_y(CASCODE_ROW)
    for gap in range(ROWS - 1):
        y = row_y(gap) + PITCH_Y / 2
        for device, track_y in (("a", y - TRACK_OFFSET), ("b", y + TRACK_OFFSET)):
            s = side[device]
            if gap % 2:
                strip = COLLECTOR_Y
                draw.hline("Metal2", -inner, inner, track_y, TRACK_WIDTH)
                x = -s * column_x(1 + gap // 2)
                draw.via("Metal2", "Metal4", x, track_y)
                draw.vline("Metal4", x, track_y - 0.3, cascode_y + 0.3, 0.8)
                draw.via("Metal2", "Metal4", x, cascode_y)
                # the four collector nets are alike, so only their names tell the cascodes apart
                draw.name("Metal4", f"CE{'P' if s < 0 else 'N'}{1 + gap // 2}", x, cascode_y - 3.0)
            else:
                strip = BASE_Y
                draw.hline("Metal2", s * BASE_TRUNK + s * 0.5, -s * inner, track_y, TRACK_WIDTH)
            for row in (gap, gap + 1):
                for column in range(COLUMNS):
                    if input_unit(row, column) == device:
                        # a column crosses each gap twice, once to either track
                        stub(draw, column_x(column) + s * 0.55, row, strip, track_y, 0.5)

    # emitter tracks
    for row in range(1, ROWS - 1):
        for device, offset in (("a", -EMITTER_OFFSET), ("b", EMITTER_OFFSET)):
            s = side[device]
            y = row_y(row) + offset
            draw.hline("Metal3", s * EMITTER_TRUNK + s * 0.5, -s * (inner - 0.55), y, 0.5)
            for column in range(COLUMNS):
                if input_unit(row, column) == device:
                    draw.via("Metal2", "Metal3", column_x(column), y, 2, 1)

    # trunks
    first_base = row_y(0) + PITCH_Y / 2 - TRACK_OFFSET
    last_base = row_y(ROWS - 2) + PITCH_Y / 2 + TRACK_OFFSET
    for s in (-1, 1):
        draw.vline("Metal2", s * BASE_TRUNK, first_base - 0.5, last_base + 0.5, 1.0)
        draw.vline("Metal3", s * EMITTER_TRUNK, row_y(1) - 1.0, row_y(ROWS - 2) + 1.0, 1.0)

    # cascodes: bases on CASC, collectors on LOUTP and LOUTN
    casc_y = row_y(ROWS - 1) + 5.2
    lout_y = cascode_y + 4.7
    for device in ("a", "b"):
        s = side[device]
        columns = [column for column in range(COLUMNS) if cascode_unit(column) == device]
        draw.hline("Metal2", s * 28.35, s * 3.15, lout_y, 0.8)
        for column in columns:
            x = column_x(column)
            stub(draw, x, CASCODE_ROW, COLLECTOR_Y, lout_y)
            stub(draw, x, CASCODE_ROW, BASE_Y, casc_y)
    draw.hline("Metal2", -46.5, inner, casc_y, 0.8)
    return casc_y, lout_y


def draw_ring(draw):
    # ptap strips on four sides, joined by the Metal1 ring
    height = RING_TOP - RING_BOTTOM - 2.0
    width = 2 * RING_X - 2.0
    for s in (-1, 1):
        strip = draw.pcell("ptap1", w="0.78u", l=f"{height:.2f}u")
        draw.place(strip, s * RING_X - 0.39, RING_BOTTOM + 1.0)
    for y in (RING_BOTTOM, RING_TOP):
        strip = draw.pcell("ptap1", w=f"{width:.2f}u", l="0.78u")
        draw.place(strip, -RING_X + 1.0, y - 0.39)
    for s in (-1, 1):
        draw.vline("Metal1", s * RING_X, RING_BOTTOM - 0.5, RING_TOP + 0.5, 1.0)
    for y in (RING_BOTTOM, RING_TOP):
        draw.hline("Metal1", -RING_X - 0.5, RING_X + 0.5, y, 1.0)


def draw_inputs(draw):
    """dc blocks, base-emitter capacitors and base resistors, mirrored about x = 0"""
    base_emitter = draw.pcell("cmim", w="28u", l="28u")
    base = draw.pcell("rppd", w="2u", l="154u", b=0)

    for s, side in ((-1, "P"), (1, "N")):
        # cmim origin is its lower left MIM corner
        mim_block(draw, 60.0, -202.0 if s < 0 else 80.0, 0.0, 2, 2)
        draw.place(base_emitter, -75.0 if s < 0 else 47.0, 31.0)
        draw.pin("Metal5", f"RF{side}", s * 202.6, 58.0, s * 200.0, 62.0)

        # base node on TopMetal1: dc block, base-emitter capacitor, base trunk
        draw.hline("TopMetal1", s * 81.0, s * 74.0, 45.0, 4.0)
        draw.hline("TopMetal1", s * 48.0, s * 39.2, 56.0, 2.0)
        draw.via("Metal2", "TopMetal1", s * BASE_TRUNK, 56.0)

        # emitter node: bottom plate to the emitter trunk
        draw.hline("Metal5", s * 47.0, s * 41.5, 34.0, 2.0)
        draw.via("Metal3", "Metal5", s * EMITTER_TRUNK, 34.0)
        draw.pin("Metal3", f"LE{side}", s * 42.5, 20.0, s * 41.5, 22.0)

        # base resistor under the array, VB end at the centre
        # rotated by 90 degrees it runs from x - 154 to x
        x = -2.0 if s < 0 else 156.0
        draw.place(base, x, -13.0, rotation=1)
        pads = draw.pads(base, x, -13.0, rotation=1)
        far = pads[0] if s < 0 else pads[1]
        draw.via("Metal1", "TopMetal1", far.center().x, far.center().y)
        draw.vline("TopMetal1", far.center().x, far.center().y, 1.0, 2.0)

    # VB joins the two centre ends
    draw.pin("Metal1", "VB", -1.8, -12.6, 1.8, -11.4)


def draw_tank(draw, lout_y):
    half = draw.pcell("rppd", w="4u", l=f"{TANK_RESISTOR_L}u", b=0)
    tank_cap = draw.pcell("cmim", w=f"{TANK_CAP_SIDE}u", l=f"{TANK_CAP_SIDE}u")

    # XRTANKP and XRTANKN end to end across the centre line, TANKMID between them; the
    # LOUTP and LOUTN columns move out with the resistor length
    column = TANK_RESISTOR_L + 2.6
    draw.place(half, -1.6, 109.0, rotation=1)
    draw.place(half, TANK_RESISTOR_L + 1.6, 109.0, rotation=1)
    left = draw.pads(half, -1.6, 109.0, rotation=1)
    right = draw.pads(half, TANK_RESISTOR_L + 1.6, 109.0, rotation=1)
    draw.place(tank_cap, -TANK_CAP_SIDE / 2, 117.0)
    for s, pad, net in ((-1, left[0], "LOUTP"), (1, right[1], "LOUTN")):
        draw.hline("Metal1", pad.center().x, s * (column + 0.35), 111.0, 1.0)
        draw.via("Metal1", "Metal3", s * column, 111.0)
        draw.vline("Metal3", s * column, lout_y, 114.8, 1.0)
        draw.via("Metal2", "Metal3", s * column, lout_y, 2, 1)
        draw.pin("Metal3", net, s * (column + 0.5), 107.5, s * (column - 0.5), 108.5)

    # LOUTP on the top plate, LOUTN on the bottom plate
    draw.via("Metal3", "TopMetal1", -column, 114.5)
    draw.vline("TopMetal1", -column, 113.7, 118.0, 2.0)
    draw.via("Metal3", "Metal5", column, 114.5)
    draw.vline("Metal5", column, 114.2, 117.0, 1.0)

    # TANKMID rises on the centre line to XCMID above the decoupling
    draw.hline("Metal1", left[1].left, right[0].right, 111.0, 1.0)
    draw.via("Metal1", "Metal3", 0.0, 111.0)
    # the tab lands on one MIM square, clear of the gap between the two
    draw.vline("Metal3", 0.0, 111.0, 211.5, 1.0)
    draw.hline("Metal3", -0.5, 20.0, 211.5, 1.0)
    draw.via("Metal3", "TopMetal1", 20.0, 211.5)
    draw.vline("TopMetal1", 20.0, 211.5, 215.0, 2.0)


def draw_divider(draw, npn, casc_y):
    top = draw.pcell("rppd", w="1u", l="17.6u", b=0)
    bottom = draw.pcell("rppd", w="1u", l="13.37u", b=0)
    cascode_cap = draw.pcell("cmim", w="58u", l="58u")

    # CASC: both resistors start at y = 112, the cascode base line rises at x = -46
    draw.place(top, -50.0, 112.0)
    draw.place(bottom, -54.0, 112.0)
    top_pads = draw.pads(top, -50.0, 112.0)
    bottom_pads = draw.pads(bottom, -54.0, 112.0)
    draw.hline("Metal1", bottom_pads[0].left, -45.65, 111.55, 0.6)
    draw.vline("Metal2", -46.0, casc_y - 0.4, 111.55, 1.0)
    draw.via("Metal1", "TopMetal1", -46.0, 111.55)
    draw.vline("TopMetal1", -46.0, 111.55, 151.0, 2.0)
    draw.pin("Metal2", "CASC", -46.5, 100.0, -45.5, 101.0)
    draw.place(cascode_cap, -82.0, 150.0)

    # VDD at the top of XRTOP
    pad = top_pads[1]
    draw.pin("Metal1", "VDD", pad.left, pad.bottom, pad.right, pad.top)

    # diodes QD1 over QD2, collector and base joined beside the emitter; the strap's left
    # edge keeps 0.23 um from the 0.7 um emitter Metal1, which runs 1.56 um beside it, more
    # than the 0.22 um that rule M1.e asks beside a line wider than 0.3 um
    for y in (131.4, 120.0):
        draw.place(npn, -62.0, y)
        draw.box("Metal1", -61.42, y - 1.25, -60.5, y + 1.26)
    # XRBOT ends below QD1's row, so its top pad rises on Metal1 to the QD1 strap
    pad = bottom_pads[1]
    draw.vline("Metal1", pad.center().x, pad.bottom, 131.68, 0.6)
    draw.hline("Metal1", -61.42, pad.center().x + 0.3, 131.38, 0.6)
    draw.hline("Metal1", -61.42, -57.15, 121.0, 0.6)
    draw.hline("Metal2", -62.0, -57.15, 131.4, 0.7)
    draw.vline("Metal2", -57.5, 121.0, 131.75, 0.7)
    draw.via("Metal1", "Metal2", -57.5, 121.0, 2, 1)

    # QD2 emitter to the drains of XMEN, its sources to the GND riser
    draw.vline("Metal2", -62.0, 116.0, 120.0, 0.7)
    draw.hline("Metal2", SWITCH_X + 0.83, -61.65, 116.2, 0.4)
    draw_switch(draw)
    draw.hline("Metal2", SWITCH_X, -36.0, 114.0, 0.6)
    draw.via("Metal2", "Metal5", -36.0, 114.0)


def draw_switch(draw):
    """XMEN left of the diodes: four 10 um fingers, sources joined below, gate strap above"""
    x, y = SWITCH_X, SWITCH_Y
    draw.place(draw.pcell("nmosHV", w="40u", l="0.5u", ng=4), x, y)
    draw.box("ThickGateOx", x - 0.6, y - 1.3, x + 4.4, y + 11.2)
    sources = [0.15, 1.91, 3.67]
    drains = [1.03, 2.79]
    gates = [0.59, 1.47, 2.35, 3.23]

    # sources down to a bar on y = 114, with a substrate tie at its left
    for strip in sources:
        draw.box("Metal1", x + strip - 0.08, y - 0.9, x + strip + 0.08, y)
    draw.box("Metal1", x - 1.6, y - 0.9, x + 3.75, y - 0.6)
    draw.place(draw.pcell("ptap1", w="1u", l="3u"), x - 2.4, y - 1.0)
    for strip in sources:
        draw.via("Metal1", "Metal2", x + strip, y - 0.75, 1, 1)

    # drains onto the DBOT line
    for strip in drains:
        draw.via("Metal1", "Metal2", x + strip, 116.2, 1, 1)

    # gate strap, EN on its Metal1
    bar = y + 10.18
    draw.box("GatPoly", x + 0.34, bar, x + 3.48, bar + 0.48)
    for gate in gates:
        draw.box("Cont", x + gate - 0.08, bar + 0.16, x + gate + 0.08, bar + 0.32)
    draw.pin("Metal1", "EN", x + 0.44, bar + 0.11, x + 3.38, bar + 0.37)


def draw_decoupling(draw):
    damping = draw.pcell("rppd", w="20u", l="0.9u", b=0)
    tap = draw.pcell("rppd", w="20u", l="2.2u", b=0)

    # XCMID over the decoupling, its bottom plate joined to the XCCASC one
    mim_block(draw, 58.0, -59.0, 214.0, 2, 1)
    draw.box("Metal5", -45.0, 208.0, -35.0, 214.0)

    # XCVCC on DAMP, returned to the ring through XRVCC
    mim_block(draw, 58.0, 22.0, 150.0, 2, 1)
    draw.place(damping, 40.0, 143.0)
    ground, damp = draw.pads(damping, 40.0, 143.0)
    draw.box("Metal1", 35.85, 141.65, ground.right, ground.top)
    draw.via("Metal1", "Metal5", RING_X, 142.0)
    draw.box("Metal1", 45.0, damp.bottom, 55.0, 145.6)
    draw.via("Metal1", "Metal5", 50.0, 145.2, 8, 2)
    draw.vline("Metal5", 50.0, 145.2, 150.0, 3.0)
    for s in (-1, 1):
        draw.via("Metal1", "Metal5", s * RING_X, RING_TOP)
    draw.vline("Metal5", -RING_X, RING_TOP, 150.5, 1.0)
    draw.vline("Metal5", RING_X, RING_TOP, 142.0, 1.0)
    draw.pin("Metal1", "GND", -RING_X - 0.5, 50.0, -RING_X + 0.5, 51.0)

    # XRTAP from the VCCLNA plate to the load centre tap
    draw.place(tap, 95.0, 215.0)
    vcclna, loadtap = draw.pads(tap, 95.0, 215.0)
    draw.box("Metal1", 104.65, 213.8, 105.35, vcclna.top)
    draw.via("Metal1", "TopMetal1", 105.0, 213.8)
    draw.vline("TopMetal1", 105.0, 207.5, 213.8, 2.0)
    draw.pin("Metal1", "LOADTAP", loadtap.left, loadtap.bottom, loadtap.right, loadtap.top)
    draw.pin("TopMetal1", "VCCLNA", 60.0, 190.0, 64.0, 194.0)


def draw(layout):
    cell = layout.create_cell("lna")
    draw = Drawing(layout, cell)
    npn = kit_npn(layout)

    casc_y, lout_y = draw_array(draw, npn)
    draw_ring(draw)
    draw_inputs(draw)
    draw_tank(draw, lout_y)
    draw_divider(draw, npn, casc_y)
    draw_decoupling(draw)
    return cell
