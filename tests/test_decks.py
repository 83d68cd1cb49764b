import re
from pathlib import Path

import pytest

from kisal import droop, spice
from kisal.netlist import GROUND, cards, is_short, nodes, read_netlist, subcircuit_of

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
REGULATOR = ROOT / "circuit" / "kisal_ldo.sp"
ONCHIP = ROOT / "circuit" / "kisal_ldo_ref.sp"
BLOCK_DECKS = {"divider_ratio": "xdiv"}      # decks of one leaf cell alone, and its instance in kisal_ldo
# the reference's decks hold kisal_ref alone and are checked in test_reference.py
DECKS = sorted(path for path in (ROOT / "benches").glob("*.sp")
               if path.stem not in BLOCK_DECKS and not path.stem.startswith("ref_"))
CELLS = ("kisal_core", "kisal_pass", "kisal_divider", "kisal_ref", "kisal_ldo", "kisal_ldo_ref")
TOP_NETS = {"vss": "0", "en": "vin"}    # kisal_ldo's ports as a deck names them, en tied high


# LEAF-CELL CONNECTIONS

def joined(statements):
    """A function giving each net the name of its group, where 0 V sources join nets."""
    parent = {}

    def find(net):
        net = "0" if net in GROUND else net
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for card in statements:
        if is_short(card):
            first, second = (find(net) for net in nodes(card))
            if first != second:
                parent[first] = second
    return find


def placements(statements, find) -> dict:
    return {card[0]: (subcircuit_of(card), [find(net) for net in nodes(card)])
            for card in statements if card[0].startswith("x") and subcircuit_of(card) in CELLS}


def drives_enable(statements) -> bool:
    """Whether a voltage source of the deck's own drives en."""
    return any(card[0].startswith("v") and "en" in nodes(card) for card in statements)


def top_level(deck: Path) -> tuple:
    """The regulator that a deck includes: kisal_ldo, or kisal_ldo_ref in the on-chip mode."""
    if re.search(r"(?m)^\.include \.\./circuit/kisal_ldo_ref\.sp$", deck.read_text()):
        return "kisal_ldo_ref", ONCHIP
    return "kisal_ldo", REGULATOR


def differences(deck: Path) -> list:
    """Where the deck's top level places the leaf cells otherwise than its regulator does.

    en is expected on vin unless a source of the deck drives it.
    """
    statements = read_netlist(deck, title=True).top
    find = joined(statements)
    name, path = top_level(deck)
    regulator = read_netlist(path).subcircuits[name]
    top_nets = dict(TOP_NETS, en="en") if drives_enable(statements) else TOP_NETS
    expected = placements(regulator.cards, lambda net: find(top_nets.get(net, net)))
    found = placements(statements, find)
    return [f"{instance}: {found.get(instance)} where {name} has {expected.get(instance)}"
            for instance in sorted(set(expected) | set(found)) if found.get(instance) != expected.get(instance)]


def test_regulator_holds_only_the_leaf_cells():
    regulator = read_netlist(REGULATOR).subcircuits["kisal_ldo"]
    assert {card[0]: subcircuit_of(card) for card in regulator.cards} == {
        "xcore": "kisal_core", "xpass": "kisal_pass", "xdiv": "kisal_divider"}
    assert regulator.ports == ["vin", "vss", "vref", "vout", "en"]


def test_onchip_regulator_holds_the_leaf_cells_and_the_reference():
    regulator = read_netlist(ONCHIP).subcircuits["kisal_ldo_ref"]
    assert {card[0]: subcircuit_of(card) for card in regulator.cards} == {
        "xref": "kisal_ref", "xcore": "kisal_core", "xpass": "kisal_pass", "xdiv": "kisal_divider"}
    assert regulator.ports == ["vin", "vss", "vout", "en", "trim4", "trim3", "trim2", "trim1", "trim0"]


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_deck_places_the_leaf_cells_as_the_regulator(deck):
    assert differences(deck) == []
    assert re.search(r"(?m)^\.include \.\./circuit/kisal_ldo(_ref)?\.sp$", deck.read_text())


