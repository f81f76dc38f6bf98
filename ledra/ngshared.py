# ==============================================================================
# ngshared.py  One libngspice session driven from Python
# ==============================================================================
import ctypes
import ctypes.util

import numpy as np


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


class Session:
    """A libngspice instance that keeps one circuit and its transient."""

    def __init__(self, log_path=None, library=None):
        name = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            self._lib = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice not found: {error}") from error
        self._log = open(log_path, "w") if log_path else None
        self.errors = []
        self.saves = []
        self._exited = False

        # callbacks kept on self so that they outlive the call
        self._send_char = _SEND_CHAR(self._on_char)
        self._send_stat = _SEND_STAT(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self._lib.ngSpice_Init.argtypes = [_SEND_CHAR, _SEND_STAT, _EXIT, ctypes.c_void_p,
                                           ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        if self._log:
            self._log.write(line + "\n")
            self._log.flush()
        stripped = line.replace("stderr ", "", 1).strip()
        if stripped.lower().startswith("error") or "due to error" in stripped.lower():
            self.errors.append(stripped)
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._exited = True
        return 0

    def command(self, text):
        before = len(self.errors)
        self._lib.ngSpice_Command(text.encode())
        if self._exited:
            raise SimulationError(f"ngspice exited on '{text}'")
        if len(self.errors) > before:
            raise SimulationError(f"'{text}': " + "; ".join(self.errors[before:]))

    def load(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        before = len(self.errors)
        self._lib.ngSpice_Circ(array)
        if len(self.errors) > before:
            raise SimulationError("netlist: " + "; ".join(self.errors[before:]))

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        length = info.contents.v_length
        data = info.contents.v_realdata
        if length <= 0 or not data:
            raise SimulationError(f"vector {name} is empty or complex")
        return np.ctypeslib.as_array(data, shape=(length,)).copy()

    def run_until(self, stop_time, first=None):
        """Run (first call: the given tran command) or resume to stop_time.

        'delete all' drops the save list with the old breakpoint, and an
        analysis started without it keeps every node, so the saves are given
        again each time."""
        self.command("delete all")
        for vector in self.saves:
            self.command(f"save {vector}")
        self.command(f"stop when time > {stop_time:.6e}")
        self.command(first if first else "resume")
