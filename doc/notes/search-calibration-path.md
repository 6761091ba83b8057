# Trim search on the calibration path alone

## Design
invel/calibration.py builds a deck of the calibration path as the top cell has it: the bias cell with
its ladder, and the cell calibration from cells/replica.spice (switch driver, replica and comparator),
which the top cell instantiates too. The code lines carry the estimated gate load of the filter's 32
trim arrays, and vcm and the ramp their wire loads. Sources stand in for the controller: clk, rst_cyc,
dec_cyc, busy and d0..d4, each through 100 ohm with 50 ps edges, timed as the controller drives them
0.1 ns after the rising edge.

find_code(corner) runs the controller's algorithm on that deck. Each trial is a transient of its own,
as in the note on lost pauses, four cycles long: an idle cycle in which the ramp is reset as after a
decision, then the reset, window and decide cycles. The comparator output is read at the last rising
edge, the trial bit is kept or cleared with alter, and the next trial follows. The trials are printed,
and the function exits with a message when ngspice fails, a trial cannot be read, or the code that
ngspice kept differs from the one its trials give.

idle_sources(code) gives the same sources after calibration: the clock running, rst_cyc, dec_cyc and
busy low, and the code held on d0..d4, so a bench can run the top cell at a fixed code.

## Operating point of each trial
Every trial starts from an operating point, and the window flip-flop and the ramp have no defined one.
The deck sets the flip-flop to the closed window and the ramp to the reference tap with .ic, which is
where the previous trial leaves them, and nodesets the three taps. Without them the first trial
started with the window open and the ramp near vdda, and the reset left the taps 10 to 15 mV away.

An .ac analysis of the whole path did not always find its operating point (typical, after the search),
so the replica bench measures its copies of R1 and C1 on a deck of their own.

## Open: the path deck calibrates two codes above the top cell
With the same cells, find_code ended on code 14 (balance 14.49) at typical and 24 (24.73) at fast,
and the controller in the whole bench on code 12 (balance 12.75) and 22 (22.60). The trial ramps in
the top cell end about 2.8% lower for the same code, from the same start. The whole bench's 1 ns step limit is not the
cause: with it the path deck's ramps end 0.6 mV lower (0.15%). Candidates not yet checked are vcm's
load by the filter's conveyor inputs, the conveyors on the bias outputs, which this deck replaces by
vdda, and the controller's bridges.
