# Dummy unit shorted bit 4 to the top plate

## What we saw
The first extraction of the drawn core did not match its schematic: 59 groups of cap_cmim in the
layout against 72 in the schematic, and the switch of bit 4 in one array had its drain on the array's
top plate.

## Cause
Every dummy unit was tied to the shared top plate through a TopVia1 on a 0.8 um extension of its
Metal5 plate, pointing out of the ring. The one dummy inside the core (the partner of bit 0 in the
centroid) took the same extension upwards, into the 0.35 um gap, and its Metal5 reached the unit of
bit 4 above it. Bit 4 of that array was then the top plate, and its 16 units were shorted.

## Fix
The TopVia1 of every dummy now sits in the dummy's own 0.6 um Metal5 margin, next to its MIM and
outside it, so no dummy reaches beyond its own plate, and the extracted core matched.
