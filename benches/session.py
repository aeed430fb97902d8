# ngspice session through the shared library

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

LIBRARY_NAMES = ("ngspice", "libngspice.so.0")
RESTART = re.compile(r"starting .*stepping")
# A forcing resistor switched off. At 1e15 Ohm it conducted as much as gmin at 1e-15 S and moved
# the retention voltage with WBL at VDD at sf and -40 degC by 13 mV; from 1e16 Ohm up it stays put.
OPEN = 1e18             # ohm


class SimulationError(RuntimeError):
    """ngspice could not load, parse or solve the circuit."""


class ConvergenceError(SimulationError):
    """A sweep left the branch it was following."""


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def find_library():
    for name in LIBRARY_NAMES:
        path = ctypes.util.find_library(name) if "." not in name else name
        if not path:
            continue
        try:
            return ctypes.CDLL(path)
        except OSError:
            continue
    raise SimulationError("libngspice is not installed (looked for libngspice.so)")


class Session:
    """One ngspice circuit in this process, driven command by command.

    Every line ngspice prints is kept; a line that reports an error makes the command that
    caused it raise SimulationError."""

    _library = None

    def __init__(self, log=None):
        if Session._library is not None:
            raise SimulationError("only one ngspice session can run in a process")
        os.environ.setdefault("OMP_NUM_THREADS", "1")
        self.lib = find_library()
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.errors = []
        self.restarts = 0
        self.exited = False
        self.log = open(log, "w", buffering=1) if log else None
        # keep the callbacks referenced for the life of the session
        self._callbacks = (_SEND_CHAR(self._on_print), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        status = self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")
        Session._library = self.lib
        # HSPICE compatibility solves every point of a DC sweep from scratch, so a sweep would
        # not follow the branch it starts on. Without it, a forced butterfly sweep of the
        # extracted cell at ss gave the same curve within 0.5 mV, the solver's tolerance.
        for line in ("set num_threads=1", "set ng_nomodcheck", "unset ngbehavior"):
            self.command(line)

    def _on_print(self, text, _ident, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        lowered = line.lower()
        if RESTART.search(lowered):
            self.restarts += 1
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered \
                or "timestep too small" in lowered or "no convergence" in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def _check(self, what):
        if self.errors:
            errors, self.errors = self.errors, []
            raise SimulationError(f"{what}: {'; '.join(errors[:3])}")

    def command(self, line):
        if self.exited:
            raise SimulationError(f"ngspice has exited; can't run {line!r}")
        status = self.lib.ngSpice_Command(line.encode())
        if status != 0:
            self.errors.append(f"status {status}")
        self._check(line)

    def load(self, text):
        """Load a circuit given as the text of a deck, title line first."""
        lines = [line for line in text.splitlines()]
        if not any(line.strip().lower() == ".end" for line in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        if status != 0:
            self.errors.append(f"ngSpice_Circ returned {status}")
        self._check("loading the circuit")

    def vector(self, name):
        """The real values of a vector of the current plot."""
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SimulationError(f"vector {name} is not available")
        data = np.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SimulationError(f"vector {name} holds values that are not finite")
        return data

    def sweep(self, source, start, stop, step, names, forced=False):
        """A DC sweep that follows one branch, with the vectors named.

        ngspice solves each point from the one before. When Newton fails, it solves the point
        again from scratch and may land on another branch. A restart that needed gmin or source
        stepping after the first point raises ConvergenceError. One that plain Newton solved
        leaves no trace in the output, so each bench also finds its figure by a second method.
        A sweep with a node forced (forced=True) has one solution at every point, so a restart
        there can't change branch and is allowed."""
        before = self.restarts
        self.command(f"dc {source} {start:.9g} {stop:.9g} {step:.9g}")
        vectors = {name: self.vector(name) for name in names}
        restarts = self.restarts - before
        if restarts and not forced:
            before = self.restarts
            self.command(f"dc {source} {start:.9g} {start:.9g} {step:.9g}")
            if restarts > self.restarts - before:
                raise ConvergenceError(f"the sweep of {source} from {start:.4g} to {stop:.4g} restarted a point "
                                       "from scratch, so it may have left its branch")
            self.command(f"dc {source} {start:.9g} {stop:.9g} {step:.9g}")
            vectors = {name: self.vector(name) for name in names}
        return vectors


def signoff_circuit(deck):
    """The text of a bench circuit with the models and cells that signoff gives a command."""
    parts = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path:
            raise SimulationError(f"{variable} is not set; run the bench through signoff")
        if not Path(path).is_file():
            raise SimulationError(f"{variable} names {path}, which is missing")
        parts.append(Path(path).read_text())
    body = Path(deck).read_text().splitlines()
    if not body:
        raise SimulationError(f"{deck} is empty")
    lines = [body[0]] + "\n".join(parts).splitlines() + [line for line in body[1:] if line.strip().lower() != ".end"]
    return "\n".join(lines) + "\n.end\n"


def forced_butterfly(session, vdd, points=200):
    """Lobes of the butterfly of xdut as it stands, Q and QB forced in turn from 0 to vdd.

    The deck forces xdut.q through Rq and xdut.qb through Rqb from the source Vforce; each
    resistor is switched between 1 mOhm and 1e18 Ohm, so both curves come from one instance."""
    from benches.curves import lobes

    curves = []
    for forced, other, read in (("rq", "rqb", "v(xdut.qb)"), ("rqb", "rq", "v(xdut.q)")):
        session.command(f"alter {forced} resistance = 1e-3")
        session.command(f"alter {other} resistance = {OPEN:g}")
        sweep = session.sweep("vforce", 0.0, vdd, vdd / points, ["v(force)", read], forced=True)
        curves += [sweep["v(force)"], sweep[read]]
    session.command(f"alter rqb resistance = {OPEN:g}")
    return lobes(*curves)
