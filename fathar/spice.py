# ============================================================================
# spice.py    One ngspice session through the shared library
# ============================================================================

import ctypes
import ctypes.util
import os
import re

import numpy as np

LIBRARY = os.environ.get("FATHAR_NGSPICE_LIBRARY", "libngspice.so.0")
ERROR = re.compile(r"(?i)^(stderr )?(error|fatal)\b|timestep too small|simulation\(s\) aborted|cannot find|unknown subckt|could not find")


class SpiceError(RuntimeError):
    """ngspice reported an error, or gave no data where data was asked for."""


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """The library keeps one circuit per process, so a bench holds one session."""

    def __init__(self, log=None):
        self.lines = []
        self.log = open(log, "w") if log else None
        self.exited = False
        self._library = ctypes.CDLL(LIBRARY)
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit), None, None, _RUNNING(lambda *_: 0))
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, self._callbacks[5], None)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._start_file()

    def _start_file(self):
        # The library reads no .spiceinit of its own, so the one that signoff writes is run here.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not os.path.exists(os.path.join(folder, ".spiceinit")):
            raise SpiceError("SPICE_USERINIT_DIR holds no .spiceinit, so the device models can't be loaded")
        for line in open(os.path.join(folder, ".spiceinit")):
            line = line.strip()
            if line and not line.startswith("*"):
                self.command(line)

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
            self.log.flush()
        return 0

    def _exit(self, status, _unload, _quit, _identity, _user):
        self.exited = True
        return 0

    def command(self, text):
        """Run one control command; raise on any error line it printed."""
        start = len(self.lines)
        if self.log:
            self.log.write(f"> {text}\n")
        self._library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        bad = [line for line in said if ERROR.search(line.replace("stdout ", "", 1))]
        if bad or self.exited:
            raise SpiceError(f"'{text}': " + "; ".join(bad or ["ngspice exited"]))
        return said

    def load(self, deck):
        """Load a deck given as text; its first line is the title."""
        lines = [line for line in deck.split("\n")] + [".end"]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        self._library.ngSpice_Circ(array)
        bad = [line for line in self.lines[start:] if ERROR.search(line.replace("stdout ", "", 1))]
        if bad:
            raise SpiceError("deck: " + "; ".join(bad[:5]))

    def note(self, text):
        if self.log:
            self.log.write(f"# {text}\n")
            self.log.flush()

    def current_plot(self):
        return self._library.ngSpice_CurPlot().decode()

    def names(self):
        """Names of the vectors of the current plot."""
        self._library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        array = self._library.ngSpice_AllVecs(self._library.ngSpice_CurPlot())
        names, index = [], 0
        while array and array[index]:
            names.append(array[index].decode())
            index += 1
        return names

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        return np.ctypeslib.as_array(info.contents.real, (info.contents.length,)).copy()

    def plot(self, path, names):
        """The named vectors of the current plot, through a raw file: the library's own lookup reads a name
        that starts with @ as a device query and returns one value, not the saved waveform."""
        self.command("set filetype=binary")
        self.command(f"write {path} " + " ".join(names))
        vectors = read_raw(path)
        os.remove(path)
        return vectors

    def close(self):
        if self.log:
            self.log.close()


def read_raw(path):
    """The real vectors of a binary raw file of one plot, by name."""
    data = open(path, "rb").read()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SpiceError(f"{path} is no binary raw file")
    header = data[:mark].decode(errors="replace").split("\n")
    count = points = None
    names, reading = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise SpiceError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            reading = True
        elif reading and line.strip():
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise SpiceError(f"{path}: header not understood")
    values = np.frombuffer(data, dtype="<f8", count=count * points, offset=mark + len(b"Binary:\n"))
    return dict(zip(names, values.reshape(points, count).T.copy()))
