"""Noise of the integrate-then-sample channel, estimated from .noise spectra."""
import math

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


class NoiseError(ValueError):
    pass


def check_spectrum(frequency, density):
    if len(frequency) != len(density) or len(frequency) < 2:
        raise NoiseError("a spectrum needs two or more points and one density per frequency")
    for index, (f, s) in enumerate(zip(frequency, density)):
        if not (math.isfinite(f) and math.isfinite(s)):
            raise NoiseError(f"point {index} of the spectrum is not a number")
        if s < 0:
            raise NoiseError(f"negative noise density at {f:g} Hz")
        if index and f <= frequency[index - 1]:
            raise NoiseError(f"frequencies do not rise at point {index}")


def _log_trapezoid(frequency, values):
    # trapezoids in log-frequency, exact for power laws between points
    total = 0.0
    for index in range(1, len(frequency)):
        f0, f1 = frequency[index - 1], frequency[index]
        v0, v1 = values[index - 1], values[index]
        if v0 > 0 and v1 > 0 and v0 != v1:
            slope = math.log(v1 / v0) / math.log(f1 / f0)
            if abs(slope + 1) < 1e-9:
                total += v0 * f0 * math.log(f1 / f0)
            else:
                total += (v1 * f1 - v0 * f0) / (slope + 1)
        else:
            total += 0.5 * (v0 + v1) * (f1 - f0)
    return total


def integration_weight(frequency, time):
    """|H(f)|^2 of integrating a current for 'time': (T sinc(pi f T))^2."""
    x = math.pi * frequency * time
    return time * time if x == 0 else (time * math.sin(x) / x) ** 2


def _density_at(frequency, density, f):
    # power law between the spectrum's points
    for index in range(1, len(frequency)):
        if frequency[index] >= f:
            f0, f1 = frequency[index - 1], frequency[index]
            s0, s1 = density[index - 1], density[index]
            if s0 > 0 and s1 > 0 and f0 > 0:
                return s0 * (s1 / s0) ** (math.log(f / f0) / math.log(f1 / f0))
            return s0 + (s1 - s0) * (f - f0) / (f1 - f0)
    return density[-1]


def integrated_charge(frequency, current_density, time):
    """rms charge (C) from a one-sided current noise density (A^2/Hz) integrated for 'time'.

    Up to 20/T the sinc^2 weight is summed on a grid that is log-spaced at
    low frequency, where flicker noise lives, and fine enough above to
    follow the weight's nulls every 1/T. Above 20/T its mean,
    1/(2 pi^2 f^2), is used.
    """
    check_spectrum(frequency, current_density)
    if time <= 0:
        raise NoiseError("the integration time must be positive")
    first, last = frequency[0], frequency[-1]
    corner = min(20.0 / time, last)
    total = 0.0
    if corner > first:
        steps = 4000
        linear = [first + (corner - first) * k / steps for k in range(steps + 1)]
        ratio = corner / first
        logarithmic = [first * ratio ** (k / steps) for k in range(steps + 1)]
        grid = sorted(set(linear + logarithmic))
        weighted = [_density_at(frequency, current_density, f) * integration_weight(f, time)
                    for f in grid]
        total += _plain_trapezoid(grid, weighted)
    if last > corner:
        tail_f = [corner] + [f for f in frequency if f > corner]
        tail_s = [_density_at(frequency, current_density, f) / (2 * math.pi ** 2 * f * f)
                  for f in tail_f]
        total += _log_trapezoid(tail_f, tail_s)
    return math.sqrt(total)


def _plain_trapezoid(frequency, values):
    return sum(0.5 * (values[i] + values[i - 1]) * (frequency[i] - frequency[i - 1])
               for i in range(1, len(frequency)))


def integrated_voltage(frequency, voltage_density, low, high):
    """rms voltage of a one-sided density (V^2/Hz) between 'low' and 'high'."""
    check_spectrum(frequency, voltage_density)
    if not low < high:
        raise NoiseError("the band must have low < high")
    points = [(f, s) for f, s in zip(frequency, voltage_density) if low <= f <= high]
    if len(points) < 2:
        raise NoiseError(f"the spectrum has fewer than two points in {low:g} to {high:g} Hz")
    return math.sqrt(_log_trapezoid([p[0] for p in points], [p[1] for p in points]))


def density_at(frequency, density, f):
    """One-sided density at f, on a power law between the spectrum's points."""
    check_spectrum(frequency, density)
    if not frequency[0] <= f <= frequency[-1]:
        raise NoiseError(f"{f:g} Hz lies outside the spectrum")
    return _density_at(frequency, density, f)


def worst_ratio(frequency, density, reference, low, high):
    """(largest sqrt(density / reference), its frequency) between 'low' and 'high'."""
    check_spectrum(frequency, density)
    if reference <= 0:
        raise NoiseError("the reference density must be positive")
    points = [(f, s) for f, s in zip(frequency, density) if low <= f <= high]
    if len(points) < 2:
        raise NoiseError(f"the spectrum has fewer than two points in {low:g} to {high:g} Hz")
    f, s = max(points, key=lambda point: point[1])
    return math.sqrt(s / reference), f


def johnson_current(resistances, kelvin):
    """One-sided current noise density (A^2/Hz) of resistors in parallel."""
    if kelvin <= 0 or not resistances or any(r <= 0 for r in resistances):
        raise NoiseError("Johnson noise needs positive resistances and temperature")
    return sum(4 * BOLTZMANN * kelvin / r for r in resistances)


def ktc(capacitance, kelvin):
    """rms voltage of kT/C."""
    if capacitance <= 0 or kelvin <= 0:
        raise NoiseError("kT/C needs a positive capacitance and temperature")
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def netd(terms_out_v, responsivity_v_per_k):
    """NETD (K) from uncorrelated output noise terms (V rms) and the responsivity (V/K)."""
    if responsivity_v_per_k == 0 or not math.isfinite(responsivity_v_per_k):
        raise NoiseError("the responsivity must be a finite, non-zero number")
    for name, value in terms_out_v.items():
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"noise term {name} is not a positive number: {value!r}")
    return math.sqrt(sum(v * v for v in terms_out_v.values())) / abs(responsivity_v_per_k)
