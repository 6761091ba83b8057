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

## Refits on the conveyor with regulated copies

### What we saw
The conveyor with regulated z copies (attempt 6 of the conveyor, ccii-loop2 at f4aa9f3) replaced the
old loop in cells/ccii.spice. With the old predistortion the filter bench (schematic section B, no
samples) gave the edge at 9.62 / 8.87 / 10.10 MHz (typical / slow / fast, codes 14 / 6 / 25), ripple
of 3.27 / 3.69 / 2.95 dB, an attenuation of 37.6 / 36.0 / 38.2 dB and section B at Q 2.13 / 2.02 /
2.19 inside the cascade. The model bench on the same cells agreed on the edge within 0.01%.

### Cause
The z outputs are no longer what limits section B. The model's block decks give r_out of 1.1 to
2.1 Mohm at 1 MHz, and taking every z conductance out of the model raises section B's Q by only
0.08. The Y-to-z feedthrough of CCII 1 (the single-copy conveyor, Y on v1 and z into C2) is what
sets it. It is 48 / 54 / 47 uS at 20 MHz (typical / slow / fast), about 385 fF from Y to z, against
7 to 8 uS for the two-copy conveyor. Taken out of the model, section B rises from Q 2.21 to 2.92 at
typical, and from 2.14 to 2.99 at slow.

The feedthrough adds C_f R1 to the damping term C2 R2 of the section's loop. With ideal conveyors
otherwise, this holds Q at or below sqrt(C1 / C_f) / 2 for a fixed omega0, about 1.6 for section B
whatever its resistors. The conveyors' excess phase lifts it to 2.2 as built. Section A then has to
carry the peak, and a low-Q section B rolls off too slowly for the stopband at 40 MHz. On the model
with the block decks swept to 300 MHz and every nominal edge held between 19.95 and 21.25 MHz, the
worst corner's ripple grows with the stopband that is held (refits started from fit 2 below):

| Stopband held from 40.0 MHz on the model (dB) | 30 | 32 | 34 | 35.3 |
|---|---|---|---|---|---|
| Worst ripple (dB) | 0.25 | 0.57 | 0.82 | 1.07 |
| Section B's Q | 0.67 to 0.68 | 0.75 to 0.76 | 0.79 to 0.80 | 0.79 to 0.80 |

The model's target is 35.3 dB, since it read the stopband at slow 0.35 dB above the transistors at
40.0 MHz. With CCII 1's feedthrough divided by 2 in the model (--feedthrough-factor 2), the same refit
meets every target together: ripple 0.06 / 0.15 / 0.15 dB, stopband 35.8 / 35.8 / 35.3 dB, edges
20.81 / 20.30 / 21.25 MHz and section B at Q 2.34 / 2.30 / 2.37. On the conveyor as it stands, a model
what-if with section B's C1 1.5 times larger (its arrays' admittance scaled in a scratch script, with
R1 and R12 scaled down to keep R1 C1; no option of the sweep) gives ripple 0.22 / 0.18 / 0.35 dB, a
stopband of 35.3 to 36.2 dB and Q 1.97 to 2.03. Both are model figures only.

The filter bench's grid (80 points a decade from 100 kHz) has no point between 39.95 and 41.11 MHz,
and the response falls about 2.5 dB a MHz there, so its atten_db is read from 41.11 MHz. A first fit
on the model swept to 60 MHz read 35.3 to 35.8 dB on that grid, while the same transistors gave 30.6
to 33.0 dB at 40.0 MHz (interpolated). The refits below hold the stopband at 40.0 MHz itself.

### Fits
Every fit has six knobs: R1 (with R12), R2 (with R16 and R12) and R12 alone, in each section, so
that each zero can move on its own. A fit that held 35 dB on the model
swept to 60 MHz put A's R12 at 0.31 and gave 21.4 to 21.9 dB at 200 MHz on the transistors.

| Figure (typical / slow / fast) | Fit 1 | Fit 2 |
|---|---|---|
| Factors A R1, A R2, A R12 | 1.1438, 0.5160, 0.8250 | 1.3325, 0.3268, 0.5486 |
| Factors B R1, B R2, B R12 | 0.4003, 2.2522, 1.0940 | 0.2848, 3.7558, 1.4026 |
| Edge (MHz) | 20.20 / 19.91 / 20.45 | 20.17 / 19.95 / 20.37 |
| Ripple (dB) | 1.59 / 1.42 / 1.68 | 1.06 / 0.93 / 1.11 |
| Attenuation, bench (dB) | 35.84 / 35.22 / 35.54 | 36.16 / 35.14 / 36.01 |
| Attenuation at 40.0 MHz (dB) | 36.8 / 35.0 / 38.5 | 35.7 / 34.95 / 37.2 |
| Attenuation 200 to 400 MHz (dB) | 35.2 / 35.4 / 36.8 | 35.5 / 36.3 / 36.7 |
| Section B's Q in the cascade | 1.20 / 1.18 / 1.22 | 0.80 / 0.79 / 0.81 |
| Section B alone, section_b bench | 1.21 / 1.18 / 1.22 | 0.80 / 0.79 / 0.81 |

