"""Tester lines of the channel in one libngspice session."""
import os

from .ngspice import Session, SpiceError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = [f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi"
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]

# instants of the tester line (s)
MID_SCALE_READ = 9.9e-6
INTEGRATED_READ = 150e-6
STOP = 150e-6
MAX_STEP = 0.5e-6


# Ways to the operating point, tried in turn until the bias is up: ngspice's
# default, then 20 ms pseudo-transients. gmin and source stepping fail on the
# whole channel at some corners, and the default 10 us pseudo-transient leaves
# vcm's 3.3 ms filter unsettled.
OPERATING_POINTS = ("optran 1 1 1 100n 10u 0", "optran 0 0 0 10u 20m 100u",
                    "optran 1 1 1 1u 20m 0", "optran 0 0 0 50u 20m 0",
                    "optran 0 0 0 100u 40m 2m")


class TesterError(RuntimeError):
    __test__ = False


def environment():
    """The corner that signoff set, as numbers."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VLOGIC")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise TesterError("not run by signoff: " + ", ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vlogic": float(os.environ["SIGNOFF_VLOGIC"]),
    }


def _read(path):
    if not os.path.isfile(path):
        raise TesterError(f"missing file {path}")
    with open(path) as handle:
        return handle.read()


def deck(header, netlist):
    """The tester deck: the corner's header and cells, then the project's levels above them."""
    parts = ["* tester line of the channel", _read(header), _read(netlist),
             f".include {STDCELL}"]
    for relative in ("spice/channel.spice", "benches/lib/bolometer.spice",
                     "benches/lib/sequencer_drive.spice", "benches/lib/tester.spice"):
        parts.append(_read(os.path.join(ROOT, relative)).replace("$ROOT", ROOT))
    parts.append(".options method=gear reltol=1e-4")
    parts.append(".end")
    return "\n".join(parts)


class Tester:
    """Channel, one pixel and one blind element, stepped by alter and alterparam."""

    def __init__(self, env):
        self.env = env
        self.spice = Session(os.path.join(env["dir"], "ngspice.log"), OSDI)
        self.spice.load(deck(env["header"], env["netlist"]))
        self.params = {}
        self.temp = env["temp"]
        self.vdd = env["vdd"]

    def set_params(self, **params):
        changed = {k: v for k, v in params.items() if self.params.get(k) != v}
        if not changed:
            return
        for name, value in changed.items():
            self.spice.command(f"alterparam {name}={value!r}")
        self.spice.command("reset")
        self.params.update(changed)

    def set_code(self, prefix, code, bits):
        if not 0 <= code < (1 << bits):
            raise TesterError(f"{prefix} code {code} is out of range")
        for bit in range(bits):
            level = self.env["vlogic"] if code >> bit & 1 else 0.0
            self.spice.command(f"alter v{prefix}{bit} dc={level!r}")

    def line(self, vdd, temp, trim, gain, range_mode=0):
        """Run one tester line; return (mid-scale, integrated level) of out in volts.

        range_mode 1 selects the low-gain mode.
        """
        self.spice.command(f"option temp={temp!r}")
        self.spice.command(f"alter vdd dc={vdd!r}")
        self.spice.command(f"alter vdd_bench dc={vdd!r}")
        self.set_code("trim", trim, 5)
        self.set_code("gain", gain, 3)
        self.set_code("range", range_mode, 1)
        failures = []
        for setting in OPERATING_POINTS:
            self.spice.command(setting)
            try:
                self.spice.command(f"tran 0.1u {STOP!r} 0 {MAX_STEP!r}")
            except SpiceError as error:
                failures.append(str(error))
                continue
            # a lost operating point leaves bias_gen in its zero-current state
            vcm = self.spice.value_at("v(xchannel.vcm)", 0.0)
            if 0.5 < vcm < 1.6:
                return (self.spice.value_at("v(out)", MID_SCALE_READ),
                        self.spice.value_at("v(out)", INTEGRATED_READ))
            failures.append(f"vcm is {vcm:.3f} V at the start with '{setting}'")
        raise TesterError(f"line at {vdd} V, {temp} C, trim {trim} failed: " + " | ".join(failures))


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise TesterError("no values to pick a worst from")
    return max(values, key=abs)
