"""Production trim of a mismatched population of pairs, on the model."""
import dataclasses

import numpy as np

from . import model, trim
from .pedestal import GAIN_CODE, R0_LOW

PAIRS = 1000
SEED = 1
MISMATCH = 0.03                  # bolometer to reference, either way
R0 = R0_LOW
TRIM_VDD, TRIM_TEMP = 3.3, 25.0
USE = ((2.7, 0.0), (2.7, 50.0), (3.6, 0.0), (3.6, 50.0))
CONDITIONS = ((TRIM_VDD, TRIM_TEMP),) + USE

# injection parameters that device mismatch moves
SPREAD_FIELDS = ("source_active", "resistance_active", "source_blind", "resistance_blind",
                 "active_fraction", "blind_main")


def _vector(injection):
    values = [getattr(injection, name) for name in SPREAD_FIELDS]
    return np.array(values + list(injection.slice_weights), dtype=float)


def _names():
    return list(SPREAD_FIELDS) + [f"slice{bit}" for bit in range(model.TRIM_BITS)]


def spreads(samples):
    """Relative deviations of each mismatch sample from their mean.

    samples are injections at the trim condition, one a mismatch seed. The
    rows of the result span the samples' covariance, so draws from them keep
    the correlation between the two sides.
    """
    if len(samples) < 3:
        raise model.ModelError("at least three mismatch samples are needed for a spread")
    table = np.array([_vector(sample) for sample in samples])
    mean = table.mean(axis=0)
    deviations = (table - mean) / mean
    return {"rows": deviations, **{f"{name}_pct": 100 * deviations[:, index].std(ddof=1)
                                   for index, name in enumerate(_names())}}


def draw(spread, pairs, rng):
    """Relative device deviations of each pair, normal with the samples' covariance."""
    rows = spread["rows"]
    weights = rng.standard_normal((pairs, rows.shape[0])) / np.sqrt(rows.shape[0] - 1)
    return weights @ rows


def pair_injection(nominal, deviation):
    """The injection of every pair: the nominal one moved by each pair's deviation."""
    values = _vector(nominal)[:, None] * (1 + deviation.T)
    fields = {name: values[index] for index, name in enumerate(SPREAD_FIELDS)}
    return dataclasses.replace(nominal, **fields,
                               slice_weights=tuple(values[len(SPREAD_FIELDS):]))


def pedestals(channel, injection, codes, active):
    """Shuttered output less mid-scale of every pair at one condition (V)."""
    pixel = dataclasses.replace(channel.pixel, r0=R0, rfactor=active)
    blind = dataclasses.replace(channel.blind, r0=R0)
    paired = dataclasses.replace(channel, injection=injection)
    return paired.pedestal(np.asarray(codes), GAIN_CODE, pixel=pixel, blind=blind)


def production_trim(measure, pairs):
    """One step of the binary search a frame, for every pair at once.

    measure(codes) returns each pair's pedestal at its code. Returns the
    codes, the pedestals at the centre code and the number of frames.
    """
    searches = [trim.steps() for _ in range(pairs)]
    codes = np.array([next(search) for search in searches])
    done = np.zeros(pairs, dtype=bool)
    result = np.zeros(pairs, dtype=int)
    centre = np.full(pairs, np.nan)
    frames = 0
    while not done.all():
        frames += 1
        values = measure(codes)
        for index in np.flatnonzero(~done):
            if codes[index] == trim.CENTRE:
                centre[index] = values[index]
            try:
                codes[index] = searches[index].send(float(values[index]))
            except StopIteration as finished:
                result[index] = finished.value[0]
                done[index] = True
    return result, centre, frames


def run(conditions, spread, pairs=PAIRS, seed=SEED):
    """Trim the population at 25 C and 3.3 V, then take its pedestal at each use condition."""
    if pairs < 1:
        raise model.ModelError("the population needs at least one pair")
    for channel in conditions.values():
        channel.injection.check_trim()
    rng = np.random.default_rng(seed)
    active = 1 + rng.uniform(-MISMATCH, MISMATCH, pairs)
    deviation = draw(spread, pairs, rng)
    injections = {condition: pair_injection(channel.injection, deviation)
                  for condition, channel in conditions.items()}

    trim_condition = (TRIM_VDD, TRIM_TEMP)
    trim_channel = conditions[trim_condition]
    codes, before, frames = production_trim(
        lambda trial: 1e3 * pedestals(trim_channel, injections[trim_condition], trial, active), pairs)
    after = {condition: 1e3 * pedestals(conditions[condition], injections[condition], codes, active)
             for condition in conditions}

    # every code at the trim condition, against the code the search found
    every_code = np.array([1e3 * pedestals(trim_channel, injections[trim_condition],
                                           np.full(pairs, code), active)
                           for code in range(1 << model.TRIM_BITS)])
    step = code_step_mv(trim_channel)
    errors, best = trim_errors(every_code, codes, step)
    return {"pairs": pairs, "active": active, "codes": codes, "frames": frames,
            "before_mv": before, "after_mv": after,
            "non_monotonic": non_monotonic(injections[trim_condition]),
            "code_step_mv": step, "best_codes": best, "trim_errors": errors}


