"""One ngspice session through the shared library."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|is not available|Transient op|doAnalyses|incomplete or empty netlist|"
                   r"Unable to open|could not find a valid modelname|Unknown model type|Too (many|few) parameters for subcircuit", re.I)
SETTINGS = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"]


class SimulationError(RuntimeError):
    """ngspice failed, so no figure of this run can stand."""


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice in this process: commands run one at a time, and any error raises SimulationError."""

    _library = None
    _open = False

    def __init__(self, log):
        if Session._open:
            raise SimulationError("one ngspice session per process")
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        if Session._library is None:
            name = ctypes.util.find_library("ngspice") or "libngspice.so"
            Session._library = ctypes.CDLL(name)
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Session._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            Session._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._callbacks = [_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit), _RUNNING(lambda *_: 0)]
        Session._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                      self._callbacks[3], None)
        Session._open = True
        for line in SETTINGS:
            self.run(line)

        # The shared library skips the user start-up file that signoff writes for the run, and
        # with it the compiled Verilog-A, so read it here.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and (Path(folder) / ".spiceinit").is_file():
            self.run(f"source {(Path(folder) / '.spiceinit').resolve()}")

    def _output(self, text, _identity, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = status
        return 0

    def run(self, command):
        """Run one command and return what it printed."""
        start = len(self.lines)
        self.log.write(f"> {command}\n")
        status = Session._library.ngSpice_Command(command.encode())
        printed = self.lines[start:]
        errors = [line for line in printed if ERROR.search(line)]
        if status or errors or self.exited is not None:
            self.log.flush()
            reason = errors[0] if errors else f"exit {self.exited}" if self.exited is not None else f"status {status}"
            raise SimulationError(f"ngspice failed on '{command}': {reason.strip()}")
        return printed

    def load(self, deck):
        """Read a deck from a file; its circuit becomes the current one."""
        self.run(f"source {Path(deck).resolve()}")

    def vector(self, name):
        """A vector of the current plot, complex where ngspice holds it so."""
        info = Session._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        vector = info.contents
        if vector.real:
            return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()
        pairs = ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double))
        data = np.ctypeslib.as_array(pairs, shape=(2 * vector.length,)).copy()
        return data[0::2] + 1j * data[1::2]

    def close(self):
        self.log.close()


def signoff_files():
    """The model header and cell netlist that signoff writes for this corner and sample."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{name} is not set to a file; run the bench through signoff")
        files.append(Path(value))
    return files
