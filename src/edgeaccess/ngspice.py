"""Thin ctypes binding to libngspice (shared ngspice)."""

from __future__ import annotations

import ctypes
import functools
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

DEFAULT_LIBRARY = "/usr/local/lib/libngspice.so"
# Names another libngspice to load in place of the installed one
LIBRARY_VARIABLE = "EDGEACCESS_LIBNGSPICE"

# Output that means a load, command or analysis went wrong. ngspice returns 0
# from ngSpice_Command even when the command failed, so the printed lines are
# the only reliable signal. A node with no DC path shows up as a singular
# matrix and, once every stepping method has failed, ngspice falls back to a
# transient operating point that can settle at nonsense voltages, so both count
# as failures here.
ERROR_PATTERNS = tuple(
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"\berror\b",
        r"unable to open",
        r"could not find",
        r"can't find",
        r"unknown subckt",
        r"too few parameters",
        r"is not a valid",
        r"no such command",
        r"command '[^']*' (is )?ignored",
        r"timestep too small",
        r"simulation\(s\) aborted",
        r"doanalyses",
        r"no convergence",
        r"singular matrix",
        r"source stepping failed",
        r"transient solution failed",
        r"could not be simulated",
        r"iteration limit",
    )
)

# lines that echo user text back (deck titles) and are never errors
ECHO_PREFIXES = ("Circuit:", "Reset re-loads circuit")

SUFFIXES = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "mil": 25.4e-6,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}
NUMBER = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$",
    re.IGNORECASE,
)


class NgspiceError(RuntimeError):
    pass


def spice_number(text: str | float) -> float:
    """Value of a SPICE number such as '2n', '1.5meg' or '10ps'."""
    if isinstance(text, (int, float)):
        return float(text)
    match = NUMBER.match(text.strip())
    if not match:
        raise NgspiceError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def default_spinit() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NgspiceError("PDK_ROOT is not set, so the kit's spinit cannot be found")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "ngspice" / "spinit"


def read_spinit(path: str | os.PathLike | None = None) -> list[str]:
    """The `set` lines of an ngspice start-up file, in file order."""
    path = Path(path) if path is not None else default_spinit()
    try:
        text = path.read_text()
    except OSError as error:
        raise NgspiceError(f"cannot read spinit {path}: {error.strerror}") from None
    lines = [
        " ".join(line.split())
        for line in text.splitlines()
        if re.match(r"\s*set\s+\S", line, re.IGNORECASE)
    ]
    if not lines:
        raise NgspiceError(f"spinit {path} has no set lines")
    return lines


def find_errors(lines: list[str]) -> list[str]:
    return [
        line
        for line in lines
        if not line.startswith(ECHO_PREFIXES)
        and any(pattern.search(line) for pattern in ERROR_PATTERNS)
    ]


# ctypes view of sharedspice.h

class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path(environ=os.environ) -> str:
    """The libngspice that every run loads: the file that the variable names, or else the installed one."""
    if LIBRARY_VARIABLE not in environ:
        return DEFAULT_LIBRARY
    path = environ[LIBRARY_VARIABLE]
    if not path.strip():
        raise NgspiceError(f"${LIBRARY_VARIABLE} is set but empty; unset it to load {DEFAULT_LIBRARY}")
    return path


def named(path: str) -> str:
    """A libngspice as an error names it, with the variable that chose it."""
    if os.environ.get(LIBRARY_VARIABLE) == path:
        return f"{path} (${LIBRARY_VARIABLE})"
    return path


def open_library(path: str) -> ctypes.CDLL:
    try:
        library = ctypes.CDLL(path)
    except OSError as error:
        raise NgspiceError(f"cannot load libngspice {named(path)}: {error}") from None
    try:
        library.ngSpice_Init
    except AttributeError:
        raise NgspiceError(f"{named(path)} is not a libngspice: it has no ngSpice_Init") from None
    library.ngSpice_Init.argtypes = [
        SendChar, SendStat, ControlledExit, ctypes.c_void_p, ctypes.c_void_p,
        BGThreadRunning, ctypes.c_void_p,
    ]
    library.ngSpice_Init.restype = ctypes.c_int
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.restype = ctypes.c_int
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    library.ngSpice_Circ.restype = ctypes.c_int
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngSpice_CurPlot.argtypes = []
    library.ngSpice_CurPlot.restype = ctypes.c_char_p
    library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
    library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    return library


