# ptat_bias: delta-VBE core and slave, replicas, mirrors, limiter reference and rail clamp
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from common import *  # noqa: E402,F401,F403


NPN_PITCH_X = 5.8
NPN_PITCH_Y = 6.21

# Via1 columns at RE1's and RE2's near heads: the trim of each replica's emitter wiring
RE1_HEAD_COLUMNS = 3
RE2_HEAD_COLUMNS = 3


def via_fill(block, via, x1, y1, x2, y2):
    """Fills a box with cuts of one level, at the array spacing once both sides take more than three."""
    size, space, edge = (0.42, 0.42, 0.1) if via == "TopVia1" else (0.19, 0.22, 0.05)

    def count(span, gap):
        return int((span - 2 * edge - size) / (size + gap) + 1e-6) + 1

    columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    if via != "TopVia1" and columns > 3 and rows > 3:
        space = 0.29
        columns, rows = count(x2 - x1, space), count(y2 - y1, space)
    cuts(block, via, (x1 + x2) / 2, (y1 + y2) / 2, columns, rows, 0.42 if via == "TopVia1" else 0.19, space)
    return columns * rows


def tower(block, x1, y1, x2, y2, bottom="Metal1", top="TopMetal1"):
    """A box of metal on every level from bottom to top, filled with cuts between them."""
    vias = dict(VIA_ABOVE, Metal5="TopVia1")
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        if metal == "TopMetal1":
            block.box(metal, x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
        else:
            block.box(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        via_fill(block, vias[metal], x1, y1, x2, y2)


def res_across(block, kind, x, y, w, l):
    """A resistor lying along x, body from (x, y) to (x + l, y + w); returns its heads' Metal1 x spans."""
    block.place(kind, x + l, y, rotation=90, w=f"{w}u", l=f"{l}u", b=0)
    near, far = (0.07, 0.33) if kind == "rsil" else (0.13, 0.43)
    return (x - far, x - near), (x + l + near, x + l + far)


def head_vias(block, x1, x2, y1, y2, columns):
    """Metal1 and Metal2 over a resistor head widened to x1..x2, with Via1 columns from x1 on."""
    block.box("Metal1", x1, y1, x2, y2)
    block.box("Metal2", x1, y1, x2, y2)
    rows = int((y2 - y1 - 0.1 - 0.19) / 0.41 + 1e-6) + 1
    cuts(block, "Via1", x1 + 0.05 + 0.095 + (columns - 1) * 0.205, (y1 + y2) / 2, columns, rows)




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


def _npn_array(block, x0, y0, rows, bus_side="top", straps=None, reach=None):
    """Single-emitter npn13G2 units on a shared-ring grid, rows bottom up, each unit (c, b, e).

    Each column has Metal3 tracks for the nets of its units, ending on Metal4 buses above or below,
    except emitters listed in straps, which leave on a Metal2 strap down to the given y.  Buses
    also span the x positions listed in reach.
    """
    straps = straps or {}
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
                if terminal == "e" and net in straps:
                    block.box("Metal2", xc + 0.9, yc - 0.785, xc + 3.59, yc + 0.77)
                    block.box("Metal2", xc + 2.21, straps[net], xc + 3.59, yc + 0.77)
                    continue
                if net not in used[terminal]:
                    used[terminal].append(net)
                x = xc + slots[terminal][used[terminal].index(net)]
                y = yc + offsets[terminal]
                cut(block, "Via2", x, y, pads=(False, True))
                low, high = tracks.get((x, net), (y, y))
                tracks[(x, net)] = (min(low, y), max(high, y))

            # collector and base onto Metal2
            cut(block, "Via1", xc, yc + 1.13, pads=(False, False))
            cut(block, "Via1", xc, yc - 1.15, pads=(False, False))
            block.box("Metal2", xc - 2.0, yc + 1.01, xc + 2.0, yc + 1.25)
            left = xc - 1.45
            right = xc + 1.45
            if i + 1 < columns and row[i + 1][1] == row[i][1] and row[i][2] not in straps:
                right = xc + NPN_PITCH_X - 1.45
            block.box("Metal2", left, yc - 1.26, right, yc - 1.04)

    # buses on Metal4
    spans = {}
    for (x, net) in tracks:
        a, b = spans.get(net, (x, x))
        spans[net] = (min(a, x), max(b, x))
    for net, points in (reach or {}).items():
        spans[net] = (min(spans[net][0], *points), max(spans[net][1], *points))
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
        line(block, "Metal4", x1 - 0.3, y, x2 + 0.3, y, 0.6)
        buses[net] = (y, x1 - 0.3, x2 + 0.3)
    for (x, net), (low, high) in tracks.items():
        y = buses[net][0]
        line(block, "Metal3", x, min(low, y) - 0.1, x, max(high, y) + 0.1, 0.3)
        cut(block, "Via3", x, y, pads=(False, False))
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
            cut(block, "Via1", gx, gate_y[gate])

        # source and drain strips
        for strip in range(ng + 1):
            sx = x0 + 0.15 + strip * pitch
            net = source if strip % 2 == 0 else drain
            if net == tie:
                block.box("Metal1", sx - 0.08, tap_y, sx + 0.08, y + 0.2)
            else:
                block.box("Metal1", sx - 0.08, y + w / ng - 0.2, sx + 0.08, up_y[net])
                cut(block, "Via1", sx, up_y[net])

    for net_y in list(gate_y.values()) + list(up_y.values()):
        line(block, "Metal2", x - 0.5, net_y, right + 0.5, net_y, 0.3)

    # tap row and wells
    block.box("Activ", x - 0.5, tap_y - 0.4, right + 0.5, tap_y + 0.4)
    if kind == "pmosHV":
        block.box("NWell", x - 0.9, tap_y - 0.7, right + 0.9, top + 0.7)
        block.box("pSD", x - 0.4, y - 0.4, right + 0.4, top + 0.4)
    else:
        block.box("pSD", x - 0.7, tap_y - 0.6, right + 0.7, tap_y + 0.6)
    line(block, "Metal1", x - 0.3, tap_y, right + 0.3, tap_y, 0.5)
    for k in range(int((right - x + 0.4) / 0.5)):
        block.box("Cont", x - 0.13 + 0.5 * k, tap_y - 0.08, x + 0.03 + 0.5 * k, tap_y + 0.08)
    raw(block, (44, 0), x - 0.62, y - 0.8, right + 0.62, top + 0.62)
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
                cut(block, "Via2", xc + 1.85 * k + 0.925, y0 + NPN_PITCH_Y * j, pads=(False, False))
        # The bars stand 0.22 um off the emitters' 0.7 um Metal1 (M1.e), on the strips' ends.
        for bar in (xc - 0.745, xc + last + 0.745):
            block.box("Metal1", bar - 0.175, y0 - 1.26, bar + 0.175, top + 2.4)
            stack(block, bar, top + 2.2, "Metal1", "Metal3")
            points[base_net].append((bar, top + 2.2))
        for k in range(nx - 1):
            x = xc + 1.85 * k + 0.925
            block.box("Metal3", x - 0.3, y0 - 0.3, x + 0.3, top + 0.3)
            points[emitter_net].append((x, top))
    outline = (x0 - 3.35, y0 - 3.33, x0 + pitch_x * (columns - 1) + last + 3.35, top + 3.78)
    return points, outline



def _feed_pmos(block, x, y, w, l, fingers):
    """The rail feed's wide pmosHV: gate strap above the fingers, ntap row below.

    Sources run down to the tap row on widened Metal1, drains go up through Via1 columns into a
    Metal2 plate over the device.  Returns the right edge, the tap row's y and the gate strap's y.
    """
    block.place("pmosHV", x, y, w=f"{w}u", l=f"{l}u", ng=fingers)
    pitch = l + 0.38
    height = w / fingers
    right = x + fingers * pitch + 0.30
    top = y + height
    tap_y = y - 2.4
    gates = (x + 0.34, x + 0.34 + (fingers - 1) * pitch + l)

    # gate strap
    block.box("GatPoly", gates[0], top + 0.18, gates[1], top + 0.75)
    for finger in range(fingers):
        gx = x + 0.34 + finger * pitch + l / 2
        block.box("Cont", gx - 0.08, top + 0.385, gx + 0.08, top + 0.545)
    block.box("Metal1", x - 2.0, top + 0.335, gates[1], top + 0.595)

    # source and drain strips
    for strip in range(fingers + 1):
        sx = x + 0.15 + strip * pitch
        if strip % 2 == 0:
            block.box("Metal1", sx - 0.145, tap_y, sx + 0.145, top)
        else:
            block.box("Metal1", sx - 0.145, y, sx + 0.145, top)
            cuts(block, "Via1", sx, y + height / 2, 1, int((height - 0.39) / 0.41) + 1)

    # tap row and wells
    block.box("Activ", x - 0.5, tap_y - 0.4, right + 0.5, tap_y + 0.4)
    block.box("NWell", x - 0.9, tap_y - 0.7, right + 0.9, top + 0.9)
    block.box("pSD", x - 0.4, y - 0.4, right + 0.4, top + 0.4)
    for k in range(int((right - x + 0.4) / 0.5)):
        block.box("Cont", x - 0.13 + 0.5 * k, tap_y - 0.08, x + 0.03 + 0.5 * k, tap_y + 0.08)
    raw(block, (44, 0), x - 0.62, y - 0.8, right + 0.62, top + 1.0)
    return right, tap_y, top + 0.465



def draw():
    block = Block("ptat_bias")
    spine_nets = ["pgate", "sgate", "core_base", "vb1", "vb2", "vb3", "lim", "rail", "start_sense",
                  "pd_buf", "pdb_buf", "pdb_weak", "pd", "vb2_off"]
    spine = {"vss": -7.0, "vdd": -10.0}
    spine.update({net: -12.5 - 1.2 * k for k, net in enumerate(spine_nets)})
    left_edge = min(spine.values()) - 1.5
    reach = {net: [] for net in spine}

    def to_spine(net, y, x, layer):
        via = {"Metal2": "Via2", "Metal4": "Via3"}[layer]
        reach[net].append(y)
        line(block, layer, spine[net], y, x, y, 0.3 if layer == "Metal2" else 0.6)
        cut(block, via, spine[net], y)

    def tie(net, y, x):
        reach[net].append(y)
        line(block, "Metal1", spine[net], y, x, y, 0.5)
        stack(block, spine[net], y, "Metal1", "Metal3")

    def rise(x, y1, y2):
        line(block, "Metal3", x, y1, x, y2, 0.3)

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
            line(block, "Metal2", x, y, row["x1"], y, 0.3)
            stack(block, x, y, "Metal2", "Metal4")
            reach[net].append(y)
            line(block, "Metal4", spine[net], y, x, y, 0.4)
            cut(block, "Via3", spine[net], y)
        line(block, "Metal1", x, row["tap"], row["x1"], row["tap"], 0.5)
        stack(block, x, row["tap"], "Metal1", "Metal4")
        reach[supply].append(row["tap"])
        line(block, "Metal4", spine[supply], row["tap"], x, row["tap"], 0.4)
        cut(block, "Via3", spine[supply], row["tap"])

    # limiter reference at the bottom, next to its lim port
    low = -26.0
    qm_points, qm_outline = _npn_block(block, 0, low, 4, 4, 10, "lim", "rail")
    ring = ptap_ring(block, *qm_outline)
    tie("vss", low, ring[0] + 0.4)
    rail_y = ring[3] + 1.5
    lim_y = ring[3] + 2.7
    for net, bus_y in (("rail", rail_y), ("lim", lim_y)):
        for x, y in qm_points[net]:
            rise(x, y, bus_y)
            cut(block, "Via3", x, bus_y, pads=(False, False))
        to_spine(net, bus_y, max(x for x, _ in qm_points[net]) + 0.3, "Metal4")

    # rail clamp
    qc_points, qc_outline = _npn_block(block, 104, low, 1, 1, 4, "clamp", "vss")
    qc_ring = ptap_ring(block, *qc_outline)
    line(block, "Metal1", ring[2] - 0.4, low, qc_ring[0] + 0.4, low, 0.5)
    for x, y in qc_points["vss"]:
        rise(x, y, rail_y - 1.2)
    line(block, "Metal4", qc_ring[0] + 0.4, rail_y - 1.2, qc_points["vss"][-1][0] + 0.3, rail_y - 1.2, 0.6)
    for x, y in qc_points["vss"]:
        cut(block, "Via3", x, rail_y - 1.2, pads=(False, False))
    stack(block, qc_ring[0] + 0.4, rail_y - 1.2, "Metal1", "Metal4")
    block.box("Metal1", qc_ring[0] + 0.15, low, qc_ring[0] + 0.65, rail_y - 1.2)

    # RL beside the clamp
    rl_clamp, rl_rail = res(block, "rsil", 118, low - 6, 2, 17)
    for x, y in qc_points["clamp"]:
        rise(x, y, lim_y + 1.2)
        cut(block, "Via3", x, lim_y + 1.2, pads=(False, False))
    block.label("clamp", "Metal4", qc_points["clamp"][0][0], lim_y + 1.2)
    line(block, "Metal4", qc_points["clamp"][0][0] - 0.3, lim_y + 1.2, rl_clamp[0] + 2.5, lim_y + 1.2, 0.6)
    line(block, "Metal2", rl_clamp[0], rl_clamp[1], rl_clamp[0] + 2.5, rl_clamp[1], 0.4)
    stack(block, rl_clamp[0] + 2.5, rl_clamp[1], "Metal2", "Metal3")
    rise(rl_clamp[0] + 2.5, rl_clamp[1], lim_y + 1.2)
    cut(block, "Via3", rl_clamp[0] + 2.5, lim_y + 1.2, pads=(False, False))
    line(block, "Metal4", qm_points["rail"][-1][0], rail_y, rl_rail[0], rail_y, 0.6)
    stack(block, rl_rail[0], rl_rail[1], "Metal2", "Metal3")
    rise(rl_rail[0], rl_rail[1], rail_y)
    cut(block, "Via3", rl_rail[0], rail_y, pads=(False, False))

    # power-down and start-up nmos, beside the replica resistors
    nmos = [(1, 0.5, 1, "pd", "pdb_weak", "vss"), (1, 0.5, 1, "pdb_weak", "pd_buf", "vss"),
            (1, 0.5, 1, "pd_buf", "pdb_buf", "vss"), (10, 0.5, 1, "pd_buf", "vb1", "vss"),
            (1, 0.5, 1, "pd_buf", "vb2_off", "vss"), (1, 0.5, 1, "pd_buf", "vb3", "vss"),
            (1, 0.5, 1, "pd_buf", "core_base", "vss"), (0.5, 20, 1, "vdd", "start_sense", "vss")]
    mos_buses(_mos_row(block, 92, 15, nmos, "nmosHV", "vss"), "vss", lifted=True)

    # replica base resistors, each under the gaps that lead to its buses
    base = 6
    off_y, vb2_y, vb3_y = base - 2.7, base - 3.9, base - 5.1
    rises = []
    rb1 = res(block, "rppd", 10, base, 0.5, 15.46)

    # Bent rppd lengths split the difference between Magic's centre-line length, which LVS
    # compares, and the model's shorter bends, so that both stay within 1% of the schematic.
    rs2 = res(block, "rppd", 63.6, base, 0.5, 24.285, 3)
    rb2 = res(block, "rppd", 67.6, base, 0.5, 36.54, 5)
    rb3 = res(block, "rppd", 55.4, base, 0.5, 23.015, 1)
    for (x, y), gap_x, net in ((rb1[1], 8.7, "vb1"), (rb1[0], 14.5, "rep1_b"), (rs2[1], 66.7, "vb2"),
                               (rb2[0], 66.7, "vb2"), (rb2[1], 72.5, "rep2_b"), (rb3[0], 55.1, "vb3"),
                               (rb3[1], 60.9, "rep3_b")):
        line(block, "Metal2", x, y, gap_x, y, 0.4)
        stack(block, gap_x, y, "Metal2", "Metal3")
        rises.append((gap_x, y, net))
    stack(block, rs2[0][0], rs2[0][1], "Metal2", "Metal3")
    rise(rs2[0][0], rs2[0][1], off_y)
    cut(block, "Via3", rs2[0][0], off_y, pads=(False, False))
    to_spine("vb2_off", off_y, rs2[0][0] + 0.3, "Metal4")
    for gap_x, low_y, net, net_y in ((66.7, rs2[1][1], "vb2", vb2_y), (55.1, rb3[0][1], "vb3", vb3_y)):
        rise(gap_x, low_y, net_y)
        cut(block, "Via3", gap_x, net_y, pads=(False, False))
        to_spine(net, net_y, gap_x + 0.3, "Metal4")

    # Replica emitter resistors lie under their replicas, wide for their heads' contacts.
    # rsil's model gives each head rzspec / w, so their lengths keep the 2 um devices' values.
    # Each replica's emitters come down on Metal2 to its resistor's near head.
    re1_y, re2_y, re3_y = 58, 52, 46.5
    re1_near, re1_far = res_across(block, "rsil", 1.9, re1_y, 10, 77.87)
    re2_far, re2_near = res_across(block, "rsil", 20.73, re2_y, 3, 53.87)
    re3_far, re3_near = res_across(block, "rppd", 48.6, re3_y, 2, 13.66)
    head_vias(block, re1_near[0] - 1.3, re1_near[1], re1_y + 0.02, re1_y + 9.98, RE1_HEAD_COLUMNS)
    head_vias(block, re2_near[0], re2_near[1] + 1.3, re2_y + 0.02, re2_y + 2.98, RE2_HEAD_COLUMNS)
    head_vias(block, re3_near[0], re3_near[1] + 1.3, re3_y + 0.02, re3_y + 1.98, 3)
    block.box("Metal2", re1_near[0] - 1.3, re1_y + 0.02, 50.0, 72.6)
    block.box("Metal2", 66.3, 68.4, 79.0, 72.6)
    block.box("Metal2", 66.3, re2_y + 0.02, 74.9, 72.6)
    block.box("Metal2", 60.21, re3_y + 0.02, re3_near[1] + 1.3, re3_y + 1.98)

    # far heads up to the vss main
    tower(block, re1_far[0], re1_y + 0.02, re1_far[0] + 4.2, re1_y + 9.98)
    tower(block, 15.0, re2_y + 0.02, re2_far[1], re2_y + 2.98)
    tower(block, 44.3, re3_y + 0.02, re3_far[1], re3_y + 1.98)
    vss_main = (re1_far[0] - 0.4, re1_far[0] + 11.6)
    block.box("TopMetal1", vss_main[0], -34.0, vss_main[1], 114.0)
    block.box("TopMetal1", 14.6, 44.5, vss_main[1], 56.3)

    # replicas at their stages' unit size, Q1's right under the core
    d, r1, r2, r3 = (("vss",) * 3, ("vb1", "rep1_b", "rep1_e"), ("vb2", "rep2_b", "rep2_e"),
                     ("vb3", "rep3_b", "rep3_e"))
    buses, outline = _npn_array(block, 0, 81, [[d] + [r1] * 8 + [d, r3, d, r2, r2, d]], "bottom",
                                straps={"rep1_e": 72.5, "rep2_e": 72.5, "rep3_e": re3_y + 0.02},
                                reach={"vb1": [8.7], "rep1_b": [14.5], "vb2": [66.7], "rep2_b": [72.5],
                                       "vb3": [55.1], "rep3_b": [60.9]})
    ring = ptap_ring(block, *outline)
    tie("vss", outline[1] + 3, ring[0] + 0.4)
    for x, y, net in rises:
        rise(x, y, buses[net][0])
        cut(block, "Via3", x, buses[net][0], pads=(False, False))
    for net in ("vss", "vb1"):
        to_spine(net, buses[net][0], buses[net][1], "Metal4")
    for net, x in (("rep1_b", 25.0), ("rep2_b", 71.3), ("rep3_b", 58.8)):
        block.label(net, "Metal4", x, buses[net][0])
    for net, x, y in (("rep1_e", 4.0, 65.0), ("rep2_e", 73.3, 53.5), ("rep3_e", 61.0, 47.5)):
        block.label(net, "Metal2", x, y)

    # Each bias output's pin sits where its replica's base resistor taps the net, because
    # Magic's resistance extraction hangs the replica's collectors on the pin.
    block.pin("vb1", "Metal4", 8.2, buses["vb1"][0] - 0.3, 9.2, buses["vb1"][0] + 0.3)
    for net, x, y in (("vb2", 66.7, rs2[1][1]), ("vb3", 55.1, rb3[0][1])):
        block.pin(net, "Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # delta-VBE core and slave in one common-centroid array, QA in the middle column.
    # Dummy columns close both ends, and every device has half its units in the outer rows.
    core = [["D"] + ["B" if (i + j) % 2 else "S" for i in range(8)] + ["A"]
            + ["B" if (i + j) % 2 else "S" for i in range(8)][::-1] + ["D"] for j in range(4)]
    kinds = {"D": ("vss", "vss", "vss"), "A": ("core_base", "core_base", "vss"),
             "B": ("pgate", "core_base", "core_emit"), "S": ("sgate", "core_base", "slave_emit")}
    buses, outline = _npn_array(block, 0, 91, [[kinds[k] for k in row] for row in core])
    ring = ptap_ring(block, *outline)
    tie("vss", outline[1] + 3, ring[0] + 0.4)
    for net in ("vss", "sgate", "core_base", "pgate"):
        to_spine(net, buses[net][0], buses[net][1], "Metal4")

    # Metal5 plates over the core's emitter and vss buses, with a Via4 at every pitch
    emit_y = buses["core_emit"][0]
    for net, low, high, right in (("core_emit", 119.45, 122.6, 111.0), ("slave_emit", 116.1, 118.9, 104.4),
                                  ("vss", 114.4, 115.4, 139.2)):
        y, x1, x2 = buses[net]
        block.box("Metal5", x1, low, right, high)
        cuts(block, "Via4", (x1 + x2) / 2, y, int((x2 - x1 - 0.3) / 0.41) + 1, 1)
    block.box("Metal5", 79.84, 104.0, 91.04, 115.4)

    # labels on the core's buses, the emitters' where their plates leave for the resistors
    for net in ("sgate", "core_base", "pgate"):
        block.label(net, "Metal4", 52.5, buses[net][0])
    block.label("core_emit", "Metal5", 109.5, 121.0)
    block.label("slave_emit", "Metal5", 98.3, 117.25)

    # vss plate up to the TopMetal1 main, so that QA's emitters and the ends of R_ptat and RS meet on it
    via_fill(block, "TopVia1", 79.84, 104.4, 91.04, 113.6)

    # R_ptat segments side by side, heads joined on Metal1
    rpp1 = res(block, "rppd", 114, 97, 2, 3.455)
    rpp0 = res(block, "rppd", 117, 97, 2, 3.455)
    rph1 = res(block, "rhigh", 120, 97, 4, 3.165)
    rph0 = res(block, "rhigh", 125, 97, 4, 3.165)
    block.box("Metal1", 114.02, 95.4, 118.98, 96.87)
    block.box("Metal1", 117.02, 100.38, 123.98, 102.6)
    block.box("Metal1", 120.02, 95.4, 128.98, 96.85)

    # core_emit down from its plate to R_ptat's first head
    block.box("Metal1", 114.02, 100.655, 115.98, 104.2)
    block.box("Metal2", 114.02, 100.625, 115.98, 104.2)
    tower(block, 114.02, 101.16, 115.98, 104.2, "Metal1", "Metal4")
    block.box("Metal4", 108.0, 101.16, 116.0, 104.2)
    block.box("Metal4", 108.0, 101.1, 111.0, 122.6)
    line(block, "Metal4", buses["core_emit"][2], emit_y, 111.0, emit_y, 0.6)
    via_fill(block, "Via4", 108.0, 119.45, 111.0, 122.6)

    # R_ptat's far head up to the vss plate
    block.box("Metal1", 125.02, 100.38, 128.98, 104.2)
    tower(block, 125.02, 101.0, 128.98, 104.2, "Metal1", "Metal5")
    block.box("Metal5", 125.02, 101.0, 128.98, 115.4)

    # slave emitter resistor up the right edge, fed on TopMetal1, its far head on Metal5 to the vss plate
    rs = res(block, "rsil", 136, 50, 0.5, 138)
    via_fill(block, "TopVia1", 92.6, 116.5, 104.0, 118.0)
    block.box("TopMetal1", 92.2, 116.2, 139.5, 118.3)
    block.box("TopMetal1", 137.5, 46.9, 139.5, 118.3)
    for head_y, low, high, top in ((rs[0][1], 47.3, 50.3, "TopMetal1"), (rs[1][1], 186.6, 189.4, "Metal5")):
        block.box("Metal1", 136.02, head_y - 0.13, 136.7, head_y + 0.13)
        block.box("Metal1", 136.6, low, 139.1, high)
        tower(block, 137.3, low, 139.1, high, "Metal1", top)
    block.box("Metal5", 137.0, 114.4, 139.2, 189.4)

    # power-down switches, start-up and rail feed, beside the pgate mirrors
    misc = [(0.5, 2.5, 1, "vss", "pdb_weak", "vdd"), (2, 0.5, 1, "pdb_weak", "pd_buf", "vdd"),
            (0.5, 2, 1, "pd_buf", "pdb_buf", "vdd"), (4, 0.5, 1, "pdb_buf", "pgate", "vdd"),
            (4, 0.5, 1, "pdb_buf", "sgate", "vdd"), (2, 0.5, 1, "start_sense", "start_inj", "vdd"),
            (2, 0.5, 1, "pd_buf", "core_base", "start_inj")]
    mos_buses(_mos_row(block, 60, 129, misc, "pmosHV", "vdd"), "vdd", lifted=True)

    # rail feed: MF's drain plate over RF's upper head, RF's lower head up to the rail pin
    mf_x, mf_y = 100, 129
    mf_right, mf_tap, mf_gate = _feed_pmos(block, mf_x, mf_y, 100, 0.5, 10)
    stack(block, mf_x - 1.7, mf_gate, "Metal1", "Metal4")
    reach["pd_buf"].append(mf_gate)
    line(block, "Metal4", spine["pd_buf"], mf_gate, mf_x - 1.7, mf_gate, 0.4)
    cut(block, "Via3", spine["pd_buf"], mf_gate)
    rf_x = mf_right + 2.9
    rf_y = mf_y - 0.5
    block.place("rppd", rf_x, rf_y, w="4u", l="10.75u", b=0)
    rf_low, rf_high = rf_y - 0.13, rf_y + 10.75 + 0.13
    block.box("Metal2", mf_x + 0.5, mf_y, rf_x + 3.98, mf_y + 14)
    block.box("Metal1", rf_x + 0.02, rf_high, rf_x + 3.98, mf_y + 14)
    via_fill(block, "Via1", rf_x + 0.02, rf_high, rf_x + 3.98, mf_y + 14)
    tower(block, rf_x + 0.02, mf_y - 8, rf_x + 8.0, rf_low)
    rail_pin_x = 139.5
    block.box("TopMetal1", rf_x - 0.4, mf_y - 8.4, rail_pin_x, rf_low + 0.4)
    block.pin("rail", "TopMetal1", rail_pin_x - 1, mf_y - 8.4, rail_pin_x, rf_low + 0.4)

    # rail to the limiter reference and the clamp, over the mirrors
    rail_link_y = 145
    block.box("Metal4", rf_x + 1.0, mf_y - 8, rf_x + 3.0, rail_link_y + 0.3)
    line(block, "Metal4", spine["rail"], rail_link_y, rf_x + 2.0, rail_link_y, 0.6)
    block.box("Metal4", spine["rail"] - 0.45, rail_link_y - 0.45, spine["rail"] + 0.45, rail_link_y + 0.45)
    block.box("Metal3", spine["rail"] - 0.45, rail_link_y - 0.45, spine["rail"] + 0.45, rail_link_y + 0.45)
    cuts(block, "Via3", spine["rail"], rail_link_y, 1, 2)
    reach["rail"].append(rail_link_y)

    # MF's sources: tap row up to the vdd main
    block.box("Metal1", mf_x - 0.3, mf_tap - 2.8, mf_right + 0.3, mf_tap + 0.25)
    tower(block, mf_x - 0.3, mf_tap - 2.8, mf_right + 0.3, mf_tap + 0.2)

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
    stack(block, 41, 159.5, "Metal4", "Metal5")
    to_spine("vss", 159.5, 41, "Metal4")

    # vdd main: over MF's sources, across the sgate rows' taps and the top edge to the spine
    vdd_main = (97.0, 109.8)
    top_edge = 190.0
    block.box("TopMetal1", vdd_main[0], mf_tap - 3.2, vdd_main[1], top_edge)
    for tap_y, low_edge, high_edge in ((149.6, 148.3, 150.3), (167.6, 166.9, 168.3)):
        block.box("Metal1", 42, low_edge, 92, high_edge)
        tower(block, 42, low_edge, 92, high_edge)
        block.box("TopMetal1", 41.6, min(low_edge - 0.4, tap_y - 1.0), vdd_main[1], max(high_edge + 0.4, tap_y + 1.0))
    block.box("TopMetal1", spine["vdd"] - 1.6, top_edge - 4.0, vdd_main[1], top_edge)
    tower(block, spine["vdd"] - 1.2, top_edge - 4.5, spine["vdd"] + 1.2, top_edge - 2.1, "Metal3")
    reach["vdd"].append(top_edge - 2.1)
    block.pin("vdd", "TopMetal1", vdd_main[0], top_edge - 1, vdd_main[1], top_edge)

    # vss main to the bottom edge, with the spine's foot
    bottom = -34.0
    block.box("TopMetal1", spine["vss"] - 1.4, bottom, vss_main[1], bottom + 2.6)
    tower(block, spine["vss"] - 1.0, bottom, spine["vss"] + 1.0, bottom + 2.2, "Metal3")
    block.pin("vss", "TopMetal1", vss_main[0], bottom, vss_main[1], bottom + 1)

    # spines, lim's pin on the left edge, pd's at the bottom
    lim_pin_y = -15.0
    reach["lim"].append(lim_pin_y)
    cut(block, "Via3", spine["lim"], lim_pin_y)
    line(block, "Metal4", left_edge, lim_pin_y, spine["lim"], lim_pin_y, 0.6)
    block.pin("lim", "Metal4", left_edge, lim_pin_y - 0.5, left_edge + 1, lim_pin_y + 0.5)
    reach["pd"].append(bottom)
    reach["vss"].append(bottom)
    block.pin("pd", "Metal3", spine["pd"] - 0.5, bottom, spine["pd"] + 0.5, bottom + 1)
    for net, x in spine.items():
        line(block, "Metal3", x, min(reach[net]), x, max(reach[net]), 2.0 if net in ("vss", "vdd") else 0.6)
    return block



write(draw(), globals())
