# ============================================================================
# test_layout_ties.py   substrate ties across tall NMOS sections (LU.b)
# ============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from groups import PLAN, LayoutError, Section  # noqa: E402

REACH = PLAN["tie_reach"]
INSIDE = PLAN["ring_width"] + PLAN["ring_clearance"] - PLAN["ring_width"]   # ring's inner edge to the first row


def section(activ, ties=(), ring="ptap"):
    """A section of rows given as (activ_bottom, activ_top) from its ring's inner edge at 0;
    each row's tracks end 100 nm above its Activ."""
    rows = [SimpleNamespace(width=10000, activ_bottom=low, activ_top=high, top=high + 100) for low, high in activ]
    found = Section("nmos", ring, "VSS", rows, bottom=-PLAN["ring_width"], ties=list(ties))
    return found


def test_inner_edge_is_the_origin():
    found = section([(1000, 2000)])
    assert found.inner.bottom == 0 and found.inner.top == 2100 + PLAN["ring_clearance"]


def three_rows(top):
    """Rows at the bottom, in the middle and at the top of a section whose last row's
    tracks end at top; the ring's inner edge lies ring_clearance above that."""
    middle = (top + PLAN["ring_clearance"]) // 2
    return [(0, 1000), (middle - 500, middle + 500), (top - 1100, top - 100)]


def test_reach_just_met_and_just_missed():
    # the middle of the section lies half its inner height from the ring
    within = 2 * REACH - PLAN["ring_clearance"]
    assert section(three_rows(within)).farthest_gap() is None
    assert section(three_rows(within + 10)).farthest_gap() in (0, 1)


@pytest.mark.parametrize("below, above, chosen", [(2000, 3000, 1), (3000, 2000, 2)])
def test_tie_goes_to_the_gap_nearest_the_middle(below, above, chosen):
    # two rows about the middle of a section three reaches tall: the gap above the
    # lower one or above the upper one, whichever ends nearer the middle
    top = 3 * REACH
    middle = (top + PLAN["ring_clearance"]) // 2
    rows = [(0, 1000), (middle - below - 1100, middle - below - 100), (middle + above - 1100, middle + above - 100),
            (top - 1100, top - 100)]
    assert section(rows).farthest_gap() == chosen


def test_a_tie_already_placed_is_not_chosen_again():
    top = 3 * REACH
    middle = (top + PLAN["ring_clearance"]) // 2
    rows = [(0, 1000), (middle - 2100, middle - 2000 - 100), (middle + 1900, middle + 2900), (top - 1100, top - 100)]
    assert section(rows, ties=[1]).farthest_gap() != 1


def test_a_row_beyond_reach_on_both_sides_fails():
    with pytest.raises(LayoutError, match="beyond the reach of a substrate tie"):
        section([(0, 2 * REACH + 5000)]).farthest_gap()


def test_an_ntap_section_takes_no_tie():
    found = section([(0, 1000), (3 * REACH, 3 * REACH + 1000)], ring="ntap")
    found.place_ties()
    assert found.ties == [] and found.tie_bars() == []
