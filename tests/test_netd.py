import math

import pytest

from dawnreadout import netd, noise
from dawnreadout.figures import FigureError

FREQUENCY = [10 ** (k / 20) for k in range(0, 161)]
LOG = """start_ok = 1
range_mode = 0
current_step_a_per_k = -2.4e-10
current_scene35_a = -2.4e-09
charge_gain_v_per_c = 5e11
follower_gain = 0.9
current_scene30_r0low_a = -1.2e-09
current_scene40_r0low_a = -3.6e-09
current_scene30_r0high_a = -1.0e-09
current_scene40_r0high_a = -3.0e-09
"""


def write(directory, current=1e-26, output=1e-15, vcm=1e-16):
    for name, density in (("netd_current.txt", current), ("netd_output.txt", output),
                          ("netd_vcm.txt", vcm)):
        rows = [" frequency onoise_spectrum"] + [f"{f:.6e} {math.sqrt(density):.6e}" for f in FREQUENCY]
        (directory / name).write_text("\n".join(rows) + "\n")


def test_known_answer(tmp_path):
    write(tmp_path)
    result = netd.evaluate(LOG, str(tmp_path), 25.0)
    responsivity = 2.4e-10 * 130e-6 * 5e11
    assert result["responsivity"] == pytest.approx(responsivity)
    assert result["terms"]["current"] == pytest.approx(math.sqrt(1e-26 * 130e-6 / 2) * 5e11, rel=0.01)
    assert result["terms"]["amplifier"] == pytest.approx(math.sqrt(1e-15 * (1e8 - 16)), rel=0.01)
    assert result["integration_capacitance"] == pytest.approx(0.9 / 5e11)
    assert result["terms"]["hold_ktc"] == pytest.approx(0.9 * noise.ktc(2e-12, 298.15))
    total = math.sqrt(sum(v * v for v in result["terms"].values()))
    assert result["netd"] == pytest.approx(total / responsivity)
    assert result["scenes"]["scene35"] == pytest.approx(2.4e-9 * 130e-6 * 5e11)


def test_scene_below_mid_scale_keeps_its_sign(tmp_path):
    write(tmp_path)
    text = LOG.replace("current_scene35_a = -2.4e-09", "current_scene35_a = 1.2e-08")
    assert netd.evaluate(text, str(tmp_path), 50.0)["scenes"]["scene35"] < 0


def test_doubling_current_noise_doubles_its_term(tmp_path):
    write(tmp_path, current=4e-26)
    four = netd.evaluate(LOG, str(tmp_path), 25.0)["terms"]["current"]
    write(tmp_path, current=1e-26)
    one = netd.evaluate(LOG, str(tmp_path), 25.0)["terms"]["current"]
    assert four / one == pytest.approx(2.0, rel=1e-3)


def test_missing_spectrum_fails(tmp_path):
    write(tmp_path)
    (tmp_path / "netd_vcm.txt").unlink()
    with pytest.raises(FigureError):
        netd.evaluate(LOG, str(tmp_path), 25.0)


# missing figure, implausible follower gain, refused start, missing landing
@pytest.mark.parametrize("old, new", [
    ("follower_gain = 0.9\n", ""),
    ("follower_gain = 0.9", "follower_gain = 2.0"),
    ("start_ok = 1", "start_ok = 0"),
    ("current_scene40_r0high_a = -3.0e-09\n", ""),
])
def test_bad_log_fails(tmp_path, old, new):
    write(tmp_path)
    assert old in LOG
    with pytest.raises(FigureError):
        netd.evaluate(LOG.replace(old, new), str(tmp_path), 25.0)


def test_scene_landings_follow_the_step_sign(tmp_path):
    write(tmp_path)
    scenes = netd.evaluate(LOG, str(tmp_path), 25.0)["scenes"]
    assert scenes["scene30_r0low"] == pytest.approx(1.2e-9 * 130e-6 * 5e11)
    assert scenes["scene40_r0low"] == pytest.approx(3.6e-9 * 130e-6 * 5e11)
    assert scenes["scene40_r0high"] == pytest.approx(3.0e-9 * 130e-6 * 5e11)
    flipped = LOG.replace("current_step_a_per_k = -2.4e-10", "current_step_a_per_k = 2.4e-10")
    assert netd.evaluate(flipped, str(tmp_path), 25.0)["scenes"]["scene40_r0low"] < 0


def test_current_noise_ratio_known_answer(tmp_path):
    kelvin = 298.15
    bolometers = noise.johnson_current([netd.bolometer_resistance(kelvin)] * 2, kelvin)
    assert bolometers == pytest.approx(2 * 4 * 1.380649e-23 * kelvin / 8e6)
    write(tmp_path, current=4 * bolometers)
    ratios = netd.evaluate(LOG, str(tmp_path), 25.0)["ratios"]
    assert ratios["1khz"] == pytest.approx(2.0, rel=1e-3)
    assert ratios["5khz"] == pytest.approx(2.0, rel=1e-3)
    assert ratios["worst"] == pytest.approx(2.0, rel=1e-3)


def test_bolometer_resistance_known_points():
    assert netd.bolometer_resistance(298.15) == pytest.approx(8e6)
    assert netd.bolometer_resistance(273.15) == pytest.approx(35.9e6, rel=0.01)
    assert netd.bolometer_resistance(323.15) == pytest.approx(2.25e6, rel=0.01)
