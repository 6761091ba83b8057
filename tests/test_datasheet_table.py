import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_table"
EDGE = {"min": 19.776, "max": 21.424}


def build(report=CASE / "report.json"):
    return datasheet_table.table(str(report), CASE / "limits.toml", CASE / "config.toml")


def rows(text):
    table = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and len(cells) == 7 and cells[0] != "Row":
            table[cells[0]] = dict(zip(["limit", "unit", "typical", "slow", "status", "source"], cells[1:]))
    return table


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


# ROWS AND FIGURES
def test_every_row_is_printed_in_order():
    names = list(rows(build()))
    assert names == ["-0.5 dB edge after calibration", "passband ripple to 18 MHz",
                     "input noise to 20 MHz (stretch)", "comparator offset, standard deviation",
                     "model edge against the transistor edge", "controller outputs unknown after reset",
                     "replica R1 C1 against its target"]


def test_nominal_figures_at_each_corner():
    ripple = rows(build())["passband ripple to 18 MHz"]
    assert (ripple["typical"], ripple["slow"], ripple["status"]) == ("0.39", "0.57", "met")
    assert ripple["limit"] == "at most 0.6"


def test_worst_sample_of_a_band():
    edge = rows(build())["-0.5 dB edge after calibration"]
    assert edge["typical"] == "21.52 (worst of 3 samples)"
    assert edge["slow"] == "13.6 (worst of 3 samples)"
    assert edge["limit"] == "19.776 to 21.424"
    assert edge["status"] == "missed, pending"


@pytest.mark.parametrize("samples, worst", [
    ([20.0, 21.5], "21.5"), ([21.5, 20.0], "21.5"),
    ([13.6, 21.5], "13.6"), ([21.5, 13.6], "13.6"),
])
def test_worst_of_two_sided_limit_in_both_orders(samples, worst):
    entries = [("typical", str(k + 1), None, value) for k, value in enumerate(samples)]
    assert datasheet_table.corner_cell(EDGE, entries) == f"{worst} (worst of 2 samples)"


@pytest.mark.parametrize("limit, samples, worst", [
    ({"max": 0.6}, [0.2, 0.5], "0.5"), ({"max": 0.6}, [0.5, 0.2], "0.5"),
    ({"min": 35}, [36.5, 38.0], "36.5"), ({"min": 35}, [38.0, 36.5], "36.5"),
])
def test_worst_of_one_sided_limit_in_both_orders(limit, samples, worst):
    entries = [("typical", str(k + 1), None, value) for k, value in enumerate(samples)]
    assert datasheet_table.corner_cell(limit, entries) == f"{worst} (worst of 2 samples)"


def test_statistic_and_uncorned_samples_stay_at_typical():
    table = rows(build())
    offset = table["comparator offset, standard deviation"]
    assert (offset["typical"], offset["slow"]) == ("0.88 (sigma of 4 samples)", "")
    replica = table["replica R1 C1 against its target"]
    assert (replica["typical"], replica["slow"], replica["status"]) == ("1.28 (worst of 3 samples)", "", "missed")


def test_stretch_status_comes_from_the_notes():
    noise = rows(build())["input noise to 20 MHz (stretch)"]
    assert (noise["limit"], noise["status"]) == ("at most 50 (stretch)", "missed (stretch)")


def test_rows_without_figures_are_not_run():
    table = rows(build())
    model = table["model edge against the transistor edge"]
    assert (model["typical"], model["slow"], model["status"]) == ("not run", "not run", "not run")
    reset = table["controller outputs unknown after reset"]
    assert (reset["typical"], reset["slow"], reset["status"]) == ("not run", "", "not run")


def test_spec_check_left_out_of_the_run(copy):
    report = json.loads((copy / "report.json").read_text())
    report["not_run"] = ["faults", "spec"]
    (copy / "report.json").write_text(json.dumps(report))
    table = rows(build(copy / "report.json"))
    assert len(table) == 7
    for row in table.values():
        assert row["status"] == "not run"
    ripple = table["passband ripple to 18 MHz"]
    assert (ripple["typical"], ripple["slow"]) == ("not run", "not run")


# SOURCES
def test_sources():
    table = rows(build())
    assert table["-0.5 dB edge after calibration"]["source"] == "extracted layout"
    assert table["input noise to 20 MHz (stretch)"]["source"] == "extracted layout"
    assert table["replica R1 C1 against its target"]["source"] == "schematic"
    assert table["comparator offset, standard deviation"]["source"] == "not known"
    assert table["model edge against the transistor edge"]["source"] == "model"
    assert table["controller outputs unknown after reset"]["source"] == "RTL"


def test_run_folder_outweighs_the_cell_list(copy):
    cells = copy / "spec" / "filter" / "typical" / "cells.spice"
    cells.write_text(cells.read_text().replace("biquad_hq, extracted by Magic", "biquad_hq"))
    assert rows(build(copy / "report.json"))["passband ripple to 18 MHz"]["source"] == "schematic"


# RUN NAMED
def test_header_names_the_run_and_its_inputs():
    text = build()
    assert text.startswith(datasheet_table.BEGIN)
    assert text.rstrip().endswith(datasheet_table.END)
    assert "sign-off casebook, verdict OPEN, signoff 1.6c" in text
    assert "cells/biquad_hq.spice (4c4eeeb3f904)" in text
    assert "benches/comparator.sp (0f0e37a576e7)" in text


# BROKEN INPUTS
def test_missing_report_fails(copy):
    with pytest.raises(datasheet_table.TableError):
        build(copy / "absent.json")


def test_garbled_report_fails(copy):
    (copy / "report.json").write_text('{"name": "casebook", "checks": {')
    with pytest.raises(datasheet_table.TableError):
        build(copy / "report.json")


def test_report_without_spec_check_fails(copy):
    (copy / "report.json").write_text(json.dumps({"name": "casebook", "checks": {"lock": {}}}))
    with pytest.raises(datasheet_table.TableError):
        build(copy / "report.json")


def test_missing_values_fail(copy):
    (copy / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet_table.TableError):
        build(copy / "report.json")


@pytest.mark.parametrize("line", ["ripple,typical,lots,dB,schematic", "ripple,at the bench,0.4,dB,schematic",
                                  "ripple"])
def test_garbled_values_fail(copy, line):
    with open(copy / "spec" / "values.csv", "a") as handle:
        handle.write(line + "\n")
    with pytest.raises(datasheet_table.TableError):
        build(copy / "report.json")


# DOCUMENT MARKERS
def test_insert_replaces_between_markers(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text(f"# Sheet\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nAfter.\n")
    datasheet_table.insert(document, build())
    text = document.read_text()
    assert "old" not in text and text.startswith("# Sheet\n\n") and text.endswith("\n\nAfter.\n")
    assert text.count(datasheet_table.BEGIN) == 1 and text.count(datasheet_table.END) == 1
    assert "| passband ripple to 18 MHz |" in text


def test_insert_without_markers_fails(tmp_path):
    document = tmp_path / "sheet.md"
    document.write_text("# Sheet\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.insert(document, build())
    assert document.read_text() == "# Sheet\n"


def test_command_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        datasheet_table.main([str(tmp_path / "absent.json"), "--limits", str(CASE / "limits.toml"),
                              "--config", str(CASE / "config.toml")])
    assert stop.value.code not in (0, None)


def test_nominal_beside_samples():
    entries = [("typical", None, None, 20.08), ("typical", "1", None, 20.3), ("typical", "2", None, 14.64)]
    assert datasheet_table.corner_cell(EDGE, entries) == "20.08, 14.64 (worst of 2 samples)"
