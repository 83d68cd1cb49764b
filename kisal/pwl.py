import re
from pathlib import Path

import numpy as np

from .admissible import Admissible


def needed_breakpoints(admissible: Admissible, pattern, tolerance: float = 1e-9) -> np.ndarray:
    """Sample indices where the slope of the pattern changes, with both ends."""
    pattern = admissible.check(pattern)
    slopes = np.diff(pattern)
    bends = np.flatnonzero(np.abs(np.diff(slopes)) > tolerance * admissible.span) + 1
    return np.unique(np.concatenate([[0], bends, [len(pattern) - 1]]))


def write_pwl(path, admissible: Admissible, pattern, element: str = "Iload",
              positive: str = "vout", negative: str = "vss", delay: float = 0.0,
              hold: float = 0.5e-6, breakpoints=None) -> Path:
    """Write the pattern as a PWL current source for .include in a deck.

    The source sinks the load current from positive to negative. The pattern's
    t = 0 is placed at delay, and the last value is held to T + hold. Pass the
    union of two patterns' breakpoints to give both runs the same time points.
    """
    pattern = admissible.check(pattern)
    if breakpoints is None:
        breakpoints = needed_breakpoints(admissible, pattern)
    breakpoints = np.unique(np.asarray(breakpoints, dtype=int))
    if breakpoints[0] != 0 or breakpoints[-1] != admissible.steps:
        raise ValueError("breakpoints must include the first and the last sample")
    if hold <= 0 or delay < 0:
        raise ValueError("hold must be positive and delay non-negative")

    times = delay + admissible.dt * breakpoints
    values = pattern[breakpoints]
    lines = [f"{element} {positive} {negative} PWL("]
    lines += [f"+ {t:.12e} {value:.12e}" for t, value in zip(times, values)]
    lines.append(f"+ {delay + admissible.duration + hold:.12e} {values[-1]:.12e}")
    lines.append("+ )")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_pwl(path):
    """Time and value pairs of the single PWL source in a file written by write_pwl."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"PWL file {path} does not exist")
    text = path.read_text()
    lines = [line.strip() for line in text.splitlines()
             if line.strip() and not line.lstrip().startswith("*")]
    if not lines:
        raise ValueError(f"PWL file {path} is empty")

    header = re.fullmatch(r"(\S+)\s+(\S+)\s+(\S+)\s+PWL\s*\(\s*", lines[0], flags=re.IGNORECASE)
    if header is None:
        raise ValueError(f"{path}: first line is not a PWL source: {lines[0]!r}")
    if lines[-1] != "+ )":
        raise ValueError(f"{path}: PWL list is not closed")

    times, values = [], []
    for number, line in enumerate(lines[1:-1], start=2):
        match = re.fullmatch(rf"\+\s+({_NUMBER})\s+({_NUMBER})", line)
        if match is None:
            raise ValueError(f"{path}: line {number} is not a time and value pair: {line!r}")
        times.append(float(match.group(1)))
        values.append(float(match.group(2)))
    if len(times) < 2:
        raise ValueError(f"{path}: PWL needs at least two points")
    times, values = np.array(times), np.array(values)
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: PWL times do not increase")
    return times, values


def pattern_from_pwl(path, admissible: Admissible, delay: float = 0.0) -> np.ndarray:
    """Samples of a PWL file on the window's time grid."""
    times, values = read_pwl(path)
    grid = delay + admissible.times()
    if times[0] > grid[0] + 1e-15 or times[-1] < grid[-1] - 1e-15:
        raise ValueError("PWL file does not cover the window")
    return admissible.check(np.interp(grid, times, values))
