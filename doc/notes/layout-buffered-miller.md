# Drawn core with the buffered Miller compensation

The seventh conveyor attempt (ccii-loop2 71684b3) changes the single variant, CCII 1, only. Its
Miller capacitor XCC (about 335 fF) now runs from node ap to the source xf of an NMOS follower MF
with its sink MFS, and the follower's gate xg is coupled to X through XCK (about 200 fF) and held at
vdda through XRK, 110 um of rhigh. The old XCC and its zero resistor XRZ to X are gone. CCII 1 gains
five devices and loses one, so the core holds 751 devices against 748.

## Placement

- MF (four fingers of 5 um at 0.13 um) and MFS (ten fingers of 2.4 um at 0.5 um, gate nb) stand at
  the right end of the NMOS row, right of the X branch's pull strip and next to the MIMs they drive.
  They are given places in ROWS as MF and MFS and need no drawing code of their own.
- XCK and XCC stand with the other MIMs right of the rows, each with its plates on neighbouring
  channel tracks (x with xg at the top of the channel, ap with xf).
- XRK is too long for the room under the channel (about 4 um in CCII 1). It stands at the cell's
  right end, beyond the rail columns, as three rhigh PCells of 36.665 um (w 0.5 um, b 0) at 1.5 um
  pitch, joined end to end on Metal1. The xg end leaves at the bottom left on Metal2 up to its
  track, and the top of the last segment runs straight up to the vdda rail on Metal1. The bodies
  start 1.8 um above the cell's bottom, which keeps their Metal1 ends 0.37 um clear of the vss rail,
  and no channel track crosses them.

We did not use the PCell's bends. Its l is the length of one stripe (b = 9 at l = 110 um draws a
resistor 112 um tall), while the schematic gives XRK as one stripe of 110 um, so a bent PCell
would not carry the schematic's size. The sign-off comparison merges resistors of one model and
width in series, so the three segments match the one XRK. Each extra pair of ends adds two contact
heads in the extracted netlist, 160 ohm each by the kit's model (rzspec over w), which is 0.64 kohm
in all, about 0.2% of XRK. The first drawings rounded a segment's l to 36.66 um (109.98 um in
all, also an LVS match). The script now passes 36.665 um to the PCell, and the extraction reads
it back.

The script stops with a message when a conveyor holds a device type that it does not draw, so a
new device can no longer be left out of the layout without notice. f4aa9f3's conveyor still draws
as before (748 devices, LVS match).

## Size and wiring

| Cell | f4aa9f3 | 71684b3 |
|---|---|---|
| CCII 1 (ccii_single) | 300.3 x 60.1 um | 341.6 x 61.1 um |
| core (model-copy6 resistors) | 1468.5 x 149.7 um | 1509.8 x 149.7 um |

Sum of the extracted capacitances on each net, both with model-copy6 3b41f1b's resistors:

| Net | f4aa9f3 | 71684b3 |
|---|---|---|
| s | 93.2 fF | 95.7 fF |
| out | 62.1 fF | 64.8 fF |
| v1 | 458.7 fF | 458.7 fF |
| v2 | 262.8 fF | 266.0 fF |
| CCII 1's X (x1) | 52.0 fF | 59.3 fF |
| CCII 1's ap | 75.1 fF | 78.8 fF |
| CCII 1's xg | | 20.7 fF |
| CCII 1's xf | | 23.2 fF |

Section B's resistors were refitted on this conveyor twice, first on the schematic (model-copy7
07e11d9: R1 4624 ohm, R2 1514 ohm, R16 1551 ohm, R12 7259 ohm) and then on the extracted core
(0ac5bd0: R1 4528 ohm, R2 1209 ohm, R16 1239 ohm, R12 6448 ohm). The core keeps its size with
both, 1509.8 x 149.7 um, because the resistor banks are as wide as before and stand under the
channel. With 0ac5bd0's resistors s carries 95.5 fF and out 62.9 fF (95.6 and 63.2 fF with
07e11d9's), and the other nets above are unchanged.

Of the 20.7 fF on xg, 4.5 fF is to X and 13.4 fF to vss. The part to vss divides the coupling from X
through XCK (about 200 fF), and the conveyor's own bench does not have it.

## Checks

| Check | Command | Result |
|---|---|---|
| kit DRC | `signoff run signoff/biquad_hq.toml --only drc,lvs,pex,faults` | no violation |
| LVS | same run | 751 devices and 16 ports match |
| extraction, fault case | same run | pex and faults pass |
| LU.b and wide-metal space | `make kit-rules` | pass, worst tie distance 9.45 um (limit 20 um), Metal1 space 0.32 um (limit 0.22 um) |
| extraction for the benches | `make layout && signoff extract signoff/invel.toml biquad_hq` | build/extracted/biquad_hq.spice written |

These results hold for 71684b3's conveyor with model-copy6's resistors and again with model-copy7
07e11d9's and 0ac5bd0's. The same checks passed on the working netlist of attempt 7 before it was frozen (XCC at 320 fF)
and on 3407246. The benches were not run on the extracted core here.
