# CCII loop with a floating class-AB pair

The conveyor's loop no longer has a current-mode pull drive. The folded cascode's output branch runs
from the PMOS cascode (node `ap`, the push gates) through a floating class-AB pair to the NMOS
mirror cascode (node `an`, the pull gates), so both output gates sit on high-impedance nodes of the
first stage and no diode node is left in the loop. The floating PMOS and NMOS set the idle current
by two translinear loops against replicas in the bias cell: one finger of the push device with its
cascode over the floating PMOS's replica, and one finger of the pull device with its cascode under
the floating NMOS's replica. A 500 fF capacitor ties `ap` to `an` above 100 MHz. The cell keeps
attempt 7 below.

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
| ccii (CCII S) | section B's summing node, 765 ohm | section A's summing node with the 20 kohm source, 1.24 kohm | eight fingers, 80 uA idle, 23 mV of pull degeneration | 60 fF and 1 kohm from `ap` to the input pair's tail |
| ccii_single (CCII 1, output) | output conveyor, 1.22 kohm | CCII 1 of section B, 4.33 kohm | fourteen fingers, 120 uA idle | Miller, 335 fF from `ap` to a follower of X (100 uA), X coupled to the follower's gate through 200 fF |
| ccii_follower (CCII 2, 0, T, vret) | CCII 2 of section B, 1.48 kohm | X open (section A's CCII T drives 92 kohm, the vret buffers an open node) | fourteen fingers, 120 uA idle | Miller, 220 fF and 1 kohm, and 1.5 kohm with 500 fF from X to vss |

The tail follows X at half its swing, so a capacitor returned there compensates the two-copy
variant without taking any current from X, and its copies stay exact in phase. The single variant
cannot do the same. At 4.33 kohm its X pole falls near 400 MHz, and neither a capacitor on `ap`
nor one to the tail brought the margin there above 10 deg with the heavy-load crossing above
150 MHz. Its loop needs Miller feedback from X, which keeps the crossing the same at both loads.

The Miller capacitor is therefore driven by an NMOS follower of X rather than by X, so the copy
carries the same current as X apart from X's own capacitance. The follower's gate is coupled to X
through 200 fF and held at vdda through 300 kohm of rhigh (corner near 2.5 MHz). A follower tied
to X at DC put its source at 59 mV at ss, -20 C, 1.08 V, where its sink left saturation and the
lightest-load margin fell to 32.7 deg. The follower's own resistance acts as the zero resistor,
so no resistor is placed in series with the capacitor, and 300 ohm there took the lightest-load
margin from 43.5 to 2.4 deg (attempt 7). The follower costs 120 uA a conveyor at typical.

The follower variant has no copy, so a series RC on X makes its open X look like 1.5 kohm to the loop.

## Regulated copies

Every z copy has its cascodes regulated, so its r_out no longer rests on one cascode's gm ro. The
push booster is a common-gate PMOS on the copy's push cascode source, folded through an NMOS mirror
onto the cascode gate against a PMOS current source. The pull booster is the same with the kinds
swapped. An inverting one-transistor booster does not fit. On the push side it would need the push
device's Vsd to carry a full Vsg (about 0.5 V), which leaves the cascode out of saturation at the
window's top at 1.08 V, and on the pull side its gate would sit at the pull device's drain near
0.2 V. The common-gate devices take their gates from one reference a variant, a diode of the same
device on the X branch's cascode source, fed through the same mirror and source as a booster, so
the copies' cascode sources settle within 7 mV of X's at typical. The copies' push and pull devices
then see X's Vds, and the booster current that one side takes out of a branch the other side puts
back, so the z current at DC is that of X.

| Cell | Common-gate device | Mirror | Current sources | Current |
|---|---|---|---|---|
| ccii_booster, ccii_reference | 8 / 0.5 um | 2.8 / 1.4 um | PMOS 8 / 2 um, NMOS 4.8 / 2 um | about 7 uA |
| ccii_booster_wide, ccii_reference_wide | 4 / 0.5 um | 2.8 / 1.4 um | PMOS 8 / 2 um, NMOS 4.8 / 2 um | about 7 uA |

The two-copy variant draws 88 uA more than at attempt 4 and the single variant 59 uA more, at
typical.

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
ωCcR1 = 0.158, which is 9.0 deg. The bench read 11.6 deg at typical, and a copy gain of 1.046 at
1 MHz, which is the X branch's own output conductance (about 94 kohm) under the swing of X.
Attempt 7 drives the capacitor from a follower instead, and the bench reads 3.8 deg.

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

### Attempt 6

What changed, on top of attempt 4:
- Every z copy's cascodes are regulated as described under Regulated copies, with one reference on
  the X branch of each variant.
- The two-copy variant's pull degeneration went from 20 to 23 mV (2.3 kohm units, l 4.2 um, under
  every finger and the pull replica) and its capacitor to the tail from 75 to 60 fF.

