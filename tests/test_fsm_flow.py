"""Known-answer cases for the report readers of scripts/fsm_flow.py (no flow run here)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import fsm_flow as ff  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "fsm_flow"


def test_markers_count_multiplicity():
    assert ff.lyrdb_markers(CASES / "two_markers.lyrdb") == 4


def test_markers_clean():
    assert ff.lyrdb_markers(CASES / "clean.lyrdb") == 0


@pytest.mark.parametrize("name", ["garbled.lyrdb", "no_rules.lyrdb", "absent.lyrdb"])
def test_markers_bad_report_fails(name):
    with pytest.raises(ff.FlowError):
        ff.lyrdb_markers(CASES / name)


def test_route_metric():
    assert ff.metric(CASES / "route.json", "detailedroute__route__drc_errors") == 2
    assert ff.metric(CASES / "route.json", "detailedroute__antenna__violating__nets") == 0


@pytest.mark.parametrize("key", ["detailedroute__route__missing",
                                 "detailedroute__route__wirelength"])
def test_route_metric_missing_or_not_a_count_fails(key):
    with pytest.raises(ff.FlowError):
        ff.metric(CASES / "route.json", key)


def test_metric_garbled_json_fails():
    with pytest.raises(ff.FlowError):
        ff.metric(CASES / "garbled.lyrdb", "detailedroute__route__drc_errors")


def test_worst_slack_slow_setup_fast_hold():
    s = ff.parse_slack((CASES / "sta_slow_worse_setup.log").read_text())
    assert s == {"slow": (9.7052, 0.3873), "fast": (9.8815, 0.1307)}
    assert ff.worst(s) == (9.7052, 0.1307)


def test_worst_slack_other_order_and_negative():
    s = ff.parse_slack((CASES / "sta_fast_worse_setup.log").read_text())
    assert ff.worst(s) == (9.7052, -0.0250)


@pytest.mark.parametrize("name", ["sta_one_corner.log", "sta_garbled.log"])
def test_slack_missing_corner_or_garbled_fails(name):
    with pytest.raises(ff.FlowError):
        ff.parse_slack((CASES / name).read_text())


def test_slack_corner_twice_fails():
    text = "slack slow setup 1 hold 1\nslack slow setup 2 hold 2\nslack fast setup 1 hold 1\n"
    with pytest.raises(ff.FlowError):
        ff.parse_slack(text)


def test_derate_present():
    ff.check_derate(CASES / "final.sdc")


@pytest.mark.parametrize("name", ["final_no_late.sdc", "absent.sdc"])
def test_derate_missing_fails(name):
    with pytest.raises(ff.FlowError):
        ff.check_derate(CASES / name)
