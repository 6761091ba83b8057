# Replica window moved with the controller's delay

## Symptom
The whole bench's controller ended two codes below the search on the calibration path (13 / 6 / 23
against 15 / 8 / 25 at typical / slow / fast), and the replica's calibrated R1 C1 spread by +3.2%
from typical to slow. A copy of the calibration path with rst_cyc delayed by 85 ps lowered the ramp
by 2.2% at typical.

## Cause
Four phases were built from the clock and a controller output, so each pulsed or moved by the
controller's clock-to-output delay:

- The reset was clk AND rst_cyc. rst_cyc falls only after the rising edge in the middle of the
  window, so MR pulsed there and took charge off the ramp.
- Between the decide cycle's reset term and the reset cycle's, the reset was off for the delay, and
  branch b joined the ramp at rst_cyc's edge in that gap.
- The strobe was clk_d AND dec_cyc. Where the delay passes the clk_d delay (0.95 ns against about
  0.6 ns at slow), dec_cyc falls after clk_d rises in the reset cycle, and the comparator fired
  there. Its kick moved vref and vcm by several mV, and the ladder took tens of ns to settle.
- MV's return to vcm followed int_ph through one inverter in the replica, so MV and MI overlapped at
  both edges of the window and vcm sagged.

The swap and the window's end were skewed as well. Branch b left the ramp through a different gate
than branch a took it, and the ramp switch opened before MI.

## Fix
Every phase edge now comes from clk or from a flip-flop or latch on clk_d, and never from an edge of
rst_cyc or dec_cyc (cells/switch_driver.spice):

| Phase | Rises | Falls |
|---|---|---|
| rst_ph | reset_hold (dec_cyc on the falling edge of clk_d), half a cycle into the decide cycle | clk falls in the reset cycle |
| ret_ph | after int_ph has fallen | with reset_hold, 25 ns ahead of the window |
| int_ph | window, three gates after the falling edge of clk_d, once ret_ph is low | window, three gates after the next falling edge |
| rampb_ph | with the reset | half (window on a latch open while clk_d is high) rises |
| swap_ph | half rises, through a NAND and an inverter matched to branch b's NOR | int_n falls, one stage after MI opens |
| strobe | clk_d rises in the decide cycle | clk_d falls, or o3 where dec_cyc is late |

rst_cyc and dec_cyc are sampled 12 ns from their edges, so the search works for any
clock-to-output delay below about 12 ns.

## Result
One trial at code 16 on a copy of the calibration path deck (invel/calibration.py), with the
controller's sources delayed by 0.10 and 0.95 ns:

| Corner | Swing, 0.10 ns | Swing, 0.95 ns | Window | Reset inside the window |
|---|---|---|---|---|
| typical | 401.5 mV | 401.5 mV | 25.00 ns | 2 mV |
| slow | 316.5 mV | 316.5 mV | 25.01 ns | 1 mV |
| fast | 516.7 mV | 516.6 mV | 25.00 ns | 3 mV |

Before the last fix (the strobe) the typical swing still moved by 0.4 mV, and before the reset came
from reset_hold by 0.7 mV. The same copy with the reset term of the first switch driver put back
(the planted fault reset_ungated) loses 16% of the swing at 0.95 ns against 0.10 ns at typical.

The removed terms were mostly negative, so the balance moved up by about 4 codes, and the replica's
R1 units were refitted (sizing/size_replica.py). The swap's charge is now the largest term that
differs between corners. With half held low, so that branch b integrates the whole window, the swing
at code 16 is 3.5 / 7.7 / 1.7% lower (typical / slow / fast).

## Reset tap and the search's starting state
With the window fixed, the whole circuit's ramp at the end of trial 16 still sat 1.2 to 1.5 mV below
the search's. Two causes were found by probing both decks at slow around trial 16:

- The reset returned the ramp's charge to vrst, which shared its node with the main ladder, so vcm
  and vref moved by up to 22 mV and took longer than the reset to settle. Each trial's start and
  current then followed the previous trial's end. vrst now comes from the reset ladder alone (cells/
  bias.spice), and the difference between a trial started from the reset tap and one started from
  the reference tap fell from 1.5 to 0.65 mV at its start.
- The search started every trial with the ramp at the reference tap and the code already set, while
  the controller starts the first trial from the reset tap and switches the code lines as rst_cyc
  rises, 12 ns before the window. The bit-4 step kicks the ramp by 13 mV under the reset. The search
  now starts each trial where the last one ended (the first from the reset tap) and steps the code
  lines from the last trial's code, both set by alterparam and a reset between trials.

## Attempts at the replica's corner spread
| # | Change | R1 C1 at the balance, typical / slow / fast | Run |
|---|---|---|---|
| 8 | every phase from clk_d, R1 refitted | -1.75 / -0.41 / -2.19% | filter bench, nominal corners |
| 9 | R1 refitted again | -0.42 / +0.92 / -0.88% | filter bench, nominal corners |
| 10 | reset tap on its own ladder, search from the reset tap, shortfall re-centred | -0.37 / +0.96 / -1.04%; over 8 samples a corner -1.46 to +0.12 / -2.51 to +3.17 / -1.69 to -0.49% | filter bench, sign-off run of .ci/run on a clean clone at commit af32bfb |
| 11 | ramp-side swap gates as large as the sense side (16 and 32 um), so that their channel charge would cancel the sense side's | balance 1.5 to 2.6 codes lower, spread slow against typical +1.9% and fast -0.8%, worse | replica bench, nominal corners; not kept |

The spread follows the swap's charge, which is 3.5 / 7.7 / 1.7% of the swing at code 16 against branch b
alone integrating the whole window, while the rest of the terms move the other way by about 0.7 of that.

## Attempts at trial 16's ramp, whole circuit less the search
| # | Change | Trial 16, typical / slow / fast | Codes, whole / search | Run |
|---|---|---|---|---|
| 1 | both at the routed controller delay, first switch driver | -1.59 / -0.84 / -2.36 mV | 8 / 0 / 18 against 8 / 0 / 19 | `signoff sim` whole |
| 2 | every phase from clk_d | -0.60 / +0.26 / -1.47 mV | 12 / 5 / 23 against 13 / 5 / 23 | `signoff sim` whole |
| 3 | reset tap on its own ladder; the search starts trial 16 from the reset tap and each later trial where the last ended | -0.57 / -1.15 / -1.30 mV | 14 / 6 / 25 in both | `signoff sim` whole |
| 4 | the search steps the code lines with rst_cyc from the last trial's code | -0.51 / -1.15 / -1.17 mV | 14 / 6 / 25 in both | sign-off run of .ci/run on a clean clone at commit af32bfb |

The start of trial 16 differs by -0.69 / -2.64 / -0.55 mV in the same run, so at slow most of the
gap is in the state before the first window, and the window itself adds less than the start
(the ramp's difference shrinks from -2.64 to -1.15 mV across it). The row stays open in the pending list.
