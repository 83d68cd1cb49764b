import shutil
from pathlib import Path

import numpy as np
import pytest

from kisal import datasheet
from kisal.datasheet import SheetError, curve, droop_run, mismatch_samples, read_figures, regulation_levels, view_of

CASES = Path(__file__).parent / "cases"


# RUN LOGS

def test_regulation_levels_from_a_run_log(tmp_path):
    shutil.copy(CASES / "datasheet_regulation.log", tmp_path / "run.log")
    loads, levels = regulation_levels(tmp_path)
    np.testing.assert_allclose(loads, [50e-6, 500e-6, 1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    np.testing.assert_allclose(levels, [1.352932, 1.351452, 1.350745, 1.349872, 1.349253, 1.348751, 1.348318])


def test_garbled_level_fails(tmp_path):
    shutil.copy(CASES / "datasheet_regulation_garbled.log", tmp_path / "run.log")
    with pytest.raises(SheetError, match="v2m is garbled"):
        regulation_levels(tmp_path)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(SheetError, match="run.log does not exist"):
        regulation_levels(tmp_path)


def test_figure_printed_twice_or_not_at_all_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("pm_deg = 57.2\npm_deg = 12.0\n")
    with pytest.raises(SheetError, match="2 times"):
        read_figures(log, ["pm_deg"])
    with pytest.raises(SheetError, match="prints no ugf_hz"):
        read_figures(log, ["ugf_hz"])


def test_figure_name_is_matched_whole(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("psrr_db = 46.867\npsrr_100k_db = 18.5\n")
    assert read_figures(log, ["psrr_db"]) == {"psrr_db": 46.867}


# MISMATCH

def test_mismatch_values_of_every_sample():
    errors, in_band = mismatch_samples(CASES / "datasheet_mismatch", samples=3)
    np.testing.assert_allclose(errors, [-0.2712592593, -0.1159259259, 0.17918518519])
    np.testing.assert_array_equal(in_band, [1, 1, 1])


def test_missing_mismatch_sample_fails(tmp_path):
    shutil.copytree(CASES / "datasheet_mismatch", tmp_path, dirs_exist_ok=True)
    shutil.rmtree(tmp_path / "slow_sample_2")
    with pytest.raises(SheetError, match="slow_sample_2"):
        mismatch_samples(tmp_path, samples=3)


# CURVES

def test_curve_must_agree_with_its_printed_figure(tmp_path):
    path = tmp_path / "psrr.txt"
    path.write_text(" frequency rejection\n 1e3 57.0\n 1e4 46.9\n 1e5 27.0\n")
    frequency, rejection = curve(path, ("frequency", "rejection"), 46.9, 1e4, tolerance=0.01)
    assert list(frequency) == [1e3, 1e4, 1e5]
    with pytest.raises(SheetError, match="printed 43.2"):
        curve(path, ("frequency", "rejection"), 43.2, 1e4, tolerance=0.01)


def test_curve_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency density\n 10 1.5e-6\n 100 4.7e-7 x\n 1000 2.2e-7\n")
    with pytest.raises(ValueError, match="line 3"):
        curve(path, ("frequency", "density"))


# DROOP

def test_droop_waveforms_from_the_pattern_start():
    run = droop_run(CASES / "datasheet_droop", with_model=False)
    assert run.pattern == "seed"
    assert run.searched_load[0][0] == 0.0
    assert run.searched[0][0] == pytest.approx(-0.9995e-6)
    assert run.searched_mv == pytest.approx(90.9246)
    assert run.model is None


def test_droop_without_the_model_file_fails():
    with pytest.raises(SheetError, match="model_searched.txt does not exist.*--without-model"):
        droop_run(CASES / "datasheet_droop")


def test_droop_model_is_read_when_present(tmp_path):
    shutil.copytree(CASES / "datasheet_droop", tmp_path, dirs_exist_ok=True)
    (tmp_path / "model_searched.txt").write_text("time vout\n0 1.35\n1e-6 1.35\n2e-6 1.27\n")
    run = droop_run(tmp_path)
    np.testing.assert_allclose(run.model[1], [1.35, 1.35, 1.27])


# VIEW AND RUN FOLDERS

def test_view_from_the_cells_banner(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench psrr\n* kisal_core, extracted by Magic\n"
                                          "* kisal_pass\n* kisal_divider\n")
    assert view_of(tmp_path) == "extracted core with schematic pass device and divider"
    (tmp_path / "cells.spice").write_text("* kisal_core\n* kisal_pass\n")
    with pytest.raises(SheetError, match="no kisal_divider"):
        view_of(tmp_path)


def test_missing_signoff_run_fails_before_any_plot(tmp_path):
    with pytest.raises(SheetError, match="holds no sign-off run"):
        datasheet.main(["--signoff", str(tmp_path / "signoff"), "--noise", str(tmp_path / "noise"),
                        "--out", str(tmp_path / "plots")])
    assert not (tmp_path / "plots").exists()
