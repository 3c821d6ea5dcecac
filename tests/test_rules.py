# ============================================================================
# test_rules.py   LU.b and wide-metal spacing of small layouts
# ============================================================================

import argparse
import json
import math

import pytest

from clinch import rules
from clinch.gds import Flat
from conftest import case_generator


make_rule_cases = case_generator("make_rule_cases")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """The cases, written by their generator once a test session."""
    folder = tmp_path_factory.mktemp("rule_cases")
    make_rule_cases.write_all(folder)
    return folder


def row(cases, case, rule):
    flat = Flat(cases / f"{case}.gds")
    if rule == "LU.b":
        return rules.lu_b(flat)
    return rules.wide_space(flat, next(found for found in rules.WIDE_RULES if found.name == rule))


def run(tmp_path, *paths, pending=None):
    parser = argparse.ArgumentParser()
    rules.add_arguments(parser)
    words = [str(path) for path in paths] + ["--out", str(tmp_path / "check")]
    if pending is not None:
        words += ["--pending", str(pending)]
    return rules.main(parser.parse_args(words))


def last_line(captured):
    return captured.out.strip().splitlines()[-1]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, figure, passed", [("lu_inside", 19.99, True), ("lu_past", 20.01, False)])
def test_tie_reach_on_an_axis_is_the_drawn_distance(cases, case, figure, passed):
    found = row(cases, case, "LU.b")
    assert found["figure_um"] == pytest.approx(figure, abs=1e-4)
    assert found["passed"] is passed
    assert found["at"] == pytest.approx([figure + 2, 2.0], abs=0.002)


def test_tie_reach_against_hand_calculation(cases):
    # corner (7, 9) of the N+ area from corner (1, 1) of the tie
    found = row(cases, "lu_hand", "LU.b")
    assert math.hypot(7 - 1, 9 - 1) <= found["figure_um"] <= 10.003
    assert found["at"] == pytest.approx([7.0, 9.0], abs=0.01)


@pytest.mark.parametrize("case, x", [("lu_order_right", 17.0), ("lu_order_left", -15.0)])
def test_farther_n_plus_area_is_worst_either_side(cases, case, x):
    found = row(cases, case, "LU.b")
    assert found["figure_um"] == pytest.approx(15.0, abs=1e-4)
    assert found["at"][0] == pytest.approx(x, abs=0.002)


def test_tie_ring_at_the_limit_passes(cases):
    found = row(cases, "lu_ring", "LU.b")
    assert found["figure_um"] == pytest.approx(20.0, abs=1e-4) and found["passed"]
    assert found["at"] == pytest.approx([30.0, 30.0], abs=0.01)


@pytest.mark.parametrize("case, figure", [("lu_nwell", 5.0), ("lu_nwell_tie", 15.0), ("lu_no_contact", 15.0)])
def test_nwell_and_contactless_shapes_are_left_out(cases, case, figure):
    assert row(cases, case, "LU.b")["figure_um"] == pytest.approx(figure, abs=1e-4)


def test_n_plus_area_without_tie_misses(cases):
    found = row(cases, "lu_no_tie", "LU.b")
    assert found["figure_um"] is None and not found["passed"]
    assert "no substrate tie" in found["note"]


def test_no_n_plus_area_has_nothing_to_judge(cases):
    found = row(cases, "m1e_hand", "LU.b")
    assert found["passed"] and "nothing to judge" in found["note"]


def test_inscribed_polygon_keeps_inside_the_circle():
    radius = 20000
    points = rules.circle(radius)
    assert all(math.hypot(x, y) <= radius for x, y in points)
    assert {(radius, 0), (0, radius), (-radius, 0), (0, -radius)} <= set(points)
    chords = zip(points, points[1:] + points[:1])
    assert min(math.hypot((x0 + x1) / 2, (y0 + y1) / 2) for (x0, y0), (x1, y1) in chords) >= radius - 2


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

WIDE = [
    #  case prefix  rule            space  run
    ("m1e",         "Metal1.e",     0.22,  1.0),
    ("m2e",         "Metal2.e",     0.24,  1.0),
    ("m5e",         "Metal5.e",     0.24,  1.0),
    ("m1f",         "Metal1.f",     0.60,  10.0),
    ("m4f",         "Metal4.f",     0.60,  10.0),
    ("tm2",         "TopMetal2.bR", 5.00,  50.0),
]


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_space_just_inside_and_past(cases, prefix, rule, space, run_um):
    inside, past = row(cases, f"{prefix}_space_inside", rule), row(cases, f"{prefix}_space_past", rule)
    assert inside["figure_um"] == pytest.approx(space, abs=1e-4) and inside["passed"]
    assert past["figure_um"] == pytest.approx(space - 0.005, abs=1e-4) and not past["passed"]


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_width_just_inside_and_past(cases, prefix, rule, space, run_um):
    inside, past = row(cases, f"{prefix}_width_inside", rule), row(cases, f"{prefix}_width_past", rule)
    assert inside["figure_um"] is None and inside["passed"] and "nothing to judge" in inside["note"]
    assert past["figure_um"] == pytest.approx(space - 0.005, abs=1e-4) and not past["passed"]


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_run_just_inside_and_past(cases, prefix, rule, space, run_um):
    inside, past = row(cases, f"{prefix}_run_inside", rule), row(cases, f"{prefix}_run_past", rule)
    assert inside["figure_um"] is None and inside["passed"]
    assert past["figure_um"] == pytest.approx(space - 0.005, abs=1e-4) and not past["passed"]
    assert past["run_um"] == pytest.approx(run_um + 0.005, abs=1e-4)


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_two_wide_lines_too_close_miss(cases, prefix, rule, space, run_um):
    found = row(cases, f"{prefix}_both_wide", rule)
    assert found["figure_um"] == pytest.approx(space - 0.005, abs=1e-4) and not found["passed"]


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
@pytest.mark.parametrize("side", ["left", "right"])
def test_nearer_neighbour_is_least_either_side(cases, prefix, rule, space, run_um, side):
    found = row(cases, f"{prefix}_order_{side}", rule)
    assert found["figure_um"] == pytest.approx(space + 0.1, abs=1e-4)
    assert (found["at"][0] < 0) is (side == "left")


