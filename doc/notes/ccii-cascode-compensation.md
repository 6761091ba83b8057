# Cascode compensation of the CCII loop was unstable at idle

## What we saw
Moving the compensation capacitor from node `a` to the source of the NMOS mirror cascode (`k2`) or
of the PMOS folding cascode (`f2`) raised the heavy-load crossing from 0.13 GHz to 0.5 to 0.6 GHz and cut the Y-to-X phase at 21.5 MHz
from -9.6 to between -3 and -6 deg. These runs used a scratch loop-gain deck at the typical corner that
is not kept in the project. With X idle the phase margin stayed between -33 and +29 deg for every
capacitor tried (50 to 600 fF) and for series resistors from 0.1 to 1.6 kohm. Only the bias point with
70 uA out of X, where the pull devices are nearly off, kept 55 to 100 deg.

## Cause
With the crossing near 0.5 GHz, the pull path (sense copy, remainder diode, pull gate diode) adds about
45 deg more lag than the push path. At idle the two paths carry similar transconductance, and their sum
shows a notch and a peak between 0.25 and 0.5 GHz that the loop cannot cross with margin. The loop
gain also peaks near 0.5 GHz with an open X.

## What we kept
Miller compensation from `a` to X. Cascode compensation needs a pull path with its poles above about
3 GHz, that is, a class-AB drive without the current-mode pull mirror, which does not fit the
1.08 V supply at the slow corner with this output stage.
