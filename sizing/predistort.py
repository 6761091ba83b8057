#!/usr/bin/env python3
import json
import math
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
SUPPLY = {"typical": 1.2, "slow": 1.08, "fast": 1.32}
# section B's own prototype Q
B_Q = 3.038
# weights of the edge and of section B's Q against the passband; a heavier Q weight raised the ripple above 0.6 dB
EDGE_WEIGHT = 2.0
SECTION_WEIGHT = 0.5
# the passband's deepest dip below the 1 MHz gain; mismatch adds about 0.25 dB to it, and a dip past 0.5 dB
# moves the edge into the passband
DIP_WEIGHT = 3.0


def scaled(values, p, knobs):
    new = {key: dict(section) for key, section in values.items()}
    for (key, name), x in zip(knobs, p):
        names = ["R1", "R12"] if name == "R1" else ["R2", "R16", "R12"]
        for n in names:
            new[key][n] *= np.exp(x)
    return new


def response(values, run, tag):
    """Cascade response and section B's fit at one corner, with the given section resistors."""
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
    os.environ.update(SIGNOFF_DIR=str(WORK), SIGNOFF_HEADER=str(run["dir"] / "header.spice"),
                      SIGNOFF_NETLIST=str(run["dir"] / "cells.spice"), SIGNOFF_VDD=str(run["vdd"]),
                      SIGNOFF_CORNER=run["corner"], SPICE_USERINIT_DIR=str(run["init"]))
    corner = bench.Corner()
    nodes = ["iout", "iin", "xdut.sab", "xdut.sbo"] + [f"xdut.x{k}.{n}" for k in "ab" for n in ("x0", "xt")]
    ac = WORK / f"ac_{tag}.txt"
    control = f"op\nac dec 40 1meg 300meg\nwrdata {ac} {' '.join(f'v({n})' for n in nodes)}\n"
    deck = bench.top_deck(corner, "predistortion fit", "iac inret iin dc 0 ac 1\n", control,
                          [f"v({n})" for n in nodes], run["code"])
    for cell in CELLS.values():
        deck = deck.replace(str(ROOT / "cells" / f"{cell}.spice"), str(WORK / f"{cell}_{tag}.spice"))
    (WORK / f"fit_{tag}.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", f"fit_{tag}.sp"], cwd=WORK, capture_output=True, text=True)
    data = bench.read_columns(ac, 3 * len(nodes))
    f = data[:, 0]
    v = {n: data[:, 3 * i + 1] + 1j * data[:, 3 * i + 2] for i, n in enumerate(nodes)}
    h = bench.terminal_response(v["iout"], v["iin"])

    # each section's output current into the next summing node; one corner's sheet scale cancels
    out = {}
    for key, node in (("A", "xdut.sab"), ("B", "xdut.sbo")):
        pre = f"xdut.x{key.lower()}."
        out[key] = ((v[pre + "x0"] - v[node]) / values[key]["R16"]
                    + (v[pre + "xt"] - v[node]) / values[key]["R12"])
    band = (f > 2e6) & (f < 100e6)
    fit = measure.fit_biquad(f[band], (out["B"] / out["A"])[band])
    figures = {"edge": measure.edge(f, h) / 1e6, "ripple": measure.ripple(f, h),
               "atten": measure.attenuation(f, h), "b_q": fit["q"], "b_f0": fit["f0"] / 1e6}

    # passband magnitude against the prototype, weighted towards the edge, then the edge and section B
    band = (f >= 1e6) & (f <= 24e6)
    k = np.argmin(np.abs(f - 1e6))
    error = (np.log(np.abs(h[band] / h[k])) - np.log(np.abs(measure.prototype(f[band]) / measure.prototype(f[k])))) \
        * np.sqrt(f[band] / 10e6)
    passband = (f >= 1e6) & (f <= 18e6)
    figures["dip"] = float(-np.min(measure.relative_db(f, h)[passband]))
    terms = [EDGE_WEIGHT * math.log(figures["edge"] / 20.6),
             SECTION_WEIGHT * math.log(fit["q"] / B_Q),
             DIP_WEIGHT * max(figures["dip"], 0.0) / 8.686]
    return np.append(error, terms), figures


