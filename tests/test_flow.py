from pathlib import Path

import pytest

from keenspike import flow
from keenspike.bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


# SLACK

def test_slacks_read_from_the_final_metrics():
    setup, hold = flow.slacks(CASES / "flow_report.json")
    assert setup == pytest.approx(4.51039)
    assert hold == pytest.approx(0.0726918)


def test_negative_slacks_keep_their_sign():
    setup, hold = flow.slacks(CASES / "flow_report_negative.json")
    assert setup == pytest.approx(-0.318)
    assert hold == pytest.approx(-0.0107)


def test_missing_hold_slack_raises():
    with pytest.raises(BenchError, match="finish__timing__hold__ws"):
        flow.slacks(CASES / "flow_report_no_hold.json")


def test_untimed_design_raises():
    with pytest.raises(BenchError, match="no path was timed"):
        flow.slacks(CASES / "flow_report_untimed.json")


def test_missing_report_raises():
    with pytest.raises(BenchError, match="missing"):
        flow.slacks(CASES / "flow_absent.json")


def test_slack_that_is_not_a_number_raises(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1}')
    with pytest.raises(BenchError, match="not a number"):
        flow.slacks(path)


# ROUTING

def test_route_violations_add_drc_and_antenna_nets():
    assert flow.route_violations(CASES / "flow_route.json") == 3


def test_missing_antenna_count_raises():
    with pytest.raises(BenchError, match="antenna"):
        flow.route_violations(CASES / "flow_route_no_antenna.json")


# CORNERS AND DERATES

def test_corners_read_from_the_final_log():
    assert flow.loaded_corners(CASES / "flow_report.log") == {"slow", "fast"}
    flow.check_corners(CASES / "flow_report.log")


def test_single_typical_library_raises():
    with pytest.raises(BenchError, match="no Liberty by corner"):
        flow.check_corners(CASES / "flow_report_typical.log")


def test_derates_cover_cells_and_nets():
    assert flow.derates(CASES / "flow_fill.sdc") == {
        ("early", "cell"): 0.95, ("early", "net"): 0.95,
        ("late", "cell"): 1.05, ("late", "net"): 1.05}
    flow.check_derates(CASES / "flow_fill.sdc")


def test_derate_missing_on_nets_raises():
    with pytest.raises(BenchError, match="no early derate on every net delay"):
        flow.derates(CASES / "flow_fill_cells_only.sdc")


def test_weak_derate_raises():
    with pytest.raises(BenchError, match="early derate on cell delays is 0.98"):
        flow.check_derates(CASES / "flow_fill_weak.sdc")
