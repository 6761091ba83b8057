# Second z cascode did not fit the node window

## What we saw
The z outputs give 0.14 to 0.38 Mohm over the window against a 1 Mohm budget. A second NMOS cascode on
the z side only (gate 0.15 V above the first, from an rppd in the cascode bias) raised r_out at the
top of the window to 0.6 to 0.7 Mohm, but dropped it to 0.1 Mohm at vcm - 130 mV and to 0.05 Mohm at
vcm - 200 mV, at both the typical and the slow corner.

## Cause
Three NMOS devices in series need about 0.45 V of Vds before the lowest z level, and the body effect of
the upper cascode eats most of the 0.15 V shift. At the slow corner vcm - 130 mV is 0.442 V, which does
not leave room for the stack. The short pull devices (L = 0.13 um, gm/gds near 15) are what keeps
r_out low, and they have to stay short because their gates load the pull drive.

## What we kept
The second cascode was taken out again. Longer PMOS cascodes (L = 0.3 um) and a 1 um NMOS cascode gained
only 30% of r_out and cost 18 deg of phase margin at the typical corner, so they were not kept either.
Meeting 1 Mohm needs either a lower idle current in the z branches or a pull device that is not on the
loop's critical path.
