import math
import re

import numpy as np
import pytest

from kisal import blocks
from kisal.blocks import HIGH, OMEGA, REST, BenchError
from kisal.droop import corner_from

PASS_PORTS = ("gate", "out")
CORE_PORTS = ("gate", "out", "fb")


def log_of(values: dict) -> str:
    """A log with the figures printed the way ngspice's print does."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def y_values(matrix: dict) -> dict:
    values = {}
    for (into, driven), y in matrix.items():
        values[f"y_{into}_{driven}_re"] = y.real
        values[f"y_{into}_{driven}_im"] = y.imag
    return values


def write_table(path, header, columns):
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    path.write_text(header + "\n" + rows + "\n")
    return path


# PRINTED FIGURES

def test_printed_reads_named_figures_only():
    text = "bias = 2.84e-06\nnoise = 1\n  current =  2.000000e-03  \n"
    assert blocks.printed(text, ["bias", "current"]) == {"bias": 2.84e-6, "current": 2e-3}


@pytest.mark.parametrize("text, reason", [
    ("bias = 2.84e-06\n", "no current"), ("bias = 2.84e-06\ncurrent = 2.0e-03x\n", "not a number"),
    ("bias = nan\ncurrent = 2e-3\n", "non-finite"), ("", "no bias, current")])
def test_printed_missing_or_garbled_fails(text, reason):
    with pytest.raises(BenchError, match=reason):
        blocks.printed(text, ["bias", "current"])


# PASS DEVICE

def square_law(path, gate_at_zero=1.6, k=0.25):
    """Drain current k (1.6 - vg)^2 for a gate below 1.6 V, swept upward."""
    gate = np.arange(0.3, 1.8, 1e-3)
    current = k * np.clip(gate_at_zero - gate, 0, None) ** 2 + 1e-9 * (1.8 - gate)
    return write_table(path, "v-sweep i(vout)", [gate, current])


def test_gate_voltages_of_a_square_law_device(tmp_path):
    found = blocks.gate_voltages(square_law(tmp_path / "sweep.txt"))
    for current, gate in found.items():
        assert gate == pytest.approx(1.6 - math.sqrt(current / 0.25), abs=2e-6)
    pass_ = blocks.Pass(found, 0, 0, 0, 0, 0)
    assert pass_.chord == pytest.approx(2e-3 / (math.sqrt(4e-3 / 0.25) - math.sqrt(2e-3 / 0.25)), rel=1e-4)


def test_gate_sweep_flat_at_its_floor_near_vin_is_read(tmp_path):
    table = np.loadtxt(square_law(tmp_path / "sweep.txt"), skiprows=1)
    gate, current = table[:, 0], table[:, 1]
    current = np.where(gate > 1.7, 3.9e-13, current)
    found = blocks.gate_voltages(write_table(tmp_path / "floor.txt", "v-sweep i(vout)", [gate, current]))
    assert found[2e-3] == pytest.approx(1.6 - math.sqrt(2e-3 / 0.25), abs=2e-6)


def test_gate_sweep_that_misses_4_ma_or_runs_backwards_fails(tmp_path):
    gate = np.arange(1.5, 1.8, 1e-3)
    with pytest.raises(BenchError, match="does not reach"):
        blocks.gate_voltages(write_table(tmp_path / "short.txt", "v-sweep i(vout)",
                                         [gate, 0.25 * np.clip(1.6 - gate, 0, None) ** 2 + 1e-9 * (1.8 - gate)]))
    table = np.loadtxt(square_law(tmp_path / "sweep.txt"), skiprows=1)
    with pytest.raises(BenchError, match="does not fall"):
        blocks.gate_voltages(write_table(tmp_path / "backwards.txt", "v-sweep i(vout)",
                                         [table[:, 0], table[::-1, 1]]))
    with pytest.raises(FileNotFoundError):
        blocks.gate_voltages(tmp_path / "none.txt")


def pass_matrix(gm, gds, cgs, cgd, cdb):
    w = OMEGA
    return {("out", "gate"): -gm + 1j * w * cgd, ("gate", "gate"): -1j * w * (cgs + cgd),
            ("out", "out"): -(gds + 1j * w * (cdb + cgd)), ("gate", "out"): 1j * w * cgd}


def test_pass_figures_from_known_admittances():
    values = {"current": 2e-3, **y_values(pass_matrix(19e-3, 1.2e-3, 3.6e-12, 0.3e-12, 0.4e-12))}
    found = blocks.pass_figures(log_of(values), {2e-3: 1.19, 3e-3: 1.15, 4e-3: 1.11})
    assert found.gm == pytest.approx(19e-3)
    assert found.conductance == pytest.approx(1.2e-3)
    assert found.gate_capacitance == pytest.approx(3.6e-12)
    assert found.miller_capacitance == pytest.approx(0.3e-12)
    assert found.drain_capacitance == pytest.approx(0.4e-12)


def test_pass_at_the_wrong_current_or_with_a_figure_missing_fails():
    values = {"current": 3e-3, **y_values(pass_matrix(19e-3, 1.2e-3, 3.6e-12, 0.3e-12, 0.4e-12))}
    with pytest.raises(BenchError, match="3.0000 mA"):
        blocks.pass_figures(log_of(values), {})
    del values["y_gate_out_im"]
    values["current"] = 2e-3
    with pytest.raises(BenchError, match="y_gate_out_im"):
        blocks.pass_figures(log_of(values), {})


# AMPLIFIER STEP

def amplifier_step(share=0.5, tau=6.5e-9, settled=-12e-6, rest=0.0):
    times = np.arange(0, 250e-9, 0.1e-9)
    middle = blocks.STEP_AT + blocks.STEP_EDGE / 2
    late = np.where(times > middle, share * np.exp(-(times - middle) / tau), 1.0)
    current = rest + (settled - rest) * (1 - late)
    return times, current


@pytest.mark.parametrize("share, tau", [(0.5, 6.5e-9), (0.3, 13e-9), (0.6, 3e-9)])
def test_step_response_of_a_known_mirror(share, tau):
    times, current = amplifier_step(share, tau)
    found = blocks.step_response(times, current, blocks.STEP_AT, blocks.STEP_EDGE, -blocks.STEP)
    assert found.gm == pytest.approx(12e-6 / 60e-3, rel=1e-3)
    assert found.mirror_share == pytest.approx(share, rel=0.01)
    assert found.mirror_time_constant == pytest.approx(tau, rel=0.01)


def test_step_response_against_the_steps_sign_or_garbled_fails():
    times, current = amplifier_step()
    with pytest.raises(BenchError, match="against the step's sign"):
        blocks.step_response(times, -current, blocks.STEP_AT, blocks.STEP_EDGE, -blocks.STEP)
    with pytest.raises(BenchError, match="too few samples"):
        blocks.step_response(times, np.where(times > 51e-9, -12e-6, 0.0), blocks.STEP_AT, blocks.STEP_EDGE,
                             -blocks.STEP)
    with pytest.raises(BenchError, match="rising time axis"):
        blocks.step_response(times[::-1], current, blocks.STEP_AT, blocks.STEP_EDGE, -blocks.STEP)
    with pytest.raises(BenchError, match="settled end"):
        blocks.step_response(times[:650], current[:650], blocks.STEP_AT, blocks.STEP_EDGE, -blocks.STEP)


# CORE

def core_log(rz=1.6e3, cc=9.4e-12, go=2e-6, cgate=0.14e-12, cout=0.07e-12, cfb=0.3e-12, bias=2.84e-6,
             sense=3.5e-6, load=REST):
    w = OMEGA
    branch = 1 / (rz + 1 / (1j * w * cc))
    matrix = {("gate", "out"): branch, ("gate", "gate"): -(go + 1j * w * cgate + branch),
              ("out", "out"): -(1j * w * cout + branch), ("fb", "fb"): -1j * w * cfb}
    for into in CORE_PORTS:
        for driven in CORE_PORTS:
            matrix.setdefault((into, driven), 0j)
    return log_of({"bias": bias, "sense": sense, "load": load, **y_values(matrix)})


def test_core_figures_from_known_admittances(tmp_path):
    times, current = amplifier_step()
    step = write_table(tmp_path / "step.txt", "time i(vgate)", [times, current])
    found = blocks.core_figures(core_log(), step, REST)
    assert found.nulling_resistance == pytest.approx(1.6e3)
    assert found.miller_capacitance == pytest.approx(9.4e-12)
    assert found.conductance == pytest.approx(2e-6)
    assert found.gate_capacitance == pytest.approx(0.14e-12)
    assert found.out_capacitance == pytest.approx(0.07e-12)
    assert found.fb_capacitance == pytest.approx(0.3e-12)
    assert found.step.gm == pytest.approx(2e-4, rel=1e-3)
    assert found.sense == pytest.approx(3.5e-6)


def test_dead_core_or_garbled_step_fails(tmp_path):
    times, current = amplifier_step()
    step = write_table(tmp_path / "step.txt", "time i(vgate)", [times, current])
    with pytest.raises(BenchError, match="not alive"):
        blocks.core_figures(core_log(bias=0.0), step, REST)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(step.read_text().replace("e-", "x-", 1))
    with pytest.raises(ValueError):
        blocks.core_figures(core_log(), garbled, REST)


# SENSE CURRENT

@pytest.mark.parametrize("changes, load, reason", [
    ({"load": HIGH}, REST, "carries 4.0000 mA"), ({"load": REST}, HIGH, "carries 2.0000 mA"),
    ({"sense": 0.0}, REST, "gives 0 uA"), ({"sense": -3.5e-6}, REST, "gives -3.5 uA")])
def test_core_at_the_wrong_load_point_or_without_sense_current_fails(tmp_path, changes, load, reason):
    times, current = amplifier_step()
    step = write_table(tmp_path / "step.txt", "time i(vgate)", [times, current])
    with pytest.raises(BenchError, match=reason):
        blocks.core_figures(core_log(**changes), step, load)


def test_core_without_a_printed_sense_current_fails(tmp_path):
    times, current = amplifier_step()
    step = write_table(tmp_path / "step.txt", "time i(vgate)", [times, current])
    text = "\n".join(line for line in core_log().splitlines() if not line.startswith("sense ="))
    with pytest.raises(BenchError, match="no sense"):
        blocks.core_figures(text, step, REST)


def test_boosted_core_needs_more_sense_current_at_the_top(tmp_path):
    times, current = amplifier_step()
    step = write_table(tmp_path / "step.txt", "time i(vgate)", [times, current])
    rest = blocks.core_figures(core_log(sense=3.5e-6), step, REST)
    high = blocks.core_figures(core_log(sense=5.9e-6, load=HIGH), step, HIGH)
    assert blocks.boosted(rest, high) is high
    with pytest.raises(BenchError, match="falls from 5.9 uA at rest to 3.5 uA"):
        blocks.boosted(high, rest)
    with pytest.raises(BenchError, match="falls"):
        blocks.boosted(rest, rest)


def test_core_deck_feeds_isense_from_the_sense_device_at_the_held_gate(environment):
    corner = corner_from(environment)
    text = blocks.core_deck(corner, 1.104332, "high").read_text()
    assert "vgate gate 0 dc 1.104332 ac 0" in text
    assert "vsensegate sensegate 0 1.104332" in text
    assert "xpass vin sensegate passout sensedrain kisal_pass" in text
    assert "vsense sensedrain isense 0" in text
    assert "xcore vin 0 vref fb gate out isense vin kisal_core" in text
    assert not any(line.split()[1:3] == ["vin", "isense"] for line in text.splitlines() if line.startswith("i"))
    assert "wrdata block_core_high_step.txt i(vgate)" in text
    assert (corner.folder / "block_core_high.sp").exists()


# ALL BLOCKS ON A STAND-IN

class Blocks:
    """Answers each block deck the way ngspice would, with a boost that is known at both load points."""

    CORES = {"rest": dict(gm=200e-6, share=0.5, tau=6.5e-9, go=2e-6, sense=3.5e-6, load=REST),
             "high": dict(gm=260e-6, share=0.6, tau=5e-9, go=2.5e-6, sense=5.9e-6, load=HIGH)}

    def __init__(self):
        self.gates = {}

    def __call__(self, deck):
        name = deck.stem
        if name == "block_pass_sweep":
            square_law(deck.with_suffix(".txt"))
            return log_of({})
        if name == "block_pass_ac":
            return log_of({"current": REST, **y_values(pass_matrix(19e-3, 1.2e-3, 3.6e-12, 0.3e-12, 0.4e-12))})
        if name.startswith("block_core_"):
            point = name[len("block_core_"):]
            core = self.CORES[point]
            self.gates[point] = float(re.search(r"(?m)^vgate gate 0 dc (\S+) ac 0$", deck.read_text())[1])
            times, current = amplifier_step(core["share"], core["tau"], settled=-core["gm"] * blocks.STEP)
            write_table(deck.parent / f"{name}_step.txt", "time i(vgate)", [times, current])
            return core_log(go=core["go"], sense=core["sense"], load=core["load"])
        if name == "block_divider":
            return divider_log()
        raise AssertionError(f"unexpected deck {name}")


def test_measure_takes_the_core_at_both_load_points(environment):
    corner = corner_from(environment)
    stand_in = Blocks()
    found = blocks.measure(corner, stand_in)
    assert stand_in.gates["rest"] == pytest.approx(1.6 - math.sqrt(REST / 0.25), abs=2e-6)
    assert stand_in.gates["high"] == pytest.approx(1.6 - math.sqrt(HIGH / 0.25), abs=2e-6)
    assert found.amplifier_gm == pytest.approx(200e-6, rel=1e-3)
    assert found.amplifier_gm_high == pytest.approx(260e-6, rel=1e-3)
    assert found.mirror_share == pytest.approx(0.5, rel=0.01)
    assert found.mirror_share_high == pytest.approx(0.6, rel=0.01)
    assert found.mirror_time_constant == pytest.approx(6.5e-9, rel=0.01)
    assert found.mirror_time_constant_high == pytest.approx(5e-9, rel=0.01)
    assert found.amplifier_conductance == pytest.approx(2e-6)
    assert found.amplifier_conductance_high == pytest.approx(2.5e-6)


def test_measure_fails_when_the_sense_current_falls_with_the_load(environment, monkeypatch):
    monkeypatch.setitem(Blocks.CORES, "high", dict(Blocks.CORES["high"], sense=3e-6))
    with pytest.raises(BenchError, match="sense current falls"):
        blocks.measure(corner_from(environment), Blocks())


# DIVIDER

def divider_log(top=187e-6, bottom=94e-6, lead=9.8e-12, cfb=15e-15, cout=2e-15, rail=200e-12):
    w = OMEGA
    matrix = {("fb", "out"): top + 1j * w * lead, ("fb", "fb"): -(top + bottom + 1j * w * (lead + cfb)),
              ("out", "out"): -(top + 1j * w * (lead + cout)), ("out", "fb"): top + 1j * w * lead}
    return log_of({"rail_im": -w * rail, **y_values(matrix)})


def test_divider_figures_from_known_admittances():
    top, bottom, lead, cfb, cout, rail = 187e-6, 94e-6, 9.8e-12, 15e-15, 2e-15, 200e-12
    found = blocks.divider_figures(divider_log())
    assert found.top_conductance == pytest.approx(top)
    assert found.bottom_conductance == pytest.approx(bottom)
    assert found.lead_capacitance == pytest.approx(lead)
    assert found.fb_capacitance == pytest.approx(cfb)
    assert found.out_capacitance == pytest.approx(cout)
    assert found.rail_capacitance == pytest.approx(rail)
