from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def environment(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text((CASES / "netlist_schematic.spice").read_text())
    run = tmp_path / "run"
    run.mkdir()
    return {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
            "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(run)}
