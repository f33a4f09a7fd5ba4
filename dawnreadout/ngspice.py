"""A shared-library ngspice session that keeps one circuit across many runs."""
import ctypes
import ctypes.util
import os


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice prints these for faults that still return 0 from a command
_FAULT_STARTS = ("error", "fatal")
_FAULT_WORDS = ("timestep too small", "simulation(s) aborted", "could not find", "no such vector",
                "not a valid", "unable to find definition", "transient op started")


def _faults(lines):
    found = []
    for line in lines:
        low = line.lower().strip()
        if low.startswith(_FAULT_STARTS) or any(word in low for word in _FAULT_WORDS):
            found.append(line.strip())
    return found


def _library_path():
    for name in (os.environ.get("NGSPICE_LIBRARY"), "/usr/local/lib/libngspice.so",
                 ctypes.util.find_library("ngspice")):
        if name and (os.path.exists(name) or not name.startswith("/")):
            return name
    raise SpiceError("libngspice was not found; set NGSPICE_LIBRARY")


class Session:
    """One libngspice instance. Output goes to a log file, never to stdout."""

    _loaded = None

    def __init__(self, log_path, osdi=()):
        if Session._loaded is not None:
            raise SpiceError("only one ngspice session may live in a process")
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = False
        self._callbacks = (
            _SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0), _EXIT(self._on_exit),
            _SEND_DATA(lambda *a: 0), _INIT_DATA(lambda *a: 0), _BG_RUNNING(lambda *a: 0),
        )
        self.lib = ctypes.CDLL(_library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Init(*self._callbacks, None)
        Session._loaded = self
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue"):
            self.command(line)
        for path in osdi:
            self.command(f"osdi {path}")

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        self.log.write(line + "\n")
        self.log.flush()
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one ngspice command; raise on any fault that it reports."""
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        said = self.lines[start:]
        faults = _faults(said)
        if status != 0 or self.exited or faults:
            raise SpiceError(f"ngspice failed on '{text}': " + " | ".join(faults or said[-3:]))
        return said

    def load(self, deck_text):
        """Load a whole deck (title line first) as the current circuit."""
        lines = deck_text.splitlines()
        if not lines or not lines[-1].strip().lower() == ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        start = len(self.lines)
        status = self.lib.ngSpice_Circ(array)
        faults = _faults(self.lines[start:])
        if status != 0 or self.exited or faults:
            raise SpiceError("ngspice could not load the deck: " + " | ".join(faults or self.lines[-3:]))

    def vector(self, name):
        """A real vector of the current plot as a list of floats."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.real:
            raise SpiceError(f"ngspice has no real vector '{name}'")
        length = info.contents.length
        return [info.contents.real[i] for i in range(length)]

    def value_at(self, name, time):
        """Linear interpolation of vector 'name' against 'time' at one instant."""
        times = self.vector("time")
        values = self.vector(name)
        if not times[0] <= time <= times[-1]:
            raise SpiceError(f"{time} s lies outside the run (0 to {times[-1]} s)")
        for index in range(1, len(times)):
            if times[index] >= time:
                t0, t1 = times[index - 1], times[index]
                v0, v1 = values[index - 1], values[index]
                return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return values[-1]
