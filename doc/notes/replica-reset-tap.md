# Replica: the reset tap must settle within half a cycle

## Symptom
With 19.8 pF of decoupling on the vrst tap behind 1 kohm, as the bias cell has it, the ramp started 12 mV
below vrst on the first trial and drifted from trial to trial. The balance code moved by 3 LSB.

## Cause
Every reset dumps the ramp's charge, 1.5 pF times (vref - vrst), about 0.57 pC, into the vrst tap. Behind
a large capacitor the tap recovers with a time constant of 20 ns or more, so the next ramp starts from wherever
the tap has got to. Averaged over the search the dumped charge is a current of about 11 uA, and through a
ladder of a few kohm it raises vrst by tens of mV, which is a few percent of the swing.

## Fix
The replica bench drives vrst through 1 kohm with no decoupling. The ramp then settles to the tap through
MR (8 um, a few hundred ohm) and the 1 kohm within the 12.5 ns reset half cycle, to within 0.5 mV.

The calibration holds only if the bias cell does the same: the vrst tap needs a Thevenin resistance of about
1 kohm or less and no capacitor. The bias cell now meets this with a second ladder in parallel while en is
high (see the note on its reset tap). vcm and vref keep small decoupling capacitors, because they see only
the charge of switch gates, the R1 return gate and the comparator's input gate.

## Later change

The replica bench no longer uses ideal taps. It runs the same trim search as the other benches, on the
bias cell with its ladder (see the note on the reset dump), and the reset now lasts 25 ns.
