from . import controller as registers
from .controller import Controller
from .plant import FINE_MAX, REFERENCE_HZ, REFERENCE_PERIOD, Analog

RESET_EDGES = 3


class Loop:
    """The RTL controller and the plant closed once a reference period.

    Reference edge k is at k T, and step() clocks edge k with the inputs
    set before it, then runs the plant from edge k to edge k + 1. Inputs
    (set, write) are taken at the next edge, as a synchronous bus would
    present them.

    A run of the transistor loop bench maps onto it edge for edge. Build the
    loop with reset asserted (hold_reset=True), call set(rst_n=1) before the
    step of the first edge after the bench releases reset, write(OVERRIDE,
    (band << 8) | fine) and write(CONTROL, PRESET_MODE) before the steps of
    the edges at which the bench's bus holds each write, set(enable=1) before
    the step of the first edge that samples enable high, and
    step_reference(size, edge) with the bench's phase step. phase_error[k]
    is then the bench's phase error at the feedback edge nearest reference
    edge k (feedback edge less the reference edge as the sampling flop sees
    it, positive when late), and signs, codes, bands and locks hold, for each
    step, the retimed sign taken at the edge and the fine code, band and
    lock flag set at it. preset() does the same with the bus writes at the
    first two edges after reset.
    """

    def __init__(self, parameters, n, seed=1, temp_c=None, jitter=True, dco=None, hold_reset=False):
        self.analog = Analog(parameters, n, seed, dco, jitter)
        if temp_c is not None:
            self.analog.temp_c = float(temp_c)
        self.dco = self.analog.dco
        self.controller = Controller()
        self.controller.set(rst_n=0, n_ratio=n)
        self.n = n
        self.k = 0
        self.bb_late = 0
        self.count = 0
        self.temperature = None
        self.hook = None
        self.record = True
        self.phase_error = {}
        self.signs = []
        self.codes = []
        self.bands = []
        self.locks = []
        self.integrals = []
        self.states = []
        self.handovers = 0
        self.lock_drops = 0
        self.first_lock = None
        self.packed = self.controller.packed
        self._edge = self.controller.edge_function
        self._handle = self.controller.handle
        if not hold_reset:
            self.controller.set(rst_n=1)
            for _ in range(RESET_EDGES):
                self.controller.edge(0, 0)

    # inputs

    @property
    def temp_c(self):
        return self.analog.temp_c

    @temp_c.setter
    def temp_c(self, value):
        self.analog.temp_c = float(value)

    def set(self, rst_n=None, enable=None, standby=None, n_ratio=None):
        self.packed = self.controller.set(rst_n, enable, standby, n_ratio)
        return self

    def write(self, address, data):
        self.controller.write(address, data)
        return self

    def read(self, address):
        return self.controller.read(address)

    def enable(self):
        return self.set(enable=1)

    def preset(self, band, fine):
        """Override codes and preset mode written at the next two edges, then enable."""
        self.write(registers.OVERRIDE, (band << 8) | fine).step()
        self.write(registers.CONTROL, registers.PRESET_MODE).step()
        return self.enable()

    def step_reference(self, size_s, edge):
        """Reference edges from edge on move later by size_s."""
        self.analog.step_reference(size_s, edge)
        return self

    # one reference period

    def step(self):
        k = self.k
        bb_late = self.bb_late
        packed = self._edge(self._handle, bb_late, self.count)
        band = packed & 0x1F
        fine = packed >> 5 & 0xFF
        lock = packed >> 22 & 1
        previous = self.packed
        self.packed = packed
        if band != previous & 0x1F and packed >> 32 & 0xF == registers.LOCKED:
            self.handovers += 1
        if previous >> 22 & 1 and not lock:
            self.lock_drops += 1
        if lock and self.first_lock is None:
            self.first_lock = k

        analog = self.analog
        if self.temperature is not None:
            analog.temp_c = self.temperature(k)
        analog.n = packed >> 13 & 0x3F or analog.n
        self.bb_late, self.count, edges = analog.cycle(
            k, band, fine, packed >> 19 & 1, packed >> 20 & 1, packed >> 21 & 1)

        if self.record:
            for nearest, error in edges:
                self.phase_error[nearest] = error
            self.signs.append(1 if bb_late else -1)
            self.codes.append(fine)
            self.bands.append(band)
            self.locks.append(lock)
            self.integrals.append(packed >> 40 & 0xFF)
            self.states.append(packed >> 32 & 0xF)
        if self.hook is not None:
            self.hook(self, edges)
        self.k = k + 1
        return edges

    def run(self, cycles):
        for _ in range(cycles):
            self.step()
        return self

    def run_until(self, condition, limit):
        """Steps until condition(loop) holds, at most limit steps; returns whether it held."""
        for _ in range(limit):
            self.step()
            if condition(self):
                return True
        return False

    # outputs

    @property
    def outputs(self):
        return registers.decode(self.packed)

    @property
    def lock(self):
        return self.packed >> 22 & 1

    @property
    def state(self):
        return self.packed >> 32 & 0xF

    def errors(self, first=0, last=None):
        last = self.k if last is None else last
        return [self.phase_error[k] for k in range(first, last) if k in self.phase_error]

    def frequency_error(self, k=None):
        """Relative error of the DCO at the integral code, now or at a recorded step."""
        band = self.bands[k] if k is not None else self.packed & 0x1F
        integral = self.integrals[k] if k is not None else self.packed >> 40 & 0xFF
        return self.dco.frequency(band, integral, self.analog.temp_c) / (self.n * REFERENCE_HZ) - 1.0


class WeightedEdge:
    """The controller's edge with the proportional sum taken again at other tap weights.

    The RTL's fine code is replaced by its integral plus the weighted sum of the
    signs, which the wrapper keeps as the loop filter does: shifted in at each
    tracking edge, and counted as zero from before tracking began. Only the
    code on the DCO's pins changes, so the lock detector and the handover see
    the RTL's own state.
    """

    def __init__(self, edge, weights, packed):
        self.edge = edge
        self.weights = tuple(weights)
        self.state = packed >> 32 & 0xF
        self.signs = [0, 0, 0, 0]
        self.filled = [0, 0, 0, 0]

    def proportional(self, late):
        total = self.weights[0] * (1 if late else -1)
        for j in range(1, 5):
            if self.weights[j] and self.filled[j - 1]:
                total += self.weights[j] * (1 if self.signs[j - 1] else -1)
        return total

    def __call__(self, handle, late, count):
        packed = self.edge(handle, late, count)
        if self.state in (registers.PULL_IN, registers.LOCKED):
            fine = min(max((packed >> 40 & 0xFF) + self.proportional(late), 0), FINE_MAX)
            packed = packed & ~(0xFF << 5) | fine << 5
            self.signs = [late] + self.signs[:3]
            self.filled = [1] + self.filled[:3]
        else:
            self.filled = [0, 0, 0, 0]
        self.state = packed >> 32 & 0xF
        return packed


__all__ = ["Loop", "RESET_EDGES", "REFERENCE_HZ", "REFERENCE_PERIOD", "WeightedEdge"]
