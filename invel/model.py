import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import bench, calibration, measure


BOLTZMANN = 1.380649e-23
NOISE_BAND = (10e3, 20e6)


# CONVEYOR
# A CCII+ as a linear two-port at its operating point, currents counted into each pin:
#   V_x  = beta (V_y + e_y) + zx I_x
#   I_zk = copies[k] I_x + gammas[k] (V_y + e_y) + y_out[k] V_zk + i_zk
#   I_y  = y_in V_y
# Every term is a complex array over the model's frequencies, measured by .ac on the cell. The noise
# e_y (Y-referred) and i_zk are given as power spectral densities, taken as uncorrelated.
@dataclass
class Conveyor:
    beta: np.ndarray
    zx: np.ndarray
    copies: list = field(default_factory=list)
    gammas: list = field(default_factory=list)
    y_out: list = field(default_factory=list)
    y_in: np.ndarray = 0.0
    y_noise: np.ndarray = 0.0        # e_y, V^2/Hz
    z_noise: list = field(default_factory=list)     # i_zk, A^2/Hz

    def shunted(self, y_x):
        """The conveyor seen from outside its X node when y_x also loads that node.

        I_x is then the current into the node, so the copies follow the node current, not the pin's.
        """
        factor = 1 / (1 + y_x * self.zx)
        beta = self.beta * factor
        return replace(self, beta=beta, zx=self.zx * factor,
                       copies=[a * factor for a in self.copies],
                       gammas=[g - a * y_x * beta for a, g in zip(self.copies, self.gammas)])

    def scaled(self, gains):
        """The same conveyor with each copy's gain multiplied by a factor (mismatch)."""
        return replace(self, copies=[a * k for a, k in zip(self.copies, gains)])


def ideal_conveyor(size, copies=0):
    one = np.ones(size, dtype=complex)
    return Conveyor(beta=one, zx=0 * one, copies=[one] * copies, gammas=[0 * one] * copies,
                    y_out=[0 * one] * copies, y_in=0 * one)


# RESISTOR
# A resistor as a symmetric pi: series admittance y and the same shunt admittance at each end
# (the rppd body's capacitance to the substrate).
@dataclass
class Resistor:
    y: np.ndarray
    shunt: np.ndarray

    @property
    def ohms(self):
        return 1 / self.y

    def scaled(self, factor):
        return Resistor(self.y / factor, self.shunt)


def ideal_resistor(ohms, size):
    return Resistor(np.full(size, 1 / ohms, dtype=complex), np.zeros(size, dtype=complex))


# SECTION
@dataclass
class Section:
    """One direct-form-II biquad: conveyors, resistors, trim-array counts and wire capacitance."""
    s: Conveyor          # summing node; z1 into C1 (v1), z2 into t
    one: Conveyor        # Y on v1, X through R1 into s, z1 into C2 (v2)
    two: Conveyor        # Y on v2, X through R2 into s
    zero: Conveyor       # Y on v2, X through R16 into the next summing node
    tee: Conveyor        # Y on t, X through R12 into the next summing node
    ret: Conveyor        # vret buffer, the return of R_T
    r1: Resistor
    r2: Resistor
    r16: Resistor
    rt: Resistor
    r12: Resistor
    c1: np.ndarray       # admittance of C1's trim arrays, [code, frequency]
    c2: np.ndarray
    arrays_c1: int
    arrays_c2: int
    wire: dict           # node -> capacitance in F: s v1 v2 t x1 x2 x0 xt vret out
    c_scale: tuple = (1.0, 1.0)     # C1 and C2 against their arrays' value (mismatch)


