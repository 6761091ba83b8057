# Comparator: input capacitance on the replica ramp

## Symptom
With the comparator's inp on the replica ramp, the trim search settled 5 codes low and the calibrated
R1 C1 came out 16% below its ideal value at the typical corner. A .ac sweep of inp against inn = vref showed
160 fF of input capacitance while inp sits far below inn, rising to 375 fF at balance.

## Cause
The offset limit (sigma at most 1 mV) needs about 90 to 160 um2 of NMOS input pair, and that gate capacitance
hung on the ramp for the whole integration. It does not track cap_cmim over corners, so it also used up trim
range: at the slow corner the code ran out at about 1 LSB.

## Fix
The pair gate g1 is no longer wired to inp. While the strobe is low a small transmission gate holds g1 at inn;
while it is high a second gate joins g1 to inp. The ramp sees only switch junctions during the integration.
At the strobe the ramp and g1 share charge, and because g1 starts exactly at inn the sign of inp - inn
survives the sharing, only its size shrinks.

The latch clock is delayed by about 4 ns (a weak pull-up into 96 fF) so that the shared charge and the two
preamplifier poles settle before the decision. The ramp is held after the strobe, so the wait costs no
accuracy. The delay also removed the lag error of the preamplifier, which had the comparator decide on a ramp
value about 7 mV old.

The input gates trade settling against charge. With a 2 um PMOS in the inp gate, g1 was only about 70%
settled when the latch fired and the offset sigma rose from 0.70 to 0.98 mV. With a 16 um PMOS the gate settles
in time, but its channel charge and gate feedthrough pulled the held ramp down by about 3 mV, half an LSB.
The gates are now 4 um NMOS with 16 um PMOS to inp and 2 um with 8 um to inn, and dummies with drain and
source tied sit on g1: full size for the inp gate, whose charge all ends on the joined node, and half size for
the inn gate. Dummies on inp would have put their channels on the ramp during the integration.

A shorter latch delay (about 1.5 ns) let the injection transient reach the latch and gave 4 to 12 mV of
offset in the offset bench, so the 4 ns delay stays. The decision then takes 7.8 to 8.0 ns at the slow corner,
still about 4.5 ns ahead of the controller's sample.
