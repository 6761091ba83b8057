# CCII rang with X open or lightly loaded

## What we saw
The first filter and replica transients rang at 0.6 to 1 GHz, and the trim search in the filter bench
took about 7,000 time steps for 275 ns. The ccii bench had checked the loop only at its heaviest load
(1.2 kohm), where the margin was 68 to 84 deg. With X open, or loaded by 5 to 20 kohm as in the replica
and the vret buffers, the loop oscillated at every corner.

## Cause
The Miller compensation of the previous note (165 fF with about 4.2 kohm in series) puts a zero near
the crossing. With a light X load the loop gain stays high past that zero and flattens into a plateau
above the second-stage poles, so the loop crosses 0 dB again near 1 GHz with no phase left.

## Fix
The Miller capacitor is now about 250 fF (13 um square cap_cmim) with about 0.7 kohm in series, which
moves the zero above the plateau. A scratch loop test with X open, 20 kohm, 5 kohm and 1.2 kohm was
stable at all three corners. The ccii bench keeps the light case as its own figures: margin_light_deg
(X into 20 kohm) and ring_uv (X open, after a 10 uA step).

The price is speed. The Y-to-X phase at 21.5 MHz went from -6.6 to -9.6 deg at typical, which the
section resistors absorb at typical (see the note on predistortion).

## After the split into variants
The bench now steps Y of each variant that meets an open X in the filter, the follower (CCII T of
section A drives 78 kohm, the vret buffers) and the replica conveyor, and prints ring_follower_uv and
ring_replica_uv. The two-copy variant only drives the summing node of a section, so its open-X step
(ring_ccii_uv) and margin (margin_open_ccii_deg) are printed apart from margin_light_deg. In the
present cell that variant rings near 0.45 GHz with an open X (see the note on the CCII attempts).
