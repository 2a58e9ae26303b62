"""Path currents from the show table of a run, and their largest over runs."""

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MEASURE = os.path.join(ROOT, "benches", "measure", "currents.tcl")
LARGEST = os.path.join(ROOT, "layout", "currents.tcl")

# group prefix as ngspice cuts it, units, ic and ie of each unit (A)
DEVICES = [
    ("q.xdut.xcb.xq1_{}.qnp", 32, 20e-6, -20.1e-6),
    ("q.xdut.xce.xq2_{}.qnp", 14, 250e-6, -251e-6),
    ("q.xdut.xef.xq3{}.qnpn1", 2, 1.5e-3, -1.51e-3),
    ("q.xdut.xbias.xqr1[{}].", 8, 16e-6, -16.2e-6),
    ("q.xdut.xbias.xqr2[{}].", 2, 250e-6, -252e-6),
    ("q.xdut.xbias.xqr3.qnp", 1, 240e-6, -241e-6),
    ("q.xdut.xbias.xqc.qnpn", 1, 300e-6, -302e-6),
    ("q.xdut.xbias.xqb[{}].q", 32, 0.5e-6, -0.6e-6),
    ("q.xdut.xbias.xqs[{}].q", 32, 1e-6, -1.1e-6),
]


def run_log(devices=DEVICES, reverse=False, rfout="4.4e-01", supply="-8.0e-03", garble=None):
    names, ic, ie = [], [], []
    for pattern, count, collector, emitter in devices:
        for unit in range(count):
            names.append(pattern.format(unit))
            ic.append(collector)
            ie.append(emitter)
    if reverse:
        names, ic, ie = names[::-1], ic[::-1], ie[::-1]
    lines = ["No. of Data Rows : 1", f"v(rfout) = {rfout}", f"i(vdd) = {supply}"]
    for start in range(0, len(names), 9):
        lines.append(" VBIC: Vertical Bipolar Inter-Company Model")
        lines.append("     device " + " ".join(names[start:start + 9]))
        lines.append("      model " + " ".join("npn13g2" for _ in names[start:start + 9]))
        lines.append("         ic " + " ".join(f"{value:g}" for value in ic[start:start + 9]))
        lines.append("         ie " + " ".join(f"{value:g}" for value in ie[start:start + 9]))
        lines.append("")
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble, 1)
    return text


def measure(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return subprocess.run(["tclsh", MEASURE, str(tmp_path)], capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("reverse", [False, True])
def test_known_sums(tmp_path, reverse):
    values = figures(measure(tmp_path, run_log(reverse=reverse)))
    assert values["q1_emitter_ma"] == pytest.approx(32 * 20.1e-3, rel=1e-5)
    assert values["q1_collector_ma"] == pytest.approx(32 * 20e-3, rel=1e-5)
    assert values["q1_base_ma"] == pytest.approx(32 * 0.1e-3, rel=1e-3)
    assert values["q2_emitter_ma"] == pytest.approx(14 * 0.251, rel=1e-5)
    assert values["q2_base_ma"] == pytest.approx(14 * 1e-3, rel=1e-3)
    assert values["q3_emitter_ma"] == pytest.approx(3.02, rel=1e-5)
    assert values["q3_base_ma"] == pytest.approx(0.02, rel=1e-3)
    assert values["core_emitter_ma"] == pytest.approx(32 * 0.6e-3, rel=1e-5)
    assert values["slave_emitter_ma"] == pytest.approx(32 * 1.1e-3, rel=1e-5)
    # the sink carries the emitter current less the mixer's 0.44 mA
    assert values["q3_sink_ma"] == pytest.approx(3.02 - 0.44, rel=1e-5)
    assert values["rep1_emitter_ma"] == pytest.approx(8 * 16.2e-3, rel=1e-5)
    assert values["rep2_emitter_ma"] == pytest.approx(0.504, rel=1e-5)
    assert values["rail_feed_ma"] == pytest.approx(0.64 + 0.302, rel=1e-5)
    assert values["supply_ma"] == pytest.approx(8.0, rel=1e-6)
    assert values["bias_supply_ma"] == pytest.approx(8.0 - 14 * 0.25 - 3.0, rel=1e-5)


@pytest.mark.parametrize("garble, message", [
    (("q.xdut.xcb.xq1_5.qnp ", ""), "ic row has 9 values for 8 devices"),
    (("2e-05", "2e-0x"), "not a finite number"),
    (("i(vdd) = -8.0e-03", "i(vdd) = "), "i\\(vdd\\)"),
    (("v(rfout) = 4.4e-01\n", ""), "v\\(rfout\\)"),
])
def test_damaged_log_fails(tmp_path, garble, message):
    result = measure(tmp_path, run_log(garble=garble))
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr


def test_missing_unit_fails(tmp_path):
    devices = [(pattern, count - 1 if count == 32 else count, ic, ie) for pattern, count, ic, ie in DEVICES]
    result = measure(tmp_path, run_log(devices=devices))
    assert result.returncode != 0 and "31 devices of group q1" in result.stderr, result.stderr


def test_missing_log_fails(tmp_path):
    result = subprocess.run(["tclsh", MEASURE, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "missing file" in result.stderr


def summary(tmp_path, name, corner, q1, supply):
    path = tmp_path / name
    path.write_text(f"currents {corner}: q1_emitter_ma={q1}, supply_ma={supply} (schematic, 0 min 3 s)\n")
    return str(path)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_over_runs_in_either_order(tmp_path, order):
    runs = [summary(tmp_path, "a.line", "tt", 0.52, 9.8), summary(tmp_path, "b.line", "fast_hot", 0.87, 8.2)]
    result = subprocess.run(["tclsh", LARGEST] + [runs[k] for k in order], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines() if not line.startswith("#")}
    assert rows == {"q1_emitter": ["0.87", "fast_hot"], "supply": ["9.8", "tt"]}


@pytest.mark.parametrize("text, message", [
    ("rf tt: nf_db=3.2\n", "not a currents summary line"),
    ("currents tt: q1_emitter_ma=abc\n", "unreadable figure"),
    ("currents tt: q1_emitter_ma=0.5\n", "figures differ"),
])
def test_damaged_summary_fails(tmp_path, text, message):
    good = summary(tmp_path, "a.line", "tt", 0.52, 9.8)
    bad = tmp_path / "b.line"
    bad.write_text(text)
    result = subprocess.run(["tclsh", LARGEST, good, str(bad)], capture_output=True, text=True)
    assert result.returncode != 0 and message in result.stderr, result.stderr
