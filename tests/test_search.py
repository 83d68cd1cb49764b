import itertools
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import Bounds, LinearConstraint, minimize

from kisal.admissible import Admissible, aligned_step, first_change, plain_step, polish, project
from kisal.model import Model
from kisal.search import (final_value, impulse_response, linear_optimum, refine,
                          model_droop, sensitivity, sign_pattern, worst_case)

CASES = Path(__file__).parent / "cases"


def case(name):
    with open(CASES / f"{name}.toml", "rb") as file:
        return tomllib.load(file)


# KNOWN MODELS

def rc_model(values):
    resistance, capacitance = values["resistance"], values["capacitance"]
    return Model(A=[[-1 / (resistance * capacitance)]], b=[-1 / capacitance], c=[1])


def rlc_model(values):
    """States are the output deviation and the inductor current."""
    capacitance = values["capacitance"]
    omega = 2 * math.pi * values["natural_frequency"]
    inductance = 1 / (omega ** 2 * capacitance)
    resistance = values["quality"] * math.sqrt(inductance / capacitance)
    slope = values.get("conductance_slope", 0.0)
    return Model(A=[[-1 / (resistance * capacitance), -1 / capacitance], [1 / inductance, 0]],
                 b=[-1 / capacitance, 0], c=[1, 0],
                 N=[[-slope / capacitance, 0], [0, 0]])


def regulator_model(values):
    load = values["load_capacitance"]
    miller = values["miller_capacitance"]
    gate = values["gate_capacitance"]
    nulling = values["nulling_resistance"]
    amplifier = values["amplifier_gm"] * values["feedback_ratio"]
    output = values["pass_conductance"] + values["divider_conductance"]
    A = [[-(values["amplifier_conductance"] + 1 / nulling) / gate, (amplifier + 1 / nulling) / gate,
          1 / (nulling * gate)],
         [(-values["pass_gm"] + 1 / nulling) / load, -(output + 1 / nulling) / load, -1 / (nulling * load)],
         [1 / (nulling * miller), -1 / (nulling * miller), -1 / (nulling * miller)]]
    N = [[0, 0, 0], [-values["pass_gm_slope"] / load, 0, 0], [0, 0, 0]]
    return Model(A=A, b=[0, -1 / load, 0], c=[0, 1, 0], N=N)


def edges(pattern):
    """Start samples of full rising and falling edges."""
    rises = [k for k in np.flatnonzero(np.diff(pattern) > 0) if k == 0 or pattern[k - 1] >= pattern[k]]
    falls = [k for k in np.flatnonzero(np.diff(pattern) < 0) if k == 0 or pattern[k - 1] <= pattern[k]]
    return rises, falls


def edge_response(model, admissible):
    """v(T) for one low-to-high edge starting at each sample, from an independent lsim run."""
    times = admissible.times()
    load = np.clip(np.arange(admissible.steps + 1) * admissible.change, 0, admissible.span)
    system = signal.StateSpace(model.A, model.b[:, None], model.c[None, :], [[0.0]])
    _, output, _ = signal.lsim(system, load, times)
    return output[admissible.steps - np.arange(admissible.steps + 1)], output


# ADJOINT AND IMPULSE RESPONSE

def test_impulse_response_from_costate_matches_forward_impulse():
    model = rlc_model(case("rlc_underdamped"))
    admissible = Admissible()
    rest = np.full(admissible.steps + 1, admissible.rest)
    backward = impulse_response(model, rest, admissible)

    delays = admissible.duration - admissible.times()[::-1]
    system = signal.StateSpace(model.A, model.b[:, None], model.c[None, :], [[0.0]])
    _, forward = signal.impulse(system, T=delays)
    forward = forward[::-1]

    assert np.max(np.abs(backward - forward)) <= 1e-9 * np.max(np.abs(forward))
    assert backward[-1] == pytest.approx(-1 / case("rlc_underdamped")["capacitance"], rel=1e-12)


@pytest.mark.parametrize("name, build", [("regulator_bilinear", regulator_model),
                                         ("rlc_bilinear", rlc_model)])
def test_bilinear_gradient_matches_finite_differences(name, build):
    model = build(case(name))
    admissible = Admissible()
    pattern = project(admissible, admissible.rest
                      + admissible.span * np.random.default_rng(11).uniform(0, 1, admissible.steps + 1))
    gradient = sensitivity(model, pattern, admissible).gradient
    largest = np.max(np.abs(gradient))

    for k in (1, 700, 1500, 1950, 1990, 1999, 2000):
        nudge = np.zeros_like(pattern)
        nudge[k] = 1e-7
        difference = (final_value(model, pattern + nudge, admissible)
                      - final_value(model, pattern - nudge, admissible)) / 2e-7
        assert abs(difference - gradient[k]) <= 1e-6 * largest, k
    assert model.bilinear


# KNOWN CASES

