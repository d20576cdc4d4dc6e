# ----------------------------------------------------------------------------
# make_cases.py   writes the flow bench's report excerpts in this folder
# ----------------------------------------------------------------------------
# The excerpts keep the layout of report.tcl's corner reports and of the
# detailed router's DRC report, with the path tables cut to their slack
# lines. Run from this folder.

from pathlib import Path

EQUALS = "=" * 74
DASHES = "-" * 74
TABLE  = "-" * 77
REG    = "frequency_detector.sum16[16]$_DFF_PN0_"


# ----------------------------------------------------------------------------
# Report pieces
# ----------------------------------------------------------------------------

def section(title, body):
    return f"{EQUALS}\n{title}\n{DASHES}\n{body}"


def path(start, end, group, kind, corner, slack, required, arrival):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start}
Endpoint: {end}
Path Group: {group}
Path Type: {kind}
Corner: {corner}

Fanout     Cap    Slew   Delay    Time   Description
{TABLE}
                                {arrival:7.3f}   data arrival time

                                {required:7.3f}   data required time
{TABLE}
                                {required:7.3f}   data required time
                                {-arrival:7.3f}   data arrival time
{TABLE}
                                {slack:7.3f}   slack ({verdict})


"""


def report(corner, liberty, setup, hold, extra=""):
    """A corner report; SETUP and HOLD are lists of (start, end, group, slack, required, arrival)."""
    worst_setup = min(p[3] for p in setup)
    worst_hold = min(p[3] for p in hold)
    paths = lambda found, kind: "".join(
        path(s, e, g, kind, corner, slack, required, arrival)
        for s, e, g, slack, required, arrival in found)
    return (f"corner {corner}\nliberty {liberty}\n"
            + section("check_setup", "")
            + section("report_worst_slack -max", f"worst slack max {worst_setup:.3f}\n")
            + section("report_worst_slack -min", f"worst slack min {worst_hold:.3f}\n")
            + section("report_checks -path_delay max", paths(setup, "max"))
            + section("report_checks -path_delay min", paths(hold, "min"))
            + extra)


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

SUM16_SLOW  = ("frequency_detector.phase_now[0]$_DFF_PN0_", REG, "ref_ck", 0.412, 11.105, 10.693)
RESET_SLOW  = ("rst_n (input port clocked by ref_ck)", "reset_sync.stage$_DFF_PN0_", "path delay", 1.430, 1.710, 0.280)
LOSS_SLOW   = ("reference_watchdog.sample[2]$_DFF_PN0_", "reference_watchdog.loss$_DFF_PN0_", "div16", 10.820, 12.110, 1.290)
CLEAR_SLOW  = ("reset_sync.rst_sync_n$_DFF_PN0_", "lut_calibration.hits[6][0]$_DFFE_PN0P_", "asynchronous", 0.160, 1.520, 1.680)
BUS_SLOW    = ("bus_write (input port clocked by ref_ck)", "register_block.preset_fine[0]$_DFFE_PN0P_", "ref_ck", 0.063, 1.480, 1.543)
GRAY_SLOW   = ("reference_watchdog.stage[1]$_DFF_PN0_", "reference_watchdog.sample[1]$_DFF_PN0_", "div16", 0.071, 0.420, 0.491)
TDC_FAST    = ("p[3] (input port clocked by ref_ck)", "p_held[3]$_DFF_NN0_", "ref_ck", 2.310, 15.620, 13.310)
SUM16_FAST  = ("frequency_detector.phase_now[0]$_DFF_PN0_", REG, "ref_ck", -0.087, 10.541, 10.628)
BUS_FAST    = ("bus_write (input port clocked by ref_ck)", "register_block.preset_fine[0]$_DFFE_PN0P_", "ref_ck", 0.215, 0.910, 1.125)
GRAY_FAST   = ("reference_watchdog.stage[1]$_DFF_PN0_", "reference_watchdog.sample[1]$_DFF_PN0_", "div16", 0.118, 0.230, 0.348)
SUM16_TYP   = ("frequency_detector.phase_now[0]$_DFF_PN0_", REG, "ref_ck", 1.904, 10.870, 8.966)
BUS_TYP     = ("bus_write (input port clocked by ref_ck)", "register_block.preset_fine[0]$_DFFE_PN0P_", "ref_ck", 0.131, 1.120, 1.251)
SUM16_WORSE = ("frequency_detector.phase_now[0]$_DFF_PN0_", REG, "ref_ck", -0.250, 10.100, 10.350)
RESET_LATE  = ("rst_n (input port clocked by ref_ck)", "reset_sync.stage$_DFF_PN0_", "path delay", 0.130, 1.710, 1.580)

POWER = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             6.100e-04  1.200e-04  1.000e-05  7.400e-04  29.8%
Combinational          5.400e-04  8.600e-04  1.800e-05  1.418e-03  57.2%
Clock                  1.500e-04  1.700e-04  2.000e-06  3.220e-04  13.0%
Macro                  0.000e+00  0.000e+00  0.000e+00  0.000e+00   0.0%
Pad                    0.000e+00  0.000e+00  0.000e+00  0.000e+00   0.0%
----------------------------------------------------------------
Total                  1.300e-03  1.150e-03  3.000e-05  2.480e-03 100.0%
                          52.4%      46.4%       1.2%
"""

