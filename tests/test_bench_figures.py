import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from invel import measure

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic")
flow = load("flow")


# LOGIC FIGURES
def test_logic_figures_read_in_any_order():
    text = "FAIL balance 3.000 cycle 4: x\nfailures = 7\ncases = 510\ndone_cycles = 22.98\n"
    found = logic.figures(text, ["cases", "failures", "done_cycles"], "bench")
    assert found == {"cases": 510, "failures": 7, "done_cycles": 22.98}


@pytest.mark.parametrize("text", [
    "cases = 510\n",                         # failures missing
    "cases = 510\nfailures = 0\nfailures = 2\n",
    "cases = 510\nfailures = x\n",
    "",
])
def test_logic_figures_missing_or_garbled(text):
    with pytest.raises(SystemExit):
        logic.figures(text, ["cases", "failures"], "bench")


def test_logic_compile_error_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial $display(\"cases = 1\") endmodule\n")
    with pytest.raises(SystemExit):
        logic.simulate(tmp_path, "broken", "broken", [source], ["cases"])


def test_logic_no_case_fails(tmp_path):
    source = tmp_path / "empty.sv"
    source.write_text("module empty; initial begin $display(\"cases = 0\"); $finish; end endmodule\n")
    with pytest.raises(SystemExit):
        logic.simulate(tmp_path, "empty", "empty", [source], ["cases"])


def test_logic_runs_a_bench(tmp_path):
    source = tmp_path / "counted.sv"
    source.write_text("module counted; initial begin $display(\"cases = 3\"); $display(\"failures = 1\"); "
                      "$finish; end endmodule\n")
    found, _ = logic.simulate(tmp_path, "counted", "counted", [source], ["cases", "failures"])
    assert found == {"cases": 3, "failures": 1}


# FLOW FIGURES
LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>'M1.b'</name></category><category><name>'M1.j/k'</name></category></categories>
 <items>
  <item><category>'M1.b'</category><values><value>box: (0,0;1,1)</value></values></item>
  <item><category>'M1.j/k'</category><values><value>polygon: (0,0;0,9;9,9;9,0)</value></values></item>
  <item><category>'M1.b'</category><values><value>box: (2,2;3,3)</value></values></item>
 </items>
