# ----------------------------------------------------------------------------
# test_flow.py   known answers for the flow bench's readers
# ----------------------------------------------------------------------------

import json
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import flow  # noqa: E402
from benches.lib import gate_level, netlist  # noqa: E402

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


# ----------------------------------------------------------------------------
# Cells and power
# ----------------------------------------------------------------------------

def test_cells_area_and_annotation_of_the_case_folder():
    found = flow.figures(CASES)
    assert found["cells"] == 5120
    assert found["area_um2"] == pytest.approx(61432.8)
    assert found["annotated_pins"] == 41277
    assert found["annotated_share_pct"] == pytest.approx(100.0)


def test_annotated_share_counts_every_origin():
    with pytest.raises(flow.FlowError, match=re.escape("(99.91% from the dump)")):
        flow.annotation(text("unannotated_pins.rpt"))
    with pytest.raises(flow.FlowError, match=re.escape("(99.71% from the dump)")):
        flow.annotation(text("guessed_activity.rpt"))


@pytest.mark.parametrize("name, message", [
    ("unannotated_pins.rpt", "36 pins have activity from 'unannotated'"),
    ("guessed_activity.rpt", "120 pins have activity from 'user'"),
    ("garbled_activity.rpt", "vcd: '41,277' is not a number"),
    ("no_dump_activity.rpt", "no pin took its activity from the dump"),
])
def test_power_without_the_dump_fails(name, message):
    with pytest.raises(flow.FlowError, match=re.escape(message)):
        flow.annotation(text(name))


def test_power_without_annotation_section_fails():
    with pytest.raises(flow.FlowError, match="report_activity_annotation"):
        flow.annotation(text("corner_slow.rpt"))


def test_missing_area_fails():
    with pytest.raises(flow.FlowError, match="cell area um2"):
        flow.cell_area(text("no_area.rpt"))


# ----------------------------------------------------------------------------
# Flip-flops by clock source
# ----------------------------------------------------------------------------

def netlist_text():
    return text("clocks.v")


def test_flip_flops_by_clock_source():
    counts = netlist.clock_census(netlist_text())
    assert counts == {"flip_flops": 7, "free_running": 4, "gated": 2, "divided": 1}


def test_falling_edge_flip_flop_is_free_running():
    without = netlist_text().replace(
        """ sg13g2_dfrbpq_1 \\p_held[0]$_DFF_NN0_  (.CLK(ref_ck_n),
    .D(d[0]),
    .Q(q[2]),
    .RESET_B(rst_n));
""", "")
    assert netlist.clock_census(without)["free_running"] == 3


def test_clock_gate_removed_makes_its_flip_flops_free_running():
    ungated = netlist_text().replace(".A(\\clock_gate.gated_clk )", ".A(clknet_1_ref_ck)")
    counts = netlist.clock_census(ungated)
    assert (counts["free_running"], counts["gated"]) == (6, 0)


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_inv_2 clkinv_ref_ck (.A(ref_ck),",
     "sg13g2_nand2_1 clkinv_ref_ck (.A(ref_ck), .B(enable),",
     "driven by sg13g2_nand2_1"),
    (" assign ref_ck_alias = ref_ck;\n", "", "ref_ck_alias has no driver"),
    (".CLK(div16)", ".CLK(enable)", "clocked from port enable"),
    ("sg13g2_buf_4 clkbuf_0_gated", "sg13g2_clkbuf_4 clkbuf_0_gated", "which the kit does not have"),
    ("    .GCLK(\\clock_gate.gated_clk ));", "    .GCLK(\\clock_gate.gated_clk );", "'.' expected, ';' found"),
    ("endmodule\n", "endmodule\nmodule spare ();\nendmodule\n", "more than one module"),
    ("endmodule\n", "", "no endmodule"),
])
def test_unreadable_or_untraceable_netlist_fails(old, new, message):
    assert old in netlist_text()
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.clock_census(netlist_text().replace(old, new))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_final.v is missing"):
        flow.census(tmp_path / "6_final.v")


# ----------------------------------------------------------------------------
# Gate-level verdict
# ----------------------------------------------------------------------------

