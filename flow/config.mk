# ----------------------------------------------------------------------------
# config.mk   loop controller settings for the stock OpenROAD flow
# ----------------------------------------------------------------------------

RUMFLO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RUMFLO_ROOT := $(abspath $(RUMFLO_FLOW)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME     = rumflo_ctrl
export DESIGN_NICKNAME = rumflo_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(sort $(wildcard $(RUMFLO_ROOT)/rtl/*.sv))
export SDC_FILE        = $(RUMFLO_FLOW)/constraint.sdc

# The platform reads the first -period in the SDC as the ABC target, and
# this SDC gives its periods as Tcl variables, so the target is set here.
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Area-led mapping gives about 15% fewer cells, and detailed routing time
# follows the cell count.
export ABC_AREA = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow repairs setup and hold at both corners in one session. The bench
# then judges each corner in a session of its own (report.tcl).

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold is repaired on estimated parasitics and never after detailed routing.
# The platform's layer capacitances are half again the extraction's, which
# slows the free-running tree and its paths more than the gated registers'
# clocks, so paths into gated registers lost up to 80 ps of hold at the
# fast corner once routed. The margin covers that loss and the 50 ps that
# the routed controller must keep.
export HOLD_SLACK_MARGIN = 0.15

# Hold repair keeps a delay cell only where setup slack stays above this
# margin, and setup repair works to it as well. The bus's 0 ns hold against
# the gated registers' late clock then takes its delay cells where setup can
# spare them, and the write decode keeps the plan's 1 ns at the slow corner.
export SETUP_SLACK_MARGIN = 1.0

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export MAKE_TRACKS      = $(RUMFLO_FLOW)/make_tracks.tcl

# A site of padding either side keeps neighbouring cells' pins off adjacent
# Metal2 tracks. On this controller it took pin access from 4.5 to 0.5
# CPU-minutes and the detailed router's first pass from 3,450 to 2,260
# violations.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
# The Liberty's fanout limit of 8 holds on clock nets too, so a leaf cluster
# takes at most 8 sinks and the root gets buffers every 100 um.

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform builds its tree of sg13g2_buf_16 cells, which took 1.54 mW of
# the controller's 3.51 mW in lock. The tree of the two smaller buffers
# takes 0.61 mW and still closes timing at both corners.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
# Decap cells break the kit's M1.b rule, so the fill is filler cells alone.

export FASTROUTE_TCL = $(RUMFLO_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

# ----------------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------------
# The metrics that every stage would report are skipped, because the bench
# judges the routed design in sessions of its own. The detailed router
# stops after a fixed count of iterations rather than at a time, so a
# route that does not converge leaves its violations in the report and
# fails the bench. Its seed is fixed, so a rerun routes the same.

export SKIP_REPORT_METRICS          = 1
export DETAILED_ROUTE_END_ITERATION = 24
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
export OR_SEED                      = 1
