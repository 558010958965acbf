import math
import random
from collections import deque
from dataclasses import dataclass, field

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ
FINE_MAX = 255
BAND_MAX = 31
HANDOVER_LOW = 64
HANDOVER_HIGH = 191
COUNT_MAX = 511


@dataclass
class Dco:
    anchor_hz: float = 800e6
    anchor_band: int = 2
    fine_lsb: float = 0.0012
    step_fastest: float = 0.10
    step_slowest: float = 0.03
    tempco_per_c: float = -0.0015
    jitter_s: float = 3e-12
    frequency_error: float = 0.0

    def __post_init__(self):
        self.band_factor = [1.0]
        for band in range(BAND_MAX):
            self.band_factor.append(self.band_factor[-1] / (1.0 + self.step(band)))
        self.top_hz = self.anchor_hz / self.band_factor[self.anchor_band]

    def step(self, band):
        # relative step from band to band + 1, geometric from the fastest band to the slowest
        ratio = self.step_slowest / self.step_fastest
        return self.step_fastest * ratio ** (band / (BAND_MAX - 1))

    def frequency(self, band, fine, temp_c=27.0):
        return (self.top_hz * self.band_factor[band]
                * (1.0 + self.fine_lsb * (fine - 128))
                * (1.0 + self.tempco_per_c * (temp_c - 27.0))
                * (1.0 + self.frequency_error))

    def code_for(self, frequency_hz, band, temp_c=27.0):
        base = self.frequency(band, 128, temp_c)
        return 128 + (frequency_hz / base - 1.0) / self.fine_lsb

    def handover_step(self, band, code, slower):
        new_band = band + 1 if slower else band - 1
        return abs(self.code_for(self.frequency(band, code), new_band) - code)

    def lsb_phase(self):
        # phase moved in one reference period by one fine LSB, seconds
        return self.fine_lsb * REFERENCE_PERIOD


@dataclass
class Detector:
    offset_s: float = 0.0
    metastable_s: float = 2e-12


@dataclass
class LockRule:
    window: int = 16
    min_changes: int = 1
    max_integral_range: int = 12
    count_tolerance: int = 1
    unlock_run: int = 32
    use_count: bool = True


@dataclass
class Filter:
    latency: int = 1
    proportional_taps: tuple = (1, 1, 0, 0, 1)

    @property
    def kp(self):
        return sum(self.proportional_taps)


@dataclass
class Settings:
    n: int = 16
    filter: Filter = field(default_factory=Filter)
    lock: LockRule = field(default_factory=LockRule)
    restart_bias: int = 0
    coarse_margin: float = 0.25
    table_error: float = 0.0
    learn_delay: int = 32


class Analog:
    """DCO, divider, counter and detector, advanced one reference period at a time."""

    def __init__(self, dco, detector, n, seed=1, restart_delay_s=50e-12):
        self.dco = dco
        self.detector = detector
        self.n = n
        self.random = random.Random(seed)
        self.restart_delay_s = restart_delay_s
        self.phase = 0.0
        self.next_fb = n
        self.running = False
        self.run_local = False
        self.run_pending = False
        self.sample = 0
        self.retimed = 0
        self.count = 0
        self.temp_c = 27.0
        self.reference_shift = None

    def start(self, phase_error_s, band, fine):
        # running, with the feedback edge near reference edge 1 late by phase_error_s
        frequency = self.dco.frequency(band, fine, self.temp_c)
        self.running = self.run_local = self.run_pending = True
        self.next_fb = self.n
        self.phase = self.n - (REFERENCE_PERIOD + phase_error_s) * frequency
        self.sample = self.retimed = 1 if phase_error_s > self.detector.offset_s else 0

    def shift(self, time):
        return self.reference_shift(time) if self.reference_shift else 0.0

    def reference_level(self, time):
        position = (time - self.detector.offset_s - self.shift(time)) % REFERENCE_PERIOD
        margin = min(position, abs(position - REFERENCE_PERIOD / 2), REFERENCE_PERIOD - position)
        if margin < self.detector.metastable_s / 2:
            return self.random.getrandbits(1)
        return 1 if position < REFERENCE_PERIOD / 2 else 0

    def cycle(self, k, band, fine, dco_run, gate, clear):
        """Runs reference period k with the controller's outputs from edge k.

        Returns bb_late and the count as read at edge k + 1, and the feedback
        edges of the period as (nearest reference edge, phase error) pairs.
        """
        start = k * REFERENCE_PERIOD
        stop = start + REFERENCE_PERIOD

        # restart flop
        was_running = self.run_local
        self.run_local, self.run_pending = self.run_pending, dco_run
        if self.run_local and not was_running:
            self.running = True
            self.phase = 0.0
            self.next_fb = self.n
            start += self.restart_delay_s
        elif not self.run_local:
            self.running = False

        if clear:
            self.count = 0

        # dco, divider and counter
        times = []
        if self.running:
            frequency = self.dco.frequency(band, fine, self.temp_c)
            advance = frequency * (stop - start)
            advance += frequency * self.dco.jitter_s * self.random.gauss(0.0, 1.0)
            before = self.phase
            self.phase += advance
            while self.next_fb <= self.phase:
                times.append(start + (self.next_fb - before) / advance * (stop - start))
                self.next_fb += self.n
            if gate:
                self.count = min(COUNT_MAX, self.count + math.floor(self.phase) - math.floor(before))

        # sampling flop on fb, retiming flop on the falling reference edge
        middle = k * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
        retimed = False
        edges = []
        for time in times:
            if time >= middle and not retimed:
                self.retimed = self.sample
                retimed = True
            self.sample = self.reference_level(time)
            relative = time - self.shift(time)
            nearest = round(relative / REFERENCE_PERIOD)
            edges.append((nearest, relative - nearest * REFERENCE_PERIOD))
        if not retimed:
            self.retimed = self.sample
        return self.retimed, self.count, edges


