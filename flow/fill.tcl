filler_placement $::env(FLOW_FILL_CELLS)
check_placement