def verdicts(tmp_path, *records):
    path = tmp_path / "verdicts.jsonl"
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def droop_verdict(passed):
    check = ["droop_cycle", 1 if passed else 0, passed, "1"]
    return {"name": "droop", "passed": passed, "checks": [check], "failures": [], "notes": []}


def test_passed_scenario_counts_no_failure(tmp_path):
    failures, line = flow.verdict(verdicts(tmp_path, droop_verdict(True)), "droop")
    assert failures == 0
    assert line.startswith("# droop: pass")


def test_failed_scenario_counts_one_failure(tmp_path):
    failures, line = flow.verdict(verdicts(tmp_path, droop_verdict(False)), "droop")
    assert failures == 1
    assert "FAILED" in line


def test_run_without_verdict_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no verdict"):
        flow.verdict(verdicts(tmp_path), "droop")


def test_verdict_of_another_scenario_fails(tmp_path):
    other = dict(droop_verdict(True), name="monitor")
    with pytest.raises(flow.FlowError, match="not the verdict of droop alone"):
        flow.verdict(verdicts(tmp_path, other), "droop")


def test_garbled_verdict_fails(tmp_path):
    path = tmp_path / "verdicts.jsonl"
    path.write_text('{"name": "droop", "passed": tru\n')
    with pytest.raises(flow.FlowError, match="not a verdict"):
        flow.verdict(path, "droop")


# ----------------------------------------------------------------------------
# Activity window
# ----------------------------------------------------------------------------
# The dumps are written here rather than kept as cases, because the project
# commits no waveform.

HEADER = """$date today $end
$version Icarus Verilog $end
$timescale
\t{unit}
$end
$scope module rumflo_ctrl $end
$var wire 1 ! ref_ck $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
$dumpall
$end
"""

BODY = """#{start}
$dumpvars
0!
$end
#{middle}
1!
#{end}
$dumpoff
x!
$end
#{after}
0!
"""


def dump(path, unit="1ps", start=1410000, end=1710000):
    path.write_text(HEADER.format(unit=unit)
                    + BODY.format(start=start, middle=(start + end) // 2, end=end, after=end + 5000))
    return path


def test_window_in_picoseconds(tmp_path):
    start, end = gate_level.cut_window(dump(tmp_path / "raw.vcd"), tmp_path / "cut.vcd")
    assert (start, end) == pytest.approx((1410.0, 1710.0))
    cut = (tmp_path / "cut.vcd").read_text()
    assert "$dumpoff" not in cut and "x!" not in cut
    assert cut.rstrip().endswith("#1710000")


def test_window_in_nanoseconds(tmp_path):
    raw = dump(tmp_path / "raw.vcd", unit="1ns", start=1410, end=1710)
    assert gate_level.cut_window(raw, tmp_path / "cut.vcd") == pytest.approx((1410.0, 1710.0))


def test_window_that_never_closed_fails(tmp_path):
    raw = dump(tmp_path / "raw.vcd")
    raw.write_text(raw.read_text().split("$dumpoff")[0])
    with pytest.raises(gate_level.GateLevelError, match="no \\$dumpoff"):
        gate_level.cut_window(raw, tmp_path / "cut.vcd")


def test_missing_dump_fails(tmp_path):
    with pytest.raises(gate_level.GateLevelError, match="the lock flag never rose"):
        gate_level.cut_window(tmp_path / "raw.vcd", tmp_path / "cut.vcd")


def test_garbled_dump_time_fails(tmp_path):
    raw = dump(tmp_path / "raw.vcd")
    raw.write_text(raw.read_text().replace("#1560000", "#15600O0"))
    with pytest.raises(gate_level.GateLevelError, match="is not a time"):
        gate_level.cut_window(raw, tmp_path / "cut.vcd")


def test_dump_without_timescale_fails(tmp_path):
    raw = dump(tmp_path / "raw.vcd")
    raw.write_text(raw.read_text().replace("$timescale", "$comment"))
    with pytest.raises(gate_level.GateLevelError, match="timescale"):
        gate_level.cut_window(raw, tmp_path / "cut.vcd")
