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


def steps():
    """The binary search as a generator, one measurement a step.

    It yields the code to measure next and is sent that code's pedestal,
    the shuttered output less mid-scale. A higher code drives more blind
    current, so the pedestal falls as the code rises. It returns (code,
    pedestals measured, by code). Production runs one step a frame for every
    pair of the array at once.
    """
    measured = {}

    # binary search
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if trial not in measured:
            measured[trial] = _checked(trial, (yield trial))
        if measured[trial] > 0:
            code = trial

    # nearer of the two bracketing codes
    if code == 0:
        if 0 not in measured:
            measured[0] = _checked(0, (yield 0))
    if code == 0 and measured[0] <= 0:
        best = 0
    else:
        upper = min(code + 1, TOP)
        for candidate in (code, upper):
            if candidate not in measured:
                measured[candidate] = _checked(candidate, (yield candidate))
        best = code if abs(measured[code]) <= abs(measured[upper]) else upper

    # a plant whose pedestal rises over the codes tried has its sign swapped
    lowest, highest = min(measured), max(measured)
    if measured[highest] > measured[lowest]:
        raise TrimError(f"pedestal rises from code {lowest} to code {highest}")
    return best, measured


def search(pedestal_at):
    """Trim one pair: pedestal_at(code) is measured at each step of steps()."""
    search_steps = steps()
    try:
        code = next(search_steps)
        while True:
            code = search_steps.send(pedestal_at(code))
    except StopIteration as done:
        return done.value
