import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .band import BIAS_RANGE, BIAS_RESISTOR, NOMINAL
from .macromodel import SWING, Figures
from .measure import read_wrdata
from .spice import BenchError, Corner, check_log, write_deck

REFERENCE = 0.9                 # V
REST = 2e-3                     # A, the load at rest
HIGH = REST + SWING             # A, the top of the swing
STEP = 60e-3                    # V, the pair's input during a droop
STEP_AT = 50e-9                 # s, the step's start in the core run
STEP_EDGE = 1e-9                # s
SETTLE = 200e-9                 # s after the step
SETTLED = 20e-9                 # s at the end of the run taken as settled
TAIL = (0.03, 0.45)             # share of the swing still to come, over which the mirror is fitted
FREQUENCY = 1e6                 # Hz, for capacitances; every node is quasi-static there
OMEGA = 2 * math.pi * FREQUENCY
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


# PRINTED FIGURES

def printed(text: str, names) -> dict:
    """The named figures that a block deck printed as 'name = number' lines."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"figure {match[1]} is not a number: {match[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the block run printed no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"the block run printed a non-finite {', '.join(bad)}")
    return found


def admittances(ports, driven) -> str:
    """Control lines that drive one port at a time and print the current into every port's source."""
    lines = []
    for port in driven:
        for other in ports:
            lines.append(f"alter @v{other}[acmag] = {1 if other == port else 0}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for other in ports:
            name = f"y_{other}_{port}"
            lines += [f"let {name}_re = real(i(v{other}))", f"let {name}_im = imag(i(v{other}))",
                      f"print {name}_re {name}_im"]
    return "\n".join(lines)


def admittance(values: dict, into: str, driven: str) -> complex:
    """Current into the source of port into per volt on port driven."""
    return complex(values[f"y_{into}_{driven}_re"], values[f"y_{into}_{driven}_im"])


def names_of(ports, driven) -> list:
    return [f"y_{other}_{port}_{part}" for port in driven for other in ports for part in ("re", "im")]


# PASS DEVICE

@dataclass(frozen=True)
class Pass:
    gate: dict                  # gate voltage at 2, 3 and 4 mA
    gm: float
    conductance: float
    gate_capacitance: float
    miller_capacitance: float
    drain_capacitance: float

    @property
    def chord(self) -> float:
        return SWING / (self.gate[REST] - self.gate[HIGH])


def pass_sweep_deck(corner: Corner) -> Path:
    return write_deck(corner, "block_pass_sweep", f"""
* PASS DEVICE AT THE CORNER'S HEADROOM
vvin vin 0 {corner.vdd:.6g}
vgate gate 0 {corner.vdd - 0.5:.6g}
vout out 0 {NOMINAL}
xpass vin gate out isense kisal_pass
visense isense 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vgate {corner.vdd - 1.5:.6g} {corner.vdd:.6g} 1m
wrdata block_pass_sweep.txt i(vout)
.endc
""")


def gate_voltages(path) -> dict:
    """Gate voltage at 2, 3 and 4 mA from the sweep, where the drain current rises as the gate falls."""
    table = read_wrdata(path, names=("v-sweep", "i(vout)"))
    gate, current = table[:, 0], table[:, 1]
    # Equal neighbours are allowed, because the current sits flat at a fraction of a pA near
    # vin when slow and cold.
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(current) > 0):
        raise BenchError(f"{path}: the pass device's current does not fall as its gate rises")
    levels = (REST, REST + SWING / 2, HIGH)
    if not (current[-1] < levels[0] and current[0] > levels[-1]):
        raise BenchError(f"{path}: the sweep does not reach {levels[0] * 1e3:g} to {levels[-1] * 1e3:g} mA")
    return {level: float(np.interp(level, current[::-1], gate[::-1])) for level in levels}


def pass_ac_deck(corner: Corner, gate: float) -> Path:
    ports = ("gate", "out")
    return write_deck(corner, "block_pass_ac", f"""
* PASS DEVICE AT REST
vvin vin 0 {corner.vdd:.6g}
vgate gate 0 dc {gate:.9g} ac 0
vout out 0 dc {NOMINAL} ac 0
xpass vin gate out isense kisal_pass
visense isense 0 0.5

.control
set num_threads=1
op
let current = i(vout)
print current
{admittances(ports, ports)}
.endc
""")


def pass_figures(text: str, gate: dict) -> Pass:
    ports = ("gate", "out")
    values = printed(text, ["current"] + names_of(ports, ports))
    if abs(values["current"] - REST) > 1e-6:
        raise BenchError(f"the pass device carries {values['current'] * 1e3:.4f} mA at its rest gate voltage")
    # i into vout: -gm vg + j w Cgd vg, and -(gds + j w (Cdb + Cgd)) vout
    # i into vgate: -j w (Cgs + Cgd) vg, and j w Cgd vout
    miller = admittance(values, "gate", "out").imag / OMEGA
    return Pass(gate=gate,
                gm=-admittance(values, "out", "gate").real,
                conductance=-admittance(values, "out", "out").real,
                gate_capacitance=-admittance(values, "gate", "gate").imag / OMEGA - miller,
                miller_capacitance=miller,
                drain_capacitance=-admittance(values, "out", "out").imag / OMEGA - miller)


