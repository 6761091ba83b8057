# Filter peaked by 2 dB with the calibration right

## What we saw
With the replica fixed and the search on code 14, the filter bench at typical gave an edge of
21.9 MHz (4% at most is 21.42 MHz) and 1.9 dB of ripple. The passband rose steadily to a peak of
+2.7 dB at 20 MHz.

## Cause
The conveyors are slower than planned (Y-to-X bandwidth about 0.24 GHz, and -9.6 deg at 21.5 MHz),
and the summing and integrating nodes carry the conveyors' own capacitance beside the trim arrays.
Both change the sections in ways that the replica does not see. Fits of each section to a single
biquad did not describe the cascade well enough to correct it, since the excess phase of one section
shows up in the other's fit.

## Fix
Every section resistor now has a factor on its prototype value (size_biquad.PREDISTORTION). The
factors came from damped Gauss-Newton steps on the cascade's magnitude against the prototype from 1
to 24 MHz at code 14, with R1 alone and R2 with R16 as the knobs and R12 following both so that the
zeros stay, and then one common scale of 1.011 to put the edge on 20.6 MHz. After it the filter bench
at typical gives an edge of 20.75 MHz, 0.49 dB of ripple and 38.6 dB of attenuation
(`signoff sim` filter, typical).

The edge moves about 1.8 times as fast as the resistor scale, because the response still has a peak
near the edge. That raises the edge's sensitivity to everything the replica does not see, so the
corners will need faster conveyors rather than more predistortion.

## Refits on the conveyor with a floating class-AB pair
The class-AB loop with a floating pair (ccii-loop2 at cfb6b91, frozen at its attempt 4) is fast
enough that the factors fitted for the old loop overcorrect it. On the schematic core the filter bench
gave 3.03 / 3.23 / 2.78 dB of ripple (typical / slow / fast) with section B fitted at Q 2.06 / 2.03 /
2.09 and 25.1 / 25.2 / 24.7 MHz, so the -0.5 dB point fell into the passband dip at 10.1 / 9.6 /
10.6 MHz (`signoff sim signoff/invel.toml filter --corner C --samples 0 --schematic`).

The four knobs (A R1, A R2, B R1, B R2) were refitted on the model first and then checked on the
transistors, since the model bench put the model within 0.5% of the transistors' edge and one
transistor pass over the three corners takes about two minutes. The model's refit is a simplex search
over the three corners (invel/model_sweep.py `--refit`, see the note on the copy target), and the check
is sizing/predistort.py with `--knobs` and no iteration on the filter bench runs above.

| Fit | Knobs A R1, A R2, B R1, B R2 on the old factors | Edge (MHz) | Ripple (dB) | Attenuation (dB) | Section B alone, Q | Codes |
|---|---|---|---|---|---|---|
| As built | 1, 1, 1, 1 | 10.05 / 9.58 / 10.58 | 3.03 / 3.23 / 2.78 | 36.4 / 35.4 / 38.0 | not run | 14 / 6 / 25 |
| 1, ripple 0.28 dB in the model | 0.596, 0.694, 0.873, 1.145 | 20.41 / 20.16 / 21.08 | 0.16 / 0.17 / 0.30 | 30.8 / 29.8 / 31.6 | 1.90 / 1.87 / 1.92 | 14 / 6 / 25 |
| 2, ripple 0.26 dB in the model | 0.588, 0.673, 0.818, 1.183 | 20.38 / 20.17 / 21.03 | 0.17 / 0.18 / 0.28 | 30.7 / 29.7 / 30.9 | 1.84 / 1.82 / 1.86 | 14 / 6 / 25 |

