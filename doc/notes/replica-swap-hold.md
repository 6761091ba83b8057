# Replica: offset current charged the held ramp

## Symptom
With the swap in place, typical mismatch samples still calibrated to codes 11, 11, 17, 16 and 27
(rc_error_pct -4.8, -4.4, +6.8, +4.8 and +25.9%), against code 13 for the nominal typical corner.
The swap had cancelled the branches' gain mismatch, but not this spread.

## Cause
After the window the branch that last charged the ramp stayed on it until the latch fired, 13 to 17 ns
later. With no current in R1 that branch carries only the two branches' offset current, which the
swap cancels inside the window but not outside it. A few uA for 15 ns on 1.4 pF is several percent of
the swing.

## Fix
Branch b is now on the ramp only from the reset to the middle of the window (rampb_ph), and branch a
from there to the end of the window (swap_ph). Outside those times both branches drive R1, the loop
holds their sum at zero and the ramp floats. Branch b joins the ramp during the reset, so the
reset takes its charge. The same typical samples then calibrated to codes 11, 11 and 11 (rc_error_pct
-4.7, -4.6 and -4.6%), and the common shift was taken into the shortfall that sizes R1.

The swap back at the end of the window no longer happens, so the charge that the mid-window swap
shares with the ramp is no longer returned. It is about 2% of the swing and the same in every trial,
and it is part of the shortfall.
