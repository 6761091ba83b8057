# CCII loop with a floating class-AB pair

The conveyor's loop no longer has a current-mode pull drive. The folded cascode's output branch runs
from the PMOS cascode (node `ap`, the push gates) through a floating class-AB pair to the NMOS
mirror cascode (node `an`, the pull gates), so both output gates sit on high-impedance nodes of the
first stage and no diode node is left in the loop. The floating PMOS and NMOS set the idle current
by two translinear loops against replicas in the bias cell: one finger of the push device with its
cascode over the floating PMOS's replica, and one finger of the pull device with its cascode under
the floating NMOS's replica. A 500 fF capacitor ties `ap` to `an` above 100 MHz. The cell keeps
attempt 4 below.

Attempts 1 to 3 were built on the branch ccii-loop (last commit 01da438, which is not on this
machine). The loop was rebuilt on the branch ccii-loop2 at the sizes of attempt 3, and attempt 4 was
made there. It lands together with the drawn core redrawn around it, since section B's layout script
still places the second landing's conveyor and its LVS compares against cells/ccii.spice.

The replica conveyor keeps the second landing's loop in cells/replica.spice, under its own names
(replica_bias, replica_input, replica_drive, replica_branch), so calibration does not move. The
replica bench gives the same figures as before the split (`signoff sim signoff/invel.toml replica
--corner typical`: swing_mv 386.277, ramp_delay_pct 0.0121689, balance_code 14.8324).

## Stack at ss, -20 C, 1.08 V

The push Vsg, the pull Vgs and the floating pair's drop share the supply. From the gm/ID tables at
ss, -20 C (`python3 sizing/size_ccii.py`, tables from `make tables` at Vds 0.4 V):

| Case | Push Vsg | Pull Vgs | Left for the floating pair |
|---|---|---|---|
| gm/ID 15, L 0.5 um both | 0.531 V | 0.430 V | 0.119 V |
| As sized, 50 uA (push 20 x 0.2 um, pull 10 x 0.3 um) | 0.563 V | 0.449 V | 0.068 V |

The floating pair runs in weak inversion, where 3 to 4 kT/q (65 to 87 mV at -20 C) saturates it,
so the pair still works at ss, but the idle current settles near 31 uA there instead of 50 uA.

The floating PMOS's gate is the harder node. It must sit at vdda less the push Vsg less the
floating PMOS's Vsg, which the tables put at 0.010 V at ss, -20 C with the sizes above. No current
sink fits under a diode stack there, and a first bias with a weak-inversion sink let the idle
current fall from 50 uA at typical to 17 uA at ss. The gate is therefore set by a small loop: the
push replica's current is copied into node `c` against 10 uA, and an NMOS follower drives the gate
from `c`. The follower's own sink may leave saturation, since the loop takes up its error. The gate
sits at 0.01 V (ss, -20 C), 0.29 V (typical) and 0.58 V (fast).

## Compensation by variant

Each variant is compensated for the resistors it drives in the filter, taken as drawn so that they
follow the corner's sheet resistance. The bench loads them with 50 fF of wire as before.

