# Floor plan of the drawn core: cb_stage, ce_stage and ptat_bias
#
# klayout -zz -r layout/huallo_core.py -rd out=build/gds [-rd cells="cb_stage ce_stage"]
import os

import pya

UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "pSD": (14, 0), "NWell": (31, 0), "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# pins and labels
PIN_PURPOSE = 2
TEXT_PURPOSE = 25


class Block:
    """One drawn block: its own layout and top cell, with PCells from SG13_dev."""

    def __init__(self, name):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.lib = pya.Library.library_by_name("SG13_dev")
        if self.lib is None:
            raise RuntimeError("library SG13_dev not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.variants = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            index = self.layout.add_pcell_variant(self.lib, self.lib.layout().pcell_id(name), params)
            self.variants[key] = self.layout.cell(index)
        return self.variants[key]

    def place(self, name, x, y, rotation=0, mirror=False, **params):
        """Places a PCell with its origin at (x, y) um; returns its placed bounding box."""
        cell = self.pcell(name, **params)
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via stack from PCell via_stack, centred on (x, y)."""
        cell = self.pcell("via_stack", b_layer=bottom, t_layer=top,
                          vn_columns=columns, vn_rows=rows,
                          vt1_columns=columns, vt1_rows=rows,
                          vt2_columns=columns, vt2_rows=rows)
        centre = cell.dbbox().center()
        self.top.insert(pya.DCellInstArray(cell.cell_index(),
                                           pya.DTrans(x - centre.x, y - centre.y)))
        placed = cell.dbbox().moved(x - centre.x, y - centre.y)

        # Each metal of the stack gets a pad of at least the minimum area (M1.d, Mn.d)
        half = max(placed.width(), placed.height(), 0.42) / 2
        if bottom in METALS:
            for metal in METALS[METALS.index(bottom):METALS.index(top) + 1]:
                if metal.startswith("Top"):
                    continue
                self.box(metal, x - half, y - half, x + half, y + half)
        return placed

    def pin(self, name, layer, x1, y1, x2, y2):
        """A port: a pin shape and its label, on metal in the top cell."""
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        self.top.shapes(self.layer(layer, PIN_PURPOSE)).insert(box)
        self.top.shapes(self.layer(layer, TEXT_PURPOSE)).insert(
            pya.DText(name, pya.DTrans(box.center().x, box.center().y)))

    def write(self, folder):
        self.layout.write(f"{folder}/{self.name}.gds")


# cb_stage

def _tie_ring(block, x1, y1, x2, y2, width=1.1, pitch=0.5):
    """A contacted ptap ring whose outer edge is (x1, y1, x2, y2)."""
    # Next to an npn13G2 the deck asks for 0.2 um of pSD around the tie (npnG2.c).
    bands = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for bx1, by1, bx2, by2 in bands:
        block.box("Activ", bx1, by1, bx2, by2)
        block.box("pSD", bx1 - 0.2, by1 - 0.2, bx2 + 0.2, by2 + 0.2)
        block.box("Metal1", bx1, by1, bx2, by2)

    # contacts on the band centre lines, kept clear of the corners
    half = 0.08
    for y in (y1 + width / 2, y2 - width / 2):
        count = int((x2 - x1 - 0.6) / pitch) + 1
        start = (x1 + x2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            x = start + index * pitch
            block.box("Cont", x - half, y - half, x + half, y + half)
    for x in (x1 + width / 2, x2 - width / 2):
        count = int((y2 - y1 - 2 * width - 0.6) / pitch) + 1
        start = (y1 + y2) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            y = start + index * pitch
            block.box("Cont", x - half, y - half, x + half, y + half)


def draw_cb_stage():
    block = Block("cb_stage")

    # array centre, on the DC block's centre line
    ax, ay = 87.0, 94.65
    columns = [ax + 5.8 * (index - 3.5) for index in range(8)]
    rows = [(ay - 9.54, False), (ay - 2.88, True), (ay + 2.88, False), (ay + 9.54, True)]

    # DC block, rail and base bypass capacitors
    block.place("cmim", 0.6, 65.8, w="57.7u", l="57.7u")
    block.place("cmim", 0.6, 0.6, w="60u", l="60u")
    block.place("cmim", ax - 22.5, ay - 64.6, w="45u", l="45u")

    # Q1, 4 x 8 units
    # The units overlap so that neighbours share one substrate ring. Every second row is
    # mirrored, so the middle rows face each other with their bases and each outer pair
    # faces with its collectors.
    for y, mirror in rows:
        for x in columns:
            block.place("npn13G2", x, y, 0, mirror, Nx=1)
    _tie_ring(block, ax - 24.45, ay - 13.67, ax + 24.45, ay + 13.67)

    # base plates
    block.box("Metal1", ax - 22.7, ay - 1.86, ax + 22.7, ay + 1.86)
    block.box("Metal1", ax - 22.7, ay - 11.3, ax + 22.7, ay - 10.56)
    block.box("Metal1", ax - 22.7, ay + 10.56, ax + 22.7, ay + 11.3)
    for side in (-1, 1):
        x = ax + side * 22.35
        block.box("Metal2", x - 0.35, ay - 11.3, x + 0.35, ay + 11.3)
        for y in (ay - 10.93, ay - 1.4, ay - 0.7, ay, ay + 0.7, ay + 1.4, ay + 10.93):
            block.via(x, y, "Metal1", "Metal2")

    # base feed from the centre line down to CB
    # The kit insets the top plate of a large cmim by 0.45 um, so the strap reaches 0.9 um into it.
    for side in (-1, 1):
        block.box("Metal2", ax + side * 22.0, ay - 0.5, ax + side * 26.5, ay + 0.5)
        block.box("Metal2", ax + side * 25.5, ay + 0.5, ax + side * 26.5, ay - 16.5)
    block.box("Metal2", ax - 26.5, ay - 16.5, ax + 26.5, ay - 15.5)
    block.via(ax, ay - 16.0, "Metal2", "TopMetal1")
    block.box("TopMetal1", ax - 0.82, ay - 16.82, ax + 0.82, ay - 20.5)

    # emitters: M3 row bars joined by an M4 spine at the array centre
    for y, mirror in rows:
        block.box("Metal3", columns[0] - 0.45, y - 0.45, columns[-1] + 0.45, y + 0.45)
        for x in columns:
            block.via(x, y, "Metal2", "Metal3", 2, 2)
        block.via(ax, y, "Metal3", "Metal4", 2, 2)
    block.box("Metal4", ax - 0.82, rows[0][0] - 0.45, ax + 0.82, rows[-1][0] + 0.45)

    # emitter feed from the DC block top plate
    block.via(ax, ay, "Metal4", "TopMetal1")
    block.box("TopMetal1", 57.0, ay - 0.82, ax + 0.82, ay + 0.82)

    # collectors: links, M5 bars, TopMetal2 spine and exit
    for pair in (-1, 1):
        y = ay + pair * 6.21
        for x in columns:
            block.box("Metal1", x - 0.15, y - 2.32, x + 0.15, y + 2.32)
            block.via(x, y, "Metal1", "Metal5")
        block.box("Metal5", columns[0] - 0.4, y - 0.4, columns[-1] + 0.4, y + 0.4)
        block.via(ax, y, "Metal5", "TopMetal2")
    block.box("TopMetal2", ax - 1.0, ay - 7.21, ax + 1.0, ay + 7.21)
    block.box("TopMetal2", ax - 1.0, ay - 1.0, 131.0, ay + 1.0)

    # substrate ring to the CB bottom plate
    for offset in (-20.0, -10.0, 10.0, 20.0):
        block.via(ax + offset, ay - 13.12, "Metal1", "Metal5")
        block.box("Metal5", ax + offset - 0.5, ay - 13.33, ax + offset + 0.5, ay - 19.5)

    # QL under the collector exit
    qx, qy = 121.0, ay
    block.place("npn13G2", qx, qy, Nx=1)
    _tie_ring(block, qx - 4.15, qy - 4.13, qx + 4.15, qy + 4.58)
    block.via(qx, qy, "Metal2", "Metal5", 3, 3)
    block.via(qx, qy, "Metal5", "TopMetal2")

    # QL collector to vdd
    block.box("Metal1", qx + 0.9, qy + 1.01, qx + 2.2, qy + 1.25)
    block.via(qx + 1.9, qy + 1.13, "Metal1", "Metal2")
    block.box("Metal2", qx + 1.7, qy + 0.93, qx + 6.2, qy + 1.33)
    block.box("Metal2", qx + 5.8, qy + 1.33, qx + 6.2, 0.0)

    # QL base to lim and CL
    block.box("Metal1", qx - 2.2, qy - 1.26, qx - 0.9, qy - 1.02)
    block.via(qx - 1.9, qy - 1.14, "Metal1", "Metal2")
    block.box("Metal2", qx - 2.1, qy - 0.94, qx - 1.7, 0.0)
    block.place("cmim", 121.5, 70.0, w="5u", l="5u")
    block.via(qx - 1.9, 72.5, "Metal2", "TopMetal1")
    block.box("TopMetal1", qx - 2.72, 71.68, 121.6, 73.32)

    # QL ring and CL to the CB bottom plate
    block.via(qx + 1.5, qy - 3.58, "Metal1", "Metal5")
    block.box("Metal5", qx + 1.0, qy - 3.79, qx + 2.0, 75.0)
    block.box("Metal5", 110.0, 62.0, 127.1, 64.0)
    block.box("Metal5", 121.0, 64.0, 127.1, 69.5)

    # RB on the right base leg
    block.place("rppd", 112.75, 68.0, w="0.5u", l="3.5u", b=0)
    block.box("Metal2", 112.5, ay - 15.5, 113.5, 71.58)
    block.via(113.0, 71.78, "Metal1", "Metal2")
    block.via(113.0, 67.72, "Metal1", "Metal2")
    block.box("Metal2", 112.8, 67.72, 113.2, 0.0)

    # CR to CB bottom plates
    block.box("Metal5", 61.0, 35.0, 64.1, 60.0)

    # ports
    block.pin("rfin", "Metal5", 0.0, ay - 1.0, 2.0, ay + 1.0)
    block.pin("e", "TopMetal1", 0.6, 118.0, 2.6, 120.0)
    block.pin("c", "TopMetal2", 129.0, ay - 1.0, 131.0, ay + 1.0)
    block.pin("vb", "Metal2", 112.5, 0.0, 113.5, 1.0)
    block.pin("lim", "Metal2", qx - 2.4, 0.0, qx - 1.4, 1.0)
    block.pin("vdd", "Metal2", qx + 5.5, 0.0, qx + 6.5, 1.0)
    block.pin("rail", "TopMetal1", 20.0, 0.6, 22.0, 2.6)
    block.pin("vss", "Metal5", 40.0, 0.0, 42.0, 2.0)
    return block


# ce_stage

CE_PITCH = 5.8
CE_ROW = 3.33
CE_COLUMNS = [(index - 3) * CE_PITCH for index in range(7)]


def _ce_cuts(block, layer, x, y, columns, rows, size=0.19, space=0.22):
    pitch = size + space
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * pitch
            cy = y + (row - (rows - 1) / 2) * pitch
            block.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def _ce_stack(block, x, y, top, columns, rows, width, height, bottom="Metal1"):
    """Vias from bottom to top at (x, y), with a pad of width x height on every metal between."""
    cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last]:
        _ce_cuts(block, cuts[metal], x, y, columns, rows)
    for metal in METALS[first + 1:last]:
        block.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def draw_ce_stage():
    block = Block("ce_stage")
    left, right, bottom, top = -34.0, 22.5, -18.0, 11.0
    first, last = CE_COLUMNS[0], CE_COLUMNS[-1]

    # Q2 array, two mirrored rows of seven
    # Neighbouring units share their substrate ring, which sets the 5.8 um pitch.
    for side in (1, -1):
        def span(layer, x1, d1, x2, d2):
            block.box(layer, x1, side * d1, x2, side * d2)

        for x in CE_COLUMNS:
            block.place("npn13G2", x, side * CE_ROW, 0, side > 0, Nx=1)
            _ce_cuts(block, "Via2", x, side * 3.34, 4, 3)
            _ce_cuts(block, "Via3", x, side * 3.34, 4, 3)

            # Collector and base go up only after a Metal1 run away from the emitter pad,
            # to keep the upper straps clear of the emitter.
            span("Metal1", x - 0.925, 0.9, x + 0.925, 2.32)
            for d in (1.1, 1.51):
                _ce_cuts(block, "Via1", x, side * d, 4, 1)
            span("Metal1", x - 0.975, 4.35, x + 0.975, 5.5)
            _ce_cuts(block, "Via1", x, side * 5.2, 4, 1)

        # emitter and base straps
        span("Metal3", first - 0.925, 2.45, last + 0.925, 4.6)
        span("Metal4", first - 0.925, 2.45, last + 0.925, 4.6)
        span("Metal2", first - 0.975, 4.85, last + 0.975, 5.5)
        _ce_stack(block, 0, side * 5.175, "Metal5", 3, 1, 1.4, 0.65, bottom="Metal2")

        # base arm from CS
        span("Metal5", -24.5, 4.85, 0.7, 5.5)

    # collector plate between the rows
    block.box("Metal2", first - 0.925, -1.7, last + 0.925, 1.7)
    _ce_stack(block, 0, 0, "Metal5", 3, 3, 1.4, 1.4, bottom="Metal2")
    block.box("Metal5", -0.7, -0.8, right, 0.8)

    # substrate ties on the outer ring
    block.place("ptap1", -20.55, 5.96, w="41.1u", l="0.5u")
    block.place("ptap1", -20.55, -6.46, w="41.1u", l="0.5u")
    block.place("ptap1", -20.55, -5.9, w="0.5u", l="11.8u")
    block.place("ptap1", 20.05, -5.9, w="0.5u", l="11.8u")
    for x in (-20.55, 20.05):
        block.box("Metal1", x, -6.46, x + 0.5, 6.46)

    # emitter bars, joined above RE
    # They are widened between the rows so that the upper row sees almost no extra drop.
    for x in (-2.9, 2.9):
        for metal in ("Metal3", "Metal4"):
            block.box(metal, x - 1.25, -2.45, x + 1.25, 2.45)
        block.box("Metal4", x - 0.75, -9.2, x + 0.75, -2.45)
    block.box("Metal4", -3.65, -9.2, 3.65, -7.8)

    # RE below the array
    block.place("rsil", -1.0, -10.9, w="2u", l="2.2u", b=0)
    _ce_stack(block, 0, -8.5, "Metal4", 4, 1, 1.8, 0.5)
    _ce_stack(block, 0, -11.1, "Metal3", 4, 1, 1.8, 0.5)

    # e to its pin and to RD
    block.box("Metal3", -0.75, bottom, 0.75, -10.85)
    block.box("Metal3", -0.75, -17.4, 22.4, -15.8)

    # RD along the bottom edge
    block.place("rsil", 21.9, -17.6, 90, w="2u", l="55u", b=0)
    _ce_stack(block, 22.1, -16.6, "Metal3", 1, 4, 0.42, 1.6)
    _ce_stack(block, -33.3, -16.6, "Metal5", 1, 4, 0.42, 1.6)

    # R2 above the end of the array
    block.place("rppd", 17.0, 7.6, w="4.8u", l="2u", b=0)
    _ce_stack(block, 19.4, 7.32, "Metal5", 10, 1, 4.76, 0.3)
    block.box("Metal5", 17.02, 7.17, right, 7.47)
    block.box("Metal5", 21.0, -0.8, right, 7.47)
    _ce_cuts(block, "Via1", 19.4, 9.88, 10, 1)
    _ce_cuts(block, "Via2", 19.4, 9.88, 10, 1)
    block.box("Metal2", 17.02, 9.73, 21.78, 10.03)

    # CS at the input edge
    block.place("cmim", -33.4, -4.5, w="9u", l="9u")
    block.box("TopMetal1", left, -1.5, -31.3, 1.5)
    block.box("Metal5", left, 5.1, -30.0, 10.9)

    # CP above CS
    # Its top plate drops to the base tab outside both MIM areas, because a TopVia1
    # over a MIM would short the plates.
    block.place("cmim", -28.4, 6.2, w="3u", l="3u")
    block.box("TopMetal1", -33.7, 6.44, -28.16, 8.96)
    for x in (-33.07, -32.23, -31.39):
        _ce_cuts(block, "TopVia1", x, 7.7, 1, 2, 0.42, 0.42)

    # RB along the top edge
    block.place("rppd", -0.9, 10.2, 90, w="0.5u", l="32u", b=0)
    _ce_stack(block, -33.18, 10.45, "Metal5", 1, 1, 0.42, 0.42)
    _ce_stack(block, -0.62, 10.45, "Metal3", 1, 1, 0.42, 0.42)

    # CD below CS
    block.place("cmim", -33.4, -14.4, w="8u", l="8u")
    block.box("TopMetal1", -33.18, bottom, -30.9, -14.0)
    block.box("Metal5", left, bottom, -31.0, -15.3)
    for x in (-32.55, -31.71):
        _ce_cuts(block, "TopVia1", x, -16.67, 1, 2, 0.42, 0.42)

    # vss bus beside the caps
    block.place("ptap1", -22.6, -15.0, w="1u", l="24.6u")
    block.box("Metal1", -22.6, -15.0, -21.6, 9.6)
    for y in (-2.5, 2.5):
        block.box("Metal1", -22.6, y - 0.5, -20.05, y + 0.5)
    block.box("Metal5", -24.8, 6.2, -21.6, 9.2)
    block.box("Metal5", -24.8, -12.0, -21.6, -9.0)
    for y in (7.7, -10.5):
        _ce_stack(block, -22.1, y, "Metal5", 2, 2, 1.0, 1.0)

    # ports
    block.pin("in", "TopMetal1", left, -1.5, -31.3, 1.5)
    block.pin("out", "Metal5", 21.0, -0.8, right, 0.8)
    block.pin("lp", "Metal3", 17.02, 9.73, 21.78, top)
    block.pin("e", "Metal3", -0.75, bottom, 0.75, bottom + 1.2)
    block.pin("vb", "Metal3", -1.12, 10.0, -0.12, top)
    block.pin("vss", "Metal5", left, -12.0, left + 1.0, -9.0)
    return block


# ptat_bias

CUT_METALS = {"Cont": (None, "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}
NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21


def _raw(block, layer, x1, y1, x2, y2):
    block.top.shapes(block.layout.layer(*layer)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def _cut(block, via, x, y, pads=(True, True)):
    half = 0.08 if via == "Cont" else 0.095
    block.box(via, x - half, y - half, x + half, y + half)
    for metal, wanted in zip(CUT_METALS[via], pads):
        if metal and wanted:
            block.box(metal, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)


def _stack(block, x, y, bottom, top):
    """Vias from one metal up to another, with minimum-area pads between."""
    vias = ["Via1", "Via2", "Via3", "Via4"]
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        _cut(block, vias[level], x, y)
    for metal in METALS[first:last + 1]:
        block.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def _line(block, layer, x1, y1, x2, y2, width):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    if y1 == y2:
        block.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        block.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)


def _ptap_ring(block, x1, y1, x2, y2):
    """A contacted ptap ring around npn13G2 units whose outline is the box.

    Its Activ abuts the units' own uncontacted rings, so those are tied to vss through it.
    """
    inner = (x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    outer = (x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3])]
    for index, (a, b, c, d) in enumerate(sides):
        block.box("Activ", a, b, c, d)
        block.box("pSD", max(a - 0.2, outer[0] - 0.2), max(b - 0.2, outer[1] - 0.2),
                  min(c + 0.2, outer[2] + 0.2), min(d + 0.2, outer[3] + 0.2))
        middle_x, middle_y = (a + c) / 2, (b + d) / 2
        if index < 2:
            _line(block, "Metal1", a + 0.2, middle_y, c - 0.2, middle_y, 0.5)
            for k in range(int((c - a - 0.6) / 0.5)):
                block.box("Cont", a + 0.47 + 0.5 * k, middle_y - 0.08, a + 0.63 + 0.5 * k, middle_y + 0.08)
        else:
            _line(block, "Metal1", middle_x, b - 0.5, middle_x, d + 0.5, 0.5)
            for k in range(int((d - b - 0.6) / 0.5)):
                block.box("Cont", middle_x - 0.08, b + 0.47 + 0.5 * k, middle_x + 0.08, b + 0.63 + 0.5 * k)
    return outer


def _bus_levels(spans):
    """Packs bus spans {net: (x1, x2)} into levels, spans on one level at least 2 um apart."""
    levels = []
    placed = {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, level in enumerate(levels):
            if all(x1 > b + 2 or x2 < a - 2 for a, b in level):
                level.append((x1, x2))
                placed[net] = index
                break
        else:
            levels.append([(x1, x2)])
            placed[net] = len(levels) - 1
    return placed


def _npn_array(block, x0, y0, rows, bus_side="top"):
    """Single-emitter npn13G2 units on a shared-ring grid, rows bottom up, each unit (c, b, e).

    Each column has Metal3 tracks for the nets of its units, ending on Metal4 buses above or below.
    """
    columns = len(rows[0])
    slots = {"c": (-1.8, 1.8), "b": (-1.2, 1.2), "e": (-0.45, 0.45)}
    offsets = {"c": 1.13, "b": -1.15, "e": 0.0}
    tracks = {}
    for i in range(columns):
        xc = x0 + NPN_PITCH_X * i
        used = {"c": [], "b": [], "e": []}
        for j, row in enumerate(rows):
            yc = y0 + NPN_PITCH_Y * j
            block.place("npn13G2", xc, yc, Nx=1)
            nets = dict(zip("cbe", row[i]))
            for terminal in "cbe":
                net = nets[terminal]
                if net not in used[terminal]:
                    used[terminal].append(net)
                x = xc + slots[terminal][used[terminal].index(net)]
                y = yc + offsets[terminal]
                _cut(block, "Via2", x, y, pads=(False, True))
                low, high = tracks.get((x, net), (y, y))
                tracks[(x, net)] = (min(low, y), max(high, y))

            # collector and base onto Metal2
            _cut(block, "Via1", xc, yc + 1.13, pads=(False, False))
            _cut(block, "Via1", xc, yc - 1.15, pads=(False, False))
            block.box("Metal2", xc - 2.0, yc + 1.01, xc + 2.0, yc + 1.25)
            left = xc - 1.45
            right = xc + 1.45
            if i + 1 < columns and row[i + 1][1] == row[i][1]:
                right = xc + NPN_PITCH_X - 1.45
            block.box("Metal2", left, yc - 1.26, right, yc - 1.04)

    # buses on Metal4
    spans = {}
    for (x, net) in tracks:
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
    placed = _bus_levels(spans)
    top_edge = y0 + NPN_PITCH_Y * (len(rows) - 1) + 3.78
    bottom_edge = y0 - 3.33
    buses = {}
    for net, level in placed.items():
        if bus_side == "top":
            y = top_edge + 1.6 + 1.2 * level
        else:
            y = bottom_edge - 1.6 - 1.2 * level
        x1, x2 = spans[net]
        _line(block, "Metal4", x1 - 0.3, y, x2 + 0.3, y, 0.6)
        buses[net] = (y, x1 - 0.3, x2 + 0.3)
    for (x, net), (low, high) in tracks.items():
        y = buses[net][0]
        _line(block, "Metal3", x, min(low, y) - 0.1, x, max(high, y) + 0.1, 0.3)
        _cut(block, "Via3", x, y, pads=(False, False))
    outline = (x0 - 3.35, bottom_edge, x0 + NPN_PITCH_X * (columns - 1) + 3.35, top_edge)
    return buses, outline


def _mos_row(block, x, y, devices, kind, tie, gap=0.6):
    """HV MOS devices side by side, each (w, l, ng, gate, drain, source), Activ bottoms at y.

    Gate buses run below the devices and above the tap row, drain buses above the devices.
    """
    placed = []
    cursor = x
    for w, l, ng, gate, drain, source in devices:
        block.place(kind, cursor, y, w=f"{w}u", l=f"{l}u", ng=ng)
        placed.append((cursor, w, l, ng, gate, drain, source))
        cursor += ng * (l + 0.38) + 0.30 + gap
    right = cursor - gap
    top = y + max(w / ng for _, w, _, ng, *_ in placed)

    gate_nets = list(dict.fromkeys(gate for *_, gate, _, _ in placed))
    up_nets = list(dict.fromkeys(net for *_, drain, source in placed
                                 for net in (drain, source) if net != tie))
    gate_y = {net: y - 1.3 - 0.8 * k for k, net in enumerate(gate_nets)}
    up_y = {net: top + 0.9 + 0.8 * k for k, net in enumerate(up_nets)}
    tap_y = y - 1.3 - 0.8 * len(gate_nets) - 0.3

    for x0, w, l, ng, gate, drain, source in placed:
        pitch = l + 0.38

        # gate strap and contacts
        block.box("GatPoly", x0 + 0.34, y - 0.75, x0 + 0.34 + (ng - 1) * pitch + l, y - 0.18)
        for finger in range(ng):
            gx = x0 + 0.34 + finger * pitch + l / 2
            block.box("Cont", gx - 0.08, y - 0.63, gx + 0.08, y - 0.47)
            block.box("Metal1", gx - 0.08, gate_y[gate], gx + 0.08, y - 0.42)
            _cut(block, "Via1", gx, gate_y[gate])

        # source and drain strips
        for strip in range(ng + 1):
            sx = x0 + 0.15 + strip * pitch
            net = source if strip % 2 == 0 else drain
            if net == tie:
                block.box("Metal1", sx - 0.08, tap_y, sx + 0.08, y + 0.2)
            else:
                block.box("Metal1", sx - 0.08, y + w / ng - 0.2, sx + 0.08, up_y[net])
                _cut(block, "Via1", sx, up_y[net])

    for net_y in list(gate_y.values()) + list(up_y.values()):
        _line(block, "Metal2", x - 0.5, net_y, right + 0.5, net_y, 0.3)

    # tap row and wells
    block.box("Activ", x - 0.5, tap_y - 0.4, right + 0.5, tap_y + 0.4)
    if kind == "pmosHV":
        block.box("NWell", x - 0.9, tap_y - 0.7, right + 0.9, top + 0.7)
        block.box("pSD", x - 0.4, y - 0.4, right + 0.4, top + 0.4)
    else:
        block.box("pSD", x - 0.7, tap_y - 0.6, right + 0.7, tap_y + 0.6)
    _line(block, "Metal1", x - 0.3, tap_y, right + 0.3, tap_y, 0.5)
    for k in range(int((right - x + 0.4) / 0.5)):
        block.box("Cont", x - 0.13 + 0.5 * k, tap_y - 0.08, x + 0.03 + 0.5 * k, tap_y + 0.08)
    _raw(block, (44, 0), x - 0.62, y - 0.8, right + 0.62, top + 0.62)
    return {"gate": gate_y, "up": up_y, "x1": x - 0.5, "tap": tap_y}


def _npn_block(block, x0, y0, columns, rows, nx, base_net, emitter_net):
    """npn13G2 units of one size on a shared-ring grid, each with its collector tied to its base.

    Metal1 bars at both ends of a column join the collector and base strips of every row, and
    Metal3 lines over the emitters join them.  Returns the Metal3 points of both nets at the top.
    """
    last = (nx - 1) * 1.85
    pitch_x = last + 6.3 - 0.5
    top = y0 + NPN_PITCH_Y * (rows - 1)
    points = {base_net: [], emitter_net: []}
    for i in range(columns):
        xc = x0 + pitch_x * i
        for j in range(rows):
            block.place("npn13G2", xc, y0 + NPN_PITCH_Y * j, Nx=nx)
            for k in range(nx - 1):
                _cut(block, "Via2", xc + 1.85 * k + 0.925, y0 + NPN_PITCH_Y * j, pads=(False, False))
        for bar in (xc - 0.725, xc + last + 0.725):
            block.box("Metal1", bar - 0.175, y0 - 1.26, bar + 0.175, top + 2.4)
            _stack(block, bar, top + 2.2, "Metal1", "Metal3")
            points[base_net].append((bar, top + 2.2))
        for k in range(nx - 1):
            x = xc + 1.85 * k + 0.925
            block.box("Metal3", x - 0.3, y0 - 0.3, x + 0.3, top + 0.3)
            points[emitter_net].append((x, top))
    outline = (x0 - 3.35, y0 - 3.33, x0 + pitch_x * (columns - 1) + last + 3.35, top + 3.78)
    return points, outline


def _res(block, kind, x, y, w, l, bends=0):
    """A resistor standing up from (x, y); returns its two terminals, already on Metal2."""
    block.place(kind, x, y, w=f"{w}u", l=f"{l}u", b=bends)
    head = 0.2 if kind == "rsil" else 0.3
    first = (x + w / 2, y - head)
    if bends % 2:
        second = (x + bends * (w + 0.18) + w / 2, y - head)
    else:
        second = (x + w / 2, y + (bends + 1) * l + bends * (w + 0.18) + head)
    for px, py in (first, second):
        _cut(block, "Via1", px, py, pads=(False, False))
        block.box("Metal2", px - 0.2, py - 0.2, px + 0.2, py + 0.2)
    return first, second


def draw_ptat_bias():
    block = Block("ptat_bias")
    spine_nets = ["pgate", "sgate", "core_base", "vb1", "vb2", "vb3", "lim", "rail", "start_sense",
                  "pd_buf", "pdb_buf", "pdb_weak", "pd", "vb2_off", "rail_feed"]
    spine = {"vss": -7.0, "vdd": -10.0}
    spine.update({net: -12.5 - 1.2 * k for k, net in enumerate(spine_nets)})
    left_edge = min(spine.values()) - 1.5
    reach = {net: [] for net in spine}

    def to_spine(net, y, x, layer):
        via = {"Metal2": "Via2", "Metal4": "Via3"}[layer]
        reach[net].append(y)
        _line(block, layer, spine[net], y, x, y, 0.3 if layer == "Metal2" else 0.6)
        _cut(block, via, spine[net], y)

    def tie(net, y, x):
        reach[net].append(y)
        _line(block, "Metal1", spine[net], y, x, y, 0.5)
        _stack(block, spine[net], y, "Metal1", "Metal3")

    def rise(x, y1, y2):
        _line(block, "Metal3", x, y1, x, y2, 0.3)

    def mos_buses(row, supply, lifted=False):
        """Takes a MOS row's buses to the spines, over a neighbouring group on Metal4 if lifted."""
        nets = [(net, y) for net, y in list(row["gate"].items()) + list(row["up"].items()) if net in spine]
        if not lifted:
            for net, y in nets:
                to_spine(net, y, row["x1"], "Metal2")
            tie(supply, row["tap"], row["x1"])
            return
        x = row["x1"] - 1.0
        for net, y in nets:
            _line(block, "Metal2", x, y, row["x1"], y, 0.3)
            _stack(block, x, y, "Metal2", "Metal4")
            reach[net].append(y)
            _line(block, "Metal4", spine[net], y, x, y, 0.4)
            _cut(block, "Via3", spine[net], y)
        _line(block, "Metal1", x, row["tap"], row["x1"], row["tap"], 0.5)
        _stack(block, x, row["tap"], "Metal1", "Metal4")
        reach[supply].append(row["tap"])
        _line(block, "Metal4", spine[supply], row["tap"], x, row["tap"], 0.4)
        _cut(block, "Via3", spine[supply], row["tap"])

    # limiter reference at the bottom, next to its lim and rail ports
    qm_points, qm_outline = _npn_block(block, 0, 0, 4, 4, 10, "lim", "rail")
    ring = _ptap_ring(block, *qm_outline)
    tie("vss", 0, ring[0] + 0.4)
    rail_y = ring[3] + 1.5
    lim_y = ring[3] + 2.7
    for net, bus_y in (("rail", rail_y), ("lim", lim_y)):
        for x, y in qm_points[net]:
            rise(x, y, bus_y)
            _cut(block, "Via3", x, bus_y, pads=(False, False))
        to_spine(net, bus_y, max(x for x, _ in qm_points[net]) + 0.3, "Metal4")

    # rail clamp
    qc_points, qc_outline = _npn_block(block, 104, 0, 1, 1, 4, "clamp", "vss")
    qc_ring = _ptap_ring(block, *qc_outline)
    _line(block, "Metal1", ring[2] - 0.4, 0, qc_ring[0] + 0.4, 0, 0.5)
    for x, y in qc_points["vss"]:
        rise(x, y, rail_y - 1.2)
    _line(block, "Metal4", qc_ring[0] + 0.4, rail_y - 1.2, qc_points["vss"][-1][0] + 0.3, rail_y - 1.2, 0.6)
    for x, y in qc_points["vss"]:
        _cut(block, "Via3", x, rail_y - 1.2, pads=(False, False))
    _stack(block, qc_ring[0] + 0.4, rail_y - 1.2, "Metal1", "Metal4")
    block.box("Metal1", qc_ring[0] + 0.15, 0, qc_ring[0] + 0.65, rail_y - 1.2)

    # RL and RF beside the clamp
    rl_clamp, rl_rail = _res(block, "rsil", 118, -6, 2, 17)
    rf_feed, rf_rail = _res(block, "rppd", 124, -6, 4, 10.75)
    for x, y in qc_points["clamp"]:
        rise(x, y, lim_y + 1.2)
        _cut(block, "Via3", x, lim_y + 1.2, pads=(False, False))
    _line(block, "Metal4", qc_points["clamp"][0][0] - 0.3, lim_y + 1.2, rl_clamp[0] + 2.5, lim_y + 1.2, 0.6)
    _line(block, "Metal2", rl_clamp[0], rl_clamp[1], rl_clamp[0] + 2.5, rl_clamp[1], 0.4)
    _stack(block, rl_clamp[0] + 2.5, rl_clamp[1], "Metal2", "Metal3")
    rise(rl_clamp[0] + 2.5, rl_clamp[1], lim_y + 1.2)
    _cut(block, "Via3", rl_clamp[0] + 2.5, lim_y + 1.2, pads=(False, False))
    _line(block, "Metal4", qm_points["rail"][-1][0], rail_y, rf_rail[0], rail_y, 0.6)
    for x, y in (rl_rail, rf_rail):
        _stack(block, x, y, "Metal2", "Metal3")
        rise(x, y, rail_y)
        _cut(block, "Via3", x, rail_y, pads=(False, False))
    rf_y = lim_y + 2.4
    _line(block, "Metal2", rf_feed[0], rf_feed[1], rf_feed[0] + 3.0, rf_feed[1], 0.4)
    _stack(block, rf_feed[0] + 3.0, rf_feed[1], "Metal2", "Metal3")
    rise(rf_feed[0] + 3.0, rf_feed[1], rf_y)
    _cut(block, "Via3", rf_feed[0] + 3.0, rf_y, pads=(False, False))
    to_spine("rail_feed", rf_y, rf_feed[0] + 3.3, "Metal4")

    # power-down and start-up nmos, beside the replica resistors
    nmos = [(1, 0.5, 1, "pd", "pdb_weak", "vss"), (1, 0.5, 1, "pdb_weak", "pd_buf", "vss"),
            (1, 0.5, 1, "pd_buf", "pdb_buf", "vss"), (10, 0.5, 1, "pd_buf", "vb1", "vss"),
            (1, 0.5, 1, "pd_buf", "vb2_off", "vss"), (1, 0.5, 1, "pd_buf", "vb3", "vss"),
            (1, 0.5, 1, "pd_buf", "core_base", "vss"), (0.5, 20, 1, "vdd", "start_sense", "vss")]
    mos_buses(_mos_row(block, 92, 41, nmos, "nmosHV", "vss"), "vss", lifted=True)

    # replica resistors under their replicas' buses
    base = 35
    vss_y, off_y, vb2_y, vb3_y = base - 1.5, base - 2.7, base - 3.9, base - 5.1
    rises = []
    rb1 = _res(block, "rppd", 10, base, 0.5, 15.46)
    re1 = _res(block, "rsil", 17, base, 2, 14.66)

    # Bent rppd lengths split the difference between Magic's centre-line length, which LVS
    # compares, and the model's shorter bends, so that both stay within 1% of the schematic.
    rs2 = _res(block, "rppd", 52, base, 0.5, 24.285, 3)
    rb2 = _res(block, "rppd", 56, base, 0.5, 36.54, 5)
    re2 = _res(block, "rsil", 64, base, 2, 35.6)
    rb3 = _res(block, "rppd", 72.8, base, 0.5, 23.015, 1)
    re3 = _res(block, "rppd", 80, base, 2, 13.66)

    # rises to the replica buses between npn columns, clear of the tracks
    for (x, y), gap_x, net in ((rb1[1], 8.7, "vb1"), (rb1[0], 14.5, "rep1_b"), (re1[1], 20.3, "rep1_e"),
                               (rs2[1], 55.1, "vb2"), (rb2[0], 55.1, "vb2"), (rb2[1], 60.9, "rep2_b"),
                               (re2[1], 66.7, "rep2_e"), (rb3[0], 72.5, "vb3"), (rb3[1], 78.3, "rep3_b"),
                               (re3[1], 84.1, "rep3_e")):
        _line(block, "Metal2", x, y, gap_x, y, 0.4)
        rises.append((gap_x, y, net))

    # vss, vb2_off, vb2 and vb3 below the band
    for x, y in (re1[0], re2[0], re3[0]):
        _stack(block, x, y, "Metal2", "Metal3")
        rise(x, y, vss_y)
        _cut(block, "Via3", x, vss_y, pads=(False, False))
    to_spine("vss", vss_y, 81.3, "Metal4")
    _stack(block, rs2[0][0], rs2[0][1], "Metal2", "Metal3")
    rise(rs2[0][0], rs2[0][1], off_y)
    _cut(block, "Via3", rs2[0][0], off_y, pads=(False, False))
    to_spine("vb2_off", off_y, rs2[0][0] + 0.3, "Metal4")
    for x, y, net in rises:
        _stack(block, x, y, "Metal2", "Metal3")
    for gap_x, low_y, net, net_y in ((55.1, rs2[1][1], "vb2", vb2_y), (72.5, rb3[0][1], "vb3", vb3_y)):
        rise(gap_x, low_y, net_y)
        _cut(block, "Via3", gap_x, net_y, pads=(False, False))
        to_spine(net, net_y, gap_x + 0.3, "Metal4")

    # replicas at their stages' unit size, Q1's right under the core
    d, r1, r2, r3 = (("vss",) * 3, ("vb1", "rep1_b", "rep1_e"), ("vb2", "rep2_b", "rep2_e"),
                     ("vb3", "rep3_b", "rep3_e"))
    buses, outline = _npn_array(block, 0, 81, [[d] + [r1] * 8 + [d, r2, r2, d, r3, d]], "bottom")
    ring = _ptap_ring(block, *outline)
    tie("vss", outline[1] + 3, ring[0] + 0.4)

    # Q2's and Q3's buses widened to reach three gaps between columns each
    for net in ("vb2", "rep2_b", "rep2_e"):
        _line(block, "Metal4", 50.5, buses[net][0], 70, buses[net][0], 0.6)
    for net in ("vb3", "rep3_b", "rep3_e"):
        _line(block, "Metal4", 72.2, buses[net][0], 85, buses[net][0], 0.6)
    for x, y, net in rises:
        rise(x, y, buses[net][0])
        _cut(block, "Via3", x, buses[net][0], pads=(False, False))
    for net in ("vss", "vb1"):
        to_spine(net, buses[net][0], buses[net][1], "Metal4")

    # delta-VBE core and slave in one common-centroid array, QA in the middle column.
    # Dummy columns close both ends, and every device has half its units in the outer rows.
    core = [["D"] + ["B" if (i + j) % 2 else "S" for i in range(8)] + ["A"]
            + ["B" if (i + j) % 2 else "S" for i in range(8)][::-1] + ["D"] for j in range(4)]
    kinds = {"D": ("vss", "vss", "vss"), "A": ("core_base", "core_base", "vss"),
             "B": ("pgate", "core_base", "core_emit"), "S": ("sgate", "core_base", "slave_emit")}
    buses, outline = _npn_array(block, 0, 91, [[kinds[k] for k in row] for row in core])
    ring = _ptap_ring(block, *outline)
    tie("vss", outline[1] + 3, ring[0] + 0.4)
    for net in ("vss", "sgate", "core_base", "pgate"):
        to_spine(net, buses[net][0], buses[net][1], "Metal4")

    # R_ptat segments side by side at the core_emit end of the core
    rpp1 = _res(block, "rppd", 114, 97, 2, 3.525)
    rpp0 = _res(block, "rppd", 117, 97, 2, 3.525)
    rph1 = _res(block, "rhigh", 120, 97, 4, 3.23)
    rph0 = _res(block, "rhigh", 125, 97, 4, 3.23)
    for first, second in ((rpp1[0], rpp0[0]), (rpp0[1], rph1[1]), (rph1[0], rph0[0])):
        _line(block, "Metal2", first[0], first[1], second[0], first[1], 0.4)
        _line(block, "Metal2", second[0], first[1], second[0], second[1], 0.4)
    emit_y = buses["core_emit"][0]
    _line(block, "Metal4", buses["core_emit"][2], emit_y, rpp1[1][0], emit_y, 0.6)
    _stack(block, rpp1[1][0], rpp1[1][1], "Metal2", "Metal3")
    rise(rpp1[1][0], rpp1[1][1], emit_y)
    _cut(block, "Via3", rpp1[1][0], emit_y, pads=(False, False))
    _stack(block, rph0[1][0], rph0[1][1], "Metal2", "Metal4")
    to_spine("vss", rph0[1][1], rph0[1][0], "Metal4")

    # slave emitter resistor up the right edge
    rs = _res(block, "rsil", 136, 50, 0.5, 138)
    slave_y = buses["slave_emit"][0]
    _line(block, "Metal4", buses["slave_emit"][2], slave_y, 137.5, slave_y, 0.6)
    _line(block, "Metal2", rs[0][0], rs[0][1], 137.5, rs[0][1], 0.4)
    _stack(block, 137.5, rs[0][1], "Metal2", "Metal3")
    rise(137.5, rs[0][1], slave_y)
    _cut(block, "Via3", 137.5, slave_y, pads=(False, False))
    _stack(block, rs[1][0], rs[1][1], "Metal2", "Metal4")
    to_spine("vss", rs[1][1], rs[1][0], "Metal4")

    # power-down switches, start-up and rail feed, beside the pgate mirrors
    misc = [(0.5, 2.5, 1, "vss", "pdb_weak", "vdd"), (2, 0.5, 1, "pdb_weak", "pd_buf", "vdd"),
            (0.5, 2, 1, "pd_buf", "pdb_buf", "vdd"), (4, 0.5, 1, "pdb_buf", "pgate", "vdd"),
            (4, 0.5, 1, "pdb_buf", "sgate", "vdd"), (2, 0.5, 1, "start_sense", "start_inj", "vdd"),
            (2, 0.5, 1, "pd_buf", "core_base", "start_inj"), (100, 0.5, 10, "pd_buf", "rail_feed", "vdd")]
    mos_buses(_mos_row(block, 60, 129, misc, "pmosHV", "vdd"), "vdd", lifted=True)

    # pgate mirrors, MP1 and MP2 in the middle and the odd sizes at the ends
    unit = (28, 1.5, 2, "pgate")
    pgate_row = [(7, 1.5, 1, "pgate", "start_sense", "vdd"), (7, 1.5, 1, "pgate", "lim", "vdd")]
    pgate_row += [unit + ("vb1", "vdd")] * 4 + [unit + ("pgate", "vdd"), unit + ("core_base", "vdd")]
    pgate_row += [unit + ("vb1", "vdd")] * 4 + [(9.3, 1.5, 1, "pgate", "sgate", "vdd")]
    mos_buses(_mos_row(block, 0, 129, pgate_row, "pmosHV", "vdd"), "vdd")

    # sgate mirrors, each row symmetric about MD or its middle
    half_a = ["vb2", "vb3", "vb2", "vb2", "vb3", "vb2", "vb2", "vb3", "vb2", "vb2"]
    half_b = ["vb3", "vb2", "vb2", "vb3", "vb2", "vb2", "vb3", "vb2", "vb2", "vb3", "vb2"]
    for y, drains in ((152, half_a + ["sgate"] + half_a[::-1]), (170, half_b + half_b[::-1])):
        row = _mos_row(block, 0, y, [(48, 0.5, 4, "sgate", net, "vdd") for net in drains], "pmosHV", "vdd")
        mos_buses(row, "vdd")

    # vb2 capacitor over the sgate mirrors, top plate taken out past the bottom plate
    block.place("cmim", 8, 154, w="30u", l="30u")
    block.box("TopMetal1", 1, 163, 9, 173)
    block.via(3, 168, "Metal4", "TopMetal1", 2, 2)
    to_spine("vb2", 168, 3, "Metal4")
    block.box("Metal5", 38, 158, 42, 161)
    _stack(block, 41, 159.5, "Metal4", "Metal5")
    to_spine("vss", 159.5, 41, "Metal4")

    # spines, RF-side ports on the left edge, supply and pd at the bottom
    bottom = -20
    for k, net in enumerate(("vb1", "vb2", "vb3", "rail", "lim")):
        y = -9 - 2.0 * k
        reach[net].append(y)
        _cut(block, "Via3", spine[net], y)
        _line(block, "Metal4", left_edge, y, spine[net], y, 0.6)
        block.pin(net, "Metal4", left_edge, y - 0.5, left_edge + 1, y + 0.5)
    for net in ("pd", "vdd", "vss"):
        x = spine[net]
        reach[net].append(bottom)
        block.pin(net, "Metal3", x - 0.5, bottom - 0.3, x + 0.5, bottom + 0.7)
    for net, x in spine.items():
        _line(block, "Metal3", x, min(reach[net]), x, max(reach[net]), 2.0 if net in ("vss", "vdd") else 0.6)
    return block


# Picture of the three blocks side by side, from their GDS files

def write_picture(folder, names, path):
    layout = pya.Layout()
    core = layout.create_cell("core")
    x = 0.0
    for name in names:
        part = pya.Layout()
        part.read(f"{folder}/{name}.gds")
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20.0

    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(f"{KIT_KLAYOUT}/tech/sg13g2.lyp")
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1600, 700)
    tag_png(path, "Generated by make layout-png from layout/huallo_core.py")


def tag_png(path, comment):
    """Adds a tEXt chunk after IHDR, so that the picture says where it came from."""
    import struct
    import zlib
    data = open(path, "rb").read()
    text = b"Comment\0" + comment.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end_of_header = 8 + 8 + 13 + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])


DRAWINGS = {"cb_stage": draw_cb_stage, "ce_stage": draw_ce_stage, "ptat_bias": draw_ptat_bias}
KIT_KLAYOUT = os.environ["KLAYOUT_PATH"].split(":")[0]

out_folder = globals().get("out", "build/gds")
names = globals().get("cells", " ".join(DRAWINGS)).split()
if "picture" in globals():
    write_picture(out_folder, names, picture)
else:
    for name in names:
        DRAWINGS[name]().write(out_folder)
