#!/usr/bin/env python3
import argparse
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
# R1 alone, and R2 with R16, with R12 following both so that the zero stays; then R12 alone, which moves
# the zero
KNOBS = [("A", "R1"), ("A", "R2"), ("B", "R1"), ("B", "R2"), ("A", "R12"), ("B", "R12")]
KNOB_RESISTORS = {"R1": ["R1", "R12"], "R2": ["R2", "R16", "R12"], "R12": ["R12"]}
STEP = 0.02
WORK = ROOT / "build" / "predistort"
SUPPLY = {"typical": 1.2, "slow": 1.08, "fast": 1.32}
JOBS = 2                 # ngspice runs at a time, each on one thread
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
        for n in KNOB_RESISTORS[name]:
            new[key][n] *= np.exp(x)
    return new


def subckt(text, cell):
    return re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.M | re.S | re.I)


def with_lengths(text, cell, values):
    """text with the length of each section resistor of cell drawn for its value in values."""
    found = subckt(text, cell)
    if not found:
        sys.exit(f"predistort: no subcircuit {cell}")
    body = found.group(0)
    for name, ohms in values.items():
        length = size_biquad.rppd_length(ohms)
        body, count = re.subn(rf"^(x{name.lower()}\s+\S+\s+\S+\s+\S+\s+rppd\s+w=\S+\s+l=)\S+",
                              rf"\g<1>{length:.3f}u", body, flags=re.M)
        if count != 1:
            sys.exit(f"predistort: no x{name.lower()} in {cell}")
    return text[:found.start()] + body + text[found.end():]


def extracted(netlist, cell):
    """Whether the run's netlist holds cell as an extracted layout, whose resistors the fit cannot resize.

    A schematic section there (signoff sim --schematic) has its trim arrays as instances and is resized
    in a copy of the netlist.
    """
    found = subckt(netlist, cell)
    return bool(found) and "trim_array" not in found.group(0)


def response(values, run, tag):
    """Cascade response and section B's fit at one corner, with the given section resistors."""
    from invel import bench, measure
    netlist = (run["dir"] / "cells.spice").read_text()
    for key, cell in CELLS.items():
        if subckt(netlist, cell) and not extracted(netlist, cell):
            netlist = with_lengths(netlist, cell, values[key])
        else:
            text = with_lengths((ROOT / "cells" / f"{cell}.spice").read_text(), cell, values[key])
            (WORK / f"{cell}_{tag}.spice").write_text(text)
    (WORK / f"cells_{tag}.spice").write_text(netlist)
    os.environ.update(SIGNOFF_DIR=str(WORK), SIGNOFF_HEADER=str(run["dir"] / "header.spice"),
                      SIGNOFF_NETLIST=str(WORK / f"cells_{tag}.spice"), SIGNOFF_VDD=str(run["vdd"]),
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
    figures["dip"] = measure.dip(f, h)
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
    parser = argparse.ArgumentParser(description="Refit the section resistor knobs on the filter's transistors.")
    parser.add_argument("iterations", type=int)
    parser.add_argument("runs", nargs="+", metavar="RUN_DIR")
    parser.add_argument("--knobs", type=float, nargs=len(KNOBS), metavar=tuple(f"{key}_{name}" for key, name in KNOBS),
                        help="start from these knob factors on top of the drawn predistortion")
    arguments = parser.parse_args()
    runs = [read_run(path) for path in arguments.runs]

    # an extracted section B takes its resistors from the layout netlist, so only section A's knobs can move
    knobs = KNOBS
    if any(extracted((run["dir"] / "cells.spice").read_text(), "biquad_hq") for run in runs):
        knobs = [knob for knob in KNOBS if knob[0] == "A"]
        print("section B is extracted: its resistors are held", flush=True)
    WORK.mkdir(parents=True, exist_ok=True)
    prototype = {key: size_biquad.section(key, predistorted=False)[2] for key in CELLS}
    drawn = {key: size_biquad.section(key)[2] for key in CELLS}
    given = dict(zip(KNOBS, arguments.knobs or [1.0] * len(KNOBS)))
    p = np.log([given[knob] for knob in knobs])
    for iteration in range(arguments.iterations + 1):
        # the last pass needs no Jacobian
        trials = [p] + ([p + STEP * np.eye(len(knobs))[j] for j in range(len(knobs))]
                        if iteration < arguments.iterations else [])
        jobs = [(scaled(drawn, q, knobs), run, f"{iteration}_{j}_{run['corner']}")
                for j, q in enumerate(trials) for run in runs]
        with ProcessPoolExecutor(min(len(jobs), JOBS)) as pool:
            results = list(pool.map(response, *zip(*jobs)))
        per_trial = [results[j * len(runs):(j + 1) * len(runs)] for j in range(len(trials))]
        errors = [np.concatenate([r[0] for r in trial]) for trial in per_trial]
        for run, (_, figures) in zip(runs, per_trial[0]):
            print(iteration, run["corner"], {k: round(x, 3) for k, x in figures.items()}, flush=True)
        print(iteration, f"rms {np.sqrt(np.mean(errors[0] ** 2)):.4f}, knobs "
              + ", ".join(f"{key} {name} {math.exp(x):.4f}" for (key, name), x in zip(knobs, p)), flush=True)
        if iteration == arguments.iterations:
            break

        # damped Gauss-Newton step, at most 0.1 in any log factor
        jacobian = np.column_stack([(e - errors[0]) / STEP for e in errors[1:]])
        damping = 0.02 * np.mean(np.sum(jacobian ** 2, axis=0))
        step = np.linalg.solve(jacobian.T @ jacobian + damping * np.eye(len(knobs)), -jacobian.T @ errors[0])
        p = p + step * min(1.0, 0.1 / np.max(np.abs(step)))
    fitted = scaled(drawn, p, knobs)
    # the table's factors, without the common centring factor
    factors = {key: {n: round(fitted[key][n] / prototype[key][n] / size_biquad.CENTRING, 4) for n in prototype[key]}
               for key in CELLS}
    print(json.dumps(factors))
    for key, cell in CELLS.items():
        for name, ohms in fitted[key].items():
            print(f"{cell} x{name.lower()}: {ohms:.0f} ohm, l={size_biquad.rppd_length(ohms):.2f}u")


if __name__ == "__main__":
    main()
