import shutil
from pathlib import Path

import numpy as np
import pytest

from kisal import datasheet
from kisal.datasheet import (SheetError, curve, droop_run, gather_steps, mismatch_samples, read_figures,
                             regulation_levels, step_run, view_of)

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


# LOAD AND SUPPLY STEPS

CELLS = "* The cells of bench loadstep\n* kisal_core, extracted by Magic\n* kisal_pass\n* kisal_divider\n"


def write_step(folder, bench, lowest=None):
    """A step run folder: 1.35 V, a 300 mV dip after the load's rising edge at 40 us or a 30 mV dip after the
    supply's falling edge at 60 us, and the figures that its deck and post step print."""
    folder.mkdir(parents=True)
    times = np.linspace(30e-6, 80e-6, 5001)
    vout = np.full_like(times, 1.35)
    if bench == "load":
        drive = np.interp(times, [40e-6, 40.02e-6, 60e-6, 60.02e-6], [50e-6, 5e-3, 5e-3, 50e-6])
        vout[np.argmin(np.abs(times - 41e-6))] = 1.05
        vout[np.argmin(np.abs(times - 61e-6))] = 1.60
        header = "time v(vout) i(vsense) v(gate)"
    else:
        drive = np.interp(times, [40e-6, 41e-6, 60e-6, 61e-6], [1.62, 1.98, 1.98, 1.62])
        vout[np.argmin(np.abs(times - 61e-6))] = 1.32
        vout[np.argmin(np.abs(times - 41e-6))] = 1.38
        header = "time v(vout) v(supply) v(gate)"
    np.savetxt(folder / f"{bench}step.txt", np.column_stack([times, vout, drive, np.ones_like(times)]),
               header=header, comments=" ")
    lowest = min(vout) if lowest is None else lowest
    (folder / "run.log").write_text(f"vlowest = {lowest:.6e}\nvhighest = {max(vout):.6e}\n"
                                    f"dip_mv = {(1.35 - lowest) * 1e3:.6e}\nlift_mv = {(max(vout) - 1.35) * 1e3:.6e}\n")
    (folder / "post.log").write_text("rise_settle_us = 1.2500\nfall_settle_us = 0.7500\n")
    (folder / "cells.spice").write_text(CELLS)
    return folder


@pytest.mark.parametrize("bench, dip, lift", [("load", 300.0, 250.0), ("supply", 30.0, 30.0)])
def test_step_from_its_waveform_and_figures(tmp_path, bench, dip, lift):
    step = step_run(write_step(tmp_path / "tt", bench), bench)
    assert step.edges == (pytest.approx(40e-6), pytest.approx(60e-6))
    assert step.figures["dip_mv"] == pytest.approx(dip) and step.figures["lift_mv"] == pytest.approx(lift)
    assert step.figures["rise_settle_us"] == 1.25 and step.figures["fall_settle_us"] == 0.75


def test_step_waveform_that_disagrees_with_its_run_fails(tmp_path):
    with pytest.raises(SheetError, match="printed vlowest"):
        step_run(write_step(tmp_path / "tt", "load", lowest=1.25), "load")


def test_step_without_its_settling_times_fails(tmp_path):
    folder = write_step(tmp_path / "tt", "supply")
    (folder / "post.log").unlink()
    with pytest.raises(SheetError, match="post.log does not exist"):
        step_run(folder, "supply")


