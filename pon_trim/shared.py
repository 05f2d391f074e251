# =============================================================================
# shared.py   ngspice as a shared library, one circuit a process
# =============================================================================
import ctypes
import ctypes.util
import math
import os
import re
from pathlib import Path

from .spice import SimulationError

ERROR = re.compile(r"^\s*(stderr\s+)?(error|fatal)\b", re.IGNORECASE)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


OUTPUT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                        ctypes.c_int, ctypes.c_void_p)
DATA = ctypes.c_void_p
INIT_DATA = ctypes.c_void_p
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    for name in (os.environ.get("NGSPICE_LIBRARY"), ctypes.util.find_library("ngspice"),
                 "libngspice.so.0", "libngspice.so"):
        if name:
            return name
    raise SimulationError("libngspice is not installed")


class Session:
    """One loaded circuit, driven by ngspice commands.

    The library is loaded once per process and keeps its circuit, so a
    mismatch sample drawn at load time holds for every later analysis.
    """

    def __init__(self, folder, log_name="session.log"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
        os.environ["SPICE_USERINIT_DIR"] = str(self.folder)

        # The library does not read .spiceinit, and its device loops ran on two
        # OpenMP threads, so the thread count is set before it loads as well.
        os.environ["OMP_NUM_THREADS"] = "1"
        self.log_path = self.folder / log_name
        self.lines = []
        self.errors = []
        self.exited = False
        try:
            self.lib = ctypes.CDLL(library_path())
        except OSError as exc:
            raise SimulationError(f"cannot load libngspice: {exc}") from exc
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._output = OUTPUT(self._on_output)
        self._status = STATUS(lambda *_: 0)
        self._exit = EXIT(self._on_exit)
        self._running = RUNNING(lambda *_: 0)
        self.lib.ngSpice_Init(self._output, self._status, self._exit, None, None,
                              self._running, None)
        self.command("set num_threads=1")
        self.command("set ngbehavior=hsa")

    def _on_output(self, text, _ident, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        body = line[7:] if line.startswith("stderr ") else line
        if ERROR.match(body):
            self.errors.append(body.strip())
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        self.errors.append(f"ngspice quit with status {status}")
        return 0

    def flush(self):
        with open(self.log_path, "a") as log:
            log.write("\n".join(self.lines) + "\n")
        self.lines = []

    def check(self, what):
        if self.errors:
            self.flush()
            raise SimulationError(f"{what}: {self.errors[0]}")

    def load(self, deck):
        """Load a deck given as text; its title line comes first."""
        lines = deck.splitlines()
        if not lines or lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        (self.folder / "session.sp").write_text("\n".join(lines) + "\n")
        self.lib.ngSpice_Circ(array)
        self.check("loading the deck")

    def command(self, text):
        self.lib.ngSpice_Command(text.encode())
        self.check(text)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"vector {name} is missing")
        values = [info.contents.real[i] for i in range(info.contents.length)]
        if not all(math.isfinite(v) for v in values):
            raise SimulationError(f"vector {name} holds a non-finite value")
        return values

    def last(self, name):
        return self.vector(name)[-1]
