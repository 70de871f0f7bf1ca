"""ngspice as a shared library, for searches that keep one circuit (and its mismatch) loaded."""
import ctypes
import ctypes.util
import os


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# messages that void a run
FATAL = ("error", "singular matrix", "timestep too small", "could not find", "unknown subckt",
         "no such vector", "fatal", "aborted")
HARMLESS = ("no compatibility mode selected", "warning")


def bench_inputs():
    """The model header and netlist that signoff gives a command bench; both must exist."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise SimulationError(f"missing {path}")
    return header, netlist


class NgSpice:
    def __init__(self, log_path=None):
        name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(name)
        self.lines = []
        self.log = open(log_path, "a") if log_path else None
        self.exited = False
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(self._on_stat), _EXIT(self._on_exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SimulationError(f"ngspice refused {text!r}")
        new = self.lines[start:]
        for line in new:
            lowered = line.lower()
            if any(word in lowered for word in FATAL) and not any(word in lowered for word in HARMLESS):
                raise SimulationError(f"{text!r}: {line}")
        return new

    def load(self, deck_path):
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        length = info.contents.v_length
        data = info.contents.v_realdata
        if length == 0 or not data:
            raise SimulationError(f"vector {name} is empty")
        return [data[index] for index in range(length)]

    def value_at(self, name, time):
        """The vector's value at a time of the last transient, linearly interpolated."""
        times = self.vector("time")
        values = self.vector(name)
        if not times[0] <= time <= times[-1]:
            raise SimulationError(f"{time} s lies outside the run ({times[0]} to {times[-1]} s)")
        for index in range(1, len(times)):
            if times[index] >= time:
                span = times[index] - times[index - 1]
                share = 0.0 if span == 0 else (time - times[index - 1]) / span
                return values[index - 1] + share * (values[index] - values[index - 1])
        return values[-1]
