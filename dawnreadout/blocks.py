"""Block runs that give the model its parameters, in one libngspice session."""
import dataclasses
import os
import re

import numpy as np

from . import model
from .ngspice import Session, SpiceError
from .tester import (BIAS_DROP, BIAS_WINDOW, NO_PSEUDO_TRANSIENT, OSDI, ROOT, SPARSE, SUPPLY_TOLERANCE,
                     TesterError, read_file)

INJECTION_BENCH = ("benches/lib/injection_block.spice", "benches/lib/injection_dc.spice")
LINES_BENCH = ("benches/lib/injection_block.spice", "benches/lib/injection_lines.spice")
READOUT_BENCH = ("benches/lib/ctia_block.spice",)

# INJECTION RUNS
# Two active and two blind resistances give each side's Thevenin source;
# the single-slice codes give the slice weights.
STEP_FACTOR = 1.05
SLICE_CODES = (0, 1, 2, 4, 8, 16)
PINNED_TOLERANCE = 1e-6          # K
BLOCK_BIAS = BIAS_DROP.replace("xchannel.", "")   # bias_gen sits at the top of a block

# LINE-START RUNS
# The second of two lines, from the operating point of a read phase.
LINES_STOP = 412e-6
SECOND_OPEN = 280e-6
SECOND_FALL = 410e-6

