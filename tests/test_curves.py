"""Datasheet curves: the figures that plots/curves.tcl computes itself, and its run checks."""

import math
import shutil
import statistics
import subprocess

import numpy as np
import pytest

from test_measure import KT0_50, ROOT, failed, figures, tool, write_dat

SCRIPT = ROOT / "plots" / "curves.tcl"
CASES = ROOT / "tests" / "cases" / "curves"

BAND = (5.15e9, 5.85e9)
AC_GRID = np.linspace(0.05e9, 30e9, 600)
NOISE_GRID = np.linspace(5.15e9, 5.85e9, 15)


def curves(*arguments):
    command = [tool("tclsh"), str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=ROOT)


def read_columns(path):
    return np.loadtxt(path, ndmin=2)


# rf curves

def rf_point(folder, inoise=None, s11=None, gain=None):
    """Flat responses unless given as arrays on the decks' grids."""
    inoise = np.full(NOISE_GRID.size, math.sqrt(KT0_50)) if inoise is None else inoise
    s11 = np.full(AC_GRID.size, -0.1 + 0j) if s11 is None else s11
    gain = np.full(AC_GRID.size, 10.0) if gain is None else gain
    write_dat(folder / "rf_noise.dat", {"frequency": NOISE_GRID, "inoise": inoise})
    write_dat(folder / "rf_ac.dat", {"frequency": AC_GRID, "s11_re": s11.real, "s11_im": s11.imag, "gain": gain})


def test_source_noise_alone_reads_3db_and_three_times_reads_6db(tmp_path):
    # Added noise equal to the 290 K source's gives F = 2, three times it F = 4
    inoise = np.full(NOISE_GRID.size, math.sqrt(KT0_50))
    inoise[7] = math.sqrt(3 * KT0_50)
    rf_point(tmp_path, inoise=inoise)
    values = figures(curves("rf", tmp_path, tmp_path / "tt"))
    assert values["nf_db"] == pytest.approx(6.0206, abs=1e-4)

    noise = read_columns(tmp_path / "tt.noise.dat")
    assert noise[:, 0] == pytest.approx(NOISE_GRID / 1e9)
    expected = np.full(NOISE_GRID.size, 3.0103)
    expected[7] = 6.0206
    assert noise[:, 1] == pytest.approx(expected, abs=1e-4)


