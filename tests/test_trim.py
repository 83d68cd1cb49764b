import re
from pathlib import Path

import numpy as np
import pytest

from kisal import trim
from kisal.spice import BenchError

CASES = Path(__file__).parent / "cases"


# CODE CHOICE

def test_code_nearest_the_set_point_is_chosen():
    # errors fall by 0.25% a code and cross zero between codes 12 and 13, nearer 13
    codes = list(range(32))
    errors = [0.031 - 0.0025 * code for code in codes]
    assert trim.choose(codes, errors) == (12, pytest.approx(0.001))
    errors[13] = -0.0004
    assert trim.choose(codes, errors) == (13, pytest.approx(-0.0004))


def test_choice_does_not_depend_on_the_direction_of_the_trim():
    codes = list(range(32))
    rising = [-0.04 + 0.0025 * code for code in codes]
    code, error = trim.choose(codes, rising)
    assert code == 16 and error == pytest.approx(0.0)
    assert trim.choose(codes[::-1], rising[::-1]) == (code, pytest.approx(error))


def test_error_that_keeps_its_sign_fails_clearly():
    with pytest.raises(ValueError, match="does not change sign across the codes"):
        trim.choose(range(32), [0.05 + 0.001 * code for code in range(32)])
    with pytest.raises(ValueError, match="does not change sign"):
        trim.choose(range(32), [-0.05 - 0.001 * code for code in range(32)])


@pytest.mark.parametrize("codes, errors", [([0, 1], [0.01]), ([0, 0], [0.01, -0.01]), ([0, 1], [np.nan, -0.01]),
                                           ([3], [0.0])])
def test_garbled_choice_input_fails(codes, errors):
    with pytest.raises(ValueError):
        trim.choose(codes, errors)


# TRIM BITS

def bit_levels(text, time):
    """Each trim bit's level at a time, from the deck's sources."""
    levels = {}
    for line in text.splitlines():
        bit = int(re.match(r"vtrim(\d) ", line).group(1))
        if "pwl(" in line:
            values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
            levels[bit] = float(np.interp(time, values[0::2], values[1::2]))
        else:
            levels[bit] = float(line.split()[-1])
    return levels


def code_at(text, time):
    return sum(1 << bit for bit, level in bit_levels(text, time).items() if level > 0.9)


def test_stepped_sources_give_each_code_in_its_dwell():
    text = trim.bit_sources(1.8, list(range(32)))
    for code in (0, 1, 12, 16, 31):
        assert code_at(text, trim.FIRST + code * trim.DWELL + trim.DWELL / 2) == code


def test_a_single_code_is_held_from_the_start():
    text = trim.bit_sources(1.62, [12])
    assert code_at(text, 0.0) == 12
    assert bit_levels(text, 0.0) == {4: 0.0, 3: 1.62, 2: 1.62, 1: 0.0, 0: 0.0}


# TYPICAL HEADER

def test_typical_header_keeps_the_sample_and_swaps_the_corner():
    found = trim.typical_header((CASES / "header_fs_sample.spice").read_text())
    assert "parameters_fet_tt.spice" in found and "parameters_fet_fs" not in found
    assert "parameters_res_nom.spice" in found and "parameters_cap_nom.spice" in found
    assert "corners/tt.spice" in found and "corners/tt/specialized_cells.spice" in found
    assert "rescap/res_typical__cap_typical.spice" in found and "rescap/res_typical__cap_typical__lin.spice" in found
    assert re.search(r"(?m)^\.temp 27$", found) and re.search(r"(?m)^\.param vdd=1\.8$", found)
    assert ".option seed=3 reltol=1e-4" in found and ".param MC_MM_SWITCH=1" in found


def test_header_without_its_temperature_fails():
    text = (CASES / "header_fs_sample.spice").read_text().replace(".temp 85\n", "")
    with pytest.raises(BenchError, match="temp"):
        trim.typical_header(text)


def test_header_naming_a_missing_file_fails():
    text = (CASES / "header_fs_sample.spice").read_text().replace("models_bjt.spice", "models_nokit.spice")
    with pytest.raises(BenchError, match="does not exist"):
        trim.typical_header(text)


# RUN OUTPUT

def write_run(path, vout, bias_volts=0.0556, node="xcore.xbias_sdeg"):
    times = np.arange(0, trim.FIRST + trim.CODES * trim.DWELL + 1e-9, 50e-9)
    with open(path, "w") as file:
        file.write(f"time v(vout) v({node})\n")
        np.savetxt(file, np.column_stack([times, vout(times), np.full_like(times, bias_volts)]))
    return path


def test_window_means_read_each_code(tmp_path):
    path = write_run(tmp_path / "trim_sweep.txt",
                     lambda t: 1.30 + 0.004 * np.clip(np.ceil((t - trim.FIRST - trim.EDGE) / trim.DWELL) - 1, 0, 31))
    means, bias = trim.window_means(path, "xcore.xbias_sdeg", trim.sweep_windows())
    np.testing.assert_allclose(means, 1.30 + 0.004 * np.arange(32), atol=1e-9)
    assert bias == pytest.approx(0.0556 / 19.65e3)


def test_dead_bias_fails(tmp_path):
    path = write_run(tmp_path / "trim_sweep.txt", lambda t: np.full_like(t, 1.35), bias_volts=0.0)
    with pytest.raises(BenchError, match="bias not alive"):
        trim.window_means(path, "xcore.xbias_sdeg", trim.sweep_windows())


def test_garbled_run_output_fails(tmp_path):
    path = write_run(tmp_path / "trim_sweep.txt", lambda t: np.full_like(t, 1.35))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="not numeric"):
        trim.window_means(path, "xcore.xbias_sdeg", trim.sweep_windows())


def test_run_output_of_another_node_fails(tmp_path):
    path = write_run(tmp_path / "trim_sweep.txt", lambda t: np.full_like(t, 1.35), node="xcore.xbias.sdeg")
    with pytest.raises(ValueError, match="header"):
        trim.window_means(path, "xcore.xbias_sdeg", trim.sweep_windows())
