import csv
import math
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE = Path(__file__).resolve().parent.parent / "build" / "tables" / "gmid.csv"
LDIFF = 0.34   # um, source and drain extension used for junction areas


@lru_cache(maxsize=None)
def _curve(kind, corner, length):
    if not TABLE.exists():
        raise SystemExit(f"sizing: {TABLE} is missing, run 'make tables' first")
    rows = [r for r in csv.DictReader(open(TABLE))
            if r["kind"] == kind and r["corner"] == corner and float(r["l_um"]) == length]
    if not rows:
        raise SystemExit(f"sizing: no {kind} table at {corner} for L = {length} um")
    # keep the part above the gm/ID peak, where gm/ID falls monotonically with Vgs
    gmid = np.array([float(r["gm_id"]) for r in rows])
    start = int(np.argmax(gmid))
    cols = {k: np.array([float(r[k]) for r in rows])[start:]
            for k in ("vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz")}
    return cols


def point(kind, length, gm_id, corner="tt"):
    """Vgs, current density, intrinsic gain and fT at a given gm/ID."""
    c = _curve(kind, corner, length)
    order = np.argsort(c["gm_id"])
    pick = {k: float(np.interp(gm_id, c["gm_id"][order], v[order])) for k, v in c.items()}
    return pick


def width(kind, length, gm_id, current, corner="tt"):
    """Width in um for a drain current in A at a given gm/ID."""
    return current / (point(kind, length, gm_id, corner)["id_per_um"])


def junctions(w_um, fingers=1):
    """as, ad, ps, pd in the kit's units (m2, m) for an even or odd finger count."""
    wf = w_um / fingers
    inner = (fingers - 1) // 2
    area = wf * LDIFF * (1 + inner) * 1e-12
    perim = 2 * (wf * (1 + inner) + LDIFF * (1 + inner)) * 1e-6
    return area, area, perim, perim


def device_line(name, kind, d, g, s, b, w_um, l_um, fingers=1):
    w_um = math.ceil(w_um * 100) / 100
    a_s, a_d, p_s, p_d = junctions(w_um, fingers)
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind} w={w_um:g}u l={l_um:g}u ng={fingers} "
            f"as={a_s:.4g} ad={a_d:.4g} ps={p_s:.4g} pd={p_d:.4g}")
