import numpy as np

import lookup

IB = 10e-6            # A, sunk from the ib pin by the bias block
TAIL = 80e-6          # A, input pair tail
FOLD = 70e-6          # A, each folding source
PULL_REF = 60e-6      # A, I0 of the pull drive
IDLE = 2 * PULL_REF / 3   # A, push and pull devices with X idle
PULL_DIODE = PULL_REF - IDLE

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
    # INPUT STAGE
    ("MT", "nmos", 19.2, 0.5, TAIL, "tail, eight tail diodes"),
    ("M1", "nmos", 8.0, 0.5, TAIL / 2, "input pair, xs side"),
    ("M2", "nmos", 8.0, 0.5, TAIL / 2, "input pair, y side"),
    ("MS1", "pmos", 28.0, 0.5, FOLD, "folding source, seven ib diodes"),
    ("MC1", "pmos", 10.0, 0.2, FOLD - TAIL / 2, "folding cascode"),
    ("MK1", "nmos", 5.0, 0.3, FOLD - TAIL / 2, "mirror cascode"),
    ("MM1", "nmos", 5.0, 0.5, FOLD - TAIL / 2, "wide-swing mirror"),
    # INPUT STAGE OF THE REPLICA CONVEYOR
    ("PM1", "nmos", 18.0, 2.0, TAIL / 2, "input pair, 36 um2 for offset"),
    ("PMM1", "nmos", 4.0, 2.0, FOLD - TAIL / 2, "wide-swing mirror, long and strongly inverted"),
    # PULL DRIVE
    ("MQ", "pmos", 14.0, 0.2, IDLE, "copy of the push device on its gate"),
    ("MI0", "nmos", 14.4, 0.5, PULL_REF, "pull reference I0, six tail diodes"),
    ("MPD", "pmos", 4.5, 0.13, PULL_DIODE, "remainder diode and its copy"),
    ("MND", "nmos", 3.0, 0.5, PULL_DIODE, "pull gate diode, half of the pull device"),
    # OUTPUT BRANCH, REPEATED FOR X AND EACH Z
    ("MP", "pmos", 14.0, 0.2, IDLE, "push device"),
    ("MPC", "pmos", 17.0, 0.2, IDLE, "push cascode"),
    ("MN", "nmos", 6.0, 0.5, IDLE, "pull device"),
    ("MNC", "nmos", 20.0, 0.5, IDLE, "pull cascode"),
]


def gm_id_at(kind, length, density):
    """gm/ID at a current density in A/um, from the typical table."""
    curve = lookup._curve(kind, "tt", length)
    order = np.argsort(curve["id_per_um"])
    return float(np.interp(density, curve["id_per_um"][order], curve["gm_id"][order]))


def devices():
    out = []
    for name, kind, w, length, current, note in ROWS:
        out.append((name, kind, w, length, gm_id_at(kind, length, current / w), current, note))
    return out