def section_response(section, omega, code, y_source, inject=None):
    """Section at a trim code with admittance y_source on s, driven by the injections in inject.

    inject maps a node (s v1 v2 t x1 x2 x0 xt vret) to a current into it, or a conveyor's Y (y_s y_1
    y_2 y_0 y_t y_ret) to a voltage in series with it. By default it is a unit Norton current into s.
    Returns the short-circuit output current into the next summing node, the output admittance, the
    summing node voltage and the node voltages, as a dict.
    """
    inject = {"s": 1.0} if inject is None else inject
    jw = 1j * omega
    p = section
    wire = p.wire

    # node admittances
    y_s = y_source + jw * wire["s"] + p.r1.shunt + p.r2.shunt
    y_v1 = p.c1[code] * p.c_scale[0] + jw * wire["v1"] + p.s.y_out[0] + p.one.y_in
    y_v2 = (p.c2[code] * p.c_scale[1] + jw * wire["v2"] + p.one.y_out[0]
            + p.two.y_in + p.zero.y_in)
    y_t = jw * wire["t"] + p.s.y_out[1] + p.tee.y_in + p.rt.shunt

    # conveyors with the load on their X nodes
    s = p.s.shunted(y_s)
    one = p.one.shunted(jw * wire["x1"] + p.r1.shunt)
    two = p.two.shunted(jw * wire["x2"] + p.r2.shunt)
    zero = p.zero.shunted(jw * wire["x0"] + p.r16.shunt)
    tee = p.tee.shunted(jw * wire["xt"] + p.r12.shunt)
    ret = p.ret.shunted(jw * wire["vret"] + p.rt.shunt)
    g_rt = 1 / (p.rt.ohms + ret.zx)

    def nodes(i_s, j):
        """Node voltages and resistor currents for a current i_s into s from outside."""
        v_s = s.beta * j("y_s") + s.zx * i_s
        v1 = (j("v1") - s.copies[0] * i_s - s.gammas[0] * j("y_s")) / y_v1
        i_r1 = (one.beta * (v1 + j("y_1")) + one.zx * j("x1") - v_s) / (p.r1.ohms + one.zx)
        v2 = (j("v2") - one.copies[0] * (j("x1") - i_r1) - one.gammas[0] * (v1 + j("y_1"))) / y_v2
        i_r2 = (two.beta * (v2 + j("y_2")) + two.zx * j("x2") - v_s) / (p.r2.ohms + two.zx)
        v_ret = ret.beta * j("y_ret") + ret.zx * j("vret")
        v_t = (j("t") - s.copies[1] * i_s - s.gammas[1] * j("y_s") + g_rt * v_ret) / (y_t + g_rt)
        return {"v_s": v_s, "v1": v1, "i_r1": i_r1, "v2": v2, "i_r2": i_r2, "t": v_t}

    # the summing node closes the loop: I_ext = I_source + I_R1 + I_R2
    # With ideal parts, loop = s^2 / (s^2 + s a_S1/(R1 C1) + a_S1 a_11/(R1 R2 C1 C2)) and
    # out = -(a_S2 RT/R12 s^2 + a_S1 a_11/(R1 C1 C2 R16)) / D(s).
    unit = nodes(1.0, lambda name: 0.0)
    forced = nodes(0.0, lambda name: inject.get(name, 0.0))
    loop = 1 / (1 - unit["i_r1"] - unit["i_r2"])
    i_s = (inject.get("s", 0.0) + forced["i_r1"] + forced["i_r2"]) * loop
    state = {name: forced[name] + unit[name] * i_s for name in unit}

    g16 = 1 / (p.r16.ohms + zero.zx)
    g12 = 1 / (p.r12.ohms + tee.zx)
    out = (g16 * (zero.beta * (state["v2"] + inject.get("y_0", 0.0)) + zero.zx * inject.get("x0", 0.0))
           + g12 * (tee.beta * (state["t"] + inject.get("y_t", 0.0)) + tee.zx * inject.get("xt", 0.0)))
    y_out = g16 + g12 + p.r16.shunt + p.r12.shunt
    return {"out": out, "y_out": y_out, "v_s": state["v_s"], "v1": state["v1"], "v2": state["v2"],
            "t": state["t"]}


@dataclass
class Filter:
    """Section A, section B and the output conveyor, with the top cell's wire capacitance."""
    freqs: np.ndarray
    a: Section
    b: Section
    out: Conveyor        # output stage, X on sbo, z1 is iout
    array_y: np.ndarray  # one schematic trim array's admittance, [code, frequency]
    wire: dict           # top-cell nodes: sab, sbo
    vcm_noise: np.ndarray = 0.0     # the bias tap vcm, V^2/Hz, common to every Y on vcm


def cascade(model, code, inject, source_ohm=bench.SOURCE_OHM, load_ohm=bench.LOAD_OHM):
    """Current into iout for the injections in inject, and section A's summing node voltage.

    inject maps "a" and "b" to a section's own injections (see section_response), "sab" and "sbo" to
    a current into that top-cell node, "y_out" to a voltage in series with the output conveyor's Y
    and "iout" to a current at its z1 pin.
    """
    omega = 2 * math.pi * model.freqs
    jw = 1j * omega
    a = section_response(model.a, omega, code, 1 / source_ohm, inject.get("a", {}))
    into_b = dict(inject.get("b", {}))
    into_b["s"] = into_b.get("s", 0.0) + a["out"] + inject.get("sab", 0.0)
    b = section_response(model.b, omega, code, a["y_out"] + jw * model.wire["sab"], into_b)
    out = model.out.shunted(b["y_out"] + jw * model.wire["sbo"])
    i_z = (out.copies[0] * (b["out"] + inject.get("sbo", 0.0)) + out.gammas[0] * inject.get("y_out", 0.0)
           + inject.get("iout", 0.0))
    return {"iout": i_z / (1 + out.y_out[0] * load_ohm), "v_s": a["v_s"]}