def read_run(path):
    """A filter bench run folder: its corner, header, netlist and the code its search found."""
    path = Path(path).resolve()
    log = path / "command.log"
    if not (path / "header.spice").exists() or not log.exists():
        sys.exit(f"predistort: {path} is not a filter bench run folder")
    codes = re.findall(r"^calibration: code\s+(\d+)", log.read_text(), re.M)
    if not codes:
        sys.exit(f"predistort: no code in {log}")
    corner = path.name
    if corner not in SUPPLY:
        sys.exit(f"predistort: unknown corner {corner}")
    # signoff's start-up file (models' OSDI libraries) lies in a spice folder above the run
    inits = [parent / "spice" for parent in path.parents if (parent / "spice" / ".spiceinit").exists()]
    if not inits:
        sys.exit(f"predistort: no spice/.spiceinit above {path}")
    return {"dir": path, "corner": corner, "vdd": SUPPLY[corner], "code": int(codes[-1]), "init": inits[0]}


def main():
    # each RUN_DIR is a filter bench run folder (build/signoff/.../spec/filter/CORNER), copied aside with
    # the bench's spice folder so that later runs of the bench do not empty it
    if len(sys.argv) < 3:
        sys.exit("usage: python3 sizing/predistort.py ITERATIONS RUN_DIR [RUN_DIR ...]")
    iterations = int(sys.argv[1])
    runs = [read_run(path) for path in sys.argv[2:]]

    # an extracted section B takes its resistors from the layout netlist, so only section A's knobs can move
    knobs = KNOBS
    if any(".subckt biquad_hq " in (run["dir"] / "cells.spice").read_text() for run in runs):
        knobs = [knob for knob in KNOBS if knob[0] == "A"]
        print("section B is extracted: its resistors are held", flush=True)
    WORK.mkdir(parents=True, exist_ok=True)
    start = {key: size_biquad.section(key, predistorted=False)[2] for key in CELLS}
    p = np.log([size_biquad.PREDISTORTION[key][name] for key, name in knobs])
    for iteration in range(iterations + 1):
        trials = [p] + [p + STEP * np.eye(len(knobs))[j] for j in range(len(knobs))]
        jobs = [(scaled(start, q, knobs), run, f"{iteration}_{j}_{run['corner']}")
                for j, q in enumerate(trials) for run in runs]
        with ProcessPoolExecutor(min(len(jobs), 5)) as pool:
            results = list(pool.map(response, *zip(*jobs)))
        per_trial = [results[j * len(runs):(j + 1) * len(runs)] for j in range(len(trials))]
        errors = [np.concatenate([r[0] for r in trial]) for trial in per_trial]
        for run, (_, figures) in zip(runs, per_trial[0]):
            print(iteration, run["corner"], {k: round(x, 3) for k, x in figures.items()}, flush=True)
        print(iteration, f"rms {np.sqrt(np.mean(errors[0] ** 2)):.4f}", flush=True)
        if iteration == iterations:
            break

        # damped Gauss-Newton step, at most 0.1 in any log factor
        jacobian = np.column_stack([(e - errors[0]) / STEP for e in errors[1:]])
        damping = 0.02 * np.mean(np.sum(jacobian ** 2, axis=0))
        step = np.linalg.solve(jacobian.T @ jacobian + damping * np.eye(len(knobs)), -jacobian.T @ errors[0])
        p = p + step * min(1.0, 0.1 / np.max(np.abs(step)))
    fitted = scaled(start, p, knobs)
    factors = {key: {n: round(fitted[key][n] / start[key][n], 4) for n in start[key]} for key in CELLS}
    print(json.dumps(factors))
    for key, cell in CELLS.items():
        for name, ohms in fitted[key].items():
            print(f"{cell} x{name.lower()}: {ohms:.0f} ohm, l={size_biquad.rppd_length(ohms):.2f}u")


if __name__ == "__main__":
    main()
