import math

import numpy as np

from .plant import CODE_DELAY, REFERENCE_PERIOD

# a sign taken at edge k moves the code at edge k + 1, which reaches the dco CODE_DELAY later
LATENCY = 1 + CODE_DELAY / REFERENCE_PERIOD


def detector_gain(sigma_s):
    """Bang-bang detector gain, signs per second of phase error, at rms phase error sigma_s."""
    if not sigma_s > 0:
        raise ValueError("rms phase error must be positive")
    return math.sqrt(2.0 / math.pi) / sigma_s


def delay(z, latency):
    """Whole periods of latency, and a fraction f as the code held f of a period longer."""
    whole = math.floor(latency)
    fraction = latency - whole
    if not fraction:
        return z ** -whole
    return z ** -whole * ((1.0 - fraction) + fraction / z)


def filter_response(z, taps, latency):
    proportional = sum(tap * z ** -j for j, tap in enumerate(taps))
    integral = 1.0 / (1.0 - 1.0 / z)
    return delay(z, latency) * (proportional + integral)


def open_loop(frequency_hz, gain, lsb_phase_s, taps, latency):
    """A(z): detector gain, filter in LSBs, and the DCO as a phase accumulator."""
    z = np.exp(2j * np.pi * np.asarray(frequency_hz, dtype=float) * REFERENCE_PERIOD)
    return gain * lsb_phase_s * filter_response(z, taps, latency) / (z - 1.0)


def jitter_transfer(frequency_hz, gain, lsb_phase_s, taps, latency):
    loop = open_loop(frequency_hz, gain, lsb_phase_s, taps, latency)
    return loop / (1.0 + loop)


def bandwidth(gain, lsb_phase_s, taps, latency, points=4000):
    """-3 dB corner of the jitter transfer and its peaking in dB."""
    nyquist = 0.5 / REFERENCE_PERIOD
    frequency = np.linspace(nyquist / points, nyquist, points)
    magnitude = np.abs(jitter_transfer(frequency, gain, lsb_phase_s, taps, latency))
    peaking = 20.0 * math.log10(magnitude.max())
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        return math.inf, peaking
    i = below[0]
    if i == 0:
        return frequency[0], peaking

    # interpolate the crossing in dB
    level = -10.0 * math.log10(2.0)
    a, b = 20.0 * np.log10(magnitude[i - 1:i + 1])
    corner = frequency[i - 1] + (level - a) / (b - a) * (frequency[i] - frequency[i - 1])
    return float(corner), peaking


def free_running_noise(frequency_hz, sources, carrier_hz, at_hz=800e6):
    """Single-sided S_phi of the free-running DCO in rad^2/Hz, the sources summed and scaled to at_hz."""
    frequency = np.asarray(frequency_hz, dtype=float)
    scale = (at_hz / carrier_hz) ** 2
    total = np.zeros_like(frequency)
    for source in sources.values():
        total = total + source["white"] / frequency ** 2 + source["flicker"] / frequency ** 3
    return scale * total


def integrated_jitter(spectrum, error_transfer, carrier_hz, low_hz=100e3, high_hz=25e6, points=4000):
    """rms time jitter in seconds of a phase spectrum shaped by |error_transfer|^2 between low_hz and high_hz.

    Both arguments are functions of frequency. The integral is taken in
    log frequency, where the spectra of interest are smooth.
    """
    if not 0 < low_hz < high_hz:
        raise ValueError("the band must have 0 < low_hz < high_hz")
    frequency = np.geomspace(low_hz, high_hz, points)
    density = np.abs(error_transfer(frequency)) ** 2 * spectrum(frequency) * frequency
    logs = np.log(frequency)
    variance = float(np.sum((density[1:] + density[:-1]) / 2.0 * np.diff(logs)))
    if not math.isfinite(variance) or variance < 0:
        raise ValueError(f"integrated phase variance {variance} is not a positive number")
    return math.sqrt(variance) / (2.0 * math.pi * carrier_hz)


def error_transfer(gain, lsb_phase_s, taps, latency):
    """1 - H(z), the loop's high-pass on the DCO's own noise, as a function of frequency."""
    return lambda frequency_hz: 1.0 - jitter_transfer(frequency_hz, gain, lsb_phase_s, taps, latency)
