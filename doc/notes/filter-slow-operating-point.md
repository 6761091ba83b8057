# Filter runs at slow found no operating point

## What we saw
Three of the eight slow mismatch samples of the filter bench ran past the bench's ten minutes, and
two more failed with "DC solution failed" and no .ac record.

## Cause
The top cell runs at a fixed code with the controller idle, but it still holds the calibration path.
The switch driver's window flip-flop has two stable states and the replica's ramp floats between
trials, so the operating point has no unique answer, and at the slow corner Newton's method wandered.

## Fix
The top-cell deck sets a nodeset on the window flip-flop (closed) and on the ramp (the reference tap),
as the calibration deck does with .ic, and a shunt of 10 Gohm on every node. A failed slow sample then
solved in 97 s (ngspice on its own deck), and every sample of the next edge run gave a figure.
