#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

import size_biquad  # noqa: E402

CELLS = {"A": "biquad_lq", "B": "biquad_hq"}
# R1 alone, and R2 with R16; R12 follows both so that the zero stays
KNOBS = [("A", "R1"), ("A", "R2"), ("B", "R1"), ("B", "R2")]
STEP = 0.02
WORK = ROOT / "build" / "predistort"


def scaled(values, p):
    new = {key: dict(section) for key, section in values.items()}
    for (key, name), x in zip(KNOBS, p):
        names = ["R1", "R12"] if name == "R1" else ["R2", "R16", "R12"]
        for n in names:
            new[key][n] *= np.exp(x)
    return new


def response(values, code, tag):
    from invel import bench, measure
    for key, cell in CELLS.items():
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for name, ohms in values[key].items():
            length = size_biquad.rppd_length(ohms)
            text, count = re.subn(rf"^(x{name.lower()}\s+\S+\s+\S+\s+\S+\s+rppd\s+w=\S+\s+l=)\S+",
                                  rf"\g<1>{length:.3f}u", text, flags=re.M)
            if count != 1:
                sys.exit(f"predistort: no x{name.lower()} in {cell}")
        (WORK / f"{cell}_{tag}.spice").write_text(text)
    corner = bench.Corner()
    ac = WORK / f"ac_{tag}.txt"
    control = "".join(f"alter vd{i} dc = {corner.vdd * ((code >> i) & 1):g}\n" for i in range(5))
    control += f"alter vbusy dc = 0\nop\nac dec 40 1meg 300meg\nwrdata {ac} v(iout) v(iin)\n"
    deck = bench.top_deck(corner, "predistortion fit", "iac inret iin dc 0 ac 1\n", control,
                          ["v(iout)", "v(iin)"])
    for cell in CELLS.values():
        deck = deck.replace(str(ROOT / "cells" / f"{cell}.spice"), str(WORK / f"{cell}_{tag}.spice"))
    (WORK / f"fit_{tag}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"fit_{tag}.sp"], cwd=WORK, capture_output=True, text=True)
    data = bench.read_columns(ac, 6)
    f = data[:, 0]
    h = bench.pair_response(data)
    figures = {"edge": measure.edge(f, h) / 1e6, "ripple": measure.ripple(f, h), "atten": measure.attenuation(f, h)}

    # passband magnitude against the prototype, weighted towards the edge, and the edge itself
    band = (f >= 1e6) & (f <= 24e6)
    k = np.argmin(np.abs(f - 1e6))
    error = (np.log(np.abs(h[band] / h[k])) - np.log(np.abs(measure.prototype(f[band]) / measure.prototype(f[k])))) \
        * np.sqrt(f[band] / 10e6)
    return np.append(error, 3.0 * np.log(figures["edge"] / 20.6)), figures


def main():
    # RUN_DIR is a typical-corner run folder of the filter bench; its .spiceinit lies in ../../../spice
    if len(sys.argv) != 4:
        sys.exit("usage: python3 sizing/predistort.py RUN_DIR CODE ITERATIONS")
    run_dir, code, iterations = Path(sys.argv[1]).resolve(), int(sys.argv[2]), int(sys.argv[3])
    WORK.mkdir(parents=True, exist_ok=True)
    os.environ.update(SIGNOFF_DIR=str(WORK), SIGNOFF_HEADER=str(run_dir / "header.spice"),
                      SIGNOFF_NETLIST=str(run_dir / "cells.spice"), SIGNOFF_VDD="1.2",
                      SIGNOFF_CORNER="typical", SPICE_USERINIT_DIR=str(run_dir.parents[2] / "spice"))
    start = {key: size_biquad.section(key, predistorted=False)[2] for key in CELLS}
    p = np.zeros(len(KNOBS))
    for iteration in range(iterations):
        trials = [p] + [p + STEP * np.eye(len(KNOBS))[j] for j in range(len(KNOBS))]
        with ProcessPoolExecutor(len(trials)) as pool:
            runs = list(pool.map(response, [scaled(start, q) for q in trials], [code] * len(trials),
                                 [f"{iteration}_{j}" for j in range(len(trials))]))
        error, figures = runs[0]
        print(iteration, f"rms {np.sqrt(np.mean(error ** 2)):.4f}", figures, flush=True)

        # damped Gauss-Newton step, at most 0.15 in any log factor
        jacobian = np.column_stack([(r[0] - error) / STEP for r in runs[1:]])
        damping = 0.3 * np.mean(np.sum(jacobian ** 2, axis=0))
        step = np.linalg.solve(jacobian.T @ jacobian + damping * np.eye(len(KNOBS)), -jacobian.T @ error)
        p = p + step * min(1.0, 0.15 / np.max(np.abs(step)))
    fitted = scaled(start, p)
    factors = {key: {n: round(fitted[key][n] / start[key][n], 4) for n in start[key]} for key in CELLS}
    print(json.dumps(factors))


if __name__ == "__main__":
    main()
