# Drawn core: section B with its trim arrays

The drawn core is biquad_hq: five conveyors, five rppd resistors and thirteen trim arrays, nine on
v1 (C1) and four on v2 (C2). layout/biquad_hq.py draws it with the kit's PCells (SG13_dev) in
KLayout's batch mode and writes build/layout/biquad_hq.gds. The script reads the device sizes and
connections of cells/biquad_hq.spice, cells/ccii.spice and cells/trim_array.spice, so a change of
widths, lengths or finger counts in those cells needs only a rerun of `make layout` (3 s).

![layout](../../layout/biquad_hq.png)

The picture comes from the same build as the results below, drawn by `make layout-picture`
(layout/biquad_hq.py with `-rd png=layout/biquad_hq.png`).

## Floor plan

The conveyors stand in one row at the bottom, CCII S, CCII T, CCII 1, CCII 2, CCII 0, each with its
resistors just to its right (R_T and R12 with CCII T, R1 with CCII 1, R2 with CCII 2, R16 with CCII 0).
Above the row a channel of Metal3 tracks, 2 um apart, carries the nets of the section. The trim arrays
sit in one row above the channel, the nine C1 arrays and then the four C2 arrays, 4 um apart so that
their TopMetal1 plates stay separate. Code lines, vss rail and substrate tie run through every array
and join by abutment. C1's plate comes down to the channel on a Metal4 line at the left edge, C2's
in the gap between the two groups.

Each conveyor is an NMOS row and a mirrored PMOS row around a channel of Metal3 tracks 1 um apart,
one track a net. Every device terminal reaches its track on its own Metal2 column (NMOS on even
columns, PMOS on odd ones, 0.5 um apart), so no two stubs meet. Ports leave the conveyor upwards on
Metal4. The rows are hand-placed by device name (ROWS in the script), and the floating PMOS and its
replica sit in wells of their own, tied to their sources, 1.8 um from the row's well. The branches,
the input pair, Rz and the Miller capacitor stand together at the right end, next to the resistor
that X drives. Right of the rows stand the conveyor's rppd units and then its MIM capacitors.

The reference of CCII S and CCII 1 and the booster of each z copy stand in the same rows, each just
left of the cascode strips that it serves (note: drawn core with regulated copies).

The core measures 1469 x 150 um (2.2e5 um2 by signoff's area figure).

## Matching

| Part | Drawing |
|---|---|
| Trim array units | 4 x 8 core of 2.45 um units at 4.2 um pitch, bits grouped symmetrically about the centre, ring of 28 dummy units tied to the top plate, one bottom plate for units of one bit that touch |
| Fixed part | one 15.25 um MIM beside the ring, its TopMetal1 strapped to the ring's first column |
| Coefficient copies | the push and pull devices of the X branch and of each z branch share one gate bar, with a dummy finger at each end whose gate, source and drain are on the rail, in an order that puts every copy's centroid on its X device's (orders in the note on the class-AB conveyor's layout) |
| Pull degeneration | equal 2 kohm rppd units, eight a branch, in the order of the fingers between two shorted dummy units, with the pull replica's unit at the row's centre |
| Reference and boosters | each mirror pair (MDP with MMP, MDN with MMN) one finger a device side by side on one gate bar in the same orientation, a dummy finger at each end, the same strip order in the reference and every booster |
| Section resistors | rppd 1 um wide, each one straight segment standing upright, between two shorted dummies of its own length |

The section's resistors are not split into equal unit segments. Every segment of rppd carries its own two
heads (35 ohm each at 1 um width), so a split resistor simulates higher than its single-segment
schematic. Unit segments need the schematic to list each resistor as its series units.

## Ports

Every port is labelled in the top cell on the metal that carries it.

| Port | Layer | Where |
|---|---|---|
| s, out, vcm, vret, ib_s, ib_1, ib_2, ib_0, ib_t, vdda | Metal3 | left end of its channel track |
| c0 to c4 | Metal3 | left end of the code lines in the array row |
| vss | Metal1 | rail under the conveyors |

## Checks

| Check | Command | Time |
|---|---|---|
| drawing | `make layout` | 3 s |
| kit DRC, LVS, extraction, core_q at three corners, planted fault | `signoff run signoff/biquad_hq.toml` | its checks took 30 s and section_b 2 min on two jobs |
| LU.b and wide-metal spacing, our own script | `make kit-rules` | under 1 s |

The kit's deck runs on one thread. `signoff extract signoff/biquad_hq.toml biquad_hq` gives the match
alone in a few seconds. The extracted netlist that the model and the filter's refit read comes from
`make layout && signoff extract signoff/invel.toml biquad_hq`, which writes
build/extracted/biquad_hq.spice.

The planted layout fault (tests/cases/faults/layout_code_order.patch) drives each trim switch from the
code line of the mirrored bit, as a script that counts the code MSB first would. LVS finds it.

layout/kit_rules.py measures two rules of the kit on its own: the largest distance from any point of
N+ active outside an NWell to the nearest substrate tie (LU.b, at most 20 um), found by branch and
bound on the distance to within 5 nm, and the smallest space beside a wide line on Metal1 to Metal5
and TopMetal2 over the parallel run of each rule. It prints each figure and exits with 1 when a rule
fails and with 2 when the GDS can't be read.

## Results

From `signoff run signoff/biquad_hq.toml --only drc,lvs,pex,faults`, `make kit-rules` and `signoff
sim signoff/biquad_hq.toml section_b --corner typical,slow,fast -j 2` (with and without
`--schematic`) at commit aea1cd6, which holds the conveyor frozen at cfb6b91 and section B's
resistors of 500886d. LVS refuses ideal capacitors, so cells/biquad_hq.spice carries no estimated
wire loads now that the core is drawn.

| Check | Result |
|---|---|
| kit DRC (KLayout deck, one thread) | 0 errors |
| LVS (Magic and netgen) | match, 708 devices and 16 ports |
| planted fault layout_code_order | caught by LVS |
| extraction | 4426 fF of wiring |
| LU.b, own script | worst 7.45 um (limit 20 um) |
| wide-metal space, own script | Metal1 0.32 um (limit 0.22), Metal5 above 0.48 um, no wide line elsewhere near a neighbour |

| Corner | Code | Q, schematic | Q, extracted | f0, schematic | f0, extracted |
|---|---|---|---|---|---|
| typical | 14 | 1.838 | 1.813 | 25.13 MHz | 22.23 MHz |
| slow | 6 | 1.819 | 1.796 | 25.20 MHz | 22.26 MHz |
| fast | 25 | 1.861 | 1.837 | 24.73 MHz | 21.94 MHz |

The section is fitted at the code that the calibration path's search finds at each corner. core_q
(2.886 to 3.190) is missed on the schematic and on the extracted core alike, and the layout takes
1.3 to 1.4% more off Q. The extracted f0 lies 11.5% below the schematic's at every corner, mostly
from the MIM fringe of the 2.45 um units (see the note on bit coupling), which the replica's
schematic arrays do not have. The full `signoff run signoff/biquad_hq.toml` and the filter and whole
benches were not run on this core.
