# Fillers go in ahead of detailed routing, so the router sees them and leaves them clean.
filler_placement $::env(FILL_CELLS)
check_placement
