import math
from dataclasses import dataclass

import numpy as np

from .loop import Loop
from .plant import REFERENCE_PERIOD, DcoNoise, ParameterError
from .rows import LOCK_LIMIT, RowError

SEGMENT = 1 << 12
CYCLES = 1 << 21
SETTLE = 4096
SEEDS = (1, 2, 3)
WINDOW = 4000
QUIET_CYCLES = 1 << 14
LOW_HZ = 100e3
HIGH_HZ = 25e6


class EstimateError(ValueError):
    pass


@dataclass
class Spectra:
    frequency: np.ndarray
    drive: np.ndarray
    cross: np.ndarray
    response: np.ndarray
    segments: int


def difference_gain(frequency_hz):
    """|1 - z^-1|^2, from a sequence's own density to that of its increments."""
    return (2.0 * np.sin(np.pi * np.asarray(frequency_hz) * REFERENCE_PERIOD)) ** 2


def spectra(drive, response, segment=SEGMENT):
    """One-sided densities and cross density over non-overlapping Hann segments, per hertz."""
    drive = np.asarray(drive, dtype=float)
    response = np.asarray(response, dtype=float)
    if drive.shape != response.shape or drive.ndim != 1:
        raise EstimateError("drive and response must be sequences of one length")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(response))):
        raise EstimateError("drive or response holds a value that is not finite")
    segments = drive.size // segment
    if segments < 2:
        raise EstimateError(f"{drive.size} samples give fewer than two segments of {segment}")
    window = np.hanning(segment)
    scale = 2.0 * REFERENCE_PERIOD / np.sum(window ** 2)
    shape = (segments, segment)
    a = np.fft.rfft(drive[:segments * segment].reshape(shape) * window, axis=1)
    b = np.fft.rfft(response[:segments * segment].reshape(shape) * window, axis=1)
    frequency = np.fft.rfftfreq(segment, REFERENCE_PERIOD)
    return Spectra(frequency, scale * np.mean(np.abs(a) ** 2, axis=0), scale * np.mean(b * np.conj(a), axis=0),
                   scale * np.mean(np.abs(b) ** 2, axis=0), segments)


def band_widths(frequency, low_hz, high_hz):
    """Width of each bin's cell that lies inside the band, hertz; the Nyquist cell is half a bin."""
    if not 0 < low_hz < high_hz:
        raise EstimateError("the band must have 0 < low < high")
    step = frequency[1] - frequency[0]
    lower = np.maximum(frequency - step / 2, low_hz)
    upper = np.minimum(np.minimum(frequency + step / 2, frequency[-1]), high_hz)
    return np.clip(upper - lower, 0.0, None)


def linear_density(estimate, density):
    """Density of the response that the drive drives linearly, every bin.

    The transfer's squared magnitude is taken from the cross density less its
    bias from the residual over K segments. density gives the drive's own
    density at a frequency, the one it was made with; the estimated drive
    density serves only the transfer.
    """
    drive = estimate.drive[1:]
    if np.any(drive <= 0):
        raise EstimateError("the drive has no power in a bin")
    cross = np.abs(estimate.cross[1:]) ** 2
    residual = estimate.response[1:] - cross / drive
    transfer = cross / drive ** 2 - residual / ((estimate.segments - 1) * drive)
    return np.concatenate(([0.0], transfer * density(estimate.frequency[1:])))


