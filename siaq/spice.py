"""Live ngspice session on libngspice, driven in the foreground."""

import ctypes
import ctypes.util
import os
import threading
from pathlib import Path

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"

# Output that means a command did not do its job. ngspice reports some
# failures only as a note or a warning and still returns zero.
FAILURE_PHRASES = (
    "no such command",
    "cannot recover",
    "is not available or has zero length",
    "simulation interrupted",
    "aborted",
)


class SpiceError(RuntimeError):
    """ngspice reported an error, exited, or lacked a vector."""


def library_path():
    """Where libngspice is: SIAQ_LIBNGSPICE, else the default path, else the loader's search."""
    override = os.environ.get("SIAQ_LIBNGSPICE")
    if override:
        return override
    if Path(DEFAULT_LIBRARY).exists():
        return DEFAULT_LIBRARY
    found = ctypes.util.find_library("ngspice")
    if found is None:
        raise SpiceError("libngspice not found, set SIAQ_LIBNGSPICE to its path")
    return found


def is_error_line(line):
    text = line.strip().lower()
    return (
        text.startswith("error")
        or "error:" in text
        or any(phrase in text for phrase in FAILURE_PHRASES)
    )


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
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_SEND_DATA = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p
)
_SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    # libngspice keeps its circuits and plots in globals, so it is loaded and
    # initialised once per process and every session shares it.
    shared = None

    def __init__(self, path):
        try:
            self.dll = ctypes.CDLL(path)
        except OSError as exc:
            raise SpiceError(f"cannot load libngspice from {path}: {exc}") from exc
        self.path = path
        self.lines = []
        self.lock = threading.Lock()
        self.exit_status = None
        self.broken = False

        dll = self.dll
        dll.ngSpice_Init.restype = ctypes.c_int
        dll.ngSpice_Command.argtypes = [ctypes.c_char_p]
        dll.ngSpice_Command.restype = ctypes.c_int
        dll.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        dll.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        dll.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        dll.ngSpice_Circ.restype = ctypes.c_int
        dll.ngSpice_CurPlot.restype = ctypes.c_char_p
        dll.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        dll.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # ngspice keeps raw pointers to these, so they live as long as we do
        self.callbacks = (
            _SEND_CHAR(self._send_char),
            _SEND_STAT(lambda text, ident, user: 0),
            _CONTROLLED_EXIT(self._controlled_exit),
            _SEND_DATA(lambda values, count, ident, user: 0),
            _SEND_INIT_DATA(lambda info, ident, user: 0),
            _BG_THREAD_RUNNING(lambda running, ident, user: 0),
        )
        status = dll.ngSpice_Init(*self.callbacks, None)
        if status != 0:
            raise SpiceError(f"ngSpice_Init returned {status}")

    @classmethod
    def get(cls):
        if cls.shared is None:
            cls.shared = cls(library_path())
        return cls.shared

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        with self.lock:
            self.lines.append(line.rstrip("\r\n"))
        return 0

    def _controlled_exit(self, status, unload, quit_request, ident, user):
        self.exit_status = status
        return 0

    def take_lines(self):
        with self.lock:
            lines, self.lines = self.lines, []
        return lines

    def check_usable(self):
        if self.exit_status is not None:
            raise SpiceError(f"ngspice has exited with status {self.exit_status}, start a new process")
        if self.broken:
            raise SpiceError("ngspice cannot recover from an earlier error, start a new process")


