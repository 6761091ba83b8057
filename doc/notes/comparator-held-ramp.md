# Comparator offset on the held ramp

## Symptom
In the top cell the ramp floats on the replica's C1 from the end of the window, and inn is the bias
cell's reference tap (about 3 kohm of ladder and 1.9 pF). Driven that way the comparator's offset sigma
was 1.11 mV over 30 samples at typical, against 1 mV; the old comparator bench, which drove both inputs
through 1 kohm from ideal sources, read 0.88 mV. The offset bench now drives inp from three trim arrays
at code 4 with the replica's top-plate wiring, charged through the replica's ramp-side gates that open
0.5 ns before the strobe, and inn from the bias cell itself. The offset is inp - inn as held just before
the strobe.

## Cause
At the strobe the pair gate g1, held at inn until then, joins the held ramp and shares its charge, so
only part of inp - inn reaches the pair. A source in series with the first pair's gate, on the nominal
comparator at typical, measured what reaches the threshold on the ramp: 2 mV there moved it by 3.58 mV,
so every offset behind the ramp was referred to it times 1.79, as if the 160 um2 pair's gate were 0.79 of
the ramp's capacitance.

The offset by part, with only that part's mismatch on (mm_ok = 0 on every other device; the rppd loads
keep theirs, so 0.30 mV is in every figure), 30 samples at typical:

| Part | Sigma | Net of the rppd share |
|---|---|---|
| first pair, 80u/2u | 0.91 mV | 0.86 mV |
| StrongARM cross-coupled NMOS, 2u/0.13u | 0.89 mV | 0.83 mV |
| StrongARM input pair, 8u/0.5u | 0.55 mV | 0.46 mV |
| second pair and its loads | 0.48 mV | 0.38 mV |
| rppd loads | 0.30 mV | |
| bias, strobe delay, SR latch, input gates, each | 0.29 to 0.31 mV | under 0.12 mV |

So the pair's area had already met its limit (a smaller gate shares less, a larger one matches better,
and the product was near its minimum), and the latch's small cross-coupled devices were worth as much.

## Fix
Output offset storage. While the strobe is low g1 sits on inn, so the preamplifier's two inputs are one
node and its outputs carry only its own offset. Two 380 fF capacitors couple the second stage's outputs
to the latch gates, which PMOS gates hold at vbl (half of the second stage at half its current) while the
strobe is low. From the strobe on the latch gates float, and the latch sees the amplified inp - inn
without the offsets of both pairs and their loads. Since the pair's offset is stored, the pair shrank to
20u/0.5u, so g1 takes a smaller share of the ramp's charge (factor about 1.2 instead of 1.79).

Attempts, each 30 samples at typical on the bench above (`signoff sim signoff/invel.toml comparator`):

| Change | Sigma typical | Sigma fast | Nominal offset typical / slow / fast |
|---|---|---|---|
| comparator before the change | 1.11 mV | 2.00 mV | +0.77 / +0.54 / +1.36 mV |
| 1. offset storage, pair kept | 1.10 mV | | |
| 2. and latch pair 16u/0.5u, cross NMOS 4u/0.5u | 0.76 mV | | |
| 3. and pair 20u/0.5u | 0.61 mV | | +0.87 / +0.51 / +2.95 mV |
| 4. and input gates and dummies at a quarter | 0.56 mV | 2.01 mV | -0.16 / -0.05 / -0.11 mV |
| 5. and cross NMOS at L 1 um | 1.29 mV | 8.01 mV, decisions missing | |
| 6. attempt 4 with second pair 64u/0.5u | 0.42 mV | 1.24 mV | -0.25 / -0.14 / -0.17 mV |
| 7. and latch pair 32u/0.5u, 22u capacitors | 0.35 mV | 1.13 mV | |
| 8. attempt 6 with the inp gates and their dummies at full size | 0.45 mV | 1.28 mV | -0.75 / -0.31 / -0.71 mV |

With only the mismatch of these parts on, attempt 1 left 0.036 mV of the first pair, 0.021 mV of the
second and 0.014 mV of the loads. At fast, attempt 4 left the cross-coupled NMOS at 1.64 mV and the first
pair at 0.84 mV: at 1.32 V and 85 C the preamplifier's gain falls and its first stage is still settling
from the strobe's kick when the latch fires. Attempt 6 raised the second stage's gain instead.

Attempt 4's smaller inp gates took about 6 fF of junction off the ramp: the replica bench's ramp ended
1.7 mV higher at the same code and the balance code rose by 0.23 at each corner, which would move the
replica's R1 C1 at the balance by about +0.4% (at slow from +0.96% to about +1.4%, a listed miss). Attempt
8, the one kept, restores the inp gates and their dummies, so the ramp carries what it did: the replica
bench (`signoff sim signoff/invel.toml replica --corner typical,slow,fast`) finds codes 14 / 6 / 25 with
balance codes 14.830 / 7.055 / 25.416, where the comparator before the change gave 14.832 / 7.036 /
25.435 on the same codes. The inn gates, which load only the tap, stay at a quarter.

Attempt 8 gives 0.45 mV at typical, 0.22 mV at slow and 1.28 mV at fast over 30 samples. The decision
takes 5.34 / 7.96 / 4.16 ns nominal at the three corners and 9.01 ns at ss, 85 C, 1.08 V (8.98 ns
before). The vbl branch draws 25 uA while the controller is busy and none after.

In the sign-off run of .ci/run on a clean clone at commit 608b7f8 the row comparator_offset reads
0.449 mV. The listed misses that calibration feeds moved by less than a tenth against the run at commit
c255d9e: the replica's R1 C1 at the balance -0.37 / +1.01 / -1.07% (typical / slow / fast) against
-0.37 / +0.96 / -1.04%, its worst sample +3.25% against +3.17%, the edge over mismatch 3 of 24 samples
outside (19.53 to 21.54 MHz) as before, on the same codes 14 / 6 / 25. Trial 16's ramp, whole circuit
less the search, reads -0.24 / -1.22 / -0.20 mV against -0.73 / -1.22 / -0.74 mV.
