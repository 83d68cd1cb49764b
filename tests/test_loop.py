import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kisal.loop import loop_gain, margins, read_probe

CASES = Path(__file__).parent / "cases"


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


def probe_runs(forward, ratio):
    """Probe readings of a unilateral loop with forward gain A into rout, loaded by rin = rout / ratio."""
    voltage_ratio = forward + ratio
    current_ratio = (forward + 1) / ratio
    vx_voltage_run = -voltage_ratio / (1 + voltage_ratio)
    iv_current_run = -1 / (1 + current_ratio)
    return vx_voltage_run, iv_current_run


# LOOP GAIN FROM THE PROBE

def test_probe_arithmetic_recovers_loaded_gain():
    frequency = np.geomspace(10, 1e8, 400)
    forward = two_pole(frequency, 1000, 1e3, 1e6)
    gain = loop_gain(*probe_runs(forward, 0.5))
    np.testing.assert_allclose(gain, forward / 1.5, rtol=1e-9)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_probe_conventions_match_ngspice(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "loop_known.sp")], cwd=tmp_path, check=True, capture_output=True)
    frequency, vectors = read_probe(tmp_path / "loop.txt")
    expected = 1000 / (1 + 1j * frequency / 1e5) * 2 / 3
    np.testing.assert_allclose(loop_gain(*vectors), expected, rtol=1e-3)
    ugf, phase_margin, _, dc_gain = margins(frequency, loop_gain(*vectors))
    assert ugf == pytest.approx(1e5 * np.sqrt((2000 / 3) ** 2 - 1), rel=2e-3)
    assert phase_margin == pytest.approx(90.1, abs=0.2)
    assert dc_gain == pytest.approx(20 * np.log10(2000 / 3), abs=0.01)


# MARGINS

def test_two_pole_margin_matches_closed_form():
    frequency = np.geomspace(10, 1e9, 2000)
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    ugf, phase_margin, gain_margin, dc_gain = margins(frequency, gain)
    exact = frequency[np.argmin(np.abs(np.abs(gain) - 1))]
    assert ugf == pytest.approx(exact, rel=0.01)
    expected = 180 - np.degrees(np.arctan(ugf / 1e3) + np.arctan(ugf / 1e6))
    assert phase_margin == pytest.approx(expected, abs=0.2)
    assert 50 < phase_margin < 55
    assert gain_margin is None
    assert dc_gain == pytest.approx(60, abs=0.01)


def test_three_poles_give_a_gain_margin():
    frequency = np.geomspace(10, 1e9, 4000)
    s = 1j * frequency
    gain = 5 / (1 + s / 1e5) ** 3
    _, _, gain_margin, _ = margins(frequency, gain)
    # phase -180 at sqrt(3) * 1e5, where |T| = 5 / 8
    assert gain_margin == pytest.approx(20 * np.log10(8 / 5), abs=0.05)


@pytest.mark.parametrize("order", [(0.3, 3.0), (3.0, 0.3)])
def test_worst_of_two_unity_crossings_counts(order):
    """A resonant dip makes |T| cross unity three times; the crossing with least margin counts."""
    frequency = np.geomspace(10, 1e9, 6000)
    s = 1j * frequency
    base = 1e4 / (1 + s / 1e2)
    first, second = order
    dip = (1 + s / 1e5) / (1 + s / (first * 1e5))
    late = (1 + s / 2e6) / (1 + s / (second * 2e6))
    gain = base * dip * late / (1 + s / 3e7)
    crossings = np.flatnonzero(np.diff(np.abs(gain) >= 1))
    phases = 180 + np.degrees(np.unwrap(np.angle(gain)))[crossings]
    _, phase_margin, _, _ = margins(frequency, gain)
    assert phase_margin == pytest.approx(min(phases), abs=1.0)


# BAD INPUT

def test_positive_feedback_is_refused():
    frequency = np.geomspace(10, 1e8, 100)
    with pytest.raises(ValueError, match="no negative feedback"):
        margins(frequency, -two_pole(frequency, 1000, 1e3, 1e6))


def test_gain_that_never_crosses_unity_is_refused():
    frequency = np.geomspace(10, 1e4, 100)
    with pytest.raises(ValueError, match="never crosses unity"):
        margins(frequency, two_pole(frequency, 1000, 1e6, 1e7))


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_probe(tmp_path / "loop.txt")


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e3 0.5 1e3 0.1 1e3 0.2\n2e3 0.4 2e3 0.1 2e3 0.2\n3e3 0.3 3e3 x 3e3 0.2\n")
    with pytest.raises(ValueError):
        read_probe(path)


def test_probe_file_with_mismatched_frequencies_fails(tmp_path):
    path = tmp_path / "loop.txt"
    rows = [f"{f:g} 0.5 {f:g} 0.1 {f * 1.5:g} 0.2 {f:g} 0.3" for f in (1e3, 2e3, 3e3)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="disagree"):
        read_probe(path)
