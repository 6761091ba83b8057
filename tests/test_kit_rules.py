import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = ROOT / "tests" / "cases" / "kit_rules"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


def gds_of(case, folder):
    """Writes the typed-in boxes of a case (layer x1 y1 x2 y2, in um) as a GDS."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, *numbers = line.split()
        x1, y1, x2, y2 = (int(round(float(n) * 1000)) for n in numbers)
        top.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(x1, y1, x2, y2))
    path = folder / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = ([-0-9.e+]+)", result.stdout, re.M))
    return result.returncode, {k: float(v) for k, v in figures.items()}, result.stdout + result.stderr


# LU.B
def test_tie_at_19_um_passes(tmp_path):
    code, figures, _ = run(gds_of("lu_tie_19um.txt", tmp_path))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


def test_tie_at_21_um_fails(tmp_path):
    code, figures, text = run(gds_of("lu_tie_21um.txt", tmp_path))
    assert code == 1
    assert figures["lu_b_worst_um"] == pytest.approx(21.0, abs=0.01)
    assert "FAIL" in text


@pytest.mark.parametrize("case", ["lu_two_areas.txt", "lu_two_areas_swapped.txt"])
def test_worst_area_in_either_order(tmp_path, case):
    code, figures, _ = run(gds_of(case, tmp_path))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(19.0, abs=0.01)


def test_active_in_nwell_is_not_counted(tmp_path):
    code, figures, _ = run(gds_of("lu_well_ignored.txt", tmp_path))
    assert code == 0
    assert figures["lu_b_worst_um"] == pytest.approx(10.0, abs=0.01)


def test_no_tie_fails(tmp_path):
    code, _, text = run(gds_of("lu_no_tie.txt", tmp_path))
    assert code == 1
    assert "lu_b_worst_um = inf" in text


# WIDE-METAL SPACING
@pytest.mark.parametrize("case, figure, value, code", [
    ("m1_space_0p21.txt", "m1_wide_space_um", 0.21, 1),
    ("m1_space_0p23.txt", "m1_wide_space_um", 0.23, 0),
    ("m2_space_0p23.txt", "m2_wide_space_um", 0.23, 1),
    ("m2_space_0p25.txt", "m2_wide_space_um", 0.25, 0),
    ("m3_space_0p59.txt", "m3_very_wide_space_um", 0.59, 1),
    ("m3_space_0p61.txt", "m3_very_wide_space_um", 0.61, 0),
    ("tm2_space_4p9.txt", "tm2_wide_space_um", 4.9, 1),
    ("tm2_space_5p1.txt", "tm2_wide_space_um", 5.1, 0),
])
def test_space_beside_wide_line(tmp_path, case, figure, value, code):
    result, figures, _ = run(gds_of(case, tmp_path))
    assert result == code
    assert figures[figure] == pytest.approx(value, abs=1e-4)


def test_short_run_is_not_judged(tmp_path):
    code, figures, _ = run(gds_of("m1_short_run.txt", tmp_path))
    assert code == 0
    assert "m1_wide_space_um" not in figures


def test_narrow_lines_are_not_judged(tmp_path):
    code, figures, _ = run(gds_of("m1_narrow_pair.txt", tmp_path))
    assert code == 0
    assert "m1_wide_space_um" not in figures


def test_closest_of_two_plates(tmp_path):
    code, figures, _ = run(gds_of("m5_two_pairs.txt", tmp_path))
    assert code == 0
    assert figures["m5_wide_space_um"] == pytest.approx(0.30, abs=1e-4)


# INPUT
def test_missing_file_fails(tmp_path):
    code, _, text = run(tmp_path / "missing.gds")
    assert code == 2
    assert "can't read" in text


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream")
    code, _, _ = run(path)
    assert code == 2
