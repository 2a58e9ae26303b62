import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import vias  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "vias")


def draw(path, shapes):
    """A GDS with one top cell holding boxes (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*vias.LAYERS[layer])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


def cuts(layer, x, y, count, pitch=0.5, size=0.19):
    return [(layer, x + k * pitch, y, x + k * pitch + size, y + size) for k in range(count)]


def write(path, text):
    path.write_text(text)
    return str(path)


STRIP = [("Metal2", 0.0, 0.0, 10.0, 1.0)] + cuts("Via1", 10.1, 0.4, 4) + [
    ("Metal3", 0.0, 5.0, 5.0, 5.5), ("Metal3", 0.0, 7.0, 5.0, 7.5),
    ("Metal4", 0.0, 10.0, 4.0, 10.25)]

STRIP_PATHS = """
[[path]]
name = "strip"
current = "strip"
cuts_ohm = 2.3
metal_ohm = 0.9

[[path.segment]]
layer = "Metal2"
box = [0.0, 0.0, 10.0, 1.0]
along = "x"
share = 1.0

[[path.segment]]
layer = "Via1"
box = [10.0, 0.0, 12.5, 1.0]
share = 1.0

[[path]]
name = "split"
current = "strip"
cuts_ohm = 0.0
metal_ohm = 0.45

[[path.segment]]
layer = "Metal3"
box = [0.0, 5.0, 5.0, 5.5]
along = "x"
share = 0.5
repeat = [1, 2, 0.0, 2.0]
"""


@pytest.fixture
def strip(tmp_path):
    draw(tmp_path / "strip.gds", STRIP)
    currents = write(tmp_path / "currents.txt", "# name mA corner\nstrip 1.0 tt\nneck 0.4 fast_cold\n")
    return tmp_path, currents


def test_known_resistance_and_density(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS)
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    assert failures == []
    row = rows["strip"]
    assert row["current"] == pytest.approx(1.1)
    # ten squares of Metal2 and four Via1 cuts in parallel
    assert row["metal"] == pytest.approx(10 * 0.088, rel=1e-6)
    assert row["cuts"] == pytest.approx(9.0 / 4, rel=1e-6)
    # the four cuts carry 0.275 mA each against 0.4 mA
    assert row["load"] == pytest.approx(0.275 / 0.4, rel=1e-6)
    # two equal branches, each ten squares at half the current
    assert rows["split"]["metal"] == pytest.approx(10 * 0.088 / 2, rel=1e-6)
    assert rows["split"]["load"] == pytest.approx(0.55 / (2.0 * 0.5), rel=1e-6)


def test_budget_exceeded_fails(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS.replace("cuts_ohm = 2.3", "cuts_ohm = 2.2"))
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    assert failures == ["path strip: cuts 2.250 ohm over the budget of 2.2 ohm"]


def test_narrow_line_limit(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", """
[[path]]
name = "neck"
current = "neck"
cuts_ohm = 0.0
metal_ohm = 1.5

