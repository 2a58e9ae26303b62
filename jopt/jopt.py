#!/usr/bin/env python3
"""NF_MIN of npn13G2 against collector current density, and Q1's emitter count."""

import argparse
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import noisefit
import ngspice_io

FREQUENCY = 5.5e9
BAND_EDGE = 5.85e9
EMITTER_AREA_UM2 = 0.07 * 0.90
# Q1 collector at the rail clamp
VCE = 0.85
Q1_CURRENT = 0.52e-3
SLOW_HOT_CURRENT_RATIO = 0.88
DENSITIES = np.logspace(np.log10(0.02), np.log10(3.0), 25)
COUNTS = range(8, 61)
PLATEAU_DB = 0.1
CHECK_NX = 4

# ideal bias tee
BLOCK_F = 1e-6
CHOKE_H = 1e-3
LOAD_OHM = 50.0


@dataclass
class DensityPoint:
    device: str
    nx: int
    instances: int
    vbe: float
    ic: float
    parameters: noisefit.NoiseParameters
    nf_50_db: float

    @property
    def density(self):
        return self.ic * 1e3 / (EMITTER_AREA_UM2 * self.nx * self.instances)


@dataclass
class CountPoint:
    corner: str
    count: int
    vbe: float
    ic: float
    nf_db: dict
    le_h: dict

    @property
    def density(self):
        return self.ic * 1e3 / (EMITTER_AREA_UM2 * self.count)


def fresh_folder(path):
    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def write_deck(folder, lines):
    deck = Path(folder) / "deck.cir"
    deck.write_text("\n".join(lines) + "\n.end\n")
    return deck


def deck_header(title, corner):
    return [f"* {title}", ngspice_io.hbt_library(corner), f".temp {corner.temp_c:g}"]


# bias search

def bias_deck(folder, corner, nx):
    lines = deck_header(f"npn13G2 Nx={nx} collector current against VBE, {corner.name}", corner)
    lines += [f"vc c 0 {VCE}", "vb b 0 0.8", f"x1 c b 0 0 npn13G2 Nx={nx}"]
    lines += ngspice_io.control_header()
    lines += ["dc vb 0.55 1.0 0.5m", "write dc.raw v(b) i(vc)", ".endc"]
    return write_deck(folder, lines)


def read_bias(folder):
    data = ngspice_io.read_raw(Path(folder) / "dc.raw")
    vbe = np.real(data["v(b)"])
    ic = -np.real(data["i(vc)"])
    if np.any(np.diff(ic) <= 0):
        raise ngspice_io.SpiceError(f"{folder}: collector current not monotonic in VBE")
    return vbe, ic


def base_voltage(curve, ic):
    vbe, current = curve
    if not current[0] < ic < current[-1]:
        raise ValueError(f"{ic:g} A is outside the bias sweep")
    return float(np.interp(np.log(ic), np.log(current), vbe))


# noise parameters of a common-emitter device

def source_elements(impedance, frequency):
    """Series R, L and C for one source; C is the block capacitor unless Zs is capacitive."""
    omega = 2 * np.pi * frequency
    reactance = impedance.imag
    inductance = reactance / omega if reactance > 1e-6 else 0.0
    capacitance = BLOCK_F
    if reactance < -1e-6:
        # two capacitors in series would leave a node with no DC path
        capacitance = -1 / (omega * reactance)
    return impedance.real, inductance, capacitance


def effective_impedances(frequency):
    omega = 2 * np.pi * frequency
    impedances = []
    for impedance in noisefit.source_impedances():
        resistance, inductance, capacitance = source_elements(impedance, frequency)
        impedances.append(resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance))
    return np.array(impedances)


def source_network(index, impedance, frequency, corner):
    """Vs, a resistor at T0, and a series L and C to base b<index>."""
    resistance, inductance, capacitance = source_elements(impedance, frequency)
    lines = [f"vs{index} s{index} 0 dc 0 ac 1",
             ngspice_io.source_resistor(f"rs{index}", f"s{index}", f"r{index}", resistance, corner.temp_c)]
    node = f"r{index}"
    if inductance:
        lines.append(f"ls{index} r{index} l{index} {inductance:.9g}")
        node = f"l{index}"
    lines.append(f"cs{index} {node} b{index} {capacitance:.9g}")
    return lines


