from dataclasses import dataclass

import numpy as np

from . import controller as registers
from . import linear
from .loop import Loop
from .plant import BANDS, FINE_MAX, REFERENCE_HZ, REFERENCE_PERIOD, ParameterError, require

RATIOS = range(8, 17)
TEMPERATURE_LOW = -40.0
TEMPERATURE_HIGH = 125.0
LOCK_LIMIT = 1000
DRIFT_C = 20.0
RAMP_RATE_C_PER_S = 1e4
JITTER_LOW_HZ = 100e3
JITTER_HIGH_HZ = 25e6
JITTER_CARRIER_HZ = 800e6


class RowError(RuntimeError):
    pass


def corner_temperatures(parameters):
    require(parameters, "temp_c")
    return sorted({TEMPERATURE_LOW, float(parameters["temp_c"]), TEMPERATURE_HIGH})


def taps_from_register(gain, weight=0):
    """Proportional weights in LSBs, bit j of the gain register adding s(n - j), s(n) twice with the weight bit."""
    return tuple((gain >> j & 1) * (2 if j == 0 and weight & 1 else 1) for j in range(5))


def lock_cycles(locks, start):
    """Edges from start to the first edge at or after it with the flag up, or None."""
    for k in range(start, len(locks)):
        if locks[k]:
            return k - start
    return None


def slips(nearest_edges):
    """Cycle slips in a run of feedback edges given by their nearest reference edge."""
    total = 0
    for previous, current in zip(nearest_edges, nearest_edges[1:]):
        total += abs(current - previous - 1)
    return total


def headroom_pct(highest_hz, fastest_hz):
    if not (highest_hz > 0 and fastest_hz > 0):
        raise RowError("headroom needs two positive frequencies")
    return 100.0 * (highest_hz / fastest_hz - 1.0)


# cold lock and relock

def cold_lock(parameters, n, temp_c, seed=1, limit=LOCK_LIMIT):
    """Edges from the one that samples enable to the one that raises the lock flag, or None."""
    loop = Loop(parameters, n, seed=seed, temp_c=temp_c)
    loop.record = False
    loop.enable()
    if not loop.run_until(lambda run: run.lock, limit):
        return None
    return loop.k - 1


def relock(parameters, n, start_c, stop_c, seed=1, limit=LOCK_LIMIT, hold=200, stopped=20):
    """Edges from wake to lock after the temperature moves from start_c to stop_c in standby."""
    loop = Loop(parameters, n, seed=seed, temp_c=start_c)
    loop.record = False
    loop.enable()
    if not loop.run_until(lambda run: run.lock, limit):
        raise RowError(f"N {n} at {start_c:g} C never locked before standby")
    loop.run(hold)
    if not loop.lock:
        raise RowError(f"N {n} at {start_c:g} C lost lock before standby")
    loop.set(standby=1).run(stopped)
    if loop.state != registers.STANDBY:
        raise RowError(f"N {n}: standby not entered")
    loop.temp_c = stop_c
    loop.run(stopped)
    loop.set(standby=0)
    wake = loop.k
    if not loop.run_until(lambda run: run.lock, limit):
        return None
    return loop.k - 1 - wake


def drift_pairs(parameters):
    """Start and end temperatures of 20 C of drift each way, kept inside -40 to 125 C."""
    own = float(parameters["temp_c"])
    up = min(own, TEMPERATURE_HIGH - DRIFT_C)
    down = max(own, TEMPERATURE_LOW + DRIFT_C)
    return [(up, up + DRIFT_C), (down, down - DRIFT_C)]


# temperature ramp

@dataclass
class Ramp:
    n: int
    start_c: float
    stop_c: float
    band: int
    fine: int
    peak_error_s: float
    slips: int
    lock_drops: int
    handovers: int
    scale: int
    cycles: int


