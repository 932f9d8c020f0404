# ----------------------------------------------------------------------------
# fill.tcl: filler cells ahead of detailed routing
# ----------------------------------------------------------------------------
# Fillers go in before the router so that it sees their rails. The list holds
# no decap cell, whose Metal1 would meet the routes.
filler_placement $::env(FILL_CELLS)
check_placement
