# Edge above the window at slow into a low-impedance load

## Symptom
The datasheet allows any load that holds iout within vcm +/- 200 mV and gives the reference current
as 20 uA into iref. With exactly 20 uA into iref and iout returned through 1 ohm, the calibrated edge
at slow (ss, 1.08 V, -20 C, wcs passives, code 6) was 21.47 MHz, above the window's 21.424 MHz, with
the return at vcm and at vcm +/- 200 mV alike (filter bench at commit 493495b, `signoff sim
signoff/invel.toml filter --corner typical,slow,fast --samples 0`):

| Load | Typical | Slow | Fast |
|---|---|---|---|
| 5 kohm to vcm | 20.87 MHz | 21.34 MHz | 20.67 MHz |
| 1 ohm return at vcm | 21.04 MHz | 21.47 MHz | 20.88 MHz |
| 1 ohm return at vcm + 200 mV | 21.05 MHz | 21.47 MHz | 20.83 MHz |
| 1 ohm return at vcm - 200 mV | 21.05 MHz | 21.47 MHz | 20.87 MHz |

Every filter bench had loaded iout with 5 kohm alone, from a 20 uA source with 1 Mohm beside it from
vdda to the pin.

## Cause
Two terms, each measured on the same circuit (section resistors of commit bf235bc):
- The reference source. Its 1 Mohm added the pin's headroom over 1 Mohm to the 20 uA, so the
  conveyors ran on more current than the datasheet's. With exactly 20 uA the 5 kohm edges read 20.87 /
  21.34 / 20.67 MHz (run above) against 20.69 / 21.24 / 20.48 MHz in the clean-clone sign-off run at
  commit bf235bc, +0.9 / +0.5 / +0.9%. The section resistors had been centred (2.6% lower at bf235bc)
  on the edges from that source.
- The load. The output's own capacitance into 5 kohm makes a pole that lowers the edge: the ratio of
  the two responses in the run at commit 265dab7 is one pole at 179 / 197 / 146 MHz (typical / slow /
  fast), 176 to 218 fF at iout. A low-impedance return takes it away: +0.8 / +0.6 / +1.0% against 5 kohm in the run above. Where the
  return sits in the window moves the edge by 0.25% at most.

## Fix
The benches now drive exactly 20 uA into iref, and the filter bench runs the calibrated top cell into
the 1 ohm return at vcm and at both ends of the window at the nominal corners (rows edge_return_vcm,
edge_return_up and edge_return_down).

Attempt 1, kept (commit 265dab7): every section resistor 0.6% longer, through one common centring
factor in size_biquad (0.9534, from 0.9477), with the fit's table beside it. The filter bench at the
nominal corners (`signoff sim`, same command) then gives:

| Load | Typical | Slow | Fast |
|---|---|---|---|
| 5 kohm to vcm | 20.73 MHz | 21.16 MHz | 20.49 MHz |
| 1 ohm return at vcm | 20.86 MHz | 21.29 MHz | 20.71 MHz |
| 1 ohm return at vcm + 200 mV | 20.87 MHz | 21.29 MHz | 20.71 MHz |
| 1 ohm return at vcm - 200 mV | 20.88 MHz | 21.29 MHz | 20.71 MHz |

Ripple 0.21 / 0.24 / 0.22 dB into 5 kohm and 0.19 / 0.20 / 0.17 dB into the returns; codes 14 / 6 / 25
as before. Section B's Q alone, extracted (`signoff run signoff/biquad_hq.toml`), is 2.672 / 2.649 /
2.644, where it was 2.67 / 2.65 / 2.64. The edges fell 0.67 / 0.84 / 0.83% for the 0.6%.

The factor is not the one that centres the six nominal figures (20.67 to 21.47 MHz before) on
20.6 MHz, which would lower every edge about 2%. The mismatch samples spread wider than the window
(19.45 to 21.70 MHz in the run at bf235bc), four of the five outside below it, so a 2% shift would put
those at least 2% further out. The 0.6% takes back about what the reference source had hidden at the
nominal corners (0.5 to 0.9%) and leaves the slow corner's low-impedance edge 0.6% inside; what it did
to the mismatch samples is in the sign-off run below.

