import os

import numpy as np

from kisal.band import BAND, NOMINAL
from kisal.measure import read_wrdata, settle_time, waveform
from kisal.post import run

OFF = 0.1       # V, the rail counts as discharged below this
COLUMNS = ["time", "v(vout)", "v(en)", "v(vin)", "v(gate)", "i(vsupply)"]


def edge(times, enable, rising: bool) -> float:
    """Time of the single rising or falling crossing of en through half its swing."""
    times, enable = waveform(times, enable)
    low, high = np.min(enable), np.max(enable)
    if high - low < 1.0:
        raise ValueError(f"en swings only {high - low:.3g} V")
    above = enable > (low + high) / 2
    change = np.flatnonzero(above[1:] != above[:-1])
    found = [i for i in change if above[i + 1] == rising]
    if len(found) != 1:
        raise ValueError(f"expected one {'rising' if rising else 'falling'} edge of en, found {len(found)}")
    i = found[0]
    middle = (low + high) / 2
    return float(times[i] + (middle - enable[i]) / (enable[i + 1] - enable[i]) * (times[i + 1] - times[i]))


def discharge_time(times, vout, start: float, end: float) -> float:
    """Time after start from which vout stays below OFF up to end."""
    times, vout = waveform(times, vout)
    if not times[0] <= start < end <= times[-1]:
        raise ValueError("the discharge window lies outside the waveform")
    window = (times > start) & (times <= end)
    t, v = np.concatenate([[start], times[window]]), np.concatenate([[np.interp(start, times, vout)], vout[window]])
    above = np.flatnonzero(v >= OFF)
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last == len(t) - 1:
        raise ValueError(f"the rail is still at {v[-1]:.3f} V at the end of the run")
    fraction = (v[last] - OFF) / (v[last] - v[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_wrdata(os.path.join(folder, "enable.txt"), names=COLUMNS)
    times, vout, enable = table[:, 0], table[:, 1], table[:, 2]
    on, off = edge(times, enable, True), edge(times, enable, False)
    if not on < off:
        raise ValueError("en falls before it rises")
    enabled = (times >= on) & (times <= off)
    print(f"off_v = {np.max(vout[times < on]):.4f}")
    print(f"peak_v = {np.max(vout[enabled]):.4f}")
    try:
        before_off = times <= off
        settle = settle_time(times[before_off], vout[before_off], start=on, target=NOMINAL, band=BAND)
    except ValueError:
        # never settled while enabled, so the time enabled is a lower bound
        print("note: Vout is outside the band when en falls, so settle_us is the time enabled")
        settle = off - on
    print(f"settle_us = {settle * 1e6:.4f}")
    try:
        print(f"discharge_us = {discharge_time(times, vout, off, times[-1]) * 1e6:.4f}")
    except ValueError as error:
        print(f"note: {error}, so discharge_us is the time disabled")
        print(f"discharge_us = {(times[-1] - off) * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
