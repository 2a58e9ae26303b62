"""Running ngspice on IHP SG13G2 decks and reading its ASCII raw files."""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
JOBS = 2
TIMEOUT_S = 300


@dataclass(frozen=True)
class Corner:
    name: str
    hbt: str
    temp_c: float


CORNERS = {
    "tt": Corner("tt", "hbt_typ", 27.0),
    "slow_hot": Corner("slow_hot", "hbt_wcs", 85.0),
}


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not (kit / "libs.tech/ngspice/models/cornerHBT.lib").is_file():
        raise SpiceError(f"no {KIT} ngspice models under {kit}")
    return kit


def hbt_library(corner):
    return f".lib {kit_root()}/libs.tech/ngspice/models/cornerHBT.lib {corner.hbt}"


def source_resistor(name, plus, minus, ohms, circuit_temp_c, noise_temp_k=290.0):
    # ngspice 45 puts an instance temp= resistor's thermal noise at
    # tnom + temp (316.85 K for temp=16.85), so we hold it with dtemp.
    dtemp = noise_temp_k - 273.15 - circuit_temp_c
    return f"{name} {plus} {minus} {ohms:.9g} dtemp={dtemp:.6g}"


def control_header():
    return [
        ".control",
        "set num_threads=1",
        "set filetype=ascii",
        "option sparse",
        "option method=gear reltol=1e-4",
    ]


def run_deck(deck_path):
    """Run one deck in its own folder and return the log text."""
    deck_path = Path(deck_path)
    folder = deck_path.parent
    shutil.copy(kit_root() / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK=KIT)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=env, capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{deck_path} timed out after {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / (deck_path.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{deck_path} exited {result.returncode}\n{log[-2000:]}")
    for line in log.splitlines():
        lowered = line.lower()
        if "error" in lowered and "osdi" not in lowered:
            raise SpiceError(f"{deck_path}: {line}")
        if "singular matrix" in lowered or "timestep too small" in lowered:
            raise SpiceError(f"{deck_path}: {line}")
    return log


def run_decks(deck_paths, jobs=JOBS):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run_deck, deck_paths))


def read_raw(path):
    """Read a one-plot ASCII raw file into {name: array}; raise on anything odd."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no ngspice output at {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if not colon:
            raise SpiceError(f"{path}:{index + 1}: not a header line: {lines[index]!r}")
        header[key.strip()] = value.strip()
        index += 1
    try:
        flags = header["Flags"].split()
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise SpiceError(f"{path}: header incomplete or garbled") from error
    if index == len(lines) or count < 1 or points < 1:
        raise SpiceError(f"{path}: no variables or no points")
    complex_values = "complex" in flags

    names = []
    for row in lines[index + 1:index + 1 + count]:
        fields = row.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise SpiceError(f"{path}: bad variable line {row!r}")
        names.append(fields[1])
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise SpiceError(f"{path}: variable list truncated")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise SpiceError(f"{path}: {len(tokens)} value tokens, expected {points * (count + 1)}")
    values = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        block = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if block[0] != str(point):
            raise SpiceError(f"{path}: point {point} is numbered {block[0]!r}")
        for column, token in enumerate(block[1:]):
            try:
                if complex_values:
                    real, imaginary = token.split(",")
                    values[point, column] = complex(float(real), float(imaginary))
                else:
                    values[point, column] = float(token)
            except ValueError as error:
                raise SpiceError(f"{path}: value {token!r} does not parse") from error
    if not np.all(np.isfinite(values)):
        raise SpiceError(f"{path}: non-finite value")
    return {"plotname": header.get("Plotname", "")} | {
        name.lower(): values[:, column] for column, name in enumerate(names)
    }


def read_input_noise(path, frequency):
    """inoise_spectrum (V/sqrt(Hz)) at one frequency from a noise raw file."""
    data = read_raw(path)
    if not data["plotname"].startswith("Noise Spectral Density"):
        raise SpiceError(f"{path}: plot {data['plotname']!r} is not a noise spectrum")
    for name in ("frequency", "inoise_spectrum"):
        if name not in data:
            raise SpiceError(f"{path}: no {name} vector")
    frequencies = np.real(data["frequency"])
    if len(frequencies) != 1 or abs(frequencies[0] / frequency - 1) > 1e-9:
        raise SpiceError(f"{path}: frequency {frequencies} is not {frequency:g} Hz")
    return float(np.real(data["inoise_spectrum"][0]))
