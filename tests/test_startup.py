"""Idle point and start-up of the short bench, through startup.tcl, against tran.tcl."""

import math

import numpy as np
import pytest

from test_measure import (IC1, IDLE, PDOFF, RAMP, RELEASE, SCHEDULE, TONE, failed, figures, measure,
                          settling_reference, tran_columns, tran_grid, write_dat)

STARTUP = ["--ramp", RAMP, "--idle", *IDLE, "--pdoff", *PDOFF, "--release", RELEASE, "--end", TONE[0]]
SHARED = ["power_mw", "vcb2_idle_v", "vcb3_idle_v", "rfout_idle_v", "idd_pd_ua",
          "startup_ramp_us", "startup_release_us", "startup_us"]
SHORT_COLUMNS = ["time", "vdd", "idd", "pd", "ic1", "rfout", "vcb2", "vcb3"]


def printed(result):
    assert result.returncode == 0, result.stderr
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def lead_in(columns):
    # The source starts 0.3 us before the tone window, as in the tran tests
    time = columns["time"]
    early = (time >= TONE[0] - 0.3e-6) & (time < TONE[0])
    columns["src"] = np.where(early, 0.02 * np.sin(2 * math.pi * TONE[2] * time), columns["src"])
    columns["ic1"] = np.where(early | (time >= TONE[0]), 1.1 * columns["ic1"], columns["ic1"])
    return columns


@pytest.mark.parametrize("case", ["plain", "slow_ramp_ringing", "source_lead_in"])
def test_figures_equal_those_of_tran_on_the_same_data(tmp_path, case):
    if case == "plain":
        columns = tran_columns(tran_grid())
    elif case == "slow_ramp_ringing":
        columns = tran_columns(tran_grid(seed=8), ramp_tau=120e-9, release_tau=60e-9, ring=10e6)
    else:
        columns = lead_in(tran_columns(tran_grid(seed=5)))
    write_dat(tmp_path / "tran.dat", columns)
    write_dat(tmp_path / "startup.dat", columns)
    long = printed(measure("tran", tmp_path, *SCHEDULE))
    short = printed(measure("startup", tmp_path, *STARTUP))
    assert list(short) == SHARED
    assert short == {name: long[name] for name in SHARED}


def test_known_figures_without_a_source(tmp_path):
    columns = tran_columns(tran_grid())
    write_dat(tmp_path / "startup.dat", {name: columns[name] for name in SHORT_COLUMNS})
    values = figures(measure("startup", tmp_path, *STARTUP))
    assert values["power_mw"] == pytest.approx(12.0, rel=1e-6)
    assert values["vcb2_idle_v"] == pytest.approx(0.6, rel=1e-6)
    assert values["vcb3_idle_v"] == pytest.approx(0.25, rel=1e-6)
    assert values["rfout_idle_v"] == pytest.approx(0.9, rel=1e-6)
    assert values["idd_pd_ua"] == pytest.approx(2.0, rel=1e-6)
    assert values["startup_ramp_us"] == pytest.approx(settling_reference(50e-9, *IDLE, RAMP), rel=1e-3)
    assert values["startup_release_us"] == pytest.approx(80e-3 * math.log(50), rel=1e-3)
    assert values["startup_us"] == values["startup_release_us"]


@pytest.mark.parametrize("slower", ["ramp", "release"])
def test_startup_is_the_slower_of_the_two(tmp_path, slower):
    taus = {"ramp_tau": 120e-9, "release_tau": 40e-9} if slower == "ramp" else {"ramp_tau": 40e-9, "release_tau": 120e-9}
    columns = tran_columns(tran_grid(), **taus)
    write_dat(tmp_path / "startup.dat", {name: columns[name] for name in SHORT_COLUMNS})
    values = figures(measure("startup", tmp_path, *STARTUP))
    assert values["startup_us"] == values[f"startup_{slower}_us"]
    other = "release" if slower == "ramp" else "ramp"
    assert values[f"startup_{other}_us"] < 0.6 * values["startup_us"]


@pytest.mark.parametrize("damage, text", [
    ("no_file", "startup.dat"),
    ("no_option", "--end"),
    ("no_vcb2", "vcb2"),
    ("unsettled", "not settled"),
    ("late_release", "must come before the end"),
    ("short", "not covered"),
    ("garbled", "does not parse"),
])
def test_damaged_input_fails(tmp_path, damage, text):
    time = tran_grid()
    columns = tran_columns(time)
    columns = {name: columns[name] for name in SHORT_COLUMNS}
    options = list(STARTUP)
    if damage == "no_option":
        options = options[:-2]
    elif damage == "no_vcb2":
        del columns["vcb2"]
    elif damage == "unsettled":
        columns["ic1"] = columns["ic1"] + 0.05 * IC1 * np.cos(2 * math.pi * 30e6 * time) * (time > 3.3e-6)
    elif damage == "late_release":
        options[options.index("--release") + 1] = 3.6e-6
    elif damage == "short":
        options[options.index("--end") + 1] = 3.6e-6
    if damage != "no_file":
        write_dat(tmp_path / "startup.dat", columns)
    if damage == "garbled":
        lines = (tmp_path / "startup.dat").read_text().splitlines(keepends=True)
        lines[30] = " 2.9e-08 1.5 0.008 0 0.0.1 0.9 0.6 0.25\n"
        (tmp_path / "startup.dat").write_text("".join(lines))
    failed(measure("startup", tmp_path, *options), text)
