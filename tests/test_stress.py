import hashlib
import json
import os
import subprocess
from pathlib import Path

import pytest

from kisal import stress
from kisal.netlist import cards
from kisal.spice import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LAYOUT_PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
XMK = ("xmk pbias nbias sdeg vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74")


# STRESS TABLE

def test_table_reads_every_finger_in_order():
    table = stress.read_stress(CASES / "stress_table.json")
    assert sorted(table) == ["xbias.xmk", "xota.xmlo"]
    assert [(finger.sa, finger.sb) for finger in table["xbias.xmk"]] == [
        (0.48, 7.92), (2.96, 5.44), (5.44, 2.96), (7.92, 0.48)]
    assert table["xota.xmlo"] == [stress.Finger(sa=12.88, sb=15.36, w=10.0, l=2.0)]


def test_missing_table_fails(tmp_path):
    with pytest.raises(BenchError, match="does not exist"):
        stress.read_stress(tmp_path / "kisal_core.stress.json")


@pytest.mark.parametrize("case, message", [
    ("stress_truncated.json", "is not JSON"), ("stress_negative.json", "finger 0 of xota.xmlo holds"),
    ("stress_no_sa.json", "is not sa, sb, w and l")])
def test_garbled_table_fails(case, message):
    with pytest.raises(BenchError, match=message):
        stress.read_stress(CASES / case)


@pytest.mark.parametrize("change, message", [
    ({"cell": "kisal_divider"}, "not the kisal_core table"), ({"unit": "nm"}, "not the kisal_core table"),
    ({"devices": {}}, "lists no devices"), ({"devices": {"xbias.xmk": []}}, "has no fingers"),
    ({"devices": {"xbias.xmk": [{"sa": True, "sb": 1, "w": 10, "l": 2}]}}, "holds"),
    ({"devices": {"xbias.xmk": [{"sa": "0.48", "sb": 1, "w": 10, "l": 2}]}}, "holds")])
def test_table_of_the_wrong_kind_fails(tmp_path, change, message):
    table = json.loads((CASES / "stress_table.json").read_text())
    table.update(change)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    with pytest.raises(BenchError, match=message):
        stress.read_stress(path)


def test_table_of_another_drawing_fails(tmp_path):
    gds = tmp_path / "kisal_core.gds"
    gds.write_bytes(b"drawn")
    table = json.loads((CASES / "stress_table.json").read_text())
    table.update(gds=str(gds), gds_sha256=hashlib.sha256(b"drawn").hexdigest())
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    stress.check_drawing(path)
    gds.write_bytes(b"drawn again")
    with pytest.raises(BenchError, match="not written with the GDS"):
        stress.check_drawing(path)
    gds.unlink()
    with pytest.raises(BenchError, match="does not exist"):
        stress.check_drawing(path)


# CARDS

def test_split_gives_each_finger_its_own_ends():
    fingers = stress.read_stress(CASES / "stress_table.json")["xbias.xmk"]
    drawn = stress.split(cards(XMK)[0], fingers, "drawn")
    assert [card[:6] for card in drawn] == [[f"xmk_{i}", "pbias", "nbias", "sdeg", "vss", "sky130_fd_pr__nfet_01v8"]
                                            for i in range(1, 5)]
    parameters = [dict(word.split("=") for word in card[6:]) for card in drawn]
    assert [(float(p["sa"]), float(p["sb"])) for p in parameters] == [(0.48, 7.92), (2.96, 5.44), (5.44, 2.96),
                                                                      (7.92, 0.48)]
    assert all((p["w"], p["l"], p["nf"], p["ad"]) == ("10", "2", "1", "1.45") for p in parameters)


def test_split_without_stress_and_as_written():
    fingers = stress.read_stress(CASES / "stress_table.json")["xbias.xmk"]
    plain = stress.split(cards(XMK)[0], fingers, "fingers")
    assert len(plain) == 4 and not any(word.startswith(("sa=", "sb=")) for card in plain for word in card)
    assert stress.split(cards(XMK)[0], fingers, "schematic") == cards(XMK)


@pytest.mark.parametrize("card, message", [
    (XMK.replace("nf=4", "nf=2"), "nf=2 in the schematic and 4 fingers drawn"),
    (XMK.replace("w=40", "w=80"), "20/2 a finger in the schematic and 10/2 drawn"),
    (XMK.replace("l=2", "l=1"), "10/1 a finger in the schematic and 10/2 drawn"),
    (XMK.replace("w=40 ", ""), "no plain w, l and nf")])
