import math

AVT_NMOS = 3.9e-3        # V um, sg13_lv_nmos threshold mismatch of the kit
AVT_PMOS = 2.2e-3        # V um, sg13_lv_pmos
IB = 10e-6


def pair_offset(w, l, avt=AVT_NMOS):
    return math.sqrt(2) * avt / math.sqrt(w * l)


# Share of a step at each gate that reaches the threshold on the ramp: the offset bench at typical,
# nominal, with 10 mV in series with one gate of each pair (benches/comparator.sp on this sizing).
# The output offset storage leaves 0.073 of the first pair's offset and none of the second's.
SHARE = {"pair 1": 0.073, "latch pair": 0.070, "latch NMOS cross": 0.035, "latch PMOS cross": 0.029}


def estimate():
    """Input-referred offset sigma in V on the held ramp, from threshold mismatch alone.

    The offset bench's 30 samples give 0.45 mV on this sizing; the rest is not split by part here. The
    decomposition in doc/notes ("Comparator offset on the held ramp") is of the comparator before it.
    """
    terms = {"pair 1": pair_offset(20, 0.5) * SHARE["pair 1"],
             "latch pair": pair_offset(16, 0.5) * SHARE["latch pair"],
             "latch NMOS cross": pair_offset(4, 0.5) * SHARE["latch NMOS cross"],
             "latch PMOS cross": pair_offset(2, 0.13, AVT_PMOS) * SHARE["latch PMOS cross"]}
    return terms, math.sqrt(sum(v * v for v in terms.values()))


def devices():
    return [
        ("MB0", "pmos", 12, 1.0, None, IB, "ib diode"),
        ("MB2", "nmos", 3, 1.0, 12, IB, "NMOS diode for the tails"),
        ("MT1", "nmos", 30, 1.0, 12, 10 * IB, "first-stage tail, 10 x MB2"),
        ("MT2", "nmos", 30, 1.0, 12, 10 * IB, "second-stage tail, 10 x MB2"),
        ("M1", "nmos", 20, 0.5, None, 5 * IB, "input pair, 10 um2: its offset is stored, its gate shares the ramp"),
        ("R1", "rppd", 2, 41.75, None, 5 * IB, "5.4 kohm load, 0.3 V drop at slow"),
        ("M3", "nmos", 64, 0.5, None, 5 * IB, "second pair, offset stored, wide for gain"),
        ("R3", "rppd", 2, 42.5, None, 5 * IB, "5.5 kohm load"),
        ("CS", "cmim", 16, 16, None, None, "380 fF offset storage into each latch gate"),
        ("MAZ", "pmos", 0.5, 0.13, None, None, "holds a latch gate at vbl while the strobe is low"),
        ("RV", "rppd", 2, 85, None, 2.5 * IB, "vbl: half the second stage at half its current"),
        ("MV", "nmos", 7.5, 1.0, 12, 2.5 * IB, "vbl sink, 2.5 x MB2"),
        ("MD2", "pmos", 0.5, 1.0, None, None, "weak pull-up of the strobe delay"),
        ("CD", "cmim", 8, 8, None, None, "96 fF delay load"),
        ("L1", "nmos", 16, 0.5, None, None, "StrongARM input pair, 8 um2"),
        ("L3", "nmos", 4, 0.5, None, None, "StrongARM cross-coupled NMOS, 2 um2"),
        ("MS1", "nmos", 4, 0.13, None, None, "input gate to inp, with a 16 um PMOS; its junctions load the ramp"),
        ("MS3", "nmos", 0.5, 0.13, None, None, "input gate to inn, with a 2 um PMOS"),
        ("MD1", "nmos", 4, 0.13, None, None, "dummy on g1 for the inp gate, with a 16 um PMOS"),
        ("MD3", "nmos", 0.25, 0.13, None, None, "dummy on g1 for half the inn gate, with a 1 um PMOS"),
    ]


if __name__ == "__main__":
    terms, total = estimate()
    for name, value in terms.items():
        print(f"{name:8s} {value * 1e3:.3f} mV")
    print(f"total    {total * 1e3:.3f} mV")
