# Copy boosters oscillated into section A's R_T

## What we saw
The top cell at typical (code 14, calibration idle, section B extracted) was given a 40 uA, 20 ns
pulse into iin. Section A's zero-path conveyor (CCII T) and its input t then swung about 110 mV and
103 mV peak to peak near 360 MHz, with no decay from 100 ns to 300 ns after the pulse, and section B's
CCII T grew from 30 to 35 mV over the same time (scratch top deck at the conveyor of attempt 7, 10 ps
step, 50 ps limit). The settle bench (`signoff sim signoff/invel.toml settle --corner typical`, on
the conveyor of attempt 7 with the bench of commit e4c0764) gives 110.25 mV after the pulse and
110.62 mV after a supply ramp from zero, both at CCII T of section A.

## Cause
The conveyor that drives t, not CCII T. Measured on scratch decks at typical:

| Deck | Swing of t over 200 to 300 ns |
|---|---|
| CCII T alone on its R_T from an ideal vcm, kicked by 40 to 200 uA | under 1e-11 V |
| CCII S alone, z2 into R_T (2.5 kohm), no CCII T | 94 mV |
| the same with CCII T, no kick at all | 104 mV, grown from 0.5 mV over 50 to 100 ns |

So it is a small-signal instability, which grows from the operating point and needs no pulse. Its
seat is the regulated cascode of CCII S's z copies. Each booster loop (common-gate device, mirror,
cascode gate) had no dominant pole and too little phase margin, so the copy's output conductance
fell to -334 uS at 348 MHz (two-copy variant, z at vcm) and to -33 to -48 uS on the single variant.
Into a capacitor (C1, C2) or a short, as every bench loaded the copies, this stays hidden; into the
2 to 2.5 kohm of R_T it oscillates. CCII T only follows t. A 200 fF capacitor on the pull booster's
cascode gate alone stopped the oscillation, and with it on the push booster alone the pull copy
still oscillated.

## Fix
Each booster gets a capacitor on its cascode gate to its rail, a dominant pole that brings the
booster's crossing down from its mirror pole: 100 fF (pull) and 200 fF (push) on the two-copy
variant, 40 fF and 100 fF on the single variant. The real part of every copy's output admittance
then stays positive from 10 Hz to 20 GHz at the three corners and at the six crossings (scratch
sweeps), which is the ccii bench's new row ccii_zout_passive, and no passive load can make a copy
oscillate.

A slower booster holds the copy's cascode source less firmly at 21.5 MHz and near the X loop's
crossing, so the caps are the smallest that keep the admittance positive everywhere. Scratch runs of
the ccii bench, with the copy phase against a current into X at slow:

| Compensation (pull / push, two-copy; pull / push, single) | Lowest copy conductance | Light-load margin, typical | Copy phase at slow, two-copy / single |
|---|---|---|---|
| none (attempt 7) | -334 uS | 45.4 deg | +0.32 / -0.33 deg |
| 200 / 200 fF; 200 / 200 fF | positive | 42.4 deg | -0.60 / -0.91 deg |
| 200 fF / none on both | -43 uS (push) | 44.2 deg | -0.54 / -0.93 deg |
| none / 200 fF on both | -354 uS (pull) | 43.7 deg | +0.26 / -0.31 deg |
| 100 / 100 fF on both | -0.8 uS at typical, -2.6 uS at ff, -20 C, 1.32 V | 42.6 deg | -0.17 / -0.67 deg |
| mirrors 1.4 / 0.7 um, 100 / 100 fF on both | positive | 43.2 deg | r_out 0.93 Mohm at typical |
| 100 / 200 fF; 30 / 100 fF | -11 uS at ff, -20 C, 1.32 V (single) | 42.5 deg | -0.20 / -0.42 deg |
| 100 / 200 fF; 40 / 100 fF (kept) | positive | 42.5 deg | -0.20 / -0.48 deg |

The shorter mirror moved the mirror pole up but cost the boosters' gain, and r_out fell below 1 Mohm.

## What it cost
The two-copy variant's lightest-load margin at typical (section A's summing node, 1.24 kohm) fell
from 45.4 to 42.5 deg, below the project's 45 deg target (row ccii_margin_light). The 45.4 deg came
with booster loops that had no margin of their own. Tried against it on the kept boosters, at
typical: the tail network at 66 and 71 fF (43.4 and 44.4 deg, but the heavy crossing fell to 349
and 346 MHz against 350), its resistor at 0.75 and 1.35 kohm (42.4 deg both), and the floating
pair's tie at 340 and 660 fF (42.2 and 42.6 deg). None is kept. CCII 1's copy with X following Y
moved from +3.8 to +4.2 deg at typical, and section B's Q alone from 2.79 / 2.71 / 2.78 to 2.70 /
2.68 / 2.68 (typical / slow / fast, `signoff run signoff/biquad_hq.toml` at commit e4c0764).

The old boosters' copies had a slightly negative output conductance near 20 MHz (-0.09 uS at typical),
which the predistortion had been fitted around. The compensated copies have +0.9 uS (two-copy) and
+1.6 uS (single) there, which loads C1 and C2, and the calibrated edges fell from 20.54 / 20.28 /
20.56 MHz to 19.67 / 20.09 / 19.49 MHz (filter bench, nominal corners, commit e4c0764), below the
edge window at typical and fast. Every section resistor's predistortion factor was scaled by one
factor, which moves both sections in frequency and keeps Q, the zeros' ratio and the gains. A 4%
scale moved the edges by about 6%, to 20.83 / 21.36 / 20.66 MHz, too near the window's top at slow,
so the factor kept is 0.973.

HD3 at 5 MHz went from -51.2 / -50.6 / -48.7 dBc to -47.0 / -47.9 / -45.0 dBc (typical / slow /
fast), and the attenuation from 200 to 400 MHz from 18.0 / 11.9 / 18.8 dB to 45.6 / 42.8 / 44.4 dB,
since the boosters' resonance had carried the input past both sections (sign-off runs of .ci/run on
clean clones at commits 2c779bc and c255d9e).

## Bench
benches/settle.py runs the top cell at the code the calibration path finds, twice: a 40 uA, 20 ns
pulse into iin from the idle operating point, read over 300 to 400 ns, and a 10 ns ramp of vdda,
vddd, iref and the bench's vcm from zero (uic), read over 500 to 600 ns. Each prints the largest
peak-to-peak of the 13 conveyors' X nodes over its window, held by the rows settle_pulse and
settle_ramp.

| Run | Pulse, largest swing | Ramp, largest swing |
|---|---|---|
| conveyor of attempt 7, typical | 110.25 mV | 110.62 mV |
| compensated boosters, typical / slow / fast | 0.19 / 0.26 / 0.16 mV | 0.66 / 0.20 / 1.58 mV |

The second row is from the sign-off run of .ci/run on a clean clone at commit c255d9e. The crossings
are in doc/crossings.md.
