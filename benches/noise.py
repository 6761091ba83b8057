#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration  # noqa: E402


def main():
    corner = bench.Corner()
    code = calibration.find_code(corner)
    # a save list would also hold back the noise analysis's own vectors
    control = ("delete all\n"
               + "noise v(iout) iac dec 20 10k 20meg\n"
               + 'echo "noise total $&inoise_total"\n')
    stimulus = "iac inret iin dc 0 ac 1\n"
    deck = bench.top_deck(corner, "input noise after calibration", stimulus, control, ["v(iout)"], code,
                          quiet_bench=True)
    text = bench.run_top(corner, deck, "noise")
    match = re.search(r"noise total\s+([-+0-9.eE]+)", text)
    if not match:
        sys.exit("noise: no integrated input noise in the ngspice output")
    bench.say("code", code)
    print("note: estimated from .noise at the idle operating point; the clock does not appear in it")
    bench.say("inoise_na", float(match.group(1)) * 1e9)


if __name__ == "__main__":
    main()
