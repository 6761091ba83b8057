# Extracted section B ran 10% low in f0

## What we saw
With the extracted core in place of the schematic, section B's fitted f0 fell from 20.9 to 18.8 MHz at
typical, the edge from 20.4 to 19.0 MHz and the ripple rose to 0.89 dB (`signoff sim` filter,
typical). The section_b bench gave the same 9 to 10% drop at every corner.

## Cause
The extraction puts 430 fF on v1 (nine arrays) and 215 fF on v2 (four arrays), about 45 fF an array
from the top plate's wiring over the substrate and the MIM edges. The schematic had 30 fF on each node.
The replica's arrays and section A's are schematic, so calibration did not see the extra capacitance
and only section B moved.

## Fix
The fixed plate of every trim array is now 45 fF smaller (14.23 um square), so a drawn array with its
wiring holds the capacitance that the sizing asks for. The schematic blocks that use arrays carry the
same wiring as an estimate: 135 fF on the replica's three arrays and 30 fF plus 45 fF an array on
section A's v1 and v2. After it section B's f0 is 20.9 MHz at typical with the extracted core, and the
remaining edge shift of 3.3% went into a common scale of the section resistors (0.983). Once the
replica and section A are drawn, their extracted wiring replaces the estimates.
