#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lookup

IB = 10e-6            # A, sunk from the ib pin by the bias block
TAIL = 120e-6         # A, input pair tail
FOLD = 105e-6         # A, each folding source
FINGER = 10e-6        # A, one push or pull finger at idle, set by the replica finger
FLOAT = (FOLD - TAIL / 2) / 2   # A, each device of the floating pair at idle

# name, kind, W um, L um, idle current A, note
ROWS = [
    # BIAS
    ("MB1", "pmos", 4.0, 0.5, IB, "ib diode"),
    ("MB2", "pmos", 4.0, 0.5, IB, "copy of ib into the tail diode"),
    ("MB3", "nmos", 2.4, 0.5, IB, "tail diode"),
    ("MB4", "pmos", 4.0, 0.5, IB, "copy of ib into the NMOS cascode diode"),
    ("MB5", "nmos", 0.25, 0.5, IB, "NMOS cascode diode, narrow for one Vdsat of margin"),
    ("MB6", "nmos", 2.4, 0.5, IB, "copy of the tail diode into the PMOS cascode diode"),
    ("MB7", "pmos", 0.6, 0.5, IB, "PMOS cascode diode, narrow for one Vdsat of margin"),
    ("MB8", "nmos", 2.4, 0.5, IB, "single variant: copy of the tail diode into the output cascode diode"),
    ("MB9", "pmos", 0.8, 0.5, IB, "single variant: output cascode diode, push sources nearer vdda"),
    # PUSH LOOP
    ("MRP", "pmos", 4.0, 0.2, FINGER, "push replica, one finger"),
    ("MRPC", "pmos", 4.0, 0.2, FINGER, "push cascode replica, one finger"),
    ("MRFP", "pmos", 40.0, 0.13, FINGER, "floating PMOS replica, own well"),
    ("MRQ", "pmos", 4.0, 0.2, FINGER, "copy of the push replica into c"),
    ("MSC", "nmos", 2.4, 0.5, IB, "10 uA against the copy"),
    ("MFW", "nmos", 4.0, 0.13, IB, "follower onto the floating PMOS's gate"),
    ("MSF", "nmos", 2.4, 0.5, IB, "follower sink, may leave saturation at ss"),
    # PULL LOOP
    ("MSN", "pmos", 4.0, 0.5, IB, "10 uA into the pull stack"),
    ("MRFN", "nmos", 40.0, 0.13, FINGER, "floating NMOS replica"),
    ("MRNC", "nmos", 3.0, 0.3, FINGER, "pull cascode replica, one finger"),
    ("MRN", "nmos", 2.0, 0.3, FINGER, "pull replica, one finger"),
    # INPUT STAGE
    ("MT", "nmos", 28.8, 0.5, TAIL, "tail, twelve tail diodes"),
    ("M1", "nmos", 24.0, 0.2, TAIL / 2, "input pair, xs side"),
    ("M2", "nmos", 24.0, 0.2, TAIL / 2, "input pair, y side"),
    ("MS1", "pmos", 42.0, 0.5, FOLD, "folding source"),
    ("MC1", "pmos", 15.0, 0.2, FOLD - TAIL / 2, "folding cascode"),
    ("MK1", "nmos", 7.5, 0.3, FOLD - TAIL / 2, "mirror cascode"),
    ("MM1", "nmos", 3.0, 0.13, FOLD - TAIL / 2, "wide-swing mirror, short for a pole above 1 GHz"),
    ("MFP", "pmos", 90.0, 0.13, FLOAT, "floating PMOS, own well, ap to an"),
    ("MFN", "nmos", 90.0, 0.13, FLOAT, "floating NMOS, an to ap"),
    # OUTPUT BRANCH OF CCII, EIGHT FINGERS, FIVE-FINGER CASCODES
    ("MP", "pmos", 32.0, 0.2, 8 * FINGER, "push device"),
    ("MPC", "pmos", 20.0, 0.2, 8 * FINGER, "push cascode"),
    ("MN", "nmos", 16.0, 0.3, 8 * FINGER, "pull device, over eight 2 kohm units"),
    ("MNC", "nmos", 15.0, 0.3, 8 * FINGER, "pull cascode"),
    # WIDE OUTPUT BRANCH, FOURTEEN FINGERS
    ("MPW", "pmos", 56.0, 0.2, 14 * FINGER, "push device"),
    ("MPCW", "pmos", 56.0, 0.2, 14 * FINGER, "push cascode"),
    ("MNW", "nmos", 28.0, 0.3, 14 * FINGER, "pull device"),
    ("MNCW", "nmos", 42.0, 0.3, 14 * FINGER, "pull cascode"),
]

