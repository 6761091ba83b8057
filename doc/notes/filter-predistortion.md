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
|---|---|---|---|---|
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
