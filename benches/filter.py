#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration, measure  # noqa: E402

NOMINAL_EDGE_HZ = 20.6e6
INPUT_PEAK_A = 40e-6
RESET_CODE = 0
# nodes around each section: summing node in, summing node out
PORTS = {"a": ("iin", "xdut.sab"), "b": ("xdut.sab", "xdut.sbo")}


def resistances(corner):
    """Each section resistor's value at this corner, from DC copies in a deck of their own.

    The top cell's operating point takes over half a minute, and the .ac computes one anyway.
    """
    lines = []
    try:
        for key, cell in bench.SECTIONS.items():
            for name in bench.RESISTORS:
                lines.append(f"vcopy_{key}{name} copy_{key}{name} 0 1\n"
                             f"xcopy_{key}{name} copy_{key}{name} 0 0 rppd {bench.geometry(cell, name)} b=0")
    except ValueError as error:
        sys.exit(f"filter: {error}")
    currents = [f"i(vcopy_{key}{name})" for key in bench.SECTIONS for name in bench.RESISTORS]
    control = "op\n" + "".join(f'echo "resistor {c} $&{c}"\n' for c in currents)
    deck = (f"Section resistors at this corner\n"
            f".include {corner.header}\n"
            + "\n".join(lines) + "\n"
            + bench.control_section(currents, control))
    text = bench.run(corner, deck, "resistors", minutes=2)

    ohms = {}
    for line in text.splitlines():
        match = re.match(r"resistor i\(vcopy_(\w+)\)\s+([-+0-9.eE]+)", line)
        if match:
            ohms[match.group(1)] = 1 / abs(float(match.group(2)))
    if len(ohms) != len(currents):
        sys.exit(f"filter: {len(ohms)} resistor readings, {len(currents)} expected")
    return ohms


