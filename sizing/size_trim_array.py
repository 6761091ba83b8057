import math

CENTRE_PF = 0.500        # capacitance at code 15.5
FIXED = 0.715            # fixed part, share of the centre value
LSB = 0.0184             # one unit, share of the centre value; slow and fast calibrate near codes 4 and 26
DENSITY = 1.5            # cap_cmim, fF/um2
FRINGE = 0.017           # cap_cmim edge term seen in the trim bench, fF/um
OFF_UNIT_FF = 0.25       # unit in series with its open switch's junction
WIRE_FF = 45             # top-plate wiring of one array in the drawn core, from its extraction
SWITCH_W = 0.3           # um of switch width per unit
SWITCH_L = 0.13


def side(target_ff):
    """Side in um of a square cap_cmim of the given capacitance, edge term included."""
    a, b = DENSITY, 4 * FRINGE
    return (-b + math.sqrt(b * b + 4 * a * target_ff)) / (2 * a)


def devices():
    unit_ff = LSB * CENTRE_PF * 1e3
    fixed_ff = FIXED * CENTRE_PF * 1e3 - 31 * OFF_UNIT_FF - WIRE_FF
    unit, fixed = side(unit_ff), side(fixed_ff)
    rows = [("CF", "cmim", fixed, fixed, None, None, f"fixed part, {fixed_ff:.1f} fF"),
            ("CU", "cmim", unit, unit, None, None, f"one LSB, {unit_ff:.2f} fF, 31 copies")]
    for bit in range(5):
        units = 1 << bit
        rows.append((f"MS{bit}", "nmos", SWITCH_W * units, SWITCH_L, None, None,
                     f"bit {bit} switch, {units} fingers, one per unit"))
    return rows