[[path.segment]]
layer = "Metal4"
box = [0.0, 10.0, 4.0, 10.25]
along = "x"
share = 1.0
""")
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    # 0.44 mA on a 0.25 um line, held to 0.6 mA and not to 2 mA/um
    assert rows["neck"]["load"] == pytest.approx(0.44 / 0.6, rel=1e-6)
    assert rows["neck"]["metal"] == pytest.approx(16 * 0.088, rel=1e-6)
    assert failures == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_segment_in_either_order(strip, order):
    folder, currents = strip
    segments = ['[[path.segment]]\nlayer = "Metal2"\nbox = [0.0, 0.0, 10.0, 1.0]\nalong = "x"\nshare = 1.0\n',
                '[[path.segment]]\nlayer = "Via1"\nbox = [10.0, 0.0, 12.5, 1.0]\nshare = 1.0\n']
    text = '[[path]]\nname = "strip"\ncurrent = "strip"\ncuts_ohm = 9.0\nmetal_ohm = 9.0\n\n'
    text += "\n".join(segments[k] for k in order)
    paths = write(folder / "strip.paths.toml", text)
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    assert rows["strip"]["worst"].startswith("Via1")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_replica_balance_in_either_order(strip, order):
    folder, currents = strip
    stage = 'name = "stage"\ncurrent = "strip"\ncuts_ohm = 9.0\nmetal_ohm = 9.0\n' \
            '[[path.segment]]\nlayer = "Via1"\nbox = [10.0, 0.0, 12.5, 1.0]\nshare = 1.0\n'
    replica = 'name = "replica"\ncurrent = "neck"\ncuts_ohm = 9.0\nmetal_ohm = 9.0\n' \
              'replica = { of = "stage", ratio = 2.0, within = 0.3 }\n' \
              '[[path.segment]]\nlayer = "Metal2"\nbox = [0.0, 0.0, 10.0, 1.0]\nalong = "x"\nshare = 1.0\n'
    entries = [stage, replica]
    text = "\n".join("[[path]]\n" + entries[k] for k in order)
    paths = write(folder / "strip.paths.toml", text)
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    # 0.88 ohm over a ratio of 2 against 2.25 ohm
    assert balances[0]["scaled"] == pytest.approx(0.44, rel=1e-6)
    assert balances[0]["stage"] == pytest.approx(2.25, rel=1e-6)
    assert failures == ["replica replica: 0.440 ohm over its ratio against 2.250 ohm of stage, more than 0.3 ohm apart"]


def test_open_metal_fails(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS.replace("[0.0, 0.0, 10.0, 1.0]", "[0.0, 0.0, 10.5, 1.0]"))
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    assert len(failures) == 1 and "no Metal2 across the box" in failures[0]


def test_missing_cut_fails(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS.replace('layer = "Via1"', 'layer = "Via2"'))
    rows, balances, failures = vias.check([paths], str(folder), currents, required=[])
    assert failures == ["path strip: no Via2 cut in Via2 [10.00, 0.00, 12.50, 1.00]"]


def test_unlisted_budget_path_fails(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS)
    rows, balances, failures = vias.check([paths], str(folder), currents, required=["strip", "q1_base"])
    assert failures == ["path q1_base of the budget table is not listed"]


@pytest.mark.parametrize("currents_text, message", [
    (None, "missing currents file"),
    ("strip one tt\n", "not a number"),
    ("strip 1.0\n", "expected 'name current_mA corner'"),
    ("other 1.0 tt\n", "no current strip"),
])
def test_bad_currents_fail(strip, currents_text, message):
    folder, _ = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS)
    currents = str(folder / "bad.txt")
    if currents_text is not None:
        write(folder / "bad.txt", currents_text)
    with pytest.raises(vias.CheckError, match=message):
        vias.check([paths], str(folder), currents, required=[])


def test_garbled_path_list_fails(strip):
    folder, currents = strip
    paths = write(folder / "strip.paths.toml", STRIP_PATHS.replace('along = "x"', 'along = "z"', 1))
    with pytest.raises(vias.CheckError, match="along = x or y"):
        vias.check([paths], str(folder), currents, required=[])
    paths = write(folder / "strip.paths.toml", "[[path]\nname =")
    with pytest.raises(vias.CheckError):
        vias.check([paths], str(folder), currents, required=[])


def test_missing_layout_fails(strip):
    folder, currents = strip
    paths = write(folder / "other.paths.toml", STRIP_PATHS)
    with pytest.raises(vias.CheckError, match="missing layout"):
        vias.check([paths], str(folder), currents, required=[])


def test_command_exit_status(strip):
    folder, currents = strip
    good = write(folder / "strip.paths.toml", STRIP_PATHS)
    write(folder / "strip.spice", ".subckt strip a\n.ends\n")
    command = [sys.executable, os.path.join(ROOT, "layout", "vias.py"), "--gds", str(folder), "--currents", currents,
               "--schematics", str(folder)]
    result = subprocess.run(command + [good], capture_output=True, text=True)
    # the whole budget table is missing here, so the command fails
    assert result.returncode == 1 and "q1_emitter of the budget table is not listed" in result.stderr
    assert "| strip | strip | 1.100 (tt) | 2.250 | 0.880 |" in result.stdout


# A unit at the left end of a Metal2 line, the label in its middle and a
# resistor's head at the right end: the extraction counts the line beyond the
# label, and the wired benches the rest.
UNIT_LINE = [("Metal2", 0.0, 0.0, 12.0, 1.0)]

UNIT_PATHS = """
[quiet]
vss = "ground"