The figures are the filter bench's (`signoff sim signoff/invel.toml filter --corner C --samples 0
--schematic`) and the section_b bench's (`signoff sim signoff/biquad_hq.toml section_b --corner
typical,slow,fast --schematic`), at the codes that the calibration path's search found. Fit 1 at
typical found no operating point on the filter bench (Newton ended in NaN after gmin and source
stepping). The same deck converged with a .nodeset of every section node at vcm, and its figures in
the table come from that run. Fit 2 converged without it. Its factors were A 0.663, 0.7018, 0.7018, 1.0, 0.4652 and
B 0.6824, 1.3847, 1.3847, 0.9909, 0.9536 on R1, R2, R16, RT and R12, and the core was drawn from it.

Fit 2 holds the ripple at 0.3 dB or less and centres the edge between the slow and fast corners
(20.60 MHz), but misses the specification's 35 dB of attenuation by 4.1 to 5.3 dB, and section B's
Q stays at 1.82 to 1.86 against 2.886 to 3.190. We measured the cause in the model. The z outputs'
conductance and their Y-to-z feedthrough hold section B's Q near 2 and make it spread over the
corners, because CCII 1's copy has r_out of only 0.091 / 0.145 / 0.065 Mohm and CCII S's copies
0.18 / 0.29 / 0.12 Mohm. Section A then has to carry part of section B's missing peak, which moves
its pole up towards its notch and lifts the stopband. With both terms divided by 3 in the model, the
refit on top of fit 2 (knobs 1.33, 1.35, 1.18, 0.98) gives 40 dB in the model's stopband, 0.14 dB of
ripple or less, section B at Q 2.35 and the edges within 1.6% of each other (note: Coefficient copy
target from the model). On the conveyor at d1f9600, whose z outputs are alike, a model fit that pulled
section B's Q up to 2.6 kept the ripple but spread the nominal edges to 19.66 and 21.54 MHz, outside
the window, and no fit with four knobs held 35 dB (the model's refit with the stopband first gave
0.83 dB of ripple and edges near 18.7 MHz).

## Refits around the drawn section B
The core drawn from fit 2 (layout at aea1cd6, whose own run gave zero DRC errors and an LVS match) puts section B alone
at Q 1.81 / 1.80 / 1.84 and 22.2 / 22.3 / 21.9 MHz on codes 14 / 6 / 25, against 1.84 / 1.82 / 1.86
and 25.1 / 25.2 / 24.7 MHz on the schematic. With fit 2's section A the filter bench on the extracted
core gives edges of 19.40 / 19.26 / 19.75 MHz, below the window at every corner, ripple of
0.52 / 0.48 / 0.68 dB and attenuation of 28.5 / 27.8 / 29.1 dB. We ran these in a scratch copy of
this branch with the layout script of aea1cd6 (`make layout`, then `signoff sim signoff/invel.toml
filter --corner C --samples 0` and `signoff sim signoff/biquad_hq.toml section_b --corner
typical,slow,fast`, both on the extraction that signoff makes of the drawn core).

Section A's two knobs cannot centre the edge around this section B. The model bench on the extracted
core, refitted with section B held (invel/model_sweep.py `--refit` without `--schematic`), reached at
best 19.37 / 19.76 MHz at typical and fast, with 0.16 / 0.28 dB of ripple, but only by taking A R1 to
0.06 of its factor, which drops the model's stopband to 24 dB. That fit was not tried on the
transistors. The model bench at slow gave no figures on the extracted core. Its first run exceeded
the bench's 6 minutes after the transistor .ac, and a second with patience 3 (in the scratch copy of
the configuration only) ended with "Transient op failed, timestep too small" in its own top-cell deck.
So the later refits used typical and fast in the model, and slow on the transistors alone.

Fits 3 and 4 moved all four knobs, with section B redrawn in the scratch copy by the same layout
script, and are given on top of fit 2. For fit 4, `signoff run signoff/biquad_hq.toml` in the scratch
copy passed DRC, LVS, extraction and its fault, with core_q open, and `make kit-rules` passed.

| Fit | Knobs A R1, A R2, B R1, B R2 on fit 2 | Edge (MHz) | Ripple (dB) | Attenuation (dB) | Section B alone, Q | Codes |
|---|---|---|---|---|---|---|
| 2 on the drawn core | 1, 1, 1, 1 | 19.40 / 19.26 / 19.75 | 0.52 / 0.48 / 0.68 | 28.5 / 27.8 / 29.1 | 1.81 / 1.80 / 1.84 | 14 / 6 / 25 |
| 3, ripple 0.28 dB in the model | 1.130, 1.108, 1.347, 0.643 | 20.15 / 19.71 / 21.10 | 0.15 / 0.21 / 0.31 | 27.2 / 26.4 / 28.2 | 2.36 / 2.30 / 2.41 | 14 / 6 / 25 |
| 4, ripple 0.25 dB in the model, every knob then x0.9945 | 1.090, 1.108, 1.358, 0.634 | 20.19 / 19.70 / 21.20 | 0.13 / 0.20 / 0.27 | 26.9 / 26.1 / 27.8 | 2.38 / 2.31 / 2.42 | 14 / 6 / 25 |

The cells carry fit 4, with factors A 0.7224, 0.7775, 0.7775, 1.0, 0.5615 and B 0.9265, 0.8783,
0.8783, 0.9909, 0.8212 on R1, R2, R16, RT and R12, so section B has to be drawn again from them.

Fit 4 holds the ripple at 0.27 dB or less and raises section B's Q by a third, but the slow edge
stays 0.4% below the window and the fast one sits 2.9% above 20.6 MHz. From fit 3 to fit 4 the fast
edge rose by 0.45% and the slow edge fell by 0.07%. At 18 MHz the slow response is
0.43 dB below the fast one (-0.19 against +0.24 dB), which is the z outputs' spread of section B's Q,
so no common knob moves both corners into the window. A fifth fit, fit 4 with A R1 and R12 raised by 4% on the same drawn section B, gave 19.68 / 21.15 MHz
and 0.22 / 0.30 dB at slow and fast, and was not kept. The attenuation falls further, to 26.1 to
27.8 dB against 35 dB. Both misses have the measured cause of the fits above, the z outputs of the conveyor.
