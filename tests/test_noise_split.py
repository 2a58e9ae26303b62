"""Shares of F - 1 for each instance, through noise_split.tcl."""

import math

import pytest

from test_measure import CASES, KT0_50, failed, figures, measure, ngspice

SPOT = 5.15e9
GAIN = 7.5  # from the source EMF to the output


def noise_file(folder, devices, gain=GAIN, spot=SPOT, extra=(), tag="5p15"):
    """devices: (name, share, parts), parts being (mechanism, fraction of the power) pairs."""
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