def split_stream(raw: bytes) -> str:
    text = raw.decode("utf-8", errors="replace")
    for prefix in ("stdout ", "stderr "):
        if text.startswith(prefix):
            return text[len(prefix):]
    return text


# one Session per process
_guard = threading.Lock()
_current: Session | None = None


class Session:
    """The process's libngspice instance.

    libngspice keeps its circuits, plots and variables in globals, so a process
    can hold exactly one Session. Every call runs in the calling thread.
    """

    def __init__(self, library: str | None = None, spinit: str | os.PathLike | None = None):
        global _current
        library = library if library is not None else library_path()
        self.spinit = Path(spinit) if spinit is not None else default_spinit()
        self.spinit_lines = read_spinit(self.spinit)
        self.library_path = library

        # libngspice reads .spiceinit from the working folder at start-up (not
        # from HOME), which would change settings the cache key cannot see.
        stray = Path.cwd() / ".spiceinit"
        if stray.exists():
            raise NgspiceError(f"{stray} would be read by libngspice; remove it or run elsewhere")

        with _guard:
            if _current is not None:
                raise NgspiceError(
                    "libngspice keeps global state and this process already has a Session"
                )
            self._lib = open_library(library)
            _current = self

        self._lines: list[str] = []
        self._exit: tuple[int, bool, bool] | None = None
        self.status = ""
        self.background_running = False

        # keep the callback objects alive as long as the library can call them
        self._callbacks = (
            SendChar(self._on_char),
            SendStat(self._on_stat),
            ControlledExit(self._on_exit),
            BGThreadRunning(self._on_background),
        )

        send_char, send_stat, controlled_exit, background = self._callbacks
        if self._lib.ngSpice_Init(send_char, send_stat, controlled_exit, None, None, background, None) != 0:
            raise NgspiceError(f"ngSpice_Init failed for {named(library)}")
        banner = self._take()
        self.version = parse_version(banner, library)

    # callbacks

    def _on_char(self, raw, ident, user):
        line = split_stream(raw)
        if not re.match(r"\s*Reference value", line):
            self._lines.append(line)
        return 0

    def _on_stat(self, raw, ident, user):
        self.status = raw.decode("utf-8", errors="replace")
        return 0

    def _on_exit(self, status, immediate, on_quit, ident, user):
        self._exit = (status, bool(immediate), bool(on_quit))
        return 0

    def _on_background(self, running, ident, user):
        self.background_running = bool(running)
        return 0

    # plumbing

    def _take(self) -> list[str]:
        lines, self._lines = self._lines, []
        return lines

    def _check_alive(self) -> None:
        if self._exit is not None:
            status, _, on_quit = self._exit
            reason = "quit" if on_quit else f"an error (status {status})"
            raise NgspiceError(
                f"ngspice asked to be detached after {reason}; start a new process for a new Session"
            )

    def _raise_on(self, what: str, lines: list[str], code: int = 0) -> None:
        errors = find_errors(lines)
        if self._exit is not None:
            errors.append(f"ngspice asked to exit with status {self._exit[0]}")
        if code != 0 and not errors:
            errors.append(f"return code {code}")
        if errors:
            raise NgspiceError(f"{what}: " + " | ".join(dict.fromkeys(errors)))

    def _send(self, text: str) -> tuple[int, list[str]]:
        self._check_alive()
        self._take()
        code = self._lib.ngSpice_Command(text.encode())
        return code, self._take()

    # public calls

    def command(self, text: str) -> list[str]:
        """Run one control command and return the lines it printed."""
        code, lines = self._send(text)
        self._raise_on(text, lines, code)
        return lines

    def load(self, deck_text: str) -> list[str]:
        """Replace the loaded circuit with `deck_text` and return ngspice's output."""
        for line in [*self.spinit_lines, "set num_threads=1"]:
            self.command(line)

        # remcirc warns when nothing is loaded, which is expected here
        self._send("remcirc")
        self.command("destroy all")

        lines = [line.rstrip("\r") for line in deck_text.splitlines()]
        while lines and not lines[-1].strip():
            lines.pop()
        if not lines:
            raise NgspiceError("empty deck")
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)

        self._check_alive()
        self._take()
        code = self._lib.ngSpice_Circ(array)
        output = self._take()
        self._raise_on(f"loading deck {lines[0]!r}", output, code)
        return output

    def tran(self, step, stop, start=0, max_step=None, uic: bool = False) -> list[str]:
        """Run a transient analysis to completion in the calling thread."""
        words = ["tran", str(step), str(stop), str(start)]
        if max_step is not None:
            words.append(str(max_step))
        if uic:
            words.append("uic")
        text = " ".join(words)

        before = self.current_plot()
        lines = self.command(text)
        plot = self.current_plot()
        if plot == before or not plot.startswith("tran"):
            raise NgspiceError(f"{text}: no new transient plot (current plot {plot})")
        if "time" not in self.vector_names():
            raise NgspiceError(f"{text}: plot {plot} has no time vector")
        time = self.vector("time")
        end = spice_number(stop)
        if len(time) < 2 or time[-1] < end * (1 - 1e-9):
            reached = time[-1] if len(time) else 0.0
            raise NgspiceError(f"{text}: transient stopped at {reached:g} s")
        return lines

    def current_plot(self) -> str:
        self._check_alive()
        name = self._lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector_names(self, plot: str | None = None) -> list[str]:
        self._check_alive()
        plot = plot or self.current_plot()
        pointer = self._lib.ngSpice_AllVecs(plot.encode())
        names = []
        index = 0
        while pointer and pointer[index]:
            names.append(pointer[index].decode())
            index += 1
        return names

    def vector(self, name: str) -> np.ndarray:
        """A copy of a real vector of the current plot (v(out), i(vdd), time)."""
        self._check_alive()
        self._take()
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        self._take()
        if not pointer:
            raise NgspiceError(f"no vector {name!r} in plot {self.current_plot()}")
        info = pointer.contents
        if not info.v_realdata:
            kind = "complex" if info.v_compdata else "empty"
            raise NgspiceError(f"vector {name!r} is {kind}, a real vector was asked for")
        if info.v_length == 0:
            return np.zeros(0)
        return np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()

    def variable(self, name: str) -> str | None:
        """Value of a `set` variable, '' for a flag, None when it is not set."""
        for line in self.command("set"):
            match = re.match(r"^\*?\s*(\S+)\s*(.*)$", line)
            if match and match.group(1) == name:
                return match.group(2).strip()
        return None

    def alterparam(self, name: str, value, subckt: str | None = None) -> list[str]:
        prefix = f"{subckt} " if subckt else ""
        return self.command(f"alterparam {prefix}{name} = {value}")

    def reset(self) -> list[str]:
        return self.command("reset")


