"""Cuts, metal squares and current density of the drawn core's current paths.

python3 layout/vias.py --gds build/gds --currents build/currents.txt --schematics build/lvs
    [--out build/paths.tsv] PATHS.toml ...

Each PATHS.toml lists one block's paths (layout/BLOCK.paths.toml); the block is the
file's name. Exit status 1 on any violation, an open path or a missing input.
"""
import argparse
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from common import LAYERS, METALS, TEXT_PURPOSE, pya  # noqa: E402

# SG13G2 Process Specification, sections 2.14 and 2.15, and the kit's Magic
# extraction rules (typical). TopVia2 has no current figure there, so it is
# held to TopVia1's.
CUT_OHM = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0,
           "TopVia1": 2.2, "TopVia2": 1.1}
CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
          "TopVia1": 1.4, "TopVia2": 1.4}
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088,
             "Metal5": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
WIDTH_MA_PER_UM = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0,
                   "Metal5": 2.0, "TopMetal1": 15.0, "TopMetal2": 15.0}
NARROW_LINE = (0.2, 0.3, 0.6)
NARROW_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")

# A resistor's head is one contact bar in the kit's PCells. It is counted as
# one contact a pitch along its length, which is an estimate and not a rating
# of the kit, and its resistance is left to the resistor's own model.
CONTACT_PITCH = 0.34

# Currents are the largest of any corner or crossing, plus this margin
MARGIN = 1.10

# The budget table's paths, every one of which must be listed
REQUIRED = ["q1_emitter", "q1_base", "q1_collector", "q2_emitter", "q2_collector", "q2_base", "q2_tap",
            "q3_collector", "q3_emitter", "q3_sink", "q3_base", "rep1_emitter", "rep2_emitter",
            "core_emitter", "slave_emitter", "rppd_feed", "ptat_feed", "rhigh_feed",
            "rail_feed", "vdd_main", "vss_main"]

# Magic's resistance extraction puts every npn13G2 terminal of a net on the
# net's label and gives the wires between them no resistance. The segments of
# such a path between the units and the label are counted here for the wired
# benches; the ones beyond it (extracted = true) are left to the extraction.
NPN = "npn13g2"

# A label stands where it is stated within TOUCH (um). Segments closer than
# GAP are taken as joined, because a path list's boxes stop where its count
# stops and a cut's box sits a little inside the metal it lands on.
TOUCH = 0.005
GAP = 0.3


class CheckError(Exception):
    pass


def read_currents(path):
    currents = {}
    if not os.path.isfile(path):
        raise CheckError(f"missing currents file {path}")
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3:
                raise CheckError(f"{path}:{number}: expected 'name current_mA corner': {line.strip()}")
            try:
                value = float(words[1])
            except ValueError:
                raise CheckError(f"{path}:{number}: not a number: {words[1]}") from None
            if not value >= 0:
                raise CheckError(f"{path}:{number}: negative or undefined current {words[1]}")
            currents[words[0]] = (value, words[2])
    if not currents:
        raise CheckError(f"{path}: no currents")
    return currents