The factors are on the prototype values (size_biquad.PREDISTORTION). Fit 2 was drawn, and fit 4 below
replaced it in the cells. Fit 2's largest X current is 66 uA (CCII S of section A at typical), inside
the 70 uA the conveyors are sized for. The attenuation at 40.0 MHz is interpolated from sizing/predistort.py's sweep, 40 points a
decade, on the transistors.

Fit 1 came from the sweep's refit cost run in a scratch script on the block decks swept to 300 MHz,
before --wide was in the sweep. It started from a fit that held the stopband on the bench's grid
(knobs 0.8794, 0.5476, 0.4852, 1.6250, 1.5934, 1.3295 on the old predistortion, the best of twelve
random starts). Fit 2 is the sweep's refit (--wide) with fit 1 in the cells, started from those same
knobs on top of fit 1. The refit keeps finding lower ripple at a lower section B Q, so the cost's Q
term does not hold B up.

Fit 2 was made with a cost that held the edges inside 19.95 to 21.25 MHz but did not centre them, so
they sit 2% below 20.6 MHz. The centring term was then put back (CENTRE_WEIGHT, as the earlier cost
had it). Started from fit 2 on the model, it gives edges of 20.20 / 20.01 / 20.42 MHz and ripple of
0.96 / 0.85 / 1.02 dB, with section B's knobs moved by up to 5%. Fit 2 was kept for the drawing of
section B, and the refit around the drawn core follows.

The commands were:

    signoff sim -j 1 signoff/invel.toml model --corner CORNER --schematic --out build/model/signoff_CORNER
    signoff sim -j 2 signoff/invel.toml filter --corner typical,slow,fast --samples 0 --schematic --out build/runs/filterN
    python3 invel/model_sweep.py signoff/invel.toml --copy-search typical slow fast --refit --refit-only \
        --reuse --schematic --wide --knobs A_R1 A_R2 B_R1 B_R2 A_R12 B_R12
    python3 invel/model_sweep.py signoff/invel.toml --copy-search typical slow fast --refit --refit-only \
        --reuse --schematic --wide --feedthrough-factor 2 --knobs 0.8467 3.1918 2.9300 0.3116 0.7938 0.7698
    python3 sizing/predistort.py 0 build/runs/filter0/spec/filter/{typical,slow,fast} --knobs ...
    signoff sim -j 2 signoff/biquad_hq.toml section_b --corner typical,slow,fast --schematic

The model bench runs were made on the cells before any refit. The model reads the section resistors
from the cells in the tree, so --knobs are on top of those. The feedthrough run had fit 2 in the
cells, and its knobs put the start back on the old predistortion.

### Around the drawn section B
The core drawn with fit 2's resistors (afae9ab of the layout branch) puts section B alone at f0 19.04 /
19.07 / 19.01 MHz against 21.61 / 21.73 / 21.51 MHz on the schematic (section_b bench, codes 14 / 6 /
25), with its Q unchanged at 0.80 / 0.78 / 0.80. On the filter bench the edge fell to 17.33 / 16.90 MHz
at typical and slow, with ripple of 1.33 / 1.41 dB and 32.7 / 31.7 dB of attenuation. The model bench
on the drawn core reads it within 0.4 / 0.8% (edge_error_pct). In that model, v1 and v2 carry 4.43 and
2.01 pF at code 14 against 3.97 and 1.76 pF for the schematic, so C1 and C2 are 12% and 14% larger.
The layout's extracted node capacitance (459 fF on v1 and 263 fF on v2) accounts for it, while the
other nodes' wiring moves section B's f0 by less than 1%.

Section A alone cannot take this back. A refit of its three knobs on that model, section B held, left
the edges at 19.07 / 18.88 / 19.35 MHz with ripple of 2.22 / 1.95 / 2.42 dB. Both sections were
therefore refitted on the model of the drawn core, and checked on a redraw of the core in a scratch
copy (the layout script of afae9ab on the new cells, `make layout`, `signoff extract`). The cost now
also holds every X current below 65 uA at the bench's 40 uA input peak, since a first refit put A's
R2 at 472 ohm.

