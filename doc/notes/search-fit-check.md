# Whole bench: the code check let 1.2 LSB pass

## What we saw
At the fast corner the controller ended on code 29 against a fitted balance of 30.2, 1.2 LSB below it.
The bench compared the code with the balance rounded down and failed only beyond one LSB, so the
calibration row passed.

## Cause
The search keeps a trial bit while the comparator finds the ramp above the reference, so it ends on
the largest code whose ramp ends above it: the balance must lie between the code and the code plus
one. Two things in the bench were off. The check allowed a whole LSB on either side, and the fit read
each ramp 0.3 ns after the window closed, while the comparator decided about 4 ns later. In between,
the z output's finite output resistance pulled the held ramp toward vcm, most at the fast corner, where
the ramp ends 0.15 V above vcm and r_out is lowest. The fit therefore saw higher ramps than the
comparator did and put the balance too high. The search followed its comparator correctly. We did
not rerun the first cut to split the 1.2 LSB between the two.

## Fix
The fit now reads each ramp just before the strobe, which is what the comparator weighs, and with
the new replica the ramp floats after the window. The check holds the rounding rule itself: the
balance minus the final code must lie in [0, 1), widened on both sides by the fit's own error in codes,
twice its largest residual plus 1 mV of comparator offset on the swing per code. Outside that the bench
reports cal_cycles = 999 and prints the fit error beside the balance.
