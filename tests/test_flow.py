import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from meas import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
ROOT = pathlib.Path(__file__).resolve().parent.parent
SLACK_LINE = re.compile(r"^(\s*)(\S+)(\s+slack \()", re.MULTILINE)


@pytest.fixture
def reports(tmp_path):
    for report in CASES.glob("*.rpt"):
        shutil.copy(report, tmp_path)
    (tmp_path / "route.rpt").write_text("drc_markers = 0\nantenna_nets = 0\nopen_nets = 0\n")
    return tmp_path


def shift_slacks(path, offset):
    text = path.read_text()
    path.write_text(SLACK_LINE.sub(
        lambda match: f"{match[1]}{float(match[2]) + offset:.4f}{match[3]}", text))


def run_reader(folder):
    return subprocess.run([sys.executable, "-m", "meas.flow", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# KNOWN REPORTS
def test_known_slacks_read_exactly(reports):
    # Both corners are bound by hold: 4.6881 ns slow, 4.2833 ns fast
    assert flow.figures(reports) == {
        "route_violations": 0, "slack_slow_ns": 4.6881, "slack_fast_ns": 4.2833}


def test_command_prints_figures(reports):
    result = run_reader(reports)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "route_violations = 0", "slack_slow_ns = 4.6881", "slack_fast_ns = 4.2833"]


def test_violated_slack_keeps_its_sign(reports):
    path = reports / "fast_setup.rpt"
    path.write_text(path.read_text().replace(
        "5.6013   slack (MET)", "-0.1250   slack (VIOLATED)"))
    assert flow.corner_slack(reports, "fast") == -0.125


# WORST OF SETUP AND HOLD
@pytest.mark.parametrize("check, offset, expected", [
    ("hold", 2.0, 5.0311),     # hold raised, setup binds
    ("setup", -1.0, 4.0311),   # setup lowered, still below hold
    ("setup", 0.0, 4.6881),    # as written, hold binds
])
def test_worst_of_setup_and_hold(reports, check, offset, expected):
    shift_slacks(reports / f"slow_{check}.rpt", offset)
    assert flow.corner_slack(reports, "slow") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["slow_setup", "slow_hold", "fast_setup", "fast_hold"])
def test_worst_path_in_either_order(name):
    text = (CASES / f"{name}.rpt").read_text()
    paths = text.split("Startpoint:")[1:]
    reverse = "".join("Startpoint:" + path for path in reversed(paths))
    check = name.split("_")[1]
    assert flow.worst_path_slack(reverse, check) == flow.worst_path_slack(text, check)
    assert flow.worst_path_slack(reverse, check) == min(
        float(match[2]) for match in SLACK_LINE.finditer(text))


def test_route_counts_add_up(reports):
    (reports / "route.rpt").write_text("drc_markers = 2\nantenna_nets = 1\nopen_nets = 0\n")
    assert flow.figures(reports)["route_violations"] == 3


# REPORTS THAT MUST FAIL
def test_no_timed_path_fails(reports):
    (reports / "fast_hold.rpt").write_text("No paths found.\n")
    with pytest.raises(flow.ReportError, match="no timed path"):
        flow.figures(reports)
    result = run_reader(reports)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_empty_report_fails(reports):
    (reports / "slow_setup.rpt").write_text("")
    with pytest.raises(flow.ReportError, match="no timed path"):
        flow.figures(reports)


@pytest.mark.parametrize("value", ["INF", "-INF", "inf", "nan"])
def test_infinite_slack_fails(reports, value):
    path = reports / "slow_hold.rpt"
    path.write_text(path.read_text().replace("4.7266   slack", f"{value}   slack"))
    with pytest.raises(flow.ReportError, match="not finite"):
        flow.figures(reports)


def test_missing_report_fails(reports):
    (reports / "fast_setup.rpt").unlink()
    with pytest.raises(flow.ReportError, match="cannot read"):
        flow.figures(reports)
    result = run_reader(reports)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_truncated_report_fails(reports):
    path = reports / "slow_setup.rpt"
    text = path.read_text()
    path.write_text(text[:text.rindex("slack (MET)") - 20])
    with pytest.raises(flow.ReportError, match="incomplete"):
        flow.figures(reports)


def test_garbled_slack_fails(reports):
    path = reports / "fast_hold.rpt"
    path.write_text(path.read_text().replace("4.2961   slack", "4.29x1   slack"))
    with pytest.raises(flow.ReportError, match="unreadable slack"):
        flow.figures(reports)


def test_hold_report_in_place_of_setup_fails(reports):
    shutil.copy(reports / "slow_hold.rpt", reports / "slow_setup.rpt")
    with pytest.raises(flow.ReportError, match="paths of type min"):
        flow.figures(reports)


@pytest.mark.parametrize("text", [
    "",
    "drc_markers = 0\nantenna_nets = 0\n",
    "drc_markers = 0\nantenna_nets = 0\nopen_nets = -1\n",
    "drc_markers = 0\nantenna_nets = 0\nopen_nets = 0\nopen_nets = 0\n",
    "drc_markers = 0\nantenna_nets = zero\nopen_nets = 0\n",
    "Number of violations = 0\n",
])
def test_bad_route_report_fails(reports, text):
    (reports / "route.rpt").write_text(text)
    with pytest.raises(flow.ReportError):
        flow.figures(reports)


def test_missing_route_report_fails(reports):
    (reports / "route.rpt").unlink()
    with pytest.raises(flow.ReportError, match="cannot read"):
        flow.figures(reports)
