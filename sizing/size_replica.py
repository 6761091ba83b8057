"""Replica integrator: R1 copy, C1 copy and switches."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import size_biquad  # noqa: E402

HALF_PERIOD = 12.5e-9
VCM, VRST, BALANCE = 0.530, 0.300, 0.620     # shares of vdda
ARRAYS = 3                                   # trim arrays on the ramp
TRIM_PF = size_biquad.TRIM_PF                # one array at code 13
RAMP_PARASITIC_PF = 0.05                     # z output, reset switch and comparator switch
SECTION_B_R1 = 5.25e3 * 4.29e-12 / (round(4.29 / TRIM_PF) * TRIM_PF * 1e-12)
UNITS_PER_R1B = 3
# The unit is 3.1% short of a third of section B's R1. That moves typical balance from about code 12 to
# about 14, which leaves 2 LSB at the slow corner (RC 1.2 times typical) and 3 LSB at the fast one.
CENTRING = 0.969


def product():
    """R1 C1 at balance, in s."""
    return HALF_PERIOD * VCM / (BALANCE - VRST)


def r1_units():
    unit = SECTION_B_R1 / UNITS_PER_R1B * CENTRING
    total = product() / ((ARRAYS * TRIM_PF + RAMP_PARASITIC_PF) * 1e-12)
    return unit, round(total / unit)


def devices():
    unit, count = r1_units()
    length = size_biquad.rppd_length(unit)
    r1 = unit * count
    current = VCM * 1.2 / r1
    switch_ohm = 0.002 * r1
    return [
        ("RU", "rppd", 1.0, length, None, None,
         f"{unit:.0f} ohm; {count} in series make R1 = {r1 / 1e3:.2f} kohm"),
        ("C1", "cmim", ARRAYS, 0.0, None, None, f"{ARRAYS} trim arrays on the ramp"),
        ("MI", "nmos", 40.0, 0.13, None, current, f"integrate switch, below {switch_ohm:.0f} ohm"),
        ("MR", "nmos", 8.0, 0.13, None, None, "reset switch, well below the 1 kohm tap"),
        ("MV", "nmos", 16.0, 0.13, None, None, "returns the bottom of R1 to vcm, with a 16 um PMOS"),
    ]
