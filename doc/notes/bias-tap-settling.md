# Tap settling after power-up

## Failure

The first bias cell decoupled the taps with 9.6 pF (vcm), 19.8 pF (vrst) and 5.4 pF (vref). Behind a
ladder of about 14 kohm these capacitors settle with time constants of 30 to 60 ns, and the supply ramp
adds its own 100 ns. In the whole-circuit run at typical, vcm was still at 0.43 V (target 0.64 V) and vrst
at 0.17 V (target 0.36 V) 40 ns after rst_n was released. The calibration starts its first reset cycle
only 200 ns after the release, and the filter's conveyors were driven far below their input window while
vcm crept up.

## Fix

The vcm and vref capacitors were reduced to 1.9 pF each and the vrst capacitor was removed (see the note
on the reset tap). In the bias testbench with a 100 ns supply ramp, vcm is within 1.2% of its final value
at 150 ns and vrst within 0.1% at 350 ns, so every tap has settled before the first trial.
