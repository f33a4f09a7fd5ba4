"""Gain trim and charge-to-voltage gain from two known test charges.

The production routine measures the gain at 25 C and 3.3 V with the centre
code in high gain, sets the code whose Cint brings it nearest the design
value, and the bench then measures the gain in both modes at the corner's
own supply and temperature, with that code.
Run by signoff as a command bench; prints its figures as 'name = value'.
"""

from .command import run
from .tester import Tester, TesterError, environment

TRIM_CODE = 16
GAIN_CODE = 3            # nearest the design value at the typical corner
TRIM_VDD = 3.3
TRIM_TEMP = 25.0

# GAIN MODES
# range_mode 1 adds Crange, three copies of the trimmed Cint array.
HIGH, LOW = 0, 1
DESIGN_GAIN = {HIGH: 0.5, LOW: 0.125}            # V/pC
TEST_CAPACITANCE = {HIGH: 1e-12, LOW: 4e-12}     # F, bench capacitor into the test pin
OUTPUT_SWING = 0.25      # V either side of mid-scale


def cint_share(code):
    """Cint / C0 for gain code 0 to 7."""
    return 0.895 + 0.03 * code


def nearest_code(gain_v_per_pc, code):
    """The gain code that brings a high-gain figure measured with 'code' nearest the design value."""
    if not gain_v_per_pc > 0:
        raise TesterError(f"the measured gain is not positive: {gain_v_per_pc} V/pC")
    # the gain goes as 1/Cint, so a code's gain is the measured one scaled by the shares
    design = DESIGN_GAIN[HIGH]
    return min(range(8), key=lambda c: abs(cint_share(code) / cint_share(c) * gain_v_per_pc - design))


def test_charges(range_mode):
    """The two test charges (pC) that move the output OUTPUT_SWING either side of mid-scale."""
    if range_mode not in DESIGN_GAIN:
        raise TesterError(f"no gain mode {range_mode!r}")
    charge = OUTPUT_SWING / DESIGN_GAIN[range_mode]
    return (charge, -charge)


def test_step(charge_pc, capacitance):
    """Step (V) of the bench source that draws charge_pc (pC) from x through 'capacitance'.

    A positive step pushes charge into x, so a drawn charge needs a negative step.
    """
    if not capacitance > 0:
        raise TesterError(f"the test capacitance must be positive: {capacitance!r}")
    return -charge_pc * 1e-12 / capacitance


def output_for(tester, vdd, temp, charge_pc, code=GAIN_CODE, range_mode=HIGH):
    """Held output less mid-scale (V) for a charge drawn from x (pC)."""
    capacitance = TEST_CAPACITANCE[range_mode]
    tester.set_params(test_on=1, test_cap=capacitance, test_step=test_step(charge_pc, capacitance))
    mid, level = tester.line(vdd, temp, TRIM_CODE, code, range_mode)
    return level - mid


def measure(tester, vdd, temp, code, range_mode=HIGH):
    return conversion({q: output_for(tester, vdd, temp, q, code, range_mode)
                       for q in test_charges(range_mode)})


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

    # PRODUCTION TRIM
    before = measure(tester, TRIM_VDD, TRIM_TEMP, GAIN_CODE)
    code = nearest_code(before, GAIN_CODE)
    trimmed = measure(tester, TRIM_VDD, TRIM_TEMP, code)
    print(f"gain_before_trim_v_per_pc = {before:.5f}")
    print(f"gain_code = {code}")
    print(f"gain_trimmed_v_per_pc = {trimmed:.5f}", flush=True)

    # CORNER, BOTH MODES
    high = measure(tester, env["vdd"], env["temp"], code, HIGH)
    print(f"conversion_v_per_pc = {high:.5f}", flush=True)
    low = measure(tester, env["vdd"], env["temp"], code, LOW)
    print(f"conversion_low_v_per_pc = {low:.5f}")
    if not low > 0:
        raise TesterError(f"the low-gain figure is not positive: {low} V/pC")
    print(f"mode_ratio = {high / low:.4f}")
    print(f"lines_rerun = {len(tester.reruns)}")


if __name__ == "__main__":
    run(main, "gain bench", TesterError)