def read_paths(path):
    if not os.path.isfile(path):
        raise CheckError(f"missing path list {path}")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CheckError(f"{path}: {error}") from None
    block = os.path.basename(path).split(".")[0]
    paths = data.get("path")
    if not paths:
        raise CheckError(f"{path}: no [[path]] entries")
    quiet = data.get("quiet", {})
    if not (isinstance(quiet, dict) and all(isinstance(reason, str) and reason for reason in quiet.values())):
        raise CheckError(f"{path}: [quiet] must give each net a reason")
    for entry in paths:
        for key in ("name", "current", "cuts_ohm", "metal_ohm", "segment"):
            if key not in entry:
                raise CheckError(f"{path}: path {entry.get('name', '?')} has no {key}")
        entry["block"] = block
        entry["quiet"] = quiet
        nets = entry.get("nets", [])
        if not (isinstance(nets, list) and all(isinstance(net, str) for net in nets)):
            raise CheckError(f"{path}: path {entry['name']}: nets must be a list of names")
        if through_npn(entry):
            label = entry.get("label")
            if not (isinstance(label, list) and len(label) == 3 and label[0] in METALS
                    and all(isinstance(value, (int, float)) for value in label[1:])):
                raise CheckError(f"{path}: path {entry['name']} reaches npn13G2 terminals and needs "
                                 f"label = [metal, x, y], where the extraction puts them")
        elif "label" in entry or any(segment.get("extracted") for segment in entry["segment"]):
            raise CheckError(f"{path}: path {entry['name']} reaches no npn13G2 terminal, so the extraction "
                             f"counts it whole: it takes no label and no extracted segments")
        for segment in entry["segment"]:
            layer = segment.get("layer")
            if layer not in CUT_OHM and layer not in SHEET_OHM:
                raise CheckError(f"{path}: path {entry['name']}: unknown layer {layer}")
            box = segment.get("box")
            if not (isinstance(box, list) and len(box) == 4 and box[0] < box[2] and box[1] < box[3]):
                raise CheckError(f"{path}: path {entry['name']}: box must be [x1, y1, x2, y2] with x1 < x2, y1 < y2")
            if segment.get("head") and layer != "Cont":
                raise CheckError(f"{path}: path {entry['name']}: only a Cont segment can be a head")
            if layer in SHEET_OHM and segment.get("along") not in ("x", "y"):
                raise CheckError(f"{path}: path {entry['name']}: a {layer} segment needs along = x or y")
            share = segment.get("share")
            if not (isinstance(share, (int, float)) and 0 < share <= 1):
                raise CheckError(f"{path}: path {entry['name']}: share must be in (0, 1]")
            if not isinstance(segment.get("extracted", False), bool):
                raise CheckError(f"{path}: path {entry['name']}: extracted must be true or false")
            repeat = segment.get("repeat", [1, 1, 0.0, 0.0])
            if len(repeat) != 4 or repeat[0] < 1 or repeat[1] < 1:
                raise CheckError(f"{path}: path {entry['name']}: repeat must be [nx, ny, dx, dy]")
    return paths


def through_npn(entry):
    return any(term.lower().split(":")[0] == NPN for term in entry.get("far", []))


def counted_by_wire(entry, segment):
    """Is the segment left to the wired benches, because the extraction gives it no resistance?"""
    return through_npn(entry) and not segment.get("extracted", False)


def schematic_nets(path):
    """Every net of the subcircuit in a schematic netlist, ports included."""
    if not os.path.isfile(path):
        raise CheckError(f"missing schematic {path}")
    nets = set()
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            nets.update(word.lower() for word in words[2:] if "=" not in word)
        elif key[0] in "xrcqmd":
            nodes = [word.lower() for word in words[1:] if "=" not in word]
            # an X line ends with its model, the others with a value or a model
            nets.update(nodes[:-1])
    if not nets:
        raise CheckError(f"{path}: no nets")
    return nets


