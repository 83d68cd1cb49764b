import math
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Admissible:
    low: float = 2e-3                # A
    high: float = 4e-3               # A
    slew: float = 0.2e-3 / 1e-9      # A/s, math.inf for an amplitude bound only
    dt: float = 1e-9                 # s
    steps: int = 2000
    rest: float = 2e-3               # A, load at t = 0

    def __post_init__(self):
        if not self.low < self.high:
            raise ValueError(f"low bound {self.low} must be below high bound {self.high}")
        if not self.low <= self.rest <= self.high:
            raise ValueError(f"rest load {self.rest} is outside [{self.low}, {self.high}]")
        if not (self.slew > 0 and self.dt > 0 and self.steps >= 1):
            raise ValueError("slew, dt and steps must be positive")

    @property
    def duration(self) -> float:
        return self.steps * self.dt

    @property
    def change(self) -> float:
        """Largest change of the load from one sample to the next."""
        return self.slew * self.dt

    @property
    def span(self) -> float:
        return self.high - self.low

    def times(self) -> np.ndarray:
        return self.dt * np.arange(self.steps + 1)

    def check(self, pattern) -> np.ndarray:
        pattern = np.asarray(pattern, dtype=float)
        if pattern.shape != (self.steps + 1,):
            raise ValueError(f"pattern has shape {pattern.shape}, expected ({self.steps + 1},)")
        if not np.all(np.isfinite(pattern)):
            raise ValueError("pattern contains a non-finite value")
        return pattern

    def violation(self, pattern) -> float:
        """Worst distance by which a pattern leaves the set, in A."""
        pattern = self.check(pattern)
        worst = max(abs(pattern[0] - self.rest),
                    float(np.max(self.low - pattern)),
                    float(np.max(pattern - self.high)), 0.0)
        if math.isfinite(self.slew):
            worst = max(worst, float(np.max(np.abs(np.diff(pattern)))) - self.change)
        return worst

    def contains(self, pattern, tolerance: float = 1e-11) -> bool:
        return self.violation(pattern) <= tolerance


# PROJECTION

def project(admissible: Admissible, values) -> np.ndarray:
    """Euclidean projection onto the admissible set.

    The quadratic program is a chain, so it is solved exactly by dynamic
    programming: a forward pass keeps the derivative of each stage's cost-to-come
    as a monotone piecewise-linear function, and a backward pass clips each
    stage's minimiser to the slew window of the sample after it. The result is
    exact up to rounding (about 1e-18 A at these currents).
    """
    values = admissible.check(values)
    low, high, rest = admissible.low, admissible.high, admissible.rest
    if not math.isfinite(admissible.slew):
        result = np.clip(values, low, high)
        result[0] = rest
        return result

    change = admissible.change
    count = len(values)
    minimisers = np.empty(count)
    minimisers[0] = rest

    # forward pass
    segments = [[rest - change, rest + change, 0.0, 0.0]]  # [left, right, slope value at left, at right]
    for k in range(1, count):
        target = values[k]
        for segment in segments:
            segment[2] += segment[0] - target
            segment[3] += segment[1] - target
        segments = _restrict(segments, low, high)
        minimum = _zero_of(segments)
        minimisers[k] = minimum
        if k + 1 < count:
            segments = _widen(segments, minimum, change)

    # backward pass
    result = np.empty(count)
    result[-1] = minimisers[-1]
    for k in range(count - 2, 0, -1):
        following = result[k + 1]
        result[k] = min(max(minimisers[k], following - change, low), following + change, high)
    result[0] = rest
    return result


def _restrict(segments, low, high):
    kept = []
    for left, right, value_left, value_right in segments:
        if right <= low or left >= high:
            continue
        width = right - left
        if left < low:
            value_left = value_left + (value_right - value_left) * (low - left) / width
            left = low
        if right > high:
            value_right = value_right - (value_right - value_left) * (right - high) / (right - left)
            right = high
        kept.append([left, right, value_left, value_right])
    if not kept:
        raise ValueError("admissible set is empty at this sample")
    return kept


