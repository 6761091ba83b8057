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

# Predistortion on the conveyor with regulated copies

## What we saw
The conveyor with regulated z copies (attempt 6 of the conveyor, ccii-loop2 at f4aa9f3) replaced the
old loop in cells/ccii.spice. With the old predistortion the filter bench (schematic section B, no
samples) gave the edge at 9.62 / 8.87 / 10.10 MHz (typical / slow / fast, codes 14 / 6 / 25), ripple
of 3.27 / 3.69 / 2.95 dB, an attenuation of 37.6 / 36.0 / 38.2 dB and section B at Q 2.13 / 2.02 /
2.19 inside the cascade. The model bench on the same cells agreed on the edge within 0.01%.

## Cause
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

## Fits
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

The factors are on the prototype values (size_biquad.PREDISTORTION). Fit 2 is the one in the cells.
Its largest X current is 66 uA (CCII S of section A at typical), inside the 70 uA the conveyors are
sized for. The attenuation at 40.0 MHz is interpolated from sizing/predistort.py's sweep, 40 points a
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
0.96 / 0.85 / 1.02 dB, with section B's knobs moved by up to 5%. Fit 2 stays in section B, which is
being redrawn from it, and section A takes the rest when it is refitted around the drawn section B.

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

## Not met
- Ripple, against the specification's 0.6 dB and the 0.3 dB that the edge budget needs, at every
  corner. No resistor set found holds it with the stopband and the edge (table above).
- Section B's own Q, 0.79 to 0.81 against 2.886 to 3.190.
- The stopband at exactly 40.0 MHz at slow, 34.95 dB. The bench reads 35.14 dB at 41.11 MHz.

The fix lies in the conveyor. CCII 1's Y-to-z feedthrough must come down to half of today's 48 uS at
20 MHz, or section B's C1 must grow by about half, for all the targets to hold together.

# Predistortion on the conveyor with a buffered Miller capacitor

## What we saw
Attempt 7 of the conveyor (ccii-loop2 at 71684b3) drives CCII 1's Miller capacitor from a follower
of X. With it, CCII 1's Y-to-z feedthrough at 20 MHz fell from 48 / 54 / 47 uS to 16.0 / 19.6 /
18.2 uS (typical / slow / fast, the model's block decks), about 125 to 145 fF. On the resistors of
fit 2 above and the conveyor's cells just before they were frozen, the filter bench (schematic section B) gave an edge of 22.43 / 22.59 / 22.28 MHz, ripple
of 2.04 / 2.11 / 1.89 dB and section B at Q 0.85, since those resistors had pulled section B's Q down
to make up for the old feedthrough.

The filter bench now reads every band from its interpolated edges (stopband from exactly 40.0 MHz,
ripple to exactly 18 MHz), as on the main line.

## Cause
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

## Fits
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

## Section A around the drawn section B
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

## Not met
- Section B's own Q with the drawn core, 2.79 / 2.71 / 2.78 (section_b, codes 14 / 6 / 25) against
  2.886 to 3.190. The model's budget: at a ripple cap of 0.23 dB the model holds B at 2.86 to 2.90, and
  the transistors read 0.07 to 0.15 below the model. On the model a Q of 2.98 to 3.04 came with ripple
  of 0.39 to 0.41 dB.
- The edge's centre, 20.43 MHz at the nominal corners, 0.8% below 20.6 MHz (inside 19.776 to 21.424
  MHz at every nominal corner). Centring it with section A costs ripple (table above).

## Commands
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