def test_step_with_a_garbled_waveform_fails(tmp_path):
    folder = write_step(tmp_path / "tt", "load")
    text = (folder / "loadstep.txt").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (folder / "loadstep.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="line 101"):
        step_run(folder, "load")


def write_step_runs(root):
    """Load step runs at tt, slow and fast, and supply step runs there at both loads."""
    for corner in ("tt", "slow", "fast"):
        write_step(root / "loadstep" / "spec" / "loadstep" / corner, "load")
        for load in ("50u", "5m"):
            write_step(root / "supplystep" / "spec" / "supplystep" / f"{corner}_iload_{load}", "supply")


def test_step_plots_from_every_corner(tmp_path):
    write_step_runs(tmp_path)
    steps = gather_steps(tmp_path)
    assert sorted(steps.supply) == sorted((corner, load) for corner in ("tt", "slow", "fast") for load in ("50u", "5m"))
    assert steps.load_view == "extracted core with schematic pass device and divider"
    datasheet.main(["--steps-only", "--steps", str(tmp_path), "--out", str(tmp_path / "plots")])
    assert {path.name for path in (tmp_path / "plots").iterdir()} == {"load_step.png", "supply_step.png"}


def test_missing_supply_corner_fails_before_any_plot(tmp_path):
    for corner in ("tt", "slow", "fast"):
        write_step(tmp_path / "loadstep" / "spec" / "loadstep" / corner, "load")
        write_step(tmp_path / "supplystep" / "spec" / "supplystep" / f"{corner}_iload_50u", "supply")
    with pytest.raises(SheetError, match="tt_iload_5m does not exist"):
        datasheet.main(["--steps-only", "--steps", str(tmp_path), "--out", str(tmp_path / "plots")])
    assert not (tmp_path / "plots").exists()


def test_missing_step_runs_fail(tmp_path):
    with pytest.raises(SheetError, match="holds no load step runs"):
        gather_steps(tmp_path)


# VIEW AND RUN FOLDERS

def test_view_from_the_cells_banner(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench psrr\n* kisal_core, extracted by Magic\n"
                                          "* kisal_pass\n* kisal_divider\n")
    assert view_of(tmp_path) == "extracted core with schematic pass device and divider"
    (tmp_path / "cells.spice").write_text("* kisal_core, extracted by Magic\n* kisal_pass\n"
                                          "* kisal_divider, extracted by Magic\n")
    assert view_of(tmp_path) == "extracted core and divider with schematic pass device"
    (tmp_path / "cells.spice").write_text("* kisal_core\n* kisal_pass\n")
    with pytest.raises(SheetError, match="no kisal_divider"):
        view_of(tmp_path)


def test_missing_signoff_run_fails_before_any_plot(tmp_path):
    with pytest.raises(SheetError, match="holds no sign-off run"):
        datasheet.main(["--signoff", str(tmp_path / "signoff"), "--noise", str(tmp_path / "noise"),
                        "--out", str(tmp_path / "plots")])
    assert not (tmp_path / "plots").exists()


def test_step_plots_with_the_design_before_and_without_its_runs(tmp_path):
    for root in ("after", "before"):
        write_step_runs(tmp_path / root)
    datasheet.main(["--steps-only", "--steps", str(tmp_path / "after"), "--before", str(tmp_path / "before"),
                    "--out", str(tmp_path / "plots")])
    assert {path.name for path in (tmp_path / "plots").iterdir()} == {"load_step.png", "supply_step.png"}
    with pytest.raises(SheetError, match="no load step runs"):
        datasheet.main(["--steps-only", "--steps", str(tmp_path / "after"), "--before", str(tmp_path / "none"),
                        "--out", str(tmp_path / "plots")])


# ON-CHIP MODE

def write_trim_samples(root, samples, codes=None):
    for number in range(1, samples + 1):
        folder = root / "spec" / "trim" / f"fs_198_hot_low_sample_{number}"
        folder.mkdir(parents=True)
        code = 14 if codes is None else codes[number - 1]
        (folder / "command.log").write_text(f"code = {code}\ntrimmed_pct = -0.05\nerror_pct = {1.0 + number / 100:.4f}\n"
                                            f"in_band = 1\n")
        (folder / "cells.spice").write_text(CELLS)


def test_trim_samples_read_every_code(tmp_path):
    from kisal.datasheet import trim_samples
    write_trim_samples(tmp_path, 4, codes=[13, 14, 15, 14])
    found = trim_samples(tmp_path, samples=4)
    np.testing.assert_array_equal(found.codes, [13, 14, 15, 14])
    assert found.errors[-1] == pytest.approx(1.04) and np.all(found.in_band == 1)


def test_missing_trim_sample_fails(tmp_path):
    from kisal.datasheet import trim_samples
    write_trim_samples(tmp_path, 3)
    with pytest.raises(SheetError, match="exactly 4 trimmed samples"):
        trim_samples(tmp_path, samples=4)


def write_reference_run(root, corner, rows, printed=11):
    folder = root / "spec" / "ref_temperature" / f"{corner}_code_14.0"
    folder.mkdir(parents=True)
    (folder / "ref_temperature.txt").write_text("".join(f"{t:g} {v:.6f}\n" for t, v in rows))
    (folder / "run.log").write_text(f"temperatures = {printed}\n")
    (folder / "cells.spice").write_text(CELLS)


def test_reference_runs_at_three_corners(tmp_path):
    from kisal.datasheet import reference_runs
    temperatures = np.linspace(-40, 85, 11)
    for corner in ("tt", "slow", "fast"):
        write_reference_run(tmp_path, corner, [(t, 0.9 - 1e-6 * (t - 22.5) ** 2) for t in temperatures])
    runs, view = reference_runs(tmp_path)
    found_temperatures, vref, code = runs["slow"]
    np.testing.assert_allclose(found_temperatures, temperatures)
    assert vref.max() == pytest.approx(0.9, abs=1e-4) and code == "14"


def test_reference_run_short_of_its_temperatures_fails(tmp_path):
    from kisal.datasheet import reference_runs
    for corner in ("tt", "slow", "fast"):
        write_reference_run(tmp_path, corner, [(-40, 0.897), (85, 0.897)])
    with pytest.raises(SheetError, match="holds 2 temperatures"):
        reference_runs(tmp_path)


def test_view_names_the_reference(tmp_path):
    from kisal.datasheet import view_of
    (tmp_path / "cells.spice").write_text("* kisal_ref\n")
    assert view_of(tmp_path) == "schematic reference"
    (tmp_path / "cells.spice").write_text(CELLS + "* kisal_ref\n")
    assert view_of(tmp_path) == "extracted core with schematic pass device and divider, schematic reference"


def write_noise_run(folder, scale=1.0, integrated=17.0):
    """A noise run whose density falls as 1/sqrt(f) from 10 Hz, 100 nV/sqrt(Hz) at 1 kHz times scale."""
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 7, 121)
    density = scale * 1e-7 * np.sqrt(1e3 / frequency)
    (folder / "noise.txt").write_text(" frequency density\n" + "".join(f"{f:.10e} {d:.10e}\n"
                                                                      for f, d in zip(frequency, density)))
    (folder / "run.log").write_text(f"density_1k_nv = {100 * scale:g}\ndensity_100k_nv = {10 * scale:g}\n"
                                    f"integrated_uv = {integrated:g}\n")
    (folder / "post.log").write_text("divider_uv = 3.6\n")
    (folder / "cells.spice").write_text(CELLS)


