# ------------------------------------------------------------------------------------------
# pre_route.tcl  fillers ahead of detailed routing
# ------------------------------------------------------------------------------------------
# The router then sees them, so the routed DRC count covers them
filler_placement $::env(FILL_CELLS)
check_placement
