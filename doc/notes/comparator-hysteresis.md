# Comparator: hysteresis from the SR latch load

## Symptom
The first comparator cut, with no mismatch, needed inp 1.8 mV above inn to set q after q had been cleared.
The offset bench clears q with one strobe before the measured one, so the figure was a systematic offset.

## Cause
The StrongARM outputs drove the NAND SR latch directly. In each held state the two NAND gates present
different gate loads to the latch outputs, because the internal node of one stack is discharged and the other
floats. The regenerating latch then favours the outcome that keeps q as it is.

## Fix
Each StrongARM output now drives one inverter of its own, and the inverters set a NOR latch. Both latch outputs
see the same load in either held state. The nominal offset dropped to 0.01 mV at the typical corner.
