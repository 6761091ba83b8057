# Replica: the reset dump moves all three taps

## Symptom
Once the trim search ran on the bias cell's own ladder instead of ideal taps, the ramp started each
window 4 to 9 mV above the settled vrst, and vcm and vref were 12 to 17 mV high at the start of the
window, falling back over its first half (scratch deck of one trial at code 16, typical).

## Cause
Each reset returns about 0.5 pC from the ramp into the vrst tap. The tap itself recovers within a few
ns through the boosted ladder, but the step in the ladder current charges the 1.9 pF decoupling of vcm
and vref, which recover with the ladder's own time constant of 10 to 20 ns. A 12.5 ns reset ended with
the taps still moving. The first cut did not show it in the replica bench, because that bench drove
the taps from ideal sources through 1 kohm.

## Fix
The reset now starts in the low half of the decide cycle, right after the latch has fired, and runs
through the high half of the reset cycle, 25 ns in all. The controller holds dec_cyc high while the bias
settles, so the ramp also sits on vrst before the first trial. The remaining error is the same in
every trial and goes into the shortfall that sizes R1.

The first version formed the low-half term as dec_cyc AND NOT clk_d. dec_cyc rises 0.15 ns after the
clock edge and clk_d 0.6 ns after it, so the reset pulsed for 0.45 ns at the start of the decide cycle
and pulled the held ramp 40 mV toward vrst before the strobe. The term now also needs clk low.