# READOUT RUNS (A into x for 100 us)
CHARGE_TIME = 100e-6
TEST_CURRENT = {0: 4e-9, 1: 16e-9}
SAMPLE_FALL = 140e-6
MID_READ = 9.9e-6
HELD_READ = 150e-6
STOP = 150e-6
GAIN_CODES = tuple(range(8))


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and its own seed."""
    text, count = re.subn(r"(cornerMOShv\.lib\s+mos_(tt|ss|ff|sf|fs))\b(?!_)", r"\1_mismatch", text)
    if count != 1:
        raise TesterError("the header has no hv MOS corner to add mismatch to")
    text = re.sub(r"(cornerRES\.lib\s+res_(typ|bcs|wcs))\b(?!_)", r"\1_mismatch", text)
    text, count = re.subn(r"seed=\d+", f"seed={seed}", text)
    if count != 1:
        raise TesterError("the header sets no seed")
    return text


def block_deck(header_text, netlist, bench):
    parts = ["* block run of the channel", header_text, read_file(netlist)]
    for relative in ("benches/lib/bolometer.spice", "benches/lib/array_loads.spice", *bench):
        parts.append(read_file(os.path.join(ROOT, relative)))
    # The block runs' operating point at 3.6 V and 50 C fails under KLU, so
    # they solve with Sparse.
    parts.append(f".options method=gear reltol=1e-4 {SPARSE}")
    parts.append(".end")
    return "\n".join(parts)


class Blocks:
    """The session that runs every block of the model bench."""

    def __init__(self, env, log_name="blocks.log"):
        self.env = env
        self.spice = Session(os.path.join(env["dir"], log_name), OSDI)
        self.header = read_file(env["header"])
        self.loaded = None

    def _load(self, bench, header=None):
        key = (bench, header)
        if self.loaded != key:
            self.spice.load(block_deck(header or self.header, self.env["netlist"], bench))
            self.loaded = key

    def _begin(self, vdd, temp, params):
        # alterparam takes effect at the reset that begins the run
        for name, value in params.items():
            self.spice.command(f"alterparam {name}={value!r}")
        self.spice.command("reset")
        self.spice.command(NO_PSEUDO_TRANSIENT)
        self.spice.command(f"option temp={temp!r}")
        self.spice.command(f"alter vdd dc={vdd!r}")

    def _check_start(self, vdd, where, pinned=()):
        problems = []
        supply = self.spice.vector("v(vdd)")[0]
        if abs(supply - vdd) > SUPPLY_TOLERANCE:
            problems.append(f"vdd is {supply:.4f} V, set to {vdd} V")
        bias = self.spice.vector(BLOCK_BIAS)[0]
        low, high = BIAS_WINDOW
        if not low <= bias <= high:
            problems.append(f"bias core's drop across RS is {bias:.4f} V, outside {low} to {high} V")
        for name in pinned:
            value = self.spice.vector(name)[0]
            if abs(value) > PINNED_TOLERANCE:
                problems.append(f"{name} is {value:.3e} K from its set heating")
        if problems:
            raise TesterError(f"{where}: start refused: " + "; ".join(problems))

    # INJECTION

    def _injection_point(self, vdd, temp, **params):
        self._begin(vdd, temp, params)
        where = f"injection at {vdd} V, {temp} C, {params}"
        try:
            self.spice.command("op")
            self._check_start(vdd, where, ("v(xpixel.xbolo.y)", "v(xblind.xbolo.y)"))
            return (self.spice.vector("i(vactive)")[0], self.spice.vector("i(vblind)")[0],
                    self.spice.vector("i(vx)")[0])
        except SpiceError as error:
            raise TesterError(f"{where}: {error}") from None

    def injection(self, vdd, temp, header=None, r0=8e6):
        """The injection's parameters at one supply and temperature."""
        self._load(INJECTION_BENCH, header)
        self.spice.command("save i(vactive) i(vblind) i(vx) v(vdd) v(xpixel.xbolo.y) v(xblind.xbolo.y) "
                           + BLOCK_BIAS)
        base = dict(code=16, r0_active=r0, r0_blind=r0, rfactor_active=1.0, rfactor_blind=1.0)
        return injection_from_points(vdd, temp, r0, lambda **changed: self._injection_point(
            vdd, temp, **{**base, **changed}))

    def line_start(self, vdd, temp, injection, r0=8e6, code=16):
        """The injection with its line-start charge, from two lines at one code.

        The charge that the second line's integration puts on x, less what
        the operating-point current of the same bolometers would give.
        """
        self._load(LINES_BENCH)
        self.spice.command("save i(vx) v(vdd) v(xpixel.xbolo.y) v(xblind.xbolo.y) "
                           + BLOCK_BIAS)
        self._begin(vdd, temp, dict(code=code, r0_active=r0, r0_blind=r0, rfactor_active=1.0,
                                    rfactor_blind=1.0))
        where = f"injection lines at {vdd} V, {temp} C, code {code}, R0 {r0:.3g} ohm"
        try:
            self.spice.command(f"tran 0.1u {LINES_STOP!r} 0 0.5u")
            self._check_start(vdd, where, ("v(xpixel.xbolo.y)", "v(xblind.xbolo.y)"))
            charge = integral(self.spice.vector("time"), self.spice.vector("i(vx)"),
                              SECOND_OPEN, SECOND_FALL)
        except SpiceError as error:
            raise TesterError(f"{where}: {error}") from None
        pixel, blind = elements(r0)
        active_ohm, blind_ohm = ohms(pixel, temp, 1.0), ohms(blind, temp, 1.0)
        steady = injection.into_x(active_ohm, blind_ohm, code)
        return dataclasses.replace(
            injection, line_start_charge=float(charge - steady * (SECOND_FALL - SECOND_OPEN)),
            line_start_current=float(injection.currents(active_ohm, blind_ohm)[1]))

    # READOUT

    def _readout_point(self, vdd, temp, gain_code, range_code, current):
        self._begin(vdd, temp, dict(gain_code=gain_code, range_code=range_code, current=current))
        where = f"readout at {vdd} V, {temp} C, gain {gain_code}, range {range_code}, {current:.3g} A"
        try:
            self.spice.command(f"tran 0.1u {STOP!r} 0 0.5u")
            self._check_start(vdd, where)
            hold = self.spice.vector("v(xsh.hold)")[0]
            if abs(hold - 1.05) > 1e-3:
                raise TesterError(f"{where}: start refused: hold node is {hold:.4f} V, set to 1.05 V")
            return {
                "vc": self.spice.value_at("v(vc)", SAMPLE_FALL),
                "x": self.spice.value_at("v(x)", SAMPLE_FALL),
                "out": self.spice.value_at("v(out)", HELD_READ),
                "mid": self.spice.value_at("v(out)", MID_READ),
            }
        except SpiceError as error:
            raise TesterError(f"{where}: {error}") from None

    def readout(self, vdd, temp, range_code, gain_codes=(3,), currents=(-2, -1, 0, 1, 2)):
        """The readout's parameters in one mode at one supply and temperature.

        currents are multiples of the mode's test current, run at gain code
        3; every other gain code is run at one test current.
        """
        self._load(READOUT_BENCH)
        self.spice.command("save v(vc) v(x) v(out) v(vdd) v(xsh.hold) "
                           + BLOCK_BIAS)
        unit = TEST_CURRENT[range_code]
        runs = {}
        for multiple in currents:
            runs[(3, multiple)] = self._readout_point(vdd, temp, 3, range_code, multiple * unit)
        for code in gain_codes:
            if (code, 1) not in runs:
                runs[(code, 1)] = self._readout_point(vdd, temp, code, range_code, unit)
        if (3, 0) not in runs:
            raise TesterError("the readout needs the run with no charge")
        return readout_from_runs(runs, unit)