# CORE

@dataclass(frozen=True)
class Step:
    gm: float                   # settled current per volt of the step
    mirror_share: float         # share of the settled current that arrives late
    mirror_time_constant: float


def step_response(times, current, start: float, edge: float, step: float) -> Step:
    """Current into the held gate after a step of the pair's input by step volts at start.

    The part that passes the mirror arrives one time constant late, so the current still
    to come decays as share * exp(-(t - t_mid) / tau) from the middle of the edge.
    """
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.shape != current.shape or len(times) < 10 or np.any(np.diff(times) <= 0):
        raise BenchError("the step response needs a rising time axis with a current at every sample")
    before = times < start
    after = times >= times[-1] - SETTLED
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2 or times[-1] - SETTLED <= start + edge:
        raise BenchError("the step response does not cover the rest before the step and the settled end")
    rest, settled = float(np.mean(current[before])), float(np.mean(current[after]))
    swing = settled - rest
    if not swing * step > 0:
        raise BenchError(f"the current into the gate moves by {swing * 1e6:.3g} uA, against the step's sign")

    middle = start + edge / 2
    remaining = (settled - current) / swing
    inside = np.flatnonzero((times > start + edge) & (remaining > TAIL[0]) & (remaining < TAIL[1]))
    stretches = np.split(inside, np.flatnonzero(np.diff(inside) > 1) + 1)
    tail = max(stretches, key=len)      # a ripple at the edge can leave short stretches
    if len(tail) < 5:
        raise BenchError("the step response has too few samples in its mirror tail to fit")
    slope, intercept = np.polyfit(times[tail] - middle, np.log(remaining[tail]), 1)
    if not slope < 0:
        raise BenchError("the current into the gate does not settle after the step")
    return Step(gm=swing / step, mirror_share=float(np.exp(intercept)), mirror_time_constant=-1 / slope)


@dataclass(frozen=True)
class Core:
    step: Step
    conductance: float
    nulling_resistance: float
    miller_capacitance: float
    gate_capacitance: float
    out_capacitance: float
    fb_capacitance: float
    sense: float                # A into isense at the load point


def core_deck(corner: Corner, gate: float, name: str) -> Path:
    ports = ("gate", "out", "fb")
    low = REFERENCE - STEP
    return write_deck(corner, f"block_core_{name}", f"""
* CORE WITH ITS GATE AND OUTPUT HELD
vvin vin 0 {corner.vdd:.6g}
vvref vref 0 {REFERENCE}
vfb fb 0 dc {REFERENCE} ac 0 pwl(0 {REFERENCE} {STEP_AT:.6e} {REFERENCE} {STEP_AT + STEP_EDGE:.6e} {low:.6g})
vgate gate 0 dc {gate:.9g} ac 0
vout out 0 dc {NOMINAL} ac 0
xcore vin 0 vref fb gate out isense vin kisal_core

* SENSE CURRENT OF THE LOAD POINT
* The pass cell's own sense device feeds isense from a copy of the held gate voltage that
* carries no signal. A current source is not used, because where the limiter clamps (slow,
* 4 mA) it drives isense far above vin instead of letting the sense device fall out of saturation.
vsensegate sensegate 0 {gate:.9g}
vpassout passout 0 {NOMINAL}
xpass vin sensegate passout sensedrain kisal_pass
vsense sensedrain isense 0

* BIAS GUESSED AT ZERO CURRENT
* The operating point starts from the zero-current state, so only a start-up branch
* that acts statically leads it to the live solution.
.nodeset v({corner.bias_node})=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let bias = v({corner.bias_node}) / {BIAS_RESISTOR:g}
let sense = i(vsense)
let load = i(vpassout)
print bias sense load
{admittances(ports, ports)}
tran 0.1n {STEP_AT + SETTLE:.6e} 0 0.1n
wrdata block_core_{name}_step.txt i(vgate)
.endc
""")


def core_figures(text: str, step_file, load: float) -> Core:
    ports = ("gate", "out", "fb")
    values = printed(text, ["bias", "sense", "load"] + names_of(ports, ports))
    if not BIAS_RANGE[0] < values["bias"] < BIAS_RANGE[1]:
        raise BenchError(f"the core's bias is not alive: {values['bias'] * 1e6:.3g} uA")
    if abs(values["load"] - load) > 1e-6:
        raise BenchError(f"the sense device's pass cell carries {values['load'] * 1e3:.4f} mA, "
                         f"not the load point's {load * 1e3:g} mA")
    if not values["sense"] > 0:
        raise BenchError(f"the sense device gives {values['sense'] * 1e6:.3g} uA into isense")

    # Rz and Cc in series from out to the held gate
    branch = 1 / admittance(values, "gate", "out")
    series = 1 / branch

    table = read_wrdata(step_file, names=("time", "i(vgate)"))
    step = step_response(table[:, 0], table[:, 1], STEP_AT, STEP_EDGE, -STEP)
    return Core(step=step,
                conductance=-admittance(values, "gate", "gate").real - series.real,
                nulling_resistance=branch.real,
                miller_capacitance=-1 / (OMEGA * branch.imag),
                gate_capacitance=(-admittance(values, "gate", "gate").imag - series.imag) / OMEGA,
                out_capacitance=(-admittance(values, "out", "out").imag - series.imag) / OMEGA,
                fb_capacitance=-admittance(values, "fb", "fb").imag / OMEGA,
                sense=values["sense"])


