import math
import numbers
from pathlib import Path

import numpy as np


def waveform(times, values, least: int = 2):
    """Times and values as flat arrays, checked to be finite, of equal length and on a rising time axis."""
    times = np.asarray(times, dtype=float).reshape(-1)
    values = np.asarray(values, dtype=float).reshape(-1)
    if times.shape != values.shape or len(times) < least:
        raise ValueError(f"times and values must be equal-length arrays of at least {least} samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("waveform contains a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise ValueError("waveform times must increase strictly")
    return times, values


def droop(times, voltage, change: float, end: float) -> float:
    """Output at the first load change less the lowest output from then up to end (V)."""
    times, voltage = waveform(times, voltage)
    if not times[0] <= change < end <= times[-1]:
        raise ValueError(f"waveform from {times[0]:.4g} s to {times[-1]:.4g} s does not cover "
                         f"the load change at {change:.4g} s and the end at {end:.4g} s")
    rest = np.interp(change, times, voltage)
    inside = (times > change) & (times < end)
    lowest = min(np.min(voltage[inside], initial=np.inf), np.interp(end, times, voltage), rest)
    return float(rest - lowest)


def settle_time(times, values, start: float, target: float, band: float) -> float:
    """Time after start from which the signal stays within target +- band.

    The crossing into the band is interpolated between samples. Raises
    ValueError when the last sample is outside the band.
    """
    times, values = waveform(times, values)
    if band <= 0:
        raise ValueError("band must be positive")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start:.4g} s is outside the waveform")
    window = times >= start
    t = np.concatenate([[start], times[window]])
    v = np.concatenate([[np.interp(start, times, values)], values[window]])
    error = np.abs(v - target)
    outside = np.flatnonzero(error > band)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError(f"signal never settles within {band:.4g} of {target:.4g}")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def worst(droops) -> tuple:
    """Name and value of the largest droop in a mapping of name to droop."""
    if not droops:
        raise ValueError("no droops to compare")
    for name, value in droops.items():
        if not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"droop {name} is not a finite number: {value!r}")
    name = max(droops, key=lambda key: droops[key])
    return name, float(droops[name])


def read_wrdata(path, columns: int = None, names=None) -> np.ndarray:
    """Numbers of an ngspice wrdata file as a (rows, columns) array.

    Give columns for a file without a header, or names when wr_vecnames put a
    header line of vector names first. Every other line must hold exactly that
    many finite numbers.
    """
    if (columns is None) == (names is None):
        raise ValueError("give either columns or names")
    if names is not None:
        names = [name.lower() for name in names]
        columns = len(names)
    if columns < 1:
        raise ValueError("columns must be positive")

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"wrdata file {path} does not exist")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if names is not None:
        if not lines:
            raise ValueError(f"wrdata file {path} is empty")
        found = [name.lower() for name in lines[0].split()]
        if found != names:
            raise ValueError(f"{path}: header {found} does not match {names}")
        lines = lines[1:]
    if not lines:
        raise ValueError(f"wrdata file {path} has no data")

    rows = []
    for number, line in enumerate(lines, start=1 + (names is not None)):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}: line {number} holds a non-finite value")
        rows.append(row)
    return np.array(rows)
