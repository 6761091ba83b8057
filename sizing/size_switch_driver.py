L_MIN = 0.13

# PHASE GATES
NAND_N = 1.2      # each of the two series NMOS
NAND_P = 1.4
SWAP_NAND_N = 2.4  # branch a's NAND2, so its series pair matches branch b's NOR2
PHASE_N = 2.4
PHASE_P = 4.5
CLKB_N = 0.6
CLKB_P = 1.3
NAND3_N = 1.8     # strobe gate, three in series
NOR2_N = 0.6      # integrate gate, window_b and ret_ph
NOR2_P = 2.6      # two in series, so the rise matches the fall
NOR3_P = 3.3      # return and hold gates, three in series
FLOP_N = 0.5      # window, reset and swap latches, gates and inverters
FLOP_P = 1.1
WINDOW_N = 1.2    # window, int_b and half buffers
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
        ("MNS", "nmos", SWAP_NAND_N, L_MIN, None, None, "branch a's NAND2, one of two in series, as strong as branch b's NOR2"),
        ("MNO", "nmos", PHASE_N, L_MIN, None, None, "phase output, about 60 fF of switch gates"),
        ("MPO", "pmos", PHASE_P, L_MIN, None, None, "phase output, rise matched to fall"),
        ("MNR", "nmos", NAND3_N, L_MIN, None, None, "strobe NAND3, clk_d, dec_cyc and o3 in series"),
        ("MNN", "nmos", NOR2_N, L_MIN, None, None, "integrate NOR2 pull-down"),
        ("MPN", "pmos", NOR2_P, L_MIN, None, None, "integrate NOR2 pull-up, two in series"),
        ("MPF3", "pmos", NOR3_P, L_MIN, None, None, "return and hold NOR3 pull-up, three in series, with 0.5 um NMOS"),
        ("MNT", "nmos", FLOP_N, L_MIN, None, None, "flip-flop and latch transmission gates, with 1 um PMOS"),
        ("MNF", "nmos", FLOP_N, L_MIN, None, None, "flip-flop and latch inverters"),
        ("MPF", "pmos", FLOP_P, L_MIN, None, None, "flip-flop and latch inverters"),
        ("MNW", "nmos", WINDOW_N, L_MIN, None, None, "window, int_b and half buffers"),
        ("MPW", "pmos", WINDOW_P, L_MIN, None, None, "window buffer"),
        ("MND", "nmos", DELAY_N, DELAY_L, None, None, "clock delay stage, long so four give about 0.6 ns"),
        ("MPD", "pmos", DELAY_P, DELAY_L, None, None, "clock delay stage"),
        ("MNB", "nmos", CLKB_N, L_MIN, None, None, "clock inverters"),
        ("MPB", "pmos", CLKB_P, L_MIN, None, None, "clock inverters"),
        ("MNI", "nmos", CODE_IN_N, L_MIN, None, None, "code line first stage"),
        ("MPI", "pmos", CODE_IN_P, L_MIN, None, None, "code line first stage"),
        ("MNC", "nmos", CODE_OUT_N, L_MIN, None, None, "code line driver, 0.5 pF in well under 1 ns"),
        ("MPC", "pmos", CODE_OUT_P, L_MIN, None, None, "code line driver"),
    ]