def density_deck(folder, corner, vbe, nx, instances, frequency=FREQUENCY):
    impedances = noisefit.source_impedances()
    lines = deck_header(f"npn13G2 noise parameters, {instances} x Nx={nx}, {corner.name}", corner)
    lines.append(f"vbb vbb 0 {vbe:.9g}")
    for index, impedance in enumerate(impedances):
        lines += source_network(index, impedance, frequency, corner)
        lines.append(f"lb{index} vbb b{index} {CHOKE_H:g}")
        lines += [f"x{index}q{unit} c{index} b{index} 0 0 npn13G2 Nx={nx}" for unit in range(instances)]
        lines += [f"vc{index} vc{index} 0 {VCE}",
                  f"lc{index} vc{index} c{index} {CHOKE_H:g}",
                  f"co{index} c{index} o{index} {BLOCK_F:g}",
                  f"rl{index} o{index} 0 {LOAD_OHM:g} noisy=0"]
    lines += ngspice_io.control_header()
    lines += ["op", "write op.raw all"]
    for index in range(len(impedances)):
        # one point only, so that the spectrum is the current plot
        lines += [f"noise v(o{index}) vs{index} lin 1 {frequency:g} {frequency:g}",
                  f"write noise{index}.raw inoise_spectrum"]
    lines.append(".endc")
    return write_deck(folder, lines)


def read_density(folder, device, nx, instances, vbe, frequency=FREQUENCY):
    folder = Path(folder)
    impedances = effective_impedances(frequency)
    op = ngspice_io.read_raw(folder / "op.raw")
    currents = np.array([-np.real(op[f"i(vc{index})"][0]) for index in range(len(impedances))])
    if np.ptp(currents) > 1e-6 * currents.mean():
        raise ngspice_io.SpiceError(f"{folder}: copies disagree on collector current {currents}")
    densities = [ngspice_io.read_input_noise(folder / f"noise{index}.raw", frequency)
                 for index in range(len(impedances))]
    factors = noisefit.noise_factor(densities, impedances.real)
    parameters = noisefit.fit_noise_parameters(1 / impedances, factors)
    return DensityPoint(device, nx, instances, vbe, float(currents.mean()), parameters,
                        float(noisefit.db(factors[0])))


# common-base input stage

def count_deck(folder, corner, vbe, count, frequencies=(FREQUENCY, BAND_EDGE)):
    lines = deck_header(f"common-base input stage, {count} x npn13G2 Nx=1, {corner.name}", corner)
    lines += ["vs s 0 dc 0 ac 1",
              ngspice_io.source_resistor("rs", "s", "a", 50, corner.temp_c),
              f"ce a e {BLOCK_F:g}",
              f"le e 0 {CHOKE_H:g}",
              f"vbb vbb 0 {vbe:.9g}",
              f"lb vbb b {CHOKE_H:g}",
              f"cbb b 0 {BLOCK_F:g}"]
    lines += [f"x{unit} c b e 0 npn13G2 Nx=1" for unit in range(count)]
    lines += [f"vc vc 0 {VCE}",
              f"lc vc c {CHOKE_H:g}",
              f"co c o {BLOCK_F:g}",
              f"rl o 0 {LOAD_OHM:g} noisy=0"]
    lines += ngspice_io.control_header()
    lines += ["op", "write op.raw i(vc) v(e) v(b)"]
    for index, frequency in enumerate(frequencies):
        # Le resonates the emitter node in the design, so we tune the ideal
        # Le at every frequency; left as a choke, 60 emitters lose 0.1 dB.
        omega = 2 * np.pi * frequency
        lines += [f"alter le = {CHOKE_H:g}",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let bnode = imag(-i(vs) / v(e)) + 1 / ({omega:.9g} * {CHOKE_H:g})",
                  f"let ltune = 1 / ({omega:.9g} * bnode)",
                  f"write tune{index}.raw ltune bnode",
                  "alter le = ltune",
                  f"noise v(o) vs lin 1 {frequency:g} {frequency:g}",
                  f"write noise{index}.raw inoise_spectrum"]
    lines.append(".endc")
    return write_deck(folder, lines)


def read_count(folder, corner, count, vbe, frequencies=(FREQUENCY, BAND_EDGE)):
    folder = Path(folder)
    op = ngspice_io.read_raw(folder / "op.raw")
    ic = -float(np.real(op["i(vc)"][0]))
    nf_db = {}
    le_h = {}
    for index, frequency in enumerate(frequencies):
        tune = ngspice_io.read_raw(folder / f"tune{index}.raw")
        le = float(np.real(tune["ltune"][0]))
        if not 0 < le < 1e-6:
            raise ngspice_io.SpiceError(f"{folder}: tuned Le of {le:g} H")
        le_h[frequency] = le
        density = ngspice_io.read_input_noise(folder / f"noise{index}.raw", frequency)
        nf_db[frequency] = float(noisefit.db(noisefit.noise_factor(density, 50.0)))
    return CountPoint(corner.name, count, vbe, ic, nf_db, le_h)


