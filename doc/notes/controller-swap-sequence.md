# Controller and switch driver for the swapped replica

## Sequence

Each trial takes three clock cycles. The controller drives two levels besides the code, and the switch
driver forms every phase edge from the delayed clock clk_d or from clk itself.

| Cycle | Controller | Switch driver |
|---|---|---|
| reset | rst_cyc high, trial code on d0..d4 | rst_ph in the high half; the window flip-flop takes rst_cyc on the falling edge of clk_d |
| window | nothing | int_ph high from that edge to the next falling edge of clk_d; swap_ph high from the rising edge of clk_d in between until the window closes |
| decide | dec_cyc high | strobe in the high half; rst_ph in the low half, after the latch has fired |

The controller samples cmp on the rising edge that ends the decide cycle, keeps or clears the trial
bit, and starts the next reset cycle with the next trial code. While the bias settles it holds dec_cyc
high, so the ramp sits on the reset tap and the comparator fires harmlessly.

| Step | Cycles |
|---|---|
| bias settling | 8 |
| five trials | 15 |
| cal_done after the release of rst_n | 22.5 in the whole bench (release half a cycle before a rising edge) |

The limit is 48 cycles.

## Timing

The window runs exactly one clock period between two falling edges of clk_d, so the clock's duty cycle
does not change its length. A difference between the rise and fall delays of the flip-flop and its
driver does, by a few tens of ps at most, about 0.1% of the window. The swap splits it at the rising edge
of clk_d. The two halves differ by the duty cycle (at most 0.2% of the period) and by the skew between
the flip-flop's clock-to-output time and the swap gate, about 0.1 ns. Both only scale the branch
mismatch, so they leave less than 0.05% of the code.

rst_cyc and dec_cyc change 0.15 ns after the rising clock edge and are sampled or gated 0.6 ns later
by clk_d, as before. The reset's low-half term needs clk, clk_d and dec_cyc, so it cannot pulse while
dec_cyc rises ahead of clk_d (see the note on the reset dump).

## Checks

The controller compiles in Icarus with -g2012 and runs in the whole bench through d_cosim. The
self-checking testbench and the reset test are still to come (signoff/pending).

The whole bench at the typical and fast corners (`signoff sim signoff/invel.toml whole --corner
typical,fast`, with ccii_input_precise listed as a library cell so that the deck gets it):

| Figure | Typical | Fast |
|---|---|---|
| cal_cycles | 22.51 | 22.51 |
| code, balance, fit error | 12, 12.75, 0.36 codes | 22, 22.60, 0.24 codes |
| idd_ma | 4.67 | 5.35 |
| rejection_db | 45.94 | 45.85 |
| phase of iout against iin at 5 MHz | -35.99 deg | -35.49 deg (prototype -33.16 deg) |

The slow corner was not run.

## Later change
The switch driver no longer forms any phase from an edge of rst_cyc or dec_cyc. The reset runs from
reset_hold (dec_cyc taken on the falling edge of clk_d) to the falling clock edge of the reset cycle,
and the strobe is closed by reset_hold where dec_cyc falls late. The cycle counts above are unchanged.
The note on the replica window and the controller's delay has the new phase table.
