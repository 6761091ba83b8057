# Drawn core with regulated copies

The sixth conveyor attempt (ccii-loop2 f4aa9f3) holds the sources of each z copy's cascodes at the
X branch's. CCII S and CCII 1 each gain a reference (ccii_reference, ccii_reference_wide) on the X
branch's push and pull drains (px, nx), and every z copy gains a booster (ccii_booster,
ccii_booster_wide) that drives its cascode gates (gp1 and gn1, gp2 and gn2). Each of these holds eight
devices, 40 in the core. layout/biquad_hq.py draws them in the conveyor's own NMOS and PMOS rows
with no new drawing code: the names of their devices are given places in ROWS and their mirror
pairs in GROUPS.

## Placement

A reference or a booster is three strips in each row, left to right:

| Row | Sensing device | Mirror pair | Current source |
|---|---|---|---|
| NMOS | MBN (source on nx, n1 or n2) | MDP with MMP | MLN (gate nb) |
| PMOS | MBP (source on px, p1 or p2) | MDN with MMN | MLP (gate ib) |

Its strips stand just left of the cascode strip that it serves: the reference left of the X
branch's MNC and MPC, booster 1 left of copy 1's and booster 2 left of copy 2's. The two devices of
a mirror pair are one finger each in the netlist, so they stand side by side on one gate bar in the
same orientation (source left, drain right), with a dummy finger at each end. The reference and
every booster use the same order, so a booster's mirror sees the same neighbours as the reference's.

The channel between the rows holds one more track for each new net (vbp, vbn, q, qn and a booster's
dp, dn, gp, gn), twelve in CCII S and eight in CCII 1, and the X branch's px and nx now reach the
reference. CCII S grew from 319 x 59 um to 397 x 73 um and CCII 1 from 248 x 52 um to 300 x 62 um.
The core measures 1469 x 150 um against 1339 x 135 um before.

## Finger orders

Printed by `make layout` (A is the X device, D a dummy).

| Strip | Variant | Order | Centroid from A |
|---|---|---|---|
| push MP and pull MN of X, z1, z2 | ccii | D AA BB CC CC BB AA AA BB CC CC BB AA D | 0 um |
| pull source units (2.3 kohm rppd), R the replica's | ccii | D A B C C B A A B C C B A R A B C C B A A B C C B A D | |
| push MP and pull MN of X, z1 | ccii_single | D A BB AA BB AA BB AA BB AA BB AA BB AA BB A D | 0 um |
| MDP with MMP, reference and each booster | ccii, ccii_single | D A B D | +2.38 um |
| MDN with MMN, reference and each booster | ccii, ccii_single | D A B D | +2.89 um |

## Checks

The core as committed holds f4aa9f3's conveyor and the section resistors of model-copy6 3b41f1b
(R1 1478 ohm, R2 4742 ohm, R16 4861 ohm, R12 8949 ohm). The longer R12 and R16 units stand in their
banks beside CCII T and CCII 0 as before.

| Check | Command | Result |
|---|---|---|
| kit DRC | `signoff run signoff/biquad_hq.toml` | no violation |
| LVS | same run | 748 devices and 16 ports match (708 before) |
| planted fault layout_code_order | same run | caught by LVS |
| LU.b and wide-metal space | `make kit-rules` | pass, worst tie distance 9.45 um (limit 20 um), Metal1 space 0.32 um (limit 0.22 um) |
| extraction for the benches | `make layout && signoff extract signoff/invel.toml biquad_hq` | build/extracted/biquad_hq.spice written |

DRC, LVS and the kit rules also passed at each step before, by `signoff run signoff/biquad_hq.toml
--only drc,lvs` and `make kit-rules`: on the probe netlist that came before the frozen one (b7, with
1 um boosters), on f4aa9f3's conveyor with the previous resistors, and on cfb6b91's conveyor, which
the script still draws unchanged (708 devices).

Section B alone, from `signoff sim signoff/biquad_hq.toml section_b --corner C` with and without
`--schematic`, at the code that the calibration path's search finds:

| Corner | Code | Q, schematic | Q, extracted | f0, schematic | f0, extracted |
|---|---|---|---|---|---|
| typical | 14 | 0.803 | 0.796 | 21.61 MHz | 19.04 MHz |
| slow | 6 | 0.791 | 0.784 | 21.73 MHz | 19.07 MHz |
| fast | 25 | 0.810 | 0.803 | 21.51 MHz | 19.02 MHz |

The same three extracted values came out of the full `signoff run signoff/biquad_hq.toml`, where
core_q (2.886 to 3.190) stays open. The layout takes 0.8 to 0.9% off Q and 11.6 to 12.3% off f0. The low Q
is the refitted predistortion's, which the schematic shows as well. With the previous resistors
(R1 4329 ohm, R2 1478 ohm) section B gave Q 2.129 on the schematic and 2.085 extracted at typical
on code 14.

## Wiring

The extracted wiring grew a little with the longer rows: s from 83 to 93 fF, out from 56 to 60 fF,
v1 from 452 to 459 fF and v2 from 252 to 263 fF (sum of the extracted capacitances on each net,
cfb6b91's conveyor against f4aa9f3's, previous resistors). A booster's gate line carries 10 to
12 fF. v1 couples 0.6 fF to v2 directly, which is CCII 1's Y to its z. The largest coupling of a
new net is v2 to CCII 1's gn1 (6.8 fF), the booster's output to the z that its cascode drives.