# ngspice's own two-port noise parameters

def sp_deck(folder, corner, vbe, nx=1, frequency=FREQUENCY):
    lines = deck_header(f"npn13G2 Nx={nx} two-port noise parameters from .sp, {corner.name}", corner)
    lines += ["vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
              f"cb p1 b {BLOCK_F:g}",
              f"vbb vbb 0 {vbe:.9g}",
              f"lb vbb b {CHOKE_H:g}",
              f"x1 c b 0 0 npn13G2 Nx={nx}",
              f"vc vc 0 {VCE}",
              f"lc vc c {CHOKE_H:g}",
              f"co c p2 {BLOCK_F:g}",
              "vp2 p2 0 dc 0 ac 0 portnum 2 z0 50"]
    lines += ngspice_io.control_header()
    lines += ["op", "write op.raw i(vc)",
              f"sp lin 1 {frequency:g} {frequency:g} 1",
              "write sp.raw nfmin rn sopt nf",
              ".endc"]
    return write_deck(folder, lines)


def read_sp(folder, corner):
    """ngspice's .sp noise parameters, restated against a 290 K source.

    ngspice normalises the noise to 4 k T at the circuit temperature, so
    F - 1 and Rn are scaled by T/T0 to compare with the .noise fit.
    """
    data = ngspice_io.read_raw(Path(folder) / "sp.raw")
    scale = (corner.temp_c + noisefit.KELVIN) / noisefit.T0
    fmin = 1 + (10 ** (np.real(data["nfmin"][0]) / 10) - 1) * scale
    rn = np.real(data["rn"][0]) * scale
    gamma = complex(data["sopt"][0])
    zopt = 50 * (1 + gamma) / (1 - gamma)
    return noisefit.NoiseParameters(float(fmin), float(rn), 1 / zopt)


# study

def run_bias(run_dir, keys):
    folders = {key: fresh_folder(run_dir / f"bias_{key[0]}_nx{key[1]}") for key in keys}
    ngspice_io.run_decks([bias_deck(folders[key], ngspice_io.CORNERS[key[0]], key[1]) for key in keys])
    return {key: read_bias(folders[key]) for key in keys}


def run_densities(run_dir, name, curve, targets, nx, instances):
    corner = ngspice_io.CORNERS["tt"]
    jobs = []
    for index, target in enumerate(targets):
        ic = target * 1e-3 * EMITTER_AREA_UM2 * nx * instances
        vbe = base_voltage(curve, ic / instances)
        folder = fresh_folder(run_dir / name / f"point{index:02d}")
        jobs.append((folder, vbe, density_deck(folder, corner, vbe, nx, instances)))
    ngspice_io.run_decks([deck for _, _, deck in jobs])
    device = f"{instances}x Nx={nx}"
    return [read_density(folder, device, nx, instances, vbe) for folder, vbe, _ in jobs]


def run_counts(run_dir, curves):
    jobs = []
    for corner_name, current in (("tt", Q1_CURRENT), ("slow_hot", Q1_CURRENT * SLOW_HOT_CURRENT_RATIO)):
        corner = ngspice_io.CORNERS[corner_name]
        for count in COUNTS:
            vbe = base_voltage(curves[(corner_name, 1)], current / count)
            folder = fresh_folder(run_dir / "count" / f"{corner_name}_n{count:02d}")
            jobs.append((folder, corner, count, vbe, count_deck(folder, corner, vbe, count)))
    ngspice_io.run_decks([job[-1] for job in jobs])
    return [read_count(folder, corner, count, vbe) for folder, corner, count, vbe, _ in jobs]


def optimum(points):
    """J_opt from a parabola in log J through the lowest sample and its neighbours."""
    log_j = np.log10([point.density for point in points])
    nfmin = np.array([point.parameters.nfmin_db for point in points])
    best = int(np.argmin(nfmin))
    if 0 < best < len(points) - 1:
        a, b, c = np.polyfit(log_j[best - 1:best + 2], nfmin[best - 1:best + 2], 2)
        if a > 0:
            return 10 ** (-b / (2 * a)), c - b * b / (4 * a)
    return 10 ** log_j[best], nfmin[best]