def _zero_of(segments):
    if segments[0][2] >= 0.0:
        return segments[0][0]
    for index, (left, right, value_left, value_right) in enumerate(segments):
        if value_right >= 0.0:
            if value_left >= 0.0:
                return left
            return left + (right - left) * (-value_left) / (value_right - value_left)
        if index + 1 < len(segments) and segments[index + 1][2] >= 0.0:
            return right
    return segments[-1][1]


def _widen(segments, minimum, change):
    """Minimum of the cost over a slew window: the falling part moves left, the rising part right."""
    widened = []
    for left, right, value_left, value_right in segments:
        if right <= minimum:
            widened.append([left - change, right - change, value_left, value_right])
        elif left < minimum:
            value_mid = value_left + (value_right - value_left) * (minimum - left) / (right - left)
            widened.append([left - change, minimum - change, value_left, min(value_mid, 0.0)])
    widened.append([minimum - change, minimum + change, 0.0, 0.0])
    for left, right, value_left, value_right in segments:
        if left >= minimum:
            widened.append([left + change, right + change, value_left, value_right])
        elif right > minimum:
            value_mid = value_left + (value_right - value_left) * (minimum - left) / (right - left)
            widened.append([minimum + change, right + change, max(value_mid, 0.0), value_right])
    return widened


def polish(admissible: Admissible, pattern, tolerance: float = 1e-9) -> np.ndarray:
    """Snap every sample onto the bound or slew limit that it sits on.

    Solver output carries rounding of about 1e-12 of the span. Snapping it lets
    a searched pattern compare bit for bit with a step built here.
    """
    pattern = admissible.check(pattern).copy()
    reach = tolerance * admissible.span
    pattern[0] = admissible.rest
    for k in range(1, len(pattern)):
        candidates = [admissible.low, admissible.high]
        if math.isfinite(admissible.slew):
            candidates += [pattern[k - 1] + admissible.change, pattern[k - 1] - admissible.change,
                           pattern[k - 1]]
        for candidate in candidates:
            if abs(pattern[k] - candidate) <= reach:
                pattern[k] = candidate
                break
    return pattern


# STEPS AND EDGES

def plain_step(admissible: Admissible, start: int) -> np.ndarray:
    """Rest load, then one edge up to the high bound at the slew limit from sample start."""
    if not 0 <= start < admissible.steps:
        raise ValueError(f"step start {start} is outside the window")
    offsets = np.arange(admissible.steps + 1) - start
    if math.isfinite(admissible.slew):
        ramp = admissible.rest + admissible.change * offsets
    else:
        ramp = np.where(offsets > 0, admissible.high, admissible.rest)
    pattern = np.clip(ramp, admissible.low, admissible.high)
    pattern[: start + 1] = admissible.rest
    return polish(admissible, pattern)


def last_rising_edge(admissible: Admissible, pattern, tolerance: float = 1e-9) -> int:
    """Sample at which the last rise of the pattern begins."""
    pattern = admissible.check(pattern)
    rising = np.flatnonzero(np.diff(pattern) > tolerance * admissible.span)
    if len(rising) == 0:
        raise ValueError("pattern has no rising edge")
    start = rising[-1]
    while start > 0 and pattern[start] - pattern[start - 1] > tolerance * admissible.span:
        start -= 1
    return int(start)


def aligned_step(admissible: Admissible, pattern) -> np.ndarray:
    """Plain step that starts rising with the pattern's last rising edge.

    The start is moved earlier where needed so that the step reaches the high
    bound by the end of the window.
    """
    start = last_rising_edge(admissible, pattern)
    if math.isfinite(admissible.slew):
        rise = math.ceil((admissible.high - admissible.rest) / admissible.change - 1e-9)
        start = min(start, admissible.steps - rise)
    return plain_step(admissible, max(start, 0))


def first_change(admissible: Admissible, pattern, tolerance: float = 1e-9) -> int:
    """Last sample before the pattern first leaves the rest load."""
    pattern = admissible.check(pattern)
    moved = np.flatnonzero(np.abs(pattern - admissible.rest) > tolerance * admissible.span)
    if len(moved) == 0:
        raise ValueError("pattern never leaves the rest load")
    return int(moved[0]) - 1
