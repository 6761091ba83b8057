import subprocess

import pytest

from invel import bench, calibration, trimsearch

TRIALS = """search: trial 16 comparator 0.0 ramp 0.54
search: trial 8 comparator 1.2 ramp 0.62
search: trial 12 comparator 1.2 ramp 0.58
search: trial 14 comparator 0.0 ramp 0.56
search: trial 13 comparator 1.2 ramp 0.57
"""


def test_trials_are_read_in_order():
    trials = trimsearch.parse_trials(TRIALS)
    assert [t[0] for t in trials] == [16, 8, 12, 14, 13]
    assert trials[1] == (8, 1.2, 0.62)


def test_final_code_keeps_bits_on_high_comparator():
    assert trimsearch.final_code(trimsearch.parse_trials(TRIALS), 0.6) == 13


def test_missing_trial_fails():
    with pytest.raises(ValueError):
        trimsearch.parse_trials("\n".join(TRIALS.splitlines()[:4]))


def test_garbled_trial_fails():
    with pytest.raises(ValueError):
        trimsearch.parse_trials(TRIALS.replace("0.58", "nan?"))


def test_trial_out_of_sequence_fails():
    with pytest.raises(ValueError):
        trimsearch.parse_trials(TRIALS.replace("trial 12 ", "trial 10 "))


def test_nan_comparator_fails():
    with pytest.raises(ValueError):
        trimsearch.parse_trials(TRIALS.replace("comparator 1.2 ramp 0.58", "comparator nan ramp 0.58"))


def test_final_code_in_both_orders():
    # a low comparator on the MSB trial and a high one on the LSB trial, then the reverse
    low_first = [(16, 0.0, None), (8, 1.2, None), (12, 1.2, None), (14, 1.2, None), (15, 1.2, None)]
    high_first = [(16, 1.2, None), (24, 0.0, None), (20, 0.0, None), (18, 0.0, None), (17, 0.0, None)]
    assert trimsearch.final_code(low_first, 0.6) == 15
    assert trimsearch.final_code(high_first, 0.6) == 16


def test_idle_sources_hold_the_code():
    lines = trimsearch.idle_sources(13, "vddd")
    levels = {line.split()[0]: line.split()[-1] for line in lines.splitlines() if line.startswith("v")}
    assert [levels[f"vd{i}"] for i in range(5)] == ["{vddd}", "{0}", "{vddd}", "{vddd}", "{0}"]
    assert levels["vbusy"] == "{0}" and levels["vrst_cyc"] == "{0}" and levels["vdec_cyc"] == "{0}"
    assert "pulse" in lines.splitlines()[0]


class Corner:
    def __init__(self, tmp_path):
        self.dir, self.header, self.netlist, self.vdd, self.name = tmp_path, "h", "n", 1.2, "typical"
        self.process = "tt"


def test_search_exits_on_a_garbled_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run", lambda *args, **kwargs: TRIALS.replace("0.58", "oops") + "search: final code 13\n")
    with pytest.raises(SystemExit):
        calibration.find_code(Corner(tmp_path))


