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

| Check | Command | Result |
|---|---|---|
| kit DRC | `signoff run signoff/biquad_hq.toml --only drc,lvs` | no violation |
| LVS | same run | 748 devices and 16 ports match (708 before) |
| LU.b and wide-metal space | `make kit-rules` | pass, worst tie distance 9.45 um (limit 20 um), Metal1 space 0.32 um (limit 0.22 um) |
| extraction for the benches | `make layout && signoff extract signoff/invel.toml biquad_hq` | build/extracted/biquad_hq.spice written |

The same checks passed on the probe netlist that came before the frozen one (b7, with 1 um boosters),
and on cfb6b91's conveyor, which the script still draws unchanged (708 devices).

The extracted wiring grew a little with the longer rows: s from 83 to 93 fF, out from 56 to 60 fF,
v1 from 452 to 459 fF and v2 from 252 to 263 fF (sum of the extracted capacitances on each net,
cfb6b91's conveyor against f4aa9f3's, same resistors). A booster's gate line carries 10 to 12 fF.
