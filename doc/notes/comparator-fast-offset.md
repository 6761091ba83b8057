# Comparator offset at the fast corner

## Symptom
With the row comparator_offset judged at typical, slow and fast, the comparator of the output offset
storage read 0.45 / 0.22 / 1.28 mV over 30 samples each (`signoff sim signoff/invel.toml comparator
--corner typical,slow,fast` at commit 265dab7), against 1 mV. The fast corner (ff, 1.32 V, 85 C, bcs)
missed, its samples from -3.46 to +1.38 mV.

## Cause, measured
The offset by part: 30 samples on the comparator bench with only one group's mismatch on (mm_ok = 0
on every other device of the comparator; the bias cell and the trim arrays keep theirs, which alone give
0.01 mV). Figures are sigma in mV, on the comparator with the 2u/0.13u cross-coupled PMOS.

| Part | Fast | Typical | Slow |
|---|---|---|---|
| StrongARM cross-coupled PMOS, 2u/0.13u | 1.18 | 0.28 | 0.06 |
| StrongARM cross-coupled NMOS, 4u/0.5u | 0.43 | 0.19 | 0.09 |
| StrongARM input pair, 16u/0.5u | 0.37 | 0.20 | 0.12 |
| first pair, 20u/0.5u | 0.30 | 0.12 | 0.11 |
| input gates and their dummies | 0.22 | 0.13 | |
| SR latch | 0.10 | | |
| latch precharge and tail switch | 0.09 | | |
| strobe delay | 0.06 | | |
| second pair | 0.05 | | |
| first loads, bias and tails | 0.02 each | | |
| second loads, coupling capacitors, storage switches, vbl | 0.01 each | | |

Blank cells were not run. So the cross-coupled PMOS was most of the fast figure. With only its
mismatch on, at fast, its length mattered more than its area: 2u/0.26u gave 0.37 mV, where doubling
the area alone would take 1.18 mV to 0.83 mV; 4u/0.26u gave 0.41 mV and 4u/0.5u 0.25 mV. The kit's
model draws every device's length with a fixed 2 nm sigma, 1.5% of 0.13 um whatever the width.

The first pair's 0.30 mV comes through the storage. A source in series with its gate, on the nominal
comparator, moves the threshold on the ramp by 0.143 of its step at fast (5 mV) and 0.057 at typical.
With ideal unity buffers between the second stage's outputs and the coupling capacitors the share at
fast is 0.009, so it is the latch's kick that carries it. When the latch fires its input pair pulls
both floating gates about 0.4 V down. Through the coupling capacitors this pulls the second stage's
outputs from 1.04 to 0.69 V, and the second-stage transistors go from 0.29 V across them to 0.03 to
0.05 V. There the stored difference between the two sides sets their currents. Three timing changes
moved the share little:
- a strobe delay capacitor twice as large, so the latch fires about 3 ns later: 0.10
- a 400 ps strobe edge: 0.15
- opening the storage switches 0.3 ns before or after the strobe: 0.144 / 0.136

So the share is not settling and not the storage switches' timing.

## Fix
The cross-coupled PMOS is 2u/0.5u. Attempts, 30 samples with every mismatch term on (`signoff sim
signoff/invel.toml comparator`):

| Cross PMOS | Cross NMOS | Fast | Typical | Slow |
|---|---|---|---|---|
| 2u/0.13u (before) | 4u/0.5u | 1.28 mV | 0.45 mV | 0.22 mV |
| 4u/0.5u | 4u/0.5u | 0.82 mV | 0.38 mV | 0.21 mV |
| 2u/0.26u | 4u/0.5u | 0.83 mV | | |
| 2u/0.5u, kept | 4u/0.5u | 0.78 mV | 0.38 mV | 0.21 mV |
| 4u/0.5u | 8u/0.5u | 0.76 mV | | |
| 2u/0.26u | 8u/0.5u | 0.83 mV | | |

The kept one changes only the length and adds the least load on the latch's outputs. The wider
variants did no better at fast, because a heavier latch output raises the other terms. On 4u/0.5u
the cross NMOS went from 0.43 to 0.59 mV and the first pair from 0.30 to 0.45 mV.

What is left at fast on the kept sizing, by part as above:
- cross NMOS 0.58 mV
- latch input pair 0.38 mV
- first pair 0.37 mV
- input gates 0.22 mV
- cross PMOS 0.20 mV

The nominal offset is unchanged to the bench's 31 uV step: -0.75 / -0.31 / -0.71 mV. The decision takes
5.35 / 8.04 / 4.12 ns (was 5.34 / 7.96 / 4.16 ns), and 9.05 ns at ss, 85 C, 1.08 V (was 9.01 ns;
`signoff sim crossings/invel.toml comparator --corner slow_hot_low --samples 0`).

Not attempted: keeping the latch's kick off the second stage's outputs (a buffer or an isolating
switch before the coupling capacitors), which would take the first pair's term. That term is now the
third largest at fast.

## In the sign-off run
In the sign-off run of .ci/run on a clean clone at commit 6290b3c, the row comparator_offset reads
0.376 / 0.208 / 0.784 mV and is met at the three corners. The listed misses that calibration feeds
stay where they were against the run at commit 00b25db:
- Edge over mismatch: 2 of 24 samples outside, 18.92 to 21.31 MHz, as before. Fast samples 3, 4 and 7
  now end on codes 24, 25 and 25, where they ended on 25, 24 and 24 (20.33, 20.48 and 20.08 MHz,
  now 20.62, 20.22 and 19.85 MHz).
- Nominal codes: 14 / 6 / 25, as before.
- Replica R1 C1, nominal: -0.38 / +0.54 / -1.08% (was -0.39 / +0.56 / -1.09%).
- Replica R1 C1 over samples: 7 of 24 outside, as before.
- Trial 16's ramp: -0.27 / -1.32 / -0.26 mV (was -0.27 / -1.32 / -0.24 mV).

The comparator's nominal threshold did not move at the three corners, and at ss, 85 C, 1.08 V it
moved from -0.06 to -0.15 mV. At the four crossings of the comparator bench (`python3 crossings/run.py
--benches comparator` at commit f606359) it reads -1.38 / -0.32 / -0.90 / -0.51 mV, as in the run at
commit 608b7f8 but for ff, 85 C, 1.08 V (-0.28 mV there). The filter bench's crossings were not run
again.

## A trial that stopped short
The first clean-clone run of the change (commit 89a704b) lost fast sample 8 of the filter bench. Its
trial 24 stopped at 4.46 ns, as the comparator's latch clock rose: ngspice reported a timestep too
small at node iref. The search read that last point as a low decision and kept code 23, where the
trials give 25. The sample then gave no edge and no R1 C1, since the ramp's measure failed. The same
transient at half the largest step (100 ps) runs through. So the search now runs a trial that stopped
short once more at half the step. A trial that stops short again echoes where it stopped, and the
search refuses it, as it now also refuses a trial without its ramp. In the run at commit 6290b3c that
sample's trial 24 ran again at 100 ps. The sample ended on code 25, at 20.62 MHz and -0.72%, the same
as at commit 00b25db.
