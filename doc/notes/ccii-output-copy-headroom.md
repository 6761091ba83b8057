# Output copy ran out of headroom at 85 C on 1.08 V

## Symptom
HD3 of the top cell into the datasheet's 5 kohm load, 40 uA peak at 5 MHz, was -32.45 dBc at ff, 85 C,
1.08 V with bcs passives and -32.44 dBc at ss, 85 C, 1.08 V with wcs passives, against -40 dBc
(crossings run at commit 2d6f135). The locked corners gave -47.1 / -47.9 / -45.0 dBc, since their hot
corner is on 1.32 V. The same 40 uA into a 1 ohm return gave -56.9 dBc, and 20 uA into 5 kohm 17 dB
better than 40 uA: a stage compressed at the ends of the output window.

## Cause
A scratch deck of the output conveyor (ccii_single) alone, 40 uA peak at 5 MHz into X and z1 into
5 kohm to vcm (0.532 vdd), gives the same -33.1 dBc at both hot, low-supply corners. Its static transfer
over the same swing gives -47.7 dBc, so the loss is dynamic. The push sources sat 0.26 to 0.27 V below
vdda (typical; ff, 85 C, 1.08 V), set by MB7's narrow diode on the shared cascode gate. At the top of
the window (z1 at 0.775 V at ff, 85 C, 1.08 V) the z push cascode kept 0.03 V of Vds. Its booster drove
the cascode gate from 0.34 V down to 0.22 V and recovered late, so the copy lost 2.3 uA at the peak
and overshot by 4.4 uA about 30 ns later. Without the booster's capacitors the deck still gave
-34.5 dBc, so the compensation was not the main term.

The copy's idle offset adds to the swing. With the cascode gate of attempt 2 at 1 um, the reference's
push diode carried 11% (typical) to 30% (ff, 85 C, 1.32 V) more current than the booster's sensing
device, because each mirror's output sits well above its diode. So p1 sat 8 to 22 mV below px and the
copy idled about 4 uA above X, 20 mV of the window at 5 kohm. In the scratch deck with the cascode gate of attempt 2 at 1.6 um, an ideal source
that cancels the idle offset moved HD3 from -43.5 to -48.0 dBc at ff, 85 C, 1.08 V.

## Attempts
All HD3 figures below come from the scratch deck (ngspice, trapezoidal, 0.2 ns step, Fourier over
600 to 1000 ns). The loop figures come from `signoff sim signoff/invel.toml ccii --corner
typical,slow,fast` on copies of the working tree.

1. Narrower X-branch push cascode (56 um cut to 28, 20, 14 or 10 um), whose larger Vsg lifts px.
   HD3 at ff, 85 C, 1.08 V: -39.5, -42.5, -43.7 and -40.8 dBc. At 14 um the slow corner fell to
   -44.2 dBc, and at 10 um the idle offset reached 17 uA at fast: the narrow cascode's Vsg grows with
   the push current, so px falls at the push peak. Not kept.
2. The X branch's push cascode on a gate of its own, from a diode wider than MB7. At 1.2, 1.6, 2.4 and
   4.8 um: -42.6, -43.5, -40.0 and -24.2 dBc. At 1.6 um,
   with the reference diode of attempt 3 at 6 um, the single variant's heavy-load crossing fell from
   384 to 332 MHz at typical (row ccii_speed, 350 MHz) and the copy phase at slow rose from 0.48 to
   0.56 deg (row ccii_copy_phase, 0.5 deg). A 335 fF cap from the new gate to vdda took back most of
   the crossing (1 um gate, 6 um reference diode: 360 MHz without it, 380 with it).
3. The reference's push diode widened, so that its current matches the booster's and p1 sits on px.
   At 6 um HD3 reached -48.0 / -49.2 dBc at the hot, low-supply corners (1 um gate), but the copy's
   gain at 1 MHz fell 1.2% at typical, and section B's Q fell from 2.71 to 2.64 with f0 1.3% lower
   (`signoff run signoff/biquad_hq.toml`). With the push diode at 5 um, a pull diode at 3.5 um idled
   the copy within 1.2 uA of X at typical and fast, but put the copy phase at slow at 0.513 deg.
   Neither was kept.
4. The gate of attempt 2 at 1 um with its 335 fF cap, and the reference's push diode at 5 um against
   the booster's 4 um (commit 3b208bf). The scratch deck gives -45.0 / -46.4 dBc at the hot,
   low-supply corners, and the top cell -44.77 / -45.84 dBc (crossings run at 3b208bf). Against the
   conveyor before the change, the copy's gain at 1 MHz moves by -0.4 / 0.0 / -0.6% (typical / fast /
   slow), and it idles 2.5 / 1.3 / 5.7 uA above X. The push sources sit 0.18 to 0.21 V below vdda
   (0.24 V at slow before). But the single variant's Y-to-X phase at the slowest crossing (ss, 85 C,
   1.08 V, wcs) went from -4.91 to -5.04 deg, past the row's -5 deg (ccii crossings at 3b208bf). In
   the scratch deck that lag follows the diode's width alone: -5.04 / -5.01 / -4.98 / -4.96 deg at 1.0
   / 0.9 / 0.8 / 0.7 um, whatever the cap (none to 1 pF) or the reference diode (5 to 6 um).
