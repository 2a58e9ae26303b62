# Shared layer map, block frame and via helpers of the drawn blocks
import os

try:
    import pya
except ImportError:
    # outside KLayout, for the layer map alone
    import klayout.db as pya

UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0), "pSD": (14, 0), "NWell": (31, 0), "EXTBlock": (111, 0),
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

    def label(self, name, layer, x, y):
        """A net's name on its plate, text only, so that Magic's resistance extraction
        hangs the npn13G2 terminals of the net there and not on an arbitrary node."""
        self.top.shapes(self.layer(layer, TEXT_PURPOSE)).insert(pya.DText(name, pya.DTrans(x, y)))

    def write(self, folder):
        self.layout.write(f"{folder}/{self.name}.gds")


# the via from each metal to the one above, up to Metal5
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

CUT_METALS = {"Cont": (None, "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


def raw(block, layer, x1, y1, x2, y2):
    block.top.shapes(block.layout.layer(*layer)).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(block, via, x, y, pads=(True, True)):
    half = 0.08 if via == "Cont" else 0.095
    block.box(via, x - half, y - half, x + half, y + half)
    for metal, wanted in zip(CUT_METALS[via], pads):
        if metal and wanted:
            block.box(metal, x - half - 0.05, y - half - 0.05, x + half + 0.05, y + half + 0.05)


def stack(block, x, y, bottom, top):
    """Vias from one metal up to another, with minimum-area pads between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last]:
        cut(block, VIA_ABOVE[metal], x, y)
    for metal in METALS[first:last + 1]:
        block.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def line(block, layer, x1, y1, x2, y2, width):
    """A straight wire of the given width between two points on one axis."""
    half = width / 2
    if y1 == y2:
        block.box(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    else:
        block.box(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)



def cuts(block, layer, x, y, columns, rows, size=0.19, space=0.22):
    """A columns x rows array of cuts centred on (x, y)."""
    across = space
    if layer in VIA_ABOVE.values() and columns > 3 and rows > 3:
        # Arrays beyond 3 x 3 need 0.29 um across their columns (V1.b1, Vn.b1).
        across = max(space, 0.29)
    for column in range(columns):
        for row in range(rows):
            cx = x + (column - (columns - 1) / 2) * (size + across)
            cy = y + (row - (rows - 1) / 2) * (size + space)
            block.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)



def fill(block, layer, x1, y1, x2, y2, inset=0.06):
    """As many 0.19 um cuts as fit in the box, kept inset from its edges; returns their number."""
    size, space = 0.19, 0.22
    width, height = x2 - x1 - 2 * inset, y2 - y1 - 2 * inset
    columns = int((width + space) / (size + space))
    rows = int((height + space) / (size + space))
    across = space
    if columns > 3 and rows > 3:
        # Arrays beyond 3 x 3 need 0.29 um in one direction (V1.b1, Vn.b1).
        across = 0.29
        columns = int((width + across) / (size + across))

    # every centre on the 5 nm grid
    start_x = round(((x1 + x2) / 2 - (columns - 1) / 2 * (size + across)) / 0.005) * 0.005
    start_y = round(((y1 + y2) / 2 - (rows - 1) / 2 * (size + space)) / 0.005) * 0.005
    for column in range(columns):
        for row in range(rows):
            cx = start_x + column * (size + across)
            cy = start_y + row * (size + space)
            block.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return columns * rows


def plates(block, x1, y1, x2, y2, bottom, top):
    """Metal from bottom to top over the box, filled with cuts at every level between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        block.box(metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        fill(block, VIA_ABOVE[metal], x1, y1, x2, y2)


def ptap_ring(block, x1, y1, x2, y2):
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
            line(block, "Metal1", a + 0.2, middle_y, c - 0.2, middle_y, 0.5)
            for k in range(int((c - a - 0.6) / 0.5)):
                block.box("Cont", a + 0.47 + 0.5 * k, middle_y - 0.08, a + 0.63 + 0.5 * k, middle_y + 0.08)
        else:
            line(block, "Metal1", middle_x, b - 0.5, middle_x, d + 0.5, 0.5)
            for k in range(int((d - b - 0.6) / 0.5)):
                block.box("Cont", middle_x - 0.08, b + 0.47 + 0.5 * k, middle_x + 0.08, b + 0.63 + 0.5 * k)
    return outer



def res(block, kind, x, y, w, l, bends=0):
    """A resistor standing up from (x, y); returns its two terminals, already on Metal2."""
    block.place(kind, x, y, w=f"{w}u", l=f"{l}u", b=bends)
    head = 0.2 if kind == "rsil" else 0.3
    first = (x + w / 2, y - head)
    if bends % 2:
        second = (x + bends * (w + 0.18) + w / 2, y - head)
    else:
        second = (x + w / 2, y + (bends + 1) * l + bends * (w + 0.18) + head)
    for px, py in (first, second):
        cut(block, "Via1", px, py, pads=(False, False))
        block.box("Metal2", px - 0.2, py - 0.2, px + 0.2, py + 0.2)
    return first, second



def tag_png(path, comment):
    """Adds a tEXt chunk after IHDR, so that the picture says where it came from."""
    import struct
    import zlib
    data = open(path, "rb").read()
    text = b"Comment\0" + comment.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    end_of_header = 8 + 8 + 13 + 4
    open(path, "wb").write(data[:end_of_header] + chunk + data[end_of_header:])



def write(block, options):
    """Writes the block's GDS into the folder given by -rd out (default build/gds)."""
    folder = options.get("out", "build/gds")
    os.makedirs(folder, exist_ok=True)
    block.write(folder)
