"""Tests of the latch-up and wide-metal spacing script"""

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"


def module(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


kit_rules = module(SCRIPT, "kit_rules")
make_rule_cases = module(ROOT / "tests" / "cases" / "make_rule_cases.py", "make_rule_cases")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return make_rule_cases.write_all(tmp_path_factory.mktemp("rule_cases"), log=lambda line: None)


def results(folder, name, top=None):
    print(f"checking {name}")
    return {result.rule: result for result in kit_rules.check(folder / f"{name}.gds", top, log=lambda line: None)}


def run(path, *options):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=300)
    print(done.stdout.splitlines()[-1] if done.stdout else done.stderr)
    return done


# LU.b

@pytest.mark.parametrize("name, worst, status", [
    ("lub_tie_19p9", 19.9, kit_rules.PASS),
    ("lub_tie_20p1", 20.1, kit_rules.FAIL),
    ("lub_diagonal_19p9", 19.9, kit_rules.PASS),
    ("lub_diagonal_20p1", 20.1, kit_rules.FAIL),
])
def test_tie_distance_at_the_bound(cases, name, worst, status):
    result = results(cases, name)["LU.b"]
    assert result.worst == pytest.approx(worst, abs=0.002)
    assert result.status == status
    assert len(result.violations) == (status == kit_rules.FAIL)


def test_tie_out_of_reach_exits_with_failure(cases):
    assert run(cases / "lub_tie_19p9.gds").returncode == 0
    done = run(cases / "lub_tie_20p1.gds")
    assert done.returncode == 1
    assert "LU.b FAIL" in done.stdout


@pytest.mark.parametrize("name, x", [("lub_far_left", -16.5), ("lub_far_right", 16.5)])
def test_farthest_area_is_found_in_either_order(cases, name, x):
    result = results(cases, name)["LU.b"]
    assert result.worst == pytest.approx(16.0, abs=0.002)
    assert result.where[0] == pytest.approx(x, abs=0.01)
    assert result.status == kit_rules.PASS


def mirrored_areas(folder, name, right, left, right_first):
    """N+ areas right and left of one tie, with single far corners at (16.5 + right, 3) and (-16.5 - left, -2)."""
    drawing = make_rule_cases.Drawing().tie(-0.5, 0, 0.5, 1)
    areas = [(14.5, 0, 16.5 + right, 3), (-16.5 - left, -2, -14.5, 1)]
    for area in areas if right_first else areas[::-1]:
        drawing.nplus(*area)
    path = folder / f"{name}.gds"
    drawing.write(path)
    return path


@pytest.mark.parametrize("right, left, corner", [(0.001, 0, (16.501, 3.0)), (0, 0.001, (-16.501, -2.0))])
@pytest.mark.parametrize("right_first", [True, False])
def test_farthest_corner_is_placed_in_either_order(tmp_path, right, left, corner, right_first):
    path = mirrored_areas(tmp_path, "lub_mirrored", right, left, right_first)
    result = results(tmp_path, path.stem)["LU.b"]
    assert result.worst == pytest.approx(math.hypot(16 + right + left, 2), abs=0.001)
    assert result.where == pytest.approx(corner, abs=0.0005)
    assert f"at ({corner[0]:.3f}, {corner[1]:.3f})" in run(path).stdout


@pytest.mark.parametrize("right_first", [True, False])
def test_equal_areas_give_one_of_their_corners(tmp_path, right_first):
    path = mirrored_areas(tmp_path, "lub_mirrored_equal", 0, 0, right_first)
    result = results(tmp_path, path.stem)["LU.b"]
    assert result.worst == pytest.approx(math.hypot(16, 2), abs=0.001)
    assert any(result.where == pytest.approx(corner, abs=0.0005) for corner in [(16.5, 3.0), (-16.5, -2.0)])


def test_every_part_of_a_long_area_is_checked(cases):
    result = results(cases, "lub_long_area")["LU.b"]
    assert result.worst == pytest.approx(30.0, abs=0.002)
    assert result.status == kit_rules.FAIL
    assert result.violations == ["N+ farther than 20 um from every tie, x 20.000 to 30.000, y 0.000 to 1.000"]


def test_n_plus_inside_a_ring_is_measured_to_its_inner_edge(cases):
    result = results(cases, "lub_guard_ring")["LU.b"]
    assert result.worst == pytest.approx(22.0, abs=0.002)
    assert result.where == pytest.approx((22.0, 22.0), abs=0.01)
    assert result.violations == ["N+ farther than 20 um from every tie, x 21.000 to 23.000, y 21.000 to 23.000"]


def test_shapes_in_child_cells_are_placed(cases):
    result = results(cases, "lub_placed_20p1")["LU.b"]
    assert result.worst == pytest.approx(20.1, abs=0.002)
    assert result.where[0] == pytest.approx(20.1, abs=0.01)
    assert result.status == kit_rules.FAIL


