import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from kisal import droop, spice
from kisal.admissible import Admissible, aligned_step
from kisal.droop import BenchError
from kisal.model import Model, simulate
from kisal.pwl import read_pwl

CASES = Path(__file__).parent / "cases"
LOG = (CASES / "droop_log_ok.log").read_text()
BIAS = "xcore.xbias.sdeg"


# STAND-IN REGULATOR

def rail_model(quality=0.25, natural_frequency=2.4e6, capacitance=200e-12):
    """Parallel RLC seen by the load. States are the output deviation and the inductor current."""
    omega = 2 * math.pi * natural_frequency
    inductance = 1 / (omega ** 2 * capacitance)
    resistance = quality * math.sqrt(inductance / capacitance)
    return Model(A=[[-1 / (resistance * capacitance), -1 / capacitance], [1 / inductance, 0]],
                 b=[-1 / capacitance, 0], c=[1, 0])


class Regulator:
    """Answers a droop deck the way ngspice would, from a linear model of the rail."""

    def __init__(self, model, level=1.35, bias=3e-6, log=LOG, waveform=True):
        self.model, self.level, self.bias, self.log, self.waveform = model, level, bias, log, waveform
        self.decks = []

    def __call__(self, deck):
        text = deck.read_text()
        self.decks.append(text)
        if self.waveform:
            load = Path(re.search(r'(?m)^\.include "(\S+_load\.sp)"$', text)[1])
            _, step, stop, start, _ = re.search(r"(?m)^tran (\S+) (\S+) (\S+) (\S+)$", text)[0].split()
            count = round((float(stop) - float(start)) / 1e-9) + 1
            times = np.linspace(float(start), float(start) + (count - 1) * 1e-9, count)
            current = np.interp(times, *read_pwl(load))
            vout = self.level + simulate(self.model, current - 2e-3, 1e-9).output
            rows = [f"{t:.10e} {v:.10e} {self.bias * droop.BIAS_RESISTOR:.10e}" for t, v in zip(times, vout)]
            header = "time " + re.search(r"(?m)^wrdata \S+ (.*)$", text)[1]
            droop.waveform_of(deck).write_text(header + "\n" + "\n".join(rows) + "\n")
        return self.log

    def model_of(self, corner, simulate):
        """The stand-in's own model, in place of the block runs."""
        return self.model


def run_bench(corner, regulator):
    return droop.bench(corner, regulator, regulator.model_of)


def loads(folder):
    return {path.name[len("droop_"):-len("_load.sp")]: read_pwl(path) for path in folder.glob("droop_*_load.sp")}


@pytest.fixture
def corner(environment):
    return droop.corner_from(environment)


def figures(lines):
    found = {}
    for line in lines:
        if not line.startswith("note: "):
            name, value = re.fullmatch(r"(\w+) = (-?\d+\.\d+)", line).groups()
            found[name] = float(value)
    return found


def last_rise(times, values):
    rising = np.diff(values) > 0
    k = np.flatnonzero(rising)[-1]
    while k > 0 and rising[k - 1]:
        k -= 1
    return times[k]


def step_droop(model, change=2e-3, edge=10e-9):
    """Droop under a plain step, from an independent lsim run."""
    times = np.linspace(0, 2e-6, 20001)
    load = change * np.clip(times / edge, 0, 1)
    system = signal.StateSpace(model.A, model.b[:, None], model.c[None, :], [[0.0]])
    return -np.min(signal.lsim(system, load, times)[1])


# INNER NETS

def test_flat_netlist_reaches_the_decks(environment, tmp_path):
    environment["SIGNOFF_NETLIST"] = str(CASES / "netlist_flat.spice")
    corner = droop.corner_from(environment)
    load = droop.write_load(tmp_path / "load.sp", droop.wake_points(2e-3))
    text = droop.write_transient(corner, "seed", load, 27.51e-6).read_text()
    assert re.search(r"(?m)^save v\(vout\) v\(xcore\.xbias_sdeg\)$", text)
    assert re.search(r"(?m)^wrdata \S+ v\(vout\) v\(xcore\.xbias_sdeg\)$", text)
    assert figures(run_bench(corner, Regulator(rail_model())))["step_mv"] > 0