The stack at ss, -20 C, 1.08 V was not recomputed for the extra 3 mV of degeneration.

#### 6a, the single variant's compensation off X

Scratch runs of the ccii bench at typical on a copy of the netlist (build/a6 of the worktree, the
bench's deck with the corner's model lines), with only the single variant's network changed:

| Network from `ap` | Single crossing, MHz | Heaviest-load margin, deg | Lightest-load margin, deg | Copy with X following Y, deg |
|---|---|---|---|---|
| 270 fF and 1 kohm to X (attempt 4) | 356 | 61.6 | 47.6 | 11.6 |
| 200 fF and 1 kohm to X | 413 | 53.0 | 33.9 | 9.4 |
| 135 fF and 1 kohm to X | 491 | 41.9 | 16.7 | 7.2 |
| 150 fF and 1 kohm to the tail | 820 | 23.0 | -20.6 | 2.5 |
| 300 fF and 1 kohm to the tail | 882 | 21.4 | -21.9 | 2.5 |

At 4.33 kohm the tail network raised the crossing instead of lowering it, and more capacitance
raised it further. The tail follows xs, so the capacitor becomes a path from xs to `ap` that keeps
the loop gain above one up to the X pole. With no network current in X the copy still leads by
2.5 deg, which at 4.33 kohm is what about 75 fF on X would give, so the X branch's own drain
capacitance alone misses the 0.5 deg target. The single variant keeps its Miller network.

#### 6b, regulated copies

Each step is a scratch run of the ccii bench at typical and of ccii_copy over seeds 1 to 20 at
typical (the same figures as `signoff sim ... --samples 20` gives for attempt 4):

| Step | What changed | Lowest crossing, MHz | Lightest-load margin, deg | Lowest r_out, Mohm | Copy sigma s1 / s2 / single |
|---|---|---|---|---|---|
| attempt 4 | | 352 | 45.3 | 0.075 | 0.95 / 0.82 / 0.84% |
| b1 | boosters at 2 uA, devices 1 / 0.5 um, reference fed by an NMOS sink (push) and a PMOS source (pull) | 351 | 45.7 | 1.03 | 1.35 / 1.30 / 1.32% |
| b2 | 5 uA, common-gate 4 / 0.5 um, mirrors 2 / 1 um, sources at l 1 um | 359 | 46.4 | 0.77 | 1.20 / 1.19 / 0.96% |
| b3 | b2 at twice the lengths | 346 | 45.7 | 0.57 | 1.47 / 1.42 / 0.97% |
| b4 | b2 with the reference repeating the booster's path | 355 | 46.1 | 0.97 | 1.04 / 1.08 / 0.61% |
| b5 | b4 with common-gate 8 / 2 um | 258 | 44.2 | 0.88 | 1.04 / 1.06 / 0.68% |
| b6 | b4 with sources 8 / 2 and 4.8 / 2 um, mirrors 2.8 / 1.4 um | 355 | 46.6 | 1.05 | 1.04 / 1.04 / 0.57% |
| b7 | b6 with common-gate 8 / 1 um | 348 | 46.8 | 1.06 | 1.02 / 0.99 / 0.58% |
| b8 | b6 with common-gate 8 / 0.5 um | 350 | 46.5 | 1.15 | 1.03 / 0.99 / 0.55% |
| b9 | b8 with 25 mV and 60 fF | 346 | 45.7 | 1.15 | 0.98 / 0.93 / 0.55% |
| b11 | b8 with 25 mV and 55 fF | 349.5 | 44.9 | 1.15 | |
| b12 | b8 with 23 mV and 60 fF | 350.0 | 45.4 | 1.15 | 1.000 / 0.950 / 0.55% |
| frozen | b12 with the single variant's common-gate devices at 4 / 0.5 um | 354.7 | 45.4 | 1.05 | 0.99979 / 0.950 / 0.565% |

