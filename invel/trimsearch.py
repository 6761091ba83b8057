import os

BITS = 5
PERIOD_NS = 25.0          # 40 MHz reference clock
EDGE_PS = 50
SOURCE_OHM = 100          # driver output resistance of every timing source

# CONTROLLER CLOCK TO OUTPUT
# Latest arrival at the code and phase outputs of the routed controller, by process. ss and ff are the
# flow bench's clk_to_out_slow_ns and clk_to_out_ns at the kit's slow and fast Liberty; tt is the same
# OpenSTA report on the routed controller at the kit's typical Liberty (1.20 V, 25 C), 0.597 ns at
# dec_cyc, which the flow bench prints as clk_to_out_typical_ns. All three carry the 5% late derate.
CLOCK_TO_OUTPUT_NS = {"tt": 0.60, "ss": 0.95, "ff": 0.40}


def clock_to_output_ns(process=None):
    """The routed controller's clock-to-output at a process, by default the one that signoff set."""
    if process is None:
        process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in CLOCK_TO_OUTPUT_NS:
        raise ValueError(f"trim search: no controller delay for process {process!r}")
    return CLOCK_TO_OUTPUT_NS[process]


# TRIAL SEQUENCE
# Cycles of one trial, counted from the trial's first rising edge. Cycle 0 of each transient is idle.
SCHEDULE = {"rst_cyc": [1], "dec_cyc": [0, 3]}
CYCLES = 1 + max(max(cycles) for cycles in SCHEDULE.values())
END_NS = CYCLES * PERIOD_NS                            # one trial, decided at the last rising edge
STEP_PS = 200
# The window opens on the falling clock edge of the reset cycle and runs one period.
INTEGRATE_NS = min(SCHEDULE["rst_cyc"]) * PERIOD_NS + PERIOD_NS / 2
STROBE_NS = max(SCHEDULE["dec_cyc"]) * PERIOD_NS


def _windows(name, node, windows, level):
    """A pwl source through SOURCE_OHM, high over each (start, width) in ns."""
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    for start, width in windows:
        points += [f"{start:g}n 0", f"{start + edge:g}n {{{level}}}",
                   f"{start + width:g}n {{{level}}}", f"{start + width + edge:g}n 0"]
    return f"v{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} {SOURCE_OHM}\n"


def ramped(value, ramp_ns=None):
    """A source's value, held from the start or rising from zero over ramp_ns."""
    return f"pwl(0 0 {ramp_ns:g}n {value})" if ramp_ns else f"dc {value}"


def _level(name, node, value, ramp_ns=None):
    return f"v{name} {node}_src 0 {ramped(f'{{{value}}}', ramp_ns)}\nr{name} {node}_src {node} {SOURCE_OHM}\n"


def clock(level="vddd", start_ns=0):
    edge = EDGE_PS * 1e-3
    high = PERIOD_NS / 2 - edge
    return (f"vclk clk_src 0 pulse(0 {{{level}}} {start_ns:g}n {edge:g}n {edge:g}n {high:g}n {PERIOD_NS:g}n)\n"
            f"rclk clk_src clk {SOURCE_OHM}\n")


def _runs(cycles):
    """Consecutive cycles merged, so a level held over two cycles has no edge between them."""
    runs = []
    for cycle in sorted(cycles):
        if runs and runs[-1][1] == cycle:
            runs[-1][1] = cycle + 1
        else:
            runs.append([cycle, cycle + 1])
    return runs


def _scheduled(node, level, delay_ns):
    windows = [(start * PERIOD_NS + delay_ns, (stop - start) * PERIOD_NS) for start, stop in _runs(SCHEDULE[node])]
    return _windows(node, node, windows, level)


def code_sources(code, prefix="d", level="vddd", ramp_ns=None):
    return "".join(_level(f"{prefix}{i}", f"{prefix}{i}", level if (code >> i) & 1 else 0, ramp_ns)
                   for i in range(BITS))


def trial_code_sources(delay_ns, start_code, trial_code, prefix="d", level="vddd"):
    """Code lines that step from start_code to trial_code with rst_cyc, as the controller's do.

    Each bit's two levels are the parameters PREFIXi_from and PREFIXi_to (0 or 1), for alterparam.
    """
    edge = EDGE_PS * 1e-3
    step = min(SCHEDULE["rst_cyc"]) * PERIOD_NS + delay_ns
    lines = []
    for i in range(BITS):
        name = f"{prefix}{i}"
        lines.append(f".param {name}_from={(start_code >> i) & 1} {name}_to={(trial_code >> i) & 1}\n"
                     f"v{name} {name}_src 0 pwl(0 {{{level}*{name}_from}} {step:g}n {{{level}*{name}_from}} "
                     f"{step + edge:g}n {{{level}*{name}_to}})\n"
                     f"r{name} {name}_src {name} {SOURCE_OHM}\n")
    return "".join(lines)


def controller_sources(delay_ns, level="vddd"):
    """The controller's outputs for the first trial: code 0 stepping to the MSB alone, busy high.

    rst_cyc, dec_cyc and the code lines cross mid-swing delay_ns after the clock does, as the routed
    controller's do.
    """
    return (clock(level)
            + "".join(_scheduled(node, level, delay_ns) for node in SCHEDULE)
            + _level("busy", "busy", level)
            + trial_code_sources(delay_ns, 0, 1 << (BITS - 1), "d", level))