# drawn space, run and the middle of the gap, with the wide line's width
HAND = {
    "m1e": (0.357, 1.4, 0.5 + 0.357 / 2, 2.7),
    "m2e": (0.377, 1.4, 0.59 + 0.377 / 2, 2.7),
    "m5e": (0.377, 1.4, 0.59 + 0.377 / 2, 2.7),
    "m1f": (0.737, 10.4, 10.2 + 0.737 / 2, 7.2),
    "m4f": (0.737, 10.4, 10.2 + 0.737 / 2, 7.2),
    "tm2": (5.137, 50.4, 5.2 + 5.137 / 2, 27.2),
}


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_space_against_hand_calculation(cases, prefix, rule, space, run_um):
    drawn, run_drawn, x, y = HAND[prefix]
    found = row(cases, f"{prefix}_hand", rule)
    assert found["figure_um"] == pytest.approx(drawn, abs=1e-4) and found["passed"]
    assert found["run_um"] == pytest.approx(run_drawn, abs=1e-4)
    assert found["at"] == pytest.approx([x, y], abs=0.002)


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_pad_with_narrow_arm_has_no_space(cases, prefix, rule, space, run_um):
    found = row(cases, f"{prefix}_arm", rule)
    assert found["figure_um"] is None and found["passed"] and "no wide" in found["note"]


@pytest.mark.parametrize("prefix, rule, space, run_um", WIDE)
def test_notch_beside_own_pad_counts(cases, prefix, rule, space, run_um):
    assert row(cases, f"{prefix}_notch", rule)["figure_um"] == pytest.approx(space + 0.05, abs=1e-4)


def test_layout_without_the_metal_has_nothing_to_judge(cases):
    found = row(cases, "lu_hand", "TopMetal2.bR")
    assert found["passed"] and found["note"] == "no TopMetal2, nothing to judge"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_passing_layouts_pass(cases, tmp_path, capsys):
    assert run(tmp_path, cases / "lu_inside.gds", cases / "m1e_hand.gds") == 0
    captured = capsys.readouterr()
    assert last_line(captured) == "check-rules: PASS"
    assert "lu_inside  LU.b          worst 19.990 um at (21.99, 2.00)  limit 20 um  PASS" in captured.out
    assert ("m1e_hand   Metal1.e      least 0.357 um at (0.68, 2.70) run 1.400 um  limit 0.22 um  PASS"
            in captured.out)
    record = json.loads((tmp_path / "check" / "check_rules.json").read_text())
    assert record["verdict"] == "PASS" and len(record["rows"]) == 2 * len(rules.RULE_NAMES)


def test_a_miss_fails(cases, tmp_path, capsys):
    assert run(tmp_path, cases / "lu_inside.gds", cases / "m2e_space_past.gds") == 1
    captured = capsys.readouterr()
    assert last_line(captured) == "check-rules: MISS"
    assert "m2e_space_past  Metal2.e      least 0.235 um" in captured.out


def garbled(cases, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    return path


def truncated(cases, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes((cases / "lu_hand.gds").read_bytes()[:300])
    return path


@pytest.mark.parametrize("make", [lambda cases, folder: folder / "absent.gds", garbled, truncated],
                         ids=["missing", "garbled", "truncated"])
def test_unreadable_gds_fails(cases, tmp_path, capsys, make):
    path = make(cases, tmp_path)
    assert run(tmp_path, cases / "lu_inside.gds", path) == 1
    captured = capsys.readouterr()
    assert last_line(captured) == "check-rules: MISS"
    assert str(path) in captured.err
    assert json.loads((tmp_path / "check" / "check_rules.json").read_text())["verdict"] == "MISS"


def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_listed_miss_does_not_fail(cases, tmp_path, capsys):
    listed = pending(tmp_path, "miss:rules:lu_past:LU.b    tie row not placed yet\n")
    assert run(tmp_path, cases / "lu_past.gds", pending=listed) == 0
    captured = capsys.readouterr()
    assert "lu_past  LU.b          worst 20.010 um at (22.01, 2.00)  limit 20 um  MISS (listed)" in captured.out
    assert last_line(captured) == "check-rules: PASS"


def test_listed_key_that_passes_fails(cases, tmp_path, capsys):
    listed = pending(tmp_path, "miss:rules:lu_inside:LU.b    once missed\n")
    assert run(tmp_path, cases / "lu_inside.gds", pending=listed) == 1
    captured = capsys.readouterr()
    assert "miss:rules:lu_inside:LU.b is listed but passes; remove the row" in captured.out
    assert last_line(captured) == "check-rules: MISS"


def test_listed_cell_not_checked_fails(cases, tmp_path, capsys):
    listed = pending(tmp_path, "miss:rules:lu_past:LU.b    tie row\nmiss:rules:r2r_tails:LU.b    tie row\n")
    assert run(tmp_path, cases / "lu_past.gds", pending=listed) == 1
    assert "miss:rules:r2r_tails:LU.b is listed but names no cell and rule checked" in capsys.readouterr().out


def test_missing_pending_list_fails(cases, tmp_path, capsys):
    assert run(tmp_path, cases / "lu_inside.gds", pending=tmp_path / "absent") == 1
    captured = capsys.readouterr()
    assert last_line(captured) == "check-rules: MISS" and "pending" in captured.err
