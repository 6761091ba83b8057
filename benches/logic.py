#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_controller.sv"
BENCH = ROOT / "tb" / "cal_controller_tb.sv"
RESET = ROOT / "tb" / "cal_controller_reset_tb.sv"

# TESTBENCHES
# The reset test takes the replica and the checker from the self-checking bench, so both files go in.
RUNS = [
    ("bench", "cal_controller_tb", [RTL, BENCH], ["cases", "failures", "failed_cases", "done_cycles"]),
    ("reset", "cal_controller_reset_tb", [RTL, BENCH, RESET],
     ["cases", "reset_checks", "reset_unknowns", "reset_failures"]),
]


def stop(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def tool(name):
    path = shutil.which(name)
    if path is None:
        stop(f"{name} not found")
    return path


def figures(text, names, label):
    """Each named figure, printed exactly once as 'name = number'."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            stop(f"{label}: '{name} = N' printed {len(values)} times")
        found[name] = float(values[0]) if "." in values[0] else int(values[0])
    return found


def simulate(folder, label, top, sources, names):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    image = folder / f"{label}.vvp"
    compiled = subprocess.run([iverilog, "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{label}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stderr, file=sys.stderr)
        stop(f"{label}: iverilog failed with exit {compiled.returncode}")

    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{label}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout[-2000:] + run.stderr, file=sys.stderr)
        stop(f"{label}: vvp failed with exit {run.returncode}")
    found = figures(run.stdout, names, label)
    if found["cases"] == 0:
        stop(f"{label}: no case ran")
    return found, run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    for label, top, sources, names in RUNS:
        found, text = simulate(folder, label, top, sources, names)
        for line in text.splitlines():
            if line.startswith(("FAIL", "UNKNOWN", "WRONG")):
                print(f"{label}: {line}")
        results[label] = found

    bench, reset = results["bench"], results["reset"]
    if reset["reset_checks"] == 0:
        stop("reset: no output was checked")

    # FIGURES
    # The reset test's own checker failures (wrong values after a reset, a search after it) count as
    # failures of the bench as well.
    print(f"cases = {bench['cases']}")
    print(f"failed_cases = {bench['failed_cases']}")
    print(f"done_cycles = {bench['done_cycles']:.2f}")
    print(f"reset_cases = {reset['cases']}")
    print(f"reset_checks = {reset['reset_checks']}")
    print(f"reset_failures = {reset['reset_failures']}")
    print(f"failures = {bench['failures'] + reset['reset_failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")


if __name__ == "__main__":
    main()