def plateau_low_end(points, floor_db):
    log_j = np.log10([point.density for point in points])
    nfmin = np.array([point.parameters.nfmin_db for point in points])
    limit = floor_db + PLATEAU_DB
    inside = np.flatnonzero(nfmin <= limit)
    first = inside[0]
    if first == 0:
        raise ValueError("NF_MIN plateau reaches the lowest density swept")
    fraction = (nfmin[first - 1] - limit) / (nfmin[first - 1] - nfmin[first])
    return 10 ** (log_j[first - 1] + fraction * (log_j[first] - log_j[first - 1]))


def nfmin_at(points, density):
    log_j = np.log10([point.density for point in points])
    nfmin = [point.parameters.nfmin_db for point in points]
    return float(np.interp(np.log10(density), log_j, nfmin))


def choose_count(points, floor_db, counts):
    """Best slow_hot NF at the band edge among counts whose tt density is on the plateau."""
    tt = {point.count: point for point in counts if point.corner == "tt"}
    hot = {point.count: point for point in counts if point.corner == "slow_hot"}
    candidates = [count for count in tt
                  if nfmin_at(points, tt[count].density) <= floor_db + PLATEAU_DB]
    if not candidates:
        raise ValueError("no emitter count puts 0.52 mA on the NF_MIN plateau")
    chosen = min(candidates, key=lambda count: hot[count].nf_db[BAND_EDGE])
    return chosen, candidates, tt[chosen], hot[chosen]


# outputs

