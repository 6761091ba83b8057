#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

from invel import bench, measure, model, model_blocks  # noqa: E402
import size_bias  # noqa: E402
import size_replica  # noqa: E402

CORNERS = ["typical", "slow", "fast"]
TRANSISTOR_CODES = (0, 16, 31)
WIDE_SWEEP = "ac dec 40 1meg 60meg"
SAMPLES = 2000
SEED = 20
INSTANCES = 20           # mismatch draws of each block in the deck of the sigmas
TARGET_HZ = 20.6e6
LIMIT = 0.04
DIP_DB = 0.5             # a dip past the edge level puts the -0.5 dB point inside the passband
COPY_SEARCH = (0.0, 0.05, 1e-4)      # copy sigma range and resolution of the search
REPLICA_LOAD_OHM = 1.2e3     # X load of the replica conveyor in the offset deck, as in the ccii bench
WORK = ROOT / "build" / "model"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "invel" / "spec" / "values.csv"
DOC = ROOT / "doc"
JOBS = 2
BUDGET_HEADINGS = {"replica": "Replica", "quantization": "Quantization", "conveyor": "Conveyors", "rout": "r_out",
                   "rest": "Rest", "total": "Total"}


class RunCorner:
    """A Corner read back from a run folder of the model bench."""

    def __init__(self, folder, name, vdd, work):
        self.dir = Path(work)
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = str(folder / "header.spice")
        self.netlist = str(folder / "cells.spice")
        self.vdd = vdd
        self.name = name
        self.vcm = bench.VCM_FRACTION * vdd


def say(text):
    print(f"model sweep: {text}", flush=True)


