import math
import sys

from . import bench, trimsearch

VREF = bench.VREF_FRACTION

CODE_LINE_FF = 22        # filter trim switch gates per unit weight, 32 arrays at about 0.7 fF a unit
CODE_WIRE_FF = 50
CMP_LOAD_FF = 10         # controller input and wire
BIAS_OUTPUTS = 13        # ib0..ib12, the conveyors' bias inputs, not part of this path

# RAMP READINGS
SENSE = "xcal.xrep.sense"    # the loop's sense node, on top of R1
RAMP_START_NS = trimsearch.INTEGRATE_NS + 0.3    # after the reset, before the window opens
# Each ramp is read as it is held just before the strobe, which is what the comparator weighs.
RAMP_END_NS = trimsearch.STROBE_NS + 0.3
READING_SAVES = ("v(cmp)", "v(ramp)", "v(vref)", "v(vcm)", f"v({SENSE})")
# The whole bench reads each trial's ramp this long before the window opens and before the strobe rises.
OPEN_LEAD_NS = 0.1
STROBE_LEAD_NS = 0.2
STROBE_SAVES = ("v(cmp)", "v(ramp)", "v(xcal.int_ph)", "v(xcal.strobe)")
MEASURE_HZ = 10e6


def path_deck(corner, control, extra="", saves=("v(cmp)", "v(ramp)"), delay_ns=None):
    """The bias cell and the calibration cell of the top cell, driven like the controller drives them.

    The controller's outputs follow the clock by its routed clock-to-output at the corner's process,
    unless delay_ns says otherwise.
    """
    if delay_ns is None:
        try:
            delay_ns = trimsearch.clock_to_output_ns(corner.process)
        except ValueError as error:
            sys.exit(f"calibration: {error}")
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
            f"{trimsearch.controller_sources(delay_ns)}"
            f"\n* BIAS AND CALIBRATION PATH\n"
            f"* The conveyors' bias outputs sink into vdda, since the conveyors are not in this deck.\n"
            f"xbias iref busy {sinks} ibr ibc vcm vrst vref vdda 0 bias\n"
            f"xcal clk rst_cyc dec_cyc busy d0 d1 d2 d3 d4 c0 c1 c2 c3 c4 ramp vcm vrst vref ibr ibc cmp"
            f" vdda vddd 0 calibration\n"
            f"\n* STATE AT THE START OF A TRIAL\n"
            f"* Each trial is a transient of its own, so its operating point must find the window closed and\n"
            f"* the ramp where the previous trial left it. The search sets ramp_ic to that end, and to the reset\n"
            f"* tap for the first trial, since the controller holds the reset while the bias settles.\n"
            f".param ramp_ic={{{VREF}*vdd}}\n"
            f".ic v(xcal.xdrv.window)=0 v(ramp)={{ramp_ic}}\n"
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
    control = trimsearch.search("cmp", threshold, corner.vdd, ramp_node="ramp", after_trial=after_trial,
                                start=("ramp_ic", bench.VRST_FRACTION * corner.vdd))
    text = bench.run(corner, path_deck(corner, control + after_search, extra, saves), name, minutes)
    try:
        trials = trimsearch.parse_trials(text)
    except ValueError as error:
        sys.exit(f"calibration: {error}")
    code = trimsearch.final_code(trials, threshold)
    if bench.code_of(text) != code:
        sys.exit(f"calibration: ngspice kept code {bench.code_of(text)}, the trials give {code}")
    for line in text.splitlines():
        if line.startswith("search: stopped at"):
            print(f"calibration: a trial's transient {line[len('search: '):]}")
    for trial, volts, ramp in trials:
        print(f"calibration: trial {trial:2d} comparator {volts:.3f} V ramp {ramp:.4f} V")
    print(f"calibration: code {code}")
    return code, text


def find_code(corner):
    """The code that the controller's search finds on the calibration path at this corner and sample."""
    return search(corner)[0]


def readings(label):
    """Control lines that echo the ramp's start and end, the reference tap, and sense against vcm."""
    return (f"meas tran ramp_start find v(ramp) at={RAMP_START_NS:g}n\n"
            f"meas tran ramp_end find v(ramp) at={RAMP_END_NS:g}n\n"
            f"meas tran reference find v(vref) at={RAMP_END_NS:g}n\n"
            f"meas tran sense find v({SENSE}) at={RAMP_START_NS:g}n\n"
            f"meas tran common find v(vcm) at={RAMP_START_NS:g}n\n"
            f'echo "replica: {label} start $&ramp_start end $&ramp_end reference $&reference '
            f'sense $&sense vcm $&common"\n')


