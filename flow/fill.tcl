# Fill ahead of detailed routing, so the router checks the filled rows too
filler_placement $::env(FILL_CELLS)
check_placement
