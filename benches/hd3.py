#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration, measure  # noqa: E402

TONE_HZ = 5e6
PEAK_A = 40e-6
SETTLE_US = 0.4           # section B rings with a time constant near 45 ns
STOP_US = 0.8             # two periods of the tone after settling


def main():
    corner = bench.Corner()
    record = corner.dir / "hd3_tran.txt"
    code = calibration.find_code(corner)
    # A 1 ns step limit, as in the whole bench, gave hd3 within 0.01 dB of a 0.2 ns one in 29% less time.
    control = (f"tran 0.2n {STOP_US:g}u 0 1n\n"
               + "linearize v(iout)\n"
               + f"wrdata {record} v(iout)\n")
    stimulus = f"iac inret iin dc 0 sin(0 {PEAK_A:g} {TONE_HZ:g})\n{bench.TRANSIENT_OPTIONS}\n"
    deck = bench.top_deck(corner, "hd3 at 5 MHz after calibration", stimulus, control, ["v(iout)"], code)
    # the transient starts from the idle operating point, which typical found only with another shunt
    bench.run_top(corner, deck, "hd3", minutes=20)
    data = bench.read_columns(record, 2)
    data = data[data[:, 0] >= SETTLE_US * 1e-6]
    current = -data[:, 1] / bench.LOAD_OHM
    bench.say("code", code)
    bench.say("hd3_dbc", measure.hd3_dbc(data[:, 0], current, TONE_HZ))
    bench.say("fundamental_ua", measure.tone(data[:, 0], current, TONE_HZ) * 1e6)


if __name__ == "__main__":
    main()
