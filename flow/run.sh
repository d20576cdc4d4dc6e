#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   loop controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# 'run.sh' runs the flow, writes the routed netlist for the gate-level run
# and judges the slow and fast corners. 'run.sh typ DUMP' then judges the
# typical corner, with the power from the gate-level run's dump DUMP.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
threads=2

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/rumflo_ctrl/base"
reports="$work/reports/ihp-sg13g2/rumflo_ctrl/base"
logs="$work/logs/ihp-sg13g2/rumflo_ctrl/base"

# Yosys's abc hangs where TMPDIR is long. A calling make's flags must not
# reach the flow's own make.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

# ----------------------------------------------------------------------------
# One corner a session
# ----------------------------------------------------------------------------

judge() {
    corner=$1
    case $corner in
        slow) liberty="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
        fast) liberty="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
        typ)  liberty="$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib" ;;
    esac
    RUMFLO_CORNER=$corner \
    RUMFLO_LIBERTY="$liberty" \
    RUMFLO_SDC="$root/flow/constraint.sdc" \
    RUMFLO_REPORT="$reports/corner_$corner.rpt" \
    RESULTS_DIR="$results" \
        openroad -exit -no_init -threads $threads "$root/flow/report.tcl" \
        > "$work/corner_$corner.log" 2>&1 || {
        tail -n 40 "$work/corner_$corner.log" >&2
        echo "run.sh: the $corner corner report failed" >&2
        exit 1
    }
}

# ----------------------------------------------------------------------------
# Typical corner with the gate-level dump
# ----------------------------------------------------------------------------

if [ "${1:-}" = typ ]; then
    dump=${2:?run.sh typ needs the dump of the gate-level run}
    [ -s "$dump" ] || { echo "run.sh: $dump is missing or empty" >&2; exit 1; }
    RUMFLO_VCD="$dump" RUMFLO_SCOPE=rumflo_ctrl judge typ
    exit 0
fi
[ $# -eq 0 ] || { echo "usage: run.sh [typ DUMP]" >&2; exit 2; }

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# Every run starts from a clean folder, so no stage of an earlier run is reused.
rm -rf "$work"
mkdir -p "$work"

# OpenROAD runs two threads and make one step at a time, so the run never
# takes more than two cores. The target stops at the final report, which
# writes the routed netlist and its parasitics, and leaves out the GDS.
make -C "$FLOW_HOME" -j1 \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=$threads \
    "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}

for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || { echo "run.sh: the flow left no $file" >&2; exit 1; }
done

# ----------------------------------------------------------------------------
# Netlist for the gate-level run
# ----------------------------------------------------------------------------

RUMFLO_DATABASE="$results/6_final.odb" \
RUMFLO_NETLIST="$work/routed.v" \
    openroad -exit -no_init "$root/flow/netlist.tcl" > "$work/netlist.log" 2>&1 || {
    tail -n 40 "$work/netlist.log" >&2
    echo "run.sh: the routed netlist could not be written" >&2
    exit 1
}

judge slow
judge fast