def code_step_mv(channel):
    """Pedestal step of the nominal pair for one unit of 1/320 of the blind current (mV).

    It is taken over the whole range against the slices' own sum, so a
    slice of the wrong weight does not change it.
    """
    ends = np.array([0, (1 << model.TRIM_BITS) - 1])
    pedestal = 1e3 * pedestals(channel, channel.injection, ends, np.ones(2))
    fraction = channel.injection.blind_fraction(ends)
    return float(pedestal[0] - pedestal[1]) / (float(fraction[1] - fraction[0]) * model.TRIM_UNITS)


def trim_errors(every_code, codes, step):
    """Each pair's trim error in code steps, and its best code.

    every_code holds the pedestal of every code (rows) of every pair
    (columns). The error is the pedestal's magnitude at the code that the
    search found, less the smallest magnitude over all codes, over step.
    """
    table = np.asarray(every_code, dtype=float)
    codes = np.asarray(codes)
    if table.ndim != 2 or table.shape[0] != 1 << model.TRIM_BITS or table.shape[1] < 1:
        raise model.ModelError(f"pedestals of {1 << model.TRIM_BITS} codes by pairs needed, "
                               f"got shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise model.ModelError("a pedestal of the code table is not a number")
    if codes.shape != (table.shape[1],) or not np.issubdtype(codes.dtype, np.integer):
        raise model.ModelError(f"one trimmed code a pair needed, got {codes!r}")
    if np.any((codes < 0) | (codes >= table.shape[0])):
        raise model.ModelError("a trimmed code lies outside the table")
    if not (np.isfinite(step) and step > 0):
        raise model.ModelError(f"code step {step!r} mV is not a positive number")
    magnitude = np.abs(table)
    best = magnitude.argmin(axis=0)
    found = magnitude[codes, np.arange(codes.size)]
    return (found - magnitude.min(axis=0)) / step, best


def non_monotonic(injection):
    """Pairs whose mismatch makes a higher code drive less blind current somewhere."""
    return int(np.any(injection.steps() <= 0, axis=0).sum())


def report(result):
    before = result["before_mv"]
    trimmed = result["after_mv"][(TRIM_VDD, TRIM_TEMP)]
    use = np.concatenate([result["after_mv"][condition] for condition in USE])
    print(f"population_pairs = {result['pairs']}")
    print(f"population_trim_frames = {result['frames']}")
    print(f"population_non_monotonic_pairs = {result['non_monotonic']}")
    errors = result["trim_errors"]
    worst = int(errors.argmax())
    print(f"population_code_step_mv = {result['code_step_mv']:.3f}")
    print(f"population_off_best_pairs = {int(np.count_nonzero(errors > 0))}")
    print(f"population_trim_error_pair = {worst}")
    print(f"population_trim_error_code = {result['codes'][worst]}")
    print(f"population_trim_error_best_code = {result['best_codes'][worst]}")
    print(f"population_trim_error_codes = {errors[worst]:.4f}")
    print(f"population_codes_min = {result['codes'].min()}")
    print(f"population_codes_max = {result['codes'].max()}")
    print(f"population_before_mean_mv = {before.mean():.2f}")
    print(f"population_before_sigma_mv = {before.std():.2f}")
    print(f"population_before_worst_mv = {np.abs(before).max():.2f}")
    print(f"population_trimmed_sigma_mv = {trimmed.std():.2f}")
    print(f"population_trimmed_worst_mv = {np.abs(trimmed).max():.2f}")
    for vdd, temp in USE:
        values = result["after_mv"][(vdd, temp)]
        tag = f"{int(round(vdd * 10))}dv_{int(temp)}c"
        print(f"population_{tag}_mean_mv = {values.mean():.2f}")
        print(f"population_{tag}_sigma_mv = {values.std():.2f}")
    print(f"population_after_sigma_mv = {use.std():.2f}")
    print(f"population_pedestal_mv = {np.abs(use).max():.2f}", flush=True)


def save(path, result):
    """Each pair's mismatch, code and pedestals (mV), for the datasheet's histogram."""
    conditions = list(result["after_mv"])
    with open(path, "w") as handle:
        handle.write("pair,active_rfactor,code,before_mv,"
                     + ",".join(f"after_{int(round(v * 10))}dv_{int(t)}c_mv" for v, t in conditions)
                     + "\n")
        for index in range(result["pairs"]):
            after = ",".join(f"{result['after_mv'][condition][index]:.3f}" for condition in conditions)
            handle.write(f"{index},{result['active'][index]:.6f},{result['codes'][index]},"
                         f"{result['before_mv'][index]:.3f},{after}\n")
