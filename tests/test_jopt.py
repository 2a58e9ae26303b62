import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "jopt"))

import jopt  # noqa: E402
import noisefit  # noqa: E402
import ngspice_io  # noqa: E402

CASES = ROOT / "tests/cases/jopt"


@pytest.fixture
def kit():
    # a missing simulator or kit is a failure here, never a skip
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return ngspice_io.kit_root()


# noise parameter fit

KNOWN = noisefit.NoiseParameters(fmin=1.12, rn=18.0, yopt=complex(0.011, -0.0065))


def synthetic(parameters=KNOWN):
    ys = 1 / noisefit.source_impedances()
    return ys, parameters.factor(ys)


def test_fit_recovers_known_parameters():
    fitted = noisefit.fit_noise_parameters(*synthetic())
    assert fitted.fmin == pytest.approx(KNOWN.fmin, rel=1e-9)
    assert fitted.rn == pytest.approx(KNOWN.rn, rel=1e-9)
    assert fitted.yopt.real == pytest.approx(KNOWN.yopt.real, rel=1e-9)
    assert fitted.yopt.imag == pytest.approx(KNOWN.yopt.imag, rel=1e-9)
    assert fitted.rms_error_db < 1e-9


def test_fit_with_measurement_scatter():
    ys, factor = synthetic()
    scatter = np.random.default_rng(7).normal(0.0, 0.003, factor.shape)
    fitted = noisefit.fit_noise_parameters(ys, factor * 10 ** (scatter / 10))
    # 3% still tells a factor of 2 in Rn or a flipped Bopt
    assert fitted.fmin == pytest.approx(KNOWN.fmin, rel=0.01)
    assert fitted.rn == pytest.approx(KNOWN.rn, rel=0.03)
    assert fitted.yopt.real == pytest.approx(KNOWN.yopt.real, rel=0.03)
    assert fitted.yopt.imag == pytest.approx(KNOWN.yopt.imag, rel=0.03)
    assert abs(fitted.yopt.imag + KNOWN.yopt.imag) > 0.5 * abs(KNOWN.yopt.imag)


def test_fit_tells_swapped_susceptance():
    swapped = noisefit.NoiseParameters(KNOWN.fmin, KNOWN.rn, KNOWN.yopt.conjugate())
    fitted = noisefit.fit_noise_parameters(*synthetic(swapped))
    assert fitted.yopt.imag == pytest.approx(-KNOWN.yopt.imag, rel=1e-9)


def test_fit_needs_four_sources():
    ys, factor = synthetic()
    with pytest.raises(ValueError):
        noisefit.fit_noise_parameters(ys[:3], factor[:3])


# known-answer noise figure

def pad_noise_figure(folder, circuit_temp_c, source_line=None):
    folder.mkdir(parents=True, exist_ok=True)
    # 6.02 dB T pad for 50 ohm (K = 2)
    source = source_line or ngspice_io.source_resistor("rs", "s", "a", 50, circuit_temp_c)
    lines = ["* matched 6 dB pad", "vs s 0 dc 0 ac 1", source,
             f"r1 a m {50 / 3:.12g}", f"r2 m o {50 / 3:.12g}", f"r3 m 0 {200 / 3:.12g}",
             "rl o 0 50 noisy=0", f".temp {circuit_temp_c:g}"]
    lines += ngspice_io.control_header()
    lines += ["noise v(o) vs lin 1 5.5g 5.5g", "write pad.raw inoise_spectrum", ".endc", ".end"]
    deck = folder / "pad.cir"
    deck.write_text("\n".join(lines) + "\n")
    ngspice_io.run_deck(deck)
    density = ngspice_io.read_input_noise(folder / "pad.raw", 5.5e9)
    return float(noisefit.db(noisefit.noise_factor(density, 50.0)))


def test_pad_at_290k(kit, tmp_path):
    assert pad_noise_figure(tmp_path, 16.85) == pytest.approx(6.0206, abs=0.001)


def test_pad_at_85c_with_source_at_290k(kit, tmp_path):
    # F = 1 + (L - 1) T/T0 = 1 + 3 x 358.15/290
    expected = 10 * np.log10(1 + 3 * 358.15 / 290)
    assert expected == pytest.approx(6.73, abs=0.005)
    assert pad_noise_figure(tmp_path, 85.0) == pytest.approx(expected, abs=0.001)


def test_instance_temp_sets_noise_at_tnom_plus_temp(kit, tmp_path):
    """ngspice 45 gives a temp=16.85 resistor the noise of 316.85 K, not 290 K.

    This is why source_resistor() uses dtemp. If this starts failing, the
    simulator has changed and the workaround can be reviewed.
    """
    reading = pad_noise_figure(tmp_path, 85.0, "rs s a 50 temp=16.85")
    expected = 10 * np.log10(316.85 / 290 + 3 * 358.15 / 290)
    assert reading == pytest.approx(expected, abs=0.001)


# reading ngspice output

