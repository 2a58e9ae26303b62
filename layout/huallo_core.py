# Floor plan of the drawn core: cb_stage, ce_stage and ptat_bias
#
# klayout -zz -r layout/huallo_core.py -rd out=build/gds [-rd cells="cb_stage ce_stage"]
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

def draw_cb_stage():
    block = Block("cb_stage")
    return block










# ce_stage

def draw_ce_stage():
    block = Block("ce_stage")
    return block










# ptat_bias

def draw_ptat_bias():
    block = Block("ptat_bias")
    return block










DRAWINGS = {"cb_stage": draw_cb_stage, "ce_stage": draw_ce_stage, "ptat_bias": draw_ptat_bias}

out_folder = globals().get("out", "build/gds")
for name in globals().get("cells", " ".join(DRAWINGS)).split():
    DRAWINGS[name]().write(out_folder)
