import subprocess
import sys
from pathlib import Path

import pytest

from kisal.noise import divider_noise, read_totals

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "noise_totals.raw"


def run(folder):
    return subprocess.run([sys.executable, "-m", "kisal.noise"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_divider_share_sums_body_and_head_in_quadrature():
    # 3 uV and 4 uV, the thermal part of the body and the other devices left out
    assert divider_noise(read_totals(CASE)) == pytest.approx(5e-6, rel=1e-9)


def test_schematic_names_count_too():
    values = {"v(onoise_total_r.xdiv.xrtop.rbody)": 6e-6, "v(onoise_total_r.xdiv.xrbot1.rhead)": 8e-6,
              "v(onoise_total_r.xcore.xbias.xrs.rbody)": 1e-3}
    assert divider_noise(values) == pytest.approx(10e-6)


def test_post_step_prints_microvolts(tmp_path):
    (tmp_path / "noise_totals.raw").write_text(CASE.read_text())
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "divider_uv = 5.0000"


def test_raw_file_without_the_divider_fails():
    with pytest.raises(ValueError, match="no noise of the divider"):
        divider_noise({"v(onoise_total)": 1e-5})


def test_missing_raw_file_fails(tmp_path):
    assert run(tmp_path).returncode != 0


@pytest.mark.parametrize("old, new", [("\t4e-06", "\t4e-0x6"), ("No. Variables: 6", "No. Variables: 7"),
                                      ("No. Points: 1", "No. Points: 2"), ("Values:\n", "")])
def test_garbled_raw_file_fails(tmp_path, old, new):
    (tmp_path / "noise_totals.raw").write_text(CASE.read_text().replace(old, new))
    done = run(tmp_path)
    assert done.returncode != 0 and "error:" in done.stderr
