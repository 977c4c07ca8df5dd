"""One ngspice session through the shared library."""

import ctypes
import ctypes.util
import dataclasses
import os
import re
import time
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|is not available|Transient op|doAnalyses|incomplete or empty netlist|"
                   r"Unable to open|could not find a valid modelname|Unknown model type|Too (many|few) parameters for subcircuit", re.I)
SETTINGS = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"]

# analyses, the operating point that each solves first, and the settings that change the circuit
ANALYSES = {"op", "ac", "noise", "tran", "dc", "tf", "pz", "sens", "disto", "sp", "pss"}
SOLVED = {"op": "dc", "ac": "dc", "noise": "dc", "tran": "tran"}
SETTINGS_KEPT = {"alter", "altermod", "option", "options", "save"}
REBUILDS = {"alterparam", "reset", "mc_source", "setcirc", "remcirc", "circbyline", "source"}

# what ngspice 45 prints when Newton's first attempt at an operating point fails
STEP_START = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|(Transient op) started", re.I)
STEP_END = re.compile(r"(dynamic gmin|true gmin|spice3 gmin|source) stepping (completed|failed)|"
                      r"(Transient op) (finished successfully|failed)", re.I)
STEP_PROGRESS = re.compile(r"One successful (gmin|source) step|Further gmin increment|Last gmin step failed|"
                           r"Trying gmin|Supplies reduced", re.I)
STEP_MENTION = re.compile(r"gmin|stepping|source step|transient op|optran", re.I)


def stepped_operating_points(lines):
    """Operating points in an analysis's output that needed gmin stepping, source stepping or a transient op."""
    count = 0
    running = None
    pending = False
    for line in lines:
        if not STEP_MENTION.search(line):
            continue
        start, end = STEP_START.search(line), STEP_END.search(line)
        if start:
            if running:
                raise SimulationError(f"ngspice started a stepping method inside {running}: {line.strip()}")
            running = (start[1] or start[2]).lower()
            if not pending:
                count += 1
            pending = False
        elif end:
            method = (end[1] or end[3]).lower()
            if method != running:
                raise SimulationError(f"ngspice ended {method} stepping that it had not started: {line.strip()}")
            running = None
            pending = (end[2] or end[4]).lower() == "failed"
        elif not (running and STEP_PROGRESS.search(line)):
            raise SimulationError(f"unread line about the operating point: {line.strip()}")
    if running or pending:
        raise SimulationError("the analysis ended with an operating point still stepping")
    return count


def setting_key(command):
    """What a setting command sets, so that a later command to the same target replaces it."""
    target = command.rpartition("=")[0] if "=" in command else command
    words = target.lower().split()
    if words and words[0] == "options":
        words[0] = "option"
    return " ".join(words)


def changed_settings(first, second):
    """Settings that differ between two states of a circuit."""
    return sum(first.get(key) != second.get(key) for key in first.keys() | second.keys())


@dataclasses.dataclass
class WarmStart:
    """Nodesets from converged solutions for the deck loaded with it: nodes matching free are left
    out, and a loaded nodeset within radius of the settings (by distance) is kept."""
    free: str
    distance: object = changed_settings
    radius: float = 0


