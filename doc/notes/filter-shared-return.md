# Shared R_T return cost 10 dB of stopband

## What we saw
The first assembly of both sections at the typical corner, with every ccii on transistors and code 13,
gave 29.4 dB of attenuation at 200 MHz against the 35 dB row. Section A alone followed its ideal
response within 0.5 dB up to 200 MHz. Section B gave a gain of about 1 above 100 MHz instead of its
high-frequency asymptote R_T/R12 = 0.31.

## Cause
Both R_T resistors returned to one vret buffer. Above the passband the current in section A's R_T is
about the input current itself, and the buffer's Z_X rises with frequency (about 160 ohm at 200 MHz).
The return node then carried a voltage of input level into the t node of section B, whose own signal
is 30 dB smaller there, and CCII T of section B passed it to the output.

## Fix
Each section returns R_T to a vret buffer of its own (`xret_a`, `xret_b` in the top cell), at the cost
of one more ccii and one more bias output. The same scratch run then gave 39.1 dB of attenuation from
40 to 200 MHz, with the worst point at 200 MHz.
