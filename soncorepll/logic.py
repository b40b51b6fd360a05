"""Verilated pll_ctrl through ctypes"""

import ctypes
from collections import deque
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "logic" / "libpll_ctrl.so"

# Register map
CTRL = 0x00
N = 0x04
BAND = 0x08
TRIM = 0x0C
STATUS = 0x10
CALFAIL = 0x14

# CTRL fields
CTRL_ENABLE = 1 << 0
CTRL_START = 1 << 1
CTRL_MANUAL = 1 << 2
CTRL_OUT_HOLD = 1 << 3
CTRL_AUTO_RECAL = 1 << 4

# STATUS fields
STATUS_LOCKED = 1 << 0
STATUS_LOSS_OF_LOCK = 1 << 1
STATUS_CAL_DONE = 1 << 2
STATUS_BUSY = 1 << 3

# CALFAIL fields
CALFAIL_FAIL = 1 << 0
CALFAIL_CAUSES = {1 << 1: "no_band", 1 << 2: "trim_range", 1 << 3: "count_timeout"}

OUTPUTS = ("enable", "out_enable", "hold", "sync", "boost", "preset_low", "preset_mid", "preset_high", "n",
           "band", "trim", "locked", "prdata", "pslverr", "pready", "count_taken", "count_value",
           "window_phase", "result", "ack_event", "ack_phase", "count_pending", "lock_pending", "tracking")

T_REF = 20e-9


class LogicError(RuntimeError):
    """The Verilated logic cannot be loaded or used."""


def fail_cause(calfail):
    """Cause named by a CALFAIL word, or None."""
    if not calfail & CALFAIL_FAIL:
        return None
    for bit, name in CALFAIL_CAUSES.items():
        if calfail & bit:
            return name
    return "unknown"


class Logic:
    """pll_ctrl clocked one reference period at a time.

    A period starts with its rising ref_clk edge at 0 and falls at 10 ns. APB transfers are queued and run
    in the periods that follow, two each (setup and access), so a closed loop keeps stepping meanwhile.
    """

    def __init__(self, library=LIBRARY):
        self._handle = None
        path = Path(library)
        if not path.is_file():
            raise LogicError(f"{path} is missing; build it with `make logic`")
        try:
            self._lib = ctypes.CDLL(str(path))
        except OSError as error:
            raise LogicError(f"cannot load {path}: {error}") from error
        lib = self._lib
        lib.pll_new.restype = ctypes.c_void_p
        lib.pll_free.argtypes = [ctypes.c_void_p]
        lib.pll_reset.argtypes = [ctypes.c_void_p]
        lib.pll_rise.argtypes = [ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_uint32,
                                 ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32)]
        lib.pll_finish.argtypes = [ctypes.c_void_p, ctypes.POINTER(ctypes.c_double), ctypes.c_int, ctypes.c_int,
                                   ctypes.POINTER(ctypes.c_uint32)]
        if lib.pll_output_count() != len(OUTPUTS):
            raise LogicError(f"{path} gives {lib.pll_output_count()} outputs, {len(OUTPUTS)} expected; "
                             "rebuild it with `make logic`")
        self._handle = lib.pll_new()
        self._out = (ctypes.c_uint32 * len(OUTPUTS))()
        self._queue = deque()
        self._transfer = None
        self.responses = []
        self.idle_edges = ()
        self.index = 0
        self.reset()

    def close(self):
        if self._handle:
            self._lib.pll_free(self._handle)
            self._handle = None

    def __del__(self):
        self.close()

    def _outputs(self):
        return dict(zip(OUTPUTS, (int(value) for value in self._out)))

    def reset(self):
        """Assert reset, then run the two periods that the synchronous release needs."""
        self._lib.pll_reset(self._handle)
        self._queue.clear()
        self._transfer = None
        self.responses = []
        self.index = 0
        for _ in range(2):
            self.cycle(())

    # Reference period

    def begin(self):
        """Rising ref_clk edge of a new period. Returns the controls that hold through the period."""
        psel = penable = pwrite = 0
        addr = data = 0
        if self._transfer is None and self._queue:
            self._transfer = dict(self._queue.popleft(), phase="setup")
        elif self._transfer is not None:
            self._transfer["phase"] = "access"
        if self._transfer is not None:
            psel = 1
            penable = int(self._transfer["phase"] == "access")
            pwrite = int(self._transfer["write"])
            addr, data = self._transfer["addr"], self._transfer["data"]
        self._lib.pll_rise(self._handle, psel, penable, pwrite, addr, data, self._out)
        outputs = self._outputs()

        # Complete an access phase
        if self._transfer is not None and self._transfer["phase"] == "access":
            transfer = self._transfer
            response = {"index": self.index, "write": transfer["write"], "addr": transfer["addr"],
                        "data": transfer["data"] if transfer["write"] else outputs["prdata"],
                        "pslverr": bool(outputs["pslverr"])}
            self.responses.append(response)
            if transfer.get("done"):
                transfer["done"](response)
            self._transfer = None
        return outputs

    def end(self, div_edges=(), late=False):
        """Divided edges (seconds after the rising edge, in [0, 20 ns)) and late for the rest of the period."""
        edges = [float(t) for t in div_edges]
        for t in edges:
            if not 0.0 <= t < T_REF:
                raise LogicError(f"divided edge at {t} s lies outside the reference period")
        array = (ctypes.c_double * len(edges))(*edges)
        self._lib.pll_finish(self._handle, array, len(edges), int(bool(late)), self._out)
        self.index += 1
        return self._outputs()

    def cycle(self, div_edges=(), late=False):
        """One whole reference period. Returns the outputs at its end."""
        self.begin()
        return self.end(div_edges, late)

    # APB

    def queue_write(self, addr, data, done=None):
        self._queue.append({"write": True, "addr": addr, "data": data & 0xFFFFFFFF, "done": done})

    def queue_read(self, addr, done=None):
        self._queue.append({"write": False, "addr": addr, "data": 0, "done": done})

    def busy_bus(self):
        return self._transfer is not None or bool(self._queue)

    def _run_transfer(self):
        count = len(self.responses)
        while len(self.responses) == count:
            self.cycle(self.idle_edges)
        return self.responses[-1]

    def apb_write(self, addr, data):
        """Write one register with idle_edges in every period. Returns pslverr."""
        if self.busy_bus():
            raise LogicError("an APB transfer is still queued")
        self.queue_write(addr, data)
        return self._run_transfer()["pslverr"]

    def apb_read(self, addr):
        """Read one register with idle_edges in every period. Returns (data, pslverr)."""
        if self.busy_bus():
            raise LogicError("an APB transfer is still queued")
        self.queue_read(addr)
        response = self._run_transfer()
        return response["data"], response["pslverr"]
