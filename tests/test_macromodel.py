import numpy as np
import pytest

from kisal.admissible import Admissible, plain_step
from kisal.macromodel import STATES, SWING, Figures, build, dc_gain, nodal
from kisal.model import simulate
from kisal.search import model_droop

from test_search import case, regulator_model


BOOSTED = ("amplifier_gm", "mirror_share", "mirror_time_constant", "amplifier_conductance")


def figures(**changes):
    """A two-stage regulator with round block figures, Rz small and every side capacitance zero.

    The amplifier's figures at the top of the swing equal those at rest unless given.
    """
    values = dict(
        amplifier_gm=200e-6, mirror_share=0.0, mirror_time_constant=0.0, amplifier_conductance=2e-6,
        nulling_resistance=1.0, miller_capacitance=10e-12, core_gate_capacitance=0.0,
        core_out_capacitance=0.0, core_fb_capacitance=0.0,
        pass_gm=20e-3, pass_chord=20e-3, pass_conductance=1e-3, pass_gate_capacitance=4e-12,
        pass_miller_capacitance=0.0, pass_drain_capacitance=0.0,
        top_conductance=200e-6, bottom_conductance=100e-6, lead_capacitance=0.0,
        divider_fb_capacitance=0.0, divider_out_capacitance=0.0, rail_capacitance=200e-12)
    values.update(changes)
    for name in BOOSTED:
        values.setdefault(f"{name}_high", values[name])
    return Figures(**values)


def at_the_top(f):
    """The same blocks with the amplifier's figures at the top of the swing taken as its rest."""
    return figures(**{**vars(f), **{name: getattr(f, f"{name}_high") for name in BOOSTED}})


def slowest(model, count):
    return np.sort_complex(sorted(model.poles(), key=abs)[:count])


# KNOWN CASE

def test_known_blocks_give_the_hand_pole_pair_and_dc_gain():
    f = figures()
    beta = 200 / 300
    load = 1e-3 + 200e-6 * 100e-6 / 300e-6          # gds and the divider seen from out
    gm1, gm2, go, cg, cc, cl = 200e-6, 20e-3, 2e-6, 4e-12, 10e-12, 200e-12

    # det(sC + G) of the gate and out nodes with Rz shorted
    quadratic = [cg * cl + cg * cc + cc * cl, go * (cl + cc) + load * (cg + cc) + cc * (gm2 - gm1 * beta),
                 go * load + gm1 * beta * gm2]
    model = build(f)
    assert model.order == 3                          # gate, out, mid; fb and the mirror are solved
    # Rz of 1 ohm leaves its own pole far out and moves the pair by about 4e-4
    assert np.allclose(slowest(model, 2), np.sort_complex(np.roots(quadratic)), rtol=1e-3)

    assert dc_gain(f) == pytest.approx(gm1 / go * gm2 / load * beta, rel=1e-12)
    settled = np.linalg.solve(model.A, -model.b) @ model.c
    assert settled == pytest.approx(-go / (go * load + gm1 * beta * gm2), rel=1e-9)


def test_no_bilinear_term_equals_the_linear_search_case():
    values = case("regulator_bilinear")
    beta, divider = values["feedback_ratio"], values["divider_conductance"]
    total = divider / (beta * (1 - beta))            # divider conductance from top to bottom
    f = figures(amplifier_gm=values["amplifier_gm"], amplifier_conductance=values["amplifier_conductance"],
                nulling_resistance=values["nulling_resistance"],
                miller_capacitance=values["miller_capacitance"],
                pass_gm=values["pass_gm"], pass_chord=values["pass_gm"],
                pass_conductance=values["pass_conductance"], pass_gate_capacitance=values["gate_capacitance"],
                top_conductance=beta * total, bottom_conductance=(1 - beta) * total,
                rail_capacitance=values["load_capacitance"])
    ours, theirs = build(f), regulator_model(values).linear()
    assert not ours.bilinear
    assert np.allclose(np.sort_complex(ours.poles()), np.sort_complex(theirs.poles()), rtol=1e-9)

    load = np.clip(np.arange(2001) * 0.2e-3, 0, SWING)   # a slew-limited step, one sample a ns
    assert np.allclose(simulate(ours, load, 1e-9).output, simulate(theirs, load, 1e-9).output,
                       rtol=0, atol=1e-9)


# BILINEAR TERM

def test_settled_gate_moves_by_the_chord():
    f = figures(pass_gm=15e-3, pass_chord=20e-3)
    model = build(f)
    assert model.bilinear
    settled = np.linalg.solve(model.A + SWING * model.N, -model.b * SWING)
    gate = settled[STATES.index("gate")]
    assert gate == pytest.approx(-SWING / f.pass_chord, rel=0.01)

    linear = np.linalg.solve(model.A, -model.b * SWING)
    assert linear[STATES.index("gate")] == pytest.approx(-SWING / f.pass_gm, rel=0.01)


