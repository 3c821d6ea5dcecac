# ============================================================================
# test_control.py   finger-count search of the class-AB control solve
# ============================================================================

import pytest

from clinch import control


def test_first_step_follows_square_root_of_width():
    # a ratio of 1.5 at 11 fingers asks for 11 / 1.5^2 fingers
    assert control.next_count([(11, 1.5)]) == 5


def test_secant_between_two_runs():
    # gm ratio as count^0.5: 11 -> 1.496 and 5 -> 1.008 put the root near 4.9
    assert control.next_count([(11, 1.496), (5, 1.008)]) == 5


def test_never_below_one_finger():
    assert control.next_count([(2, 9.0)]) == 1


@pytest.mark.parametrize("history", [[(4, 0.8), (4, 0.8)], [(4, 0.8), (6, 0.8)]])
def test_flat_secant_falls_back(history):
    assert control.next_count(history) == round(history[-1][0] / history[-1][1] ** 2)


def test_entry_redraws_width():
    device = {"ng": 11, "units": 1, "finger_w_um": 1.0, "w_um": 11.0}
    assert control.entry(device, 8) == {"ng": 8, "units": 1, "finger_w_um": 1.0, "w_um": 8.0}