| Figure (typical / slow / fast) | Fit 2, drawn | Fit 3, redrawn | Fit 4, redrawn |
|---|---|---|---|
| Factors A R1, A R2, A R12 | 1.3325, 0.3268, 0.5486 | 1.3885, 0.3033, 0.4880 | 1.4507, 0.3116, 0.5273 |
| Factors B R1, B R2, B R12 | 0.2848, 3.7558, 1.4026 | 0.2584, 3.4628, 1.5139 | 0.2652, 3.4372, 1.5431 |
| Edge (MHz) | 17.33 / 16.90 / none | none / 19.84 / not run | 20.15 / 19.85 / 20.42 |
| Ripple (dB) | 1.33 / 1.41 / none | none / 0.85 / not run | 1.20 / 1.04 / 1.28 |
| Attenuation, bench (dB) | 32.7 / 31.7 / none | none / 34.70 / not run | 36.57 / 35.40 / 36.71 |
| Attenuation at 40.0 MHz (dB) | not read | none / 35.55 / not run | 36.86 / 36.12 / 38.20 |
| Section B's Q in the cascade | 0.79 / 0.78 / none | none / 0.78 / not run | 0.80 / 0.79 / 0.81 |
| core_q, extracted (section_b) | 0.80 / 0.78 / 0.80 | not run | 0.80 / 0.79 / 0.81 |
| Largest X current (uA) | 65.6 | 63.8 (slow) | 64.8 |

Fit 3 held 35.3 dB on the model, which read slow 0.6 dB above the transistors at 53 MHz, between the
notches. Fit 4 is the same refit at 36 dB from fit 3 and is the one in the cells. Its edges lie inside
the window, and section B's f0 is back at 20.63 / 20.67 / 20.59 MHz. The fast column of fit 2 and the
typical column of fit 3 have no figures, because the whole filter's operating point ran past the
bench's 14 minutes. On the drawn core at fast, ngspice's gmin and source stepping both failed and it
fell back to a transient operating point. With the schematic core at fast, gmin stepping fails with
fits 1 and 2 and with the old predistortion, and source stepping completes.

The commands were, in the scratch copy:

    make layout && signoff extract signoff/invel.toml biquad_hq
    signoff sim -j 1 signoff/invel.toml model --corner CORNER --out build/model/signoff_CORNER
    signoff sim -j 2 signoff/invel.toml filter --corner typical,slow,fast --samples 0 --out build/runs/filterN
    signoff sim -j 1 signoff/biquad_hq.toml section_b --corner typical,slow,fast --out build/runs/section_bN

The model bench at fast ran past its 6 minutes in the transistors' .ac of the whole filter, after its
block decks had finished. The refit was therefore run from a short script that calls the sweep's
wide_model and model_refit on the three folders' block decks and searches, in place of
`model_sweep.py --copy-search`, which needs the bench's printed figures.

### Not met
- Ripple, against the specification's 0.6 dB and the 0.3 dB that the edge budget needs, at every
  corner: 1.20 / 1.04 / 1.28 dB with fit 4 on the redrawn core. No resistor set found holds it with
  the stopband, the edge and the X currents (tables above).
- Section B's own Q, 0.79 to 0.81 against 2.886 to 3.190.
- Section B in the cells (fit 4) differs from the drawn core of afae9ab, which has fit 2. The figures
  of fit 4 are from a scratch redraw and need the layout branch's redraw and its checks.

The fix lies in the conveyor. CCII 1's Y-to-z feedthrough must come down to half of today's 48 uS at
20 MHz, or section B's C1 must grow by about half, for all the targets to hold together.

## Refits on the conveyor with a buffered Miller capacitor