def figures_of(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = bench.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# BENCH RUNS
def run_bench(config, corner, schematic=False, reuse=False):
    """The model bench at one corner through signoff, in a folder of its own.

    With reuse, a finished run already in that folder is read back instead.
    """
    out = WORK / f"signoff_{corner}"
    folder = out / "spec" / "model" / corner
    if reuse and (folder / "command.log").exists():
        say(f"reusing the model bench run in {folder}")
    else:
        command = ["signoff", "sim", "-j", "1", config, "model", "--corner", corner, "--out", str(out)]
        command += ["--schematic"] if schematic else []
        say(" ".join(command))
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1800)
        (WORK / f"signoff_{corner}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not (folder / "command.log").exists():
            raise RuntimeError(f"signoff sim model at {corner} failed (exit {result.returncode}), see "
                               f"{WORK / f'signoff_{corner}.log'}")
    figures = figures_of(folder / "command.log")
    for name in ("edge_error_pct", "model_edge_mhz", "transistor_edge_mhz", "code", "model_inoise_na",
                 "transistor_inoise_na"):
        if name not in figures:
            raise RuntimeError(f"the model bench printed no {name} at {corner}")
    search = model_blocks.read_search(folder / "model_search.json")
    inits = out / "spice"
    if not (inits / ".spiceinit").exists():
        raise RuntimeError(f"no spice/.spiceinit in {out}")
    return {"folder": folder, "figures": figures, "search": search, "init": inits, "vdd": search["vdd"]}


def corner_model(run, corner):
    rc = RunCorner(run["folder"], corner, run["vdd"], WORK / corner)
    files = {group: run["folder"] / f"model_blocks_{group}.txt" for group in ("conveyors", "resistors", "arrays")}
    _, groups = model_blocks.block_deck(rc, files)
    filt, conveyors, resistors = model_blocks.read_blocks(rc, files, groups)
    return rc, filt, conveyors, resistors


def with_init(run):
    os.environ["SPICE_USERINIT_DIR"] = str(run["init"])


# MISMATCH DECK
def mismatch_header(text):
    """The corner's header with the kit's mismatch libraries in place of the plain ones."""
    swapped, count = re.subn(r"^(\.lib\s+\S+cornerMOSlv\.lib\s+mos_\w+?)$", r"\1_mismatch", text, flags=re.M)
    for lib in ("cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT"):
        swapped, more = re.subn(rf"^(\.lib\s+\S+{lib}\.lib\s+\w+?)$", r"\1_mismatch", swapped, flags=re.M)
        count += more
    if count != 5:
        raise RuntimeError(f"mismatch header: {count} of 5 libraries found")
    return swapped


def mismatch_deck(rc, header, record):
    vcm = rc.vcm
    lines, saves, echoes = [], [], []
    for k in range(INSTANCES):
        for variant in ("ccii", "ccii_single"):
            body, vectors = model_blocks.conveyor_lines(variant, f"{variant}_{k}", "x", f"ib_{variant}_{k}", vcm)
            lines += body + [f"iib_{variant}_{k} ib_{variant}_{k} 0 10u"]
            saves += vectors
        # replica conveyor's Y-to-X offset into its own R1
        lines += [f"vyr_{k} yr_{k} 0 {vcm:.4f}",
                  f"xrep_{k} yr_{k} xr_{k} xr_{k} zr_{k} ibr_{k} vdda 0 ccii_replica",
                  f"iibr_{k} ibr_{k} 0 10u",
                  f"rlr_{k} xr_{k} cm {REPLICA_LOAD_OHM:g}",
                  f"vzr_{k} zr_{k} cm 0"]
        echoes.append(f'let offset_{k} = v(xr_{k}) - v(cm)\necho "offset {k} $&offset_{k}"')
        for key, cell in bench.SECTIONS.items():
            for name in bench.RESISTORS:
                body, vectors = model_blocks.resistor_lines(
                    f"{key}{name}_{k}", f"0 rppd {bench.geometry(cell, name)} b=0", vcm)
                lines += body
                saves += vectors
        body, vectors = model_blocks.resistor_lines(f"replica_{k}", "0 replica_r1", vcm)
        lines += body
        saves += vectors
        bits = " ".join("vddd" if (15 >> i) & 1 else "0" for i in range(5))
        lines += [f"vtrim_{k} trim_{k} 0 dc {vcm:.4f} ac 1", f"xtrim_{k} trim_{k} {bits} 0 trim_array"]
        saves.append(f"i(vtrim_{k})")
    control = ("op\n" + "\n".join(echoes) + "\n"
               + "ac lin 1 1meg 1meg\n"
               + f"wrdata {record} {' '.join(saves)}\n")
    deck = (f"Mismatch of the model's block parameters\n"
            f"{header}\n"
            f".include {rc.netlist}\n"
            f".include {ROOT / 'cells' / 'replica.spice'}\n"
            f"vdda vdda 0 {{vdd}}\n"
            f"vddd vddd 0 {{vddd}}\n"
            f"vcm cm 0 {vcm:.4f}\n"
            + "\n".join(lines) + "\n"
            + bench.control_section(saves + [f"v(xr_{k})" for k in range(INSTANCES)] + ["v(cm)"], control))
    return deck, saves


def mismatch_sigmas(rc):
    header = mismatch_header(Path(rc.header).read_text())
    record = rc.dir / "mismatch_ac.txt"
    deck, saves = mismatch_deck(rc, header, record)
    text = bench.run(rc, deck, "mismatch", minutes=10)
    data = bench.read_columns(record, 3 * len(saves))
    values = {name: data[0, 3 * i + 1] + 1j * data[0, 3 * i + 2] for i, name in enumerate(saves)}
    offsets = [float(m.group(2)) for m in re.finditer(r"^offset (\d+) ([-+0-9.eE]+)", text, re.M)]
    if len(offsets) != INSTANCES:
        raise RuntimeError(f"mismatch deck: {len(offsets)} replica offsets of {INSTANCES}")

    def gain(variant, k, copy):
        tag = f"{variant}_{k}"
        return abs(-values[f"i(vz{copy}_{tag})"] / values[f"i(vax_{tag})"])

    def ohms(tag):
        return abs(1 / values[f"i(vrb_{tag})"])

    ccii = np.array([[gain("ccii", k, 0), gain("ccii", k, 1)] for k in range(INSTANCES)])
    single = np.array([gain("ccii_single", k, 0) for k in range(INSTANCES)])
    resistors = {}
    for key in bench.SECTIONS:
        for name in bench.RESISTORS:
            r = np.array([ohms(f"{key}{name}_{k}") for k in range(INSTANCES)])
            resistors[key + name] = float(np.std(r, ddof=1) / np.mean(r))
    replica_r = np.array([ohms(f"replica_{k}") for k in range(INSTANCES)])
    arrays = np.array([(-values[f"i(vtrim_{k})"]).imag / (2 * math.pi * 1e6) for k in range(INSTANCES)])
    return {
        "ccii_mean": (ccii / ccii.mean(axis=0)).mean(axis=0).tolist(),
        "ccii_cov": np.cov((ccii / ccii.mean(axis=0)).T).tolist(),
        "single_sigma": float(np.std(single, ddof=1) / np.mean(single)),
        "resistors": resistors,
        "replica_r_sigma": float(np.std(replica_r, ddof=1) / np.mean(replica_r)),
        "array_sigma": float(np.std(arrays, ddof=1) / np.mean(arrays)),
        "replica_offset_v": float(np.std(offsets, ddof=1)),
    }


def comparator_sigma(config):
    """Offset sigma of the comparator bench's own 30 samples at typical, through signoff."""
    out = WORK / "signoff_comparator"
    command = ["signoff", "sim", "-j", str(JOBS), config, "comparator", "--corner", "typical", "--out", str(out)]
    say(" ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=3600)
    (WORK / "signoff_comparator.log").write_text(result.stdout + result.stderr)
    offsets = []
    for folder in sorted((out / "spec" / "comparator").glob("typical_sample_*")):
        log = folder / "run.log"
        match = re.search(r"^offset_mv\s*=\s*([-+0-9.eE]+)", log.read_text(), re.M) if log.exists() else None
        if not match:
            raise RuntimeError(f"comparator sample {folder.name} printed no offset")
        offsets.append(float(match.group(1)))
    if len(offsets) < 10:
        raise RuntimeError(f"comparator bench gave {len(offsets)} samples (exit {result.returncode})")
    return float(np.std(offsets, ddof=1)) * 1e-3, len(offsets)


# MONTE CARLO
def replica_of(run, filt, rc):
    """The model's replica fitted to the search's trial ramps, against the tap that the search read."""
    array_c = (filt.array_y[:, 0] / (2j * math.pi * filt.freqs[0])).real
    trials = run["search"]["trials"]
    tap = float(np.mean([volts for _, _, volts in trials]))
    return model.fit_replica([(code, ramp) for code, ramp, _ in trials], array_c, model_blocks.REPLICA_ARRAYS,
                             model_blocks.replica_wire(), size_bias.VRST * rc.vdd, tap)


def budget_of(run, filt, resistors):
    """The edge budget by term at the code that the transistors' search found, as the model bench prints it."""
    balance, on_target, _ = model_blocks.replica_codes(filt, resistors["replica"].ohms.real[0],
                                                       model_blocks.replica_wire(), run["search"]["trials"],
                                                       size_replica.target())
    terms = model.edge_budget(filt, run["search"]["code"], balance, on_target, model_blocks.predistortion_factors())
    return dict(terms, balance=balance, on_target=on_target)


def copy_spread(sigmas, copy_sigma=None):
    """CCII S's copy covariance and CCII 1's copy sigma, from the deck or all at copy_sigma.

    With copy_sigma the deck's correlation between S's two copies is kept, since both share the X
    device. The output copy sets no coefficient and keeps the deck's sigma.
    """
    cov = np.asarray(sigmas["ccii_cov"], dtype=float)
    if copy_sigma is None:
        return cov, sigmas["single_sigma"]
    if not math.isfinite(copy_sigma) or copy_sigma < 0:
        raise ValueError(f"model: copy sigma {copy_sigma!r} is not a finite positive fraction")
    spread = np.sqrt(np.diag(cov))
    return cov / np.outer(spread, spread) * copy_sigma ** 2, copy_sigma


def sample_filter(filt, sigmas, rng, copy_sigma=None):
    """One mismatch draw of the coefficient copies, the section resistors and the capacitor nodes."""
    cov, single = copy_spread(sigmas, copy_sigma)

    def section(part, key):
        gains = rng.multivariate_normal(sigmas["ccii_mean"], cov)
        resistors = {name: getattr(part, name).scaled(1 + sigmas["resistors"][key + name] * rng.standard_normal())
                     for name in bench.RESISTORS}
        # C1 and C2 are sums of independent arrays
        c_scale = tuple(1 + sigmas["array_sigma"] / math.sqrt(n) * rng.standard_normal()
                        for n in (part.arrays_c1, part.arrays_c2))
        return replace(part, s=part.s.scaled(list(gains)), one=part.one.scaled([1 + single * rng.standard_normal()]),
                       c_scale=c_scale, **resistors)

    out = filt.out.scaled([1 + sigmas["single_sigma"] * rng.standard_normal()])
    return replace(filt, a=section(filt.a, "a"), b=section(filt.b, "b"), out=out)


def monte_carlo(filt, replica, sigmas, comparator_v, vcm, rng, copy_sigma=None):
    """Edge, code and passband dip of each sample, and the count of samples without an edge.

    copy_sigma sets every coefficient copy's gain sigma in place of the deck's.
    """
    edges, codes, dips, failures = [], [], [], 0
    for _ in range(SAMPLES):
        sampled = sample_filter(filt, sigmas, rng, copy_sigma)
        r_scale = 1 + sigmas["replica_r_sigma"] * rng.standard_normal()
        charge = (1 + sigmas["replica_offset_v"] * rng.standard_normal() / vcm) / r_scale
        c_scale = 1 + sigmas["array_sigma"] / math.sqrt(model_blocks.REPLICA_ARRAYS) * rng.standard_normal()
        code = replica.search(offset=comparator_v * rng.standard_normal(), c_scale=c_scale, charge_scale=charge)
        codes.append(code)
        gain = model.response(sampled, code)
        dips.append(measure.dip(sampled.freqs, gain))
        try:
            edges.append(measure.edge(sampled.freqs, gain))
        except ValueError:
            failures += 1
            edges.append(float("nan"))
    return np.array(edges), np.array(codes), failures, np.array(dips)


def largest_copy_sigma(filt, replica, sigmas, comparator_v, vcm, seed, span=COPY_SEARCH, allowed=0):
    """The largest common copy sigma at which no more than allowed samples dip past DIP_DB, by bisection.

    Every trial draws the same samples from seed, so the copies' deviations scale with the sigma and the
    count of dipping samples rises with it. Returns the sigma (None when exact copies already dip more) and
    the trials as (sigma, dipping samples, deepest dip in dB, samples outside the edge limit).
    """
    trials = []

    def dipping(copy_sigma):
        edges, _, _, dips = monte_carlo(filt, replica, sigmas, comparator_v, vcm, np.random.default_rng(seed),
                                        copy_sigma)
        outside = int(np.sum(~(np.abs(edges / TARGET_HZ - 1) <= LIMIT)))
        trials.append((copy_sigma, int(np.sum(dips > DIP_DB)), float(dips.max()), outside))
        say(f"copy sigma {100 * copy_sigma:.3f}%: {trials[-1][1]} of {SAMPLES} samples dip past {DIP_DB} dB "
            f"(deepest {trials[-1][2]:.3f} dB), {outside} outside the edge limit")
        return trials[-1][1] > allowed

    low, high, resolution = span
    if dipping(low):
        return None, trials
    if not dipping(high):
        return high, trials
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if dipping(middle):
            high = middle
        else:
            low = middle
    return low, trials


# TRIM SWEEP
def trim_sweep(filt):
    edges = []
    for code in range(model_blocks.CODES):
        try:
            edges.append(model.edge(filt, code))
        except ValueError:
            edges.append(float("nan"))
    return edges


def transistor_points(run, rc, codes):
    """Transistor edges at a few codes, two runs at a time."""
    def one(code):
        freqs, response = model_blocks.transistor_response(rc, code, f"transistor_{code}", WIDE_SWEEP)
        return measure.edge(freqs, response)

    with ThreadPoolExecutor(JOBS) as pool:
        return dict(zip(codes, pool.map(one, codes)))


def signoff_samples():
    """The edge row's transistor samples of the last sign-off run, and where they were read.

    values.csv gives one line a corner for a sampled row, so each sample's edge is read from its
    own run folder beside it.
    """
    if not SIGNOFF_VALUES.exists():
        return None, f"{SIGNOFF_VALUES.relative_to(ROOT)} is missing"
    logs = sorted(SIGNOFF_VALUES.parent.glob("filter/*_sample_*/command.log"))
    edges = [figures_of(log).get("edge_mhz") for log in logs]
    if not logs or None in edges:
        return None, f"no sample of the edge row with an edge_mhz beside {SIGNOFF_VALUES.relative_to(ROOT)}"
    return edges, f"{len(edges)} samples of the edge row in {SIGNOFF_VALUES.parent.relative_to(ROOT)}/filter"


# PLOTS
def plots(results, samples):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        result = results[corner]
        axes.plot(range(model_blocks.CODES), np.array(result["sweep"]) / 1e6, color=colour, label=f"{corner}, model")
        points = result["transistor_codes"]
        axes.plot([int(c) for c in points], np.array(list(points.values())) / 1e6, "o", color=colour,
                  label=f"{corner}, transistors")
    axes.axhspan(TARGET_HZ * (1 - LIMIT) / 1e6, TARGET_HZ * (1 + LIMIT) / 1e6, color="0.9", zorder=0)
    axes.set_xlabel("trim code")
    axes.set_ylabel("-0.5 dB edge (MHz)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "model_trim_sweep.png")
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    # wide enough for the samples whose edge falls into the passband dip
    bins = np.arange(12.0, 23.01, 0.25)
    for corner, colour in zip(CORNERS, ("C0", "C1", "C2")):
        edges = np.array(results[corner]["mc_edges"]) / 1e6
        edges = np.clip(edges[np.isfinite(edges)], bins[0], bins[-1])
        axes.hist(edges, bins=bins, histtype="step", color=colour, weights=np.full(edges.size, 1 / edges.size),
                  label=f"{corner}, model")
    if samples:
        axes.plot(samples, np.full(len(samples), 0.01), "kx", label="sign-off samples, transistors")
    axes.axvline(TARGET_HZ * (1 - LIMIT) / 1e6, color="0.5", ls="--")
    axes.axvline(TARGET_HZ * (1 + LIMIT) / 1e6, color="0.5", ls="--")
    axes.set_xlabel("-0.5 dB edge after calibration (MHz)")
    axes.set_ylabel("share of samples")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOC / "model_edge_histogram.png")
    plt.close(figure)


# REPORT
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def mhz(hz):
    return f"{hz / 1e6:.2f}" if np.isfinite(hz) else "none"


def write_doc(config, results, comparator, samples, source, failures, started):
    lines = ["# Model of the filter", "",
             f"This note is generated by invel/model_sweep.py (`make model`), from the run that started on "
             f"{started} UTC with {config}. It is rewritten by every run, so it is not edited by hand.", "",
             "The model cascades the two direct-form-II sections and the output conveyor as their equations, with "
             "every term taken from block decks at the same corner: each conveyor variant as a two-port by .ac "
             "(complex Z_X, Y-to-X transfer, each copy's gain, the z output admittance and the Y input "
             "admittance), each section resistor as an rppd pi by .ac, and the wire and extracted capacitance on "
             "every node. The trim arrays of section A and of the replica are one schematic array measured by "
             ".ac at every code. Section B's arrays are taken out of its extracted netlist with the capacitance "
             "on their own nets and measured the same way, because their bottom-plate and bit-line coupling "
             "changes with the code. The calibration code comes from the replica of the model, whose ramp is "
             "fitted to the trial ramps of the transistor search at that corner, and from the comparator's "
             "offset.", "",
             "The noise term uses the same equations. Every section resistor and trim array makes 4kT Re(Y) at "
             "the corner's temperature, with the series and shunt parts of a pi as separate sources. Each "
             "conveyor variant's noise comes from a .noise deck at the same bias, as a voltage in series with Y "
             "(the open X's noise over the Y-to-X transfer) and a current at each z output. The vcm tap's noise "
             "drives every Y on vcm at once. Each source is injected where it sits, carried to iout by the "
             "model's transfers, referred to the input by the signal's own transfer and integrated from 10 kHz "
             "to 20 MHz, as the noise bench does.", ""]

    lines += ["## Nominal corners", "",
              "The model bench (`model`) runs the blocks, the trim search on the calibration path and the top "
              "cell's .ac and .noise at the code found, with section B extracted. The edge row of the model holds "
              "the model within 2% of the transistors. The noise has no row of its own.", ""]
    rows = []
    for corner in CORNERS:
        result = results.get(corner)
        if not result:
            rows.append([corner, "failed", "", "", "", "", "", "", ""])
            continue
        fig = result["figures"]
        rows.append([corner, int(fig["code"]), result["replica_code"], f"{fig['model_edge_mhz']:.2f}",
                     f"{fig['transistor_edge_mhz']:.2f}", f"{fig['edge_error_pct']:.2f}",
                     f"{result['replica_rms_mv']:.2f}", f"{fig['model_inoise_na']:.0f}",
                     f"{fig['transistor_inoise_na']:.0f}"])
    lines += [table(["Corner", "Code (transistors)", "Code (model replica)", "Model edge (MHz)",
                     "Transistor edge (MHz)", "Error (%)", "Replica fit rms (mV)", "Model noise (nA)",
                     "Transistor noise (nA)"], rows), ""]

    lines += ["## Edge budget", "",
              "The model bench splits the model's edge at the code found into terms, in percent of 20.6 MHz. "
              "The replica term is the edge at the replica's balance code (where its ramp meets the reference "
              "tap, between the trials of the transistor search) against the edge at the code where its R1 C1 "
              "sits on its target. The reference tap is set half an LSB high so that the search rounds, so this "
              "term carries about -0.9% by design and the quantization term (code found against balance) is "
              "always positive. The section resistors are predistorted for the conveyors (factors in "
              "sizing/size_biquad.py), so the conveyor term takes the model as built against the model with "
              "ideal conveyors (Z_X, Y-to-X gain and phase, copies, Y-to-Z feedthrough and Y input) and every "
              "section resistor divided by its factor: the conveyors net of their predistortion. The parts are "
              "not split, since each made ideal alone dipped the passband past 0.5 dB or peaked it, with or "
              "without the factors, in the model at typical. The r_out term takes the model as built against "
              "the same model with the z outputs' conductance removed. The rest closes the sum: wire and "
              "extracted capacitance, the z outputs' capacitance, the resistors' shunt capacitance, the edge "
              "centring, and the share of the factors that compensates those.", ""]
    rows = []
    for corner in CORNERS:
        terms = results.get(corner, {}).get("budget")
        if not terms:
            rows.append([corner] + ["failed"] * (2 + len(model.BUDGET_TERMS)))
            continue
        rows.append([corner, f"{terms['balance']:.2f}", f"{terms['on_target']:.2f}"]
                    + [f"{terms[name]:+.2f}" for name in model.BUDGET_TERMS])
    lines += [table(["Corner", "Balance code", "Code on target"]
                    + [f"{BUDGET_HEADINGS[name]} (%)" for name in model.BUDGET_TERMS], rows), ""]

    lines += ["## Trim sweep", "",
              "The edge at every code, from the model, with the transistors at a few codes beside it "
              "(![trim sweep](model_trim_sweep.png)).", ""]
    rows = []
    for code in range(model_blocks.CODES):
        row = [code]
        for corner in CORNERS:
            result = results.get(corner)
            if not result:
                row.append("failed")
                continue
            cell = mhz(result["sweep"][code])
            if code in result["transistor_codes"]:
                cell += f" ({mhz(result['transistor_codes'][code])})"
            row.append(cell)
        rows.append(row)
    lines += [table(["Code"] + [f"{c}, model (transistors) MHz" for c in CORNERS], rows), ""]

    lines += ["## Monte Carlo after calibration", "",
              f"Each corner draws {SAMPLES} samples (seed {SEED} plus the corner's index). A sample draws the "
              "three coefficient copies of every section and the output copy, every section resistor, C1 and C2 "
              "of each section, the replica's R1 and C1, its conveyor's Y-to-X offset and the comparator's "
              "offset. The code is then the one that the model's replica and comparator find, and the edge is "
              "taken at that code.", "",
              f"The sigmas come from a mismatch deck of the model's own at each corner, with the kit's mismatch "
              f"libraries and {INSTANCES} instances of each block. The comparator's offset sigma comes from the "
              f"comparator bench's {comparator[1]} samples at typical and is applied at every corner. Z_X, the "
              "Y-to-X transfer and the copies' phase are held at their nominal values.", ""]
    rows = []
    for corner in CORNERS:
        result = results.get(corner)
        if not result:
            rows.append([corner] + ["failed"] * 8)
            continue
        s = result["sigmas"]
        copy_sigma = np.sqrt(np.diag(s["ccii_cov"]))
        edges = np.array(result["mc_edges"])
        good = edges[np.isfinite(edges)]
        inside = np.mean(np.abs(edges / TARGET_HZ - 1) <= LIMIT) if edges.size else float("nan")
        rows.append([corner, f"{100 * copy_sigma[0]:.2f} / {100 * copy_sigma[1]:.2f} / {100 * s['single_sigma']:.2f}",
                     f"{100 * s['array_sigma']:.3f}", f"{100 * s['replica_r_sigma']:.3f}",
                     f"{1e3 * s['replica_offset_v']:.2f}",
                     f"{good.mean() / 1e6:.2f} ({100 * good.std() / good.mean():.2f}%)" if good.size else "none",
                     f"{min(result['mc_codes'])} to {max(result['mc_codes'])}",
                     f"{100 * inside:.1f}%", result["mc_failures"]])
    lines += [table(["Corner", "Copy sigma S z1 / S z2 / CCII 1 (%)", "Array sigma (%)", "Replica R1 sigma (%)",
                     "Replica offset (mV)", "Edge mean (sigma)", "Codes", "Within 4% of 20.6 MHz",
                     "Samples without an edge"], rows), "",
              f"The comparator's offset sigma is {1e3 * comparator[0]:.2f} mV. "
              "The histogram (![edge histogram](model_edge_histogram.png)) shows the model's samples of the "
              "three corners together with "
              + (f"the transistor samples of the last sign-off run ({source})." if samples
                 else f"no transistor samples, because {source}."), ""]

    lines += ["## Limits of the model", "",
              "- The conveyors of section B are the schematic cells, while the transistor run uses the extracted "
              "core. Extracted capacitance is added on every node of section B, with the far end of a coupling "
              "capacitor taken as ground.",
              "- The replica's spread comes from its R1, its arrays and its conveyor's offset alone. Its swap "
              "residue and switch charge are not drawn.",
              "- The current into Y that follows the X current, and the effect of a z output's voltage on X, are "
              "left out.",
              "- Each conveyor's Y-referred noise and its z currents are taken as uncorrelated. Every conveyor "
              "draws its bias mirror's noise on its own, while in the top cell the mirrors share one reference "
              "branch.",
              "- Noise is taken at the idle operating point, as in the noise bench, and is not drawn in the Monte "
              "Carlo.", ""]
    lines += ["## Failures of this run", ""]
    lines += [f"- {text}" for text in failures] if failures else ["None."]
    (DOC / "model.md").write_text("\n".join(lines) + "\n")


# MODEL REFIT
# The same knobs as sizing/predistort.py: R1 with R12, and R2 with R16 and R12, so that the zeros stay,
# and then R12 alone, which moves each section's zero. The cost holds the stopband and every corner's
# edge inside EDGE_BAND, then centres the edges on the target and lowers the worst ripple, and last pulls
# section B's own Q towards its prototype. With a ripple cap the worst ripple is held below the cap
# instead, and section B's Q is pulled up with CAPPED_Q_WEIGHT, since a low ripple weight alone lets the
# fit settle on a section B of Q 2.1.
REFIT_KNOBS = [("a", "R1"), ("a", "R2"), ("b", "R1"), ("b", "R2"), ("a", "R12"), ("b", "R12")]
KNOB_RESISTORS = {"R1": ["r1", "r12"], "R2": ["r2", "r16", "r12"], "R12": ["r12"]}
# The model reads the stopband to 200 MHz only with --wide, else to its sweep's 60 MHz end. At 40.0 MHz
# it is interpolated, because the filter bench's grid has no point between 39.95 and 41.11 MHz and the
# response falls about 2.5 dB a MHz there.
# The model read the stopband at slow 0.35 dB above the transistors at 40.0 MHz with the schematic core
# and 0.6 dB above at 53 MHz with the drawn one.
REFIT_ATTEN_DB = 36.0
EDGE_BAND = (19.95, 21.25)  # MHz, inside the 4% window
RIPPLE_WEIGHT = 10.0        # per dB of the worst corner's ripple
# The conveyors are sized for 70 uA at the filter bench's 40 uA input peak. The model's estimate reads
# up to 2 uA below the bench's, so it is held 5 uA below.
X_INPUT_PEAK_A = 40e-6
X_CURRENT_UA = 65.0
X_CURRENT_WEIGHT = 1.0      # per uA over
CENTRE_WEIGHT = 30.0        # per unit of log between the extreme corners' centre and the target
B_Q = 3.038
Q_WEIGHT = 0.5
CAPPED_RIPPLE_WEIGHT = 0.5
CAPPED_Q_WEIGHT = 20.0
REFIT_ITERATIONS = 250
REFIT_RESTARTS = 3
WIDE_BLOCK_SWEEP = "ac dec 40 1meg 300meg"


def refitted(filt, p):
    """The filter with the resistor knobs p (natural log of each knob's factor) applied."""
    scales = {"a": {name: 1.0 for name in model.RESISTOR_NAMES}, "b": {name: 1.0 for name in model.RESISTOR_NAMES}}
    for (key, knob), x in zip(REFIT_KNOBS, p):
        for name in KNOB_RESISTORS[knob]:
            scales[key][name] *= math.exp(x)

    def section(key, part):
        return replace(part, **{name: getattr(part, name).scaled(scales[key][name]) for name in model.RESISTOR_NAMES})

    return replace(filt, a=section("a", filt.a), b=section("b", filt.b))


def section_q(filt, code, key="b"):
    """Q of one section alone, driven by a current into its summing node, fitted from 2 to 100 MHz."""
    band = (filt.freqs > 2e6) & (filt.freqs < 100e6)
    out = model.section_response(getattr(filt, key), 2 * math.pi * filt.freqs, code, 0.0)["out"]
    return measure.fit_biquad(filt.freqs[band], out[band])["q"]


def nominal_figures(filt, code):
    gain = model.response(filt, code)
    try:
        edge = measure.edge(filt.freqs, gain) / 1e6
    except ValueError:
        edge = float("nan")
    return {"edge_mhz": edge, "ripple_db": measure.ripple(filt.freqs, gain), "dip_db": measure.dip(filt.freqs, gain),
            "atten_db": stopband(filt.freqs, gain), "b_q": section_q(filt, code), "ix_ua": peak_x_current(filt, code)}


def peak_x_current(filt, code):
    """Largest current through a section resistor up to 100 MHz, in uA at the filter bench's input peak.

    The summing node and the next section's input are taken as virtual ground.
    """
    omega = 2 * math.pi * filt.freqs
    a = model.section_response(filt.a, omega, code, 1 / bench.SOURCE_OHM)
    b = model.section_response(filt.b, omega, code, a["y_out"] + 1j * omega * filt.wire["sab"], {"s": a["out"]})
    i_in = 1 - a["v_s"] / bench.SOURCE_OHM
    peaks = []
    for part, state in ((filt.a, a), (filt.b, b)):
        into_s = state["v_s"]
        for across, resistor in ((state["v1"] - into_s, part.r1), (state["v2"] - into_s, part.r2),
                                 (state["v2"], part.r16), (state["t"], part.rt)):
            peaks.append(np.max(np.abs(across / resistor.ohms / i_in)[filt.freqs <= 100e6]))
    return 1e6 * X_INPUT_PEAK_A * max(peaks)


def stopband(freqs, gain):
    """Least attenuation from 40.0 MHz to 200 MHz or the sweep's end, with 40.0 MHz itself interpolated."""
    rel = measure.relative_db(freqs, gain, measure.REFERENCE_HZ)
    at_edge = np.interp(np.log(40e6), np.log(freqs), rel)
    return min(-at_edge, measure.attenuation(freqs, gain, 40e6, min(200e6, freqs[-1])))


def refit_cost(filters, codes, p, ripple_cap=None, atten_db=REFIT_ATTEN_DB):
    figures = [nominal_figures(refitted(filt, p), code) for filt, code in zip(filters, codes)]
    edges = np.array([f["edge_mhz"] * 1e6 for f in figures])
    if not np.all(np.isfinite(edges)):
        return 1e3
    centre = 0.5 * (edges.max() + edges.min())
    cost = 100 * max(0.0, atten_db - min(f["atten_db"] for f in figures))
    cost += 100 * (max(0.0, EDGE_BAND[0] - edges.min() / 1e6) + max(0.0, edges.max() / 1e6 - EDGE_BAND[1]))
    cost += CENTRE_WEIGHT * abs(math.log(centre / TARGET_HZ))
    ripple = max(f["ripple_db"] for f in figures)
    cost += X_CURRENT_WEIGHT * max(0.0, max(f["ix_ua"] for f in figures) - X_CURRENT_UA)
    q_error = np.mean([abs(math.log(f["b_q"] / B_Q)) for f in figures])
    if ripple_cap is None:
        return cost + RIPPLE_WEIGHT * ripple + Q_WEIGHT * q_error
    return cost + 100 * max(0.0, ripple - ripple_cap) + CAPPED_RIPPLE_WEIGHT * ripple + CAPPED_Q_WEIGHT * q_error


def nelder_mead(cost, start, step=0.05, iterations=300):
    points = [np.array(start, dtype=float)] + [start + step * row for row in np.eye(len(start))]
    values = [cost(x) for x in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points, values = [points[i] for i in order], [values[i] for i in order]
        centroid = np.mean(points[:-1], axis=0)
        reflected = 2 * centroid - points[-1]
        value = cost(reflected)
        if value < values[0]:
            expanded = 3 * centroid - 2 * points[-1]
            grown = cost(expanded)
            points[-1], values[-1] = (expanded, grown) if grown < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = 0.5 * (centroid + points[-1])
            shrunk = cost(contracted)
            if shrunk < values[-1]:
                points[-1], values[-1] = contracted, shrunk
            else:
                points = [points[0] + 0.5 * (x - points[0]) for x in points]
                values = [cost(x) for x in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def model_refit(filters, codes, start=None, sections="ab", ripple_cap=None, atten_db=REFIT_ATTEN_DB):
    """Common resistor knobs over the corners, by a simplex search on the model alone.

    Only the knobs of the sections given move; the others stay at start.
    """
    p = np.zeros(len(REFIT_KNOBS)) if start is None else np.array(start, dtype=float)
    free = np.array([key in sections for key, _ in REFIT_KNOBS])

    def cost(q):
        full = p.copy()
        full[free] = q
        return refit_cost(filters, codes, full, ripple_cap, atten_db)

    # a fresh simplex around the best point, since the cost has shallow valleys that one simplex stalls in
    for restart in range(REFIT_RESTARTS):
        q, value = nelder_mead(cost, p[free], step=0.1, iterations=REFIT_ITERATIONS)
        p[free] = q
        say(f"refit {restart}: cost {value:.4f}, knobs " + knob_text(p))
    return p


def knob_text(p):
    return ", ".join(f"{key.upper()} {knob} {math.exp(x):.4f}" for (key, knob), x in zip(REFIT_KNOBS, p))


def wide_model(run, corner):
    """The corner's model from its block decks swept again to 300 MHz, for the stopband."""
    rc = RunCorner(run["folder"], corner, run["vdd"], WORK / f"wide_{corner}")
    sweep = model_blocks.SWEEP
    model_blocks.SWEEP = WIDE_BLOCK_SWEEP
    try:
        files, groups = model_blocks.run_blocks(rc)
    finally:
        model_blocks.SWEEP = sweep
    return model_blocks.read_blocks(rc, files, groups)[0]


def single_feedthrough(filt, factor):
    """The filter with CCII 1's Y-to-z feedthrough divided by factor in both sections."""
    def section(part):
        return replace(part, one=replace(part.one, gammas=[g / factor for g in part.one.gammas]))

    return replace(filt, a=section(filt.a), b=section(filt.b))


# COPY SEARCH
def corner_context(config, corner, schematic, reuse, rout_factor=1.0):
    run = run_bench(config, corner, schematic, reuse)
    with_init(run)
    rc, filt, _, resistors = corner_model(run, corner)
    if rout_factor != 1.0:
        filt = model.with_conveyors(filt, lambda conveyor: model.with_rout(conveyor, rout_factor))
        say(f"{corner}: every z output's conductance and Y-to-z feedthrough divided by {rout_factor:g}")
    replica, _ = replica_of(run, filt, rc)
    budget = budget_of(run, filt, resistors)
    say(f"{corner}: edge budget " + ", ".join(f"{name} {budget[name]:+.2f}%" for name in model.BUDGET_TERMS)
        + f" (balance code {budget['balance']:.2f}, on target {budget['on_target']:.2f})")
    return {"corner": corner, "run": run, "rc": rc, "filt": filt, "replica": replica, "budget": budget}


def copy_search(context, comparator, schematic=False, knobs=None):
    """The largest common copy sigma at one corner, from the model bench and the mismatch deck there.

    knobs (from model_refit) resize the section resistors of the model before the search.
    """
    corner, run, rc, replica = context["corner"], context["run"], context["rc"], context["replica"]
    filt = context["filt"] if knobs is None else refitted(context["filt"], knobs)
    budget = context["budget"]
    if knobs is not None:
        factors = {key: {name: value for name, value in section.items()}
                   for key, section in model_blocks.predistortion_factors().items()}
        for (key, knob), x in zip(REFIT_KNOBS, knobs):
            for name in KNOB_RESISTORS[knob]:
                factors[key][name] *= math.exp(x)
        budget = dict(model.edge_budget(filt, run["search"]["code"], budget["balance"], budget["on_target"], factors),
                      balance=budget["balance"], on_target=budget["on_target"])
        say(f"{corner}: refitted edge budget "
            + ", ".join(f"{name} {budget[name]:+.2f}%" for name in model.BUDGET_TERMS))
    with_init(run)
    sigmas = mismatch_sigmas(rc)
    deck_sigma = np.sqrt(np.diag(sigmas["ccii_cov"]))
    correlation = sigmas["ccii_cov"][0][1] / (deck_sigma[0] * deck_sigma[1])
    say(f"{corner}: deck copy sigma S z1 / S z2 / CCII 1 {100 * deck_sigma[0]:.2f} / {100 * deck_sigma[1]:.2f} / "
        f"{100 * sigmas['single_sigma']:.2f}%, S copies correlated {correlation:.2f}")
    seed = SEED + CORNERS.index(corner)
    nominal = model.response(filt, run["search"]["code"])
    found, trials = largest_copy_sigma(filt, replica, sigmas, comparator, rc.vcm, seed)
    # with dips at exact copies, the sigma that adds none to them still says how much the copies take
    exact = trials[0][1]
    adding = largest_copy_sigma(filt, replica, sigmas, comparator, rc.vcm, seed, allowed=exact)[0] if exact else found
    edges, _, _, dips = monte_carlo(filt, replica, sigmas, comparator, rc.vcm, np.random.default_rng(seed))
    result = {"corner": corner, "code": run["search"]["code"], "largest_copy_sigma": found,
              "dipping_at_exact_copies": exact, "largest_copy_sigma_adding_none": adding,
              "nominal_dip_db": measure.dip(filt.freqs, nominal), "nominal_ripple_db": measure.ripple(filt.freqs, nominal),
              "nominal_edge_mhz": measure.edge(filt.freqs, nominal) / 1e6, "deck_copy_sigma": deck_sigma.tolist(),
              "deck_single_sigma": sigmas["single_sigma"], "copy_correlation": correlation,
              "deck_dipping": int(np.sum(dips > DIP_DB)),
              "deck_outside": int(np.sum(~(np.abs(edges / TARGET_HZ - 1) <= LIMIT))),
              "comparator_v": comparator, "budget": budget, "schematic": schematic, "seed": seed, "samples": SAMPLES,
              "knobs": None if knobs is None else {f"{key.upper()} {knob}": math.exp(x)
                                                   for (key, knob), x in zip(REFIT_KNOBS, knobs)},
              "sigmas": sigmas, "trials": trials}
    (WORK / f"copy_search_{corner}.json").write_text(json.dumps(result, indent=1))
    say(f"{corner}: nominal code {result['code']}, edge {result['nominal_edge_mhz']:.3f} MHz, ripple "
        f"{result['nominal_ripple_db']:.3f} dB, dip {result['nominal_dip_db']:.3f} dB")
    say(f"{corner}: with the deck's copy sigmas {result['deck_dipping']} of {SAMPLES} samples dip past {DIP_DB} dB "
        f"and {result['deck_outside']} fall outside the edge limit")
    if found is None:
        say(f"{corner}: {exact} samples dip past {DIP_DB} dB with exact copies; the largest copy sigma that "
            f"adds none to them is {100 * adding:.2f}%")
    else:
        say(f"{corner}: largest copy sigma with no sample dipping past {DIP_DB} dB: {100 * found:.2f}%"
            + (" (the top of the search)" if found >= COPY_SEARCH[1] else ""))
    return result


def copy_searches(config, corners, comparator_mv, schematic=False, refit=False, reuse=False, factors=None,
                  rout_factor=1.0, refit_only=False, wide=False, feedthrough_factor=1.0, sections="ab",
                  ripple_cap=None, atten_db=REFIT_ATTEN_DB):
    """The copy search at each corner, on the section resistors as built, refitted on the model, or with
    the knob factors given (on top of size_biquad's predistortion)."""
    if refit_only:
        comparator = None
    elif comparator_mv is None:
        comparator = comparator_sigma(config)[0]
    else:
        comparator = comparator_mv * 1e-3
        say(f"comparator offset sigma {comparator_mv:g} mV as given")
    if not math.isfinite(rout_factor) or rout_factor <= 0:
        raise ValueError(f"--rout-factor must be finite and positive, not {rout_factor}")
    contexts = [corner_context(config, corner, schematic, reuse, rout_factor) for corner in corners]
    filters = [c["filt"] for c in contexts]
    if wide:
        filters = [wide_model(c["run"], c["corner"]) for c in contexts]
        say(f"the refit and its figures read the block decks swept again ({WIDE_BLOCK_SWEEP})")
        if rout_factor != 1.0:
            filters = [model.with_conveyors(f, lambda conveyor: model.with_rout(conveyor, rout_factor)) for f in filters]
    if feedthrough_factor != 1.0:
        filters = [single_feedthrough(f, feedthrough_factor) for f in filters]
        say(f"CCII 1's Y-to-z feedthrough divided by {feedthrough_factor:g} in both sections")
    codes = [c["run"]["search"]["code"] for c in contexts]
    for context, filt, code in zip(contexts, filters, codes):
        say(f"{context['corner']} as built: " + figure_text(nominal_figures(filt, code)))
    knobs = None
    if factors:
        if len(factors) != len(REFIT_KNOBS) or not all(math.isfinite(x) and x > 0 for x in factors):
            raise ValueError(f"--knobs takes {len(REFIT_KNOBS)} finite positive factors, not {factors}")
        knobs = np.log(factors)
        say("knobs as given: " + knob_text(knobs))
    if refit:
        knobs = model_refit(filters, codes, knobs, sections, ripple_cap, atten_db)
    if knobs is not None:
        for context, filt, code in zip(contexts, filters, codes):
            say(f"{context['corner']} with the knobs: " + figure_text(nominal_figures(refitted(filt, knobs), code)))
        (WORK / "refit_knobs.json").write_text(json.dumps(
            {f"{key.upper()} {knob}": math.exp(x) for (key, knob), x in zip(REFIT_KNOBS, knobs)}, indent=1))
    if refit_only:
        return []
    return [copy_search(context, comparator, schematic, knobs) for context in contexts]


def figure_text(figures):
    return ", ".join(f"{name} {value:.3f}" for name, value in figures.items())


def main():
    parser = argparse.ArgumentParser(description="The model's trim sweeps and Monte Carlo at the three corners, "
                                     "or the largest coefficient copy sigma at one corner.")
    parser.add_argument("config")
    parser.add_argument("--copy-search", metavar="CORNER", choices=CORNERS, nargs="+",
                        help="only search the largest copy sigma at these corners, leaving doc/model.md alone")
    parser.add_argument("--refit", action="store_true",
                        help="with --copy-search, refit the four section resistor knobs on the model over the "
                        "corners given before the search")
    parser.add_argument("--knobs", type=float, nargs=len(REFIT_KNOBS),
                        metavar=tuple(f"{key.upper()}_{knob}" for key, knob in REFIT_KNOBS),
                        help="with --copy-search, scale the section resistors by these knob factors (R1 with R12, "
                        "R2 with R16 and R12, R12 alone) on top of the drawn predistortion; with --refit, its start")
    parser.add_argument("--feedthrough-factor", type=float, default=1.0,
                        help="with --copy-search, divide CCII 1's Y-to-z feedthrough by this factor before the refit")
    parser.add_argument("--sections", choices=["a", "b", "ab"], default="ab",
                        help="with --refit, the sections whose knobs move (a drawn section B keeps its own)")
    parser.add_argument("--ripple-cap", type=float,
                        help="with --refit, hold every corner's ripple below this (dB) and pull section B's Q up")
    parser.add_argument("--atten-db", type=float, default=REFIT_ATTEN_DB,
                        help="with --refit, the stopband to hold from 40.0 MHz on the model (dB)")
    parser.add_argument("--wide", action="store_true",
                        help="with --copy-search, refit and print the figures on the block decks swept to 300 MHz")
    parser.add_argument("--rout-factor", type=float, default=1.0,
                        help="with --copy-search, divide every z output's conductance and Y-to-z feedthrough by "
                        "this factor (a conveyor with that much more r_out)")
    parser.add_argument("--refit-only", action="store_true",
                        help="with --copy-search, stop after the refit or the knobs given, before the search")
    parser.add_argument("--reuse", action="store_true",
                        help="with --copy-search, read back a model bench run already in build/model")
    parser.add_argument("--comparator-mv", type=float,
                        help="comparator offset sigma in mV for --copy-search, instead of running its bench")
    parser.add_argument("--schematic", action="store_true",
                        help="run the model bench on section B's schematic in place of its extracted layout")
    arguments = parser.parse_args()
    config = arguments.config
    if arguments.copy_search:
        WORK.mkdir(parents=True, exist_ok=True)
        try:
            copy_searches(config, arguments.copy_search, arguments.comparator_mv, arguments.schematic,
                          arguments.refit, arguments.reuse, arguments.knobs, arguments.rout_factor,
                          arguments.refit_only, arguments.wide, arguments.feedthrough_factor,
                          arguments.sections, arguments.ripple_cap, arguments.atten_db)
        except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            sys.exit(f"model sweep: {error}")
        return
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    failures = []
    try:
        comparator = comparator_sigma(config)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        failures.append(f"comparator offset: {error}")
        comparator = (float("nan"), 0)

    results = {}
    for index, corner in enumerate(CORNERS):
        try:
            run = run_bench(config, corner, arguments.schematic)
            with_init(run)
            rc, filt, _, resistors = corner_model(run, corner)
            replica, rms = replica_of(run, filt, rc)
            budget = budget_of(run, filt, resistors)
            sigmas = mismatch_sigmas(rc)
            points = transistor_points(run, rc, TRANSISTOR_CODES)
            points[int(run["figures"]["code"])] = run["figures"]["transistor_edge_mhz"] * 1e6
            rng = np.random.default_rng(SEED + index)
            offset = comparator[0] if np.isfinite(comparator[0]) else 0.0
            edges, codes, misses, _ = monte_carlo(filt, replica, sigmas, offset, rc.vcm, rng)
        except (RuntimeError, ValueError, SystemExit, subprocess.TimeoutExpired) as error:
            failures.append(f"{corner}: {error}")
            say(f"{corner} failed: {error}")
            continue
        if not np.isfinite(comparator[0]):
            failures.append(f"{corner}: Monte Carlo without the comparator's offset")
        if misses:
            failures.append(f"{corner}: {misses} Monte Carlo samples found no edge")
        results[corner] = {"figures": run["figures"], "replica_code": replica.search(), "replica_rms_mv": 1e3 * rms,
                           "sweep": trim_sweep(filt), "transistor_codes": dict(sorted(points.items())),
                           "sigmas": sigmas, "mc_edges": edges.tolist(), "mc_codes": codes.tolist(),
                           "mc_failures": misses, "budget": budget}
        say(f"{corner}: model {run['figures']['model_edge_mhz']:.3f} MHz, transistors "
            f"{run['figures']['transistor_edge_mhz']:.3f} MHz, Monte Carlo within 4%: "
            f"{100 * np.mean(np.abs(edges / TARGET_HZ - 1) <= LIMIT):.1f}%")

    samples, source = signoff_samples()
    if samples is None:
        say(f"the histogram has no transistor samples: {source}")
    if results:
        plots(results, samples)
    write_doc(config, results, comparator, samples, source, failures, started)
    (WORK / "results.json").write_text(json.dumps({"comparator_v": comparator[0], "failures": failures,
                                                   "results": results}, default=str))
    for text in failures:
        say(f"failure: {text}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
