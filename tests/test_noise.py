import math

import pytest

from dawnreadout import noise

T = 130e-6
FREQUENCY = [10 ** (k / 20) for k in range(0, 161)]   # 1 Hz to 100 MHz


def test_white_current_noise_known_answer():
    # integrating white noise S for T gives a charge variance of S*T/2
    density = 4e-26
    charge = noise.integrated_charge(FREQUENCY, [density] * len(FREQUENCY), T)
    assert charge == pytest.approx(math.sqrt(density * T / 2), rel=0.01)


def test_integration_time_scales_as_root():
    density = [1e-26] * len(FREQUENCY)
    ratio = noise.integrated_charge(FREQUENCY, density, 2 * T) / noise.integrated_charge(FREQUENCY, density, T)
    assert ratio == pytest.approx(math.sqrt(2), rel=0.01)


def test_weight_nulls_at_multiples_of_inverse_time():
    assert noise.integration_weight(0.0, T) == pytest.approx(T * T)
    assert noise.integration_weight(1 / T, T) == pytest.approx(0.0, abs=1e-20)
    assert noise.integration_weight(0.5 / T, T) == pytest.approx((2 * T / math.pi) ** 2)


def test_band_voltage_known_answer():
    # white 1e-14 V^2/Hz over 1 kHz to 1 MHz
    voltage = noise.integrated_voltage(FREQUENCY, [1e-14] * len(FREQUENCY), 1e3, 1e6)
    assert voltage == pytest.approx(math.sqrt(1e-14 * (1e6 - 1e3)), rel=1e-6)


def test_band_of_flicker_noise_known_answer():
    # K/f integrates to K*ln(high/low)
    density = [1e-10 / f for f in FREQUENCY]
    voltage = noise.integrated_voltage(FREQUENCY, density, 10, 1e5)
    assert voltage == pytest.approx(math.sqrt(1e-10 * math.log(1e4)), rel=1e-6)


def test_ktc_known_answer():
    assert noise.ktc(2e-12, 300) == pytest.approx(45.5e-6, rel=0.01)


def test_netd_adds_in_quadrature():
    assert noise.netd({"a": 3e-6, "b": 4e-6}, 1e-3) == pytest.approx(5e-3)
    assert noise.netd({"a": 3e-6}, -1e-3) == pytest.approx(3e-3)


@pytest.mark.parametrize("frequency,density", [
    ([1, 2, 3], [1e-20, 1e-20]),
    ([1, 3, 2], [1e-20] * 3),
    ([1, 2, 3], [1e-20, -1e-20, 1e-20]),
    ([1, 2, 3], [1e-20, math.nan, 1e-20]),
    ([1], [1e-20]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(noise.NoiseError):
        noise.integrated_charge(frequency, density, T)


def test_empty_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrated_voltage(FREQUENCY, [1e-14] * len(FREQUENCY), 2e8, 3e8)


def test_zero_responsivity_fails():
    with pytest.raises(noise.NoiseError):
        noise.netd({"a": 1e-6}, 0.0)


def test_johnson_current_known_answer():
    # two 8 Mohm resistors at 300 K: 2 x 4kT/R
    density = noise.johnson_current([8e6, 8e6], 300.0)
    assert density == pytest.approx(2 * 4 * 1.380649e-23 * 300 / 8e6)
    assert noise.johnson_current([4e6], 300.0) == pytest.approx(density)


def test_johnson_current_refuses_bad_input():
    for resistances, kelvin in (([], 300.0), ([0.0], 300.0), ([8e6], 0.0)):
        with pytest.raises(noise.NoiseError):
            noise.johnson_current(resistances, kelvin)


def test_worst_ratio_picks_the_peak_in_band_both_orders():
    rising = [1e-27 * (1 + f / 1e3) ** 2 for f in FREQUENCY]
    ratio, at = noise.worst_ratio(FREQUENCY, rising, 1e-27, 100, 8e3)
    assert at == pytest.approx(8e3, rel=0.13) and ratio == pytest.approx(9.0, rel=0.15)
    falling = [1e-27 * (1 + 1e3 / f) ** 2 for f in FREQUENCY]
    ratio, at = noise.worst_ratio(FREQUENCY, falling, 1e-27, 100, 8e3)
    assert at == pytest.approx(100, rel=0.13) and ratio == pytest.approx(11.0, rel=0.15)


def test_density_at_on_a_power_law():
    density = [1e-20 / f for f in FREQUENCY]
    assert noise.density_at(FREQUENCY, density, 1234.0) == pytest.approx(1e-20 / 1234.0, rel=1e-6)
    with pytest.raises(noise.NoiseError):
        noise.density_at(FREQUENCY, density, 1e9)


def test_flicker_current_noise_known_answer():
    # K/f up to 1 kHz, where T sinc(pi f T) is still within 0.6 % of T,
    # integrates to K T^2 ln(1000), with a 1/f^3 roll-off above that adds little
    flicker = 1e-24
    density = [flicker / f if f <= 1e3 else flicker * 1e6 / f ** 3 for f in FREQUENCY]
    charge = noise.integrated_charge(FREQUENCY, density, T)
    below = flicker * T * T * math.log(1e3)
    above = flicker * T * T * 1e6 / (2 * 1e6)
    assert charge == pytest.approx(math.sqrt(below + above), rel=0.01)