### What we saw
Attempt 7 of the conveyor (ccii-loop2 at 71684b3) drives CCII 1's Miller capacitor from a follower
of X. With it, CCII 1's Y-to-z feedthrough at 20 MHz fell from 48 / 54 / 47 uS to 16.0 / 19.6 /
18.2 uS (typical / slow / fast, the model's block decks), about 125 to 145 fF. On the resistors of
fit 2 above and the conveyor's cells just before they were frozen, the filter bench (schematic section B) gave an edge of 22.43 / 22.59 / 22.28 MHz, ripple
of 2.04 / 2.11 / 1.89 dB and section B at Q 0.85, since those resistors had pulled section B's Q down
to make up for the old feedthrough.

The filter bench now reads every band from its interpolated edges (stopband from exactly 40.0 MHz,
ripple to exactly 18 MHz), as on the main line.

### Cause
With the feedthrough at a third of its old value the refit is no longer held at section B's Q of
about 1.6. The refits below trade section B's Q against the worst ripple. On the model with the
extracted section B, a ripple of 0.23 dB holds section B at Q 2.86 to 2.90 (2.71 to 2.79 alone on the
transistors), and on the schematic section B the same ripple holds it near 2.7.

The drawn section B changes the fit. With the schematic fit drawn and extracted (layout script of
layout-ccii7 at 4eef4b6, our cells), the model bench gave transistor edges of 18.73 / 18.56 MHz at
typical / slow, 10% below the schematic's 20.80 / 20.60 MHz, with ripple of 1.07 / 0.90 dB on the
model. The wiring on v1 and v2 of the drawn core is what moves it (note: the predistortion with the
regulated-copy conveyor). Section B's knobs were therefore fitted again on the model with the
extracted section B in place. On the extracted core the model's stopband differed from the
transistors' by -0.5 to +1.1 dB (fits 5 to 7, the transistors' least attenuation near 42 MHz), and the
model read the edge 0.5 to 1.1% high.

### Fits
The refit is the sweep's simplex with a ripple cap (--ripple-cap), which holds every corner's ripple
below the cap and then pulls section B's Q towards 3.038, and a stopband target (--atten-db) held from
40.0 MHz on the block decks swept to 300 MHz. Fits 3 and 4 are on the schematic section B, fits 5 to
7 on the extracted one, each started from the one before. Fit 3 started from a refit without the cap
(ripple weight 10, Q weight 20) on the conveyor's cells just before they were frozen (Miller capacitor
320 fF instead of 335 fF), which on the model reached section B's Q of 2.98 to 3.04 at a ripple of 0.39
to 0.41 dB. Fit 5 was refitted at typical and slow only.

| Figure (typical / slow / fast) | Fit 3 | Fit 4 | Fit 5 | Fit 6 | Fit 7 |
|---|---|---|---|---|---|
| Section B | schematic | schematic | extracted | extracted | extracted |
| Ripple cap, stopband held on the model (dB) | 0.20, 35.6 | 0.23, 35.6 | 0.23, 35.6 | 0.23, 36.2 | 0.23, 36.8 |
| Factors A R1, R2 (R16), R12 | 0.9458, 0.9856, 0.8339 | 0.9666, 0.9823, 0.8752 | 0.9470, 0.9644, 1.0761 | 0.9698, 0.9726, 1.1142 | 0.9836, 0.9782, 1.1293 |
| Factors B R1, R2 (R16), R12 | 0.8484, 1.2473, 1.2612 | 0.8911, 1.1987, 1.1378 | 0.8848, 0.9385, 0.9127 | 0.8884, 0.9407, 0.9512 | 0.8726, 0.9572, 1.0106 |
| Edge (MHz) | 20.75 / 20.52 / 20.67 | 20.80 / 20.60 / 20.71 | 20.56 / 20.29 / 20.56 | 20.54 / 20.28 / 20.55 | 20.55 / 20.29 / 20.57 |
| Ripple (dB) | 0.17 / 0.25 / 0.15 | 0.22 / 0.27 / 0.20 | 0.18 / 0.26 / 0.18 | 0.21 / 0.26 / 0.21 | 0.22 / 0.26 / 0.23 |
| Attenuation (dB) | 37.35 / 36.83 / 37.49 | 37.00 / 36.51 / 37.14 | 35.05 / 35.27 / 34.47 | 36.14 / 36.37 / 35.55 | 37.64 / 37.26 / 37.03 |
| Section B's Q in the cascade | 2.56 / 2.51 / 2.52 | 2.67 / 2.61 / 2.63 | 2.83 / 2.74 / 2.82 | 2.82 / 2.74 / 2.81 | 2.77 / 2.69 / not read |
| Section B alone, section_b bench | 2.57 / 2.52 / 2.54 | 2.68 / 2.63 / 2.65 | | | 2.79 / 2.71 / 2.78 |

RT of section B keeps 0.9909 throughout. Every figure is from the filter bench at the nominal corners
(codes 14 / 6 / 25) and the section_b bench at the code the calibration path's search finds. Fit 4 was
the first B7 set of resistors, and fit 5 missed the stopband at fast (34.47 dB at 42.3 MHz, 34.70 dB
at 40.0 MHz).

