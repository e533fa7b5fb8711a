# ------------------------------------------------------------------------------
# test_sweep.py   Steps of f0 between neighbouring codes
# ------------------------------------------------------------------------------

import math

import pytest

from trim import TrimError, sweep


# ------------------------------------------------------------------------------
# Percent steps
# ------------------------------------------------------------------------------

def test_steps_are_percent_of_the_lower_code():
    assert sweep.percent_steps([4.0, 3.8, 3.61]) == pytest.approx([-5.0, -5.0], rel=1e-9)


def test_rising_step_is_positive():
    assert sweep.percent_steps([3.8, 4.0]) == pytest.approx([100 * 0.2 / 3.8], rel=1e-9)


@pytest.mark.parametrize("corners, message", [
    ([4.0],                  "give no step"),
    ([],                     "give no step"),
    ([4.0, 0.0, 3.8],        "not a positive number: 0.0"),
    ([4.0, math.nan, 3.8],   "not a positive number: nan"),
    ([4.0, -3.9],            "not a positive number: -3.9"),
])
def test_unusable_corners_fail(corners, message):
    with pytest.raises(TrimError, match=message):
        sweep.percent_steps(corners)


# ------------------------------------------------------------------------------
# Step figures
# ------------------------------------------------------------------------------

# Mean -1.375 %, so the ratios are 2/1.375, 1/1.375, 3/1.375 and -0.5/1.375.
UNEQUAL = [-2.0, -1.0, -3.0, 0.5]


@pytest.mark.parametrize("steps", [UNEQUAL, UNEQUAL[::-1]])
def test_unequal_steps_in_either_order(steps):
    figures = sweep.step_figures(steps)
    assert figures["wrong_way_codes"] == 1
    assert figures["step_min_pct"] == pytest.approx(-3.0)
    assert figures["step_max_pct"] == pytest.approx(0.5)
    assert figures["step_ratio_min"] == pytest.approx(-0.5 / 1.375)
    assert figures["step_ratio_max"] == pytest.approx(3.0 / 1.375)


def test_one_reversed_step_is_counted():
    steps = sweep.percent_steps([4.4, 4.3, 4.2, 4.25, 4.1, 4.0])
    assert sweep.step_figures(steps)["wrong_way_codes"] == 1


def test_flat_step_counts_as_wrong_way():
    assert sweep.step_figures([-1.0, 0.0, -1.2])["wrong_way_codes"] == 1


def test_even_steps_give_unit_ratios():
    figures = sweep.step_figures([-2.5] * 31)
    assert figures["wrong_way_codes"] == 0
    assert figures["step_ratio_min"] == pytest.approx(1.0) and figures["step_ratio_max"] == pytest.approx(1.0)


@pytest.mark.parametrize("steps, message", [
    ([],                     "not a list of numbers"),
    ([-1.0, math.nan],       "not a list of numbers"),
    ([-1.0, math.inf],       "not a list of numbers"),
    ([1.0, 2.0, -0.5],       "does not fall on average"),
])
def test_unusable_steps_fail(steps, message):
    with pytest.raises(TrimError, match=message):
        sweep.step_figures(steps)
