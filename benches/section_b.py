#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration, measure  # noqa: E402

IB_A = 10e-6
FIT_BAND_HZ = (2e6, 100e6)
# cells of the calibration path besides the replica, which this configuration's netlist does not hold
PATH_CELLS = ["bias", "comparator", "switch_driver", "trim_array", "ccii"]


def source_resistors():
    """Section A's R16 and R12, which drive the summing node of section B in the filter."""
    text = (bench.ROOT / "cells" / "biquad_lq.spice").read_text()
    lines = []
    for name in ("r16", "r12"):
        match = re.search(rf"^x{name}\s+\S+\s+\S+\s+\S+\s+rppd\s+(w=\S+\s+l=\S+)", text, re.M | re.I)
        if not match:
            sys.exit(f"section_b: no rppd x{name} in cells/biquad_lq.spice")
        lines.append(f"xsrc_{name} srcret sin 0 rppd {match.group(1)} b=0")
    return "\n".join(lines)


def buffer_cells(corner):
    """The return buffer and the output conveyor come from the cell file unless the netlist has them.

    The extracted core is flat, so its netlist carries no conveyor subcircuit of its own.
    """
    text = Path(corner.netlist).read_text().lower()
    if re.search(r"^\.subckt\s+ccii_follower\s", text, re.M):
        return ""
    return f".include {bench.ROOT / 'cells' / 'ccii.spice'}\n"


def search_code(corner):
    """The code that the calibration path's search finds at this corner.

    The conveyors' excess phase acts on Q through omega0 times their delay, so Q is judged at the code
    the filter runs at rather than at mid code.
    """
    cells = "".join(f".include {bench.ROOT / 'cells' / (name + '.spice')}\n" for name in PATH_CELLS)
    return calibration.search(corner, extra=cells)[0]


def deck(corner, ac_file, trim_code):
    code = "".join(f"vc{i} c{i} 0 {corner.vdd * ((trim_code >> i) & 1):g}\n" for i in range(5))
    bias = "".join(f"iib_{pin} ib_{pin} 0 {IB_A:g}\n" for pin in ("s", "1", "2", "0", "t", "out", "ret"))
    return (f"section B alone, driven by section A's output resistors and loaded by the output conveyor\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"{buffer_cells(corner)}"
            f"* Gmin and source stepping both gave up on the extracted core at the slow corner. A shunt of\n"
            f"* 1e12 ohm on every node lets the operating point converge, a million times the z outputs'\n"
            f"* resistance.\n"
            f".option rshunt=1e12\n"
            f"vdda vdda 0 {{vdd}}\n"
            f"vcm vcm 0 {corner.vcm:.4f}\n"
            f"{code}"
            f"{bias}"
            f"\n* NORTON SOURCE FROM SECTION A\n"
            f"vsrcret srcret vcm 0\n"
            f"{source_resistors()}\n"
            f"iin vcm sin dc 0 ac 1\n"
            f"vsense_in sin s 0\n"
            f"\n* SECTION B, ITS RETURN BUFFER AND THE OUTPUT CONVEYOR\n"
            f"xdut s out vcm vret ib_s ib_1 ib_2 ib_0 ib_t c0 c1 c2 c3 c4 vdda 0 biquad_hq\n"
            f"xret vcm vret vret ib_ret vdda 0 ccii_follower\n"
            f"vsense_out out ox 0\n"
            f"xout vcm ox ox iout ib_out vdda 0 ccii_single\n"
            f"vload loadret 0 {corner.vcm:.4f}\n"
            f"rload loadret iout {bench.LOAD_OHM:g}\n"
            f".control\n"
            f"set num_threads=1\n"
            f"save i(vsense_in) i(vsense_out)\n"
            f"op\n"
            f"ac dec 80 1meg 200meg\n"
            f"wrdata {ac_file} i(vsense_in) i(vsense_out)\n"
            f".endc\n"
            f".end\n")


def main():
    corner = bench.Corner()
    ac_file = corner.dir / "section_b_ac.txt"
    trim_code = search_code(corner)
    bench.run(corner, deck(corner, ac_file, trim_code), "section_b", minutes=9)
    data = bench.read_columns(ac_file, 6)
    freqs = data[:, 0]
    current_in = data[:, 1] + 1j * data[:, 2]
    current_out = data[:, 4] + 1j * data[:, 5]
    band = (freqs > FIT_BAND_HZ[0]) & (freqs < FIT_BAND_HZ[1])
    fit = measure.fit_biquad(freqs[band], (current_out / current_in)[band])
    bench.say("code", trim_code)
    bench.say("q", fit["q"])
    bench.say("f0_mhz", fit["f0"] / 1e6)
    bench.say("zero_mhz", fit["fz"] / 1e6)
    bench.say("gain_hf", fit["k"])


if __name__ == "__main__":
    main()
