L_MIN = 0.13

# PHASE GATES
NAND_N = 1.2      # each of the two series NMOS
NAND_P = 1.4
PHASE_N = 2.4
PHASE_P = 4.5
CLKB_N = 0.6
CLKB_P = 1.3
AOI_N = 1.8       # reset gate, clk and rst_cyc pair
AOI3_N = 2.4      # reset gate, clk_db, clk_b and dec_cyc stack
FLOP_N = 0.5      # window flip-flop, gates and inverters
FLOP_P = 1.1
WINDOW_N = 1.2    # window buffer ahead of the int_ph driver
WINDOW_P = 2.6

# CLOCK DELAY
DELAY_N = 0.5
DELAY_P = 1.2
DELAY_L = 0.5

# CODE LINES
CODE_IN_N = 1.0
CODE_IN_P = 2.2
CODE_OUT_N = 6.0
CODE_OUT_P = 13.0


def devices():
    return [
        ("MNA", "nmos", NAND_N, L_MIN, None, None, "NAND2 pull-down, one of two in series"),
        ("MPA", "pmos", NAND_P, L_MIN, None, None, "NAND2 pull-up, matched to the series pull-down"),
        ("MNO", "nmos", PHASE_N, L_MIN, None, None, "phase output, about 60 fF of switch gates"),
        ("MPO", "pmos", PHASE_P, L_MIN, None, None, "phase output, rise matched to fall"),
        ("MNR", "nmos", AOI_N, L_MIN, None, None, "reset AND-OR gate, clk and rst_cyc in series"),
        ("MNR3", "nmos", AOI3_N, L_MIN, None, None, "reset AND-OR gate, clk_db, clk_b and dec_cyc in series"),
        ("MNT", "nmos", FLOP_N, L_MIN, None, None, "window flip-flop transmission gates, with 1 um PMOS"),
        ("MNF", "nmos", FLOP_N, L_MIN, None, None, "window flip-flop inverters"),
        ("MPF", "pmos", FLOP_P, L_MIN, None, None, "window flip-flop inverters"),
        ("MNW", "nmos", WINDOW_N, L_MIN, None, None, "window buffer ahead of the int_ph driver"),
        ("MPW", "pmos", WINDOW_P, L_MIN, None, None, "window buffer"),
        ("MND", "nmos", DELAY_N, DELAY_L, None, None, "clock delay stage, long so four give about 0.6 ns"),
        ("MPD", "pmos", DELAY_P, DELAY_L, None, None, "clock delay stage"),
        ("MNB", "nmos", CLKB_N, L_MIN, None, None, "clock inverters for strobe"),
        ("MPB", "pmos", CLKB_P, L_MIN, None, None, "clock inverters for strobe"),
        ("MNI", "nmos", CODE_IN_N, L_MIN, None, None, "code line first stage"),
        ("MPI", "pmos", CODE_IN_P, L_MIN, None, None, "code line first stage"),
        ("MNC", "nmos", CODE_OUT_N, L_MIN, None, None, "code line driver, 0.5 pF in well under 1 ns"),
        ("MPC", "pmos", CODE_OUT_P, L_MIN, None, None, "code line driver"),
    ]