[[path]]
name = "line"
current = "strip"
cuts_ohm = 0.0
metal_ohm = 2.0
net = "n1"
far = ["npn13g2:e"]
label = ["Metal2", 6.5, 0.5]

[[path.segment]]
layer = "Metal2"
box = [0.0, 0.0, 3.0, 1.0]
along = "x"
share = 1.0

[[path.segment]]
layer = "Metal2"
box = [3.0, 0.0, 6.0, 1.0]
along = "x"
share = 1.0

[[path.segment]]
layer = "Metal2"
box = [6.0, 0.0, 7.0, 1.0]
along = "x"
share = 1.0

[[path.segment]]
layer = "Metal2"
box = [7.0, 0.0, 12.0, 1.0]
along = "x"
share = 1.0
extracted = true
"""


def draw_unit(path, labels=(("n1", 6.5, 0.5),)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit")
    unit = layout.create_cell("npn13G2_test")
    unit.shapes(layout.layer(1, 0)).insert(db.DBox(-1.0, -0.5, 1.0, 1.5))
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(0.0, 0.0)))
    for layer, x1, y1, x2, y2 in UNIT_LINE:
        top.shapes(layout.layer(*vias.LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    for name, x, y in labels:
        top.shapes(layout.layer(vias.LAYERS["Metal2"][0], 25)).insert(db.DText(name, db.DTrans(x, y)))
    layout.write(str(path))


@pytest.fixture
def unit(tmp_path):
    write(tmp_path / "currents.txt", "strip 1.0 tt\n")
    write(tmp_path / "unit.spice", ".subckt unit n1 vss\nXQ n2 n3 n1 vss npn13g2 Nx=1\n.ends\n")
    return tmp_path


def check_unit(folder, text, labels=(("n1", 6.5, 0.5),)):
    draw_unit(folder / "unit.gds", labels)
    paths = write(folder / "unit.paths.toml", text)
    return vias.check([paths], str(folder), str(folder / "currents.txt"), required=[], schematics=str(folder))


def test_label_splits_the_path(unit):
    rows, balances, failures = check_unit(unit, UNIT_PATHS.replace('vss = "ground"', 'vss = "ground"\nn2 = "x"\nn3 = "y"'))
    assert failures == []
    # seven squares to the label's far edge for the wired benches, five beyond
    assert rows["line"]["wired_metal"] == pytest.approx(7 * 0.088, rel=1e-6)
    assert rows["line"]["metal"] == pytest.approx(12 * 0.088, rel=1e-6)


@pytest.mark.parametrize("edit, message", [
    # the far part left unmarked: counted by the extraction and again by the wired benches
    (("extracted = true\n", ""), "counts it and the wired benches would count it again"),
    # the units' end marked: counted by neither
    (('box = [0.0, 0.0, 3.0, 1.0]\nalong = "x"\nshare = 1.0\n',
      'box = [0.0, 0.0, 3.0, 1.0]\nalong = "x"\nshare = 1.0\nextracted = true\n'), "neither the extraction nor"),
    # the label stated where it is not drawn
    (('label = ["Metal2", 6.5, 0.5]', 'label = ["Metal2", 3.0, 0.5]'), "the label of n1 is on Metal2 at (6.500, 0.500)"),
])
def test_wrong_side_fails(unit, edit, message):
    text = UNIT_PATHS.replace('vss = "ground"', 'vss = "ground"\nn2 = "x"\nn3 = "y"').replace(*edit)
    rows, balances, failures = check_unit(unit, text)
    assert any(message in failure for failure in failures), failures


@pytest.mark.parametrize("labels, message", [
    ((), "no text label n1"),
    ((("n1", 6.5, 0.5), ("n1", 11.0, 0.5)), "carries 2 text labels"),
])
def test_missing_or_second_label_fails(unit, labels, message):
    text = UNIT_PATHS.replace('vss = "ground"', 'vss = "ground"\nn2 = "x"\nn3 = "y"')
    rows, balances, failures = check_unit(unit, text, labels)
    assert any(message in failure for failure in failures), failures


def test_unlisted_and_stale_nets_fail(unit):
    text = UNIT_PATHS.replace('vss = "ground"', 'vss = "ground"\nn3 = "y"\nn9 = "gone"')
    rows, balances, failures = check_unit(unit, text)
    assert "net n2 of unit is in no path list and not quiet" in failures
    assert "quiet net n9 is not in the schematic of unit" in failures


def test_npn_path_without_label_fails(unit):
    text = UNIT_PATHS.replace('label = ["Metal2", 6.5, 0.5]\n', "")
    with pytest.raises(vias.CheckError, match="needs label"):
        check_unit(unit, text)


def test_layout_as_drawn_before_the_repair(tmp_path):
    """The core as drawn at b267ff1 gives the review's counts within 20%."""
    script = subprocess.run(["git", "-C", ROOT, "show", "b267ff1:layout/huallo_core.py"],
                            capture_output=True, text=True)
    assert script.returncode == 0, script.stderr
    (tmp_path / "huallo_core.py").write_text(script.stdout)
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    subprocess.run(["klayout", "-zz", "-r", str(tmp_path / "huallo_core.py"), "-rd", f"out={tmp_path}",
                    "-rd", "cells=cb_stage ce_stage"], check=True, env=env, capture_output=True)
    currents = write(tmp_path / "currents.txt", "q1_emitter 0.87 fast_hot\nq1_base 0.003 tt\nq2_emitter 4.4 fast_hot\n")
    lists = [os.path.join(CASES, "b267ff1", f"{block}.paths.toml") for block in ("cb_stage", "ce_stage")]
    rows, balances, failures = vias.check(lists, str(tmp_path), currents, required=[])
    total = {name: row["cuts"] + row["metal"] for name, row in rows.items()}
    assert total["q1_emitter"] == pytest.approx(11.0, rel=0.2)
    assert total["q1_base"] == pytest.approx(29.0, rel=0.2)
    assert total["q2_emitter"] == pytest.approx(11.0, rel=0.2)
    # and every one of them is over its budget
    assert len([failure for failure in failures if "cuts" in failure and "over the budget" in failure]) == 3


