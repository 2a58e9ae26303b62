"""Splitting the joined QA device of the extracted bias core, through benches/rin_units.tcl."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rin_units"


def split(path):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        pytest.fail("tclsh is not installed")
    return subprocess.run([tclsh, str(ROOT / "benches" / "rin_units.tcl"), "split", str(path)],
                          capture_output=True, text=True, timeout=30, cwd=ROOT)


def qa_lines(text):
    return [line for line in text.splitlines() if " core_base core_base vss vss " in line]


def failed(result, text):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error: ") and text in result.stderr, result.stderr


def test_joined_device_becomes_four():
    result = split(CASES / "merged.spice")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert qa_lines(result.stdout) == [
        "X1 core_base core_base vss vss npn13g2 nx=4",
        "X328_0 core_base core_base vss vss npn13g2 nx=1",
        "X328_1 core_base core_base vss vss npn13g2 nx=1",
        "X328_2 core_base core_base vss vss npn13g2 nx=1",
        "X328_3 core_base core_base vss vss npn13g2 nx=1",
    ]
    # everything else is kept as it was
    original = (CASES / "merged.spice").read_text().splitlines()
    assert [line for line in lines if "X328" not in line] == [line for line in original if "X328" not in line]


def test_separate_units_are_kept(tmp_path):
    text = (CASES / "merged.spice").read_text().replace(
        "X328 core_base core_base vss vss npn13g2 nx=4",
        "\n".join(f"X{k} core_base core_base vss vss npn13g2 nx=1" for k in (30, 31, 32, 33)))
    netlist = tmp_path / "separate.spice"
    netlist.write_text(text)
    result = split(netlist)
    assert result.returncode == 0, result.stderr
    assert result.stdout == text


@pytest.mark.parametrize("old, new, message", [
    ("nx=4\nXQC", "nx=3\nXQC", "holds 3 QA emitters, not 4"),
    ("X328 core_base core_base vss vss npn13g2 nx=4\n", "", "holds 0 QA emitters, not 4"),
    ("npn13g2 nx=4\nXQC", "npn13g2 nx=2x\nXQC", "without a plain emitter count"),
    ("npn13g2 nx=4\nXQC", "npn13g2 nx=4 m=2\nXQC", "without a plain emitter count"),
])
def test_wrong_qa_fails(tmp_path, old, new, message):
    text = (CASES / "merged.spice").read_text()
    assert old in text
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(text.replace(old, new, 1))
    failed(split(netlist), message)


def test_missing_input_fails(tmp_path):
    failed(split(tmp_path / "none.spice"), "missing file")
