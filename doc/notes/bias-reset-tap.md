# Reset tap resistance during calibration

## Failure

Each reset cycle connects the replica's ramp capacitor (three trim arrays, about 1.5 pF) from roughly
vref back to vrst, so about 0.6 pC flows into the vrst tap once per trial. The passive ladder presents
about 2.9 kohm at that tap. With no decoupling, the tap and the ramp recover with a time constant near
5 ns, which leaves roughly 30 mV of the reset error at the end of the 12.5 ns reset window (8% of the
ramp swing). A decoupling capacitor makes it worse, because the charge then decays with the much longer
time constant of the ladder and the capacitor. Lowering the ladder to about 1 kohm at the tap would need
a ladder current of 250 uA, beyond the budget of the bias cell.

## Fix

A second ladder of wider units (rppd 6 x 4.5 um, a third of the main unit's resistance) is placed in
parallel with the vss-to-vrst and vrst-to-vdda segments while en is high. It brings the tap down to about
0.75 kohm and draws about 265 uA during calibration only. Its end switches (MBN at vss, MBP at vdda) are
sized so that each takes the same share of its segment, which keeps the ratio.

| Corner | vrst share of vdda, boost on | vrst share, boost off | Bias supply current, boost on | Boost off |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.29791 | 0.29787 | 505 uA | 239 uA |
| ss, 1.08 V, -20 C | 0.29781 | 0.29787 | 445 uA | 222 uA |
| ff, 1.32 V, 85 C | 0.29822 | 0.29787 | 578 uA | 260 uA |

The largest ratio error (fast corner) is 0.11% of the ramp swing, about a tenth of an LSB. The supply
currents include the 15 mirror outputs into PMOS diode loads. The vrst capacitor was removed, so the
reset charge decays with the tap resistance and the ramp capacitor alone.