The tail resistor of b9 at 0.5 and 1.5 kohm moved the crossing by 2 MHz at most and the margin by
0.1 deg.

What the steps measured:
- b1 to b3 fed the reference from a source of the other kind than the booster's, and the ratio
  error moved the copies' cascode sources away from X's by -55 mV (push) and -40 mV (pull) in b3.
  With the reference repeating the booster's path (b4) the offsets fell to -4 and -5 mV.
- With mismatch left on the booster and reference devices alone (the others at mm_ok=0), b4's
  copies spread by 0.38 / 0.46 / 0.35% and b6's by 0.35 / 0.40 / 0.26%. In b6 the common-gate
  pairs alone give 0.28 / 0.36 / 0.15%.
- With mismatch on every device except the boosters (b4), the copies spread by 1.05 / 0.89 / 0.84%
  against attempt 4's 0.95 / 0.82 / 0.84%. A copy's pull cascode source is now held at X's, so a
  pull finger's threshold error is no longer reduced through its own drain voltage. The rise of
  about 9% is close to the pull device's gds over the pull cascode's gm in attempt 4's z1
  (9.7e-5 / 1.15e-3 S at typical, low end of the window). The extra 3 mV of degeneration pays
  for it.
- A larger common-gate device slows the gate node of the reference, whose diode sits on X's cascode
  source and so takes part of X's current above that node's pole. b5 lost 97 MHz of the two-copy
  variant's crossing and its copy phase rose to 0.75 deg.
- Over seeds 21 to 40 attempt 4 gives 0.955 / 1.054 / 0.686% and b2 0.98 / 1.11 / 0.79%, so a 20-sample
  estimate moves by up to 0.23 points between seed sets, and the frozen s1 figure sits at its bar.

Commands, from the project root:
- corners: `signoff sim signoff/invel.toml ccii --corner typical,slow,fast -j 2`
- copies: `signoff sim signoff/invel.toml ccii_copy --corner typical --samples 20 -j 2`, and the
  same at slow and fast
- speed points: `signoff sim crossings/invel.toml ccii --corner slow_hot_low --samples 0`, and
  fast_cold_high
- the other four crossings: scratch runs of the ccii bench with each crossing's model lines

| Figure | Typical | Slow | Fast | ss, 85 C, 1.08 V, wcs | ff, -20 C, 1.32 V, bcs |
|---|---|---|---|---|---|
| crossing at the heaviest load, ccii / single / follower, MHz | 355 / 355 / 384 | 283 / 295 / 314 | 301 / 361 / 397 | 250 / 255 / 273 | 387 / 468 / 516 |
| margin at the heaviest load, ccii / single / follower, deg | 63.3 / 59.8 / 60.8 | 62.8 / 60.7 / 63.5 | 66.0 / 59.3 / 57.4 | 62.9 / 63.7 / 63.7 | 58.6 / 53.9 / 54.8 |
| margin at the lightest load, ccii / single / follower, deg | 45.4 / 46.6 / 52.7 | 55.4 / 45.9 / 54.3 | 48.1 / 46.1 / 48.6 | 54.0 / 52.7 / 57.2 | 39.3 / 38.3 / 44.3 |
| phase_margin_deg (locked row, at least 45) | 59.8 | 60.7 | 57.4 | 62.9 | 53.9 |
| Y-to-X at 21.5 MHz, idle, ccii / single / follower, deg | -3.64 / -3.58 / -2.82 | -4.17 / -4.02 / -3.20 | -3.75 / -3.50 / -2.73 | -4.91 / -4.87 / -3.86 | -2.87 / -2.73 / -2.13 |
| same, +70 uA, deg | -3.14 / -3.27 / -2.61 | -4.00 / -3.60 / -2.90 | -3.92 / -3.30 / -2.60 | -4.05 / -4.34 / -3.49 | -2.98 / -2.54 / -2.01 |
| same, -70 uA, deg | -3.65 / -3.81 / -2.96 | -4.04 / -4.44 / -3.43 | -3.73 / -3.64 / -2.82 | -4.73 / -5.20 / -4.05 | -2.91 / -2.87 / -2.22 |
| largest move of Y-to-X with +/-70 uA, deg | 0.51 | 0.43 | 0.19 | 0.86 | 0.19 |
| copy phase against a current into X, ccii / single, deg | 0.15 / 0.16 | 0.32 / 0.18 | 0.14 / 0.06 | 0.26 / 0.11 | 0.13 / 0.08 |
| CCII 1's copy with X following Y, phase / gain | 12.7 deg / 1.007 | 15.0 deg / 1.002 | 11.1 deg / 1.024 | 15.7 deg / 1.014 | 10.5 deg / 1.021 |
| r_out of the two-copy variant's z1 and z2, Mohm | 1.45 to 2.05 | 1.28 to 1.39 | 1.47 to 2.22 | 0.56 to 1.04 | 1.99 to 2.27 |
| r_out of the single variant's z1, Mohm | 1.05 to 1.47 | 1.01 to 1.06 | 0.94 to 1.45 | 0.38 to 0.77 | 1.40 to 1.59 |
| R_X at the window's ends and middle, ohm | 3.0 to 3.7 | 3.0 to 8.7 | 5.5 to 7.3 | 4.9 to 7.4 | 2.0 to 2.7 |
| idle current, ccii / single / follower, uA | 613 / 640 / 430 | 491 / 489 / 340 | 737 / 810 / 525 | 547 / 560 / 390 | 689 / 738 / 480 |
| the filter's 13 conveyors, mA | 6.58 | 5.17 | 8.11 | 5.90 | 7.43 |

