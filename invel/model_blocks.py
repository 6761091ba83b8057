import json
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import bench, model, trimsearch

SWEEP = "ac dec 80 1meg 60meg"
TRANSISTOR_SWEEP = "ac dec 80 1meg 40meg"
NOISE_GRID = "dec 20 10k 20meg"      # the noise bench's own sweep, so both integrate alike
NODES = ["s", "out", "v1", "v2", "t", "x1", "x2", "x0", "xt", "vret"]
# copies of each conveyor variant, and the excitations that its two-port needs
VARIANTS = {"ccii": 2, "ccii_single": 1, "ccii_follower": 0}
RETURN_OHM = 2e3         # DC return of the X under test to vcm; the two-port does not depend on it
CODES = 1 << trimsearch.BITS
REPLICA_ARRAYS = 3
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"model: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subckt_body(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"model: no subcircuit {name}")
    return match.group(0)


def array_counts(cell):
    """Trim arrays on C1 (v1) and on C2 (v2) of a section, from its schematic."""
    body = subckt_body((bench.ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    tops = re.findall(r"^x\S+\s+(\S+)\s+(?:\S+\s+){6}trim_array\b", body, re.M | re.I)
    return tops.count("v1"), tops.count("v2")


def node_capacitance(body, nodes, skip=()):
    """Capacitor elements on each named node, summed, with their other end taken as ground.

    A capacitor between a node and a net in skip is left out of that node.
    """
    total = dict.fromkeys(nodes, 0.0)
    for line in body.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        value = spice_number(words[3])
        ends = words[1:3]
        for node, other in (ends, ends[::-1]):
            if node in total and other not in skip and (node != other or node == ends[0]):
                total[node] += value
    return total


# DRAWN TRIM ARRAYS
# The extracted section carries coupling between the arrays' bottom plates and bit lines, which a
# schematic array does not have and which changes with the code. Its arrays are therefore taken out
# of the extracted netlist with every capacitor on their own nets, and measured by .ac at every code.
BIT_LINES = [f"c{i}" for i in range(trimsearch.BITS)]
TOPS = ("v1", "v2")


def array_network(body):
    """The drawn arrays' devices and capacitors, and the nets that belong to them."""
    devices, nets = [], set(TOPS) | set(BIT_LINES)
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 4 and re.search(r"\bcap_cmim\b", line) and words[1] in TOPS:
            devices.append(line)
            nets.update(words[1:3])
        elif len(words) >= 6 and re.search(r"\bsg13_lv_nmos\b", line) and words[2] in BIT_LINES:
            devices.append(line)
            nets.update([words[1], words[3]])
    inner = nets - set(TOPS)
    capacitors = []
    for line in body.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        a, b = words[1:3]
        if a in inner or b in inner or (a in nets and b in nets):
            # the far end of a capacitor to any other net is taken as ground
            ends = [n if n in nets or n == "vss" else "0" for n in (a, b)]
            capacitors.append(f"{words[0]} {ends[0]} {ends[1]} {words[3]}")
    return devices + capacitors, nets


def array_deck(corner, body, record, noise_record):
    elements, _ = array_network(body)
    runs = []
    for code in range(CODES):
        runs += [f"alter vbit{i} dc = {corner.vdd if (code >> i) & 1 else 0:g}" for i in range(trimsearch.BITS)]
        runs += [SWEEP, f"wrdata {record} i(vtop_v1) i(vtop_v2)"]
        runs += [f"ac {NOISE_GRID}", f"wrdata {noise_record} i(vtop_v1) i(vtop_v2)"]
    control = "set appendwrite\n" + "\n".join(runs) + "\n"
    return (f"Trim arrays of the drawn section\n"
            f".include {corner.header}\n"
            + "".join(f"vbit{i} {line} 0 dc 0\n" for i, line in enumerate(BIT_LINES))
            + "".join(f"vtop_{top} {top} 0 dc {corner.vcm:.4f} ac 1\n" for top in TOPS)
            + "vss vss 0 0\n"
            + "\n".join(elements) + "\n"
            + bench.control_section(["i(vtop_v1)", "i(vtop_v2)"], control))


# BLOCK DECK
def conveyor_lines(variant, tag, excite, ib, vcm):
    """One conveyor at the filter's operating point, excited at Y, X or its z outputs."""
    copies = VARIANTS[variant]
    zs = " ".join(f"z{k}_{tag}" for k in range(copies))
    lines = [f"vy_{tag} y_{tag} 0 dc {vcm:.4f}" + (" ac 1" if excite == "y" else ""),
             f"xc_{tag} y_{tag} x_{tag} x_{tag} {zs} {ib} vdda 0 {variant}".replace("  ", " "),
             f"vax_{tag} xo_{tag} x_{tag} 0",
             f"rl_{tag} xo_{tag} cm {RETURN_OHM:g}"]
    if excite == "x":
        lines.append(f"iinj_{tag} 0 xo_{tag} dc 0 ac 1")
    for k in range(copies):
        lines.append(f"vz{k}_{tag} z{k}_{tag} 0 dc {vcm:.4f} ac 1" if excite == "z"
                     else f"vz{k}_{tag} z{k}_{tag} cm 0")
    vectors = [f"v(x_{tag})", f"v(y_{tag})", f"i(vax_{tag})", f"i(vy_{tag})"]
    vectors += [f"i(vz{k}_{tag})" for k in range(copies)]
    return lines, vectors


def noise_lines(variant, tag, ib, vcm):
    """One conveyor for .noise, X open and each z held at vcm, its current read as a voltage."""
    copies = VARIANTS[variant]
    zs = " ".join(f"z{k}_{tag}" for k in range(copies))
    lines = [f"vy_{tag} y_{tag} 0 dc {vcm:.4f} ac 1",
             f"xc_{tag} y_{tag} x_{tag} x_{tag} {zs} {ib} vdda 0 {variant}".replace("  ", " "),
             f"rl_{tag} x_{tag} cm 1g noisy=0"]
    for k in range(copies):
        lines += [f"vz{k}_{tag} z{k}_{tag} cm 0", f"hz{k}_{tag} iz{k}_{tag} 0 vz{k}_{tag} 1"]
    return lines


def noise_outputs():
    """Each .noise run of the noise deck: the record's key, its output and its input source."""
    for variant, copies in VARIANTS.items():
        tag = f"{variant}_noise"
        yield f"{variant}_y", f"v(x_{tag})", f"vy_{tag}"
        for k in range(copies):
            yield f"{variant}_z{k}", f"v(iz{k}_{tag})", f"vy_{tag}"
    yield "vcm", "v(tap_vcm)", "iprobe_vcm"


def noise_deck(corner, files):
    """The conveyors' and vcm's noise spectra.

    Every .noise solves its deck's operating point again, which cost about 3.5 s a run inside the
    block deck, so the noise has a small deck of its own.
    """
    vcm = corner.vcm
    lines = []
    for index, variant in enumerate(VARIANTS):
        lines += noise_lines(variant, f"{variant}_noise", f"ib{index}", vcm)
    sinks = " ".join(f"ib{i}" if i < len(VARIANTS) else "vdda" for i in range(13))
    # each run leaves its integrated plot current, so the spectrum is one plot back
    control = "op\n"
    for key, output, source in noise_outputs():
        control += (f"noise {output} {source} {NOISE_GRID}\n"
                    f"setplot previous\n"
                    f'echo "noise record {key} $curplot"\n'
                    f"wrdata {grid_file(files['conveyors'], '_' + key)} onoise_spectrum\n")
    return (f"Model noise from the blocks\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f"vdda vdda 0 {{vdd}}\n"
            f"vcm cm 0 {vcm:.4f}\n"
            f"iref vdda iref {bench.IREF_A:g}\n"
            f"\n* BIAS AS IN THE TOP CELL, IDLE\n"
            f"xbias iref 0 {sinks} vdda vdda tap_vcm tap_vrst tap_vref vdda 0 bias\n"
            f"cw_vcm tap_vcm 0 50f\n"
            f"* vcm's noise is read against a source of no amplitude, since .noise needs one with an AC value\n"
            f"iprobe_vcm 0 tap_vcm dc 0 ac 0\n"
            f"\n* CONVEYORS, X OPEN\n"
            + "\n".join(lines) + "\n"
            + f".control\nset num_threads=1\n{control}.endc\n.end\n")


def grid_file(path, suffix="_noise"):
    path = Path(path)
    return path.with_name(f"{path.stem}{suffix}{path.suffix}")


def excitations():
    for variant, copies in VARIANTS.items():
        for excite in ("x", "y", "z") if copies else ("x", "y"):
            yield variant, excite


def resistor_lines(tag, device, vcm):
    lines = [f"vra_{tag} ra_{tag} 0 dc {vcm:.4f} ac 1",
             f"xr_{tag} ra_{tag} rb_{tag} {device}",
             f"vrb_{tag} rb_{tag} 0 dc {vcm:.4f}"]
    return lines, [f"i(vra_{tag})", f"i(vrb_{tag})"]


def block_deck(corner, files):
    """Conveyor two-ports, section resistors, the replica's R1 and a trim array at every code.

    files maps each group (conveyors, resistors, arrays) to the wrdata file it is written to.
    """
    vcm = corner.vcm
    groups = {"conveyors": [], "resistors": [], "arrays": []}
    lines = []
    for index, (variant, excite) in enumerate(excitations()):
        body, vectors = conveyor_lines(variant, f"{variant}_{excite}", excite, f"ib{index}", vcm)
        lines += body
        groups["conveyors"] += vectors
    spare = len(list(excitations()))
    sinks = " ".join(f"ib{i}" if i < spare else "vdda" for i in range(13))

    lines.append("\n* SECTION RESISTORS AND THE REPLICA R1")
    for key, cell in bench.SECTIONS.items():
        for name in bench.RESISTORS:
            body, vectors = resistor_lines(f"{key}{name}", f"0 rppd {bench.geometry(cell, name)} b=0", vcm)
            lines += body
            groups["resistors"] += vectors
    body, vectors = resistor_lines("replica", "0 replica_r1", vcm)
    lines += body
    groups["resistors"] += vectors

    lines.append("\n* ONE TRIM ARRAY AT EVERY CODE")
    for code in range(CODES):
        bits = " ".join("vddd" if (code >> i) & 1 else "0" for i in range(trimsearch.BITS))
        lines += [f"vtrim{code} trim{code} 0 dc {vcm:.4f} ac 1", f"xtrim{code} trim{code} {bits} 0 trim_array"]
        groups["arrays"].append(f"i(vtrim{code})")

    saves = [v for vectors in groups.values() for v in vectors]
    control = ("op\n" + SWEEP + "\n"
               + "".join(f"wrdata {files[name]} {' '.join(vectors)}\n" for name, vectors in groups.items())
               + f"ac {NOISE_GRID}\n"
               + "".join(f"wrdata {grid_file(files[name])} {' '.join(vectors)}\n" for name, vectors in groups.items()))
    deck = (f"Model parameters from the blocks\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {bench.ROOT / 'cells' / 'replica.spice'}\n"
            f"vdda vdda 0 {{vdd}}\n"
            f"vddd vddd 0 {{vddd}}\n"
            f"vcm cm 0 {vcm:.4f}\n"
            f"iref vdda iref {bench.IREF_A:g}\n"
            f"\n* BIAS AS IN THE TOP CELL, IDLE\n"
            f"xbias iref 0 {sinks} vdda vdda tap_vcm tap_vrst tap_vref vdda 0 bias\n"
            f"\n* CONVEYOR TWO-PORTS\n"
            + "\n".join(lines) + "\n"
            + bench.control_section(saves, control))
    return deck, groups


# READING THE RECORDS
def read_group(path, vectors):
    data = bench.read_columns(path, 3 * len(vectors))
    freqs = data[:, 0]
    return freqs, {name: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i, name in enumerate(vectors)}


def conveyor_two_ports(values):
    """Each variant's two-port from its excitations (identical instances, nominal corner only)."""
    result = {}
    for variant, copies in VARIANTS.items():
        def pins(excite):
            tag = f"{variant}_{excite}"
            return (values[f"v(x_{tag})"], values[f"v(y_{tag})"], values[f"i(vax_{tag})"],
                    -values[f"i(vy_{tag})"], [-values[f"i(vz{k}_{tag})"] for k in range(copies)])

        vx, _, ix, _, iz = pins("x")
        zx = vx / ix
        gains = [z / ix for z in iz]
        vx, vy, ix, iy, iz = pins("y")
        beta = (vx - zx * ix) / vy
        gammas = [(z - a * ix) / vy for z, a in zip(iz, gains)]
        y_in = iy / vy
        y_out = []
        if copies:
            _, _, ix, _, iz = pins("z")
            y_out = [z - a * ix for z, a in zip(iz, gains)]
        result[variant] = model.Conveyor(beta=beta, zx=zx, copies=gains, gammas=gammas, y_out=y_out, y_in=y_in)
    return result


def resistor_pi(values, tag):
    through = values[f"i(vrb_{tag})"]
    into = -values[f"i(vra_{tag})"]
    return model.Resistor(y=through, shunt=into - through)


def section_body(corner, cell):
    """The section as simulated: from the netlist where signoff put it there, else its schematic."""
    try:
        return subckt_body(open(corner.netlist).read(), cell)
    except ValueError:
        return subckt_body((bench.ROOT / "cells" / f"{cell}.spice").read_text(), cell)


def drawn(body):
    return "trim_array" not in body


def wire_loads(corner):
    """Wire and extracted capacitance on every section node and on the top cell's nodes."""
    loads = {}
    for key, cell in bench.SECTIONS.items():
        body = section_body(corner, cell)
        loads[key] = node_capacitance(body, NODES)
        if drawn(body):
            # the array deck holds every capacitor between a capacitor node and its arrays' own nets
            loads[key].update(node_capacitance(body, TOPS, array_network(body)[1] - set(TOPS)))
    top = node_capacitance(subckt_body((bench.ROOT / "cells" / "invel.spice").read_text(), "invel"),
                           ["sab", "sbo", "vret_a", "vret_b"])
    for key in bench.SECTIONS:
        loads[key]["vret"] += top[f"vret_{key}"]
    loads["top"] = {"sab": top["sab"] + loads["a"]["out"], "sbo": top["sbo"] + loads["b"]["out"]}
    return loads


def build(freqs, conveyors, resistors, array_y, loads, drawn_arrays):
    """The model of the filter from its block parameters.

    drawn_arrays maps a drawn section to the admittance of its own C1 and C2 at every code.
    """
    sections = {}
    for key, cell in bench.SECTIONS.items():
        n1, n2 = array_counts(cell)
        c1, c2 = drawn_arrays.get(key, (n1 * array_y, n2 * array_y))
        sections[key] = model.Section(
            s=conveyors["ccii"], one=conveyors["ccii_single"], two=conveyors["ccii_follower"],
            zero=conveyors["ccii_follower"], tee=conveyors["ccii_follower"], ret=conveyors["ccii_follower"],
            **{name: resistors[key + name] for name in bench.RESISTORS},
            c1=c1, c2=c2, arrays_c1=n1, arrays_c2=n2, wire=loads[key])
    return model.Filter(freqs=freqs, a=sections["a"], b=sections["b"], out=conveyors["ccii_single"],
                        array_y=array_y, wire=loads["top"])


def check_noise_records(text):
    """Each spectrum must come from a plot of its own, since a .noise that fails leaves no plot and
    the record after it would then be written from an older one."""
    plots = dict(re.findall(r"^noise record (\S+) (\S+)\s*$", text, re.M))
    keys = [key for key, _, _ in noise_outputs()]
    if sorted(plots) != sorted(keys) or len(set(plots.values())) != len(keys):
        sys.exit(f"model: the noise deck's .noise runs left plots {plots}, one for each of {keys} expected")
    if not all(plot.startswith("noise") for plot in plots.values()):
        sys.exit(f"model: a noise record was written from another plot: {plots}")


def run_blocks(corner, name="model_blocks"):
    """Runs the block decks at this corner and leaves their records in the run folder."""
    files = {group: corner.dir / f"{name}_{group}.txt" for group in ("conveyors", "resistors", "arrays")}
    deck, groups = block_deck(corner, files)
    bench.run(corner, deck, name, minutes=6)
    check_noise_records(bench.run(corner, noise_deck(corner, files), f"{name}_noise", minutes=2))
    for key, cell in bench.SECTIONS.items():
        body = section_body(corner, cell)
        if drawn(body):
            record = corner.dir / f"{name}_drawn_{key}.txt"
            for path in (record, grid_file(record)):
                path.unlink(missing_ok=True)
            bench.run(corner, array_deck(corner, body, record, grid_file(record)), f"{name}_drawn_{key}", minutes=4)
    return files, groups


def read_parameters(corner, files, groups, suffix=""):
    """Block parameters from the records of one sweep: the main one, or the noise grid's with its suffix."""
    records = {}
    freqs = None
    for group, vectors in groups.items():
        f, values = read_group(grid_file(files[group], suffix), vectors)
        if freqs is not None and (f.size != freqs.size or not np.allclose(f, freqs)):
            sys.exit("model: the block records have different sweeps")
        freqs = f
        records.update(values)
    conveyors = conveyor_two_ports(records)
    resistors = {f"{key}{n}": resistor_pi(records, f"{key}{n}")
                 for key in bench.SECTIONS for n in bench.RESISTORS}
    resistors["replica"] = resistor_pi(records, "replica")
    array_y = np.array([-records[f"i(vtrim{code})"] for code in range(CODES)])
    drawn_arrays = {}
    for key, cell in bench.SECTIONS.items():
        if drawn(section_body(corner, cell)):
            stem = Path(files["arrays"]).name.replace("_arrays.txt", "")
            record = Path(files["arrays"]).parent / f"{stem}_drawn_{key}{suffix}.txt"
            data = bench.read_columns(record, 6)
            if data.shape[0] != CODES * freqs.size or not np.allclose(data[:freqs.size, 0], freqs):
                sys.exit(f"model: {record} does not hold {CODES} sweeps like the block records")
            tops = [-(data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2]).reshape(CODES, freqs.size) for i in range(2)]
            drawn_arrays[key] = tuple(tops)
    return freqs, conveyors, resistors, array_y, drawn_arrays


def read_blocks(corner, files, groups):
    """The model and its parameters from the block records of one corner."""
    freqs, conveyors, resistors, array_y, drawn_arrays = read_parameters(corner, files, groups)
    model_filter = build(freqs, conveyors, resistors, array_y, wire_loads(corner), drawn_arrays)
    return model_filter, conveyors, resistors


def read_spectrum(path, freqs):
    """A .noise spectrum record as a power spectral density on the .ac grid freqs.

    ngspice steps .noise by exact factors and .ac so that it ends on the stop frequency, so the two
    grids of the same sweep differ by up to 0.3%. The density is moved onto the .ac grid as a power law.
    """
    data = bench.read_columns(path, 2)
    if data.shape[0] != freqs.size or not np.allclose(data[:, 0], freqs, rtol=5e-3, atol=0):
        sys.exit(f"model: {path} is not on the noise grid of the block records")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] <= 0):
        sys.exit(f"model: {path} holds an undefined or empty density")
    return np.exp(np.interp(np.log(freqs), np.log(data[:, 0]), np.log(data[:, 1] ** 2)))


