from contextlib import contextmanager
from dataclasses import dataclass, replace

import numpy as np

from . import controller as registers
from . import linear, measure, noise, plant
from .loop import Loop, WeightedEdge
from .plant import REFERENCE_HZ, REFERENCE_PERIOD
from . import rows
from .rows import LOCK_LIMIT, RowError, Tracking

CHOSEN_TAPS = 0b10001
CHOSEN_WEIGHTS = (2, 0, 0, 0, 1)
CANDIDATE_TAPS = [0b00001, 0b00011, 0b00101, 0b01001, 0b10001, 0b00111, 0b01011, 0b10011, 0b10101, 0b11111]


def describe_taps(taps):
    return "+".join(f"s(n-{j})" if j else "s(n)" for j in range(5) if taps >> j & 1)


@dataclass(frozen=True)
class Filter:
    """Proportional weights in LSBs for s(n) to s(n-4), and the plant's code delay in seconds."""

    weights: tuple
    code_delay_s: float = 0.0

    def __post_init__(self):
        if len(self.weights) != 5 or any(w not in range(5) for w in self.weights) or not any(self.weights):
            raise ValueError(f"weights {self.weights}: five LSB counts of 0 to 4, not all zero")
        if not 0 <= self.code_delay_s < REFERENCE_PERIOD:
            raise ValueError(f"code delay {self.code_delay_s} s lies outside one reference period")

    @classmethod
    def of_taps(cls, taps, code_delay_s=0.0):
        return cls(rows.taps_from_register(taps), code_delay_s)

    @property
    def taps(self):
        return sum(1 << j for j, weight in enumerate(self.weights) if weight)

    @property
    def lead_weight(self):
        """The weight register's bit, or None for weights that the RTL cannot take."""
        if self.weights[0] > 2 or max(self.weights[1:]) > 1:
            return None
        return 1 if self.weights[0] == 2 else 0

    @property
    def latency(self):
        return 1.0 + self.code_delay_s / REFERENCE_PERIOD

    def __str__(self):
        terms = []
        for j, weight in enumerate(self.weights):
            if weight:
                term = f"s(n-{j})" if j else "s(n)"
                terms.append(term if weight == 1 else f"{weight}{term}")
        text = "+".join(terms)
        return text if not self.code_delay_s else f"{text} +{self.code_delay_s * 1e9:g} ns"


def filtered_loop(chosen, emulate=False):
    """Loop class with the filter's taps and weight written once reset is released.

    Weights that the weight register cannot take, or every filter with emulate,
    are applied by WeightedEdge on top of the RTL at unit weights. The writes
    take two edges before enable, so a cold lock reads two cycles more than on
    the model bench (128 against 126 at tt on the reset filter).
    """
    emulated = emulate or chosen.lead_weight is None
    lead = 0 if emulated else chosen.lead_weight

    class Filtered(Loop):
        def __init__(self, *args, **kwargs):
            super().__init__(*args, **kwargs)
            gain = self.read(registers.GAIN)
            self.write(registers.GAIN, gain & ~0x1F | chosen.taps).step()
            self.write(registers.WEIGHT, lead).step()
            if self.read(registers.GAIN) & 0x1F != chosen.taps or self.read(registers.WEIGHT) != lead:
                raise RowError(f"{chosen}: the gain or weight register did not take the write")
            if emulated:
                self._edge = WeightedEdge(self.controller.edge_function, chosen.weights, self.packed)

    return Filtered


CHOSEN = Filter(CHOSEN_WEIGHTS)


def as_filter(taps):
    """A Filter as it is, or gain-register taps at unit weights."""
    return taps if isinstance(taps, Filter) else Filter.of_taps(taps)


def locked_loop(parameters, n=16, temp_c=27.0, taps=CHOSEN, seed=1, jitter=True, settle=600):
    """A loop after a cold lock, with the filter written before enable (taps alone run at unit weights)."""
    chosen = as_filter(taps)
    loop = filtered_loop(chosen)(parameters, n, seed=seed, temp_c=temp_c, jitter=jitter)
    loop.enable()
    if not loop.run_until(lambda run: run.lock, LOCK_LIMIT):
        raise RowError(f"{chosen}: N {n} at {temp_c:g} C never locked")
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
    filter: Filter
    period: float
    code_swing: int
    integral_swing: int
    phase_swing_s: float
    phase_peak_s: float
    sigma_s: float
    lsb: float
    locked: bool


