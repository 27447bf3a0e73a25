# ----------------------------------------------------------------------------
# fastroute.tcl    Global routing layers and capacity
# ----------------------------------------------------------------------------

# Hold back 30% of each layer from global routing. Together with tracks on
# the cells' grid, signoff help closing reports a third of the routing time.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
