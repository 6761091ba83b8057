# CCII attempts at the copy and phase targets

The conveyor now comes in four variants built from the same parts: `ccii` (two z copies, CCII S),
`ccii_single` (one copy, CCII 1 and the output conveyor), `ccii_follower` (no copy, CCII 2, 0, T and the
vret buffers) and `ccii_replica` (one copy, identical X and z1 branches, larger input devices). The
first cut drew about 0.8 mA in twenty unused z copies, which the variants remove.

We made three attempts at the two targets that the first cut misses by far:
- the coefficient copies (z1 and z2 of CCII S, z1 of CCII 1) within 1% sigma of their X current, aim 0.7%;
- the Y-to-X phase at 21.5 MHz within 0.4 deg of its typical value over the corners and crossings, at
  idle and with 70 uA into and out of X, and abs(Z_X) at 21.5 MHz well below 93 ohm.

Both targets are still missed after the third attempt. The cell keeps attempt 3.

## What each attempt changed

| | Output branch (each of X, z1, z2) | Pull drive | Input and compensation |
|---|---|---|---|
| First cut | push 10.2 x 0.13, pull 6.4 x 0.13, 40 uA idle | I0 60 uA, gate diode 3.2 x 0.13 | tail 60 uA, 250 fF with 0.7 kohm |
| Attempt 1 | push 8 x 0.5, pull 4.5 x 0.5, 25 uA idle | I0 33 uA, gate diode 1.5 x 0.5 (1:3) | tail 60 uA, 380 fF with 1.2 kohm |
| Attempt 2 | push 14 x 0.2, pull 6 x 0.5, 40 uA idle | I0 60 uA, gate diode 3 x 0.5 (1:2) | tail 60 uA, 340 fF with 0.7 kohm; replica pair 24 x 1.5 |
| Attempt 3 | as attempt 2 | as attempt 2 | tail 80 uA, 380 fF with 0.4 kohm; replica pair 18 x 2 |

In attempts 2 and 3 the replica variant has its own input stage (pair 24 x 1.5 or 18 x 2 um, mirror
4 x 2 um) and its own compensation (540 fF with 1.2 kohm). Widths and lengths are in um.

Attempt 1 went for matching first and lost the loop (see the note on long output devices). Attempt 2
lengthened only the pull device, whose gate sits on a diode node, and kept the push device short.
Attempt 3 raised the tail current by a third to win back loop speed, and lowered the series resistor so
that a follower with an open X stays damped.

## Results

The copy error is printed per sample at 40 uA into X (in) and out of X (out), so the offset current of
each z is included. The commands were run from the project root:

- corners: `signoff sim signoff/invel.toml ccii --corner typical,slow,fast -j 3`
- mismatch: `signoff sim signoff/invel.toml ccii --corner typical --samples 10 -j 3`
- crossings: `signoff sim crossings/invel.toml ccii --corner slow_cold_high,fast_hot_low,fast_wcs,slow_bcs -j 3`

The first cut was run with the same bench after the split into variants, its mismatch run with an
earlier version that printed the same copy and offset figures. Sample 4 of that run was voided (see the
note on the pull limit under mismatch), so its sigmas come from nine samples.

| Figure | First cut | Attempt 1 | Attempt 2 | Attempt 3 |
|---|---|---|---|---|
| copy sigma z1 in / out, % | 16.0 / 6.8 | 3.9 / 1.4 | 3.6 / 3.3 | 6.7 / 4.1 |
| copy sigma z2 in / out, % | 10.1 / 5.3 | 6.8 / 1.1 | 3.1 / 2.3 | 6.3 / 4.4 |
| copy sigma of CCII 1 in / out, % | 13.7 / 4.7 | 4.6 / 1.3 | 4.5 / 3.2 | 4.7 / 1.6 |
| Y-to-X phase idle / +70 / -70 uA, typical, deg | -9.6 / -13.8 / -12.4 | -18.6 / -28.7 / -40.4 | -12.4 / -16.1 / -15.6 | -11.7 / -15.3 / -14.4 |
| same, slow, deg | -11.4 / -43.3 / -15.2 | -22.0 / -61.2 / -47.4 | -14.5 / -24.5 / -21.8 | -13.8 / -23.4 / -20.5 |
| same, fast, deg | -8.6 / -10.7 / -8.8 | -16.9 / -23.2 / -37.4 | -11.3 / -13.8 / -11.7 | -10.7 / -13.2 / -10.9 |
| idle phase over the four crossings, deg | -9.2 to -9.8 | not run | -11.9 to -12.8 | -11.4 to -12.1 |
| phase with 70 uA over the crossings, deg | -10.4 to -16.1 | not run | -13.2 to -20.2 | -12.3 to -18.9 |
| abs(Z_X) typical / slow / fast, ohm | 93 / 119 / 79 | 230 / 287 / 203 | 116 / 145 / 102 | 107 / 135 / 94 |
| phase margin, heaviest load, typical / slow / fast, deg | 68.4 / 69.3 / 63.1 | 72.3 / 72.3 / 69.5 | 60.9 / 70.5 / 60.1 | 59.8 / 67.1 / 55.9 |
| light-load margin, worst of the three corners, deg | 54.8 | -80.8 | 54.2 | 46.2 |
| R_X at idle, typical, ohm | 6.1 | 8.5 | 5.4 | 4.0 |
| replica Y-to-X offset sigma, mV | 4.0 | 3.8 | 2.2 | 1.6 |
| idle current ccii / single / follower / replica, typical, uA | 389 / 348 / 307 / 348 | 314 / 283 / 252 / 283 | 407 / 360 / 313 / 360 | 407 / 361 / 314 / 361 |

