import math

import numpy as np

from .loop import REFERENCE_PERIOD


def detector_gain(sigma_s):
    """Bang-bang detector gain, signs per second of phase error, at rms phase error sigma_s."""
    if not sigma_s > 0:
        raise ValueError("rms phase error must be positive")
    return math.sqrt(2.0 / math.pi) / sigma_s


def filter_response(z, taps, latency):
    proportional = sum(tap * z ** -j for j, tap in enumerate(taps))
    integral = 1.0 / (1.0 - 1.0 / z)
    return z ** -latency * (proportional + integral)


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


def integrated_jitter(gain, lsb_phase_s, taps, latency, accumulated_s, low_hz=100e3, high_hz=25e6, points=20000):
    """rms time jitter of the DCO's random walk after the loop, between low_hz and high_hz.

    accumulated_s is the free-running DCO's rms time error gathered over one
    reference period. Its one-sided spectrum is accumulated_s^2 / (Tref 2 pi^2 f^2).
    """
    frequency = np.geomspace(low_hz, high_hz, points)
    error = 1.0 - jitter_transfer(frequency, gain, lsb_phase_s, taps, latency)
    spectrum = accumulated_s ** 2 / (REFERENCE_PERIOD * 2.0 * math.pi ** 2 * frequency ** 2)
    density = np.abs(error) ** 2 * spectrum
    return math.sqrt(float(np.sum((density[1:] + density[:-1]) / 2.0 * np.diff(frequency))))
