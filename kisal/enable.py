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
    # discharged means settled within OFF of 0 V
    try:
        print(f"discharge_us = {settle_time(times, vout, start=off, target=0.0, band=OFF) * 1e6:.4f}")
    except ValueError:
        print(f"note: the rail is still at {vout[-1]:.3f} V at the end of the run, so discharge_us is the time disabled")
        print(f"discharge_us = {(times[-1] - off) * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
