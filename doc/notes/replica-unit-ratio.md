# Replica balanced 7% away from section B

## What we saw
With the oscillation of the conveyor fixed, the trim search ended on code 18 at typical instead of
about 14. The filter's edge was on 20.65 MHz, but only by chance: section B's pole sat at 19.4 MHz
(21.46 MHz in the prototype) and the passband ripple was 2.3 dB.

## Cause
The replica balances where its R1 C1 equals (T/2) vcm/(vref - vrst), 20.83 ns with the ladder's
ratio of 0.6. Its R1 (eight units, 13.41 kohm) had been taken from an earlier section B and shortened
by 3.1% to move the typical code, so at balance section B's R1 C1 was 7.4% above the prototype's
22.52 ns. Every section then sat low by the same share, which the node parasitics made worse.

## Fix
The replica's R1 is now eleven units of a quarter of section B's prototype R1 (1297 ohm each), with
three trim arrays against section B's nine. The count follows from the balance equation with the
target taken half an LSB high, so the search rounds (sizing/size_replica.py). The search now ends on
code 14 at typical, and the ramp crosses the tap at 14.5 of its trial codes
(`signoff sim` replica, typical).

## Later change

With the swap the ramp integrates for a whole period, so R1 doubled: eleven units of about half of
section B's prototype R1, shortened by the ramp's measured shortfall (sizing/size_replica.py).
