# Coefficient copy target from the model

## Method
The copy target is the largest common sigma of the coefficient copies for which none of 2000 model
samples at a corner dips more than 0.5 dB below the 1 MHz gain anywhere up to 18 MHz. A deeper dip
puts the -0.5 dB point inside the passband. The smallest of the three corners' figures is the target,
capped at 1%.

We ran the model bench at each corner on the schematic core with the conveyor of the class-AB loop
with a floating pair at the parity of its attempt 3 (cells/ccii.spice of the ccii-loop branch at
d1f9600). The conveyors' speed is therefore the new loop's own, as the model's block decks measure
it, and no speed factor is assumed. The section resistors drawn for the old loop leave the filter far
from the prototype on the new one, so the four predistortion knobs (A R1, A R2, B R1, B R2) were
refitted on the model over the three corners before each search.

The refit is a simplex search, restarted twice around its best point. Its cost holds the worst
nominal ripple at 0.28 dB or less and the edges' centre between the extreme corners on 20.6 MHz with
every nominal edge within 2.5% of 20.6 MHz. It then raises the stopband from 40 MHz to the model's
60 MHz towards 36 dB, keeps the ripple out of the passband dip, and last pulls section B's own Q
towards 3.038. The model reads the stopband about 1 dB below the transistors (35.5 against 36.4 dB
at typical as built). The searches on the conveyor at d1f9600 below ran before the dip term was added,
with the stopband held first in the second and later columns.

Each Monte Carlo sample draws every copy at the common sigma, with the correlation between CCII S's
two copies kept from the mismatch deck, together with the section resistors, the trim arrays, the
replica's R1, arrays and offset and the comparator's offset. Seeds are 20, 21 and 22 for typical,
slow and fast, the same draws at every sigma, and the bisection stops at 0.01%. The comparator's
offset sigma (0.88 mV) was taken from the comparator bench's 30 samples at typical in the last model
run (note: Model of the filter), since the comparator did not change, and its bench was not rerun.

The commands were:

    signoff sim -j 1 signoff/invel.toml model --corner CORNER --schematic --out build/model/signoff_CORNER
    python3 invel/model_sweep.py signoff/invel.toml --copy-search typical slow fast --refit --reuse \
        --schematic --comparator-mv 0.88 [--rout-factor N]

## Figures
With the old predistortion the new conveyor gives 2.97 / 3.17 / 2.71 dB of ripple on the filter
bench (`signoff sim` filter, schematic core, no samples, typical / slow / fast), with section B at
Q 2.08 / 2.05 / 2.11 and 25.0 / 25.1 / 24.6 MHz, and the -0.5 dB point inside the passband dip at
10.2 / 9.7 / 10.9 MHz. The model agrees within 0.5% on that edge.

On the conveyor as it stands no refit holds the stopband, the ripple and the edge together. Four
searches were run. The second and third columns are the conveyor as it stands, and the last two
divide every z output's conductance and Y-to-z feedthrough by 3 and by 11 in the model
(`--rout-factor`). With 11, CCII 1's r_out is 0.7 to 1.6 Mohm over the corners, about the plan's
1 Mohm.

| Figure (typical / slow / fast) | No stopband term | Stopband held | r_out x3 | r_out x11 |
|---|---|---|---|---|
| Knobs A R1, A R2, B R1, B R2 | 0.620, 0.704, 0.881, 1.110 | 0.780, 0.611, 0.604, 1.856 | 0.903, 1.003, 1.176, 1.015 | 0.915, 0.977, 0.965, 1.194 |
| Nominal edge (MHz) | 20.37 / 20.09 / 21.12 | 18.75 / 18.64 / 19.01 | 20.48 / 20.72 / 20.52 | 20.46 / 20.96 / 20.24 |
| Ripple (dB) | 0.18 / 0.21 / 0.28 | 0.82 / 0.83 / 0.83 | 0.28 / 0.28 / 0.26 | 0.28 / 0.25 / 0.28 |
| Stopband 40 to 60 MHz (dB) | 30.0 / 29.1 / 31.5 | 35.4 / 35.0 / 35.5 | 43.3 / 43.3 / 43.3 | 42.6 / 42.5 / 42.5 |
| Section B's Q | 2.00 / 1.99 / 2.02 | 1.35 / 1.34 / 1.35 | 2.76 / 2.80 / 2.76 | 2.53 / 2.59 / 2.51 |
| Outside the edge window, exact copies (of 2000) | 30 / 784 / 39 | 2000 / 2000 / 2000 | 0 / 0 / 0 | 6 / 0 / 5 |
| Dipping at the deck's copy sigmas (of 2000) | 1 / 67 / 0 | 15 / 204 / 0 | 53 / 165 / 0 | 18 / 52 / 0 |
| Largest copy sigma (%) | 1.34 / 0.97 / 2.32 | 0.98 / 0.35 / 1.84 | 0.60 / 0.75 / 1.31 | 0.88 / 1.09 / 1.36 |

