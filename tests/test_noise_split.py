"""Shares of F - 1 for each instance, through noise_split.tcl."""

import math

import pytest

from test_measure import CASES, KT0_50, failed, figures, measure, ngspice

SPOT = 5.15e9
GAIN = 7.5  # from the source EMF to the output


def noise_file(folder, devices, gain=GAIN, spot=SPOT, extra=(), tag="5p15", netlist=True):
    """devices: (name, share, parts), parts being (mechanism, fraction of the power) pairs.

    netlist: True writes run.sp with an instance for each device, a text is
    written as run.sp, and None writes none."""
    reference = KT0_50 * gain ** 2
    excess = sum(share for _, share, _ in devices)
    lines = [f"frequency = {spot:.10e}", f"inoise_spectrum = {math.sqrt(excess * KT0_50):.10e}"]
    for name, share, parts in devices:
        total = math.sqrt(share * reference)
        lines.append(f"onoise_{name} = {total:.10e}")
        for mechanism, fraction in parts:
            lines.append(f"onoise_{name}_{mechanism} = {math.sqrt(fraction) * total:.10e}")
    lines.append(f"onoise_spectrum = {math.sqrt(excess * reference):.10e}")
    lines.extend(extra)
    (folder / f"noise_split_{tag}.txt").write_text("\n".join(lines) + "\n")
    if netlist is True:
        netlist = deck_for(name for name, _, _ in devices)
    if netlist is not None:
        (folder / "run.sp").write_text(netlist)


def deck_for(devices):
    """A deck that holds each device's instance: a top-level name as a
    resistor, and every other instance path through subcircuits named after
    it, ending in an instance of a cell that the deck does not define (the kit's)."""
    scopes = {"": {}}
    for device in devices:
        parts = device.split(".")
        if len(parts) < 3:
            scopes[""][device] = f"{device} a 0 1k"
            continue
        path, scope = parts[1:-1], ""
        for depth, name in enumerate(path):
            if depth < len(path) - 1:
                cell = "cell_" + "_".join(path[:depth + 1])
                scopes.setdefault(scope, {})[name] = f"{name} a b {cell}"
                scope = cell
            else:
                scopes.setdefault(scope, {})[name] = f"{name} a b kitcell w=1u"
    lines = ["* test deck"]
    for scope in sorted(scope for scope in scopes if scope):
        lines += [f".subckt {scope} a b", *scopes[scope].values(), f".ends {scope}"]
    lines += [*scopes[""].values(), ".end"]
    return "\n".join(lines) + "\n"


HBT = [("ic", 0.5), ("ib", 0.2), ("rb", 0.2), ("rbi", 0.1)]
RESISTOR = [("body thermal noise", 0.8), ("body 1/f noise", 0.0),
            ("end 1 resistance thermal noise", 0.1), ("end 2 resistance thermal noise", 0.1)]
MOS = [("idid", 0.7), ("flicker", 0.0), ("flicker", 0.3)]

# Q1 as four units, a kit resistor, a coil, a MOS array, a top-level resistor,
# and an npn13G2 whose wrapper holds resistors of its own
CIRCUIT = (
    [(f"q.xdut.xcb.xq1_{unit}.qnpn13g2", 0.25, HBT) for unit in range(4)]
    + [("n.xdut.xce.xre.nr1", 0.08, RESISTOR),
       ("r.xdut.xl1.r1", 0.2, [("thermal", 1.0), ("1overf", 0.0)]),
       ("n.xdut.xbias.xmb1[0].nsg13_hv_pmos", 0.0015, MOS),
       ("n.xdut.xbias.xmb1[1].nsg13_hv_pmos", 0.0015, MOS),
       ("rpad", 0.006, [("thermal", 1.0)]),
       ("q.xdut.xef.xq3a.qnpn13g2", 0.009, HBT),
       ("r.xdut.xef.xq3a.rsub", 0.002, [("thermal", 1.0)]),
       ("r.xdut.xcb.xcr.r1", 0.0015, [("thermal", 1.0)])]
)