ANNOTATION = """vcd          41277
unannotated      0
"""

DRC = """violation type: Short
\tsrcs: net:_04512_ net:_04517_
\tcongestion information: 
\tbbox = ( 212.64, 98.28 ) - ( 212.85, 98.49 ) on Layer Metal2
violation type: Metal2.b
\tsrcs: net:_10233_ net:clknet_leaf_12_ref_ck
\tbbox = ( 401.28, 310.17 ) - ( 401.52, 310.38 ) on Layer Metal2
violation type: Cut Spacing
\tsrcs: net:_00871_ net:_00872_
\tbbox = ( 55.20, 17.85 ) - ( 55.62, 18.06 ) on Layer Via1
"""


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def main():
    slow = report("slow", "sg13g2_stdcell_slow_1p08V_125C.lib",
                  [SUM16_SLOW, RESET_SLOW, LOSS_SLOW], [CLEAR_SLOW, BUS_SLOW, GRAY_SLOW])
    fast = report("fast", "sg13g2_stdcell_fast_1p32V_m40C.lib",
                  [TDC_FAST, SUM16_FAST], [BUS_FAST, GRAY_FAST])
    typical = report("typ", "sg13g2_stdcell_typ_1p20V_25C.lib", [SUM16_TYP], [BUS_TYP],
                     section("cells", "cells 5120\ncell area um2 61432.8\n")
                     + section("report_activity_annotation", ANNOTATION)
                     + section("report_power", POWER)
                     + section("unrouted nets", "unrouted nets 0\n")
                     + section("check_antennas", "antenna violations 2\n"))
    cases = {
        "corner_slow.rpt": slow,
        "corner_fast.rpt": fast,
        "corner_typ.rpt": typical,
        "5_route_drc.rpt": DRC,
        "worse_path_first.rpt": report("slow", "slow.lib", [SUM16_WORSE, RESET_LATE], [GRAY_SLOW]),
        "worse_path_last.rpt": report("slow", "slow.lib", [RESET_LATE, SUM16_WORSE], [GRAY_SLOW]),
        "no_hold_section.rpt": slow[:slow.index(f"{EQUALS}\nreport_checks -path_delay min")],
        "garbled_slack.rpt": slow.replace("  0.412   slack (MET)", "  0.4   1slack (MET)"),
        "wrong_verdict.rpt": fast.replace(" -0.087   slack (VIOLATED)", "  0.087   slack (VIOLATED)"),
        "unclocked_input.rpt": slow.replace(
            f"check_setup\n{DASHES}\n",
            f"check_setup\n{DASHES}\nWarning: There is 1 input port missing set_input_delay.\n  dco_on\n"),
        "garbled_power.rpt": typical.replace("Total                  1.300e-03", "Total                  1.3O0e-03"),
        "drc_garbled.rpt": DRC.replace("violation type: Metal2.b", "violat"),
        "unannotated_pins.rpt": typical.replace("unannotated      0", "unannotated     36"),
        "guessed_activity.rpt": typical.replace("unannotated      0", "unannotated      0\nuser           120"),
        "garbled_activity.rpt": typical.replace("vcd          41277", "vcd          41,277"),
        "no_dump_activity.rpt": typical.replace("vcd          41277", "vcd              0"),
        "no_area.rpt": typical.replace("cell area um2 61432.8\n", ""),
    }
    for name, text in cases.items():
        Path(name).write_text(text)


if __name__ == "__main__":
    main()