| Variant | Heaviest load | Lightest load | Output branch | Compensation |
|---|---|---|---|---|
| ccii (CCII S) | section B's summing node, 765 ohm | section A's summing node with the 20 kohm source, 1.24 kohm | five fingers, 50 uA idle | 100 fF and 1 kohm from `ap` to the input pair's tail |
| ccii_single (CCII 1, output) | output conveyor, 1.22 kohm | CCII 1 of section B, 4.33 kohm | twelve fingers, 120 uA idle | Miller, 270 fF and 1 kohm from `ap` to X |
| ccii_follower (CCII 2, 0, T, vret) | CCII 2 of section B, 1.48 kohm | X open (section A's CCII T drives 92 kohm, the vret buffers an open node) | twelve fingers, 120 uA idle | Miller, 220 fF and 1 kohm, and 1.5 kohm with 500 fF from X to vss |

The tail follows X at half its swing, so a capacitor returned there compensates the two-copy
variant without taking any current from X, and its copies stay exact in phase. The single variant
cannot do the same. At 4.33 kohm its X pole falls near 400 MHz, and neither a capacitor on `ap`
nor one to the tail brought the margin there above 10 deg with the heavy-load crossing above
150 MHz. A source follower from X driving the Miller capacitor took no current from X either, but
at 40 to 80 uA its own pole left the light-load loop near 1 GHz with no margin. So the single
variant has Miller compensation to X, whose current its copy does not see, and a wide output
branch, whose gm keeps its heavy-load crossing up under the Miller capacitor. The follower has no
copy, so a series RC on X makes its open X look like 1.5 kohm to the loop.

## Bench

benches/ccii.sp now breaks the loop of each variant at its heaviest load with 0 and +/-70 uA
through X (from a current source, so the load carries no DC) and at its lightest load, and prints
per variant the lowest crossing (ugf_ccii_mhz, ugf_single_mhz, ugf_follower_mhz), the lowest margin
at the heaviest load (pm_*_heavy_deg) and the margin at the lightest (pm_*_light_deg). The Y-to-X
phase at 21.5 MHz is printed for each variant at its heaviest load, at idle and with 70 uA into
and out of X. r_out is printed for every coefficient copy (z1 and z2 of ccii, z1 of ccii_single)
at both ends of the window, with the lowest as rout_min_mohm. phase_margin_deg keeps its meaning,
the worst over every variant and bias point at the heaviest load, with the replica at 1.2 kohm.
The loop gain is still swept from 10 Hz. With X open the loop's dominant pole sits near 20 kHz,
and a scratch sweep from 100 kHz read the follower's open-X margin some 80 deg high.

benches/ccii_copy.sp is a short .op and .ac deck of one CCII S and one CCII 1 of section B on their
resistors. It prints each copy's small-signal gain at 1 MHz and its phase against the current into
X at 21.5 MHz. Its spread comes from `--samples`.

Each target is printed as one figure and held by a row in signoff/invel.toml:

| Row | Figure | Bar |
|---|---|---|
| ccii_speed | ccii.ugf_heavy_mhz, lowest crossing of the three variants at the heaviest load and every bias point | at least 350 MHz, typical |
| ccii_speed_slow | same | at least 250 MHz, slow and fast |
| ccii_stability (locked) | ccii.phase_margin_deg, lowest margin at the heaviest load | at least 45 deg |
| ccii_margin_light | ccii.pm_light_deg, lowest margin at the lightest load | at least 45 deg |
| ccii_phase | ccii.yx_idle_deg, worst Y-to-X phase at 21.5 MHz at idle | at least -5 deg |
| ccii_phase_load | ccii.yx_shift_deg, largest move of that phase with +/-70 uA | at most 2 deg |
| ccii_copy_phase | ccii.copy_phase_deg, largest copy phase against a current into X | at most 0.5 deg |
| ccii_copy_phase_follow | ccii.copy_follow_phase_deg, CCII 1's copy phase with X following Y into 4.33 kohm | at most 0.5 deg |
| ccii_rout | ccii.rout_min_mohm | at least 1 Mohm |
| ccii_copy_sigma_s1, _s2, _single | ccii_copy.copy_*_gain, sigma over mean of 20 samples at typical | at most 1% |

The spread of the idle Y-to-X phase between corners (at most 1.5 deg) is read from the three corners'
runs, since one run of the bench sees one corner. The slowest speed point (200 MHz at ss, 85 C,
1.08 V) belongs to `make crossings` and has no row here.

Note that `signoff sim` applies every row at each corner it is given, so ccii_speed shows as missed
at slow and fast there. Its bar holds at typical only.

The second copy-phase row was added because CCII 1 of section B does not see a current into X. Its
X follows Y (the C1 node) and drives R1, so the single variant's Miller current, about jωCc times
the X voltage, is in the X current and not in the copy. At 21.5 MHz, 270 fF and 4.33 kohm give
ωCcR1 = 0.158, which is 9.0 deg. The bench reads 11.6 deg at typical, and a copy gain of 1.046 at
1 MHz, which is the X branch's own output conductance (about 94 kohm) under the swing of X.

## Attempts

### Attempt 1

What changed: the loop above, with tail 120 uA, folding sources 105 uA and five-finger output
branches (50 uA idle) on every variant. Compensation: 100 fF and 1 kohm to the tail (ccii), Miller
300 fF and 1 kohm (single), Miller 250 fF and 1 kohm with 1.5 kohm and 500 fF on X (follower).

Commands, from the project root:
- corners: `signoff sim signoff/invel.toml ccii --corner typical,slow,fast -j 3`
- slowest speed point: `signoff sim signoff/invel.toml ccii --corner slow --at temp=85 --at vdd=1.08`
- copies: `signoff sim signoff/invel.toml ccii_copy --corner typical,slow,fast -j 3`, and
  `signoff sim signoff/invel.toml ccii_copy --corner typical --samples 20 -j 4`

| Figure | Typical | Slow | Fast | ss, 85 C, 1.08 V |
|---|---|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 367 / 243 / 262 | 327 / 207 / 220 | 340 / 242 / 262 | 258 / 165 / 180 |
| margin at the heaviest load, ccii / single / follower, deg | 61.4 / 63.6 / 58.5 | 63.7 / 69.6 / 64.0 | 67.2 / 64.6 / 57.3 | 67.3 / 67.7 / 61.1 |
| margin at the lightest load, ccii / single / follower, deg | 49.2 / 49.9 / 49.5 | 53.1 / 47.7 / 49.0 | 52.2 / 50.3 / 46.5 | 60.2 / 54.6 / 51.3 |
| phase_margin_deg (locked row, at least 45) | 58.5 | 63.7 | 57.3 | 61.1 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -4.37 / -5.84 / -4.37 | -4.61 / -6.24 / -4.70 | -4.64 / -5.82 / -4.37 | -5.95 / -8.12 / -6.15 |
| same, +70 uA, deg | -2.86 / -4.18 / -3.22 | -3.36 / -5.00 / -3.85 | -3.89 / -4.67 / -3.55 | -3.82 / -5.75 / -4.46 |
| same, -70 uA, deg | -3.85 / -5.62 / -4.20 | -4.15 / -6.03 / -4.53 | -4.16 / -5.69 / -4.25 | -5.19 / -7.77 / -5.87 |
| copy phase at 21.5 MHz, z1 / z2 / single, deg | -0.016 / -0.016 / +1.87 | -0.013 / -0.013 / +2.17 | -0.032 / -0.032 / +1.48 | |
| lowest r_out over the window, Mohm | 0.151 | 0.213 | 0.119 | 0.083 |
| R_X at the window's ends and middle, ohm | 5.4 to 8.5 | 6.1 to 8.8 | 20 to 36 | 10 to 16 |
| idle current, ccii / single / follower, uA | 417 / 367 / 318 | 340 / 309 / 278 | 499 / 425 / 352 | 384 / 344 / 304 |

Copy gain over 20 samples at typical: sigma 1.35% (z1), 1.49% (z2) and 1.50% (single); copy phase
sigma 0.03 to 0.04 deg for ccii and 0.30 deg for the single variant.

At the filter's 13 conveyors (2 ccii, 3 single, 8 follower) the idle current is 4.47 mA at typical.

Met: every margin at the heaviest and lightest loads at the three corners and at the slowest point,
the two-copy variant's crossing (367 / 327 MHz against 350 / 250), its Y-to-X phase within
-5 deg, 0.3 deg between corners and 1.5 deg of idle at +/-70 uA, and the follower's phase within
-5 deg at the three corners. Missed: the single and follower crossings (243 and 262 MHz at typical,
207 and 220 MHz at slow), the single variant's Y-to-X phase (-5.8 to -6.2 deg) and copy phase
(+1.5 to +2.2 deg), the copy sigma (1.35 to 1.50% against 1%), r_out (0.12 to 0.21 Mohm against
1 Mohm) and R_X at the fast corner. The two-copy variant with X open oscillates (margin -33 to
-39 deg, ring_ccii_uv near 1 V); it only ever drives a summing node.

### Attempt 2

What changed: the single and follower variants get a wide output branch, ten fingers of the push
and pull devices against the replica's one (100 uA idle), and less Miller capacitance (240 fF on
the single variant, 200 fF on the follower). Their heavy-load crossing was held down by the Miller
capacitor, which at a heavy load only adds to `ap`, and more output gm raises it without moving
the light-load crossing, which the Miller capacitor sets. The two-copy variant is unchanged.

