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

## Over the core budget after the calibration-window issue
The sign-off run of .ci/run on a clean clone at commit 50a72fd took 1781 s and 156.0 core-minutes, over
the 150 of CI's budget. The replica bench had gained two delayed windows a corner, and the fault
reset_ungated reruns it at every corner. The whole bench took 910 to 1080 s a corner and hd3 335 to
394 s.

A first fix let the filter, hd3, noise, model and whole benches read one trim search a corner from a
record keyed by the deck and its files (134.6 core-minutes at commit 8a9922c, every figure equal). It
was taken out, since benches share no results and write no cache.

The fix that stands shortens the two longest transients:

- The whole bench runs its 5 MHz and 60 MHz tones at once, 20 uA peak each so that their sum peaks at
  the hd3 row's 40 uA, and reads both in one 200 ns window that starts 200 ns after them. Every mixing
  product is a multiple of 5 MHz, so none leaks into either bin. The transient ends at 1.2 us instead
  of 1.55 us. At typical and slow (`signoff sim` whole) rejection was 47.26 and 48.43 dB against 47.28
  and 48.40 dB with the tones in turn, the phase at 5 MHz -36.97 and -37.06 deg against -36.89 and
  -37.06 deg, and the runs took 699 and 756 s against 1001 and 1079 s.
- The hd3 transient takes steps of at most 1 ns, as the whole bench does, instead of the 0.2 ns that
  its print step implied. At typical hd3 was -58.374 dBc against -58.369 dBc and took 179 s against
  251 s (the bench's deck run alone).

The sign-off run of .ci/run on a clean clone at commit 2b1d8ef, with both changes, took 1619 s and
137.4 core-minutes; every row's figure was that of the run at 50a72fd except rejection (47.26 / 48.43 /
47.75 dB against 47.28 / 48.40 / 47.63 dB) and hd3 (within 0.01 dB). Judging section B alone at the
search's code then added a trim search a corner to the biquad_hq configuration. The run at commit
af32bfb took 1438 s and 119.6 core-minutes with the same figures. The run at commit 0ab2174, with the
same benches, took 1437 s and 131.4 core-minutes, so runs of the same work spread by about 18
core-minutes, and the first of them shared the machine with other simulations.

We also looked at the top cell's operating point, which takes about 25 s of each .ac run through
dynamic gmin stepping (2661 iterations), and about 3 s of each search trial. Direct Newton does not
converge from zero, and nodesets of the switch driver, comparator, replica, bias or either section
alone did not help; only a nodeset of every node converged at once (12 iterations). Source stepping
took 16 to 18 s against 25 s, too little to change how the operating point is found.