# Planted cases: each patch says in its first lines that it is a deliberate
# test bug, and the check must fail on the layout that it draws
BLOCKS = ["cb_stage", "ce_stage", "ef_buffer", "ptat_bias"]
PLANTED = [("q1_emitter_one_cut.patch", "cb_stage", "path q1_emitter: cuts"),
           ("replica_one_side.patch", "ptat_bias", "replica rep1_emitter")]


def draw_blocks(project, blocks):
    env = dict(os.environ)
    env["KLAYOUT_PATH"] = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
    for block in blocks:
        subprocess.run(["klayout", "-zz", "-r", str(project / "layout" / f"{block}.py"), "-rd", f"out={project / 'gds'}"],
                       check=True, env=env, capture_output=True)


def check_copy(project):
    lists = sorted(str(path) for path in (project / "layout").glob("*.paths.toml"))
    return vias.check(lists, str(project / "gds"), os.path.join(CASES, "currents.txt"),
                      schematics=os.path.join(ROOT, "build", "lvs"))


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    project = tmp_path_factory.mktemp("clean")
    shutil.copytree(os.path.join(ROOT, "layout"), project / "layout")
    draw_blocks(project, BLOCKS)
    return project


def test_clean_layout_passes(clean_copy):
    rows, balances, failures = check_copy(clean_copy)
    assert failures == []
    assert sorted(rows) == sorted(vias.REQUIRED)


@pytest.mark.parametrize("patch, block, message", PLANTED)
def test_planted_case_fails(clean_copy, tmp_path, patch, block, message):
    with open(os.path.join(CASES, patch)) as handle:
        assert "deliberate test bug" in handle.readline().lower()
    project = tmp_path / "project"
    shutil.copytree(clean_copy, project)
    subprocess.run(["patch", "-p1", "-s", "-d", str(project), "-i", os.path.join(CASES, patch)], check=True)
    draw_blocks(project, [block])
    rows, balances, failures = check_copy(project)
    assert any(failure.startswith(message) for failure in failures), failures