def test_uncontacted_p_plus_is_no_tie(cases):
    result = results(cases, "lub_bare_tie")["LU.b"]
    assert result.worst == pytest.approx(25.0, abs=0.002)
    assert result.status == kit_rules.FAIL
    assert "without a contact, not counted: 1" in result.measured[0]


def test_n_plus_in_a_well_has_nothing_to_check(cases):
    result = results(cases, "lub_well_only")["LU.b"]
    assert result.status == kit_rules.EMPTY
    done = run(cases / "lub_well_only.gds")
    assert done.returncode == 0
    assert "LU.b has nothing to check" in done.stdout
    assert run(cases / "lub_well_only.gds", "--need", "LU.b").returncode == 2


@pytest.mark.parametrize("name, reason", [("lub_no_psd", "no pSD is drawn"), ("lub_no_contact", "no Cont is drawn")])
def test_missing_tie_layer_fails_and_says_why(cases, name, reason):
    result = results(cases, name)["LU.b"]
    assert result.status == kit_rules.FAIL
    assert any(reason in line for line in result.measured)
    assert run(cases / f"{name}.gds").returncode == 1


# Wide-metal spacing

@pytest.mark.parametrize("name, rule, worst, status", [
    ("m1_space_0p23", "M1.e", 0.23, kit_rules.PASS),
    ("m1_space_0p21", "M1.e", 0.21, kit_rules.FAIL),
    ("m1_width_0p30", "M1.e", None, kit_rules.EMPTY),
    ("m1_run_0p9", "M1.e", None, kit_rules.PASS),
    ("m1_run_1p1", "M1.e", 0.19, kit_rules.FAIL),
    ("m1_two_wide_0p21", "M1.e", 0.21, kit_rules.FAIL),
    ("m1_notch_0p21", "M1.e", 0.21, kit_rules.FAIL),
    ("m1_line_end_0p19", "M1.e", None, kit_rules.PASS),
    ("m1_f_run_10p5", "M1.f", 0.5, kit_rules.FAIL),
    ("m1_f_run_10p5", "M1.e", None, kit_rules.PASS),
    ("m1_f_run_9p5", "M1.f", None, kit_rules.PASS),
    ("m1_f_width_9p9", "M1.f", None, kit_rules.EMPTY),
    ("m2_width_0p39", "M2.e", None, kit_rules.EMPTY),
    ("tm2_run_55", "TM2.bR", 4.5, kit_rules.FAIL),
    ("tm2_run_45", "TM2.bR", None, kit_rules.PASS),
    ("tm2_width_4p9", "TM2.bR", None, kit_rules.EMPTY),
    ("tm2_inductor", "TM2.bR", None, kit_rules.EMPTY),
])
def test_wide_line_space_at_the_bounds(cases, name, rule, worst, status):
    result = results(cases, name)[rule]
    assert result.status == status
    if worst is None:
        assert result.worst is None
    else:
        assert result.worst == pytest.approx(worst, abs=0.0005)


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metals_use_their_own_layer(cases, number):
    failing = results(cases, f"m{number}_space_0p23")
    assert failing[f"M{number}.e"].status == kit_rules.FAIL
    assert failing[f"M{number}.e"].worst == pytest.approx(0.23, abs=0.0005)
    others = [rule for rule, result in failing.items() if result.status != kit_rules.EMPTY]
    assert others == [f"M{number}.e"]
    assert results(cases, f"m{number}_space_0p25")[f"M{number}.e"].status == kit_rules.PASS


@pytest.mark.parametrize("name, y", [("m1_two_gaps_small_below", -0.1), ("m1_two_gaps_small_above", 0.6)])
def test_smallest_gap_is_found_in_either_order(cases, name, y):
    result = results(cases, name)["M1.e"]
    assert result.worst == pytest.approx(0.2, abs=0.0005)
    assert result.where[1] == pytest.approx(y, abs=0.001)
    assert len(result.violations) == 2


def test_space_violation_exits_with_failure(cases):
    assert run(cases / "m1_space_0p23.gds").returncode == 0
    done = run(cases / "m1_space_0p21.gds")
    assert done.returncode == 1
    assert "violation: space 0.210 um over a run of 3.000 um at (3.500, 0.415)" in done.stdout


# Inputs that cannot be checked

@pytest.mark.parametrize("name", ["missing", "empty", "garbled", "truncated", "two_tops", "unused_layers", "no_cell"])
def test_unreadable_input_fails(cases, name):
    done = run(cases / f"{name}.gds")
    assert done.returncode == 2
    assert "UNDECIDED" in done.stdout


def test_top_cell_is_named(cases):
    assert run(cases / "two_tops.gds", "case").returncode == 0
    done = run(cases / "two_tops.gds", "missing_top")
    assert done.returncode == 2
    assert "no cell named missing_top" in done.stdout