Commands as for attempt 1.

| Figure | Typical | Slow | Fast | ss, 85 C, 1.08 V |
|---|---|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 367 / 357 / 399 | 327 / 312 / 344 | 340 / 346 / 386 | 258 / 248 / 275 |
| margin at the heaviest load, ccii / single / follower, deg | 61.4 / 62.2 / 59.8 | 63.7 / 64.8 / 63.3 | 67.2 / 62.0 / 57.6 | 67.3 / 67.7 / 64.3 |
| margin at the lightest load, ccii / single / follower, deg | 49.2 / 44.98 / 48.7 | 53.1 / 45.0 / 50.3 | 52.2 / 45.2 / 46.0 | 60.2 / 54.1 / 55.6 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -4.37 / -3.98 / -2.92 | -4.61 / -4.24 / -3.13 | -4.64 / -4.10 / -3.01 | -5.95 / -5.49 / -4.07 |
| same, +70 uA, deg | -2.86 / -3.62 / -2.69 | -3.36 / -3.82 / -2.87 | -3.89 / -3.89 / -2.86 | -3.82 / -4.87 / -3.66 |
| same, -70 uA, deg | -3.85 / -3.96 / -2.91 | -4.15 / -4.27 / -3.15 | -4.16 / -4.07 / -2.98 | -5.19 / -5.46 / -4.05 |
| copy phase at 21.5 MHz, z1 / z2 / single, deg | -0.016 / -0.016 / +0.74 | -0.013 / -0.013 / +0.87 | -0.032 / -0.032 / +0.57 | |
| lowest r_out over the window, Mohm | 0.075 | 0.106 | 0.060 | 0.041 |
| R_X at the window's ends and middle, ohm | 5.4 to 8.5 | 6.1 to 8.8 | 20 to 36 | 10 to 16 |
| idle current, ccii / single / follower, uA | 417 / 465 / 367 | 340 / 371 / 309 | 499 / 567 / 423 | 384 / 424 / 344 |

