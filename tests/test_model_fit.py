"""The model's fit and its comparison with the transistors, on data with known answers."""

import cmath
import math
import re

import numpy as np
import pytest

from test_measure import failed, figures, measure, write_dat

FREQUENCIES = np.linspace(5.0e9, 6.0e9, 21)
RIN, LIN = 48.0, 0.45e-9
AV, F0, Q = 7.5, 5.62e9, 2.7
ROUT = 12.0
RFOUT_DC = 0.437
INOISE = 1.3e-9


def load(frequency):
    return 1.0 / (1e-3 + 2j * math.pi * frequency * 200e-15)


def chain(frequency, av=AV, f0=F0, q=Q, lin=LIN):
    # Band-pass behind ROUT into the mixer load, and rfin over the EMF
    zin = RIN + 2j * math.pi * frequency * lin
    open_gain = av / (1 + 1j * q * (frequency / f0 - f0 / frequency))
    h = open_gain * load(frequency) / (load(frequency) + ROUT)
    t = zin / (zin + 65.0)
    zo = 1.0 / (1.0 / ROUT + 1.0 / load(frequency))
    return zin, h, t, zo


def write_run(folder, **kind):
    columns = {name: [] for name in ("zin_re", "zin_im", "h_re", "h_im", "t_re", "t_im", "gain", "zo_re", "zo_im")}
    for frequency in FREQUENCIES:
        zin, h, t, zo = chain(frequency, **kind)
        for name, value in (("zin", zin), ("h", h), ("t", t), ("zo", zo)):
            columns[f"{name}_re"].append(value.real)
            columns[f"{name}_im"].append(value.imag)
        columns["gain"].append(abs(h * t) * 2)
    write_dat(folder / "model_ac.dat", {"frequency": FREQUENCIES, **{
        name: columns[name] for name in ("zin_re", "zin_im", "h_re", "h_im", "t_re", "t_im", "gain")}})
    write_dat(folder / "model_zo.dat", {"frequency": FREQUENCIES, "zo_re": columns["zo_re"], "zo_im": columns["zo_im"]})
    write_dat(folder / "model_noise.dat", {"frequency": FREQUENCIES, "inoise": np.full(FREQUENCIES.size, INOISE)})
    (folder / "model_op.txt").write_text(f"rfout_dc = {RFOUT_DC:e}\n")


def fit(folder, iip3_dbm=-10.0):
    return measure("model_fit", folder, "--iip3", iip3_dbm)


def test_fit_recovers_a_known_chain(tmp_path):
    write_run(tmp_path)
    values = figures(fit(tmp_path))
    transfer = abs(chain(5.5e9)[2])
    assert values["fit_rin_ohm"] == pytest.approx(RIN, rel=1e-5)
    assert values["fit_lin_nh"] == pytest.approx(LIN * 1e9, rel=1e-5)
    assert values["fit_av"] == pytest.approx(AV, rel=1e-4)
    assert values["fit_f0_ghz"] == pytest.approx(F0 * 1e-9, rel=1e-5)
    assert values["fit_q"] == pytest.approx(Q, rel=1e-4)
    assert values["fit_rout_ohm"] == pytest.approx(ROUT, rel=1e-4)
    # -10 dBm from 50 ohm is 0.1 V a tone at the source's terminals, 0.2 V of EMF
    assert values["fit_vip3_mv"] == pytest.approx(200.0 * transfer, rel=1e-5)
    assert values["fit_vn_nv"] == pytest.approx(INOISE * 1e9 * transfer, rel=1e-5)
    assert values["fit_error_db"] < 1e-3

    text = (tmp_path / "huallo_fit.spice").read_text()
    assert ".subckt huallo rfin rfout pd vdd vss" in text
    parameters = dict(re.findall(r"(\w+)=(\S+)", text))
    assert float(parameters["av"]) == pytest.approx(AV, rel=1e-4)
    assert float(parameters["vout_dc"]) == pytest.approx(RFOUT_DC)
    assert float(parameters["vip3"]) == pytest.approx(0.2 * transfer, rel=1e-5)


