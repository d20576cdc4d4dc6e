# ----------------------------------------------------------------------------
# constraint.sdc   loop controller clocks, ports and watchdog crossing
# ----------------------------------------------------------------------------

current_design rumflo_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# div16 is timed at the ring's highest rate over 16 (1.31 GHz at the fast
# corner), so the watchdog closes in every band.

set ref_period   10.0
set div16_period 12.2

create_clock -name ref_ck -period $ref_period   [get_ports ref_ck]
create_clock -name div16  -period $div16_period [get_ports div16]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# TDC outputs
# ----------------------------------------------------------------------------
# The TDC sets p, q and t within tdc_settle of the reference rise and holds
# them until the next rise. At the slow corner q meets it from 0.45 GHz,
# settles up to 0.22 ns later at 0.4 GHz and up to 1.20 ns later at band
# search's first code, still before the falling edge (Rumflo datasheet,
# section 4.1). The controller captures them on the falling edge, so they
# are constrained from that edge: they change half a period plus tdc_settle
# after it at the latest and half a period after it at the earliest. The
# budget is taken at the port, the receiver's output, where the TDC takes
# its reference too.

set tdc_settle 3.5
set tdc_ports  [get_ports {p[*] q[*] t[*]}]

set_input_delay -clock ref_ck -clock_fall -max [expr {$ref_period / 2 + $tdc_settle}] $tdc_ports
set_input_delay -clock ref_ck -clock_fall -min [expr {$ref_period / 2}]               $tdc_ports

# ----------------------------------------------------------------------------
# Register bus and outputs
# ----------------------------------------------------------------------------

set port_budget [expr {0.3 * $ref_period}]
set bus_ports   [get_ports {bus_addr[*] bus_write bus_wdata[*]}]

set_input_delay  -clock ref_ck -max $port_budget $bus_ports
set_input_delay  -clock ref_ck -min 0.0          $bus_ports
set_output_delay -clock ref_ck -max $port_budget [all_outputs]
set_output_delay -clock ref_ck -min 0.0          [all_outputs]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# rst_n and dco_on each enter through two ref_ck flip-flops. Their paths to
# the first flip-flop are bounded in data path alone, with no hold check.

set async_ports [get_ports {rst_n dco_on}]
set async_bound [expr {0.2 * $ref_period}]

set_input_delay -clock ref_ck 0.0 $async_ports
set_max_delay   -ignore_clock_latency -from $async_ports $async_bound
set_false_path  -hold -from $async_ports

# ----------------------------------------------------------------------------
# Watchdog crossing
# ----------------------------------------------------------------------------
# The reference watchdog is the only logic on div16. Its paths to and from
# ref_ck are the crossing of the plan: the Gray count into the div16
# samples, the ring enable and reset into the div16 side's clear, and the
# loss flag into the asynchronous set of ref_lost's two flip-flops. Two
# flip-flops resolve each on the far side, so each path is bounded in data
# path alone, with no hold check. A pattern that matches nothing stops the
# flow, so that no exception widens to a whole clock.

proc watchdog_cells {pattern} {
    set cells [get_cells reference_watchdog.$pattern]
    if {[llength $cells] == 0} {
        error "constraint.sdc: no watchdog cell matches $pattern"
    }
    return $cells
}

set crossing_bound [expr {0.5 * $ref_period}]
set gray_samples   [watchdog_cells {stage*}]
set clear_stages   [watchdog_cells {release_stage*}]
set loss_flag      [watchdog_cells {loss*}]

set_max_delay  -ignore_clock_latency -from [get_clocks ref_ck] -to $gray_samples $crossing_bound
set_false_path -hold                 -from [get_clocks ref_ck] -to $gray_samples
set_max_delay  -ignore_clock_latency -from [get_clocks ref_ck] -to $clear_stages $crossing_bound
set_false_path -hold                 -from [get_clocks ref_ck] -to $clear_stages
set_max_delay  -ignore_clock_latency -from $loss_flag $crossing_bound
set_false_path -hold                 -from $loss_flag