def handover_start(dco, target_hz, start_c, stop_c, margin=6, reach=2):
    """Band and code that make the ramp hand over before any scale has been learned.

    The band whose code lies nearest inside the edge of the handover window
    that the ramp drives the code to is taken, at least margin LSBs inside
    so that the limit cycle does not reach the edge before the ramp, when
    the ramp will carry its code at least reach LSBs past that edge. Where no
    band does (a DCO that moves less than a band step over the range), the
    band whose code lies nearest outside the window is taken, so that the
    first handover comes at the first lock.
    """
    faster = dco.frequency(BANDS // 2, 128, stop_c) > dco.frequency(BANDS // 2, 128, start_c)
    inside, outside = [], []
    for band in range(BANDS):
        code = dco.code_for(target_hz, band, start_c)
        end = dco.code_for(target_hz, band, stop_c)
        if 64 + margin <= code <= 191 - margin:
            if faster and end <= 64 - reach and band < BANDS - 1:
                inside.append((code, band))
            elif not faster and end >= 191 + reach and band > 0:
                inside.append((-code, band))
        elif 0 <= code < 64 and band < BANDS - 1:
            outside.append((64 - code, band))
        elif 191 < code <= FINE_MAX and band > 0:
            outside.append((code - 191, band))
    if not (inside or outside):
        raise RowError(f"no band at {target_hz / 1e6:.0f} MHz and {start_c:g} C can be made to hand over")
    _, band = min(inside or outside)
    return band, round(dco.code_for(target_hz, band, start_c))


def ramp(parameters, n, start_c, stop_c, rate_c_per_s=RAMP_RATE_C_PER_S, seed=1, limit=LOCK_LIMIT):
    """Temperature ramp from the first lock in preset tracking, with the handover scale at 1."""
    loop = Loop(parameters, n, seed=seed, temp_c=start_c)
    loop.record = False
    band, fine = handover_start(loop.dco, n * REFERENCE_HZ, start_c, stop_c)

    # handover scale at 1, restart bias kept
    bias = loop.read(registers.CALIBRATION) & 0xFF
    loop.write(registers.CALIBRATION, registers.SCALE_ONE << 8 | bias).step()
    if loop.read(registers.CALIBRATION) >> 8 != registers.SCALE_ONE:
        raise RowError("the handover scale did not take the write")
    loop.preset(band, fine)
    if not loop.run_until(lambda run: run.lock, limit):
        raise RowError(f"N {n}: no lock at {start_c:g} C from band {band} fine {fine}")

    cycles = int(round(abs(stop_c - start_c) / rate_c_per_s / REFERENCE_PERIOD))
    change = (stop_c - start_c) / cycles
    analog = loop.analog
    temperature = start_c
    peak, slipped, last = 0.0, 0, None
    handovers, drops = loop.handovers, loop.lock_drops
    step = loop.step
    for _ in range(cycles):
        temperature += change
        analog.temp_c = temperature
        for nearest, error in step():
            if error > peak or -error > peak:
                peak = abs(error)
            if last is not None and nearest != last + 1:
                slipped += abs(nearest - last - 1)
            last = nearest
    return Ramp(n, start_c, stop_c, band, fine, peak, slipped, loop.lock_drops - drops,
                loop.handovers - handovers, loop.read(registers.CALIBRATION) >> 8, cycles)


# lock statistics, bandwidth and random jitter

@dataclass
class Tracking:
    temp_c: float
    sigma_s: float
    lsb: float
    taps: tuple
    code_swing: int
    corner_hz: float
    peaking_db: float


def tracking(parameters, temp_c, n=16, seed=1, settle=600, span=4000, limit=LOCK_LIMIT):
    """rms phase error at the detector in lock at N, with the loop's linearised corner at that error."""
    require(parameters, "phase_noise")
    loop = Loop(parameters, n, seed=seed, temp_c=temp_c)
    loop.enable()
    if not loop.run_until(lambda run: run.lock, limit):
        raise RowError(f"N {n} at {temp_c:g} C never locked")
    loop.run(settle)
    first = loop.k
    loop.run(span)
    if not all(loop.locks[first:]):
        raise RowError(f"N {n} at {temp_c:g} C lost lock while the phase error was taken")
    errors = np.array(loop.errors(first + 1, loop.k - 1)) - loop.analog.offset_s
    sigma = float(np.sqrt(np.mean(errors ** 2)))
    band = loop.bands[-1]
    mean_code = float(np.mean(loop.integrals[first:]))
    lsb = loop.dco.fine_lsb(band, mean_code, temp_c)
    taps = taps_from_register(loop.read(registers.GAIN), loop.read(registers.WEIGHT))
    gain = linear.detector_gain(sigma)
    corner, peaking = linear.bandwidth(gain, lsb * REFERENCE_PERIOD, taps, linear.LATENCY)
    codes = loop.codes[first:]
    return Tracking(temp_c, sigma, lsb, taps, max(codes) - min(codes), corner, peaking)


def random_jitter(parameters, state, low_hz=JITTER_LOW_HZ, high_hz=JITTER_HIGH_HZ, at_hz=JITTER_CARRIER_HZ):
    """Estimate of the rms jitter at at_hz from the measured noise sources and the linearised loop."""
    require(parameters, "phase_noise")
    noise = parameters["phase_noise"]
    try:
        sources = {name: {"white": float(source["white"]), "flicker": float(source["flicker"])}
                   for name, source in noise["sources"].items()}
        carrier = float(noise["carrier_hz"])
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise ParameterError(f"phase_noise: garbled ({error})") from None
    if not sources:
        raise ParameterError("phase_noise: no source")
    gain = linear.detector_gain(state.sigma_s)
    shaping = linear.error_transfer(gain, state.lsb * REFERENCE_PERIOD, state.taps, linear.LATENCY)
    return linear.integrated_jitter(lambda f: linear.free_running_noise(f, sources, carrier, at_hz),
                                    shaping, at_hz, low_hz, high_hz)


# headroom of the counter and the divider

@dataclass
class Headroom:
    counted_hz: float
    counted_at: tuple
    divided_hz: float
    divided_at: tuple


def search_frequencies(parameters, temperatures, ratios=RATIOS, seed=1):
    """Fastest frequency that the searches present to the counter and to the divider.

    Each acquisition is run, and every trial while the counter's gate is high
    is taken for the counter. The fine search can visit any code of the band
    that the coarse search chose, so code 255 of that band is taken for both.
    """
    counted = (0.0, None)
    divided = (0.0, None)
    for temp_c in temperatures:
        for n in ratios:
            loop = Loop(parameters, n, seed=seed, temp_c=temp_c)
            loop.enable()
            fine_band = None
            for _ in range(LOCK_LIMIT):
                loop.step()
                packed = loop.packed
                state = loop.states[-1]
                if state in (registers.INIT, registers.COARSE, registers.FINE) and packed >> 20 & 1:
                    frequency = loop.dco.frequency(packed & 0x1F, packed >> 5 & 0xFF, temp_c)
                    if frequency > counted[0]:
                        counted = (frequency, (n, temp_c, packed & 0x1F, packed >> 5 & 0xFF))
                if state == registers.FINE:
                    fine_band = packed & 0x1F
                if state in (registers.PULL_IN, registers.LOCKED, registers.ERROR):
                    break
            if fine_band is None:
                raise RowError(f"N {n} at {temp_c:g} C never reached the fine search")
            top = loop.dco.frequency(fine_band, FINE_MAX, temp_c)
            if top > divided[0]:
                divided = (top, (n, temp_c, fine_band, FINE_MAX))
            if top > counted[0]:
                counted = (top, (n, temp_c, fine_band, FINE_MAX))
    return Headroom(counted[0], counted[1], divided[0], divided[1])


def temperature_grid(step_c=5.0):
    count = int(round((TEMPERATURE_HIGH - TEMPERATURE_LOW) / step_c))
    return [TEMPERATURE_LOW + i * step_c for i in range(count + 1)]


