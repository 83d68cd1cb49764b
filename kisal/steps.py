import argparse
import os

import numpy as np

from kisal.band import NOMINAL
from kisal.measure import read_wrdata, settle_time, waveform
from kisal.post import run

SETTLE_BAND = 0.01 * NOMINAL    # V, around the level after each edge
LEVEL_WINDOW = 2e-6             # s, averaged before the next edge or the end
EDGE_TOLERANCE = 1e-6           # of the swing, still on the old level

# WAVEFORM FILES
BENCHES = {
    "load": ("loadstep.txt", ("time", "v(vout)", "i(vsense)", "v(gate)")),
    "supply": ("supplystep.txt", ("time", "v(vout)", "v(supply)", "v(gate)")),
}


def edges(times, drive):
    """Start times (s) of the one step up and the one step back down of a drive that ends at its low level."""
    times, drive = waveform(times, drive)
    low, high = drive[-1], np.max(drive)
    swing = high - low
    if not swing > 0:
        raise ValueError("the drive never rises above its final level")
    above = drive > low + swing / 2
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) != 2 or above[changes[0]]:
        raise ValueError(f"the drive crosses its midpoint {len(changes)} times, not once up and once down")

    # ngspice puts a sample on every PWL corner, so the edge starts at the last sample on the old level
    before_rise = np.flatnonzero(drive[:changes[0] + 1] <= low + EDGE_TOLERANCE * swing)
    before_fall = np.flatnonzero(drive[:changes[1] + 1] >= high - EDGE_TOLERANCE * swing)
    if len(before_rise) == 0:
        raise ValueError("the drive does not sit at its low level before it rises")
    return float(times[before_rise[-1]]), float(times[before_fall[-1]])


def level(times, values, end, window=LEVEL_WINDOW):
    """Time-weighted mean of values over the window that closes at end."""
    begin = end - window
    if not times[0] <= begin < end <= times[-1]:
        raise ValueError(f"the level window {begin:.4g} s to {end:.4g} s is outside the waveform")
    inside = (times > begin) & (times < end)
    t = np.concatenate([[begin], times[inside], [end]])
    v = np.concatenate([[np.interp(begin, times, values)], values[inside], [np.interp(end, times, values)]])
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / window)


def segment(times, values, begin, end):
    """The waveform from begin to end, with a sample interpolated at end."""
    inside = (times >= begin) & (times < end)
    return (np.concatenate([times[inside], [end]]),
            np.concatenate([values[inside], [np.interp(end, times, values)]]))


def step_settling(times, vout, drive, band=SETTLE_BAND, window=LEVEL_WINDOW):
    """Settling times (s) after the rising and the falling edge of the drive.

    Each is taken into band around the level that vout holds over the window
    before the next edge or the end of the waveform.
    """
    times, vout = waveform(times, vout)
    rise, fall = edges(times, drive)
    if fall - rise <= window:
        raise ValueError(f"the drive stays high for {(fall - rise) * 1e6:.3g} us, within the level window")
    settles = []
    for name, begin, end in (("rising", rise, fall), ("falling", fall, float(times[-1]))):
        target = level(times, vout, end, window)
        try:
            settles.append(settle_time(*segment(times, vout, begin, end), start=begin, target=target, band=band))
        except ValueError as error:
            raise ValueError(f"after the {name} edge at {begin * 1e6:.4g} us: {error}") from None
    return tuple(settles)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m kisal.steps")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)

    name, vectors = BENCHES[options.bench]
    table = read_wrdata(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name), names=vectors)
    rise, fall = step_settling(table[:, 0], table[:, 1], table[:, 2])
    print(f"rise_settle_us = {rise * 1e6:.4f}")
    print(f"fall_settle_us = {fall * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