def trial_readings(trial):
    """readings() of one search trial, for after_trial."""
    return readings(f"search {trial}")


def ramps(text, trials):
    """Readings of each search trial as dicts with its code, and of an extra window if there was one."""
    searched, window = [], None
    for line in text.splitlines():
        if not line.startswith("replica: "):
            continue
        words = line.split()
        try:
            row = {"code": int(round(float(words[2])))}
            row.update({words[i]: float(words[i + 1]) for i in range(3, 13, 2)})
        except (IndexError, ValueError):
            raise ValueError(f"replica: unreadable line {line!r}")
        if any(value != value for value in row.values()):
            raise ValueError(f"replica: unreadable line {line!r}")
        if words[1] == "search":
            searched.append(row)
        else:
            window = row
    if len(searched) != len(trials):
        raise ValueError("replica: trial ramps missing from the ngspice output")
    # search lines carry the trial index, so put in the trial's code
    for row, (code, _, _) in zip(searched, trials):
        row["code"] = code
    return searched, window


def balance_code(rows):
    """Fractional code where the ramp ends on the reference tap.

    The crossing is interpolated between the closest trials on either side of the tap, or extrapolated
    from the two closest when all lie on one side.
    """
    above = sorted((row["code"], row["end"] - row["reference"]) for row in rows if row["end"] >= row["reference"])
    below = sorted((row["code"], row["end"] - row["reference"]) for row in rows if row["end"] < row["reference"])
    if above and below:
        pair = [above[-1], below[0]]
    else:
        side = above or below
        if len(side) < 2:
            raise ValueError("replica: too few trial ramps for the balance code")
        pair = side[-2:] if above else side[:2]
    (c1, e1), (c2, e2) = pair
    if c1 == c2 or e1 == e2:
        raise ValueError("replica: trial ramps do not spread")
    return c1 - e1 * (c2 - c1) / (e2 - e1)


# BALANCE RC
def codes_around(balance):
    """The two neighbouring codes whose C1 brackets the balance, kept inside the trim range."""
    if balance != balance:
        raise ValueError("replica: balance code is not a number")
    low = min(max(math.floor(balance), 0), (1 << trimsearch.BITS) - 2)
    return low, low + 1


def c1_at(balance, c1_by_code):
    """C1 at a fractional code, linear between its values at the codes around it."""
    low, high = codes_around(balance)
    if low not in c1_by_code or high not in c1_by_code:
        raise ValueError(f"replica: C1 at codes {low} and {high} needed, {sorted(c1_by_code)} given")
    return c1_by_code[low] + (balance - low) * (c1_by_code[high] - c1_by_code[low])


def balance_target():
    """R1 C1 at which the ramp ends on the reference tap, in s.

    The reference tap sits half an LSB above the replica's target, so that the search rounds, and the
    balance is judged against that offset target rather than the bare one.
    """
    sys.path.insert(0, str(bench.ROOT / "sizing"))
    import size_replica
    import size_trim_array
    return size_replica.target() * (1 + size_trim_array.LSB / 2)


def copies_deck(corner, codes):
    """Copies of R1 and C1, each on a source of its own, with C1 at each code in turn.

    The .ac runs on a deck of its own, because an operating point of the calibration path with its
    latches does not always converge. Under mismatch each copy is a draw of its own, next to the
    replica's, and C1 keeps its draw from code to code.
    """
    def levels(code):
        return [corner.vdd if (code >> i) & 1 else 0 for i in range(trimsearch.BITS)]

    sources = "".join(f"vc{i} c{i} 0 {level:g}\n" for i, level in enumerate(levels(codes[0])))
    control = ""
    for code in codes:
        control += "".join(f"alter vc{i} dc = {level:g}\n" for i, level in enumerate(levels(code)))
        control += (f"ac lin 1 {MEASURE_HZ:g} {MEASURE_HZ:g}\n"
                    "let r1_ohm = -real(1/i(vmr))\n"
                    f"let c1_pf = -imag(i(vmc))/(2*pi*{MEASURE_HZ:g})*1e12\n"
                    f'echo "copies: code {code} r1_ohm $&r1_ohm c1_pf $&c1_pf"\n')
    return (f"Copies of the replica's R1 and C1\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {bench.ROOT / 'cells' / 'replica.spice'}\n"
            f"{sources}"
            f"vmr mr 0 dc 0 ac 1\n"
            f"xmr mr 0 0 replica_r1\n"
            f"vmc mc_src 0 dc {{{bench.VCM_FRACTION:.5f}*vdd}} ac 1\n"
            f"rmc mc_src mc 10\n"
            f"xmc mc c0 c1 c2 c3 c4 0 replica_c1\n"
            f".control\n"
            f"set num_threads=1\n"
            f"{control}"
            ".endc\n"
            ".end\n")


