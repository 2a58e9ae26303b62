# cb_stage: Q1's 4 x 8 array, DC block, bypass capacitors and the tank limiter
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from common import *  # noqa: E402,F401,F403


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


def _pad(block, layer, x, y, width, height):
    block.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def draw():
    block = Block("cb_stage")

    # array centre, on the DC block's centre line
    ax, ay = 87.0, 94.65
    columns = [ax + 5.8 * (index - 3.5) for index in range(8)]
    rows = [(ay - 9.54, False), (ay - 2.88, True), (ay + 2.88, False), (ay + 9.54, True)]
    gaps = [ay - 6.21, ay + 6.21]
    straps = [ax + 5.8 * (index - 3) for index in range(7)]
    foot = ay - 15.5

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

    # emitters: a stack at every unit into one TopMetal1 finger a row from the DC block's plate
    # Each finger sits 1.2 um off its row, away from the collector bars, which keeps c off e.
    for y, mirror in rows:
        finger = y + (1.2 if mirror else -1.2)
        for x in columns:
            for via in ("Via2", "Via3", "Via4"):
                cuts(block, via, x, y, 4, 4)
            for metal in ("Metal3", "Metal4", "Metal5"):
                _pad(block, metal, x, y, 1.73, 1.52)
            block.box("Metal5", x - 0.865, y, x + 0.865, finger)
            _pad(block, "Metal5", x, finger, 2.3, 0.62)
            cuts(block, "TopVia1", x, finger, 3, 1, 0.42, 0.42)
        block.box("TopMetal1", 57.0, finger - 0.82, columns[-1] + 1.47, finger + 0.82)

    # base plates: the middle rows share one, each outer row has a strip
    block.box("Metal1", ax - 22.7, ay - 1.86, ax + 22.7, ay + 1.86)
    block.box("Metal1", ax - 22.7, ay - 12.1, ax + 22.7, ay - 10.56)
    block.box("Metal1", ax - 22.7, ay + 10.56, ax + 22.7, ay + 12.1)

    # base straps between the columns, down to a bar across the foot
    # The straps stay 0.8 um wide: wider ones put more on c and e than they take off b.
    for x in straps:
        for y, across, count, width, height in ((ay - 11.33, 6, 3, 2.34, 1.11), (ay, 5, 8, 2.21, 3.16),
                                                (ay + 11.33, 6, 3, 2.34, 1.11)):
            for via in ("Via1", "Via2"):
                cuts(block, via, x, y, across, count)
            for metal in ("Metal2", "Metal3"):
                _pad(block, metal, x, y, width, height)
        block.box("Metal3", x - 0.4, foot + 4.0, x + 0.4, ay + 11.33)
        block.box("Metal3", x - 1.2, foot + 3.0, x + 1.2, foot + 4.9)

    # foot bar onto CB
    # The bar stays 0.7 um clear of the substrate taps' Metal5 and 0.6 um off CB's bottom plate.
    # The kit insets the top plate of a large cmim by 0.45 um, so the TopMetal1 plate reaches
    # 0.9 um into it.
    block.box("Metal3", ax - 18.8, foot + 1.85, ax + 18.8, foot + 3.3)
    plates(block, ax - 18.8, foot - 2.75, ax + 18.8, foot + 1.85, "Metal3", "Metal5")
    for index in range(45):
        cuts(block, "TopVia1", ax + 0.84 * (index - 22), foot - 0.4, 1, 5, 0.42, 0.42)
    block.box("TopMetal1", ax - 19.4, ay - 20.5, ax + 19.4, foot + 2.3)

    # collectors: a stack at every facing pair into a Metal5 bar a gap, out on TopMetal1
    # Each bar is narrow over the half that carries little current, to keep c off e and b.
    for y in gaps:
        for x in columns:
            block.box("Metal1", x - 0.35, y - 2.32, x + 0.35, y + 2.32)
            for via in ("Via1", "Via2", "Via3", "Via4"):
                cuts(block, via, x, y, 2, 4)
            for metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
                _pad(block, metal, x, y, 0.7, 1.52)
        block.box("Metal5", columns[0] - 0.35, y - 0.5, ax, y + 0.5)
        block.box("Metal5", ax, y - 1.2, ax + 28.3, y + 1.2)
        cuts(block, "TopVia1", ax + 26.3, y, 4, 2, 0.42, 0.42)
    block.box("TopMetal1", ax + 24.3, gaps[0] - 1.5, ax + 28.3, gaps[1] + 1.5)
    block.box("TopMetal1", ax + 24.3, ay - 2.0, 131.0, ay + 2.0)

    # substrate ring to the CB bottom plate
    for offset in (-22.0, -20.0, 20.0, 22.0):
        block.via(ax + offset, ay - 13.12, "Metal1", "Metal5")
        block.box("Metal5", ax + offset - 0.5, ay - 13.33, ax + offset + 0.5, ay - 19.5)

    # QL under the collector exit
    qx, qy = 121.0, ay
    block.place("npn13G2", qx, qy, Nx=1)
    _tie_ring(block, qx - 4.15, qy - 4.13, qx + 4.15, qy + 4.58)
    block.via(qx, qy, "Metal2", "Metal5", 3, 3)
    block.via(qx, qy, "Metal5", "TopMetal1")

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

    # RB up to the last base strap
    block.place("rppd", 112.75, 68.0, w="0.5u", l="3.5u", b=0)
    block.box("Metal2", 112.5, foot, 113.5, 71.58)
    block.via(113.0, foot, "Metal2", "Metal3")
    block.box("Metal3", straps[-1], foot - 0.4, 113.3, foot + 0.4)
    block.via(113.0, 71.78, "Metal1", "Metal2")
    block.via(113.0, 67.72, "Metal1", "Metal2")
    block.box("Metal2", 112.8, 67.72, 113.2, 0.0)

    # CR to CB bottom plates
    block.box("Metal5", 61.0, 35.0, 64.1, 60.0)

    # Q1's base label where the foot plate meets CB
    # Magic's resistance extraction hangs every npn13G2 terminal of a net on its
    # label, or on an arbitrary node (RB's head) when it has none.
    block.label("b", "TopMetal1", ax, 74.6)

    # ports
    # e sits where the fingers leave the DC block's plate and lim on QL's base
    # feed, because the extraction puts the terminals of those nets at their pins.
    block.pin("rfin", "Metal5", 0.0, ay - 1.0, 2.0, ay + 1.0)
    block.pin("e", "TopMetal1", 55.85, ay - 1.0, 57.85, ay + 1.0)
    block.pin("c", "TopMetal1", 129.0, ay - 1.0, 131.0, ay + 1.0)
    block.pin("vb", "Metal2", 112.5, 0.0, 113.5, 1.0)
    block.pin("lim", "Metal2", qx - 2.1, qy - 3.0, qx - 1.7, qy - 2.0)
    block.pin("vdd", "Metal2", qx + 5.5, 0.0, qx + 6.5, 1.0)
    block.pin("rail", "TopMetal1", 20.0, 0.6, 22.0, 2.6)
    block.pin("vss", "Metal5", 40.0, 0.0, 42.0, 2.0)
    return block



write(draw(), globals())
