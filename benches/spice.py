"""One ngspice session through libngspice, so that a netlist is parsed once for many runs."""

import ctypes
import ctypes.util
import os
import re

import measure

ERROR = re.compile(r"^\s*(stderr\s+)?(error|fatal)|simulation interrupted|timestep too small|"
                   r"could not find a valid modelname", re.IGNORECASE)

SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class SpiceError(RuntimeError):
    pass


def unique_subckts(text):
    """text with each subcircuit only once.

    signoff writes a cell's own subcircuits beside it, so a cell that others
    instantiate comes more than once.
    """
    kept, skipping, seen = [], False, set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            skipping = words[1] in seen
            seen.add(words[1])
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


class Session:
    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice")
        if not name:
            raise SpiceError("libngspice is not installed")
        self.library = ctypes.CDLL(name)
        self.log = open(log_path, "w")
        self.errors = []
        self.exited = None

        def send_char(text, _id, _user):
            line = text.decode(errors="replace")
            self.log.write(line + "\n")
            if ERROR.search(line):
                self.errors.append(line)
            return 0

        def controlled_exit(status, _unload, _quit, _id, _user):
            self.exited = status
            return 0

        # the callbacks must outlive the session
        self.callbacks = (
            SEND_CHAR(send_char),
            SEND_STAT(lambda text, _id, _user: 0),
            CONTROLLED_EXIT(controlled_exit),
            SEND_DATA(lambda *args: 0),
            SEND_INIT_DATA(lambda *args: 0),
            BG_RUNNING(lambda *args: 0),
        )
        self.library.ngSpice_Init(*self.callbacks, None)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)

        # the shared library skips the start-up file that batch runs read
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder or not os.path.exists(os.path.join(folder, ".spiceinit")):
            raise SpiceError("SPICE_USERINIT_DIR holds no .spiceinit (run through signoff)")
        with open(os.path.join(folder, ".spiceinit")) as handle:
            for line in handle.read().splitlines():
                if line.strip():
                    self.command(line)

    def command(self, text):
        before = len(self.errors)
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.exited is not None or len(self.errors) > before:
            problem = "; ".join(self.errors[before:]) or f"status {status}"
            raise SpiceError(f"ngspice failed on '{text}': {problem}")

    def vectors(self, path, names):
        self.command(f"wrdata {path} {' '.join(names)}")
        return measure.read_wrdata(path, names)

    def value(self, name):
        """Last value of a real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not info.contents.real:
            raise SpiceError(f"no real vector {name}")
        return info.contents.real[info.contents.length - 1]

    def close(self):
        self.log.close()
