import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import size_bias  # noqa: E402
import size_biquad  # noqa: E402
import size_trim_array  # noqa: E402

HALF_PERIOD = 12.5e-9
WINDOWS = 2                     # integration windows per trial, one in each state of the swap
ARRAYS = 3                      # trim arrays on the ramp; section B's C1 has 9
UNITS_PER_R1B = 2               # section B's prototype R1 is two units
# The ramp falls short of vcm/R1 x T/C1 by this share at balance. The ramp-side swap gates and the
# branch behind them add to C1, and the swap's charge adds to the ramp, so the two nearly cancel. The
# value puts the filter bench's rc_error_pct at the nominal slow and fast corners either side of zero.
# The units are shortened by it, so the balance still sits half an LSB high.
SHORTFALL = 0.0111
# The units are shortened by this factor as well, so calibration puts every array 1.8% above the
# prototype C. The factor centres the filter bench's nominal edges (20.4 to 20.8 MHz) on 20.6 MHz.
EDGE_CENTRE = 0.98266


# BALANCE
# The ramp, vcm/R1 x T/C1 over two half-period windows, ends on the reference tap where
# R1 C1 = T vcm/(vref - vrst), 41.67 ns with the ladder's ratio of 0.6. Section B's prototype R1 C1 is
# taken half an LSB high there, so that a search that keeps a trial bit while the ramp ends above the
# reference ends on the nearest code.
def product():
    """R1 C1 at the replica's balance, in s."""
    return WINDOWS * HALF_PERIOD * size_bias.VCM / (size_bias.VREF - size_bias.VRST)


def section_b():
    """Section B's prototype R1, its trim-array count on C1, and R1 C1 at the design code."""
    n1, _, _ = size_biquad.section("B")
    r1 = size_biquad.prototype_r1("B")
    return r1, n1, r1 * n1 * size_biquad.TRIM_PF * 1e-12


def r1_units():
    """Unit resistance, the number in series, and the exact count before the shortfall."""
    r1, n1, rc = section_b()
    target = rc * (1 + size_trim_array.LSB / 2)
    count = product() / target * UNITS_PER_R1B * n1 / ARRAYS
    unit = r1 / UNITS_PER_R1B * (1 - SHORTFALL) * count / round(count) * EDGE_CENTRE
    return unit, round(count), count


def devices():
    unit, count, exact = r1_units()
    length = size_biquad.rppd_length(unit)
    r1 = unit * count
    current = size_bias.VCM * 1.2 / r1
    switch_ohm = 0.002 * r1
    return [
        ("RU", "rppd", 1.0, length, None, None,
         f"{unit:.0f} ohm, half of section B's R1 less the shortfall; {count} in series ({exact:.3f} exact) "
         f"make R1 = {r1 / 1e3:.2f} kohm"),
        ("C1", "cmim", ARRAYS, 0.0, None, None, f"{ARRAYS} trim arrays on the ramp"),
        ("MI", "nmos", 40.0, 0.13, None, current, f"integrate switch, below {switch_ohm:.0f} ohm"),
        ("MR", "nmos", 8.0, 0.13, None, None, "reset switch, well below the 1 kohm tap"),
        ("MV", "nmos", 16.0, 0.13, None, None, "returns the bottom of R1 to vcm, with a 16 um PMOS"),
        ("MWS", "nmos", 16.0, 0.3, None, current, "swap gate on the sense side, with a 32 um PMOS; near 1 kohm at slow"),
        ("MWR", "nmos", 4.0, 0.3, None, current, "swap gate on the ramp side, with an 8 um PMOS; small junctions"),
    ]


def target():
    """The replica's R1 C1 when section B sits on its prototype R1 C1 over the centring factor, in s."""
    r1, n1, rc = section_b()
    unit, count, _ = r1_units()
    return rc / EDGE_CENTRE * unit * count / r1 * ARRAYS / n1
