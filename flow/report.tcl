# ----------------------------------------------------------------------------
# report.tcl   one corner's slack and power on the routed controller
# ----------------------------------------------------------------------------
# The flow times both corners in one session, where a clock's latency can
# mix them. Each corner is therefore judged here in a session of its own,
# with that corner's Liberty alone, the committed constraints (5% derate
# included) and the flow's extracted parasitics. The typical session also
# reports the cells, the power from a gate-level run's switching activity
# and the routing checks.

set corner  $::env(RUMFLO_CORNER)
set liberty $::env(RUMFLO_LIBERTY)
set results $::env(RESULTS_DIR)
set report  $::env(RUMFLO_REPORT)

# ----------------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------------

proc section {title} {
    set out [open $::report a]
    puts $out "=========================================================================="
    puts $out $title
    puts $out "--------------------------------------------------------------------------"
    close $out
}

proc line {text} {
    set out [open $::report a]
    puts $out $text
    close $out
}

# ----------------------------------------------------------------------------
# Routed design at one corner
# ----------------------------------------------------------------------------

read_liberty $liberty
read_db      $results/6_final.odb
read_sdc     $::env(RUMFLO_SDC)
read_spef    $results/6_final.spef
set_propagated_clock [all_clocks]

file delete $report
line "corner $corner"
line "liberty [file tail $liberty]"

section "check_setup"
check_setup -verbose >> $report

section "report_worst_slack -max"
report_worst_slack -max -digits 3 >> $report

section "report_worst_slack -min"
report_worst_slack -min -digits 3 >> $report

section "report_checks -path_delay max"
report_checks -path_delay max -format full_clock_expanded -digits 3 >> $report

section "report_checks -path_delay min"
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $report

if {$corner ne "typ"} {
    exit
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Fill cells are left out of the count and the area.

set cells 0
set area  0.0
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
}

section "cells"
line "cells $cells"
line "cell area um2 [format %.1f $area]"

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
# Every pin takes its activity from the gate-level run's dump, which holds
# a window in lock. No global activity is set, so a pin that the dump
# misses shows as unannotated rather than as a guess.

read_vcd -scope $::env(RUMFLO_SCOPE) $::env(RUMFLO_VCD)

section "report_activity_annotation"
report_activity_annotation >> $report

section "report_power"
report_power -digits 4 >> $report

# ----------------------------------------------------------------------------
# Routing checks
# ----------------------------------------------------------------------------
# A signal net with two or more pins and no wire is unrouted.

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}

section "unrouted nets"
line "unrouted nets $unrouted"

section "check_antennas"
set antenna_nets [check_antennas]
line "antenna violations $antenna_nets"