@dataclasses.dataclass
class Solution:
    kind: str
    settings: dict
    values: dict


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
    active = None

    def __init__(self, log):
        if Session._open:
            raise SimulationError("one ngspice session per process")
        self.log = open(log, "w")
        self.lines = []
        self.exited = None
        self.analyses = 0
        self.gmin_ops = 0
        self.warm = None
        self.deck = None
        self.settings = {}
        self.solutions = []
        self.seated = None
        self.seeded = None
        self.proven = set()
        if Session._library is None:
            name = ctypes.util.find_library("ngspice") or "libngspice.so"
            Session._library = ctypes.CDLL(name)
            Session._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            Session._library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            Session._library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            Session._library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
            Session._library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
            Session._library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
            Session._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._callbacks = [_SEND_CHAR(self._output), _SEND_STAT(lambda *_: 0), _EXIT(self._exit), _RUNNING(lambda *_: 0)]
        Session._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                                      self._callbacks[3], None)
        Session._open = True
        Session.active = self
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

    def _command(self, command, logged=True):
        start = len(self.lines)
        if logged:
            self.log.write(f"> {command}\n")
        status = Session._library.ngSpice_Command(command.encode())
        printed = self.lines[start:]
        errors = [line for line in printed if ERROR.search(line)]
        if status or errors or self.exited is not None:
            self.log.flush()
            reason = errors[0] if errors else f"exit {self.exited}" if self.exited is not None else f"status {status}"
            raise SimulationError(f"ngspice failed on '{command}': {reason.strip()}")
        return printed

    def run(self, command):
        """Run one command and return what it printed."""
        words = command.lower().split()
        verb = words[0] if words else ""
        if self.warm and verb in REBUILDS:
            raise SimulationError(f"'{command}' would drop the nodesets of the warm start; load the deck again instead")
        if verb not in ANALYSES:
            printed = self._command(command)
            if self.warm and verb in SETTINGS_KEPT:
                key = setting_key(command)
                self.settings.pop(key, None)
                self.settings[key] = command
            return printed

        # start from the nearest solution, then keep this one
        kind = SOLVED.get(verb) if "uic" not in words else None
        if self.warm and kind:
            self._seat(kind)
        plots = set(self._plots())
        start = time.monotonic()
        printed = self._command(command)
        self.log.write(f"({time.monotonic() - start:.2f} s)\n")
        self.analyses += 1
        stepped = stepped_operating_points(printed)
        self.gmin_ops += stepped
        if self.warm and kind:
            if not stepped:
                self.proven.add((kind, frozenset(self.settings.items())))
            self._keep(kind, plots)
        return printed

    def load(self, deck, warm=None):
        """Read a deck from a file; its circuit becomes the current one. With a WarmStart, every
        operating point of an op, ac, noise or tran starts from the nearest solution found before."""
        self.warm = None
        self._command(f"source {Path(deck).resolve()}")
        self.deck = Path(deck)
        self.settings = {}
        self.solutions = []
        self.seated = None
        self.seeded = None
        self.proven = set()
        self.warm = warm
        if warm:
            self.run("option keepopinfo")

    def _plots(self):
        names = Session._library.ngSpice_AllPlots()
        return [name.decode() for name in _strings(names)]

    def _keep(self, kind, before):
        """Store the operating point that the analysis just solved, as node voltages."""
        current = Session._library.ngSpice_CurPlot().decode()
        plot = current

        # a transient saved from a later start holds no operating point
        if kind == "tran" and self._first("time") != 0:
            return
        if kind == "dc":
            fresh = [name for name in self._plots() if name not in before and name.startswith("op")]
            if len(fresh) != 1:
                raise SimulationError(f"no operating point plot after the analysis (new plots {fresh})")
            plot = fresh[0]
        names = [name.decode() for name in _strings(Session._library.ngSpice_AllVecs(plot.encode()))]
        nodes = [name for name in names if NODE.fullmatch(name) and name not in SCALES]
        self._command(f"setplot {plot}", logged=False)
        values = {name: self._first(name) for name in nodes}
        self._command(f"setplot {current}", logged=False)
        self.solutions.append(Solution(kind, dict(self.settings), values))

    def _seat(self, kind):
        """Give the circuit the nodesets of the nearest solution of the same kind, unless those it
        has are near enough or have converged at these settings before."""
        if not self.solutions or (kind, frozenset(self.settings.items())) in self.proven:
            return
        candidates = [solution for solution in self.solutions if solution.kind == kind] or self.solutions
        distance = lambda solution: self.warm.distance(solution.settings, self.settings)
        nearest = min(reversed(candidates), key=distance)
        seated = self.seated
        if seated is nearest or (seated is not None and seated.kind == nearest.kind
                                 and distance(seated) <= self.warm.radius):
            return

        # The first nodesets need deck lines, so the deck is read again with them. Later ones
        # change the lines' parameters, which ngspice takes only on a reset, and a reset rebuilds
        # the circuit from the deck, so every setting since the load is made again.
        if self.seeded is None:
            free = re.compile(self.warm.free)
            self.seeded = [name for name in nearest.values if not free.search(name)]
            lines = [f".param seed{index}={nearest.values[name]:.12g}" for index, name in enumerate(self.seeded)]
            lines += [f".nodeset v({name})={{seed{index}}}" for index, name in enumerate(self.seeded)]
            head, end, tail = self.deck.read_text().rpartition(".end")
            path = self.deck.with_name(f"{self.deck.stem}_seeded.sp")
            path.write_text(head + "\n".join(lines) + "\n" + end + tail)
            self._command("remcirc")
            self._command(f"source {path.resolve()}")
        else:
            self.log.write(f"> alterparam seed0 to seed{len(self.seeded) - 1}\n")
            for index, name in enumerate(self.seeded):
                if name in nearest.values:
                    self._command(f"alterparam seed{index}={nearest.values[name]:.12g}", logged=False)
            self._command("reset")
        for command in self.settings.values():
            self._command(command)
        self.seated = nearest
        self.proven = set()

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

    def _first(self, name):
        info = Session._library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0 or not info.contents.real:
            raise SimulationError(f"ngspice has no real vector {name}")
        return info.contents.real[0]

    def close(self):
        self.log.close()


NODE = re.compile(r"[^\s#@\[\](){}=,]+")
SCALES = {"time", "frequency"}


def _strings(pointer):
    index = 0
    while pointer and pointer[index]:
        yield pointer[index]
        index += 1


def signoff_files():
    """The model header and cell netlist that signoff writes for this corner and sample."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"{name} is not set to a file; run the bench through signoff")
        files.append(Path(value))
    return files