Fit 7 is the second B7 set of resistors, drawn from cells/biquad_hq.spice. Its fast run of the filter
bench was stopped in the sweep at the reset code after the calibrated sweep was written, so its
figures at fast come from that sweep (same measure functions) and section B's Q in the cascade was not
read there. The largest X current on the bench is CCII S of section A, 81.7 / 71.1 uA (typical /
slow) at the bench's 40 uA input peak, the same for every fit here, against the 70 uA the conveyors
are sized for. The model's estimate, which leaves out the summing conveyor, reads 55 to 58 uA. The core
drawn on the layout branch from fit 7 (layout-ccii7 at 6951702), extracted with our section A, gave
the same calibrated sweeps as our scratch copy at all three corners on our measure functions.

### Section A around the drawn section B
Fit 7 leaves the nominal edges' centre at 20.43 MHz, 0.8% below 20.6 MHz, because the model reads the
edge 0.5 to 1.0% high with the drawn section B. We tried two ways of moving it with section A alone,
each checked with sizing/predistort.py on fit 7's filter bench runs (section B extracted and held).
Its sweep has 40 points a decade, so its edges read about 0.5% below the bench's.

| Figure (typical / slow / fast) | A scaled by 0.983 | A refitted alone on the model |
|---|---|---|
| Knobs on fit 7 (A R1, A R2, A R12) | 0.983, 0.983, 1.0173 | 0.9877, 1.0118, 1.3728 |
| Edge, predistort.py sweep (MHz) | 20.70 / 20.53 / 20.71 | 20.46 / 20.26 / 20.48 |
| Ripple (dB) | 0.42 / 0.20 / 0.42 | 0.21 / 0.26 / 0.22 |
| Attenuation (dB) | 37.29 / 37.12 / 36.70 | 36.80 / 37.02 / 36.22 |
| Section B's Q in the cascade | 2.77 / 2.69 / 2.76 | 2.77 / 2.68 / 2.76 |

The common scale centres the edges but doubles the ripple at typical and fast. The model refit of A
alone (ripple cap 0.23 dB, stopband 36.8 dB, target and edge band raised by 0.75% for the model's
offset) moved the model's edges by only 0.26% before the ripple cap held it, and cost 0.8 dB of
stopband on the transistors. Neither was kept, so section A stays on fit 7. The model bench at slow
with fit 7's drawn section B ran past the bench's 6 minutes, so that refit used the model of fit 4's
drawn section B with fit 7's knobs on top, the model that fit 7 itself came from.

### Not met
- Section B's own Q with the drawn core, 2.79 / 2.71 / 2.78 (section_b, codes 14 / 6 / 25) against
  2.886 to 3.190. The model's budget: at a ripple cap of 0.23 dB the model holds B at 2.86 to 2.90, and
  the transistors read 0.07 to 0.15 below the model. On the model a Q of 2.98 to 3.04 came with ripple
  of 0.39 to 0.41 dB.
- The edge's centre, 20.43 MHz at the nominal corners, 0.8% below 20.6 MHz (inside 19.776 to 21.424
  MHz at every nominal corner). Centring it with section A costs ripple (table above).

### Commands
Model bench and refits, in the worktree for the schematic section B and in a scratch copy with the
drawn core (layout/ of layout-ccii7 at 4eef4b6 on our tree, `make layout`, `signoff extract
signoff/invel.toml biquad_hq`) for the extracted one:

    signoff sim -j 1 signoff/invel.toml model --corner CORNER [--schematic] --out build/model/signoff_CORNER
    python3 invel/model_sweep.py signoff/invel.toml --copy-search typical slow fast --refit --refit-only \
        --reuse --wide [--schematic] --ripple-cap 0.23 --atten-db 36.8 --knobs ...
    signoff sim -j 2 signoff/invel.toml filter --corner typical,slow,fast --samples 0 [--schematic] --out build/runs/NAME
    signoff sim -j 2 signoff/biquad_hq.toml section_b --corner typical,slow,fast [--schematic] --out build/runs/NAME
    python3 sizing/predistort.py 0 build/runs/NAME/spec/filter/{typical,slow,fast} --knobs ...

Fits 3 and 4 ran the capped cost from a scratch script before --ripple-cap and --atten-db were in the
sweep, with the same terms except the X-current term and with a bound on A's R12 that never bound. The
A-only refit ran the sweep's refit (--sections a) from a scratch script that raised TARGET_HZ and
EDGE_BAND by 0.75%, which the sweep has no option for.
