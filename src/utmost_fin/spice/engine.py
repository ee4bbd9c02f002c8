"""libngspice through ctypes, one instance per process."""

import ctypes
import os
import re
import signal
import threading
from ctypes import (CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double,
                    c_int, c_short, c_void_p)

LIBRARY = os.environ.get("UTMOST_FIN_LIBNGSPICE", "libngspice.so.0")

# Log lines that void a run, matched without regard to case
FAIL_PATTERNS = re.compile(
    r"error|aborted|timestep too small|singular|no convergence|could not|no such command",
    re.IGNORECASE)

# Lines that contain a pattern word but report no failure
BENIGN = re.compile(
    r"^(stdout )?(note: no compatibility mode selected|"
    r"reference value\s*:|no. of data rows|"
    r"using sparse 1.3 as direct linear solver)", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that failed: carries the deck and the log."""

    def __init__(self, message, deck="", log=""):
        self.message = message
        self.deck = deck
        self.log = log
        tail = "\n".join(log.splitlines()[-30:])
        title = deck.splitlines()[0].lstrip("* ") if deck.strip() else ""
        where = f" (deck '{title}')" if title else ""
        super().__init__(f"{message}{where}\n--- log (last lines) ---\n{tail}")


# analyses counted per engine, for the release benchmark
ANALYSES = ("op", "tran", "dc")


class _VectorInfo(Structure):
    _fields_ = [("v_name", c_char_p), ("v_type", c_int), ("v_flags", c_short),
                ("v_realdata", POINTER(c_double)), ("v_compdata", c_void_p),
                ("v_length", c_int)]


_SendChar = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_ControlledExit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)


# In a transient, ngspice meets a singular matrix at a time point now and then (a slice
# device's internal drain node of SDFHx1's whole-cell distortion did), cuts the step and
# goes on. We let that pass only when the transient then reaches its stop time.
RECOVERED_IN_TRAN = re.compile(r"^(stderr )?warning: singular matrix:", re.IGNORECASE)


def scan_log(lines, recovered=None):
    """Return the first line that voids a run, or None. Lines that recovered matches are let pass."""
    for line in lines:
        text = line.strip()
        if not text or BENIGN.search(text):
            continue
        if recovered is not None and recovered.search(text):
            continue
        if FAIL_PATTERNS.search(text):
            return text
    return None


def reached(times, stop, what="transient"):
    """Raise unless the time axis runs to stop."""
    if not times or times[-1] < stop * (1 - 1e-9):
        last = times[-1] if times else None
        raise SpiceError(f"{what} stopped at {last!r} s before its stop time {stop!r} s")


class Engine:
    """One libngspice per process. The OSDI model library is loaded once."""

    _instance = None

    def __init__(self, osdi):
        if Engine._instance is not None:
            raise RuntimeError("libngspice holds global state: one Engine per process")
        self._lib = ctypes.CDLL(LIBRARY)
        self._lines = []
        self._exited = False
        self._failure = None

        # Status, data and thread callbacks stay NULL: we read vectors after each run, and
        # every Python callback is one more place where ctypes would drop an exception.
        self._callbacks = (_SendChar(self._guard("_on_char")),
                           _ControlledExit(self._guard("_on_exit")))
        self._lib.ngSpice_Init.argtypes = [c_void_p] * 7
        self._lib.ngSpice_Command.argtypes = [c_char_p]
        self._lib.ngSpice_Circ.argtypes = [POINTER(c_char_p)]
        self._lib.ngGet_Vec_Info.argtypes = [c_char_p]
        self._lib.ngGet_Vec_Info.restype = POINTER(_VectorInfo)
        self._lib.ngSpice_AllVecs.argtypes = [c_char_p]
        self._lib.ngSpice_AllVecs.restype = POINTER(c_char_p)
        self._lib.ngSpice_CurPlot.restype = c_char_p
        char, stopped = (ctypes.cast(callback, c_void_p) for callback in self._callbacks)
        self._call(self._lib.ngSpice_Init, char, None, stopped, None, None, None, None)
        self.osdi = osdi
        self.analyses = {}
        self.command(f"osdi {osdi}")
        self.command("set num_threads=1")
        self.deck = ""
        Engine._instance = self

    def _guard(self, name):
        """A callback for libngspice that keeps what it raises for _call.

        The method is looked up at each call, so a test can put its own on the instance."""
        def callback(*args):
            try:
                return getattr(self, name)(*args)
            except BaseException as error:
                if self._failure is None:
                    self._failure = error
                return 0
        return callback

    def _call(self, function, *args):
        """Call into libngspice with Ctrl-C held back until it returns.

        A foreground run of ngspice cannot be stopped from here, and a KeyboardInterrupt raised
        inside a ctypes callback is printed and dropped. So SIGINT only sets a flag during the
        call, and is raised again once ngspice is back: the analysis under way finishes first."""
        held = []
        previous = None
        if threading.current_thread() is threading.main_thread():
            previous = signal.getsignal(signal.SIGINT)
            if previous is not None:
                signal.signal(signal.SIGINT, lambda number, frame: held.append(number))
        self._failure = None
        try:
            result = function(*args)
        finally:
            if previous is not None:
                signal.signal(signal.SIGINT, previous)
        if held:
            signal.raise_signal(signal.SIGINT)
        if self._failure is not None:
            failure, self._failure = self._failure, None
            raise failure
        return result

    def _on_char(self, text, ident, user):
        self._lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._lines.append(f"stderr ngspice exited with status {status}")
        return 0

    def _check(self, what, recovered=None):
        bad = scan_log(self._lines, recovered)
        if self._exited:
            bad = bad or "ngspice exited"
        if bad:
            raise SpiceError(f"ngspice {what} failed: {bad}", self.deck, self.log())

    def log(self):
        return "\n".join(self._lines)

    def command(self, text, recovered=None):
        """Run one control command; any failure line in its output raises."""
        word = text.split(maxsplit=1)[0].lower() if text.strip() else ""
        if word in ANALYSES:
            self.analyses[word] = self.analyses.get(word, 0) + 1
        self._lines = []
        status = self._call(self._lib.ngSpice_Command, text.encode())
        if status != 0:
            raise SpiceError(f"ngspice command '{text}' returned {status}",
                             self.deck, self.log())
        self._check(f"command '{text}'", recovered)

    def load(self, deck):
        """Send a circuit, replacing the one loaded before."""
        self._call(self._lib.ngSpice_Command, b"destroy all")
        self._call(self._lib.ngSpice_Command, b"remcirc")
        self.deck = deck
        self._lines = []
        lines = deck.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self._call(self._lib.ngSpice_Circ, array)
        if status != 0:
            raise SpiceError(f"ngspice could not load the circuit ({status})",
                             deck, self.log())
        self._check("circuit load")

    def vector(self, name):
        """A real vector of the current plot, as a list of floats."""
        info = self._call(self._lib.ngGet_Vec_Info, name.encode())
        if not info:
            raise SpiceError(f"no vector '{name}' in the current plot",
                             self.deck, self.log())
        info = info.contents
        if not info.v_realdata:
            raise SpiceError(f"vector '{name}' is not real", self.deck, self.log())
        return info.v_realdata[:info.v_length]

    def vectors(self):
        """Names of every vector of the current plot."""
        plot = self._call(self._lib.ngSpice_CurPlot)
        names = self._call(self._lib.ngSpice_AllVecs, plot)
        out = []
        i = 0
        while names[i]:
            out.append(names[i].decode())
            i += 1
        return out

    def op(self):
        self.command("op")

    def tran(self, step, stop, start=0.0, maxstep=None, uic=False):
        line = f"tran {step:.6g} {stop:.6g} {start:.6g}"
        if maxstep:
            line += f" {maxstep:.6g}"
        if uic:
            line += " uic"
        self.command(line, recovered=RECOVERED_IN_TRAN)
        try:
            reached(self.vector("time"), float(f"{stop:.6g}"), f"'{line}'")
        except SpiceError as error:
            raise SpiceError(str(error).splitlines()[0], self.deck, self.log()) from None
