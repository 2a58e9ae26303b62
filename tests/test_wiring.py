"""Extracted wiring against the estimated wire loads, through layout/wiring.tcl."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "wiring.tcl"
CASES = ROOT / "tests" / "cases" / "wiring"


def wiring(*arguments):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    return subprocess.run([tclsh, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=30)


def rows(result):
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        net, *values = line.split()
        table[net] = [float(value) for value in values]
    return table


def failed(result, text):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and text in result.stderr, result.stderr


def test_known_block():
    table = rows(wiring(CASES / "schematic.spice", CASES / "extracted.spice"))
    assert table == {
        "a": [10.0, 3.0, 4.5],
        "b": [2.0, 0.5, 2.0],
        "c": [0.0, 2.0, 2.0],
        "d": [0.0, 1.0, 1.0],
        "all": [12.0, 6.5, 8.0],
    }


def test_other_ground_net(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("CW1 a gnd 4f\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("Cw0 gnd a 1f\nCw1 a vss 2f\n")
    table = rows(wiring(schematic, extracted, "gnd"))
    assert table["a"] == [4.0, 1.0, 3.0]
    assert table["vss"] == [0.0, 0.0, 2.0]


@pytest.mark.parametrize("line, text", [
    ("Cw9 a vss 1..5e-15", "is not a number"),
    ("Cw9 a vss", "has no value"),
    ("Cw9 a vss -1e-15", "negative capacitance"),
    ("C9 a vss 1e-15", "neither a wire load nor extracted wiring"),
])
def test_garbled_extraction_fails(tmp_path, line, text):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text((CASES / "extracted.spice").read_text().replace(".ends block", line + "\n.ends block"))
    failed(wiring(CASES / "schematic.spice", extracted), text)


def test_wire_load_to_another_net_fails(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("CW1 a b 4f\n")
    failed(wiring(schematic, CASES / "extracted.spice"), "goes to b, not vss")


def test_missing_or_empty_input_fails(tmp_path):
    failed(wiring(CASES / "schematic.spice", tmp_path / "none.spice"), "no netlist")
    failed(wiring(tmp_path / "none.spice", CASES / "extracted.spice"), "no netlist")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt block a vss\n.ends\n")
    failed(wiring(CASES / "schematic.spice", empty), "no extracted wiring")
    failed(wiring(CASES / "schematic.spice"), "usage")
