import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from .band import BAND, BIAS_RANGE, BIAS_RESISTOR, NOMINAL
from .measure import read_wrdata
from .spice import BenchError, Corner, check_log, run_command, run_ngspice, write_deck

# TRIM
BITS = 5
CODES = 2 ** BITS
TRIM_LOAD = 1e-3                # A, the load at which the output is trimmed
TYPICAL_VDD = 1.8               # V
TYPICAL_TEMP = 27.0             # C

# TIMING
RAMP = 10e-6                    # s, vin from 0 V
WAKE = 12e-6                    # s, load leaves 0 A once vin is up
FIRST = 30e-6                   # s, the first code's dwell begins
# Every code change restarts the filter's count, and for some 25 us at tt the reference's
# follower drives vref from the tap, so each reading is taken through the follower. Against a
# 30 us dwell, the tap at the end of each 10 us dwell was within 73 uV at tt and 60 uV at
# ff, 1.98 V, -40 C (212 uV on the first code), and vout moved alike at every code, by at most
# 0.47 mV and 0.13 mV against steps of 3.1 mV.
DWELL = 10e-6                   # s, each code
READ = 0.5e-6                   # s, averaged at the end of each dwell
EDGE = 10e-9                    # s, code and load edges
MAX_STEP = 10e-9                # s
# The sweep's edges are breakpoints of its sources, so a coarser step costs it nothing: at tt its
# readings at 50 ns agreed with those at 10 ns within 1 uV, in half the time.
SWEEP_STEP = 50e-9              # s

# LOAD STAIRCASE OF THE JUDGING RUN
LEVELS = (50e-6, 0.5e-3, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3)     # A
SETTLE = 10e-6                  # s, each level


# TYPICAL HEADER
# The trim is made at tt and 27 C on the sample's own mismatch. The kit draws a sample's mismatch
# from the seed alone, so the corner's header with its process, passives, supply and temperature
# swapped for the typical ones gives the same sample at tt.
SWAPS = [
    (re.compile(r"(continuous/parameters_fet_)\w+(\.spice)$"), r"\g<1>tt\g<2>"),
    (re.compile(r"(continuous/parameters_res_)\w+(\.spice)$"), r"\g<1>nom\g<2>"),
    (re.compile(r"(continuous/parameters_cap_)\w+(\.spice)$"), r"\g<1>nom\g<2>"),
    (re.compile(r"(corners/)\w+(\.spice)$"), r"\g<1>tt\g<2>"),
    (re.compile(r"(corners/)\w+(/specialized_cells\.spice)$"), r"\g<1>tt\g<2>"),
    (re.compile(r"(rescap/)res_[a-z]+__cap_[a-z]+(\.spice)$"), r"\g<1>res_typical__cap_typical\g<2>"),
    (re.compile(r"(rescap/)res_[a-z]+__cap_[a-z]+(__lin\.spice)$"), r"\g<1>res_typical__cap_typical\g<2>"),
    (re.compile(r"^\.temp\s+\S+$"), f".temp {TYPICAL_TEMP:g}"),
    (re.compile(r"^\.param\s+vdd\s*=\s*\S+$"), f".param vdd={TYPICAL_VDD:g}"),
]


def typical_header(text: str) -> str:
    """The header of a corner with tt transistors, typical passives, 1.8 V and 27 C, seed kept."""
    lines = text.splitlines()
    for pattern, replacement in SWAPS:
        found = [i for i, line in enumerate(lines) if pattern.search(line.strip())]
        if len(found) != 1:
            raise BenchError(f"the corner's header has {len(found)} lines matching {pattern.pattern}, expected one")
        lines[found[0]] = pattern.sub(replacement, lines[found[0]].strip())
    for line in lines:
        if line.startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            if not path.is_file():
                raise BenchError(f"the typical header includes {path}, which does not exist")
    return "\n".join(lines) + "\n"


def typical_corner(corner: Corner) -> Corner:
    header = corner.folder / "header_typical.spice"
    header.write_text(typical_header(corner.header.read_text()))
    return dataclasses.replace(corner, name=f"tt with the mismatch of {corner.name}", vdd=TYPICAL_VDD,
                               temp=TYPICAL_TEMP, header=header)


# DECKS

def bit_sources(vdd: float, codes) -> str:
    """One source a trim bit, stepping through the codes from FIRST with one DWELL each."""
    if len(codes) == 1:
        return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if codes[0] >> bit & 1 else 0:.6g}"
                         for bit in reversed(range(BITS)))
    lines = []
    for bit in reversed(range(BITS)):
        points = [(0.0, 0.0)]
        for index, code in enumerate(codes):
            level = vdd if code >> bit & 1 else 0.0
            start = FIRST + index * DWELL
            points += [(start, points[-1][1]), (start + EDGE, level)]
        text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({text})")
    return "\n".join(lines)


def regulator(load: str) -> str:
    return f"""
* REGULATOR WITH ITS REFERENCE, RAIL AND LOAD
* The cells of kisal_ldo_ref are placed here and connected as there, so that the extracted
* cells of the sign-off netlist are the ones simulated.
xref vin 0 vin trim4 trim3 trim2 trim1 trim0 vref kisal_ref
xcore vin 0 vref fb gate vout isense vin kisal_core
xpass vin gate vout isense kisal_pass
xdiv vout fb 0 kisal_divider
xrail vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
iload vout 0 pwl({load})
"""


