import math
from dataclasses import dataclass, field, replace

import numpy as np

from . import bench, measure


# CONVEYOR
# A CCII+ as a linear two-port at its operating point, currents counted into each pin:
#   V_x  = beta V_y + zx I_x
#   I_zk = copies[k] I_x + gammas[k] V_y + y_out[k] V_zk
#   I_y  = y_in V_y
# Every term is a complex array over the model's frequencies, measured by .ac on the cell.
@dataclass
class Conveyor:
    beta: np.ndarray
    zx: np.ndarray
    copies: list = field(default_factory=list)
    gammas: list = field(default_factory=list)
    y_out: list = field(default_factory=list)
    y_in: np.ndarray = 0.0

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


def section_response(section, omega, code, y_source):
    """Section at a trim code, driven by a Norton current into s with admittance y_source on s.

    Returns, per unit of the Norton current: the short-circuit output current into the next summing
    node, the output admittance, the summing node voltage and the node voltages, as a dict.
    """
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

    # per unit of current into s from outside
    v_s = s.zx
    v1 = -s.copies[0] / y_v1
    i_r1 = (one.beta * v1 - v_s) / (p.r1.ohms + one.zx)
    v2 = (one.copies[0] * i_r1 - one.gammas[0] * v1) / y_v2
    i_r2 = (two.beta * v2 - v_s) / (p.r2.ohms + two.zx)
    v_t = -s.copies[1] / (y_t + 1 / (p.rt.ohms + ret.zx))

    # the summing node closes the loop: I_ext = I_source + I_R1 + I_R2
    # With ideal parts, loop = s^2 / (s^2 + s a_S1/(R1 C1) + a_S1 a_11/(R1 R2 C1 C2)) and
    # out = -(a_S2 RT/R12 s^2 + a_S1 a_11/(R1 C1 C2 R16)) / D(s).
    loop = 1 / (1 - i_r1 - i_r2)
    g16 = 1 / (p.r16.ohms + zero.zx)
    g12 = 1 / (p.r12.ohms + tee.zx)
    out = (zero.beta * v2 * g16 + tee.beta * v_t * g12) * loop
    y_out = g16 + g12 + p.r16.shunt + p.r12.shunt
    return {"out": out, "y_out": y_out, "v_s": v_s * loop, "v1": v1 * loop, "v2": v2 * loop,
            "t": v_t * loop}


@dataclass
class Filter:
    """Section A, section B and the output conveyor, with the top cell's wire capacitance."""
    freqs: np.ndarray
    a: Section
    b: Section
    out: Conveyor        # output stage, X on sbo, z1 is iout
    array_y: np.ndarray  # one schematic trim array's admittance, [code, frequency]
    wire: dict           # top-cell nodes: sab, sbo


def response(model, code, source_ohm=bench.SOURCE_OHM, load_ohm=bench.LOAD_OHM):
    """Current into iout over the current into iin, as the filter bench measures it."""
    omega = 2 * math.pi * model.freqs
    jw = 1j * omega
    a = section_response(model.a, omega, code, 1 / source_ohm)
    b = section_response(model.b, omega, code, a["y_out"] + jw * model.wire["sab"])
    out = model.out.shunted(b["y_out"] + jw * model.wire["sbo"])
    i_x = a["out"] * b["out"]
    i_pin = out.copies[0] * i_x / (1 + out.y_out[0] * load_ohm)
    i_in = 1 - a["v_s"] / source_ohm
    return i_pin / i_in


def edge(model, code):
    """-0.5 dB edge relative to the gain at 1 MHz, by the filter bench's own measure."""
    return measure.edge(model.freqs, response(model, code))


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

