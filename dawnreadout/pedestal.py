"""Production trim at 25 C and 3.3 V, then the pedestal over supply and temperature.

Run by signoff as a command bench; prints its figures as 'name = value'.
"""
import sys

from . import trim
from .tester import Tester, TesterError, environment, worst

TRIM_VDD = 3.3
TRIM_TEMP = 25.0
CONDITIONS = [(2.7, 0.0), (2.7, 50.0), (3.6, 0.0), (3.6, 50.0)]
R0_LOW = 0.8 * 8e6       # R0 at -20%
MISMATCH = (+0.03, -0.03)
GAIN_CODE = 3


def pedestal_mv(tester, vdd, temp, code):
    mid, level = tester.line(vdd, temp, code, GAIN_CODE)
    return 1e3 * (level - mid)


def run_case(tester, mismatch, tag):
    """Trim one mismatch case, then read the pedestal at every condition.

    Figures are printed as they are made, so a condition that fails later
    still leaves the ones before it. Returns the pedestal at the centre code
    before trim, the pedestals after trim by condition, and the conditions
    that failed.
    """
    tester.set_params(r0_active=R0_LOW, r0_blind=R0_LOW,
                      rfactor_active=1 + mismatch, rfactor_blind=1.0)
    code, measured = trim.search(lambda c: pedestal_mv(tester, TRIM_VDD, TRIM_TEMP, c))
    print(f"trim_code_{tag} = {code}")
    print(f"pedestal_before_{tag}_mv = {measured[trim.CENTRE]:.2f}")
    print(f"pedestal_trimmed_{tag}_mv = {measured[code]:.2f}", flush=True)
    after, failed = {}, []
    for vdd, temp in CONDITIONS:
        try:
            after[(vdd, temp)] = pedestal_mv(tester, vdd, temp, code)
        except TesterError as error:
            print(f"pedestal bench: {tag} at {vdd} V, {temp} C: {error}", file=sys.stderr)
            failed.append((vdd, temp))
            continue
        print(f"pedestal_{tag}_{int(vdd * 10)}dv_{int(temp)}c_mv = {after[(vdd, temp)]:.2f}", flush=True)
    return measured[trim.CENTRE], after, failed


def main():
    env = environment()
    tester = Tester(env)
    before, after, failed = [], [], []
    for mismatch in MISMATCH:
        tag = "plus" if mismatch > 0 else "minus"
        centre, case_after, case_failed = run_case(tester, mismatch, tag)
        before.append(centre)
        after.extend(case_after.values())
        failed.extend(case_failed)

    print(f"pedestal_before_mv = {worst(before):.2f}")
    if failed:
        if after:
            print(f"pedestal_measured_mv = {worst(after):.2f}")
        raise TesterError(f"{len(failed)} of {len(failed) + len(after)} conditions gave no operating point")
    print(f"pedestal_mv = {worst(after):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (TesterError, trim.TrimError) as error:
        print(f"pedestal bench failed: {error}", file=sys.stderr)
        sys.exit(1)