class LockDetector:
    def __init__(self, rule):
        self.rule = rule
        self.signs = deque(maxlen=rule.window)
        self.integrals = deque(maxlen=rule.window)
        self.count_good = False
        self.counts_off = 0
        self.count_errors = []
        self.run = 0
        self.last_sign = 0
        self.locked = False

    def update(self, sign, integral, count_error=None):
        rule = self.rule
        self.run = self.run + 1 if sign == self.last_sign else 1
        self.last_sign = sign
        self.signs.append(sign)
        self.integrals.append(integral)

        if count_error is not None:
            off = abs(count_error) > rule.count_tolerance
            self.count_good = not off
            self.counts_off = self.counts_off + 1 if off else 0
            self.count_errors.append(count_error)

        if self.locked:
            if self.run >= rule.unlock_run or self.counts_off >= 2:
                self.locked = False
            return self.locked

        full = len(self.signs) == rule.window
        changes = sum(1 for a, b in zip(self.signs, list(self.signs)[1:]) if a != b)
        spread = max(self.integrals) - min(self.integrals)
        count_ok = self.count_good or not rule.use_count
        self.locked = (full and count_ok and changes >= rule.min_changes
                       and spread <= rule.max_integral_range)
        return self.locked


class Controller:
    """Cycle model of the controller, clocked by the reference's rising edge."""

    def __init__(self, settings, dco):
        self.settings = settings
        self.dco = dco
        self.band = 16
        self.fine = 128
        self.dco_run = False
        self.gate = False
        self.clear = False
        self.lock = False
        self.error = False
        self.bb_late = 0
        self.count = 0
        self.edge = -1
        self.tracking_edge = None
        self.lock_edge = None
        self.coarse_band = None
        self.sar_code = None
        self.integral = 128
        self.scale = 1.0
        self.handovers = 0
        self.program = None

    def clock(self, bb_late, count):
        self.edge += 1
        self.bb_late = bb_late
        self.count = count
        next(self.program)

    def acquire(self):
        self.program = self._acquisition()

    def preset(self, band, fine):
        self.program = self._preset(band, fine)

    def hold_tracking(self, band, integral):
        self.band = band
        self.dco_run = True
        self.program = self._tracking(integral)

    def _acquisition(self):
        n = self.settings.n

        # initialisation
        self.band, self.fine, self.dco_run = 16, 128, True
        yield
        yield

        # coarse search on the count
        band = 0
        for bit in reversed(range(5)):
            trial = band | 1 << bit
            self.band, self.clear, self.gate = trial, True, False
            yield
            self.clear, self.gate = False, True
            for _ in range(8):
                yield
            self.gate = False
            yield
            if self.count > 8 * n - int(n * self.settings.coarse_margin):
                band = trial
        self.band = self.coarse_band = band

        # fine search, one restart a bit
        result = 0
        self.dco_run = False
        yield
        for bit in reversed(range(8)):
            trial = result | 1 << bit
            self.fine, self.clear, self.dco_run = trial, True, True
            yield
            self.clear, self.gate = False, True
            for _ in range(4):
                yield
            self.gate = False
            if bit:
                self.dco_run = False
            yield
            if abs(self.count - 4 * n) > 1:
                keep = self.count < 4 * n
            else:
                keep = self.bb_late == 1
            if keep:
                result = trial
        self.sar_code = result
        if result in (0, FINE_MAX) and self.band in (0, BAND_MAX):
            self.error = True
        yield from self._tracking(result - self.settings.restart_bias)

    def _preset(self, band, fine):
        self.band, self.fine, self.dco_run = band, fine, False
        yield
        self.dco_run = True
        yield
        yield from self._tracking(fine)

    def _tracking(self, integral):
        settings = self.settings
        taps = settings.filter.proportional_taps
        latency = settings.filter.latency
        n = settings.n
        rule = settings.lock
        detector = self.lock_detector = LockDetector(rule)
        pipeline = deque([0] * (latency - 1))
        signs = deque([0] * len(taps), maxlen=len(taps))
        history = deque([integral], maxlen=rule.window)
        handover_total = 0
        learning = None

        self.tracking_edge = self.edge
        self.integral = max(0, min(FINE_MAX, integral))
        self.fine = self.integral
        self.clear, self.gate = True, False

        # the sign read at this edge belongs to the search, so the filter starts at the next one
        phase = 0
        while True:
            yield
            phase = (phase + 1) % 10

            # count windows back to back, one cycle to read and clear
            count_error = None
            if phase == 0:
                count_error = self.count - 8 * n
            self.clear = phase == 0
            self.gate = 1 <= phase <= 8

            # sign pipeline and filter
            pipeline.append(1 if self.bb_late else -1)
            sign = pipeline.popleft()
            signs.appendleft(sign)
            self.integral = max(0, min(FINE_MAX, self.integral + sign))

            # band handover
            if self.integral > HANDOVER_HIGH and self.band > 0:
                step = self._handover_step(self.band, self.integral, slower=False)
                learning = (self.edge, -1, step, sum(history) / len(history))
                self.band -= 1
                self.integral -= step
                handover_total -= step
            elif self.integral < HANDOVER_LOW and self.band < BAND_MAX:
                step = self._handover_step(self.band, self.integral, slower=True)
                learning = (self.edge, 1, step, sum(history) / len(history))
                self.band += 1
                self.integral += step
                handover_total += step
            history.append(self.integral)

            # step scale from the mean integral a window before and learn_delay cycles after
            if learning and self.edge - learning[0] == settings.learn_delay:
                _, direction, step, before = learning
                true_step = direction * (sum(history) / len(history) - before)
                self.scale = min(2.0, max(0.5, self.scale * true_step / step))
                learning = None

            proportional = sum(tap * past for tap, past in zip(taps, signs))
            self.fine = max(0, min(FINE_MAX, self.integral + proportional))

            was_locked = self.lock
            self.lock = detector.update(sign, self.integral - handover_total, count_error)
            if self.lock and not was_locked and self.lock_edge is None:
                self.lock_edge = self.edge

    def _handover_step(self, band, code, slower):
        exact = self.dco.handover_step(band, code, slower)
        self.handovers += 1
        return max(1, round(exact * (1.0 + self.settings.table_error) * self.scale))


