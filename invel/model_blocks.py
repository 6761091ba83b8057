import re
import sys
from pathlib import Path

import numpy as np

from . import bench, model, trimsearch

SWEEP = "ac dec 80 1meg 60meg"
TRANSISTOR_SWEEP = "ac dec 80 1meg 40meg"
SECTIONS = {"a": "biquad_lq", "b": "biquad_hq"}
RESISTORS = ["r1", "r2", "r16", "rt", "r12"]
NODES = ["s", "out", "v1", "v2", "t", "x1", "x2", "x0", "xt", "vret"]
# copies of each conveyor variant, and the excitations that its two-port needs
VARIANTS = {"ccii": 2, "ccii_single": 1, "ccii_follower": 0}
RETURN_OHM = 2e3         # DC return of the X under test to vcm; the two-port does not depend on it
CODES = 1 << trimsearch.BITS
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


def geometry(cell, name):
    text = (bench.ROOT / "cells" / f"{cell}.spice").read_text()
    match = re.search(rf"^x{name}\s+\S+\s+\S+\s+\S+\s+rppd\s+(w=\S+\s+l=\S+)", text, re.M | re.I)
    if not match:
        raise ValueError(f"model: no rppd x{name} in cells/{cell}.spice")
    return match.group(1)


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


def array_deck(corner, body, record):
    elements, _ = array_network(body)
    runs = []
    for code in range(CODES):
        runs += [f"alter vbit{i} dc = {corner.vdd if (code >> i) & 1 else 0:g}" for i in range(trimsearch.BITS)]
        runs += [SWEEP, f"wrdata {record} i(vtop_v1) i(vtop_v2)"]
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
    for key, cell in SECTIONS.items():
        for name in RESISTORS:
            body, vectors = resistor_lines(f"{key}{name}", f"0 rppd {geometry(cell, name)} b=0", vcm)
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
               + "".join(f"wrdata {files[name]} {' '.join(vectors)}\n" for name, vectors in groups.items()))
    deck = (f"Model parameters from the blocks\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {bench.ROOT / 'cells' / 'replica.spice'}\n"
            f"vdda vdda 0 {{vdd}}\n"
            f"vddd vddd 0 {{vddd}}\n"
            f"vcm cm 0 {vcm:.4f}\n"
            f"iref vdda iref {bench.IREF_A:g}\n"
            f"rref vdda iref 1meg\n"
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
    for key, cell in SECTIONS.items():
        body = section_body(corner, cell)
        loads[key] = node_capacitance(body, NODES)
        if drawn(body):
            # the array deck holds every capacitor between a capacitor node and its arrays' own nets
            loads[key].update(node_capacitance(body, TOPS, array_network(body)[1] - set(TOPS)))
    top = node_capacitance(subckt_body((bench.ROOT / "cells" / "invel.spice").read_text(), "invel"),
                           ["sab", "sbo", "vret_a", "vret_b"])
    for key in SECTIONS:
        loads[key]["vret"] += top[f"vret_{key}"]
    loads["top"] = {"sab": top["sab"] + loads["a"]["out"], "sbo": top["sbo"] + loads["b"]["out"]}
    return loads


def build(freqs, conveyors, resistors, array_y, loads, drawn_arrays):
    """The model of the filter from its block parameters.

    drawn_arrays maps a drawn section to the admittance of its own C1 and C2 at every code.
    """
    sections = {}
    for key, cell in SECTIONS.items():
        n1, n2 = array_counts(cell)
        c1, c2 = drawn_arrays.get(key, (n1 * array_y, n2 * array_y))
        sections[key] = model.Section(
            s=conveyors["ccii"], one=conveyors["ccii_single"], two=conveyors["ccii_follower"],
            zero=conveyors["ccii_follower"], tee=conveyors["ccii_follower"], ret=conveyors["ccii_follower"],
            **{name: resistors[key + name] for name in RESISTORS},
            c1=c1, c2=c2, arrays_c1=n1, arrays_c2=n2, wire=loads[key])
    return model.Filter(freqs=freqs, a=sections["a"], b=sections["b"], out=conveyors["ccii_single"],
                        array_y=array_y, wire=loads["top"])


def run_blocks(corner, name="model_blocks"):
    """Runs the block decks at this corner and leaves their records in the run folder."""
    files = {group: corner.dir / f"{name}_{group}.txt" for group in ("conveyors", "resistors", "arrays")}
    deck, groups = block_deck(corner, files)
    bench.run(corner, deck, name, minutes=6)
    for key, cell in SECTIONS.items():
        body = section_body(corner, cell)
        if drawn(body):
            record = corner.dir / f"{name}_drawn_{key}.txt"
            record.unlink(missing_ok=True)
            bench.run(corner, array_deck(corner, body, record), f"{name}_drawn_{key}", minutes=4)
    return files, groups


def read_blocks(corner, files, groups):
    """The model and its parameters from the block records of one corner."""
    records = {}
    freqs = None
    for group, vectors in groups.items():
        f, values = read_group(files[group], vectors)
        if freqs is not None and (f.size != freqs.size or not np.allclose(f, freqs)):
            sys.exit("model: the block records have different sweeps")
        freqs = f
        records.update(values)
    conveyors = conveyor_two_ports(records)
    resistors = {f"{key}{n}": resistor_pi(records, f"{key}{n}") for key in SECTIONS for n in RESISTORS}
    resistors["replica"] = resistor_pi(records, "replica")
    array_y = np.array([-records[f"i(vtrim{code})"] for code in range(CODES)])
    drawn_arrays = {}
    for key, cell in SECTIONS.items():
        if drawn(section_body(corner, cell)):
            record = Path(files["arrays"]).parent / Path(files["arrays"]).name.replace("_arrays.txt", f"_drawn_{key}.txt")
            data = bench.read_columns(record, 6)
            if data.shape[0] != CODES * freqs.size or not np.allclose(data[:freqs.size, 0], freqs):
                sys.exit(f"model: {record} does not hold {CODES} sweeps like the block records")
            tops = [-(data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2]).reshape(CODES, freqs.size) for i in range(2)]
            drawn_arrays[key] = tuple(tops)
    model_filter = build(freqs, conveyors, resistors, array_y, wire_loads(corner), drawn_arrays)
    return model_filter, conveyors, resistors


def transistor_response(corner, code, name="model_filter", sweep=TRANSISTOR_SWEEP):
    """The top cell's terminal response at a code, with whatever section B the netlist holds."""
    record = corner.dir / f"{name}_ac.txt"
    control = f"op\n{sweep}\nwrdata {record} v(iout) v(iin)\n"
    deck = bench.top_deck(corner, "filter response for the model", "iac inret iin dc 0 ac 1\n", control,
                          ["v(iout)", "v(iin)"], code)
    bench.run(corner, deck, name)
    data = bench.read_columns(record, 6)
    return data[:, 0], bench.pair_response(data)
