import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent


def run(folder):
    return subprocess.run([sys.executable, "-m", "kisal.startup"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def write(folder, times, values):
    np.savetxt(folder / "startup.txt", np.column_stack([times, values]))


def test_ramp_settles_where_it_enters_the_band(tmp_path):
    # 0 to 1.35 V over 10 us enters 1.35 V - 3% at 9.7 us
    times = np.linspace(0, 20e-6, 2001)
    write(tmp_path, times, np.minimum(times / 10e-6, 1) * 1.35)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(9.7, abs=0.01)


def test_overshoot_leaving_the_band_counts(tmp_path):
    times = np.linspace(0, 20e-6, 2001)
    values = np.where(times < 4e-6, 1.35, np.where(times < 6e-6, 1.45, 1.35))
    write(tmp_path, times, values)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(6.0, abs=0.02)


def test_output_that_never_settles_reads_as_the_whole_run(tmp_path):
    times = np.linspace(0, 20e-6, 201)
    write(tmp_path, times, np.full_like(times, 1.2))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "settle_us = 20.0000" in done.stdout and "note:" in done.stdout


def test_output_that_leaves_the_band_at_the_end_reads_as_the_whole_run(tmp_path):
    times = np.linspace(0, 20e-6, 201)
    write(tmp_path, times, np.where(times < 19e-6, 1.35, 1.2))
    done = run(tmp_path)
    assert "settle_us = 20.0000" in done.stdout


def test_missing_waveform_fails(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0 and "settle_us" not in done.stdout


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("0 0\n1e-6 abc\n2e-6 1.35\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "settle_us" not in done.stdout