def test_main_fails_on_an_unlabelled_net(environment, capsys):
    environment["SIGNOFF_NETLIST"] = str(CASES / "netlist_unlabelled.spice")
    assert droop.main(environment) == 1
    output = capsys.readouterr()
    assert output.out == "" and "xcore.xbias_sdeg" in output.err


# DECKS

def test_deck_includes_the_netlist_and_places_the_leaf_cells(corner):
    load = droop.write_load(corner.folder / "load.sp", droop.wake_points(2e-3))
    text = droop.write_transient(corner, "seed", load, 27.51e-6).read_text()
    includes = re.findall(r'(?m)^\.include "(.*)"$', text)
    assert includes == [str(corner.header), str(corner.netlist), str(load.resolve())]
    assert set(re.findall(r"(?m)^(x\w+) .* (kisal_\w+)$", text)) == set(spice.CELLS.items())
    assert re.search(r"(?m)^wrdata \S+ v\(vout\) v\(xcore\.xbias\.sdeg\)$", text)
    assert "set num_threads=1" in text
    assert re.search(r"(?m)^vsupply supply 0 pwl\(0 0 1\.000000e-05 1\.8\)$", text)
    assert re.search(r"(?m)^rsupply supply vin 1$", text) and re.search(r"(?m)^rreference reference vref 1k$", text)
    assert re.search(r"(?m)^xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316$", text)
    _, step, stop, start, largest = re.search(r"(?m)^tran .*$", text)[0].split()
    assert (float(stop), float(start), float(largest)) == (27.51e-6, 24e-6, 1e-9)


def test_load_waits_for_the_supply_and_round_trips(tmp_path):
    points = droop.wake_points(2e-3) + [(25e-6, 2e-3), (25.001e-6, 2.2e-3), (27e-6, 2.2e-3)]
    times, values = read_pwl(droop.write_load(tmp_path / "load.sp", points))
    assert np.allclose(times, [t for t, _ in points], rtol=0, atol=1e-18)
    assert np.allclose(values, [v for _, v in points], rtol=0, atol=1e-15)
    assert np.all(values[times <= droop.WAKE] == 0) and droop.WAKE > droop.RAMP
    with pytest.raises(BenchError):
        droop.write_load(tmp_path / "late.sp", droop.wake_points(2e-3) + [(5e-6, 2e-3)])


# WAVEFORMS

def write_waveform(path, vout=lambda t: np.full_like(t, 1.35), bias=3e-6, start=24e-6, stop=27.51e-6):
    times = np.linspace(start, stop, round((stop - start) / 1e-9) + 1)
    rows = [f"{t:.10e} {v:.10e} {bias * 19.65e3:.10e}" for t, v in zip(times, vout(times))]
    path.write_text(" ".join(droop.vectors(BIAS)) + "\n" + "\n".join(rows) + "\n")
    return path


def dip(depth, at, width=20e-9):
    return lambda t: 1.35 - depth * np.clip(1 - np.abs(t - at) / width, 0, None)


def test_droop_of_a_known_dip(tmp_path):
    waveform = droop.read_waveform(write_waveform(tmp_path / "w.txt", dip(0.0625, 26.9e-6)), 27.51e-6, BIAS)
    droop.check_alive(waveform, "seed")
    assert droop.pattern_droop(waveform, 2e-6, "seed") == pytest.approx(0.0625, abs=1e-9)
    assert waveform.bias[0] == pytest.approx(3e-6, rel=1e-9)


def test_dip_in_the_hold_counts(tmp_path):
    shape = lambda t: dip(0.03, 26.9e-6)(t) + dip(0.045, 27.3e-6)(t) - 1.35
    waveform = droop.read_waveform(write_waveform(tmp_path / "w.txt", shape), 27.51e-6, BIAS)
    assert droop.pattern_droop(waveform, 2e-6, "seed") == pytest.approx(0.045, abs=1e-9)