The returns' decks at first solved their operating point from no guess. At ff with wcs passives the
1 ohm return at vcm found none with any of the three node shunts in 30 minutes (crossings run of the
filter bench at commit e3ab2b8), and three other returns' decks, two in that run and one at fast in
the run at 493495b, found theirs on the second shunt after 10 minutes on the first. The filter bench now prints
the 5 kohm deck's operating point whole at the nominal corners and hands it to the returns' decks as a
nodeset; the same deck at ff with wcs passives then took 13 s.

## Sign-off run
The clean-clone .ci/run at commit 00b25db (SIGNOFF OPEN, every failure on the pending list) gives the
nominal edges 20.68 / 21.16 / 20.51 MHz into 5 kohm and 20.86 / 21.29 / 20.71 MHz into the return at
vcm (rows edge_return_vcm, _up and _down met; the typical 5 kohm deck found its operating point on the
second node shunt, 1 Gohm, and read 20.68 MHz where the run at 265dab7 on the first, 3 Gohm, read 20.73 MHz). Over mismatch 2 of 24 samples lie outside
the window, 18.92 to 21.31 MHz, against 5 of 24, 19.45 to 21.70 MHz, at bf235bc. The redrawn core gives
section B's mismatch samples new draws, so the two runs' samples differ by more than the change. On
the same draws, this run's sample netlists with the resistors of commit ff63119 put back (one ngspice
run each):

| Sample | Resistors of ff63119 | 0.6% longer (this run) |
|---|---|---|
| typical 1 | 19.21 MHz, ripple 0.50 dB | 18.96 MHz, ripple 0.53 dB |
| fast 1 | 19.12 MHz, ripple 0.48 dB | 18.92 MHz, ripple 0.50 dB |
| slow 2 | 21.40 MHz | 21.25 MHz |
| slow 4 | 21.39 MHz | 21.24 MHz |
| slow 5 | 21.48 MHz | 21.31 MHz |

So on the same draws the change takes the count outside from 3 to 2 of 24 and the spread from 19.12 to
21.48 MHz to 18.92 to 21.31 MHz. The two samples below the window dip to the -0.5 dB level in the
passband; the 0.6% moved them 1.3 and 1.0% lower, against 0.8% at the nominal corners, since their
ripple grew by 0.02 dB.

## Crossings
`python3 crossings/run.py --benches filter` at commit 752dbb0 (5 kohm / 1 ohm return at vcm; the
returns at vcm +/- 200 mV are within 0.01 MHz of it):

| Crossing | Code | 5 kohm | 1 ohm return | Before, 5 kohm (run at 3b7ccde) |
|---|---|---|---|---|
| ss, -20 C, 1.32 V, wcs | 6 | 19.68 MHz | 19.97 MHz | 19.66 MHz |
| ff, 85 C, 1.08 V, bcs | 25 | 20.81 MHz | 20.97 MHz | 20.83 MHz |
| ff, 27 C, 1.2 V, wcs | 6 | 18.53 MHz | 19.09 MHz | 18.39 MHz |
| ss, 27 C, 1.2 V, bcs | 25 | 21.85 MHz | 21.91 MHz | 21.89 MHz |
| ss, 85 C, 1.08 V, wcs (slowest) | 5 | 21.65 MHz | 21.86 MHz | 21.76 MHz |
| ff, -20 C, 1.32 V, bcs (fastest) | 26 | 20.08 MHz | 20.30 MHz | 20.06 MHz |

The two crossings where the edge held still hold into both loads. At the slowest point the 5 kohm
edge came down by 0.5%, and the low-impedance return reads 1.0% above it there.

## Not mended
The seed costs the 5 kohm deck a second operating point at the nominal corners: an explicit `op`
before the `.ac`, whose own operating point ngspice solves again (1 min 52 s for the pair against 51 s
for one, scratch decks at ff with wcs passives). With it the typical 5 kohm deck found its operating
point only on the second node shunt after 10 minutes, in the `signoff sim` run at commit 752dbb0 and
in the sign-off run at 00b25db, where the run at 265dab7 without it found it on the first; the 1 Gohm
shunt reads that edge 0.2% lower (20.68 against 20.73 MHz). Two runs are all the evidence that the
explicit `op` is the cause. Taking the seed from a deck of its own would leave the 5 kohm deck as it
was, at the cost of one more operating point per nominal corner; not done, since it moves the
typical figure and needs another sign-off run.
