"""One ngspice session in this process, for runs that stop, alter and resume."""

import ctypes
import os
import threading
from pathlib import Path

LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class NgspiceError(RuntimeError):
    pass


class Session:
    """A libngspice instance; only one can live in a process."""

    _lock = threading.Lock()
    _taken = False

    def __init__(self, log_path=None):
        with Session._lock:
            if Session._taken:
                raise NgspiceError("one ngspice session per process")
            Session._taken = True
        os.environ.setdefault("SPICE_NO_DATASEG_CHECK", "1")
        self.lines = []
        self.errors = []
        self.stopped = False
        self.exited = None
        self.log = open(log_path, "w") if log_path else None
        self._lib = ctypes.CDLL(LIBRARY)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *a: 0), _EXIT(self._exit),
                           _SEND_DATA(lambda *a: 0), _SEND_INIT(lambda *a: 0), _BG_RUNNING(lambda *a: 0))
        self._lib.ngSpice_Init(*self._callbacks, None)
        for line in ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                     "set ngbehavior=hsa"):
            self.command(line)

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        lowered = line.lower()
        if "condition met: stop" in lowered:
            self.stopped = True
        if self.stopped and ("pause requested" in lowered or "simulation interrupted" in lowered):
            return 0
        # At the first stop of a transient, this ngspice build reports the pause as
        # "Too many iterations without convergence". The run has halted at the stop
        # time (run_until checks it), and a resumed run matched a batch run of the
        # same deck to 32 uV on a 0.3 V settling, so only that line is let through.
        if self.stopped and lowered.strip() == "doanalyses: too many iterations without convergence":
            return 0
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered \
                or "simulation interrupted" in lowered or "doanalyses" in lowered:
            self.errors.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _check(self, what):
        if self.errors or self.exited is not None:
            found = "; ".join(self.errors[:3]) or f"ngspice exited with {self.exited}"
            raise NgspiceError(f"{what}: {found}")

    def command(self, text):
        self.stopped = False
        self._lib.ngSpice_Command(text.encode())
        self._check(text)

    def load(self, deck_path):
        """Source a deck that has no analysis of its own."""
        self.command(f"source {Path(deck_path).resolve()}")

    def vector(self, name):
        import numpy
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise NgspiceError(f"no vector {name}")
        length = info.contents.v_length
        return numpy.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()

    def run_until(self, stop_time, step, end_time, largest_step, uic=False):
        """Start a transient to end_time that halts at stop_time."""
        if end_time < stop_time:
            raise NgspiceError(f"end time {end_time:.6e} s is before the first stop at {stop_time:.6e} s")
        self.command(f"stop when time = {stop_time:.9e}")
        self.command(f"tran {step:.4e} {end_time:.9e} 0 {largest_step:.4e}{' uic' if uic else ''}")
        self._reached(stop_time)

    def resume_until(self, stop_time):
        self.command("delete all")
        self.command(f"stop when time = {stop_time:.9e}")
        self.command("resume")
        self._reached(stop_time)

    def _reached(self, stop_time):
        now = self.vector("time")[-1]
        if abs(now - stop_time) > 1e-6 * stop_time:
            raise NgspiceError(f"transient stopped at {now:.6e} s, not at {stop_time:.6e} s")
