import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .admissible import Admissible, aligned_step
from .band import BAND, BIAS_RANGE, BIAS_RESISTOR, NOMINAL
from .blocks import measure
from .macromodel import build
from .measure import droop, read_wrdata, worst
from .model import Model
from .pwl import needed_breakpoints, read_pwl, write_pwl
from .search import held_output, model_droop, worst_case
from .spice import BenchError, Corner, check_log, corner_from, run_ngspice, write_deck

# ALIVE CHECK
REST_RIPPLE = 1e-3              # V peak to peak over the rest window

# TIMING
RAMP = 10e-6                    # s, vin and vref from 0 V
WAKE = 12e-6                    # s, load leaves 0 A once vin is up
WAKE_EDGE = 100e-9              # s
START = 25e-6                   # s, pattern t = 0
REST = 1e-6                     # s, rest window before START
MAX_STEP = 1e-9                 # s, every run
HOLD = 0.5e-6                   # s, load held after T
MARGIN = 10e-9                  # s, run past the last window

EQUAL = 1e-9                    # of the span, seed against refined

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


def write_transient(corner: Corner, name: str, load: Path, stop: float) -> Path:
    return write_deck(corner, f"droop_{name}", f"""
* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 {RAMP:.6e} {corner.vdd:.6g})
rsupply supply vin 1
vreference reference 0 pwl(0 0 {RAMP:.6e} 0.9)
rreference reference vref 1k

* REGULATOR AND RAIL
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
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
wrdata {waveform_of(corner.folder / f"droop_{name}.sp").name} v(vout) v({corner.bias_node})
.endc
""")


def waveform_of(deck: Path) -> Path:
    return deck.with_suffix(".txt")


def vectors(bias_node: str) -> tuple:
    return ("time", "v(vout)", f"v({bias_node})")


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
    deck = write_transient(corner, name, load, stop)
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


# BENCH

def searched(droops) -> tuple:
    """Worse of the searched patterns on transistors, never the plain step."""
    return worst({name: droops[name] for name in ("seed", "refined") if name in droops})


def block_model(corner: Corner, simulate) -> Model:
    """The bilinear macromodel from block runs of the core, the pass device and the divider."""
    return build(measure(corner, simulate))


def model_record(corner: Corner, simulate=None) -> list:
    """Every block figure of the macromodel and its own droops, with no transistor run of the regulator."""
    simulate = simulate or run_ngspice
    admissible = Admissible()
    figures = measure(corner, simulate)
    model = build(figures)
    result = worst_case(model, admissible, hold=HOLD)
    step = aligned_step(admissible, result.refined)
    lines = [f"{name} = {value:.6e}" for name, value in vars(figures).items()]
    return lines + [f"model_mv = {max(result.seed_droop, result.refined_droop) * 1e3:.4f}",
                    f"model_step_mv = {model_droop(model, step, admissible, HOLD) * 1e3:.4f}"]


def model_search(corner: Corner, admissible: Admissible, simulate, model_of):
    model = model_of(corner, simulate)
    poles = ", ".join(f"{abs(pole) / (2 * math.pi) / 1e6:.3g}" for pole in sorted(model.poles(), key=abs))
    note = f"note: the macromodel from block runs has poles of {poles} MHz"
    return model, worst_case(model, admissible, hold=HOLD), note


def write_model_waveform(path, model: Model, admissible: Admissible, pattern, rest: float) -> Path:
    """The model's output under a pattern, from its start to T + hold, on the transistor run's rest level."""
    output = rest + held_output(model, pattern, admissible, HOLD)
    times = np.arange(len(output)) * admissible.dt
    rows = "\n".join(f"{time:.6e} {value:.9e}" for time, value in zip(times, output))
    path = Path(path)
    path.write_text("time vout\n" + rows + "\n")
    return path


def transistor_droops(corner: Corner, admissible: Admissible, patterns: dict, simulate) -> tuple:
    """Droop and rest level of each pattern on transistors, every run on the same breakpoints."""
    breakpoints = np.unique(np.concatenate([needed_breakpoints(admissible, pattern) for pattern in patterns.values()]))
    stop = START + admissible.duration + HOLD + MARGIN
    droops, rests = {}, {}
    for name, pattern in patterns.items():
        written = write_pwl(corner.folder / f"droop_{name}.pwl", admissible, pattern, element="iload",
                            positive="vout", negative="0", delay=START, hold=HOLD, breakpoints=breakpoints)
        times, values = read_pwl(written)
        waveform = transient(corner, name, wake_points(admissible.rest) + list(zip(times, values)), stop, simulate)
        droops[name] = pattern_droop(waveform, admissible.duration, name)
        rests[name] = float(np.interp(START, waveform.times, waveform.vout))
    return droops, rests


def bench(corner: Corner, simulate=None, model_of=None) -> list:
    simulate = simulate or run_ngspice
    admissible = Admissible()

    # search
    model, result, note = model_search(corner, admissible, simulate, model_of or block_model)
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
    droops, rests = transistor_droops(corner, admissible, patterns, simulate)

    # figures
    searched_name, searched_droop = searched(droops)
    if "refined" in droops:
        lines.append(f"note: on transistors the seed pattern gives {droops['seed'] * 1e3:.4f} mV and the refined "
                     f"pattern {droops['refined'] * 1e3:.4f} mV")
    lines.append(f"note: searched_mv is the {searched_name} pattern's, and the plain step rises with the refined "
                 f"pattern's last rising edge, {np.flatnonzero(np.diff(step))[0] * admissible.dt * 1e9:.0f} ns into the window")
    model_droop_searched = model_droop(model, patterns[searched_name], admissible, HOLD)
    write_model_waveform(corner.folder / "model_searched.txt", model, admissible, patterns[searched_name],
                         rests[searched_name])
    lines += [f"searched_mv = {searched_droop * 1e3:.4f}",
              f"step_mv = {droops['step'] * 1e3:.4f}",
              f"excess_over_step_mv = {(searched_droop - droops['step']) * 1e3:.4f}",
              f"model_mv = {model_droop_searched * 1e3:.4f}",
              f"model_error_pct = {100 * abs(model_droop_searched - searched_droop) / searched_droop:.4f}",
              f"model_step_mv = {model_droop(model, step, admissible, HOLD) * 1e3:.4f}"]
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


def shift_record(corner: Corner, simulate=None, model_of=None) -> list:
    """The refined pattern moved earlier on transistors, to show that no peak is cut off at T."""
    simulate = simulate or run_ngspice
    admissible = Admissible()
    _, result, note = model_search(corner, admissible, simulate, model_of or block_model)
    patterns = {f"shift_{shift}ns": earlier(admissible, result.refined, round(shift * 1e-9 / admissible.dt))
                for shift in SHIFTS}
    droops, _ = transistor_droops(corner, admissible, patterns, simulate)
    values = [droops[name] * 1e3 for name in patterns]
    return [note] + [f"{name}_mv = {droops[name] * 1e3:.4f}" for name in patterns] + [
        f"shift_spread_mv = {max(values) - min(values):.4f}"]


def main(environment=os.environ, arguments=()) -> int:
    arguments = list(arguments)
    modes = {(): bench, ("--shifts",): shift_record, ("--model",): model_record}
    if tuple(arguments) not in modes:
        print(f"error: unknown arguments {arguments}; the options are --shifts and --model", file=sys.stderr)
        return 1
    try:
        lines = modes[tuple(arguments)](corner_from(environment))
    except (BenchError, OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(arguments=sys.argv[1:]))