class Geometry:
    """The merged shapes of one GDS, layer by layer, in um."""

    def __init__(self, gds):
        if not os.path.isfile(gds):
            raise CheckError(f"missing layout {gds}")
        self.layout = pya.Layout()
        self.layout.read(gds)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.regions = {}

    def texts(self, name):
        """Text labels of a net in the top cell, as (metal, x, y) in um."""
        found = []
        for metal in METALS:
            index = self.layout.find_layer(LAYERS[metal][0], TEXT_PURPOSE)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text() and shape.text.string.lower() == name.lower():
                    point = shape.text.trans.disp
                    found.append((metal, point.x * self.dbu, point.y * self.dbu))
        return found

    def units(self):
        """Bounding boxes of the npn13G2 units placed in the top cell."""
        boxes = []
        for instance in self.top.each_inst():
            if instance.cell.name.lower().startswith(NPN):
                boxes.append(instance.bbox())
        return boxes

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*LAYERS[layer])
            if index is None:
                self.regions[layer] = pya.Region()
            else:
                self.regions[layer] = pya.Region(self.top.begin_shapes_rec(index)).merged()
        return self.regions[layer]

    def box(self, x1, y1, x2, y2):
        scale = 1 / self.dbu
        return pya.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))

    def cuts(self, layer, box, head=False):
        """Number of cuts whose centre lies inside the box; a head's bars count by their length."""
        inside = 0
        for polygon in self.region(layer).each():
            bounds = polygon.bbox()
            if box.contains(bounds.center()):
                if head:
                    inside += max(bounds.width(), bounds.height()) * self.dbu / CONTACT_PITCH
                else:
                    inside += 1
        return inside

    def squares(self, layer, box, along):
        """Squares of metal along the box, and its narrowest width (um), from cross-sections."""
        clipped = self.region(layer) & pya.Region(box)
        if along == "x":
            low, high = box.left, box.right
            edges = {low, high}
            for polygon in clipped.each():
                edges.update(point.x for point in polygon.each_point_hull())
        else:
            low, high = box.bottom, box.top
            edges = {low, high}
            for polygon in clipped.each():
                edges.update(point.y for point in polygon.each_point_hull())
        stops = sorted(edge for edge in edges if low <= edge <= high)
        total = 0.0
        narrowest = None
        for start, stop in zip(stops, stops[1:]):
            if stop == start:
                continue
            if along == "x":
                piece = pya.Box(start, box.bottom, stop, box.top)
            else:
                piece = pya.Box(box.left, start, box.right, stop)
            area = (clipped & pya.Region(piece)).area()
            length = stop - start
            if area == 0:
                where = (start + stop) / 2 * self.dbu
                raise CheckError(f"no {layer} across the box at {along} = {where:.3f} um")
            width = area / length
            total += length / width
            narrowest = width if narrowest is None else min(narrowest, width)
        return total, narrowest * self.dbu


def copies(segment):
    nx, ny, dx, dy = segment.get("repeat", [1, 1, 0.0, 0.0])
    x1, y1, x2, y2 = segment["box"]
    for i in range(int(nx)):
        for j in range(int(ny)):
            yield (x1 + i * dx, y1 + j * dy, x2 + i * dx, y2 + j * dy)


def limit_ma(layer, width):
    """Current limit of a metal line of the given width (um)."""
    low, high, fixed = NARROW_LINE
    if layer in NARROW_METALS and low - 1e-6 <= width <= high + 1e-6:
        return fixed
    return WIDTH_MA_PER_UM[layer] * width


def measure_path(entry, geometry, current_ma):
    """Resistance of cuts and of metal (ohm, power-weighted) and the worst load of any segment."""
    ohm = {(wired, kind): 0.0 for wired in (True, False) for kind in ("cuts", "metal")}
    worst = []
    for segment in entry["segment"]:
        layer = segment["layer"]
        share = segment["share"]
        wired = counted_by_wire(entry, segment)
        for x1, y1, x2, y2 in copies(segment):
            box = geometry.box(x1, y1, x2, y2)
            where = f"{layer} [{x1:.2f}, {y1:.2f}, {x2:.2f}, {y2:.2f}]"
            carried = current_ma * share
            if layer in CUT_OHM:
                head = segment.get("head", False)
                count = geometry.cuts(layer, box, head)
                if count == 0:
                    raise CheckError(f"path {entry['name']}: no {layer} cut in {where}")
                if not head:
                    ohm[wired, "cuts"] += CUT_OHM[layer] / count * share ** 2
                worst.append((carried / count / CUT_MA[layer], f"{where}: {count:.4g} {'contacts in a head' if head else 'cuts'}, "
                              f"{carried / count:.3f} mA a cut against {CUT_MA[layer]} mA"))
            else:
                try:
                    squares, width = geometry.squares(layer, box, segment["along"])
                except CheckError as error:
                    raise CheckError(f"path {entry['name']}: {where}: {error}") from None
                ohm[wired, "metal"] += SHEET_OHM[layer] * squares * share ** 2
                limit = limit_ma(layer, width)
                worst.append((carried / limit, f"{where}: {width:.3f} um wide, "
                              f"{carried:.3f} mA against {limit:.3f} mA"))
    return ohm, max(worst)