def parse_version(lines: list[str], source: str) -> str:
    for line in lines:
        match = re.search(r"\bngspice-(\S+)", line)
        if match:
            return f"ngspice-{match.group(1)}"
    raise NgspiceError(f"no ngspice version in the banner of {source}")


def probe_version(library: str) -> str:
    """Version from a bare ngSpice_Init, for use in a throwaway process."""
    lib = open_library(library)
    banner: list[str] = []

    def on_char(raw, ident, user):
        banner.append(split_stream(raw))
        return 0

    def on_ignore(*args):
        return 0

    callbacks = (SendChar(on_char), SendStat(on_ignore), ControlledExit(on_ignore), BGThreadRunning(on_ignore))
    lib.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)
    return parse_version(banner, library)


@functools.lru_cache(maxsize=None)
def _version_of(library: str, mtime_ns: int, size: int) -> str:
    # A Session must stay free for the caller, so the library is asked in a
    # separate process.
    result = subprocess.run(
        [sys.executable, "-c",
         "import sys\nfrom edgeaccess.ngspice import NgspiceError, probe_version\n"
         "try:\n    print(probe_version(sys.argv[1]))\nexcept NgspiceError as error:\n    sys.exit(str(error))",
         library],
        capture_output=True, text=True,
    )
    if result.returncode != 0:
        # the probe ends with the one line that says why, such as "cannot load ...: invalid ELF header"
        lines = result.stderr.strip().splitlines() or ["it printed nothing"]
        raise NgspiceError(lines[-1])
    return result.stdout.strip().splitlines()[-1]


def version(library: str | None = None) -> str:
    """The ngspice version string of `library`, by default the one that runs load, such as 'ngspice-45'."""
    library = library if library is not None else library_path()
    if _current is not None and os.path.realpath(_current.library_path) == os.path.realpath(library):
        return _current.version
    try:
        stat = os.stat(library)
    except OSError as error:
        raise NgspiceError(f"cannot read libngspice {named(library)}: {error.strerror}") from None
    if not os.path.isfile(library):
        raise NgspiceError(f"cannot load libngspice {named(library)}: it is not a file")
    return _version_of(library, stat.st_mtime_ns, stat.st_size)
