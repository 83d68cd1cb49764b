import re
from dataclasses import dataclass, field
from pathlib import Path

# nodes by element letter, subcircuit instances apart
NODE_COUNTS = {"b": 2, "c": 2, "d": 2, "e": 4, "f": 2, "g": 4, "h": 2, "i": 2, "l": 2, "m": 4, "q": 3,
               "r": 2, "v": 2}
GROUND = ("0", "gnd")
WAVEFORMS = re.compile(r"\b(pwl|pulse|sin|exp|sffm|am|trnoise|trrandom)\b")


@dataclass
class Subcircuit:
    name: str
    ports: list
    cards: list = field(default_factory=list)

    @property
    def instances(self) -> dict:
        return {card[0]: card for card in self.cards if card[0].startswith("x")}

    @property
    def nets(self) -> set:
        return set(self.ports).union(*(nodes(card) for card in self.cards))


@dataclass
class Netlist:
    top: list                   # element cards outside every subcircuit
    subcircuits: dict           # name: Subcircuit

    def reaches(self, cell: str, path) -> bool:
        """True when the net path (xbias, sdeg) exists below the cell in this hierarchy."""
        *instances, net = path
        for name in instances:
            card = self.subcircuits[cell].instances.get(name) if cell in self.subcircuits else None
            if card is None:
                return False
            cell = subcircuit_of(card)
        return cell in self.subcircuits and net in self.subcircuits[cell].nets


# CARDS

def cards(text: str, title: bool = False) -> list:
    """Statements of a SPICE file as lists of lower-case words.

    Continuations are joined, and comments and .control blocks are dropped. A deck's
    first line is its title and is skipped with title set.
    """
    lines = text.splitlines()[1:] if title else text.splitlines()
    statements, control = [], False
    for line in lines:
        line = re.split(r"\s(?:\$(?=\s|$)|;|//)", " " + line)[0].strip().lower()
        if control:
            control = not line.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        elif line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    # One word for each parameter, braces and all.
    statements = [re.sub(r"\{[^}]*\}", lambda match: re.sub(r"\s+", "", match[0]), statement)
                  for statement in statements]
    return [re.sub(r"\s*=\s*", "=", statement).split() for statement in statements]


def plain_words(card) -> list:
    words = []
    for word in card:
        if "=" in word or word == "params:":
            break
        words.append(word)
    return words


def subcircuit_of(card) -> str:
    return plain_words(card)[-1]


def nodes(card) -> list:
    if card[0].startswith("x"):
        return plain_words(card)[1:-1]
    return card[1:1 + NODE_COUNTS.get(card[0][0], 0)]


def is_short(card) -> bool:
    """A voltage source held at 0 V, such as a loop probe. Its AC value does not count."""
    if not card[0].startswith("v") or len(card) < 3:
        return False
    rest = " ".join(card[3:])
    if WAVEFORMS.search(rest):
        return False
    value = re.match(r"(?:dc\s+)?(\S+)", rest)
    if value is None or value[1] == "ac":
        return True
    try:
        return float(value[1].removesuffix("v")) == 0
    except ValueError:
        return False


# NETLIST

def read_netlist(path, title: bool = False) -> Netlist:
    top, subcircuits, inside = [], {}, None
    for card in cards(Path(path).read_text(), title):
        if card[0] == ".subckt":
            inside = Subcircuit(card[1], plain_words(card)[2:])
            subcircuits[inside.name] = inside
        elif card[0] == ".ends":
            inside = None
        elif not card[0].startswith("."):
            (inside.cards if inside else top).append(card)
    return Netlist(top, subcircuits)