def limit_cycle(parameters, n=16, temp_c=27.0, taps=CHOSEN, seed=1, jitter=True, span=3000):
    loop = locked_loop(parameters, n, temp_c, taps, seed, jitter)
    first = loop.k
    loop.run(span)
    errors = np.array(loop.errors(first + 1, loop.k - 1)) - loop.analog.offset_s
    codes = loop.codes[first:]
    integrals = loop.integrals[first:]
    lsb = loop.dco.fine_lsb(loop.bands[-1], float(np.mean(integrals)), temp_c)
    return LimitCycle(temp_c, as_filter(taps), sign_period(loop.signs[first:]), max(codes) - min(codes),
                      max(integrals) - min(integrals), float(np.ptp(errors)), float(np.max(np.abs(errors))),
                      float(np.sqrt(np.mean(errors ** 2))), lsb, all(loop.locks[first:]))


def corner(cycle):
    gain = linear.detector_gain(cycle.sigma_s)
    return linear.bandwidth(gain, cycle.lsb * REFERENCE_PERIOD, cycle.filter.weights, linear.LATENCY)


def random_jitter(parameters, cycle):
    """Estimated rms jitter from 100 kHz to 25 MHz at 800 MHz, on the limit cycle's own sigma."""
    corner_hz, peaking = corner(cycle)
    state = Tracking(cycle.temp_c, cycle.sigma_s, cycle.lsb, cycle.filter.weights, cycle.code_swing,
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


@dataclass
class FilterRows:
    filter: Filter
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


def filter_rows(parameters, chosen):
    """The model bench's worst figures on another filter, written after reset."""
    chosen = as_filter(chosen)
    temperatures = rows.corner_temperatures(parameters)
    with filtered(chosen):
        locks = [rows.cold_lock(parameters, n, temp_c) for temp_c in temperatures for n in rows.RATIOS]
        relocks = [rows.relock(parameters, n, start_c, stop_c)
                   for start_c, stop_c in rows.drift_pairs(parameters) for n in rows.RATIOS]
        ramps = [rows.ramp(parameters, n, start_c, stop_c) for n in rows.RATIOS
                 for start_c, stop_c in ((rows.TEMPERATURE_LOW, rows.TEMPERATURE_HIGH),
                                         (rows.TEMPERATURE_HIGH, rows.TEMPERATURE_LOW))]
    states = [filter_tracking(parameters, temp_c, chosen) for temp_c in temperatures]
    return FilterRows(chosen, worst_cycles(locks), worst_cycles(relocks), max(ramp.peak_error_s for ramp in ramps),
                      max(ramp.slips for ramp in ramps), max(ramp.lock_drops for ramp in ramps),
                      max(state.corner_hz for state in states), max(state.peaking_db for state in states),
                      max(rows.random_jitter(parameters, state) for state in states))


@contextmanager
def filtered(chosen):
    """model.rows and model.noise run on the filter, with the plant's code delay set for its latency."""
    chosen = as_filter(chosen)
    kept = rows.Loop, noise.Loop, plant.CODE_DELAY, linear.LATENCY
    rows.Loop = noise.Loop = filtered_loop(chosen)
    plant.CODE_DELAY = chosen.code_delay_s
    linear.LATENCY = chosen.latency
    try:
        yield
    finally:
        rows.Loop, noise.Loop, plant.CODE_DELAY, linear.LATENCY = kept


def filter_tracking(parameters, temp_c, chosen):
    """rows.tracking on the filter, the corner taken on its weights."""
    chosen = as_filter(chosen)
    with filtered(chosen):
        state = rows.tracking(parameters, temp_c)
        gain = linear.detector_gain(state.sigma_s)
        corner_hz, peaking = linear.bandwidth(gain, state.lsb * REFERENCE_PERIOD, chosen.weights, chosen.latency)
    return replace(state, taps=chosen.weights, corner_hz=corner_hz, peaking_db=peaking)


@dataclass
class Screen:
    filter: Filter
    temp_c: float
    corner_hz: float
    peaking_db: float
    sigma_s: float
    code_swing: int
    linear_s: float
    noiseless_pp_s: float


def screen(parameters, temp_c, chosen):
    """Bandwidth, peaking, linearised jitter and the noiseless limit cycle of a filter at one temperature."""
    state = filter_tracking(parameters, temp_c, chosen)
    linearised = rows.random_jitter(parameters, state)
    with filtered(chosen):
        quiet = noise.quiet_run(parameters, temp_c)
    return Screen(chosen, temp_c, state.corner_hz, state.peaking_db, state.sigma_s, state.code_swing, linearised,
                  quiet.swing_s)


def injected(parameters, temp_c, chosen, seeds=noise.SEEDS, cycles=noise.CYCLES):
    """Injected random jitter of a filter at one temperature, mean over the seeds."""
    with filtered(chosen):
        return noise.random_jitter(parameters, temp_c, seeds, cycles)
