# Replica: charge from the R1 bottom node

## Symptom
With a stand-in conveyor, the replica ramp kept rising by about 8 mV after the integrate switch opened, so
the comparator saw a ramp higher than the one integrated in the half period.

## Cause
While MI is closed the bottom of R1 sits at vss. When MI opens, X recharges the bottom node (MI's drain
junction, about 40 fF, and the rppd body capacitance) to vcm through R1, and the z output copies that charge
onto the ramp. The error is C_bottom x vcm / C_ramp, a few percent of the swing, and it follows the junctions
rather than cap_cmim.

## Fix
A transmission gate driven by the complement of int_ph holds the bottom of R1 at vcm whenever MI is open. The
vcm tap supplies the recharge, and the current through R1 stops within the gate's own time constant.
