import importlib.util

import pytest

from invel import bench, calibration, trimsearch


def whole_bench():
    spec = importlib.util.spec_from_file_location("whole_bench", bench.ROOT / "benches" / "whole.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DELAY TABLE
def test_delay_follows_the_process(monkeypatch):
    assert trimsearch.clock_to_output_ns("ss") == 0.95
    assert trimsearch.clock_to_output_ns("ff") == 0.40
    assert 0.40 < trimsearch.clock_to_output_ns("tt") < 0.95
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert trimsearch.clock_to_output_ns() == 0.95


@pytest.mark.parametrize("process", ["sf", "", "typical", None])
def test_unknown_process_fails(monkeypatch, process):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(ValueError):
        trimsearch.clock_to_output_ns(process)


def test_sources_follow_the_clock_by_the_delay():
    early = trimsearch.controller_sources(0.1)
    late = trimsearch.controller_sources(0.95)
    # rst_cyc rises at the second clock edge and falls at the third
    rise = trimsearch.PERIOD_NS
    assert f"{rise + 0.95:g}n 0" in late and f"{rise + 0.1:g}n 0" in early
    assert f"{2 * rise + 0.95:g}n {{vddd}}" in late
    assert f"{rise + 0.1:g}n 0" not in late


class Corner:
    def __init__(self, tmp_path, process):
        self.dir, self.header, self.netlist, self.vdd, self.name = tmp_path, "h", "n", 1.2, "typical"
        self.process = process


def test_search_deck_takes_the_process_delay(tmp_path):
    deck = calibration.path_deck(Corner(tmp_path, "ss"), "")
    assert f"{trimsearch.PERIOD_NS + 0.95:g}n 0" in deck
    deck = calibration.path_deck(Corner(tmp_path, "ff"), "")
    assert f"{trimsearch.PERIOD_NS + 0.4:g}n 0" in deck


def test_search_deck_without_a_process_fails(tmp_path):
    with pytest.raises(SystemExit):
        calibration.path_deck(Corner(tmp_path, None), "")


def test_whole_deck_takes_the_process_delay(tmp_path):
    text = whole_bench().deck(Corner(tmp_path, "ss"), 0.95)
    assert f"delay={950 - whole_bench().BRIDGE_PS:g}p" in text
    assert "CONTROLLER_DELAY" not in text and "$ROOT" not in text
    assert ".include h\n.include n\n" in text and ".include cells/" not in text


# BALANCE AND C1 AT THE BALANCE
def rows(ends, reference=0.740):
    return [{"code": code, "end": end, "reference": reference} for code, end in ends.items()]


def test_balance_extrapolated_from_one_side():
    # every trial above the tap, 5 mV a code from the two highest: the tap is 2 codes past 24
    ends = {16: 0.790, 24: 0.750, 20: 0.770, 22: 0.760, 23: 0.755}
    assert calibration.balance_code(rows(ends)) == pytest.approx(26.0)
    assert calibration.balance_code(list(reversed(rows(ends)))) == pytest.approx(26.0)
    # and every trial below it, 0.5 mV a code from the two lowest: the tap is at code 0
    ends = {16: 0.730, 8: 0.736, 4: 0.738, 2: 0.739, 1: 0.7395}
    assert calibration.balance_code(rows(ends)) == pytest.approx(0.0, abs=1e-9)


def test_balance_between_trials_both_orders():
    ends = {16: 0.730, 8: 0.785, 12: 0.765, 14: 0.755, 15: 0.737}
    forward = calibration.balance_code(rows(ends))
    backward = calibration.balance_code(list(reversed(rows(ends))))
    # 15 ends 3 mV below, 14 ends 15 mV above: 14 + 15/18
    assert forward == backward == pytest.approx(14 + 15 / 18)


def test_c1_between_the_codes_around_the_balance():
    c1 = {15: 1.40e-12, 16: 1.44e-12}
    assert calibration.c1_at(15.25, c1) == pytest.approx(1.41e-12)
    assert calibration.c1_at(15.25, dict(reversed(list(c1.items())))) == pytest.approx(1.41e-12)
    assert calibration.codes_around(15.25) == (15, 16)


def test_c1_at_the_ends_of_the_range():
    assert calibration.codes_around(31.3) == (30, 31)
    assert calibration.codes_around(-0.4) == (0, 1)
    assert calibration.c1_at(31.5, {30: 2.0, 31: 2.1}) == pytest.approx(2.15)
    assert calibration.c1_at(-0.5, {0: 1.0, 1: 1.1}) == pytest.approx(0.95)


def test_c1_missing_a_code_fails():
    with pytest.raises(ValueError):
        calibration.c1_at(15.25, {15: 1.40e-12})
    with pytest.raises(ValueError):
        calibration.codes_around(float("nan"))


COPIES = """copies: code 15 r1_ohm 25500 c1_pf 1.4800
copies: code 16 r1_ohm 25500 c1_pf 1.5072
"""


def test_copies_read_at_each_code():
    r1, c1 = calibration.read_copies(COPIES, [15, 16])
    assert r1 == 25500 and c1 == {15: pytest.approx(1.48e-12), 16: pytest.approx(1.5072e-12)}


@pytest.mark.parametrize("text", [COPIES.splitlines()[0], COPIES.replace("1.5072", "nan"),
                                  COPIES.replace("1.5072", "oops"), ""])
def test_missing_or_garbled_copies_fail(text):
    with pytest.raises(ValueError):
        calibration.read_copies(text, [15, 16])


def test_balance_target_carries_the_half_lsb():
    target = calibration.balance_target()
    import size_replica
    import size_trim_array
    assert target == pytest.approx(size_replica.target() * (1 + size_trim_array.LSB / 2))
    assert target == pytest.approx(size_replica.product() * (1 - size_replica.SHORTFALL))


# WHOLE BENCH AGAINST THE SEARCH
WHOLE = """trial 16: ramp from 0.357 V to 0.7267 V
strobe: whole trial 16 open 3.881e-07 strobe 4.256e-07 start 0.3550 ramp 0.7267
strobe: whole trial 8 open 4.631e-07 strobe 5.006e-07 start 0.3551 ramp 0.7771
cal_cycles = 24
code = 13
balance_code = 13.6
fit_error_codes = 0.2
idd_ma = 6.5
controller_delay_ns = 0.61
rejection_db = 40.1
phase_deg = -60
phase_ideal_deg = -58
gain_5mhz_db = -0.2
"""
PATH = """search: trial 16 comparator 0.0 ramp 0.7370
strobe: path trial 16 open 3.81e-08 strobe 7.56e-08 start 0.3570 ramp 0.7364
"""


def test_ramp16_error_in_mv():
    assert whole_bench().ramp16_errors_mv(WHOLE, PATH) == pytest.approx((-2.0, -9.7))
    # the other way round, the signs turn
    swapped = PATH.replace("0.7364", "0.7170").replace("0.3570", "0.3530")
    assert whole_bench().ramp16_errors_mv(WHOLE, swapped) == pytest.approx((2.0, 9.7))


def test_code_offset_both_signs():
    assert whole_bench().code_offset(WHOLE, 15) == -2
    assert whole_bench().code_offset(WHOLE, 11) == 2


@pytest.mark.parametrize("whole, path", [
    (WHOLE.replace("ramp 0.7267", "ramp nan"), PATH),
    (WHOLE, PATH.replace("ramp 0.7364", "ramp")),
    (WHOLE, PATH.replace("start 0.3570 ", "")),
    (WHOLE, PATH.replace("strobe 7.56e-08", "strobe 3.0e-08")),
    (WHOLE, ""),
    (WHOLE.replace("whole trial 16", "whole trial 24"), PATH),
])
def test_missing_or_garbled_ramp_fails(whole, path):
    with pytest.raises(ValueError):
        whole_bench().ramp16_errors_mv(whole, path)


@pytest.mark.parametrize("text", [WHOLE.replace("code = 13\n", ""), WHOLE.replace("code = 13", "code = x"),
                                  WHOLE + "code = 14\n", WHOLE.replace("code = 13", "code = nan")])
def test_missing_or_garbled_code_fails(text):
    with pytest.raises(ValueError):
        whole_bench().code_offset(text, 15)
