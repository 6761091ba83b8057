#!/usr/bin/env python3
import argparse
import inspect
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invel import bench, measure  # noqa: E402

NODES = 6 + 2 * 5
CORNERS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:orange"}
CALIBRATION_VECTORS = ["ramp", "vref", "done", "d4", "d3", "d2", "d1", "d0"]
RELEASE_NS = 150
CAL_SPAN_NS = (100, 800)


# RESPONSE
def limits():
    with open(ROOT / "signoff" / "invel.limits.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    band = inspect.signature(measure.attenuation).parameters
    return {"edge_mhz": (rows["edge"]["min"], rows["edge"]["max"]),
            "stopband": (band["lo_hz"].default, band["hi_hz"].default, -rows["attenuation"]["min"])}


def response_plot(filter_runs, output):
    bounds = limits()
    curves = {}
    for corner in CORNERS:
        data = bench.read_columns(filter_runs / corner / "filter_ac.txt", 3 * NODES)
        curves[corner] = (data[:, 0], measure.relative_db(data[:, 0], bench.pair_response(data)))
    uncal = bench.read_columns(filter_runs / "typical" / "filter_uncal.txt", 6)
    freqs = curves["typical"][0]

    figure, (full, band) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for axis in (full, band):
        axis.plot(freqs / 1e6, measure.relative_db(freqs, measure.prototype(freqs)), "k:", label="prototype")
        axis.plot(uncal[:, 0] / 1e6, measure.relative_db(uncal[:, 0], bench.pair_response(uncal)),
                  color="0.6", label="typical, code 0")
        for corner, (f, db) in curves.items():
            axis.plot(f / 1e6, db, color=CORNERS[corner], lw=1, label=f"{corner}, calibrated")
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlabel("frequency (MHz)")

    full.set_xscale("log")
    full.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    full.set_xlim(0.1, 400)
    full.set_ylabel("gain relative to 1 MHz (dB)")
    full.set_ylim(-70, 5)
    low_hz, high_hz, floor_db = bounds["stopband"]
    full.hlines(floor_db, low_hz / 1e6, high_hz / 1e6, color="r", lw=1.2)
    band.set_xlim(0, 30)
    band.set_ylim(-3, 1)
    band.axhline(measure.EDGE_DB, color="r", lw=0.8)
    band.axvspan(*bounds["edge_mhz"], color="r", alpha=0.08, lw=0)
    band.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# CALIBRATION
def read_calibration(path):
    data = bench.read_columns(path, 2 * len(CALIBRATION_VECTORS))
    time_ns = data[:, 0] * 1e9
    if np.any(np.diff(time_ns) < 0):
        sys.exit(f"plots: {path} has a time column that runs backwards")
    return time_ns, {name: data[:, 2 * i + 1] for i, name in enumerate(CALIBRATION_VECTORS)}


def calibration_plot(whole_run, output):
    time_ns, trace = read_calibration(whole_run / "calibration.txt")
    shown = (time_ns >= CAL_SPAN_NS[0]) & (time_ns <= CAL_SPAN_NS[1])
    time_ns = time_ns[shown]
    trace = {name: values[shown] for name, values in trace.items()}
    logic_high = np.max(trace["done"])
    if logic_high <= 0:
        sys.exit("plots: cal_done never rises in the whole bench's record")

    figure, (analog, digital) = plt.subplots(2, 1, figsize=(8, 4.6), dpi=90, sharex=True,
                                             gridspec_kw={"height_ratios": [3, 2]})
    analog.plot(time_ns, trace["ramp"], "b", lw=0.8, label="replica ramp")
    analog.plot(time_ns, trace["vref"], "k--", lw=0.8, label="reference tap")
    analog.set_ylabel("V")
    analog.set_ylim(0.3, 0.85)
    analog.legend(fontsize=7, loc="upper left")
    analog.grid(True, alpha=0.3)

    names = ["cal_done", "code[4]", "code[3]", "code[2]", "code[1]", "code[0]"]
    for level, key in enumerate(["done", "d4", "d3", "d2", "d1", "d0"]):
        digital.plot(time_ns, len(names) - 1 - level + 0.7 * trace[key] / logic_high, "k", lw=0.8)
    digital.set_yticks([len(names) - 1 - level + 0.35 for level in range(len(names))], names, fontsize=7)
    digital.set_ylim(-0.3, len(names))
    for axis in (analog, digital):
        axis.axvline(RELEASE_NS, color="0.5", lw=0.8)
    digital.set_xlabel("time (ns), rst_n released at 150 ns")
    digital.set_xlim(*CAL_SPAN_NS)
    code = sum(1 << bit for bit in range(5) if trace[f"d{bit}"][-1] > logic_high / 2)
    digital.set_title(f"code {code} at the end of calibration", fontsize=8, loc="right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the filter and whole-circuit runs")
    parser.add_argument("filter_runs", type=Path, help="filter bench folder with typical, slow and fast runs")
    parser.add_argument("whole_run", type=Path, help="whole bench run folder at typical")
    args = parser.parse_args()
    response_plot(args.filter_runs, ROOT / "doc" / "response.png")
    calibration_plot(args.whole_run, ROOT / "doc" / "calibration.png")


if __name__ == "__main__":
    main()