def test_units_are_charged_to_their_instance(tmp_path):
    noise_file(tmp_path, CIRCUIT)
    values = figures(measure("noise_split", tmp_path, "--spot", SPOT))
    excess = 1.0 + 0.08 + 0.2 + 0.003 + 0.006 + 0.011 + 0.0015
    assert values["f_minus_1"] == pytest.approx(excess, rel=1e-6)
    assert values["nf_db"] == pytest.approx(10 * math.log10(1 + excess), abs=1e-5)
    assert values["nf_inoise_db"] == pytest.approx(values["nf_db"], abs=1e-5)
    assert values["xdut_xcb_xq1"] == pytest.approx(1.0, rel=1e-6)
    assert values["xdut_xl1"] == pytest.approx(0.2, rel=1e-6)
    assert values["xdut_xce_xre"] == pytest.approx(0.08, rel=1e-6)
    assert values["xdut_xef_xq3a"] == pytest.approx(0.011, rel=1e-6)
    assert values["rpad"] == pytest.approx(0.006, rel=1e-6)
    # two MOS units of 0.0015 pass the 0.002 threshold together, one capacitor does not
    assert values["xdut_xbias_xmb1"] == pytest.approx(0.003, rel=1e-6)
    assert "xdut_xcb_xcr" not in values
    assert len(values) == 3 + 6