def main():
    corner = bench.Corner()
    nodes = ["iout", "iin", "xdut.sab", "xdut.sbo", "xdut.vret_a", "xdut.vret_b"]
    for key in bench.SECTIONS:
        nodes += [f"xdut.x{key}.{n}" for n in ("x0", "xt", "t", "x1", "x2")]
    saves = [f"v({n})" for n in nodes]
    ac_file = corner.dir / "filter_ac.txt"
    uncal_file = corner.dir / "filter_uncal.txt"
    code, search = calibration.search(corner, after_trial=calibration.trial_readings,
                                      saves=calibration.READING_SAVES)
    replica = calibration.balance_rc(corner, search)
    ohms = resistances(corner)
    # the rows of the reset code and of the other loads are judged at the nominal corners alone, and a
    # mismatch sample's header loads the kit's mismatch libraries
    nominal = "_mismatch" not in Path(corner.header).read_text()
    # at the nominal corners the operating point is printed whole, to seed the other loads' decks
    op_file = corner.dir / "filter_op.txt"
    control = ((f"save all\nop\nprint all > {op_file}\n" if nominal else "")
               + "ac dec 80 100k 400meg\n"
               + f"wrdata {ac_file} {' '.join(saves)}\n")

    stimulus = "iac inret iin dc 0 ac 1\n"
    deck = bench.top_deck(corner, "filter response after calibration", stimulus, control, saves, code)
    bench.run_top(corner, deck, "filter")

    # UNCALIBRATED EDGE
    # The reset code runs as a deck of its own: an alter of the code sources after the first .ac left
    # the regulated copies' operating point unsolved at fast for over 14 minutes. Its edge stays below
    # 100 MHz over the whole span.
    if nominal:
        control = ("ac dec 80 1meg 100meg\n"
                   + f"wrdata {uncal_file} v(iout) v(iin)\n")
        deck = bench.top_deck(corner, "filter response at the reset code", stimulus, control,
                              ["v(iout)", "v(iin)"], RESET_CODE)
        bench.run_top(corner, deck, "reset_code")

    # OTHER LOADS
    # The datasheet allows any load that holds iout within vcm +/- 200 mV. A low-impedance return takes away
    # the pole of the output's own capacitance into 5 kohm, which lowers the edge; it is run at the nominal
    # corners, at vcm and at both ends of the window. Each deck starts from the 5 kohm deck's operating
    # point as a nodeset: from no guess, a 1 ohm return at ff with wcs passives found no operating point
    # with any node shunt in 30 minutes, and from the nodeset it took 13 s.
    returns = {}
    if nominal:
        seed = bench.nodeset_of(op_file)
        for name, offset in bench.RETURN_OFFSETS_V.items():
            path = corner.dir / f"filter_return_{name}.txt"
            control = ("ac dec 80 100k 200meg\n"
                       + f"wrdata {path} v(iout) v(iin)\n")
            deck = bench.top_deck(corner, f"filter response into a low-impedance return ({name})", stimulus,
                                  control, ["v(iout)", "v(iin)"], code,
                                  load_ohm=bench.RETURN_OHM, load_offset_v=offset, nodeset=seed)
            bench.run_top(corner, deck, f"return_{name}")
            returns[name] = bench.read_columns(path, 6)

    data = bench.read_columns(ac_file, 3 * len(nodes))
    freqs = data[:, 0]
    v = {n: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i, n in enumerate(nodes)}
    i_in = 1 - v["iin"] / bench.SOURCE_OHM
    response = bench.terminal_response(v["iout"], v["iin"])

    edge = measure.edge(freqs, response)
    bench.say("code", code)
    bench.say("edge_mhz", edge / 1e6)

    # replica R1 C1 where its ramp meets the reference, free of the code's rounding
    bench.say("balance_code", replica["balance"])
    bench.say("rc_error_pct", replica["rc_error_pct"])
    bench.say("r1_kohm", replica["r1"] / 1e3)
    bench.say("c1_pf", replica["c1"] * 1e12)
    bench.say("ripple_db", measure.ripple(freqs, response))
    bench.say("atten_db", measure.attenuation(freqs, response))
    # above the stopband row, where the conveyors' feedthrough takes over and an ADC's aliases land
    bench.say("atten_hf_db", measure.attenuation(freqs, response, 200e6, 400e6))

    if nominal:
        uncal = bench.read_columns(uncal_file, 6)
        uncal_edge = measure.edge(uncal[:, 0], bench.pair_response(uncal))
        bench.say("edge_uncal_pct", 100 * (uncal_edge / NOMINAL_EDGE_HZ - 1))
    for name, record in returns.items():
        returned = bench.pair_response(record, bench.RETURN_OHM)
        bench.say(f"edge_return_{name}_mhz", measure.edge(record[:, 0], returned) / 1e6)
        bench.say(f"ripple_return_{name}_db", measure.ripple(record[:, 0], returned))
        bench.say(f"atten_return_{name}_db", measure.attenuation(record[:, 0], returned))

    # currents out of each section into the next summing node
    out = {}
    x_current = {}
    for key in bench.SECTIONS:
        node_in, node_out = PORTS[key]
        pre = f"xdut.x{key}."
        out[key] = ((v[pre + "x0"] - v[node_out]) / ohms[key + "r16"]
                    + (v[pre + "xt"] - v[node_out]) / ohms[key + "r12"])
        x_current[key + "_s"] = (v[pre + "t"] - v[f"xdut.vret_{key}"]) / ohms[key + "rt"]
        x_current[key + "_1"] = (v[pre + "x1"] - v[node_in]) / ohms[key + "r1"]
        x_current[key + "_2"] = (v[pre + "x2"] - v[node_in]) / ohms[key + "r2"]
        x_current[key + "_0"] = (v[pre + "x0"] - v[node_out]) / ohms[key + "r16"]
        x_current[key + "_t"] = (v[pre + "xt"] - v[node_out]) / ohms[key + "r12"]
    x_current["out"] = out["b"]
    x_current["ret_a"] = x_current["a_s"]
    x_current["ret_b"] = x_current["b_s"]

    fit = measure.fit_biquad(freqs[(freqs > 2e6) & (freqs < 100e6)],
                             (out["b"] / out["a"])[(freqs > 2e6) & (freqs < 100e6)])
    bench.say("b_f0_mhz", fit["f0"] / 1e6)
    bench.say("b_q", fit["q"])
    bench.say("b_zero_mhz", fit["fz"] / 1e6)
    for name, current in x_current.items():
        bench.say(f"ix_{name}_ua", np.max(np.abs(current / i_in)) * INPUT_PEAK_A * 1e6)


if __name__ == "__main__":
    main()