def response(model, code, source_ohm=bench.SOURCE_OHM, load_ohm=bench.LOAD_OHM):
    """Current into iout over the current into iin, as the filter bench measures it."""
    result = cascade(model, code, {"a": {"s": 1.0}}, source_ohm, load_ohm)
    i_in = 1 - result["v_s"] / source_ohm
    return result["iout"] / i_in


def edge(model, code):
    """-0.5 dB edge relative to the gain at 1 MHz, by the filter bench's own measure."""
    return measure.edge(model.freqs, response(model, code))


# NOISE
# Every source is injected where it sits and carried to iout by cascade, then referred to the input
# by the signal's own transfer. A resistor or trim array makes 4kT Re(Y), with the pi's series and
# shunt parts as separate sources. vcm drives the Y of both summing conveyors, both returns and the
# output conveyor, so it is one source injected at all five.
def injection(*places):
    """A cascade injection from (section or None, node, amplitude) triples."""
    result = {}
    for key, node, amplitude in places:
        target = result.setdefault(key, {}) if key else result
        target[node] = target.get(node, 0.0) + amplitude
    return result


def noise_sources(model, code, kelvin):
    """Each noise source as (name, power spectral density, injection); a name begins with its kind."""
    four_kt = 4 * BOLTZMANN * kelvin
    sources = []
    for key, section, following in (("a", model.a, "sab"), ("b", model.b, "sbo")):
        def node(name):
            return (None, name) if name == following else (key, name)

        # resistors, from X end to far end
        ends = {"r1": ("x1", "s"), "r2": ("x2", "s"), "r16": ("x0", following), "rt": ("t", "vret"),
                "r12": ("xt", following)}
        for name, (near, far) in ends.items():
            resistor = getattr(section, name)
            shunt = four_kt * np.maximum(resistor.shunt.real, 0)
            sources += [(f"resistor {key}_{name}", four_kt * np.maximum(resistor.y.real, 0),
                         injection((*node(near), 1.0), (*node(far), -1.0))),
                        (f"resistor {key}_{name}_shunt_x", shunt, injection((*node(near), 1.0))),
                        (f"resistor {key}_{name}_shunt_far", shunt, injection((*node(far), 1.0)))]

        # trim arrays and their switches
        for name, top, array, scale in (("c1", "v1", section.c1, section.c_scale[0]),
                                        ("c2", "v2", section.c2, section.c_scale[1])):
            sources.append((f"array {key}_{name}", four_kt * np.maximum((array[code] * scale).real, 0),
                            injection((key, top, 1.0))))

        # conveyors: Y-referred voltage and each z output's current
        for name, y, z_nodes in (("s", "y_s", ("v1", "t")), ("one", "y_1", ("v2",)), ("two", "y_2", ()),
                                 ("zero", "y_0", ()), ("tee", "y_t", ()), ("ret", "y_ret", ())):
            conveyor = getattr(section, name)
            sources.append((f"conveyor {key}_{name}_y", conveyor.y_noise, injection((key, y, 1.0))))
            for k, (top, psd) in enumerate(zip(z_nodes, conveyor.z_noise)):
                sources.append((f"conveyor {key}_{name}_z{k + 1}", psd, injection((key, top, 1.0))))

    sources.append(("conveyor out_y", model.out.y_noise, injection((None, "y_out", 1.0))))
    for k, psd in enumerate(model.out.z_noise):
        sources.append((f"conveyor out_z{k + 1}", psd, injection((None, "iout", 1.0))))
    sources.append(("vcm tap", model.vcm_noise, injection(("a", "y_s", 1.0), ("a", "y_ret", 1.0), ("b", "y_s", 1.0),
                                                      ("b", "y_ret", 1.0), (None, "y_out", 1.0))))
    return sources


def input_noise(model, code, kelvin, source_ohm=bench.SOURCE_OHM, load_ohm=bench.LOAD_OHM):
    """Input-referred noise current density of each source in A^2/Hz, referred to the Norton source."""
    signal = cascade(model, code, {"a": {"s": 1.0}}, source_ohm, load_ohm)["iout"]
    shares = {}
    for name, psd, place in noise_sources(model, code, kelvin):
        gain = cascade(model, code, place, source_ohm, load_ohm)["iout"] / signal
        shares[name] = np.broadcast_to(psd * np.abs(gain) ** 2, model.freqs.shape)
    return shares