@pytest.mark.parametrize("deck, instance", sorted(BLOCK_DECKS.items()))
def test_block_deck_places_its_cell_as_the_regulator(deck, instance):
    """A block's deck holds its own cell, placed as in kisal_ldo, and no other leaf cell."""
    missing = {line.split(":")[0] for line in differences(ROOT / "benches" / f"{deck}.sp")}
    assert missing == {"xcore", "xpass", "xdiv"} - {instance}


def test_block_deck_with_swapped_ports_is_found(tmp_path):
    text = (ROOT / "benches" / "divider_ratio.sp").read_text()
    assert "xdiv vout fb 0 kisal_divider" in text
    broken = tmp_path / "divider_ratio.sp"
    broken.write_text(text.replace("xdiv vout fb 0 kisal_divider", "xdiv fb vout 0 kisal_divider", 1))
    assert "xdiv" in {line.split(":")[0] for line in differences(broken)}


def test_deck_has_no_wrapper_or_gate_wire_of_its_own():
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        assert "xdut" not in text, deck.name
        assert not re.search(r"(?m)^c\w* gate ", text), deck.name


def test_droop_deck_places_the_leaf_cells_as_the_regulator(tmp_path):
    corner = droop.Corner("tt", 1.8, 27.0, tmp_path / "header.spice", CASES / "netlist_schematic.spice", tmp_path,
                          "xcore.xbias.sdeg")
    load = droop.write_load(tmp_path / "load.sp", droop.wake_points(2e-3))
    assert differences(droop.write_transient(corner, "seed", load, 27.51e-6)) == []


def test_swapped_inputs_are_found():
    assert differences(CASES / "deck_inputs_swapped.sp") == [
        "xcore: ('kisal_core', ['vin', '0', 'fb', 'vref', 'gate', 'vout', 'isense', 'vin']) "
        "where kisal_ldo has ('kisal_core', ['vin', '0', 'vref', 'fb', 'gate', 'vout', 'isense', 'vin'])"]


@pytest.mark.parametrize("deck, old, new, name", [
    ("loop", "vprobe gate drive dc 0 ac 0", "vprobe gate drive dc 10m ac 0", "xcore"),
    ("loop", "vprobe gate drive dc 0 ac 0", "vprobe gate drive pwl(0 0 1u 0)", "xcore"),
    ("regulation", "xdiv vout fb 0 kisal_divider", "xdiv vout fb vin kisal_divider", "xdiv"),
    ("regulation", "xdiv vout fb 0 kisal_divider\n", "", "xdiv"),
    ("psrr", "xrail", "xdut vin 0 vref vout vin kisal_ldo\nxrail", "xdut"),
    ("regulation", "isense vin kisal_core", "isense 0 kisal_core", "xcore"),
    ("regulation", "isense vin kisal_core", "isense en kisal_core", "xcore"),
    ("enable", "venable en 0 pwl", "venable enable 0 pwl", "xcore")])
def test_wrong_connection_is_found(tmp_path, deck, old, new, name):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    assert old in text
    broken = tmp_path / f"{deck}.sp"
    broken.write_text(text.replace(old, new, 1))
    assert [line.split(":")[0] for line in differences(broken)] == [name]


# SPICE READER

def test_cards_join_continuations_and_drop_comments_and_control():
    text = ("title\n* comment\nxcore vin 0 vref fb gate vout kisal_core $ the core\n"
            "rload vout 0 { 1.35 / iload }\n.ic v(gate)={vdd}\n+ v(vout) = 0\n.control\ntran 1n 1u\n.endc\n")
    assert cards(text, title=True) == [
        ["xcore", "vin", "0", "vref", "fb", "gate", "vout", "kisal_core"],
        ["rload", "vout", "0", "{1.35/iload}"],
        [".ic", "v(gate)={vdd}", "v(vout)=0"]]


@pytest.mark.parametrize("line, short", [
    ("vprobe gate drive dc 0 ac 0", True), ("vprobe gate drive 0", True), ("vprobe gate drive", True),
    ("vprobe gate drive ac 1", True), ("vprobe gate drive 0v", True), ("vprobe gate drive dc 1m", False),
    ("vsupply supply 0 {vdd}", False), ("vsupply supply 0 dc 0 pwl(0 0 10u 1.8)", False),
    ("iprobe 0 drive dc 0 ac 0", False), ("rprobe gate drive 0", False)])
def test_short_is_a_voltage_source_at_zero(line, short):
    assert is_short(cards(line)[0]) is short
