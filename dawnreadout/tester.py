"""Tester lines of the channel in one libngspice session."""
import math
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

# optran with zero time leaves gmin and source stepping on and switches off
# ngspice's pseudo-transient fallback, so a failed operating point stops the
# line instead of starting it from an unsettled state. reset restores the
# default, so it follows every reset.
NO_PSEUDO_TRANSIENT = "optran 1 1 1 0 0 0"

# A few lines stop on a step too small in the kit buffer as row_en rises,
# at ngspice's default truncation error (trtol 7); trtol 1 carries them
# through and moves a line that passes both ways by under 1 uV.
STEP_TOO_SMALL = "Timestep too small"
SPARSE = "sparse"           # the linear solver of a deck that KLU cannot carry
DEFAULT_TRTOL = 7
TIGHT_TRTOL = 1

# START CHECK
# bias_gen's core current is read as its drop across RS, a net that the
# extracted cell keeps, where a device of the schematic is renumbered
BIAS_DROP = "v(xchannel.xbias.ns)"
THERMAL_NODES = ("v(xpixel.xbolo.y)", "v(xblind.xbolo.y)")
HOLD_NODE = "v(xchannel.xsample_hold.hold)"
HOLD_START = 1.05           # V, the deck's .ic
SUPPLY_TOLERANCE = 1e-3     # V
BIAS_WINDOW = (0.01, 0.5)   # V, UT ln 8 over corners and mismatch, far from a lost start
THERMAL_TOLERANCE = 1e-6    # K
HOLD_TOLERANCE = 1e-3       # V
STARTS = ("v(vdd)", "v(vlogic)", BIAS_DROP, HOLD_NODE)

# LINE CONTROLS AT THE START
# Levels of the buffered controls at t = 0 as fractions of vlogic. A line
# starts in the read phase (row_en low), or with row_en already high when a
# line without its rise is asked for. The reset is closed and sample low in
# both.
ROW_EN = "v(row_en)"
CONTROLS = (ROW_EN, "v(ctia_rst)", "v(sample)")
READ_PHASE = {ROW_EN: 0.0, "v(ctia_rst)": 1.0, "v(sample)": 0.0}
ROW_EN_HIGH = {**READ_PHASE, ROW_EN: 1.0}
CONTROL_TOLERANCE = 0.05    # of vlogic

# GATE FILTERS
# At a true operating point no current flows through the gate filters of MA
# and MB, so each filtered gate sits on its replica.
GATE_FILTERS = (("v(xchannel.vga)", "v(xchannel.vgar)"), ("v(xchannel.vgb)", "v(xchannel.vgbr)"))
FILTER_NODES = tuple(name for pair in GATE_FILTERS for name in pair)
FILTER_TOLERANCE = 0.2e-3   # V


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


def read_file(path):
    if not os.path.isfile(path):
        raise TesterError(f"missing file {path}")
    with open(path) as handle:
        return handle.read()


def deck(header, netlist, bench="benches/lib/tester.spice", solver=""):
    """The tester deck: the corner's header and cells, then the project's levels above them."""
    parts = ["* tester line of the channel", read_file(header), read_file(netlist),
             f".include {STDCELL}"]
    for relative in ("spice/channel.spice", "benches/lib/bolometer.spice",
                     "benches/lib/sequencer_drive.spice", bench):
        parts.append(read_file(os.path.join(ROOT, relative)).replace("$ROOT", ROOT))
    parts.append(f".options method=gear reltol=1e-4 {solver}".rstrip())
    parts.append(".end")
    return "\n".join(parts)