def test_rc_answer_is_the_slew_limited_step():
    # A one-pole RC has h(T, t) < 0 over the whole window, so the least v(T)
    # rises at the slew limit from t = 0 and stays at the high bound.
    values = case("rc")
    model = rc_model(values)
    admissible = Admissible()
    result = worst_case(model, admissible)

    step = plain_step(admissible, 0)
    assert np.array_equal(result.seed, step)
    assert np.array_equal(result.refined, step)

    tau = values["resistance"] * values["capacitance"]
    rise = admissible.span / admissible.slew
    time = admissible.duration
    expected = -values["resistance"] * admissible.span * (
        1 - tau / rise * (math.exp(-(time - rise) / tau) - math.exp(-time / tau)))
    assert result.seed_final == pytest.approx(expected, rel=1e-9)
    assert result.seed_final == pytest.approx(-0.098150, abs=1e-6)


def test_underdamped_without_slew_bound_is_the_sign_of_h():
    model = rlc_model(case("rlc_underdamped"))
    admissible = Admissible(slew=math.inf)
    result = worst_case(model, admissible)

    impulse = impulse_response(model, np.full(admissible.steps + 1, admissible.rest), admissible)
    expected = sign_pattern(impulse, admissible)
    assert np.array_equal(result.seed, expected)
    assert np.array_equal(result.refined, expected)
    assert len(np.flatnonzero(np.diff(expected))) >= 8

    step = aligned_step(admissible, result.refined)
    assert result.refined_droop >= 1.3 * model_droop(model, step, admissible)


def test_underdamped_with_slew_bound_matches_brute_force():
    model = rlc_model(case("rlc_underdamped"))
    admissible = Admissible()
    result = worst_case(model, admissible)
    assert admissible.contains(result.refined)

    # Full edges that do not overlap add up, so v(T) of a pattern is the sum of
    # one edge's response at each edge start, with the sign of the edge.
    response, _ = edge_response(model, admissible)
    length = round(admissible.span / admissible.change)
    latest = admissible.steps - length
    grid = np.arange(latest - 1000, latest + 1, 25)

    best_value, best_starts = math.inf, None
    for count in (1, 3, 5):
        signs = np.array([(-1) ** i for i in range(count)])
        combinations = grid[np.array(list(itertools.combinations(range(len(grid)), count)))]
        values = (response[combinations] * signs).sum(axis=1)
        starts = combinations[np.argmin(values)].copy()
        value = values.min()

        improved = True
        while improved:
            improved = False
            for i in range(count):
                earliest = starts[i - 1] + length if i > 0 else 0
                last = starts[i + 1] - length if i < count - 1 else latest
                candidates = np.arange(max(earliest, starts[i] - 25), min(last, starts[i] + 25) + 1)
                trial = value + signs[i] * (response[candidates] - response[starts[i]])
                j = np.argmin(trial)
                if trial[j] < value - 1e-15:
                    value, starts[i], improved = trial[j], candidates[j], True
        if value < best_value:
            best_value, best_starts = value, starts

    # tolerance: five edges leave out about 0.35% of the linear program's v(T)
    assert result.refined_final <= best_value + 1e-12
    assert best_value <= result.refined_final * (1 - 0.005)
    rises, falls = edges(result.refined)
    assert sorted(rises[-3:] + falls[-2:]) == sorted(best_starts.tolist())


def test_overdamped_answer_is_the_step_with_zero_excess():
    model = rlc_model(case("rlc_overdamped"))
    admissible = Admissible()
    result = worst_case(model, admissible)

    impulse = impulse_response(model, np.full(admissible.steps + 1, admissible.rest), admissible)
    assert len(np.flatnonzero(np.diff(np.sign(impulse[1:])))) == 1

    step = aligned_step(admissible, result.refined)
    assert np.array_equal(result.refined, step)
    assert np.array_equal(result.seed, result.refined)
    assert result.refined_droop - model_droop(model, step, admissible) == 0.0

    # The step is placed so that the lowest point of its response falls at T.
    _, response = edge_response(model, admissible)
    assert result.refined_final == pytest.approx(response.min(), rel=1e-9)

    # A later step has its lowest point in the hold after T.
    late = plain_step(admissible, admissible.steps - 12)
    assert model_droop(model, late, admissible) == pytest.approx(-response.min(), rel=1e-6)
    assert -final_value(model, late, admissible) < 0.5 * model_droop(model, late, admissible)


def test_negligible_early_response_leaves_no_pulse():
    """Three fast real poles: h(T, t) near t = 0 is about 1e-15 of its peak, so the load must stay at rest there."""
    poles = -2 * np.pi * np.array([32.8e6, 17.7e6, 2.68e6])
    model = Model(np.diag(poles), np.ones(3), np.array([1.0, -3.0, -40.0]) * 1e-3 * np.abs(poles))
    admissible = Admissible()
    seed = linear_optimum(model, admissible)
    changes = np.flatnonzero(np.diff(seed))
    assert changes[0] > 1000
    assert np.all(np.diff(changes) == 1)
    assert seed[-1] == admissible.high


