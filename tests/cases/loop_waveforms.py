"""Synthetic probe waveforms of the loop bench, in the form that read_wrdata returns."""

import numpy as np

VDD = 1.8
PERIOD = 20e-9
REPLICA = 0.85e-9
RAMP = 10e-12

# the retiming flops between the controller and the dco's pins, about 0.4 ns after the edge
DRIVER = 0.4e-9


def levels(changes, stop, start_level=0.0):
    """Waveform of a logic level from (time, level) changes, with RAMP edges."""
    times, values, level = [0.0], [start_level], start_level
    for time, new in changes:
        times += [time, time + RAMP]
        values += [level, new]
        level = new
    times.append(max(stop, times[-1] + RAMP))
    values.append(level)
    return np.array(times), np.array(values)


def clock(rises, width, stop):
    changes = []
    for rise in rises:
        changes += [(rise, VDD), (rise + width, 0.0)]
    return levels(changes, stop)


def code_pins(prefix, width, changes, stop):
    """Inverted pins of a code, as the controller drives them, from (time, code) changes."""
    signals = {}
    for bit in range(width):
        pin = [(time, 0.0 if (code >> bit) & 1 else VDD) for time, code in changes]
        signals[f"v({prefix}{bit})"] = levels(pin, stop, VDD)
    return signals


def dco_pins(prefix, width, changes, stop, delay=DRIVER):
    """Code at the DCO's pins, true levels, each change delay after the controller's."""
    signals = {}
    for bit in range(width):
        pin = [(time + delay, VDD if (code >> bit) & 1 else 0.0) for time, code in changes]
        signals[f"v({prefix}{bit})"] = levels(pin, stop)
    return signals


def triangle(k):
    # an 18-cycle limit cycle of about 1 ns peak to peak with zero mean
    return 0.6e-9 - 1.2e-9 * np.abs(((k + 4.5) % 18) - 9) / 9


def settling_run(band=5, fine=136, step_cycle=100, flag_cycle=62, flag_drop=None, stepped=True,
                 drift=0.0, drift_cycle=None, slip=None, slip_cycle=120):
    """Runs B and A: released at 9.3 periods, a straight-line pull-in over 50
    cycles from +1 ns, and a -500 ps step at step_cycle that decays in a
    straight line over 30 cycles.

    drift is a relative frequency error of the DCO from drift_cycle on, the
    lock flag's cycle unless given (the phase error grows by drift periods each
    cycle, so a positive drift is a slow DCO), and slip "missing" or "extra" takes a feedback edge away at
    slip_cycle or adds one 7 ns after it."""
    release = 9 * PERIOD + 0.3e-9
    cycles = np.arange(10, step_cycle + 65)
    errors = triangle(cycles) + 1.0e-9 * np.maximum(0.0, 1 - (cycles - 10) / 50)
    if stepped:
        errors -= 0.5e-9 * np.where(cycles >= step_cycle, np.maximum(0.0, 1 - (cycles - step_cycle) / 30), 0.0)
    errors += drift * PERIOD * np.maximum(0, cycles - (flag_cycle if drift_cycle is None else drift_cycle))
    compared = np.arange(1, cycles[-1] + 2) * PERIOD + REPLICA
    feedback = cycles * PERIOD + REPLICA + errors
    stop = compared[-1] + PERIOD / 2
    if slip == "missing":
        feedback = feedback[cycles != slip_cycle]
    elif slip == "extra":
        feedback = np.sort(np.append(feedback, slip_cycle * PERIOD + REPLICA + 7e-9))

    signals = {
        "v(ref)": clock(np.arange(1, cycles[-1] + 2) * PERIOD, PERIOD / 2, stop),
        "v(xpll.xdetector.replica_out)": clock(compared, PERIOD / 2, stop),
        "v(xpll.fb)": clock(feedback, 0.6e-9, stop),
        "v(xpll.run_local)": levels([(release, VDD)], stop),
        "v(xpll.dco_out)": clock(feedback[0] + np.arange(17) * PERIOD / 16, PERIOD / 32, stop),
    }
    flag = [(flag_cycle * PERIOD + 0.4e-9, VDD)]
    if flag_drop is not None:
        flag.append((flag_drop * PERIOD + 0.4e-9, 0.0))
    signals["v(lock)"] = levels(flag, stop)
    signals["v(select)"] = levels([((step_cycle - 1) * PERIOD + 5e-9, VDD)] if stepped else [], stop)
    # the retimed sign, low when late, from the falling edge after each feedback edge
    signals["v(late_n)"] = levels([((k + 0.5) * PERIOD + 1e-9, 0.0 if e > 0 else VDD) for k, e in zip(cycles, errors)],
                                  stop, VDD)
    signals |= code_pins("band_n", 5, [(8 * PERIOD, band)], stop)
    signals |= code_pins("fine_n", 8, [(8 * PERIOD, fine), (11 * PERIOD, fine - 4)], stop)
    signals |= dco_pins("xpll.fine", 8, [(8 * PERIOD, fine), (11 * PERIOD, fine - 4)], stop)
    return signals, errors, release, compared[step_cycle - 1]