def test_onchip_noise_runs_at_one_code(tmp_path):
    from kisal.datasheet import onchip_noise_runs
    for number, corner in enumerate(("tt", "slow", "fast")):
        write_noise_run(tmp_path / "spec" / "onchip_noise" / f"{corner}_code_14.0", scale=number + 1,
                        integrated=17.0 + number)
    runs, view, code = onchip_noise_runs(tmp_path)
    assert code == "14" and view == "extracted core with schematic pass device and divider"
    frequency, density, figures = runs["slow"]
    assert density[np.argmin(np.abs(frequency - 1e3))] == pytest.approx(200e-9, rel=1e-6)
    assert figures["integrated_uv"] == 18.0 and runs["fast"][2]["integrated_uv"] == 19.0


def test_onchip_noise_at_two_codes_or_a_missing_corner_fails(tmp_path):
    from kisal.datasheet import onchip_noise_runs
    spec = tmp_path / "spec" / "onchip_noise"
    for corner, code in (("tt", 14), ("slow", 14), ("fast", 15)):
        write_noise_run(spec / f"{corner}_code_{code}.0")
    with pytest.raises(SheetError, match="different codes"):
        onchip_noise_runs(tmp_path)
    shutil.rmtree(spec / "fast_code_15.0")
    with pytest.raises(SheetError, match="0 runs at fast"):
        onchip_noise_runs(tmp_path)


def test_onchip_noise_curve_that_disagrees_with_its_figure_fails(tmp_path):
    from kisal.datasheet import onchip_noise_runs
    for corner in ("tt", "slow", "fast"):
        write_noise_run(tmp_path / "spec" / "onchip_noise" / f"{corner}_code_14.0")
    log = tmp_path / "spec" / "onchip_noise" / "tt_code_14.0" / "run.log"
    log.write_text(log.read_text().replace("density_1k_nv = 100", "density_1k_nv = 200"))
    with pytest.raises(SheetError, match="where its run printed"):
        onchip_noise_runs(tmp_path)
