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

## The same search five times a corner
After the calibration-window issue, the sign-off run of .ci/run on a clean clone at commit 50a72fd
took 1781 s and 156.0 core-minutes, over the 150 of CI's budget. The replica bench had gained two
delayed windows a corner and the fault reset_ungated reruns it at every corner, but the largest
waste was older: at each nominal corner the filter, hd3, noise, model and whole benches each ran the
same trim search on the calibration path (43 to 54 s each), differing only in what they read from it.
They now run one deck with every reading (invel/calibration.py, path_search), once a corner and
sample; the first bench to reach it runs ngspice and the others wait on a lock and read its output
(invel/bench.py, run_shared), keyed by the deck and the text of every file that it includes, so a
patched cell of a planted fault or a mismatch sample's header gives a run of its own. The next run
(commit 8a9922c) gave the same value of every row, in 1548 s and 134.6 core-minutes.