Copy gain over 20 samples at typical: sigma 1.35% (z1), 1.49% (z2) and 1.09% (single); copy phase
sigma 0.12 deg for the single variant. The filter's 13 conveyors idle at 5.16 mA at typical.

Met: every crossing (357 MHz and more at typical, 312 MHz and more at slow, 248 MHz and more at the
slowest point), every heavy-load margin, and every Y-to-X phase at the three corners (-2.9 to
-4.6 deg, 0.3 deg or less between corners, at most 1.5 deg from idle at +/-70 uA). Missed: the
single variant's light-load margin by 0.02 deg at typical (44.98 deg), its copy phase (+0.57 to
+0.87 deg), the copy sigma, r_out (0.06 to 0.11 Mohm, lower than attempt 1 since the single
variant's z branch now carries 100 uA) and R_X at the fast corner.

The low gain at the fast corner, and so R_X, comes from the folding cascode: at ff, 85 C the push
Vsg falls to 0.43 V and `ap` rises to 0.89 V, the folding source takes 0.37 V and leaves the
cascode 0.06 V. A wider cascode bias diode raised the fast corner's DC loop gain from 27 to 37 dB
but put the folding source out of saturation at ss, -20 C and cost the light-load margins 4 deg at
fast (scratch runs, not kept).

### Attempt 3

What changed: the wide output branch goes from ten to twelve fingers (120 uA idle) and the Miller
capacitors to 270 fF (single) and 220 fF (follower), which buys the single variant's light-load
margin back without losing its heavy-load crossing. The copy of the single variant also gains
area. The two-copy variant is unchanged.

Commands as for attempt 1.

| Figure | Typical | Slow | Fast | ss, 85 C, 1.08 V |
|---|---|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 367 / 350 / 401 | 327 / 309 / 350 | 340 / 337 / 387 | 258 / 242 / 276 |
| margin at the heaviest load, ccii / single / follower, deg | 61.4 / 66.1 / 63.2 | 63.7 / 68.4 / 66.6 | 67.2 / 65.2 / 60.5 | 67.3 / 71.6 / 67.8 |
| margin at the lightest load, ccii / single / follower, deg | 49.2 / 50.6 / 53.2 | 53.1 / 50.5 / 54.7 | 52.2 / 50.9 / 50.4 | 60.2 / 60.1 / 60.4 |
| phase_margin_deg (locked row, at least 45) | 61.4 | 63.7 | 59.8 | 67.3 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -4.37 / -4.18 / -3.03 | -4.61 / -4.45 / -3.24 | -4.64 / -4.31 / -3.12 | -5.95 / -5.76 / -4.21 |
| same, +70 uA, deg | -2.86 / -3.92 / -2.87 | -3.36 / -4.12 / -3.04 | -3.89 / -4.15 / -3.03 | -3.82 / -5.30 / -3.92 |
| same, -70 uA, deg | -3.85 / -4.18 / -3.02 | -4.15 / -4.50 / -3.27 | -4.16 / -4.29 / -3.11 | -5.19 / -5.76 / -4.21 |
| copy phase at 21.5 MHz, z1 / z2 / single, deg | -0.016 / -0.016 / +0.69 | -0.013 / -0.013 / +0.81 | -0.032 / -0.032 / +0.53 | |
| lowest r_out over the window, Mohm | 0.063 | 0.089 | 0.050 | 0.034 |
| r_out of the two-copy variant's z1 and z2, Mohm | 0.15 to 0.29 | 0.21 to 0.40 | 0.12 to 0.23 | |
| R_X at the window's ends and middle, ohm | 5.4 to 8.5 | 6.1 to 8.8 | 20 to 36 | 10 to 16 |
| idle current, ccii / single / follower, uA | 417 / 504 / 386 | 340 / 396 / 321 | 499 / 624 / 451 | 384 / 456 / 360 |

Copy gain over 20 samples at typical: sigma 1.35% (z1), 1.49% (z2) and 1.01% (single); copy phase
sigma 0.03 to 0.04 deg (ccii) and 0.11 deg (single). The filter's 13 conveyors idle at 5.44 mA at
typical, against 4.67 mA for the second landing's. The replica bench is unchanged (swing_mv
386.277, ramp_delay_pct 0.0121689, balance_code 14.8324).