@pytest.mark.parametrize("outside", [24.5e-6, 27.6e-6])
def test_dips_outside_the_window_do_not_count(tmp_path, outside):
    shape = lambda t: dip(0.03, 26.9e-6)(t) + dip(0.2, outside)(t) - 1.35
    waveform = droop.read_waveform(write_waveform(tmp_path / "w.txt", shape, stop=27.7e-6), 27.51e-6, BIAS)
    assert droop.pattern_droop(waveform, 2e-6, "seed") == pytest.approx(0.03, abs=1e-9)


def test_output_still_falling_at_the_window_end_is_undecided(tmp_path):
    falling = lambda t: 1.35 - 0.05 * np.clip((t - 25e-6) / 2.5e-6, 0, None)
    waveform = droop.read_waveform(write_waveform(tmp_path / "w.txt", falling), 27.51e-6, BIAS)
    with pytest.raises(BenchError, match="undecided"):
        droop.pattern_droop(waveform, 2e-6, "seed")


def test_an_overshoot_is_no_droop(tmp_path):
    waveform = droop.read_waveform(write_waveform(tmp_path / "w.txt", lambda t: 2.7 - dip(0.05, 26e-6)(t)), 27.51e-6, BIAS)
    with pytest.raises(BenchError, match="no droop"):
        droop.pattern_droop(waveform, 2e-6, "seed")


@pytest.mark.parametrize("level, bias, reason", [
    (1.35 + 0.041, 3e-6, "not alive"), (1.35 - 0.041, 3e-6, "not alive"), (0.0, 0.0, "not alive"),
    (1.35, 0.5e-6, "not alive"), (1.35, 12e-6, "not alive")])
def test_dead_regulator_fails(tmp_path, level, bias, reason):
    path = write_waveform(tmp_path / "w.txt", lambda t: np.full_like(t, level), bias=bias)
    with pytest.raises(BenchError, match=reason):
        droop.check_alive(droop.read_waveform(path, 27.51e-6, BIAS), "seed")


def test_output_not_at_rest_fails(tmp_path):
    drifting = lambda t: 1.35 + 2e3 * (t - 25e-6)
    with pytest.raises(BenchError, match="not at rest"):
        droop.check_alive(droop.read_waveform(write_waveform(tmp_path / "w.txt", drifting), 27.51e-6, BIAS), "seed")


def test_missing_garbled_or_short_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        droop.read_waveform(tmp_path / "none.txt", 27.51e-6, BIAS)
    with pytest.raises(ValueError, match="not numeric"):
        droop.read_waveform(CASES / "droop_wrdata_garbled.txt", 24.003e-6, BIAS)
    with pytest.raises(BenchError, match="short of"):
        droop.read_waveform(write_waveform(tmp_path / "short.txt", stop=27e-6), 27.51e-6, BIAS)
    with pytest.raises(BenchError, match="short of"):
        droop.read_waveform(write_waveform(tmp_path / "late.txt", start=24.5e-6), 27.51e-6, BIAS)
    path = write_waveform(tmp_path / "renamed.txt")
    path.write_text(path.read_text().replace("v(vout)", "v(out)", 1))
    with pytest.raises(ValueError, match="header"):
        droop.read_waveform(path, 27.51e-6, BIAS)


# WORST OF THE SEARCHED PATTERNS

@pytest.mark.parametrize("seed, refined, expected", [
    (0.080, 0.090, ("refined", 0.090)), (0.090, 0.080, ("seed", 0.090))])
def test_searched_takes_the_worse_pattern_in_either_order(seed, refined, expected):
    assert droop.searched({"seed": seed, "refined": refined, "step": 0.120}) == expected
    assert droop.searched({"step": 0.120, "refined": refined, "seed": seed}) == expected


