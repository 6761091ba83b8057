import math

# trim array at the code where typical calibrates (size_trim_array, code 13)
TRIM_PF = 0.4823
# rppd, w = 1 um, typical: R = SHEET * L + HEADS
SHEET_OHM_PER_UM = 256.9
HEADS_OHM = 70.0

# first-cut values with ideal conveyors, edge 20.60 MHz
PROTOTYPE = {
    "A": {"R1": 2.5e3, "C1": 2.79e-12, "R2": 2.5e3, "C2": 6.18e-12, "R16": 2.5e3, "RT": 2.5e3, "R12": 78.4e3},
    "B": {"R1": 5.25e3, "C1": 4.29e-12, "R2": 1.2e3, "C2": 2.03e-12, "R16": 1.23e3, "RT": 2.0e3, "R12": 6.38e3},
}
# PREDISTORTION OVER THE CORNERS
# The conveyors' Y-to-z feedthrough, R_X and the node parasitics shift both sections in ways that the
# replica does not see. The knobs (R1 with R12, R2 with R16 and R12, and R12 alone) come from a simplex
# search on the model over typical, slow and fast at the codes their searches found, with the model's
# block decks swept to 300 MHz so that the stopband is held from 40.0 to 200 MHz, then checked on the
# transistors. The search ran with the extracted section B in the model, because the drawn core's wiring
# on v1 and v2 puts section B's f0 about 10% below the schematic's. It holds every corner's ripple below
# 0.23 dB and the model's stopband at 36.8 dB, since the model read it up to 1.1 dB above the
# transistors with the drawn core, and pulls section B's Q up as far as that allows. RT of section B keeps the 0.983 scale
# of the drawn core. The replica puts every array 2% above the prototype C (size_replica EDGE_CENTRE).
PREDISTORTION = {
    "A": {"R1": 0.9836, "R2": 0.9782, "R16": 0.9782, "RT": 1.0, "R12": 1.1293},
    "B": {"R1": 0.8726, "R2": 0.9572, "R16": 0.9572, "RT": 0.9909, "R12": 1.0106},
}
# CENTRING
# One factor on every section resistor moves both sections in frequency alone; the conveyors as they are
# now lift the sections near 20 MHz less than when the fit ran. It puts the nominal calibrated edges at the
# datasheet's 20 uA reference, into 5 kohm and into a low-impedance return, inside the window and no lower
# than they must be, since the mismatch samples spread wider than the window and most of those outside fall
# below it (note: Edge above the window at slow into a low-impedance load).
CENTRING = 0.9534


def factor(name, key):
    """The factor that resistor key of section name carries over its prototype value."""
    return PREDISTORTION[name][key] * CENTRING


def section(name, predistorted=True):
    p = PROTOTYPE[name]
    n1 = round(p["C1"] / (TRIM_PF * 1e-12))
    n2 = round(p["C2"] / (TRIM_PF * 1e-12))
    c1 = n1 * TRIM_PF * 1e-12
    c2 = n2 * TRIM_PF * 1e-12
    # R1 C1 and R2 C2 kept on whole arrays, so a0, a1, the zero and the DC gain stay
    values = {"R1": p["R1"] * p["C1"] / c1,
              "R2": p["R2"] * p["C2"] / c2,
              "R16": p["R16"] * p["C2"] / c2,
              "RT": p["RT"],
              "R12": p["R12"]}
    if predistorted:
        values = {key: ohms * factor(name, key) for key, ohms in values.items()}
    return n1, n2, values


def prototype_r1(name):
    """R1 that holds the prototype R1 C1 on whole trim arrays, before any predistortion."""
    return section(name, predistorted=False)[2]["R1"]


def rppd_length(ohms):
    return (ohms - HEADS_OHM) / SHEET_OHM_PER_UM


def devices():
    rows = []
    for name in PROTOTYPE:
        n1, n2, values = section(name)
        rows.append((f"{name} C1", "cmim", n1, 0, None, None, f"{n1} trim arrays, {n1 * TRIM_PF:.3f} pF"))
        rows.append((f"{name} C2", "cmim", n2, 0, None, None, f"{n2} trim arrays, {n2 * TRIM_PF:.3f} pF"))
        for key, ohms in values.items():
            rows.append((f"{name} {key}", "rppd", 1.0, rppd_length(ohms), None, None, f"{ohms:.0f} ohm"))
    return rows


if __name__ == "__main__":
    for row in devices():
        print(row)
