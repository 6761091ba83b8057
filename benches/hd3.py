#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, measure  # noqa: E402

TONE_HZ = 5e6
PEAK_A = 40e-6
TONE_START_US = 0.1       # after the search transients
SETTLE_US = 0.5
STOP_US = 1.3


def main():
    corner = bench.Corner()
    record = corner.dir / "hd3_tran.txt"
    control = (bench.calibrate(corner)
               + f"tran 0.2n {STOP_US:g}u\n"
               + "linearize v(iout)\n"
               + f"wrdata {record} v(iout)\n")
    stimulus = f"iac inret iin dc 0 sin(0 {PEAK_A:g} {TONE_HZ:g} {TONE_START_US:g}u)\n"
    deck = bench.top_deck(corner, "hd3 at 5 MHz after calibration", stimulus, control,
                          ["v(iout)", "v(cmp)", "v(xdut.ramp)"])
    text = bench.run(corner, deck, "hd3")
    data = bench.read_columns(record, 2)
    data = data[data[:, 0] >= SETTLE_US * 1e-6]
    current = -data[:, 1] / bench.LOAD_OHM
    bench.say("code", bench.code_of(text))
    bench.say("hd3_dbc", measure.hd3_dbc(data[:, 0], current, TONE_HZ))
    bench.say("fundamental_ua", measure.tone(data[:, 0], current, TONE_HZ) * 1e6)


if __name__ == "__main__":
    main()