def test_weaker_pass_device_droops_more():
    admissible = Admissible()
    step = plain_step(admissible, 1900)
    strong = model_droop(build(figures(pass_gm=20e-3, pass_chord=25e-3)), step, admissible)
    weak = model_droop(build(figures(pass_gm=10e-3, pass_chord=12.5e-3)), step, admissible)
    assert weak > 1.3 * strong > 0


# MIRROR

def test_mirror_delays_half_the_amplifier_current():
    # A late mirror leaves the gate with less current early in a droop, so the droop grows,
    # and a mirror with no delay is the same as no mirror state.
    admissible = Admissible()
    step = plain_step(admissible, 1900)
    prompt = build(figures(mirror_share=0.5, mirror_time_constant=0.0))
    late = build(figures(mirror_share=0.5, mirror_time_constant=10e-9))
    assert prompt.order == 3 and late.order == 4
    assert model_droop(late, step, admissible) > model_droop(prompt, step, admissible)
    assert model_droop(prompt, step, admissible) == pytest.approx(
        model_droop(build(figures()), step, admissible), rel=1e-9)


# BOOST

def test_boost_term_of_known_slope_and_sign():
    f = figures(amplifier_gm=200e-6, amplifier_gm_high=300e-6, amplifier_conductance_high=3e-6,
                lead_capacitance=10e-12)
    _, G, M, _ = nodal(f)
    gate, fb = STATES.index("gate"), STATES.index("fb")
    assert M[gate, fb] == pytest.approx(100e-6 / SWING, rel=1e-12)        # gm rises with the load
    assert M[gate, gate] == pytest.approx(-1e-6 / SWING, rel=1e-12)       # and so does go
    assert -(G[gate, fb] - M[gate, fb] * SWING) == pytest.approx(300e-6, rel=1e-12)


@pytest.mark.parametrize("sides", [dict(lead_capacitance=10e-12, divider_fb_capacitance=20e-15), {}])
def test_boosted_model_at_the_top_of_the_swing_is_the_model_of_the_top(sides):
    # A + w N at w = SWING must be the linear model built from the figures at the top, and
    # so must the model with fb and the mirror solved (no side capacitance at fb).
    late = dict(mirror_share=0.5, mirror_time_constant=7e-9) if sides else {}
    f = figures(amplifier_gm=200e-6, amplifier_gm_high=300e-6, amplifier_conductance=2e-6,
                amplifier_conductance_high=3e-6, mirror_share_high=0.6 if sides else 0.0,
                mirror_time_constant_high=5e-9 if sides else 0.0, **late, **sides)
    boosted, top, rest = build(f), build(at_the_top(f)), build(figures(**{**vars(f), **{
        f"{name}_high": getattr(f, name) for name in BOOSTED}}))
    assert boosted.bilinear and not top.bilinear and not rest.bilinear
    assert np.allclose(boosted.A + SWING * boosted.N, top.A, rtol=1e-9, atol=0)
    assert np.allclose(boosted.A, rest.A, rtol=1e-12, atol=0)


def test_boost_in_either_direction_moves_the_droop_its_own_way():
    admissible = Admissible()
    step = plain_step(admissible, 1900)
    flat = model_droop(build(figures(amplifier_gm=100e-6)), step, admissible)
    rising = model_droop(build(figures(amplifier_gm=100e-6, amplifier_gm_high=400e-6)), step, admissible)
    falling = model_droop(build(figures(amplifier_gm=400e-6, amplifier_gm_high=100e-6)), step, admissible)
    top = model_droop(build(figures(amplifier_gm=400e-6)), step, admissible)
    assert flat > rising > top
    assert falling > top and falling < flat


def test_lead_capacitor_keeps_fb_as_a_state():
    model = build(figures(lead_capacitance=10e-12, divider_fb_capacitance=20e-15))
    assert model.order == 4


# BAD FIGURES

@pytest.mark.parametrize("name, value", [
    ("rail_capacitance", -1e-12), ("pass_gm", float("nan")), ("amplifier_gm", 0.0),
    ("mirror_share", 1.5), ("nulling_resistance", float("inf")), ("top_conductance", 1),
    ("amplifier_gm_high", 0.0), ("mirror_share_high", 1.5), ("amplifier_conductance_high", -1e-6),
    ("mirror_time_constant_high", float("nan"))])
def test_bad_figure_fails(name, value):
    with pytest.raises(ValueError, match=name):
        figures(**{name: value})


@pytest.mark.parametrize("rest, high", [(7e-9, 0.0), (0.0, 5e-9)])
def test_mirror_time_constant_at_one_end_only_fails(rest, high):
    with pytest.raises(ValueError, match="both be zero or both positive"):
        figures(mirror_share=0.5, mirror_time_constant=rest, mirror_time_constant_high=high)


def test_figures_without_the_top_of_the_swing_fail():
    values = vars(figures())
    del values["amplifier_gm_high"]
    with pytest.raises(TypeError, match="amplifier_gm_high"):
        Figures(**values)
