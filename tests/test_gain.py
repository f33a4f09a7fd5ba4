import pytest

from dawnreadout import gain
from dawnreadout.tester import TesterError


def test_conversion_known_answer_both_orders():
    assert gain.conversion({0.5: 0.25, -0.5: -0.25}) == pytest.approx(0.5)
    assert gain.conversion({-0.5: -0.25, 0.5: 0.25}) == pytest.approx(0.5)


def test_conversion_keeps_sign():
    assert gain.conversion({0.5: -0.25, -0.5: 0.25}) == pytest.approx(-0.5)


def test_offset_drops_out():
    assert gain.conversion({0.5: 0.28, -0.5: -0.22}) == pytest.approx(0.5)


def test_equal_charges_fail():
    with pytest.raises((TesterError, ValueError)):
        gain.conversion({0.5: 0.25})


def test_nearest_code_known_answers():
    # 0.5075 V/pC at code 3 is already nearest; 10 % high wants more Cint
    assert gain.nearest_code(0.5075, 3) == 3
    assert gain.nearest_code(0.55, 3) == 6
    assert gain.nearest_code(0.5583, 3) == 7
    assert gain.nearest_code(0.4617, 3) == 0


def test_nearest_code_both_sides_of_a_step():
    # code 4 gives 0.5 exactly for 0.5 * (1.015 / 0.985) measured at code 3
    exact = 0.5 * gain.cint_share(4) / gain.cint_share(3)
    assert gain.nearest_code(exact * 0.999, 3) == 4
    assert gain.nearest_code(exact * 1.001, 3) == 4
    assert gain.nearest_code(0.5 * gain.cint_share(5) / gain.cint_share(3) * 0.9999, 3) == 5


def test_nearest_code_clips_at_the_ends():
    assert gain.nearest_code(0.9, 3) == 7
    assert gain.nearest_code(0.2, 3) == 0


def test_non_positive_gain_fails():
    with pytest.raises(TesterError):
        gain.nearest_code(0.0, 3)
