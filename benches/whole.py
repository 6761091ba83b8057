#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration, trimsearch  # noqa: E402

DECK = bench.ROOT / "benches" / "whole.sp"
# Each bridge adds to the controller model's own delay: 10 ps into the core and half of the 50 ps edge out
# of it, so the outputs cross mid-swing the routed clock-to-output after the clock does.
BRIDGE_PS = 35
# The deck's measured clock-to-output must land on the table's within this, or the run is void.
DELAY_TOLERANCE_NS = 0.03
FIGURES = ["cal_cycles", "code", "balance_code", "fit_error_codes", "idd_ma", "controller_delay_ns",
           "rejection_db", "phase_deg", "phase_ideal_deg", "gain_5mhz_db"]
FIRST_TRIAL = 1 << (trimsearch.BITS - 1)
# lines of the deck's own output that name a fit error but report no failure
NOT_ERRORS = ("fit_error_codes =", "calibration ended on code")


def deck(corner, delay_ns):
    """whole.sp with the corner's models and cells, the controller's delay and the project's path."""
    text = DECK.read_text()
    includes = (f".include {corner.header}\n.include {corner.netlist}\n"
                + "".join(f".include {bench.ROOT / 'cells' / (level + '.spice')}\n" for level in bench.LEVELS))
    text, count = re.subn(r"(?:^\.include cells/\S+\n)+", lambda _: includes, text, count=1, flags=re.M)
    if count != 1:
        sys.exit(f"whole: no cell includes in {DECK}")
    delay_ps = 1000 * delay_ns - BRIDGE_PS
    text, count = re.subn(r"\bdelay=CONTROLLER_DELAY\b", f"delay={delay_ps:g}p", text)
    if count != 1:
        sys.exit(f"whole: {count} controller delays in {DECK}, one expected")
    return text.replace("$ROOT", str(bench.ROOT))


def figures(text):
    """The deck's echoed figures, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = bench.FIGURE.match(line)
        if match and match.group(1) in FIGURES:
            if match.group(1) in found:
                raise ValueError(f"whole: {match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"whole: no {', '.join(missing)} in the ngspice output")
    if any(value != value for value in found.values()):
        raise ValueError("whole: a figure is not a number")
    return found


def code_offset(whole_text, path_code):
    """The whole circuit's final code less the search's."""
    return figures(whole_text)["code"] - path_code


def ramp16_errors_mv(whole_text, path_text):
    """The whole circuit's ramp as the first trial's window opens and before its strobe, less the
    search's, in mV."""
    whole = calibration.strobe_ramps(whole_text, "whole")
    path = calibration.strobe_ramps(path_text, "path")
    if FIRST_TRIAL not in whole or FIRST_TRIAL not in path:
        raise ValueError(f"strobe: no reading of trial {FIRST_TRIAL} from both circuits")
    return tuple(1000 * (ours - theirs) for ours, theirs in zip(whole[FIRST_TRIAL], path[FIRST_TRIAL]))


def main():
    corner = bench.Corner()
    try:
        delay_ns = trimsearch.clock_to_output_ns(corner.process)
    except ValueError as error:
        sys.exit(f"whole: {error}")

    # SEARCH ON THE CALIBRATION PATH
    path_code, path_text = calibration.search(
        corner, after_trial=lambda trial: calibration.strobe_reading(trial, corner.vdd),
        saves=calibration.STROBE_SAVES)

    # WHOLE CIRCUIT
    text = bench.run(corner, deck(corner, delay_ns), "whole", minutes=40, ignore=NOT_ERRORS)
    try:
        found = figures(text)
        start_error, ramp_error = ramp16_errors_mv(text, path_text)
    except ValueError as error:
        sys.exit(str(error))
    if abs(found["controller_delay_ns"] - delay_ns) > DELAY_TOLERANCE_NS:
        sys.exit(f"whole: the controller's outputs follow the clock by {found['controller_delay_ns']:.3f} ns, "
                 f"{delay_ns:g} ns wanted")

    for line in text.splitlines():
        if line.startswith(("trial ", "calibration ended")):
            print(f"whole: {line}")
    for name in FIGURES:
        bench.say(name, found[name])
    bench.say("search_code", path_code)
    bench.say("code_offset", code_offset(text, path_code))
    bench.say("ramp16_start_error_mv", start_error)
    bench.say("ramp16_error_mv", ramp_error)


if __name__ == "__main__":
    main()
