# CCII follower loop oscillated without compensation

## What we saw
The first ccii, a folded-cascode input stage driving the push device directly and the pull device
through its current-mode drive, had no compensation beyond the capacitance of the push gate node `a`.
In the ccii bench it oscillated at about 160 MHz with X loaded by 1.2 kohm and 50 fF. The broken loop
at the typical corner showed 47 dB of DC gain, a crossing near 700 MHz and a phase margin of -35 deg.

## Cause
Node `a` set the dominant pole near 3 MHz, but four other poles sat between 0.3 and 2 GHz: the X node
(1.2 kohm against the wire, the pair's gate and the cascode drains), the two nodes of the pull drive
(`m` and `g`), the folding node and the mirror. The pull drive carries two thirds of the output
transconductance, so its lag counts almost in full. Taking the 50 fF wire off X recovered only 6 deg,
so the load is not the main culprit.

## Fix
A Miller capacitor from `a` to X with a series rppd splits the X pole from the dominant one and puts a
left-half-plane zero near the crossing. With 120 fF and 5.5 kohm the nominal margin was 53 deg or more
at every corner, but ten mismatch samples at the typical corner went down to 30 deg, because each
sample moves the idle current of the push and pull devices. The cell now uses 165 fF and about
4.2 kohm. Nominal margins are 68 to 84 deg over the corners, and the same ten samples stay between 72
and 87 deg. The price is speed, because every pole listed above stays where it was (see the note on the CCII
bandwidth budget).
