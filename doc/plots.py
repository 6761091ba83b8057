#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from invel import bench, measure  # noqa: E402

NODES = 6 + 2 * 5


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/plots.py RUN_DIR  (a typical-corner run folder of the filter bench)")
    run = Path(sys.argv[1])
    data = bench.read_columns(run / "filter_ac.txt", 3 * NODES)
    uncal = bench.read_columns(run / "filter_uncal.txt", 6)
    f = data[:, 0]
    response = bench.pair_response(data)
    reset = bench.pair_response(uncal)

    figure, (full, band) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for axis in (full, band):
        axis.semilogx(f / 1e6, measure.relative_db(f, measure.prototype(f)), "k:", label="prototype")
        axis.semilogx(f / 1e6, measure.relative_db(f, reset), color="0.6", label="code 0, before calibration")
        axis.semilogx(f / 1e6, measure.relative_db(f, response), "b", label="after calibration")
        axis.grid(True, which="both", alpha=0.3)
        axis.set_xlabel("frequency (MHz)")
    full.set_ylabel("gain relative to 1 MHz (dB)")
    full.set_ylim(-70, 5)
    full.axhline(-35, color="r", lw=0.8)
    band.set_xlim(1, 30)
    band.set_ylim(-3, 1)
    band.axhline(-0.5, color="r", lw=0.8)
    band.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "response.png")


if __name__ == "__main__":
    main()
