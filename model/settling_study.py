import argparse
import json
import math
import time
from pathlib import Path

import numpy as np

from . import controller as registers
from . import measure, settling
from .plant import Dco, REFERENCE_HZ, REFERENCE_PERIOD

WINDOW = 200e-12
WIDE = 400e-12
NEXT_LSB = 0.00075
PAIRED = (0, 0, 5, 5, 10, 10, 15, 15)
CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"


class StudyError(RuntimeError):
    pass


def settling_start(parameters, offset=settling.FREQUENCY_STEP_LSB):
    """Band, lock code and bus writes of a settling run that starts offset fine LSBs above lock."""
    temp_c = parameters["temp_c"]
    dco = Dco.from_parameters(parameters)
    band, _ = dco.settle_point(settling.RATIO * REFERENCE_HZ, temp_c)
    lock = dco.code_for(settling.RATIO * REFERENCE_HZ, band, temp_c)
    start = int(round(lock)) + offset
    return band, lock, [(registers.OVERRIDE, band << 8 | start), (registers.CONTROL, registers.PRESET_MODE)]


def law(parameters, shift_lsb=0.0, scale=1.0):
    """The measured DCO law moved by shift_lsb and its fine LSB scaled by scale about the lock code."""
    _, lock, _ = settling_start(parameters)
    return settling.AlteredDco(Dco.from_parameters(parameters), shift_lsb, scale, lock)


def lsb_scale(parameters, target):
    band, lock, _ = settling_start(parameters)
    return target / Dco.from_parameters(parameters).fine_lsb(band, lock, parameters["temp_c"])


def stepped_run(parameters, shift_lsb=0.0, scale=1.0, delays=settling.DELAYS, hold=settling.HOLD):
    """A model run by the step rule from eight LSBs above lock: the loop, its steps, writes and limit-cycle span."""
    _, _, writes = settling_start(parameters)
    release = settling.release_edge(writes)
    plan = settling.StepPlan(release + 64, tuple(delays), hold)
    run, steps = settling.run_model(parameters, parameters["temp_c"], writes, plan,
                                    dco=law(parameters, shift_lsb, scale))
    if len(steps) != len(plan.delays):
        raise StudyError(f"the run took {len(steps)} of {len(plan.delays)} steps")
    times, errors = settling.model_series(run, release)
    span = measure.limit_cycle_span(errors[(times > run.first_lock * REFERENCE_PERIOD)
                                           & (times < steps[0][0] * REFERENCE_PERIOD)])
    return run, steps, writes, span


def marks(steps):
    return [(edge * REFERENCE_PERIOD, sign) for edge, sign in steps]


# run A

def recovery_restarted(parameters, shift_lsb=0.3, scale=1.0, delays=settling.DELAYS, hold=settling.HOLD,
                       model_scale=None):
    """Mean recovery of a run and of the model restarted from its states, on the same law and on a moved one, ns.

    model_scale, where given, scales the restarted model's fine LSB instead
    of the run's, to show what the measure makes of a wrong loop gain.
    """
    run, steps, writes, span = stepped_run(parameters, 0.0, scale, delays, hold)
    times, errors = settling.model_series(run, settling.release_edge(writes))
    figures = [settling.step_figures(times, errors, marks(steps), span).get("recovery_a_ns")]
    record = settling.record_of(run, writes, steps, span)
    restarted = (0.0, shift_lsb) if model_scale is None else (0.0,)
    for shift in restarted:
        figures.append(settling.model_steps(parameters, parameters["temp_c"], record,
                                            law(parameters, shift, scale)).get("recovery_a_ns"))
    if model_scale is not None:
        figures.append(settling.model_steps(parameters, parameters["temp_c"], record,
                                            law(parameters, 0.0, model_scale)).get("recovery_a_ns"))
    return figures


def recovery_unrestarted(parameters, shift_lsb=0.3, scale=1.0, delays=settling.DELAYS, hold=settling.HOLD):
    """Mean recovery of two runs by the step rule from one start, on the law as measured and moved, ns."""
    figures = []
    for shift in (0.0, shift_lsb):
        run, steps, writes, span = stepped_run(parameters, shift, scale, delays, hold)
        times, errors = settling.model_series(run, settling.release_edge(writes))
        figures.append(settling.step_figures(times, errors, marks(steps), span).get("recovery_a_ns"))
    return figures


def window_single(parameters, shift_lsb=0.3, scale=1.0):
    """Settling after one step at the first turn, one-period average against 200 ps, on two laws, ns."""
    figures = []
    for shift in (0.0, shift_lsb):
        run, steps, writes, span = stepped_run(parameters, shift, scale, (0,), 64)
        times, errors = settling.model_series(run, settling.release_edge(writes))
        value = measure.settling_time(times, errors, WINDOW, span, start=steps[0][0] * REFERENCE_PERIOD)
        figures.append(None if value is None else value * 1e9)
    return figures


