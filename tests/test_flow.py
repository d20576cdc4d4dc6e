# ----------------------------------------------------------------------------
# test_flow.py   known answers for the flow bench's report reader
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_every_figure_of_the_case_folder():
    found = flow.figures(CASES)
    assert found["route_drc"] == 3
    assert found["unrouted_nets"] == 0
    assert found["antenna_violations"] == 2
    assert found["route_violations"] == 5
    assert found["setup_slack_slow_ns"] == pytest.approx(0.412)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.063)
    assert found["setup_slack_fast_ns"] == pytest.approx(-0.087)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.118)
    assert found["power_mw"] == pytest.approx(2.48)


def test_negative_slack_reads_negative():
    assert flow.worst_slack(text("corner_fast.rpt"), "max") == pytest.approx(-0.087)


def test_setup_and_hold_are_not_exchanged():
    slow = text("corner_slow.rpt")
    assert flow.worst_slack(slow, "max") == pytest.approx(0.412)
    assert flow.worst_slack(slow, "min") == pytest.approx(0.063)


def test_clean_route_report_counts_zero():
    assert flow.drc_violations("") == 0


# ----------------------------------------------------------------------------
# Worst of two
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["worse_path_first.rpt", "worse_path_last.rpt"])
def test_worse_path_picked_in_either_order(name):
    assert flow.worst_slack(text(name), "max") == pytest.approx(-0.250)


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    for name in ("corner_slow.rpt", "corner_typ.rpt", "5_route_drc.rpt"):
        shutil.copy(CASES / name, tmp_path / name)
    with pytest.raises(flow.FlowError, match="corner_fast.rpt is missing"):
        flow.figures(tmp_path)


def test_missing_section_fails():
    with pytest.raises(flow.FlowError, match="report_checks -path_delay min"):
        flow.worst_slack(text("no_hold_section.rpt"), "min")


def test_report_without_power_fails():
    with pytest.raises(flow.FlowError, match="report_power"):
        flow.power_mw(text("corner_slow.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="unreadable slack line"):
        flow.worst_slack(text("garbled_slack.rpt"), "max")


def test_verdict_against_sign_fails():
    with pytest.raises(flow.FlowError, match="marked VIOLATED"):
        flow.worst_slack(text("wrong_verdict.rpt"), "max")


def test_garbled_power_fails():
    with pytest.raises(flow.FlowError, match="Total"):
        flow.power_mw(text("garbled_power.rpt"))


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unreadable DRC report line"):
        flow.drc_violations(text("drc_garbled.rpt"))


def test_open_constraint_fails(tmp_path):
    for name in ("corner_fast.rpt", "corner_typ.rpt", "5_route_drc.rpt"):
        shutil.copy(CASES / name, tmp_path / name)
    shutil.copy(CASES / "unclocked_input.rpt", tmp_path / "corner_slow.rpt")
    with pytest.raises(flow.FlowError, match="check_setup at slow"):
        flow.figures(tmp_path)
