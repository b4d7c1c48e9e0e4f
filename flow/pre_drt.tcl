filler_placement $::env(FILL_CELLS)  ;# before routing, so that the router sees the filled rows
check_placement
