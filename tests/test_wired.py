"""The counted wiring put back into an extracted netlist."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WIRED = os.path.join(ROOT, "benches", "wired.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "wired")


def wire(temp, corner, cells="cells.spice", paths="paths.tsv"):
    return subprocess.run(["tclsh", WIRED, "wire", os.path.join(CASES, cells), str(paths) if os.path.isabs(str(paths))
                           else os.path.join(CASES, paths), str(temp), corner], capture_output=True, text=True)


def resistors(result):
    assert result.returncode == 0, result.stderr
    return {words[0]: (words[1], words[2], float(words[3]))
            for words in (line.split() for line in result.stdout.splitlines()) if words and words[0].startswith("Rwired")}


def device(result, name):
    return next(line.split() for line in result.stdout.splitlines() if line.split()[:1] == [name])


def test_typical_values_at_27_c():
    found = resistors(wire(27, "typ"))
    assert found["Rwired_q1_emitter"] == ("e", "e__wired_q1_emitter", pytest.approx(0.3, rel=1e-5))
    assert found["Rwired_q1_collector"][2] == pytest.approx(0.9, rel=1e-5)
    # only the part between the units and the label: the extraction has the rest
    assert found["Rwired_q2_collector"][2] == pytest.approx(1.5, rel=1e-5)
    # a path that the extraction counts whole gets no resistor
    assert "Rwired_rail_feed" not in found


@pytest.mark.parametrize("temp, corner, expected", [
    # cuts 0.2 and metal 0.1 ohm of Q1's emitter
    (85, "wcs", (0.2 * 2.2222 + 0.1 * 1.1705) * (1 + 0.00345 * 58)),
    (-20, "bcs", (0.2 * 0.5556 + 0.1 * 0.8295) * (1 - 0.00345 * 47)),
])
def test_corner_and_temperature(temp, corner, expected):
    assert resistors(wire(temp, corner))["Rwired_q1_emitter"][2] == pytest.approx(expected, rel=1e-5)


def test_terminals_behind_each_path():
    result = wire(27, "typ")
    # Q1's units, the second written on a continuation line
    assert device(result, "X5")[1:4] == ["c__wired_q1_collector", "b", "e__wired_q1_emitter"]
    assert device(result, "X6")[1:4] == ["c__wired_q1_collector", "b", "e__wired_q1_emitter"]
    # the limiter's emitter is on c too, but it is no collector
    assert device(result, "XQL")[1:4] == ["vdd", "lim", "c"]
    # the DC block and the wiring capacitance stay at the pin's side
    assert device(result, "X4")[1:3] == ["e", "rfin"]
    assert device(result, "Cw1")[1:3] == ["b", "e"]
    assert device(result, "X2")[1:3] == ["lp", "out__wired_q2_collector"]


def test_header_corner():
    result = subprocess.run(["tclsh", WIRED, "corner", os.path.join(CASES, "header.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "wcs"


@pytest.mark.parametrize("text, message", [
    ("q1_emitter cb_stage e npn13g2:e 0.2 0.1\n", "expected 'path block net far"),
    ("q1_emitter cb_stage e npn13g2:e 0.2 x 0 0\n", "not a finite number"),
    ("q1_emitter cb_stage nowhere npn13g2:e 0.2 0.1 0 0\n", "no terminal npn13g2:e on net nowhere"),
    ("q1_base cb_stage rail npn13g2:b 0.2 0.1 0 0\n", "no terminal npn13g2:b on net rail"),
    ("# nothing\n", "no paths"),
])
def test_damaged_paths_fail(tmp_path, text, message):
    paths = tmp_path / "paths.tsv"
    paths.write_text(text)
    result = wire(27, "typ", paths=paths)
    assert result.returncode != 0 and message in result.stderr, result.stderr


def test_unknown_corner_fails(tmp_path):
    assert wire(27, "nokit").returncode != 0
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/models/cornerCAP.lib cap_wcs\n")
    result = subprocess.run(["tclsh", WIRED, "corner", str(header)], capture_output=True, text=True)
    assert result.returncode != 0 and "cornerRES.lib" in result.stderr


def test_missing_netlist_fails():
    result = wire(27, "typ", cells="missing.spice")
    assert result.returncode != 0 and "missing file" in result.stderr
