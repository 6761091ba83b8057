# Filter peaked by 2 dB with the calibration right

## What we saw
With the replica fixed and the search on code 14, the filter bench at typical gave an edge of
21.9 MHz (4% at most is 21.42 MHz) and 1.9 dB of ripple. The passband rose steadily to a peak of
+2.7 dB at 20 MHz.

## Cause
The conveyors are slower than planned (Y-to-X bandwidth about 0.24 GHz, and -9.6 deg at 21.5 MHz),
and the summing and integrating nodes carry the conveyors' own capacitance beside the trim arrays.
Both change the sections in ways that the replica does not see. Fits of each section to a single
biquad did not describe the cascade well enough to correct it, since the excess phase of one section
shows up in the other's fit.

## Fix
Every section resistor now has a factor on its prototype value (size_biquad.PREDISTORTION). The
factors came from damped Gauss-Newton steps on the cascade's magnitude against the prototype from 1
to 24 MHz at code 14, with R1 alone and R2 with R16 as the knobs and R12 following both so that the
zeros stay, and then one common scale of 1.011 to put the edge on 20.6 MHz. After it the filter bench
at typical gives an edge of 20.75 MHz, 0.49 dB of ripple and 38.6 dB of attenuation
(`signoff sim` filter, typical).

The edge moves about 1.8 times as fast as the resistor scale, because the response still has a peak
near the edge. That raises the edge's sensitivity to everything the replica does not see, so the
corners will need faster conveyors rather than more predistortion.
