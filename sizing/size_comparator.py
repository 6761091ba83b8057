import math

AVT_NMOS = 3.9e-3        # V um, sg13_lv_nmos threshold mismatch of the kit
RPPD_MISMATCH = 1.85     # % um, rppd sheet mismatch seen in a Monte Carlo of single resistors
IB = 10e-6


def pair_offset(w, l):
    return math.sqrt(2) * AVT_NMOS / math.sqrt(w * l)


def estimate():
    """Input-referred offset sigma in V, stage by stage."""
    gm_id1 = 16.0
    gain1 = gm_id1 * 50e-6 * 5.4e3
    gain2 = 12.0 * 50e-6 * 5.5e3
    load1 = math.sqrt(2) * RPPD_MISMATCH / math.sqrt(2 * 41.75) / 100 / gm_id1
    load2 = math.sqrt(2) * RPPD_MISMATCH / math.sqrt(2 * 42.5) / 100 / 12.0
    terms = {"pair 1": pair_offset(80, 2.0), "load 1": load1,
             "pair 2": pair_offset(32, 1.0) / gain1, "load 2": load2 / gain1,
             "latch": pair_offset(8, 0.5) / (gain1 * gain2)}
    return terms, math.sqrt(sum(v * v for v in terms.values()))


def devices():
    return [
        ("MB0", "pmos", 12, 1.0, None, IB, "ib diode"),
        ("MB2", "nmos", 3, 1.0, 12, IB, "NMOS diode for the tails"),
        ("MT1", "nmos", 30, 1.0, 12, 10 * IB, "first-stage tail, 10 x MB2"),
        ("MT2", "nmos", 30, 1.0, 12, 10 * IB, "second-stage tail, 10 x MB2"),
        ("M1", "nmos", 80, 2.0, 16, 5 * IB, "input pair, 160 um2 for 0.44 mV"),
        ("R1", "rppd", 2, 41.75, None, 5 * IB, "5.4 kohm load, 0.3 V drop at slow"),
        ("M3", "nmos", 32, 1.0, 12, 5 * IB, "second pair, offset divided by the first gain"),
        ("R3", "rppd", 2, 42.5, None, 5 * IB, "5.5 kohm load"),
        ("MD2", "pmos", 0.5, 1.0, None, None, "weak pull-up of the strobe delay"),
        ("CD", "cmim", 8, 8, None, None, "96 fF delay load"),
        ("L1", "nmos", 8, 0.5, None, None, "StrongARM input pair"),
        ("MS1", "nmos", 4, 0.13, None, None, "input gate to inp, with a 16 um PMOS"),
        ("MS3", "nmos", 2, 0.13, None, None, "input gate to inn, with an 8 um PMOS"),
        ("MD1", "nmos", 4, 0.13, None, None, "dummy on g1 for the inp gate, with a 16 um PMOS"),
        ("MD3", "nmos", 1, 0.13, None, None, "dummy on g1 for half the inn gate, with a 4 um PMOS"),
    ]


if __name__ == "__main__":
    terms, total = estimate()
    for name, value in terms.items():
        print(f"{name:8s} {value * 1e3:.3f} mV")
    print(f"total    {total * 1e3:.3f} mV")
