import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog
from scipy.sparse import diags, vstack

from .admissible import Admissible, polish, project
from .model import Model, discretise, simulate


# ADJOINT

# Costate, h(T, t) and the projected gradient follow "Towards Estimation of
# Worst-case Voltage Droop in Nonlinear Power Delivery Networks", Sections II
# to IV. The costate is that of the sampled model, which makes the gradient
# exact for it, and the amplitude clip becomes the projection onto the
# slew-bounded set. Note that the costate runs as dp/dt = -(A + N u)^T p, as in
# that paper's equation (5). Its restatement under equation (7) drops the sign.

@dataclass(frozen=True)
class Sensitivity:
    final: float             # v(T)
    output: np.ndarray       # v at every sample
    costate: np.ndarray      # p at every sample, p(T) = c
    impulse: np.ndarray      # h(T, t_k) = p(t_k) . (N x(t_k) + b)
    gradient: np.ndarray     # dv(T)/du_k of the sampled model


def sensitivity(model: Model, pattern, admissible: Admissible) -> Sensitivity:
    pattern = admissible.check(pattern)
    deviation = pattern - admissible.rest
    discrete = discretise(model, admissible.dt)
    trajectory = simulate(model, deviation, admissible.dt)
    states = trajectory.states
    count = len(deviation)

    # backward costate
    costate = np.empty((count, model.order))
    costate[-1] = model.c
    for k in range(count - 2, -1, -1):
        costate[k] = trajectory.steps[k].T @ costate[k + 1]

    # impulse response of the model linearised along the trajectory
    impulse = np.einsum("ki,ki->k", costate, states @ model.N.T + model.b)

    # exact gradient of the sampled model
    coupling = 0.5 * (states[:-1] @ (discrete.integral @ model.N).T)
    gradient = np.zeros(count)
    gradient[:-1] += np.einsum("ki,ki->k", costate[1:], coupling + discrete.start)
    gradient[1:] += np.einsum("ki,ki->k", costate[1:], coupling + discrete.end)

    return Sensitivity(float(trajectory.output[-1]), trajectory.output, costate, impulse, gradient)


def impulse_response(model: Model, pattern, admissible: Admissible) -> np.ndarray:
    return sensitivity(model, pattern, admissible).impulse


def final_value(model: Model, pattern, admissible: Admissible) -> float:
    pattern = admissible.check(pattern)
    return float(simulate(model, pattern - admissible.rest, admissible.dt).output[-1])


def held_output(model: Model, pattern, admissible: Admissible, hold: float = 0.5e-6) -> np.ndarray:
    """Output deviation from the pattern's start up to T + hold, with the load held after T."""
    pattern = admissible.check(pattern)
    extra = int(round(hold / admissible.dt))
    held = np.concatenate([pattern, np.full(extra, pattern[-1])])
    return simulate(model, held - admissible.rest, admissible.dt).output


def model_droop(model: Model, pattern, admissible: Admissible, hold: float = 0.5e-6) -> float:
    """Rest output less the lowest output up to T + hold, with the load held after T."""
    return float(-np.min(held_output(model, pattern, admissible, hold)))


# LINEAR SEED

TIE = 1e-6                   # of the largest weight

def sign_pattern(impulse, admissible: Admissible) -> np.ndarray:
    """Amplitude-bound optimum for the least v(T): low where h > 0, high where h < 0."""
    impulse = np.asarray(impulse, dtype=float)
    pattern = np.where(impulse > 0, admissible.low, admissible.high)
    pattern[impulse == 0] = admissible.rest
    pattern[0] = admissible.rest
    return pattern


