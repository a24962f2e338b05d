"""Input-referred noise of the comparator from the spectra of its noise bench.

Run by signoff after each run of bench/comparator_noise.sp, in the project's
root, with the run folder in SIGNOFF_DIR. The deck writes every output noise
spectrum to noise.raw and prints the noise bandwidth. The spectra are summed
by device kind from their names alone, because an extracted netlist numbers
its devices afresh.
"""

import os
import re
import sys

import numpy as np

MOS = re.compile(r"^onoise\.m\..*\.msky130_fd_pr__[np]fet_01v8$")
POLY = re.compile(r"^onoise_r\..*\.(rbody|rhead)$")
SOURCE = "onoise_rref"

# Thermal part of each kind, which must never be negative
THERMAL = {"mos": ".id", "poly": "_thermal", "source": "_thermal"}


class NoiseError(ValueError):
    """A spectrum file or run log that is missing, garbled or incomplete."""


def read_raw(path):
    """Read an ngspice ASCII raw file of real vectors into a dict of arrays."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read spectrum file {path}: {error.strerror}") from error
    header = {}
    index = 0
    while index < len(lines) and not lines[index].startswith("Variables:"):
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"spectrum file {path} has no variable or point count") from error
    if "complex" in header.get("Flags", ""):
        raise NoiseError(f"spectrum file {path} holds complex vectors; the deck must set sqrnoise")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise NoiseError(f"spectrum file {path} has a garbled variable line: {line!r}")
        names.append(fields[1])
    start = index + 1 + count
    if start >= len(lines) or not lines[start].startswith("Values:"):
        raise NoiseError(f"spectrum file {path} has no values after its {count} variables")
    numbers = []
    for line in lines[start + 1:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise NoiseError(f"spectrum file {path} has {len(numbers)} values for {count} vectors of {points} points")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError as error:
        raise NoiseError(f"spectrum file {path} has a value that is not a number: {error}") from error
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"spectrum file {path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def kind_of(name):
    """Device kind of an output noise spectrum's name, or None for parts and totals."""
    if MOS.match(name):
        return "mos"
    if POLY.match(name):
        return "poly"
    if name == SOURCE:
        return "source"
    return None


def band_power(frequency, spectrum, band):
    """Trapezoid integral of a spectrum over the intervals that end at or below band."""
    lower, upper = frequency[:-1], frequency[1:]
    width = (upper - lower) * (upper <= band * 1.0001) / 2
    return float(np.sum((spectrum[:-1] + spectrum[1:]) * width))


def shares(vectors, band):
    """Input-referred noise power in the band, in all and by device kind."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"the spectra lack {name}")
    frequency = vectors["frequency"]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the frequency axis does not rise")
    if band <= frequency[0] or band > frequency[-1] * 1.0001:
        raise NoiseError(f"the band edge {band:.4g} Hz is outside the sweep")
    if np.any(vectors["onoise_spectrum"] <= 0):
        raise NoiseError("the output noise spectrum is zero or negative")
    referral = vectors["inoise_spectrum"] / vectors["onoise_spectrum"]
    sums = {"mos": 0.0, "poly": 0.0, "source": 0.0}
    devices = {"mos": 0, "poly": 0, "source": 0}
    negative = []
    for name, spectrum in vectors.items():
        kind = kind_of(name)
        if kind is None:
            continue
        devices[kind] += 1
        thermal = vectors.get(name + THERMAL[kind])
        if thermal is None:
            raise NoiseError(f"the spectra lack the thermal part of {name}")
        if np.min(spectrum) < 0 or np.min(thermal) < 0:
            negative.append(name)
        sums[kind] += band_power(frequency, spectrum * referral, band)
    total = band_power(frequency, vectors["inoise_spectrum"], band)
    if negative:
        raise NoiseError(f"negative noise from {', '.join(negative)}")
    missing = [kind for kind, number in devices.items() if number == 0 or sums[kind] <= 0]
    if missing or total <= 0:
        raise NoiseError(f"no contribution from {', '.join(missing) or 'any device'}")
    if abs(sum(sums.values()) - total) >= 0.01 * total:
        raise NoiseError(f"the contributions add up to {sum(sums.values()):.4g} V2 against {total:.4g} V2 in all")
    return total, sums, devices


def read_figure(path, name):
    """Last value printed as 'name = number' in a run log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NoiseError(f"cannot read run log {path}: {error.strerror}") from error
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if not values:
        raise NoiseError(f"run log {path} prints no {name}")
    try:
        return float(values[-1])
    except ValueError as error:
        raise NoiseError(f"run log {path} prints {name} = {values[-1]}, which is not a number") from error


def figures(folder):
    """Noise figures of one run folder, and the count of spectra of each kind."""
    band = 1e6 * read_figure(os.path.join(folder, "run.log"), "noise_band_mhz")
    total, sums, devices = shares(read_raw(os.path.join(folder, "noise.raw")), band)
    values = {
        "noise_uv": 1e6 * np.sqrt(total),
        "noise_mos_pct": 100 * sums["mos"] / total,
        "noise_res_pct": 100 * (sums["poly"] + sums["source"]) / total,
    }
    return values, devices


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values, devices = figures(folder)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print(f"noise: {devices['mos']} MOS, {devices['poly']} poly resistor and {devices['source']} source spectra",
          file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