def corner_kelvin(corner):
    """The temperature that the corner's header gives ngspice."""
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", Path(corner.header).read_text(), re.M | re.I)
    if not match:
        sys.exit(f"model: no .temp in {corner.header}")
    return float(match.group(1)) + 273.15


def read_noise_model(corner, files, groups):
    """The model on the noise grid, with each conveyor's noise and vcm's from the noise deck.

    The Y-referred voltage is the open X's noise over the conveyor's own Y-to-X transfer. The z
    currents with X open also carry gamma e_y, which the model adds itself, so it is taken out.
    """
    freqs, conveyors, resistors, array_y, drawn_arrays = read_parameters(corner, files, groups, "_noise")
    noisy = {}
    for variant, conveyor in conveyors.items():
        def spectrum(key):
            return read_spectrum(grid_file(files["conveyors"], f"_{variant}_{key}"), freqs)

        y_noise = spectrum("y") / np.abs(conveyor.beta) ** 2
        z_noise = [np.maximum(spectrum(f"z{k}") - np.abs(gamma) ** 2 * y_noise, 0)
                   for k, gamma in enumerate(conveyor.gammas)]
        noisy[variant] = replace(conveyor, y_noise=y_noise, z_noise=z_noise)
    model_filter = build(freqs, noisy, resistors, array_y, wire_loads(corner), drawn_arrays)
    model_filter.vcm_noise = read_spectrum(grid_file(files["conveyors"], "_vcm"), freqs)
    return model_filter