def write_run(corner: Corner, name: str, codes: list, load: str, stop: float, step: float = MAX_STEP) -> Path:
    """A transient of the regulator on its reference, the codes stepped or one held, writing vout and the bias."""
    label = f" {codes[0]}" if len(codes) == 1 else f"S {codes[0]} TO {codes[-1]}"
    return write_deck(corner, name, f"""
* SUPPLY
vsupply supply 0 pwl(0 0 {RAMP:.6e} {corner.vdd:.6g})
rsupply supply vin 1

* TRIM CODE{label}
{bit_sources(corner.vdd, codes)}
{regulator(load)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) v({corner.bias_node})
tran {step:.6e} {stop:.6e} 0 {step:.6e}
wrdata {name}.txt v(vout) v({corner.bias_node})
.endc
""")


def write_sweep(corner: Corner) -> Path:
    return write_run(corner, "trim_sweep", list(range(CODES)),
                     f"0 0 {WAKE:.6e} 0 {WAKE + EDGE:.6e} {TRIM_LOAD:.6g}", FIRST + CODES * DWELL, SWEEP_STEP)


def staircase() -> str:
    points = [(0.0, 0.0), (FIRST - SETTLE, 0.0)]
    for index, level in enumerate(LEVELS):
        start = FIRST - SETTLE + index * SETTLE
        points += [(start + EDGE, level), (start + SETTLE, level)]
    return " ".join(f"{time:.6e} {level:.6g}" for time, level in points)


def write_judge(corner: Corner, code: int) -> Path:
    return write_run(corner, "trim_judge", [code], staircase(), FIRST - SETTLE + len(LEVELS) * SETTLE)


# READING

def window_means(path: Path, bias_node: str, windows) -> tuple:
    """Mean output in each (start, end) window, and the bias current in the first."""
    table = read_wrdata(path, names=["time", "v(vout)", f"v({bias_node})"])
    times, vout, bias = table[:, 0], table[:, 1], table[:, 2]
    means = []
    for start, end in windows:
        inside = (times >= start) & (times <= end)
        if np.count_nonzero(inside) < 2:
            raise BenchError(f"{path.name} has fewer than two samples from {start:.4g} to {end:.4g} s")
        means.append(float(np.mean(vout[inside])))
    start, end = windows[0]
    bias_current = float(np.mean(bias[(times >= start) & (times <= end)])) / BIAS_RESISTOR
    if not BIAS_RANGE[0] < bias_current < BIAS_RANGE[1]:
        raise BenchError(f"bias not alive in {path.name}: {bias_current * 1e6:.3f} uA")
    return np.array(means), bias_current


def read_windows(start: float, span: float, count: int) -> list:
    """The last READ of each of count steps of span from start."""
    return [(start + (index + 1) * span - READ, start + (index + 1) * span) for index in range(count)]


def sweep_windows():
    return read_windows(FIRST, DWELL, CODES)


def judge_windows():
    return read_windows(FIRST - SETTLE, SETTLE, len(LEVELS))


# SEARCH

def choose(codes, errors) -> tuple:
    """The code whose output error is smallest, and that error.

    The error must change sign across the codes, or the trim cannot reach the set point.
    """
    codes = [int(code) for code in codes]
    errors = np.asarray(errors, dtype=float)
    if len(codes) != len(errors) or len(codes) < 2:
        raise ValueError("give an error for each of at least two codes")
    if not np.all(np.isfinite(errors)):
        raise ValueError("an output error is not a finite number")
    if len(set(codes)) != len(codes):
        raise ValueError("a code is given twice")
    if not (np.min(errors) <= 0 <= np.max(errors)):
        raise ValueError(f"the output error does not change sign across the codes "
                         f"({np.min(errors) * 100:.3f}% to {np.max(errors) * 100:.3f}%), so no code reaches {NOMINAL} V")
    best = int(np.argmin(np.abs(errors)))
    return codes[best], float(errors[best])


# BENCH

def simulate_deck(corner: Corner, deck: Path, simulate) -> None:
    check_log(simulate(deck), corner.temp, deck)


def bench(corner: Corner, simulate=None) -> list:
    simulate = simulate or run_ngspice
    typical = typical_corner(corner)
    sweep = write_sweep(typical)
    simulate_deck(typical, sweep, simulate)
    outputs, _ = window_means(sweep.with_suffix(".txt"), typical.bias_node, sweep_windows())
    errors = outputs / NOMINAL - 1
    code, trimmed = choose(range(CODES), errors)

    judge = write_judge(corner, code)
    simulate_deck(corner, judge, simulate)
    levels, bias_current = window_means(judge.with_suffix(".txt"), corner.bias_node, judge_windows())
    error = float(np.max(np.abs(levels - NOMINAL)))
    lines = [f"note: at tt and 27 C with {TRIM_LOAD * 1e3:g} mA the codes give {outputs[0]:.4f} V (code 0) "
             f"to {outputs[-1]:.4f} V (code {CODES - 1})"]
    lines += [f"code = {code}",
              f"trim_step_pct = {float(np.mean(np.abs(np.diff(errors)))) * 100:.4f}",
              f"trimmed_pct = {trimmed * 100:.4f}",
              f"bias_ua = {bias_current * 1e6:.4f}",
              f"error_pct = {error / NOMINAL * 100:.4f}",
              f"in_band = {int(error <= BAND)}"]
    return lines


def main(environment=os.environ) -> int:
    return run_command(bench, environment)


if __name__ == "__main__":
    sys.exit(main())
