"""Tests of layout/check_rules.py on small GDS cases with known figures."""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "layout"))

import check_rules

LAYERS = {"activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "metal1": (8, 0), "metal2": (10, 0),
          "topmetal2": (134, 0)}

# an N+ area right beside its tie, so that LU.b holds in the spacing cases
QUIET = [("activ", (0, -3, 1, -2)), ("activ", (1, -3, 2, -2)), ("psd", (1, -3, 2, -2))]


# Case writers

def write_case(name, shapes, cells=1):
    """Writes (layer, (x0, y0, x1, y1)) boxes in um, in that order, into tests/cases."""
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(cells):
        cell = layout.create_cell("case" if number == 0 else f"case{number}")
        for layer, box in shapes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    CASES.mkdir(exist_ok=True)
    path = CASES / f"rules_{name}.gds"
    layout.write(str(path))
    return path


def lines(layer, gap, first=0.5, second=0.16, run=5.0, start=0.0):
    """Two vertical lines with their facing edges gap apart."""
    return [(layer, (start, 0, start + first, run)),
            (layer, (start + first + gap, 0, start + first + gap + second, run))]


def result(path, rule):
    _, results = check_rules.measure(str(path))
    return next(item for item in results if item.rule == rule)


def run_script(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


# LU.b

def tie(x0, y0, x1, y1):
    return [("activ", (x0, y0, x1, y1)), ("psd", (x0, y0, x1, y1)), ("metal1", (x0, y0, x1, y1))]


def test_latchup_euclidean_distance_to_the_far_corner():
    path = write_case("lu_pass", [("activ", (0, 0, 12, 9))] + tie(-1, -1, 0, 0))
    item = result(path, "LU.b")
    assert item.worst == pytest.approx(15.0, abs=0.002)
    assert item.passed
    assert item.where == pytest.approx((12.0, 9.0), abs=0.05)
    assert run_script(path).returncode == 0


def test_latchup_violation_at_twice_the_distance():
    path = write_case("lu_fail", [("activ", (0, 0, 24, 18))] + tie(-1, -1, 0, 0))
    item = result(path, "LU.b")
    assert item.worst == pytest.approx(30.0, abs=0.002)
    assert not item.passed
    completed = run_script(path)
    assert completed.returncode == 1
    assert "LU.b: worst 30.000 um" in completed.stdout


def test_latchup_ignores_well_areas_and_well_implants():
    shapes = [("activ", (0, 0, 2, 2))]
    shapes += [("nwell", (4, -1, 7, 2))] + tie(5, 0, 6, 1)
    shapes += [("nwell", (49, -1, 53, 3)), ("activ", (50, 0, 52, 2))]
    shapes += tie(-31, 0, -30, 1)
    item = result(write_case("lu_well", shapes), "LU.b")
    assert item.worst == pytest.approx(math.hypot(32, 1), abs=0.002)
    assert not item.passed


@pytest.mark.parametrize("order", ["near_first", "far_first"])
@pytest.mark.parametrize("near, far", [(12, 17), (25, 35)])
def test_latchup_picks_the_farther_area(order, near, far):
    areas = [("activ", (3, 0, 1 + near, 1)), ("activ", (-far, 0, -3, 1))]
    if order == "far_first":
        areas.reverse()
    item = result(write_case(f"lu_{order}_{far}", areas + tie(0, 0, 1, 1)), "LU.b")
    assert item.worst == pytest.approx(far, abs=0.002)
    assert item.where[0] == pytest.approx(-far, abs=0.05)
    assert item.passed == (far <= 20)


def test_latchup_without_any_tie_fails():
    item = result(write_case("lu_no_tie", [("activ", (0, 0, 1, 1)), ("metal1", (0, 0, 1, 1))]), "LU.b")
    assert not item.passed


def test_latchup_with_only_well_areas_passes():
    shapes = [("nwell", (-1, -1, 3, 3)), ("activ", (0, 0, 2, 2)), ("metal1", (0, 0, 1, 1))]
    item = result(write_case("lu_well_only", shapes), "LU.b")
    assert item.passed and item.worst is None


# Wide-metal spacing

def test_metal1_space_beside_a_wide_line():
    item = result(write_case("m1_pass", QUIET + lines("metal1", 0.25)), "M1.e")
    assert item.worst == pytest.approx(0.25, abs=1e-6)
    assert item.passed


def test_metal1_violation_beside_a_wide_line():
    path = write_case("m1_fail", QUIET + lines("metal1", 0.20))
    item = result(path, "M1.e")
    assert item.worst == pytest.approx(0.20, abs=1e-6)
    assert not item.passed
    assert run_script(path).returncode == 1


def test_metal1_violation_between_two_wide_lines():
    item = result(write_case("m1_two_wide", QUIET + lines("metal1", 0.20, second=0.5)), "M1.e")
    assert item.worst == pytest.approx(0.20, abs=1e-6)
    assert not item.passed


def test_metal1_short_run_is_exempt():
    item = result(write_case("m1_short", QUIET + lines("metal1", 0.20, run=0.8)), "M1.e")
    assert item.passed


def test_metal1_line_at_the_width_threshold_is_not_wide():
    item = result(write_case("m1_threshold", QUIET + lines("metal1", 0.20, first=0.30)), "M1.e")
    assert item.passed and item.worst is None


@pytest.mark.parametrize("layer, rule, passed", [("metal1", "M1.e", True), ("metal2", "M2.e", False)])
def test_metal2_needs_more_space_than_metal1(layer, rule, passed):
    item = result(write_case(f"{layer}_0p23", QUIET + lines(layer, 0.23)), rule)
    assert item.worst == pytest.approx(0.23, abs=1e-6)
    assert item.passed == passed


@pytest.mark.parametrize("layer, rule, passed", [("metal1", "M1.e", False), ("metal2", "M2.e", True)])
def test_wide_threshold_follows_the_layer(layer, rule, passed):
    item = result(write_case(f"{layer}_0p35", QUIET + lines(layer, 0.21, first=0.35)), rule)
    assert item.passed == passed


def test_very_wide_line_needs_0p6():
    path = write_case("m1_very_wide", QUIET + lines("metal1", 0.5, first=12, run=15))
    assert result(path, "M1.e").passed
    item = result(path, "M1.f")
    assert item.worst == pytest.approx(0.5, abs=1e-6)
    assert not item.passed


def test_very_wide_line_with_a_short_run_is_exempt():
    item = result(write_case("m1_very_wide_short", QUIET + lines("metal1", 0.5, first=12, run=9)), "M1.f")
    assert item.passed


@pytest.mark.parametrize("run, passed", [(60, False), (40, True)])
def test_topmetal2_space_beside_a_wide_line(run, passed):
    item = result(write_case(f"tm2_run{run}", QUIET + lines("topmetal2", 4.0, first=6, second=2, run=run)), "TM2.bR")
    assert item.passed == passed
    if not passed:
        assert item.worst == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("order", ["tight_first", "tight_last"])
@pytest.mark.parametrize("tight, loose", [(0.20, 0.21), (0.26, 0.30)])
def test_spacing_picks_the_smaller_space(order, tight, loose):
    pairs = [lines("metal1", tight, start=0), lines("metal1", loose, start=10)]
    if order == "tight_last":
        pairs = [lines("metal1", loose, start=0), lines("metal1", tight, start=10)]
    item = result(write_case(f"m1_{order}_{tight}", QUIET + pairs[0] + pairs[1]), "M1.e")
    assert item.worst == pytest.approx(tight, abs=1e-6)
    assert item.where[0] == pytest.approx(0.5 + tight / 2 + (10 if order == "tight_last" else 0), abs=0.01)
    assert item.passed == (tight >= 0.22)


# Inputs that cannot be judged

def test_missing_file_fails():
    completed = run_script(CASES / "rules_no_such_file.gds")
    assert completed.returncode == 2
    assert "cannot be read" in completed.stderr


def test_garbled_file_fails():
    CASES.mkdir(exist_ok=True)
    path = CASES / "rules_garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run_script(path).returncode == 2


def test_layout_without_cells_fails():
    layout = db.Layout()
    CASES.mkdir(exist_ok=True)
    path = CASES / "rules_empty.gds"
    layout.write(str(path))
    completed = run_script(path)
    assert completed.returncode == 2
    assert "no top cell" in completed.stderr


def test_several_top_cells_need_a_choice():
    path = write_case("two_tops", QUIET + lines("metal1", 0.25), cells=2)
    assert run_script(path).returncode == 2
    assert run_script(path, "--cell", "case1").returncode == 0


def test_missing_activ_fails():
    completed = run_script(write_case("no_activ", lines("metal1", 0.25)))
    assert completed.returncode == 2
    assert "Activ" in completed.stderr


def test_missing_metal_fails():
    assert run_script(write_case("no_metal", QUIET)).returncode == 2