### Rebuild at the sizes of attempt 3

The loop was rebuilt on the branch ccii-loop2 (commit d1f9600) with the input pair at 24/0.2 um,
the floating pair and its replicas doubled, the short mirror, 75 fF to the tail, 240 fF of Miller
capacitance on the follower and a fourteen-finger wide branch. Its figures come close to attempt 3
but do not equal it, and the netlist of attempt 3 is not on this machine to compare against.

Commands, from the project root:
- corners: `signoff sim signoff/invel.toml ccii --corner typical`, and the same at slow and fast
- copies: `signoff sim signoff/invel.toml ccii_copy --corner typical --samples 20`

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 361 / 356 / 384 | 297 / 294 / 314 | 354 / 364 / 397 |
| margin at the heaviest load, ccii / single / follower, deg | 62.5 / 61.6 / 60.8 | 65.0 / 63.5 / 63.5 | 66.2 / 60.2 / 57.4 |
| margin at the lightest load, ccii / single / follower, deg | 47.6 / 47.6 / 52.7 | 54.3 / 48.0 / 54.3 | 48.0 / 46.1 / 48.6 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -4.03 / -3.61 / -2.82 | -4.71 / -4.09 / -3.20 | -4.04 / -3.52 / -2.73 |
| largest move of Y-to-X with +/-70 uA, deg | 1.45 | 1.47 | 0.90 |
| copy phase against a current into X, ccii / single, deg | -0.013 / +0.41 | -0.011 / | -0.018 / |
| lowest r_out over the window, Mohm | 0.075 | 0.120 | 0.053 |
| r_out of the two-copy variant's z1 and z2, Mohm | 0.21 to 0.26 | 0.34 to 0.40 | 0.15 to 0.18 |
| the filter's 13 conveyors, mA | 6.06 | 4.68 | 7.55 |

Copy gain over 20 samples at typical: sigma 1.85% (z1), 1.58% (z2) and 1.07% (single, X following
Y), 1.21% for the single variant against a current into X. CCII 1's copy with X following Y leads
by 11.6 deg at typical.

We measured where the copy sigma comes from by leaving mismatch on one device kind of the output
branches and off on every other device (scratch decks of ccii_copy, seeds 1 to 20). With mismatch on
the pull devices alone the copies spread by 1.42% (z1), 1.75% (z2) and 0.52% (single), and with it
on the push devices alone by 0.52%, 0.57% and 0.51%. The five-finger pull device of the two-copy
variant (3 um2, 50 uA) sets its copies, since the kit's NMOS threshold mismatch (3.9 mV um) is near
twice the PMOS one (2.2 mV um).

### Attempt 4

What changed, in the two-copy variant only:
- The pull devices of its three branches and its pull replica finger sit on equal rppd units of
  2 kohm (w 0.5 um, l 3.66 um), one under each 10 uA finger, so 20 mV at idle. The pull replica's
  source became a pin of ccii_bias, so the single and follower variants return it to vss and keep
  their branches as they were.
- Its output branch went from five to eight fingers (80 uA idle), and its cascodes kept five fingers.

The stack at ss, -20 C, 1.08 V leaves 0.048 V for the floating pair with the degeneration
(`python3 sizing/size_ccii.py`), against 0.068 V without it.

The search, each point a scratch run of the ccii bench at typical with the copies over 20 samples:

| Pull degeneration | Fingers (device / cascode) | To the tail | ccii crossing, MHz | Lightest-load margin, deg | Copy sigma z1 / z2 |
|---|---|---|---|---|---|
| none | 5 / 5 | 75 fF, 1 kohm | 361 | 47.6 | 1.85 / 1.58% |
| 40 mV, every variant | 5 / 5 | 75 fF, 1 kohm | 240 | 54.4 | 1.08 / 0.89% |
| 40 mV | 5 / 5 | 40 fF, 1 kohm | 263 | 47.2 | |
| 40 mV | 8 / 8 | 40 fF, 1 kohm | 351 | 38.0 | 0.90 / 0.73% |
| 40 mV | 8 / 8 | 60 fF, 1 kohm | 338 | 41.9 | |
| 25 mV | 8 / 8 | 75 fF, 1 kohm | 368 | 42.5 | |
| 14 mV | 8 / 8 | 75 fF, 1 kohm | 394 | 40.9 | |
| 25 mV | 8 / 5 | 75 fF, 1 kohm | 336 | 46.0 | |
| 20 mV | 8 / 5 | 75 fF, 1 kohm | 352 | 45.3 | 0.95 / 0.82% |

With 40 mV on the wide branch too, the single variant fell to 324 MHz and the follower to 346 MHz,
so the single and follower variants kept their branches. A later zero in the tail network (3 kohm
with 60 or 75 fF) lowered the lightest-load margin by 0.6 to 1.8 deg. More tail current (160 uA,
with folding sources of 125 uA) took the 25 mV, five-finger-cascode point from 336 to 394 MHz and
its lightest-load margin from 46.0 to 37.5 deg, so input-stage current buys no margin at 1.24 kohm.
Going back from eight to five cascode fingers, which takes drain capacitance off X, moved the 25 mV
point from 368 MHz and 42.5 deg to 336 MHz and 46.0 deg.

Commands, from the project root:
- corners: `signoff sim signoff/invel.toml ccii --corner typical,slow,fast -j 2`
- copies: `signoff sim signoff/invel.toml ccii_copy --corner typical --samples 20 -j 2`

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 352 / 356 / 384 | 316 / 294 / 314 | 300 / 364 / 397 |
| margin at the heaviest load, ccii / single / follower, deg | 64.7 / 61.6 / 60.8 | 66.9 / 63.5 / 63.5 | 66.0 / 60.2 / 57.4 |
| margin at the lightest load, ccii / single / follower, deg | 45.3 / 47.6 / 52.7 | 50.2 / 48.0 / 54.3 | 48.0 / 46.1 / 48.6 |
| phase_margin_deg (locked row, at least 45) | 60.8 | 63.5 | 57.4 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -3.81 / -3.61 / -2.82 | -4.41 / -4.09 / -3.20 | -3.92 / -3.52 / -2.73 |
| same, +70 uA, deg | -3.18 / -3.28 / -2.61 | -3.91 / -3.62 / -2.90 | -3.98 / -3.33 / -2.60 |
| same, -70 uA, deg | -3.84 / -3.82 / -2.96 | -4.19 / -4.44 / -3.43 | -3.95 / -3.66 / -2.82 |
| largest move of Y-to-X with +/-70 uA, deg | 0.63 | 0.50 | 0.19 |
| copy phase against a current into X, ccii / single, deg | -0.016 / +0.41 | -0.013 / +0.54 | -0.024 / +0.32 |
| CCII 1's copy with X following Y, phase at 21.5 MHz / gain at 1 MHz | 11.6 deg / 1.046 | 13.8 deg / 1.032 | 9.7 deg / 1.059 |
| r_out of the two-copy variant's z1 and z2, Mohm | 0.14 to 0.18 | 0.23 to 0.30 | 0.096 to 0.12 |
| r_out of the single variant's z1, Mohm | 0.075 to 0.092 | 0.12 to 0.14 | 0.053 to 0.064 |
| R_X at the window's ends and middle, ohm | 2.9 to 3.7 | 2.9 to 8.4 | 5.5 to 7.3 |
| idle current, ccii / single / follower, uA | 525 / 581 / 430 | 391 / 423 / 340 | 659 / 756 / 525 |
| the filter's 13 conveyors, mA | 6.23 | 4.77 | 7.79 |

