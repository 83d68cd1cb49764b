import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .admissible import Admissible, aligned_step
from .fit import fit_step_response
from .measure import droop, read_wrdata, worst
from .netlist import read_netlist
from .pwl import needed_breakpoints, read_pwl, write_pwl
from .search import model_droop, worst_case

# TOP LEVEL
# the leaf cells, placed as kisal_ldo connects them
CELLS = {"xcore": "kisal_core", "xpass": "kisal_pass", "xdiv": "kisal_divider"}
BIAS_NET = "xcore.xbias.sdeg"   # by its schematic name

# ALIVE CHECK
NOMINAL = 1.35                  # V
BAND = 0.03 * NOMINAL           # V
BIAS_RESISTOR = 19.65e3         # ohm, rs at its nominal value
BIAS_RANGE = (1e-6, 10e-6)      # A
REST_RIPPLE = 1e-3              # V peak to peak over the rest window

# TIMING
RAMP = 10e-6                    # s, vin and vref from 0 V
WAKE = 12e-6                    # s, load leaves 0 A once vin is up
WAKE_EDGE = 100e-9              # s
START = 25e-6                   # s, small step or pattern t = 0
REST = 1e-6                     # s, rest window before START
MAX_STEP = 1e-9                 # s, every run
HOLD = 0.5e-6                   # s, load held after T
MARGIN = 10e-9                  # s, run past the last window

# SMALL STEP
SMALL_STEP = 0.2e-3             # A
SMALL_EDGE = 1e-9               # s, the slew bound
SMALL_RECORD = 2e-6             # s after the step
FIT_LEAD = 0.5e-6               # s of rest given to the fit

EQUAL = 1e-9                    # of the span, seed against refined

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|undefined parameter|unable to open|could not find|cannot open|"
                    r"too (few|many) parameters for subcircuit|singular matrix|no convergence", re.I)


class BenchError(Exception):
    pass


# CORNER

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float                  # V
    temp: float                 # C
    header: Path
    netlist: Path
    folder: Path
    bias_node: str              # BIAS_NET as the netlist names it


def corner_from(environment) -> Corner:
    def text(name):
        value = environment.get(name, "").strip()
        if not value:
            raise BenchError(f"{name} is not set")
        return value

    def number(name):
        value = text(name)
        try:
            result = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(result):
            raise BenchError(f"{name} is not finite: {value!r}")
        return result

    def existing(name, folder=False):
        path = Path(text(name)).resolve()
        if not (path.is_dir() if folder else path.is_file()):
            raise BenchError(f"{name} names no {'folder' if folder else 'file'}: {path}")
        return path

    vdd = number("SIGNOFF_VDD")
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V is no supply of this regulator")
    netlist = existing("SIGNOFF_NETLIST")
    return Corner(text("SIGNOFF_CORNER"), vdd, number("SIGNOFF_TEMP"), existing("SIGNOFF_HEADER"),
                  netlist, existing("SIGNOFF_DIR", folder=True), inner_net(netlist, BIAS_NET))


def inner_net(netlist: Path, net: str) -> str:
    """An inner net by the name that the netlist gives it.

    A schematic cell keeps its hierarchy (xcore.xbias.sdeg). An extracted one is flat
    (xcore.xbias_sdeg), and under a layout fault only the labelled flat names are left.
    """
    instance, *path = net.lower().split(".")
    cell = CELLS[instance]
    found = read_netlist(netlist)
    if cell not in found.subcircuits:
        raise BenchError(f"SIGNOFF_NETLIST {netlist} holds no subcircuit {cell}")
    if found.reaches(cell, path):
        return net
    flat = "_".join(path)
    if flat in found.subcircuits[cell].nets:
        return f"{instance}.{flat}"
    raise BenchError(f"SIGNOFF_NETLIST {netlist} holds neither {net} nor {instance}.{flat}")


# DECKS

def wake_points(rest: float) -> list:
    return [(0.0, 0.0), (WAKE, 0.0), (WAKE + WAKE_EDGE, rest)]


def write_load(path, points) -> Path:
    """Load source in the format of write_pwl, so that read_pwl checks it."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("load points do not follow each other in time")
    lines = ["iload vout 0 PWL("] + [f"+ {time:.12e} {value:.12e}" for time, value in points] + ["+ )"]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(corner: Corner, name: str, load: Path, stop: float) -> Path:
    # kisal_ldo.sp is left out, because it would bring the schematic core back over an
    # extracted one. signoff never rewrites these decks.
    deck = corner.folder / f"droop_{name}.sp"
    deck.write_text(f"""KISAL droop, {name} load at corner {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 {RAMP:.6e} {corner.vdd:.6g})
rsupply supply vin 1
vreference reference 0 pwl(0 0 {RAMP:.6e} 0.9)
rreference reference vref 1k

