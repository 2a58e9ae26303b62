"""The two-tone plot's levels, read from synthetic runs of the model bench."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from test_measure import ROOT, tool, write_dat

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
F1, F2 = 5.45e9, 5.55e9


def write_records(folder, lower_im3=1e-5, upper_im3=2e-5):
    # Tones of 10 mV and IM3 products to 110 ns, doubled and octupled after 60 ns
    time = np.arange(55001) * 2e-12
    for corner in CORNERS:
        run = folder / f"rec_model.{corner}" / "spec" / "model" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("transistor_tone_dbm = -54\niip3_dbm = -8.5\n")
        scale = np.where(time <= 60e-9 + 1e-15, 1.0, 2.0)
        rfout = (0.01 * scale * (np.cos(2 * math.pi * F1 * time) + np.cos(2 * math.pi * F2 * time))
                 + lower_im3 * scale ** 3 * np.cos(2 * math.pi * (2 * F1 - F2) * time)
                 + upper_im3 * scale ** 3 * np.cos(2 * math.pi * (2 * F2 - F1) * time))
        write_dat(run / "twotone.dat", {"time": time, "rfout": rfout})


def draw(folder):
    if shutil.which("gnuplot") is None:
        pytest.fail("gnuplot is not installed")
    return subprocess.run([tool("tclsh"), str(ROOT / "plots" / "im3.tcl"), str(folder),
                           str(folder / "work"), str(folder / "im3.png")],
                          capture_output=True, text=True, timeout=300, cwd=ROOT)


@pytest.mark.parametrize("lower, upper", [(1e-5, 2e-5), (2e-5, 1e-5)], ids=["upper", "lower"])
def test_levels_of_each_window(tmp_path, lower, upper):
    write_records(tmp_path, lower, upper)
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "im3.png").stat().st_size > 0
    blocks = [block.split("\n") for block in (tmp_path / "work" / "im3.dat").read_text().strip().split("\n\n\n")]
    assert len(blocks) == 4
    for block in blocks:
        low = [float(value) for value in block[0].split()]
        high = [float(value) for value in block[1].split()]
        assert low[0] == -54 and high[0] == -48
        # The worse product sets IM3, on either side
        assert low[1] == pytest.approx(-40.0, abs=0.05)
        assert low[2] == pytest.approx(20 * math.log10(2e-5), abs=0.05)
        assert high[1] == pytest.approx(-40.0 + 20 * math.log10(2), abs=0.05)
        assert high[2] == pytest.approx(20 * math.log10(16e-5), abs=0.05)


def test_missing_corner_fails(tmp_path):
    write_records(tmp_path)
    shutil.rmtree(tmp_path / "rec_model.slow_cold")
    result = draw(tmp_path)
    assert result.returncode == 1
    assert "command.log" in result.stderr


def test_log_without_intercept_fails(tmp_path):
    write_records(tmp_path)
    (tmp_path / "rec_model.tt" / "spec" / "model" / "tt" / "command.log").write_text("transistor_tone_dbm = -54\n")
    result = draw(tmp_path)
    assert result.returncode == 1
    assert "iip3_dbm" in result.stderr
