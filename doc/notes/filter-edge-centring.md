# Edge centred over the corners and the mismatch samples

## What we saw
With the extracted section B in place the filter bench put the nominal edges at 20.41, 20.28 and
21.64 MHz (typical, slow, fast), and 12 of the 24 mismatch samples fell outside 19.78 to 21.42 MHz.
All eight fast samples were just above the window. The samples also sat about 1% above their nominal
corner on average, and four of the slow samples had a passband dip deeper than 0.5 dB, which puts the
-0.5 dB edge near 14 MHz.

## Cause
The replica calibrates R1 C1 but not the conveyors' excess phase, which differs by corner, so the
fast edge stays about 6% above the slow one after calibration. The earlier fit had been centred on
the schematic core and then scaled by hand for the extracted one.

## Fix
Section A was fitted again around the extracted section B (sizing/predistort.py holds section B's
resistors when the netlist carries the extracted core), with a term for the deepest passband dip at
each corner. The replica's R1 units were shortened by 2% (size_replica EDGE_CENTRE), so calibration
puts every array 2% above the prototype C and the edges move down together. Section B's drawing did
not change.

The filter bench (`signoff sim` filter, 8 samples at each corner) then gave nominal edges of 20.08,
19.81 and 20.80 MHz on codes 15, 7 and 25, and 7 of the 23 samples that ran outside the window:
two at typical (19.46 MHz, and 14.64 MHz in the passband dip), three at slow (19.17, 19.46 and
13.58 MHz) and two at fast (21.45 and 21.54 MHz). The fast code moved by two, not one, so the fast
edge fell 3.9% rather than 2%.

Lowering the edge brings section B's peak below 18 MHz, where the ripple row ends, so the nominal
ripple rose to 0.39, 0.47 and 0.57 dB (limit 0.6). The margin left on ripple is what limits any
further shift.

At the reset code one slow sample found no operating point in 10 minutes. The uncalibrated edge is
judged at the nominal corners alone, so the bench now sweeps the reset code only there.

## Measured again with corrected benches
Two bench changes followed the third attempt, with no change to the design. The transients that read
the replica ramp moved from gear to trapezoidal integration, since gear at reltol 1e-4 read the slow
ramp 4.5 mV low (note: Gear integration misread the replica ramp), and the filter's resistor copies
moved to a deck of their own, which draws every mismatch sample afresh. The sign-off run of .ci/run
on a clean clone at commit ba7e5c2 then gave nominal edges of 20.08, 19.26 and 20.80 MHz on codes
15, 8 and 25, and 12 of the 24 samples outside: five at typical (19.42, 18.85, 14.11, 19.51 and
19.16 MHz), seven at slow (13.29 to 18.91 MHz) and none at fast (20.26 to 21.17 MHz).

The slow corner now calibrates one code higher than the edge attempts assumed, so the centring of
the third attempt no longer holds there. The model's Monte Carlo (doc/model.md) shows the same
split between the corners. Any further centring has to act on the slow corner alone, which a
constant in the replica cannot do.
