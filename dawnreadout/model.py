"""Behavioural model of the channel, built from its block runs.

Every parameter comes from a block run at the corner (dawnreadout.blocks)
or from the bench's bolometer, whose constants are design values. Arrays
of pairs may be passed wherever a bolometer or an injection parameter is
taken, so that a population runs in one call.
"""
import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN_EV = 8.617333e-5     # eV/K
BOLTZMANN = 1.380649e-23       # J/K
STEFAN = 5.670374e-8           # W/m2/K4
KELVIN = 273.15
REFERENCE = 298.15             # K, where R = R0

# LINE TIMING
# Instants from the start of cycle 0 of a line (s).
CYCLE = 2e-6
ROW_OFF = 71 * CYCLE           # row_en falls, reset closes
RESET_OPEN = 5 * CYCLE
SAMPLE_FALL = 70 * CYCLE
LINE = 130 * CYCLE
STEP = 0.5e-6                  # thermal integration step

# TRIM
TRIM_BITS = 5
TRIM_UNITS = 320               # MB's fingers: main 289 and slices 1 to 16
ACTIVE_UNITS = 64              # MA's fingers: 61 to x, 3 to the dump

FULL_SCALE = 1.0               # V, the output window


class ModelError(ValueError):
    pass


# BOLOMETER

@dataclass(frozen=True)
class Bolometer:
    """The bench's bolometer: R(T) of its thermal node, Joule and scene power."""

    r0: float = 8e6
    rfactor: float = 1.0
    ea: float = 0.421            # eV
    g: float = 1e-7              # W/K
    cth: float = 1e-9            # J/K
    duty: float = 0.0
    vnom: float = 0.8            # V, the bias that sets the mean heating
    kscene: float = 0.0          # m2, scene coupling

    def resistance(self, kelvin):
        return self.r0 * self.rfactor * np.exp(self.ea / BOLTZMANN_EV * (1 / kelvin - 1 / REFERENCE))

    def scene_power(self, ambient, scene):
        """Absorbed power from a scene at scene C over ambient C (W)."""
        return self.kscene * STEFAN * ((scene + KELVIN) ** 4 - (ambient + KELVIN) ** 4)

    def start_rise(self, ambient, scene):
        """Rise over ambient at the start: mean heating of its duty plus its scene (K)."""
        joule = self.duty * self.vnom ** 2 / (self.resistance(ambient + KELVIN) * self.g)
        return joule + self.scene_power(ambient, scene) / self.g

    def idle_rise(self, ambient, scene, idle):
        """Rise after idle seconds unbiased, from the start rise (K).

        Unbiased, the node relaxes from its start toward its scene's rise
        with the time constant Cth/G.
        """
        joule = self.start_rise(ambient, scene) - self.scene_power(ambient, scene) / self.g
        return self.start_rise(ambient, scene) - joule * (1 - math.exp(-idle * self.g / self.cth))


PIXEL = Bolometer(duty=0.54 / 240, kscene=6.84e-10)
BLIND = Bolometer(duty=4 * 0.54 / 240)


# INJECTION

