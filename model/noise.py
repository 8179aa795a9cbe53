"""Noise of the ring's frequency from .noise densities, and the A-weighted noise budget."""

from pathlib import Path

import numpy as np

from model.measure import MeasureError

FLICKER_MARKS = ("_flicker", "1/f", "1overf")


def read_raw(path):
    """Vectors of the one plot in an ASCII rawfile, as (names, table); names may repeat."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path.name}: {error}") from error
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
        raise MeasureError(f"{path.name} is not an ngspice ASCII rawfile") from error
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path.name} holds complex vectors")
    names = [line.split("\t")[2] for line in lines[index + 1:index + 1 + count]]
    body = lines[index + 1 + count:]
    if len(names) != count or not body or body[0].strip() != "Values:":
        raise MeasureError(f"{path.name} has a damaged variable list")
    try:
        values = [float(field) for line in body[1:] for field in line.split()]
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from error
    # each point starts with its index
    if len(values) != points * (count + 1):
        raise MeasureError(f"{path.name} holds {len(values)} numbers, {points * (count + 1)} expected")
    table = np.array(values).reshape(points, count + 1)[:, 1:]
    if points < 2 or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds too few points or a value that is not a number")
    return names, table.T


def split_densities(names, table, groups):
    """Output noise power densities of each device group, split into flicker and the rest.

    groups maps a label to the instance prefix of its devices (for example "xheader.").
    Returns the frequency, the total density and {label: (flicker, thermal)}, all in output units squared per hertz.
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise MeasureError("the noise table needs frequency and onoise_spectrum")
    frequency = table[0]
    total = table[names.index("onoise_spectrum")] ** 2
    devices = [name for name in names[1:] if name.startswith("onoise_") and name != "onoise_spectrum"]
    owners = {name for name in devices if any(other.startswith(name + "_") for other in devices)}
    parts = {}
    for label, prefix in groups.items():
        flicker = np.zeros_like(frequency)
        whole = np.zeros_like(frequency)
        for name, density in zip(names, table):
            if name not in devices or prefix not in name:
                continue
            owner = max((owner for owner in owners if name.startswith(owner + "_")), key=len, default=None)
            if owner is None:
                whole += density ** 2
            elif any(mark in name[len(owner):] for mark in FLICKER_MARKS):
                flicker += density ** 2
        if not np.any(whole > 0):
            raise MeasureError(f"no noise from the devices of {label}")
        parts[label] = (flicker, whole - flicker)
    return frequency, total, parts


def a_weighting(frequency):
    """A-weighting amplitude gain of IEC 61672, 1 at 1 kHz."""
    square = np.asarray(frequency, dtype=float) ** 2
    gain = 12194.0 ** 2 * square ** 2 / (
        (square + 20.6 ** 2) * np.sqrt((square + 107.7 ** 2) * (square + 737.9 ** 2)) * (square + 12194.0 ** 2))
    return gain * 10 ** (2.0 / 20)


def band_power(frequency, density, band, weighted=False, points=4000):
    """Integral of a one-sided density over the band, read log-log between its points, A-weighted if asked."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > band[0] or frequency[-1] < band[1]:
        raise MeasureError("the noise analysis does not cover the band")
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative")
    grid = np.geomspace(band[0], band[1], points)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    if weighted:
        values = values * a_weighting(grid) ** 2
    return float(np.trapezoid(values, grid))


def ring_frequency_density(f0, stage_density, ring_current):
    """Frequency noise of the ring from its devices, in Hz^2/Hz.

    A stage's noise current moves the charge of its transition, and one transition runs at a time with
    about twice the mean rail current, so the delay-weighted stage density gives S_f = f0^2 S_i / (2 I)^2.
    """
    return f0 ** 2 * np.asarray(stage_density) / (2 * ring_current) ** 2


def header_frequency_density(f0, current_density, ring_current, current_gain):
    """Frequency noise of the ring from its supply current, with current_gain = d ln f / d ln I, in Hz^2/Hz."""
    return (current_gain * f0 / ring_current) ** 2 * np.asarray(current_density)
