"""One shared ngspice (libngspice) per process, driven from Python.

A bench process loads the library once and runs every deck of its sample in
it, so one sample is one ngspice process. OpenMP is held to one thread before
the library loads. Any line that ngspice writes to stderr with an error in it,
an unexpected exit, a missing vector and a value that is not finite make the
run fail: nothing is read from a run that did not finish cleanly.
"""

import ctypes
import math
import os

LIBRARY = "libngspice.so.0"


class SpiceError(RuntimeError):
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
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# ngspice cuts a command line of about 1 kB without a word, so an alter of a
# longer PWL would end the source's waveform early
COMMAND_CHARACTERS = 960

# Words in a stderr line that void a run.
ERROR_WORDS = ("error", "singular", "timestep too small", "no convergence", "aborted",
               "unknown", "not found", "failed")


def _load():
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        return ctypes.CDLL(LIBRARY)
    except OSError as error:
        raise SpiceError(f"{LIBRARY} cannot be loaded: {error}") from error


class Ngspice:
    """The process's ngspice. Use run() for each deck, then vector()."""

    _instance = None
    circuit = None      # the bench whose deck is loaded

    def __new__(cls):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start()
        return cls._instance

    def _start(self):
        self.lib = _load()
        self.lines = []
        self.exited = None
        self.loaded = False
        self._callbacks = (_SEND_CHAR(self._char), _SEND_STAT(self._stat), _EXIT(self._exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                              None, None, None, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.command("set num_threads=1")

    def _char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _check(self, start, what):
        if self.exited is not None:
            raise SpiceError(f"ngspice exited with status {self.exited} during {what}")
        for line in self.lines[start:]:
            if not line.startswith("stderr"):
                continue
            text = line.removeprefix("stderr").strip()
            # A warning is followed by ngspice's next try (gmin stepping gives way to
            # source stepping); if every try fails, an error line follows.
            if text.lower().startswith("warning:"):
                continue
            if any(word in text.lower() for word in ERROR_WORDS):
                raise SpiceError(f"{what}: {text}")

    def command(self, text):
        if len(text) > COMMAND_CHARACTERS:
            raise SpiceError(f"a command of {len(text)} characters, which ngspice would cut "
                             f"at about 1 kB: {text[:60]}...")
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"ngspice refused the command {text!r} (status {status})")
        self._check(start, text)

    def load(self, deck):
        """Load a deck (a string, title line first) as the current circuit,
        in place of the one before and its results."""
        if self.loaded:
            self.lib.ngSpice_Command(b"destroy all")
            self.lib.ngSpice_Command(b"remcirc")
        self.loaded = True
        self.circuit = None
        start = len(self.lines)
        lines = deck.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self.lib.ngSpice_Circ(array)
        if status != 0:
            raise SpiceError(f"ngspice could not load the deck (status {status})")
        self._check(start, "loading the deck")

    def vector(self, name):
        """A real vector of the current plot, as a list of floats."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"no vector {name} in the current plot")
        vector = info.contents
        if not vector.v_realdata or vector.v_length <= 0:
            raise SpiceError(f"vector {name} has no real values")
        values = vector.v_realdata[:vector.v_length]
        return checked(name, values)

    def log(self):
        return "\n".join(self.lines)


def checked(name, values):
    """The values, if every one is a finite number; else SpiceError."""
    result = []
    for index, value in enumerate(values):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpiceError(f"vector {name}: value {index} is {value!r}, not a finite number")
        result.append(float(value))
    if not result:
        raise SpiceError(f"vector {name} is empty")
    return result