def hold_code(code, prefix="d"):
    """Control lines that hold the code lines of trial_code_sources at code; they end in a reset."""
    return "".join(f"alterparam {prefix}{i}_from = {(code >> i) & 1}\nalterparam {prefix}{i}_to = {(code >> i) & 1}\n"
                   for i in range(BITS)) + "reset\n"


def idle_sources(code, level="vddd", ramp_ns=None):
    """The controller's outputs once calibration is done: code held, busy low, no trial running.

    With ramp_ns the code lines rise with the supply and the clock starts once it is up.
    """
    return (clock(level, ramp_ns or 0)
            + "".join(_level(node, node, 0) for node in SCHEDULE)
            + _level("busy", "busy", 0)
            + code_sources(code, "d", level, ramp_ns))


# A transient that stops short (ngspice's "timestep too small") leaves its last point as the decision.
# Such a trial runs once more at half the largest step; if that stops short too, the trial echoes where
# it stopped, which parse_trials refuses.
SHORT_S = END_NS * (1 - 1e-6) * 1e-9
IF_SHORT = f"if reached < {SHORT_S:.6e}"


def retry(step_ps):
    """Control lines that run a trial's transient again at half the step if it stopped short."""
    return ["let reached = time[length(time) - 1]",
            IF_SHORT,
            f'  echo "search: stopped at $&reached s, run again at {step_ps / 2:g} ps"',
            "  reset",
            f"  tran {step_ps / 2:g}p {END_NS:g}n",
            "  let reached = time[length(time) - 1]",
            "end"]


# Each trial is a transient of its own (idle cycle, then the trial's cycles). The code lines step from the
# last trial's code to this one's as rst_cyc rises, as the controller's do, and the step's two codes are set
# by alterparam, which takes a reset. One paused transient was not used, because after an alter ngspice 45
# skipped later 'stop when time' pauses at some time steps.
def search(cmp_node, threshold, level, code_prefix="d", ramp_node=None, step_ps=STEP_PS, after_trial=None,
           start=None):
    """Control lines that run the search on trial_code_sources and leave them at the final code.

    level is the numeric logic high. after_trial(trial) may give more control lines, run in each trial's
    plot. Each trial echoes "search: trial CODE comparator V ramp V" for parse_trials(). With start, a
    (parameter, volts) pair, each trial begins with that parameter at volts for the first trial and at the
    previous trial's ramp_end for the others, for an .ic that uses it.
    """
    if start and not ramp_node:
        raise ValueError("trim search: a start parameter needs the ramp node")
    lines = ["set code = 0", "set previous = 0"]
    for trial, bit in enumerate(reversed(range(BITS))):
        weight = 1 << bit
        lines.append(f"let trial = $code + {weight}")
        if start:
            parameter, volts = start
            lines.append(f"alterparam {parameter} = {volts:g}" if not trial else f"alterparam {parameter} = $&ramp_end")
        for other in range(BITS):
            name = f"{code_prefix}{other}"
            lines += [f"let level = floor($previous/{1 << other}) - 2*floor($previous/{2 << other})",
                      f"alterparam {name}_from = $&level",
                      f"let level = floor(trial/{1 << other}) - 2*floor(trial/{2 << other})",
                      f"alterparam {name}_to = $&level"]
        lines += ["reset",
                  f"tran {step_ps}p {END_NS:g}n",
                  *retry(step_ps),
                  f"let trial = $code + {weight}",
                  IF_SHORT,
                  '  echo "search: trial $&trial stopped at $&reached s"',
                  "end",
                  f"let decision = v({cmp_node})[length(v({cmp_node})) - 1]"]
        echo = "search: trial $&trial comparator $&decision"
        if ramp_node:
            lines += [f"meas tran ramp_end find v({ramp_node}) at={STROBE_NS + 0.5:g}n",
                      f'echo "{echo} ramp $&ramp_end"']
        else:
            lines.append(f'echo "{echo}"')
        lines += after_trial(trial).splitlines() if after_trial else []
        lines += ["set previous = $&trial",
                  "if decision > " + f"{threshold:g}",
                  "  set code = $&trial",
                  "end"]
    for other in range(BITS):
        name = f"{code_prefix}{other}"
        lines += [f"let level = floor($code/{1 << other}) - 2*floor($code/{2 << other})",
                  f"alterparam {name}_from = $&level",
                  f"alterparam {name}_to = $&level"]
    lines += ["reset", 'echo "search: final code $code"']
    return "\n".join(lines) + "\n"


def parse_trials(text):
    """(trial code, comparator volts, ramp volts or None) for each trial the search echoed."""
    trials = []
    for line in text.splitlines():
        if not line.startswith("search: trial"):
            continue
        words = line.split()
        try:
            code = int(round(float(words[2])))
            cmp = float(words[4])
            ramp = float(words[6]) if len(words) > 5 else None
        except (IndexError, ValueError):
            raise ValueError(f"trim search: unreadable line {line!r}")
        if cmp != cmp or (ramp is not None and ramp != ramp):
            raise ValueError(f"trim search: unreadable line {line!r}")
        trials.append((code, cmp, ramp))
    if len(trials) != BITS:
        raise ValueError(f"trim search: {len(trials)} trials found, {BITS} expected")
    for index, (code, _, _) in enumerate(trials):
        bit = 1 << (BITS - 1 - index)
        if not code & bit or code & (bit - 1):
            raise ValueError(f"trim search: trial {index + 1} has code {code}, not a trial of bit {bit}")
    return trials


def final_code(trials, threshold):
    """The code that the search keeps, from its trials."""
    code = 0
    for trial, cmp, _ in trials:
        if cmp > threshold:
            code = trial
    return code
