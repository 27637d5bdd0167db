"""One ngspice session through libngspice, kept open so a mismatch sample keeps its draw."""

import ctypes
import ctypes.util
import os
import re


class SimulationError(Exception):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.POINTER(_Complex)),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports most failures only as text
ERROR_MARKERS = ("error", "singular matrix", "timestep too small", "no convergence", "unknown subckt")

# The kit's start-up settings, as the sign-off's decks get them. Without hsa compatibility a
# multi-finger device takes W per finger, not in total.
KIT_SETTINGS = ("num_threads=1", "ngbehavior=hsa", "ng_nomodcheck", "norefvalue")


def node_voltages(text):
    """Node voltages from the .ic lines that wrnodev writes."""
    voltages = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*(\S+)", line.strip())
        if not match:
            raise SimulationError(f"unparsed operating point line: {line}")
        try:
            voltages[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"unparsed operating point line: {line}") from None
    if not voltages:
        raise SimulationError("no node voltages")
    return voltages


def nodesets(text, skip=None):
    """.nodeset lines for the node voltages that wrnodev writes, but those that skip matches."""
    return "".join(f".nodeset v({node})={value!r}\n" for node, value in node_voltages(text).items()
                   if not (skip and re.search(skip, node)))


def _library_path():
    path = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not path:
        for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
            candidate = os.path.join(folder, "libngspice.so")
            if os.path.exists(candidate):
                return candidate
        raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")
    return path


class Session:
    """Loads a deck and runs commands; every command's output is checked for errors."""

    def __init__(self, log_path=None):
        self.lines = []
        self.exited = False
        self._log = open(log_path, "a") if log_path else None
        self._library = ctypes.CDLL(_library_path())
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        # callbacks must outlive the session
        self._callbacks = (
            _SEND_CHAR(self._on_text),
            _SEND_STAT(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _SEND_DATA(lambda data, count, ident, user: 0),
            _SEND_INIT(lambda data, ident, user: 0),
            _BG_RUNNING(lambda running, ident, user: 0),
        )
        status = self._library.ngSpice_Init(
            self._callbacks[0], self._callbacks[1], self._callbacks[2],
            self._callbacks[3], self._callbacks[4], self._callbacks[5], None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

        for setting in KIT_SETTINGS:
            self.command(f"set {setting}")

    def _on_text(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        self._library.ngSpice_Command(text.encode())
        output = self.lines[start:]
        for line in output:
            lowered = line.lower()
            if any(marker in lowered for marker in ERROR_MARKERS) and "warning" not in lowered:
                raise SimulationError(f"'{text}': {line.strip()}")
        if self.exited:
            raise SimulationError(f"'{text}': ngspice exited")
        return output

    def load(self, deck_path):
        self.command(f"source {deck_path}")
        if not self._library.ngSpice_CurPlot():
            raise SimulationError(f"{deck_path}: no circuit loaded")

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1:
            raise SimulationError(f"no vector {name}")
        vector = info.contents
        if vector.compdata:
            return [complex(vector.compdata[i].real, vector.compdata[i].imag) for i in range(vector.length)]
        return [vector.realdata[i] for i in range(vector.length)]

    def close(self):
        if self._log:
            self._log.close()
