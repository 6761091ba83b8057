# Invel

Invel is a self-calibrating 20 MHz fourth-order elliptic low-pass filter IP for IHP SG13G2 at 1.2 V.
It is the anti-alias filter between the line receiver and the ADC of a wireline PHY, and it works on
currents. Two direct-form-II biquads of second-generation current conveyors (CCII) realize the
elliptic prototype, and every filter capacitor is a 5-bit trim array on one shared code. At start-up a
replica integrator, a comparator and a successive-approximation controller set that code so that the
-0.5 dB edge lands on 20.6 MHz whatever the process.

```
                 code[4:0]                    code[4:0]
                     |                            |
 iin --> [ section A, biquad_lq, Q 0.67 ] --> [ section B, biquad_hq, Q 3.04 ] --> [ output ccii ] --> iout

 iref --> [ bias ] --> 10 uA to every conveyor; rppd ladder for vcm, the reset tap and the reference tap
 vcm  --> [ ccii buffer A ], [ ccii buffer B ] --> vret_a, vret_b (returns of R_T)
 clk, rst_n --> [ cal_controller ] <-- cmp -- [ comparator ] <-- ramp -- [ replica ] <-- phases, code
```

## Ports

| Port | Direction | Description |
|---|---|---|
| iin | input | signal current, into the pin, at vcm, from a high-impedance current source without significant capacitance (the benches use 20 kohm to vcm and no capacitance; capacitance on iin lowers the input conveyor's phase margin below 45 deg) |
| iout | output | filtered current, into the pin, held near vcm by the load (vcm +/- 200 mV) |
| iref | input | 20 uA reference current, into the pin |
| clk | input | 40 MHz reference clock |
| rst_n | input | controller reset, active low; calibration starts when it is released |
| cal_done | output | high once the code is set |
| code[4:0] | output | trim code, for readback |
| vdda, vddd, vss | supply | 1.08 to 1.32 V analog and digital supplies, ground |

The analog top cell is `invel` in cells/invel.spice and the controller is rtl/cal_controller.sv. The
controller waits 8 clock cycles for the bias, then decides five bits MSB first, three cycles each
(reset, a one-period integration window, decide), and raises cal_done 23 cycles after the release of
rst_n. The replica's conveyor has two equal output branches that swap at the middle of each window,
one driving R1 inside the loop and the other charging C1, so the copy's gain error and offset cancel
to first order. A trial bit is kept while the replica's ramp ends above the reference tap.
The comparator joins its input pair to the held ramp at the strobe, and while the strobe is low it
stores its preamplifier's output offset on two capacitors in front of the StrongARM latch's gates.
The switch driver forms every phase of the replica from the clock and from flip-flops on its delayed
clock, never from an edge of the controller's outputs, so the controller's clock-to-output delay
(0.40 to 0.95 ns routed) moves no phase of the integration window.

The filter's conveyors (cells/ccii.spice) are a two-stage follower loop whose folded cascode drives
both class-AB output gates through a floating pair, with z copies whose cascodes are regulated by
boosters referenced to the X branch. Each booster has a capacitor on its cascode gate, so that every
copy's output conductance stays positive and no load can make a copy oscillate. In the single-copy
variant (CCII 1 and the output stage) the X branch's push cascode takes a gate of its own, so the push
sources sit nearer vdda and the copy keeps its headroom at the top of the output window at 85 C on
1.08 V. The replica keeps the earlier loop in cells/replica.spice under
its own names, so the filter's conveyor can change without moving calibration.

Section B (biquad_hq) is the drawn core. `make layout` draws it with the kit's PCells from
layout/biquad_hq.py, and its extracted netlist replaces the schematic in every bench.

## Results

Every figure below is from the sign-off run that .ci/run made on a clean clone at commit 6290b3c on
27 December 2026 (`signoff run signoff/invel.toml`), at the typical corner (tt, 1.2 V, 27 C). Section B
is the extracted drawn core; the rest is schematic with junction areas and estimated wire loads. The
slow and fast corners of the same run are in the datasheet (doc/datasheet.md). The edge holds at the
three nominal corners, into 5 kohm and into a 1 ohm return anywhere in the output window, and misses
over mismatch (2 of 24 samples outside the limit); it is listed in
signoff/pending with the replica's R1 C1 rows, trial 16's ramp, the core's Q and the conveyor's rows
that are not met.

| Figure | Specification | Typical | Bench |
|---|---|---|---|
| -0.5 dB edge after calibration, into 5 kohm | 19.78 to 21.42 MHz | 20.72 MHz | filter |
| -0.5 dB edge after calibration, into 1 ohm at vcm and at vcm +/- 200 mV | 19.78 to 21.42 MHz | 20.82 to 20.88 MHz | filter |
| Passband ripple to 18 MHz | at most 0.6 dB | 0.21 dB | filter |
| Attenuation 40 to 200 MHz | at least 35 dB (stretch 38) | 37.4 dB | filter |
| Attenuation 200 to 400 MHz | reported | 45.6 dB | filter |
| Edge error at the reset code (code 0) | reported | +31.3% | filter |
| HD3, 40 uA peak at 5 MHz | at most -40 dBc | -58.6 dBc | hd3 |
| Input noise to 20 MHz, from .noise | stretch, at most 50 nA | 282 nA | noise |
| Rejection of 60 MHz against 5 MHz, whole circuit | at least 34 dB | 42.8 dB | whole |
| Calibration time | at most 48 cycles | 22.5 cycles | whole |
| Supply current, idle after calibration | at most 8 mA | 7.13 mA | whole |
| Phase of iout against iin at 5 MHz | prototype -33.2 deg | -35.0 deg | whole |
| Code found by the controller | the search's on the calibration path | 14, equal to the search's (balance 14.82) | whole, filter |
| Trial 16's ramp, whole circuit less the search | within 1 mV | -0.27 mV | whole |
| Replica ramp, controller 0.95 ns against 0.10 ns late | within 0.2% | +0.002% | replica |
| Conveyors' X nodes 300 to 400 ns after a 40 uA pulse into iin, largest swing | project's row, at most 1 mV | 0.19 mV | settle |
| Conveyors' X nodes 500 to 600 ns after a 10 ns supply ramp from zero, largest swing | project's row, at most 5 mV | 0.65 mV | settle |
| Conveyor loop crossing at the heaviest load, lowest variant | project's target, at least 350 MHz | 352 MHz | ccii |
| Conveyor phase margin at the lightest load, worst variant | project's target, at least 45 deg | 42.5 deg | ccii |
| Conveyor Y-to-X phase at 21.5 MHz, idle, worst variant | project's target, no worse than -5 deg | -3.64 deg | ccii |
| Lowest real part of a copy's output admittance, 10 Hz to 20 GHz | project's row, above 0 | 0.49 uS | ccii |
| Coefficient copy gain sigma, 20 samples, worst copy | project's target, at most 1% | 1.00% | ccii_copy |
| Idle current of the filter's 13 conveyors | project's target, at most 7 mA | 6.96 mA | ccii |
| Replica R1 C1 at the balance against its target | within 0.5% (1% over samples) | -0.38% | filter |
| Replica swing at the calibrated code | at least 300 mV | 386 mV | replica |
| Comparator offset sigma, 30 samples, inp held on the replica's C1 at code 4 | at most 1 mV | 0.38 mV (0.21 / 0.78 mV at slow / fast) | comparator |
| Trim span, code 0 to 31 | at least 40% | 62.7% | trim |
| CCII phase margin, heaviest load, worst variant | at least 45 deg | 60.8 deg | ccii |
| Model edge against the transistors | at most 2% | 1.31% | model |
| Controller testbench failures, 510 balances | 0 | 0 | logic |
| Controller outputs unknown after reset | 0 | 0 | logic |
| Routed controller, setup / hold slack at slow and fast, 5% derate | at least 0 ns | 10.96 / 0.13 ns | flow |
| Routed controller, routing and DRC violations | 0 | 0 | flow |
| Q of section B alone, extracted, at the code found | 2.886 to 3.190 | 2.67 | section_b |

The noise figure is an estimate from .noise at the idle operating point, because ngspice has
no periodic noise analysis. The model's figure compares its edge with the transistors' at the same
code; its Monte Carlo over 2000 samples a corner is in doc/model.md. The flow's violations leave out
the kit deck's chip-wide density rules, which a block alone cannot meet (listed in signoff/pending).

## Running it

The project needs ngspice 45, Icarus Verilog 13 (for the controller inside ngspice through d_cosim),
Python 3.11 with the packages in requirements.txt, the IHP SG13G2 kit under PDK_ROOT,
OpenROAD-flow-scripts under FLOW_HOME with Yosys, OpenROAD and KLayout on the path, and the
sign-off command `signoff`, which judges every row against the specification. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

On a fresh machine these two commands do all the set-up:

    make sim     # gm/ID tables, then the whole circuit with the controller at the typical corner
    make test    # tests of the project's own measurement, search, model and report code

Other targets are `make tables`, `make size` (prints every device's W, L, gm/ID and current),
`make layout` (the drawn core's GDS in build/layout), `make kit-rules` (our own check of LU.b and the
wide-metal spacing rules on it), `make corners` (the whole sign-off run), `make cal` (the replica's
trim search at the three corners), `make crossings` (each block's shortest bench at the crossings
of the specification's ranges, outside CI, written to doc/crossings.md; `make crossings
BENCHES=ccii,filter` runs a subset and marks the other benches' sections as kept from their last
run), `make model` (the model's
trim sweeps and Monte Carlo, outside CI, written to doc/model.md), `make datasheet` (the datasheet's
curves and its results table from the last `make corners`) and `make flow` (the controller through
the kit's OpenROAD flow, which the flow bench also runs). CI runs .ci/run, which
installs what it needs, builds the core, runs the kit-rule check and `signoff run` on every
configuration in signoff/, prints signoff/pending, runs `make test` and prints its CPU time.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit per block (the conveyor's variants share cells/ccii.spice) |
| layout/ | the drawn core's script and picture, and the kit-rule script |
| crossings/ | the crossings configuration and its generator |
| rtl/ | the calibration controller |
| tb/ | the controller's self-checking testbench and reset test (Icarus) |
| flow/ | the controller's configuration and constraints for the kit's OpenROAD flow |
| sizing/ | gm/ID tables and the sizing scripts that the netlists follow |
| benches/ | ngspice decks and command benches |
| invel/ | measurement, trim-search and model code used by the benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
| tests/ | tests of the measurement, search, model, report and kit-rule code; planted faults in tests/cases/faults |

## Open items

Every row of the specification is built. What is not met stands in signoff/pending with its figure:
the edge over mismatch (2 of 24 samples, 18.92 to 21.31 MHz), the nominal edge into 5 kohm at four of
the six crossings (18.53 MHz at ff with wcs passives, 21.85 MHz at ss with bcs passives, 19.68 MHz at
ss, -20 C, 1.32 V and 21.65 MHz at the slowest point, ss, 85 C, 1.08 V; crossings run at commit
752dbb0), the replica's calibrated R1 C1 (-0.38 / +0.54 / -1.08% at the nominal corners against
0.5%), trial 16's ramp in the whole circuit against the search (-1.32 mV at slow against 1 mV), the
drawn core's own Q (2.64 to 2.67) and the conveyor's rows that are not met, among them the
lightest-load margin at typical (42.5 deg against 45), which the compensation of the copies' boosters
cost. The model's edge budget by term is in the datasheet.