def test_reader_reads_noise_case():
    density = ngspice_io.read_input_noise(CASES / "noise_5p5ghz.raw", 5.5e9)
    assert density == pytest.approx(1.7897e-9, rel=1e-12)
    assert noisefit.db(noisefit.noise_factor(density, 50.0)) == pytest.approx(6.0206, abs=0.001)


def test_reader_raises_on_missing_output(tmp_path):
    with pytest.raises(ngspice_io.SpiceError):
        ngspice_io.read_input_noise(tmp_path / "noise.raw", 5.5e9)


@pytest.mark.parametrize("keep", [0, 5, 11, 13])
def test_reader_raises_on_truncated_output(tmp_path, keep):
    lines = (CASES / "noise_5p5ghz.raw").read_text().splitlines()
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(lines[:keep]) + ("\n" if keep else ""))
    with pytest.raises(ngspice_io.SpiceError):
        ngspice_io.read_input_noise(path, 5.5e9)


@pytest.mark.parametrize("old, new", [
    ("1.789700000000000e-09", "1.7897e-0x"),
    ("No. Points: 1", "No. Points: one"),
    ("\t1\tinoise_spectrum", "\tinoise_spectrum"),
    ("Plotname: Noise Spectral Density Curves", "Plotname: AC Analysis"),
    ("5.500000000000000e+09", "5.850000000000000e+09"),
    ("1.789700000000000e-09", "nan"),
])
def test_reader_raises_on_garbled_output(tmp_path, old, new):
    text = (CASES / "noise_5p5ghz.raw").read_text()
    assert old in text
    path = tmp_path / "noise.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ngspice_io.SpiceError):
        ngspice_io.read_input_noise(path, 5.5e9)


def test_noise_factor_refuses_bad_density():
    for density in (0.0, -1e-9, float("nan")):
        with pytest.raises(ValueError):
            noisefit.noise_factor(density, 50.0)


# fit against ngspice's own .sp noise parameters

def test_fit_agrees_with_sp_noise(kit, tmp_path, record_property):
    corner = ngspice_io.CORNERS["tt"]
    density = 1.2
    curve = jopt.run_bias(tmp_path, [("tt", 1)])[("tt", 1)]
    target = density * 1e-3 * jopt.EMITTER_AREA_UM2
    vbe = jopt.base_voltage(curve, target)
    fit_folder = jopt.fresh_folder(tmp_path / "fit")
    sp_folder = jopt.fresh_folder(tmp_path / "sp")
    ngspice_io.run_decks([jopt.density_deck(fit_folder, corner, vbe, 1, 1),
                     jopt.sp_deck(sp_folder, corner, vbe)])
    point = jopt.read_density(fit_folder, "1x Nx=1", 1, 1, vbe)
    fitted = point.parameters
    reference = jopt.read_sp(sp_folder, corner)
    sp_current = -float(ngspice_io.read_raw(sp_folder / "op.raw")["i(vc)"][0])

    difference = fitted.nfmin_db - reference.nfmin_db
    for name, value in [("nfmin_fit_db", fitted.nfmin_db), ("nfmin_sp_db", reference.nfmin_db),
                        ("nfmin_difference_db", difference), ("rn_fit_ohm", fitted.rn),
                        ("rn_sp_ohm", reference.rn), ("zopt_fit_ohm", str(fitted.zopt)),
                        ("zopt_sp_ohm", str(reference.zopt))]:
        record_property(name, value)
    print(f"NF_MIN fit {fitted.nfmin_db:.4f} dB, .sp {reference.nfmin_db:.4f} dB, "
          f"difference {difference:+.1e} dB; Rn {fitted.rn:.1f} / {reference.rn:.1f} ohm; "
          f"Zopt {fitted.zopt:.1f} / {reference.zopt:.1f} ohm")

    assert point.ic == pytest.approx(target, rel=0.01)
    assert sp_current == pytest.approx(point.ic, rel=1e-6)
    # Both solve the same linear two-port, so only rounding and the bias
    # tee reactances differ (well under 1e-3 dB). 0.005 dB is half the shift
    # that a 300 K instead of 290 K reference would cause at this NF_MIN.
    assert abs(difference) < 0.005
    assert fitted.rn == pytest.approx(reference.rn, rel=0.01)
    assert abs(fitted.gamma_opt() - reference.gamma_opt()) < 0.005


# plateau and choice

def test_optimum_and_plateau_on_a_parabola():
    densities = np.logspace(-1.5, 0.5, 21)
    points = [jopt.DensityPoint("1x Nx=1", 1, 1, 0.8, j * 1e-3 * jopt.EMITTER_AREA_UM2,
                                noisefit.NoiseParameters(10 ** ((0.3 + 0.4 * np.log10(j) ** 2) / 10),
                                                      100.0, 1e-3 + 0j), 10.0)
              for j in densities]
    j_opt, floor_db = jopt.optimum(points)
    assert j_opt == pytest.approx(1.0, rel=1e-6)
    assert floor_db == pytest.approx(0.3, abs=1e-6)
    low_end = jopt.plateau_low_end(points, floor_db)
    assert low_end == pytest.approx(10 ** -0.5, rel=0.02)
