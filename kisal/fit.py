from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from .measure import waveform
from .model import Model


@dataclass(frozen=True)
class Fit:
    model: Model
    poles: np.ndarray        # rad/s
    error: float             # rms residual over the peak deviation


def fit_step_response(times, voltage, step: float, step_time: float, edge: float = 0.0,
                      poles: int = 2, tolerance: float = 0.02, floor: float = 1e-6) -> Fit:
    """Fit a strictly proper model with 2 or 3 stable poles to the output's
    response to a load step of size step (A) that starts at step_time and rises
    linearly over edge (s). The output must be at rest before the step.

    Raises ValueError when the response is flat (peak deviation below floor, V),
    not at rest before the step, or not matched within tolerance.
    """
    times, voltage = waveform(times, voltage, least=8)
    if poles not in (2, 3):
        raise ValueError("the fit takes 2 or 3 poles")
    if not step or not np.isfinite(step) or edge < 0:
        raise ValueError("step must be non-zero and edge non-negative")

    # rest before the step
    before = times <= step_time
    if not np.any(before) or not np.any(~before):
        raise ValueError("response needs samples both before and after the step time")
    rest = voltage[before][-1]
    deviation = voltage - rest
    peak = np.max(np.abs(deviation[~before]))
    if not peak > floor:
        raise ValueError(f"response is flat: peak deviation {peak:.3g} V")
    if np.max(np.abs(deviation[before])) > tolerance * peak:
        raise ValueError("output is not at rest before the step")

    # normalised problem
    after = ~before
    scale = times[-1] - step_time
    delay = (times[after] - step_time) / scale
    target = deviation[after] / step
    width = edge / scale
    norm = np.max(np.abs(target))

    def residual(parameters):
        basis = _basis(_roots(parameters, poles), delay, width)
        weights = np.linalg.lstsq(basis, target, rcond=None)[0]
        return (basis @ weights - target) / norm

    # Start from the best point of a fixed grid of natural frequency and damping,
    # because the least-squares surface has local minima at wrong pole pairs.
    best = None
    for frequency in np.geomspace(1.0, 3e3, 24):
        for damping in (0.2, 0.4, 0.7, 1.0, 2.0, 5.0):
            for real in ((None,) if poles == 2 else (0.3, 1.0, 3.0, 10.0)):
                guess = _guess(frequency, damping, real, poles)
                cost = float(np.sum(residual(guess) ** 2))
                if best is None or cost < best[0]:
                    best = (cost, guess)

    solution = least_squares(residual, best[1], method="lm", xtol=1e-14, ftol=1e-14,
                             gtol=1e-14, max_nfev=2000)
    roots = _roots(solution.x, poles)
    basis = _basis(roots, delay, width)
    weights = np.linalg.lstsq(basis, target, rcond=None)[0]
    error = float(np.sqrt(np.mean((basis @ weights - target) ** 2)) / norm)
    if error > tolerance:
        raise ValueError(f"response does not fit {poles} poles: rms error {100 * error:.2f}% of peak")

    model = _realise(roots, weights, scale)
    return Fit(model, roots / scale, error)


# POLE PARAMETERS

def _guess(frequency, damping, real, poles):
    quadratic = [np.log(2 * damping * frequency), np.log(frequency ** 2)]
    if poles == 2:
        return np.array(quadratic)
    return np.array([np.log(real * frequency)] + quadratic)


def _roots(parameters, poles):
    """Positive coefficients keep every pole in the left half plane."""
    coefficients = np.exp(np.clip(parameters, -50, 50))
    if poles == 2:
        pair = np.roots([1.0, coefficients[0], coefficients[1]])
        return np.sort_complex(pair.astype(complex))
    pair = np.roots([1.0, coefficients[1], coefficients[2]])
    return np.sort_complex(np.concatenate([[-coefficients[0] + 0j], pair.astype(complex)]))


def _modes(roots):
    """Real poles one by one, complex pairs once by their upper member."""
    return [root for root in roots if root.imag >= 0]


def _basis(roots, delay, width):
    columns = []
    for root in _modes(roots):
        response = _mode_response(root, delay, width)
        columns.append(response.real)
        if root.imag > 0:
            columns.append(-response.imag)
    return np.column_stack(columns)


def _mode_response(root, delay, width):
    """Response of z' = p z + w to a unit load edge of the given width."""
    delay = delay.astype(complex)
    if width == 0:
        return np.expm1(root * delay) / root

    def ramp(t):
        t = np.maximum(t.real, 0.0).astype(complex)
        return (np.expm1(root * t) - root * t) / root ** 2

    return (ramp(delay) - ramp(delay - width)) / width


def _realise(roots, weights, scale):
    """Modal form: a real pole is x' = p x + w, a pair p = s + j f is
    x1' = s x1 - f x2 + w, x2' = f x1 + s x2, with v = c x."""
    order = len(roots)
    A = np.zeros((order, order))
    b = np.zeros(order)
    c = np.zeros(order)
    index = 0
    weight = 0
    for root in _modes(roots):
        if root.imag > 0:
            A[index:index + 2, index:index + 2] = [[root.real, -root.imag], [root.imag, root.real]]
            b[index] = 1.0
            c[index] = weights[weight]
            c[index + 1] = -weights[weight + 1]
            index += 2
            weight += 2
        else:
            A[index, index] = root.real
            b[index] = 1.0
            c[index] = weights[weight]
            index += 1
            weight += 1
    return Model(A / scale, b / scale, c)
