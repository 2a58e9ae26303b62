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


def draw():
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



write(draw(), globals())
