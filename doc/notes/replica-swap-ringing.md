# Replica: the loop rang through the swap gates

## Symptom
With the first swap matrix (transmission gates of 4 um NMOS and 8 um PMOS at L = 0.13 um), the sense
node of the replica's loop oscillated at about 500 MHz at the slow corner, tens of mV around vcm even
before the first window. The replica bench read a sense offset of 30.5 mV and the trials were noise
(`signoff sim signoff/invel.toml replica --corner slow`, and a scratch deck of one trial at code 4).

## Cause
The gate between the driving branch and the top of R1 sits inside the loop, between the branch's
drain and the node where the core senses and compensates. At ss, -20 C and 1.08 V the gates see
vcm = 0.57 V with 0.51 V of gate drive on the NMOS and 0.57 V on the PMOS, and at L = 0.13 um their
thresholds are near 0.5 V, so a pair of that size is about 10 kohm. With the branch's drain capacitance
that puts a pole near the loop's crossover. Moving the Miller network to the driving branch through
a gate of its own (2 um and 4 um at L = 0.3 um) gave a slower oscillation of about 8 ns, because that
gate adds to the 0.7 kohm nulling resistor.

## Fix
The sense-side gates are 16 um and 32 um at L = 0.3 um, where the thresholds are lower: about 1.5 kohm
at the slow corner for half that size, and 0.5 kohm at typical. The core senses and compensates on the
top of R1 as before. The loop then settles within a few ns after each swap at the slow corner. An
extra 250 fF Miller capacitor on the sense node reduced the ringing but lowered the ramp by about 1% at
both corners, so it was not kept.

The ramp-side gates only pass the branch current and are kept at 4 um and 8 um, because everything
behind them adds to the ramp capacitance (see the note on the swap).
