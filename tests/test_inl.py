import pytest

from dawnreadout import inl
from dawnreadout.figures import FigureError

CHARGES = inl.charges(0.5)


def test_charges_reach_the_outer_level():
    assert CHARGES[0] == pytest.approx(-1.1)
    assert CHARGES[-1] == pytest.approx(1.1)
    assert CHARGES[3] == pytest.approx(0.0)
    assert inl.charges(0.25)[-1] == pytest.approx(2.2)


def test_straight_line_has_no_inl():
    result, span, gain = inl.linearity([(q, 0.5 * q) for q in CHARGES])
    assert result == pytest.approx(0.0, abs=1e-9)
    assert span == pytest.approx(1.1)
    assert gain == pytest.approx(0.5)


def test_bowed_line_known_answer():
    # a bow of 10 mV at the centre of a 1.1 V span: the least-squares line
    # splits it, leaving 5.6 mV at the centre, or 0.51 %
    samples = [(q, 0.5 * q - 0.01 * (1 - (q / 1.1) ** 2)) for q in CHARGES]
    result, span, _ = inl.linearity(samples)
    assert result == pytest.approx(0.51, abs=0.03)


def test_negative_gain_keeps_its_sign_and_span():
    result, span, gain = inl.linearity([(q, -0.5 * q) for q in CHARGES])
    assert gain == pytest.approx(-0.5)
    assert span == pytest.approx(1.1)


def test_clipped_top_shows_as_inl():
    assert inl.linearity([(q, min(0.5 * q, 0.45)) for q in CHARGES])[0] > 0.5


def test_order_of_points_does_not_matter():
    samples = [(q, 0.5 * q + 0.002 * q * q) for q in CHARGES]
    assert inl.linearity(samples) == pytest.approx(inl.linearity(list(reversed(samples))))


@pytest.mark.parametrize("samples", [[], [(0.0, 0.1), (1.0, 0.6)], [(1.0, 0.2)] * 7])
def test_garbled_points_fail(samples):
    with pytest.raises(FigureError):
        inl.linearity(samples)


def test_flat_outputs_fail():
    with pytest.raises(FigureError):
        inl.linearity([(q, 0.2) for q in CHARGES])


def test_non_positive_gain_fails():
    with pytest.raises(FigureError):
        inl.charges(0.0)
