# Replica with swapped conveyor branches

## Design
The replica's conveyor is the loop of the conveyor cell's replica variant (ccii_bias,
ccii_input_precise and ccii_drive) with two equal output branches, a and b (ccii_branch). The loop
senses the top of R1 (node sense) and its Miller network returns there too. We do not use ccii_replica
itself, because its Miller network is on the x pin, that is on one branch: in the half where that
branch charged the ramp, the compensation would hang on the ramp and add about 0.5 pF to it, and the
loop would lose its Miller path.

A switch matrix of transmission gates connects each branch either to sense or to the ramp. While one
branch drives R1 inside the loop, the other carries the same gate drive into C1. If branch b copies
branch a with a gain error e and an offset current d, the ramp gets (1 + e) I + d in the first half
of the window and (I - d)/(1 + e) in the second, so both cancel to first order.

| Phase | Branch a | Branch b | Ramp |
|---|---|---|---|
| reset (decide cycle low half, reset cycle high half) | sense | ramp | held at vrst |
| first half of the window | sense | ramp | charged by b |
| second half of the window, from the rising edge of clk_d | ramp | sense | charged by a |
| after the window, until the next reset | sense | sense | floats |

The window is one whole period from a flip-flop on clk_d (see the note on the swap sequence), so the
ramp integrates vcm/R1 for T = 25 ns and balances where R1 C1 = T vcm/(vref - vrst), 41.67 ns. R1 is
eleven rppd units and C1 three trim arrays, as before, with the units about half of section B's R1.
The ramp falls short of the ideal integral, because the ramp-side gates and the branch behind them add
about 6% to C1 and the mid-window swap shares about 2% of the swing with the ramp. The units are
shortened by a fitted shortfall (sizing/size_replica.py), so that the balance still sits half an LSB
above section B's prototype R1 C1 and the search rounds.

The sense-side gates are inside the loop and must stay near 1 kohm at the slow corner (see the note on
ringing). The ramp-side gates only pass the branch current and are small. The loop's Y-to-X offset
does not cancel and enters as offset over vcm.

## Results
Replica bench, rc_error_pct against the replica's R1 C1 when section B sits on its prototype, with the
committed shortfall of 8.8% and the conveyor cell's blocks as they stand
(`signoff sim signoff/invel.toml replica --corner typical --samples 8`, and at slow and fast).

| Corner | Nominal code | rc_error_pct, nominal | Codes, 8 samples | rc_error_pct min, max, sigma | Balance code sigma | Swing |
|---|---|---|---|---|---|---|
| typical | 14 | +0.81 | 13 to 14 | -0.89, +1.51, 1.00 | 0.18 | 385 mV |
| slow | 6 | +2.42 | 5 to 7 | +0.32, +5.38, 1.85 | 0.79 | 347 mV |
| fast | 24 | -1.40 | 23 to 24 | -2.65, -0.73, 0.77 | 0.17 | 425 mV |

At the typical corner the balance spreads by 0.18 codes (0.35%) over samples, and the rest of the
error is quantization: the balance sits near 14.5, so the samples round to 13 or 14, about 0.9% on
either side. The corners differ by more than that: the slow corner calibrates 2.4% high and the fast
corner 1.4% low, because the ramp-side parasitics and the swap's charge follow junctions rather than
cap_cmim. The slow samples also spread four times wider than the typical ones, and we have not found
why. Half an LSB of quantization alone is 1.2% at code 4 and 0.8% at code 26, so the 1% aim cannot hold
at every slow sample even with a perfect replica.

## Attempts at rc_error_pct within 1%
| # | Change | Result | Run |
|---|---|---|---|
| 0 | first cut, one conveyor copy into C1 | code 14 at typical, codes 0 to 31 over samples | sign-off run of the first cut |
| 1 | four-cycle trial (reset, first window, swap, second window) on the high halves of the clock, 4/8 um gates at L = 0.13 um | typical code 16, rc +4.65%; slow loop rang (sense offset 30.5 mV); fast code 28, rc +4.85% | replica bench, three corners |
| 2 | one-period window, swap at its middle and back at its end, 16/32 um gates at L = 0.3 um, 12.5 ns reset | codes 5, 0, 12 at typical, slow, fast; rc -16.4, -11.3, -20.2% | replica bench, three corners |
| 3 | 25 ns reset, ramp-side gates 4/8 um | codes 10, 3, 21; rc -6.8, -4.4, -6.1% | replica bench, three corners |
| 4 | R1 shortened by the mean shortfall, 5.8% | nominal codes 13, 5, 24, rc -1.1, +0.1, -1.4%; typical samples codes 11 to 27, rc -4.8 to +25.9% | replica bench by hand, conveyor before the 0.5 um change |
| 5 | ramp floats after the window (note on the held ramp), shortfall 10% | nominal codes 15, 7, 26 (rc +2.7, +4.7, +1.7%); samples rc -0.9 to +3.4 (typical), -1.9 to +5.4 (slow), -1.0 to +2.0% (fast) | replica bench by hand, 8 samples at each corner |
| 6 | shortfall re-centred to 8.8% on the mean of attempt 5 | typical samples rc -2.8 to +1.5%, slow -4.2 to +3.1%, fast -2.6 to +0.4% | replica bench by hand, 8 samples at each corner |
| 7 | the conveyor's new blocks with its low-offset input pair, same R1 | table above | replica bench, 8 samples at each corner |

Attempts 4 to 6 ran the project's replica bench outside signoff on an earlier state of the conveyor
cell (push and pull devices at 0.13 um), because an intermediate state of that cell rang in this loop
even with the branches wired straight to sense and ramp.