The phase margin is the worst over all four variants at 0 and +/-70 uA into 1.2 kohm. The light-load
margin is the worst over the follower and the replica with an open X and with 20 kohm, and the two-copy
variant with 20 kohm. It comes from the final bench for the first cut and attempt 3. Attempts 1 and 2
were run with an earlier bench that also took the two-copy variant with an open X. Over the crossings
the light-load margin falls to 51.0 deg for the first cut and 41.0 deg for attempt 3 (slow_bcs).

Attempts 2 and 3 use the same output branches, yet their ten-sample copy sigmas differ by up to a
factor of two. Ten samples estimate a sigma only to about 25%, and the two runs draw different
mismatch for every device. A run of 20 samples of attempt 3
(`signoff sim signoff/invel.toml ccii --corner typical --samples 20 -j 3`) is the better figure for
both:

| Figure, attempt 3, 20 samples | Sigma |
|---|---|
| copy z1 in / out | 6.2% / 4.4% |
| copy z2 in / out | 6.1% / 4.1% |
| copy of CCII 1 in / out | 6.6% / 2.5% |
| replica Y-to-X offset | 2.0 mV |
| phase margin, heaviest load | 56.6 deg worst, 1.8 deg sigma |

## Where the targets stand

- Copies: about 6% into X and 2.5 to 4.4% out of X, against 1%. The note on the copy matching limit
  shows that 0.5% per device needs gates that would put a pole below 50 MHz into the loop.
- Phase: the idle phase at typical is -11.7 deg, 2.0 deg more negative at the slow corner and 1.0 deg
  less at the fast corner. Over the four crossings the idle phase stays within 0.4 deg of typical, but
  with 70 uA through X it spreads by up to 11.6 deg at the slow corner. abs(Z_X) is 94 to 135 ohm,
  no better than the first cut.
- No unused z copy remains.
- The replica's Y-to-X offset is 2.0 mV sigma over 20 samples, against about 1.5 mV.
- Kept: phase margin 55.9 deg or more at the heaviest load at every corner and crossing, R_X 2.9 to
  8.7 ohm at idle, X within 4.3 mV of Y with 70 uA at both ends of the window at every corner, and
  407 uA idle for the two-copy variant at typical. r_out rose from 0.10 to 0.38 Mohm to 0.15 to
  0.51 Mohm, still short of 1 Mohm.

The phase target cannot be met by this loop. Its crossing at the 1.2 kohm load is near 0.1 GHz because
the Miller capacitor is set by the margin at light loads, and the second stage has a gain of only
about one into 1.2 kohm. The spread follows the spread of gm over corners and bias points, so a phase
within 0.4 deg needs a crossing near 1 GHz at every bias point. The note on cascode compensation
records why the faster loop was not stable with the current-mode pull drive.

## Open points

- The two-copy variant with an open X has a margin of 35 to 53 deg at most corners and crossings, but
  -31 deg at slow_bcs, and rings near 0.45 GHz (ring_ccii_uv up to 55 mV after a 10 mV step). It only
  drives a summing node in the filter, so the bench prints this case apart as margin_open_ccii_deg.
  The follower and the replica, which do see an open X, keep 40 deg or more and ring by less than
  11 uV.
- The error budget of the edge needs revisiting with copies at 2.5 to 6.6% and a slow-corner phase
  2 deg off typical.
