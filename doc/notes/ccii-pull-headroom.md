# CCII pull device left saturation when X sank 70 uA

## What we saw
With the loop closed and 70 uA flowing into X, X sat 16 mV above Y at the typical corner, and at the
slow corner the loop gain at that bias point fell below 10 dB.

## Cause
The pull device (4 x 0.8 um at L = 0.13 um) needed about 0.2 V of Vds at 80 uA, while the NMOS cascode
bias left its drain `nx` near 0.13 V. The pull drive was also capped at 80 uA (four times a 20 uA
reference), so the drive ran into its own limit at the same point.

## Fix
The pull reference I0 went to 60 uA with a 1:2 pull mirror (cap 120 uA), the pull device to
6.4 um and its cascode to 20 um at L = 0.5 um, and the NMOS cascode diode was narrowed to 0.25 um so
that `nx` sits near 0.25 V. The +70 uA point now holds X within 1.3 mV of its idle value at every
corner. The loop gain at that point is still the lowest of the three (25 dB DC at the slow corner),
because the push device is almost off there and the pull drive's gain falls with the current in its
sense device.
