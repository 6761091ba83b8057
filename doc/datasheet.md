# Invel datasheet

Invel is a fourth-order elliptic low-pass filter for signal currents, on IHP SG13G2 at 1.2 V. Its
-0.5 dB edge is set to 20.6 MHz by a 5-bit trim code that the on-chip calibration finds at start-up.
Section B, the high-Q biquad with its thirteen trim arrays, is drawn, and its extracted netlist stands
in every filter figure below. The rest of the circuit is schematic, with junction areas on every
transistor and estimated wire loads, the trim arrays' wiring taken from the drawn core.

## Operating conditions

| Parameter | Value |
|---|---|
| Supplies vdda, vddd | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Reference current iref | 20 uA into the pin |
| Clock | 40 MHz |
| Input and output common mode | vcm = 0.532 vdda (0.638 V at 1.2 V) |
| Output load | held within vcm +/- 200 mV (5 kohm to vcm in every bench) |

## Performance

Nominal corners from the sign-off run that .ci/run made on a clean clone on 24 December 2026
(`signoff run signoff/invel.toml`). Typical is tt, 1.2 V, 27 C, slow is ss, 1.08 V, -20 C with rppd
and cap_cmim at wcs, and fast is ff, 1.32 V, 85 C with both at bcs. The filter benches calibrate on
the calibration path alone and then run the top cell at the code found.

| Parameter | Specification | Typical | Slow | Fast |
|---|---|---|---|---|
| Trim code found (filter bench) | | 14 | 6 | 23 |
| -0.5 dB edge | 19.78 to 21.42 MHz | 20.41 MHz | 20.28 MHz | 21.64 MHz |
| Edge error at code 0, before calibration | reported | +47.6% | +19.9% | +84.8% |
| Ripple, DC to 18 MHz | at most 0.6 dB | 0.34 dB | 0.42 dB | 0.37 dB |
| Attenuation, 40 to 200 MHz | at least 35 dB (stretch 38) | 37.8 dB | 36.6 dB | 37.6 dB |
| Attenuation, 200 to 400 MHz | reported | 18.0 dB | 11.9 dB | 19.0 dB |
| HD3, 40 uA peak at 5 MHz | at most -40 dBc | -58.5 dBc | -53.8 dBc | -55.8 dBc |
| Input noise to 20 MHz (.noise estimate) | stretch, at most 50 nA | 224 nA | 197 nA | 254 nA |
| 60 MHz rejection, whole circuit | at least 34 dB | 45.3 dB | 46.9 dB | 44.6 dB |
| Idle supply current | at most 8 mA at 1.2 V, typical | 4.67 mA | 4.01 mA | 5.35 mA |
| Phase of iout against iin at 5 MHz | prototype -33.2 deg | -35.7 deg | -36.4 deg | -35.0 deg |

The edge holds at the nominal typical and slow corners and misses at fast, 1% above the limit,
because the conveyors are faster there and the predistortion fitted over the three corners leaves
a spread of about 6% between slow and fast. Over the eight mismatch samples at each corner of the
second attempt (`signoff sim signoff/invel.toml filter --samples 8`, all three corners), every
typical sample held (19.92 to 21.39 MHz), every fast sample was just above the limit (21.45 to
21.96 MHz), and four slow samples missed, three of them by a passband dip below -0.5 dB. The
coefficient copies of the conveyor (about 6% sigma into X) are the cause, and the row is listed as
open in signoff/pending.

Above 200 MHz the conveyors' feedthrough takes over and the attenuation falls to 12 dB at the slow
corner. An ADC behind the filter needs its own rejection of aliases there.

![Response at typical](response.png)

The plot shows the response at the typical corner after calibration, at the reset code 0, and the
prototype, each relative to its gain at 1 MHz. It was made by doc/plots.py from the filter bench's
.ac record (`make datasheet`, which runs `signoff sim signoff/invel.toml filter --corner typical
--samples 0`).

## Calibration

Each trial of the successive-approximation search takes three clock cycles: the ramp is reset, then
integrates for exactly one clock period, and the comparator decides. The replica's conveyor has two
equal output branches that swap at the middle of the window, one driving R1 inside the loop and the
other charging C1, so the copy's gain error and offset current cancel to first order.

| Parameter | Typical | Slow | Fast |
|---|---|---|---|
| Calibration time after the release of rst_n (limit 48 cycles) | 22.5 cycles | 22.5 cycles | 22.5 cycles |
| Code found by the controller (whole bench) | 12 | 5 | 21 |
| Balance fitted from the trial ramps | 12.78 | 5.98 | 22.09 |
| Code found by the search on the calibration path (filter bench) | 14 | 6 | 23 |

The filter benches take their code from a search on the calibration path driven by sources, which
ends one to two codes above the controller in the whole bench; the cause has not been traced and is
listed in signoff/pending. A code two steps lower raises the edge by about 4%.

## Blocks

| Block | Figure | Typical | Slow | Fast |
|---|---|---|---|---|
| ccii | phase margin at the heaviest load, worst variant | 59.8 deg | 67.1 deg | 55.9 deg |
| ccii | light-load margin, follower and replica | 49.6 deg | 51.6 deg | 46.2 deg |
| ccii | Y-to-X phase at 21.5 MHz, idle / +70 / -70 uA | -11.7 / -15.3 / -14.4 deg | -13.8 / -23.3 / -20.5 deg | -10.7 / -13.2 / -10.9 deg |
| ccii | abs(Z_X) at 21.5 MHz | 107 ohm | 135 ohm | 94 ohm |
| ccii | idle current, two-copy variant | 407 uA | 347 uA | 464 uA |
| ccii | coefficient copy sigma, into / out of X | 6.2 to 6.7% / 2.5 to 4.4% | | |
| trim_array | span, code 0 to 31 | 62.7% | 62.7% | 62.6% |
| trim_array | LSB at code 15.5 | 2.02% | 2.02% | 2.02% |
| replica | swing at the calibrated code | 385 mV | 351 mV | 428 mV |
| replica | calibrated R1 C1 against its target | +0.75% | +1.34% | -2.20% |
| replica | Y-to-X offset, nominal | 1.85 mV | 0.32 mV | 3.40 mV |
| biquad_hq | Q of section B alone, extracted (limit 2.886 to 3.190) | 2.50 | 2.46 | 2.63 |
| biquad_hq | area | 94,847 um2 (786 x 121 um) | | |

The block figures come from the same sign-off run, except the copy sigma, which is from 20 mismatch
samples of the ccii bench at typical (`signoff sim signoff/invel.toml ccii --samples 20`), and the
core's Q, which is from `signoff run signoff/biquad_hq.toml` in the same .ci/run.

## Drawn core

![Section B](../layout/biquad_hq.png)

Section B is drawn by layout/biquad_hq.py with the kit's PCells. The five conveyors stand in one row
with their resistors, under a channel of typed tracks and the thirteen trim arrays. Each array has
its units in a common-centroid order inside a ring of dummy units, each coefficient copy is
interleaved with its X device finger by finger, and every resistor is one straight segment between
shorted dummies. The kit's DRC finds no error, LVS matches, and our own check of LU.b and the
wide-metal spacing rules passes (worst substrate-tie distance 6.45 um, worst Metal1 space beside a
wide line 0.32 um).

## Supply current

The idle current is drawn by 13 conveyors (five in each section, the output stage and the two return
buffers), the bias mirrors and the tap ladder. The conveyors carry only the z copies that they use.
The replica and the comparator's preamplifier draw current only while the controller is busy.