def write_density_csv(path, points):
    columns = ["device", "j_ma_per_um2", "ic_ua", "vbe_v", "nfmin_db", "rn_ohm",
               "zopt_re_ohm", "zopt_im_ohm", "gamma_opt_mag", "gamma_opt_deg",
               "nf_50ohm_db", "fit_rms_db"]
    lines = [f"# Generated by make jopt: npn13G2 noise parameters against collector current "
             f"density at {FREQUENCY / 1e9:g} GHz and 27 C (tt) with VCE {VCE} V and the source at 290 K",
             ",".join(columns)]
    for point in points:
        parameters = point.parameters
        gamma = parameters.gamma_opt()
        lines.append(",".join([
            point.device, f"{point.density:.5g}", f"{point.ic * 1e6:.5g}", f"{point.vbe:.6f}",
            f"{parameters.nfmin_db:.4f}", f"{parameters.rn:.4g}",
            f"{parameters.zopt.real:.5g}", f"{parameters.zopt.imag:.5g}",
            f"{abs(gamma):.4f}", f"{np.degrees(np.angle(gamma)):.2f}",
            f"{point.nf_50_db:.4f}", f"{parameters.rms_error_db:.2e}"]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_count_csv(path, counts):
    columns = ["n_emitters"]
    for corner in ("tt", "slow_hot"):
        columns += [f"{corner}_ic_ma", f"{corner}_j_ma_per_um2", f"{corner}_nf_5p5ghz_db",
                    f"{corner}_nf_5p85ghz_db", f"{corner}_le_5p5ghz_nh", f"{corner}_le_5p85ghz_nh"]
    lines = [f"# Generated by make jopt: noise figure of a common-base input stage of N npn13G2 "
             f"(Nx=1) from a 50-ohm source at 290 K with Le tuned to the emitter node "
             f"at {Q1_CURRENT * 1e3:g} mA (tt 27 C) and "
             f"{Q1_CURRENT * SLOW_HOT_CURRENT_RATIO * 1e3:.4g} mA (slow_hot 85 C)", ",".join(columns)]
    by_key = {(point.corner, point.count): point for point in counts}
    for count in COUNTS:
        row = [str(count)]
        for corner in ("tt", "slow_hot"):
            point = by_key[(corner, count)]
            row += [f"{point.ic * 1e3:.5g}", f"{point.density:.5g}",
                    f"{point.nf_db[FREQUENCY]:.4f}", f"{point.nf_db[BAND_EDGE]:.4f}",
                    f"{point.le_h[FREQUENCY] * 1e9:.4g}", f"{point.le_h[BAND_EDGE] * 1e9:.4g}"]
        lines.append(",".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def plot(path, points, counts, floor_db, low_end, j_opt, chosen):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count, candidates, tt_point, hot_point = chosen
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)

    density = [point.density for point in points]
    left.axvspan(low_end, density[-1], color="0.9", lw=0, label="within 0.1 dB of the minimum")
    left.plot(density, [point.parameters.nfmin_db for point in points], "k.-", ms=4,
              label="NF_MIN, Nx=1, tt, 5.5 GHz")
    left.plot([j_opt], [floor_db], "kv", ms=6, label=f"J_opt = {j_opt:.2f} mA/um2")
    left.axvline(tt_point.density, color="C2", lw=1,
                 label=f"N = {count} at 0.52 mA: {tt_point.density:.2f} mA/um2")
    left.set_xscale("log")
    left.set_xlabel("collector current density (mA/um2)")
    left.set_ylabel("NF_MIN (dB)")
    left.legend(fontsize=7, loc="upper right")

    for corner, frequency, colour, line in (("tt", FREQUENCY, "C0", "-"),
                                            ("slow_hot", FREQUENCY, "C3", ":"),
                                            ("slow_hot", BAND_EDGE, "C3", "-")):
        series = [point for point in counts if point.corner == corner]
        right.plot([point.count for point in series], [point.nf_db[frequency] for point in series],
                   color=colour, ls=line, label=f"{corner}, {frequency / 1e9:g} GHz")
    right.axvspan(COUNTS[0], max(candidates), color="0.9", lw=0, label="density on the plateau")
    right.plot([count, count], [tt_point.nf_db[FREQUENCY], hot_point.nf_db[BAND_EDGE]], "o",
               color="C2", ms=5, label=f"chosen N = {count}")
    right.set_xlabel("Q1 emitters (Nx=1 instances)")
    right.set_ylabel("input stage NF at 50 ohm (dB)")
    right.legend(fontsize=7, loc="upper right")

    for axes in (left, right):
        axes.grid(True, which="both", lw=0.3)
        axes.tick_params(labelsize=8)
    figure.text(0.01, 0.01, "npn13G2 kit model, VCE 0.85 V, 50-ohm source at 290 K. "
                "Generated by make jopt.", fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", type=Path, required=True)
    parser.add_argument("--doc", type=Path, required=True)
    args = parser.parse_args(argv)
    started = time.monotonic()
    run_dir = args.run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)

    curves = run_bias(run_dir, [("tt", 1), ("tt", CHECK_NX), ("slow_hot", 1)])
    points = run_densities(run_dir, "density", curves[("tt", 1)], DENSITIES, 1, 1)
    j_opt, floor_db = optimum(points)
    low_end = plateau_low_end(points, floor_db)

    check_index = int(np.argmin(np.abs(np.log(DENSITIES / j_opt))))
    check_density = DENSITIES[check_index]
    checks = (run_densities(run_dir, "check_nx", curves[("tt", CHECK_NX)], [check_density], CHECK_NX, 1)
              + run_densities(run_dir, "check_units", curves[("tt", 1)], [check_density], 1, CHECK_NX))
    reference = points[check_index]

    counts = run_counts(run_dir, curves)
    chosen = choose_count(points, floor_db, counts)

    args.doc.mkdir(parents=True, exist_ok=True)
    write_density_csv(args.doc / "jopt.csv", points + checks)
    write_count_csv(args.doc / "jopt_count.csv", counts)
    plot(args.doc / "jopt.png", points, counts, floor_db, low_end, j_opt, chosen)

    print(f"{'J mA/um2':>9} {'IC uA':>8} {'NF_MIN dB':>9} {'Rn ohm':>7} {'Zopt ohm':>16} {'NF50 dB':>8}")
    for point in points:
        parameters = point.parameters
        print(f"{point.density:9.4f} {point.ic * 1e6:8.2f} {parameters.nfmin_db:9.3f} {parameters.rn:7.1f} "
              f"{parameters.zopt.real:7.1f}{parameters.zopt.imag:+8.1f}j {point.nf_50_db:8.3f}")
    print(f"J_opt = {j_opt:.3f} mA/um2, NF_MIN = {floor_db:.3f} dB; "
          f"within {PLATEAU_DB} dB from {low_end:.3f} mA/um2")
    for point in checks:
        print(f"{point.device} at {point.density:.3f} mA/um2: NF_MIN = {point.parameters.nfmin_db:.3f} dB "
              f"({point.parameters.nfmin_db - reference.parameters.nfmin_db:+.3f} dB against 1x Nx=1)")
    count, candidates, tt_point, hot_point = chosen
    print(f"Q1 = {count} x npn13G2 Nx=1: the best slow_hot NF at {BAND_EDGE / 1e9:g} GHz "
          f"({hot_point.nf_db[BAND_EDGE]:.2f} dB) among counts {min(candidates)} to {max(candidates)} "
          f"on the NF_MIN plateau; 0.52 mA gives {tt_point.density:.3f} mA/um2 "
          f"(tt NF {tt_point.nf_db[FREQUENCY]:.2f} dB at 5.5 GHz)")
    print(f"jopt: {time.monotonic() - started:.0f} s, decks in {run_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
