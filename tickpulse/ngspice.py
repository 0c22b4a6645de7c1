# =============================================================================
# ngspice.py  One ngspice session through the shared library
# =============================================================================
"""A single ngspice session, so a trim search and the measurement that
follows it see one mismatch sample."""

import ctypes
import ctypes.util
import os
import pathlib
import re

import numpy as np


class SimulationError(RuntimeError):
    """ngspice reported an error or gave no result."""


# ngspice.h callbacks
_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)),
                ("compdata", ctypes.POINTER(_Complex)), ("length", ctypes.c_int)]


# Lines that void a run. Warnings are not among them: the kit's model cards
# raise some, and a singular matrix in the first op iterations is recovered
# by gmin stepping (a dead bias is caught by the benches themselves).
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|timestep too small"
                    r"|no convergence|simulation interrupted|unknown subckt"
                    r"|could not find|iteration limit|aborted", re.IGNORECASE)
_HARMLESS = re.compile(r"unknown model type pspnqs103va", re.IGNORECASE)

_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

_session = None


def kit_root():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not root.is_dir():
        raise SimulationError(f"kit not found at {root}")
    return root


class Session:
    """ngspice loaded once a process; each deck replaces the last circuit."""

    def __init__(self, log_path=None):
        global _session
        if _session is not None:
            raise SimulationError("one ngspice session per process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice not loadable: {error}") from error
        self._lines = []
        self._exited = False
        self._log = open(log_path, "a", encoding="utf-8") if log_path else None
        self._callbacks = (_SEND_CHAR(self._on_text), _SEND_STAT(lambda *_: 0),
                           _EXIT(self._on_exit), _BG_RUNNING(lambda *_: 0))
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        status = self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1],
                                        self._callbacks[2], None, None,
                                        self._callbacks[3], None)
        if status != 0:
            raise SimulationError("ngSpice_Init failed")
        _session = self
        self.command("set num_threads=1")
        self.command("set ng_nomodcheck")
        osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
        for library in _OSDI:
            self.command(f"osdi {osdi / library}")

    def _on_text(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self._lines.append(line)
        if self._log:
            self._log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self._exited = True
        self._lines.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Run one command and fail on any error line it printed."""
        start = len(self._lines)
        self._lib.ngSpice_Command(text.encode())
        if self._log:
            self._log.flush()
        errors = [line for line in self._lines[start:]
                  if _ERROR.search(line) and not _HARMLESS.search(line)]
        if self._exited or errors:
            raise SimulationError(f"'{text}': " + "; ".join(errors[:3] or ["ngspice exited"]))
        return self._lines[start:]

    def load(self, deck_path):
        self.command(f"source {deck_path}")

    def set_conditions(self, temp, vdd, **parameters):
        """Re-parse the circuit at new parameters, keeping its mismatch draw."""
        for name, value in dict(parameters, vdd=vdd).items():
            self.command(f"alterparam {name}={value}")
        self.command("reset")
        # reset restores the deck's .temp, so the option follows it
        self.command(f"option temp={temp}")

    def _strings(self, pointer):
        names, index = [], 0
        while pointer and pointer[index]:
            names.append(pointer[index].decode())
            index += 1
        return names

    def plots(self):
        """Plot names, newest first."""
        return self._strings(self._lib.ngSpice_AllPlots())

    def vectors(self, plot):
        return self._strings(self._lib.ngSpice_AllVecs(plot.encode()))

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        vector = info.contents
        if vector.length <= 0:
            raise SimulationError(f"vector {name} is empty")
        if vector.realdata:
            return np.ctypeslib.as_array(vector.realdata, shape=(vector.length,)).copy()
        if vector.compdata:
            raw = np.ctypeslib.as_array(ctypes.cast(vector.compdata, ctypes.POINTER(ctypes.c_double)),
                                        shape=(2 * vector.length,))
            return raw[0::2] + 1j * raw[1::2]
        raise SimulationError(f"vector {name} has no data")
