import math

AVT_NMOS = 3.9e-3        # V um, sg13_lv_nmos threshold mismatch of the kit
AVT_PMOS = 2.2e-3        # V um, sg13_lv_pmos
IB = 10e-6


def pair_offset(w, l, avt=AVT_NMOS):
    return math.sqrt(2) * avt / math.sqrt(w * l)


# Share of a step at each gate that reaches the threshold on the ramp: the offset bench, nominal, with
# 10 mV in series with one gate of each latch pair and 5 mV with the first pair's (benches/comparator.sp
# on this sizing). The output offset storage should leave none of the first pair's offset; what passes is
# the latch's kick, which reaches the second stage's outputs through the coupling capacitors and takes both
# second-stage transistors to 0.03 to 0.05 V across them at fast, where the stored difference sets their
# currents. That share grows with the step (0.20 at 2 mV, 0.24 at 10 mV at fast on the sizing with a
# 4u/0.5u cross PMOS).
SHARE = {"typical": {"pair 1": 0.061, "latch pair": 0.072, "latch NMOS cross": 0.052, "latch PMOS cross": 0.0036},
         "fast": {"pair 1": 0.179, "latch pair": 0.116, "latch NMOS cross": 0.110, "latch PMOS cross": 0.0115}}


def estimate(corner="typical"):
    """Input-referred offset sigma in V on the held ramp, from threshold mismatch alone.

    The offset bench's 30 samples give 0.38 / 0.21 / 0.78 mV (typical / slow / fast) on this sizing, with
    every term of the kit's mismatch; the split by part at fast is in doc/notes ("Comparator offset at the
    fast corner").
    """
    share = SHARE[corner]
    terms = {"pair 1": pair_offset(20, 0.5) * share["pair 1"],
             "latch pair": pair_offset(16, 0.5) * share["latch pair"],
             "latch NMOS cross": pair_offset(4, 0.5) * share["latch NMOS cross"],
             "latch PMOS cross": pair_offset(2, 0.5, AVT_PMOS) * share["latch PMOS cross"]}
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
        ("L5", "pmos", 2, 0.5, None, None, "StrongARM cross-coupled PMOS; at L 0.13 um its mismatch gave 1.18 mV at fast"),
        ("MS1", "nmos", 4, 0.13, None, None, "input gate to inp, with a 16 um PMOS; its junctions load the ramp"),
        ("MS3", "nmos", 0.5, 0.13, None, None, "input gate to inn, with a 2 um PMOS"),
        ("MD1", "nmos", 4, 0.13, None, None, "dummy on g1 for the inp gate, with a 16 um PMOS"),
        ("MD3", "nmos", 0.25, 0.13, None, None, "dummy on g1 for half the inn gate, with a 1 um PMOS"),
    ]


if __name__ == "__main__":
    for corner in SHARE:
        terms, total = estimate(corner)
        print(corner)
        for name, value in terms.items():
            print(f"  {name:16s} {value * 1e3:.3f} mV")
        print(f"  {'total':16s} {total * 1e3:.3f} mV")