* REGULATOR AND RAIL
xcore vin 0 vref fb gate vout kisal_core
xpass vin gate vout kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* LOAD
.include "{load.resolve()}"

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v({corner.bias_node})
tran {MAX_STEP:.6e} {stop:.9e} {START - REST:.9e} {MAX_STEP:.6e}
wrdata {waveform_of(deck).name} v(vout) v({corner.bias_node})
.endc
.end
""")
    return deck


def waveform_of(deck: Path) -> Path:
    return deck.with_suffix(".txt")


def vectors(bias_node: str) -> tuple:
    return ("time", "v(vout)", f"v({bias_node})")


# NGSPICE

def run_ngspice(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    return text


def check_log(text: str, temp: float, deck: Path):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise BenchError(f"ngspice on {deck.name}: {line.strip()}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise BenchError(f"ngspice ran no analysis on {deck.name}")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise BenchError(f"{deck.name} ran at {sorted(temperatures)} C, not at the corner's {temp} C")


# WAVEFORMS

@dataclass(frozen=True)
class Waveform:
    times: np.ndarray
    vout: np.ndarray
    bias: np.ndarray            # A through rs


def read_waveform(path, stop: float, bias_node: str) -> Waveform:
    table = read_wrdata(path, names=vectors(bias_node))
    times = table[:, 0]
    if len(times) < 3 or np.any(np.diff(times) <= 0):
        raise BenchError(f"{path}: time does not increase")
    if times[0] > START - REST + MAX_STEP or times[-1] < stop - MARGIN:
        raise BenchError(f"{path} runs from {times[0]:.4g} s to {times[-1]:.4g} s, "
                         f"short of {START - REST:.4g} s to {stop - MARGIN:.4g} s")
    return Waveform(times, table[:, 1], table[:, 2] / BIAS_RESISTOR)


def check_alive(waveform: Waveform, name: str):
    window = (waveform.times >= START - REST) & (waveform.times <= START)
    if np.count_nonzero(window) < 2:
        raise BenchError(f"{name} run has no samples at rest before the load change")
    level = float(np.mean(waveform.vout[window]))
    current = float(np.mean(waveform.bias[window]))
    if abs(level - NOMINAL) > BAND or not BIAS_RANGE[0] < current < BIAS_RANGE[1]:
        raise BenchError(f"regulator not alive in the {name} run: vout {level:.4f} V, bias {current * 1e6:.3g} uA")
    ripple = float(np.ptp(waveform.vout[window]))
    if ripple > REST_RIPPLE:
        raise BenchError(f"{name} run is not at rest before the load change: {ripple * 1e3:.3f} mV peak to peak")


def transient(corner: Corner, name: str, points, stop: float, simulate) -> Waveform:
    load = write_load(corner.folder / f"droop_{name}_load.sp", points)
    deck = write_deck(corner, name, load, stop)
    check_log(simulate(deck), corner.temp, deck)
    waveform = read_waveform(waveform_of(deck), stop, corner.bias_node)
    check_alive(waveform, name)
    return waveform


def pattern_droop(waveform: Waveform, duration: float, name: str) -> float:
    """Rest output at the pattern's start less the lowest output up to T + hold (V)."""
    end = START + duration + HOLD
    value = droop(waveform.times, waveform.vout, START, end)
    inside = (waveform.times >= START) & (waveform.times <= end)
    lowest = waveform.times[inside][np.argmin(waveform.vout[inside])]
    if lowest > end - MARGIN:
        raise BenchError(f"{name} run is still falling at T + {HOLD * 1e6:g} us, so its droop is undecided")
    if not value > 0:
        raise BenchError(f"{name} run shows no droop, so the load never reached the output")
    return value


# SEED MODEL

def fit_seed(waveform: Waveform):
    """Best of a 2-pole and a 3-pole fit to the small step."""
    window = waveform.times >= START - FIT_LEAD
    fits, failures = [], []
    for poles in (2, 3):
        try:
            fits.append(fit_step_response(waveform.times[window], waveform.vout[window], SMALL_STEP,
                                          START, SMALL_EDGE, poles=poles))
        except ValueError as error:
            failures.append(f"{poles} poles, {error}")
    if not fits:
        raise BenchError("no seed model fits the small step: " + ", ".join(failures))
    return min(fits, key=lambda fit: fit.error)


# BENCH

def searched(droops) -> tuple:
    """Worse of the searched patterns on transistors, never the plain step."""
    return worst({name: droops[name] for name in ("seed", "refined") if name in droops})


