import pytest

from dawnreadout import inl
from dawnreadout.figures import FigureError

CHARGES = [-1.1, -0.7333, -0.3667, 0.0, 0.3667, 0.7333, 1.1]


def log(outputs):
    return "\n".join(f"inl_point {k} {q} {v}" for k, (q, v) in enumerate(zip(CHARGES, outputs)))


def test_straight_line_has_no_inl():
    result, span, gain = inl.linearity(inl.points(log([0.5 * q for q in CHARGES])))
    assert result == pytest.approx(0.0, abs=1e-9)
    assert span == pytest.approx(1.1)
    assert gain == pytest.approx(0.5)


def test_bowed_line_known_answer():
    # a bow of 10 mV at the centre against a 1.1 V span
    outputs = [0.5 * q - 0.01 * (1 - (q / 1.1) ** 2) for q in CHARGES]
    result, span, _ = inl.linearity(inl.points(log(outputs)))
    fitted_line_error = max(abs(e) for e in _residuals(outputs))
    assert result == pytest.approx(100 * fitted_line_error / span)
    assert 0.3 < result < 0.7


def _residuals(outputs):
    n = len(CHARGES)
    qm, vm = sum(CHARGES) / n, sum(outputs) / n
    slope = sum((q - qm) * (v - vm) for q, v in zip(CHARGES, outputs)) / sum((q - qm) ** 2 for q in CHARGES)
    return [v - (vm + slope * (q - qm)) for q, v in zip(CHARGES, outputs)]


def test_negative_gain_keeps_its_sign_and_span():
    result, span, gain = inl.linearity(inl.points(log([-0.5 * q for q in CHARGES])))
    assert gain == pytest.approx(-0.5)
    assert span == pytest.approx(1.1)


def test_clipped_top_shows_as_inl():
    outputs = [min(0.5 * q, 0.45) for q in CHARGES]
    assert inl.linearity(inl.points(log(outputs)))[0] > 0.5


def test_points_in_any_order():
    lines = log([0.5 * q for q in CHARGES]).splitlines()
    assert inl.points("\n".join(reversed(lines))) == inl.points("\n".join(lines))


@pytest.mark.parametrize("text", [
    "",
    "inl_point 0 1.0\n",
    "inl_point 0 x 1.0\n",
    "inl_point 0 nan 1.0\n",
    log([0.5 * q for q in CHARGES]) + "\ninl_point 3 0 0",
    "\n".join(log([0.5 * q for q in CHARGES]).splitlines()[:6]),
])
def test_garbled_points_fail(text):
    with pytest.raises(FigureError):
        inl.points(text)


def test_flat_outputs_fail():
    with pytest.raises(FigureError):
        inl.linearity(inl.points(log([0.2] * 7)))
