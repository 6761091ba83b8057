# Why the CCII copies stop at a few percent

## What we saw
The coefficient copies must follow their X current within 1% sigma (aim 0.7%). The ccii bench measures
the copy error with 40 uA flowing into X and out of X, so the offset current of each z counts as well as
its gain. The first cut gives 10 to 16% sigma into X and 5 to 7% out of X. After three attempts the best
balance is about 6% into X and 2.5 to 4.4% out of X over 20 samples (see the note on the CCII
attempts).

## Cause
A copy is the push and pull devices of a z branch against those of the X branch, driven from the same
gates. At 40 uA the device that carries most of the current sets the error, which is
sqrt(2) times the current mismatch of one device. In the kit's mismatch models one device has
3.9 mV um / sqrt(WL) of threshold sigma (NMOS), 2.2 mV um / sqrt(WL) (PMOS), and a 2 nm sigma of
channel length that does not shrink with area. The current mismatch is then about gm/ID times the
threshold sigma, plus 2 nm / L.

For 0.5% on an NMOS pull device at gm/ID 8 the gate needs about 60 um2. At 40 uA that is a device near
L = 3 um with an fT near 0.2 GHz and about 0.4 pF of gate. A lower gm/ID would need a larger
overdrive, and the pull device has only about 0.3 V at the slow corner with X at vcm - 130 mV. Three
such gates on the pull diode, or three such PMOS gates on node `a`, put a pole below 50 MHz into the
loop. Attempt 1, with gates of only 4 um2, already showed the trend (Y-to-X phase of -19 to -40 deg at
21.5 MHz).

| Device (per branch) | Copy error into X / out of X, estimate | Gate |
|---|---|---|
| 10.2 x 0.13 PMOS, 6.4 x 0.13 NMOS (first cut) | 11% / 6% | 12 / 8 fF |
| 14 x 0.2 PMOS, 6 x 0.5 NMOS (attempts 2 and 3) | 4.5% / 3.6% | 23 / 22 fF |
| 6 x 1 PMOS, 4 x 2 NMOS, strong inversion | 1.3% / 0.9% | 41 / 53 fF, no headroom at 1.08 V |

The estimates assume 50 uA in the conducting device and 10 uA in the other. The class-AB split of the
cell leaves more current in both devices at 40 uA, and the 20-sample run of the attempt 3 cell lands
1.2 to 1.4 times higher.

## What would help
- Copies at a higher idle current. At a fixed gm/ID the area for a given match stays the same, but it is
  reached with a length that falls as the square root of the current, so fT rises in proportion to the
  current. This costs supply beyond the 450 uA of the two-copy variant.
- A swap of X and z branches in the filter conveyors as in the replica, which the continuous-time
  filter cannot do.
- A lower copy target in the error budget, paid for elsewhere in the edge budget.
