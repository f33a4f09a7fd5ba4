import math

import pytest

from dawnreadout import trim


def linear(zero, slope=2.5):
    # pedestal in mV falls by one LSB per code and crosses zero at 'zero'
    return lambda code: slope * (zero - code)


@pytest.mark.parametrize("zero", [0.2, 3.7, 15.4, 16.4, 22.6, 30.1])
def test_finds_nearest_code(zero):
    code, _ = trim.search(linear(zero))
    assert code == round(zero)


def test_nearer_of_bracketing_codes_both_orders():
    # just above 11 and just below 12: each side must win when it is nearer
    assert trim.search(linear(11.2))[0] == 11
    assert trim.search(linear(11.8))[0] == 12


def test_first_probe_is_centre():
    probes = []
    trim.search(lambda code: probes.append(code) or 1.0 * (7 - code))
    assert probes[0] == trim.CENTRE


def test_ends_of_range():
    assert trim.search(linear(-5))[0] == 0
    assert trim.search(linear(40))[0] == 31


def test_sign_swapped_plant_is_refused():
    # a plant whose pedestal rises with the code is wired with a swapped sign
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: 2.5 * (code - 12.3))


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "12 mV"])
def test_garbled_measurement_fails(bad):
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: bad)
