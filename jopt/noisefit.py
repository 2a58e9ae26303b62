"""Noise factor from ngspice input noise, and the four noise parameters of a two-port."""

from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
KELVIN = 273.15


def noise_factor(inoise_density, source_resistance):
    """F from ngspice's inoise_spectrum (V/sqrt(Hz), referred to the source EMF).

    The source resistor must be at T0, so that its own share of inoise is
    exactly 4 k T0 Re(Zs).
    """
    inoise_density = np.asarray(inoise_density, dtype=float)
    source_resistance = np.asarray(source_resistance, dtype=float)
    if np.any(~np.isfinite(inoise_density)) or np.any(inoise_density <= 0):
        raise ValueError(f"input noise density not positive and finite: {inoise_density}")
    if np.any(source_resistance <= 0):
        raise ValueError(f"source resistance not positive: {source_resistance}")
    return inoise_density**2 / (4 * BOLTZMANN * T0 * source_resistance)


def db(factor):
    return 10 * np.log10(factor)


@dataclass
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex
    rms_error_db: float = 0.0

    @property
    def nfmin_db(self):
        return float(db(self.fmin))

    @property
    def zopt(self):
        return 1 / self.yopt

    def gamma_opt(self, z0=50.0):
        return (self.zopt - z0) / (self.zopt + z0)

    def factor(self, ys):
        ys = np.asarray(ys, dtype=complex)
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2


def fit_noise_parameters(ys, factor):
    """Least-squares fit of F = Fmin + (Rn/Gs)|Ys - Yopt|^2 to measured F(Ys).

    Multiplied out, F = Rn |Ys|^2/Gs + (Fmin - 2 Rn Gopt) - 2 Rn Bopt Bs/Gs
    + Rn |Yopt|^2/Gs, which is linear in Rn, Fmin - 2 Rn Gopt, Rn Bopt and
    Rn |Yopt|^2.
    """
    ys = np.asarray(ys, dtype=complex)
    factor = np.asarray(factor, dtype=float)
    if ys.shape != factor.shape or ys.ndim != 1 or len(ys) < 4:
        raise ValueError("need at least four source admittances, each with one F")
    if np.any(ys.real <= 0):
        raise ValueError("every source admittance needs a positive real part")
    gs, bs = ys.real, ys.imag

    basis = np.column_stack([np.abs(ys) ** 2 / gs, np.ones_like(gs), bs / gs, 1 / gs])
    scale = np.abs(basis).max(axis=0)
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, factor, rcond=None)
    if rank < 4:
        raise ValueError("source admittances do not pin down four noise parameters")
    rn, offset, b_term, y_term = solution / scale

    if rn <= 0:
        raise ValueError(f"fit gives a non-positive Rn ({rn:g} ohm)")
    bopt = -b_term / (2 * rn)
    gopt_squared = y_term / rn - bopt**2
    if gopt_squared <= 0:
        raise ValueError("fit gives no positive Gopt")
    gopt = np.sqrt(gopt_squared)
    fmin = offset + 2 * rn * gopt

    parameters = NoiseParameters(float(fmin), float(rn), complex(gopt, bopt))
    residual = db(parameters.factor(ys)) - db(factor)
    parameters.rms_error_db = float(np.sqrt(np.mean(residual**2)))
    return parameters


def source_impedances(z0=50.0):
    """50 ohm, then |Gamma| = 0.5 on the axes and 0.8 on the diagonals."""
    gammas = [0.0]
    gammas += [0.5 * np.exp(1j * np.radians(a)) for a in (0, 90, 180, 270)]
    gammas += [0.8 * np.exp(1j * np.radians(a)) for a in (45, 135, 225, 315)]
    gammas = np.array(gammas)
    return z0 * (1 + gammas) / (1 - gammas)
