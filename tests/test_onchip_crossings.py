import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from kisal import onchip_crossings

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

ONCHIP = {
    "kind": "models",
    "name": "kisal_onchip",
    "library": {"cells": ["kisal_core", "kisal_ref"], "schematic": "circuit/{cell}.sp"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}],
    "bench": [{"name": "onchip_startup", "deck": "benches/onchip_startup.sp"},
              {"name": "onchip_loop", "deck": "benches/onchip_loop.sp"}],
    "spec": [{"name": "start_peak_onchip", "figure": "onchip_startup.peak_v", "max": 1.3905, "corners": ["tt"],
              "reason": "locked corners", "at": {"ramp": ["100n", "10u"], "code": [14]}},
             {"name": "phase_margin_onchip", "figure": "onchip_loop.pm_deg", "min": 45}],
}
CROSSINGS = {"corner": [{"name": "ff_198_cold_low", "process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"},
                        {"name": "ss_162_hot_high", "process": "ss", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"}]}


def run(*paths):
    return subprocess.run([sys.executable, "-m", "kisal.onchip_crossings", *map(str, paths)], cwd=ROOT,
                          capture_output=True, text=True)


def test_rows_run_at_every_crossing_and_nothing_else():
    config = onchip_crossings.crossing_config(ONCHIP, CROSSINGS, ["start_peak_onchip"])
    parsed = tomllib.loads(onchip_crossings.dump(config))
    assert parsed["name"] == "kisal_onchip_crossings"
    assert [corner["name"] for corner in parsed["corner"]] == ["ff_198_cold_low", "ss_162_hot_high"]
    assert parsed["corner"][0]["vdd"] == 1.98 and parsed["corner"][1]["temp"] == 85
    assert [bench["name"] for bench in parsed["bench"]] == ["onchip_startup"]
    (spec,) = parsed["spec"]
    assert spec == {"name": "start_peak_onchip", "figure": "onchip_startup.peak_v", "max": 1.3905,
                    "at": {"ramp": ["100n", "10u"], "code": [14]}}
    assert parsed["library"] == ONCHIP["library"]


def test_rows_keep_the_order_asked_for():
    for rows in (["start_peak_onchip", "phase_margin_onchip"], ["phase_margin_onchip", "start_peak_onchip"]):
        config = onchip_crossings.crossing_config(ONCHIP, CROSSINGS, rows)
        assert [spec["name"] for spec in config["spec"]] == rows
        assert [bench["name"] for bench in config["bench"]] == ["onchip_startup", "onchip_loop"]


def test_missing_row_fails():
    with pytest.raises(ValueError, match="no row"):
        onchip_crossings.crossing_config(ONCHIP, CROSSINGS, ["start_peak_onchip", "enable_peak_onchip"])


def test_missing_bench_fails():
    onchip = dict(ONCHIP, bench=[ONCHIP["bench"][1]])
    with pytest.raises(ValueError, match="no bench onchip_startup"):
        onchip_crossings.crossing_config(onchip, CROSSINGS, ["start_peak_onchip"])


def test_crossings_without_corners_fail():
    with pytest.raises(ValueError, match="no corners"):
        onchip_crossings.crossing_config(ONCHIP, {}, ["start_peak_onchip"])


def test_project_configurations_give_the_peak_and_overshoot_rows_at_42_crossings(tmp_path):
    output = tmp_path / "crossings.toml"
    done = run(ROOT / "signoff/kisal_onchip.toml", ROOT / "signoff/kisal_crossings.toml", output)
    assert done.returncode == 0, done.stderr
    parsed = tomllib.loads(output.read_text())
    assert len(parsed["corner"]) == 42
    assert [spec["name"] for spec in parsed["spec"]] == onchip_crossings.ROWS
    assert all("corners" not in spec for spec in parsed["spec"])
    assert {bench["name"] for bench in parsed["bench"]} == {"onchip_startup", "onchip_enable", "onchip_enable_pulse"}


def test_overshoot_rows_run_where_their_peak_rows_run(tmp_path):
    output = tmp_path / "crossings.toml"
    done = run(ROOT / "signoff/kisal_onchip.toml", ROOT / "signoff/kisal_crossings.toml", output)
    assert done.returncode == 0, done.stderr
    specs = {spec["name"]: spec for spec in tomllib.loads(output.read_text())["spec"]}
    for bench in ("start", "enable", "enable_pulse"):
        peak = specs[f"{bench}_peak_onchip"]
        overshoot = specs[f"{bench}_overshoot_onchip"]
        assert overshoot["figure"] == peak["figure"].replace(".peak_v", ".vref_over_pct")
        assert overshoot["max"] == 0.5 and overshoot["unit"] == "%"
        assert overshoot["at"] == peak["at"]


def test_garbled_configuration_fails(tmp_path):
    output = tmp_path / "crossings.toml"
    done = run(CASES / "onchip_garbled.toml", ROOT / "signoff/kisal_crossings.toml", output)
    assert done.returncode != 0 and "error" in done.stderr and not output.exists()


def test_missing_configuration_fails(tmp_path):
    output = tmp_path / "crossings.toml"
    done = run(tmp_path / "absent.toml", ROOT / "signoff/kisal_crossings.toml", output)
    assert done.returncode != 0 and not output.exists()
