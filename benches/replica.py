#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

from invel import bench, calibration, trimsearch  # noqa: E402
from size_bias import VCM  # noqa: E402  (the bias ladder's vcm tap, share of vdda)
import size_replica  # noqa: E402

MEASURE_HZ = 10e6
SENSE = "xcal.xrep.sense"    # the loop's sense node, on top of R1
RAMP_START_NS = trimsearch.INTEGRATE_NS + 0.3    # after the reset, before the window opens
# Each ramp is read as it is held just before the strobe, which is what the comparator weighs.
RAMP_END_NS = trimsearch.STROBE_NS + 0.3


def _readings(label):
    return (f"meas tran ramp_start find v(ramp) at={RAMP_START_NS:g}n\n"
            f"meas tran ramp_end find v(ramp) at={RAMP_END_NS:g}n\n"
            f"meas tran reference find v(vref) at={RAMP_END_NS:g}n\n"
            f"meas tran sense find v({SENSE}) at={RAMP_START_NS:g}n\n"
            f"meas tran common find v(vcm) at={RAMP_START_NS:g}n\n"
            f'echo "replica: {label} start $&ramp_start end $&ramp_end reference $&reference '
            f'sense $&sense vcm $&common"\n')


def trial_ramp(trial):
    """Ramp start and end, reference tap, and sense node against vcm before the first window."""
    return _readings(f"search {trial}")


def after_search():
    """One more trial at code 0, the only code that the search never tries."""
    return ("if $code = 0\n"
            f"tran {trimsearch.STEP_PS}p {RAMP_END_NS + 0.5:g}n\n"
            + _readings("window $code")
            + "end\n")


def copies_deck(corner, code):
    """Copies of R1 and C1 at the code found, each on a source of its own.

    The .ac runs on a deck of its own, because an operating point of the calibration path with its
    latches does not always converge. Under mismatch each copy is a draw of its own, next to the replica's.
    """
    levels = "".join(f"vc{i} c{i} 0 {{{'vddd' if (code >> i) & 1 else 0}}}\n" for i in range(trimsearch.BITS))
    return (f"Copies of the replica's R1 and C1\n"
            f".include {corner.header}\n"
            f".include {corner.netlist}\n"
            f".include {bench.ROOT / 'cells' / 'replica.spice'}\n"
            f"{levels}"
            f"vmr mr 0 dc 0 ac 1\n"
            f"xmr mr 0 0 replica_r1\n"
            f"vmc mc_src 0 dc {{{VCM}*vdd}} ac 1\n"
            f"rmc mc_src mc 10\n"
            f"xmc mc c0 c1 c2 c3 c4 0 replica_c1\n"
            f".control\n"
            f"set num_threads=1\n"
            f"ac lin 1 {MEASURE_HZ:g} {MEASURE_HZ:g}\n"
            "let r1_ohm = -real(1/i(vmr))\n"
            f"let c1_pf = -imag(i(vmc))/(2*pi*{MEASURE_HZ:g})*1e12\n"
            "print r1_ohm c1_pf\n"
            ".endc\n"
            ".end\n")


def ramps(text, trials):
    """Readings of each search trial as dicts with its code, and of the extra window at the code found."""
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


def figure(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ValueError(f"replica: no figure {name} in the ngspice output")


def main():
    corner = bench.Corner()
    saves = ("v(cmp)", "v(ramp)", "v(vref)", "v(vcm)", f"v({SENSE})")
    code, text = calibration.search(corner, "replica", "", trial_ramp, after_search(), saves)
    copies = bench.run(corner, copies_deck(corner, code), "replica_copies")
    try:
        trials = trimsearch.parse_trials(text)
        rows, window = ramps(text, trials)
        at_code = [row for row in rows if row["code"] == code] or ([window] if window else [])
        if not at_code or at_code[-1]["code"] != code:
            raise ValueError(f"replica: no ramp at the code found, {code}")
        window = at_code[-1]
        r1 = figure(copies, "r1_ohm")
        c1 = figure(copies, "c1_pf") * 1e-12
        balance = balance_code(rows)
    except ValueError as error:
        sys.exit(str(error))

    swing = 1000 * (window["end"] - window["start"])
    offset = 1000 * (rows[0]["sense"] - rows[0]["vcm"])
    bench.say("swing_mv", swing)
    bench.say("ramp_peak_v", window["end"])
    bench.say("code", code)
    bench.say("balance_code", balance)
    bench.say("rc_error_pct", 100 * (r1 * c1 / size_replica.target() - 1))
    bench.say("offset_mv", offset)
    bench.say("r1_kohm", r1 / 1e3)
    bench.say("c1_pf", c1 * 1e12)


if __name__ == "__main__":
    main()
