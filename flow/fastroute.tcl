# ----------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity adjustment
# ----------------------------------------------------------------------------
# With the tracks on the cells' grid, a 0.3 adjustment leaves the detailed
# router enough room and keeps global routing short.

set layer_adjustment 0.3

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) $layer_adjustment
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
