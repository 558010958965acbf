from contextlib import contextmanager
from dataclasses import dataclass

import numpy as np

from . import controller as registers
from . import linear, measure
from .loop import Loop
from .plant import REFERENCE_HZ, REFERENCE_PERIOD
from . import rows
from .rows import LOCK_LIMIT, RowError, Tracking, taps_from_register

CHOSEN_TAPS = 0b10011
CANDIDATE_TAPS = [0b00001, 0b00011, 0b00101, 0b01001, 0b10001, 0b00111, 0b01011, 0b10011, 0b10101, 0b11111]


def describe_taps(taps):
    return "+".join(f"s(n-{j})" if j else "s(n)" for j in range(5) if taps >> j & 1)


def locked_loop(parameters, n=16, temp_c=27.0, taps=CHOSEN_TAPS, seed=1, jitter=True, settle=600):
    """A loop after a cold lock, with the gain register's taps set before enable."""
    loop = Loop(parameters, n, seed=seed, temp_c=temp_c, jitter=jitter)
    gain = loop.read(registers.GAIN)
    loop.write(registers.GAIN, gain & ~0x1F | taps).step()
    loop.enable()
    if not loop.run_until(lambda run: run.lock, LOCK_LIMIT):
        raise RowError(f"taps {taps:#07b}: N {n} at {temp_c:g} C never locked")
    loop.run(settle)
    return loop


def sign_period(signs):
    """Mean limit-cycle period in cycles, twice the mean run of equal signs."""
    changes = [i for i in range(1, len(signs)) if signs[i] != signs[i - 1]]
    if len(changes) < 3:
        return 0.0
    return 2.0 * (changes[-1] - changes[0]) / (len(changes) - 1)


@dataclass
class LimitCycle:
    temp_c: float
    taps: int
    period: float
    code_swing: int
    integral_swing: int
    phase_swing_s: float
    phase_peak_s: float
    sigma_s: float
    lsb: float
    locked: bool


def limit_cycle(parameters, n=16, temp_c=27.0, taps=CHOSEN_TAPS, seed=1, jitter=True, span=3000):
    loop = locked_loop(parameters, n, temp_c, taps, seed, jitter)
    first = loop.k
    loop.run(span)
    errors = np.array(loop.errors(first + 1, loop.k - 1)) - loop.analog.offset_s
    codes = loop.codes[first:]
    integrals = loop.integrals[first:]
    lsb = loop.dco.fine_lsb(loop.bands[-1], float(np.mean(integrals)), temp_c)
    return LimitCycle(temp_c, taps, sign_period(loop.signs[first:]), max(codes) - min(codes),
                      max(integrals) - min(integrals), float(np.ptp(errors)), float(np.max(np.abs(errors))),
                      float(np.sqrt(np.mean(errors ** 2))), lsb, all(loop.locks[first:]))


def corner(cycle):
    gain = linear.detector_gain(cycle.sigma_s)
    return linear.bandwidth(gain, cycle.lsb * REFERENCE_PERIOD, taps_from_register(cycle.taps), linear.LATENCY)


def random_jitter(parameters, cycle):
    """Estimated rms jitter from 100 kHz to 25 MHz at 800 MHz, on the limit cycle's own sigma."""
    corner_hz, peaking = corner(cycle)
    state = Tracking(cycle.temp_c, cycle.sigma_s, cycle.lsb, taps_from_register(cycle.taps), cycle.code_swing,
                     corner_hz, peaking)
    return rows.random_jitter(parameters, state)


def period_jitter(cycle, carrier_hz=800e6):
    """Period change from the code swing at the carrier, seconds."""
    return cycle.code_swing * cycle.lsb / carrier_hz