Copy gain over 20 samples: sigma 0.99979% (z1), 0.950% (z2) and 0.565% (single, X following Y) at
typical, 1.18 / 1.19 / 0.83% at slow and 0.97 / 0.90 / 0.89% at fast. The copies' DC offset spreads
by 5.6 / 5.4 / 4.2 uA at typical against 5.7 / 5.4 / 6.0 uA for attempt 4.

At the four other crossings (scratch runs):

| Crossing | Crossing at the heaviest load, ccii / single / follower, MHz | Lightest-load margin, deg | Y-to-X idle, deg | Move at +/-70 uA, deg | Copy phase (ccii / single, into X), deg | Lowest r_out, Mohm | 13 conveyors, mA |
|---|---|---|---|---|---|---|---|
| ss, -20 C, 1.32 V, wcs | 457 / 407 / 434 | 38.6 / 45.3 / 55.2 | -3.01 / -3.26 / -2.63 | 0.60 | 0.15 / 0.20 | 1.66 | 6.24 |
| ff, 85 C, 1.08 V, bcs | 280 / 312 / 345 | 53.2 / 47.0 / 48.9 | -4.46 / -3.99 / -3.08 | 0.30 | 0.16 / 0.07 | 0.28 | 7.15 |
| ff, 27 C, 1.2 V, wcs | 351 / 391 / 420 | 39.7 / 50.7 / 58.1 | -3.20 / -3.50 / -2.81 | 0.21 | 0.15 / 0.16 | 0.93 | 7.21 |
| ss, 27 C, 1.2 V, bcs | 300 / 328 / 359 | 52.0 / 41.0 / 45.3 | -4.21 / -3.66 / -2.83 | 0.99 | 0.17 / 0.15 | 1.18 | 6.03 |

At 85 C on 1.08 V the push cascodes run out of Vds at the window's top. Their sources sit at
0.808 V (single) and 0.827 V (ccii) at ss, 85 C, so the cascode keeps 0.11 and 0.13 V with z at
0.702 V, and r_out there falls to 0.38 and 0.56 Mohm (0.28 and 0.49 Mohm at ff, 85 C, 1.08 V).

What it gave, against attempt 4 at the three corners: every row that attempt 4 meets still holds,
and ccii_copy_phase at slow (0.32 deg against 0.54), ccii_rout at typical (1.05 Mohm) and slow
(1.01 Mohm) and ccii_copy_sigma_single at slow (0.83%) are met as well. ccii_rout at fast
(0.94 Mohm), ccii_copy_phase_follow (11.1 to 15.0 deg) and the slow corner's copy sigma of the
two-copy variant (1.18 / 1.19%) stay missed. The copy sigma of the two-copy variant at typical
(0.99979%) and the single variant's crossing at typical (354.7 MHz) have almost nothing to spare.
At the speed points the Y-to-X phase at ss, 85 C, 1.08 V now holds (-4.91 deg against -5.15), the
two-copy variant's crossing there is 249.8 MHz (the slowest point's bar is 200 MHz, while
crossings/invel.toml applies the slow corner's 250 MHz row there too, which attempt 4 met at
255 MHz), and the lightest-load margins at the cold and wcs crossings stay at 38.3 to 41.0 deg.

