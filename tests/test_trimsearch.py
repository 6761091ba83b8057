import subprocess

import pytest

from invel import bench, trimsearch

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


def run_search(tmp_path, balance, sense=">", step_ps=200):
    # a stand-in ramp that falls 10 mV per code and crosses the reference at `balance`
    deck = ("search test\n.param vddd=1.2\n" + trimsearch.phase_sources()
            + "bramp ramp 0 v = 0.7 - 0.01*(16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/1.2\n"
            + f"bcmp cmp 0 v = v(ramp) {sense} {0.7 - 0.01 * balance} ? 1.2 : 0\n"
            + ".control\n" + trimsearch.search("cmp", 0.6, 1.2, code_prefix="c", ramp_node="ramp",
                                                  step_ps=step_ps)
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