def lock_run(fine=136, sign=1.0, count=128, swapped=False, lsb=0.0015, current=-1.5e-3, dco_delay=DRIVER,
             last_cycle=23, flag_cycle=None, slip=None, slip_cycle=20):
    """Run C: released in lock, the fine code stepping through a ++++---- pattern
    and the DCO period shortening by lsb for each code step up (sign -1 lengthens it).
    The DCO takes each code dco_delay after the controller sets it. The lock flag
    rises at flag_cycle, and slip "missing" or "extra" takes the feedback edge of
    slip_cycle away or adds one 7 ns after it."""
    release = 9 * PERIOD + 0.3e-9
    cycles = np.arange(10, last_cycle + 1)
    pattern = np.array([1, 1, 1, 1, -1, -1, -1, -1])
    late = pattern[(cycles - 10) % 8] > 0
    errors = np.where(late, 150e-12, -150e-12)
    codes = fine + np.concatenate([[0], np.cumsum(np.where(late, 1, -1))])
    code_times = np.concatenate([[8 * PERIOD], cycles * PERIOD + 0.5e-9])
    applied_times = code_times + dco_delay
    compared = np.arange(1, cycles[-1] + 2) * PERIOD + REPLICA
    feedback = cycles * PERIOD + REPLICA + errors
    stop = compared[-1] + PERIOD / 2
    pulses = feedback
    if slip == "missing":
        pulses = feedback[cycles != slip_cycle]
    elif slip == "extra":
        pulses = np.sort(np.append(feedback, slip_cycle * PERIOD + REPLICA + 7e-9))

    # dco edges: the period follows the code in force
    edges = [release + 0.3e-9]
    base = 1 / 800e6
    while edges[-1] < stop:
        code = codes[np.searchsorted(applied_times, edges[-1], side="right") - 1]
        edges.append(edges[-1] + base * (1 - sign * lsb * (code - fine)))
    edges = np.array(edges[:-1])

    signals = {
        "v(ref)": clock(np.arange(1, cycles[-1] + 2) * PERIOD, PERIOD / 2, stop),
        "v(xpll.xdetector.replica_out)": clock(compared, PERIOD / 2, stop),
        "v(xpll.fb)": clock(pulses, 0.6e-9, stop),
        "v(xpll.run_local)": levels([(release, VDD)], stop),
        "v(xpll.dco_out)": clock(edges, base / 2, stop),
        "v(lock)": levels([] if flag_cycle is None else [(flag_cycle * PERIOD + 0.4e-9, VDD)], stop),
        "v(xpll.count_gate)": levels([(10 * PERIOD + 0.4e-9, VDD), (18 * PERIOD + 0.4e-9, 0.0)], stop),
        "i(vdd)": (np.array([0.0, stop]), np.array([current, current])),
    }
    shown = ~late if swapped else late
    signals["v(late_n)"] = levels([(t + PERIOD / 2 + 1e-9, 0.0 if s else VDD) for t, s in zip(feedback, shown)], stop, VDD)
    signals |= code_pins("band_n", 5, [(8 * PERIOD, 5)], stop)
    signals |= code_pins("fine_n", 8, list(zip(code_times, codes)), stop)
    signals |= dco_pins("xpll.fine", 8, list(zip(code_times, codes)), stop, dco_delay)
    signals |= code_pins("count_n", 9, [(10 * PERIOD, 0), (18 * PERIOD + 1e-9, count)], stop)
    return signals, edges, codes, compared
