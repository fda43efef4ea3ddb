"""ngspice as a shared library, so that one process can run a search of many short transients."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

FATAL = re.compile(r"^\s*(stderr\s+)?((Error|ERROR|Fatal|FATAL)\b|error:)|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such vector|is not a valid|Too (few|many) parameters")


class Spice:
    """One ngspice instance. Every line that it prints is kept in log and echoed to echo."""

    def __init__(self, echo=None):
        path = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(path)
        self.log, self.echo, self.exited = [], echo, False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(*self._callbacks[:3], None, None, None)
        self._start_up()

    def _start_up(self):
        """The shared library reads no .spiceinit, so its lines (OSDI models, one thread) are replayed here."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not Path(folder, ".spiceinit").is_file():
            raise SpiceError("SPICE_USERINIT_DIR names no folder with a .spiceinit")
        for line in Path(folder, ".spiceinit").read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = line[7:] if line.startswith(("stdout ", "stderr ")) else line
        self.log.append(line)
        if self.echo:
            self.echo.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one control command and raise on any error line that it printed."""
        start = len(self.log)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SpiceError(f"ngspice refused '{text}'")
        if bad := [line for line in self.log[start:] if FATAL.search(line)]:
            raise SpiceError(f"'{text}': {bad[0].strip()}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def last(self, name):
        return self.vector(name)[-1]