def integrated(freqs, density, band=NOISE_BAND):
    """rms of a power spectral density over the band, power law between points as ngspice does."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs[0] > band[0] * (1 + 1e-9) or freqs[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"noise: the sweep does not cover {band[0]:g} to {band[1]:g} Hz")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ValueError("noise: negative or undefined density")
    inside = (freqs >= band[0] * (1 - 1e-9)) & (freqs <= band[1] * (1 + 1e-9))
    f, n = freqs[inside], density[inside]
    total = 0.0
    for f1, f2, n1, n2 in zip(f[:-1], f[1:], n[:-1], n[1:]):
        if n1 <= 0 or n2 <= 0:
            total += 0.5 * (n1 + n2) * (f2 - f1)
            continue
        slope = math.log(n2 / n1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += n1 * f1 * math.log(f2 / f1)
        else:
            total += n1 * f1 * ((f2 / f1) ** (slope + 1) - 1) / (slope + 1)
    return math.sqrt(total)


# CALIBRATION
# The replica ramp at the strobe is V_0 + Q / C(code), with C(code) three trim arrays and the ramp
# node's own capacitance. The search keeps a trial bit while the ramp ends above the reference tap
# (plus the comparator's offset), MSB first.
@dataclass
class Replica:
    array_c: np.ndarray     # one trim array's capacitance at each code, F
    arrays: int
    c_node: float           # ramp node capacitance besides the arrays, F
    charge: float           # Q, C
    start: float            # V_0, V
    reference: float        # reference tap, V

    def ramp(self, code, c_scale=1.0, charge_scale=1.0):
        return self.start + self.charge * charge_scale / (self.arrays * self.array_c[code] * c_scale + self.c_node)

    def search(self, offset=0.0, c_scale=1.0, charge_scale=1.0, bits=5):
        code = 0
        for bit in reversed(range(bits)):
            trial = code | (1 << bit)
            if self.ramp(trial, c_scale, charge_scale) > self.reference + offset:
                code = trial
        return code


def fit_replica(trials, array_c, arrays, c_wire, start, reference):
    """Q and the ramp node's extra capacitance from the search's trial ramps (code, volts).

    The node capacitance is scanned and Q solved by least squares at each value, because the
    ramps of five codes fix the two only together.
    """
    codes = np.array([code for code, _ in trials])
    ramps = np.array([volts for _, volts in trials])
    if codes.size < 3 or np.any(ramps <= start):
        raise ValueError("replica: too few trial ramps above the reset level")
    best = None
    for extra in np.linspace(0, 2e-12, 2001):
        x = 1 / (arrays * array_c[codes] + c_wire + extra)
        charge = np.dot(x, ramps - start) / np.dot(x, x)
        error = np.sum((start + charge * x - ramps) ** 2)
        if best is None or error < best[0]:
            best = (error, extra, charge)
    error, extra, charge = best
    return Replica(array_c=array_c, arrays=arrays, c_node=c_wire + extra, charge=charge, start=start,
                   reference=reference), math.sqrt(error / codes.size)



# EDGE BUDGET
# The section resistors are predistorted for the conveyors: sizing/predistort.py fitted one factor on each
# prototype resistor against the transistor filter at three corners. An ideal conveyor is therefore only a
# design point with the resistors back on their prototype values, so the conveyor term takes the model as
# built against the model with ideal conveyors and every section resistor divided by its factor (the
# factors of sizing/size_biquad.factor, divided out of the resistors as measured so that the corner's
# sheet resistance stays). The conveyor is made ideal from Y to X (Z_X, and beta in gain and phase), from
# X to Z (copies and the Y-to-Z feedthrough gammas) and at Y (y_in), all at once. Z_X, phase and copies
# are not split: in the model at typical (model bench, extracted section B), each of Z_X, beta, copies and
# gammas made ideal alone, with the resistors predistorted or not, dipped the passband 1.6 to 3.4 dB or
# peaked it 1.1 to 7.2 dB, because the factors were fitted to all of them together. r_out is taken alone
# against the model as built, which it leaves within 0.2 dB of its ripple there. The rest closes the sum:
# wire and extracted capacitance, the z outputs' capacitance, the resistors' own shunt capacitance, the
# edge centring, and the share of the factors that compensates those rather than the conveyors. The
# replica term carries the half LSB by which the reference tap sits high, which the one-sided
# quantization term then takes back, so the two add to the rounding.
TARGET_HZ = 20.6e6
BUDGET_TERMS = ("replica", "quantization", "conveyor", "rout", "rest", "total")
RESISTOR_NAMES = ("r1", "r2", "r16", "rt", "r12")


def interpolated(table, code):
    """Rows of table[code, ...] at a fractional code, linear between codes and beyond the end codes."""
    table = np.asarray(table)
    lower = int(np.clip(math.floor(code), 0, table.shape[0] - 2))
    share = code - lower
    return table[lower] * (1 - share) + table[lower + 1] * share


def at_code(model, code):
    """The filter with every trim array at a fractional code, held as its only code (0)."""
    def section(part):
        return replace(part, c1=interpolated(part.c1, code)[None, :], c2=interpolated(part.c2, code)[None, :])

    return replace(model, a=section(model.a), b=section(model.b), array_y=interpolated(model.array_y, code)[None, :])


def fractional_edge(model, code):
    return edge(at_code(model, code), 0)


def with_conveyors(model, change):
    """The filter with change applied to every conveyor, the output stage included."""
    def section(part):
        return replace(part, **{name: change(getattr(part, name))
                                for name in ("s", "one", "two", "zero", "tee", "ret")})

    return replace(model, a=section(model.a), b=section(model.b), out=change(model.out))


def ideal_two_port(conveyor):
    """The conveyor ideal from Y to X, from X to its z outputs and at Y, its z output admittances kept."""
    one = np.ones_like(conveyor.beta, dtype=complex)
    return replace(conveyor, beta=one, zx=0 * one, copies=[one] * len(conveyor.copies),
                   gammas=[0 * one] * len(conveyor.gammas), y_in=0 * one)


def undistorted(model, factors):
    """The filter with each section resistor divided by its predistortion factor, factors[section][name]."""
    try:
        table = {key: {name: float(factors[key][name]) for name in RESISTOR_NAMES} for key in ("a", "b")}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"budget: predistortion factors missing or garbled ({error!r})")
    if not all(math.isfinite(value) and value > 0 for section in table.values() for value in section.values()):
        raise ValueError(f"budget: predistortion factors must be finite and positive: {table}")

    def section(key, part):
        return replace(part, **{name: getattr(part, name).scaled(1 / table[key][name]) for name in RESISTOR_NAMES})

    return replace(model, a=section("a", model.a), b=section("b", model.b))


def without_rout(conveyor):
    """Each z output with its conductance taken out and its capacitance kept."""
    return replace(conveyor, y_out=[1j * np.asarray(y).imag for y in conveyor.y_out])


def with_rout(conveyor, factor):
    """Each z output with its conductance and its Y-to-z feedthrough divided by factor, capacitance kept."""
    return replace(conveyor, y_out=[np.asarray(y).real / factor + 1j * np.asarray(y).imag for y in conveyor.y_out],
                   gammas=[np.asarray(g) / factor for g in conveyor.gammas])


def balance_code(trials):
    """Fractional code where the replica ramp ends on the reference tap, from (code, ramp, tap) trials."""
    return calibration.balance_code([{"code": code, "end": ramp, "reference": tap} for code, ramp, tap in trials])


def code_for(capacitance, value):
    """Fractional code at which a capacitance that rises with the code reaches value."""
    capacitance = np.asarray(capacitance, dtype=float)
    if np.any(np.diff(capacitance) <= 0):
        raise ValueError("budget: the replica capacitance does not rise with the code")
    index = int(np.clip(np.searchsorted(capacitance, value), 1, capacitance.size - 1))
    low, high = capacitance[index - 1], capacitance[index]
    return index - 1 + (value - low) / (high - low)


def edge_budget(model, code, balance, on_target, factors, target_hz=TARGET_HZ):
    """The model's edge deviation from target_hz at a code, split into terms in percent of target_hz.

    balance is the replica's fractional balance code, on_target the code at which its R1 C1 equals its
    target, and factors[section][resistor] the predistortion factor that each section resistor carries.
    """
    built = edge(model, code)
    design = undistorted(with_conveyors(model, ideal_two_port), factors)

    def share(hz):
        return 100 * hz / target_hz

    terms = {"replica": share(fractional_edge(model, balance) - fractional_edge(model, on_target)),
             "quantization": share(built - fractional_edge(model, balance)),
             "conveyor": share(built - edge(design, code)),
             "rout": share(built - edge(with_conveyors(model, without_rout), code)),
             "total": share(built - target_hz)}
    terms["rest"] = terms["total"] - sum(terms[name] for name in ("replica", "quantization", "conveyor", "rout"))
    if not all(math.isfinite(value) for value in terms.values()):
        raise ValueError(f"budget: a term is undefined: {terms}")
    return terms
