import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .loop import Loop, WeightedEdge
from .plant import Analog, Dco, REFERENCE_PERIOD

PHASE_STEP = 500e-12
FREQUENCY_STEP_LSB = 8
RATIO = 16
RESET_RELEASE = 1.5
FIRST_WRITE_EDGE = 5
RELEASE_DELAY = 2

# places of the steps in reference edges after a late-to-early turn, spread
# over limit cycles of 17 to 28 cycles. In this order the model's recovery
# follows an error of its fine LSB about twice as closely as in 0, 5, 10, 15.
DELAYS = (5, 0, 10, 15)
HOLD = 64
HORIZON = 32

# the start eight LSBs off lock pulls the phase well past this
PULL_OFF = 200e-12


class SettlingError(ValueError):
    pass


def enable_edge(writes):
    return FIRST_WRITE_EDGE + len(writes)


def release_edge(writes):
    return enable_edge(writes) + RELEASE_DELAY


@dataclass(frozen=True)
class StepPlan:
    """Phase steps of the settling run, taken by one rule on both sides.

    Step i is armed at reference edge arm_edge + i * hold. Its turn is the
    first reference edge k, at or after the arm edge, at which the retimed
    sign taken at edge k - 1 was late, the one taken at edge k is early and
    the lock flag set at edge k - 1 is up. The reference then moves by
    signs[i] * size_s from edge k + 1 + delays[i] on, that edge being the
    first one moved. The signs alternate from +1 (reference later), so the
    reference is back on its own phase after every second step and a place
    is taken once each way when delays repeat in pairs. The run ends at
    stop_edge, hold edges after the last arm.

    In the transistor deck each step is one more toggle of the select flop
    that picks the reference delayed by size_s. The toggle of step i is
    clocked a quarter period after edge k + delays[i], while both references
    are high, so that edge k + 1 + delays[i] is the first one from the other
    source.
    """

    arm_edge: int
    delays: tuple = DELAYS
    hold: int = HOLD
    size_s: float = PHASE_STEP

    def __post_init__(self):
        if not self.delays or any(not isinstance(d, int) or d < 0 for d in self.delays):
            raise SettlingError("delays must be whole numbers of edges, not negative")
        if self.hold < max(self.delays) + 48:
            raise SettlingError(f"a hold of {self.hold} edges leaves no room for a limit cycle and a recovery")

    @property
    def signs(self):
        return tuple(1 if i % 2 == 0 else -1 for i in range(len(self.delays)))

    def arm(self, i):
        return self.arm_edge + i * self.hold

    @property
    def stop_edge(self):
        return self.arm(len(self.delays) - 1) + self.hold

    def turn(self, i, late_before, late_now, lock_before, k):
        return k >= self.arm(i) and lock_before and late_before and not late_now

    def steps(self, signs, locks, first_edge=0):
        """(edge, sign) of every step that the rule takes on recorded signs and lock flags.

        signs[j] and locks[j] are the retimed sign (+1 late) and the lock flag
        at reference edge first_edge + j.
        """
        if len(signs) != len(locks):
            raise SettlingError(f"{len(signs)} signs against {len(locks)} lock flags")
        steps, i = [], 0
        for j in range(1, len(signs)):
            if i == len(self.delays):
                break
            k = first_edge + j
            if self.turn(i, signs[j - 1] > 0, signs[j] > 0, locks[j - 1], k):
                steps.append((k + 1 + self.delays[i], self.signs[i]))
                i += 1
        return steps


class SteppedAnalog(Analog):
    """The plant with a reference that takes any number of steps.

    The plant shifts its reference from one edge on only. Each cycle is
    therefore run with the shift of its own reference edge, and the feedback
    edges that fall after the half period are moved onto the next edge's
    shift afterwards.
    """

    def step_reference(self, step_s, edge):
        if not hasattr(self, "changes"):
            self.changes = []
        total = self.changes[-1][1] if self.changes else 0.0
        self.changes.append((edge, total + step_s))

    def shift_at(self, edge):
        shift = 0.0
        for first, total in getattr(self, "changes", ()):
            if edge >= first:
                shift = total
        return shift

    def cycle(self, k, band, fine, dco_run, gate, clear):
        now, following = self.shift_at(k), self.shift_at(k + 1)
        self.shift_s, self.shift_from = now, -math.inf
        retimed, count, edges = super().cycle(k, band, fine, dco_run, gate, clear)
        if following == now:
            return retimed, count, edges
        boundary = (k + 0.5) * REFERENCE_PERIOD
        moved = []
        for index, (nearest, error) in enumerate(edges):
            time = nearest * REFERENCE_PERIOD + error + now
            if time >= boundary:
                relative = time - following
                nearest = round(relative / REFERENCE_PERIOD)
                error = relative - nearest * REFERENCE_PERIOD
                if index == len(edges) - 1:
                    self.sample = self.reference_level(relative)
            moved.append((nearest, error))
        return retimed, count, moved