Copy gain over 20 samples at typical: sigma 0.95% (z1), 0.82% (z2) and 0.84% (single, X following
Y), 0.90% for the single variant against a current into X. The single variant did not change, so
its move from 1.07% is the spread of a 20-sample estimate (about 16%), as the other devices now draw
other random numbers. The idle Y-to-X phase spreads by 0.60 deg (ccii), 0.57 deg (single) and
0.47 deg (follower) over the three corners.

Copy gain over 20 samples at slow: sigma 1.24% (z1), 1.17% (z2) and 1.37% (single); at fast 0.76%,
0.65% and 0.77%. The single variant's copy with X following Y leads by 13.5 to 14.1 deg at slow and
9.5 to 10.1 deg at fast.

At the speed points of the operating range (`signoff sim crossings/invel.toml ccii --corner
slow_hot_low --samples 0`, and fast_cold_high):

| Figure | ss, 85 C, 1.08 V, wcs | ff, -20 C, 1.32 V, bcs |
|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 273 / 255 / 273 | 390 / 473 / 516 |
| margin at the heaviest load, ccii / single / follower, deg | 67.8 / 65.8 / 63.7 | 59.3 / 55.2 / 54.8 |
| margin at the lightest load, ccii / single / follower, deg | 53.7 / 54.2 / 57.2 | 38.2 / 38.3 / 44.3 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -5.15 / -4.92 / -3.86 | -2.99 / -2.74 / -2.13 |
| same, +70 uA, deg | -4.09 / -4.37 / -3.49 | -2.96 / -2.55 / -2.01 |
| same, -70 uA, deg | -4.98 / -5.21 / -4.05 | -3.06 / -2.88 / -2.22 |
| largest move of Y-to-X with +/-70 uA, deg | 1.06 | 0.19 |
| copy phase against a current into X, ccii / single, deg | -0.023 / +0.58 | -0.014 / +0.29 |
| CCII 1's copy with X following Y, phase / gain | 14.0 deg / 1.048 | 9.6 deg / 1.048 |
| lowest r_out over the window, Mohm | 0.051 | 0.074 |
| the filter's 13 conveyors, mA | 5.57 | 7.05 |

The rebuild (d1f9600) gave the same single and follower figures there, and for the two-copy variant
253 MHz, -5.60 deg at idle and a 2.17 deg move at ss, 85 C, 1.08 V, and 37.1 deg at the lightest load
at ff, -20 C, 1.32 V (scratch runs of the same decks). So the lightest-load margins of 38 to 44 deg
at ff, -20 C, 1.32 V belong to the loop as rebuilt, not to attempt 4.

At the four other crossings of `make crossings` (`signoff sim crossings/invel.toml ccii --corner
NAME --samples 0`), the two-copy variant's lightest-load margin misses wherever the loop runs cold
or on wcs passives:

| Crossing | Crossing at the heaviest load, ccii / single / follower, MHz | Heaviest-load margin, deg | Lightest-load margin, deg | Y-to-X idle, deg | Move at +/-70 uA, deg | Copy phase (single, into X), deg | Lowest r_out, Mohm | 13 conveyors, mA |
|---|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, wcs | 453 / 408 / 434 | 59.2 / 61.9 / 64.0 | 37.4 / 46.1 / 55.2 | -3.20 / -3.30 / -2.63 | 0.73 | 0.44 | 0.111 | 5.82 |
| ff, 85 C, 1.08 V, bcs | 265 / 314 / 345 | 70.8 / 61.8 / 58.0 | 53.6 / 47.4 / 48.9 | -4.63 / -4.01 / -3.08 | 0.32 | 0.36 | 0.031 | 6.84 |
| ff, 27 C, 1.2 V, wcs | 367 / 394 / 420 | 60.5 / 64.3 / 65.3 | 38.6 / 51.0 / 58.1 | -3.35 / -3.52 / -2.81 | 0.22 | 0.41 | 0.061 | 6.87 |
| ss, 27 C, 1.2 V, bcs | 311 / 327 / 359 | 65.2 / 58.7 / 55.6 | 52.2 / 42.2 / 45.3 | -4.40 / -3.71 / -2.83 | 1.13 | 0.41 | 0.094 | 5.66 |

The rebuild gave 40.1 deg (ss, -20 C, 1.32 V) and 38.3 deg (ff, 27 C, 1.2 V) at the two-copy
variant's lightest load, and the same single and follower figures. Where the margin misses, the
heavy-load crossing is 367 to 453 MHz against 352 MHz at typical, so the lightest-load crossing sits
that much higher as well.