def window_restarted(parameters, shift_lsb=0.3, scale=1.0, delays=settling.DELAYS, hold=settling.HOLD):
    """Mean settling over the steps, one-period average against 200 ps, of the model restarted on two laws, ns."""
    run, steps, writes, span = stepped_run(parameters, 0.0, scale, delays, hold)
    release = settling.release_edge(writes)
    times, errors = settling.model_series(run, release)
    horizon = hold - max(delays) - 16
    figures = []
    for shift in (0.0, shift_lsb):
        series = settling.replay_model(parameters, parameters["temp_c"], writes, run.signs, run.phase_error, steps,
                                       horizon=horizon, dco=law(parameters, shift, scale))
        each = []
        for (edge, _), (after_times, after_errors) in zip(steps, series):
            keep = times < (edge - 0.5) * REFERENCE_PERIOD
            joined = np.concatenate([times[keep], after_times]), np.concatenate([errors[keep], after_errors])
            each.append(measure.settling_time(*joined, WINDOW, span, start=edge * REFERENCE_PERIOD))
        figures.append(None if None in each else float(np.mean(each)) * 1e9)
    return figures


def place_mean(parameters, shift_lsb=0.3, scale=1.0, fitted=False):
    """Eight steps by the rule (each place each way) on two laws: the mean over the steps of the error less its
    centre, turned so that every step starts positive, and its first return through zero or, fitted, the time
    constant of an exponential through its first limit-cycle period, ns."""
    figures = []
    for shift in (0.0, shift_lsb):
        run, steps, writes, span = stepped_run(parameters, shift, scale, PAIRED)
        ends = [next_edge for next_edge, _ in steps[1:]] + [run.k - 1]
        horizon = min(settling.HORIZON, *(end - edge for (edge, _), end in zip(steps, ends)))
        responses = []
        for edge, sign in steps:
            before = [run.phase_error[k] for k in range(edge - span, edge)]
            after = np.array([run.phase_error[k] for k in range(edge, edge + horizon)])
            responses.append(-sign * (after - np.mean(before)))
        mean = np.mean(responses, axis=0)
        if fitted:
            head = mean[:span]
            decays = []
            for tau in np.arange(1.0, 40.0, 0.05):
                shape = np.exp(-np.arange(span) / tau)
                decays.append((np.sum((head - head @ shape / (shape @ shape) * shape) ** 2), tau))
            figures.append(min(decays)[1] * REFERENCE_PERIOD * 1e9)
            continue
        back = np.nonzero(mean <= 0)[0]
        if back.size == 0 or back[0] == 0:
            figures.append(None)
            continue
        j = back[0]
        figures.append((j - 1 + mean[j - 1] / (mean[j - 1] - mean[j])) * REFERENCE_PERIOD * 1e9)
    return figures


def place_fit(parameters, shift_lsb=0.3, scale=1.0):
    return place_mean(parameters, shift_lsb, scale, fitted=True)


def recovery_restarted_paired(parameters, shift_lsb=0.3, scale=1.0):
    return recovery_restarted(parameters, shift_lsb, scale, PAIRED)


# run B

def start_runs(parameters, shift_lsb, scale):
    _, _, writes = settling_start(parameters)
    release = settling.release_edge(writes)
    plan = settling.StepPlan(release + 64)
    for shift in (0.0, shift_lsb):
        run, _ = settling.run_model(parameters, parameters["temp_c"], writes, plan, stop_edge=plan.arm_edge,
                                    dco=law(parameters, shift, scale))
        yield run, release, *settling.model_series(run, release)


def pull_in(parameters, shift_lsb=0.3, scale=1.0):
    """Pull-in from eight fine LSBs above lock on the law as measured and moved, ns."""
    figures = []
    for _, release, times, errors in start_runs(parameters, shift_lsb, scale):
        value = settling.pull_in(times, errors, release * REFERENCE_PERIOD)
        figures.append(None if value is None else value * 1e9)
    return figures


def pull_in_restarted(parameters, shift_lsb=0.3, scale=1.0, model_scale=None):
    """Pull-in of a run and of the model restarted from its state at the pull-off, on two laws, ns.

    model_scale, where given, scales the restarted model's fine LSB on the
    second law instead.
    """
    run, release, times, errors = next(start_runs(parameters, 0.0, scale))
    value = settling.pull_in(times, errors, release * REFERENCE_PERIOD)
    figures = [None if value is None else value * 1e9]
    _, _, writes = settling_start(parameters)
    record = settling.record_of(run, writes, [], 2)
    for shift, model in ((0.0, scale), (shift_lsb, scale if model_scale is None else model_scale)):
        figures.append(settling.model_pull_in(parameters, parameters["temp_c"], record, law(parameters, shift, model)))
    return figures


