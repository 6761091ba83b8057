#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from invel import bench, calibration, measure  # noqa: E402

# X node of every conveyor in the filter, by its name in the deck
X_NODES = {
    "a_s": "iin", "a_1": "xdut.xa.x1", "a_2": "xdut.xa.x2", "a_0": "xdut.xa.x0", "a_t": "xdut.xa.xt",
    "b_s": "xdut.sab", "b_1": "xdut.xb.x1", "b_2": "xdut.xb.x2", "b_0": "xdut.xb.x0", "b_t": "xdut.xb.xt",
    "out": "xdut.sbo", "ret_a": "xdut.vret_a", "ret_b": "xdut.vret_b",
}
PULSE_A = 40e-6
PULSE_NS = (10, 20)       # start and width, 0.2 ns edges
RAMP_NS = 10
# Section B rings with a time constant near 45 ns, so 270 ns after the pulse its own ringing is below
# 0.3% and a swing left in the window is the circuit's, not the filter's.
PULSE_STOP_NS = 400
RAMP_STOP_NS = 600
WINDOW_NS = 100
# A 360 MHz limit cycle needs steps well under its period to be followed or seen growing.
STEP = "tran 10p {stop}n 0 100p"


def swings(corner, name, stop_ns):
    """Peak-to-peak of each X node over the last WINDOW_NS of a record."""
    data = bench.read_columns(corner.dir / f"{name}.txt", 2 * len(X_NODES))
    start = (stop_ns - WINDOW_NS) * 1e-9
    return {node: measure.swing(data[:, 0], data[:, 2 * k + 1], start, stop_ns * 1e-9)
            for k, node in enumerate(X_NODES)}


def report(case, found):
    node, worst = measure.largest(found)
    print(f"{case}: largest swing at {node}; " + ", ".join(f"{n} {v * 1e3:.3g} mV" for n, v in found.items()))
    bench.say(f"{case}_swing_mv", worst * 1e3)


def run_case(corner, name, stimulus, code, stop_ns, ramp_ns=None):
    saves = [f"v({node})" for node in X_NODES.values()]
    # a ramp from zero has no operating point to start from
    control = (STEP.format(stop=stop_ns) + (" uic\n" if ramp_ns else "\n")
               + f"wrdata {corner.dir / (name + '.txt')} {' '.join(saves)}\n")
    title = f"settling of every conveyor, {name}"
    deck = bench.top_deck(corner, title, stimulus, control, saves, code, ramp_ns=ramp_ns)
    if ramp_ns:
        bench.run(corner, deck, name, minutes=25)
    else:
        # the pulse starts from the idle operating point, which some corners find only with another shunt
        bench.run_top(corner, deck, name, minutes=20)
    report(name, swings(corner, name, stop_ns))


def main():
    corner = bench.Corner()
    code = calibration.find_code(corner)
    bench.say("code", code)
    start, width = PULSE_NS
    pulse = (f"ipulse inret iin dc 0 pulse(0 {PULSE_A:g} {start}n 0.2n 0.2n {width}n 1)\n"
             f"{bench.TRANSIENT_OPTIONS}\n")
    run_case(corner, "pulse", pulse, code, PULSE_STOP_NS)
    run_case(corner, "ramp", f"{bench.TRANSIENT_OPTIONS}\n", code, RAMP_STOP_NS, ramp_ns=RAMP_NS)


if __name__ == "__main__":
    main()
