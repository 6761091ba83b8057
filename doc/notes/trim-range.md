# Slow corner calibrated at the end of the trim range

## What we saw
The sign-off run of the first cut calibrated the nominal slow corner to code 1 (filter bench) and 2
(whole bench), and the fast corner to 29. Any mismatch sample that needed a few percent more range
at those corners sat on code 0 or 31 with its edge out of the limit.

## Cause
The array spanned 0.78 to 1.22 of its centre, LSB 1.42%. The replica's balance moves the needed
capacitance by 1/1.222 at slow (rppd and cap_cmim both at wcs, -20 C) and by 1/0.812 at fast, so the
two corners used 28 of the 31 steps and left one to two codes of margin at each end.

## Fix
The fixed part is now 0.715 of the centre value and each unit 1.84% of it (unit 2.45 um square, fixed
plate 15.25 um square), so the span from code 0 to 31 is 57% (`signoff sim` trim at typical and slow).
Where typical balances near code 14, slow balances near 4.4 and fast near 26.3, four and a half codes
from either end. Half an LSB of quantization is now 0.92% of capacitance instead of 0.71%, which the
edge budget carries. The replica keeps its reference half an LSB above balance, so the search still
rounds.
