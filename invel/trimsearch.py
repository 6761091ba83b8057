BITS = 5
PERIOD_NS = 25.0          # 40 MHz reference clock
EDGE_PS = 50
SOURCE_OHM = 100          # driver output resistance of every timing source
DELAY_NS = 0.1            # register clock-to-output


def reset_start(trial):
    return PERIOD_NS * (1 + 2 * trial)


def integrate_start(trial):
    return PERIOD_NS * (2 + 2 * trial)


def strobe_time(trial):
    return integrate_start(trial) + PERIOD_NS / 2


def decision_time(trial):
    return integrate_start(trial) + PERIOD_NS - DELAY_NS


END_NS = decision_time(0) + DELAY_NS      # one trial


def _windows(name, node, starts, width, level):
    edge = EDGE_PS * 1e-3
    points = ["0 0"]
    for start in starts:
        points += [f"{start:g}n 0", f"{start + edge:g}n {{{level}}}",
                   f"{start + width:g}n {{{level}}}", f"{start + width + edge:g}n 0"]
    return f"v{name} {node}_src 0 pwl({' '.join(points)})\nr{name} {node}_src {node} {SOURCE_OHM}\n"


def _clock(node, level):
    edge = EDGE_PS * 1e-3
    high = PERIOD_NS / 2 - edge
    return (f"vclk {node}_src 0 pulse(0 {{{level}}} 0 {edge:g}n {edge:g}n {high:g}n {PERIOD_NS:g}n)\n"
            f"rclk {node}_src {node} {SOURCE_OHM}\n")


def _code(prefix, level):
    # the first trial code, MSB set
    return "".join(f"v{prefix}{i} {prefix}{i}_src 0 dc {{{level if i == BITS - 1 else 0}}}\n"
                   f"r{prefix}{i} {prefix}{i}_src {prefix}{i} {SOURCE_OHM}\n" for i in range(BITS))


def controller_sources(level="vddd"):
    """clk, rst_cyc, int_cyc, busy and d0..d4 as the controller drives them into the top cell."""
    return (_clock("clk", level)
            + _windows("rst", "rst_cyc", [reset_start(0) + DELAY_NS], PERIOD_NS, level)
            + _windows("int", "int_cyc", [integrate_start(0) + DELAY_NS], PERIOD_NS, level)
            + f"vbusy busy_src 0 dc {{{level}}}\nrbusy busy_src busy {SOURCE_OHM}\n"
            + _code("d", level))


def phase_sources(level="vddd"):
    """rst_ph, int_ph, strobe and c0..c4 as the switch driver delivers them to the replica and comparator."""
    half = PERIOD_NS / 2
    return (_windows("rstph", "rst_ph", [reset_start(0)], half, level)
            + _windows("intph", "int_ph", [integrate_start(0)], half, level)
            + _windows("strobe", "strobe", [strobe_time(0)], half, level)
            + _code("c", level))


# Each trial is a transient of its own (idle, reset and integrate cycles) with the code set by alter in
# between. One paused transient was not used, because after an alter ngspice 45 skipped later
# 'stop when time' pauses at some time steps.
def search(cmp_node, threshold, level, code_prefix="d", ramp_node=None, step_ps=200, after_trial=None):
    """Control lines that run the search and leave the final code on the code sources.

    level is the numeric logic high. after_trial(trial) may give more control lines, run in each trial's
    plot. Each trial echoes "search: trial CODE comparator V ramp V" for parse_trials().
    """
    lines = ["set code = 0"]
    for trial, bit in enumerate(reversed(range(BITS))):
        weight = 1 << bit
        source = f"v{code_prefix}{bit}"
        if trial:
            lines.append(f"alter {source} dc = {level:g}")
        lines += [f"tran {step_ps}p {END_NS:g}n",
                  f"let trial = $code + {weight}",
                  f"let decision = v({cmp_node})[length(v({cmp_node})) - 1]"]
        echo = "search: trial $&trial comparator $&decision"
        if ramp_node:
            lines += [f"meas tran ramp_end find v({ramp_node}) at={strobe_time(0) + 0.5:g}n",
                      f'echo "{echo} ramp $&ramp_end"']
        else:
            lines.append(f'echo "{echo}"')
        lines += after_trial(trial).splitlines() if after_trial else []
        lines += ["if decision > " + f"{threshold:g}",
                  "  set code = $&trial",
                  "else",
                  f"  alter {source} dc = 0",
                  "end"]
    lines.append('echo "search: final code $code"')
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
            ramp = float(words[6]) if len(words) > 6 else None
        except (IndexError, ValueError):
            raise ValueError(f"trim search: unreadable line {line!r}")
        trials.append((code, cmp, ramp))
    if len(trials) != BITS:
        raise ValueError(f"trim search: {len(trials)} trials found, {BITS} expected")
    return trials


def final_code(trials, threshold):
    """The code that the search keeps, from its trials."""
    code = 0
    for trial, cmp, _ in trials:
        if cmp > threshold:
            code = trial
    return code