def test_search_exits_when_ngspice_kept_another_code(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run", lambda *args, **kwargs: TRIALS + "search: final code 12\n")
    with pytest.raises(SystemExit):
        calibration.find_code(Corner(tmp_path))


def test_search_returns_the_code_of_its_trials(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run", lambda *args, **kwargs: TRIALS + "search: final code 13\n")
    assert calibration.find_code(Corner(tmp_path)) == 13


def run_search(tmp_path, balance, sense=">", step_ps=200):
    # a stand-in ramp that falls 10 mV per code on the d lines and crosses the reference at `balance`
    deck = ("search test\n.param vddd=1.2\n" + trimsearch.controller_sources(0.1)
            + "bramp ramp 0 v = 0.7 - 0.01*(16*v(d4)+8*v(d3)+4*v(d2)+2*v(d1)+v(d0))/1.2\n"
            + f"bcmp cmp 0 v = v(ramp) {sense} {0.7 - 0.01 * balance} ? 1.2 : 0\n"
            + ".control\n" + trimsearch.search("cmp", 0.6, 1.2, ramp_node="ramp", step_ps=step_ps)
            + ".endc\n.end\n")
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    return result.stdout


# 20 ps and 200 ps steps once lost pauses of a search that ran as one paused transient
@pytest.mark.parametrize("step_ps", [20, 50, 200])
@pytest.mark.parametrize("balance, expected", [(13.4, 13), (13.6, 13), (2.2, 2), (30.5, 30)])
def test_search_in_ngspice_finds_code_below_crossing(tmp_path, balance, expected, step_ps):
    text = run_search(tmp_path, balance, step_ps=step_ps)
    assert trimsearch.final_code(trimsearch.parse_trials(text), 0.6) == expected
    assert bench.code_of(text) == expected


def test_search_with_inverted_comparator_runs_to_the_top(tmp_path):
    assert bench.code_of(run_search(tmp_path, 13.4, sense="<")) == 31


def test_missing_output_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench.read_columns(tmp_path / "none.txt", 2)


def test_garbled_output_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("1e6 0.5\n2e6 oops\n")
    with pytest.raises(SystemExit):
        bench.read_columns(path, 2)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("1e6 0.5 0.1\n2e6 0.4 0.1\n")
    with pytest.raises(SystemExit):
        bench.read_columns(path, 6)


# REPLICA READINGS
READINGS = """replica: search 0 start 0.357 end 0.735 reference 0.740 sense 0.645 vcm 0.642
replica: search 1 start 0.357 end 0.772 reference 0.740 sense 0.645 vcm 0.642
replica: search 2 start 0.357 end 0.753 reference 0.740 sense 0.645 vcm 0.642
replica: search 3 start 0.357 end 0.744 reference 0.740 sense 0.645 vcm 0.642
replica: search 4 start 0.357 end 0.738 reference 0.740 sense 0.645 vcm 0.642
"""
REPLICA_TRIALS = [(16, 0.0, None), (8, 1.2, None), (12, 1.2, None), (14, 1.2, None), (15, 0.0, None)]


def test_balance_between_the_closest_trials():
    rows, window = calibration.ramps(READINGS, REPLICA_TRIALS)
    assert window is None and [row["code"] for row in rows] == [16, 8, 12, 14, 15]
    # 14 ends 4 mV above the tap and 15 ends 2 mV below it
    assert calibration.balance_code(rows) == pytest.approx(14 + 4 / 6)


def test_balance_in_both_orders():
    rows, _ = calibration.ramps(READINGS, REPLICA_TRIALS)
    assert calibration.balance_code(list(reversed(rows))) == pytest.approx(calibration.balance_code(rows))


def test_garbled_reading_fails():
    with pytest.raises(ValueError):
        calibration.ramps(READINGS.replace("0.753", "nan"), REPLICA_TRIALS)


def test_missing_reading_fails():
    with pytest.raises(ValueError):
        calibration.ramps("\n".join(READINGS.splitlines()[:4]), REPLICA_TRIALS)


def run_search_from(tmp_path, balance, first_volts):
    # the stand-in search with a start parameter; node x holds what the .ic gave each trial
    deck = ("search test\n.param vddd=1.2\n.param ramp_ic=0.5\n" + trimsearch.controller_sources(0.1)
            + "bramp ramp 0 v = 0.7 - 0.01*(16*v(d4)+8*v(d3)+4*v(d2)+2*v(d1)+v(d0))/1.2\n"
            + f"bcmp cmp 0 v = v(ramp) > {0.7 - 0.01 * balance} ? 1.2 : 0\n"
            + "cx x 0 1p\nrx x 0 1g\n.ic v(x)={ramp_ic}\n"
            + ".control\n"
            + trimsearch.search("cmp", 0.6, 1.2, ramp_node="ramp", start=("ramp_ic", first_volts),
                                after_trial=lambda trial: 'let held = v(x)[0]\necho "start $&held"')
            + ".endc\n.end\n")
    (tmp_path / "search.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    return result.stdout


@pytest.mark.parametrize("balance, expected", [(13.4, 13), (2.2, 2), (30.5, 30)])
def test_search_from_a_start_keeps_its_codes(tmp_path, balance, expected):
    text = run_search_from(tmp_path, balance, 0.357)
    assert trimsearch.final_code(trimsearch.parse_trials(text), 0.6) == expected
    assert bench.code_of(text) == expected


def test_search_starts_each_trial_where_the_last_ended(tmp_path):
    text = run_search_from(tmp_path, 13.4, 0.357)
    starts = [float(line.split()[1]) for line in text.splitlines() if line.startswith("start ")]
    ramps = [ramp for _, _, ramp in trimsearch.parse_trials(text)]
    assert starts[0] == pytest.approx(0.357, abs=1e-6)
    assert starts[1:] == pytest.approx(ramps[:-1], abs=1e-6)


def test_search_start_needs_the_ramp_node():
    with pytest.raises(ValueError):
        trimsearch.search("cmp", 0.6, 1.2, start=("ramp_ic", 0.357))


def test_trial_without_its_ramp_fails():
    # a transient that stopped short left the ramp's measure empty (fast sample 8 of the filter bench)
    with pytest.raises(ValueError):
        trimsearch.parse_trials(TRIALS.replace("comparator 1.2 ramp 0.58", "comparator 6.2e-06 ramp "))


def test_trial_that_stopped_short_fails():
    stopped = "search: trial 12 stopped at 4.46148e-09 s\n"
    with pytest.raises(ValueError):
        trimsearch.parse_trials(TRIALS.replace("search: trial 12 ", stopped + "search: trial 12 ", 1))


def test_every_trial_runs_again_at_half_the_step_when_short():
    text = trimsearch.search("cmp", 0.6, 1.2, ramp_node="ramp", step_ps=200)
    assert text.count(f"\ntran 200p {trimsearch.END_NS:g}n\n") == trimsearch.BITS
    assert text.count(f"  tran 100p {trimsearch.END_NS:g}n\n") == trimsearch.BITS
    assert text.count("stopped at $&reached s, run again at 100 ps") == trimsearch.BITS
    assert text.count("trial $&trial stopped at $&reached s\"") == trimsearch.BITS


def test_short_transient_runs_again_to_the_trials_end_in_ngspice(tmp_path):
    # the first transient stops at half the trial by construction; the retry must reach its end
    deck = ("retry test\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\n"
            + f"tran 200p {trimsearch.END_NS / 2:g}n\n" + "\n".join(trimsearch.retry(200))
            + '\necho "reached $&reached"\n.endc\n.end\n')
    (tmp_path / "retry.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "retry.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    assert "search: stopped at" in result.stdout
    reached = [float(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("reached ")]
    assert reached == [pytest.approx(trimsearch.END_NS * 1e-9, rel=1e-6)]
