"""ngspice session for trim searches."""

import ctypes
import ctypes.util
import os
import re
from bisect import bisect_left

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")


class SimulationError(RuntimeError):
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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                         ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# Lines that mean a command or a run did not do its job. A singular matrix on the first Newton
# step of an operating point is not one: gmin stepping follows it and reports its own failure.
_FAILURE = re.compile(r"error|aborted|too small|no such vector|not found|not a valid",
                      re.IGNORECASE)

# An operating point that fell back to a transient start can leave a latch metastable, so a
# run that needed one is refused
_FALLBACK = re.compile(r"transient op (started|failed)|source stepping failed",
                       re.IGNORECASE)


class _Library:
    """The shared library, loaded and initialised once for the process."""

    instance = None

    def __init__(self, path):
        self.lib = ctypes.CDLL(path)
        self.output = []
        self.exited = None
        self._callbacks = (
            _SEND_CHAR(self._on_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(0),
            _SEND_INIT(0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        self.lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, _SEND_DATA, _SEND_INIT,
                                          _BG_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_Init(*self._callbacks, None)

    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, immediate, quit_exit, ident, user):
        self.exited = status
        return status

    @classmethod
    def get(cls):
        if cls.instance is None:
            if not os.path.exists(LIBRARY):
                raise SimulationError(f"ngspice shared library not found at {LIBRARY}")
            cls.instance = cls(LIBRARY)
        return cls.instance


class NgspiceSession:
    """One ngspice process holding one deck, rerun after each change of its sources."""

    def __init__(self, deck_text, tran, log=None, setup=()):
        self.library = _Library.get()
        self.tran = tran
        self.log = log
        self.runs = 0
        lines = [line for line in deck_text.splitlines() if line.strip()]
        if not lines or not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")

        # Settings that a .spiceinit would give, such as the PDK's osdi loads
        self._command("set num_threads=1")
        for command in setup:
            self._command(command)
        self._command("destroy all")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.library.output.clear()
        self.library.lib.ngSpice_Circ(array)
        self._check("load the deck")

    @classmethod
    def from_file(cls, path, tran, substitutions=None, log=None, setup=()):
        text = open(path).read()
        for key, value in (substitutions or {}).items():
            text = text.replace(key, value)
        return cls(text, tran, log, setup)

    def _command(self, command):
        self.library.output.clear()
        self.library.exited = None
        status = self.library.lib.ngSpice_Command(command.encode())
        if self.log:
            self.log.write(f"> {command}\n" + "".join(line + "\n" for line in self.library.output))
        if status != 0:
            raise SimulationError(f"ngspice refused '{command}'")
        self._check(command)

    def _check(self, what):
        if self.library.exited is not None:
            raise SimulationError(f"ngspice exited ({self.library.exited}) during {what}")
        failures = [line for line in self.library.output
                    if line.startswith("stderr") and _FAILURE.search(line)]
        if failures:
            raise SimulationError(f"{what} failed: " + " | ".join(failures[:5]))

    def alter(self, source, value):
        """Set a DC voltage or current source."""
        self._command(f"alter {source} dc = {value!r}")

    def alter_parameter(self, name, value):
        self._command(f"alterparam {name} = {value!r}")
        self._command("reset")

    def run(self):
        self._command("destroy all")
        self._command(self.tran)
        fallback = [line for line in self.library.output if _FALLBACK.search(line)]
        if fallback:
            raise SimulationError("no true operating point: " + " | ".join(fallback[:3]))
        self.runs += 1
        if self._vector("time") is None:
            raise SimulationError(f"'{self.tran}' left no time vector")

    def _vector(self, name):
        info = self.library.lib.ngGet_Vec_Info(name.encode())
        if not info:
            return None
        vector = info.contents
        if not vector.real or vector.length <= 0:
            return None
        return [vector.real[i] for i in range(vector.length)]

    def value(self, node, time):
        """Node voltage at a time, interpolated between time points."""
        times = self._vector("time")
        name = node if "(" in node else f"v({node})"
        values = self._vector(name)
        if times is None or values is None:
            raise SimulationError(f"no vector {name} after the last run")
        if not times[0] <= time <= times[-1]:
            raise SimulationError(f"time {time} outside the run (0 to {times[-1]})")
        index = bisect_left(times, time)
        if times[index] == time or index == 0:
            return values[index]
        t0, t1 = times[index - 1], times[index]
        v0, v1 = values[index - 1], values[index]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    def close(self):
        try:
            self._command("destroy all")
            self._command("remcirc")
        except SimulationError:
            pass
