# Edge spread over mismatch samples

## What we saw
In the first whole sign-off run of the schematic the nominal corners met every row, with edges of
20.75, 21.27 and 20.72 MHz (the slow corner at code 2). The edge row's eight mismatch samples at each
corner did not: 23 of 24 fell outside 19.78 to 21.42 MHz, from 8.6 to 24.5 MHz. The run that .ci/run
made later, with the search split into one transient per trial, gave 7.8 to 24.9 MHz over the
samples, and its slow corner ended on code 1 with an edge of 21.70 MHz, which misses as well. The codes found spread from 0 to 31 at every
corner, and some samples showed a passband dip or peak of 1 to 4.6 dB.

## Cause
Each conveyor copies its X current to z through separate output devices, and the ccii bench gives a
z-to-X gain sigma of 4.8% over ten samples. Every coefficient of a direct-form-II section is the
product of such copies, so the sections' Q and f0 move by several percent, and the peaked response
turns that into large edge moves. The replica's charging current is also a z copy, so the trim
search inherits the same error and calibrates the wrong time constant. The replica also integrates
the z output's quiescent offset current. On 1.47 pF over 12.5 ns each microampere moves the ramp by
8.5 mV, or 2.3% of the swing (1.6 codes), so a few microamperes of offset between the push and pull
copies are enough for the spread of codes that we saw.

## Fix
Not made yet. The output devices and z mirrors must match to well under 1%, which conflicts with
their speed. The row stays open in signoff/pending.
