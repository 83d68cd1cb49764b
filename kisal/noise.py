import math
import os
import re
from pathlib import Path

from kisal.post import run

# the body and head of each res_high_po of the divider, schematic (xdiv.xrtop) or extracted (xdiv.x3.x0)
DIVIDER = re.compile(r"^v\(onoise_total_r\.xdiv\.[\w.]*\.(rbody|rhead)\)$")


def read_totals(path) -> dict:
    """Name to value of every vector of a one-point ngspice ASCII raw file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"raw file {path} does not exist")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise ValueError(f"{path} is not an ngspice ASCII raw file") from None
    if points != 1:
        raise ValueError(f"{path} holds {points} points, expected one")
    names = [line.split("\t")[2] if line.startswith("\t") else "" for line in lines[start:start + count]]
    fields = " ".join(lines[values_at + 1:]).split()
    if any(not name for name in names) or values_at != start + count or len(fields) != count + 1 or fields[0] != "0":
        raise ValueError(f"{path}: {count} variables do not match the file's lines")
    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            values[name] = float(field)
        except ValueError:
            raise ValueError(f"{path}: {name} is not numeric: {field!r}") from None
        if not math.isfinite(values[name]):
            raise ValueError(f"{path}: {name} is not finite")
    return values


def divider_noise(values: dict) -> float:
    """The divider's resistors' share of the integrated output noise, in V rms."""
    shares = [value for name, value in values.items() if DIVIDER.match(name)]
    if not shares:
        raise ValueError("no noise of the divider's resistors in the raw file")
    return math.sqrt(sum(share ** 2 for share in shares))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"divider_uv = {divider_noise(read_totals(os.path.join(folder, 'noise_totals.raw'))) * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
