#!/usr/bin/env python3
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))
from invel import bench, calibration, measure, model, model_blocks, trimsearch  # noqa: E402
import size_replica  # noqa: E402

REPORT_HZ = 21.5e6
TAP_READING = re.compile(r"^model: trial (\d) tap ([-+0-9.eE]+)\s*$", re.M)


def at(freqs, values, hz):
    return np.interp(np.log(hz), np.log(freqs), values)


def tap_reading(trial):
    """The reference tap where the search reads the ramp, since it sits a few mV off its ladder ratio."""
    return (f"meas tran tap find v(vref) at={trimsearch.STROBE_NS + 0.5:g}n\n"
            f'echo "model: trial {trial} tap $&tap"\n')


def search_record(corner, code, text):
    """Writes the search's trials with the tap at each, for the budget here and for the model's sweeps."""
    try:
        trials = trimsearch.parse_trials(text)
    except ValueError as error:
        sys.exit(f"model: {error}")
    taps = {int(index): float(volts) for index, volts in TAP_READING.findall(text)}
    if sorted(taps) != list(range(len(trials))):
        sys.exit(f"model: the search read the reference tap in trials {sorted(taps)} of {len(trials)}")
    path = corner.dir / "model_search.json"
    rows = [[trial, ramp, taps[index]] for index, (trial, _, ramp) in enumerate(trials)]
    path.write_text(json.dumps({"code": code, "vdd": corner.vdd, "trials": rows}))
    return path


def budget(filt, resistors, path):
    """The edge budget by term at the code found, from the model alone."""
    try:
        search = model_blocks.read_search(path)
        balance, on_target, rc_error = model_blocks.replica_codes(
            filt, resistors["replica"].ohms.real[0], model_blocks.replica_wire(), search["trials"],
            size_replica.target())
        terms = model.edge_budget(filt, search["code"], balance, on_target, model_blocks.predistortion_factors())
    except ValueError as error:
        sys.exit(f"model: budget: {error}")
    print(f"note: edge budget from the model in % of {model.TARGET_HZ / 1e6:g} MHz at the code found: conveyors "
          "against ideal conveyors with the resistors' predistortion divided out, r_out alone, the rest closing "
          "the sum")
    bench.say("budget_balance_code", balance)
    bench.say("budget_target_code", on_target)
    bench.say("budget_replica_rc_pct", 100 * rc_error)
    for name in model.BUDGET_TERMS:
        bench.say(f"budget_{name}_pct", terms[name])


def main():
    corner = bench.Corner()
    files, groups = model_blocks.run_blocks(corner)
    filt, conveyors, resistors = model_blocks.read_blocks(corner, files, groups)
    code, text = calibration.search(corner, after_trial=tap_reading, saves=("v(cmp)", "v(ramp)", "v(vref)"))
    record = search_record(corner, code, text)
    freqs, measured, transistor_noise = model_blocks.transistor_response(corner, code, noise=True)
    try:
        transistor_edge = measure.edge(freqs, measured)
        model_edge = model.edge(filt, code)
    except ValueError as error:
        sys.exit(f"model: {error}")

    # input noise, each source integrated on its own as ngspice does
    noisy = model_blocks.read_noise_model(corner, files, groups)
    shares = model.input_noise(noisy, code, model_blocks.corner_kelvin(corner))
    try:
        powers = {name: model.integrated(noisy.freqs, share) ** 2 for name, share in shares.items()}
    except ValueError as error:
        sys.exit(f"model: {error}")
    model_noise = np.sqrt(sum(powers.values()))

    print(f"model: edge {model_edge / 1e6:.3f} MHz from the block parameters, "
          f"{transistor_edge / 1e6:.3f} MHz on the transistors, code {code}")
    bench.say("edge_error_pct", 100 * abs(model_edge - transistor_edge) / transistor_edge)
    bench.say("model_edge_mhz", model_edge / 1e6)
    bench.say("transistor_edge_mhz", transistor_edge / 1e6)
    bench.say("code", code)
    print("note: noise estimated from .noise at the idle operating point, model and transistors alike")
    bench.say("model_inoise_na", model_noise * 1e9)
    bench.say("transistor_inoise_na", transistor_noise * 1e9)
    bench.say("noise_error_pct", 100 * (model_noise - transistor_noise) / transistor_noise)
    for kind in ("resistor", "array", "conveyor", "vcm"):
        power = sum(value for name, value in powers.items() if name.split()[0] == kind)
        bench.say(f"model_inoise_{kind}_na", np.sqrt(power) * 1e9)
    budget(filt, resistors, record)

    # block parameters behind the model, at 1 MHz and at 21.5 MHz
    f = filt.freqs
    for variant, conveyor in conveyors.items():
        bench.say(f"model_{variant}_zx_ohm", at(f, np.abs(conveyor.zx), REPORT_HZ))
        bench.say(f"model_{variant}_yx_deg", at(f, np.degrees(np.angle(conveyor.beta)), REPORT_HZ))
        for k, gain in enumerate(conveyor.copies):
            bench.say(f"model_{variant}_z{k + 1}_gain", at(f, np.abs(gain), 1e6))
            bench.say(f"model_{variant}_z{k + 1}_deg", at(f, np.degrees(np.angle(gain)), REPORT_HZ))
    for name, resistor in resistors.items():
        bench.say(f"model_{name}_ohm", at(f, resistor.ohms.real, 1e6))
    capacitance = (filt.array_y / (2j * np.pi * f)).real
    bench.say("model_array_pf", at(f, capacitance[code], 1e6) * 1e12)
    for key, section in (("a", filt.a), ("b", filt.b)):
        for name, node in (("c1", section.c1), ("c2", section.c2)):
            bench.say(f"model_{key}{name}_pf", at(f, (node[code] / (2j * np.pi * f)).real, 1e6) * 1e12)


if __name__ == "__main__":
    main()