class Loop:
    """Controller and analog blocks closed once a reference period."""

    def __init__(self, settings=None, dco=None, detector=None, seed=1, restart_delay_s=50e-12):
        self.settings = settings or Settings()
        self.dco = dco or Dco()
        self.detector = detector or Detector()
        self.controller = Controller(self.settings, self.dco)
        self.analog = Analog(self.dco, self.detector, self.settings.n, seed, restart_delay_s)
        self.k = 0
        self.bb_late = 0
        self.count = 0
        self.temperature = None
        self.phase_error = {}
        self.codes = []
        self.integrals = []
        self.bands = []
        self.signs = []
        self.locks = []
        self.record = True

    def enable(self):
        self.controller.acquire()
        return self

    def preset(self, band, fine):
        self.controller.preset(band, fine)
        return self

    def track_from(self, band, integral, phase_error_s):
        self.analog.start(phase_error_s, band, integral)
        self.controller.hold_tracking(band, integral)
        self.bb_late = self.analog.retimed
        return self

    def step(self):
        controller = self.controller
        controller.clock(self.bb_late, self.count)
        if self.temperature:
            self.analog.temp_c = self.temperature(self.k * REFERENCE_PERIOD)
        self.bb_late, self.count, edges = self.analog.cycle(
            self.k, controller.band, controller.fine, controller.dco_run,
            controller.gate, controller.clear)
        if self.record:
            for nearest, error in edges:
                self.phase_error[nearest] = error
            self.codes.append(controller.fine)
            self.integrals.append(controller.integral)
            self.bands.append(controller.band)
            self.signs.append(1 if controller.bb_late else -1)
            self.locks.append(controller.lock)
        self.k += 1
        return edges

    def run(self, cycles):
        for _ in range(cycles):
            self.step()
        return self

    def frequency_error(self, k):
        # relative error of the integral path's frequency at edge k
        target = self.settings.n * REFERENCE_HZ
        return self.dco.frequency(self.bands[k], self.integrals[k], self.analog.temp_c) / target - 1.0

    def errors(self, first=0, last=None):
        last = self.k if last is None else last
        return [self.phase_error[k] for k in range(first, last) if k in self.phase_error]
