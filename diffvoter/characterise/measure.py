"""Waveform measurements"""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A figure that cannot be taken from a waveform"""


def read_table(path: Path, columns: list[str]) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames"""
    if not path.is_file():
        raise MeasurementError(f"{path.name}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path.name}: empty")
    header = lines[0].split()
    expected = ["time"] + columns
    if header != expected:
        raise MeasurementError(f"{path.name}: columns {header}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path.name}: line {number} is not numbers: {line[:60]!r}") from None
        if len(row) != len(expected):
            raise MeasurementError(f"{path.name}: line {number} has {len(row)} values, expected {len(expected)}")
        rows.append(row)
    if len(rows) < 3:
        raise MeasurementError(f"{path.name}: only {len(rows)} time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path.name}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(expected)}


def crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float:
    """First time after `after` at which the wave crosses level in the given direction"""
    above = wave >= level if rising else wave <= level
    for index in range(1, len(time)):
        if time[index] < after or not above[index] or above[index - 1]:
            continue
        t0, t1 = time[index - 1], time[index]
        v0, v1 = wave[index - 1], wave[index]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    direction = "rise" if rising else "fall"
    raise MeasurementError(f"the wave does not {direction} through {level:.4g} V after {after * 1e9:.4g} ns")


def last_crossing(time: np.ndarray, wave: np.ndarray, level: float, rising: bool, after: float = 0.0) -> float:
    """Last time after `after` at which the wave crosses level in the given direction"""
    above = wave >= level if rising else wave <= level
    found = [index for index in range(1, len(time)) if time[index] >= after and above[index] and not above[index - 1]]
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"the wave does not {direction} through {level:.4g} V after {after * 1e9:.4g} ns")
    index = found[-1]
    t0, t1 = time[index - 1], time[index]
    v0, v1 = wave[index - 1], wave[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def last_rise(time: np.ndarray, wave: np.ndarray, level: float, after: float = 0.0) -> float:
    """Time from which the wave stays at or above level to its end: its last
    rising crossing after `after`, or `after` where it is never below level"""
    if wave[-1] < level:
        raise MeasurementError(f"the wave ends at {wave[-1]:.4g} V, below {level:.4g} V")
    below = np.nonzero((wave < level) & (time >= after))[0]
    if not len(below):
        return float(after)
    index = int(below[-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def delay(time, source, output, vdd, source_rising, output_rising, after=0.0) -> float:
    """50% to 50%; the output is searched from `after` (the ramp's start), so a
    negative delay under a slow ramp is measured too"""
    start = crossing(time, source, vdd / 2, source_rising, after)
    return crossing(time, output, vdd / 2, output_rising, after) - start


def slew(time, output, vdd, rising, low=0.2, high=0.8, after=0.0) -> float:
    """Transition time between the slew thresholds"""
    first, second = (low, high) if rising else (high, low)
    start = crossing(time, output, first * vdd, rising, after)
    return crossing(time, output, second * vdd, rising, start) - start


def integral(time: np.ndarray, wave: np.ndarray, start: float = 0.0) -> float:
    keep = time >= start
    return float(np.trapezoid(wave[keep], time[keep]))


def settled(output: np.ndarray, vdd: float, rising: bool, tolerance: float = 0.01) -> bool:
    """The last point lies within tolerance of the rail it heads for"""
    final = output[-1]
    return final >= (1 - tolerance) * vdd if rising else final <= tolerance * vdd