class NgSpice:
    """Foreground ngspice session.

    All sessions in a process drive the same simulator, so a deck loaded by
    one is seen by every other. Mismatch (agauss and the like) is drawn when
    the deck is read and again on `reset`, while op, dc and alter keep the
    draw. A trim and the grid that judges it must therefore run on one load
    of the deck, with no reset in between.
    """

    def __init__(self):
        self._library = _Library.get()
        self.log = []
        self.command("set num_threads=1")

    @property
    def output(self):
        return "\n".join(self.log)

    def _collect(self, action, status):
        library = self._library
        lines = library.take_lines()
        self.log.extend(lines)
        if any("cannot recover" in line for line in lines):
            library.broken = True
        errors = [line for line in lines if is_error_line(line)]
        if status != 0 or errors or library.exit_status is not None:
            detail = "\n".join(errors or lines[-5:])
            raise SpiceError(f"ngspice failed on {action} (status {status}):\n{detail}")
        return lines

    def command(self, text):
        """Run one ngspice command and return the lines it printed."""
        library = self._library
        library.check_usable()
        library.take_lines()
        status = library.dll.ngSpice_Command(text.encode())
        return self._collect(repr(text), status)

    def load(self, path):
        """Read a deck with `source`, so that relative includes resolve beside it."""
        deck = Path(path).resolve()
        # source takes no quotes, and a file it cannot open leaves the library
        # unusable, so check both here
        if not deck.is_file():
            raise SpiceError(f"deck not found: {deck}")
        if any(character.isspace() for character in str(deck)):
            raise SpiceError(f"deck path must not contain white space: {deck}")
        return self.command(f"source {deck}")

    def load_lines(self, lines):
        """Read a deck given as lines, title first and `.end` last."""
        lines = [line.rstrip("\n") for line in lines]
        if not lines or lines[-1].strip().lower() != ".end":
            raise SpiceError("deck must end with .end")
        library = self._library
        library.check_usable()
        library.take_lines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = library.dll.ngSpice_Circ(array)
        return self._collect("the deck", status)

    def load_settled(self, lines, commands=(), skip=None):
        """Read a deck, find its operating point once, and read it again with that point as .nodeset.

        The macro's loops defeat ngspice's first Newton pass, so every cold start (an op,
        or the first point of each row of a nested dc sweep) falls back on gmin stepping,
        some 2,700 iterations. With every named node preset, a cold start converges in
        a few dozen. The nodesets only seed the iteration: the solution found is the
        circuit's own. Nodes whose names hold '#' (extracted internal nodes) are left out.
        The commands (alter, option) set the condition that the point is found at, and
        nodes whose names match the skip pattern get no nodeset.
        """
        lines = [line.rstrip("\n") for line in lines]
        self.load_lines(lines)
        for command in commands:
            self.command(command)
        self.op()
        nodesets = []
        for name in self.vectors():
            if "#" in name or "(" in name or (skip is not None and skip.search(name)):
                continue
            nodesets.append(f".nodeset v({name})={self.value(name):.9g}")
        self.command("remcirc")
        return self.load_lines(lines[:-1] + nodesets + lines[-1:])

    def run(self, analysis):
        """Run an analysis such as `op` or `dc vin 0 1 0.1` and wait for it."""
        before = self.current_plot()
        lines = self.command(analysis)
        if self.current_plot() == before:
            raise SpiceError(f"{analysis!r} made no new plot:\n" + "\n".join(lines[-5:]))
        return lines

    def op(self):
        return self.run("op")

    def dc(self, *sweep):
        return self.run("dc " + " ".join(str(item) for item in sweep))

    def alter(self, device, value, parameter=None):
        """Set a device value, e.g. alter("ix", 5e-6, "dc")."""
        if isinstance(value, float):
            value = repr(value)
        target = f"{device} {parameter}" if parameter else device
        return self.command(f"alter {target} = {value}")

    def current_plot(self):
        name = self._library.dll.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vectors(self, plot=None):
        """Names of the vectors in a plot, the current one by default."""
        plot = plot or self.current_plot()
        names = self._library.dll.ngSpice_AllVecs(plot.encode())
        result = []
        while names and names[len(result)]:
            result.append(names[len(result)].decode())
        return result

    def vector(self, name):
        """Copy a real vector of the current plot into a numpy array."""
        library = self._library
        library.check_usable()
        library.take_lines()
        info = library.dll.ngGet_Vec_Info(name.encode())
        self._collect(f"vector {name!r}", 0)
        if not info:
            raise SpiceError(f"no vector {name!r} in plot {self.current_plot()!r}")
        info = info.contents
        if not info.v_realdata or info.v_length < 1:
            raise SpiceError(f"vector {name!r} is complex or empty")
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def value(self, name):
        """The one value of a vector, as left by an operating point."""
        data = self.vector(name)
        if data.size != 1:
            raise SpiceError(f"vector {name!r} has {data.size} points, expected one")
        return float(data[0])