def window_start(parameters, shift_lsb=0.3, scale=1.0, window=WINDOW):
    """Settling from eight fine LSBs above lock, one-period average against +-window, on two laws, ns."""
    figures = []
    for run, release, times, errors in start_runs(parameters, shift_lsb, scale):
        span = measure.limit_cycle_span(errors[times > run.first_lock * REFERENCE_PERIOD])
        value = measure.settling_time(times, errors, window, span, start=release * REFERENCE_PERIOD)
        figures.append(None if value is None else value * 1e9)
    return figures


def window_start_wide(parameters, shift_lsb=0.3, scale=1.0):
    return window_start(parameters, shift_lsb, scale, WIDE)


MEASURES = {
    "one step, average against 200 ps": window_single,
    "eight steps, return of their mean": place_mean,
    "eight steps, exponential fit": place_fit,
    "four steps, mean recovery": recovery_unrestarted,
    "four restarted, average against 200 ps": window_restarted,
    "four restarted, mean recovery": recovery_restarted,
    "eight restarted, mean recovery": recovery_restarted_paired,
    "start, average against 200 ps": window_start,
    "start, average against 400 ps": window_start_wide,
    "start, pull-in": pull_in,
    "start restarted, pull-in": pull_in_restarted,
}


def worst_move(figures):
    """Change of the last figure (moved law) from the one before it (same law), in percent, None where one is missing."""
    if None in figures[-2:]:
        return None
    if figures[-2] == 0:
        return 0.0 if figures[-1] == 0 else math.inf
    return 100 * abs(figures[-1] - figures[-2]) / figures[-2]


def shown(moves):
    if None in moves:
        return "never settles"
    return "from 0" if math.inf in moves else f"{max(moves):.1f}"


def main():
    parser = argparse.ArgumentParser(description="conditioning of the settling measures on the model")
    parser.add_argument("--corners", default="tt,ss,ff")
    args = parser.parse_args()
    started = time.process_time()
    corners = args.corners.split(",")
    cases = {corner: json.loads((CASES / f"settling_{corner}.json").read_text()) for corner in corners}

    # largest change for a 0.3 lsb law shift, in percent, as an rst table
    rows = []
    for name, function in MEASURES.items():
        cells = [name]
        for target in (None, NEXT_LSB):
            for corner in corners:
                scale = 1.0 if target is None else lsb_scale(cases[corner], target)
                cells.append(shown([worst_move(function(cases[corner], shift, scale)) for shift in (0.3, -0.3)]))
        rows.append(cells)
    header = ["Measure"] + corners + [f"{corner} at {NEXT_LSB * 100:g}%" for corner in corners]
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip())
    print(rule)
    for row in rows:
        print("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    print(rule)

    for corner in corners:
        parameters = cases[corner]
        lsb = 100 / lsb_scale(parameters, 1.0)
        recovery = [recovery_restarted(parameters, 0.3, scale)[1]
                    for scale in (1.0, lsb_scale(parameters, NEXT_LSB))]
        print(f"{corner}: fine LSB {lsb:.3f}%, restarted recovery {recovery[0]:.1f} ns ({recovery[1]:.1f} ns at "
              f"{NEXT_LSB * 100:g}%), pull-in {pull_in(parameters)[0]:.1f} ns")
        for model_scale in (0.8, 1.2):
            _, same, other = recovery_restarted(parameters, model_scale=model_scale)
            print(f"  restarted model with {model_scale:g} times the fine LSB: recovery {other:.1f} ns against "
                  f"{same:.1f} ns ({100 * (other - same) / same:+.1f}%)", end="")
            same, other = pull_in_restarted(parameters, 0.0, 1.0, model_scale)[1:]
            print(f", pull-in {other:.1f} ns against {same:.1f} ns ({100 * (other - same) / same:+.1f}%)")
        for delays in (settling.DELAYS, (0, 5, 10, 15)):
            moves = [worst_move(recovery_restarted(parameters, shift, 1.0, delays)) for shift in (0.3, -0.3)]
            gains = [worst_move(recovery_restarted(parameters, 0.0, 1.0, delays, model_scale=scale)) for scale in (0.8, 1.2)]
            run, steps, writes, span = stepped_run(parameters, 0.0, 1.0, delays)
            times, errors = settling.model_series(run, settling.release_edge(writes))
            each = ", ".join(f"{value * 1e9:.0f}" for value in settling.recoveries(times, errors, marks(steps), span))
            print(f"  places {delays}: {max(moves):.1f}% for the law shifts, {min(gains):.1f} to {max(gains):.1f}% "
                  f"for a fine LSB 20% off, steps recovering in {each} ns")
    print(f"cpu seconds: {time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
