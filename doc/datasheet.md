# Invel datasheet

Invel is a fourth-order elliptic low-pass filter for signal currents, on IHP SG13G2 at 1.2 V. Its
-0.5 dB edge is set to 20.6 MHz by a 5-bit trim code that the on-chip calibration finds at start-up.
All figures here are from the schematic, with junction areas on every transistor and estimated wire
loads on the internal nodes. No layout has been extracted yet.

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
(`signoff run signoff/invel.toml`, 21 minutes on 8 cores). Typical is tt, 1.2 V, 27 C, slow is ss,
1.08 V, -20 C, and fast is ff, 1.32 V, 85 C.

| Parameter | Specification | Typical | Slow | Fast |
|---|---|---|---|---|
| Trim code found (filter bench; whole bench) | | 14; 14 | 1; 2 | 29; 29 |
| -0.5 dB edge | 19.78 to 21.42 MHz | 20.75 MHz | 21.70 MHz | 20.72 MHz |
| Edge error at code 0, before calibration | reported | +30.5% | +7.4% | +61.0% |
| Ripple, DC to 18 MHz | at most 0.6 dB | 0.49 dB | 0.39 dB | 0.44 dB |
| Attenuation, 40 to 200 MHz | at least 35 dB (stretch 38) | 38.6 dB | 38.4 dB | 38.8 dB |
| HD3, 40 uA peak at 5 MHz | at most -40 dBc | -57.0 dBc | -53.7 dBc | -55.1 dBc |
| Input noise to 20 MHz (.noise estimate) | stretch, at most 50 nA | 277 nA | 232 nA | 330 nA |
| 60 MHz rejection, whole circuit | at least 34 dB | 52.4 dB | 53.5 dB | 53.8 dB |
| Calibration time | at most 48 cycles | 17.5 | 17.5 | 17.5 |
| Idle supply current | at most 8 mA at 1.2 V, typical | 5.36 mA | 4.40 mA | 6.36 mA |
| Phase of iout against iin at 5 MHz | prototype -33.2 deg | -37.7 deg | -37.4 deg | -37.9 deg |

The edge does not hold at the nominal slow corner (21.70 MHz at code 1, one code from the end of
the range), because the slower conveyors there are not predistorted. Nor does it hold over mismatch.
Eight samples at each corner gave edges from 7.8 to 24.9 MHz, and the codes found spread from 0 to
31, because of the conveyor's z-to-X current-gain mismatch (4.8% sigma). The row is listed as open in
signoff/pending.

![Response at typical](response.png)

The plot shows the response at the typical corner after calibration (code 14), at the reset code 0,
and the prototype, each relative to its gain at 1 MHz. It was made by doc/plots.py from the filter
bench's .ac record (`signoff sim signoff/invel.toml filter --corner typical --samples 0`).

## Blocks

| Block | Figure | Typical | Over the corners |
|---|---|---|---|
| ccii | phase margin at the heaviest load | 68.5 deg | 63.2 to 70.5 deg |
| ccii | quiescent current | 389 uA | 325 to 452 uA |
| ccii | R_X at vcm | 6.1 ohm | 6.1 to 11.4 ohm |
| ccii | abs(Z_X) at 21.5 MHz | 93 ohm, +85 deg | 79 to 119 ohm |
| ccii | Y-to-X bandwidth | 0.24 GHz | 0.19 to 0.30 GHz |
| ccii | z r_out at vcm -/+ 130 mV | 0.29 / 0.21 Mohm | 0.17 to 0.38 Mohm |
| comparator | input offset, sigma of 30 samples | 0.88 mV | |
| trim_array | span, code 0 to 31 | 43.9% | 43.9% |
| trim_array | LSB, worst DNL | 1.42%, 0.034 LSB | |
| replica | swing at the calibrated code | 371 mV | 337 to 409 mV |
| replica | calibrated R1 C1 against its target | +0.48% | -0.71 to +0.64% |

The block figures come from the sign-off run above, except the trim array's LSB and DNL, which are
from `signoff sim signoff/invel.toml trim --corner typical`.

## Supply current

The idle current is drawn by 13 conveyors (five in each section, the output stage and the two return
buffers), the bias mirrors and the tap ladder. The replica and the comparator's preamplifier draw current only while the controller is busy.
