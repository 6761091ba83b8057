# Trim search on the whole top cell filled CI

## What we saw
The first sign-off runs took 21 to 38 minutes on 8 cores and about 270 core-minutes. Each of the 27
filter runs spent 215 to 500 s in the trim search, five transients of the whole top cell, before its
.ac took a few seconds.

## Cause
The search needs only the calibration path, but each transient carried both sections, thirteen
conveyors and 29 trim arrays, and the clock kept the time step short throughout.

## Fix
The filter, hd3 and noise benches now find the code on a deck of the calibration path alone (bias
cell, switch driver, replica and comparator, with the code lines loaded as in the top cell), then
run the top cell held at that code with the controller idle. Each deck is a valid draw of its own
devices. A filter run at typical went from 215 s to 66 s, hd3 from 401 s to 187 s and noise from
181 s to 55 s (`signoff sim` at typical, one at a time). The whole bench still runs the controller on
the whole top cell, since that is its purpose.