More capacitance to the tail does not close it. In scratch runs of the frozen netlist with 100 fF and
150 fF in place of 75 fF, the two-copy variant gave 340 / 324 MHz and 48.9 / 54.0 deg at typical,
40.7 / 44.1 deg at ss, -20 C, 1.32 V and 41.7 / 46.8 deg at ff, -20 C, 1.32 V, so the typical
crossing falls below 350 MHz before the cold crossings reach 45 deg.

What it gave: the two-copy variant's copies fall from 1.85 / 1.58% to 0.95 / 0.82% at the cost of
its speed margin. Its crossing at typical is 352 MHz against 350, and its lightest-load margin
45.3 deg against 45. At the fast corner the two-copy variant's crossing fell from 354 to 300 MHz,
which the 250 MHz bar still covers.

### Attempt 5

What changed: the two-copy variant's cascodes at twice their length (push cascode 40/0.4 um, pull
cascode 30/0.6 um) on top of attempt 4, for r_out. Scratch run of the ccii bench at typical, not
kept.

What it gave: r_out of z1 and z2 rose from 0.14 to 0.18 Mohm to 0.19 to 0.28 Mohm, while the
crossing fell to 348 MHz and the lightest-load margin to 36.4 deg. The longer cascodes are on X as
well, where their pole is inside the loop.

A second scratch run put the longer cascodes on the two copies only and kept X's short. r_out of z1
and z2 came to 0.19 to 0.27 Mohm at typical and 0.28 to 0.40 Mohm at slow, the copy phase against a
current into X moved from -0.02 to -0.33 deg (typical) and -0.47 deg (slow), and the crossing fell
to 333 MHz at typical. Not kept.

A tenfold r_out needs the cascodes' gain raised. A booster that holds each copy's drain node at its
X device's would also take out the single variant's 4.6% gain error with X following Y, but on the
push side an NMOS-input booster must drive the cascode gate near 0.45 V from a source near 0.55 V,
so it needs a folded stage of its own. We did not build it.

## Where the targets stand

Against the targets, with attempt 4:

| Target | Status |
|---|---|
| crossing at the heaviest load, at least 350 MHz typical, 250 MHz slow, 200 MHz at ss, 85 C, 1.08 V | met, 352 to 384 MHz typical, 294 to 316 MHz slow, 300 MHz or more at fast, 255 MHz or more at ss, 85 C, 1.08 V |
| margin at least 45 deg at the heaviest and lightest loads | met at the three corners, 45.3 deg worst (two-copy variant on 1.24 kohm at typical); missed at the lightest loads at four crossings, 37.4 to 44.3 deg (ff, -20 C, 1.32 V; ss, -20 C, 1.32 V; ff, 27 C, 1.2 V, wcs; ss, 27 C, 1.2 V, bcs) |
| Y-to-X at 21.5 MHz no worse than -5 deg at idle | met at the three corners (-2.7 to -4.4 deg); -5.15 deg (ccii) at ss, 85 C, 1.08 V |
| within 1.5 deg between corners | met, 0.60 deg at most |
| within 2 deg of idle at +/-70 uA | met, 0.63 deg at most |
| copy gain sigma at most 1%, aim 0.8% | met at typical, 0.95 / 0.82% (ccii) and 0.84% (single), over 20 samples; 1.17 to 1.37% at slow |
| copy phase within 0.5 deg of X, against a current into X | met by ccii (0.02 deg), missed by the single variant at slow (+0.54 deg) |
| copy phase within 0.5 deg of X, CCII 1 with X following Y | missed, +9.7 to +13.8 deg, from the Miller current into X |
| r_out at least 1 Mohm over the window | missed, 0.096 to 0.30 Mohm (ccii), 0.053 to 0.14 Mohm (single) |

The two-copy variant now has 0.6% of crossing and 0.3 deg of margin to spare at typical, so its
copies cannot gain more area or degeneration without a faster loop. The single variant's copy phase
with X following Y comes from its Miller compensation to X, which attempt 1 could not move to the
tail at 4.33 kohm. At attempt 3 the push cascode left saturation at the window's top (0.11 V of Vds
against 0.16 V of Vdsat at typical), and a separate push-cascode bias that balanced both ends cost
the two-copy variant 40 MHz of crossing at typical and 60 MHz at slow (scratch runs, not kept). The
two-copy variant with X open still oscillates (margin -40 to -46 deg); it only ever drives a summing
node.
