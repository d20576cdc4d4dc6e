#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   loop controller through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
threads=2

: "${FLOW_HOME:?FLOW_HOME must name the stock flow}"
platform="$FLOW_HOME/platforms/ihp-sg13g2"
results="$work/results/ihp-sg13g2/rumflo_ctrl/base"
reports="$work/reports/ihp-sg13g2/rumflo_ctrl/base"

# Yosys's abc hangs where TMPDIR is long. A calling make's flags must not
# reach the flow's own make.
export TMPDIR=/tmp
unset MAKEFLAGS MFLAGS MAKELEVEL

# Every run starts from a clean folder, so no stage of an earlier run is reused.
rm -rf "$work"
mkdir -p "$work"

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

# OpenROAD runs two threads and make one step at a time, so the run never
# takes more than two cores.
make -C "$FLOW_HOME" -j1 \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=$threads \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

for corner in slow fast typ; do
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
done
