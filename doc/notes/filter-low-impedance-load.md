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
- The load. The output's own capacitance into 5 kohm makes a pole near 130 MHz that lowers the edge.
  A low-impedance return takes it away: +0.8 / +0.6 / +1.0% against 5 kohm in the run above. Where the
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
those 2% further out. The 0.6% takes back what the reference source had hidden, so the samples sit
where they were within about 0.3%, and leaves the slow corner's low-impedance edge 0.6% inside.