def test_searched_never_takes_the_step():
    assert droop.searched({"seed": 0.080, "step": 0.120}) == ("seed", 0.080)
    with pytest.raises(ValueError):
        droop.searched({"step": 0.120})


# WHOLE BENCH ON A STAND-IN

def test_bench_on_an_overdamped_rail(corner):
    model = rail_model()
    regulator = Regulator(model)
    lines = run_bench(corner, regulator)
    found = figures(lines)
    assert set(found) == {"searched_mv", "step_mv", "excess_over_step_mv", "model_mv", "model_error_pct",
                          "model_step_mv"}
    expected = 1e3 * step_droop(model)
    assert 20 < expected < 200
    assert found["searched_mv"] == pytest.approx(expected, rel=2e-3)
    assert found["step_mv"] == pytest.approx(expected, rel=2e-3)
    assert found["excess_over_step_mv"] == pytest.approx(found["searched_mv"] - found["step_mv"], abs=2e-4)
    assert abs(found["excess_over_step_mv"]) < 1e-3
    assert found["model_mv"] == pytest.approx(expected, rel=5e-3)
    assert found["model_error_pct"] == pytest.approx(100 * abs(found["model_mv"] - found["searched_mv"])
                                                     / found["searched_mv"], abs=1e-3)
    assert found["model_error_pct"] < 0.5
    assert found["model_step_mv"] == pytest.approx(expected, rel=5e-3)
    assert any("not simulated again" in line for line in lines)

    # the model's curve on the transistor run's rest level, for the datasheet
    curve = np.loadtxt(corner.folder / "model_searched.txt", skiprows=1)
    assert (corner.folder / "model_searched.txt").read_text().startswith("time vout\n")
    assert curve[0, 0] == 0 and curve[0, 1] == pytest.approx(1.35, abs=1e-9)
    assert 1.35 - np.min(curve[:, 1]) == pytest.approx(found["model_mv"] * 1e-3, rel=1e-3)

    # runs
    assert len(regulator.decks) == 2
    assert {re.search(r"(?m)^tran .*$", deck)[0].split()[4] for deck in regulator.decks} == {"1.000000e-09"}
    patterns = loads(corner.folder)
    assert set(patterns) == {"seed", "step"}
    assert np.array_equal(patterns["seed"][0], patterns["step"][0])
    for times, values in patterns.values():
        assert times[0] == 0 and np.all(values[times <= droop.WAKE] == 0)
        assert np.max(values) <= 4e-3 + 1e-15
        assert values[-1] == values[-2]


def test_bench_on_an_underdamped_rail(corner):
    """A ringing rail makes the searched pattern beat the step, which shows the sign of the excess."""
    model = rail_model(quality=1.0)
    regulator = Regulator(model)
    found = figures(run_bench(corner, regulator))
    assert found["step_mv"] == pytest.approx(1e3 * step_droop(model), rel=2e-3)
    assert found["searched_mv"] == pytest.approx(found["model_mv"], rel=2e-3)
    assert found["searched_mv"] > 1.1 * found["step_mv"]
    assert found["excess_over_step_mv"] == pytest.approx(found["searched_mv"] - found["step_mv"], abs=2e-4)

    # the step rises with the refined pattern's last rising edge
    patterns = loads(corner.folder)
    assert set(patterns) == {"seed", "refined", "step"}
    assert np.array_equal(patterns["seed"][0], patterns["refined"][0])
    assert np.array_equal(patterns["seed"][0], patterns["step"][0])
    assert last_rise(*patterns["step"]) == last_rise(*patterns["refined"]) > droop.START + 1.5e-6


def test_step_droop_scales_with_the_rail(corner):
    """Halving the capacitance of an overdamped rail roughly doubles its droop."""
    small = figures(run_bench(corner, Regulator(rail_model(capacitance=100e-12))))
    expected = 1e3 * step_droop(rail_model(capacitance=100e-12))
    assert small["step_mv"] == pytest.approx(expected, rel=2e-3)
    assert 1.5 < expected / (1e3 * step_droop(rail_model())) < 2.5