def linear_optimum(model: Model, admissible: Admissible) -> np.ndarray:
    """Least v(T) of the linear part of the model, as a linear program over the samples u[1:]."""
    linear = model.linear()
    rest = np.full(admissible.steps + 1, admissible.rest)
    weights = sensitivity(linear, rest, admissible).gradient[1:]
    scale = np.max(np.abs(weights))
    if not scale > 0:
        raise ValueError("model output does not depend on the load")

    # Solve in units of the span, because the solver's absolute tolerances are
    # coarse against currents in amperes.
    count = admissible.steps
    bounds = (0.0, 1.0)
    rest_unit = (admissible.rest - admissible.low) / admissible.span
    if math.isfinite(admissible.slew):
        change = admissible.change / admissible.span
        difference = diags([np.ones(count), -np.ones(count - 1)], [0, -1], shape=(count, count), format="csr")
        upper = np.full(count, change)
        upper[0] += rest_unit
        lower = np.full(count, change)
        lower[0] -= rest_unit
        matrix = vstack([difference, -difference], format="csr")
        limits = np.concatenate([upper, lower])
    else:
        matrix, limits = None, None

    # A sample whose weight is below the solver's tolerance can land on any vertex and leave
    # a spurious pulse, so such weights are set to a small positive value that keeps the load low.
    objective = weights / scale
    objective[np.abs(objective) < TIE] = TIE
    solution = linprog(objective, A_ub=matrix, b_ub=limits, bounds=bounds, method="highs")
    if solution.status != 0:
        raise RuntimeError(f"linear program failed: {solution.message}")
    pattern = np.concatenate([[admissible.rest], admissible.low + admissible.span * solution.x])
    return polish(admissible, project(admissible, pattern))


# REFINEMENT

@dataclass(frozen=True)
class Refinement:
    pattern: np.ndarray
    history: np.ndarray      # v(T) at the start and after every accepted step
    iterations: int
    converged: bool


def refine(model: Model, admissible: Admissible, start, iterations: int = 200,
           halvings: int = 30, tolerance: float = 1e-9, sufficient: float = 1e-4) -> Refinement:
    """Projected gradient descent on v(T) with Armijo backtracking along the projection arc.

    The first trial step moves the sample of largest gradient across the whole
    span. The pattern has stopped moving when no sample changes by more than
    tolerance times the span.
    """
    pattern = project(admissible, start)
    current = sensitivity(model, pattern, admissible)
    history = [current.final]
    gradient = current.gradient.copy()
    gradient[0] = 0.0
    largest = np.max(np.abs(gradient))
    if not largest > 0:
        return Refinement(pattern, np.array(history), 0, True)
    step = admissible.span / largest

    converged = False
    iteration = 0
    for iteration in range(1, iterations + 1):
        accepted = None
        for _ in range(halvings + 1):
            trial = project(admissible, pattern - step * gradient)
            trial_value = final_value(model, trial, admissible)
            if trial_value <= current.final + sufficient * float(gradient @ (trial - pattern)):
                accepted = trial
                break
            step *= 0.5
        if accepted is None:
            converged = True
            break

        moved = np.max(np.abs(accepted - pattern))
        pattern = accepted
        current = sensitivity(model, pattern, admissible)
        history.append(current.final)
        gradient = current.gradient.copy()
        gradient[0] = 0.0
        if moved <= tolerance * admissible.span:
            converged = True
            break
        step *= 2.0

    return Refinement(pattern, np.array(history), iteration, converged)


# ENTRY POINT

@dataclass(frozen=True)
class SearchResult:
    seed: np.ndarray             # linear program on the linear part of the model
    refined: np.ndarray          # projected gradient on the full model from the seed
    seed_droop: float            # V, on the full model, load held after T
    refined_droop: float
    seed_final: float            # v(T) on the full model
    refined_final: float
    refinement: Refinement


def worst_case(model: Model, admissible: Admissible = Admissible(), hold: float = 0.5e-6,
               iterations: int = 200, halvings: int = 30, tolerance: float = 1e-9) -> SearchResult:
    seed = linear_optimum(model, admissible)
    refinement = refine(model, admissible, seed, iterations=iterations, halvings=halvings,
                        tolerance=tolerance)
    refined = polish(admissible, refinement.pattern)
    return SearchResult(
        seed=seed,
        refined=refined,
        seed_droop=model_droop(model, seed, admissible, hold),
        refined_droop=model_droop(model, refined, admissible, hold),
        seed_final=final_value(model, seed, admissible),
        refined_final=final_value(model, refined, admissible),
        refinement=refinement,
    )
