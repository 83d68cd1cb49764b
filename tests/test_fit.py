import math

import numpy as np
import pytest

from kisal.fit import fit_step_response
from kisal.model import Model, simulate

DT = 1e-9
STEP = 0.2e-3          # A
START = 100            # sample of the step
EDGE = 10              # samples


def two_pole():
    """Parallel RLC at 5 MHz with Q of 0.7, and 0.5 ohm in series with the inductor."""
    capacitance = 200e-12
    omega = 2 * math.pi * 5e6
    inductance = 1 / (omega ** 2 * capacitance)
    resistance = 0.7 * math.sqrt(inductance / capacitance)
    return Model(A=[[-1 / (resistance * capacitance), -1 / capacitance], [1 / inductance, -0.5 / inductance]],
                 b=[-1 / capacitance, 0], c=[1, 0])


def three_pole():
    pair = two_pole()
    pole = -2 * math.pi * 20e6
    A = np.zeros((3, 3))
    A[:2, :2] = pair.A
    A[0, 2] = -pole / 200e-12 * 0.3
    A[2, 2] = pole
    return Model(A=A, b=[-0.7 / 200e-12, 0, 1.0], c=[1, 0, 0])


def step_response(model, samples=1500):
    load = np.zeros(samples)
    load[START:START + EDGE + 1] = np.linspace(0, STEP, EDGE + 1)
    load[START + EDGE:] = STEP
    return DT * np.arange(samples), 1.35 + simulate(model, load, DT).output


def matched(found, expected):
    found, expected = np.sort_complex(found), np.sort_complex(expected)
    return np.max(np.abs(found - expected) / np.abs(expected))


def test_recovers_two_poles():
    model = two_pole()
    times, voltage = step_response(model)
    result = fit_step_response(times, voltage, STEP, START * DT, edge=EDGE * DT, poles=2)
    assert matched(result.poles, model.poles()) <= 0.01
    assert result.error <= 1e-6

    _, refitted = step_response(result.model)
    assert np.max(np.abs(refitted - voltage)) <= 1e-6 * np.max(np.abs(voltage - 1.35))


def test_recovers_two_poles_from_uneven_samples():
    model = two_pole()
    times, voltage = step_response(model)
    keep = np.unique(np.concatenate([np.arange(0, len(times), 7), np.arange(START, START + 40), [len(times) - 1]]))
    result = fit_step_response(times[keep], voltage[keep], STEP, START * DT, edge=EDGE * DT)
    assert matched(result.poles, model.poles()) <= 0.01


def test_recovers_three_poles():
    model = three_pole()
    times, voltage = step_response(model)
    result = fit_step_response(times, voltage, STEP, START * DT, edge=EDGE * DT, poles=3)
    assert matched(result.poles, model.poles()) <= 0.01


def test_ideal_step_edge():
    model = two_pole()
    samples = 1500
    load = np.where(np.arange(samples) > START, STEP, 0.0)
    voltage = 1.35 + simulate(model, load, DT).output
    times = DT * np.arange(samples)
    # The sampled load ramps over one step, so the fit is told about that edge.
    result = fit_step_response(times, voltage, STEP, START * DT, edge=DT)
    assert matched(result.poles, model.poles()) <= 0.01


def test_flat_response_raises():
    times = DT * np.arange(1000)
    with pytest.raises(ValueError, match="flat"):
        fit_step_response(times, np.full(1000, 1.35), STEP, START * DT)


def test_garbled_response_raises():
    times, voltage = step_response(two_pole())
    noise = voltage.copy()
    noise[START + 1:] = 1.35 + np.random.default_rng(2).normal(0, 5e-3, len(times) - START - 1)
    with pytest.raises(ValueError, match="does not fit"):
        fit_step_response(times, noise, STEP, START * DT, edge=EDGE * DT)

    broken = voltage.copy()
    broken[300] = np.nan
    with pytest.raises(ValueError):
        fit_step_response(times, broken, STEP, START * DT)
    with pytest.raises(ValueError):
        fit_step_response(times[::-1], voltage, STEP, START * DT)
    with pytest.raises(ValueError):
        fit_step_response(times, voltage[:-1], STEP, START * DT)
    with pytest.raises(ValueError, match="rest"):
        moving = voltage + 1e-3 * np.sin(times / 30e-9)
        fit_step_response(times, moving, STEP, START * DT, edge=EDGE * DT)
    with pytest.raises(ValueError):
        fit_step_response(times, voltage, STEP, -1.0)
