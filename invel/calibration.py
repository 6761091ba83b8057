import sys

from . import bench, trimsearch

VREF = bench.VREF_FRACTION

CODE_LINE_FF = 22        # filter trim switch gates per unit weight, 32 arrays at about 0.7 fF a unit
CODE_WIRE_FF = 50
CMP_LOAD_FF = 10         # controller input and wire
BIAS_OUTPUTS = 13        # ib0..ib12, the conveyors' bias inputs, not part of this path


def path_deck(corner, control, extra="", saves=("v(cmp)", "v(ramp)")):
    """The bias cell and the calibration cell of the top cell, driven like the controller drives them."""
    sinks = " ".join(["vdda"] * BIAS_OUTPUTS)
    loads = "".join(f"ccode{i} c{i} 0 {(1 << i) * CODE_LINE_FF + CODE_WIRE_FF}f\n"
                    for i in range(trimsearch.BITS))
    return (f"Calibration path trim search\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {bench.ROOT / 'cells' / 'replica.spice'}\n"
            f"vdda vdda 0 {{vdd}}\n"
            f"vddd vddd 0 {{vddd}}\n"
            f"iref vdda iref {bench.IREF_A:g}\n"
            f"rref vdda iref 1meg\n"
            f"{trimsearch.controller_sources()}"
            f"\n* BIAS AND CALIBRATION PATH\n"
            f"* The conveyors' bias outputs sink into vdda, since the conveyors are not in this deck.\n"
            f"xbias iref busy {sinks} ibr ibc vcm vrst vref vdda 0 bias\n"
            f"xcal clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 c0 c1 c2 c3 c4 ramp vcm vrst vref ibr ibc cmp"
            f" vdda vddd 0 calibration\n"
            f"\n* STATE AT THE START OF A TRIAL\n"
            f"* Each trial is a transient of its own, so its operating point must find the window closed and\n"
            f"* the ramp where the previous trial left it, near the reference tap.\n"
            f".ic v(xcal.xdrv.window)=0 v(ramp)={{{VREF}*vdd}}\n"
            f"* The shunt lets the operating point converge with some trim units' bottom plates open. It\n"
            f"* draws about 70 pA from the ramp, a few ppm of its charging current.\n"
            f".option rshunt=1e10\n"
            f"{bench.TRANSIENT_OPTIONS}\n"
            f"\n* LOADS AS IN THE TOP CELL\n"
            f"cw_vcm vcm 0 50f\n"
            f"cw_ramp ramp 0 15f\n"
            f"ccmp cmp 0 {CMP_LOAD_FF}f\n"
            f"{loads}"
            f"{extra}\n"
            f"{bench.control_section(saves, control)}")


def search(corner, name="calibration", extra="", after_trial=None, after_search="", saves=("v(cmp)", "v(ramp)"),
           minutes=5):
    """The trim search on the calibration path; the code found and ngspice's output."""
    threshold = corner.vdd / 2
    control = trimsearch.search("cmp", threshold, corner.vdd, ramp_node="ramp", after_trial=after_trial)
    text = bench.run(corner, path_deck(corner, control + after_search, extra, saves), name, minutes)
    try:
        trials = trimsearch.parse_trials(text)
    except ValueError as error:
        sys.exit(f"calibration: {error}")
    code = trimsearch.final_code(trials, threshold)
    if bench.code_of(text) != code:
        sys.exit(f"calibration: ngspice kept code {bench.code_of(text)}, the trials give {code}")
    for trial, volts, ramp in trials:
        print(f"calibration: trial {trial:2d} comparator {volts:.3f} V ramp {ramp:.4f} V")
    print(f"calibration: code {code}")
    return code, text


def find_code(corner):
    """The code that the controller's search finds on the calibration path at this corner and sample."""
    return search(corner)[0]