class AlteredDco(Dco):
    """A DCO law moved by shift_lsb fine LSBs and its LSB scaled by scale about centre.

    Code c of a band runs at the measured law's code centre + scale (c +
    shift_lsb - centre), so the lock point moves by shift_lsb of the altered
    LSBs.
    """

    def __init__(self, dco, shift_lsb=0.0, scale=1.0, centre=128.0):
        self.__dict__.update(dco.__dict__)
        self.shift_lsb = float(shift_lsb)
        self.scale = float(scale)
        self.centre = float(centre)

    def frequency(self, band, fine, temp_c):
        code = self.centre + self.scale * (fine + self.shift_lsb - self.centre)
        code = min(max(code, 0.0), 255.0)
        low = min(int(code), 254)
        a = Dco.frequency(self, band, low, temp_c)
        return a + (code - low) * (Dco.frequency(self, band, low + 1, temp_c) - a)


def run_model(parameters, temp_c, writes, plan, stop_edge=None, dco=None, weights=None):
    """The loop model driven edge for edge as the settling run, its steps taken by the plan's rule.

    Returns the loop and the (edge, sign) of each step taken.
    """
    # the loop builds its own plant, which takes the stepped reference by its class
    loop = Loop(parameters, RATIO, temp_c=temp_c, jitter=False, hold_reset=True, dco=dco)
    loop.analog.__class__ = SteppedAnalog
    if weights is not None:
        loop._edge = WeightedEdge(loop.controller.edge_function, weights, loop.packed)
    stop_edge = plan.stop_edge if stop_edge is None else stop_edge
    steps = []
    for k in range(stop_edge + 1):
        if k == math.floor(RESET_RELEASE) + 1:
            loop.set(rst_n=1)
        if 0 <= k - FIRST_WRITE_EDGE < len(writes):
            loop.write(*writes[k - FIRST_WRITE_EDGE])
        if k == enable_edge(writes):
            loop.set(enable=1)

        # the bench's flops see the lock flag and sign of edge k - 1 and the sign of edge k
        i = len(steps)
        if i < len(plan.delays) and loop.signs and plan.turn(i, loop.signs[-1] > 0, loop.bb_late, loop.locks[-1], k):
            edge = k + 1 + plan.delays[i]
            steps.append((edge, plan.signs[i]))
            loop.step_reference(plan.signs[i] * plan.size_s, edge)
        loop.step()
    return loop, steps


def model_series(loop, release):
    """Feedback-edge times and phase errors of the model after the release, as the bench measures them."""
    edges = np.array(sorted(k for k in loop.phase_error if k > release))
    errors = np.array([loop.phase_error[k] for k in edges])
    return edges * REFERENCE_PERIOD + errors, errors


def _close(loop, error_s):
    """Sets the DCO phase at the coming edge k as if the feedback edge nearest k fell error_s after k.

    A late edge is still to come in period k and runs on the codes of edge
    k - 1 here, which moves it by up to about a picosecond for each LSB of code step.
    """
    analog = loop.analog
    frequency = analog.dco.frequency(loop.bands[-1], loop.codes[-1], analog.temp_c)
    if error_s > 0:
        analog.phase = analog.next_fb - error_s * frequency
    else:
        analog.phase = analog.next_fb - analog.n - error_s * frequency


def restart(parameters, temp_c, writes, signs, errors, close, stop, step=None, size_s=PHASE_STEP, dco=None,
            codes=None, weights=None):
    """The loop model restarted at edge close from a recorded run's state and run to edge stop.

    signs[k] is the recorded run's retimed sign (+1 late) taken at reference
    edge k and errors[k] its phase error at the feedback edge nearest edge k
    (a dictionary or sequence indexed by edge). The model's controller is
    driven from reset by the recorded signs up to edge close, so that it
    holds the recorded run's codes and state, its DCO phase is set from the
    recorded error at that edge, and the loop is closed from there, through
    the (edge, sign) step where given. With codes ({edge: fine code}) the
    model's fine code at edge close must be the recorded one. weights gives
    the proportional weights of s(n) to s(n-4) of a run made on another
    filter than the reset one. Returns the loop.
    """
    if close not in errors:
        raise SettlingError(f"no recorded phase error at edge {close}")
    loop = Loop(parameters, RATIO, temp_c=temp_c, jitter=False, hold_reset=True, dco=dco)
    loop.analog.__class__ = SteppedAnalog
    if weights is not None:
        loop._edge = WeightedEdge(loop.controller.edge_function, weights, loop.packed)
    if step is not None:
        loop.step_reference(step[1] * size_s, step[0])
    for k in range(stop + 1):
        if k == math.floor(RESET_RELEASE) + 1:
            loop.set(rst_n=1)
        if 0 <= k - FIRST_WRITE_EDGE < len(writes):
            loop.write(*writes[k - FIRST_WRITE_EDGE])
        if k == enable_edge(writes):
            loop.set(enable=1)
        if k <= close:
            loop.bb_late = 1 if signs[k] > 0 else 0
        if k == close:
            _close(loop, errors[close])
            if errors[close] < 0 and close + 1 < len(signs):
                loop.analog.sample = 1 if signs[close + 1] > 0 else 0
        loop.step()
        if k == close and codes is not None and codes.get(close) != loop.codes[-1]:
            raise SettlingError(f"the model's fine code at edge {close} is {loop.codes[-1]}, "
                                f"the record's {codes.get(close)}")
    return loop


