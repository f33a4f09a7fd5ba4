"""INL and span of the channel from the inl bench's seven test charges.

Run by signoff after the inl deck; reads the points from its log.
"""
import math
import os
import sys

from .figures import FigureError

POINTS = 7


def points(log_text):
    """(charge in pC, output in V) of every 'inl_point' line, in index order."""
    found = {}
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "inl_point":
            continue
        if len(fields) != 4:
            raise FigureError(f"garbled point line: {line.strip()!r}")
        try:
            index, charge, output = int(float(fields[1])), float(fields[2]), float(fields[3])
        except ValueError:
            raise FigureError(f"garbled point line: {line.strip()!r}") from None
        if not (math.isfinite(charge) and math.isfinite(output)):
            raise FigureError(f"point {index} is not finite")
        if index in found:
            raise FigureError(f"point {index} is printed twice")
        found[index] = (charge, output)
    if sorted(found) != list(range(POINTS)):
        raise FigureError(f"expected points 0 to {POINTS - 1}, found {sorted(found)}")
    return [found[index] for index in range(POINTS)]


def linearity(samples):
    """(INL in % of span, span in V, gain in V/pC) against the least-squares line."""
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


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise FigureError("not run by signoff: SIGNOFF_DIR unset")
    path = os.path.join(directory, "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    inl, span, gain = linearity(points(text))
    print(f"inl_pct = {inl:.4f}")
    print(f"span_v = {span:.4f}")
    print(f"fit_gain_v_per_pc = {gain:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        print(f"inl bench failed: {error}", file=sys.stderr)
        sys.exit(1)