def test_bilinear_refinement_improves_on_the_linear_seed():
    model = rlc_model(case("rlc_bilinear"))
    admissible = Admissible()
    result = worst_case(model, admissible, iterations=100)
    history = result.refinement.history

    assert result.refinement.converged
    assert result.refinement.iterations < 100
    assert np.all(np.diff(history) <= 0)
    assert history[0] == pytest.approx(result.seed_final, rel=1e-12)
    assert result.refined_final <= result.seed_final * (1 + 0.003)
    assert admissible.contains(result.refined)

    capped = refine(model, admissible, result.seed, iterations=2)
    assert capped.iterations == 2 and not capped.converged and len(capped.history) == 3

    restart = refine(model, admissible, result.refined, iterations=5)
    assert np.max(np.abs(restart.pattern - result.refined)) <= 1e-9 * admissible.span


def test_regulator_refinement_keeps_a_single_step():
    model = regulator_model(case("regulator_bilinear"))
    admissible = Admissible()
    result = worst_case(model, admissible, iterations=100)

    assert result.refinement.converged
    assert result.refined_final <= result.seed_final
    step = aligned_step(admissible, result.refined)
    assert np.max(np.abs(result.refined - step)) <= 1e-9 * admissible.span
    assert result.refined_droop >= result.seed_droop - 1e-9


# PROJECTION

def reference_projection(admissible, values):
    """Same quadratic program through SLSQP, in mA."""
    target = values[1:] * 1e3
    count = admissible.steps
    difference = np.eye(count) - np.eye(count, k=-1)
    offset = np.zeros(count)
    offset[0] = admissible.rest * 1e3
    limit = admissible.change * 1e3
    solution = minimize(lambda x: 0.5 * np.sum((x - target) ** 2), np.full(count, admissible.rest * 1e3),
                        jac=lambda x: x - target, method="SLSQP",
                        bounds=Bounds(admissible.low * 1e3, admissible.high * 1e3),
                        constraints=[LinearConstraint(difference, offset - limit, offset + limit)],
                        options={"ftol": 1e-12, "maxiter": 1000})
    assert solution.success
    return np.concatenate([[admissible.rest], solution.x * 1e-3])


def test_projection_matches_reference_quadratic_program():
    admissible = Admissible(steps=12)
    generator = np.random.default_rng(5)
    for _ in range(20):
        values = admissible.rest + generator.normal(0, 2e-3, admissible.steps + 1)
        projected = project(admissible, values)
        assert np.max(np.abs(projected - reference_projection(admissible, values))) <= 1e-11


def test_projection_is_admissible_idempotent_and_optimal():
    admissible = Admissible()
    generator = np.random.default_rng(6)
    values = admissible.rest + generator.normal(0, 3e-3, admissible.steps + 1)
    projected = project(admissible, values)

    assert admissible.contains(projected, tolerance=1e-15)
    assert np.max(np.abs(project(admissible, projected) - projected)) <= 1e-15

    # Obtuse angle with every admissible pattern, which only the projection has.
    for _ in range(20):
        other = project(admissible, admissible.rest + generator.normal(0, 3e-3, admissible.steps + 1))
        assert (values - projected) @ (other - projected) <= 1e-18


def test_projection_without_slew_bound_clips():
    admissible = Admissible(slew=math.inf, steps=6)
    values = np.array([5e-3, 1e-3, 3e-3, 5e-3, 2.5e-3, -1.0, 4e-3])
    expected = np.array([2e-3, 2e-3, 3e-3, 4e-3, 2.5e-3, 2e-3, 4e-3])
    assert np.array_equal(project(admissible, values), expected)


def test_polish_and_step_agree_bit_for_bit():
    admissible = Admissible()
    step = plain_step(admissible, 1200)
    noisy = step + 1e-15 * np.sin(np.arange(admissible.steps + 1))
    assert np.array_equal(polish(admissible, noisy), step)
    assert step[1200] == admissible.rest and step[1210] == admissible.high
    assert step[1205] == pytest.approx(3e-3, abs=1e-15)


def test_step_aligned_with_a_late_edge_still_reaches_the_high_bound():
    admissible = Admissible()
    pattern = plain_step(admissible, 300)
    pattern[1995:] = admissible.rest + admissible.change * np.arange(6)
    step = aligned_step(admissible, pattern)
    assert first_change(admissible, step) == 1990
    assert step[-1] == admissible.high and step[-2] < admissible.high
    assert first_change(admissible, pattern) == 300


def test_bad_inputs_raise():
    admissible = Admissible()
    with pytest.raises(ValueError):
        project(admissible, np.zeros(10))
    with pytest.raises(ValueError):
        project(admissible, np.full(admissible.steps + 1, np.nan))
    with pytest.raises(ValueError):
        aligned_step(admissible, np.full(admissible.steps + 1, admissible.rest))
    with pytest.raises(ValueError):
        linear_optimum(Model(A=[[-1.0]], b=[1.0], c=[0.0]), admissible)
    with pytest.raises(ValueError):
        Admissible(low=4e-3, high=2e-3)