def test_split_refuses_a_drawing_that_differs(card, message):
    fingers = stress.read_stress(CASES / "stress_table.json")["xbias.xmk"]
    with pytest.raises(BenchError, match=message):
        stress.split(cards(card)[0], fingers, "drawn")


def test_bias_needs_every_device_drawn():
    table = stress.read_stress(CASES / "stress_table.json")
    with pytest.raises(BenchError, match="no fingers of xbias.xmref"):
        stress.bias_subcircuit(table, "drawn")


# FIGURES

def test_currents_read_positive_and_figures_known():
    found = stress.currents(CASES / "stress_currents.txt")
    assert found["i(vtail_drawn)"] == pytest.approx(12e-6)
    result = stress.figures(found)
    assert result["tail_drawn_ua"] == pytest.approx(12.0)
    assert result["tail_schematic_ua"] == pytest.approx(10.0)
    assert result["tail_error_pct"] == pytest.approx(20.0)
    assert result["tail_stress_pct"] == pytest.approx(100 / 11)
    assert result["boost_error_pct"] == pytest.approx(2.0)
    assert result["limit_schematic_ua"] == pytest.approx(7.0)
    assert result["limit_error_pct"] == pytest.approx(10.0)
    assert result["mirror_error_rest_pct"] == pytest.approx(-1.0)
    assert result["mirror_error_heavy_pct"] == pytest.approx(0.5)
    assert result["mirror_error_pct"] == pytest.approx(-1.0)


def test_worst_keeps_its_sign_in_both_orders():
    assert stress.worst_signed({"rest": -1.0, "heavy": 0.5}) == -1.0
    assert stress.worst_signed({"rest": 0.5, "heavy": -1.0}) == -1.0
    assert stress.worst_signed({"rest": 1.0, "heavy": -0.5}) == 1.0
    assert stress.worst_signed({"rest": -0.5, "heavy": 1.0}) == 1.0
    with pytest.raises(ValueError):
        stress.worst_signed({})
    with pytest.raises(ValueError):
        stress.worst_signed({"rest": float("nan"), "heavy": 1.0})


def test_drifting_current_fails(tmp_path):
    lines = (CASES / "stress_currents.txt").read_text().splitlines()
    fields = lines[-1].split()
    fields[1] = "-1.3000000000e-05"
    (tmp_path / "stress.txt").write_text("\n".join(lines[:-1] + [" ".join(fields)]) + "\n")
    with pytest.raises(BenchError, match=r"i\(vtail_drawn\) has not settled"):
        stress.currents(tmp_path / "stress.txt")


def test_short_or_garbled_run_fails(tmp_path):
    lines = (CASES / "stress_currents.txt").read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(BenchError, match="not over the window"):
        stress.currents(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("\n".join(lines[:-1] + [lines[-1].replace("-1.2", "-x.2")]) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        stress.currents(tmp_path / "garbled.txt")


def test_dead_bias_fails():
    found = stress.currents(CASES / "stress_currents.txt")
    found["i(vtail_fingers)"] = 1e-9
    with pytest.raises(BenchError, match="fingers bias is not alive"):
        stress.figures(found)


# DRAWING

def test_layout_measures_each_finger_from_its_island(tmp_path):
    """Two islands drawn by the layout's own functions, with known diffusion ends."""
    script = f"""
import json, sys
sys.path.insert(0, {str(ROOT / 'layout')!r})
import draw
draw.new_cell("known")
islands = draw.place([
    draw.fingers((20, 2, 2), ["a", "b", "a"], ["g", "g"], "xone"),
    draw.Fingers(10, ["a", "c", "a", "c"], ["g", "h", "g"], [1, 0.5, 1], ["xtwo", "xthree", "xtwo"]),
], 20, gap=2.0)
draw.row(0, islands, ["g", "h"], ["a", "b", "c"], False, (0, 40), "vss")
draw.write({str(tmp_path / 'known.gds')!r})
print(json.dumps(draw.stress({str(tmp_path / 'known.gds')!r})))
"""
    done = subprocess.run([LAYOUT_PYTHON, "-c", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    table = json.loads(done.stdout)
    ends = {name: [(finger["sa"], finger["sb"], finger["w"], finger["l"]) for finger in fingers]
            for name, fingers in table["devices"].items()}
    assert ends == {"xone": [(0.48, 2.96, 10.0, 2.0), (2.96, 0.48, 10.0, 2.0)],
                    "xtwo": [(0.48, 2.94, 10.0, 1.0), (2.94, 0.48, 10.0, 1.0)],
                    "xthree": [(1.96, 1.96, 10.0, 0.5)]}
    assert table["gds_sha256"] == hashlib.sha256((tmp_path / "known.gds").read_bytes()).hexdigest()