### Attempt 7

What changed, on top of attempt 6: the single variant's Miller network. Its 270 fF and 1 kohm from
`ap` to X gave way to 335 fF from `ap` to the source of an NMOS follower (20 / 0.13 um, four
fingers) whose gate is coupled to X through 200 fF and held at vdda through 300 kohm of rhigh
(0.5 / 110 um), with a 100 uA sink (24 / 0.5 um, ten tail diodes). No other cell changed.

Section B's CCII 1 had a Y-to-z feedthrough of about 385 fF at 20 MHz, from the Miller current
and X's own capacitance entering X and not the copy. The target was the copy with X following Y
(copy_follow_phase_deg) at 6 deg or less, which halves that feedthrough.

Each probe is a scratch run of the single variant's part of the ccii bench (build/a7 of the
worktree, `./run.sh TAG NETLIST CORNER`, the bench deck cut to the single variant's cells, same
figures as the full bench for attempt 6). Figures at typical unless named:

| Probe | Network | Heavy crossing, MHz | Heavy / light margin, deg | Copy with X following Y, deg |
|---|---|---|---|---|
| attempt 6 | 270 fF and 1 kohm to X | 354.7 | 59.8 / 46.6 | 12.7 |
| f100r0 | follower from X at DC, 100 uA, 270 fF to its source | 413 | 64.2 / 43.5 | 3.70 |
| f100r1 | the same with 1 kohm in series | 667 | 47.3 / -24.7 | 3.70 |
| f100c270r3 | the same with 300 ohm in series | 474 | 65.3 / 2.4 | 3.70 |
| f100c320 | f100r0 with 320 fF | 379 | 69.3 / 53.1 | 3.68 |
| f100c320, slow | | 356 | 64.4 / 32.7 | 5.22 |
| f100c370 | f100r0 with 370 fF | 351 | 73.6 / 61.2 | 3.67 |
| f60c300 | follower at 60 uA, 300 fF | 420 | 69.3 / 25.5 | 3.65 |
| m100t75 | 100 fF and 1 kohm to X, 75 fF and 1 kohm to the tail | 502 | 42.0 / 17.4 | 6.89 |
| m135t150 | 135 fF and 1 kohm to X, 150 fF and 1 kohm to the tail | 449 | 52.2 / 31.3 | 8.12 |
| ac1 | follower coupled through 200 fF, gate at vdda through rhigh, 320 fF | 389 | 66.1 / 48.2 | 3.82 |
| ac1, slow | | 319 | 70.0 / 50.6 | 4.85 |
| ac1, ss, -20 C, 1.32 V, wcs | | 431 | 66.7 / 47.5 | 3.89 |
| ac1, ff, -20 C, 1.32 V, bcs | | 517 | 58.4 / 35.9 | 3.38 |
| n60, n100, n130 | ac1 with 60, 100 or 130 fF from the follower's source into X's push cascode source | 426 to 478 | 54.4 to 62.6 / -13.9 to 7.2 | 2.50 to 0.96 |
| n60c450, n100c600 | n60 and n100 with 450 and 600 fF | 353, 316 | 73.8, 80.2 / 18.4, 5.6 | 2.47, 1.56 |
| n60r2, n60nx | n60 through 2 kohm, n60 into the pull cascode source | 421, 408 | 61.9, 63.1 / 24.1, 29.3 | 2.50, 2.48 |
| ac2 | ac1 with the follower at 80 uA | 398 | 67.1 / 44.5 | 3.80 |
| ac3 | ac2 with 150 fF of coupling | 404 | 66.5 / 41.6 | 3.80 |
| ac4 | ac1 with 150 fF of coupling and 340 fF | 383 | 67.4 / 49.4 | 3.81 |
| ac5 | ac1 with 350 fF | 372 | 68.8 / 53.1 | 3.81 |
| ac6 | ac1 with 380 fF | 356 | 71.2 / 57.5 | 3.80 |
| ac7 (kept) | ac1 with 335 fF | 380 | 67.5 / 50.6 | 3.81 |
| d1 | ac7 with an ideal 300 kohm in place of rhigh | 375 | 68.4 / 53.3 | 3.67 |
| d2 | ac7 with the follower's gate on vdda, nothing on X | 646 | 24.8 / -19.4 | 3.29 |

