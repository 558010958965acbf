import math
import random
from dataclasses import dataclass, replace

import numpy as np

from . import linear
from .loop import REFERENCE_HZ, REFERENCE_PERIOD, Filter, Loop, Settings

FRACTIONS = [i / 8 for i in range(8)]


@dataclass
class LimitCycle:
    pattern: str
    period: float
    code_swing: int
    integral_swing: int
    phase_swing_s: float
    phase_peak_s: float
    sigma_s: float


def locked_loop(settings, dco, fraction=0.0, seed=1, detector=None):
    """Loop started in tracking at band 2, its lock point fraction of an LSB above code 128."""
    dco = replace(dco, frequency_error=-dco.fine_lsb * fraction)
    loop = Loop(settings, dco, detector, seed=seed)
    loop.track_from(dco.anchor_band, 128, 0.0)
    return loop


def sign_period(signs):
    """Mean limit-cycle period in cycles, twice the mean run of equal signs."""
    changes = [i for i in range(1, len(signs)) if signs[i] != signs[i - 1]]
    if len(changes) < 3:
        return 0.0
    return 2.0 * (changes[-1] - changes[0]) / (len(changes) - 1)


def limit_cycle(settings, dco, fraction=0.0, seed=1, settle=1500, span=600, detector=None):
    loop = locked_loop(settings, dco, fraction, seed, detector)
    loop.run(settle + span)
    first = settle
    errors = np.array(loop.errors(first, loop.k - 1))
    offset = loop.detector.offset_s
    signs = loop.signs[first:]
    period = sign_period(signs)
    shown = signs[-int(round(2 * period)):] if period else signs[-24:]
    codes = loop.codes[first:]
    integrals = loop.integrals[first:]
    return LimitCycle(
        pattern="".join("+" if s > 0 else "-" for s in rotate_to_rise(shown)[:max(1, round(period))]),
        period=period,
        code_swing=max(codes) - min(codes),
        integral_swing=max(integrals) - min(integrals),
        phase_swing_s=float(np.ptp(errors)),
        phase_peak_s=float(np.max(np.abs(errors - offset))),
        sigma_s=float(np.sqrt(np.mean((errors - offset) ** 2))),
    )


def rotate_to_rise(signs):
    # start the pattern at its first late sign after an early one
    for i in range(1, len(signs)):
        if signs[i] > 0 and signs[i - 1] < 0:
            return signs[i:]
    return signs


def worst_limit_cycle(settings, dco, seed=1, detector=None):
    cycles = [limit_cycle(settings, dco, f, seed, detector=detector) for f in FRACTIONS]
    return cycles


def tracking_bandwidth(settings, dco, seed=1, detector=None):
    """Worst linearised corner over the lock point's fraction of an LSB, with its sigma."""
    taps = settings.filter.proportional_taps
    latency = settings.filter.latency
    worst = None
    for fraction in FRACTIONS:
        cycle = limit_cycle(settings, dco, fraction, seed, settle=1000, span=3000, detector=detector)
        gain = linear.detector_gain(cycle.sigma_s)
        corner, peaking = linear.bandwidth(gain, dco.lsb_phase(), taps, latency)
        if worst is None or corner > worst[0]:
            worst = (corner, peaking, cycle.sigma_s, fraction)
    return worst


@dataclass
class LockStatistics:
    starts: int
    locked: int
    times: list
    early: int
    dropped: int


def near_lock_starts(settings, dco, starts=1000, seed=7, code_range=4.0, phase_range_s=1e-9,
                     cycles=160, hold=400, window_s=None, detector=None):
    """Tracking from random near-lock states, lock-detection time and the quality of each flag.

    early counts flags raised while the phase error of the last few cycles was
    outside window_s, dropped counts flags lost during the hold that follows.
    """
    draw = random.Random(seed)
    times, early, dropped = [], 0, 0
    for start in range(starts):
        fraction = draw.uniform(-code_range, code_range)
        phase = draw.uniform(-phase_range_s, phase_range_s)
        loop = locked_loop(settings, dco, fraction, seed=seed * 1000 + start, detector=detector)
        loop.analog.start(phase, dco.anchor_band, 128)
        loop.bb_late = loop.analog.retimed
        loop.run(cycles)
        lock_edge = loop.controller.lock_edge
        if lock_edge is None:
            continue
        times.append(lock_edge - loop.controller.tracking_edge)
        if window_s is not None:
            recent = loop.errors(max(0, lock_edge - 4), lock_edge + 1)
            if any(abs(e) > window_s for e in recent):
                early += 1
        loop.run(hold)
        if not all(loop.locks[lock_edge:]):
            dropped += 1
    return LockStatistics(starts, len(times), times, early, dropped)


def false_lock(settings, dco, error=0.2, seeds=range(1, 11), cycles=2000, limit=0.02, detector=None):
    """Lock flags raised while the DCO is more than limit off its target.

    The DCO starts error away, where the phase wraps every few cycles and the
    sign aliases. Handovers may pull the loop in later, and the flags of a true
    lock are not counted. Returns the false flags and all flags.
    """
    false, flags = 0, 0
    for seed in seeds:
        loop = Loop(settings, replace(dco, frequency_error=error), detector, seed=seed)
        loop.track_from(dco.anchor_band, 128, 0.0)
        loop.run(cycles)
        for k in range(1, loop.k):
            if loop.locks[k] and not loop.locks[k - 1]:
                flags += 1
                false += abs(loop.frequency_error(k)) > limit
    return false, flags


