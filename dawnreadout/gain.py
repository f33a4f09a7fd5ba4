"""Gain trim and charge-to-voltage gain from two known test charges.

The production routine measures the gain at 25 C and 3.3 V with the centre
code, sets the code whose Cint brings it nearest the design value, and the
bench then measures the gain at the corner's own supply and temperature.
Run by signoff as a command bench; prints its figures as 'name = value'.
"""
import sys

from .tester import Tester, TesterError, environment

TRIM_CODE = 16
GAIN_CODE = 3            # nearest the design value at the typical corner
TEST_CAPACITANCE = 1e-12
CHARGES_PC = (0.5, -0.5)
DESIGN_GAIN = 0.5        # V/pC
TRIM_VDD = 3.3
TRIM_TEMP = 25.0


def cint_share(code):
    """Cint / C0 for gain code 0 to 7."""
    return 0.895 + 0.03 * code


def nearest_code(gain_v_per_pc, code):
    """The gain code that brings a gain measured with 'code' nearest the design value."""
    if not gain_v_per_pc > 0:
        raise TesterError(f"the measured gain is not positive: {gain_v_per_pc} V/pC")
    # the gain goes as 1/Cint, so a code's gain is the measured one scaled by the shares
    return min(range(8), key=lambda c: abs(cint_share(code) / cint_share(c) * gain_v_per_pc - DESIGN_GAIN))


def output_for(tester, vdd, temp, charge_pc, code=GAIN_CODE):
    """Held output less mid-scale (V) for a charge drawn from x (pC).

    The tester steps the test node up by the step voltage through the test
    capacitor, which pushes charge into x, so a drawn charge needs a negative step.
    """
    step = -charge_pc * 1e-12 / TEST_CAPACITANCE
    tester.set_params(test_on=1, test_cap=TEST_CAPACITANCE, test_step=step)
    mid, level = tester.line(vdd, temp, TRIM_CODE, code)
    return level - mid


def measure(tester, vdd, temp, code):
    return conversion({q: output_for(tester, vdd, temp, q, code) for q in CHARGES_PC})


def conversion(outputs):
    """V/pC from {charge in pC: output in V} of two unequal charges."""
    if len(outputs) != 2:
        raise TesterError("the gain needs exactly two test charges")
    (charge_a, out_a), (charge_b, out_b) = outputs.items()
    if charge_a == charge_b:
        raise TesterError("the two test charges must differ")
    return (out_a - out_b) / (charge_a - charge_b)


def main():
    env = environment()
    tester = Tester(env)
    before = measure(tester, TRIM_VDD, TRIM_TEMP, GAIN_CODE)
    code = nearest_code(before, GAIN_CODE)
    trimmed = measure(tester, TRIM_VDD, TRIM_TEMP, code)
    at_corner = measure(tester, env["vdd"], env["temp"], code)
    print(f"gain_before_trim_v_per_pc = {before:.5f}")
    print(f"gain_code = {code}")
    print(f"gain_trimmed_v_per_pc = {trimmed:.5f}")
    print(f"conversion_v_per_pc = {at_corner:.5f}")


if __name__ == "__main__":
    try:
        main()
    except TesterError as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
