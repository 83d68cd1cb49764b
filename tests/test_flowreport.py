import shutil
from pathlib import Path

import pytest

from kisal import flowreport

CASES = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def flow(tmp_path):
    shutil.copytree(CASES, tmp_path / "flow")
    return tmp_path / "flow"


def run(flow):
    return flowreport.main([str(flow), str(flow)])


def test_known_reports(flow, capsys):
    assert run(flow) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_slow_ns = 77.9438", "hold_slack_slow_ns = 0.4942",
        "setup_slack_fast_ns = 79.3212", "hold_slack_fast_ns = 0.2316",
        "route_drc_violations = 3", "gds_drc_violations = 2", "area_um2 = 454.186", "cells = 43"]


@pytest.mark.parametrize("name", ["kisal_slack.rpt", "5_2_route.json", "6_drc.lyrdb", "6_report.json"])
def test_missing_report_prints_no_figure(flow, capsys, name):
    (flow / name).unlink()
    assert run(flow) == 1
    output = capsys.readouterr()
    assert output.out == "" and name in output.err


@pytest.mark.parametrize("name, text, reason", [
    ("kisal_slack.rpt", "setup slow 77.9438 2\nhold slow 0.4942 2\nsetup fast 79.3212 2\n", "hold at fast"),
    ("kisal_slack.rpt", "", "setup at slow"),
    ("kisal_slack.rpt", "setup slow 1e+30 2\nhold slow 0.49 2\nsetup fast 79.3 2\nhold fast 0.23 2\n",
     "no constrained path"),
    ("kisal_slack.rpt", "setup slow INF 2\nhold slow 0.49 2\nsetup fast 79.3 2\nhold fast 0.23 2\n",
     "no constrained path"),
    ("kisal_slack.rpt", "setup slow 77.9 0\nhold slow 0.49 2\nsetup fast 79.3 2\nhold fast 0.23 2\n", "no path"),
    ("kisal_slack.rpt", "setup slow 77.9 2\nsetup slow 77.9 2\nhold slow 0.49 2\nsetup fast 79.3 2\n"
     "hold fast 0.23 2\n", "twice"),
    ("kisal_slack.rpt", "Error: slack.tcl, 15 no setup path at the slow corner\n", "not a slack"),
    ("kisal_slack.rpt", "setup typical 77.9 2\n", "not a slack"),
    ("5_2_route.json", "{}", "detailedroute__route__drc_errors"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": "N/A"}', "not a number"),
    ("5_2_route.json", '{"detailedroute__route__drc_errors": ', "Expecting value"),
    ("6_report.json", '{"finish__design__instance__count": 43}', "finish__design__instance__area"),
    ("6_drc.lyrdb", (CASES / "6_drc.lyrdb").read_text()[:900], "not XML"),
    ("6_drc.lyrdb", '<?xml version="1.0"?>\n<report-database>\n <categories/>\n</report-database>\n',
     "not a finished"),
    ("6_drc.lyrdb", '<?xml version="1.0"?>\n<report-database>\n <categories/>\n <items/>\n</report-database>\n',
     "no top cell")])
def test_garbled_report_prints_no_figure(flow, capsys, name, text, reason):
    (flow / name).write_text(text)
    assert run(flow) == 1
    output = capsys.readouterr()
    assert output.out == "" and reason in output.err


def test_clean_layout_counts_no_marker(flow):
    text = (CASES / "6_drc.lyrdb").read_text()
    start, end = text.index(" <items>"), text.index(" </items>")
    (flow / "6_drc.lyrdb").write_text(text[:start] + " <items>\n" + text[end:])
    assert flowreport.count_markers(flow / "6_drc.lyrdb") == 0
