import lookup

IREF = 20e-6
IOUT = 10e-6

# MIRROR
MIRROR_L = 2.0
MIRROR_GMID = 10.0
CASCODE_L = 0.5
CASCODE_GMID = 12.0

# SWITCH AND LADDER
SWITCH_W = 2.0
SWITCH_L = 0.13
LADDER_UNITS = (7, 5.5, 2, 9)   # vss to vrst, to vcm, to vref, to vdda
# taps as shares of vdda; the replica's balance depends on (vref - vrst)/vcm = 0.6 alone
TOTAL_UNITS = sum(LADDER_UNITS)
VRST = LADDER_UNITS[0] / TOTAL_UNITS
VCM = sum(LADDER_UNITS[:2]) / TOTAL_UNITS
VREF = sum(LADDER_UNITS[:3]) / TOTAL_UNITS
UNIT_W = 2.0
UNIT_L = 4.5
BOOST_NMOS_W = 60.0
BOOST_PMOS_W = 80.0
SHIFT_W = 1.0
SHIFT_L = 38.0


def mirror_width():
    return round(lookup.width("nmos", MIRROR_L, MIRROR_GMID, IOUT), 2)


def cascode_width():
    return round(lookup.width("nmos", CASCODE_L, CASCODE_GMID, IOUT), 2)


def devices():
    wm = mirror_width()
    wc = cascode_width()
    return [
        ("MN0", "nmos", 2 * wm, MIRROR_L, MIRROR_GMID, IREF, "iref diode, two fingers of the output unit"),
        ("MC0", "nmos", 2 * wc, CASCODE_L, CASCODE_GMID, IREF, "input cascode"),
        ("MN1..15", "nmos", wm, MIRROR_L, MIRROR_GMID, IOUT, "mirror output, long for matching"),
        ("MC1..15", "nmos", wc, CASCODE_L, CASCODE_GMID, IOUT, "output cascode"),
        ("MS14,15", "nmos", SWITCH_W, SWITCH_L, None, IOUT, "en switch in series, ibr and ibc"),
        ("RB", "rppd", SHIFT_W, SHIFT_L, None, IREF, "cascode gate shift, about 0.2 V"),
        ("RL*", "rppd", UNIT_W, UNIT_L, None, None, "ladder unit, 23.5 units"),
        ("RW*", "rppd", 3 * UNIT_W, UNIT_L, None, None, "boost ladder unit for vrst, on with en"),
        ("MBN", "nmos", BOOST_NMOS_W, 0.13, None, None, "boost ladder bottom switch"),
        ("MBP", "pmos", BOOST_PMOS_W, 0.13, None, None, "boost ladder top switch, Ron about 2.4 x MBN"),
    ]


if __name__ == "__main__":
    for row in devices():
        print(row)
