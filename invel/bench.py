import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import trimsearch

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["replica", "biquad_lq", "invel"]    # cells above the leaf cells; biquad_hq is drawn
VCM_FRACTION = 12.5 / 23.5     # the bias ladder's vcm tap (sizing/size_bias.py)
VREF_FRACTION = 14.5 / 23.5    # and its reference tap
VRST_FRACTION = 7 / 23.5       # and its reset tap
IREF_A = 20e-6           # the datasheet's reference current, from a source with nothing beside it at the pin
SOURCE_OHM = 20e3        # input Norton source
LOAD_OHM = 5e3           # 40 uA peak swings iout by 200 mV
# The datasheet allows any load that holds iout within vcm +/- 200 mV; the low-impedance return is the other
# end from 5 kohm, since the output's own capacitance (160 to 220 fF) into 5 kohm makes a pole at 150 to 200 MHz.
RETURN_OHM = 1.0
RETURN_OFFSETS_V = {"vcm": 0.0, "up": 0.2, "down": -0.2}
# Gear at the sign-off's reltol of 1e-4 damps the switched ramp, which it read 4 mV low at the slow
# corner, over half a code. Trapezoidal integration agrees with gear at 1e-6 within 0.5 mV, in less
# time. Gear stays for every other run, since it was what cured the kit's timestep failures.
TRANSIENT_OPTIONS = ".options method=trap"
SECTIONS = {"a": "biquad_lq", "b": "biquad_hq"}
RESISTORS = ["r1", "r2", "r16", "rt", "r12"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def geometry(cell, name):
    """w= and l= of section resistor x<name> in cells/<cell>.spice."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^x{name}\s+\S+\s+\S+\s+\S+\s+rppd\s+(w=\S+\s+l=\S+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"no rppd x{name} in cells/{cell}.spice")
    return match.group(1)


class Corner:
    """The corner and sample that signoff set for this run."""

    def __init__(self):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [n for n in names if not os.environ.get(n)]
        if missing:
            sys.exit(f"bench: {', '.join(missing)} not set; run it through signoff")
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.process = os.environ.get("SIGNOFF_PROCESS")    # tt, ss or ff; the trim search needs it
        self.vcm = VCM_FRACTION * self.vdd


# node shunts for a top deck's operating point, in the order tried, and each try's limit
SHUNTS = ("3e9", "1e9", "1e10")
# top_deck's own nodeset: the window flip-flop and the floating ramp
OWN_NODESET = {"xdut.xcal.xdrv.window": "0", "xdut.ramp": f"{{{VREF_FRACTION:.5f}*vdd}}"}
TOP_SHUNT = f".option rshunt={SHUNTS[0]}\n"
TRY_MINUTES = 10


def top_deck(corner, title, stimulus, control, saves, code, quiet_bench=False, ramp_ns=None,
             load_ohm=LOAD_OHM, load_offset_v=0.0, nodeset=""):
    """invel held at a trim code with the controller idle, bench supplies, Norton input and a 5 kohm load.

    load_ohm and load_offset_v put another load on iout: its resistance and its return's offset from vcm.
    nodeset holds .nodeset lines from another deck's operating point (nodeset_of).

    quiet_bench makes the source and load resistors noiseless, since their noise is not the filter's.
    With ramp_ns every supply, the reference current and the bench's vcm rise together from zero, for a
    transient that starts from no operating point (uic).
    """
    noisy = " noisy=0" if quiet_bench else ""
    includes = "".join(f".include {ROOT / 'cells' / (level + '.spice')}\n" for level in LEVELS)
    vcm = f"{corner.vcm:.4f}"
    if ramp_ns:
        start = ""
    else:
        start = (f"* The window flip-flop and the floating ramp have no operating point of their own, and some\n"
                 f"* slow mismatch samples found none without these. The shunt draws well under 1 nA a node,\n"
                 f"* and run_top tries other values where the operating point is not found.\n"
                 ".nodeset " + " ".join(f"v({node})={value}" for node, value in OWN_NODESET.items()) + "\n")
    return (f"{title}\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"{includes}"
            f"vdda vdda 0 {trimsearch.ramped('{vdd}', ramp_ns)}\n"
            f"vddd vddd 0 {trimsearch.ramped('{vddd}', ramp_ns)}\n"
            f"iref vdda iref {trimsearch.ramped(f'{IREF_A:g}', ramp_ns)}\n"
            f"{trimsearch.idle_sources(code, ramp_ns=ramp_ns)}"
            f"vinret inret 0 {trimsearch.ramped(vcm, ramp_ns)}\n"
            f"rin inret iin {SOURCE_OHM:g}{noisy}\n"
            f"{stimulus}\n"
            f"vload loadret 0 {trimsearch.ramped(f'{corner.vcm + load_offset_v:.4f}', ramp_ns)}\n"
            f"rload loadret iout {load_ohm:g}{noisy}\n"
            f"{start}"
            f"{nodeset}"
            f"{TOP_SHUNT}"
            f"xdut iin iout iref clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 cmp vdda vddd 0 invel\n"
            f"{control_section(saves, control)}")


def nodeset_of(path):
    """.nodeset lines for every node voltage of an operating point that 'print all' wrote to path.

    Branch currents and devices' internal nodes (names with #) are left out, and so are the two nodes
    that top_deck's own nodeset holds.
    """
    path = Path(path)
    if not path.exists():
        sys.exit(f"bench: {path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match and "#" not in match.group(1) and match.group(1) not in OWN_NODESET:
            lines.append(f".nodeset v({match.group(1)})={match.group(2)}\n")
    if len(lines) < 100:
        sys.exit(f"bench: {path} holds {len(lines)} node voltages, too few for the top cell")
    return "".join(lines)


def control_section(saves, control):
    """The deck's end: one ngspice thread, the saved vectors and the control lines."""
    return (f".control\n"
            f"set num_threads=1\n"
            f"save {' '.join(saves)}\n"
            f"{control}"
            f".endc\n"
            f".end\n")


def run(corner, deck, name, minutes=14, ignore=()):
    """ngspice on a deck in the run folder; its output. Lines that start with one of ignore are no errors."""
    path = corner.dir / f"{name}.sp"
    path.write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        sys.exit(f"bench: ngspice on {path} ran past {minutes} minutes")
    return _checked_output(corner, name, path, result, ignore)


def run_top(corner, deck, name, ignore=(), minutes=TRY_MINUTES):
    """A top deck's run from its operating point, tried with each node shunt in turn until that point is found.

    With the regulated copies the operating point is found or missed depending on the shunt alone
    (note: reset-code operating point at fast), and a miss takes up to 11 minutes before ngspice
    gives up, so every try has its own limit.
    """
    path = corner.dir / f"{name}.sp"
    tries = []
    for shunt in SHUNTS:
        path.write_text(deck.replace(TOP_SHUNT, f".option rshunt={shunt}\n"))
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.dir, capture_output=True,
                                    text=True, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            tries.append(f"rshunt {shunt}: past {minutes} minutes")
            continue
        text = result.stdout + result.stderr
        if "Transient op failed" in text or "timestep too small" in text:
            tries.append(f"rshunt {shunt}: no operating point")
            continue
        if tries:
            print(f"bench: {name} found its operating point with rshunt {shunt} after " + "; ".join(tries))
        return _checked_output(corner, name, path, result, ignore)
    sys.exit(f"bench: no operating point for {path}: " + "; ".join(tries))


def _checked_output(corner, name, path, result, ignore):
    (corner.dir / f"{name}.log").write_text(result.stdout + result.stderr)
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if "error" in line.lower() and "warning" not in line.lower() and not line.startswith(ignore)]
    if result.returncode != 0 or fatal:
        sys.exit(f"bench: ngspice failed on {path}: {'; '.join(fatal[:5]) or 'exit ' + str(result.returncode)}")
    return result.stdout


def terminal_response(v_out, v_in, load_ohm=LOAD_OHM):
    """iout over the current into iin, from the voltages across the load and the source resistor."""
    return -(v_out / load_ohm) / (1 - v_in / SOURCE_OHM)


def pair_response(data, load_ohm=LOAD_OHM):
    """terminal_response of a wrdata record of v(iout) and v(iin)."""
    return terminal_response(data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5], load_ohm)


def read_columns(path, columns):
    """wrdata output: pairs of (scale, value) columns; complex vectors give two value columns."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        sys.exit(f"bench: {path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        sys.exit(f"bench: {path} is garbled ({err})")
    if data.shape[1] != columns:
        sys.exit(f"bench: {path} has {data.shape[1]} columns, {columns} expected")
    return data


def code_of(text):
    match = re.search(r"search: final code\s+([-+0-9.eE]+)", text)
    if not match:
        sys.exit("bench: the trim search printed no final code")
    return int(round(float(match.group(1))))


def say(name, value):
    print(f"{name} = {value:.6g}")
