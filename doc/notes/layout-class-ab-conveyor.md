# Layout of the class-AB conveyor

The core draws the conveyor of the loop with the floating class-AB pair as frozen on the conveyor's
branch at cfb6b91, with section B's resistors as refitted for it at 500886d. The frozen netlist keeps
the device names of 9d378ee, so the hand-placed rows of the drawing script stayed as they were. What
changed is the order of the coefficient copies' fingers and the drawing of the pull degeneration.

## Coefficient copies

Every copy shares one gate bar with its X device, with a dummy finger at each end, and now shares
its centroid as well. `make layout` prints the order of every such strip and each copy's centroid
from its X device's. A is the X device, B and C are the copies on z1 and z2, D is a dummy.

| Conveyor | Devices | Fingers each | Order | Centroid from A |
|---|---|---|---|---|
| ccii | xbx, xbz1, xbz2 MN | 8 | D AA BB CC CC BB AA AA BB CC CC BB AA D | 0.000 um |
| ccii | xbx, xbz1, xbz2 MP | 8 | D AA BB CC CC BB AA AA BB CC CC BB AA D | 0.000 um |
| ccii_single | xbx, xbz1 MN | 14 | D A BB AA BB AA BB AA BB AA BB AA BB AA BB A D | 0.000 um |
| ccii_single | xbx, xbz1 MP | 14 | D A BB AA BB AA BB AA BB AA BB AA BB AA BB A D | 0.000 um |

Two orders were changed on the way, both at d1f9600, where the mirrored rounds of the earlier script
left the copies off their X device's centroid:

- Seven pairs each of two devices (the fourteen-finger branch of ccii_single) gave AA BB BB AA ... AA BB,
  with the copy 0.280 um (NMOS) and 0.324 um (PMOS) from X. No order of whole pairs can share the
  centroid there. The strip is now taken finger by finger, A B B A A B ..., and neighbouring fingers of
  one device are paired. X then has a single finger at each end and eight drain stripes to its copy's
  seven.
- Five rounds of three devices (the five-finger branch of ccii) gave copies 0.256 and 0.512 um (NMOS)
  and 0.338 and 0.676 um (PMOS) from X. An odd number of rounds of an odd number of devices now ends in
  one rotation a device (A B C B C A C A B), which gave 0.000 um. The frozen branch has eight fingers,
  four mirrored rounds of pairs, so no rotation is drawn in it.

## Pull degeneration

Each pull device of ccii stands on eight 2 kohm rppd units in parallel (XRDN, m=8), and the pull
replica MRN on one more unit of the same size. The script now reads an rppd with m as m units of its
own. The 24 units of the three branches stand in one row right of the conveyor's rows, in the order of
the fingers with a shorted dummy unit at each end. The replica's unit, equal to them and on vss, is
placed at the row's centre, where the three branches' centroids lie:

    D A B C C B A A B C C B A R A B C C B A A B C C B A D

ccii_single and ccii_follower tie the replica's source to vss and have no degeneration.

## Steps and checks

Each step was checked with `make -B layout`, `make kit-rules` and `signoff run
signoff/biquad_hq.toml --only drc,lvs,faults`.

| Step | Commit | Core | DRC | LVS | Kit rules |
|---|---|---|---|---|---|
| conveyor of d1f9600 | 47d6e20 | 1249 x 131 um | 0 errors | match, 704 devices | pass |
| copies on one centroid | c6970ff | 1250 x 131 um | 0 errors | match, 704 devices | pass |
| frozen conveyor cfb6b91 | 8a4b7e5 | 1339 x 135 um | 0 errors | match, 708 devices | pass |
| section B's resistors of 500886d | aea1cd6 | 1339 x 135 um | 0 errors | match, 708 devices | pass |

The planted fault layout_code_order was caught by LVS at every step. Before the frozen conveyor, the
m-unit drawing was tried on a copy of the conveyor's working netlist with the pull degeneration in a
scratch folder, where DRC and LVS passed too.

Section B alone on the extracted core (`signoff sim signoff/biquad_hq.toml section_b --corner
typical,slow,fast -j 2`) gave Q 2.035 / 2.003 / 2.070 at codes 14 / 6 / 25 (typical / slow / fast)
with the frozen conveyor and the earlier resistors, and 1.813 / 1.796 / 1.837 with those of 500886d,
against 1.838 / 1.819 / 1.861 on the schematic. core_q stays missed.

Not run on this core: the full `signoff run signoff/biquad_hq.toml`, and the filter and whole benches.