def phase_step(parameters, step_s=500e-12, n=16, temp_c=27.0, seed=1, window_s=200e-12, span=18, cycles=64):
    """Settling in reference cycles after a reference step at the first early sign after a late one."""
    loop = locked_loop(parameters, n, temp_c, seed=seed)
    while not (loop.signs[-2] > 0 and loop.signs[-1] < 0):
        loop.step()
    edge = loop.k
    loop.step_reference(step_s, edge)
    loop.run(cycles)
    edges = [k for k in range(edge - span, loop.k - 1) if k in loop.phase_error]
    times = [k * REFERENCE_PERIOD + loop.phase_error[k] for k in edges]
    errors = [loop.phase_error[k] for k in edges]
    settled = measure.settling_time(times, errors, window_s, span, start=(edge - 0.5) * REFERENCE_PERIOD)
    return None if settled is None else settled / REFERENCE_PERIOD


def false_lock(parameters, error, n=16, temp_c=27.0, seeds=(1, 2, 3), cycles=2000, limit=0.02):
    """Lock flags raised while the integral code's frequency is more than limit off target.

    The loop starts in preset tracking at codes error away from the target,
    where the phase wraps every few cycles and the sign aliases. Returns the
    false flags and all flags.
    """
    false, flags = 0, 0
    for seed in seeds:
        loop = Loop(parameters, n, seed=seed, temp_c=temp_c)
        band, fine = loop.dco.settle_point(n * REFERENCE_HZ * (1.0 + error), temp_c)
        loop.preset(band, fine)
        loop.run(cycles)
        for k in range(1, len(loop.locks)):
            if loop.locks[k] and not loop.locks[k - 1]:
                flags += 1
                false += abs(loop.frequency_error(k)) > limit
    return false, flags


@contextmanager
def gain_taps(taps):
    """model.rows run with the gain register's taps written once reset is released.

    The write takes one reference edge before enable, so a run can end one cycle
    away from the model bench's (cold lock 119 against 118 at tt on the reset taps).
    """

    class Tapped(Loop):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            gain = self.read(registers.GAIN)
            self.write(registers.GAIN, gain & ~0x1F | taps).step()
            if self.read(registers.GAIN) & 0x1F != taps:
                raise RowError(f"taps {taps:#07b}: the gain register did not take the write")

    kept = rows.Loop
    rows.Loop = Tapped
    try:
        yield
    finally:
        rows.Loop = kept


@dataclass
class FilterRows:
    taps: int
    cold_lock: int
    relock: int
    ramp_peak_s: float
    ramp_slips: int
    ramp_drops: int
    bandwidth_hz: float
    peaking_db: float
    rj_s: float


def worst_cycles(values):
    return max(LOCK_LIMIT if value is None else value for value in values)


def filter_rows(parameters, taps):
    """The model bench's worst figures with other taps in the gain register."""
    temperatures = rows.corner_temperatures(parameters)
    with gain_taps(taps):
        locks = [rows.cold_lock(parameters, n, temp_c) for temp_c in temperatures for n in rows.RATIOS]
        relocks = [rows.relock(parameters, n, start_c, stop_c)
                   for start_c, stop_c in rows.drift_pairs(parameters) for n in rows.RATIOS]
        ramps = [rows.ramp(parameters, n, start_c, stop_c) for n in rows.RATIOS
                 for start_c, stop_c in ((rows.TEMPERATURE_LOW, rows.TEMPERATURE_HIGH),
                                         (rows.TEMPERATURE_HIGH, rows.TEMPERATURE_LOW))]
        states = [rows.tracking(parameters, temp_c) for temp_c in temperatures]
    if any(state.taps != taps_from_register(taps) for state in states):
        raise RowError(f"taps {taps:#07b}: tracking ran on other taps")
    return FilterRows(taps, worst_cycles(locks), worst_cycles(relocks), max(ramp.peak_error_s for ramp in ramps),
                      max(ramp.slips for ramp in ramps), max(ramp.lock_drops for ramp in ramps),
                      max(state.corner_hz for state in states), max(state.peaking_db for state in states),
                      max(rows.random_jitter(parameters, state) for state in states))
