"""Tests of the controller flow parser"""

import json
import shutil
from pathlib import Path

import pytest

from measure import flow

CASES = Path(__file__).parent / "cases" / "flow"


def clean_run(folder):
    """Lay the sample reports out as the flow leaves them."""
    for path in flow.report_files(folder).values():
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / path.name, path)
    return flow.report_files(folder)


def rewrite_metric(path, name, value):
    found = json.loads(path.read_text())
    found[name] = value
    path.write_text(json.dumps(found))


# Known run
def test_clean_run_gives_its_figures(tmp_path):
    clean_run(tmp_path)
    found = flow.figures(tmp_path)
    assert found["setup_slack_ns"] == pytest.approx(9.1172, abs=1e-4)
    assert found["hold_slack_ns"] == pytest.approx(0.1865, abs=1e-4)
    assert found["route_violations"] == 0


def test_drc_markers_and_antenna_nets_add_up(tmp_path):
    files = clean_run(tmp_path)
    shutil.copy(CASES / "5_route_drc_two.rpt", files["drc"])
    rewrite_metric(files["route"], "detailedroute__route__drc_errors", 2)
    rewrite_metric(files["route"], "detailedroute__antenna__violating__nets", 1)
    assert flow.drc_markers(files["drc"]) == 2
    assert flow.figures(tmp_path)["route_violations"] == 3


# Worst corner
@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("slow_worse_setup", [True, False])
def test_worst_slack_is_taken_from_either_corner(tmp_path, slow_first, slow_worse_setup):
    setups = {"slow": 2.5, "fast": 7.25} if slow_worse_setup else {"slow": 7.25, "fast": 2.5}
    holds = {"slow": 0.75, "fast": -0.125} if slow_worse_setup else {"slow": -0.125, "fast": 0.75}
    order = ["slow", "fast"] if slow_first else ["fast", "slow"]
    report = tmp_path / "corners.rpt"
    report.write_text("corner setup_ns hold_ns\n" + "".join(f"{c} {setups[c]} {holds[c]}\n" for c in order))
    assert flow.worst_slacks(flow.corner_slacks(report)) == (2.5, -0.125)


# Missing reports
@pytest.mark.parametrize("key", ["corners", "final", "drc", "route"])
def test_missing_report_fails(tmp_path, key):
    files = clean_run(tmp_path)
    files[key].unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path)


def test_missing_corner_fails(tmp_path):
    report = tmp_path / "corners.rpt"
    report.write_text("corner setup_ns hold_ns\nslow 9.1 0.45\n")
    with pytest.raises(flow.ReportError, match="fast"):
        flow.worst_slacks(flow.corner_slacks(report))


# Garbled reports
@pytest.mark.parametrize("text", [
    "",
    "slow 9.1 0.45\nfast 9.6 0.18\n",
    "corner setup_ns hold_ns\nslow 9.1 0.45\nfast 9.6\n",
    "corner setup_ns hold_ns\nslow 9.1 0.45\nfast nine 0.18\n",
    "corner setup_ns hold_ns\nslow 9.1 0.45\nfast 1e+21 0.18\n",
    "corner setup_ns hold_ns\nslow 9.1 0.45\nslow 9.6 0.18\n",
], ids=["empty", "no_header", "short_line", "word", "no_path", "twice"])
def test_garbled_corner_report_fails(tmp_path, text):
    report = tmp_path / "corners.rpt"
    report.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.corner_slacks(report)


@pytest.mark.parametrize("text", [
    "Error: detailed_route did not finish\n",
    "\tsrcs: net:net12\n",
], ids=["message", "orphan_source"])
def test_garbled_drc_report_fails(tmp_path, text):
    report = tmp_path / "drc.rpt"
    report.write_text(text)
    with pytest.raises(flow.ReportError):
        flow.drc_markers(report)


@pytest.mark.parametrize("key, text", [
    ("final", '{"finish__timing__setup__ws": 9.1'),
    ("final", '{"finish__timing__setup__ws": 9.11716}'),
    ("route", '{"detailedroute__route__drc_errors": "none", "detailedroute__antenna__violating__nets": 0}'),
], ids=["truncated", "no_hold", "text_count"])
def test_garbled_metrics_fail(tmp_path, key, text):
    files = clean_run(tmp_path)
    files[key].write_text(text)
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path)


def test_slack_that_disagrees_with_the_metrics_fails(tmp_path):
    files = clean_run(tmp_path)
    rewrite_metric(files["final"], "finish__timing__hold__ws", -0.186514)
    with pytest.raises(flow.ReportError, match="hold"):
        flow.figures(tmp_path)


def test_drc_count_that_disagrees_with_the_metrics_fails(tmp_path):
    files = clean_run(tmp_path)
    shutil.copy(CASES / "5_route_drc_two.rpt", files["drc"])
    with pytest.raises(flow.ReportError, match="2 violations"):
        flow.figures(tmp_path)
