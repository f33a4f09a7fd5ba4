"""Production trim of the blind branch: a 5-bit binary search of the code."""
import math

BITS = 5
CENTRE = 16
TOP = (1 << BITS) - 1


class TrimError(RuntimeError):
    pass


def _checked(code, value):
    if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
        raise TrimError(f"pedestal at code {code} is not a number: {value!r}")
    return float(value)


def search(pedestal_at):
    """Find the code whose pedestal is nearest zero.

    pedestal_at(code) returns the shuttered output less mid-scale. A higher
    code drives more blind current, so the pedestal falls as the code rises.
    Returns (code, pedestals measured, by code).
    """
    measured = {}

    def measure(code):
        if code not in measured:
            measured[code] = _checked(code, pedestal_at(code))
        return measured[code]

    # binary search
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if measure(trial) > 0:
            code = trial

    # nearer of the two bracketing codes
    if code == 0 and measure(0) <= 0:
        best = 0
    else:
        upper = min(code + 1, TOP)
        best = code if abs(measure(code)) <= abs(measure(upper)) else upper

    # a plant whose pedestal rises over the codes tried has its sign swapped
    lowest, highest = min(measured), max(measured)
    if measured[highest] > measured[lowest]:
        raise TrimError(f"pedestal rises from code {lowest} to code {highest}")
    return best, measured