@dataclass(frozen=True)
class Injection:
    """The common-gate injection at one supply and temperature.

    Each side is a Thevenin source: the CG device's source voltage (VBOL
    with its replica) and its series resistance (the source tracking slope
    and the row or bank switch). Of the active current the fraction
    active_fraction reaches x, and of the blind current blind_main plus the
    weights of the slices that the code steers to x. A line that goes
    through the rise of row_en, as every line in use and every tester line
    does, also takes line_start_charge, which the start of the row pulse
    puts on x through the filtered gate biases and has not settled when the
    reset opens. The kick on MB's gate reaches x through MB's
    transconductance, so the charge scales with the blind current, from
    line_start_current where it was taken.
    """

    source_active: float         # V
    resistance_active: float     # ohm
    source_blind: float          # V across the blind element's path
    resistance_blind: float      # ohm
    active_fraction: float
    blind_main: float
    slice_weights: tuple         # fractions of the blind current, bit 0 first
    line_start_charge: float = 0.0   # C
    line_start_current: float = 0.0  # A, blind current where the charge was taken

    def line_start(self, blind_current):
        """Charge that the start of a line puts on x at this blind current (C)."""
        if self.line_start_charge == 0:
            return 0.0
        if not self.line_start_current > 0:
            raise ModelError("a line-start charge needs the blind current it was taken at")
        return self.line_start_charge * blind_current / self.line_start_current

    def blind_fraction(self, code):
        code = np.asarray(code)
        if np.any((code < 0) | (code >= 1 << TRIM_BITS)):
            raise ModelError(f"trim code outside 0 to {(1 << TRIM_BITS) - 1}")
        weights = np.asarray(self.slice_weights, dtype=float)
        if weights.shape[0] != TRIM_BITS:
            raise ModelError(f"{TRIM_BITS} slice weights needed, got {weights.shape[0]}")
        fraction = np.asarray(self.blind_main, dtype=float) * 1.0
        for bit in range(TRIM_BITS):
            fraction = fraction + ((code >> bit) & 1) * weights[bit]
        return fraction

    def check_trim(self):
        """Refuse a trim whose slices take blind current away from x."""
        weights = np.asarray(self.slice_weights, dtype=float)
        if np.any(weights <= 0):
            raise ModelError("a trim slice takes blind current away from x: the trim sign is swapped")

    def steps(self):
        """Change of the blind fraction from each code to the next, in units of 1/320."""
        codes = np.arange(1 << TRIM_BITS)
        fractions = np.array([self.blind_fraction(code) for code in codes])
        return np.diff(fractions, axis=0) * TRIM_UNITS

    def currents(self, active_ohm, blind_ohm):
        """Bolometer currents of each side (A)."""
        active = self.source_active / (active_ohm + self.resistance_active)
        blind = self.source_blind / (blind_ohm + self.resistance_blind)
        return active, blind

    def into_x(self, active_ohm, blind_ohm, code):
        """Current delivered into x (A); positive charges x."""
        active, blind = self.currents(active_ohm, blind_ohm)
        return self.blind_fraction(code) * blind - self.active_fraction * active


# INTEGRATOR AND OUTPUT

@dataclass(frozen=True)
class Readout:
    """CTIA, S/H and follower at one supply and temperature, in one gain mode.

    cint maps the gain code to the feedback capacitance. The output is
    vc_zero less Q/(Cint (1 + 1/A)), and the held output is the follower's
    polynomial of vc at the fall of sample (highest power first).
    """

    cint: dict                   # F by gain code
    open_loop_gain: float
    vc_zero: float               # V, vc at the fall of sample with no charge
    follower: tuple              # out against vc at the fall of sample
    mid_scale: float             # V, the held output of a ref_read line

    def vc(self, charge, gain_code):
        if gain_code not in self.cint:
            raise ModelError(f"no Cint for gain code {gain_code}")
        capacitance = self.cint[gain_code]
        if capacitance <= 0:
            raise ModelError(f"Cint of gain code {gain_code} is not positive")
        return self.vc_zero - charge / (capacitance * (1 + 1 / self.open_loop_gain))

    def out(self, charge, gain_code):
        return np.polyval(self.follower, self.vc(charge, gain_code))

    def gain(self, gain_code):
        """Small-signal gain from charge into x to the held output (V/C), negative."""
        slope = np.polyval(np.polyder(self.follower), self.vc(0.0, gain_code))
        return -slope / (self.cint[gain_code] * (1 + 1 / self.open_loop_gain))


# CHANNEL

