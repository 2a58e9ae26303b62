"""In-band IIP3 from a two-tone transient, through twotone.tcl."""

import math

import numpy as np
import pytest

from test_measure import failed, figures, measure, write_dat

F1, F2 = 5.495e9, 5.505e9
LOW = (0.1e-6, 0.3e-6, -36.0)
HIGH = (0.32e-6, 0.52e-6, -30.0)
OPTIONS = ["--tones", F1, F2, "--low", *LOW, "--high", *HIGH]


def two_tone(level_dbm, gain=5.0, iip3_dbm=-10.0, lower_share=1.0, upper_share=1.0):
    # Output amplitudes of a cubic amplifier: tones at gain A, IM3 at gain A (A / A_ip3)^2
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    intercept = math.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    im3 = gain * amplitude * (amplitude / intercept) ** 2
    return gain * amplitude, lower_share * im3, upper_share * im3


def write_run(folder, seed=1, spurs=(), **kind):
    # Each level runs on until the other starts, away from the windows' edges
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 4.5e-12, size=int(0.54e-6 / 3.25e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 0.54e-6]
    rfout = np.full(time.size, 0.45)
    spur = two_tone(LOW[2], **kind)[1]
    for start, end, level in ((0.0, 0.31e-6, LOW[2]), (0.31e-6, 1.0, HIGH[2])):
        tone, lower, upper = two_tone(level, **kind)
        inside = (time >= start) & (time < end)
        wave = (tone * np.cos(2 * math.pi * F1 * time + 0.3) + tone * np.cos(2 * math.pi * F2 * time - 1.0)
                + lower * np.cos(2 * math.pi * (2 * F1 - F2) * time + 2.0)
                + upper * np.cos(2 * math.pi * (2 * F2 - F1) * time - 0.5))
        for frequency, share in spurs:
            wave = wave + share * spur * np.cos(2 * math.pi * frequency * time + 0.7)
        rfout = rfout + np.where(inside, wave, 0.0)
    write_dat(folder / "twotone.dat", {"time": time, "rfout": rfout})


def test_cubic_amplifier_reads_its_intercept(tmp_path):
    write_run(tmp_path, iip3_dbm=-12.0)
    values = figures(measure("twotone", tmp_path, *OPTIONS))
    assert values["iip3_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert values["iip3_low_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert values["tone_slope"] == pytest.approx(1.0, abs=0.01)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("lower_share, upper_share", [(2.0, 1.0), (1.0, 2.0)], ids=["lower", "upper"])
def test_worse_im3_product_sets_the_intercept(tmp_path, lower_share, upper_share):
    # An IM3 product twice as large lowers the intercept by 3 dB, on either side
    write_run(tmp_path, iip3_dbm=-10.0, lower_share=lower_share, upper_share=upper_share)
    values = figures(measure("twotone", tmp_path, *OPTIONS))
    assert values["iip3_dbm"] == pytest.approx(-10.0 - 10 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("near, far", [(0.1, 0.01), (0.01, 0.1)], ids=["near", "far"])
def test_largest_half_spacing_bin_sets_the_margin(tmp_path, near, far):
    # Spurs at two empty bins, each a set share of the low level's IM3. The
    # high level's IM3 is 18 dB higher, so the low window sets the margin.
    half = 0.5 * (F2 - F1)
    write_run(tmp_path, spurs=[(F1 - half, near), (2 * F2 - F1 + half, far)])
    values = figures(measure("twotone", tmp_path, *OPTIONS))
    assert values["im3_margin_db"] == pytest.approx(20.0, abs=0.05)
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_clean_run_has_a_wide_margin(tmp_path):
    write_run(tmp_path)
    # Only the linear interpolation between uneven samples limits it
    assert figures(measure("twotone", tmp_path, *OPTIONS))["im3_margin_db"] > 40


@pytest.mark.parametrize("damage, text", [
    ("no_file", "twotone.dat"),
    ("no_column", "rfout"),
    ("nan", "line"),
    ("short", "not covered"),
    ("levels", "high level"),
    ("one_beat", "half their spacing"),
])
def test_damaged_input_fails(tmp_path, damage, text):
    write_run(tmp_path)
    path = tmp_path / "twotone.dat"
    options = list(OPTIONS)
    if damage == "no_file":
        path.unlink()
    elif damage == "no_column":
        path.write_text(path.read_text().replace("rfout", "vout", 1))
    elif damage == "nan":
        lines = path.read_text().splitlines(keepends=True)
        lines[40] = " 1.0e-10  nan\n"
        path.write_text("".join(lines))
    elif damage == "short":
        options[options.index("--high") + 2] = 0.8e-6
    elif damage == "levels":
        options[options.index("--high") + 3] = -40.0
    elif damage == "one_beat":
        options[options.index("--low") + 2] = 0.25e-6
    failed(measure("twotone", tmp_path, *options), text)
