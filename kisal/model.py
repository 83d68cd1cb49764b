from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm


@dataclass(frozen=True)
class Model:
    """dx/dt = A x + N x w + b w, v = c x, with w the load deviation from rest (A)
    and x the state deviation from rest (x = 0 at rest). SI units throughout."""

    A: np.ndarray
    b: np.ndarray
    c: np.ndarray
    N: np.ndarray = field(default=None)

    def __post_init__(self):
        A = np.array(self.A, dtype=float, ndmin=2)
        order = A.shape[0]
        if A.shape != (order, order):
            raise ValueError(f"A must be square, got shape {A.shape}")
        b = np.array(self.b, dtype=float).reshape(-1)
        c = np.array(self.c, dtype=float).reshape(-1)
        N = np.zeros((order, order)) if self.N is None else np.array(self.N, dtype=float, ndmin=2)
        if b.shape != (order,) or c.shape != (order,) or N.shape != (order, order):
            raise ValueError("b, c and N must match the order of A")
        for name, value in (("A", A), ("b", b), ("c", c), ("N", N)):
            if not np.all(np.isfinite(value)):
                raise ValueError(f"{name} contains a non-finite value")
        object.__setattr__(self, "A", A)
        object.__setattr__(self, "b", b)
        object.__setattr__(self, "c", c)
        object.__setattr__(self, "N", N)

    @property
    def order(self) -> int:
        return self.A.shape[0]

    @property
    def bilinear(self) -> bool:
        return bool(np.any(self.N))

    def linear(self) -> "Model":
        return Model(self.A, self.b, self.c)

    def poles(self) -> np.ndarray:
        return np.linalg.eigvals(self.A)


# DISCRETISATION

@dataclass(frozen=True)
class Discrete:
    transition: np.ndarray   # expm(A dt)
    integral: np.ndarray     # integral of expm(A s) over one step
    start: np.ndarray        # weight of the sample at the start of a step on the input
    end: np.ndarray          # weight of the sample at the end of a step on the input


def discretise(model: Model, dt: float) -> Discrete:
    """Linear part exact for a load that is linear between samples (the PWL that
    the testbench applies). The bilinear term N x w is taken at the state of the
    start of each step and the mean load of the step."""
    order = model.order
    identity = np.eye(order)
    augmented = np.zeros((3 * order, 3 * order))
    augmented[:order, :order] = model.A
    augmented[:order, order:2 * order] = identity
    augmented[order:2 * order, 2 * order:] = identity
    blocks = expm(augmented * dt)
    transition = blocks[:order, :order]
    integral = blocks[:order, order:2 * order]
    weighted = blocks[:order, 2 * order:]        # integral of expm(A s) (dt - s)
    end = (weighted / dt) @ model.b
    start = integral @ model.b - end
    return Discrete(transition, integral, start, end)


# SIMULATION

@dataclass(frozen=True)
class Trajectory:
    states: np.ndarray       # (samples, order)
    output: np.ndarray       # v at every sample
    steps: np.ndarray        # per-step transition matrices (samples - 1, order, order)


def step_matrices(model: Model, discrete: Discrete, deviation: np.ndarray) -> np.ndarray:
    mean = 0.5 * (deviation[:-1] + deviation[1:])
    coupling = discrete.integral @ model.N
    return discrete.transition[None, :, :] + mean[:, None, None] * coupling[None, :, :]


def simulate(model: Model, deviation, dt: float) -> Trajectory:
    """Response to the load deviation w sampled every dt, starting from rest."""
    deviation = np.asarray(deviation, dtype=float).reshape(-1)
    if len(deviation) < 2 or not np.all(np.isfinite(deviation)):
        raise ValueError("load deviation needs at least two finite samples")
    discrete = discretise(model, dt)
    matrices = step_matrices(model, discrete, deviation)
    forcing = (deviation[:-1, None] * discrete.start[None, :]
               + deviation[1:, None] * discrete.end[None, :])

    states = np.zeros((len(deviation), model.order))
    state = states[0]
    for k in range(len(deviation) - 1):
        state = matrices[k] @ state + forcing[k]
        states[k + 1] = state
    return Trajectory(states, states @ model.c, matrices)
