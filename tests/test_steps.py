import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisal.steps import edges, step_settling

ROOT = Path(__file__).parent.parent
BAND = 0.0135                   # V, 1% of 1.35 V


def run(folder, bench):
    return subprocess.run([sys.executable, "-m", "kisal.steps", bench], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def load_step(dip=0.30, dip_tau=1e-6, lift=0.20, lift_tau=0.5e-6):
    """A 50 uA to 5 mA step at 40 us and back at 60 us, with exponential recovery of the output after each edge."""
    times = np.arange(30e-6, 80e-6, 1e-9)
    current = np.interp(times, [40e-6, 40.02475e-6, 60e-6, 60.02475e-6], [50e-6, 5e-3, 5e-3, 50e-6])
    heavy, light = 1.348, 1.353
    vout = np.where(times < 40e-6, light, heavy - dip * np.exp(-(times - 40e-6) / dip_tau))
    vout = np.where(times < 60e-6, vout, light + lift * np.exp(-(times - 60e-6) / lift_tau))
    return times, vout, current


def write(folder, name, header, columns):
    np.savetxt(folder / name, np.column_stack(columns), header=" ".join(header), comments=" ")


# EDGES

def test_edges_start_at_the_corners_of_the_drive():
    times, _, current = load_step()
    assert edges(times, current) == (pytest.approx(40e-6, abs=1e-12), pytest.approx(60e-6, abs=1e-12))


def test_supply_ramp_before_the_step_is_not_an_edge():
    times = np.arange(0, 80e-6, 1e-8)
    supply = np.interp(times, [0, 10e-6, 40e-6, 41e-6, 60e-6, 61e-6], [0, 1.62, 1.62, 1.98, 1.98, 1.62])
    assert edges(times, supply) == (pytest.approx(40e-6, abs=1e-12), pytest.approx(60e-6, abs=1e-12))


@pytest.mark.parametrize("levels", [
    [5e-3, 50e-6, 50e-6, 5e-3, 5e-3],            # down first, ending high
    [50e-6, 50e-6, 50e-6, 50e-6, 50e-6],         # no step
    [50e-6, 5e-3, 50e-6, 5e-3, 50e-6],           # two steps
])
def test_drive_that_is_not_one_step_up_and_back_fails(levels):
    times = np.linspace(0, 80e-6, 8001)
    drive = np.interp(times, np.linspace(0, 80e-6, len(levels)), levels)
    with pytest.raises(ValueError, match="drive"):
        edges(times, drive)


# SETTLING

def test_settling_of_each_edge():
    # heavy - 0.30 exp(-t / 1 us) enters +-13.5 mV at ln(0.30 / 0.0135) us, the lift at 0.5 ln(0.20 / 0.0135) us
    rise, fall = step_settling(*load_step())
    assert rise == pytest.approx(1e-6 * math.log(0.30 / BAND), rel=1e-3)
    assert fall == pytest.approx(0.5e-6 * math.log(0.20 / BAND), rel=1e-3)


def test_settling_is_taken_around_the_level_after_the_edge():
    # held at the 50 uA level for 5 us after the rising edge, then 23 mV lower, outside the band around 1.35 V
    times, vout, current = load_step(dip=0.0, lift=0.0)
    vout = np.where((times >= 45e-6) & (times < 60e-6), 1.330, 1.353)
    rise, fall = step_settling(times, vout, current)
    assert rise == pytest.approx(5e-6, abs=2e-9)
    assert fall == pytest.approx(0.0, abs=1e-9)


def test_output_still_ringing_at_the_next_edge_fails():
    times, vout, current = load_step()
    ringing = (times >= 40e-6) & (times < 60e-6)
    vout[ringing] += 0.03 * np.cos(2 * np.pi * times[ringing] / 1e-6)
    with pytest.raises(ValueError, match="rising edge.*never settles"):
        step_settling(times, vout, current)


# POST STEP

def test_post_prints_both_settling_times(tmp_path):
    times, vout, current = load_step()
    write(tmp_path, "loadstep.txt", ("time", "v(vout)", "i(vsense)", "v(gate)"),
          (times, vout, current, np.full_like(times, 1.0)))
    done = run(tmp_path, "load")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["rise_settle_us"]) == pytest.approx(math.log(0.30 / BAND), abs=1e-3)
    assert float(figures["fall_settle_us"]) == pytest.approx(0.5 * math.log(0.20 / BAND), abs=1e-3)


def test_missing_waveform_fails(tmp_path):
    done = run(tmp_path, "supply")
    assert done.returncode != 0 and "settle_us" not in done.stdout


def test_waveform_of_the_other_bench_fails(tmp_path):
    times, vout, current = load_step()
    write(tmp_path, "supplystep.txt", ("time", "v(vout)", "i(vsense)", "v(gate)"),
          (times, vout, current, np.full_like(times, 1.0)))
    done = run(tmp_path, "supply")
    assert done.returncode != 0 and "header" in done.stderr and "settle_us" not in done.stdout


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "loadstep.txt").write_text(" time v(vout) i(vsense) v(gate)\n"
                                           " 0 1.35 5e-05 1.0\n 1e-9 1.35 abc 1.0\n")
    done = run(tmp_path, "load")
    assert done.returncode != 0 and "not numeric" in done.stderr and "settle_us" not in done.stdout