def integral(times, values, start, stop):
    """Trapezoidal integral of a sampled waveform from start to stop."""
    times, values = np.asarray(times), np.asarray(values)
    if len(times) != len(values) or len(times) < 2 or not times[0] <= start < stop <= times[-1]:
        raise TesterError(f"cannot integrate from {start} to {stop} s over the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate([[start], times[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, times, values), grid))


def elements(r0):
    """The block runs' pixel and blind element, pinned at their start heating."""
    return (model.Bolometer(r0=r0, duty=model.PIXEL.duty, kscene=model.PIXEL.kscene),
            model.Bolometer(r0=r0, duty=model.BLIND.duty))


def ohms(element, temp, rfactor):
    rise = element.start_rise(temp, temp)
    return rfactor * element.resistance(temp + model.KELVIN + rise)


def injection_from_points(vdd, temp, r0, point):
    """Solve the injection's parameters from its operating points.

    point(**changes) returns (active current, blind current, current into x)
    with the block's parameters changed from code 16 and equal bolometers.
    """
    pixel, blind = elements(r0)

    active_1, blind_1, x_1 = point()
    active_2, blind_2, x_2 = point(rfactor_active=STEP_FACTOR)
    active_3, blind_3, _ = point(rfactor_blind=STEP_FACTOR)
    for value in (active_1, blind_1, active_2, blind_3):
        if not value > 0:
            raise TesterError(f"injection at {vdd} V, {temp} C: a bolometer current is {value:.3e} A")

    # Thevenin source of each side
    ra_1, ra_2 = ohms(pixel, temp, 1.0), ohms(pixel, temp, STEP_FACTOR)
    rb_1, rb_3 = ohms(blind, temp, 1.0), ohms(blind, temp, STEP_FACTOR)
    series_active = (active_2 * ra_2 - active_1 * ra_1) / (active_1 - active_2)
    source_active = active_1 * (ra_1 + series_active)
    series_blind = (blind_3 * rb_3 - blind_1 * rb_1) / (blind_1 - blind_3)
    source_blind = blind_1 * (rb_1 + series_blind)

    # fractions into x at code 16: x = fb * blind - fa * active
    matrix = np.array([[blind_1, -active_1], [blind_2, -active_2]])
    fraction_16, active_fraction = np.linalg.solve(matrix, np.array([x_1, x_2]))

    fractions = {16: fraction_16}
    for code in SLICE_CODES:
        if code == 16:
            continue
        active, blind_current, x = point(code=code)
        fractions[code] = (x + active_fraction * active) / blind_current
    main = fractions[0]
    weights = tuple(fractions[1 << bit] - main for bit in range(model.TRIM_BITS))
    return model.Injection(source_active=float(source_active), resistance_active=float(series_active),
                           source_blind=float(source_blind), resistance_blind=float(series_blind),
                           active_fraction=float(active_fraction), blind_main=float(main),
                           slice_weights=tuple(float(weight) for weight in weights))


def readout_from_runs(runs, unit):
    """Cint by code, open-loop gain, follower and levels from the readout runs.

    runs maps (gain code, multiple of unit) to the vc, x, held out and
    mid-scale of that run. Each charge is taken against the run with no
    charge at the same instant, which removes the reset's own step.
    """
    zero = runs[(3, 0)]
    cint, gains = {}, []
    for (code, multiple), run in runs.items():
        if multiple == 0:
            continue
        charge = multiple * unit * CHARGE_TIME
        vc_step = run["vc"] - zero["vc"]
        x_step = run["x"] - zero["x"]
        if vc_step * charge >= 0:
            raise TesterError(f"gain code {code}: vc moved {vc_step:+.4f} V for {charge:+.3e} C, "
                              "not against the charge")
        capacitance = charge / (x_step - vc_step)
        if code == 3:
            gains.append(-vc_step / x_step if x_step else float("inf"))
            cint.setdefault(3, []).append(capacitance)
        else:
            cint[code] = [capacitance]
    cint = {code: float(np.mean(values)) for code, values in cint.items()}
    # The step at x is microvolts, where an offset that follows the output
    # can turn its sign; the model takes it as measured.
    open_loop = float(np.median(gains))
    if not abs(open_loop) > 100:
        raise TesterError(f"open-loop gain {open_loop:.3g} is too low for a CTIA")

    points = sorted((run["vc"], run["out"]) for run in runs.values())
    order = min(3, len(points) - 1)
    follower = tuple(float(c) for c in np.polyfit([p[0] for p in points], [p[1] for p in points], order))
    mid = float(np.mean([run["mid"] for run in runs.values()]))
    return model.Readout(cint=cint, open_loop_gain=open_loop, vc_zero=float(zero["vc"]),
                         follower=follower, mid_scale=mid)
