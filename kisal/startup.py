import os

from kisal.band import BAND, NOMINAL
from kisal.measure import read_wrdata, settle_time
from kisal.post import run


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_wrdata(os.path.join(folder, "startup.txt"), columns=2)
    times, vout = table[:, 0], table[:, 1]
    if abs(vout[-1] - NOMINAL) > BAND:
        # never settled, so the run length is a lower bound
        print(f"note: Vout ends at {vout[-1]:.4f} V, outside the band, so settle_us is the run length")
        print(f"settle_us = {(times[-1] - times[0]) * 1e6:.4f}")
        return
    settle = settle_time(times, vout, start=0.0, target=NOMINAL, band=BAND)
    print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
