# CCII current gain and offset spread with mismatch

## What we saw
Ten mismatch samples of the ccii bench at the typical corner gave a z1-to-X current gain of 0.929 to
1.093 (sigma 4.8%) against a 1% budget, and a Y-to-X error at vcm of -4.5 to 10.4 mV (sigma 4.7 mV)
against 1 mV.

## Cause
The push and pull devices and their z copies are short (L = 0.13 um) because their gates sit on the
loop's critical path. At gm/ID 14 to 15 a pair of 6.4 x 0.13 um NMOS devices mismatches by about 6% in
current (3.9 mV um for the lv NMOS), and the PMOS pair by about 3%. The offset comes from the input
pair (8 x 0.5 um, 2.8 mV), the folded mirror (5 x 0.5 um, about 3.5 mV referred to the input) and the
folding sources (1.4 mV).

## What would help
For 1% in current the output devices need about 30 um2 each at this gm/ID, and for 1 mV of offset the
pair needs about 30 um2 per device with a mirror and folding sources of similar area at low gm/ID.
Both load the very nodes that limit the loop's speed, so they must be solved together with the
topology change proposed in the note on the CCII bandwidth budget.
