import argparse
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from kisal import enable
from kisal.loop import loop_gain, margins, read_probe
from kisal.measure import read_wrdata
from kisal.post import run
from kisal.pwl import read_pwl
from kisal.steps import BENCHES, edges

# RUNS
SIGNOFF = Path("build/signoff/kisal")
NOISE = Path("build/datasheet/noise")
PLOTS = Path("doc/plots")
SIGNOFF_COMMAND = "signoff run signoff/kisal.toml"
ONCHIP = Path("build/signoff/kisal_onchip")
ONCHIP_COMMAND = "signoff run signoff/kisal_onchip.toml"
TRIM_CORNER = "fs_198_hot_low"
REFERENCE = Path("build/datasheet/ref_temperature")
REFERENCE_COMMAND = ("signoff sim signoff/kisal_onchip.toml ref_temperature --corner tt,slow,fast --at code=CODE "
                     "--out build/datasheet/ref_temperature")
NOISE_COMMAND = "signoff sim signoff/kisal.toml noise --corner tt,slow,fast --out build/datasheet/noise"
ONCHIP_NOISE = Path("build/datasheet/onchip_noise")
ONCHIP_NOISE_COMMAND = ("signoff sim signoff/kisal_onchip.toml onchip_noise --corner tt,slow,fast --at code=CODE "
                        "--out build/datasheet/onchip_noise")
STEPS = Path("build/datasheet")
LOAD_STEP_COMMAND = "signoff sim signoff/kisal.toml loadstep --corner tt,slow,fast --out build/datasheet/loadstep"
SUPPLY_STEP_COMMAND = ("signoff sim signoff/kisal.toml supplystep --corner tt,slow,fast --at iload=50u,5m "
                       "--out build/datasheet/supplystep")

CORNERS = ("tt", "slow", "fast")
LOOP_CORNERS = ("slow", "fast")
LOOP_LOADS = {"50u": "50 uA", "5m": "5 mA"}
LEVELS = {"v50u": 50e-6, "v500u": 500e-6, "v1m": 1e-3, "v2m": 2e-3, "v3m": 3e-3, "v4m": 4e-3, "v5m": 5e-3}  # A
MISMATCH_CORNER = "slow"
SAMPLES = 100
NOMINAL = 1.35                  # V
PSRR_AT = 10e3                  # Hz, the row's frequency
LARGEST_PNG = 300e3             # bytes
STEP_LOADS = {"50u": "50 uA", "5m": "5 mA"}
PEAK_TOLERANCE = 1e-4           # V, waveform file against the printed peak

