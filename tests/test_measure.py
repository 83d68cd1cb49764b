from pathlib import Path

import numpy as np
import pytest

from kisal.measure import droop, read_wrdata, settle_time, worst

CASES = Path(__file__).parent / "cases"


# DROOP

def test_droop_from_wrdata_file():
    data = read_wrdata(CASES / "wrdata_droop.txt", columns=2)
    times, voltage = data[:, 0], data[:, 1]
    # The 0 V sample at t = 0 is the supply ramp and must not count.
    assert droop(times, voltage, change=10e-9, end=60e-9) == pytest.approx(0.050, abs=1e-12)
    assert droop(times, voltage, change=10e-9, end=35e-9) == pytest.approx(0.045, abs=1e-12)
    assert droop(times, voltage, change=45e-9, end=60e-9) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.080, 0.030), (0.030, 0.080)])
def test_droop_takes_the_deeper_dip_in_either_order(first, second):
    times = np.linspace(0, 100e-9, 101)
    voltage = np.full_like(times, 1.35)
    voltage[30] -= first
    voltage[70] -= second
    assert droop(times, voltage, change=10e-9, end=100e-9) == pytest.approx(max(first, second), abs=1e-12)


def test_droop_sign_of_an_overshoot():
    times = np.linspace(0, 100e-9, 101)
    voltage = 1.35 + 0.02 * np.sin(np.pi * times / 100e-9)
    assert droop(times, voltage, change=0.0, end=100e-9) == pytest.approx(0.0, abs=1e-12)
    assert droop(times, 2.7 - voltage, change=0.0, end=100e-9) == pytest.approx(0.02, abs=1e-6)


def test_droop_outside_the_waveform_raises():
    times = np.linspace(0, 100e-9, 101)
    voltage = np.full_like(times, 1.35)
    with pytest.raises(ValueError):
        droop(times, voltage, change=10e-9, end=200e-9)
    with pytest.raises(ValueError):
        droop(times, voltage, change=-1e-9, end=50e-9)
    with pytest.raises(ValueError):
        droop(times[::-1], voltage, change=10e-9, end=50e-9)
    voltage[5] = np.nan
    with pytest.raises(ValueError):
        droop(times, voltage, change=10e-9, end=50e-9)


# SETTLE TIME

def test_settle_time_of_a_ramp_into_the_band():
    times = np.linspace(0, 200e-9, 201)
    error = np.clip(0.1 * (1 - times / 100e-9), 0, None)
    assert settle_time(times, 1.35 + error, start=0.0, target=1.35, band=0.01) == pytest.approx(90e-9, rel=1e-9)
    assert settle_time(times, 1.35 - error, start=0.0, target=1.35, band=0.01) == pytest.approx(90e-9, rel=1e-9)
    assert settle_time(times, 1.35 + error, start=20e-9, target=1.35, band=0.01) == pytest.approx(70e-9, rel=1e-9)


def test_settle_time_counts_the_last_exit_from_the_band():
    times = np.linspace(0, 200e-9, 201)
    signal = np.full_like(times, 1.35)
    signal[40:45] = 1.40
    signal[120:130] = 1.30
    assert settle_time(times, signal, start=0.0, target=1.35, band=0.01) == pytest.approx(129.8e-9, rel=1e-9)
    assert settle_time([0.0, 1e-9, 2e-9], [1.35, 1.351, 1.349], 0.0, 1.35, 0.01) == 0.0


def test_settle_time_never_settling_raises():
    times = np.linspace(0, 200e-9, 201)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(times, 1.35 + 0.02 * np.cos(2 * np.pi * times / 40e-9), start=0.0, target=1.35, band=0.01)
    with pytest.raises(ValueError, match="never settles"):
        settle_time(times, np.full_like(times, 1.2), start=0.0, target=1.35, band=0.01)


# WORST OF PATTERNS

def test_worst_in_either_order():
    assert worst({"seed": 0.081, "refined": 0.094}) == ("refined", pytest.approx(0.094))
    assert worst({"refined": 0.094, "seed": 0.081}) == ("refined", pytest.approx(0.094))
    assert worst({"seed": 0.094, "refined": 0.081}) == ("seed", pytest.approx(0.094))
    assert worst({"refined": 0.081, "seed": 0.094}) == ("seed", pytest.approx(0.094))


def test_worst_of_nothing_or_garbage_raises():
    with pytest.raises(ValueError):
        worst({})
    with pytest.raises(ValueError):
        worst({"seed": float("nan"), "refined": 0.09})
    with pytest.raises(ValueError):
        worst({"seed": "0.09"})


# WRDATA FILES

def test_wrdata_with_vector_names():
    data = read_wrdata(CASES / "wrdata_header.txt", names=["time", "v(vout)", "i(vload)"])
    assert data.shape == (3, 3)
    assert data[2, 1] == 1.347 and data[1, 2] == 2.2e-3
    with pytest.raises(ValueError, match="header"):
        read_wrdata(CASES / "wrdata_header.txt", names=["time", "v(out)", "i(vload)"])
    with pytest.raises(ValueError, match="not numeric"):
        read_wrdata(CASES / "wrdata_header.txt", columns=3)


@pytest.mark.parametrize("name, error", [
    ("wrdata_missing.txt", FileNotFoundError),
    ("wrdata_empty.txt", ValueError),
    ("wrdata_text.txt", ValueError),
    ("wrdata_columns.txt", ValueError),
    ("wrdata_nan.txt", ValueError),
])
def test_bad_wrdata_raises(name, error):
    with pytest.raises(error):
        read_wrdata(CASES / name, columns=2)


def test_wrdata_column_count_must_match():
    with pytest.raises(ValueError, match="columns"):
        read_wrdata(CASES / "wrdata_droop.txt", columns=4)