# Layers from the bottom up, cuts between the metals they join
LEVELS = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
          "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


UNIT_LEVELS = ("Cont", "Metal1", "Via1", "Metal2", "Via2")


def adjacent(first, second):
    """Do two segment copies touch on one layer, or on a cut and a metal it joins?

    Two cuts a level apart join as well, through the pad between them that a
    path list leaves out.
    """
    (layer_a, box_a), (layer_b, box_b) = first, second
    if not box_a.enlarged(round(GAP * 1000), round(GAP * 1000)).overlaps(box_b):
        return False
    if layer_a == layer_b:
        return True
    step = abs(LEVELS.index(layer_a) - LEVELS.index(layer_b))
    cuts = (layer_a in CUT_OHM) + (layer_b in CUT_OHM)
    return (step == 1 and cuts == 1) or (step == 2 and cuts == 2)


def walk(copies_list, starts, allowed):
    """Positions reached from starts through adjacent copies that allowed() admits."""
    reached = set(starts)
    frontier = list(starts)
    while frontier:
        current = frontier.pop()
        for position, item in enumerate(copies_list):
            if position in reached or not allowed(position):
                continue
            if adjacent(copies_list[current][1:], item[1:]):
                reached.add(position)
                frontier.append(position)
    return reached


def check_sides(entry, geometry):
    """Failures where a segment is counted on the wrong side of the label.

    The extraction counts what runs on from the label toward the other
    devices, and the wired benches the rest. A segment left unmarked that the
    units reach only through the label is counted twice, and one marked
    extracted that the units reach but the label does not, through marked
    segments, is counted by neither. Segments past a series resistor are out
    of the units' reach and belong to the extraction.
    """
    metal, x, y = entry["label"]
    name = entry["name"]
    texts = geometry.texts(entry["net"])
    if not texts:
        return [f"path {name}: no text label {entry['net']} in {entry['block']}, so the extraction "
                f"puts its npn13G2 terminals on an arbitrary node"]
    if len(texts) > 1:
        places = ", ".join(f"{layer} ({tx:.3f}, {ty:.3f})" for layer, tx, ty in texts)
        return [f"path {name}: net {entry['net']} carries {len(texts)} text labels ({places}), "
                f"and the extraction takes one of them"]
    layer, tx, ty = texts[0]
    if layer != metal or abs(tx - x) > TOUCH or abs(ty - y) > TOUCH:
        return [f"path {name}: the label of {entry['net']} is on {layer} at ({tx:.3f}, {ty:.3f}), "
                f"not on {metal} at ({x}, {y})"]
    label_box = geometry.box(x - TOUCH, y - TOUCH, x + TOUCH, y + TOUCH)
    if (geometry.region(metal) & pya.Region(label_box)).is_empty():
        return [f"path {name}: the label at ({x}, {y}) is on no {metal}"]

    copies_list = []
    for index, segment in enumerate(entry["segment"]):
        for x1, y1, x2, y2 in copies(segment):
            copies_list.append((index, segment["layer"], geometry.box(x1, y1, x2, y2)))
    under = {position for position, (index, layer, box) in enumerate(copies_list)
             if box.overlaps(label_box) and (layer == metal or adjacent((layer, box), (metal, label_box)))}
    if not under:
        return [f"path {name}: the label at ({x}, {y}) lies in none of the path's segments on or "
                f"next to {metal}"]

    # The units' own terminals are on Metal1, so the walk starts from the
    # segments of the lower levels over a unit, not from plates that pass over it.
    units = geometry.units()
    starts = [position for position, (index, layer, box) in enumerate(copies_list)
              if position not in under and layer in UNIT_LEVELS and any(box.overlaps(unit) for unit in units)]
    reached = walk(copies_list, starts, lambda position: position not in under)

    # The extraction's part runs on from the label
    extracted = {position for position, (index, layer, box) in enumerate(copies_list)
                 if entry["segment"][index].get("extracted")}
    beyond = walk(copies_list, sorted(under), lambda position: position in extracted)

    failures = []
    for position, (index, layer, box) in enumerate(copies_list):
        if position in under:
            continue
        segment = entry["segment"][index]
        where = f"{layer} [{box.left * geometry.dbu:.2f}, {box.bottom * geometry.dbu:.2f}, " \
                f"{box.right * geometry.dbu:.2f}, {box.top * geometry.dbu:.2f}]"
        if segment.get("extracted") and position in reached and position not in beyond:
            failures.append(f"path {name}: {where} is marked extracted but does not run on from the "
                            f"label, so neither the extraction nor the wired benches count it")
        elif position not in reached and not segment.get("extracted"):
            failures.append(f"path {name}: {where} lies beyond the label from the units, so the extraction "
                            f"counts it and the wired benches would count it again")
    return failures


