# ----------------------------------------------------------------------------
# fastroute.tcl  global routing layers and capacity
# ----------------------------------------------------------------------------
# Global routing keeps 30 % of each layer free (the platform keeps 5 %), so
# that detailed routing finds room near the pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