@dataclass(frozen=True)
class Channel:
    """The channel at one supply and temperature: injection and readout."""

    vdd: float
    temp: float
    injection: Injection
    readout: Readout
    pixel: Bolometer = PIXEL
    blind: Bolometer = BLIND
    steps: int = field(default=int(round(ROW_OFF / STEP)))

    def charge(self, code, scene=None, pixel=None, blind=None, pixel_idle=0.0, blind_idle=0.0,
               continuous=True):
        """Charge integrated on x over one line (C).

        scene is the pixel's scene (C), the ambient if None. Every line
        through the rise of row_en takes the line-start charge; one that
        starts with row_en already high (continuous False) does not. Each element
        starts at its own mean heating, less what it has lost over idle
        seconds unbiased before the line. Both thermal nodes are stepped
        through the row pulse, and the current into x is integrated from the
        opening of the reset to the fall of sample.
        """
        pixel = pixel or self.pixel
        blind = blind or self.blind
        ambient = self.temp
        scene = ambient if scene is None else scene
        rise_active = pixel.idle_rise(ambient, scene, pixel_idle)
        rise_blind = blind.idle_rise(ambient, ambient, blind_idle)
        scene_power = pixel.scene_power(ambient, scene)

        fraction = self.injection.blind_fraction(code)
        charge = 0.0
        start_current = None
        for step in range(self.steps):
            middle = (step + 0.5) * STEP
            active_ohm = pixel.resistance(ambient + KELVIN + rise_active)
            blind_ohm = blind.resistance(ambient + KELVIN + rise_blind)
            active, blind_current = self.injection.currents(active_ohm, blind_ohm)
            if start_current is None:
                start_current = blind_current
            if RESET_OPEN <= middle < SAMPLE_FALL:
                into_x = fraction * blind_current - self.injection.active_fraction * active
                charge = charge + STEP * into_x

            # thermal nodes
            heat_active = active ** 2 * active_ohm + scene_power - pixel.g * rise_active
            heat_blind = blind_current ** 2 * blind_ohm - blind.g * rise_blind
            rise_active = rise_active + STEP * heat_active / pixel.cth
            rise_blind = rise_blind + STEP * heat_blind / blind.cth
        if continuous:
            charge = charge + self.injection.line_start(start_current)
        return charge

    def responsivity(self, code=16, scene=35.0, step=0.1):
        """Charge per kelvin of a scene at scene C, at the shuttered point (C/K).

        The absorbed power of a small step above ambient is scaled to the
        power step per kelvin of the scene, as the netd bench takes it.
        """
        warm = self.temp + step
        charge_step = (self.charge(code, warm, continuous=False)
                       - self.charge(code, None, continuous=False))
        power_step = self.pixel.scene_power(self.temp, warm)
        per_kelvin = 4 * self.pixel.kscene * STEFAN * (scene + KELVIN) ** 3
        return abs(charge_step / power_step * per_kelvin)

    def netd(self, charge_noise, amplifier_noise, gain_code, hold_capacitance):
        """NETD at the shuttered point (K) from the .noise terms.

        charge_noise is the rms charge of the current noise at x over one
        integration (C) and amplifier_noise the CTIA's, vcm's and the
        follower's rms noise at the output (V). Both kT/C terms are added.
        """
        readout = self.readout
        gain = abs(readout.gain(gain_code))
        follower = np.polyval(np.polyder(readout.follower), readout.vc(0.0, gain_code))
        kelvin = self.temp + KELVIN
        terms = {"current": charge_noise * gain, "amplifier": amplifier_noise,
                 "reset_ktc": follower * math.sqrt(BOLTZMANN * kelvin / readout.cint[gain_code]),
                 "hold_ktc": follower * math.sqrt(BOLTZMANN * kelvin / hold_capacitance)}
        if any(not math.isfinite(value) or value < 0 for value in terms.values()):
            raise ModelError(f"noise terms are not all positive numbers: {terms}")
        return math.sqrt(sum(value ** 2 for value in terms.values())) / (gain * self.responsivity()), terms

    def out(self, code, gain_code, scene=None, **elements):
        """Held output at the end of one line (V)."""
        return self.readout.out(self.charge(code, scene, **elements), gain_code)

    def pedestal(self, code, gain_code, **elements):
        """Shuttered output less mid-scale (V)."""
        return self.out(code, gain_code, None, **elements) - self.readout.mid_scale


# RECORDS

def to_dict(channel):
    """A channel's parameters as plain numbers (the bolometers are the bench's)."""
    readout = channel.readout
    return {"vdd": channel.vdd, "temp": channel.temp,
            "injection": {name: getattr(channel.injection, name)
                          for name in Injection.__dataclass_fields__},
            "readout": {"cint": {str(code): value for code, value in readout.cint.items()},
                        "open_loop_gain": readout.open_loop_gain, "vc_zero": readout.vc_zero,
                        "follower": list(readout.follower), "mid_scale": readout.mid_scale}}


def from_dict(record):
    """The channel that to_dict wrote; a missing field fails."""
    try:
        saved = dict(record["injection"])
        saved["slice_weights"] = tuple(saved["slice_weights"])
        injection = Injection(**{name: saved[name] for name in Injection.__dataclass_fields__})
        saved = record["readout"]
        readout = Readout(cint={int(code): float(value) for code, value in saved["cint"].items()},
                          open_loop_gain=float(saved["open_loop_gain"]),
                          vc_zero=float(saved["vc_zero"]), follower=tuple(saved["follower"]),
                          mid_scale=float(saved["mid_scale"]))
        return Channel(float(record["vdd"]), float(record["temp"]), injection, readout)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"model record incomplete or garbled: {error!r}") from None