What the probes measured:
- A follower from X takes the Miller current out of X. The copy's lead fell from 12.7 to 3.7 deg,
  whatever the capacitor, and the follower's own resistance is a sufficient zero resistor. Any
  resistor in series cost the lightest-load margin.
- Tied to X at DC, the follower's source sat at 59 mV at slow (ss, -20 C, 1.08 V, X at mid
  window), so its sink left saturation and the lightest-load margin fell to 32.7 deg. Coupled
  through a capacitor with its gate at vdda, the source sits one Vgs below vdda at every corner,
  and the slow margin came to 50.6 deg.
- Less follower current (80 uA) or a smaller coupling capacitor (150 fF) cost 2 to 7 deg of
  lightest-load margin and did not move the copy's phase.
- More Miller capacitance raised the lightest-load margin at ff, -20 C, 1.32 V (35.9 deg at 320 fF,
  40.7 at 350, 45.2 at 380) and lowered the Y-to-X phase at ss, 85 C, 1.08 V (-4.76, -5.07,
  -5.39 deg). At 335 fF both equal attempt 6's figures there (38.3 and -4.91 deg).
- Feeding the follower's output back into X's cascode source through a capacitor cancelled X's own
  capacitance (0.96 deg at 130 fF), but the path is inside the loop and put the lightest-load
  crossing near 950 MHz with no margin, for any Miller capacitance tried.
- A small Miller capacitor to X with a tail network (m100t75, m135t150) kept 6.9 to 8.1 deg and
  lost the margin.
- Of the 3.81 deg left at typical, 3.29 deg stays with nothing from the network on X (d2), rhigh's
  own capacitance gives 0.14 deg (d1), and the rest is the follower's gate node seen through the
  coupling capacitor. With the Miller current gone, the copy against a current into X moved from
  +0.16 to -0.26 deg at typical, since that current no longer offsets X's own capacitance.

Commands, from the project root, on commit 3407246 (the next commit changes only a comment in the
netlist):
- corners: `signoff sim signoff/invel.toml ccii --corner typical,slow,fast -j 2`
- copies: `signoff sim signoff/invel.toml ccii_copy --corner typical --samples 20 -j 2`, and the
  same at slow and fast
- crossings: `signoff sim crossings/invel.toml ccii --corner slow_hot_low,fast_cold_high,slow_cold_high,fast_hot_low,fast_wcs,slow_bcs --samples 0 -j 2`

The single variant, attempt 7 (attempt 6 in parentheses):

| Figure | Typical | Slow | Fast | ss, 85 C, 1.08 V, wcs | ff, -20 C, 1.32 V, bcs |
|---|---|---|---|---|---|
| crossing at the heaviest load, MHz | 380 (355) | 311 (295) | 390 (361) | 269 (255) | 506 (468) |
| margin at the heaviest load, deg | 67.5 (59.8) | 71.4 (60.7) | 65.2 (59.3) | 73.0 (63.7) | 59.9 (53.9) |
| margin at the lightest load, deg | 50.6 (46.6) | 53.1 (45.9) | 49.4 (46.1) | 61.6 (52.7) | 38.3 (38.3) |
| Y-to-X at 21.5 MHz, idle, deg | -3.59 (-3.58) | -4.08 (-4.02) | -3.44 (-3.50) | -4.91 (-4.87) | -2.71 (-2.73) |
| largest move of Y-to-X with +/-70 uA, deg | 0.34 | 0.46 | 0.20 | 0.57 | 0.20 |
| copy phase against a current into X, deg | -0.26 (0.16) | -0.33 (0.18) | -0.28 (0.06) | -0.49 (0.11) | -0.22 (0.08) |
| copy with X following Y, phase / gain | 3.81 deg / 1.007 (12.7) | 4.85 deg / 1.002 (15.0) | 3.83 deg / 1.024 (11.1) | 5.47 deg / 1.014 (15.7) | 3.38 deg / 1.021 (10.5) |
| idle current, uA | 759 (640) | 591 (489) | 945 (810) | 669 (560) | 871 (738) |
| the filter's 13 conveyors, mA | 6.94 (6.58) | 5.47 (5.17) | 8.51 (8.11) | 6.22 (5.90) | 7.83 (7.43) |

