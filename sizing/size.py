#!/usr/bin/env python3
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

BLOCKS = ["ccii", "comparator", "replica", "trim_array", "bias", "biquad"]


def main():
    print(f"{'line':<22} {'kind':<5} {'W um':>8} {'L um':>6} {'gm/ID':>6} {'I uA':>8}  note")
    for block in BLOCKS:
        try:
            module = importlib.import_module(f"size_{block}")
        except ModuleNotFoundError:
            print(f"{block}: no sizing module yet")
            continue
        for row in module.devices():
            name, kind, w, l, gmid, current, note = row
            gm = f"{gmid:6.1f}" if gmid else "     -"
            cur = f"{current * 1e6:8.1f}" if current else "       -"
            print(f"{block + ' ' + name:<22} {kind:<5} {w:8.2f} {l:6.2f} {gm} {cur}  {note}")


if __name__ == "__main__":
    main()
