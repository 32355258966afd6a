# =============================================================================
#  pre_route.tcl                 filler cells ahead of detailed routing
# =============================================================================

# Fillers are placed before detailed routing, so the router works around
# them and the later fill step finds no gap.
filler_placement $::env(FILL_CELLS)
check_placement
