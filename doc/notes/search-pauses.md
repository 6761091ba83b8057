# Trim search lost pauses after alter

## What we saw
The search ran as one transient that paused twice per trial with `stop when time = T` (to read the
ramp and to read the comparator), set the next trial bit with `alter`, and resumed. Its own test,
a stand-in ramp that crosses the reference at a known code, ended one code low for balances of 13.4,
13.6, 2.2 and 30.5. The log showed that the pause for the decision of trials 1 to 3 never came, so
those trials were read at the next pause with the wrong code on the sources.

## Cause
In ngspice 45 a `stop when time = T` that follows a pause at which a source was altered was skipped
at some time steps (200 ps and 20 ps failed, 100 ps and 50 ps passed). Breakpoints at the pause times
did not help, and a condition on time with `>` stays true and pauses at every step.

## Fix
Each trial is now a transient of its own, 75 ns long: an idle cycle, the reset cycle and the
integrate cycle, with the comparator read at the end. The trial code is set with `alter` between
the transients, and the code is carried in an ngspice variable. The circuit and its mismatch sample
are the same in all five. The stand-in test now passes for nine balances at steps of 5, 20, 50 and
200 ps. The whole bench is not affected, because there the controller itself runs the search.
