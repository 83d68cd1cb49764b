import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .netlist import read_netlist

# TOP LEVEL
# the leaf cells, placed as kisal_ldo connects them
CELLS = {"xcore": "kisal_core", "xpass": "kisal_pass", "xdiv": "kisal_divider"}
BIAS_NET = "xcore.xbias.sdeg"   # by its schematic name

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|undefined parameter|unable to open|could not find|cannot open|"
                    r"too (few|many) parameters for subcircuit|singular matrix|no convergence", re.I)


class BenchError(Exception):
    pass


# CORNER

@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float                  # V
    temp: float                 # C
    header: Path
    netlist: Path
    folder: Path
    bias_node: str              # BIAS_NET as the netlist names it


def corner_from(environment) -> Corner:
    def text(name):
        value = environment.get(name, "").strip()
        if not value:
            raise BenchError(f"{name} is not set")
        return value

    def number(name):
        value = text(name)
        try:
            result = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(result):
            raise BenchError(f"{name} is not finite: {value!r}")
        return result

    def existing(name, folder=False):
        path = Path(text(name)).resolve()
        if not (path.is_dir() if folder else path.is_file()):
            raise BenchError(f"{name} names no {'folder' if folder else 'file'}: {path}")
        return path

    vdd = number("SIGNOFF_VDD")
    if not 1.0 < vdd < 2.5:
        raise BenchError(f"SIGNOFF_VDD of {vdd} V is no supply of this regulator")
    netlist = existing("SIGNOFF_NETLIST")
    return Corner(text("SIGNOFF_CORNER"), vdd, number("SIGNOFF_TEMP"), existing("SIGNOFF_HEADER"),
                  netlist, existing("SIGNOFF_DIR", folder=True), inner_net(netlist, BIAS_NET))


def inner_net(netlist: Path, net: str) -> str:
    """An inner net by the name that the netlist gives it.

    A schematic cell keeps its hierarchy (xcore.xbias.sdeg). An extracted one is flat
    (xcore.xbias_sdeg), and under a layout fault only the labelled flat names are left.
    """
    instance, *path = net.lower().split(".")
    cell = CELLS[instance]
    found = read_netlist(netlist)
    if cell not in found.subcircuits:
        raise BenchError(f"SIGNOFF_NETLIST {netlist} holds no subcircuit {cell}")
    if found.reaches(cell, path):
        return net
    flat = "_".join(path)
    if flat in found.subcircuits[cell].nets:
        return f"{instance}.{flat}"
    raise BenchError(f"SIGNOFF_NETLIST {netlist} holds neither {net} nor {instance}.{flat}")


def write_deck(corner: Corner, name: str, body: str) -> Path:
    """A deck in the run folder on the corner's models and the sign-off netlist.

    kisal_ldo.sp is never included, because it would bring the schematic core back over an
    extracted one. signoff does not rewrite these decks.
    """
    deck = corner.folder / f"{name}.sp"
    deck.write_text(f"""KISAL {name.replace('_', ' ')} at corner {corner.name}
.include "{corner.header}"
.include "{corner.netlist}"

{body.strip()}
.end
""")
    return deck


# NGSPICE

def run_ngspice(deck: Path) -> str:
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}, see {log}")
    return text


def check_log(text: str, temp: float, deck: Path):
    for line in text.splitlines():
        if ERRORS.search(line):
            raise BenchError(f"ngspice on {deck.name}: {line.strip()}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise BenchError(f"ngspice ran no analysis on {deck.name}")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise BenchError(f"{deck.name} ran at {sorted(temperatures)} C, not at the corner's {temp} C")


def run_command(bench, environment) -> int:
    """A command bench at the corner that signoff gives in the environment, its figures printed a line each."""
    try:
        lines = bench(corner_from(environment))
    except (BenchError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