@pytest.mark.parametrize("f0", [5.3e9, 5.8e9], ids=["below", "above"])
def test_fit_follows_the_centre_either_side(tmp_path, f0):
    write_run(tmp_path, f0=f0)
    assert figures(fit(tmp_path))["fit_f0_ghz"] == pytest.approx(f0 * 1e-9, rel=1e-5)


def test_intercept_moves_with_its_power(tmp_path):
    # 6 dB more intercept power is twice the amplitude
    write_run(tmp_path)
    low = figures(fit(tmp_path, -16.0))["fit_vip3_mv"]
    high = figures(fit(tmp_path, -10.0))["fit_vip3_mv"]
    assert high / low == pytest.approx(10 ** 0.3, rel=1e-6)


def test_capacitive_input_fails(tmp_path):
    write_run(tmp_path, lin=-0.45e-9)
    failed(fit(tmp_path), "not resistive and inductive")


@pytest.mark.parametrize("missing", ["model_ac.dat", "model_zo.dat", "model_noise.dat", "model_op.txt"])
def test_missing_input_fails(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    failed(fit(tmp_path), missing)


def test_garbled_input_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "model_ac.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    failed(fit(tmp_path), "does not parse")


def test_missing_operating_point_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "model_op.txt").write_text("rfout = 0.4\n")
    failed(fit(tmp_path), "no rfout_dc")


def test_missing_intercept_fails(tmp_path):
    write_run(tmp_path)
    failed(measure("model_fit", tmp_path), "--iip3")


# The comparison: DIR holds the transistors' run, DIR/model the model's

def write_pair(folder, gain_db, model_gain_db, nf_offsets):
    # Gain flat in band, the model's noise figure off by a set amount at each frequency
    (folder / "model").mkdir()
    kt = 4 * 1.380649e-23 * 290.0 * 50.0
    nf = np.full(FREQUENCIES.size, 3.0)
    for side, gain, offsets in (("", gain_db, np.zeros(FREQUENCIES.size)), ("model", model_gain_db, nf_offsets)):
        target = folder / side
        write_dat(target / "model_ac.dat", {"frequency": FREQUENCIES, "gain": np.full(FREQUENCIES.size, 10 ** (gain / 20))})
        inoise = np.sqrt((10 ** ((nf + offsets) / 10) - 1) * kt)
        write_dat(target / "model_noise.dat", {"frequency": FREQUENCIES, "inoise": inoise})


@pytest.mark.parametrize("gain_db, model_gain_db", [(18.0, 18.4), (18.4, 18.0)], ids=["model_high", "model_low"])
def test_gain_error_is_a_magnitude(tmp_path, gain_db, model_gain_db):
    write_pair(tmp_path, gain_db, model_gain_db, np.zeros(FREQUENCIES.size))
    values = figures(measure("model_check", tmp_path))
    assert values["gain_error_db"] == pytest.approx(0.4, abs=1e-6)
    assert values["transistor_gain_db"] == pytest.approx(gain_db, abs=1e-6)
    assert values["model_gain_db"] == pytest.approx(model_gain_db, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_noise_band_error_takes_the_largest_in_band(tmp_path, order):
    # Offsets of 0.05 dB at 5.5 GHz, 0.3 dB at one band edge, and 1 dB outside the band
    offsets = np.full(FREQUENCIES.size, 0.05)
    edge = 3 if order > 0 else 17
    offsets[edge] = -0.3
    offsets[0 if order > 0 else -1] = 1.0
    write_pair(tmp_path, 18.0, 18.0, offsets)
    values = figures(measure("model_check", tmp_path))
    assert values["nf_error_db"] == pytest.approx(0.05, abs=1e-6)
    assert values["nf_band_error_db"] == pytest.approx(0.3, abs=1e-6)


def test_comparison_without_the_model_run_fails(tmp_path):
    write_pair(tmp_path, 18.0, 18.0, np.zeros(FREQUENCIES.size))
    (tmp_path / "model" / "model_ac.dat").unlink()
    failed(measure("model_check", tmp_path), "model_ac.dat")