class Tester:
    """Channel, one pixel and one blind element, stepped by alter and alterparam.

    Another bench deck with more elements names its thermal nodes.
    """

    def __init__(self, env, bench="benches/lib/tester.spice", thermal_nodes=THERMAL_NODES, solver=""):
        self.env = env
        self.thermal_nodes = tuple(thermal_nodes)
        self.spice = Session(os.path.join(env["dir"], "ngspice.log"), OSDI)
        self.spice.load(deck(env["header"], env["netlist"], bench, solver))
        self.spice.command("save v(out) " + " ".join(self.start_nodes()))
        self.params = {}
        self.reruns = []

    def start_nodes(self):
        """Every vector that the start check reads at t = 0."""
        return STARTS + CONTROLS + FILTER_NODES + self.thermal_nodes

    def set_params(self, **params):
        changed = {k: v for k, v in params.items() if self.params.get(k) != v}
        if not changed:
            return
        # alterparam takes effect at the reset that begins the next line
        for name, value in changed.items():
            self.spice.command(f"alterparam {name}={value!r}")
        self.params.update(changed)

    def set_code(self, prefix, code, bits):
        if not 0 <= code < (1 << bits):
            raise TesterError(f"{prefix} code {code} is out of range")
        for bit in range(bits):
            level = self.env["vlogic"] if code >> bit & 1 else 0.0
            self.spice.command(f"alter v{prefix}{bit} dc={level!r}")

    def begin(self, vdd, temp):
        """Reset the circuit and set the line's temperature and supplies."""
        self.spice.command("reset")
        self.spice.command(NO_PSEUDO_TRANSIENT)
        self.spice.command(f"option temp={temp!r}")
        self.spice.command(f"alter vdd dc={vdd!r}")
        self.spice.command(f"alter vdd_bench dc={vdd!r}")

    def run(self, vdd, stop, where, controls=READ_PHASE):
        """Run the transient from its own DC operating point, refused unless it is the start set.

        A transient that stops on a step too small is run once more from the
        same operating point with the truncation error held seven times
        tighter (trtol 1), and counted in reruns.
        """
        try:
            try:
                self.spice.command(f"tran 0.1u {stop!r} 0 {MAX_STEP!r}")
            except SpiceError as error:
                if STEP_TOO_SMALL not in str(error):
                    raise
                self.reruns.append(where)
                self.spice.command(f"option trtol={TIGHT_TRTOL}")
                try:
                    self.spice.command(f"tran 0.1u {stop!r} 0 {MAX_STEP!r}")
                finally:
                    self.spice.command(f"option trtol={DEFAULT_TRTOL}")
            start = {name: self.spice.vector(name)[0] for name in self.start_nodes()}
        except SpiceError as error:
            raise TesterError(f"{where}: {error}") from None
        problems = check_start(start, vdd, self.env["vlogic"], self.thermal_nodes, controls)
        if problems:
            raise TesterError(f"{where}: start refused: " + "; ".join(problems))

    def line(self, vdd, temp, trim, gain, range_mode=0, read_phase=True):
        """Run one tester line; return (mid-scale, integrated level) of out in volts.

        range_mode 1 selects the low-gain mode. The line starts from the DC
        operating point of the read phase and goes through the rise of
        row_en. With read_phase False it starts with row_en already high and
        has no such edge. The start is refused unless it is the one the
        tester set.
        """
        self.set_params(row_en_start=0 if read_phase else 1)
        self.begin(vdd, temp)
        self.set_code("trim", trim, 5)
        self.set_code("gain", gain, 3)
        self.set_code("range", range_mode, 1)
        self.run(vdd, STOP, f"line at {vdd} V, {temp} C, trim {trim}, gain {gain}, range {range_mode}"
                 + ("" if read_phase else ", row_en high at the start"),
                 READ_PHASE if read_phase else ROW_EN_HIGH)
        return (self.spice.value_at("v(out)", MID_SCALE_READ),
                self.spice.value_at("v(out)", INTEGRATED_READ))


def check_start(start, vdd, vlogic, thermal_nodes=THERMAL_NODES, controls=READ_PHASE):
    """Reasons why a line's values at t = 0 are not the start that the tester set.

    start maps the supplies, the bias core's drop, the hold node, the buffered
    line controls and each thermal node to its value at t = 0; controls
    gives each control's expected level as a fraction of vlogic. An empty
    list means the start is accepted.
    """
    problems = []
    missing = [name for name in STARTS + tuple(controls) + FILTER_NODES + tuple(thermal_nodes)
               if name not in start]
    if missing:
        return ["no value for " + ", ".join(missing)]
    for name, value in start.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"{name} is not a number ({value!r})")
    if problems:
        return problems

    for name, expected in (("v(vdd)", vdd), ("v(vlogic)", vlogic)):
        if abs(start[name] - expected) > SUPPLY_TOLERANCE:
            problems.append(f"{name} is {start[name]:.4f} V, set to {expected} V")
    low, high = BIAS_WINDOW
    if not low <= start[BIAS_DROP] <= high:
        problems.append(f"bias core's drop across RS is {start[BIAS_DROP]:.4f} V, "
                        f"outside {low} to {high} V")
    for name in thermal_nodes:
        if abs(start[name]) > THERMAL_TOLERANCE:
            problems.append(f"{name} starts {start[name]:.3e} K from its set heating")
    if abs(start[HOLD_NODE] - HOLD_START) > HOLD_TOLERANCE:
        problems.append(f"hold node is {start[HOLD_NODE]:.4f} V, set to {HOLD_START} V")
    for gate, replica in GATE_FILTERS:
        if abs(start[gate] - start[replica]) > FILTER_TOLERANCE:
            problems.append(f"{gate} is {1e3 * (start[gate] - start[replica]):+.2f} mV "
                            f"from {replica}, so the operating point has not settled")
    for name, level in controls.items():
        if abs(start[name] - level * vlogic) > CONTROL_TOLERANCE * vlogic:
            state = "high" if level else "low"
            problems.append(f"{name} is {start[name]:.3f} V at the start, set {state}")
    return problems


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    if not values:
        raise TesterError("no values to pick a worst from")
    return max(values, key=abs)
