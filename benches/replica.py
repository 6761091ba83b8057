#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration, trimsearch  # noqa: E402

# CONTROLLER DELAYS
# The routed controller's outputs arrive 0.40 to 0.95 ns after the clock, and no phase edge inside the
# window may follow them, so the ramp at the code found must not move between these two.
LATE_NS = 0.95
EARLY_NS = 0.10


def after_search():
    """One more trial at code 0, the only code that the search never tries."""
    return ("if $code = 0\n"
            f"tran {trimsearch.STEP_PS}p {calibration.RAMP_END_NS + 0.5:g}n\n"
            + calibration.readings("window $code")
            + "end\n")


def delayed_trial(corner, code, delay_ns, name):
    """The ramp of one trial at a code, with the controller's outputs delay_ns after the clock."""
    control = (trimsearch.hold_code(code)
               + f"tran {trimsearch.STEP_PS}p {calibration.RAMP_END_NS + 0.5:g}n\n"
               + calibration.readings(f"delay {code}"))
    deck = calibration.path_deck(corner, control, saves=calibration.READING_SAVES, delay_ns=delay_ns)
    text = bench.run(corner, deck, name, minutes=2)
    try:
        _, window = calibration.ramps(text, [])
    except ValueError as error:
        sys.exit(str(error))
    if window is None or window["code"] != code:
        sys.exit(f"replica: no ramp at code {code} with {delay_ns:g} ns of controller delay")
    return window["end"] - window["start"]


def main():
    corner = bench.Corner()
    code, text = calibration.search(corner, "replica", "", calibration.trial_readings, after_search(),
                                    calibration.READING_SAVES)
    try:
        trials = trimsearch.parse_trials(text)
        rows, window = calibration.ramps(text, trials)
        at_code = [row for row in rows if row["code"] == code] or ([window] if window else [])
        if not at_code or at_code[-1]["code"] != code:
            raise ValueError(f"replica: no ramp at the code found, {code}")
        window = at_code[-1]
        balance = calibration.balance_code(rows)
    except ValueError as error:
        sys.exit(str(error))
    late = delayed_trial(corner, code, LATE_NS, "replica_late")
    early = delayed_trial(corner, code, EARLY_NS, "replica_early")

    swing = 1000 * (window["end"] - window["start"])
    offset = 1000 * (rows[0]["sense"] - rows[0]["vcm"])
    bench.say("swing_mv", swing)
    bench.say("ramp_peak_v", window["end"])
    bench.say("code", code)
    bench.say("balance_code", balance)
    bench.say("offset_mv", offset)
    bench.say("ramp_late_mv", 1000 * late)
    bench.say("ramp_early_mv", 1000 * early)
    bench.say("ramp_delay_pct", 100 * (late / early - 1))


if __name__ == "__main__":
    main()