@pytest.mark.parametrize("regulator, reason", [
    (Regulator(rail_model(), level=0.3), "not alive"),
    (Regulator(rail_model(), bias=0.0), "not alive"),
    (Regulator(rail_model(), log=(CASES / "droop_log_timestep.log").read_text()), "Timestep too small")])
def test_bench_fails_on_a_bad_run(corner, regulator, reason):
    with pytest.raises(BenchError, match=reason):
        run_bench(corner, regulator)


def test_bench_fails_without_a_waveform(corner):
    with pytest.raises(FileNotFoundError):
        run_bench(corner, Regulator(rail_model(), waveform=False))


# COMMAND

def test_main_prints_figures_only_on_success(environment, monkeypatch, capsys):
    regulator = Regulator(rail_model())
    monkeypatch.setattr(droop, "run_ngspice", regulator)
    monkeypatch.setattr(droop, "block_model", regulator.model_of)
    assert droop.main(environment) == 0
    output = capsys.readouterr()
    assert set(figures(output.out.strip().split("\n"))) >= {"searched_mv", "step_mv", "excess_over_step_mv"}
    assert output.err == ""


@pytest.mark.parametrize("broken", ["SIGNOFF_NETLIST", "SIGNOFF_VDD"])
def test_main_fails_without_figures(environment, monkeypatch, capsys, broken):
    regulator = Regulator(rail_model())
    monkeypatch.setattr(droop, "run_ngspice", regulator)
    monkeypatch.setattr(droop, "block_model", regulator.model_of)
    del environment[broken]
    assert droop.main(environment) == 1
    output = capsys.readouterr()
    assert output.out == "" and broken in output.err


def test_main_fails_on_a_dead_regulator(environment, monkeypatch, capsys):
    regulator = Regulator(rail_model(), bias=0.0)
    monkeypatch.setattr(droop, "run_ngspice", regulator)
    monkeypatch.setattr(droop, "block_model", regulator.model_of)
    assert droop.main(environment) == 1
    output = capsys.readouterr()
    assert output.out == "" and "not alive" in output.err


# SHIFT RECORD

def test_earlier_moves_the_edge_and_holds_the_end():
    admissible = Admissible()
    pattern = aligned_step(admissible, np.concatenate([np.full(1500, 2e-3), np.full(501, 4e-3)]))
    moved = droop.earlier(admissible, pattern, 10)
    assert np.flatnonzero(np.diff(moved))[0] == np.flatnonzero(np.diff(pattern))[0] - 10
    assert moved[-1] == pattern[-1] and admissible.contains(moved)
    assert np.array_equal(droop.earlier(admissible, pattern, 0), pattern)


def test_earlier_refuses_a_shift_out_of_the_window_or_the_set():
    admissible = Admissible()
    pattern = aligned_step(admissible, np.concatenate([np.full(1500, 2e-3), np.full(501, 4e-3)]))
    with pytest.raises(ValueError):
        droop.earlier(admissible, pattern, -1)
    early = aligned_step(admissible, np.concatenate([np.full(3, 2e-3), np.full(1998, 4e-3)]))
    with pytest.raises(BenchError, match="admissible"):
        droop.earlier(admissible, early, 5)


def test_shift_record_on_an_overdamped_rail(corner):
    """Held load and a window to T + 0.5 us: moving the step earlier leaves its droop unchanged."""
    regulator = Regulator(rail_model())
    lines = droop.shift_record(corner, regulator, regulator.model_of)
    found = figures(lines)
    assert set(found) == {"shift_0ns_mv", "shift_5ns_mv", "shift_10ns_mv", "shift_spread_mv"}
    assert found["shift_0ns_mv"] == pytest.approx(1e3 * step_droop(rail_model()), rel=2e-3)
    assert found["shift_spread_mv"] < 0.01


def test_main_refuses_unknown_arguments(environment, capsys):
    assert droop.main(environment, ["--shift"]) == 1
    assert "unknown arguments" in capsys.readouterr().err
