"""Production trim at 25 C and 3.3 V, then the pedestal over supply and temperature.

Run by signoff as a command bench; prints its figures as 'name = value'.
With --corner it reads the pedestal at the corner's own supply and
temperature only (the trim bench); without, at 2.7 and 3.6 V and 0 and 50 C.
Every line goes through the rise of row_en from the read phase. At 25 C and
3.3 V and at each condition the +3 % case's trimmed line is also run once
with row_en high from the start, and the difference is printed as the
line-start pedestal (mV) and as the charge into x that gives it (fC, at the
design gain of the line's mode).
"""
import argparse
import math

from . import trim
from .command import run
from .gain import DESIGN_GAIN
from .tester import SPARSE, Tester, TesterError, environment, worst

TRIM_VDD = 3.3
TRIM_TEMP = 25.0
CONDITIONS = [(2.7, 0.0), (2.7, 50.0), (3.6, 0.0), (3.6, 50.0)]
LINE_START_CASE = +0.03  # mismatch whose trimmed lines are also run with row_en high
R0_LOW = 0.8 * 8e6       # R0 at -20%
MISMATCH = (+0.03, -0.03)
GAIN_CODE = 3
HIGH_GAIN_TOP = 35.0     # C, the highest ambient of the high-gain mode


def range_for(temp):
    """The gain mode of an ambient: 0 (high gain) up to 35 C, 1 (low gain) above."""
    return 1 if temp > HIGH_GAIN_TOP else 0


def pedestal_mv(tester, vdd, temp, code, read_phase=True):
    mid, level = tester.line(vdd, temp, code, GAIN_CODE, range_for(temp), read_phase)
    return 1e3 * (level - mid)


def line_start_fc(kick_mv, range_mode):
    """Charge into x (fC) that moves the pedestal by kick_mv at the design gain of the mode.

    Charge into x lowers the output, so a negative kick is a positive charge.
    """
    if range_mode not in DESIGN_GAIN:
        raise TesterError(f"no gain mode {range_mode!r}")
    if not isinstance(kick_mv, (int, float)) or not math.isfinite(kick_mv):
        raise TesterError(f"line-start pedestal is not a number: {kick_mv!r}")
    return -kick_mv / DESIGN_GAIN[range_mode]    # mV over V/pC is fC


def condition_tag(vdd, temp):
    return f"{int(round(vdd * 10))}dv_{int(temp)}c"


def line_start(tester, vdd, temp, code, through_mv):
    """Print and return the pedestal of a line through row_en's rise less the same line without it."""
    kick = through_mv - pedestal_mv(tester, vdd, temp, code, read_phase=False)
    charge = line_start_fc(kick, range_for(temp))
    print(f"line_start_{condition_tag(vdd, temp)}_mv = {kick:.2f}")
    print(f"line_start_{condition_tag(vdd, temp)}_fc = {charge:.1f}", flush=True)
    return kick


def run_case(tester, mismatch, tag, conditions):
    """Trim one mismatch case, then read the pedestal at every condition.

    Figures are printed as they are made, so a condition that fails later
    still leaves the ones before it. Returns the pedestal at the centre code
    before trim and the pedestals after trim by condition. A line that
    fails stops the case.
    """
    tester.set_params(r0_active=R0_LOW, r0_blind=R0_LOW,
                      rfactor_active=1 + mismatch, rfactor_blind=1.0)
    code, measured = trim.search(lambda c: pedestal_mv(tester, TRIM_VDD, TRIM_TEMP, c))
    print(f"trim_code_{tag} = {code}")
    print(f"pedestal_before_{tag}_mv = {measured[trim.CENTRE]:.2f}")
    print(f"pedestal_trimmed_{tag}_mv = {measured[code]:.2f}", flush=True)
    kicked = set()
    if mismatch == LINE_START_CASE:
        line_start(tester, TRIM_VDD, TRIM_TEMP, code, measured[code])
        kicked.add((TRIM_VDD, TRIM_TEMP))
    after = {}
    for vdd, temp in conditions:
        after[(vdd, temp)] = pedestal_mv(tester, vdd, temp, code)
        print(f"pedestal_{tag}_{condition_tag(vdd, temp)}_mv = {after[(vdd, temp)]:.2f}",
              flush=True)
        if mismatch == LINE_START_CASE and (vdd, temp) not in kicked:
            line_start(tester, vdd, temp, code, after[(vdd, temp)])
            kicked.add((vdd, temp))
    return measured[trim.CENTRE], after


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--corner", action="store_true",
                         help="read the pedestal at the corner's own supply and temperature only")
    corner_only = options.parse_args(argv).corner
    env = environment()
    conditions = [(env["vdd"], env["temp"])] if corner_only else CONDITIONS
    for temp in sorted({temp for _, temp in conditions}):
        print(f"range_{int(temp)}c = {range_for(temp)}")
    # A line that starts with row_en high did not finish in 15 minutes under
    # KLU, so this bench solves with Sparse.
    tester = Tester(env, solver=SPARSE)
    before, after = [], []
    for mismatch in MISMATCH:
        tag = "plus" if mismatch > 0 else "minus"
        centre, case_after = run_case(tester, mismatch, tag, conditions)
        before.append(centre)
        after.extend(case_after.values())
    print(f"pedestal_before_mv = {worst(before):.2f}")
    print(f"pedestal_mv = {worst(after):.2f}")
    print(f"lines_rerun = {len(tester.reruns)}")


if __name__ == "__main__":
    run(main, "pedestal bench", (TesterError, trim.TrimError))