At the other crossings the single variant crosses at 421 MHz (ss, -20 C, 1.32 V), 338 MHz
(ff, 85 C, 1.08 V), 407 MHz (ff, 27 C, 1.2 V, wcs) and 350 MHz (ss, 27 C, 1.2 V, bcs), with
lightest-load margins of 50.2, 51.4, 55.4 and 46.4 deg (45.3, 47.0, 50.7 and 41.0 at attempt 6)
and the copy with X following Y at 3.89, 4.02, 4.31 and 3.45 deg. r_out and the copy gain sigma
do not change (0.99979 / 0.950 / 0.566% at typical, 1.18 / 1.19 / 0.84% at slow, 0.97 / 0.90 /
0.89% at fast). The other two variants do not change.

What it gave: the copy's lead with X following Y fell to 3.4 to 5.5 deg over the three corners and
the six crossings, against 10.5 to 15.7 deg for attempt 6 at the corners and speed points. At 4.33
kohm that leaves about 30% of the feedthrough at typical (tan 3.81 deg over tan 12.7 deg). Every
ccii row that attempt 6 meets at typical, slow and fast still holds, and the row misses are the same
(ccii_copy_phase_follow, ccii_rout at fast, the two-copy variant's copy sigma at slow). At the
crossings the single variant's lightest-load margin at ss, 27 C, 1.2 V, bcs is now met, so
ccii_margin_light misses at three crossings instead of four. The copy phase against a current into X
at ss, 85 C, 1.08 V (-0.49 deg) is now the worst of the variants and within 0.01 deg of its bar. The
filter's conveyors draw 0.36 mA more at typical (6.94 mA). The section_b, filter, layout and model
benches were not run on attempt 7, and layout/biquad_hq.py was not changed.

## Where the targets stand

Against the targets, with attempt 7:

| Target | Status |
|---|---|
| crossing at the heaviest load, at least 350 MHz typical, 250 MHz slow, 200 MHz at ss, 85 C, 1.08 V | met, 355 to 384 MHz typical, 283 to 314 MHz slow, 301 MHz or more at fast, 249.8 MHz or more at ss, 85 C, 1.08 V |
| margin at least 45 deg at the heaviest and lightest loads | met at the three corners, 45.4 deg worst (two-copy variant on 1.24 kohm at typical); missed at the lightest loads at three crossings, 38.3 to 39.7 deg (ff, -20 C, 1.32 V; ss, -20 C, 1.32 V; ff, 27 C, 1.2 V, wcs) |
| Y-to-X at 21.5 MHz no worse than -5 deg at idle | met at the three corners (-2.7 to -4.2 deg) and at ss, 85 C, 1.08 V (-4.91 deg) |
| within 1.5 deg between corners | met, 0.64 deg at most (single variant) |
| within 2 deg of idle at +/-70 uA | met, 0.51 deg at most at the corners, 0.99 deg at the crossings |
| copy gain sigma at most 1%, aim 0.8% | met at typical, 0.99979 / 0.950% (ccii) and 0.565% (single), over 20 samples, and at fast; the two-copy variant misses at slow (1.18 / 1.19%) |
| copy phase within 0.5 deg of X, against a current into X | met, 0.33 deg at most at the corners (single variant at slow) and 0.49 deg at ss, 85 C, 1.08 V |
| copy phase within 0.5 deg of X, CCII 1 with X following Y | missed, +3.4 to +5.5 deg over the corners and crossings, from X's own capacitance and the follower's gate node |
| r_out at least 1 Mohm over the window | met at typical and slow (1.05 and 1.01 Mohm, single variant at the window's top), missed at fast (0.94 Mohm) and at 85 C on 1.08 V (0.28 to 0.38 Mohm) |

The two-copy variant has 1.3% of crossing, 0.4 deg of margin and no copy sigma to spare at typical,
so its copies cannot gain more degeneration without a faster loop. The single variant's copy phase
with X following Y is 3.29 deg with nothing of the network on X and 3.81 deg with it at typical
(attempt 7). Cancelling X's own capacitance from the follower reached 0.96 deg but left the loop
without margin at the lightest load, so the compensation alone does not meet 0.5 deg. r_out at 85 C
on 1.08 V is set by the push cascodes' Vds at the window's top, which a lower push cascode bias
would raise at the cost measured at attempt 3 (40 MHz of crossing at typical, scratch runs, not
kept). The two-copy variant with X open still oscillates; it only ever drives a summing node.
