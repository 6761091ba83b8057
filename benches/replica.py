#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from invel import trimsearch  # noqa: E402

HALF_PERIOD = trimsearch.PERIOD_NS / 2 * 1e-9
sys.path.insert(0, str(ROOT / "sizing"))
from size_bias import VCM, VREF, VRST  # noqa: E402  (the bias ladder's taps, shares of vdda)
TAP_OHM = 1e3
# Decoupling of the vcm and vref taps as in the bias cell. The reset tap has none, because each reset
# dumps the ramp's charge into it and a capacitor there would not recover within a cycle.
TAP_PF = {"vcm": 1.9, "vref": 1.9}
MEASURE_HZ = 10e6


def trial_ramp(trial):
    """Start and end of the ramp in one trial of the search, in that trial's own transient."""
    start = trimsearch.integrate_start(0) - 0.2
    end = trimsearch.strobe_time(0) + 3.0
    return (f"meas tran ramp_start find v(integ) at={start:g}n\n"
            f"meas tran ramp_end find v(integ) at={end:g}n\n"
            f'echo "replica: search {trial} start $&ramp_start end $&ramp_end"\n')


def final_window():
    """One more trial window at the code found, for a code that the search never tried (code 0)."""
    start = trimsearch.integrate_start(0) - 0.2
    end = trimsearch.strobe_time(0) + 3.0
    return (f"tran 100p {end + 0.5:g}n\n"
            f"meas tran ramp_start find v(integ) at={start:g}n\n"
            f"meas tran ramp_end find v(integ) at={end:g}n\n"
            'echo "replica: window $code start $&ramp_start end $&ramp_end"\n')


def deck(vdd):
    threshold = 0.5 * vdd
    return f"""Replica and comparator trim search
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/cells/replica.spice
* SUPPLIES, LADDER TAPS AND BIAS
vdda vdda 0 {{vdd}}
vcm vcm_src 0 {{{VCM}*vdd}}
rcm vcm_src vcm {TAP_OHM:g}
ccm vcm 0 {TAP_PF["vcm"]}p
vrst vrst_src 0 {{{VRST}*vdd}}
rrst vrst_src vrst {TAP_OHM:g}
vref vref_src 0 {{{VREF}*vdd}}
rref vref_src vref {TAP_OHM:g}
cref vref 0 {TAP_PF["vref"]}p
iibr ibr 0 10u
iibc ibc 0 10u
ven en 0 {{vddd}}

* TIMING AND CODE
{trimsearch.phase_sources("vddd")}
xrep integ vcm vrst rst_ph int_ph c0 c1 c2 c3 c4 ibr vdda 0 replica
xcmp integ vref strobe en ibc q vdda 0 comparator
cq q 0 10f

* COPIES OF R1 AND C1 FOR THE RC PRODUCT
* Both copies hang off their own sources, so the search never sees them.
vmr mr 0 dc 0 ac 1
xmr mr 0 0 replica_r1
vmc mc_src 0 dc {{{VCM}*vdd}} ac 1
rmc mc_src mc 10
xmc mc c0 c1 c2 c3 c4 0 replica_c1

.control
set num_threads=1
save v(integ) v(q) i(vmr) i(vmc)
{trimsearch.search("q", threshold, vdd, code_prefix="c", after_trial=trial_ramp)}
{final_window()}ac lin 1 {MEASURE_HZ:g} {MEASURE_HZ:g}
let r1_ohm = -real(1/i(vmr))
let c1_pf = -imag(i(vmc))/(2*pi*{MEASURE_HZ:g})*1e12
print r1_ohm c1_pf
.endc
.end
"""


def ramps(text, trials):
    """(code, start, end) of each search trial, and of the extra window at the code found."""
    searched, window = [], None
    for line in text.splitlines():
        if not line.startswith("replica: "):
            continue
        words = line.split()
        try:
            row = (int(round(float(words[2]))), float(words[4]), float(words[6]))
        except (IndexError, ValueError):
            raise ValueError(f"replica: unreadable line {line!r}")
        if words[1] == "search":
            searched.append(row)
        else:
            window = row
    if len(searched) != len(trials) or window is None:
        raise ValueError("replica: trial ramps missing from the ngspice output")
    # search lines carry the trial index, so swap in the trial's code
    return [(code, start, end) for (code, _, _), (_, start, end) in zip(trials, searched)], window


def balance_code(rows, vdd):
    """Fractional code where the ramp ends at the reference tap.

    Each trial ramp is read 3 ns after the strobe, after the switch edges and the charge shared with the
    comparator's input gate and before the latch fires. The crossing is interpolated between the closest
    trials on either side of the tap, or extrapolated from the two closest when all lie on one side.
    """
    reference = VREF * vdd
    above = sorted((code, end) for code, _, end in rows if end >= reference)
    below = sorted((code, end) for code, _, end in rows if end < reference)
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
    return c1 + (reference - e1) * (c2 - c1) / (e2 - e1)


def figure(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise ValueError(f"replica: no figure {name} in the ngspice output")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = work / "replica_search.sp"
    path.write_text(deck(vdd))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "replica_search.log").write_text(log)
    if run.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        sys.exit(f"replica: ngspice failed, see {work / 'replica_search.log'}")
    try:
        trials = trimsearch.parse_trials(log)
        code = trimsearch.final_code(trials, 0.5 * vdd)
        rows, window = ramps(log, trials)
        if window[0] != code:
            raise ValueError(f"replica: extra window at code {window[0]}, search found {code}")
        at_code = [row for row in rows if row[0] == code] or [window]
        _, start, peak = at_code[-1]
        swing = 1000 * (peak - start)
        r1 = figure(log, "r1_ohm")
        c1 = figure(log, "c1_pf") * 1e-12
        balance = balance_code(rows, vdd)
    except ValueError as error:
        sys.exit(str(error))

    ideal = HALF_PERIOD * VCM / (VREF - VRST)
    print(f"swing_mv = {swing:.2f}")
    print(f"ramp_peak_v = {peak:.4f}")
    print(f"code = {code}")
    print(f"balance_code = {balance:.3f}")
    print(f"rc_error_pct = {100 * (r1 * c1 / ideal - 1):.3f}")
    print(f"r1_kohm = {r1 / 1e3:.4f}")
    print(f"c1_pf = {c1 * 1e12:.4f}")


if __name__ == "__main__":
    main()
