# Band edges between sweep points

The filter bench sweeps 80 points a decade from 100 kHz, so the points next to the stopband's lower
edge are 39.95 and 41.11 MHz. Ripple, passband dip and attenuation were taken from the sweep points
inside each band only, and a stopband from 40 MHz was judged from 41.11 MHz. On a steep skirt that
hides several dB: on the faster conveyor a resistor fit that read 35.3 to 35.8 dB from 41.11 MHz
gave 30.6 to 33.0 dB at 40.0 MHz.

Fix: every band now carries its two edges, interpolated in log frequency onto the sweep
(invel/measure.py). The test case in tests/test_measure.py puts a 60 dB step at 40.5 MHz, between
two sweep points.

On the design as it stood (filter bench at typical, `signoff sim signoff/invel.toml filter --corner
typical --samples 0`, schematic section B, 25 December 2026) the stopband reads 37.39 dB against 37.64 dB
from the sweep points alone. Its least attenuation sits at the band's top, at 200 MHz, not at its
lower edge. Ripple is unchanged at 0.314 dB.
