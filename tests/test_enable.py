import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisal import datasheet, enable

ROOT = Path(__file__).parent.parent
TIMES = np.linspace(0, 100e-6, 20001)


def run(folder):
    return subprocess.run([sys.executable, "-m", "kisal.enable"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in done.stdout.splitlines() if "=" in line and not line.startswith("note"))}


def write(folder, vout, en, header="time v(vout) v(en) v(vin) v(gate) i(vsupply)"):
    with open(folder / "enable.txt", "w") as file:
        file.write(header + "\n")
        supply = np.full_like(TIMES, 1.8)
        np.savetxt(file, np.column_stack([TIMES, vout, en, supply, supply, -100e-6 * (en > 0.9)]))


def pulse(rise=20e-6, fall=60e-6):
    return np.interp(TIMES, [0, rise, rise + 10e-9, fall, fall + 10e-9, 1], [0, 0, 1.8, 1.8, 0, 0])


def rail(overshoot=0.0):
    """0 V until 20.5 us, a 2 us ramp to 1.35 V, an optional bump at 23 us, then 1 us decay from 60 us."""
    up = np.clip((TIMES - 20.5e-6) / 2e-6, 0, 1) * 1.35
    up = up + overshoot * np.exp(-((TIMES - 23e-6) / 0.2e-6) ** 2)
    down = 1.35 * np.exp(-(TIMES - 60.005e-6) / 1e-6)
    return np.where(TIMES < 60.005e-6, up, down)


# KNOWN ANSWERS

def test_settle_discharge_and_peak_of_a_known_rail(tmp_path):
    write(tmp_path, rail(), pulse())
    found = figures(run(tmp_path))
    # enters 1.35 V - 3% at 20.5 + 2 * 0.97 us, 2.435 us after the edge at 20.005 us
    assert found["settle_us"] == pytest.approx(2.435, abs=0.01)
    # 1.35 exp(-t / 1 us) reaches 0.1 V after ln(13.5) us
    assert found["discharge_us"] == pytest.approx(np.log(13.5), abs=0.01)
    assert found["peak_v"] == pytest.approx(1.35, abs=1e-3)
    assert found["off_v"] == pytest.approx(0.0, abs=1e-6)


def test_overshoot_raises_the_peak_and_the_settle_time(tmp_path):
    write(tmp_path, rail(overshoot=0.08), pulse())
    found = figures(run(tmp_path))
    assert found["peak_v"] == pytest.approx(1.43, abs=2e-3)
    assert 3.0 < found["settle_us"] < 3.5


def test_edges_are_found_where_they_are(tmp_path):
    en = pulse(rise=30e-6, fall=70e-6)
    assert enable.edge(TIMES, en, True) == pytest.approx(30.005e-6, abs=1e-9)
    assert enable.edge(TIMES, en, False) == pytest.approx(70.005e-6, abs=1e-9)


def test_rail_left_up_reads_as_the_time_disabled(tmp_path):
    write(tmp_path, np.where(TIMES > 20.5e-6, 0.5, 0.0), pulse())
    found = figures(run(tmp_path))
    assert found["discharge_us"] == pytest.approx(100 - 60.005, abs=0.01)


def test_rail_that_never_settles_reads_as_the_time_enabled(tmp_path):
    write(tmp_path, np.where(TIMES > 20.5e-6, 1.2, 0.0), pulse())
    found = figures(run(tmp_path))
    assert found["settle_us"] == pytest.approx(40, abs=0.01)


# INPUTS THAT MUST FAIL

def test_en_falling_before_it_rises_fails(tmp_path):
    write(tmp_path, rail(), 1.8 - pulse())
    done = run(tmp_path)
    assert done.returncode != 0 and "en falls before it rises" in done.stderr


def test_en_that_never_rises_fails(tmp_path):
    write(tmp_path, rail(), np.zeros_like(TIMES))
    done = run(tmp_path)
    assert done.returncode != 0 and "en swings only" in done.stderr


def test_second_pulse_fails(tmp_path):
    en = np.maximum(pulse(), pulse(rise=80e-6, fall=90e-6))
    write(tmp_path, rail(), en)
    assert run(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


def test_wrong_columns_fail(tmp_path):
    write(tmp_path, rail(), pulse(), header="time v(en) v(vout) v(vin) v(gate) i(vsupply)")
    done = run(tmp_path)
    assert done.returncode != 0 and "header" in done.stderr


def test_garbled_line_fails(tmp_path):
    write(tmp_path, rail(), pulse())
    with open(tmp_path / "enable.txt", "a") as file:
        file.write("9.9e-05 1.35 garbled\n")
    assert run(tmp_path).returncode != 0


# DATASHEET READER

def write_run(folder, peak=None, cells="* kisal_core, extracted by Magic\n* kisal_pass\n* kisal_divider\n"):
    folder.mkdir(parents=True)
    write(folder, rail(overshoot=0.02), pulse())
    found = figures(run(folder))
    peak = found["peak_v"] if peak is None else peak
    (folder / "post.log").write_text(f"peak_v = {peak:.4f}\nsettle_us = {found['settle_us']:.4f}\n"
                                     f"discharge_us = {found['discharge_us']:.4f}\n")
    (folder / "run.log").write_text("shutdown_ua = 3.1e-02\n")
    (folder / "cells.spice").write_text(cells)
    return folder


def test_datasheet_reads_an_enable_run(tmp_path):
    found = datasheet.enable_run(write_run(tmp_path / "tt"))
    assert found.edges == (pytest.approx(20.005e-6, abs=1e-9), pytest.approx(60.005e-6, abs=1e-9))
    assert found.figures["shutdown_ua"] == pytest.approx(0.031)
    assert np.max(found.supply_current) == pytest.approx(100e-6)


def test_datasheet_enable_peak_that_disagrees_with_its_run_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="printed"):
        datasheet.enable_run(write_run(tmp_path / "tt", peak=1.30))


def test_datasheet_enable_needs_every_corner(tmp_path):
    spec = tmp_path / "spec" / "enable"
    for corner in ("tt", "slow"):
        write_run(spec / f"{corner}_iload_50u")
    with pytest.raises(datasheet.SheetError, match="fast_iload_50u does not exist"):
        datasheet.gather_enable(tmp_path)
    write_run(spec / "fast_iload_50u")
    runs, view = datasheet.gather_enable(tmp_path)
    assert set(runs) == {"tt", "slow", "fast"}


def test_datasheet_without_enable_runs_fails(tmp_path):
    with pytest.raises(datasheet.SheetError, match="no enable runs"):
        datasheet.gather_enable(tmp_path)