def boosted(rest: Core, high: Core) -> Core:
    """The core at the top of the swing, checked to carry more sense current than at rest."""
    if not high.sense > rest.sense:
        raise BenchError(f"the sense current falls from {rest.sense * 1e6:.3g} uA at rest to "
                         f"{high.sense * 1e6:.3g} uA at {HIGH * 1e3:g} mA")
    return high


# DIVIDER AND RAIL

@dataclass(frozen=True)
class Divider:
    top_conductance: float
    bottom_conductance: float
    lead_capacitance: float
    fb_capacitance: float
    out_capacitance: float
    rail_capacitance: float


def divider_deck(corner: Corner) -> Path:
    ports = ("out", "fb")
    return write_deck(corner, "block_divider", f"""
* DIVIDER WITH BOTH ENDS HELD, AND THE RAIL CAPACITOR
vout out 0 dc {NOMINAL} ac 0
vfb fb 0 dc {REFERENCE} ac 0
xdiv out fb 0 kisal_divider
vrail rail 0 dc {NOMINAL} ac 0
xrail rail 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

.control
set num_threads=1
op
alter @vrail[acmag] = 0
{admittances(ports, ports)}
alter @vout[acmag] = 0
alter @vfb[acmag] = 0
alter @vrail[acmag] = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let rail_im = imag(i(vrail))
print rail_im
.endc
""")


def divider_figures(text: str) -> Divider:
    ports = ("out", "fb")
    values = printed(text, ["rail_im"] + names_of(ports, ports))
    # i into vfb from out: Gtop + j w Cff; i into vfb from fb: -(Gtop + Gbot + j w (Cff + Cfb))
    top = admittance(values, "fb", "out")
    own = admittance(values, "fb", "fb")
    lead = top.imag / OMEGA
    return Divider(top_conductance=top.real,
                   bottom_conductance=-own.real - top.real,
                   lead_capacitance=lead,
                   fb_capacitance=-own.imag / OMEGA - lead,
                   out_capacitance=-admittance(values, "out", "out").imag / OMEGA - lead,
                   rail_capacitance=-values["rail_im"] / OMEGA)


# ALL BLOCKS

def run(corner: Corner, deck: Path, simulate) -> str:
    text = simulate(deck)
    check_log(text, corner.temp, deck)
    return text


def measure(corner: Corner, simulate) -> Figures:
    """Every block figure of the macromodel from block runs at the corner."""
    sweep = pass_sweep_deck(corner)
    run(corner, sweep, simulate)
    gate = gate_voltages(sweep.with_suffix(".txt"))
    device = pass_figures(run(corner, pass_ac_deck(corner, gate[REST]), simulate), gate)

    cores = {}
    for name, load in (("rest", REST), ("high", HIGH)):
        text = run(corner, core_deck(corner, gate[load], name), simulate)
        cores[name] = core_figures(text, corner.folder / f"block_core_{name}_step.txt", load)
    core, high = cores["rest"], boosted(cores["rest"], cores["high"])
    divider = divider_figures(run(corner, divider_deck(corner), simulate))

    return Figures(
        amplifier_gm=core.step.gm,
        mirror_share=core.step.mirror_share,
        mirror_time_constant=core.step.mirror_time_constant,
        amplifier_conductance=core.conductance,
        amplifier_gm_high=high.step.gm,
        mirror_share_high=high.step.mirror_share,
        mirror_time_constant_high=high.step.mirror_time_constant,
        amplifier_conductance_high=high.conductance,
        nulling_resistance=core.nulling_resistance,
        miller_capacitance=core.miller_capacitance,
        core_gate_capacitance=core.gate_capacitance,
        core_out_capacitance=core.out_capacitance,
        core_fb_capacitance=core.fb_capacitance,
        pass_gm=device.gm,
        pass_chord=device.chord,
        pass_conductance=device.conductance,
        pass_gate_capacitance=device.gate_capacitance,
        pass_miller_capacitance=device.miller_capacitance,
        pass_drain_capacitance=device.drain_capacitance,
        top_conductance=divider.top_conductance,
        bottom_conductance=divider.bottom_conductance,
        lead_capacitance=divider.lead_capacitance,
        divider_fb_capacitance=divider.fb_capacitance,
        divider_out_capacitance=divider.out_capacitance,
        rail_capacitance=divider.rail_capacitance,
    )
