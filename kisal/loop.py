import os

import numpy as np

from kisal.measure import read_wrdata
from kisal.post import run


def loop_gain(vx_voltage_run, iv_current_run):
    """Loop gain T from a two-injection probe (Middlebrook's general result, as used by Tian et al.),
    positive at low frequency for negative feedback.

    The voltage probe has its + node on the load side (y) and its - node on the driver side (x),
    and the current probe injects into x. Each run drives one probe with a unit AC value. The first
    argument is v(x) in the voltage run, the second the probe's branch current in the current run.
    """
    voltage_ratio = -vx_voltage_run / (vx_voltage_run + 1)
    current_ratio = -(iv_current_run + 1) / iv_current_run
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _crossings(x, y, level):
    """Indices k where y passes level between samples k and k + 1."""
    above = y >= level
    return np.nonzero(above[:-1] != above[1:])[0]


def _at(k, x, y, level, other):
    """Interpolate other at the point where y meets level between k and k + 1, on a log frequency axis."""
    share = (level - y[k]) / (y[k + 1] - y[k])
    logx = np.log10(x[k]) + share * (np.log10(x[k + 1]) - np.log10(x[k]))
    return 10 ** logx, other[k] + share * (other[k + 1] - other[k])


def margins(frequency, gain):
    """Unity-gain frequency, phase margin and gain margin of loop gain T(f).

    Where |T| crosses unity more than once, the crossing with the least margin counts.
    Gain margin is None when the phase never reaches -180 degrees while |T| < 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.size != gain.size or np.any(np.diff(frequency) <= 0):
        raise ValueError("loop gain needs at least three points on a rising frequency axis")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain holds a value that is not finite")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90 or magnitude_db[0] <= 0:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {magnitude_db[0]:.1f} dB at {phase[0]:.0f} degrees; "
                         "that is no negative feedback loop")

    unity = [_at(k, frequency, magnitude_db, 0.0, phase) for k in _crossings(frequency, magnitude_db, 0.0)]
    if not unity:
        raise ValueError("loop gain never crosses unity in the swept range")
    ugf, phase_at_unity = min(unity, key=lambda point: 180 + point[1])

    gain_margin = None
    for k in _crossings(frequency, phase, -180.0):
        _, level = _at(k, frequency, phase, -180.0, magnitude_db)
        if level < 0 and (gain_margin is None or -level < gain_margin):
            gain_margin = -level
    return ugf, 180 + phase_at_unity, gain_margin, magnitude_db[0]


def read_probe(path):
    """The two complex probe vectors from ngspice's wrdata, which repeats the frequency before each column."""
    table = read_wrdata(path, columns=8)
    if table.shape[0] < 3:
        raise ValueError(f"{path}: {table.shape[0]} frequencies are too few for a loop gain")
    frequency = table[:, 0]
    if not np.allclose(table[:, 0::2], frequency[:, None], rtol=1e-9):
        raise ValueError(f"{path}: the frequency columns disagree")
    values = table[:, 1::2]
    vectors = [values[:, 2 * n] + 1j * values[:, 2 * n + 1] for n in range(2)]
    return frequency, vectors


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    frequency, vectors = read_probe(os.path.join(folder, "loop.txt"))
    ugf, phase_margin, gain_margin, dc_gain = margins(frequency, loop_gain(*vectors))
    print(f"pm_deg = {phase_margin:.3f}")
    print(f"ugf_hz = {ugf:.6g}")
    print(f"dc_gain_db = {dc_gain:.3f}")
    if gain_margin is not None:
        print(f"gain_margin_db = {gain_margin:.3f}")
    else:
        print("note: the phase stays above -180 degrees while the loop gain is below unity, so no gain margin is printed")


if __name__ == "__main__":
    run(main)
