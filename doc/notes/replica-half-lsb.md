# Replica's half LSB is half a code only mid-range

## What we saw
The controller's testbench, written from the ramp equation, gave the expected code as the nearest
code only when the half-LSB offset was taken as exactly half a code. Worked out from the replica's
sizing, the offset is 0.36 code at code 0 and 0.64 code at code 31.

## Cause
The replica's R1 C1 target is section B's prototype R1 C1 times (1 + LSB/2), with the LSB taken as a
share of the array's centre value (sizing/size_replica.py). The array at code k holds
C0 + k Cu with C0 = 0.715 of the centre, so a relative half LSB is 0.5 (C0 + k Cu)/Cu codes, which
grows with the code. The search then rounds about 0.14 code low at the bottom of the range and
0.14 code high at the top, which moves the edge by up to 0.26% (one LSB is 1.84%).

## Fix
Not made. An absolute offset would need a fixed half unit on each of the replica's three arrays and
R1 on the target itself, a change to the replica's balance that every corner's code would follow.
The row stays in the pending list (replica_rounding) until the replica is next resized.
