# ----------------------------------------------------------------------------
# fastroute.tcl    global routing layers for cal_sar
# ----------------------------------------------------------------------------

# Sourced by the flow's floorplan step (FASTROUTE_TCL). Signals use Metal2 to
# Metal5; the global router leaves 30 % of each layer's tracks to the
# detailed router, which then converges in a few passes.

set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