def check_nets(entries, schematics):
    """Failures for nets of each block's schematic that no path lists and [quiet] does not name."""
    failures = []
    blocks = {}
    for entry in entries:
        blocks.setdefault(entry["block"], []).append(entry)
    for block, listed in blocks.items():
        nets = schematic_nets(os.path.join(schematics, f"{block}.spice"))
        quiet = {net.lower() for net in listed[0]["quiet"]}
        covered = set()
        for entry in listed:
            covered.update(net.lower() for net in [entry.get("net", "")] + entry.get("nets", []) if net)
        for net in sorted(nets - covered - quiet):
            failures.append(f"net {net} of {block} is in no path list and not quiet")
        for net in sorted(quiet - nets):
            failures.append(f"quiet net {net} is not in the schematic of {block}")
        for net in sorted(quiet & covered):
            failures.append(f"net {net} of {block} is both quiet and in a path list")
    return failures


def check(path_files, gds_folder, currents_file, required=REQUIRED, schematics=None):
    """Returns (rows, balances, failures); rows and balances are dicts for printing.

    With schematics (the folder of the blocks' LVS netlists), every net of a
    block must also be in a path list or named quiet.
    """
    currents = read_currents(currents_file)
    entries = []
    for path_file in path_files:
        entries.extend(read_paths(path_file))
    names = [entry["name"] for entry in entries]
    failures = []
    for name in sorted(set(names)):
        if names.count(name) > 1:
            failures.append(f"path {name} is listed {names.count(name)} times")
    for name in required:
        if name not in names:
            failures.append(f"path {name} of the budget table is not listed")
    if schematics is not None:
        failures.extend(check_nets(entries, schematics))

    geometries = {}
    rows = {}
    for entry in entries:
        block = entry["block"]
        if block not in geometries:
            geometries[block] = Geometry(os.path.join(gds_folder, f"{block}.gds"))
        if entry["current"] not in currents:
            raise CheckError(f"path {entry['name']}: no current {entry['current']} in {currents_file}")
        largest, corner = currents[entry["current"]]
        current = largest * MARGIN
        try:
            ohm, (load, worst) = measure_path(entry, geometries[block], current)
        except CheckError as error:
            failures.append(str(error))
            continue
        if through_npn(entry):
            failures.extend(check_sides(entry, geometries[block]))
        cuts_ohm = ohm[True, "cuts"] + ohm[False, "cuts"]
        metal_ohm = ohm[True, "metal"] + ohm[False, "metal"]
        row = {"name": entry["name"], "block": block, "current": current, "corner": corner,
               "cuts": cuts_ohm, "metal": metal_ohm, "cuts_budget": entry["cuts_ohm"],
               "wired_cuts": ohm[True, "cuts"], "wired_metal": ohm[True, "metal"],
               "metal_budget": entry["metal_ohm"], "load": load, "worst": worst,
               "net": entry.get("net", ""), "far": entry.get("far", []), "replica": entry.get("replica")}
        rows[entry["name"]] = row
        if cuts_ohm > entry["cuts_ohm"]:
            failures.append(f"path {entry['name']}: cuts {cuts_ohm:.3f} ohm over the budget of {entry['cuts_ohm']} ohm")
        if metal_ohm > entry["metal_ohm"]:
            failures.append(f"path {entry['name']}: metal {metal_ohm:.3f} ohm over the budget of {entry['metal_ohm']} ohm")
        if load > 1:
            failures.append(f"path {entry['name']}: over the current limit at {worst}")

    balances = []
    for row in rows.values():
        replica = row["replica"]
        if not replica:
            continue
        stage = rows.get(replica["of"])
        if stage is None:
            failures.append(f"replica {row['name']}: its stage path {replica['of']} was not measured")
            continue
        scaled = (row["cuts"] + row["metal"]) / replica["ratio"]
        own = stage["cuts"] + stage["metal"]
        balance = {"name": row["name"], "of": stage["name"], "ratio": replica["ratio"],
                   "scaled": scaled, "stage": own, "within": replica["within"]}
        balances.append(balance)
        if abs(scaled - own) > replica["within"]:
            failures.append(f"replica {row['name']}: {scaled:.3f} ohm over its ratio against "
                            f"{own:.3f} ohm of {stage['name']}, more than {replica['within']} ohm apart")
    return rows, balances, failures