def transistor_response(corner, code, name="model_filter", sweep=TRANSISTOR_SWEEP, noise=False):
    """The top cell's terminal response at a code, with whatever section B the netlist holds.

    With noise, the same deck also runs the noise bench's .noise after the .ac, so the two share the
    top cell's set-up, and the integrated input noise in A comes back as a third value.
    """
    record = corner.dir / f"{name}_ac.txt"
    # .ac and .noise each solve the operating point again (about 35 s), so a separate op would only add one
    control = f"{sweep}\nwrdata {record} v(iout) v(iin)\n"
    if noise:
        # as in the noise bench: the save list would hold back the noise vectors
        control += ("delete all\n"
                    f"noise v(iout) iac {NOISE_GRID}\n"
                    'echo "noise total $&inoise_total"\n'
                    "setplot previous\n"
                    f"wrdata {corner.dir / (name + '_noise.txt')} inoise_spectrum\n")
    deck = bench.top_deck(corner, "filter response for the model", "iac inret iin dc 0 ac 1\n", control,
                          ["v(iout)", "v(iin)"], code, quiet_bench=noise)
    text = bench.run_top(corner, deck, name)
    data = bench.read_columns(record, 6)
    if not noise:
        return data[:, 0], bench.pair_response(data)
    match = re.search(r"noise total\s+([-+0-9.eE]+)", text)
    if not match:
        sys.exit("model: no integrated input noise in the ngspice output")
    return data[:, 0], bench.pair_response(data), float(match.group(1))


