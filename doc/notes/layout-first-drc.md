# First DRC run of the drawn core

The first complete core had about 1,700 markers in the kit's deck. None was in a PCell, and all
came from the script's own wiring.

| Rule | Cause | Fix |
|---|---|---|
| Cnt.g, Cnt.h, M1.c | tap contacts were placed from a wrong pitch formula and some fell outside the Activ strip | contacts centred in the tap |
| Cnt.d | the gate bar stopped at the outer fingers, whose contacts are wider than a 0.13 um finger | gate bar 0.1 um past the outer fingers, Metal1 0.15 um |
| M1.d | a Via1 pad on a 0.3 um drain stripe had 0.06 um2 of Metal1 | drain pads 0.33 x 0.29 um |
| M2.c1, V2.c1, V3.c1, M3.c1, M4.c1 | stub vias had 5 nm of metal on the sides where a wire ended | every via pad 0.29 um square, 0.05 um past the via |
| M3.d, M4.d | single Metal3 and Metal4 pads of a via stack had 0.09 um2 | stack pads 0.39 um square, every track at least 1 um long |
| M4.b | Via4 pads on bit tracks 0.45 um apart | pads drawn along the track, bit tracks 0.75 um apart, channel 1 um |
| pSD.b | the substrate ties of two neighbouring trim arrays ended 0.2 um apart | ties run across the whole array and merge with the neighbour's |
| TM1.a, TM1.b | the TopMetal1 strip to the Miller capacitor stuck out below its plate | strip placed inside the plate's height, reaching its centre |
| offgrid | drain bars of a short group placed at fractions of the finger height | bar positions snapped to 5 nm |

The KLayout deck takes about 10 s on the core at one thread.
