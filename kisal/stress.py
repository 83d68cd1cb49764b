import hashlib
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import read_wrdata
from .netlist import Subcircuit, plain_words, read_netlist
from .spice import BenchError, Corner, check_log, run_command, run_ngspice

# DRAWING
STRESS = Path("build/gds/kisal_core.stress.json")  # written by layout/kisal_core.py with the GDS
CELL = "kisal_core"
SIZE_TOLERANCE = 1e-6  # um

# SCHEMATIC
BIAS = Path("circuit/kisal_bias.sp")
OTA = Path("circuit/kisal_ota.sp")

# OPERATING POINT
# The tail and boost drains sit at the pair's common source, about 0.35 V at every corner. The
# mirror load carries half the base tail at rest and about 20 uA a side at 5 mA. Its output's
# drain is held at the diode's voltage, so that the ratio reads the drawing alone: the amplifier
# runs the two sides at different Vds, but that difference is the same in the schematic. The
# limiter is read with its drain on vin, as when the sense device is driven hard.
TAIL_V = 0.35  # V
SENSE = 5e-6  # A into the boost diode, the sense current at 5 mA
MIRROR = (5.5e-6, 20e-6)  # A through each side of the mirror load, at rest and at 5 mA

# TIMING
RAMP = 10e-6  # s, vin and the current sources from 0
STOP = 60e-6  # s
WINDOW = 10e-6  # s, averaged at the end
MAX_STEP = 20e-9  # s
SETTLED = 1e-3  # largest drift over the window, relative
ALIVE = (2e-6, 60e-6)  # A, a live base tail

# drawn: one card a finger with its own sa and sb; fingers: the same cards without them, as the
# extraction gives the core; schematic: the cards as written
VIEWS = ("drawn", "fingers", "schematic")


# STRESS FILE

@dataclass(frozen=True)
class Finger:
    sa: float  # um, left gate edge to the diffusion's end
    sb: float  # um, right gate edge to the diffusion's other end
    w: float  # um
    l: float  # um


