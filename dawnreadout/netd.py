"""NETD of the channel from the netd bench's .noise spectra.

Run by signoff after the netd deck, in the project root; reads the deck's
log and spectra from SIGNOFF_DIR and prints the figures.
"""
import math
import os
import sys

from . import figures, noise
from .command import run

INTEGRATION = 130e-6          # s, fall of ctia_rst to fall of sample
FRAME_RATE = 16.0             # Hz, 240 lines of 260 us; mid-scale is read every frame
TOP = 100e6                   # Hz, top of the .noise runs
HOLD_CAPACITANCE = 2e-12      # F, Ch of sample_hold
WINDOW = 0.5                  # V, half the output window
R0 = 8e6                      # ohm, bolometer at 25 C
ACTIVATION = 0.421            # eV, for the -5.5 %/K TCR at 25 C
BOLTZMANN_EV = 8.617333e-5    # eV/K
BAND = (100.0, 8e3)           # Hz, where the current noise at x is held to the bolometers'
LANDINGS = ("scene30_r0low", "scene40_r0low", "scene30_r0high", "scene40_r0high")


def spectrum(path):
    rows = figures.read_table(path, 2)
    return [row[0] for row in rows], [row[1] ** 2 for row in rows]


def bolometer_resistance(kelvin):
    """R(T) of the bench bolometer at its nominal R0."""
    return R0 * math.exp(ACTIVATION / BOLTZMANN_EV * (1 / kelvin - 1 / 298.15))


def evaluate(log_text, directory, celsius):
    found = figures.read(log_text, ["start_ok", "range_mode", "current_step_a_per_k",
                                    "current_scene35_a", "charge_gain_v_per_c", "follower_gain"]
                         + [f"current_{name}_a" for name in LANDINGS])
    if found["start_ok"] != 1:
        raise figures.FigureError("the operating point is not the start the bench set "
                                  "(supply or bias current)")
    kelvin = celsius + 273.15
    charge_gain = found["charge_gain_v_per_c"]
    follower = found["follower_gain"]
    if charge_gain <= 0 or not 0 < follower <= 1.05:
        raise figures.FigureError(f"implausible gains: {charge_gain} V/C, follower {follower}")
    integration_capacitance = follower / charge_gain

    frequency, current = spectrum(os.path.join(directory, "netd_current.txt"))
    charge = noise.integrated_charge(frequency, current, INTEGRATION)
    bolometers = noise.johnson_current([bolometer_resistance(kelvin)] * 2, kelvin)
    ratios = {f"{int(f / 1e3)}khz": math.sqrt(noise.density_at(frequency, current, f) / bolometers)
              for f in (1e3, 5e3)}
    ratios["worst"], worst_hz = noise.worst_ratio(frequency, current, bolometers, *BAND)
    frequency, output = spectrum(os.path.join(directory, "netd_output.txt"))
    amplifier = noise.integrated_voltage(frequency, output, FRAME_RATE, TOP)
    frequency, common = spectrum(os.path.join(directory, "netd_vcm.txt"))
    vcm = noise.integrated_voltage(frequency, common, FRAME_RATE, TOP)

    terms = {
        "current": charge * charge_gain,
        "amplifier": amplifier,
        "reset_ktc": follower * noise.ktc(integration_capacitance, kelvin),
        "hold_ktc": follower * noise.ktc(HOLD_CAPACITANCE, kelvin),
    }
    # a hotter scene raises the step current, so its sign gives the output's direction
    direction = math.copysign(1.0, found["current_step_a_per_k"])
    responsivity = abs(found["current_step_a_per_k"]) * INTEGRATION * charge_gain
    scenes = {name: direction * found[f"current_{name}_a"] * INTEGRATION * charge_gain
              for name in ("scene35",) + LANDINGS}
    return {
        "terms": terms,
        "vcm": vcm,
        "responsivity": responsivity,
        "scenes": scenes,
        "netd": noise.netd(terms, responsivity),
        "integration_capacitance": integration_capacitance,
        "range_mode": int(found["range_mode"]),
        "ratios": ratios,
        "worst_ratio_hz": worst_hz,
    }


def main():
    celsius = os.environ.get("SIGNOFF_TEMP")
    if celsius is None:
        raise figures.FigureError("not run by signoff: SIGNOFF_TEMP unset")
    directory, log_text = figures.run_log()
    result = evaluate(log_text, directory, float(celsius))

    print(f"range_mode = {result['range_mode']}")
    for name, value in result["terms"].items():
        print(f"noise_{name}_uv = {1e6 * value:.3f}")
        print(f"noise_{name}_mk = {1e3 * value / result['responsivity']:.3f}")
    print(f"noise_vcm_uv = {1e6 * result['vcm']:.3f}")
    for name, value in result["ratios"].items():
        print(f"current_noise_ratio_{name} = {value:.3f}")
    print(f"current_noise_ratio_worst_hz = {result['worst_ratio_hz']:.0f}")
    print(f"cint_pf = {1e12 * result['integration_capacitance']:.4f}")
    print(f"responsivity_mv_per_k = {1e3 * result['responsivity']:.4f}")
    for name, value in result["scenes"].items():
        print(f"{name}_mv = {1e3 * value:.1f}")
    print(f"netd_shuttered_mk = {1e3 * result['netd']:.2f}")
    outside = {name: value for name, value in result["scenes"].items() if abs(value) > WINDOW}
    if outside:
        listed = ", ".join(f"{name} at {1e3 * value:.0f} mV" for name, value in outside.items())
        print(f"netd bench: scenes outside the output window ({listed}), so the channel cannot "
              "read them", file=sys.stderr)
        sys.exit(1)
    print(f"netd_mk = {1e3 * result['netd']:.2f}")


if __name__ == "__main__":
    run(main, "netd bench", (figures.FigureError, noise.NoiseError))