# The replica conveyor in cells/replica.spice keeps the second landing's loop, and its comments name
# these rows.
REPLICA_IDLE = 2 * 60e-6 / 3
REPLICA_ROWS = [
    ("PM1", "nmos", 18.0, 2.0, 40e-6, "replica input pair, 36 um2 for offset"),
    ("PMM1", "nmos", 4.0, 2.0, 30e-6, "replica wide-swing mirror"),
    ("MQ", "pmos", 14.0, 0.2, REPLICA_IDLE, "replica pull drive, copy of the push device"),
    ("MI0", "nmos", 14.4, 0.5, 60e-6, "replica pull reference I0"),
    ("MPD", "pmos", 4.5, 0.13, 60e-6 - REPLICA_IDLE, "replica remainder diode and its copy"),
    ("MND", "nmos", 3.0, 0.5, 60e-6 - REPLICA_IDLE, "replica pull gate diode"),
]

# STACK AT SS, -20 C, 1.08 V
VDD_LOW = 1.08
DEGENERATION = 2e3 * FINGER   # V, one 2 kohm unit under each pull finger of the ccii variant
STACK_CASES = [
    # label, push W and L, pull W and L, current, pull degeneration; None for W means gm/ID 15
    ("gm/ID 15, L 0.5 um both", None, 0.5, None, 0.5, 5 * FINGER, 0.0),
    ("As sized, 80 uA (push 32 x 0.2 um, pull 16 x 0.3 um, 20 mV)", 32.0, 0.2, 16.0, 0.3, 8 * FINGER,
     DEGENERATION),
    ("As sized, 140 uA (push 56 x 0.2 um, pull 28 x 0.3 um)", 56.0, 0.2, 28.0, 0.3, 14 * FINGER, 0.0),
]


def gm_id_at(kind, length, density, corner="tt"):
    """gm/ID at a current density in A/um."""
    curve = lookup._curve(kind, corner, length)
    order = np.argsort(curve["id_per_um"])
    return float(np.interp(density, curve["id_per_um"][order], curve["gm_id"][order]))


def vgs_at(kind, length, density, corner="ss"):
    """|Vgs| in V at a current density in A/um, at Vds 0.4 V."""
    curve = lookup._curve(kind, corner, length)
    order = np.argsort(curve["id_per_um"])
    return float(np.interp(density, curve["id_per_um"][order], curve["vgs"][order]))


def devices():
    out = []
    for name, kind, w, length, current, note in ROWS + REPLICA_ROWS:
        out.append((name, kind, w, length, gm_id_at(kind, length, current / w), current, note))
    return out


def stack():
    """Push Vsg, pull Vgs and what is left for the floating pair, per case."""
    rows = []
    for label, push_w, push_l, pull_w, pull_l, current, drop in STACK_CASES:
        if push_w is None:
            push = lookup.point("pmos", push_l, 15.0, "ss")["vgs"]
            pull = lookup.point("nmos", pull_l, 15.0, "ss")["vgs"]
        else:
            push = vgs_at("pmos", push_l, current / push_w)
            pull = vgs_at("nmos", pull_l, current / pull_w)
        rows.append((label, abs(push), abs(pull) + drop, VDD_LOW - abs(push) - abs(pull) - drop))
    return rows


def floating_gate():
    """Floating PMOS gate at ss, -20 C, 1.08 V: vdda less the push Vsg less the floating PMOS's Vsg."""
    push = abs(vgs_at("pmos", 0.2, FINGER / 4.0))
    floating = abs(vgs_at("pmos", 0.13, FINGER / 40.0))
    return VDD_LOW - push - floating


def main():
    print("Stack at ss, -20 C, 1.08 V (tables at Vds 0.4 V)")
    print(f"| {'Case':<62} | Push Vsg | Pull Vgs and degeneration | Left for the floating pair |")
    for label, push, pull, left in stack():
        print(f"| {label:<62} | {push:.3f} V  | {pull:.3f} V | {left:.3f} V |")
    print(f"Floating PMOS gate, table with the well on the source: {floating_gate():.3f} V")


if __name__ == "__main__":
    main()
