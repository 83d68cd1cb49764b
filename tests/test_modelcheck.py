from pathlib import Path

import pytest

from kisal import modelcheck

CASES = Path(__file__).parent / "cases"
RECORD = CASES / "model_record.txt"


def write_record(path, **changes):
    figures = {**modelcheck.read_figures(RECORD), **changes}
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items() if value is not None))
    return path


def test_record_reads_signoff_lines_and_plain_lines(tmp_path):
    figures = modelcheck.read_figures(RECORD)
    assert figures == {"amplifier_gm": 2e-4, "mirror_share": 0.5, "pass_gm": 0.019, "rail_capacitance": 2e-10,
                       "model_mv": 86.5, "model_step_mv": 86.5}
    assert modelcheck.read_figures(write_record(tmp_path / "plain.txt")) == figures


@pytest.mark.parametrize("factor", [1.04, 0.96])
def test_small_change_passes(tmp_path, capsys, factor):
    now = write_record(tmp_path / "now.txt", pass_gm=0.019 * factor)
    assert modelcheck.main([str(now), str(RECORD)]) == 0
    assert "model unchanged" in capsys.readouterr().out


@pytest.mark.parametrize("name, value", [("pass_gm", 0.019 * 1.06), ("pass_gm", 0.019 * 0.94),
                                         ("model_mv", 86.5 * 2), ("rail_capacitance", 1e-10)])
def test_change_past_five_percent_is_a_moved_model(tmp_path, capsys, name, value):
    now = write_record(tmp_path / "now.txt", **{name: value})
    assert modelcheck.main([str(now), str(RECORD)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("model moved") and name in output


def test_missing_figure_is_a_moved_model(tmp_path, capsys):
    now = write_record(tmp_path / "now.txt", mirror_share=None)
    assert modelcheck.main([str(now), str(RECORD)]) == 1
    assert "mirror_share is missing now" in capsys.readouterr().out


@pytest.mark.parametrize("text, reason", [
    ("model tt: the command of bench model exited with 1\n", "not a figure"),
    ("model_mv = 86.5\nmodel_mv = 86.5\n", "twice"), ("model_mv = 8x6\n", "not a number"),
    ("pass_gm = 0.019\n", "no model_mv"), ("model_mv = inf\n", "not finite")])
def test_garbled_record_fails(tmp_path, capsys, text, reason):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text)
    assert modelcheck.main([str(garbled), str(RECORD)]) == 2
    assert reason in capsys.readouterr().err
    assert modelcheck.main([str(tmp_path / "none.txt"), str(RECORD)]) == 2