def test_s11_and_gain_in_db_over_the_plotted_span(tmp_path):
    # |S11| of 0.5 at any angle is -6.02 dB, 0.1 is -20 dB; a gain of 10 is 20 dB
    s11 = np.where((AC_GRID > 5.4e9) & (AC_GRID < 5.6e9), 0.3 - 0.4j, -0.1 + 0j)
    gain = np.where((AC_GRID > 5.6e9) & (AC_GRID < 5.7e9), 5.0, 10.0)
    rf_point(tmp_path, s11=s11, gain=gain)
    values = figures(curves("rf", tmp_path, tmp_path / "tt"))
    assert values["s11_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert values["gain_db"] == pytest.approx(13.9794, abs=1e-4)

    ac = read_columns(tmp_path / "tt.ac.dat")
    shown = (AC_GRID >= 4e9) & (AC_GRID <= 7e9)
    assert ac[0, 0] == pytest.approx(4.0) and ac[-1, 0] == pytest.approx(7.0)
    rows = np.isin(np.round(ac[:, 0], 6), np.round(AC_GRID[shown] / 1e9, 6))
    assert ac[rows, 1] == pytest.approx(20 * np.log10(gain[shown]), abs=1e-6)
    assert ac[rows, 2] == pytest.approx(20 * np.log10(np.abs(s11[shown])), abs=1e-6)


def test_worst_in_band_leaves_out_points_beyond_the_band(tmp_path):
    # A deep notch just outside the band must not set the worst figures
    s11 = np.where((AC_GRID > 5.9e9) & (AC_GRID < 6.0e9), -0.9 + 0j, -0.1 + 0j)
    gain = np.where((AC_GRID > 5.0e9) & (AC_GRID < 5.1e9), 1.0, 10.0)
    rf_point(tmp_path, s11=s11, gain=gain)
    values = figures(curves("rf", tmp_path, tmp_path / "tt"))
    assert values["s11_db"] == pytest.approx(-20.0, abs=1e-6)
    assert values["gain_db"] == pytest.approx(20.0, abs=1e-6)


def test_missing_column_fails(tmp_path):
    rf_point(tmp_path)
    write_dat(tmp_path / "rf_ac.dat", {"frequency": AC_GRID, "s11_re": np.full(AC_GRID.size, 0.1),
                                       "gain": np.full(AC_GRID.size, 10.0)})
    failed(curves("rf", tmp_path, tmp_path / "tt"), "missing column s11_im")


def test_missing_noise_file_fails(tmp_path):
    rf_point(tmp_path)
    (tmp_path / "rf_noise.dat").unlink()
    failed(curves("rf", tmp_path, tmp_path / "tt"), "missing file")


def test_garbled_noise_value_fails(tmp_path):
    rf_point(tmp_path)
    lines = (tmp_path / "rf_noise.dat").read_text().splitlines(keepends=True)
    lines[3] = " 5.3e9 nan\n"
    (tmp_path / "rf_noise.dat").write_text("".join(lines))
    failed(curves("rf", tmp_path, tmp_path / "tt"), "does not parse")


def test_zero_gain_fails(tmp_path):
    gain = np.full(AC_GRID.size, 10.0)
    gain[109] = 0.0
    rf_point(tmp_path, gain=gain)
    failed(curves("rf", tmp_path, tmp_path / "tt"), "no logarithm")


# Histogram of the mismatch samples

def test_histogram_bins_and_spread(tmp_path):
    out = tmp_path / "histogram.dat"
    values = figures(curves("histogram", CASES / "values.csv", "rin", 6, 1.0, out))
    samples = [46.9, 44.0, 45.25, 49.0, 44.5, 46.0]
    assert values["count"] == 6
    assert values["min"] == pytest.approx(44.0)
    assert values["max"] == pytest.approx(49.0)
    assert values["mean"] == pytest.approx(statistics.mean(samples), abs=1e-4)
    assert values["sigma"] == pytest.approx(statistics.stdev(samples), abs=1e-4)

    # Each bin holds low <= value < high, and empty bins inside the range stay
    bins = read_columns(out)
    assert bins[:, 0].tolist() == [44.0, 45.0, 46.0, 47.0, 48.0, 49.0]
    assert bins[:, 1].tolist() == [45.0, 46.0, 47.0, 48.0, 49.0, 50.0]
    assert bins[:, 2].tolist() == [44.5, 45.5, 46.5, 47.5, 48.5, 49.5]
    assert bins[:, 3].tolist() == [2, 1, 2, 0, 0, 1]


def test_histogram_half_ohm_bins(tmp_path):
    out = tmp_path / "histogram.dat"
    figures(curves("histogram", CASES / "values.csv", "rin", 6, 0.5, out))
    bins = read_columns(out)
    assert bins[0, :2].tolist() == [44.0, 44.5]
    assert bins[:, 3].tolist() == [1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("case, count, text", [
    ("values.csv", 7, "holds 6 samples of rin, expected 7"),
    ("values_garbled.csv", 6, "not a finite number"),
    ("values_repeated.csv", 6, "sample 2 appears twice"),
    ("missing.csv", 6, "missing file"),
], ids=["short", "garbled", "repeated", "missing"])
def test_histogram_bad_samples_fail(tmp_path, case, count, text):
    failed(curves("histogram", CASES / case, "rin", count, 1.0, tmp_path / "histogram.dat"), text)
    assert not (tmp_path / "histogram.dat").exists()


# signoff sim logs

def run_log(folder, run, case, status):
    shutil.copy(CASES / case, folder / f"{run}.log")
    (folder / f"{run}.status").write_text(f"{status}\n")


def test_missed_row_with_every_sample_measured_passes(tmp_path):
    # A missed row makes signoff sim exit 1, and the figures are still good
    run_log(tmp_path, "rin.tt.300", "rin_missed.log", 1)
    result = curves("check", "rin.tt.300", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "" and result.stderr == ""


@pytest.mark.parametrize("run, case, status, text", [
    ("rin.tt.300", "rin_sample_failed.log", 1, "a run gave no figures"),
    ("rf.tt", "rf_none.log", 1, "a run gave no figures"),
    ("rf.tt", "rf_met.log", 2, "exited with 2"),
    ("rf.tt", "rf_unfinished.log", 0, "did not finish"),
    ("rin.tt", "rf_met.log", 0, "unexpected line"),
    ("noise.tt", "rf_met.log", 0, "unknown run noise.tt"),
], ids=["failed-sample", "no-figure", "status", "unfinished", "other-bench", "unknown-run"])
def test_failed_runs_fail(tmp_path, run, case, status, text):
    run_log(tmp_path, run, case, status)
    failed(curves("check", run, tmp_path), text)
