"""NETD of the channel from the netd bench's .noise spectra.

Run by signoff after the netd deck, in the project root; reads the deck's
log and spectra from SIGNOFF_DIR and prints the figures.
"""
import math
import os
import sys

from . import figures, noise

INTEGRATION = 130e-6          # s, fall of ctia_rst to fall of sample
FRAME_RATE = 16.0             # Hz, 240 lines of 260 us; mid-scale is read every frame
TOP = 100e6                   # Hz, top of the .noise runs
HOLD_CAPACITANCE = 2e-12      # F, Ch of sample_hold
WINDOW = 0.5                  # V, half the output window


def spectrum(path):
    rows = figures.read_table(path, 2)
    return [row[0] for row in rows], [row[1] ** 2 for row in rows]


def evaluate(log_text, directory, celsius):
    found = figures.read(log_text, ["current_step_a_per_k", "current_scene35_a",
                                    "charge_gain_v_per_c", "follower_gain"])
    kelvin = celsius + 273.15
    charge_gain = found["charge_gain_v_per_c"]
    follower = found["follower_gain"]
    if charge_gain <= 0 or not 0 < follower <= 1.05:
        raise figures.FigureError(f"implausible gains: {charge_gain} V/C, follower {follower}")
    integration_capacitance = follower / charge_gain

    frequency, current = spectrum(os.path.join(directory, "netd_current.txt"))
    charge = noise.integrated_charge(frequency, current, INTEGRATION)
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
    responsivity = abs(found["current_step_a_per_k"]) * INTEGRATION * charge_gain
    scene = abs(found["current_scene35_a"]) * INTEGRATION * charge_gain
    scene = math.copysign(scene, found["current_scene35_a"] * found["current_step_a_per_k"])
    return {
        "terms": terms,
        "vcm": vcm,
        "responsivity": responsivity,
        "scene": scene,
        "netd": noise.netd(terms, responsivity),
        "integration_capacitance": integration_capacitance,
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    celsius = os.environ.get("SIGNOFF_TEMP")
    if not directory or celsius is None:
        raise figures.FigureError("not run by signoff: SIGNOFF_DIR or SIGNOFF_TEMP unset")
    log_path = os.path.join(directory, "run.log")
    try:
        with open(log_path) as handle:
            log_text = handle.read()
    except OSError as error:
        raise figures.FigureError(f"cannot read {log_path}: {error.strerror}") from None
    result = evaluate(log_text, directory, float(celsius))

    for name, value in result["terms"].items():
        print(f"noise_{name}_uv = {1e6 * value:.3f}")
        print(f"noise_{name}_mk = {1e3 * value / result['responsivity']:.3f}")
    print(f"noise_vcm_uv = {1e6 * result['vcm']:.3f}")
    print(f"cint_pf = {1e12 * result['integration_capacitance']:.4f}")
    print(f"responsivity_mv_per_k = {1e3 * result['responsivity']:.4f}")
    print(f"scene35_mv = {1e3 * result['scene']:.1f}")
    print(f"netd_shuttered_mk = {1e3 * result['netd']:.2f}")
    if abs(result["scene"]) > WINDOW:
        print(f"netd bench: a 35 C scene lies {1e3 * result['scene']:.0f} mV from mid-scale, "
              "outside the output window, so the channel cannot read it", file=sys.stderr)
        sys.exit(1)
    print(f"netd_mk = {1e3 * result['netd']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (figures.FigureError, noise.NoiseError) as error:
        print(f"netd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
