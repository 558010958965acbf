import bisect
import math
import random

import numpy as np

REFERENCE_HZ = 50e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ

# The retiming flops put band and fine on the dco's pins about 0.4 ns after the ref pin's rising
# edge, and so about 0.4 ns ahead of the detector's replica edge, which is the plant's reference
# edge. The plant applies them at that edge, which leaves out about 0.5 ps of phase an LSB of code
# step. A nonzero delay holds the old codes that long into each period.
CODE_DELAY = 0.0
BANDS = 32
FINE_MAX = 255
COUNT_MAX = 511

KEYS = ("corner", "vdd", "temp_c", "dco", "restart_residual", "counter_max_hz", "divider_max_hz",
        "detector_offset_s", "detector_window_s", "phase_noise", "cpu_seconds")


# what the plant cannot run without; the counter's and divider's limits only flag overruns
ANALOG_KEYS = ("dco", "restart_residual", "detector_offset_s", "detector_window_s")


class ParameterError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name}: not a finite number ({value!r})")
    return float(value)


def _optional(parameters, key):
    return math.inf if parameters.get(key) is None else _number(parameters[key], key)


def require(parameters, *keys):
    """Raises ParameterError unless every key is present and not None."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameters are not a dictionary")
    missing = [key for key in keys if parameters.get(key) is None]
    if missing:
        raise ParameterError(f"corner {parameters.get('corner', '?')}: missing {', '.join(missing)}")


def _records(parameters, key, fields):
    require(parameters, key)
    records = parameters[key]
    if not isinstance(records, list) or not records:
        raise ParameterError(f"{key}: not a list of records")
    rows = []
    for index, record in enumerate(records):
        if not isinstance(record, dict):
            raise ParameterError(f"{key}[{index}]: not a record")
        try:
            rows.append(tuple(_number(record[field], f"{key}[{index}].{field}") for field in fields))
        except KeyError as error:
            raise ParameterError(f"{key}[{index}]: no field {error}") from None
    return rows


def _interpolate(xs, ys, x):
    # linear, held at the ends
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    i = bisect.bisect_right(xs, x)
    return ys[i - 1] + (x - xs[i - 1]) / (xs[i] - xs[i - 1]) * (ys[i] - ys[i - 1])


class Dco:
    """DCO frequency against band, fine code and temperature, from measured records.

    At each measured temperature, band b at fine code c runs at its own fine-128
    frequency times the fine law's ratio f(c) / f(128), the ratio taken from the
    measured fine-law bands on either side of b, weighted by band. Between
    temperatures the frequency is linear, and beyond the outer ones it is
    extrapolated from the nearest pair.
    """

    def __init__(self, records):
        by_temperature = {}
        for band, fine, temp_c, hz in records:
            if hz <= 0:
                raise ParameterError(f"dco: frequency {hz} at band {band:g} fine {fine:g} is not positive")
            if band != int(band) or not 0 <= band < BANDS or fine != int(fine) or not 0 <= fine <= FINE_MAX:
                raise ParameterError(f"dco: band {band:g} or fine code {fine:g} out of range")
            by_temperature.setdefault(temp_c, {}).setdefault(int(band), {})[int(fine)] = hz
        self.temperatures = sorted(by_temperature)
        self.tables = [self._table(temp_c, by_temperature[temp_c]) for temp_c in self.temperatures]

        # per-segment slope, so that a lookup is two list reads
        if len(self.temperatures) == 1:
            self.slopes = [[[0.0] * (FINE_MAX + 1) for _ in range(BANDS)]]
        else:
            self.slopes = []
            for i in range(len(self.temperatures) - 1):
                span = self.temperatures[i + 1] - self.temperatures[i]
                low, high = self.tables[i], self.tables[i + 1]
                self.slopes.append([[(h - l) / span for l, h in zip(low[b], high[b])] for b in range(BANDS)])
        self._select(self.temperatures[0])

    @staticmethod
    def _table(temp_c, bands):
        missing = [b for b in range(BANDS) if 128 not in bands.get(b, {})]
        if missing:
            raise ParameterError(f"dco: no fine-128 record at {temp_c:g} C for bands {missing}")
        centre = [bands[b][128] for b in range(BANDS)]
        for b in range(BANDS - 1):
            if not centre[b] > centre[b + 1]:
                raise ParameterError(f"dco: band {b + 1} is not slower than band {b} at fine 128 and {temp_c:g} C")

        laws = {}
        for b, codes in bands.items():
            if len(codes) >= 3 and min(codes) == 0 and max(codes) == FINE_MAX:
                fines = sorted(codes)
                ratios = [codes[c] / codes[128] for c in fines]
                if any(y <= x for x, y in zip(ratios, ratios[1:])):
                    raise ParameterError(f"dco: fine law of band {b} at {temp_c:g} C is not rising")
                laws[b] = [_interpolate(fines, ratios, c) for c in range(FINE_MAX + 1)]
        if not laws:
            raise ParameterError(f"dco: no fine law from code 0 to 255 at {temp_c:g} C")

        law_bands = sorted(laws)
        table = []
        for b in range(BANDS):
            i = bisect.bisect_left(law_bands, b)
            if i < len(law_bands) and law_bands[i] == b:
                shape = laws[b]
            elif i == 0:
                shape = laws[law_bands[0]]
            elif i == len(law_bands):
                shape = laws[law_bands[-1]]
            else:
                lower, upper = law_bands[i - 1], law_bands[i]
                weight = (b - lower) / (upper - lower)
                shape = [x + weight * (y - x) for x, y in zip(laws[lower], laws[upper])]
            table.append([centre[b] * ratio for ratio in shape])
        return table

    @classmethod
    def from_parameters(cls, parameters):
        return cls(_records(parameters, "dco", ("band", "fine", "temp_c", "hz")))

    def segment(self, temp_c):
        """Index of the temperature pair used at temp_c."""
        if len(self.temperatures) == 1:
            return 0
        i = bisect.bisect_right(self.temperatures, temp_c) - 1
        return min(max(i, 0), len(self.temperatures) - 2)

    def _select(self, temp_c):
        i = self.segment(temp_c)
        last = len(self.slopes) - 1
        self._low = -math.inf if i == 0 else self.temperatures[i]
        self._high = math.inf if i == last else self.temperatures[i + 1]
        self._base = self.temperatures[i]
        self._table = self.tables[i]
        self._slope = self.slopes[i]

    def frequency(self, band, fine, temp_c):
        # the segment is kept between calls, because a run moves the temperature slowly
        if not self._low <= temp_c < self._high:
            self._select(temp_c)
        return self._table[band][fine] + (temp_c - self._base) * self._slope[band][fine]

    def frequency_at(self, band, code, temp_c):
        """Frequency at a fractional fine code, linear between codes."""
        code = min(max(code, 0.0), float(FINE_MAX))
        low = min(int(code), FINE_MAX - 1)
        a = self.frequency(band, low, temp_c)
        return a + (code - low) * (self.frequency(band, low + 1, temp_c) - a)

    def code_for(self, frequency_hz, band, temp_c):
        """Fractional fine code that gives frequency_hz in band, extrapolated beyond 0 and 255."""
        codes = [self.frequency(band, c, temp_c) for c in (0, FINE_MAX)]
        if frequency_hz <= codes[0] or frequency_hz >= codes[1]:
            edge = 0 if frequency_hz <= codes[0] else FINE_MAX - 1
            a, b = self.frequency(band, edge, temp_c), self.frequency(band, edge + 1, temp_c)
            return edge + (frequency_hz - a) / (b - a)
        low, high = 0, FINE_MAX
        while high - low > 1:
            middle = (low + high) // 2
            if self.frequency(band, middle, temp_c) <= frequency_hz:
                low = middle
            else:
                high = middle
        a, b = self.frequency(band, low, temp_c), self.frequency(band, high, temp_c)
        return low + (frequency_hz - a) / (b - a)

    def fine_lsb(self, band, code, temp_c):
        """Relative frequency change of one fine LSB at a code."""
        low = min(max(int(code), 0), FINE_MAX - 1)
        a, b = self.frequency(band, low, temp_c), self.frequency(band, low + 1, temp_c)
        return (b - a) / self.frequency_at(band, code, temp_c)

    def settle_point(self, frequency_hz, temp_c):
        """Band and fine code nearest the middle of the fine range for a frequency."""
        _, band = min((abs(self.code_for(frequency_hz, b, temp_c) - 128), b) for b in range(BANDS))
        return band, min(FINE_MAX, max(0, round(self.code_for(frequency_hz, band, temp_c))))


class RestartResidual:
    """Residual restart latency, linear in band between measured bands and linear in
    temperature between measured temperatures, held beyond the outer ones.

    At each measured temperature and band the record nearest in ratio, then in fine
    code, is used. A record without temp_c was measured at the corner's own temperature.
    """

    def __init__(self, records):
        by_temperature = {}
        for band, fine, ratio, temp_c, seconds in records:
            if abs(seconds) > REFERENCE_PERIOD / 2:
                raise ParameterError(f"restart_residual: {seconds} s at band {band:g} is over half a reference period")
            by_temperature.setdefault(temp_c, {}).setdefault(int(band), []).append((ratio, fine, seconds))
        if not by_temperature:
            raise ParameterError("restart_residual: no records")
        self.temperatures = sorted(by_temperature)
        self.records = [by_temperature[temp_c] for temp_c in self.temperatures]

    @classmethod
    def from_parameters(cls, parameters):
        rows = _records(parameters, "restart_residual", ("band", "fine", "ratio", "seconds"))
        records = parameters["restart_residual"]
        if any("temp_c" not in record for record in records):
            require(parameters, "temp_c")
            corner = _number(parameters["temp_c"], "temp_c")
        temperatures = [_number(record["temp_c"], f"restart_residual[{index}].temp_c") if "temp_c" in record
                        else corner for index, record in enumerate(records)]
        return cls([(band, fine, ratio, temp_c, seconds)
                    for (band, fine, ratio, seconds), temp_c in zip(rows, temperatures)])

    @staticmethod
    def _at(bands, band, fine, ratio):
        measured = sorted(bands)
        values = [min(bands[b], key=lambda r: (abs(r[0] - ratio), abs(r[1] - fine)))[2] for b in measured]
        return _interpolate(measured, values, band)

    def __call__(self, band, fine, ratio, temp_c):
        values = [self._at(bands, band, fine, ratio) for bands in self.records]
        return _interpolate(self.temperatures, values, temp_c)


def noise_terms(parameters):
    """Summed white-FM and flicker-FM terms a and b of S_phi = a / f^2 + b / f^3, and their carrier."""
    require(parameters, "phase_noise")
    noise = parameters["phase_noise"]
    try:
        carrier = _number(noise["carrier_hz"], "phase_noise.carrier_hz")
        sources = noise["sources"]
        if not isinstance(sources, dict) or not sources:
            raise ParameterError("phase_noise: no source")
        white = flicker = 0.0
        for name, source in sources.items():
            a = _number(source["white"], f"phase_noise.sources.{name}.white")
            b = _number(source["flicker"], f"phase_noise.sources.{name}.flicker")
            if a < 0 or b < 0:
                raise ParameterError(f"phase_noise.sources.{name}: a negative term")
            white += a
            flicker += b
    except (KeyError, TypeError, AttributeError) as error:
        raise ParameterError(f"phase_noise: garbled ({error})") from None
    if carrier <= 0:
        raise ParameterError("phase_noise: carrier must be positive")
    return white, flicker, carrier


def white_jitter(parameters):
    """rms time error that the free-running DCO gathers over one reference period from white FM, seconds.

    A phase random walk with one-sided spectrum a / f^2 has a variance of
    2 pi^2 a t after t, so the time error is sqrt(a T / 2) / f0.
    """
    white, _, carrier = noise_terms(parameters)
    return math.sqrt(white * REFERENCE_PERIOD / 2.0) / carrier


NOISE_BLOCK = 1 << 16


class DcoNoise:
    """Time error that the free-running DCO adds in each reference period, seconds, positive when late.

    The increments have the one-sided density (2 pi f T)^2 S_x(f) =
    (T / f0)^2 (a + b / f), where S_x = S_phi / (2 pi f0)^2 is the measured
    time-error density. White FM is an independent draw a period, so the
    time error is a random walk, and flicker FM is shaped in frequency over
    blocks of NOISE_BLOCK periods (or the block given). Time error does not
    change with the carrier, so no scaling to 800 MHz enters.
    """

    def __init__(self, parameters, seed=1, block=NOISE_BLOCK):
        self.white, self.flicker, self.carrier = noise_terms(parameters)
        if block < 2 or block % 2:
            raise ValueError("the noise block must be even")
        self.seed = seed
        self.block = block
        self.scale = REFERENCE_PERIOD / self.carrier
        self.index = None
        self.values = []

    def density(self, frequency_hz):
        """One-sided density of the increments, s^2/Hz."""
        return self.scale ** 2 * (self.white + self.flicker / frequency_hz)

    def generate(self, index):
        size = self.block
        generator = np.random.default_rng([self.seed, index])
        values = generator.standard_normal(size) * self.scale * math.sqrt(self.white / (2.0 * REFERENCE_PERIOD))

        # 1/f by its spectrum; every block is periodic, so flicker FM below 1 / (block T) is left out
        if self.flicker:
            frequency = np.arange(1, size // 2 + 1) / (size * REFERENCE_PERIOD)
            amplitude = np.sqrt(self.scale ** 2 * self.flicker / frequency * size / (2.0 * REFERENCE_PERIOD))
            spectrum = np.zeros(size // 2 + 1, dtype=complex)
            spectrum[1:] = amplitude * (generator.standard_normal(size // 2)
                                        + 1j * generator.standard_normal(size // 2)) / math.sqrt(2.0)
            spectrum[-1] = amplitude[-1] * generator.standard_normal()
            values += np.fft.irfft(spectrum, size)
        return values

    def at(self, k):
        index = k // self.block
        if index != self.index:
            self.values = self.generate(index).tolist()
            self.index = index
        return self.values[k - index * self.block]


class Analog:
    """DCO, divider, counter and detector, advanced one reference period at a time.

    Reference edge k is at k T as the sampling flop sees it. A release of the
    restart flop at edge k starts the DCO phase from zero at k T plus the
    restart residual, and the divider gives its first feedback edge N DCO
    cycles later.
    """

    def __init__(self, parameters, n, seed=1, dco=None, jitter=True):
        require(parameters, *ANALOG_KEYS)
        self.dco = dco or Dco.from_parameters(parameters)
        self.residual = RestartResidual.from_parameters(parameters)
        self.offset_s = _number(parameters["detector_offset_s"], "detector_offset_s")
        self.window_s = _number(parameters["detector_window_s"], "detector_window_s")
        self.counter_max_hz = _optional(parameters, "counter_max_hz")
        self.divider_max_hz = _optional(parameters, "divider_max_hz")
        self.noise = DcoNoise(parameters, seed) if jitter and parameters.get("phase_noise") else None
        self.n = n
        self.random = random.Random(seed)
        self.temp_c = _number(parameters.get("temp_c", 27.0), "temp_c")
        self.phase = 0.0
        self.next_fb = n
        self.applied = None
        self.running = False
        self.run_local = False
        self.run_pending = False
        self.sample = 0
        self.retimed = 0
        self.count = 0
        self.shift_s = 0.0
        self.shift_from = math.inf
        self.counter_overruns = 0
        self.divider_overruns = 0
        self.fastest_counted_hz = 0.0
        self.fastest_divided_hz = 0.0

    def start(self, phase_error_s, band, fine):
        """Running, with the feedback edge near reference edge 1 late by phase_error_s."""
        frequency = self.dco.frequency(band, fine, self.temp_c)
        self.applied = (band, fine)
        self.running = self.run_local = self.run_pending = True
        self.next_fb = self.n
        self.phase = self.n - (REFERENCE_PERIOD + phase_error_s) * frequency
        self.sample = self.retimed = 1 if phase_error_s > self.offset_s else 0

    def step_reference(self, step_s, edge):
        """Moves every reference edge from edge on later by step_s."""
        self.shift_s = step_s
        self.shift_from = (edge - 0.5) * REFERENCE_PERIOD

    def reference_level(self, time):
        position = (time - self.offset_s) % REFERENCE_PERIOD
        margin = min(position, abs(position - REFERENCE_PERIOD / 2), REFERENCE_PERIOD - position)
        if margin < self.window_s / 2:
            return self.random.getrandbits(1)
        return 1 if position < REFERENCE_PERIOD / 2 else 0

    def cycle(self, k, band, fine, dco_run, gate, clear):
        """Runs reference period k with the controller's outputs from edge k.

        Band and fine reach the DCO CODE_DELAY after edge k, and the codes of
        edge k - 1 hold until then. Returns bb_late and the count as read at
        edge k + 1, and the feedback edges of the period as (nearest reference
        edge, phase error) pairs.
        """
        start = k * REFERENCE_PERIOD
        stop = start + REFERENCE_PERIOD
        previous = self.applied if CODE_DELAY and self.applied else (band, fine)
        self.applied = (band, fine)

        # restart flop
        was_running = self.run_local
        self.run_local, self.run_pending = self.run_pending, dco_run
        if self.run_local and not was_running:
            self.running = True
            self.phase = 0.0
            self.next_fb = self.n
            start += self.residual(*previous, self.n, self.temp_c)
        elif not self.run_local:
            self.running = False

        if clear:
            self.count = 0

        # dco, divider and counter, the old codes up to the code delay
        times = []
        if self.running:
            segments = [(start, stop, previous)]
            if previous != (band, fine):
                split = min(max(k * REFERENCE_PERIOD + CODE_DELAY, start), stop)
                segments = [(start, split, previous), (split, stop, (band, fine))]
            total = stop - start
            drift = self.noise.at(k) if self.noise else 0.0
            before_period = self.phase
            for begin, end, codes in segments:
                span = end - begin
                if span <= 0:
                    continue
                frequency = self.dco.frequency(*codes, self.temp_c)
                if frequency > self.fastest_divided_hz:
                    self.fastest_divided_hz = frequency
                    if frequency > self.divider_max_hz:
                        self.divider_overruns += 1
                if gate and frequency > self.fastest_counted_hz:
                    self.fastest_counted_hz = frequency
                    if frequency > self.counter_max_hz:
                        self.counter_overruns += 1
                # the period's one noise draw is shared by time; a whole period keeps the plain
                # product, so results at zero delay repeat bit for bit
                advance = frequency * span
                if drift:
                    advance -= frequency * drift * (span / total)
                before = self.phase
                self.phase += advance
                while self.next_fb <= self.phase:
                    times.append(begin + (self.next_fb - before) / advance * span)
                    self.next_fb += self.n
            if gate:
                self.count = min(COUNT_MAX, self.count + math.floor(self.phase) - math.floor(before_period))

        # sampling flop on fb, retiming flop on the falling reference edge
        middle = k * REFERENCE_PERIOD + REFERENCE_PERIOD / 2
        retimed = False
        edges = []
        for time in times:
            if time >= middle and not retimed:
                self.retimed = self.sample
                retimed = True
            relative = time - self.shift_s if time >= self.shift_from else time
            self.sample = self.reference_level(relative)
            nearest = round(relative / REFERENCE_PERIOD)
            edges.append((nearest, relative - nearest * REFERENCE_PERIOD))
        if not retimed:
            self.retimed = self.sample
        return self.retimed, self.count, edges


def design_parameters(corner="tt", temp_c=27.0):
    """Design defaults for tests, not measured.

    The DCO follows the tt tuning of try 22 in the study of the note "DCO: a
    finer fine LSB with even band steps", an edited extracted netlist (band 0
    at fine 128 and 27 C runs at 913 MHz, band steps of 46 to 80 LSBs or 3.1
    to 6.4 %, a fine LSB of 0.058 % at band 0 rising linearly to 0.078 % at
    band 31). The +0.09 % a degree is the earlier cell's. The other blocks take
    round figures from their notes. A step is counted in the mean LSB of both
    bands, as the handover table counts it.
    """
    steps = [59.6, 74.2, 58.5, 56.6, 57.4, 63.7, 57.6, 67.8, 56.7, 62.6, 57.1, 45.9, 57.5, 58.3, 58.5, 54.7,
             56.4, 66.4, 58.1, 54.7, 60.0, 65.5, 62.6, 61.6, 65.8, 71.8, 69.4, 60.0, 73.8, 77.2, 79.6]
    lsbs = [5.78e-4 + 6.6e-6 * band for band in range(BANDS)]
    centre = [912.8e6]
    for band, step in enumerate(steps):
        centre.append(centre[-1] * (1.0 - step * lsbs[band] / 2) / (1.0 + step * lsbs[band + 1] / 2))

    records = []
    temperatures = sorted({-40.0, float(temp_c), 125.0})
    for temperature in temperatures:
        scale = 1.0 + 0.0009 * (temperature - 27.0)
        for band in range(BANDS):
            fines = range(0, 256, 32) if band in (0, 8, 16, 24, 31) else (128,)
            for fine in list(fines) + ([FINE_MAX] if band in (0, 8, 16, 24, 31) else []):
                hz = centre[band] * scale * (1.0 + lsbs[band] * (fine - 128))
                records.append({"band": band, "fine": fine, "temp_c": temperature, "hz": hz})

    # 3 ps rms gathered over a reference period at 800 MHz, flicker corner near 1 MHz
    white = 2.0 * (3e-12 * 800e6) ** 2 / REFERENCE_PERIOD
    return {
        "corner": corner,
        "vdd": 1.8,
        "temp_c": float(temp_c),
        "dco": records,
        "restart_residual": [{"band": band, "fine": 128, "ratio": 16, "seconds": 50e-12} for band in (0, 16, 31)],
        "counter_max_hz": 1.6e9,
        "divider_max_hz": 2.14e9,
        "detector_offset_s": 0.0,
        "detector_window_s": 2e-12,
        "phase_noise": {"carrier_hz": 800e6, "band": 4, "fine": 152,
                        "sources": {"ring": {"white": 0.75 * white, "flicker": 0.75 * white * 1e6},
                                    "bias": {"white": 0.25 * white, "flicker": 0.25 * white * 1e6}}},
        "cpu_seconds": 0.0,
        "generated_by": "model.plant.design_parameters: design defaults for tests, not measured",
    }