def replay_model(parameters, temp_c, writes, signs, errors, steps, lead=1, horizon=HORIZON, size_s=PHASE_STEP,
                 dco=None, codes=None, weights=None):
    """The loop model restarted lead edges before each step and run through it.

    Returns one series of feedback-edge times and phase errors for each
    step, holding the horizon edges from the step edge on.
    """
    series = []
    for edge, sign in steps:
        loop = restart(parameters, temp_c, writes, signs, errors, edge - lead, edge + horizon, (edge, sign), size_s,
                       dco, codes, weights)
        edges = np.array([k for k in range(edge, edge + horizon) if k in loop.phase_error])
        values = np.array([loop.phase_error[k] for k in edges])
        series.append((edges * REFERENCE_PERIOD + values, values))
    return series


def _centre(errors, span):
    return float(np.mean(errors[-span:]))


def recoveries(times, errors, steps, span, horizon=HORIZON):
    """Recovery time of each step, seconds.

    steps holds (time, sign) of each step, the time being that of the first
    reference edge moved and the sign +1 where the reference moved later. A
    step moves the phase error by -sign times its size, and it has recovered
    when the error first comes back through the limit cycle's centre, the
    mean of the span errors before the step. The crossing is interpolated in
    time and taken from the edges up to the next step or horizon periods on,
    whichever comes first. A step whose error is already past the centre at
    the first moved edge recovers in 0, and one that never comes back gives
    None.
    """
    times, errors = measure._waveform(times, errors)
    if not isinstance(span, int) or span < 2:
        raise measure.MeasureError("span must be a whole number of edges, at least 2")
    if not steps:
        raise measure.MeasureError("no steps")
    starts = [float(time) for time, _ in steps]
    if any(b <= a for a, b in zip(starts, starts[1:])):
        raise measure.MeasureError("step times are not increasing")
    results = []
    for i, (start, sign) in enumerate(steps):
        if sign not in (1, -1):
            raise measure.MeasureError(f"step sign {sign!r} is not +1 or -1")
        first = start - REFERENCE_PERIOD / 2
        before = errors[times < first]
        if before.size < span:
            raise measure.MeasureError(f"step {i}: {before.size} errors before it, fewer than one span of {span}")
        end = start + (horizon - 0.5) * REFERENCE_PERIOD
        if i + 1 < len(steps):
            end = min(end, starts[i + 1] - REFERENCE_PERIOD / 2)
        inside = (times >= first) & (times < end)
        if not np.any(inside):
            raise measure.MeasureError(f"step {i}: no phase error after it")
        moved = -sign * (errors[inside] - _centre(before, span))
        after = times[inside]
        back = np.nonzero(moved <= 0)[0]
        if back.size == 0:
            results.append(None)
        elif back[0] == 0:
            results.append(0.0)
        else:
            j = back[0]
            crossing = after[j - 1] + moved[j - 1] / (moved[j - 1] - moved[j]) * (after[j] - after[j - 1])
            results.append(max(0.0, float(crossing - start)))
    return results


def step_figures(times, errors, steps, span, horizon=HORIZON):
    """Figures of run A: each step's recovery and their mean over every step, in ns."""
    return recovery_figures(recoveries(times, errors, steps, span, horizon))


def recovery_figures(each):
    figures = {"steps_recovered": sum(value is not None for value in each)}
    for i, value in enumerate(each):
        if value is not None:
            figures[f"recovery_a{i}_ns"] = value * 1e9
    if all(value is not None for value in each):
        figures["recovery_a_ns"] = float(np.mean(each)) * 1e9
    return figures


