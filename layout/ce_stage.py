# ce_stage: Q2 as two mirrored rows of seven, tap capacitors, RE, RD and R2
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from common import *  # noqa: E402,F401,F403


CE_PITCH = 5.8
CE_ROW = 3.33
CE_COLUMNS = [(index - 3) * CE_PITCH for index in range(7)]


def _ce_stack(block, x, y, top, columns, rows, width, height, bottom="Metal1"):
    """Vias from bottom to top at (x, y), with a pad of width x height on every metal between."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last]:
        cuts(block, VIA_ABOVE[metal], x, y, columns, rows)
    for metal in METALS[first + 1:last]:
        block.box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def draw():
    block = Block("ce_stage")
    left, right, bottom, top = -34.0, 31.0, -24.0, 11.0
    first, last = CE_COLUMNS[0], CE_COLUMNS[-1]

    # Q2 array, two mirrored rows of seven
    # Neighbouring units share their substrate ring, which sets the 5.8 um pitch.
    for side in (1, -1):
        def span(layer, x1, d1, x2, d2):
            block.box(layer, x1, side * d1, x2, side * d2)

        for x in CE_COLUMNS:
            block.place("npn13G2", x, side * CE_ROW, 0, side > 0, Nx=1)
            cuts(block, "Via2", x, side * 3.34, 4, 3)
            cuts(block, "Via3", x, side * 3.34, 4, 3)

            # Collector and base go up only after a Metal1 run away from the emitter pad,
            # to keep the upper straps clear of the emitter.
            span("Metal1", x - 0.925, 0.9, x + 0.925, 2.32)
            for d in (1.1, 1.51):
                cuts(block, "Via1", x, side * d, 4, 1)
            span("Metal1", x - 0.975, 4.35, x + 0.975, 5.76)
            for d in (5.2, 5.61):
                cuts(block, "Via1", x, side * d, 4, 1)

            # base stack of the unit, up to the row's Metal5 strap
            # Its pads stand 1 um off the emitter straps, because at 0.25 um they doubled b's coupling to ei.
            span("Metal2", x - 0.975, 5.0, x + 0.975, 6.59)
            for metal in ("Metal3", "Metal4"):
                span(metal, x - 0.76, 5.6, x + 0.76, 6.59)
            for via in ("Via2", "Via3", "Via4"):
                cuts(block, via, x, side * 6.095, 4, 2)

        # emitter and base straps
        span("Metal3", first - 0.925, 2.45, last + 0.925, 4.6)
        span("Metal4", first - 0.925, 2.45, last + 0.925, 4.6)
        span("Metal5", first - 0.975, 5.6, last + 0.975, 7.4)

    # base feed from CS's plate to both rows' straps
    block.box("Metal5", -24.5, -7.4, first - 0.9, 7.4)
    block.label("b", "Metal5", -21.0, 0.0)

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

    # emitter bars, from the upper row down to RE's plate
    # They are widened between the rows so that the upper row sees almost no extra drop.
    # RE's plate and the bars' feet stop 0.24 um below the lower row's base pads, the
    # space beside a line wider than 0.39 um (M2.e, M3.e).
    for x in (-2.9, 2.9):
        block.box("Metal3", x - 1.25, -6.83, x + 1.25, 2.45)
        block.box("Metal4", x - 1.25, -2.45, x + 1.25, 2.45)

    # RE below the array
    # Its heads carry Q2's whole current, so RE is 6 um wide and each head has a
    # plate of about a hundred cuts a level.
    block.place("rsil", -3.0, -18.72, w="6u", l="9.15u")
    plates(block, -4.15, -9.5, 4.15, -6.83, "Metal1", "Metal3")
    block.label("ei", "Metal3", 0.0, -8.0)
    plates(block, -3.0, -21.4, 3.0, -18.79, "Metal1", "Metal2")

    # e to its pin and to RD
    block.box("Metal2", -1.5, bottom, 1.5, -21.4)
    block.box("Metal2", 3.0, -21.4, 22.4, -20.5)
    block.box("Metal2", 21.8, -23.4, 22.4, -20.5)

    # RD along the bottom edge
    block.place("rsil", 21.9, -23.6, 90, w="2u", l="55u")
    cuts(block, "Via1", 22.1, -22.6, 1, 4)
    _ce_stack(block, -33.3, -22.6, "Metal5", 1, 4, 0.42, 1.6)

    # R2 at the end of the collector plate, lp at its far head
    block.place("rppd", 26.895, -3.0, 90, w="6u", l="2.565u")
    block.box("Metal2", last + 0.9, -1.7, 20.8, 1.7)
    plates(block, 20.8, -2.98, 24.2, 2.98, "Metal1", "Metal2")
    plates(block, 27.025, -2.98, 30.4, 2.98, "Metal1", "Metal2")
    block.box("Metal2", 30.4, 1.5, right, 2.98)

    # CS at the input edge
    block.place("cmim", -33.4, -4.5, w="9u", l="9u")
    block.box("TopMetal1", left, -1.5, -31.3, 1.5)
    block.box("Metal5", left, 5.1, -30.0, 10.9)

    # CP above CS
    # Its top plate drops to the base tab outside both MIM areas, because a TopVia1
    # over a MIM would short the plates.
    block.place("cmim", -28.4, 6.2, w="3u", l="3u")
    block.box("TopMetal1", -33.7, 6.44, -28.16, 8.96)
    block.box("TopMetal1", -33.7, 6.44, -30.76, 10.43)
    for x in (-33.07, -32.23, -31.39):
        cuts(block, "TopVia1", x, 8.54, 1, 4, 0.42, 0.42)

    # RB along the top edge
    block.place("rppd", -0.9, 10.2, 90, w="0.5u", l="32u", b=0)
    _ce_stack(block, -33.18, 10.45, "Metal5", 1, 1, 0.42, 0.42)
    _ce_stack(block, -0.62, 10.45, "Metal3", 1, 1, 0.42, 0.42)

    # CD below CS
    block.place("cmim", -33.4, -14.4, w="8u", l="8u")
    block.box("TopMetal1", -33.18, bottom, -30.9, -14.0)
    block.box("Metal5", left, bottom, -31.0, -21.3)
    for x in (-32.55, -31.71):
        cuts(block, "TopVia1", x, -22.67, 1, 2, 0.42, 0.42)

    # vss bus beside the caps
    block.place("ptap1", -22.6, -15.0, w="1u", l="24.6u")
    block.box("Metal1", -22.6, -15.0, -21.6, 9.6)
    for y in (-2.5, 2.5):
        block.box("Metal1", -22.6, y - 0.5, -20.05, y + 0.5)
    block.box("Metal5", -24.8, 7.65, -21.6, 9.2)
    block.box("Metal5", -24.8, -12.0, -21.6, -9.0)
    for y in (8.45, -10.5):
        _ce_stack(block, -22.1, y, "Metal5", 2, 2, 1.0, 1.0)

    # ports
    # Magic's resistance extraction puts every npn13G2 terminal of a net at the net's
    # one label, so out's pin sits on the collector plate and not at the edge.
    block.pin("in", "TopMetal1", left, -1.5, -31.3, 1.5)
    block.pin("out", "Metal2", 0.0, 0.6, 0.8, 0.9)
    block.pin("lp", "Metal2", right - 0.6, 1.5, right, 2.98)
    block.pin("e", "Metal2", -1.5, bottom, 1.5, bottom + 0.8)
    block.pin("vb", "Metal3", -1.12, 10.0, -0.12, top)
    block.pin("vss", "Metal5", left, -12.0, left + 1.0, -9.0)
    return block



write(draw(), globals())
