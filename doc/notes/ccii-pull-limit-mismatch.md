# CCII loop opened at +70 uA in one mismatch sample

## What we saw
The ccii bench with ten mismatch samples at the typical corner
(`signoff sim signoff/invel.toml ccii --corner typical --samples 10`, first cut with the variants
split out) voided sample 4: the loop gain of the two-copy conveyor with 70 uA flowing into X had no
0 dB crossing. A rerun of that sample's deck showed a DC loop gain of -7 dB at that bias point, against
37 to 46 dB in the other cells of the same sample.

## Cause
At +70 uA the push device is nearly off and the pull devices carry the whole current through the
current-mode pull drive. The short pull devices (6.4 x 0.13 um) mismatch by about 7% each in current, so the
pull device of the X branch can come out well below its z copies while the pull drive tops out at
2 I0 = 120 uA shared by three branches. In that sample the X branch could not sink 70 uA and the
loop ran into the limit.

## Fix
The pull devices are now 6 x 0.5 um (four 1.5 um fingers) with a 3 x 0.5 um gate diode, which cuts
their mismatch to about 2.7%. The ccii bench now checks the loop of every variant at all three bias
points, so a sample that opens the loop voids the run. Over 20 samples at the typical corner
(`signoff sim signoff/invel.toml ccii --corner typical --samples 20 -j 3`) no loop opened and the worst
margin at the heaviest load was 56.6 deg.
