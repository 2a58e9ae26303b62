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

def draw_ptat_bias():
    block = Block("ptat_bias")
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
