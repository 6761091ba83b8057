#!/usr/bin/env python3
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
OSDI = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi"

LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]   # um
WIDTH = 10.0                                  # um, one finger
VDS = 0.4                                     # V, magnitude
CORNERS = {
    "tt": {"lib": "mos_tt", "temp": 27, "vdd": 1.2},
    "ss": {"lib": "mos_ss", "temp": -20, "vdd": 1.08},
}
HEADROOM_GMID = [10.0, 15.0]                  # 1/V, rows of the headroom table


def deck(kind, corner):
    c = CORNERS[corner]
    area = WIDTH * 0.34e-6 * 1e-6
    perim = 2 * (WIDTH * 1e-6 + 0.34e-6)
    lines = [f"{kind} gm/ID table at {corner}",
             f".lib {MODELS}/cornerMOSlv.lib {c['lib']}",
             f".temp {c['temp']}",
             f"vd d 0 {VDS if kind == 'nmos' else -VDS}",
             "vg g 0 0"]
    saves = []
    for i, length in enumerate(LENGTHS):
        lines.append(f"xm{i} d g 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u ng=1 "
                     f"as={area} ad={area} ps={perim} pd={perim}")
        dev = f"@n.xm{i}.nsg13_lv_{kind}"
        saves += [f"{dev}[ids]", f"{dev}[gm]", f"{dev}[gds]", f"{dev}[cgg]"]
    sweep = "0 1.0 0.005" if kind == "nmos" else "0 -1.0 -0.005"
    lines += [".control",
              "set num_threads=1",
              "save v(g) " + " ".join(saves),
              f"dc vg {sweep}",
              f"wrdata {OUT}/{kind}_{corner}.raw.txt v(g) " + " ".join(saves),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(kind, corner):
    path = OUT / f"{kind}_{corner}.sp"
    path.write_text(deck(kind, corner))
    # OSDI models must be loaded before the netlist is parsed
    (OUT / ".spiceinit").write_text(f"osdi {OSDI}/psp103.osdi\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=OUT, capture_output=True, text=True)
    raw = OUT / f"{kind}_{corner}.raw.txt"
    if result.returncode != 0 or not raw.exists():
        sys.exit(f"tables: ngspice failed on {path}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = np.loadtxt(raw)
    if data.ndim != 2 or data.shape[1] != 2 * (1 + 4 * len(LENGTHS)):
        sys.exit(f"tables: unexpected columns in {raw}")
    vgs = np.abs(data[:, 1])
    rows = []
    for i, length in enumerate(LENGTHS):
        ids, gm, gds, cgg = (np.abs(data[:, 2 * (1 + 4 * i + k) + 1]) for k in range(4))
        for j in range(len(vgs)):
            if ids[j] < 1e-12:
                continue
            rows.append({"kind": kind, "corner": corner, "l_um": length, "vgs": round(vgs[j], 4),
                         "id_per_um": ids[j] / WIDTH, "gm_id": gm[j] / ids[j],
                         "gm_gds": gm[j] / max(gds[j], 1e-15),
                         "ft_ghz": gm[j] / (2 * np.pi * max(cgg[j], 1e-18)) / 1e9})
    return rows


def headroom(rows):
    table = []
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                pts = [r for r in rows if r["kind"] == kind and r["corner"] == corner
                       and r["l_um"] == length and r["vgs"] > 0.05]
                gmid = np.array([p["gm_id"] for p in pts])
                vgs = np.array([p["vgs"] for p in pts])
                for target in HEADROOM_GMID:
                    # gm/ID falls as Vgs rises above weak inversion
                    above = np.where(gmid <= target)[0]
                    table.append({"corner": corner, "kind": kind, "l_um": length, "gm_id": target,
                                  "vgs": float(vgs[above[0]]) if len(above) else float("nan")})
    return table


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            rows += run(kind, corner)
    with open(OUT / "gmid.csv", "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    table = headroom(rows)
    with open(OUT / "headroom.csv", "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    print("headroom: |Vgs| in V against L, at gm/ID 10 and 15 /V")
    for corner in CORNERS:
        for kind in ("nmos", "pmos"):
            for target in HEADROOM_GMID:
                cells = [f"{t['vgs']:.3f}" for t in table
                         if t["corner"] == corner and t["kind"] == kind and t["gm_id"] == target]
                print(f"  {corner} {kind} gm/ID {target:4.1f}: " + " ".join(cells)
                      + "   (L " + " ".join(str(x) for x in LENGTHS) + " um)")
    print(f"tables: {len(rows)} points in {OUT / 'gmid.csv'}")


if __name__ == "__main__":
    main()
