# Gear integration misread the replica ramp

## What we saw
Looking for time in CI, we ran the calibration path's trim search with trapezoidal integration in place
of gear. At typical and fast every code of the last sign-off run came out the same, but at slow seven
of the nine runs moved by one code, six of them up (nominal slow went from code 7 to 8). The whole
bench was 29% faster at typical and hd3 20% faster, with figures within 0.2 dB.

## Cause
Gear at the sign-off's reltol of 1e-4 damps the replica's switched ramp. At nominal slow it read the
ramp 4.5 mV low at trial code 8 (0.6636 V), where gear at 1e-6 gives 0.6681 V and trapezoidal
integration 0.6677 V at both 1e-4 and 1e-5. The ramp ends within a few millivolts of the reference
at slow, so the error decided the code.

## Fix
Every transient that reads the ramp or a small tone runs with trapezoidal integration: the calibration
path (filter, hd3, noise, replica and model benches), the hd3 deck and the whole bench
(TRANSIENT_OPTIONS in invel/bench.py, and benches/whole.sp). Operating points and every other bench
keep gear, which the kit's timestep failures asked for.

Nothing in the design changed, but the slow corner now calibrates one code higher, and its edge falls
from 19.81 to 19.26 MHz (`signoff sim` filter, slow, nominal). The replica's calibrated R1 C1 reads
+0.59 / +3.80 / -1.07% against its target (typical / slow / fast, `signoff sim` replica, nominal),
where gear gave +1.52% at slow. The replica's shortfall was fitted on gear's readings, so the corner
spread it leaves is wider than the edge attempts assumed.
