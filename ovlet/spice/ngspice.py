import ctypes
import os

import numpy as np

LIBRARY = os.environ.get("OVLET_NGSPICE_LIB", "/usr/local/lib/libngspice.so")


class NgspiceError(Exception):
    pass


class NgspiceDead(NgspiceError):
    """ngspice called its exit callback, so the library can't be used again."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)

ERROR_MARKS = ("error", "fatal", "doanalyses", "timestep too small", "singular matrix", "aborted")


class Ngspice:
    """Thin binding: init, load a circuit, send commands, read vectors."""

    def __init__(self, library=LIBRARY):
        self.lib = ctypes.CDLL(library)
        self.lib.ngSpice_Init.argtypes = [
            _SendChar, _SendStat, _ControlledExit,
            ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
        ]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.output = []
        self.dead = False
        self.exit_status = None

        # keep the callbacks referenced, or ctypes frees them under ngspice
        self._callbacks = (
            _SendChar(self._on_char),
            _SendStat(self._on_stat),
            _ControlledExit(self._on_exit),
        )
        self.lib.ngSpice_Init(*self._callbacks, None, None, None, None)

    def _on_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.dead = True
        self.exit_status = status
        return 0

    def _check(self):
        if self.dead:
            raise NgspiceDead(f"ngspice exited with status {self.exit_status}\n" + self.tail())

    def tail(self, lines=30):
        return "\n".join(self.output[-lines:])

    def errors(self, since=0):
        found = []
        for line in self.output[since:]:
            lower = line.lower()
            if lower.startswith("stderr") and any(mark in lower for mark in ERROR_MARKS):
                found.append(line)
        return found

    def command(self, text):
        self._check()
        mark = len(self.output)
        status = self.lib.ngSpice_Command(text.encode())
        self._check()
        problems = self.errors(mark)
        if status != 0 or problems:
            raise NgspiceError(f"command {text!r} failed\n" + "\n".join(problems or [self.tail()]))

    def load(self, lines):
        self._check()
        mark = len(self.output)
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        self._check()
        problems = self.errors(mark)
        if status != 0 or problems:
            raise NgspiceError("circuit did not load\n" + "\n".join(problems or [self.tail()]))

    def vector(self, name):
        self._check()
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise NgspiceError(f"no vector {name}")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
