import math
import re
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "biquad_hq.gds"

# LAYERS
LAYER = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
         "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
         "topmetal1": (126, 0)}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = ["via1", "via2", "via3", "via4"]
PIN = 2
TEXT = 25

# GRID AND WIRES
COLUMN = 0.5         # stub columns; NMOS stubs on even, PMOS stubs on odd columns
TRACK = 1.0          # channel track pitch; at 0.5 the X and z outputs coupled by 16 fF
WIRE = 0.2
PAD = 0.39           # via landing pad of an isolated via, above the minimum area
STUB = 0.29          # via pad on a wire, 0.05 beyond the via on every side


def fail(message):
    # KLayout's batch mode swallows sys.exit, so raise to get a non-zero exit
    raise RuntimeError(message)


def um(value):
    return int(round(value * 1000))


def snap(value):
    """Onto the 5 nm manufacturing grid."""
    return round(value / 0.005) * 0.005


class Draw:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def wire_h(self, name, x1, x2, y, width=WIRE):
        self.box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def wire_v(self, name, x, y1, y2, width=WIRE):
        self.box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def via(self, lower, x, y, pad=PAD):
        """Via from metal `lower` to the metal above, with landing pads on both."""
        index = METALS.index(lower)
        self.box(VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lower, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        self.box(METALS[index + 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def crossing(self, lower, x, y):
        """Via from a vertical wire on `lower` to a horizontal wire above it, each pad along its wire."""
        index = METALS.index(lower)
        self.box(VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lower, x - 0.1, y - 0.145, x + 0.1, y + 0.145)
        self.box(METALS[index + 1], x - 0.145, y - 0.1, x + 0.145, y + 0.1)

    def stack(self, lower, upper, x, y, pad=PAD):
        for index in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[index], x, y, pad)

    def topvia(self, x, y):
        self.box("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        self.box("metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)

    def label(self, name, text, x, y):
        number, _ = LAYER[name]
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(pya.Text(text, pya.Trans(um(x), um(y))))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(
            pya.Box(um(x - 0.1), um(y - 0.1), um(x + 0.1), um(y + 0.1)))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(pya.Text(text, pya.Trans(um(x), um(y))))

    def place(self, child, x, y, mirror=False):
        trans = pya.Trans(pya.Trans.M0 if mirror else pya.Trans.R0, um(x), um(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def ptap(self, x1, x2, y1, y2):
        """Substrate tie strip with Metal1 on top."""
        self.box("activ", x1, y1, x2, y2)
        self.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        self.contacts(x1, x2, y1, y2)

    def ntap(self, x1, x2, y1, y2):
        self.box("activ", x1, y1, x2, y2)
        self.contacts(x1, x2, y1, y2)

    def contacts(self, x1, x2, y1, y2):
        self.box("metal1", x1, y1, x2, y2)
        inner = 0.12
        columns = int((x2 - x1 - 2 * inner - 0.16) / 0.36) + 1
        rows = int((y2 - y1 - 2 * inner - 0.16) / 0.36) + 1
        left = snap((x1 + x2) / 2 - ((columns - 1) * 0.36 + 0.16) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * 0.36 + 0.16) / 2)
        for i in range(columns):
            for j in range(rows):
                self.box("cont", left + 0.36 * i, bottom + 0.36 * j, left + 0.36 * i + 0.16, bottom + 0.36 * j + 0.16)


# NETLIST
class Device:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params

    def size(self, key):
        text = self.params[key].lower()
        scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}.get(text[-1], None)
        return float(text[:-1]) * scale if scale else float(text) * 1e6


def read_subckt(path, name, flat=False):
    """Ports and devices of a subcircuit. With flat, instances of other subcircuits of the file are opened."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    bodies = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            plain = [w for w in words if "=" not in w]
            count = int(params.pop("m", "1"))
            if count == 1:
                bodies[current][1].append(Device(plain[0], plain[1:-1], plain[-1], params))
            elif plain[-1] == "rppd":
                # each of m resistors in parallel is a unit of its own
                bodies[current][1].extend([Device(f"{plain[0]}.{k}", plain[1:-1], plain[-1], params)
                                            for k in range(count)])
            else:
                fail(f"layout: {plain[0]} in {current} has m={count}, which only rppd may have")
    if name not in bodies:
        fail(f"layout: no subcircuit {name} in {path}")

    def expand(cell, prefix, mapping):
        devices = bodies[cell][1]
        found = []
        for device in devices:
            nodes = [mapping.get(n, prefix + n) for n in device.nodes]
            if flat and device.model in bodies:
                inner = dict(zip(bodies[device.model][0], nodes))
                found += expand(device.model, prefix + device.name + "/", inner)
            else:
                found.append(Device(prefix + device.name, nodes, device.model, device.params))
        return found

    ports = bodies[name][0]
    return ports, expand(name, "", {p: p for p in ports})


# PCELLS
class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
            if cell is None:
                fail(f"layout: the kit has no PCell {name}")
            self.cache[key] = cell
        return self.cache[key]

    def mos(self, kind, width, length, fingers):
        return self.pcell(kind, w=f"{width:.4g}u", l=f"{length:.4g}u", ng=str(fingers))

    def stripes(self, cell):
        """x ranges of the source and drain Metal1 stripes of a MOS PCell."""
        layer = self.layout.layer(*LAYER["metal1"])
        return sorted({(s.box.left / 1000, s.box.right / 1000) for s in cell.each_shape(layer)})

    def active_height(self, cell):
        """Narrow devices get dog-bone ends, so the contact rows set the height."""
        layer = self.layout.layer(*LAYER["activ"])
        return max(s.box.top for s in cell.each_shape(layer)) / 1000

    def fingers(self, cell):
        layer = self.layout.layer(*LAYER["gatpoly"])
        return sorted({(s.box.left / 1000, s.box.right / 1000) for s in cell.each_shape(layer)})


# MOS STRIPS
class Strip:
    """One row of MOS fingers on one gate, whose drains may belong to several devices.

    Drawn with the channel side up: active from -h to 0, gate bar above it, source bar below it.
    The source is one net, or a list of nets with one for each device when every device has a
    resistor of its own under its source.
    """

    def __init__(self, kind, members, gate, source, units):
        self.kind = kind
        self.members = members      # drain nets, one per device
        self.gate = gate
        self.source = source
        self.units = units          # (member index, width per finger, length, fingers) left to right
        self.own_sources = isinstance(source, list)
        self.well = None            # source net of a PMOS in a well of its own
        self.centres = {}           # gate centres of each member's fingers, once drawn


def drain_via(draw, x, y):
    """Via1 on a drain stripe, with a Metal1 pad wide enough for the minimum area on short fingers."""
    draw.box("metal1", x - 0.165, y - 0.145, x + 0.165, y + 0.145)
    draw.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    draw.box("metal2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def parity_column(x, odd):
    step = 2 * COLUMN
    base = COLUMN if odd else 0.0
    n = int((x - base) // step)
    while base + n * step < x - 1e-9:
        n += 1
    return base + n * step


BAR_PITCH = 0.45
WELL_GAP = 1.8       # NWell to NWell of another net


def strip_depth(kit, strip):
    """Active height, the depth that the drain bars need and the drain bars' pitch. Short fingers
    with several drains get their drain stripes drawn on below the active, and the source bars
    of devices with sources of their own come under the drain bars."""
    _, width, length, fingers = strip.units[0]
    height = kit.active_height(kit.mos(strip.kind, width * fingers, length, fingers))
    count = len(strip.members)
    pitch = BAR_PITCH if count == 1 else max(BAR_PITCH, (height - 0.7) / (count - 1))
    depth = max(height, 0.35 + (count - 1) * pitch + 0.25)
    if strip.own_sources:
        depth += count * BAR_PITCH + 0.2
    return height, depth, pitch


def source_bar(depth, member):
    return snap(-depth + 0.45 + member * BAR_PITCH)


def draw_strip(draw, kit, strip, x0, odd, rail, rail_y):
    """Draws a strip from x0, active top at y = 0. Returns the next free x and the stub feet (net, x, y)."""
    height, depth, pitch = strip_depth(kit, strip)
    terminals = []
    gate_column = parity_column(x0 + 0.2, odd)
    x = gate_column + 0.55
    stripes = []              # (x1, x2, device or None for a dummy, drain)
    poly = []
    dummies = []
    for member, width, length, fingers in strip.units:
        cell = kit.mos(strip.kind, width * fingers, length, fingers)
        draw.place(cell, x, -height)
        for index, (s1, s2) in enumerate(kit.stripes(cell)):
            stripes.append((x + s1, x + s2, member, bool(index % 2) and member is not None))
        for p1, p2 in kit.fingers(cell):
            (dummies if member is None else poly).append((x + p1, x + p2))
            if member is not None:
                strip.centres.setdefault(member, []).append(x + (p1 + p2) / 2)
        x += cell.bbox().right / 1000 + (0.5 if strip.kind == "pmos" else 0.3)
    if not stripes:
        fail(f"layout: no stripes found in {strip.kind} {strip.units}")
    active_right = max(s[1] for s in stripes) + 0.07
    strip.span = (min(s[0] for s in stripes) - 0.07, active_right)

    # gate bar above the fingers
    left_poly, right_poly = min(p[0] for p in poly), max(p[1] for p in poly)
    draw.box("gatpoly", left_poly - 0.1, 0.10, right_poly + 0.1, 0.48)
    for p1, p2 in poly:
        centre = (p1 + p2) / 2
        draw.box("cont", centre - 0.08, 0.25, centre + 0.08, 0.41)
    draw.box("metal1", gate_column - 0.15, 0.20, right_poly + 0.15, 0.46)
    draw.via("metal1", gate_column, 0.33, pad=0.3)
    terminals.append((strip.gate, gate_column, 0.33))

    # source bar below the fingers
    sources = [s for s in stripes if not s[3]]
    drains = [s for s in stripes if s[3]]
    bar_bottom = -depth - 0.56
    tied = [s for s in sources if s[2] is None] if strip.own_sources else sources
    for s1, s2, _, _ in tied:
        draw.box("metal1", s1, bar_bottom, s2, -height + 0.1)
    if not strip.own_sources:
        draw.box("metal1", min(s[0] for s in sources), bar_bottom, max(s[1] for s in sources), -depth - 0.30)
    for p1, p2 in dummies:
        # dummy gates reach down under the source bar and take its net through a contact
        centre = (p1 + p2) / 2
        half = max(p2 - p1, 0.30) / 2
        draw.box("gatpoly", centre - half, bar_bottom - 0.02, centre + half, -height - 0.1)
        draw.box("cont", centre - 0.08, bar_bottom + 0.05, centre + 0.08, bar_bottom + 0.21)
    drain_depth = depth - len(strip.members) * BAR_PITCH - 0.2 if strip.own_sources else depth
    if drain_depth > height:
        for s1, s2, _, _ in drains:
            draw.box("metal1", s1, -drain_depth, s2, -height + 0.1)
    if strip.own_sources:
        for p1, p2 in dummies:
            left = max(s[0] for s in tied if s[1] <= p1)
            right = min(s[1] for s in tied if s[0] >= p2)
            draw.box("metal1", left, bar_bottom, right, -depth - 0.30)

    # drain bars, lowest bar to the furthest column so that no stub crosses a bar
    count = len(strip.members)
    column = parity_column(active_right + 0.45, odd)
    bars = [(net, snap(-height / 2 if count == 1 else -0.35 - member * pitch), True)
            for member, net in enumerate(strip.members)]
    if strip.own_sources:
        bars += [(net, source_bar(depth, count - 1 - member), False)
                 for member, net in enumerate(strip.source)]
    for index, (net, y, drain) in enumerate(bars):
        member = index % count
        ends = [s for s in stripes if s[2] == member and s[3] == drain]
        for s1, s2, _, _ in ends:
            if not drain:
                draw.box("metal1", s1, y, s2, -height + 0.1)
            drain_via(draw, (s1 + s2) / 2, y)
        draw.wire_h("metal2", ends[0][0] + 0.08 - 0.045, column + index * 2 * COLUMN, y)
        terminals.append((net, column + index * 2 * COLUMN, y))
    column += len(bars) * 2 * COLUMN

    # source to the rail, or up a riser beside the strip
    if strip.own_sources:
        for s1, s2, _, _ in tied:
            draw.box("metal1", s1, rail_y, s2, bar_bottom)
    elif strip.source == rail:
        draw.box("metal1", min(s[0] for s in sources), rail_y, max(s[1] for s in sources), -depth - 0.30)
    else:
        draw.box("metal1", max(s[1] for s in sources) - 0.1, bar_bottom, column + 0.1, -depth - 0.30)
        draw.box("metal1", column - 0.1, bar_bottom, column + 0.1, 0.75)
        if strip.well:
            tap_top = bar_bottom - 0.3
            draw.ntap(strip.span[0], strip.span[1], tap_top - 0.6, tap_top)
            draw.box("metal1", strip.span[0], tap_top - 0.3, strip.span[1], bar_bottom + 0.1)
        draw.via("metal1", column, 0.75, pad=0.3)
        terminals.append((strip.source, column, 0.75))
        column += 2 * COLUMN
    return column, terminals


def matched_units(devices, strip):
    """The rppd units under the sources of a strip's devices, in the order of their fingers, and a
    shorted dummy unit at each end."""
    resistors = [d for d in devices if d.model == "rppd"]
    chains = []
    for source in strip.source:
        found, todo = [], [source]
        while todo:
            net = todo.pop()
            for device in resistors:
                if device not in found and net in device.nodes[:2]:
                    found.append(device)
                    todo += [n for n in device.nodes[:2] if n != net and n not in RAILS.values()]
        chains.append(found)
    units = {(d.size("w"), d.size("l")) for chain in chains for d in chain}
    if not all(chains) or len(units) != 1 or len({len(chain) for chain in chains}) != 1:
        fail(f"layout: the source resistors of {', '.join(strip.members)} are not equal units")
    rail = next(n for d in chains[0] for n in d.nodes[:2] if n in RAILS.values())
    dummy = Device("dummy", [rail, rail, "vss"], "rppd", chains[0][0].params)
    remaining = [list(chain) for chain in chains]
    members = interleave(chains, len(chains[0]))
    order = [remaining[member].pop(0) for member in members]
    strip.unit_order = "D " + " ".join("ABC"[member] for member in members) + " D"
    return [dummy] + order + [dummy]


def finger_units(members, count):
    """(member, fingers) left to right for `members` devices of `count` fingers each, on one gate.

    Fingers go in pairs around a shared drain where the count allows, for half the drain junction.
    Where pairs can't share one centroid (seven pairs each of two devices), the order is taken
    finger by finger, A B B A A B ..., and neighbouring fingers of one device are paired.
    """
    def spread(units):
        position, centres = 0, {}
        for member, fingers in units:
            centres.setdefault(member, []).extend(position + k for k in range(fingers))
            position += fingers
        means = [sum(xs) / len(xs) for xs in centres.values()]
        return max(means) - min(means)

    if count % 2:
        return [(member, 1) for member in interleave(range(members), count)]
    pairs = [(member, 2) for member in interleave(range(members), count // 2)]
    if spread(pairs) < 1e-9:
        return pairs
    runs = []
    for member in interleave(range(members), count):
        if runs and runs[-1][0] == member and runs[-1][1] < 2:
            runs[-1] = (member, 2)
        else:
            runs.append((member, 1))
    return runs if spread(runs) < spread(pairs) else pairs


def interleave(members, rounds):
    """Finger order of devices drawn together, mirrored each round: A B C C B A A B C ...

    An odd number of rounds of an odd number of devices ends in one rotation a device instead
    (A B C B C A C A B), which puts every centroid at the same place.
    """
    step = list(range(len(members)))
    count = len(step)
    rotated = count if count % 2 == 1 and rounds % 2 == 1 and count > 1 and rounds >= count else 0
    order = []
    for round_index in range(rounds - rotated):
        order += step if round_index % 2 == 0 else step[::-1]
    for shift in range(rotated):
        order += step[shift:] + step[:shift]
    return order


# CONVEYOR
# Devices drawn together share gate and source, and each z copy sits finger by finger with its
# X device. The mirror pairs of the reference and of each booster stand side by side, one
# finger each in the same orientation.
REGULATORS = ("xref", "xbst1", "xbst2")
GROUPS = [("xbx/MP", "xbz1/MP", "xbz2/MP"), ("xbx/MN", "xbz1/MN", "xbz2/MN")] \
    + [(f"{r}/MDP", f"{r}/MMP") for r in REGULATORS] + [(f"{r}/MDN", f"{r}/MMN") for r in REGULATORS]
RAILS = {"nmos": "vss", "pmos": "vdda"}


def regulator(instance, kind):
    """Strips of a reference or booster, left of the cascode it serves: sensing device, mirror
    pair, current source."""
    names = ("MBN", "MDP", "MLN") if kind == "nmos" else ("MBP", "MDN", "MLP")
    return [f"{instance}/{name}" for name in names]


# Strips of each row left to right, by the name of their first device. The branches and the input
# pair stand at the right end, beside the compensation, so that the X net stays short. The
# reference stands with the X branch's cascode and each booster with its copy's. The single variant's
# Miller follower and its sink stand right of the X branch, next to the two MIMs they drive.
ROWS = {
    "nmos": ["xbias/MB3", "xbias/MB6", "MB8", "xbias/MB5", "xbias/MSC", "xbias/MSF", "xbias/MFW",
             "xinput/MM1", "xinput/MM2", "xinput/MK1", "xinput/MK2", "xbias/MRFN", "xinput/MFN",
             "xinput/MT", "xinput/M1", "xinput/M2", "xbias/MRNC", "xbias/MRN",
             *regulator("xref", "nmos"), "xbx/MNC", *regulator("xbst1", "nmos"), "xbz1/MNC",
             *regulator("xbst2", "nmos"), "xbz2/MNC", "xbx/MN", "MF", "MFS"],
    "pmos": ["xbias/MB1", "xbias/MB2", "xbias/MB4", "xbias/MB7", "MB9", "xbias/MSN", "xinput/MS1",
             "xinput/MS2", "xinput/MC1", "xinput/MC2", "xbias/MRFP", "xinput/MFP", "xbias/MRQC",
             "xbias/MRPC", "xbias/MRQ", "xbias/MRP",
             *regulator("xref", "pmos"), "xbx/MPC", *regulator("xbst1", "pmos"), "xbz1/MPC",
             *regulator("xbst2", "pmos"), "xbz2/MPC", "xbx/MP"],
}
Z_NETS = ("z1", "z2")    # bottom of the channel
X_NETS = ("xs", "x")     # top of the channel, nearest to where the ports leave


def strips_of(kit, devices, kind):
    rail = RAILS[kind]
    mos = [d for d in devices if d.model == f"sg13_lv_{kind}"]
    names = {re.sub(r"(^|/)[xX]([^/]*)$", r"\1\2", d.name): d for d in mos}
    place = {d.name: ROWS[kind].index(n) for n, d in names.items() if n in ROWS[kind]}
    grouped = {n for group in GROUPS for n in group}
    missing = [n for n, d in names.items() if d.name not in place and n not in grouped]
    if missing:
        fail(f"layout: no place in the {kind} row for {', '.join(missing)}")
    used = set()
    strips = []
    for group in GROUPS:
        present = [names[n] for n in group if n in names]
        if len(present) < 2:
            continue
        widths = {round(d.size("w") / int(d.params.get("ng", "1")), 4) for d in present}
        fingers = {int(d.params.get("ng", "1")) for d in present}
        lengths = {d.size("l") for d in present}
        gates = {d.nodes[1] for d in present}
        sources = [d.nodes[2] for d in present]
        if set(sources) == {rail}:
            source = rail
        elif len(set(sources)) == len(present) and rail not in sources:
            source = sources
        else:
            source = None
        bodies = {d.nodes[3] for d in present}
        if len(widths) > 1 or len(fingers) > 1 or len(lengths) > 1 or len(gates) > 1 or source is None \
                or bodies != {rail}:
            fail(f"layout: {', '.join(d.name for d in present)} can't be drawn together")
        width, count, length = widths.pop(), fingers.pop(), lengths.pop()
        # a dummy finger at each end, its drain on the rail, so that every device sees the same
        # neighbours
        units = [(None, width, length, 1)] + [(member, width, length, fingers)
                                              for member, fingers in finger_units(len(present), count)] \
            + [(None, width, length, 1)]
        strip = Strip(kind, [d.nodes[0] for d in present], gates.pop(), source, units)
        strip.rank = place[present[0].name]
        strip.names = [d.name for d in present]
        strips.append(strip)
        used.update(d.name for d in present)
    for d in mos:
        if d.name in used:
            continue
        drain, gate, source = d.nodes[0], d.nodes[1], d.nodes[2]
        if drain == rail and source != rail:
            drain, source = source, drain
        count = int(d.params.get("ng", "1"))
        strip = Strip(kind, [drain], gate, source, [(0, d.size("w") / count, d.size("l"), count)])
        strip.rank = place[d.name]
        if d.nodes[3] != rail:
            if kind != "pmos" or d.nodes[3] != source:
                fail(f"layout: {d.name} has its body on {d.nodes[3]}")
            strip.well = source
        strips.append(strip)
    return sorted(strips, key=lambda s: s.rank)


def draw_row(layout, kit, name, strips, odd):
    cell = layout.create_cell(name)
    draw = Draw(layout, cell)
    kind = strips[0].kind
    rail = RAILS[kind]
    deepest = max(strip_depth(kit, s)[1] for s in strips)
    rail_y = -deepest - 1.2
    # a well of its own ends WELL_GAP above the row's well along the rail
    for strip in strips:
        if strip.well:
            rail_y = min(rail_y, -strip_depth(kit, strip)[1] - 1.76 - WELL_GAP - 0.1)
    x = 0.0
    terminals = []
    wells = []                # [left, right, own well's net or None]
    for strip in strips:
        if wells and (strip.well or wells[-1][2]):
            x = max(x, wells[-1][1] + WELL_GAP)
        x, feet = draw_strip(draw, kit, strip, x, odd, rail, rail_y)
        terminals += feet
        left, right = strip.span[0] - 0.4, strip.span[1] + 0.4
        if wells and not strip.well and not wells[-1][2]:
            wells[-1][1] = right
        else:
            wells.append([left, right, strip.well])
    draw.box("metal1", -0.5, rail_y - 1.0, x + 0.5, rail_y)
    if kind == "nmos":
        draw.ptap(-0.4, x + 0.4, rail_y - 0.85, rail_y - 0.25)
    else:
        draw.ntap(-0.4, x + 0.4, rail_y - 0.85, rail_y - 0.25)
        draw.box("nwell", -0.8, rail_y - 1.25, x + 0.8, rail_y + 0.1)
        for left, right, own in wells:
            bottom = -strip_depth(kit, next(s for s in strips if s.well == own))[1] - 1.76 if own else rail_y
            draw.box("nwell", left, bottom, right, 0.7)
    return cell, terminals, x, rail_y - 1.0


class Drawn:
    """A drawn cell with its port positions (net -> list of (layer, x, y))."""

    def __init__(self, cell, width, height):
        self.cell = cell
        self.width = width
        self.height = height
        self.ports = {}


def draw_conveyor(layout, kit, variant, path):
    ports, devices = read_subckt(path, variant, flat=True)
    unknown = {d.model for d in devices} - {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}
    if unknown:
        fail(f"layout: {variant} holds {', '.join(sorted(unknown))}, which the conveyor cell does not draw")
    nstrips, pstrips = strips_of(kit, devices, "nmos"), strips_of(kit, devices, "pmos")
    copied = [s for s in nstrips + pstrips if len(s.members) > 1 and s.names[0].startswith("xbx/")]
    if any(p in Z_NETS for p in ports) and not copied:
        fail(f"layout: no z copy of {variant} is drawn with its X device, see GROUPS")
    nrow, nfeet, nwidth, nbottom = draw_row(layout, kit, f"{variant}_nmos", nstrips, False)
    prow, pfeet, pwidth, pbottom = draw_row(layout, kit, f"{variant}_pmos", pstrips, True)

    # finger order and each copy's centroid from its X device's
    for strip in nstrips + pstrips:
        if len(strip.members) > 1:
            order = " ".join("D" if m is None else "ABC"[m] * fingers for m, _, _, fingers in strip.units)
            centre = {m: sum(xs) / len(xs) for m, xs in strip.centres.items()}
            offsets = ", ".join(f"{'ABC'[m]} {round(centre[m] - centre[0], 3) + 0.0:+.3f} um" for m in sorted(centre) if m)
            print(f"layout: {variant} {', '.join(strip.names)} as A to {'ABC'[len(strip.names) - 1]}: {order}"
                  f" (centroid from A: {offsets})")
    cell = layout.create_cell(variant)
    draw = Draw(layout, cell)
    banked = [s for s in nstrips + pstrips if s.own_sources]
    banks = [matched_units(devices, s) for s in banked]

    # a replica's unit, equal to a bank's units and on its rail, goes to the bank's centre
    for strip, bank in zip(banked, banks):
        unit = (bank[1].size("w"), bank[1].size("l"))
        rail = bank[0].nodes[0]
        taken = [d for other in banks for d in other]
        for d in devices:
            if d.model == "rppd" and d not in taken and (d.size("w"), d.size("l")) == unit \
                    and rail in d.nodes[:2]:
                middle = len(bank) // 2
                bank.insert(middle, d)
                order = strip.unit_order.split()
                strip.unit_order = " ".join(order[:middle] + ["R"] + order[middle:])
                break
        print(f"layout: {variant} source resistors of {', '.join(strip.names)}: {strip.unit_order}")
    matched = [d for bank in banks for d in bank]
    passives = matched + [d for d in devices if d.model in ("rppd", "rhigh", "cap_cmim") and d not in matched]

    # channel nets
    nets = []
    for net, _, _ in nfeet + pfeet:
        if net not in nets:
            nets.append(net)
    for d in passives:
        nets += [n for n in d.nodes[:2] if n not in nets]
    signal_ports = [p for p in ports if p not in RAILS.values()]
    nets += [p for p in signal_ports if p not in nets]
    # z outputs at the bottom of the channel and X at its top, with the other nets between
    nets = [n for n in nets if n in Z_NETS] + [n for n in nets if n not in Z_NETS + X_NETS] \
        + [n for n in X_NETS if n in nets]
    # the plates of a MIM on neighbouring tracks, so that both reach under it. A net that an earlier
    # MIM has placed stays, and the other plate's net moves beside it, since the boosters' MIMs share
    # their rail plates.
    placed = set()
    for d in passives:
        if d.model == "cap_cmim":
            top, bottom = d.nodes[0], d.nodes[1]
            if bottom not in placed:
                nets.remove(bottom)
                nets.insert(nets.index(top) + 1, bottom)
            elif top not in placed:
                nets.remove(top)
                nets.insert(nets.index(bottom) + 1, top)
            placed.update((top, bottom))

    y_nmos = -nbottom
    channel = y_nmos + 1.5
    track = {net: channel + i * TRACK for i, net in enumerate(nets)}
    y_pmos = channel + len(nets) * TRACK + 1.0
    height = y_pmos - pbottom
    draw.place(nrow, 0, y_nmos)
    draw.place(prow, 0, y_pmos, mirror=True)

    reach = {net: [] for net in nets}
    for feet, y0, sign in ((nfeet, y_nmos, 1), (pfeet, y_pmos, -1)):
        for net, x, y in feet:
            foot = y0 + sign * y
            draw.wire_v("metal2", x, foot, track[net])
            draw.via("metal2", x, track[net], pad=STUB)
            reach[net].append(x)

    # passives beside the rows
    rows_end = max(nwidth, pwidth)
    x = rows_end + 2.0
    for d in passives:
        if d.model == "rppd":
            x = draw_rppd(draw, kit, d, x, channel - 4.0, track, reach)
    for d in passives:
        if d.model == "cap_cmim":
            x = draw_mim(draw, kit, d, x, track, reach)

    # rail tracks down or up to their rails at the right end, clear of the rows and passives
    for net, rail_y in (("vss", 0.5), ("vdda", height - 0.5)):
        if net in track:
            draw.wire_v("metal2", x, track[net], rail_y)
            draw.via("metal2", x, track[net], pad=STUB)
            draw.via("metal1", x, rail_y, pad=0.3)
            reach[net].append(x)
            x += 1.0
    for d in passives:
        if d.model == "rhigh":
            x = draw_rhigh(draw, kit, d, x, height, track, reach)
    width = x + 1.0

    # ports leave upwards on Metal4, over the rows only, where no other Metal4 is drawn
    drawn = Drawn(cell, width, height)
    taken = []
    for port in signal_ports:
        middle = sorted(reach[port])[len(reach[port]) // 2] if reach[port] else 1.0
        exit_x = min((0.25 + k for k in range(int(rows_end))
                      if all(abs(0.25 + k - other) > 1.5 for other in taken)),
                     key=lambda x: abs(x - middle))
        taken.append(exit_x)
        draw.via("metal3", exit_x, track[port], pad=STUB)
        draw.wire_v("metal4", exit_x, track[port], height)
        reach[port].append(exit_x)
        drawn.ports.setdefault(port, []).append(("metal4", exit_x, height))
    for net, xs in reach.items():
        if xs:
            draw.wire_h("metal3", min(xs) - 0.1, max(max(xs) + 0.1, min(xs) + 1.0), track[net])

    # rails across the whole cell
    draw.box("metal1", -0.5, 0, width, 1.0)
    draw.box("metal1", -0.5, height - 1.0, width, height)
    drawn.ports["vss"] = [("metal1", 0.5, 0.5)]
    drawn.ports["vdda"] = [("metal1", 0.5, height - 0.5)]
    return drawn


def draw_rppd(draw, kit, device, x, top, track, reach):
    """A resistor standing below the channel, its ends going up to their tracks on Metal2."""
    length, width = device.size("l"), device.size("w")
    cell = kit.pcell("rppd", w=f"{width:.4g}u", l=f"{length:.4g}u", b="0")
    y0 = max(top - length - 0.6, 1.8)
    left = parity_column(x + 0.2, False)
    body = left + 0.8
    draw.place(cell, body, y0)
    low, high = device.nodes[0], device.nodes[1]
    draw.box("metal1", left - 0.15, y0 - 0.43, body + width - 0.02, y0 - 0.13)
    draw.via("metal1", left, y0 - 0.28, pad=0.3)
    draw.wire_v("metal2", left, y0 - 0.28, track[low])
    draw.via("metal2", left, track[low], pad=STUB)
    reach[low].append(left)
    centre = parity_column(body + width / 2 - 0.25, False)
    draw.box("metal1", body + 0.02, y0 + length + 0.13, max(centre + 0.15, body + width - 0.02), y0 + length + 0.43)
    draw.via("metal1", centre, y0 + length + 0.28, pad=0.3)
    draw.wire_v("metal2", centre, y0 + length + 0.28, track[high])
    draw.via("metal2", centre, track[high], pad=STUB)
    reach[high].append(centre)
    return body + width + 1.5


SEGMENT_PITCH = 1.5


def draw_rhigh(draw, kit, device, x, height, track, reach):
    """A long resistor from a net to vdda at the right end of the cell, as an odd number of equal
    segments in series over the cell's height, joined end to end on Metal1. The first node leaves
    at the bottom left up to its track and the last segment's top goes straight to the rail."""
    length, width = device.size("l"), device.size("w")
    if device.nodes[1] != "vdda":
        fail(f"layout: {device.name} has no end on vdda, which its drawing needs")
    y0 = 1.8
    room = height - 1.0 - 0.9 - y0
    count = math.ceil(length / room - 1e-9)
    count += 1 - count % 2
    segment = snap(length / count)
    if abs(segment * count - length) > 1e-3 * length:
        fail(f"layout: {device.name} does not split into {count} equal segments")
    print(f"layout: {device.name} as {count} segments of {segment:g} um in series")
    cell = kit.pcell(device.model, w=f"{width:.4g}u", l=f"{segment:.6g}u", b="0")
    left = parity_column(x + 0.2, False)
    body = left + 0.8
    for k in range(count):
        draw.place(cell, body + k * SEGMENT_PITCH, y0)
        if k:
            y = y0 + segment + 0.13 if k % 2 else y0 - 0.43
            draw.box("metal1", body + (k - 1) * SEGMENT_PITCH + 0.02, y, body + k * SEGMENT_PITCH + width - 0.02, y + 0.3)
    low = device.nodes[0]
    draw.box("metal1", left - 0.15, y0 - 0.43, body + width - 0.02, y0 - 0.13)
    draw.via("metal1", left, y0 - 0.28, pad=0.3)
    draw.wire_v("metal2", left, y0 - 0.28, track[low])
    draw.via("metal2", left, track[low], pad=STUB)
    reach[low].append(left)
    last = body + (count - 1) * SEGMENT_PITCH
    draw.box("metal1", last + 0.02, y0 + segment + 0.13, last + width - 0.02, height - 0.5)
    return last + width + 1.5


def draw_mim(draw, kit, device, x, track, reach):
    """A MIM capacitor right of the rows: top plate (first node) and bottom plate down to their tracks."""
    side = device.size("w")
    cell = kit.pcell("cmim", w=f"{side:.4g}u", l=f"{side:.4g}u")
    top, bottom = device.nodes[0], device.nodes[1]
    island = x + 0.5
    plate = island + 2.6
    y_top, y_bottom = track[top], track[bottom]
    base = min(y_top, y_bottom) - 2.0
    if max(y_top, y_bottom) > base + side:
        fail(f"layout: the tracks of {top} and {bottom} are too far apart for {device.name}")
    draw.place(cell, plate + 0.6, base + 0.6)
    # top plate through TopVia1 onto a Metal5 island
    draw.box("metal5", island - 0.3, y_top - 0.31, island + 1.3, y_top + 0.31)
    draw.topvia(island + 0.9, y_top)
    draw.box("topmetal1", island + 0.05, y_top - 0.82, plate + 0.6 + side / 2, y_top + 0.82)
    draw.stack("metal3", "metal5", island, y_top)
    reach[top].append(island)
    # bottom plate from its margin
    draw.stack("metal3", "metal5", plate + 0.3, y_bottom)
    reach[bottom].append(plate + 0.3)
    return plate + side + 1.2 + 1.0


# TRIM ARRAY
# Units of the five bits about the centre of the 4 x 8 core, D a dummy. Units of one bit that
# touch share their bottom plate, because every track under the core couples an open bit to a
# closed one and adds to the capacitance that the replica does not have.
UNIT_MAP = ["4 4 3 3 3 3 4 4",
            "4 4 2 D 1 2 4 4",
            "4 4 2 1 0 2 4 4",
            "4 4 3 3 3 3 4 4"]
UNIT_PITCH = 4.2     # TopMetal1 bands over the unit rows need 1.64 um between them


def draw_trim_array(layout, kit, path):
    _, devices = read_subckt(path, "trim_array")
    fixed = next(d for d in devices if d.model == "cap_cmim" and d.nodes[1] == "vss")
    units = [d for d in devices if d.model == "cap_cmim" and d.nodes[1] != "vss"]
    switches = sorted((d for d in devices if d.model == "sg13_lv_nmos"), key=lambda d: d.nodes[0])
    unit_side = units[0].size("w")
    fixed_side = fixed.size("w")
    counts = {}
    for d in units:
        counts[d.nodes[1]] = counts.get(d.nodes[1], 0) + 1
    bits = sorted(counts)
    for index, bit in enumerate(bits):
        expected = sum(r.split().count(str(index)) for r in UNIT_MAP)
        if counts[bit] != expected:
            fail(f"layout: trim_array has {counts[bit]} units on {bit}, the unit map {expected}")

    cell = layout.create_cell("trim_array")
    draw = Draw(layout, cell)
    unit = kit.pcell("cmim", w=f"{unit_side:.4g}u", l=f"{unit_side:.4g}u")
    big = kit.pcell("cmim", w=f"{fixed_side:.4g}u", l=f"{fixed_side:.4g}u")
    margin = 0.6

    # FLOOR PLAN, BOTTOM UP
    code_y = [0.6 + 0.5 * k for k in range(5)]            # c0..c4 on Metal3
    switch_top = 4.2                                       # active tops of the switches
    rail_y = (switch_top + 0.9, switch_top + 1.9)          # vss on Metal1 over a substrate tie
    bit_y = [rail_y[1] + 0.8 + 1.0 * k for k in range(5)]   # b0..b4 on Metal4
    ring_y = bit_y[-1] + 1.2
    fixed_x = 0.5
    # the fixed part's own TopMetal1 keeps 1.64 um from the band of the ring's first column
    fixed_plate = big.dbbox_per_layer(layout.layer(*LAYER["topmetal1"])).right
    ring_x = snap(max(fixed_x + fixed_side + 2 * margin + 1.0, fixed_x + margin + fixed_plate + 1.7 + 0.35))
    columns, rows = 10, 6
    bus_x = [ring_x + 9 * UNIT_PITCH + 0.5 + 0.8 * k for k in range(5)]
    width = ring_x + columns * UNIT_PITCH + 0.5

    # fixed part, bottom plate to vss
    draw.place(big, fixed_x + margin, ring_y + margin)
    for k in range(4):
        x = fixed_x + 1.0 + 1.5 * k
        draw.stack("metal1", "metal5", x, ring_y + 0.3)
        draw.wire_v("metal2", x, ring_y + 0.3, rail_y[0] + 0.5, width=0.3)
        draw.via("metal1", x, rail_y[0] + 0.5, pad=0.3)

    # unit ring
    unit_rows = [None] + [r.split() for r in UNIT_MAP[::-1]] + [None]
    span = unit_side + 2 * margin
    kinds = {}
    for r in range(rows):
        for c in range(columns):
            x0 = ring_x + c * UNIT_PITCH
            y0 = ring_y + r * UNIT_PITCH
            draw.place(unit, x0 + margin, y0 + margin)
            core = unit_rows[r] is not None and 0 < c < columns - 1
            kinds[r, c] = unit_rows[r][c - 1] if core else "D"
            if kinds[r, c] == "D":
                short_dummy(draw, x0, y0, unit_side, margin)

    # bottom plates of touching units joined, one track from each piece to its bus
    slots = {}
    tops = {bit: bit_y[bit] for bit in range(5)}
    for cells in pieces(kinds):
        bit = int(kinds[cells[0]])
        rows_used = [r for r, _ in cells]
        cols_used = [c for _, c in cells]
        if len(cells) != (max(rows_used) - min(rows_used) + 1) * (max(cols_used) - min(cols_used) + 1):
            fail(f"layout: units of bit {bit} at {cells} do not form a rectangle")
        x_left = ring_x + min(cols_used) * UNIT_PITCH
        x_right = ring_x + max(cols_used) * UNIT_PITCH + span
        y_low = ring_y + min(rows_used) * UNIT_PITCH
        draw.box("metal5", x_left, y_low, x_right, ring_y + max(rows_used) * UNIT_PITCH + span)
        row = min(rows_used)
        slot = slots.get(row, 0)
        slots[row] = slot + 1
        y = y_low + margin + 0.3 + 0.75 * slot
        x = x_right - span / 2
        draw.crossing("metal4", x, y)
        draw.wire_h("metal4", x, bus_x[bit] + 0.1, y)
        draw.crossing("metal3", bus_x[bit], y)
        tops[bit] = max(tops[bit], y)
    for bit in range(5):
        draw.wire_v("metal3", bus_x[bit], bit_y[bit], tops[bit] + 0.045)
        draw.via("metal3", bus_x[bit], bit_y[bit], pad=STUB)

    # top plate: a band over each row of MIMs and the two dummy columns. A plate over the whole
    # ring also faced the Metal5 margin of every unit and of the fixed part, capacitance that the
    # schematic does not have. The top band runs to the cell's sides, so that neighbours join.
    ring_right = ring_x + columns * UNIT_PITCH
    band = (margin - 0.035, margin + unit_side + 0.035)
    for r in range(rows):
        y0 = ring_y + r * UNIT_PITCH
        left, right = (0, width) if r == rows - 1 else (ring_x - 0.35, ring_right)
        draw.box("topmetal1", left, y0 + band[0], right, y0 + band[1])
    for c in (0, columns - 1):
        x0 = ring_x + c * UNIT_PITCH
        draw.box("topmetal1", x0 - 0.35, ring_y + band[0], x0 + span, ring_y + (rows - 1) * UNIT_PITCH + band[1])
    fixed_centre = ring_y + margin + fixed_side / 2
    draw.box("topmetal1", fixed_x + margin + fixed_side / 2, fixed_centre - 1.0, ring_x + 1.0, fixed_centre + 1.0)
    strap_y = ring_y + (rows - 1) * UNIT_PITCH + margin + unit_side / 2
    plate_top = ring_y + (rows - 1) * UNIT_PITCH + band[1]

    # switches, gates down to the code lines, drains up to the bit lines
    x = ring_x + 2.0
    for device in switches:
        bit = bits.index(device.nodes[0])
        fingers = int(device.params.get("ng", "1"))
        strip = Strip("nmos", [device.nodes[0]], device.nodes[1], "vss",
                      [(0, device.size("w") / fingers, device.size("l"), fingers)])
        x = draw_switch(draw, kit, strip, x, switch_top, rail_y[0], code_y[bit], bit_y[bit], bus_x[bit])
    draw.box("metal1", 0, rail_y[0], width, rail_y[1])
    draw.ptap(0, width, rail_y[0] + 0.2, rail_y[1] - 0.2)
    for k in range(5):
        draw.wire_h("metal3", 0, width, code_y[k])

    drawn = Drawn(cell, width, plate_top)
    drawn.strap_y = strap_y
    drawn.rail = rail_y
    drawn.code = code_y
    return drawn


def pieces(kinds):
    """Groups of touching core units of one bit, as lists of (row, column)."""
    seen = set()
    groups = []
    for start, kind in sorted(kinds.items()):
        if kind == "D" or start in seen:
            continue
        group, todo = [], [start]
        seen.add(start)
        while todo:
            r, c = todo.pop()
            group.append((r, c))
            for neighbour in ((r + 1, c), (r - 1, c), (r, c + 1), (r, c - 1)):
                if kinds.get(neighbour) == kind and neighbour not in seen:
                    seen.add(neighbour)
                    todo.append(neighbour)
        groups.append(sorted(group))
    return groups


def short_dummy(draw, x0, y0, side, margin):
    """A dummy unit with its bottom plate tied to the shared top plate through TopVia1 in its margin."""
    draw.topvia(x0 + 0.31, y0 + margin + side / 2)


def draw_switch(draw, kit, strip, x, active_top, rail_bottom, code_y, bit_y, bus_x):
    """A trim switch with its gate bar below the active, drain bar across it and source up to the rail."""
    height = strip.units[0][1]
    width_total = height * strip.units[0][3]
    cell = kit.mos("nmos", width_total, strip.units[0][2], strip.units[0][3])
    gate_x = x
    left = x + 0.5
    draw.place(cell, left, active_top - height)
    stripes = [(left + a, left + b) for a, b in kit.stripes(cell)]
    poly = [(left + a, left + b) for a, b in kit.fingers(cell)]
    bottom = active_top - height
    draw.box("gatpoly", poly[0][0] - 0.1, bottom - 0.48, poly[-1][1] + 0.1, bottom - 0.10)
    for p1, p2 in poly:
        c = (p1 + p2) / 2
        draw.box("cont", c - 0.08, bottom - 0.41, c + 0.08, bottom - 0.25)
    draw.box("metal1", gate_x - 0.15, bottom - 0.46, poly[-1][1] + 0.15, bottom - 0.20)
    draw.via("metal1", gate_x, bottom - 0.33, pad=0.3)
    draw.wire_v("metal2", gate_x, bottom - 0.33, code_y)
    draw.via("metal2", gate_x, code_y, pad=STUB)
    sources = stripes[0::2]
    drains = stripes[1::2]
    for s1, s2 in sources:
        draw.box("metal1", s1, active_top, s2, rail_bottom + 0.1)
    y = active_top - height / 2
    for s1, s2 in drains:
        drain_via(draw, (s1 + s2) / 2, y)
    drain_x = stripes[-1][1] + 0.45
    draw.wire_h("metal2", drains[0][0] + 0.08 - 0.045, drain_x, y)
    draw.wire_v("metal2", drain_x, y, bit_y)
    draw.stack("metal2", "metal4", drain_x, bit_y)
    draw.wire_h("metal4", drain_x, bus_x, bit_y)
    return drain_x + 1.0


# RESISTOR BANK
RESISTOR_PITCH = 3.0


def draw_resistors(layout, kit, resistors, top, name):
    """Resistors standing upright in one row, a shorted dummy at each end.

    Their tops line up just under the channel at height `top`, and the end on the conveyor's side
    (the first node) is the top one, so that the X net gets the short stub. Returns the cell and the
    stub tops (net, x).
    """
    cell = layout.create_cell(name)
    draw = Draw(layout, cell)
    order = [None] + resistors + [None]
    feet = []
    x = 2.0
    width = resistors[0].size("w")
    for index, device in enumerate(order):
        length = (device or resistors[0 if index == 0 else -1]).size("l")
        pcell = kit.pcell("rppd", w=f"{width:.4g}u", l=f"{length:.4g}u", b="0")
        base = snap(top - 1.0 - length)
        draw.place(pcell, x, base)
        low_pad = (x + 0.02, base - 0.43, x + width - 0.02, base - 0.13)
        high_pad = (x + 0.02, base + length + 0.13, x + width - 0.02, base + length + 0.43)
        if device is None:
            # both ends on the rail
            draw.box("metal1", x + 0.02, 0.5, x + width - 0.02, base - 0.13)
            draw.box("metal1", x + width + 0.3, 0.5, x + width + 0.6, base + length + 0.43)
            draw.box("metal1", high_pad[0], high_pad[1], x + width + 0.6, high_pad[3])
        else:
            high, low = device.nodes[0], device.nodes[1]
            left = x - 0.8
            draw.box("metal1", left - 0.15, low_pad[1], low_pad[2], low_pad[3])
            draw.via("metal1", left, base - 0.28, pad=0.3)
            draw.wire_v("metal2", left, base - 0.28, top)
            feet.append((low, left))
            centre = x + width / 2
            draw.box("metal1", *high_pad)
            draw.via("metal1", centre, base + length + 0.28, pad=0.3)
            draw.wire_v("metal2", centre, base + length + 0.28, top)
            feet.append((high, centre))
        x += RESISTOR_PITCH
    width_total = x
    draw.box("metal1", -0.5, 0, width_total, 1.0)
    draw.ptap(0, width_total - 0.5, 0.2, 0.8)
    return Drawn(cell, width_total, top), feet


# TOP CELL
ROW_ORDER = ["xs", "xt", "x1", "x2", "x0"]
RESISTOR_BESIDE = {"xr1": "x1", "xr2": "x2", "xr16": "x0", "xr12": "xt", "xrt": "xt"}
TOP_TRACK = 2.0
GROUP_GAP = 4.0
def instances(path):
    """Conveyors, resistors and capacitor arrays of the biquad, with their nets."""
    ports, devices = read_subckt(path, "biquad_hq")
    conveyors = [d for d in devices if d.model.startswith("ccii")]
    resistors = [d for d in devices if d.model == "rppd"]
    arrays = [d for d in devices if d.model == "trim_array"]
    return ports, conveyors, resistors, arrays


def build(output=OUTPUT):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    ports, conveyors, resistors, arrays = instances(ROOT / "cells" / "biquad_hq.spice")
    top = layout.create_cell("biquad_hq")
    draw = Draw(layout, top)

    # CONVEYOR ROW
    # Each resistor stands just right of the conveyor whose X drives it, so that no X net runs
    # along the channel. R_T stands with CCII T, which takes t on its Y.
    by_name = {d.name: d for d in conveyors}
    order = [by_name[name] for name in ROW_ORDER if name in by_name]
    order += [d for d in conveyors if d not in order]
    variants = {}
    for device in order:
        if device.model not in variants:
            variants[device.model] = draw_conveyor(layout, kit, device.model, ROOT / "cells" / "ccii.spice")
    row_height = max(v.height for v in variants.values())
    channel = row_height + 2.0
    nets = []
    for device in order:
        sub_ports, _ = read_subckt(ROOT / "cells" / "ccii.spice", device.model)
        for port, net in zip(sub_ports, device.nodes):
            if port != "vss" and net not in nets:
                nets.append(net)
    nets += [n for r in resistors for n in r.nodes[:2] if n not in nets]
    nets += [n for a in arrays for n in a.nodes[:1] if n not in nets]
    track = {net: channel + 1.0 + i * TOP_TRACK for i, net in enumerate(nets)}
    reach = {net: [] for net in nets}
    channel_top = channel + len(nets) * TOP_TRACK + 1.0

    x = 0.0
    exits = []
    for device in order:
        drawn = variants[device.model]
        draw.place(drawn.cell, x, 0)
        sub_ports, _ = read_subckt(ROOT / "cells" / "ccii.spice", device.model)
        for port, net in zip(sub_ports, device.nodes):
            if port == "vss":
                continue
            for layer, px, py in drawn.ports[port]:
                if layer == "metal4":
                    draw.wire_v("metal4", x + px, py, track[net])
                    draw.via("metal3", x + px, track[net], pad=STUB)
                    reach[net].append(x + px)
                    exits.append(x + px)

        # vdda of the conveyor up to its track
        foot_x = x - 0.5
        draw.stack("metal1", "metal2", foot_x, drawn.height - 0.5, pad=0.3)
        draw.box("metal1", foot_x - 0.15, drawn.height - 1.0, x, drawn.height)
        draw.wire_v("metal2", foot_x, drawn.height - 0.5, track["vdda"])
        draw.via("metal2", foot_x, track["vdda"], pad=STUB)
        reach["vdda"].append(foot_x)
        x += drawn.width + 1.0

        beside = [r for r in resistors if RESISTOR_BESIDE.get(r.name) == device.name]
        if beside:
            bank, feet = draw_resistors(layout, kit, beside, channel, f"resistors_{device.name}")
            draw.place(bank.cell, x, 0)
            for net, foot in feet:
                draw.wire_v("metal2", x + foot, channel, track[net])
                draw.via("metal2", x + foot, track[net], pad=STUB)
                reach[net].append(x + foot)
            x += bank.width + 1.0
    missing = [r.name for r in resistors if RESISTOR_BESIDE.get(r.name) not in by_name]
    if missing:
        fail(f"layout: no place for {', '.join(missing)}")
    draw.box("metal1", -6.0, 0, x, 1.0)

    # CAPACITOR ARRAYS
    # One row above the channel, C1 then C2, with a gap between the two top plates. C1's plate comes
    # down at the left edge and C2's in the gap, each on its own Metal4 line.
    array = draw_trim_array(layout, kit, ROOT / "cells" / "trim_array.spice")
    groups = {}
    for device in arrays:
        groups.setdefault(device.nodes[0], []).append(device)
    y = channel_top + 1.0
    middle = y + array.strap_y
    x = 0.0
    for index, (net, members) in enumerate(groups.items()):
        if index:
            for k in range(5):
                draw.wire_h("metal3", x - GROUP_GAP, x, y + array.code[k])
            draw.box("metal1", x - GROUP_GAP, y + array.rail[0], x, y + array.rail[1])
            line = x - 0.9
            draw.box("topmetal1", x - 1.8, middle - 1.0, x, middle + 1.0)
        else:
            line = x - 3.0
            draw.box("topmetal1", x - 4.0, middle - 1.0, x, middle + 1.0)
        if any(abs(line - e) < 0.7 for e in exits):
            fail(f"layout: the plate line of {net} meets a conveyor's port on Metal4")
        draw.topvia(line, middle)
        draw.stack("metal4", "metal5", line, middle)
        draw.wire_v("metal4", line, middle, track[net])
        draw.via("metal3", line, track[net], pad=STUB)
        reach[net].append(line)
        for i in range(len(members)):
            draw.place(array.cell, x, y)
            x += array.width
        x += GROUP_GAP
    labels = {f"c{k}": ("metal3", 0.5, y + array.code[k]) for k in range(5)}

    # array vss down to the conveyors' rail
    draw.box("metal1", -2.0, y + array.rail[0], 0, y + array.rail[1])
    draw.via("metal1", -1.5, y + sum(array.rail) / 2, pad=0.3)
    draw.wire_v("metal2", -1.5, 0.5, y + sum(array.rail) / 2, width=0.6)
    draw.via("metal1", -1.5, 0.5, pad=0.3)
    labels["vss"] = ("metal1", -5.5, 0.5)

    # CHANNEL TRACKS AND PORT LABELS
    for net, xs in reach.items():
        if not xs:
            fail(f"layout: net {net} has no stub on the channel")
        draw.wire_h("metal3", min(xs) - 0.1, max(max(xs) + 0.1, min(xs) + 1.0), track[net])
    for port in ports:
        if port in track:
            draw.label("metal3", port, min(reach[port]), track[port])
        elif port in labels:
            draw.label(labels[port][0], port, *labels[port][1:])
        else:
            fail(f"layout: port {port} is drawn nowhere")

    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"layout: {output} {box.width():.1f} x {box.height():.1f} um")
    return output


def picture(gds, path):
    """A small PNG of the core in the kit's layer colours, for the notes."""
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(pya.Technology.technology_by_name("sg13g2").base_path()) / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(path), 1400, int(1400 * box.height() / box.width()) + 60)


gds = build()
# with -rd png=FILE the PNG of the notes is drawn too
if isinstance(globals().get("png"), str):
    picture(gds, png)  # noqa: F821
