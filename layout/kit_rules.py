#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np
import klayout.db as kdb

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# RULES
LATCHUP_UM = 20.0
TOLERANCE_UM = 0.005
# (name, layers, wider than, parallel run above, minimum space), lengths in um
SPACING = [("m1_wide", ["Metal1"], 0.3, 1.0, 0.22)]
SPACING += [(f"m{n}_wide", [f"Metal{n}"], 0.39, 1.0, 0.24) for n in range(2, 6)]
SPACING += [(f"m{n}_very_wide", [f"Metal{n}"], 10.0, 10.0, 0.6) for n in range(2, 6)]
SPACING += [("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0)]


class InputError(Exception):
    pass


def load(path):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise InputError(f"kit_rules: can't read {path}: {err}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"kit_rules: {path} has {len(tops)} top cells, one expected")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    result = kdb.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def boxes(reg, dbu):
    """Manhattan pieces of a region as an (n, 4) array of x1 y1 x2 y2 in um."""
    pieces = []
    for polygon in reg.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            pieces.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return np.array(pieces, dtype=float).reshape(-1, 4)


def distance_to(points, targets):
    """Euclidean distance from each point to the nearest target box (0 inside one)."""
    dx = np.maximum(np.maximum(targets[None, :, 0] - points[:, None, 0], 0), points[:, None, 0] - targets[None, :, 2])
    dy = np.maximum(np.maximum(targets[None, :, 1] - points[:, None, 1], 0), points[:, None, 1] - targets[None, :, 3])
    return np.sqrt(dx * dx + dy * dy).min(axis=1)


def farthest(sources, targets):
    """Largest distance from any point of the source boxes to the target boxes, within TOLERANCE_UM.

    Branch and bound: the distance is 1-Lipschitz, so a box whose centre lies at d can hold no point
    farther than d plus its half diagonal.
    """
    if len(sources) == 0:
        return 0.0
    if len(targets) == 0:
        return math.inf
    corners = np.concatenate([sources[:, [0, 1]], sources[:, [0, 3]], sources[:, [2, 1]], sources[:, [2, 3]]])
    best = float(distance_to(corners, targets).max())
    pending = sources
    while len(pending):
        centres = np.column_stack([(pending[:, 0] + pending[:, 2]) / 2, (pending[:, 1] + pending[:, 3]) / 2])
        reach = distance_to(centres, targets)
        best = max(best, float(reach.max()))
        half = np.hypot(pending[:, 2] - pending[:, 0], pending[:, 3] - pending[:, 1]) / 2
        open_boxes = pending[reach + half > best + TOLERANCE_UM]
        if len(open_boxes) == 0:
            break
        x1, y1, x2, y2 = open_boxes.T
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        pending = np.concatenate([np.column_stack(q) for q in
                                  ((x1, y1, xm, ym), (xm, y1, x2, ym), (x1, ym, xm, y2), (xm, ym, x2, y2))])
    return best


def latchup(layout, top):
    """Worst distance from a point of N+ active outside NWell to a substrate tie (P+ active outside NWell)."""
    activ, psd, nwell = (region(layout, top, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    return farthest(boxes(nplus, layout.dbu), boxes(ties, layout.dbu)), nplus.is_empty()


def closest_space(layout, top, layers, wider, run, limit):
    """Smallest space between a line wider than `wider` and other metal over a run above `run`.

    Spaces are looked for up to twice the limit, and None means that none is that close.
    """
    metal = kdb.Region()
    for name in layers:
        metal += region(layout, top, METALS[name])
    metal.merge()
    half = int(round(wider / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    search = int(round(2 * limit / layout.dbu))
    projection = int(round(run / layout.dbu)) + 1
    # Without shielding, since a wide line's own edges would otherwise hide its neighbour when
    # that neighbour is wide too.
    pairs = metal.separation_check(wide, search, False, kdb.Region.Euclidian, None, projection, None, False)
    distances = [pair.distance() * layout.dbu for pair in pairs.each()]
    return min(distances) if distances else None


def check(path):
    layout, top = load(path)
    failed = False

    worst, no_nplus = latchup(layout, top)
    if no_nplus:
        print(f"lu_b_worst_um = 0    (no N+ active outside NWell, limit {LATCHUP_UM:g})")
    else:
        verdict = "ok" if worst <= LATCHUP_UM else "FAIL"
        print(f"lu_b_worst_um = {worst:.3f}    (limit {LATCHUP_UM:g}, {verdict})")
        failed |= worst > LATCHUP_UM

    for name, layers, wider, run, limit in SPACING:
        space = closest_space(layout, top, layers, wider, run, limit)
        if space is None:
            print(f"{name}_space_um > {2 * limit:g}    (limit {limit:g}, ok)")
            continue
        verdict = "ok" if space >= limit - 1e-6 else "FAIL"
        print(f"{name}_space_um = {space:.3f}    (limit {limit:g}, {verdict})")
        failed |= space < limit - 1e-6
    return failed


def main():
    parser = argparse.ArgumentParser(description="LU.b and the wide-metal spacing rules of SG13G2 on a GDS")
    parser.add_argument("gds")
    args = parser.parse_args()
    try:
        failed = check(args.gds)
    except InputError as err:
        print(err, file=sys.stderr)
        return 2
    print("kit_rules: FAIL" if failed else "kit_rules: pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
