"""Controller flow reports"""

import json
import math
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE_FOLDER = Path("ihp-sg13g2") / "test_ctrl" / "base"
CORNER_HEADER = ["corner", "setup_ns", "hold_ns"]
DRC_KEYS = ("srcs:", "bbox =", "comment:")

# OpenSTA reports 1e30 s where a corner has no constrained path.
NO_PATH_NS = 1e6

# The corner report keeps four decimals and the metrics six digits.
AGREEMENT_NS = 0.002


class ReportError(Exception):
    pass


def report_files(work):
    """The final-stage reports and metrics that the flow leaves in its work folder."""
    work = Path(work)
    reports, logs = work / "reports" / STAGE_FOLDER, work / "logs" / STAGE_FOLDER
    return {
        "corners": reports / "6_corner_slack.rpt",
        "final": logs / "6_report.json",
        "drc": reports / "5_route_drc.rpt",
        "route": logs / "5_2_route.json",
    }


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from error


def slack_ns(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}:{number}: {text!r} is not a slack") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise ReportError(f"{path}:{number}: slack {text} means no constrained path")
    return value


def corner_slacks(path):
    """Setup and hold slack in ns at each corner, from the corner report of the final stage."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != CORNER_HEADER:
        raise ReportError(f"{path}: the header {' '.join(CORNER_HEADER)!r} is missing")
    slacks = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise ReportError(f"{path}:{number}: expected a corner and two slacks, got {' '.join(fields)!r}")
        corner = fields[0]
        if corner in slacks:
            raise ReportError(f"{path}:{number}: corner {corner} is reported twice")
        slacks[corner] = (slack_ns(fields[1], path, number), slack_ns(fields[2], path, number))
    return slacks


def worst_slacks(slacks, corners=CORNERS):
    """Least setup and least hold slack over the named corners, each of which must be present."""
    missing = [corner for corner in corners if corner not in slacks]
    if missing:
        raise ReportError(f"no slack reported at the corner {', '.join(missing)}")
    return min(slacks[corner][0] for corner in corners), min(slacks[corner][1] for corner in corners)


def metrics(path, names):
    """Named numbers from a metrics JSON file of the flow."""
    try:
        found = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not valid JSON ({error.msg})") from error
    if not isinstance(found, dict):
        raise ReportError(f"{path}: not a metrics table")
    values = {}
    for name in names:
        value = found.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no number for {name}")
        values[name] = value
    return values


def drc_markers(path):
    """Violations in the detailed router's DRC report, which is empty when none remains."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            count += 1
        elif not (count and text.startswith(DRC_KEYS)):
            raise ReportError(f"{path}:{number}: unexpected line {text!r}")
    return count


def figures(work):
    """Worst slacks over the slow and fast corners and the routing violations of one flow run."""
    files = report_files(work)

    # Take the worst slack over the corners
    setup, hold = worst_slacks(corner_slacks(files["corners"]))

    # Check it against the stage's own metrics
    final = metrics(files["final"], ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    for name, value in (("setup", setup), ("hold", hold)):
        metric = final[f"finish__timing__{name}__ws"]
        if abs(metric - value) > AGREEMENT_NS:
            raise ReportError(f"{files['final']}: worst {name} slack {metric} ns disagrees with "
                                   f"{value} ns from {files['corners'].name}")

    # Count the router's DRC markers and antenna nets
    route = metrics(files["route"], ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    markers = drc_markers(files["drc"])
    if markers != route["detailedroute__route__drc_errors"]:
        raise ReportError(f"{files['drc']}: {markers} violations, but the router's metrics count "
                               f"{route['detailedroute__route__drc_errors']}")
    violations = markers + int(route["detailedroute__antenna__violating__nets"])

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations}
