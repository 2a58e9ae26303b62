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


# Three levels 6 dB apart, read by twotone_pick.tcl

PICK_TONES = (5.45e9, 5.55e9)
PICK_TIMES = (60e-9, 90e-9, 120e-9)
PICK_OPTIONS = ["--tones", *PICK_TONES, "--times", *PICK_TIMES, "--level", -54]


def write_levels(folder, intercepts, spur=0.0, spur_level=None):
    # Level k (tone_dbm + 6k) runs until PICK_TIMES[k] with its own intercept.
    # A spur at a half-spacing bin, spur times that level's IM3, can sit in one level.
    f1, f2 = PICK_TONES
    # Fixed 2 ps steps as the deck takes them. Uneven steps spread the
    # error of linear interpolation into every bin, far above IM3 at -90 dBc.
    time = np.arange(int(round(PICK_TIMES[-1] / 2e-12)) + 1) * 2e-12
    rfout = np.zeros(time.size)
    start = 0.0
    for k, (end, intercept) in enumerate(zip(PICK_TIMES, intercepts)):
        level = -54 + 6 * k
        tone, im3, _ = two_tone(level, iip3_dbm=intercept)
        # Each window ends on its level's last sample, as the steps keep phase
        inside = ((time > start) | (k == 0)) & (time <= end + 1e-15)
        wave = (tone * np.cos(2 * math.pi * f1 * time) + tone * np.cos(2 * math.pi * f2 * time)
                + im3 * np.cos(2 * math.pi * (2 * f1 - f2) * time) + im3 * np.cos(2 * math.pi * (2 * f2 - f1) * time))
        if spur_level == k:
            wave = wave + spur * im3 * np.cos(2 * math.pi * (f1 - 0.5 * (f2 - f1)) * time)
        rfout = rfout + np.where(inside, wave, 0.0)
        start = end
    write_dat(folder / "twotone.dat", {"time": time, "rfout": rfout})


def test_pick_reads_a_clean_cubic(tmp_path):
    write_levels(tmp_path, (-9.0, -9.0, -9.0))
    values = figures(measure("twotone_pick", tmp_path, *PICK_OPTIONS))
    assert values["iip3_dbm"] == pytest.approx(-9.0, abs=0.02)
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert values["qualified"] == 1


@pytest.mark.parametrize("intercepts, tone_dbm, iip3_dbm", [
    ((-9.0, -9.0, -11.0), -54, -9.0),
    ((-7.0, -9.0, -9.0), -48, -9.0),
], ids=["high_bent", "low_bent"])
def test_pick_takes_the_pair_with_slope_nearest_three(tmp_path, intercepts, tone_dbm, iip3_dbm):
    # An intercept 2 dB off at one end level bends its pair's slope to 3.67
    write_levels(tmp_path, intercepts)
    values = figures(measure("twotone_pick", tmp_path, *PICK_OPTIONS))
    assert values["tone_dbm"] == tone_dbm
    assert values["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.02)
    assert values["qualified"] == 1


def test_pick_prefers_a_pair_clear_of_the_floor(tmp_path):
    # A spur at a tenth of the lowest level's IM3 leaves that pair 20 dB short
    write_levels(tmp_path, (-9.0, -9.0, -9.0), spur=0.3, spur_level=0)
    values = figures(measure("twotone_pick", tmp_path, *PICK_OPTIONS))
    assert values["tone_dbm"] == -48
    assert values["im3_margin_db"] > 20


def test_pick_names_an_unqualified_pair(tmp_path):
    # Every pair bent: the one nearest 3 is printed, and marked
    write_levels(tmp_path, (-5.0, -9.0, -14.0))
    values = figures(measure("twotone_pick", tmp_path, *PICK_OPTIONS))
    assert values["qualified"] == 0
    assert abs(values["im3_slope"] - 3.0) > 0.3


def test_pick_with_two_levels(tmp_path):
    write_levels(tmp_path, (-9.0, -12.0, -12.0))
    options = ["--tones", *PICK_TONES, "--times", 60e-9, 90e-9, 90e-9, "--level", -54]
    values = figures(measure("twotone_pick", tmp_path, *options))
    assert values["iip3_low_pair_dbm"] == values["iip3_high_pair_dbm"]
    assert values["tone_dbm"] == -54


@pytest.mark.parametrize("options, text", [
    (["--tones", *PICK_TONES, "--times", 10e-9, 90e-9, 120e-9, "--level", -54], "two beats"),
    (["--tones", 5.55e9, 5.45e9, "--times", *PICK_TIMES, "--level", -54], "rising"),
    (["--tones", *PICK_TONES, "--times", *PICK_TIMES], "--level"),
], ids=["short_level", "falling_tones", "no_level"])
def test_pick_rejects_bad_options(tmp_path, options, text):
    write_levels(tmp_path, (-9.0, -9.0, -9.0))
    failed(measure("twotone_pick", tmp_path, *options), text)


def test_pick_without_data_fails(tmp_path):
    failed(measure("twotone_pick", tmp_path, *PICK_OPTIONS), "twotone.dat")
