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


def test_test_charges_give_the_same_swing_in_both_modes():
    assert gain.test_charges(gain.HIGH) == pytest.approx((0.5, -0.5))
    assert gain.test_charges(gain.LOW) == pytest.approx((2.0, -2.0))
    for mode in (gain.HIGH, gain.LOW):
        charge, _ = gain.test_charges(mode)
        assert charge * gain.DESIGN_GAIN[mode] == pytest.approx(gain.OUTPUT_SWING)


def test_unknown_mode_fails():
    with pytest.raises(TesterError):
        gain.test_charges(2)
    with pytest.raises(TesterError):
        gain.test_charges(None)


def test_step_draws_the_charge():
    # 2 pC drawn through 4 pF is a step of -0.5 V; a pushed charge steps up
    assert gain.test_step(2.0, 4e-12) == pytest.approx(-0.5)
    assert gain.test_step(-0.5, 1e-12) == pytest.approx(0.5)
    assert gain.test_step(0.5, 1e-12) * 1e-12 == pytest.approx(-0.5e-12)


def test_step_needs_a_capacitance():
    with pytest.raises(TesterError):
        gain.test_step(0.5, 0.0)
    with pytest.raises(TesterError):
        gain.test_step(0.5, float("nan"))


def test_low_gain_conversion_known_answer():
    # a quarter of the high-gain figure: 2 pC either way gives 0.25 V either way
    assert gain.conversion({2.0: 0.25, -2.0: -0.25}) == pytest.approx(0.125)
    assert gain.conversion({-2.0: -0.25, 2.0: 0.25}) == pytest.approx(0.125)
