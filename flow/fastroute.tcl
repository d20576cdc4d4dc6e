# ----------------------------------------------------------------------------
# fastroute.tcl   global routing layers and capacity adjustment
# ----------------------------------------------------------------------------
# Global routing takes 70% of each layer's tracks off, which spreads the
# guides up to Metal4 and Metal5. With 30% off, the detailed router's first
# pass left 3,450 violations on Metal2 and took 16 CPU-minutes; with 70% off
# it left 2,170 and took 10. At 90% global routing overflows.

set layer_adjustment 0.7

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) $layer_adjustment
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
