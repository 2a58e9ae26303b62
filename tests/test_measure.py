"""Measurement scripts of the benches, run through tclsh on data files with known answers."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "benches" / "measure"
CASES = ROOT / "tests" / "cases" / "measure"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KT0_50 = 4 * BOLTZMANN * 290.0 * 50.0


# Running the scripts

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def measure(script, folder, *options, env=None):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    environment.update(env or {})
    command = [tool("tclsh"), str(MEASURE / f"{script}.tcl"), *map(str, options)]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, capture_output=True, text=True, timeout=60, env=environment)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        values[name] = float(value)
    return values


def failed(result, text=""):
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
    assert text in result.stderr


def ngspice(deck, folder):
    result = subprocess.run([tool("ngspice"), "-b", "-n", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


# Data files in the wrdata layout

def write_dat(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in rows:
            handle.write("".join(f" {value: .8e} " for value in row) + "\n")


def replace_line(path, number, text):
    lines = Path(path).read_text().splitlines(keepends=True)
    lines[number] = text
    Path(path).write_text("".join(lines))


# rf.tcl

BAND_GRID = np.linspace(5.0e9, 6.0e9, 21)
WIDE_GRID = np.unique(np.concatenate([np.geomspace(0.05e9, 40e9, 120), BAND_GRID, [0.1e9, 2e9, 10e9, 30e9]]))


def db_to_gain(db):
    return 10 ** (np.asarray(db) / 20)


def rf_files(folder, nf_db=None, s11_db=None, gain_db=None, buffer_db=None,
             noise_grid=BAND_GRID, wide_grid=WIDE_GRID):
    """Flat responses unless given as functions of frequency."""
    nf = nf_db(noise_grid) if nf_db else np.full(noise_grid.size, 3.0)
    write_dat(folder / "rf_noise.dat", {
        "frequency": noise_grid,
        "inoise": np.sqrt((10 ** (nf / 10) - 1) * KT0_50),
    })
    s11 = db_to_gain(s11_db(wide_grid) if s11_db else np.full(wide_grid.size, -15.0))
    angle = 0.7
    write_dat(folder / "rf_ac.dat", {
        "frequency": wide_grid,
        "s11_re": s11 * math.cos(angle),
        "s11_im": s11 * math.sin(angle),
        "gain": db_to_gain(gain_db(wide_grid) if gain_db else np.full(wide_grid.size, 15.0)),
    })
    write_dat(folder / "rf_buf.dat", {
        "frequency": wide_grid,
        "gain": db_to_gain(buffer_db(wide_grid) if buffer_db else np.full(wide_grid.size, -1.0)),
    })


def test_rf_noise_factor_four_reads_6p02_db(tmp_path):
    # Added noise of three times the 290 K source's, so F = 4
    rf_files(tmp_path)
    write_dat(tmp_path / "rf_noise.dat", {
        "frequency": BAND_GRID,
        "inoise": np.full(BAND_GRID.size, math.sqrt(3 * KT0_50)),
    })
    values = figures(measure("rf", tmp_path))
    assert values["nf_db"] == pytest.approx(6.0206, abs=1e-4)
    assert values["nf_5p5_db"] == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("edge", ["low", "high"])
def test_rf_worst_at_either_band_edge(tmp_path, edge):
    # Each figure is worst at one edge, and worse still just outside the band
    def shape(inside, outside, worst):
        def curve(f):
            ghz = f / 1e9
            slope = (ghz - 5.15) / 0.7 if edge == "high" else (5.85 - ghz) / 0.7
            values = inside + (worst - inside) * slope
            return np.where((ghz < 5.149) | (ghz > 5.851), outside, values)
        return curve

    rf_files(tmp_path,
             nf_db=shape(2.0, 9.0, 3.5),
             s11_db=shape(-20.0, -3.0, -11.0),
             gain_db=shape(16.0, 5.0, 13.0))
    values = figures(measure("rf", tmp_path))
    assert values["nf_db"] == pytest.approx(3.5, abs=1e-6)
    assert values["s11_db"] == pytest.approx(-11.0, abs=1e-6)
    assert values["gain_db"] == pytest.approx(13.0, abs=1e-6)
    assert values["nf_5p5_db"] == pytest.approx(2.75, abs=1e-6)
    assert values["gain_5p5_db"] == pytest.approx(14.5, abs=1e-6)


def test_rf_spot_figures_are_interpolated(tmp_path):
    noise_grid = np.array([5.15e9, 5.4e9, 5.6e9, 5.85e9])
    wide_grid = np.array([0.1e9, 5.15e9, 5.4e9, 5.6e9, 5.85e9, 10e9, 30e9])
    rf_files(tmp_path, noise_grid=noise_grid, wide_grid=wide_grid,
             nf_db=lambda f: np.array([2.0, 2.0, 3.0, 3.0]),
             gain_db=lambda f: np.array([15.0, 15.0, 15.0, 17.0, 15.0, 10.0, 10.0]))
    values = figures(measure("rf", tmp_path))
    inoise = 0.5 * (math.sqrt((10 ** 0.2 - 1) * KT0_50) + math.sqrt((10 ** 0.3 - 1) * KT0_50))
    assert values["nf_5p5_db"] == pytest.approx(10 * math.log10(1 + inoise ** 2 / KT0_50), abs=1e-4)
    assert values["gain_5p5_db"] == pytest.approx(20 * math.log10(0.5 * (10 ** 0.75 + 10 ** 0.85)), abs=1e-4)


def test_rf_peaking_above_band_and_of_buffer(tmp_path):
    def gain(f):
        return np.where(f > 20e9, 17.5, np.where(f > 8e9, 12.0, 15.0)) - (f < 1e9) * 3.0

    def buffer(f):
        peak = np.where(np.isclose(f, 2e9), 2.0, -1.0)
        return np.where((f < 0.09e9) | (f > 31e9), 8.0, peak) - (np.abs(f - 5.85e9) < 1e6) * 0.5

    rf_files(tmp_path, gain_db=gain, buffer_db=buffer)
    values = figures(measure("rf", tmp_path))
    assert values["hf_peak_db"] == pytest.approx(2.5, abs=1e-6)
    assert values["buf_peak_db"] == pytest.approx(3.5, abs=1e-6)


def test_rf_options_rs_and_band(tmp_path):
    rf_files(tmp_path, gain_db=lambda f: np.where(f < 5.3e9, 11.0, 15.0))
    values = figures(measure("rf", tmp_path, "--rs", 100, "--band", 5.4e9, 5.6e9))
    # the same added noise against twice the source noise
    assert values["nf_db"] == pytest.approx(10 * math.log10(1 + (10 ** 0.3 - 1) / 2), abs=1e-4)
    assert values["gain_db"] == pytest.approx(15.0, abs=1e-6)


def test_rf_folder_from_environment(tmp_path):
    rf_files(tmp_path)
    values = figures(measure("rf", None, env={"SIGNOFF_DIR": str(tmp_path)}))
    assert values["nf_db"] == pytest.approx(3.0, abs=1e-6)
    failed(measure("rf", None), "SIGNOFF_DIR")


@pytest.mark.parametrize("damage, text", [
    ("no_buffer", "rf_buf.dat"),
    ("no_column", "s11_im"),
    ("truncated", "line 5"),
    ("nan", "line 5"),
    ("word", "line 5"),
    ("no_rows", "no data rows"),
    ("short_band", "not covered"),
    ("short_peaking", "peaking range"),
    ("zero_gain", "logarithm"),
])
def test_rf_damaged_input_fails(tmp_path, damage, text):
    rf_files(tmp_path)
    noise = tmp_path / "rf_noise.dat"
    if damage == "no_buffer":
        (tmp_path / "rf_buf.dat").unlink()
    elif damage == "no_column":
        write_dat(tmp_path / "rf_ac.dat", {"frequency": WIDE_GRID, "s11_re": WIDE_GRID * 0, "gain": WIDE_GRID * 0 + 1})
    elif damage == "truncated":
        replace_line(noise, 4, " 5.15000000e+09 \n")
    elif damage == "nan":
        replace_line(noise, 4, " 5.15000000e+09  nan \n")
    elif damage == "word":
        replace_line(noise, 4, " 5.15000000e+09  1.2e-9x \n")
    elif damage == "no_rows":
        noise.write_text(" frequency       inoise\n")
    elif damage == "short_band":
        write_dat(noise, {"frequency": BAND_GRID[4:], "inoise": np.full(BAND_GRID.size - 4, 1e-9)})
    elif damage == "short_peaking":
        keep = WIDE_GRID < 25e9
        write_dat(tmp_path / "rf_ac.dat", {"frequency": WIDE_GRID[keep], "s11_re": WIDE_GRID[keep] * 0 + 0.1,
                                           "s11_im": WIDE_GRID[keep] * 0, "gain": WIDE_GRID[keep] * 0 + 1})
    elif damage == "zero_gain":
        write_dat(tmp_path / "rf_buf.dat", {"frequency": WIDE_GRID, "gain": WIDE_GRID * 0})
    failed(measure("rf", tmp_path), text)


@pytest.mark.parametrize("pad_temp, expected", [
    (16.85, 10 * math.log10(4.0)),
    (27.0, 10 * math.log10(1 + 3 * 300.15 / 290)),
    (85.0, 10 * math.log10(1 + 3 * 358.15 / 290)),
], ids=["pad_290K", "pad_27C", "pad_85C"])
def test_rf_noise_figure_of_a_6db_pad_from_ngspice(tmp_path, pad_temp, expected):
    deck = (CASES / "pad6db_noise.cir").read_text()
    assert ".param pad_temp = 16.85\n" in deck
    (tmp_path / "pad.cir").write_text(deck.replace(".param pad_temp = 16.85", f".param pad_temp = {pad_temp}"))
    ngspice(tmp_path / "pad.cir", tmp_path)
    values = figures(measure("rf", tmp_path))
    assert values["nf_db"] == pytest.approx(expected, abs=2e-3)
    assert values["nf_5p5_db"] == pytest.approx(expected, abs=2e-3)
    assert values["gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert values["s11_db"] < -60


# stab.tcl

STAB_GRID = np.concatenate([np.linspace(0.1e9, 30e9, 61), [40e9]])


def s_file(path, s11=0j, s12=0.5 + 0j, s21=0.5 + 0j, s22=0j, grid=STAB_GRID):
    columns = {"frequency": grid}
    for name, value in (("s11", s11), ("s12", s12), ("s21", s21), ("s22", s22)):
        value = np.broadcast_to(np.asarray(value, dtype=complex), grid.shape)
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    write_dat(path, columns)


def test_stab_matched_pad_reads_four(tmp_path):
    s_file(tmp_path / "stab_pdlow.dat")
    s_file(tmp_path / "stab_pdhigh.dat")
    values = figures(measure("stab", tmp_path))
    assert values["mu_min"] == pytest.approx(4.0, abs=1e-6)
    assert values["mu_min_pdlow"] == pytest.approx(4.0, abs=1e-6)
    assert values["mu_min_pdhigh"] == pytest.approx(4.0, abs=1e-6)


def test_stab_negative_resistance_port_reads_below_one(tmp_path):
    # Port 1 at -100 ohm against 50 ohm reflects S11 = 3
    s_file(tmp_path / "stab_pdlow.dat", s11=3.0, s12=0.05, s21=2.0, s22=0.2j)
    s_file(tmp_path / "stab_pdhigh.dat")
    values = figures(measure("stab", tmp_path))
    assert values["mu_min"] < 1
    assert values["mu_min"] == values["mu_min_pdlow"]


def test_stab_complex_two_port(tmp_path):
    s11 = 0.3 * np.exp(0.7j)
    s12 = 0.1 * np.exp(0.35j)
    s21 = 2.0 * np.exp(1.75j)
    s22 = 0.5 * np.exp(-1.05j)
    delta = s11 * s22 - s12 * s21
    expected = (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))
    s_file(tmp_path / "stab_pdlow.dat", s11, s12, s21, s22)
    s_file(tmp_path / "stab_pdhigh.dat")
    values = figures(measure("stab", tmp_path))
    assert values["mu_min"] == pytest.approx(expected, rel=1e-5)
    assert abs(s22 - delta * s11) != pytest.approx(abs(s22 - delta * np.conj(s11)), rel=1e-2)


@pytest.mark.parametrize("worse", ["pdlow", "pdhigh"])
def test_stab_worst_state_either_way(tmp_path, worse):
    # Feedback of 0.25 x 2 at one frequency gives mu = 2, and 40 GHz is outside the range
    grid = STAB_GRID
    s12 = np.where(np.isclose(grid, 12.06e9), 0.25, 0.5)
    s21 = np.where(np.isclose(grid, 12.06e9), 2.0, 0.5)
    s12 = np.where(grid > 35e9, 1.0, s12)
    s21 = np.where(grid > 35e9, 1.9, s21)
    other = "pdhigh" if worse == "pdlow" else "pdlow"
    s_file(tmp_path / f"stab_{worse}.dat", s12=s12, s21=s21)
    s_file(tmp_path / f"stab_{other}.dat", s12=0.4, s21=0.4)
    values = figures(measure("stab", tmp_path))
    assert values["mu_min"] == pytest.approx(2.0, abs=1e-6)
    assert values[f"mu_min_{worse}"] == pytest.approx(2.0, abs=1e-6)
    assert values[f"mu_min_{other}"] == pytest.approx(1 / 0.16, abs=1e-5)
    assert values["mu_min_freq_ghz"] == pytest.approx(12.06, abs=1e-6)


@pytest.mark.parametrize("worse", ["pdlow", "pdhigh"])
def test_stab_each_state_keeps_its_own_frequency(tmp_path, worse):
    # mu = 1 / |S12 S21| with matched ports: the worse state dips to 2 at
    # 12.06 GHz, the other to 3 at 3.09 GHz, so a swapped state moves both
    worse_at, other_at = STAB_GRID[24], STAB_GRID[6]
    other = "pdhigh" if worse == "pdlow" else "pdlow"
    for state, at, loop in ((worse, worse_at, 0.5), (other, other_at, 1 / 3)):
        s21 = np.where(STAB_GRID == at, loop / 0.5, 0.5)
        s_file(tmp_path / f"stab_{state}.dat", s12=0.5, s21=s21)
    result = measure("stab", tmp_path)
    values = figures(result)
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["mu_min", "mu_min_pdlow", "mu_min_pdhigh", "mu_min_freq_ghz",
                     "mu_min_pdlow_freq_ghz", "mu_min_pdhigh_freq_ghz"]
    assert values["mu_min"] == pytest.approx(2.0, abs=1e-6)
    assert values["mu_min_freq_ghz"] == pytest.approx(worse_at / 1e9, abs=1e-6)
    assert values[f"mu_min_{worse}"] == pytest.approx(2.0, abs=1e-6)
    assert values[f"mu_min_{worse}_freq_ghz"] == pytest.approx(worse_at / 1e9, abs=1e-6)
    assert values[f"mu_min_{other}"] == pytest.approx(3.0, abs=1e-6)
    assert values[f"mu_min_{other}_freq_ghz"] == pytest.approx(other_at / 1e9, abs=1e-6)


@pytest.mark.parametrize("damage, text", [
    ("garbled", "does not parse"),
    ("no_file", "stab_pdhigh.dat"),
    ("no_column", "s22_im"),
    ("short", "not covered"),
])
def test_stab_damaged_input_fails(tmp_path, damage, text):
    s_file(tmp_path / "stab_pdlow.dat")
    s_file(tmp_path / "stab_pdhigh.dat")
    high = tmp_path / "stab_pdhigh.dat"
    if damage == "garbled":
        replace_line(high, 7, " 3.0e9  0.0  0.0  0.5  0.0  0.5  0..0  0.0  0.0\n")
    elif damage == "no_file":
        high.unlink()
    elif damage == "no_column":
        high.write_text(high.read_text().replace("s22_im", "s22_xx"))
    elif damage == "short":
        s_file(high, grid=np.linspace(0.1e9, 20e9, 11))
    failed(measure("stab", tmp_path), text)


def test_stab_of_a_6db_pad_from_ngspice(tmp_path):
    ngspice(CASES / "pad6db_sp.cir", tmp_path)
    values = figures(measure("stab", tmp_path))
    assert values["mu_min"] == pytest.approx(4.0, abs=1e-3)
    assert values["mu_min_pdlow"] == pytest.approx(4.0, abs=1e-3)
    assert values["mu_min_pdhigh"] == pytest.approx(4.0, abs=1e-3)


# rin.tcl

def rin_file(folder, currents):
    write_dat(folder / "rin.dat", {"time": np.arange(len(currents)) * 1e-9, "ic1": currents})


@pytest.mark.parametrize("temp", [27.0, 85.0, -20.0])
def test_rin_from_settled_current(tmp_path, temp):
    rin_file(tmp_path, [0.0, 0.3e-3, 0.6e-3, 0.5e-3])
    expected = 1.018 * BOLTZMANN * (temp + 273.15) / CHARGE / 0.5e-3
    for result in (measure("rin", tmp_path, "--temp", temp),
                   measure("rin", tmp_path, env={"SIGNOFF_TEMP": str(temp)})):
        values = figures(result)
        assert values["rin_ohm"] == pytest.approx(expected, rel=1e-5)
        assert values["ic1_ma"] == pytest.approx(0.5, rel=1e-6)
    assert expected == pytest.approx({27.0: 52.66, 85.0: 62.84, -20.0: 44.41}[temp], abs=0.01)


@pytest.mark.parametrize("damage, text", [
    ("no_temp", "temperature"),
    ("no_column", "ic1"),
    ("negative", "positive"),
    ("no_file", "rin.dat"),
    ("truncated", "line 3"),
])
def test_rin_damaged_input_fails(tmp_path, damage, text):
    rin_file(tmp_path, [0.1e-3, 0.5e-3])
    options = ["--temp", 27]
    if damage == "no_temp":
        options = []
    elif damage == "no_column":
        write_dat(tmp_path / "rin.dat", {"time": [0.0, 1.0], "ie1": [0.5e-3, 0.5e-3]})
    elif damage == "negative":
        rin_file(tmp_path, [0.1e-3, -0.5e-3])
    elif damage == "no_file":
        (tmp_path / "rin.dat").unlink()
    elif damage == "truncated":
        replace_line(tmp_path / "rin.dat", 2, " 1.0e-09 \n")
    failed(measure("rin", tmp_path, *options), text)


# tran.tcl

RAMP = 0.1e-6
IDLE = (1.0e-6, 1.5e-6)
RIPPLE = (1.5e-6, 2.0e-6)
PD_ASSERTED = (2.0e-6, 2.5e-6)
PDOFF = (2.05e-6, 2.45e-6)
RELEASE = 2.5e-6
TONE = (3.5e-6, 3.5205e-6, 5.5e9)
END = 3.53e-6
IC1 = 2.0e-3
SOURCE_EMF = 2 * 0.01  # -30 dBm available from 50 ohm, 10 mV amplitude
TONE_GAIN_DB = 14.0
SCHEDULE = ["--ramp", RAMP, "--idle", *IDLE, "--ripple", *RIPPLE, "--pdoff", *PDOFF,
            "--release", RELEASE, "--tone", *TONE]


def tran_grid(seed=3):
    # Steps are uneven on purpose, dense early in the idle window and random in the tone
    generator = np.random.default_rng(seed)
    period = 1 / TONE[2]
    tone_steps = generator.uniform(period / 40, period / 15, size=int((END - TONE[0]) / period * 40))
    tone_times = TONE[0] + np.cumsum(tone_steps)
    pieces = [
        np.arange(0, IDLE[0], 1e-9),
        np.arange(IDLE[0], 1.25e-6, 0.2e-9),
        np.arange(1.25e-6, IDLE[1], 5e-9),
        np.arange(RIPPLE[0], RIPPLE[1], 0.25e-9),
        np.arange(PD_ASSERTED[0], TONE[0], 1e-9),
        [TONE[0]],
        tone_times[tone_times < END],
        [END],
    ]
    return np.unique(np.concatenate(pieces))


def release_response(time, release_tau, ring):
    at_release = 1e-6 * IC1
    since = time - RELEASE
    return IC1 + (at_release - IC1) * np.exp(-since / release_tau) * np.cos(2 * math.pi * ring * since)


def tran_columns(time, ramp_tau=50e-9, release_tau=80e-9, ring=0.0, ripple_tau=100e-9, vce_spikes=()):
    on = time >= RAMP
    pd = np.where((time >= PD_ASSERTED[0]) & (time < RELEASE), 1.0, 0.0)
    vdd = 1.5 * np.clip((time - RAMP) / 10e-9, 0, 1)

    # ic1 rises after the ramp, falls in power-down and rises again after the release
    ic1 = np.where(on, IC1 * (1 - np.exp(-(time - RAMP) / ramp_tau)), 0.0)
    at_pd = IC1 * (1 - math.exp(-(PD_ASSERTED[0] - RAMP) / ramp_tau))
    falling = at_pd * np.exp(-(time - PD_ASSERTED[0]) / 20e-9)
    ic1 = np.where(time >= PD_ASSERTED[0], falling, ic1)
    ic1 = np.where(time >= RELEASE, release_response(time, release_tau, ring), ic1)

    # Supply current is linear over the idle window, 6 to 10 mA, and 2 uA in power-down
    idd = np.where(on, 8e-3, 0.0)
    in_idle = (time >= IDLE[0]) & (time <= IDLE[1])
    idd = np.where(in_idle, 6e-3 + 4e-3 * (time - IDLE[0]) / (IDLE[1] - IDLE[0]), idd)
    idd = np.where(pd > 0.5, 2e-6, idd)

    omega = 2 * math.pi * TONE[2]
    tone = (time >= TONE[0]) & (time <= TONE[1])
    src = np.where(tone, SOURCE_EMF * np.sin(omega * time + 0.4), 0.0)
    gain = 10 ** (TONE_GAIN_DB / 20)
    rfout = 0.9 + np.where(tone, gain * SOURCE_EMF / 2 * np.sin(omega * time - 1.1)
                           + 3e-3 * np.sin(2 * omega * time), 0.0)
    kick = (time > RIPPLE[0]) & (time <= RIPPLE[1])
    rfout = rfout + np.where(kick, 2e-3 * np.exp(-(time - RIPPLE[0]) / ripple_tau)
                             * np.sin(2 * math.pi * 20e6 * (time - RIPPLE[0]) + 0.3), 0.0)

    vce_a = np.where(on, 1.2, 0.0)
    vce_b = np.where(on, 1.0, 0.0)
    for column, start, value in vce_spikes:
        target = vce_a if column == "a" else vce_b
        target[np.argmin(np.abs(time - start))] = value
    return {"time": time, "vdd": vdd, "idd": idd, "pd": pd, "ic1": ic1, "rfout": rfout,
            "src": src, "vcb2": np.where(on, 0.6, 0.0), "vcb3": np.where(on, 0.25, 0.0),
            "vce_q1": vce_a, "vce_q2": vce_b}


def ripple_reference(ripple_tau):
    time = np.linspace(*RIPPLE, 2_000_001)
    rfout = 2e-3 * np.exp(-(time - RIPPLE[0]) / ripple_tau) * np.sin(2 * math.pi * 20e6 * (time - RIPPLE[0]) + 0.3)
    span = RIPPLE[1] - RIPPLE[0]

    def peak_to_peak(start, end):
        part = rfout[(time >= RIPPLE[0] + start * span) & (time <= RIPPLE[0] + end * span)]
        return part.max() - part.min()

    return peak_to_peak(0.5, 1.0), peak_to_peak(0.75, 1.0) / peak_to_peak(0.0, 0.25)


def settling_reference(tau, start, end, event):
    # ic1 = IC1 (1 - exp(-(t - event) / tau)) reaches 98% of its mean over the window
    final = 1 - tau / (end - start) * (math.exp(-(start - event) / tau) - math.exp(-(end - event) / tau))
    return -1e6 * tau * math.log(1 - 0.98 * final)


def test_tran_known_figures(tmp_path):
    # The spike just after pd is asserted is a power-down sample
    spikes = [("a", 0.12e-6, 1.7), ("b", 3.51e-6, 1.4), ("b", PD_ASSERTED[0] + 1e-9, 1.6)]
    columns = tran_columns(tran_grid(), vce_spikes=spikes)
    write_dat(tmp_path / "tran.dat", columns)
    values = figures(measure("tran", tmp_path, *SCHEDULE))

    # A plain average of the uneven samples would read below 11 mW
    assert values["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert values["vcb2_idle_v"] == pytest.approx(0.6, rel=1e-6)
    assert values["vcb3_idle_v"] == pytest.approx(0.25, rel=1e-6)
    assert values["rfout_idle_v"] == pytest.approx(0.9, rel=1e-6)
    assert values["idd_pd_ua"] == pytest.approx(2.0, rel=1e-6)

    ripple, decay = ripple_reference(100e-9)
    assert values["ripple_mv"] == pytest.approx(1e3 * ripple, rel=1e-3)
    assert values["ripple_decay"] == pytest.approx(decay, rel=2e-3)
    assert values["ripple_decay"] < 1

    assert values["startup_ramp_us"] == pytest.approx(settling_reference(50e-9, *IDLE, RAMP), rel=1e-3)
    assert values["startup_ramp_us"] == pytest.approx(50e-3 * math.log(50), rel=1e-3)
    assert values["startup_release_us"] == pytest.approx(80e-3 * math.log(50), rel=1e-3)
    assert values["startup_us"] == values["startup_release_us"]

    assert values["gain_db"] == pytest.approx(TONE_GAIN_DB, abs=0.01)

    assert values["vce_max_v"] == pytest.approx(1.7)
    assert values["vce_off_max_v"] == pytest.approx(1.7)
    assert values["vce_on_max_v"] == pytest.approx(1.4)
    assert values["vce_on_q1_v"] == pytest.approx(1.2)
    assert values["vce_on_q2_v"] == pytest.approx(1.4)


def test_tran_slower_ramp_ringing_release_and_biased_vce_peak(tmp_path):
    columns = tran_columns(tran_grid(seed=8), ramp_tau=120e-9, release_tau=60e-9, ring=10e6,
                           vce_spikes=[("b", 0.11e-6, 1.3), ("a", 1.7e-6, 1.55)])
    write_dat(tmp_path / "tran.dat", columns)
    values = figures(measure("tran", tmp_path, *SCHEDULE))
    assert values["startup_us"] == pytest.approx(settling_reference(120e-9, *IDLE, RAMP), rel=1e-3)

    # The ringing enters the band long before it last leaves it
    time = np.linspace(RELEASE, TONE[0], 1_000_001)
    outside = np.abs(release_response(time, 60e-9, 10e6) / IC1 - 1) > 0.02
    last_exit = 1e6 * (time[np.nonzero(outside)[0][-1]] - RELEASE)
    first_entry = 1e6 * (time[np.argmin(outside)] - RELEASE)
    assert first_entry < 0.5 * last_exit
    assert values["startup_release_us"] == pytest.approx(last_exit, rel=2e-3)
    assert values["gain_db"] == pytest.approx(TONE_GAIN_DB, abs=0.01)
    assert values["vce_max_v"] == pytest.approx(1.55)
    assert values["vce_on_max_v"] == pytest.approx(1.55)
    assert values["vce_off_max_v"] == pytest.approx(1.3)
    assert values["vce_on_q1_v"] == pytest.approx(1.55)
    assert values["vce_on_q2_v"] == pytest.approx(1.0)


def test_tran_release_tail_ends_where_the_source_starts(tmp_path):
    # The source starts 0.3 us before the tone window and rectification lifts ic1
    # by 10% there, which must not count as the release still settling.
    time = tran_grid(seed=5)
    columns = tran_columns(time)
    lead_in = (time >= TONE[0] - 0.3e-6) & (time < TONE[0])
    omega = 2 * math.pi * TONE[2]
    columns["src"] = np.where(lead_in, SOURCE_EMF * np.sin(omega * time + 0.4), columns["src"])
    columns["ic1"] = np.where(lead_in | (time >= TONE[0]), 1.1 * columns["ic1"], columns["ic1"])
    write_dat(tmp_path / "tran.dat", columns)
    values = figures(measure("tran", tmp_path, *SCHEDULE))
    quiet_end = time[time < TONE[0] - 0.3e-6][-1]
    tail_start = RELEASE + 0.9 * (quiet_end - RELEASE)
    expected = settling_reference(80e-9, tail_start, quiet_end, RELEASE)
    assert values["startup_release_us"] == pytest.approx(expected, rel=1e-3)


def test_tran_vce_after_release_is_off_until_the_bias_settles(tmp_path):
    # 0.15 us after the release ic1 is already near idle, but the start-up
    # (0.313 us) has not passed, so the spike is an off-state one.
    spikes = [("b", RELEASE + 0.15e-6, 1.58), ("a", RELEASE + 0.5e-6, 1.45)]
    write_dat(tmp_path / "tran.dat", tran_columns(tran_grid(), vce_spikes=spikes))
    values = figures(measure("tran", tmp_path, *SCHEDULE))
    assert values["vce_off_max_v"] == pytest.approx(1.58)
    assert values["vce_on_max_v"] == pytest.approx(1.45)


def test_tran_rising_ripple_is_reported(tmp_path):
    write_dat(tmp_path / "tran.dat", tran_columns(tran_grid(), ripple_tau=-400e-9))
    values = figures(measure("tran", tmp_path, *SCHEDULE))
    ripple, decay = ripple_reference(-400e-9)
    assert decay > 1
    assert values["ripple_decay"] == pytest.approx(decay, rel=2e-3)
    assert values["ripple_mv"] == pytest.approx(1e3 * ripple, rel=1e-3)


def test_tran_tone_phase_and_window(tmp_path):
    # Half the source amplitude and a window that is not a whole number of periods
    columns = tran_columns(tran_grid(seed=5))
    columns["src"] = columns["src"] * 2
    write_dat(tmp_path / "tran.dat", columns)
    schedule = [str(value) for value in SCHEDULE]
    schedule[-2] = "3.5203e-06"
    values = figures(measure("tran", tmp_path, *schedule))
    assert values["gain_db"] == pytest.approx(TONE_GAIN_DB - 6.0206, abs=0.01)


@pytest.mark.parametrize("damage, text", [
    ("no_option", "--tone"),
    ("late_tone", "not covered"),
    ("unsettled", "not settled"),
    ("no_vce", "vce_"),
    ("no_src", "src"),
    ("no_vcb3", "vcb3"),
    ("backwards", "increasing"),
    ("nan", "does not parse"),
    ("no_file", "tran.dat"),
])
def test_tran_damaged_input_fails(tmp_path, damage, text):
    time = tran_grid()
    columns = tran_columns(time)
    schedule = list(SCHEDULE)
    if damage == "no_option":
        schedule = schedule[:-4]
    elif damage == "late_tone":
        schedule[-3:-1] = [3.52e-6, 3.6e-6]
    elif damage == "unsettled":
        wobble = 0.05 * IC1 * np.cos(2 * math.pi * 30e6 * time)
        columns["ic1"] = columns["ic1"] + wobble * (time > 3.3e-6)
    elif damage == "no_vce":
        del columns["vce_q1"], columns["vce_q2"]
    elif damage == "no_src":
        del columns["src"]
    elif damage == "no_vcb3":
        del columns["vcb3"]
    elif damage == "backwards":
        columns["time"] = time.copy()
        columns["time"][100] = columns["time"][98]
    if damage != "no_file":
        write_dat(tmp_path / "tran.dat", columns)
    if damage == "nan":
        replace_line(tmp_path / "tran.dat", 50, " 4.9e-08 nan 0 0 0 0 0 0 0 0\n")
    failed(measure("tran", tmp_path, *schedule), text)
