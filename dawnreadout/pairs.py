"""Two pixel and blind-element pairs read on consecutive lines, each with its own code.

The production trim finds each pair's code at 25 C and 3.3 V. One continuous
transient at the corner's own supply and temperature then reads pair A, pair
B and pair A again, each code presented during the read phase of the line
before. Pair B alone, on a line of its own from the operating point of the
read phase before it, shows how close a single tester line comes to its
continuous reading. Run by signoff as a command bench; prints its figures
as 'name = value'.
"""

from . import trim
from .command import run
from .pedestal import GAIN_CODE, MISMATCH, R0_LOW, TRIM_TEMP, TRIM_VDD, range_for
from .tester import Tester, TesterError, environment, worst

BENCH = "benches/lib/pairs.spice"
THERMAL_NODES = ("v(xpixel_a.xbolo.y)", "v(xpixel_b.xbolo.y)",
                 "v(xblind_a.xbolo.y)", "v(xblind_b.xbolo.y)")
LINE = 260e-6
MID_SCALE_READ = 9.9e-6      # s into a line
INTEGRATED_READ = 150e-6     # s into a line
ONE_LINE = 150e-6
THREE_LINES = 2 * LINE + 150e-6


class Pairs(Tester):

    def __init__(self, env):
        super().__init__(env, BENCH, THERMAL_NODES)

    def lines(self, vdd, temp, first, codes, stop):
        """Pedestals (mV) of the lines in 0 to stop, pair 'first' on line 0."""
        self.set_params(first=first, code0=codes[0], code1=codes[1], code2=codes[2],
                        gain_code=GAIN_CODE, range_code=range_for(temp))
        self.begin(vdd, temp)
        self.run(vdd, stop, f"pairs at {vdd} V, {temp} C, first pair {first}, codes {codes}")
        pedestals = []
        for line in range(int(stop // LINE) + 1):
            mid = self.spice.value_at("v(out)", line * LINE + MID_SCALE_READ)
            level = self.spice.value_at("v(out)", line * LINE + INTEGRATED_READ)
            pedestals.append(1e3 * (level - mid))
        return pedestals


def figures(read, alone):
    """The bench's figures (mV) from the three lines of the continuous run and pair B's own line."""
    if len(read) != 3:
        raise TesterError(f"the continuous run gave {len(read)} lines, not 3")
    values = dict(zip(("pedestal_a_mv", "pedestal_b_mv", "pedestal_a_again_mv"), read))
    values["line_start_error_mv"] = read[1] - alone
    values["pedestal_mv"] = worst(read)
    return values


def main():
    env = environment()
    bench = Pairs(env)
    plus, minus = MISMATCH
    bench.set_params(r0=R0_LOW, rfactor_a=1 + plus, rfactor_b=1 + minus)

    codes = {}
    for first, tag in ((0, "a"), (1, "b")):
        codes[tag], _ = trim.search(
            lambda c: bench.lines(TRIM_VDD, TRIM_TEMP, first, (c, c, c), ONE_LINE)[0])
        print(f"trim_code_{tag} = {codes[tag]}", flush=True)

    vdd, temp = env["vdd"], env["temp"]
    print(f"range_mode = {range_for(temp)}")
    alone = bench.lines(vdd, temp, 1, (codes["b"],) * 3, ONE_LINE)[0]
    print(f"pedestal_b_alone_mv = {alone:.2f}", flush=True)
    read = bench.lines(vdd, temp, 0, (codes["a"], codes["b"], codes["a"]), THREE_LINES)
    for name, value in figures(read, alone).items():
        print(f"{name} = {value:.2f}")
    print(f"lines_rerun = {len(bench.reruns)}")


if __name__ == "__main__":
    run(main, "pairs bench", (TesterError, trim.TrimError))
