#!/usr/bin/env python3
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "cal_controller"
PLATFORM = "ihp-sg13g2"
SLOW_LIB = "lib/sg13g2_stdcell_slow_1p08V_125C.lib"
FAST_LIB = "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
TYPICAL_LIB = "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
DECK = "drc/sg13g2_minimal.lydrc"
CODE_AND_PHASES = ["code0", "code1", "code2", "code3", "code4", "rst_cyc", "dec_cyc"]


def stop(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, text=True, **options)
    if done.returncode != 0:
        print(Path(log).read_text()[-3000:], file=sys.stderr)
        program = " ".join(Path(part).name for part in command[:2])
        stop(f"{program} failed with exit {done.returncode}, log in {log}")


def deck_errors(lyrdb):
    """Errors of a KLayout report, by rule."""
    if not lyrdb.is_file():
        stop(f"no DRC report {lyrdb}")
    try:
        root = ElementTree.parse(lyrdb).getroot()
    except ElementTree.ParseError as error:
        stop(f"DRC report {lyrdb} unreadable: {error}")
    counts = {}
    for item in root.iter("item"):
        rule = item.findtext("category", "").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def figures(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$", text, re.MULTILINE):
        if name in found:
            stop(f"report printed {name} twice")
        found[name] = float(value)
    return found


def summary(found, route_errors, rules, density):
    """Figures in print order, the judged ones last."""
    names = ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
             "max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
             "antenna_nets", "placement_errors", "unrouted_nets"]
    names += [f"clk_to_{port}_{corner}_ns" for port in CODE_AND_PHASES + ["busy", "cal_done"]
              for corner in ("slow", "fast", "typical")]
    missing = [name for name in names if name not in found]
    if missing:
        stop(f"report lacks {', '.join(missing)}")

    checks = {
        "route_drc": route_errors,
        "deck_drc": sum(rules.values()),
        "antenna_nets": int(found["antenna_nets"]),
        "max_slew_violations": int(found["max_slew_violations"]),
        "max_capacitance_violations": int(found["max_capacitance_violations"]),
        "max_fanout_violations": int(found["max_fanout_violations"]),
        "placement_errors": int(found["placement_errors"]),
        "unrouted_nets": int(found["unrouted_nets"]),
    }
    result = dict(checks)
    result["density_errors"] = sum(density.values())
    for corner in ("slow", "fast"):
        result[f"setup_slack_{corner}_ns"] = round(found[f"setup_slack_{corner}_ns"], 3)
        result[f"hold_slack_{corner}_ns"] = round(found[f"hold_slack_{corner}_ns"], 3)
    result["clk_to_out_slow_ns"] = round(max(found[f"clk_to_{port}_slow_ns"] for port in CODE_AND_PHASES), 3)
    result["clk_to_out_typical_ns"] = round(max(found[f"clk_to_{port}_typical_ns"] for port in CODE_AND_PHASES), 3)
    result["clk_to_busy_fast_ns"] = round(found["clk_to_busy_fast_ns"], 3)
    result["setup_slack_ns"] = round(min(found["setup_slack_slow_ns"], found["setup_slack_fast_ns"]), 3)
    result["hold_slack_ns"] = round(min(found["hold_slack_slow_ns"], found["hold_slack_fast_ns"]), 3)
    result["violations"] = sum(checks.values())
    result["clk_to_out_ns"] = round(max(found[f"clk_to_{port}_fast_ns"] for port in CODE_AND_PHASES), 3)
    return result


def main():
    for name in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(name) is None:
            stop(f"{name} not found")
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    platform = flow_home / "platforms" / PLATFORM
    if not os.environ.get("FLOW_HOME") or not platform.is_dir():
        stop("FLOW_HOME does not hold the ihp-sg13g2 platform")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FLOW
    run(["sh", str(FLOW / "run.sh"), str(work)], folder / "flow.log", cwd=ROOT)

    # RULE DECK WITHOUT DENSITY
    # The deck's global density rules hold over a whole chip, and the kit's own filler fills only inside a
    # chip's seal ring, so those rules are counted apart. The deck runs once more with them off.
    bare = reports / "6_drc_no_density.lyrdb"
    run(["klayout", "-zz", "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={bare}",
         "-rd", "densityRules=false", "-r", str(platform / DECK)], folder / "drc_no_density.log")
    everything = deck_errors(reports / "6_drc.lyrdb")
    rules = deck_errors(bare)
    density = {rule: count for rule, count in everything.items() if rule not in rules}

    # TIMING AND CHECKS ON THE ROUTED LAYOUT
    environment = dict(os.environ, RESULTS=str(results), INVEL_SDC=str(FLOW / f"{DESIGN}.sdc"),
                       SLOW_LIB_FILES=str(platform / SLOW_LIB), FAST_LIB_FILES=str(platform / FAST_LIB),
                       TYPICAL_LIB_FILES=str(platform / TYPICAL_LIB))
    report_log = folder / "report.log"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")], report_log,
        env=environment)
    found = figures(report_log.read_text())

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    route_json = logs / "5_2_route.json"
    if not route_json.is_file():
        stop(f"no route metrics {route_json}")
    route = json.loads(route_json.read_text())
    if "detailedroute__route__drc_errors" not in route:
        stop("route metrics hold no DRC count")

    for rule, count in sorted(rules.items()):
        print(f"flow: rule {rule} broken {count} times")
    for rule, count in sorted(density.items()):
        print(f"flow: global density rule {rule} broken {count} times")
    for name, value in summary(found, int(route["detailedroute__route__drc_errors"]), rules, density).items():
        print(f"{name} = {value}")
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU")


if __name__ == "__main__":
    main()