def read_stress(path=STRESS) -> dict:
    """The drawn fingers of every device, {instance path: [Finger, ...]}, from the layout's table."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"stress table {path} does not exist; make gds writes it with the core's GDS")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"stress table {path} is not JSON: {error}") from None
    if not isinstance(table, dict) or table.get("cell") != CELL or table.get("unit") != "um":
        raise BenchError(f"stress table {path} is not the {CELL} table in um")
    devices = table.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise BenchError(f"stress table {path} lists no devices")

    found = {}
    for name, entries in devices.items():
        if not isinstance(entries, list) or not entries:
            raise BenchError(f"stress table {path}: {name} has no fingers")
        found[name] = []
        for number, entry in enumerate(entries):
            if not isinstance(entry, dict) or set(entry) != {"sa", "sb", "w", "l"}:
                raise BenchError(f"stress table {path}: finger {number} of {name} is not sa, sb, w and l")
            values = entry.values()
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
                       and value > 0 for value in values):
                raise BenchError(f"stress table {path}: finger {number} of {name} holds {entry}")
            found[name].append(Finger(**entry))
    return found


def check_drawing(path=STRESS):
    """Refuse a table that belongs to another GDS than the one that sign-off judges."""
    table = json.loads(Path(path).read_text())
    gds = Path(table.get("gds", ""))
    if not gds.is_file():
        raise BenchError(f"stress table {path} names the GDS {gds}, which does not exist")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != table.get("gds_sha256"):
        raise BenchError(f"stress table {path} was not written with the GDS {gds} now in place")


# SCHEMATIC WITH THE DRAWN FINGERS

def subcircuit(path, name: str) -> Subcircuit:
    found = read_netlist(path).subcircuits.get(name)
    if found is None:
        raise BenchError(f"{path} holds no subcircuit {name}")
    return found


def is_mos(card) -> bool:
    return card[0].startswith("x") and plain_words(card)[-1].startswith(("sky130_fd_pr__nfet", "sky130_fd_pr__pfet"))


def split(card, fingers, view: str) -> list:
    """A MOS card in one of the VIEWS, checked against its drawn fingers.

    The kit's model takes sa and sb of a device of one finger as they are. For nf above one it
    assumes evenly spaced fingers of one device in one island, which interleaved devices are not,
    so the drawn view gives every finger a card of its own.
    """
    words = plain_words(card)
    parameters = dict(word.split("=", 1) for word in card[len(words):])
    try:
        w, l, count = float(parameters["w"]), float(parameters["l"]), int(float(parameters.get("nf", 1)))
    except (KeyError, ValueError):
        raise BenchError(f"{words[0]} has no plain w, l and nf: {' '.join(card)}") from None
    if len(fingers) != count:
        raise BenchError(f"{words[0]} has nf={count} in the schematic and {len(fingers)} fingers drawn")
    for finger in fingers:
        if abs(finger.w - w / count) > SIZE_TOLERANCE or abs(finger.l - l) > SIZE_TOLERANCE:
            raise BenchError(f"{words[0]} is {w / count:g}/{l:g} a finger in the schematic and "
                             f"{finger.w:g}/{finger.l:g} drawn")

    if view == "schematic":
        return [card]
    split_cards = []
    for number, finger in enumerate(fingers, start=1):
        sizes = {"w": w / count, "l": l, "nf": 1}
        for junction in ("ad", "as", "pd", "ps"):
            if junction in parameters:
                sizes[junction] = float(parameters[junction]) / count
        if view == "drawn":
            sizes.update(sa=finger.sa, sb=finger.sb)
        split_cards.append([f"{words[0]}_{number}", *words[1:]] + [f"{key}={value:.6g}" for key, value in sizes.items()])
    return split_cards


def fingers_of(table: dict, path: str) -> list:
    if path not in table:
        raise BenchError(f"the stress table has no fingers of {path}")
    return table[path]


def bias_subcircuit(table: dict, view: str) -> str:
    """kisal_bias as stress_bias_VIEW, every MOS split into its drawn fingers."""
    bias = subcircuit(BIAS, "kisal_bias")
    lines = [" ".join([".subckt", f"stress_bias_{view}"] + bias.ports)]
    for card in bias.cards:
        if is_mos(card):
            lines += [" ".join(part) for part in split(card, fingers_of(table, f"xbias.{card[0]}"), view)]
        else:
            lines.append(" ".join(card))
    return "\n".join(lines + [".ends kisal_bias"])


def ota_device(table: dict, name: str, view: str, nets: dict, suffix: str) -> str:
    """One device of kisal_ota split into its drawn fingers, its nodes renamed by nets."""
    found = [card for card in subcircuit(OTA, "kisal_ota").cards if card[0] == name]
    if len(found) != 1 or not is_mos(found[0]):
        raise BenchError(f"{OTA} has no MOS {name}")
    lines = []
    for card in split(found[0], fingers_of(table, f"xota.{name}"), view):
        words = plain_words(card)
        missing = [net for net in words[1:-1] if net not in nets]
        if missing:
            raise BenchError(f"{name} of {OTA} has nodes {missing} that the stress bench does not drive")
        lines.append(" ".join([f"{words[0]}_{suffix}"] + [nets[net] for net in words[1:-1]] + card[len(words) - 1:]))
    return "\n".join(lines)


# DECK

def body(table: dict, view: str) -> str:
    """The bias, tail, boost mirror, limiter and mirror load of one view, on nets named after it."""
    lines = [f"""* BIAS, en tied to vin and enb low
xbias_{view} vin 0 nbias_{view} nlimit_{view} vin 0 release_{view} stress_bias_{view}

* TAIL
vtail_{view} tail_{view} 0 {TAIL_V}
{ota_device(table, "xmt", view, {"tail": f"tail_{view}", "nbias": f"nbias_{view}", "vss": "0"}, view)}

* BOOST MIRROR
isense_{view} 0 sense_{view} pwl(0 0 {RAMP:.6e} {SENSE:.6e})
{ota_device(table, "xmd", view, {"sense": f"sense_{view}", "vss": "0"}, view)}
vboost_{view} boost_{view} 0 {TAIL_V}
{ota_device(table, "xmb", view, {"tail": f"boost_{view}", "sense": f"sense_{view}", "vss": "0"}, view)}

* LIMITER into a diode of its own
vlimit_{view} isense_{view} vin 0
{ota_device(table, "xmc", view, {"isense": f"isense_{view}", "nlimit": f"nlimit_{view}", "sense": f"limit_{view}",
                                "vss": "0"}, view)}
{ota_device(table, "xmd", view, {"sense": f"limit_{view}", "vss": "0"}, f"{view}_limit")}
"""]
    for level, current in enumerate(MIRROR):
        suffix = f"{view}_{level}"
        lines.append(f"""* MIRROR LOAD at {current * 1e6:g} uA, the output's drain held at the diode's voltage