def linear_power(estimate, density, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """In-band power of the response that the drive drives linearly.

    Every bin is summed as it comes, negative ones included, because an
    estimate clipped at zero bin by bin reads high.
    """
    widths = band_widths(estimate.frequency, low_hz, high_hz)
    return float(np.sum(linear_density(estimate, density) * widths))


def response_density(estimate, integrated=False):
    """The response's own density, or that of its running sum when the response holds increments."""
    density = np.array(estimate.response)
    if integrated:
        density[0] = 0.0
        density[1:] /= difference_gain(estimate.frequency[1:])
    return density


def band_power(estimate, low_hz=LOW_HZ, high_hz=HIGH_HZ, integrated=False):
    widths = band_widths(estimate.frequency, low_hz, high_hz)
    return float(np.sum(response_density(estimate, integrated) * widths))


# injected device noise in the rtl-controller loop

@dataclass
class InjectedRun:
    temp_c: float
    seed: int
    cycles: int
    random_s: float
    total_s: float
    swing_s: float
    frequency: np.ndarray
    linear: np.ndarray
    total: np.ndarray


@dataclass
class Quiet:
    temp_c: float
    total_s: float
    swing_s: float


def window_swing(errors, window=WINDOW):
    """Median peak-to-peak phase error over consecutive windows."""
    count = len(errors) // window
    if count < 1:
        raise RowError(f"{len(errors)} phase errors hold no window of {window}")
    return float(np.median(np.ptp(np.reshape(errors[:count * window], (count, window)), axis=1)))


def locked_errors(loop, cycles, settle, n, temp_c):
    """Phase error at every reference edge of cycles + 1 edges after lock and settle, and the first edge."""
    loop.record = False
    loop.enable()
    if not loop.run_until(lambda run: run.lock, LOCK_LIMIT):
        raise RowError(f"N {n} at {temp_c:g} C never locked")
    loop.run(settle)
    first = loop.k + 1
    drops = loop.lock_drops
    errors = np.full(cycles + 1, np.nan)
    seen = 0
    step = loop.step
    while loop.k <= first + cycles:
        for nearest, error in step():
            index = nearest - first
            if 0 <= index <= cycles:
                errors[index] = error
                seen += 1
    if loop.lock_drops != drops or not loop.lock:
        raise RowError(f"N {n} at {temp_c:g} C lost lock while the phase error was taken")
    if seen != cycles + 1 or not np.all(np.isfinite(errors)):
        raise RowError(f"N {n} at {temp_c:g} C slipped while the phase error was taken")
    return errors, first


def injected_run(parameters, temp_c, seed, cycles=CYCLES, n=16, settle=SETTLE, segment=SEGMENT):
    """Random jitter linearly driven by the injected device noise, and the run's other figures.

    One noise block covers acquisition, settling and the run, so the flicker
    is one realisation down to 1 / (block T).
    """
    loop = Loop(parameters, n, seed=seed, temp_c=temp_c)
    block = -(-(LOCK_LIMIT + settle + cycles + 2) // segment) * segment
    noise = loop.analog.noise = DcoNoise(parameters, seed, block)
    errors, first = locked_errors(loop, cycles, settle, n, temp_c)
    if noise.index != 0:
        raise RowError("the run outgrew its noise block")

    # increment of cycle k against the phase error's change at edge k + 1
    drive = np.asarray(noise.values[first:first + cycles])
    estimate = spectra(drive, np.diff(errors), segment)
    phase = lambda f: noise.density(f) / difference_gain(f)  # noqa: E731
    random = linear_power(estimate, phase)
    if random <= 0:
        raise RowError(f"seed {seed} at {temp_c:g} C: the linearly driven power is {random:.3g}, not positive")
    return InjectedRun(temp_c, seed, cycles, math.sqrt(random), math.sqrt(band_power(estimate, integrated=True)),
                       window_swing(errors), estimate.frequency, linear_density(estimate, phase),
                       response_density(estimate, integrated=True))


def quiet_run(parameters, temp_c, cycles=QUIET_CYCLES, n=16, settle=SETTLE, segment=SEGMENT):
    """The noiseless limit cycle's in-band rms and peak to peak."""
    loop = Loop(parameters, n, temp_c=temp_c, jitter=False)
    errors, _ = locked_errors(loop, cycles, settle, n, temp_c)
    increments = np.diff(errors)
    estimate = spectra(increments, increments, segment)
    return Quiet(temp_c, math.sqrt(band_power(estimate, integrated=True)), window_swing(errors))


@dataclass
class Injected:
    temp_c: float
    runs: list
    quiet: Quiet

    @property
    def random_s(self):
        return float(np.mean([run.random_s for run in self.runs]))

    @property
    def random_error_s(self):
        """Standard error of the mean over the seeds."""
        values = [run.random_s for run in self.runs]
        return float(np.std(values, ddof=1) / math.sqrt(len(values))) if len(values) > 1 else math.inf

    @property
    def total_s(self):
        return float(np.mean([run.total_s for run in self.runs]))

    @property
    def swing_s(self):
        return float(np.mean([run.swing_s for run in self.runs]))

    @property
    def frequency(self):
        return self.runs[0].frequency

    @property
    def linear(self):
        return np.mean([run.linear for run in self.runs], axis=0)

    @property
    def total(self):
        return np.mean([run.total for run in self.runs], axis=0)


def random_jitter(parameters, temp_c, seeds=None, cycles=None, n=16):
    """Mean over seeds of the injected runs at one temperature, with the noiseless limit cycle."""
    seeds = SEEDS if seeds is None else seeds
    cycles = CYCLES if cycles is None else cycles
    if not seeds:
        raise ParameterError("no seed for the injected noise")
    terms = DcoNoise(parameters)
    if not terms.white + terms.flicker > 0:
        raise ParameterError("phase_noise: every source is zero, so nothing can be injected")
    runs = [injected_run(parameters, temp_c, seed, cycles, n) for seed in seeds]
    return Injected(temp_c, runs, quiet_run(parameters, temp_c, n=n))
