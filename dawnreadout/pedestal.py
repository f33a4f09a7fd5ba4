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


def run_case(tester, mismatch):
    tester.set_params(r0_active=R0_LOW, r0_blind=R0_LOW,
                      rfactor_active=1 + mismatch, rfactor_blind=1.0)
    code, measured = trim.search(lambda c: pedestal_mv(tester, TRIM_VDD, TRIM_TEMP, c))
    after = {(vdd, temp): pedestal_mv(tester, vdd, temp, code) for vdd, temp in CONDITIONS}
    return {
        "code": code,
        "before_mv": measured[trim.CENTRE],
        "trimmed_mv": measured[code],
        "after": after,
    }


def main():
    env = environment()
    tester = Tester(env)
    cases = {m: run_case(tester, m) for m in MISMATCH}

    for mismatch, case in cases.items():
        tag = "plus" if mismatch > 0 else "minus"
        print(f"trim_code_{tag} = {case['code']}")
        print(f"pedestal_before_{tag}_mv = {case['before_mv']:.2f}")
        print(f"pedestal_trimmed_{tag}_mv = {case['trimmed_mv']:.2f}")
        for (vdd, temp), value in case["after"].items():
            print(f"pedestal_{tag}_{int(vdd * 10)}dv_{int(temp)}c_mv = {value:.2f}")

    print(f"pedestal_before_mv = {worst(c['before_mv'] for c in cases.values()):.2f}")
    print(f"pedestal_mv = {worst(v for c in cases.values() for v in c['after'].values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (TesterError, trim.TrimError) as error:
        print(f"pedestal bench failed: {error}", file=sys.stderr)
        sys.exit(1)
