# ef_buffer: Q3 as two Nx=6 devices over the sink RK, CC and CQ beside them
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from common import *  # noqa: E402,F401,F403


def draw():
    block = Block("ef_buffer")
    left, right, bottom, top = 0.0, 135.0, 0.0, 51.0

    # Q3, two Nx=6 devices sharing one substrate ring
    yq = 11.5
    devices = [106.25, 121.3]
    for x in devices:
        block.place("npn13G2", x, yq, Nx=6)
    ptap_ring(block, devices[0] - 3.35, yq - 3.33, devices[-1] + 12.6, yq + 3.78)
    first, last = devices[0] - 0.925, devices[-1] + 10.175

    for x in devices:
        # emitters up to the Metal3 bar
        fill(block, "Via2", x - 0.925, yq - 0.785, x + 10.175, yq + 0.77, inset=0.05)

        # collectors up from the whole bar
        fill(block, "Via1", x - 0.925, yq + 1.05, x + 10.175, yq + 1.43, inset=0.05)

        # bases through a Metal1 apron below the bar
        block.box("Metal1", x - 0.975, yq - 2.3, x + 10.225, yq - 1.02)
        fill(block, "Via1", x - 0.975, yq - 2.3, x + 10.225, yq - 1.5)

    # collector plate, under RC's lower head, 0.24 um above the units' emitter Metal2 (M2.e)
    block.box("Metal2", first, yq + 1.01, last, yq + 7.43)
    block.label("cq3", "Metal2", 118.3, yq + 2.5)

    # emitter bar and its drop to RK
    block.box("Metal3", first, yq - 4.9, 134.06, yq + 0.77)
    block.box("Metal3", 130.6, 1.2, 134.06, yq)

    # base strap from RS, over the ring and clear of the vss strip
    block.box("Metal2", 95.6, yq - 4.5, 101.8, yq - 1.5)
    block.box("Metal2", 101.8, yq - 2.99, 103.81, yq - 1.5)
    block.box("Metal2", 103.81, yq - 4.5, devices[-1] + 10.225, yq - 1.5)
    block.label("b", "Metal2", first - 0.325, yq - 1.9)

    # RK along the bottom edge, out at its right head
    block.place("rsil", 130.56, 1.2, 90, w="5u", l="126.56u")
    plates(block, 130.63, 1.22, 134.06, 6.18, "Metal1", "Metal3")
    plates(block, 0.5, 1.22, 3.93, 6.18, "Metal1", "Metal2")

    # RC above Q3, vdd at its upper head
    block.place("rsil", 115.9, 19.0, w="5u", l="22.44u")
    plates(block, 115.92, 16.2, 120.88, 18.93, "Metal1", "Metal2")
    plates(block, 115.92, 41.51, 120.88, 44.0, "Metal1", "Metal2")
    block.box("Metal2", 115.9, 41.51, 120.9, top)

    # CQ on the left, its top plate fed along the top edge
    block.place("cmim", 1.2, 8.4, w="40u", l="40u")
    block.via(107.0, 16.3, "Metal2", "TopMetal1", 3, 3)
    block.box("TopMetal1", 105.3, 14.5, 108.7, 49.5)
    block.box("TopMetal1", 20.0, 47.0, 108.7, 49.5)

    # CC beside Q3, in from the bottom edge over RK
    block.place("cmim", 57.0, 8.4, w="36u", l="36u")
    block.box("TopMetal1", 60.0, bottom, 63.0, 10.0)

    # RS into the base strap, its upper head on bi
    block.place("rsil", 97.0, 10.2, w="2u", l="2u")
    plates(block, 95.6, yq - 4.5, 101.8, 10.13, "Metal1", "Metal2")
    plates(block, 94.0, 12.27, 99.6, 18.0, "Metal1", "Metal5")
    block.box("Metal5", 93.0, 12.27, 99.6, 14.8)

    # RB from bi up to vb
    block.place("rppd", 100.0, 13.9, w="0.5u", l="3.5u")
    block.box("Metal1", 99.6, 13.47, 100.48, 13.77)
    cut(block, "Via1", 100.25, 17.68, pads=(False, False))
    block.box("Metal2", 99.9, 17.4, 100.6, top)

    # vss: RK's lower head, CQ's bottom plate and the ring
    block.box("Metal2", left, bottom, 103.6, 0.9)
    block.box("Metal2", left, bottom, 3.93, 7.6)
    block.box("Metal5", 0.6, 6.4, 3.9, 7.8)
    plates(block, 0.6, 6.4, 3.9, 7.6, "Metal2", "Metal5")
    # the ring's vss drop, 0.24 um from the base strap on both sides (M2.e)
    block.box("Metal2", 102.3, bottom, 103.57, 8.27)
    cuts(block, "Via1", 102.95, yq - 3.53, 2, 1)

    # ports
    block.pin("in", "TopMetal1", 60.0, bottom, 63.0, bottom + 1.64)
    block.pin("out", "Metal3", 132.0, 1.5, right, 6.0)
    block.pin("vb", "Metal2", 99.9, top - 0.7, 100.6, top)
    block.pin("vdd", "Metal2", 115.9, top - 1.0, 120.9, top)
    block.pin("vss", "Metal2", left, bottom, left + 1.0, 0.9)
    return block



write(draw(), globals())
