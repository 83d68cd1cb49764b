import math
import re
from pathlib import Path

import pytest

from kisal.netlist import nodes, read_netlist, subcircuit_of

ROOT = Path(__file__).parent.parent
REFERENCE = ROOT / "circuit" / "kisal_ref.sp"
DECKS = sorted((ROOT / "benches").glob("ref_*.sp"))
PORTS = ["vin", "vss", "en", "trim4", "trim3", "trim2", "trim1", "trim0", "vref"]
PLACEMENT = ["vin", "0", "en", "trim4", "trim3", "trim2", "trim1", "trim0", "vref"]
LEAF_CELLS = {"kisal_core", "kisal_pass", "kisal_divider", "kisal_ldo"}
PNP = "sky130_fd_pr__pnp_05v5_w3p40l3p40"


def parameters(card) -> dict:
    return dict(word.split("=", 1) for word in card if "=" in word)


# CIRCUIT

def reference():
    return read_netlist(REFERENCE).subcircuits["kisal_ref"]


def test_reference_ports():
    assert reference().ports == PORTS


def test_emitter_ratio_is_one_to_eight_from_separate_instances():
    emitters = {}
    for card in reference().cards:
        if subcircuit_of(card) == PNP:
            collector, base, emitter = nodes(card)
            assert (collector, base) == ("vss", "vss"), card[0]
            emitters[emitter] = emitters.get(emitter, 0) + 1
    assert sorted(emitters.values()) == [1, 1, 8]


def test_no_multiplier_and_no_xhigh_poly():
    for card in reference().cards:
        assert "m" not in parameters(card) and "mult" not in parameters(card), card[0]
        assert "res_xhigh_po" not in subcircuit_of(card), card[0]


def junctions(width: float, fingers: int) -> tuple:
    """Drain and source areas and perimeters for fingers of width / fingers, 0.29 um of diffusion."""
    finger = width / fingers
    if fingers == 1:
        drains = sources = 1
    elif fingers % 2 == 0:
        drains, sources = fingers // 2, fingers // 2 + 1
    else:
        drains = sources = (fingers + 1) // 2
    return (drains * finger * 0.29, sources * finger * 0.29,
            drains * 2 * (finger + 0.29), sources * 2 * (finger + 0.29))


def test_junctions_of_known_fingers():
    assert junctions(40, 4) == pytest.approx((5.8, 8.7, 41.16, 61.74))
    assert junctions(30, 3) == pytest.approx((5.8, 5.8, 41.16, 41.16))
    assert junctions(1, 1) == pytest.approx((0.29, 0.29, 2.58, 2.58))


def test_every_mos_has_junctions_from_its_width_and_fingers():
    transistors = [card for card in reference().cards if "fet_01v8" in subcircuit_of(card)]
    assert len(transistors) > 20
    for card in transistors:
        values = parameters(card)
        expected = junctions(float(values["w"]), int(values["nf"]))
        found = tuple(float(values[key]) for key in ("ad", "as", "pd", "ps"))
        assert found == pytest.approx(expected, abs=1e-3), card[0]


def test_wrong_junctions_are_found():
    assert junctions(32, 4) != pytest.approx((4.64, 4.64, 33.16, 33.16), abs=1e-3)


# DECKS

def bits(expression: str, code: int) -> float:
    """The value of a trim source's gain at one code."""
    text = expression.strip("{}").replace("code", str(code))
    assert re.fullmatch(r"[0-9+\-*/() floor]+", text), expression
    return eval(text, {"__builtins__": {}}, {"floor": math.floor})


def trim_sources(statements) -> dict:
    """Gain expression of the source on each trim bit, which must follow vin."""
    sources = {}
    for card in statements:
        if card[0].startswith("e") and nodes(card)[0].startswith("trim"):
            assert nodes(card)[1:] == ["0", "vin", "0"], card[0]
            sources[nodes(card)[0]] = card[5]
    return sources


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_deck_places_the_reference_alone(deck):
    text = deck.read_text()
    statements = read_netlist(deck, title=True).top
    placed = {card[0]: (subcircuit_of(card), nodes(card)) for card in statements if card[0].startswith("x")}
    assert placed == {"xref": ("kisal_ref", PLACEMENT)}
    assert not LEAF_CELLS & {cell for cell, _ in placed.values()}
    assert re.search(r"(?m)^\.include \.\./circuit/kisal_ref\.sp$", text)
    assert re.search(r"(?m)^set num_threads=1$", text)
    assert re.search(r"(?m)^\.param .*\bcode=16\b", text)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_trim_sources_decode_every_code(deck):
    sources = trim_sources(read_netlist(deck, title=True).top)
    assert sorted(sources) == ["trim0", "trim1", "trim2", "trim3", "trim4"]
    for code in range(32):
        levels = {net: bits(expression, code) for net, expression in sources.items()}
        assert set(levels.values()) <= {0, 1}
        assert sum(levels[f"trim{bit}"] << bit for bit in range(5)) == code


def test_swapped_trim_bits_are_found(tmp_path):
    text = (ROOT / "benches" / "ref_trim.sp").read_text()
    broken = tmp_path / "ref_trim.sp"
    broken.write_text(text.replace("etrim4 trim4", "etrim4 trimx", 1).replace("etrim3 trim3", "etrim3 trim4", 1)
                      .replace("etrim4 trimx", "etrim4 trim3", 1))
    sources = trim_sources(read_netlist(broken, title=True).top)
    assert sum(int(bits(sources[f"trim{bit}"], 16)) << bit for bit in range(5)) != 16


def test_misplaced_reference_is_found(tmp_path):
    text = (ROOT / "benches" / "ref_psrr.sp").read_text()
    old = "xref vin 0 en trim4 trim3 trim2 trim1 trim0 vref kisal_ref"
    assert old in text
    broken = tmp_path / "ref_psrr.sp"
    broken.write_text(text.replace(old, "xref vin 0 en trim0 trim1 trim2 trim3 trim4 vref kisal_ref", 1))
    with pytest.raises(AssertionError):
        test_deck_places_the_reference_alone(broken)