def cold_lock(settings, dco, ratios=range(8, 17), seeds=(1, 2, 3), cycles=200, detector=None):
    """Enable to lock flag over N and a spread of DCO anchors, with each run's details."""
    runs = []
    for n in ratios:
        for seed in seeds:
            anchor = random.Random(seed).uniform(-0.03, 0.03)
            run_dco = replace(dco, frequency_error=anchor)
            loop = Loop(replace(settings, n=n), run_dco, detector, seed=seed).enable()
            loop.run(cycles)
            runs.append((n, seed, loop.controller.lock_edge, loop.controller.tracking_edge,
                         loop.controller.sar_code, loop.controller.handovers))
    return runs


def settle_point(dco, target_hz, temp_c):
    """Band and code nearest the middle of the fine range for a frequency."""
    codes = [(abs(dco.code_for(target_hz, band, temp_c) - 128), band) for band in range(len(dco.band_factor))]
    _, band = min(codes)
    return band, round(dco.code_for(target_hz, band, temp_c))


@dataclass
class Ramp:
    peak_error_s: float
    slips: int
    lock_drops: int
    handovers: int
    locked_at_start: bool
    scale: float


def ramp(settings, dco, start_c=-40.0, stop_c=125.0, rate_c_per_s=1e4, seed=1, settle=2000, detector=None):
    target = settings.n * REFERENCE_HZ
    band, code = settle_point(dco, target, start_c)
    loop = Loop(settings, dco, detector, seed=seed)
    loop.record = False
    loop.analog.temp_c = start_c
    loop.temperature = lambda time: start_c
    loop.track_from(band, code, 0.0)
    loop.run(settle)
    locked_at_start = loop.controller.lock

    begin = loop.k * REFERENCE_PERIOD
    duration = abs(stop_c - start_c) / rate_c_per_s
    direction = 1.0 if stop_c > start_c else -1.0
    loop.temperature = lambda time: start_c + direction * rate_c_per_s * min(duration, time - begin)
    handovers = loop.controller.handovers
    peak, slips, drops = 0.0, 0, 0
    last = None
    was_locked = loop.controller.lock
    for _ in range(int(round(duration / REFERENCE_PERIOD))):
        for nearest, error in loop.step():
            peak = max(peak, abs(error))
            if last is not None and nearest != last + 1:
                slips += 1
            last = nearest
        locked = loop.controller.lock
        drops += was_locked and not locked
        was_locked = locked
    return Ramp(peak, slips, drops, loop.controller.handovers - handovers, locked_at_start,
                loop.controller.scale)


def phase_step(settings, dco, step_s=500e-12, window_s=250e-12, span=20, fraction=0.0, seed=1,
               settle=1500, cycles=64, detector=None):
    """Settling after a reference phase step at the first early sign after a late one.

    Returns the settling time in reference cycles, measured on the phase error
    averaged over span cycles, or None when it has not settled.
    """
    from . import measure

    loop = locked_loop(settings, dco, fraction, seed, detector)
    loop.run(settle)
    while not (loop.signs[-2] > 0 and loop.signs[-1] < 0):
        loop.step()
    begin = loop.k
    moment = (begin - 0.5) * REFERENCE_PERIOD
    loop.analog.reference_shift = lambda time: step_s if time >= moment else 0.0
    loop.run(cycles)
    edges = [k for k in range(begin - span, loop.k - 1) if k in loop.phase_error]
    times = [k * REFERENCE_PERIOD + loop.phase_error[k] for k in edges]
    errors = [loop.phase_error[k] for k in edges]
    settled = measure.settling_time(times, errors, window_s, span, start=moment)
    return None if settled is None else settled / REFERENCE_PERIOD


def simulated_transfer(settings, dco, frequencies_hz, amplitude_s, seed=1, settle=1000, periods=12,
                       detector=None):
    """Jitter transfer from a sinusoidal reference phase modulation, magnitude at each frequency."""
    gains = []
    for frequency in frequencies_hz:
        loop = locked_loop(settings, dco, 0.0, seed, detector)
        loop.analog.reference_shift = lambda time: amplitude_s * math.sin(2 * math.pi * frequency * time)
        cycles = int(round(max(periods, 4000 * REFERENCE_PERIOD * frequency) / frequency / REFERENCE_PERIOD))
        loop.run(settle + cycles)
        ks = [k for k in range(settle, settle + cycles) if k in loop.phase_error]
        times = np.array([k * REFERENCE_PERIOD for k in ks])
        output = np.array([loop.phase_error[k] for k in ks]) + amplitude_s * np.sin(2 * np.pi * frequency * times)
        probe = np.exp(-2j * np.pi * frequency * times)
        response = 2 * np.mean(output * probe)
        gains.append(abs(response) / amplitude_s)
    return gains


@dataclass
class Candidate:
    latency: int
    taps: tuple
    bandwidth_hz: float
    noiseless_bandwidth_hz: float
    peaking_db: float
    sigma_s: float
    code_swing: int
    period: float
    phase_peak_s: float


def candidate(latency, taps, dco, detector=None):
    settings = Settings(filter=Filter(latency=latency, proportional_taps=taps))
    quiet = replace(dco, jitter_s=0.0)
    corner, peaking, sigma, _ = tracking_bandwidth(settings, dco, detector=detector)
    quiet_corner = tracking_bandwidth(settings, quiet, detector=detector)[0]
    cycles = worst_limit_cycle(settings, quiet, detector=detector)
    return Candidate(latency, taps, corner, quiet_corner, peaking, sigma,
                     max(c.code_swing for c in cycles), max(c.period for c in cycles),
                     max(c.phase_peak_s for c in cycles))