iload_{suffix} diode_{suffix} 0 pwl(0 0 {RAMP:.6e} {current:.6e})
{ota_device(table, "xmld", view, {"diode": f"diode_{suffix}", "vin": "vin"}, suffix)}
eheld_{suffix} held_{suffix} 0 diode_{suffix} 0 1
vout_{suffix} held_{suffix} out_{suffix} 0
{ota_device(table, "xmlo", view, {"out": f"out_{suffix}", "diode": f"diode_{suffix}", "vin": "vin"}, suffix)}
""")
    return "\n".join(lines)


def vectors() -> list:
    names = []
    for view in VIEWS:
        names += [f"i(vtail_{view})", f"i(vboost_{view})", f"i(vlimit_{view})"]
        names += [f"i(vout_{view}_{level})" for level in range(len(MIRROR))]
    return names


def write_stress_deck(corner: Corner, table: dict) -> Path:
    deck = corner.folder / "stress.sp"
    subcircuits = "\n\n".join(bias_subcircuit(table, view) for view in VIEWS)
    benches = "\n".join(body(table, view) for view in VIEWS)
    deck.write_text(f"""KISAL stress of the drawn diffusion ends at corner {corner.name}
.include "{corner.header}"

{subcircuits}

* SUPPLY
vsupply vin 0 pwl(0 0 {RAMP:.6e} {corner.vdd:.6g})

{benches}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(vectors())}
tran {MAX_STEP:.6e} {STOP:.6e} {STOP - WINDOW:.6e}
wrdata stress.txt {" ".join(vectors())}
.endc
.end
""")
    return deck


# FIGURES

def settled(values, name: str) -> float:
    """Mean of a current over the window, refused when it still drifts."""
    values = np.asarray(values, dtype=float)
    mean = float(np.mean(values))
    if mean == 0 or float(np.ptp(values)) > SETTLED * abs(mean):
        raise BenchError(f"{name} has not settled: {np.min(values):.6g} to {np.max(values):.6g} A")
    return mean


def currents(path) -> dict:
    """Settled currents in A, positive as each device conducts, by vector name."""
    table = read_wrdata(path, names=["time"] + vectors())
    times = table[:, 0]
    if times[0] > STOP - WINDOW + MAX_STEP or times[-1] < STOP - MAX_STEP:
        raise BenchError(f"{path} runs from {times[0]:.4g} s to {times[-1]:.4g} s, not over the window")
    # every source above delivers the current that its device draws, so ngspice reads it negative
    return {name: -settled(table[:, column], name) for column, name in enumerate(vectors(), start=1)}


def figures(found: dict) -> dict:
    """The tail current each way and its errors, and the boost, limit and mirror-load errors, in %.

    Errors are the drawn view against the schematic as written. tail_stress_pct leaves out what
    splitting the fingers alone moves, which the extracted core already carries.
    """
    tail = {view: found[f"i(vtail_{view})"] for view in VIEWS}
    for view, current in tail.items():
        if not ALIVE[0] < current < ALIVE[1]:
            raise BenchError(f"the {view} bias is not alive: tail {current * 1e6:.4g} uA")
    boost = {view: found[f"i(vboost_{view})"] for view in VIEWS}
    limit = {view: found[f"i(vlimit_{view})"] for view in VIEWS}
    if not all(value > 0 for value in list(boost.values()) + list(limit.values())):
        raise BenchError(f"boost mirror or limiter carries no current: {boost}, {limit}")
    mirror = {}
    for level, (name, current) in enumerate(zip(("rest", "heavy"), MIRROR)):
        ratio = {view: found[f"i(vout_{view}_{level})"] / current for view in VIEWS}
        if not all(0.5 < value < 2 for value in ratio.values()):
            raise BenchError(f"mirror load at {current * 1e6:g} uA reads the ratios {ratio}")
        mirror[f"mirror_error_{name}_pct"] = 100 * (ratio["drawn"] / ratio["schematic"] - 1)

    result = {f"tail_{view}_ua": tail[view] * 1e6 for view in VIEWS}
    result["tail_error_pct"] = 100 * (tail["drawn"] / tail["schematic"] - 1)
    result["tail_stress_pct"] = 100 * (tail["drawn"] / tail["fingers"] - 1)
    result["boost_error_pct"] = 100 * (boost["drawn"] / boost["schematic"] - 1)
    result["limit_schematic_ua"] = limit["schematic"] * 1e6
    result["limit_error_pct"] = 100 * (limit["drawn"] / limit["schematic"] - 1)
    result.update(mirror)
    result["mirror_error_pct"] = worst_signed(mirror)
    return result


def worst_signed(values: dict) -> float:
    """The value of largest magnitude, sign kept."""
    if not values:
        raise ValueError("no values to compare")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(values[max(values, key=lambda name: abs(values[name]))])


def bench(corner: Corner, simulate=run_ngspice) -> list:
    table = read_stress()
    check_drawing()
    deck = write_stress_deck(corner, table)
    check_log(simulate(deck), corner.temp, deck)
    return [f"{name} = {value:.6g}" for name, value in figures(currents(corner.folder / "stress.txt")).items()]


def main(environment=os.environ) -> int:
    return run_command(bench, environment)


if __name__ == "__main__":
    sys.exit(main())
