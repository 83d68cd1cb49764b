import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kisal.admissible import Admissible, plain_step, project
from kisal.measure import read_wrdata
from kisal.pwl import needed_breakpoints, pattern_from_pwl, read_pwl, write_pwl

CASES = Path(__file__).parent / "cases"


def searched_like(admissible):
    """Two full edges, one partial rise and a hold, as the search returns them."""
    pattern = np.full(admissible.steps + 1, admissible.low)
    pattern[1500:1511] = np.linspace(admissible.low, admissible.high, 11)
    pattern[1511:1700] = admissible.high
    pattern[1700:1711] = np.linspace(admissible.high, admissible.low, 11)
    pattern[1900:1906] = np.linspace(admissible.low, admissible.low + 1e-3, 6)
    pattern[1906:] = admissible.low + 1e-3
    return project(admissible, pattern)


def test_round_trip_keeps_only_breakpoints():
    admissible = Admissible()
    pattern = searched_like(admissible)
    assert needed_breakpoints(admissible, pattern).tolist() == [0, 1500, 1510, 1700, 1710, 1900, 1905, 2000]


def test_write_and_read_back(tmp_path):
    admissible = Admissible()
    pattern = searched_like(admissible)
    path = write_pwl(tmp_path / "load.sp", admissible, pattern, delay=20e-6, hold=0.5e-6)

    times, values = read_pwl(path)
    assert len(times) == 9
    assert times[0] == pytest.approx(20e-6) and values[0] == pytest.approx(2e-3)
    assert times[-1] == pytest.approx(22.5e-6) and values[-1] == values[-2]
    assert np.max(np.abs(pattern_from_pwl(path, admissible, delay=20e-6) - pattern)) <= 1e-15
    assert path.read_text().splitlines()[0] == "Iload vout vss PWL("


def test_shared_breakpoints(tmp_path):
    admissible = Admissible()
    pattern = searched_like(admissible)
    step = plain_step(admissible, 1895)
    shared = np.union1d(needed_breakpoints(admissible, pattern), needed_breakpoints(admissible, step))
    first = read_pwl(write_pwl(tmp_path / "searched.sp", admissible, pattern, breakpoints=shared))[0]
    second = read_pwl(write_pwl(tmp_path / "step.sp", admissible, step, breakpoints=shared))[0]
    assert np.array_equal(first, second)
    assert np.max(np.abs(pattern_from_pwl(tmp_path / "step.sp", admissible) - step)) <= 1e-15


@pytest.mark.parametrize("name, error", [
    ("pwl_missing.sp", FileNotFoundError),
    ("pwl_garbled.sp", ValueError),
    ("pwl_unclosed.sp", ValueError),
    ("wrdata_empty.txt", ValueError),
    ("wrdata_droop.txt", ValueError),
])
def test_bad_pwl_raises(name, error):
    with pytest.raises(error):
        read_pwl(CASES / name)


def test_short_pwl_raises(tmp_path):
    admissible = Admissible()
    path = write_pwl(tmp_path / "load.sp", admissible, plain_step(admissible, 10))
    with pytest.raises(ValueError, match="cover"):
        pattern_from_pwl(path, admissible, delay=1e-6 + admissible.duration)


def test_ngspice_reads_the_source(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check the PWL file and was not found"
    admissible = Admissible()
    pattern = searched_like(admissible)
    write_pwl(tmp_path / "load.sp", admissible, pattern, positive="out", negative="0")
    deck = tmp_path / "pwl.cir"
    deck.write_text("PWL load source read back through ngspice\n"
                    ".include load.sp\n"
                    "Rsense out 0 100\n"
                    ".tran 1n 2.4u\n"
                    ".control\n"
                    "set num_threads=1\n"
                    "run\n"
                    "wrdata out.txt v(out)\n"
                    ".endc\n"
                    ".end\n")
    subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)

    data = read_wrdata(tmp_path / "out.txt", columns=2)
    inside = data[:, 0] <= admissible.duration
    current = -data[inside, 1] / 100
    expected = np.interp(data[inside, 0], admissible.times(), pattern)
    assert np.max(np.abs(current - expected)) <= 1e-9
    assert np.max(np.abs(-data[~inside, 1] / 100 - pattern[-1])) <= 1e-9