# SEARCH RECORD AND REPLICA
def read_search(path):
    """The model bench's record of the trim search: code found, vdd and (code, ramp, tap) of each trial."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        code = record["code"]
        vdd = float(record["vdd"])
        trials = [(int(trial), float(ramp), float(tap)) for trial, ramp, tap in record["trials"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"model: {path} is missing or garbled ({error})")
    if not all(math.isfinite(value) for _, ramp, tap in trials for value in (ramp, tap)) or not math.isfinite(vdd):
        raise ValueError(f"model: {path} holds an undefined ramp, tap or vdd")
    codes = [trial for trial, _, _ in trials]
    bits = [1 << (trimsearch.BITS - 1 - index) for index in range(len(codes))]
    # each trial keeps or drops the bit before it and sets its own
    follows = all(trial in (before | bit, (before & ~(bit << 1)) | bit)
                  for before, trial, bit in zip(codes, codes[1:], bits[1:]))
    if len(codes) != trimsearch.BITS or codes[0] != bits[0] or not follows:
        raise ValueError(f"model: {path} does not hold the {trimsearch.BITS} trials of one search: {codes}")
    if not isinstance(code, int) or code not in (codes[-1], codes[-1] - 1):
        raise ValueError(f"model: {path} gives code {code!r}, which its last trial {codes[-1]} does not allow")
    return {"code": code, "vdd": vdd, "trials": trials}


def replica_wire():
    """Top-plate wiring of the replica's C1 besides its arrays."""
    body = subckt_body((bench.ROOT / "cells" / "replica.spice").read_text(), "replica_c1")
    return node_capacitance(body, ["top"])["top"]