5. Kept (commit acb768d): the diode at 0.8 um with the same cap, and the reference's push diode at
   5.5 um. Scratch deck: HD3 -43.3 / -43.4 dBc at the hot, low-supply corners, Y-to-X phase -4.985 deg
   at the slowest crossing, copy phase at slow 0.475 deg. The copy's gain at 1 MHz is 0.6 to 0.7%
   below the conveyor's before the change at the three corners, and it idles 1.6 / -0.5 / 5.3 uA from
   X (typical / fast / slow). The push sources sit 0.20 to 0.24 V below vdda. In both the pull
   booster's sensing NMOS keeps 0.055 to 0.058 V of Vds at ss on 1.08 V against a Vdsat of 0.15 to
   0.19 V, so the copy idles 5 to 7 uA high there; that is not mended.

## Result
At commit acb768d:

- Top cell, hd3 bench: -58.0 / -58.8 / -55.9 dBc at typical / slow / fast (`signoff sim
  signoff/invel.toml hd3 --corner typical,slow,fast`), from -47.1 / -47.9 / -45.0 dBc. At 85 C on
  1.08 V (`python3 crossings/run.py --benches ccii,hd3`): -42.86 dBc at ff with bcs passives and
  -42.77 dBc at ss with wcs passives, against -40 dBc.
- Conveyor bench, typical / slow / fast (`signoff sim signoff/invel.toml ccii --corner
  typical,slow,fast`): lowest z output resistance over the node window 1.35 / 1.08 / 1.26 Mohm (from
  1.05 / 1.01 / 0.94), so row ccii_rout is met. Copy phase against a current into X 0.25 / 0.47 /
  0.27 deg (from 0.26 / 0.48 / 0.27). CCII 1's copy with X following Y +4.40 / +5.27 / +4.48 deg (from
  +4.23 / +5.00 / +4.31), a row already missed. Single variant's heavy-load crossing 386 / 313 /
  397 MHz (from 384 / 313 / 393).
- Crossings of the conveyor bench: the single variant's Y-to-X phase at the slowest point -4.985 deg
  (from -4.912); copy phase there 0.64 deg (from 0.66); lowest r_out 0.49 Mohm at ff, 85 C, 1.08 V and
  0.56 Mohm at the slowest point (from 0.28 and 0.38).
- CCII 1's copy gain sigma over 20 samples at typical: 0.870% (from 0.816%).
- Section B alone, extracted (`signoff run signoff/biquad_hq.toml`): Q 2.66 / 2.63 / 2.63 (from
  2.71 / 2.70 / 2.69), f0 0.6 / 0.5 / 0.7% lower, a row already missed. The layout script places the
  two new devices beside MB7 and MB6. DRC, LVS, extraction and the kit-rule check pass.

## Effect on the filter
The clean-clone sign-off run of .ci/run at commit 562d85a (the conveyor of attempt 5, section resistors
as before) put the calibrated nominal edges at 20.00 / 20.35 / 19.70 MHz (from 20.45 / 20.93 /
20.27 MHz at commit 608b7f8), so the fast corner's nominal edge fell out of the window, and 12 of 24
mismatch samples outside (from 3). Nominal ripple rose to 0.25 / 0.29 / 0.29 dB (from 0.22 / 0.24 /
0.22 dB). In the model bench's edge budget the conveyors' term fell by 1.8 / 1.8 / 2.1% and the r_out
term by 0.5%; the model's edge stood 1.36 / 1.64 / 2.00% above the transistors' (row model_edge, 2%).
The new devices add mismatch draws, so each sample's draws differ from the run before. Samples 1 and 2
now dip below -0.5 dB inside the passband at all three corners (ripple 0.54 to 0.65 dB); in the run
before, no sample's -0.5 dB point fell inside the passband.

Every section resistor then went down by 2.6% (commit bf235bc), as when the boosters were compensated.
In the clean-clone sign-off run of .ci/run at bf235bc the nominal edges are 20.69 / 21.24 / 20.48 MHz
with ripple 0.23 / 0.24 / 0.23 dB, and 5 of 24 samples lie outside (19.45 to 21.70 MHz; 3 of 24 at
608b7f8): samples 1 and 2 at typical and fast, low with ripple of 0.38 to 0.49 dB, and sample 3 at
slow, high. No sample dips into the passband. The model's edge stands 1.58 / 1.07 / 1.71% above the
transistors'. Section B alone gives Q 2.67 / 2.65 / 2.64, and HD3 is -58.1 / -59.1 / -55.5 dBc at the
three corners.

At the crossings on that tree (`python3 crossings/run.py --benches filter,hd3` at commit 3b7ccde) HD3 is
-42.90 dBc at ff, 85 C, 1.08 V and -42.85 dBc at ss, 85 C, 1.08 V. The filter's edge there spreads from
18.39 MHz (ff with wcs passives) to 21.89 MHz (ss with bcs passives), and at the slowest point (ss,
85 C, 1.08 V, wcs) it is 21.76 MHz on code 5, above the window, where it was 21.01 MHz on the same code
at commit 48ef3a0 (signoff/pending, crossings_filter).
