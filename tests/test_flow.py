# Reports of the stock flow
import pytest

from auris import flow
from auris.measure import MeasureError

REPORT = """\
violation type: Metal Spacing
\tsrcs: net:VSS net:net125
\tbbox = (107.3900, 26.1400) - (107.6200, 26.3150) on Layer Metal2
violation type: Short
\tsrcs: net:clk net:high_error\\[11\\]
\tbbox = (91.3000, 88.4750) - (91.5800, 89.1900) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_119_ net:_127_
\tbbox = (97.4700, 90.0250) - (97.5400, 90.2000) on Layer Metal2
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 149.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = {count}.
[INFO DRT-0198] Complete detail routing.
"""

TIMING_LOG = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 10 layers
setup_slack = 44.87510934309323
hold_slack = 0.38024690028498315
"""


def write_route(tmp_path, report, count):
    (tmp_path / "drc.rpt").write_text(report)
    (tmp_path / "route.log").write_text(ROUTE_LOG.format(count=count))
    return tmp_path / "drc.rpt", tmp_path / "route.log"


def test_report_gives_its_count(tmp_path):
    assert flow.route_violations(*write_route(tmp_path, REPORT, 3)) == 3


def test_empty_report_is_clean_when_the_router_agrees(tmp_path):
    assert flow.route_violations(*write_route(tmp_path, "", 0)) == 0


def test_report_and_log_that_disagree_fail(tmp_path):
    # a report cut to its first violation
    with pytest.raises(MeasureError, match="lists 1 violations, the router's log 3"):
        flow.route_violations(*write_route(tmp_path, "\n".join(REPORT.splitlines()[:3]), 3))
    with pytest.raises(MeasureError, match="lists 0 violations"):
        flow.route_violations(*write_route(tmp_path, "", 3))


def test_missing_report_fails(tmp_path):
    _, log = write_route(tmp_path, REPORT, 3)
    with pytest.raises(MeasureError, match="missing"):
        flow.route_violations(tmp_path / "absent.rpt", log)


def test_log_without_a_count_fails(tmp_path):
    report, log = write_route(tmp_path, REPORT, 3)
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasureError, match="no violation count"):
        flow.route_violations(report, log)


def test_garbled_report_fails(tmp_path):
    garbled = REPORT.replace("violation type: Short", "violation tpye Short")
    with pytest.raises(MeasureError, match=":4: unread line"):
        flow.route_violations(*write_route(tmp_path, garbled, 3))
    with pytest.raises(MeasureError, match=":1: unread line"):
        flow.route_violations(*write_route(tmp_path, "\tsrcs: net:VSS\n", 0))


def test_timing_log_gives_setup_and_hold():
    assert flow.corner_slacks(TIMING_LOG) == (44.87510934309323, 0.38024690028498315)


def test_negative_slack_is_read_with_its_sign():
    text = "hold_slack = -0.0123\nsetup_slack = 2.5e-1\n"
    assert flow.corner_slacks(text) == (0.25, -0.0123)


@pytest.mark.parametrize("text, message", [
    ("setup_slack = 44.9\n", "no hold slack"),
    ("hold_slack = 0.1\n", "no setup slack"),
    ("", "no setup or hold slack"),
    ("setup_slack = 44.9\nhold_slack = 0.1x\n", "not a number"),
    ("setup_slack = 1e+30\nhold_slack = 0.1\n", "no constrained path"),
    ("setup_slack = INF\nhold_slack = 0.1\n", "no constrained path"),
    ("setup_slack = 44.9\nhold_slack = 0.1\nhold_slack = 0.2\n", "printed twice"),
])
def test_garbled_timing_log_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        flow.corner_slacks(text)


def test_run_without_the_stock_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "absent"))
    assert flow.main([str(tmp_path / "work")]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
