import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
UNCONSTRAINED_NS = 1e20         # OpenSTA's slack of a path with no constraint is about 1e30


def read_slack(path) -> dict:
    """Worst slack in ns by check and corner, from the lines 'CHECK CORNER SLACK PATHS' of slack.tcl."""
    slack = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[0] not in CHECKS or fields[1] not in CORNERS:
            raise ValueError(f"{path}: line {number} is not a slack: {line!r}")
        check, corner, text, paths = fields
        try:
            value = float(text)
            count = int(paths)
        except ValueError:
            raise ValueError(f"{path}: line {number} is not a slack: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED_NS:
            raise ValueError(f"{path}: {check} at {corner} has no constrained path ({text})")
        if count < 1:
            raise ValueError(f"{path}: {check} at {corner} was taken over no path")
        if (check, corner) in slack:
            raise ValueError(f"{path}: {check} at {corner} appears twice")
        slack[check, corner] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in slack]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    return slack


def read_metric(path, key) -> float:
    """One figure from a metrics file that the flow writes for each step."""
    metrics = json.loads(Path(path).read_text())
    if not isinstance(metrics, dict) or key not in metrics:
        raise ValueError(f"{path} holds no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is not a number: {value!r}")
    return value


def count_markers(path) -> int:
    """Markers in a KLayout report database, one for each violation that the DRC deck found."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path} is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{path} is not a finished KLayout report database")
    if not (root.findtext("top-cell") or "").strip():
        raise ValueError(f"{path} names no top cell")
    return len(root.findall("items/item"))


def figures(reports, logs) -> dict:
    reports, logs = Path(reports), Path(logs)
    slack = read_slack(reports / "kisal_slack.rpt")
    result = {f"{check}_slack_{corner}_ns": slack[check, corner] for corner in CORNERS for check in CHECKS}
    result["route_drc_violations"] = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    result["gds_drc_violations"] = count_markers(reports / "6_drc.lyrdb")
    result["area_um2"] = read_metric(logs / "6_report.json", "finish__design__instance__area")
    result["cells"] = read_metric(logs / "6_report.json", "finish__design__instance__count")
    return result


def main(arguments) -> int:
    if len(arguments) != 2:
        print("usage: python -m kisal.flowreport REPORTS LOGS", file=sys.stderr)
        return 2
    try:
        result = figures(*arguments)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
