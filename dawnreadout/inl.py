"""INL and output span from seven test charges at 2.7 V and 0 C.

Run by signoff as a command bench; a first pair of charges measures the gain,
and the seven charges are then spread so that the outer two land 0.55 V
either side of mid-scale.
"""

from .command import run
from .figures import FigureError
from .gain import GAIN_CODE, measure, output_for
from .tester import Tester, TesterError, environment

POINTS = 7
OUTER_V = 0.55


def linearity(samples):
    """(INL in % of span, span in V, gain in V/pC) against the least-squares line."""
    if len(samples) < 3:
        raise FigureError("a linearity needs three or more points")
    charges = [c for c, _ in samples]
    outputs = [v for _, v in samples]
    count = len(samples)
    charge_mean = sum(charges) / count
    output_mean = sum(outputs) / count
    spread = sum((c - charge_mean) ** 2 for c in charges)
    if spread == 0:
        raise FigureError("the test charges are all equal")
    slope = sum((c - charge_mean) * (v - output_mean) for c, v in samples) / spread
    span = max(outputs) - min(outputs)
    if span <= 0:
        raise FigureError("the outputs do not move")
    worst = max(abs(v - (output_mean + slope * (c - charge_mean))) for c, v in samples)
    return 100 * worst / span, span, slope


def charges(gain_v_per_pc):
    """Seven charges (pC), evenly spread, whose outer two reach OUTER_V."""
    if gain_v_per_pc <= 0:
        raise FigureError(f"the channel's gain is not positive: {gain_v_per_pc} V/pC")
    top = OUTER_V / gain_v_per_pc
    half = (POINTS - 1) / 2
    return [top * (index - half) / half for index in range(POINTS)]


def main():
    env = environment()
    tester = Tester(env)
    vdd, temp = env["vdd"], env["temp"]
    gain = measure(tester, vdd, temp, GAIN_CODE)
    samples = [(charge, output_for(tester, vdd, temp, charge)) for charge in charges(gain)]
    for index, (charge, output) in enumerate(samples):
        print(f"point{index}_mv = {1e3 * output:.2f}")
    inl, span, fit_gain = linearity(samples)
    print(f"inl_pct = {inl:.4f}")
    print(f"span_v = {span:.4f}")
    print(f"fit_gain_v_per_pc = {fit_gain:.4f}")
    print(f"lines_rerun = {len(tester.reruns)}")


if __name__ == "__main__":
    run(main, "inl bench", (FigureError, TesterError))
