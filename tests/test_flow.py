from pathlib import Path

import pytest

from inufold import flow
from inufold.flow import ReportError

CASES = Path(__file__).parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# corner slacks

def test_corners_of_a_run():
    slacks = flow.read_corners(CASES / "flow_corners.rpt")
    assert slacks[("slow", "max")] == 0.9855
    assert slacks[("fast", "min")] == 0.0967
    assert flow.worst_slack(slacks, "slow") == 0.4459
    assert flow.worst_slack(slacks, "fast") == 0.0967


def test_worst_slack_takes_setup_or_hold_whichever_is_lower():
    slacks = flow.read_corners(CASES / "flow_corners_hold.rpt")
    assert flow.worst_slack(slacks, "slow") == -0.2150
    assert flow.worst_slack(slacks, "fast") == -0.0410


def test_corner_missing_fails(tmp_path):
    path = write(tmp_path / "corners.rpt", "corner slow max 1.0\ncorner slow min 0.2\ncorner fast max 3.0\n")
    with pytest.raises(ReportError, match="fast min"):
        flow.read_corners(path)


def test_empty_corner_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no slack"):
        flow.read_corners(write(tmp_path / "corners.rpt", ""))


def test_missing_corner_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot be read"):
        flow.read_corners(tmp_path / "corners.rpt")


@pytest.mark.parametrize("line", ["corner slow max", "corner slow typ 1.0", "slow max 1.0 ns",
                                  "corner slow max INF", "corner slow max 1e+30"])
def test_garbled_corner_line_fails(tmp_path, line):
    with pytest.raises(ReportError):
        flow.read_corners(write(tmp_path / "corners.rpt", line + "\n"))


def test_repeated_corner_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text() + "corner slow max 2.0\n"
    with pytest.raises(ReportError, match="twice"):
        flow.read_corners(write(tmp_path / "corners.rpt", text))


# route metrics

def test_route_counts():
    assert flow.read_route(CASES / "flow_route.json") == {
        "detailedroute__route__drc_errors": 3,
        "detailedroute__antenna__violating__nets": 1,
        "detailedroute__antenna__violating__pins": 2,
    }


def test_route_count_missing_fails(tmp_path):
    path = write(tmp_path / "route.json", '{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(ReportError, match="antenna"):
        flow.read_route(path)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors": "0"}'])
def test_garbled_route_metrics_fail(tmp_path, text):
    with pytest.raises(ReportError):
        flow.read_route(write(tmp_path / "route.json", text))


# klayout drc

def test_drc_markers():
    assert flow.read_drc(CASES / "flow_drc_markers.xml") == 2
    assert flow.read_drc(CASES / "flow_drc_clean_markers.xml") == 0


@pytest.mark.parametrize("text", ["", "DRC not supported on this platform\n",
                                  "<report-database><categories/></report-database>"])
def test_unfinished_drc_fails(tmp_path, text):
    with pytest.raises(ReportError):
        flow.read_drc(write(tmp_path / "drc.lyrdb", text))


def test_cut_off_drc_fails(tmp_path):
    text = (CASES / "flow_drc_markers.xml").read_text()
    with pytest.raises(ReportError, match="not a report database"):
        flow.read_drc(write(tmp_path / "drc.lyrdb", text[:len(text) // 2]))
