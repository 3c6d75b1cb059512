# ---------------------------------------------------------------------------
# pre_route.tcl  filler cells ahead of detailed routing
# ---------------------------------------------------------------------------

# The stock flow adds fillers after detailed routing, where the router's
# violation count misses them. They are placed first to avoid that.
filler_placement $::env(FILL_CELLS)
check_placement
