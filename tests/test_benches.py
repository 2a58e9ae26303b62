"""The tran bench reads every npn13G2 of the netlists at its own collector and emitter nets."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "huallo.spice"
NETLISTS = ROOT / "build" / "netlist"
TRAN = ROOT / "benches" / "tran.sp"


def spice_lines(text):
    # Continuation lines joined, comments dropped
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def subckt(text, name):
    inside, ports, body = False, None, []
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower() == ".ends":
            return ports, body
        elif inside:
            body.append(words)
    pytest.fail(f"no subcircuit {name}")


def bench_net(net, ports, connection, prefix):
    return connection[ports.index(net)] if net in ports else f"{prefix}.{net}"


def device_pairs(top_text, cells, bench_text):
    """(collector, emitter) bench nets of every npn13G2, by instance path."""
    dut = next(line.split() for line in spice_lines(bench_text) if line.split()[0] == "xdut")
    top_ports, top_body = subckt(top_text, dut[-1])
    top_connection = [("0" if net == "0" else net) for net in dut[1:-1]]
    pairs = {}
    for words in top_body:
        cell = next((word for word in reversed(words) if "=" not in word), None)
        if not words[0].lower().startswith("x") or cell not in cells:
            continue
        nodes = [word for word in words[1:] if "=" not in word][:-1]
        connection = [bench_net(net, top_ports, top_connection, "xdut") for net in nodes]
        ports, body = subckt(cells[cell], cell)
        for device in body:
            if "npn13G2" not in device:
                continue
            collector, _, emitter = device[1:4]
            path = f"xdut.{words[0]}.{device[0]}".lower()
            pairs[path] = tuple(bench_net(net, ports, connection, f"xdut.{words[0]}").lower()
                                for net in (collector, emitter))
    return pairs


def deck_pairs(bench_text):
    pairs = {}
    pattern = re.compile(r"let\s+(vce_\w+)\s*=\s*v\(([^)]+)\)(?:\s*-\s*v\(([^)]+)\))?\s*$")
    for line in spice_lines(bench_text):
        match = pattern.match(line)
        if match:
            name, collector, emitter = match.groups()
            pairs[name] = (collector.lower(), (emitter or "0").lower())
    written = next((line.split()[2:] for line in spice_lines(bench_text) if line.startswith("wrdata tran.dat")), [])
    return {name: pair for name, pair in pairs.items() if name in written}


def unread(top_text, cells, bench_text):
    read = set(deck_pairs(bench_text).values())
    return sorted(path for path, pair in device_pairs(top_text, cells, bench_text).items() if pair not in read)


@pytest.fixture
def design():
    cells = {}
    for cell in ("cb_stage", "ce_stage", "ef_buffer", "ptat_bias"):
        path = NETLISTS / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: run make netlist first"
        cells[cell] = path.read_text()
    return TOP.read_text(), cells, TRAN.read_text()


def test_every_npn_is_read_at_its_own_nets(design):
    top_text, cells, bench_text = design
    pairs = device_pairs(top_text, cells, bench_text)
    assert len(pairs) > 100
    assert unread(top_text, cells, bench_text) == []


def test_collector_off_the_supply_is_caught(design):
    # Q3's collector has its own feed, so reading it at vdd misses the device
    top_text, cells, bench_text = design
    pairs = device_pairs(top_text, cells, bench_text)
    assert pairs["xdut.xef.xq3a"] == ("xdut.xef.cq3", "rfout")
    wrong = bench_text.replace("let vce_q3 = v(xdut.xef.cq3) - v(rfout)", "let vce_q3 = v(vdd) - v(rfout)")
    assert wrong != bench_text
    assert unread(top_text, cells, wrong) == ["xdut.xef.xq3a", "xdut.xef.xq3b"]


def test_column_left_out_of_the_data_file_is_caught(design):
    top_text, cells, bench_text = design
    wrong = re.sub(r"(wrdata tran\.dat .*?) vce_qm", r"\1", bench_text)
    assert wrong != bench_text
    assert len(unread(top_text, cells, wrong)) == 16
