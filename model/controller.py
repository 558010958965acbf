import ctypes
import os
import subprocess
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = os.path.join(ROOT, "build", "model", "controller.so")

# register addresses
CONTROL = 0x0
GAIN = 0x1
LOCK_RULE = 0x2
HANDOVER = 0x3
OVERRIDE = 0x4
CALIBRATION = 0x5
STATUS = 0x6
CODES = 0x7
COUNT = 0x8
WEIGHT = 0x9

# control bits
RATIO_OVERRIDE = 1 << 6
PRESET_MODE = 1 << 7
OPEN_LOOP = 1 << 8

# states
IDLE, STOP, INIT, COARSE, FINE, PRESET, PULL_IN, LOCKED, STANDBY, ERROR, OPEN = range(11)

# error reasons
NO_ERROR, END_OF_RANGE, BAD_RATIO, NO_LOCK = range(4)

SCALE_ONE = 64

_library = None


class ControllerError(RuntimeError):
    pass


def load():
    """The controller library, built by `make model` when it is missing."""
    global _library
    if _library is not None:
        return _library
    if not os.path.exists(LIBRARY):
        result = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode or not os.path.exists(LIBRARY):
            raise ControllerError(f"make model failed:\n{result.stdout}{result.stderr}")
    library = ctypes.CDLL(LIBRARY)
    handle = ctypes.c_void_p
    library.controller_create.restype = handle
    library.controller_create.argtypes = []
    library.controller_destroy.restype = None
    library.controller_destroy.argtypes = [handle]
    library.controller_inputs.restype = ctypes.c_uint64
    library.controller_inputs.argtypes = [handle, ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_int]
    library.controller_write.restype = None
    library.controller_write.argtypes = [handle, ctypes.c_int, ctypes.c_int]
    library.controller_read.restype = ctypes.c_int
    library.controller_read.argtypes = [handle, ctypes.c_int]
    library.controller_edge.restype = ctypes.c_uint64
    library.controller_edge.argtypes = [handle, ctypes.c_int, ctypes.c_int]
    _library = library
    return library


@dataclass(frozen=True)
class Outputs:
    band: int
    fine: int
    n_div: int
    dco_run: int
    count_gate: int
    count_clear: int
    lock: int
    error: int
    state: int
    codes_valid: int
    integral: int
    reason: int


def decode(packed):
    # status bits 7:6 hold the error reason while the error bit is set, and codes-valid otherwise
    status = packed >> 32
    failed = status >> 5 & 1
    return Outputs(
        band=packed & 0x1F,
        fine=packed >> 5 & 0xFF,
        n_div=packed >> 13 & 0x3F,
        dco_run=packed >> 19 & 1,
        count_gate=packed >> 20 & 1,
        count_clear=packed >> 21 & 1,
        lock=packed >> 22 & 1,
        error=packed >> 23 & 1,
        state=status & 0xF,
        codes_valid=0 if failed else status >> 6 & 1,
        integral=status >> 8 & 0xFF,
        reason=status >> 6 & 3 if failed else NO_ERROR,
    )


class Controller:
    """dufsarclock_ctrl compiled by Verilator, one instance a loop.

    edge() is one reference period, a rising edge that takes bb_late and
    count, and returns the packed outputs (band in bits 4:0, fine 12:5, n_div
    18:13, dco_run 19, count_gate 20, count_clear 21, lock 22, error 23, and
    the status register in 47:32).
    """

    def __init__(self):
        library = load()
        self._library = library
        self.handle = library.controller_create()
        if not self.handle:
            raise ControllerError("controller_create returned no instance")
        self._inputs = library.controller_inputs
        self._write = library.controller_write
        self._read = library.controller_read
        self.edge_function = library.controller_edge
        self.rst_n, self.enable, self.standby, self.n_ratio = 0, 0, 0, 16
        self.packed = self.apply()

    def apply(self):
        self.packed = self._inputs(self.handle, self.rst_n, self.enable, self.standby, self.n_ratio)
        return self.packed

    def set(self, rst_n=None, enable=None, standby=None, n_ratio=None):
        if rst_n is not None:
            self.rst_n = int(rst_n)
        if enable is not None:
            self.enable = int(enable)
        if standby is not None:
            self.standby = int(standby)
        if n_ratio is not None:
            if not 0 <= n_ratio < 64:
                raise ControllerError(f"n_ratio {n_ratio} does not fit six bits")
            self.n_ratio = int(n_ratio)
        return self.apply()

    def write(self, address, data):
        """Bus write taken at the next edge."""
        self._write(self.handle, address, data & 0xFFFF)

    def read(self, address):
        return self._read(self.handle, address) & 0xFFFF

    def edge(self, bb_late, count):
        self.packed = self.edge_function(self.handle, bb_late, count)
        return self.packed

    def outputs(self):
        return decode(self.packed)

    def close(self):
        if self.handle:
            self._library.controller_destroy(self.handle)
            self.handle = None

    def __del__(self):
        self.close()