COLOURS = {"tt": "tab:green", "slow": "tab:blue", "fast": "tab:red"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SheetError(ValueError):
    pass


# READERS

def existing(path) -> Path:
    path = Path(path)
    if not path.exists():
        raise SheetError(f"{path} does not exist")
    return path


def read_figures(path, names) -> dict:
    """Figures printed as `name = number` in an ngspice or post log, each exactly once."""
    text = existing(path).read_text(errors="replace")
    figures = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise SheetError(f"{path} prints no {name}")
        if len(lines) > 1:
            raise SheetError(f"{path} prints {name} {len(lines)} times")
        value = lines[0].split("=", 1)[1].split()
        if not value or not NUMBER.fullmatch(value[0]):
            raise SheetError(f"{path}: {name} is garbled: {lines[0].strip()!r}")
        figures[name] = float(value[0])
        if not math.isfinite(figures[name]):
            raise SheetError(f"{path}: {name} is not finite")
    return figures


def view_of(folder) -> str:
    """Which cells of the run were extracted, from the banner signoff puts in cells.spice.

    A run of the reference alone holds kisal_ref only, and a run of the on-chip mode holds it
    beside the regulator's cells.
    """
    text = existing(Path(folder) / "cells.spice").read_text(errors="replace")

    def banner(cell):
        found = re.search(rf"(?m)^\* {cell}(, extracted by \w+)?\s*$", text)
        return None if found is None else found.group(1) is not None

    reference = banner("kisal_ref")
    reference_view = None if reference is None else f"{'extracted' if reference else 'schematic'} reference"
    extracted = {cell: banner(cell) for cell in ("kisal_core", "kisal_pass", "kisal_divider")}
    if reference_view and all(done is None for done in extracted.values()):
        return reference_view
    for cell, done in extracted.items():
        if done is None:
            raise SheetError(f"{folder}/cells.spice holds no {cell}")
    if extracted == {"kisal_core": True, "kisal_pass": False, "kisal_divider": False}:
        view = "extracted core with schematic pass device and divider"
    elif extracted == {"kisal_core": True, "kisal_pass": False, "kisal_divider": True}:
        view = "extracted core and divider with schematic pass device"
    elif not any(extracted.values()):
        view = "schematic core, pass device and divider"
    else:
        view = ", ".join(f"{cell} {'extracted' if done else 'schematic'}" for cell, done in extracted.items())
    return view if reference_view is None else f"{view}, {reference_view}"


def one_view(folders) -> str:
    views = {view_of(folder) for folder in folders}
    if len(views) != 1:
        raise SheetError(f"the runs of one plot were made on different views: {sorted(views)}")
    return views.pop()


def verdict(root) -> str:
    report = existing(Path(root) / "report.json")
    try:
        found = json.loads(report.read_text()).get("verdict")
    except json.JSONDecodeError as error:
        raise SheetError(f"{report} is no JSON: {error}") from None
    if not found:
        raise SheetError(f"{report} holds no verdict")
    return f"SIGNOFF {found}"


def regulation_levels(folder):
    """Load currents (A) and the settled output (V) at each, from the regulation bench's run.log."""
    figures = read_figures(Path(folder) / "run.log", [*LEVELS, "error_pct"])
    return np.array(list(LEVELS.values())), np.array([figures[name] for name in LEVELS])


def sample_figures(root, corner, samples, log, names, kind="samples") -> list:
    """The named figures of every sample folder CORNER_sample_N, N from 1 to samples, from its log."""
    root = existing(root)
    found = {path.name for path in root.glob(f"{corner}_sample_*")}
    expected = {f"{corner}_sample_{number}" for number in range(1, samples + 1)}
    if found != expected:
        missing, extra = sorted(expected - found), sorted(found - expected)
        raise SheetError(f"{root} does not hold exactly {samples} {kind} at {corner}: "
                         f"missing {missing[:5]}{' ...' if len(missing) > 5 else ''}, extra {extra[:5]}")
    return [read_figures(root / f"{corner}_sample_{number}" / log, names) for number in range(1, samples + 1)]


def mismatch_samples(root, corner=MISMATCH_CORNER, samples=SAMPLES):
    """error_pct and in_band of every sample folder CORNER_sample_N, N from 1 to samples."""
    rows = sample_figures(root, corner, samples, "run.log", ["error_pct", "in_band"])
    return np.array([row["error_pct"] for row in rows]), np.array([row["in_band"] for row in rows])


def curve(path, names, printed=None, at=None, scale=1.0, tolerance=None):
    """A two-column wrdata curve, checked against the figure that the same run printed at one frequency."""
    table = read_wrdata(existing(path), names=names)
    frequency, values = table[:, 0], table[:, 1]
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise SheetError(f"{path}: frequency does not rise")
    if printed is not None:
        if not frequency[0] <= at <= frequency[-1]:
            raise SheetError(f"{path} does not reach {at:g} Hz")
        value = np.interp(np.log10(at), np.log10(frequency), values) * scale
        if abs(value - printed) > tolerance:
            raise SheetError(f"{path} reads {value:.4g} at {at:g} Hz where its run printed {printed:.4g}")
    return frequency, values


@dataclass
class Loop:
    frequency: np.ndarray
    gain: np.ndarray
    ugf: float                  # Hz
    margin: float               # degrees


def loop_run(folder) -> Loop:
    folder = existing(folder)
    frequency, vectors = read_probe(existing(folder / "loop.txt"))
    gain = loop_gain(*vectors)
    ugf, margin, _, _ = margins(frequency, gain)
    printed = read_figures(folder / "post.log", ["pm_deg"])["pm_deg"]
    if abs(printed - margin) > 0.01:
        raise SheetError(f"{folder}/loop.txt gives {margin:.3f} degrees of phase margin, its post.log {printed:.3f}")
    return Loop(frequency, gain, ugf, margin)


@dataclass
class Droop:
    pattern: str                # seed or refined
    searched: tuple             # time from the pattern's start (s), vout (V)
    step: tuple
    searched_load: tuple        # time (s), current (A)
    step_load: tuple
    model: tuple                # None when left out
    searched_mv: float
    step_mv: float


def droop_waveform(path, start):
    path = existing(path)
    header = path.read_text().split("\n", 1)[0].split()
    if len(header) != 3 or [name.lower() for name in header[:2]] != ["time", "v(vout)"]:
        raise SheetError(f"{path}: header {header} is not time, v(vout) and the bias node")
    table = read_wrdata(path, names=header)
    times = table[:, 0] - start
    if times[0] > 0 or times[-1] <= 0:
        raise SheetError(f"{path} does not cover the pattern's start at {start:.4g} s")
    return times, table[:, 1]


def droop_run(folder, with_model=True) -> Droop:
    folder = existing(folder)
    pattern = "refined" if (folder / "droop_refined.txt").exists() else "seed"
    searched_times, searched_load = read_pwl(existing(folder / f"droop_{pattern}.pwl"))
    step_times, step_load = read_pwl(existing(folder / "droop_step.pwl"))
    start = searched_times[0]
    if step_times[0] != start:
        raise SheetError(f"{folder}: the searched pattern starts at {start:.6g} s, the step at {step_times[0]:.6g} s")

    model = None
    if with_model:
        path = folder / "model_searched.txt"
        if not path.exists():
            raise SheetError(f"{path} does not exist, so the model's droop curve cannot be drawn. "
                             "It comes from the droop command; only while it is not written yet, "
                             "run with --without-model")
        table = read_wrdata(path, names=("time", "vout"))
        if len(table) < 2 or np.any(np.diff(table[:, 0]) <= 0):
            raise SheetError(f"{path}: time does not rise")
        model = (table[:, 0], table[:, 1])

    figures = read_figures(folder / "command.log", ["searched_mv", "step_mv"])
    return Droop(pattern, droop_waveform(folder / f"droop_{pattern}.txt", start),
                 droop_waveform(folder / "droop_step.txt", start),
                 (searched_times - start, searched_load), (step_times - start, step_load), model,
                 figures["searched_mv"], figures["step_mv"])


@dataclass
class Step:
    times: np.ndarray           # s
    vout: np.ndarray            # V
    drive: np.ndarray           # load current (A) or supply (V)
    edges: tuple                # start of the rising and the falling edge (s)
    figures: dict


def step_run(folder, bench) -> Step:
    """A load or supply step's waveform and figures, its peaks checked against those its deck printed."""
    folder = existing(folder)
    name, vectors = BENCHES[bench]
    table = read_wrdata(existing(folder / name), names=vectors)
    times, vout, drive = table[:, 0], table[:, 1], table[:, 2]
    rise, fall = edges(times, drive)
    figures = read_figures(folder / "run.log", ["dip_mv", "lift_mv", "vlowest", "vhighest"])
    figures.update(read_figures(folder / "post.log", ["rise_settle_us", "fall_settle_us"]))

    # the load step dips on its rising edge, the supply step on its falling edge
    during, after = (times >= rise) & (times <= fall), times >= fall
    lowest, highest = (during, after) if bench == "load" else (after, during)
    for printed, found in (("vlowest", np.min(vout[lowest])), ("vhighest", np.max(vout[highest]))):
        if abs(found - figures[printed]) > PEAK_TOLERANCE:
            raise SheetError(f"{folder}/{name} reaches {found:.5f} V where its run printed {printed} "
                             f"{figures[printed]:.5f} V")
    return Step(times, vout, drive, (rise, fall), figures)


@dataclass
class Enable:
    times: np.ndarray           # s
    vout: np.ndarray            # V
    en: np.ndarray              # V
    vin: np.ndarray             # V
    gate: np.ndarray            # V
    supply_current: np.ndarray  # A into the regulator
    edges: tuple                # en rising and falling (s)
    figures: dict


def enable_run(folder) -> Enable:
    """The enable bench's waveforms and figures, its peak checked against the one its post step printed."""
    folder = existing(folder)
    table = read_wrdata(existing(folder / "enable.txt"), names=enable.COLUMNS)
    times, vout, en, vin, gate, current = table.T
    figures = read_figures(folder / "post.log", ["peak_v", "settle_us", "discharge_us"])
    figures.update(read_figures(folder / "run.log", ["shutdown_ua"]))
    rise, fall = enable.edge(times, en, True), enable.edge(times, en, False)
    found = np.max(vout[(times >= rise) & (times <= fall)])
    if abs(found - figures["peak_v"]) > PEAK_TOLERANCE:
        raise SheetError(f"{folder}/enable.txt peaks at {found:.5f} V where its run printed {figures['peak_v']:.5f} V")
    return Enable(times, vout, en, vin, gate, -current, (rise, fall), figures)


# DATA

def noise_run(folder) -> tuple:
    """The output noise density of one run, checked against its printed figure at 1 kHz, and its figures."""
    figures = read_figures(folder / "run.log", ["density_1k_nv", "density_100k_nv", "integrated_uv"])
    figures.update(read_figures(folder / "post.log", ["divider_uv"]))
    if not figures["divider_uv"] > 0:
        raise SheetError(f"{folder}: the divider's poly resistors make no noise")
    frequency, density = curve(folder / "noise.txt", ("frequency", "density"), figures["density_1k_nv"], 1e3,
                               scale=1e9, tolerance=1e-3 * figures["density_1k_nv"])
    return frequency, density, figures


def corner_folders(spec: Path) -> list:
    """The one run folder CORNER_code_N of each corner of CORNERS under spec, in that order."""
    folders = []
    for corner in CORNERS:
        found = sorted(spec.glob(f"{corner}_code_*"))
        if len(found) != 1:
            raise SheetError(f"{spec} holds {len(found)} runs at {corner}, expected one")
        folders.append(found[0])
    return folders


def onchip_noise_runs(root=ONCHIP_NOISE) -> tuple:
    """The output noise at tt, slow and fast on the on-chip reference, one run a corner at the code of the rows."""
    spec = Path(root) / "spec" / "onchip_noise"
    if not spec.is_dir():
        raise SheetError(f"{root} holds no on-chip noise runs; run `{ONCHIP_NOISE_COMMAND}` first")
    folders = corner_folders(spec)
    runs = {corner: noise_run(folder) for corner, folder in zip(CORNERS, folders)}
    codes = {folder.name.split("_code_")[1] for folder in folders}
    if len(codes) != 1:
        raise SheetError(f"the on-chip noise runs were made at different codes: {sorted(codes)}")
    return runs, one_view(folders), f"{float(codes.pop()):g}"


@dataclass
class Sheet:
    verdict: str
    loops: dict
    loop_view: str
    psrr: dict
    psrr_view: str
    regulation: dict
    regulation_view: str
    noise: dict
    noise_view: str
    mismatch: tuple
    mismatch_view: str
    droops: dict
    droop_view: str


def gather(signoff=SIGNOFF, noise=NOISE, with_model=True) -> Sheet:
    """Everything the plots need, read and checked before any plot is drawn."""
    if not (Path(signoff) / "report.json").exists():
        raise SheetError(f"{signoff} holds no sign-off run; run `{SIGNOFF_COMMAND}` first")
    if not (Path(noise) / "spec" / "noise").is_dir():
        raise SheetError(f"{noise} holds no noise runs; run `{NOISE_COMMAND}` first")
    spec = existing(Path(signoff) / "spec")
    noise_spec = Path(noise) / "spec" / "noise"

    loop_folders = {(corner, load): spec / "loop" / f"{corner}_iload_{load}"
                    for corner in LOOP_CORNERS for load in LOOP_LOADS}
    loops = {key: loop_run(folder) for key, folder in loop_folders.items()}

    psrr = {}
    for corner in CORNERS:
        folder = existing(spec / "psrr" / corner)
        printed = read_figures(folder / "run.log", ["psrr_db"])["psrr_db"]
        psrr[corner] = (*curve(folder / "psrr.txt", ("frequency", "rejection"), printed, PSRR_AT, tolerance=0.01),
                        printed)

    regulation = {corner: regulation_levels(existing(spec / "regulation" / corner)) for corner in CORNERS}

    noise_runs = {corner: noise_run(existing(noise_spec / corner)) for corner in CORNERS}

    mismatch = mismatch_samples(spec / "mismatch")
    droops = {corner: droop_run(spec / "droop" / corner, with_model) for corner in CORNERS}

    return Sheet(verdict(signoff), loops, one_view(loop_folders.values()),
                 psrr, one_view(spec / "psrr" / corner for corner in CORNERS),
                 regulation, one_view(spec / "regulation" / corner for corner in CORNERS),
                 noise_runs, one_view(noise_spec / corner for corner in CORNERS),
                 mismatch, one_view(spec / "mismatch" / f"{MISMATCH_CORNER}_sample_{n}" for n in range(1, SAMPLES + 1)),
                 droops, one_view(spec / "droop" / corner for corner in CORNERS))


@dataclass
class Steps:
    load: dict                  # corner to Step
    load_view: str
    supply: dict                # (corner, load) to Step
    supply_view: str


def gather_steps(root=STEPS) -> Steps:
    """The load and supply step runs at tt, slow and fast, read and checked before any plot is drawn."""
    load_spec = Path(root) / "loadstep" / "spec" / "loadstep"
    supply_spec = Path(root) / "supplystep" / "spec" / "supplystep"
    if not load_spec.is_dir():
        raise SheetError(f"{root} holds no load step runs; run `{LOAD_STEP_COMMAND}` first")
    if not supply_spec.is_dir():
        raise SheetError(f"{root} holds no supply step runs; run `{SUPPLY_STEP_COMMAND}` first")
    load_folders = {corner: load_spec / corner for corner in CORNERS}
    supply_folders = {(corner, load): supply_spec / f"{corner}_iload_{load}" for corner in CORNERS for load in STEP_LOADS}
    return Steps({corner: step_run(folder, "load") for corner, folder in load_folders.items()},
                 one_view(load_folders.values()),
                 {key: step_run(folder, "supply") for key, folder in supply_folders.items()},
                 one_view(supply_folders.values()))


@dataclass
class Trim:
    codes: np.ndarray
    trimmed: np.ndarray         # % at tt and 27 C, at the chosen code
    errors: np.ndarray          # % at TRIM_CORNER, worst over the loads
    in_band: np.ndarray
    view: str


def trim_samples(onchip=ONCHIP, corner=TRIM_CORNER, samples=SAMPLES) -> Trim:
    """The trim search's code and errors of every sample folder CORNER_sample_N of the on-chip sign-off."""
    root = Path(onchip) / "spec" / "trim"
    if not root.is_dir():
        raise SheetError(f"{onchip} holds no trim runs; run `{ONCHIP_COMMAND}` first")
    names = ["code", "trimmed_pct", "error_pct", "in_band"]
    rows = sample_figures(root, corner, samples, "command.log", names, kind="trimmed samples")
    return Trim(*(np.array([row[name] for row in rows]) for name in names),
                one_view(root / f"{corner}_sample_{number}" for number in range(1, samples + 1)))


def reference_runs(root=REFERENCE) -> tuple:
    """vref against temperature at tt, slow and fast, each checked for its eleven temperatures."""
    spec = Path(root) / "spec" / "ref_temperature"
    if not spec.is_dir():
        raise SheetError(f"{root} holds no reference runs; run `{REFERENCE_COMMAND}` first")
    runs = {}
    folders = corner_folders(spec)
    for corner, folder in zip(CORNERS, folders):
        count = read_figures(folder / "run.log", ["temperatures"])["temperatures"]
        table = read_wrdata(existing(folder / "ref_temperature.txt"), columns=2)
        if len(table) != count:
            raise SheetError(f"{folder}/ref_temperature.txt holds {len(table)} temperatures, its run printed {count:g}")
        runs[corner] = (table[:, 0], table[:, 1], f"{float(folder.name.split('_code_')[1]):g}")
    return runs, one_view(folders)


def gather_enable(signoff=SIGNOFF):
    """The enable runs of the sign-off at tt, slow and fast with 50 uA, read and checked before any plot is drawn."""
    spec = Path(signoff) / "spec" / "enable"
    if not spec.is_dir():
        raise SheetError(f"{signoff} holds no enable runs; run `{SIGNOFF_COMMAND}` first")
    folders = {corner: spec / f"{corner}_iload_50u" for corner in CORNERS}
    return {corner: enable_run(folder) for corner, folder in folders.items()}, one_view(folders.values())


# PLOTS

STYLE = {"font.size": 9, "axes.grid": True, "grid.alpha": 0.3}


def figure(width=7.0, height=4.5):
    fig = Figure(figsize=(width, height))
    FigureCanvasAgg(fig)
    return fig


def save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom", color="0.3")
    fig.tight_layout(rect=(0, 0.36 / fig.get_figheight(), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=100, metadata={"Software": None})
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise SheetError(f"{path} is {size / 1e3:.0f} kB, over {LARGEST_PNG / 1e3:.0f} kB")
    return path


def caption(view, command, files):
    return f"View: {view}.\nRun: {command}\nFiles: {files}"


def plot_loop(sheet, out, signoff):
    fig = figure(7.0, 6.0)
    magnitude, phase = fig.subplots(2, 1, sharex=True)
    for (corner, load), loop in sheet.loops.items():
        style = {"color": COLOURS[corner], "linestyle": "-" if load == "5m" else "--"}
        label = f"{corner}, {LOOP_LOADS[load]}: UGF {loop.ugf / 1e6:.2f} MHz, PM {loop.margin:.1f} deg"
        magnitude.semilogx(loop.frequency, 20 * np.log10(np.abs(loop.gain)), label=label, **style)
        phase.semilogx(loop.frequency, np.degrees(np.unwrap(np.angle(loop.gain))), **style)
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    magnitude.set_ylim(bottom=-60)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("Loop gain at the pass gate (two-injection probe)")
    magnitude.legend(fontsize=8)
    phase.axhline(-180, color="0.4", linewidth=0.8)
    phase.set_ylim(-270, 20)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    return save(fig, out / "loop_gain.png", caption(sheet.loop_view, f"{SIGNOFF_COMMAND} ({sheet.verdict})",
                                                    f"{signoff}/spec/loop/CORNER_iload_LOAD/loop.txt"))


def plot_psrr(sheet, out, signoff):
    fig = figure()
    axes = fig.subplots()
    for corner, (frequency, rejection, at_row) in sheet.psrr.items():
        axes.semilogx(frequency, rejection, color=COLOURS[corner], label=f"{corner}: {at_row:.1f} dB at 10 kHz")
        axes.plot(PSRR_AT, at_row, "o", color=COLOURS[corner], markersize=4)
    axes.axhline(40, color="0.4", linewidth=0.8, linestyle=":", label="row limit at 10 kHz, 40 dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at 5 mA")
    axes.legend(fontsize=8)
    return save(fig, out / "psrr.png", caption(sheet.psrr_view, f"{SIGNOFF_COMMAND} ({sheet.verdict})",
                                               f"{signoff}/spec/psrr/CORNER/psrr.txt"))


def plot_regulation(sheet, out, signoff):
    fig = figure()
    axes = fig.subplots()
    for corner, (loads, levels) in sheet.regulation.items():
        axes.semilogx(loads * 1e3, levels, "o-", color=COLOURS[corner], markersize=4, label=corner)
    axes.set_xticks([0.05, 0.1, 0.2, 0.5, 1, 2, 5], ["0.05", "0.1", "0.2", "0.5", "1", "2", "5"])
    axes.set_xticks([], minor=True)
    axes.axhline(NOMINAL, color="0.4", linewidth=0.8, linestyle=":", label="1.35 V")
    axes.set_xlabel("load current (mA)")
    axes.set_ylabel("settled Vout (V)")
    axes.set_title("Load regulation, 50 uA to 5 mA (band 1.35 V +-3%)")
    axes.legend(fontsize=8)
    return save(fig, out / "load_regulation.png", caption(sheet.regulation_view, f"{SIGNOFF_COMMAND} ({sheet.verdict})",
                                                          f"{signoff}/spec/regulation/CORNER/run.log, v50u to v5m"))


def plot_noise(sheet, out, noise, onchip=None):
    """Both modes in one plot: the bench reference solid, the on-chip reference behind its filter dashed."""
    fig = figure()
    axes = fig.subplots()
    for corner, (frequency, density, figures) in sheet.noise.items():
        axes.loglog(frequency, density * 1e9, color=COLOURS[corner],
                    label=f"{corner}, bench reference: {figures['integrated_uv']:.1f} uV rms, 10 Hz to 100 kHz")
    view, command, files = sheet.noise_view, NOISE_COMMAND, f"{noise}/spec/noise/CORNER/noise.txt"
    if onchip is not None:
        runs, onchip_view, code = onchip
        for corner, (frequency, density, figures) in runs.items():
            axes.loglog(frequency, density * 1e9, color=COLOURS[corner], linestyle="--",
                        label=f"{corner}, on-chip reference: {figures['integrated_uv']:.1f} uV rms")
        if onchip_view != view:
            view = f"{view} (bench reference); {onchip_view} (on-chip)"
        command = f"{command}; {ONCHIP_NOISE_COMMAND.replace('CODE', code)}"
        files = f"{files} and {ONCHIP_NOISE}/spec/onchip_noise/CORNER_code_{code}.0/noise.txt"
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise density (nV/sqrt(Hz))")
    axes.set_title("Output noise at 5 mA, an estimate from ngspice .noise")
    axes.legend(fontsize=7)
    return save(fig, out / "noise.png", caption(view, command, files))


def plot_mismatch(sheet, out, signoff):
    errors, in_band = sheet.mismatch
    fig = figure()
    axes = fig.subplots()
    axes.hist(errors, bins=20, color=COLOURS[MISMATCH_CORNER], edgecolor="white")
    axes.set_xlabel("output error, (Vout - 1.35 V) / 1.35 V (%)")
    axes.set_ylabel("samples")
    axes.set_title(f"Output error under mismatch at {MISMATCH_CORNER} and 5 mA, untrimmed\n"
                   f"{len(errors)} samples: mean {np.mean(errors):.3f}%, sigma {np.std(errors, ddof=1):.3f}%, "
                   f"{int(np.sum(in_band))} within 1.35 V +-3%")
    return save(fig, out / "mismatch.png", caption(sheet.mismatch_view, f"{SIGNOFF_COMMAND} ({sheet.verdict})",
                                                   f"{signoff}/spec/mismatch/{MISMATCH_CORNER}_sample_N/run.log, error_pct"))


def plot_droop(sheet, out, signoff, with_model):
    fig = figure(10.0, 5.5)
    grid = fig.subplots(2, len(sheet.droops), sharex=True, sharey="row", height_ratios=(2, 1))
    for column, (corner, run) in enumerate(sheet.droops.items()):
        voltage, load = grid[0, column], grid[1, column]
        voltage.plot(run.searched[0] * 1e6, run.searched[1], color=COLOURS[corner],
                     label=f"transistors, searched ({run.pattern})")
        voltage.plot(run.step[0] * 1e6, run.step[1], color="0.2", linestyle="--", linewidth=0.9,
                     label="transistors, plain step")
        if run.model is not None:
            voltage.plot(run.model[0] * 1e6, run.model[1], color="tab:purple", linestyle=":", label="model, searched")
        title = f"{corner}\ntransistors: searched {run.searched_mv:.1f} mV, step {run.step_mv:.1f} mV"
        if run.model is not None:
            title += f"\nmodel: searched {1e3 * (run.model[1][0] - np.min(run.model[1])):.1f} mV"
        voltage.set_title(title, fontsize=9)
        for (times, current), style in ((run.searched_load, {"color": COLOURS[corner]}),
                                        (run.step_load, {"color": "0.2", "linestyle": "--", "linewidth": 0.9})):
            rest = [times[0] - 1e-6, times[0]]
            load.plot(np.concatenate([rest, times]) * 1e6, np.concatenate([[current[0]] * 2, current]) * 1e3, **style)
        load.set_xlabel("time from the pattern's start (us)")
        # the droop lasts tens of ns, so the plot opens on the pattern's last rising edge
        times, current = run.searched_load
        edge = times[np.flatnonzero(np.diff(current) > 0)[-1]]
        voltage.set_xlim((edge - 50e-9) * 1e6, (edge + 250e-9) * 1e6)
    grid[0, 0].set_ylabel("Vout (V)")
    grid[1, 0].set_ylabel("load (mA)")
    grid[0, 0].legend(fontsize=7, loc="lower right")
    model = "model: model_searched.txt" if with_model else "model curve left out (--without-model)"
    return save(fig, out / "droop.png", caption(sheet.droop_view, f"{SIGNOFF_COMMAND} ({sheet.verdict})",
                                                f"{signoff}/spec/droop/CORNER, droop command's transistor runs; {model}"))


def step_axes(axes, step, column, window, values, scale=1.0, **style):
    """One edge of a step, on a time axis from the start of that edge (us)."""
    start = step.edges[column]
    shown = (step.times >= start + window[0]) & (step.times <= start + window[1])
    axes.plot((step.times[shown] - start) * 1e6, values[shown] * scale, **style)
    axes.set_xlim(window[0] * 1e6, window[1] * 1e6)


def spec_band(axes):
    for edge in (0.97 * NOMINAL, 1.03 * NOMINAL):
        axes.axhline(edge, color="0.4", linewidth=0.8, linestyle=":")


def before_curves(axes, before, key, column, window, peak, corner):
    """The same edge of the design before the load-adaptive bias, dashed."""
    if before is None:
        return
    step = before[key]
    step_axes(axes, step, column, window, step.vout, color=COLOURS[corner], linestyle="--", linewidth=0.9,
              label=f"{corner} before: {peak} {step.figures[f'{peak}_mv']:.1f} mV")


def plot_load_step(steps, out, root, before=None):
    window = (-0.2e-6, 2e-6)
    fig = figure(10.0, 6.0)
    grid = fig.subplots(2, 2, sharex="col", height_ratios=(2, 1))
    for corner, step in steps.load.items():
        for column, (peak, settle) in enumerate((("dip", "rise"), ("lift", "fall"))):
            label = (f"{corner}: {peak} {step.figures[f'{peak}_mv']:.1f} mV, "
                     f"settled in {step.figures[f'{settle}_settle_us']:.2f} us")
            step_axes(grid[0, column], step, column, window, step.vout, color=COLOURS[corner], label=label)
            before_curves(grid[0, column], before and before.load, corner, column, window, peak, corner)
            step_axes(grid[1, column], step, column, window, step.drive, 1e3, color=COLOURS[corner])
    for column, title in enumerate(("50 uA to 5 mA", "5 mA to 50 uA")):
        spec_band(grid[0, column])
        grid[0, column].set_title(f"Load step {title} in 24.75 ns")
        grid[0, column].legend(fontsize=7, loc="lower right" if column == 0 else "upper right")
        grid[1, column].set_xlabel("time from the start of the edge (us)")
    grid[0, 0].set_ylabel("Vout (V)")
    grid[1, 0].set_ylabel("load (mA)")
    return save(fig, out / "load_step.png", caption(steps.load_view, LOAD_STEP_COMMAND,
                                                    f"{root}/loadstep/spec/loadstep/CORNER/loadstep.txt"))


def plot_supply_step(steps, out, root, before=None):
    window = (-0.2e-6, 3e-6)
    fig = figure(10.0, 7.5)
    grid = fig.subplots(3, 2, sharex="col", height_ratios=(2, 2, 1))
    for (corner, load), step in steps.supply.items():
        row = list(STEP_LOADS).index(load)
        for column, (peak, settle) in enumerate((("lift", "rise"), ("dip", "fall"))):
            label = (f"{corner}: {peak} {step.figures[f'{peak}_mv']:.1f} mV, "
                     f"settled in {step.figures[f'{settle}_settle_us']:.2f} us")
            step_axes(grid[row, column], step, column, window, step.vout, color=COLOURS[corner], label=label)
            before_curves(grid[row, column], before and before.supply, (corner, load), column, window, peak, corner)
            if row == 0:
                step_axes(grid[2, column], step, column, window, step.drive, color="0.2")
    for column, title in enumerate(("1.62 V to 1.98 V", "1.98 V to 1.62 V")):
        for row, load in enumerate(STEP_LOADS.values()):
            grid[row, column].set_title(f"Supply step {title} in 1 us, {load}")
            grid[row, column].legend(fontsize=7, loc="upper right" if column == 0 else "lower right")
            grid[row, 0].set_ylabel("Vout (V)")
        grid[2, column].set_xlabel("time from the start of the edge (us)")
    grid[2, 0].set_ylabel("supply (V)")
    return save(fig, out / "supply_step.png",
                caption(steps.supply_view, SUPPLY_STEP_COMMAND,
                        f"{root}/supplystep/spec/supplystep/CORNER_iload_LOAD/supplystep.txt"))


def plot_trim(trim, out, onchip):
    fig = figure(10.0, 4.0)
    codes, errors = fig.subplots(1, 2)
    codes.hist(trim.codes, bins=np.arange(-0.5, 32.5, 1.0), color="tab:purple", edgecolor="white")
    codes.set_xlabel("trim code chosen at tt and 27 C")
    codes.set_ylabel("samples")
    codes.set_xlim(-0.5, 31.5)
    codes.set_title(f"Trim codes of {len(trim.codes)} mismatch samples")
    errors.hist(trim.errors, bins=20, color=COLOURS["fast"], edgecolor="white")
    errors.axvline(3.0, color="0.4", linestyle=":")
    errors.set_xlabel(f"worst output error at {TRIM_CORNER}, 50 uA to 5 mA (%)")
    errors.set_title(f"After the trim: {int(np.sum(trim.in_band))} of {len(trim.in_band)} within +-3%, "
                     f"worst {np.max(trim.errors):.2f}%")
    return save(fig, out / "trim.png", caption(trim.view, ONCHIP_COMMAND,
                                               f"{onchip}/spec/trim/{TRIM_CORNER}_sample_N/command.log"))


def plot_reference(runs, view, out, root):
    fig = figure()
    axes = fig.subplots()
    for corner, (temperatures, vref, code) in runs.items():
        room = float(np.interp(27.0, temperatures, vref))
        spread = (np.max(vref) - np.min(vref)) * 1e3
        axes.plot(temperatures, vref, marker="o", color=COLOURS[corner],
                  label=f"{corner}: {room:.4f} V at 27 C, {spread:.2f} mV from -40 to 85 C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (V)")
    axes.set_title(f"On-chip reference at code {code}, each temperature from its own start-up")
    axes.legend(fontsize=8)
    return save(fig, out / "reference.png", caption(view, REFERENCE_COMMAND.replace("CODE", code),
                                                    f"{root}/spec/ref_temperature/CORNER_code_{code}.0/ref_temperature.txt"))


def shutdown(microamps):
    return f"{microamps * 1e3:.1f} nA" if microamps < 1 else f"{microamps:.1f} uA"


def plot_enable(runs, view, out, signoff):
    windows = {"whole run": None, "en rising": (-1e-6, 5e-6), "en falling": (-0.5e-6, 3e-6)}
    fig = figure(11.0, 8.5)
    grid = fig.subplots(4, 3, sharex="col", height_ratios=(1, 1, 1.5, 1))
    for corner, run_ in runs.items():
        colour = COLOURS[corner]
        for column, (title, window) in enumerate(windows.items()):
            start = 0.0 if window is None else run_.edges[column - 1]
            shown = slice(None) if window is None else (run_.times >= start + window[0]) & (run_.times <= start + window[1])
            times = (run_.times[shown] - start) * 1e6
            grid[0, column].plot(times, run_.vin[shown], color=colour)
            grid[0, column].plot(times, run_.en[shown], color=colour, linestyle="--")
            grid[1, column].plot(times, run_.gate[shown], color=colour)
            label = {"whole run": f"{corner}: peak {run_.figures['peak_v']:.4f} V",
                     "en rising": f"{corner}: settled in {run_.figures['settle_us']:.2f} us",
                     "en falling": f"{corner}: under 0.1 V in {run_.figures['discharge_us']:.2f} us"}[title]
            grid[2, column].plot(times, run_.vout[shown], color=colour, label=label)
            grid[3, column].plot(times, run_.supply_current[shown] * 1e6, color=colour,
                                 label=f"{corner}: {shutdown(run_.figures['shutdown_ua'])} with en low"
                                 if column == 2 else None)
            if window is not None:
                grid[3, column].set_xlim(window[0] * 1e6, window[1] * 1e6)
    for column, title in enumerate(windows):
        grid[0, column].set_title(f"Enable at 50 uA, {title}")
        grid[2, column].legend(fontsize=7, loc="lower right" if column < 2 else "upper right")
        spec_band(grid[2, column])
        grid[3, column].set_xlabel("time (us)" if column == 0 else f"time from {title} (us)")
    grid[3, 2].legend(fontsize=7, loc="upper right")
    for row, name in enumerate(("vin, en dashed (V)", "pass gate (V)", "Vout (V)", "supply current (uA)")):
        grid[row, 0].set_ylabel(name)
    return save(fig, out / "enable.png", caption(view, SIGNOFF_COMMAND, f"{signoff}/spec/enable/CORNER_iload_50u/enable.txt"))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m kisal.datasheet")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF)
    parser.add_argument("--noise", type=Path, default=NOISE)
    parser.add_argument("--steps", type=Path, default=STEPS)
    parser.add_argument("--before", type=Path,
                        help="step runs of the design before the load-adaptive bias, drawn dashed")
    parser.add_argument("--onchip", type=Path, default=ONCHIP)
    parser.add_argument("--reference", type=Path, default=REFERENCE)
    parser.add_argument("--onchip-noise", type=Path, default=ONCHIP_NOISE)
    parser.add_argument("--out", type=Path, default=PLOTS)
    parser.add_argument("--without-model", action="store_true",
                        help="draw the droop plot without the model curve, while model_searched.txt is not written")
    parser.add_argument("--steps-only", action="store_true",
                        help="draw only the load and supply step plots, which need no sign-off run")
    options = parser.parse_args(arguments)

    with_model = not options.without_model
    sheet = None if options.steps_only else gather(options.signoff, options.noise, with_model)
    steps = gather_steps(options.steps)
    enables, enable_view = (None, None) if options.steps_only else gather_enable(options.signoff)
    trim = None if options.steps_only else trim_samples(options.onchip)
    reference = None if options.steps_only else reference_runs(options.reference)
    onchip_noise = None if options.steps_only else onchip_noise_runs(options.onchip_noise)
    before = None if options.before is None else gather_steps(options.before)
    written = []
    with matplotlib.rc_context(STYLE):
        if sheet is not None:
            written += [plot_loop(sheet, options.out, options.signoff),
                        plot_psrr(sheet, options.out, options.signoff),
                        plot_regulation(sheet, options.out, options.signoff),
                        plot_noise(sheet, options.out, options.noise, onchip_noise),
                        plot_mismatch(sheet, options.out, options.signoff),
                        plot_droop(sheet, options.out, options.signoff, with_model)]
        written += [plot_load_step(steps, options.out, options.steps, before),
                    plot_supply_step(steps, options.out, options.steps, before)]
        if enables is not None:
            written.append(plot_enable(enables, enable_view, options.out, options.signoff))
        if trim is not None:
            written += [plot_trim(trim, options.out, options.onchip),
                        plot_reference(*reference, options.out, options.reference)]
    for path in written:
        print(f"{path} {path.stat().st_size / 1e3:.0f} kB")


if __name__ == "__main__":
    run(main)
