# =============================================================================
#  fastroute.tcl                 global routing layers and capacity
# =============================================================================

# Capacity is cut by 30 %, against the platform's 5 %, to leave the detailed
# router room on the cell-grid tracks.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