@dataclass
class Record:
    """What the model needs of a settling run to restart at its steps, every key a reference edge.

    signs holds the retimed sign (+1 late) taken at each edge, errors the
    phase error of the feedback edge nearest each edge, codes the fine code
    set at each edge, and steps the (edge, sign) of each step, edge being the
    first reference edge moved. writes are the run's own register writes and
    span its limit-cycle period in edges. weights are the proportional weights
    of a run made on another filter than the RTL's reset one.
    """

    writes: list
    signs: dict
    errors: dict
    codes: dict
    steps: list
    span: int
    weights: tuple = None


def record_of(loop, writes, steps, span):
    """The record of a model run, as a settling run on transistors gives it."""
    signs = dict(enumerate(loop.signs))
    codes = dict(enumerate(loop.codes))
    return Record(list(writes), signs, dict(loop.phase_error), codes, list(steps), span)


def model_steps(parameters, temp_c, record, dco=None, lead=1, horizon=HORIZON):
    """Figures of run A for the model restarted at each step of a record, as step_figures gives them."""
    if not record.steps:
        raise SettlingError("the record holds no step")
    first = release_edge(record.writes) + 1
    missing = [k for k in range(first, record.steps[-1][0] + 1) if k not in record.signs or k not in record.errors]
    if missing:
        raise SettlingError(f"the record has no sign or phase error at {len(missing)} edges, the first {missing[0]}")
    signs = [record.signs.get(k, -1) for k in range(record.steps[-1][0] + 1)]
    series = replay_model(parameters, temp_c, record.writes, signs, record.errors, record.steps, lead, horizon,
                          dco=dco, codes=record.codes, weights=record.weights)
    edges = np.array(sorted(k for k in record.errors if k >= first))
    errors = np.array([record.errors[k] for k in edges])
    times = edges * REFERENCE_PERIOD + errors
    each = []
    for (edge, sign), (after_times, after_errors) in zip(record.steps, series):
        keep = edges < edge
        joined = (np.concatenate([times[keep], after_times]), np.concatenate([errors[keep], after_errors]))
        each.append(recoveries(*joined, [(edge * REFERENCE_PERIOD, sign)], record.span, horizon)[0])
    return recovery_figures(each)


def model_pull_in(parameters, temp_c, record, dco=None, window=PULL_OFF):
    """Pull-in of the model restarted where the record's phase error first leaves +-window, in ns, or None.

    Up to that edge the model holds the record's own state, since an early
    error near zero gives a sign that either detector may take either way.
    The model then runs until the record's first step, or 64 edges past the
    restart without one.
    """
    release = release_edge(record.writes)
    edges = sorted(k for k in record.errors if k > release)
    off = [k for k in edges if abs(record.errors[k]) > window]
    if not off:
        raise SettlingError("the record's phase error never leaves the window after the release")
    close = off[0]
    stop = record.steps[0][0] - 1 if record.steps else close + 64
    missing = [k for k in range(release + 1, close + 1) if k not in record.signs or k not in record.errors]
    if missing:
        raise SettlingError(f"the record has no sign or phase error at {len(missing)} edges, the first {missing[0]}")
    signs = [record.signs.get(k, -1) for k in range(close + 2)]
    loop = restart(parameters, temp_c, record.writes, signs, record.errors, close, stop, dco=dco, codes=record.codes,
                   weights=record.weights)
    joined = [k for k in edges if k < close] + [k for k in sorted(loop.phase_error) if close <= k < stop]
    errors = np.array([record.errors[k] if k < close else loop.phase_error[k] for k in joined])
    times = np.array(joined) * REFERENCE_PERIOD + errors
    value = pull_in(times, errors, release * REFERENCE_PERIOD, window)
    return None if value is None else value * 1e9


def pull_in(times, errors, start, window=PULL_OFF):
    """Time from start until the phase error first comes back through zero after pulling off.

    The first error beyond +-window after start gives the side to which the
    start pulled the phase, and the crossing back through zero after it is
    interpolated in time. Returns None when the error never leaves the window
    or never comes back.
    """
    times, errors = measure._waveform(times, errors)
    measure._positive(window, "window")
    keep = times >= start
    times, errors = times[keep], errors[keep]
    if times.size < 2:
        raise measure.MeasureError(f"{times.size} phase errors after the start")
    off = np.nonzero(np.abs(errors) > window)[0]
    if off.size == 0:
        return None
    first = off[0]
    moved = np.sign(errors[first]) * errors[first:]
    back = np.nonzero(moved <= 0)[0]
    if back.size == 0:
        return None
    j = first + back[0]
    a, b = errors[j - 1], errors[j]
    return float(times[j - 1] + a / (a - b) * (times[j] - times[j - 1]) - start)


def agreement(transistors, model):
    """Model against transistors in percent of the transistor figure, None without both or with a zero."""
    if transistors is None or model is None or not transistors > 0:
        return None
    return 100.0 * abs(model - transistors) / transistors