def test_shares_scale_with_the_source_resistance(tmp_path):
    # The same output noise against a 100-ohm source's is half the share
    noise_file(tmp_path, CIRCUIT)
    values = figures(measure("noise_split", tmp_path, "--spot", SPOT, "--rs", 100))
    assert values["xdut_xcb_xq1"] == pytest.approx(0.5, rel=1e-6)
    assert values["xdut_xl1"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_shares_are_ranked_and_cut_either_way(tmp_path, order):
    devices = [("ra", 0.3, []), ("rb", 0.5, []), ("rc", 0.0025, []), ("rd", 0.0015, [])]
    if order == "falling":
        devices.reverse()
    noise_file(tmp_path, devices)
    result = measure("noise_split", tmp_path, "--spot", SPOT)
    values = figures(result)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["f_minus_1", "nf_db", "nf_inoise_db", "rb", "ra", "rc"]
    assert values["rb"] == pytest.approx(0.5, rel=1e-6)
    assert values["ra"] == pytest.approx(0.3, rel=1e-6)
    assert values["f_minus_1"] == pytest.approx(0.804, rel=1e-6)


def test_spot_picks_its_own_file(tmp_path):
    noise_file(tmp_path, [("ra", 0.3, [])])
    noise_file(tmp_path, [("ra", 0.7, [])], spot=5.85e9, tag="5p85")
    assert figures(measure("noise_split", tmp_path, "--spot", 5.85e9))["ra"] == pytest.approx(0.7, rel=1e-6)
    assert figures(measure("noise_split", tmp_path, "--spot", 5.15e9))["ra"] == pytest.approx(0.3, rel=1e-6)


@pytest.mark.parametrize("spot", [5.15e9, 5.5e9, 5.85e9])
def test_network_shares_from_ngspice(tmp_path, spot):
    ngspice(CASES / "network_noise_split.cir", tmp_path)
    (tmp_path / "run.sp").write_text((CASES / "network_noise_split.cir").read_text())
    values = figures(measure("noise_split", tmp_path, "--spot", spot))
    assert values["xnet_xa"] == pytest.approx(0.2, rel=1e-4)
    assert values["xnet_xb"] == pytest.approx(1.8, rel=1e-4)
    assert values["rlead"] == pytest.approx(0.004, rel=1e-4)
    assert "rtail" not in values
    assert values["f_minus_1"] == pytest.approx(2.005, rel=1e-4)
    assert values["nf_db"] == pytest.approx(10 * math.log10(3.005), abs=1e-4)
    assert values["nf_inoise_db"] == pytest.approx(10 * math.log10(3.005), abs=1e-4)


@pytest.mark.parametrize("damage, text", [
    ("no_file", "noise_split_5p15.txt"),
    ("no_option", "--spot"),
    ("garbled", "does not parse"),
    ("nan", "not a finite number"),
    ("no_inoise", "inoise_spectrum"),
    ("frequency", "expected"),
    ("no_summary", "summary"),
    ("parts_counted", "add to"),
    ("two_totals", "different values"),
    ("same_name", "both print as"),
])
def test_damaged_input_fails(tmp_path, damage, text):
    devices = [("ra", 0.3, [("thermal", 1.0)]), ("q.xdut.xq1_0.qnpn13g2", 0.5, HBT)]
    extra = ()
    options = ["--spot", SPOT]
    path = tmp_path / "noise_split_5p15.txt"
    if damage == "no_option":
        options = []
    elif damage == "garbled":
        extra = ["onoise_rb 1.0e-10"]
    elif damage == "nan":
        extra = ["onoise_rx = nan"]
    elif damage == "frequency":
        options = ["--spot", 5.5e9]
    elif damage == "two_totals":
        extra = ["onoise_ra = 1.0e-12"]
    elif damage == "same_name":
        devices = [("r.xdut.xra.r1", 0.3, []), ("r.xdut_xra.r1", 0.5, [])]
    noise_file(tmp_path, devices, extra=extra)
    lines = path.read_text().splitlines()
    if damage == "no_file":
        path.unlink()
    elif damage == "no_inoise":
        path.write_text("\n".join(line for line in lines if not line.startswith("inoise")) + "\n")
    elif damage == "frequency":
        (tmp_path / "noise_split_5p5.txt").write_text(path.read_text())
    elif damage == "no_summary":
        path.write_text("\n".join(line for line in lines if not line.startswith("onoise_") or "spectrum" in line) + "\n")
    elif damage == "parts_counted":
        # a part that is not named after its device is taken for a device
        path.write_text(path.read_text().replace("onoise_ra_thermal", "onoise_ra.thermal"))
    failed(measure("noise_split", tmp_path, *options), text)


# The extracted core: the extraction numbers its devices, so the units of an
# array are the devices in one instance with the same cell, nets and parameters

EXTRACTED_DECK = """\
* run at ss, as signoff writes run.sp
.lib /opt/kit/models/cornerHBT.lib hbt_wcs
.include /opt/kit/models/sg13g2_bondpad.lib
.include cells.spice
.subckt coil a b ind=1n
l1 a mid {ind}
r1 mid b {2 * 3.14159265 * 5.5e9 * ind / 10}
.ends coil
.subckt huallo rfin rfout vss
xcb rfin e c rail vss cb_stage
xl1 c rail coil ind={l1}
.ends huallo
xdut pin rfout 0 huallo
rpad pin padc 15
.control
noise v(rfout) vs lin 1 5.15e9 5.15e9 1
x99 is not a card inside .control
.endc
.end
"""


def extracted_cells(units=range(5, 37)):
    lines = ["* The cells of bench noise_split_5p15", "* cb_stage, extracted by Magic",
             ".SUBCKT cb_stage rfin e c rail vss",
             "X0 rail vss cap_cmim l=60u w=60u",
             "X2 b vb vss rppd l=3.5u w=0.5u b=0"]
    for unit in units:
        # upper case and a continued card, as decks may have them
        lines.append(f"X{unit} c b e vss NPN13G2\n+ nx=1" if unit == 7 else f"X{unit} c b e vss npn13g2 nx=1")
    lines += ["XQL vdd lim c vss npn13g2 nx=1",
              "X40 c b e2 vss npn13g2 nx=1 ; its own emitter",
              "X41 c b e vss npn13g2 nx=2",
              "Cw0 b c 4.9e-15",
              "Rfloat0 net_112_75_68 0 1e15",
              ".ENDS cb_stage"]
    return "\n".join(lines) + "\n"


def extracted_files(folder, devices, cells=None):
    noise_file(folder, devices, netlist=EXTRACTED_DECK)
    (folder / "cells.spice").write_text(extracted_cells() if cells is None else cells)


Q1_UNITS = [(f"q.xdut.xcb.x{unit}.qnpn13g2", 0.03, HBT) for unit in range(5, 37)]
EXTRACTED = (
    # Q1's units between the other devices, as the noise plot has them
    Q1_UNITS[:10]
    + [("n.xdut.xcb.x2.nr1", 0.012, RESISTOR),
       ("q.xdut.xcb.xql.qnpn13g2", 0.004, HBT),
       ("q.xdut.xcb.x40.qnpn13g2", 0.03, HBT),
       ("q.xdut.xcb.x41.qnpn13g2", 0.05, HBT),
       ("r.xdut.xcb.rfloat0", 0.0001, [("thermal", 1.0)])]
    + Q1_UNITS[10:]
    + [("r.xdut.xl1.r1", 0.2, [("thermal", 1.0), ("1overf", 0.0)]),
       ("rpad", 0.006, [("thermal", 1.0)])]
)


def test_extracted_units_with_the_same_nets_are_one_array(tmp_path):
    extracted_files(tmp_path, EXTRACTED)
    result = measure("noise_split", tmp_path, "--spot", SPOT)
    values = figures(result)
    excess = 32 * 0.03 + 0.012 + 0.004 + 0.03 + 0.05 + 0.0001 + 0.2 + 0.006
    assert values["f_minus_1"] == pytest.approx(excess, rel=1e-6)
    # 32 units of 0.03 add up to Q1's 0.96, named after the instance, cell and count
    assert values["xdut_xcb_npn13g2_x32"] == pytest.approx(0.96, rel=1e-6)
    # another emitter net, or another Nx, is a device of its own
    assert values["xdut_xcb_x40"] == pytest.approx(0.03, rel=1e-6)
    assert values["xdut_xcb_x41"] == pytest.approx(0.05, rel=1e-6)
    assert values["xdut_xcb_x2"] == pytest.approx(0.012, rel=1e-6)
    assert values["xdut_xcb_xql"] == pytest.approx(0.004, rel=1e-6)
    assert values["xdut_xl1"] == pytest.approx(0.2, rel=1e-6)
    assert values["rpad"] == pytest.approx(0.006, rel=1e-6)
    assert not any(name.startswith("xdut_xcb_x5") or name == "xdut_xcb" for name in values)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["f_minus_1", "nf_db", "nf_inoise_db", "xdut_xcb_npn13g2_x32", "xdut_xl1",
                     "xdut_xcb_x41", "xdut_xcb_x40", "xdut_xcb_x2", "rpad", "xdut_xcb_xql"]


def test_two_devices_on_other_nets_are_not_grouped(tmp_path):
    cells = "\n".join([".subckt cb_stage rfin e c rail vss",
                       "X1 c b e vss npn13g2 nx=1",
                       "X2 c b e2 vss npn13g2 nx=1",
                       ".ends cb_stage"]) + "\n"
    extracted_files(tmp_path, [("q.xdut.xcb.x1.qnpn13g2", 0.3, HBT),
                               ("q.xdut.xcb.x2.qnpn13g2", 0.3, HBT)], cells)
    values = figures(measure("noise_split", tmp_path, "--spot", SPOT))
    assert values["xdut_xcb_x1"] == pytest.approx(0.3, rel=1e-6)
    assert values["xdut_xcb_x2"] == pytest.approx(0.3, rel=1e-6)
    assert len(values) == 3 + 2


def test_arrays_of_one_cell_and_count_are_named_apart(tmp_path):
    # Two arrays of four npn13g2 in one instance take their first units' names
    cells = "\n".join([".subckt cb_stage rfin e c rail vss",
                       *(f"X{unit} c b e vss npn13g2 nx=1" for unit in (3, 4, 8, 9)),
                       *(f"X{unit} c b e2 vss npn13g2 nx=1" for unit in (1, 5, 6, 7)),
                       ".ends cb_stage"]) + "\n"
    devices = [(f"q.xdut.xcb.x{unit}.qnpn13g2", 0.1 if unit in (3, 4, 8, 9) else 0.05, HBT)
               for unit in range(1, 10) if unit != 2]
    extracted_files(tmp_path, devices, cells)
    values = figures(measure("noise_split", tmp_path, "--spot", SPOT))
    assert values["xdut_xcb_x3_npn13g2_x4"] == pytest.approx(0.4, rel=1e-6)
    assert values["xdut_xcb_x1_npn13g2_x4"] == pytest.approx(0.2, rel=1e-6)
    assert len(values) == 3 + 2


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_extracted_arrays_are_ranked_either_way(tmp_path, order):
    # Q1's 32 units of 0.03 against six other units of 0.2 on other emitters
    cells = "\n".join([".subckt cb_stage rfin e c rail vss",
                       *(f"X{unit} c b e vss npn13g2 nx=1" for unit in range(5, 37)),
                       *(f"X{unit} c b e2 vss npn13g2 nx=1" for unit in range(40, 46)),
                       "X2 b vb vss rppd l=3.5u w=0.5u b=0",
                       ".ends cb_stage"]) + "\n"
    devices = (Q1_UNITS + [(f"q.xdut.xcb.x{unit}.qnpn13g2", 0.2, HBT) for unit in range(40, 46)]
               + [("n.xdut.xcb.x2.nr1", 0.5, RESISTOR)])
    if order == "falling":
        devices.reverse()
    extracted_files(tmp_path, devices, cells)
    result = measure("noise_split", tmp_path, "--spot", SPOT)
    values = figures(result)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["f_minus_1", "nf_db", "nf_inoise_db",
                     "xdut_xcb_npn13g2_x6", "xdut_xcb_npn13g2_x32", "xdut_xcb_x2"]
    assert values["xdut_xcb_npn13g2_x6"] == pytest.approx(1.2, rel=1e-6)
    assert values["xdut_xcb_npn13g2_x32"] == pytest.approx(0.96, rel=1e-6)
    assert values["f_minus_1"] == pytest.approx(2.66, rel=1e-6)


@pytest.mark.parametrize("count", [27, 28, 40])
def test_more_than_27_shares_are_cut_to_the_largest(tmp_path, count):
    # count shares from 0.003 up in steps of 0.001, and one below the threshold
    shares = [0.003 + 0.001 * k for k in range(count)]
    devices = [(f"r{k:02d}", share, [("thermal", 1.0)]) for k, share in enumerate(shares)]
    devices.append(("rsmall", 0.0015, [("thermal", 1.0)]))
    noise_file(tmp_path, devices[::-1] if count == 28 else devices)
    result = measure("noise_split", tmp_path, "--spot", SPOT)
    values = figures(result)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert len(names) <= 30
    assert values["f_minus_1"] == pytest.approx(sum(shares) + 0.0015, rel=1e-6)
    largest = [f"r{k:02d}" for k in reversed(range(count))]
    if count <= 27:
        assert names == ["f_minus_1", "nf_db", "nf_inoise_db", *largest]
        assert "rest" not in values
    else:
        assert names == ["f_minus_1", "nf_db", "nf_inoise_db", *largest[:25], "rest", "rest_count"]
        assert values["rest"] == pytest.approx(sum(shares[:count - 25]), rel=1e-5)
        assert values["rest_count"] == count - 25
        for k in range(count - 25, count):
            assert values[f"r{k:02d}"] == pytest.approx(shares[k], rel=1e-5)


def test_extracted_network_from_ngspice(tmp_path):
    deck = CASES / "extracted_noise_split.cir"
    ngspice(deck, tmp_path)
    (tmp_path / "run.sp").write_text(deck.read_text())
    result = measure("noise_split", tmp_path, "--spot", 5.5e9)
    values = figures(result)
    assert values["xnet_unit_x3"] == pytest.approx(0.9, rel=1e-4)
    assert values["xnet_x6"] == pytest.approx(0.9, rel=1e-4)
    assert values["xnet_x1"] == pytest.approx(0.1, rel=1e-4)
    assert values["xnet_x2"] == pytest.approx(0.1, rel=1e-4)
    assert values["rlead"] == pytest.approx(0.004, rel=1e-4)
    assert values["f_minus_1"] == pytest.approx(2.005, rel=1e-4)
    assert len(values) == 3 + 5


@pytest.mark.parametrize("damage, text", [
    ("no_netlist", "run.sp"),
    ("no_cells", "cells.spice"),
    ("unclosed", "ends inside .subckt cb_stage"),
    ("stray_ends", ".ends outside"),
    ("no_instance", "no instance x36 in subcircuit cb_stage"),
    ("no_subckt_name", ".subckt without a name"),
    ("bare_card", "x36 needs nets and a subcircuit"),
    ("card_twice", "x36 appears twice"),
    ("lone_continuation", "continues no card"),
    ("not_an_instance", "no subcircuit instance"),
    ("unclosed_control", ".control without .endc"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, damage, text):
    extracted_files(tmp_path, EXTRACTED)
    deck, cells = tmp_path / "run.sp", tmp_path / "cells.spice"
    if damage == "no_netlist":
        deck.unlink()
    elif damage == "no_cells":
        cells.unlink()
    elif damage == "unclosed":
        cells.write_text(cells.read_text().replace(".ENDS cb_stage", ""))
    elif damage == "stray_ends":
        cells.write_text(cells.read_text() + ".ends\n")
    elif damage == "no_instance":
        cells.write_text(cells.read_text().replace("X36 c b e vss npn13g2 nx=1\n", ""))
    elif damage == "no_subckt_name":
        cells.write_text(cells.read_text().replace(".SUBCKT cb_stage rfin e c rail vss", ".subckt"))
    elif damage == "bare_card":
        cells.write_text(cells.read_text().replace("X36 c b e vss npn13g2 nx=1", "X36"))
    elif damage == "card_twice":
        cells.write_text(cells.read_text().replace("XQL ", "X36 c b e vss npn13g2 nx=1\nXQL "))
    elif damage == "lone_continuation":
        cells.write_text("+ nx=1\n" + cells.read_text())
    elif damage == "not_an_instance":
        deck.write_text(deck.read_text().replace("xdut pin rfout 0 huallo", "xdut pin rfout 0 huallo\nrq a 0 1k"))
        noise_file(tmp_path, EXTRACTED + [("q.rq.xq1.q1", 0.1, HBT)], netlist=None)
    elif damage == "unclosed_control":
        deck.write_text(deck.read_text().replace(".endc\n", ""))
    failed(measure("noise_split", tmp_path, "--spot", SPOT), text)


def test_wired_deck_with_full_include_paths(tmp_path):
    # the wired benches run noise_split.run.sp, which includes the cells by their full path
    extracted_files(tmp_path, EXTRACTED)
    deck = (tmp_path / "run.sp").read_text()
    assert "cells.spice" in deck
    (tmp_path / "run.sp").unlink()
    (tmp_path / "noise_split.run.sp").write_text(deck.replace("cells.spice", str(tmp_path / "cells.spice")))
    values = figures(measure("noise_split", tmp_path, "--spot", SPOT))
    assert values["xdut_xcb_npn13g2_x32"] == pytest.approx(32 * 0.03, rel=1e-6)
