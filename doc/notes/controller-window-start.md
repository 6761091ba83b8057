# Integration window start set by the controller

## Failure

The first switch driver formed the phases directly as int_ph = int_cyc AND clk and rst_ph = rst_cyc AND clk.
The controller changes rst_cyc and int_cyc on the same rising edge that opens the window, so the window
opened when int_cyc arrived rather than when clk rose. With the controller model's 150 ps clock-to-output
delay in the d_cosim run, int_ph was high for 11.50 ns instead of 12.50 ns, an 8% error in T/2 that the
calibration would have taken for a fast R1 C1. The error follows the clock-to-output time of the routed
registers, so it also varies with corner.

## Fix

The switch driver now gates a delayed copy of the clock (clk_d, four equal long-channel inverters, about
0.6 ns at typical). rst_cyc and int_cyc settle well before clk_d rises, so both edges of each window come
from clk_d. An even chain of equal stages keeps the high time of the clock within about 20 ps.

The strobe is formed as int_cyc AND NOT clk AND NOT clk_d. It rises one inverter after int_ph falls, so the
latch always decides on a held ramp, and it cannot pulse in the short interval after int_cyc rises and
before clk_d follows clk.

## Result

Scratch testbench of the switch driver alone (60 fF on each phase, 0.5 pF on each code line, int_cyc
150 ps after the clock edge):

| Corner | int_ph high time error | rst_ph high time error | strobe after int_ph falls | clk to int_ph | code line edge (10-90%) |
|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | -1.2 ps | -3.0 ps | 23 ps | 0.81 ns | 295 ps |
| ss, 1.08 V, -20 C | -12.5 ps | -15.3 ps | 46 ps | 1.02 ns | 425 ps |
| ff, 1.32 V, 85 C | +2.4 ps | +1.4 ps | 12 ps | 0.72 ns | 218 ps |

The worst error is 12.5 ps, or 0.1% of T/2. Note that the controller's clock-to-output time plus the
routing to the driver must stay below the clk_d delay (0.57 ns at the fast corner), which the flow's
timing report must confirm.

## Later change

With the swapped replica the window runs a whole period, from the falling edge of clk_d in the reset
cycle to the next one, so that it holds one state of the swap in each half. A flip-flop on the falling
edge of clk_d takes rst_cyc and gives the window, so both of its edges still come from clk_d, and the
swap follows clk_d's rising edge in the middle. rst_cyc changes 12 ns away from either falling edge.