def read_copies(text, codes):
    """R1 in ohm and C1 in F at each code, from the copies deck's output."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("copies: "):
            continue
        words = line.split()
        try:
            code, r1, c1 = int(words[2]), float(words[4]), float(words[6]) * 1e-12
        except (IndexError, ValueError):
            raise ValueError(f"replica: unreadable line {line!r}")
        if r1 != r1 or c1 != c1 or r1 <= 0 or c1 <= 0:
            raise ValueError(f"replica: unreadable line {line!r}")
        found[code] = (r1, c1)
    if sorted(found) != sorted(set(codes)):
        raise ValueError(f"replica: copies at codes {sorted(found)}, {sorted(set(codes))} expected")
    return found[codes[0]][0], {code: c1 for code, (_, c1) in found.items()}


def balance_rc(corner, text, name="copies"):
    """Balance code, R1, C1 at the balance and its error against the balance target, from a search.

    The search must have run with trial_readings after each trial.
    """
    try:
        trials = trimsearch.parse_trials(text)
        rows, _ = ramps(text, trials)
        balance = balance_code(rows)
        codes = list(codes_around(balance))
    except ValueError as error:
        sys.exit(str(error))
    output = bench.run(corner, copies_deck(corner, codes), name, minutes=2)
    try:
        r1, c1_by_code = read_copies(output, codes)
        c1 = c1_at(balance, c1_by_code)
    except ValueError as error:
        sys.exit(str(error))
    return {"balance": balance, "r1": r1, "c1": c1, "rc_error_pct": 100 * (r1 * c1 / balance_target() - 1)}


# RAMP BEFORE THE STROBE
def strobe_reading(trial, level):
    """Control lines that echo the first trial's ramp as its window opens and just before its strobe, as
    the whole bench reads them.

    For after_trial with STROBE_SAVES; level is the numeric logic high. Later trials echo nothing.
    """
    if trial:
        return ""
    half = level / 2
    return (f"meas tran t_open when v(xcal.int_ph)={half:g} rise=1\n"
            f"meas tran t_strobe when v(xcal.strobe)={half:g} rise=1 td=$&t_open\n"
            f"let t_first = t_open - {OPEN_LEAD_NS:g}e-9\n"
            f"let t_read = t_strobe - {STROBE_LEAD_NS:g}e-9\n"
            "meas tran ramp_first find v(ramp) at=$&t_first\n"
            "meas tran ramp_read find v(ramp) at=$&t_read\n"
            'echo "strobe: path trial $&trial open $&t_open strobe $&t_strobe start $&ramp_first ramp $&ramp_read"\n')


def strobe_ramps(text, source):
    """{trial code: (ramp volts as the window opens, just before the strobe)} from one source's lines."""
    ramps_found = {}
    for line in text.splitlines():
        if not line.startswith(f"strobe: {source} "):
            continue
        words = line.split()
        try:
            if len(words) != 12 or words[2:12:2] != ["trial", "open", "strobe", "start", "ramp"]:
                raise ValueError
            code = int(round(float(words[3])))
            opened, strobed, start, ramp = (float(words[i]) for i in (5, 7, 9, 11))
        except ValueError:
            raise ValueError(f"strobe: unreadable line {line!r}")
        if any(value != value for value in (opened, strobed, start, ramp)) or strobed <= opened:
            raise ValueError(f"strobe: unreadable line {line!r}")
        ramps_found.setdefault(code, (start, ramp))
    if not ramps_found:
        raise ValueError(f"strobe: no ramp readings from {source}")
    return ramps_found