def table(rows, balances):
    lines = ["| Path | Block | Current (mA) | Cuts (ohm) | Metal (ohm) | Budget (ohm) | Worst load "
             "| Wired, cuts + metal (ohm) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows.values():
        lines.append(f"| {row['name']} | {row['block']} | {row['current']:.3f} ({row['corner']}) | "
                     f"{row['cuts']:.3f} | {row['metal']:.3f} | {row['cuts_budget']} + {row['metal_budget']} | "
                     f"{row['load'] * 100:.0f}% | {row['wired_cuts']:.3f} + {row['wired_metal']:.3f} |")
    for balance in balances:
        lines.append(f"replica {balance['name']}: {balance['scaled']:.3f} ohm over its ratio of "
                     f"{balance['ratio']:g}, against {balance['stage']:.3f} ohm of {balance['of']} "
                     f"(within {balance['within']})")
    return "\n".join(lines)


def write_resistances(rows, path):
    """Path resistances at 27 C for the wired benches, which add the part between
    the units and the label: block, net, far terminals, then cuts and metal of
    that part and of the part that the extraction counts."""
    with open(path, "w") as handle:
        handle.write("# Generated by layout/vias.py: path block net far wired_cuts_ohm wired_metal_ohm "
                     "extracted_cuts_ohm extracted_metal_ohm\n")
        for row in rows.values():
            far = ",".join(row["far"]) or "-"
            handle.write(f"{row['name']} {row['block']} {row['net'] or '-'} {far} "
                         f"{row['wired_cuts']:.6g} {row['wired_metal']:.6g} "
                         f"{row['cuts'] - row['wired_cuts']:.6g} {row['metal'] - row['wired_metal']:.6g}\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", required=True)
    parser.add_argument("--currents", required=True)
    parser.add_argument("--schematics", required=True)
    parser.add_argument("--out")
    parser.add_argument("paths", nargs="+")
    options = parser.parse_args(argv)
    try:
        rows, balances, failures = check(options.paths, options.gds, options.currents,
                                         schematics=options.schematics)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(rows, balances))
    for row in rows.values():
        print(f"{row['name']}: worst {row['worst']}")
    if options.out:
        write_resistances(rows, options.out)
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