</report-database>
"""


def test_deck_errors_by_rule(tmp_path):
    report = tmp_path / "drc.lyrdb"
    report.write_text(LYRDB)
    assert flow.deck_errors(report) == {"M1.b": 2, "M1.j/k": 1}


def test_deck_errors_missing_or_garbled(tmp_path):
    with pytest.raises(SystemExit):
        flow.deck_errors(tmp_path / "absent.lyrdb")
    report = tmp_path / "garbled.lyrdb"
    report.write_text(LYRDB[:200])
    with pytest.raises(SystemExit):
        flow.deck_errors(report)


def routed(setup_slow, setup_fast, hold_slow, hold_fast, fast_phase=0.4, typical_phase=0.55, **counts):
    text = [f"setup_slack_slow_ns = {setup_slow}", f"setup_slack_fast_ns = {setup_fast}",
            f"hold_slack_slow_ns = {hold_slow}", f"hold_slack_fast_ns = {hold_fast}"]
    for name in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations",
                 "antenna_nets", "placement_errors", "unrouted_nets"):
        text.append(f"{name} = {counts.get(name, 0)}")
    for port in flow.CODE_AND_PHASES + ["busy", "cal_done"]:
        text.append(f"clk_to_{port}_slow_ns = 0.9")
        text.append(f"clk_to_{port}_fast_ns = {fast_phase if port == 'dec_cyc' else 0.3}")
        text.append(f"clk_to_{port}_typical_ns = {typical_phase if port == 'rst_cyc' else 0.5}")
    return flow.figures("\n".join(text) + "\n")


def test_worst_slack_in_both_orders():
    first = flow.summary(routed(2.0, 3.0, 0.5, 0.2), 0, {}, {})
    second = flow.summary(routed(3.0, 2.0, 0.2, 0.5), 0, {}, {})
    assert first["setup_slack_ns"] == second["setup_slack_ns"] == 2.0
    assert first["hold_slack_ns"] == second["hold_slack_ns"] == 0.2


def test_negative_slack_is_kept():
    assert flow.summary(routed(-0.25, 3.0, 0.1, -0.05), 0, {}, {})["hold_slack_ns"] == -0.05


def test_clock_to_output_takes_the_slowest_phase():
    assert flow.summary(routed(1, 1, 1, 1, fast_phase=0.61), 0, {}, {})["clk_to_out_ns"] == 0.61


def test_typical_clock_to_output_takes_the_slowest_phase():
    assert flow.summary(routed(1, 1, 1, 1, typical_phase=0.62), 0, {}, {})["clk_to_out_typical_ns"] == 0.62
    assert flow.summary(routed(1, 1, 1, 1, typical_phase=0.45), 0, {}, {})["clk_to_out_typical_ns"] == 0.5


def test_violations_add_every_check_but_density():
    found = routed(1, 1, 1, 1, antenna_nets=2, max_fanout_violations=1, unrouted_nets=1)
    result = flow.summary(found, 3, {"M2.b": 4}, {"M1.j/k": 1})
    assert result["violations"] == 3 + 4 + 2 + 1 + 1
    assert result["density_errors"] == 1


def test_report_lacking_a_figure_fails():
    found = routed(1, 1, 1, 1)
    del found["hold_slack_fast_ns"]
    with pytest.raises(SystemExit):
        flow.summary(found, 0, {}, {})


def test_report_with_unreadable_slack_fails():
    found = flow.figures("setup_slack_slow_ns = INF\n")
    assert "setup_slack_slow_ns" not in found
    with pytest.raises(SystemExit):
        flow.figures("antenna_nets = 0\nantenna_nets = 1\n")


# SETTLING FIGURES
settle = load("settle")


class RunFolder:
    def __init__(self, path):
        self.dir = path


def settle_record(path, ringing_node, stop_ns=400):
    times = np.linspace(0, stop_ns * 1e-9, 8001)
    columns = []
    for node in settle.X_NODES:
        values = 0.6 + 0.01 * np.exp(-times / 45e-9) * np.sin(2 * math.pi * 20e6 * times)
        if node == ringing_node:
            values = values + 0.05 * np.sin(2 * math.pi * 360e6 * times)
        columns += [times, values]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("ringing", ["a_t", "ret_b", "a_s"])
def test_settle_finds_the_ringing_conveyor(tmp_path, ringing):
    settle_record(tmp_path / "pulse.txt", ringing)
    found = settle.swings(RunFolder(tmp_path), "pulse", 400)
    node, swing = measure.largest(found)
    assert node == ringing
    assert swing == pytest.approx(0.1, rel=0.02)
    assert max(v for n, v in found.items() if n != ringing) < 1e-4


def test_settle_record_with_a_missing_node_fails(tmp_path):
    settle_record(tmp_path / "pulse.txt", "a_t")
    data = np.loadtxt(tmp_path / "pulse.txt")
    np.savetxt(tmp_path / "pulse.txt", data[:, :-2])
    with pytest.raises(SystemExit):
        settle.swings(RunFolder(tmp_path), "pulse", 400)


def test_settle_record_that_stops_early_fails(tmp_path):
    settle_record(tmp_path / "ramp.txt", "a_t", stop_ns=450)
    with pytest.raises(ValueError):
        settle.swings(RunFolder(tmp_path), "ramp", 600)


def _print_all(tmp_path, count, extra=""):
    lines = [f"xdut.xb.n{i} = {0.1 * i:.6e}" for i in range(count)]
    path = tmp_path / "op.txt"
    path.write_text(extra + "\n".join(lines) + "\n")
    return path


def test_nodeset_takes_node_voltages_only(tmp_path):
    from invel import bench
    extra = ("vdda#branch = -7.1e-03\n"
             "n.xdut.xb.x1.nsg13_lv_nmos#gp = 3.0e-01\n"
             "xdut.ramp = 7.4e-01\n"
             "iout = 6.383000e-01\n")
    seed = bench.nodeset_of(_print_all(tmp_path, 120, extra))
    assert ".nodeset v(iout)=6.383000e-01\n" in seed
    assert ".nodeset v(xdut.xb.n119)=1.190000e+01\n" in seed
    assert "#" not in seed and "xdut.ramp" not in seed
    assert seed.count(".nodeset") == 121


@pytest.mark.parametrize("count", [0, 20])
def test_nodeset_of_a_short_or_missing_record_fails(tmp_path, count):
    from invel import bench
    with pytest.raises(SystemExit):
        bench.nodeset_of(_print_all(tmp_path, count))
    with pytest.raises(SystemExit):
        bench.nodeset_of(tmp_path / "none.txt")


def test_low_impedance_response_takes_its_own_load():
    from invel import bench
    # the bench's 1 A AC source into iin, none of it lost in the source resistor: all of it out of iout,
    # read across 1 ohm or across 5 kohm
    assert bench.terminal_response(np.array([-1.0]), np.array([0.0]), bench.RETURN_OHM)[0] == pytest.approx(1.0)
    assert bench.terminal_response(np.array([-5e3]), np.array([0.0]))[0] == pytest.approx(1.0)
