# Extracted core without an operating point at the slow corner

## What we saw
In the first complete sign-off run of the core, the section_b bench at the slow corner ran into its
5 minute limit. Dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to a
transient operating point that had not ended after 5 minutes. The schematic at the same corner and
the extracted core at typical and fast converged.

## Cause
Not found. The extracted netlist matches the schematic, and holding every trim bit closed did not
help, so the open bottom plates are not the reason. Eighteen pieces of resistor head poly that the
extraction leaves as separate nets did not matter either.

## Fix
The bench sets rshunt to 1e12 ohm, which the operating point needs at slow and which is a million
times the resistance of the z outputs. The slow run then takes about 35 s.