The mismatch deck gives the new conveyor's copies 1.68 / 1.91 / 1.26% (S z1 / S z2 / CCII 1) at
typical, 2.47 / 2.91 / 1.72% at slow and 1.18 / 1.26 / 1.01% at fast. On the transistors, the knobs
of the first column give edges of 20.36 / 20.14 / 21.16 MHz, ripple of 0.17 / 0.19 / 0.30 dB and an
attenuation of 31.6 / 30.6 / 32.2 dB, below the specification's 35 dB (sizing/predistort.py with
`--knobs` and no iteration, on the three filter bench runs above).

On this conveyor the figure is 0.97%, but only for a predistortion that misses the stopband by 2.8
to 4.4 dB. With the plan's r_out it is 0.88%. With three times the r_out it is 0.60%, because that
refit leaves a nominal dip of 0.15 dB at typical and slow, which mismatch deepens first.

## Frozen conveyor
The conveyor was then frozen at its attempt 4 (ccii-loop2 at cfb6b91), with copies of 0.90 / 0.67 /
0.70% at typical, 1.40 / 1.20 / 1.04% at slow and 0.72 / 0.42 / 0.50% at fast in the mismatch deck
(S z1 / S z2 / CCII 1). Its z outputs are no better: r_out of 0.18 / 0.29 / 0.12 Mohm for the two-copy
conveyor and the same 0.091 / 0.145 / 0.065 Mohm for CCII 1. The model bench was run again on the
cells with the section resistors of the second transistor fit (note: Filter peaked by 2 dB with the
calibration right), and the searches used the cost with the dip term. The first column takes the
cells as they are. The other two refit the knobs, given on top of those cells.

| Figure (typical / slow / fast) | Cells as drawn | r_out x3 | r_out x11 |
|---|---|---|---|
| Knobs A R1, A R2, B R1, B R2 | 1, 1, 1, 1 | 1.328, 1.347, 1.176, 0.979 | 1.387, 1.416, 1.118, 1.062 |
| Nominal edge (MHz) | 20.29 / 20.09 / 20.94 | 20.44 / 20.76 / 20.53 | 20.45 / 20.92 / 20.27 |
| Ripple (dB) | 0.18 / 0.20 / 0.26 | 0.11 / 0.10 / 0.14 | 0.13 / 0.28 / 0.18 |
| Dip (dB) | 0.04 / 0.10 / 0.00 | 0 / 0 / 0 | 0 / 0 / 0 |
| Stopband 40 to 60 MHz (dB) | 29.8 / 28.9 / 31.4 | 40.4 / 40.3 / 40.3 | 41.4 / 41.2 / 41.2 |
| Section B's Q | 1.88 / 1.88 / 1.90 | 2.35 / 2.38 / 2.35 | 2.37 / 2.42 / 2.36 |
| Outside the edge window, exact copies (of 2000) | 104 / 791 / 30 | 44 / 2 / 0 | 29 / 0 / 8 |
| Dipping at the deck's copy sigmas (of 2000) | 0 / 1 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Largest copy sigma (%) | 1.24 / 0.95 / 2.28 | 0.81 / 1.20 / 1.51 | 0.94 / 1.39 / 1.46 |

The copy target is 0.81%, the smallest figure among the refits that hold the stopband, set by the
typical corner with three times the frozen conveyor's r_out. With the plan's r_out it is 0.94%. On
the frozen conveyor as it stands it is 0.95%, set by the slow corner, but only with a stopband near
30 dB. The slow corner's copies in the mismatch deck (1.40 and 1.20%) are above all three.

Before the dip term the same refits put the ripple into the dip (0.16 to 0.28 dB at the corners).
They gave 0.01 / 0.25 / 0.22% with three times the r_out, where two samples at typical and one at
slow dipped even with exact copies, and 0.19 / 0.16 / 0.50% with eleven times.

## Cause
The z outputs set both the spread over the corners and the ceiling on section B's Q. The model's
block decks give r_out of 0.26 / 0.40 / 0.18 Mohm for the two-copy conveyor and 0.091 / 0.145 /
0.065 Mohm for CCII 1's single copy at 1 MHz, and a Y-to-z feedthrough of about the same
conductance. At the knobs of the first column, with both terms taken out of the model, the fast edge
sits 2.7% below the slow one instead of 5.1% above it, and section B's Q rises from 2.0 to 2.6 to
2.7. Section A then no longer has to carry section B's missing peak, which is what cost the stopband.
The loop itself is fast enough. Its Y-to-X phase at 21.5 MHz is -0.5 deg for the two-copy conveyor
and -1.8 to -2.5 deg for the other variants at every corner.

A first refit by Gauss-Newton steps on the passband shape, with a weak edge term and no stopband
term, left the edges at 19.72 / 19.27 / 20.26 MHz and gave 2.18 / 1.15 / 3.44%. It was not kept,
since its edge was not centred.

## Limits
- Section B is the schematic, so its drawn wiring is not in these figures.
- The model's sweep ends at 60 MHz, so the stopband above it is not held by the refit.
- The knobs are the model's. The transistor refit is recorded in the predistortion note
  (Filter peaked by 2 dB with the calibration right).
- The r_out columns are what-ifs of the model, with the copies, the loop and every other term of the
  conveyor as measured.
