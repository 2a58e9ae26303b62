"""Orphaned npn13G2 terminals in the logs of Magic's resistance extraction."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "orphans.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "orphans")


def run(case, *blocks):
    return subprocess.run(["tclsh", SCRIPT, os.path.join(CASES, case), *blocks], capture_output=True, text=True)


def test_clean_log_passes():
    result = run("clean", "cb_stage")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "cb_stage: 0 orphaned nodes"


def test_orphaned_node_fails():
    result = run("orphan", "cb_stage")
    assert result.returncode == 1
    assert "cb_stage: 1 orphaned nodes" in result.stdout
    assert 'Orphaned node "w_13137_16528#"' in result.stderr


@pytest.mark.parametrize("case, blocks, message", [
    ("clean", ["cb_stage", "ce_stage"], "missing file"),
    ("unfinished", ["cb_stage"], "does not end its script"),
    ("clean", [], "usage"),
])
def test_missing_or_broken_log_fails(case, blocks, message):
    result = run(case, *blocks)
    assert result.returncode == 1 and message in result.stderr, result.stderr