def replica_capacitance(model_filter, c_wire):
    """The replica's C1 at every code, from the schematic array at the lowest model frequency."""
    array_c = (model_filter.array_y[:, 0] / (2j * math.pi * model_filter.freqs[0])).real
    return REPLICA_ARRAYS * array_c + c_wire


def replica_codes(model_filter, replica_ohms, c_wire, trials, target):
    """The balance code, the code at which R1 C1 sits on target, and R1 C1 at the balance against target.

    replica_ohms is R1 and target the R1 C1 that the replica is sized for, in s.
    """
    capacitance = replica_capacitance(model_filter, c_wire)
    balance = model.balance_code(trials)
    on_target = model.code_for(capacitance, target / replica_ohms)
    error = replica_ohms * model.interpolated(capacitance, balance) / target - 1
    return balance, on_target, error


# PREDISTORTION
def predistortion_factors():
    """The factor that each section resistor carries over its prototype value, by section key and name.

    The factors are sizing/size_biquad.factor's; each resistor's drawn length in its cell must
    be the one size_biquad gives for its predistorted value, or the factors are not the ones drawn.
    """
    sys.path.insert(0, str(bench.ROOT / "sizing"))
    import size_biquad
    keys = {"a": "A", "b": "B"}
    factors = {}
    for key, cell in bench.SECTIONS.items():
        values = size_biquad.section(keys[key])[2]
        factors[key] = {}
        for name in bench.RESISTORS:
            label = name.upper()
            match = re.search(r"l=([0-9.]+)u", bench.geometry(cell, name))
            if not match:
                raise ValueError(f"model: no length in cells/{cell}.spice x{name}")
            if abs(float(match.group(1)) - size_biquad.rppd_length(values[label])) > 0.006:
                raise ValueError(f"model: cells/{cell}.spice x{name} is {match.group(1)} um long, not the "
                                 f"{size_biquad.rppd_length(values[label]):.3f} um of size_biquad's predistorted value")
            factors[key][name] = size_biquad.factor(keys[key], label)
    return factors