def seed_search(corner: Corner, admissible: Admissible, simulate):
    """Linear seed fitted to a small step on transistors, and the search on it."""
    rest = admissible.rest
    stop = START + SMALL_RECORD
    points = wake_points(rest) + [(START, rest), (START + SMALL_EDGE, rest + SMALL_STEP), (stop, rest + SMALL_STEP)]
    fit = fit_seed(transient(corner, "small", points, stop, simulate))
    frequencies = ", ".join(f"{abs(pole) / (2 * math.pi) / 1e6:.3g}" for pole in fit.poles)
    note = (f"note: the seed model has {len(fit.poles)} poles of {frequencies} MHz, fitted to a "
            f"{SMALL_STEP * 1e3:g} mA step on transistors within {fit.error * 100:.3g}% rms of its peak")

    # The seed is linear, so its fit to the small step serves the 2 mA swing unscaled.
    return fit, worst_case(fit.model, admissible, hold=HOLD), note


def transistor_droops(corner: Corner, admissible: Admissible, patterns: dict, simulate) -> dict:
    """Droop of each pattern on transistors, every run on the same breakpoints."""
    breakpoints = np.unique(np.concatenate([needed_breakpoints(admissible, pattern) for pattern in patterns.values()]))
    stop = START + admissible.duration + HOLD + MARGIN
    droops = {}
    for name, pattern in patterns.items():
        written = write_pwl(corner.folder / f"droop_{name}.pwl", admissible, pattern, element="iload",
                            positive="vout", negative="0", delay=START, hold=HOLD, breakpoints=breakpoints)
        times, values = read_pwl(written)
        waveform = transient(corner, name, wake_points(admissible.rest) + list(zip(times, values)), stop, simulate)
        droops[name] = pattern_droop(waveform, admissible.duration, name)
    return droops


def bench(corner: Corner, simulate=None) -> list:
    simulate = simulate or run_ngspice
    admissible = Admissible()

    # search
    fit, result, note = seed_search(corner, admissible, simulate)
    lines = [note]
    step = aligned_step(admissible, result.refined)
    patterns = {"seed": result.seed}
    if np.max(np.abs(result.refined - result.seed)) <= EQUAL * admissible.span:
        lines.append(f"note: the refined pattern equals the seed within {EQUAL:g} of the span, "
                     "so it was not simulated again")
    else:
        patterns["refined"] = result.refined
    patterns["step"] = step

    # transistor runs
    droops = transistor_droops(corner, admissible, patterns, simulate)

    # figures
    searched_name, searched_droop = searched(droops)
    if "refined" in droops:
        lines.append(f"note: on transistors the seed pattern gives {droops['seed'] * 1e3:.4f} mV and the refined "
                     f"pattern {droops['refined'] * 1e3:.4f} mV")
    lines.append(f"note: searched_mv is the {searched_name} pattern's, and the plain step rises with the refined "
                 f"pattern's last rising edge, {np.flatnonzero(np.diff(step))[0] * admissible.dt * 1e9:.0f} ns into the window")
    lines.append("note: model_mv and model_error_pct are not printed, because the bilinear model from block "
                 "simulations does not exist yet. The model figures are those of the linear seed fitted above")
    lines += [f"searched_mv = {searched_droop * 1e3:.4f}",
              f"step_mv = {droops['step'] * 1e3:.4f}",
              f"excess_over_step_mv = {(searched_droop - droops['step']) * 1e3:.4f}",
              f"model_seed_mv = {result.seed_droop * 1e3:.4f}",
              f"model_step_mv = {model_droop(fit.model, step, admissible, HOLD) * 1e3:.4f}"]
    return lines


# SHIFT RECORD

SHIFTS = (0, 5, 10)             # ns earlier


def earlier(admissible: Admissible, pattern, samples: int) -> np.ndarray:
    """The pattern moved earlier by a number of samples, its last value held at the end."""
    pattern = admissible.check(pattern)
    if samples < 0 or samples >= admissible.steps:
        raise ValueError(f"a shift of {samples} samples does not fit the window")
    moved = np.concatenate([pattern[samples:], np.full(samples, pattern[-1])])
    if not admissible.contains(moved):
        raise BenchError(f"the pattern moved {samples} samples earlier leaves the admissible set")
    return moved


def shift_record(corner: Corner, simulate=None) -> list:
    """The refined pattern moved earlier on transistors, to show that no peak is cut off at T."""
    simulate = simulate or run_ngspice
    admissible = Admissible()
    _, result, note = seed_search(corner, admissible, simulate)
    patterns = {f"shift_{shift}ns": earlier(admissible, result.refined, round(shift * 1e-9 / admissible.dt))
                for shift in SHIFTS}
    droops = transistor_droops(corner, admissible, patterns, simulate)
    values = [droops[name] * 1e3 for name in patterns]
    return [note] + [f"{name}_mv = {droops[name] * 1e3:.4f}" for name in patterns] + [
        f"shift_spread_mv = {max(values) - min(values):.4f}"]


def main(environment=os.environ, arguments=()) -> int:
    arguments = list(arguments)
    if arguments not in ([], ["--shifts"]):
        print(f"error: unknown arguments {arguments}; the only option is --shifts", file=sys.stderr)
        return 1
    try:
        lines = (shift_record if arguments else bench)(corner_from(environment))
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
