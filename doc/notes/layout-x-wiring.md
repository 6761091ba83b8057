# Long X nets lowered the Q of section B

## What we saw
With the array parasitics fixed, the extracted core still fitted to a Q 15% below its schematic
(2.32 against 2.74 at typical). Taking out the capacitances of x1 alone gave the schematic's Q back.

## Cause
All five resistors stood in one bank at the end of the conveyor row, so x1 ran 480 um along the
channel from CCII 1 to R1, beside the vdda and v2 tracks at 0.5 um pitch: 51 fF to vdda and 50 fF to
v2. Inside each conveyor the X and z tracks also ran side by side for 100 um (16 fF from x1 to v2).
A capacitance on X sits in series with R1 and adds phase to the a1 path, and the coupling from x1 to
v2 feeds the input of CCII 1 forward into C2.

## Fix
- Each resistor now stands right beside the conveyor whose X drives it (R_T with CCII T), hangs
  from just under the channel and has its X end at the top.
- Channel tracks of the core are 2 um apart and those inside a conveyor 1 um, with the z outputs at
  the bottom of the conveyor's channel and X and its sense input at the top, where the ports leave.
- In each conveyor the branches, the input pair, Rz and the Miller capacitor sit together at the
  right end, next to the resistor, and every port leaves at the middle of its own stubs. Moving the
  Miller capacitor to the left end took 1.3 fF off x1 but lengthened net a, and the Q fell by 0.4%.

x1 carries 26 fF of wiring now, 1.5 fF of it to v2. With the conveyor of the same day the extracted Q
came within 2% of the schematic's at typical and within 3% at every corner.
