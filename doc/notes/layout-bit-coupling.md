# Bit tracks under the trim arrays lowered f0 by 14%

## What we saw
The first extracted core gave an f0 of 17.2 MHz at typical against 20.2 MHz for the same netlist
with its parasitic capacitances taken out. Removing the capacitances of the conveyors changed
nothing, and removing those of the trim arrays brought f0 back.

## Cause
The first unit map interleaved the bits finger by finger (4 3 4 2 4 3 4 3 in the first row), so
every row of units held four or five bits, and each row carried five Metal4 tracks, 0.45 um apart,
under the whole row to the bit lines. The bottom plate of bit 3 coupled 42 fF to bit 4 and 29 fF to
bit 2. At a mid code the open bits see a closed bit as ground, so each open bit added most of its own
capacitance in series with its coupling, where the schematic has only the junction of an off switch.

## Fix
The map now groups the bits about the centre: bit 4 in two 2 x 4 blocks at the sides, bit 3 in a
row of four at top and bottom, bits 2, 1 and 0 and the inner dummy in the middle. Units of one bit
that touch share one Metal5 bottom plate, so each piece needs one track, and the tracks run 0.75 um
apart, the bit lines 0.8 um apart and the bit channel 1 um. Bit-to-bit coupling fell to 7 fF at most
and the extracted f0 rose from 17.2 to 18.1 MHz with the same conveyor.

What is left is mostly the fringe of each MIM to its own Metal5 margin, which the kit's extraction
adds to the cap_cmim model: about 0.9 fF on a 2.45 um unit, 10% of it, and less in proportion on
the fixed part.
TopMetal1 now covers only the rows of MIMs and the dummies, not the margins, which took bit 4's
coupling to the top plate from 16.6 to 15.0 fF per array. At code 16 the extracted section B still
fits to an f0 9.5% below the same netlist without its parasitics.

The replica's trim arrays are schematic, so calibration does not see this, and the filter's edge
with the extracted core in place will read low until the replica and section A use the same drawn
array.
