import json
from pathlib import Path

import numpy as np
import pytest

from model import plant, settling, settling_study, studies
from model.loop import Loop
from model.measure import MeasureError
from model.plant import REFERENCE_PERIOD as T

# filter of tests/cases/settling_record.json, made before the reset filter became 2 s(n) + s(n-4)
RECORD_WEIGHTS = (1, 1, 0, 0, 1)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
CORNERS = ("tt", "ss", "ff")
NEXT_LSB = 0.00075


def case(corner, folder=CASES):
    parameters = json.loads((folder / f"settling_{corner}.json").read_text())
    plant.require(parameters, "temp_c", *plant.ANALOG_KEYS)
    return parameters


def triangle(k, swing=300 * PS, period=18):
    return swing - 2 * swing * np.abs((k % period) - period / 2) / (period / 2)


def stepped_series(places, centre=20 * PS, size=500 * PS, cycles=400):
    """A zero-mean triangle limit cycle about centre, broken by steps that each come back through
    the centre exactly quarter periods after them, in a cosine that decays with 3 cycles."""
    k = np.arange(cycles)
    errors = centre + triangle(k)
    steps = []
    for i, (cycle, quarter) in enumerate(places):
        sign = 1 if i % 2 == 0 else -1
        n = np.arange(4 * quarter)
        errors[cycle + n] = centre - sign * size * np.exp(-n / 3) * np.cos(np.pi * n / (2 * quarter))
        steps.append((cycle * T, sign))
    return k * T + errors, errors, steps


# step recovery

def test_recovery_known_answer():
    times, errors, steps = stepped_series([(60, 5), (124, 7), (188, 9), (252, 11)])
    each = settling.recoveries(times, errors, steps, 18)
    # the feedback edge that crosses sits 20 ps (the centre) after its reference edge
    assert each == pytest.approx([n * T + 20 * PS for n in (5, 7, 9, 11)], abs=1 * PS)
    figures = settling.step_figures(times, errors, steps, 18)
    assert figures["recovery_a_ns"] == pytest.approx(8 * T / 1e-9, rel=0.03)
    assert figures["steps_recovered"] == 4
    assert figures["recovery_a1_ns"] == pytest.approx(7 * T / 1e-9, rel=0.03)


def test_recovery_tells_twice_as_slow():
    times, errors, steps = stepped_series([(60, 10), (160, 14), (260, 18), (360, 22)], cycles=480)
    figures = settling.step_figures(times, errors, steps, 18)
    assert figures["recovery_a_ns"] == pytest.approx(16 * T / 1e-9, rel=0.03)


def test_recovery_with_swapped_signs_is_immediate():
    times, errors, steps = stepped_series([(60, 5), (124, 7)])
    swapped = [(time, -sign) for time, sign in steps]
    assert settling.recoveries(times, errors, swapped, 18) == [0.0, 0.0]


def test_recovery_that_never_comes_back():
    times, errors, steps = stepped_series([(60, 5), (124, 7)])
    errors = errors.copy()
    errors[60:124] = 20 * PS - 500 * PS
    assert settling.recoveries(times, errors, steps, 18)[0] is None
    assert "recovery_a_ns" not in settling.step_figures(times, errors, steps, 18)


def test_recovery_looks_no_further_than_the_next_step():
    times, errors, steps = stepped_series([(60, 12), (70, 7)])
    assert settling.recoveries(times, errors, steps, 18)[0] is None


@pytest.mark.parametrize("change", ["nan", "short", "order", "sign", "early", "none", "span"])
def test_recovery_garbled_input_fails(change):
    times, errors, steps = stepped_series([(60, 5), (124, 7)])
    span = 18
    if change == "nan":
        errors = errors.copy()
        errors[100] = np.nan
    elif change == "short":
        errors = errors[:-1]
    elif change == "order":
        steps = steps[::-1]
    elif change == "sign":
        steps = [(steps[0][0], 0)]
    elif change == "early":
        steps = [(10 * T, 1)]
    elif change == "none":
        steps = []
    else:
        span = 1
    with pytest.raises(MeasureError):
        settling.recoveries(times, errors, steps, span)


# pull-in

def pull_in_series(sign=1.0, slope=100 * PS):
    # +50 ps at the first edge, then off to 800 ps and back through zero 16 cycles later,
    # then a limit cycle
    k = np.arange(10, 90)
    errors = triangle(k)
    errors[0] = 50 * PS
    ramp = 800 * PS / slope
    n = np.arange(1, int(2 * ramp) + 1)
    errors[n] = -sign * (800 * PS - np.abs(slope * n - 800 * PS))
    errors[int(2 * ramp) + 1:int(2 * ramp) + 5] = sign * 100 * PS
    return k * T + errors, errors


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pull_in_known_answer(sign):
    times, errors = pull_in_series(sign)
    # the start is 9.3 periods, the error is zero at the feedback edge of cycle 26
    assert settling.pull_in(times, errors, 9.3 * T) == pytest.approx(16.7 * T, abs=1 * PS)


def test_pull_in_tells_twice_as_slow():
    times, errors = pull_in_series(slope=50 * PS)
    assert settling.pull_in(times, errors, 9.3 * T) == pytest.approx(32.7 * T, abs=1 * PS)


def test_pull_in_inside_the_window_or_never_back():
    times, errors = pull_in_series()
    assert settling.pull_in(times, np.clip(errors, -150 * PS, 150 * PS), 9.3 * T) is None
    assert settling.pull_in(times, -np.abs(errors) - 1 * PS, 9.3 * T) is None


@pytest.mark.parametrize("change", ["nan", "short", "window", "late"])
def test_pull_in_garbled_input_fails(change):
    times, errors = pull_in_series()
    start, window = 9.3 * T, 200 * PS
    if change == "nan":
        errors = errors.copy()
        errors[5] = np.inf
    elif change == "short":
        times = times[:-1]
    elif change == "window":
        window = -window
    else:
        start = times[-1] + T
    with pytest.raises(MeasureError):
        settling.pull_in(times, errors, start, window)


@pytest.mark.parametrize("transistors, model, expected", [(100.0, 80.0, 20.0), (80.0, 100.0, 25.0)])
def test_agreement_in_either_order(transistors, model, expected):
    assert settling.agreement(transistors, model) == pytest.approx(expected)


def test_agreement_without_both_figures():
    assert settling.agreement(None, 100.0) is None
    assert settling.agreement(100.0, None) is None
    assert settling.agreement(0.0, 100.0) is None


# step plan

def test_plan_rule_on_recorded_signs():
    plan = settling.StepPlan(10, delays=(0, 3), hold=60)
    signs = [1, 1, -1, -1] * 40
    locks = [1] * len(signs)
    # turns (late at k - 1, early at k) at edges 2, 6, 10, ..., and the second arm is edge 70
    assert plan.steps(signs, locks) == [(11, 1), (74, -1)]
    assert plan.steps(signs, [0] * 20 + [1] * (len(signs) - 20)) == [(23, 1), (74, -1)]
    assert plan.stop_edge == 130
    with pytest.raises(settling.SettlingError):
        plan.steps(signs, locks[:-1])


@pytest.mark.parametrize("delays, hold", [((0, -1), 64), ((0, 20), 64), ((), 64)])
def test_plan_refuses_bad_places(delays, hold):
    with pytest.raises(settling.SettlingError):
        settling.StepPlan(10, delays, hold)


def test_plan_signs_alternate():
    assert settling.StepPlan(10, delays=(0, 0, 5, 5, 9)).signs == (1, -1, 1, -1, 1)


# model

@pytest.fixture(scope="module")
def design():
    return plant.design_parameters()


def locked(parameters, analog_class=None):
    loop = studies.locked_loop(parameters, jitter=False, settle=200)
    if analog_class is not None:
        loop.analog.__class__ = analog_class
    return loop


def test_stepped_plant_repeats_a_single_step(design):
    plain, stepped = locked(design), locked(design, settling.SteppedAnalog)
    for loop in (plain, stepped):
        loop.step_reference(500 * PS, loop.k + 3).run(40)
    edges = range(plain.k - 40, plain.k)
    assert [plain.phase_error[k] for k in edges] == [stepped.phase_error[k] for k in edges]


def test_stepped_plant_steps_back(design):
    once, twice = locked(design, settling.SteppedAnalog), locked(design, settling.SteppedAnalog)
    edge = once.k + 3
    once.step_reference(500 * PS, edge)
    twice.step_reference(500 * PS, edge).step_reference(-500 * PS, edge + 20)
    once.run(30)
    twice.run(30)
    assert twice.phase_error[edge + 19] == once.phase_error[edge + 19]
    assert twice.phase_error[edge + 20] - once.phase_error[edge + 20] == pytest.approx(500 * PS, abs=1 * PS)


def test_altered_law_moves_the_lock_code_and_scales_the_lsb(design):
    dco = plant.Dco.from_parameters(design)
    lock = dco.code_for(800e6, 4, 27.0)
    assert settling.AlteredDco(dco, 0.3, 1.0, lock).code_for(800e6, 4, 27.0) == pytest.approx(lock - 0.3, abs=1e-3)
    half = settling.AlteredDco(dco, 0.0, 0.5, lock)
    assert half.code_for(800e6, 4, 27.0) == pytest.approx(lock, abs=1e-3)
    assert half.fine_lsb(4, lock, 27.0) == pytest.approx(0.5 * dco.fine_lsb(4, lock, 27.0), rel=0.01)


# On the reset filter the restart leaves up to 9 ps, and at one step of this run
# that turns a sign near zero three edges before the end, so the run and its
# restarts take the filter of the record below.
@pytest.fixture(scope="module")
def recorded():
    parameters = case("tt")
    _, _, writes = settling_study.settling_start(parameters)
    plan = settling.StepPlan(settling.release_edge(writes) + 64)
    run, steps = settling.run_model(parameters, parameters["temp_c"], writes, plan, weights=RECORD_WEIGHTS)
    return parameters, writes, run, steps


def test_model_run_steps_by_its_plan(recorded):
    _, writes, run, steps = recorded
    plan = settling.StepPlan(settling.release_edge(writes) + 64)
    assert len(steps) == len(plan.delays)
    assert plan.steps(run.signs, run.locks) == steps


def test_restart_repeats_the_recorded_run(recorded):
    parameters, writes, run, steps = recorded
    series = settling.replay_model(parameters, parameters["temp_c"], writes, run.signs, run.phase_error, steps,
                                   codes=dict(enumerate(run.codes)), weights=RECORD_WEIGHTS)
    for (edge, _), (_, errors) in zip(steps, series):
        recorded_errors = [run.phase_error[k] for k in range(edge, edge + errors.size)]
        assert np.max(np.abs(errors - recorded_errors)) < 10 * PS


def test_restart_refuses_other_codes(recorded):
    parameters, writes, run, steps = recorded
    codes = {k: code + 1 for k, code in enumerate(run.codes)}
    with pytest.raises(settling.SettlingError, match="fine code"):
        settling.replay_model(parameters, parameters["temp_c"], writes, run.signs, run.phase_error, steps[:1],
                              codes=codes, weights=RECORD_WEIGHTS)


def test_restart_needs_every_edge(recorded):
    parameters, writes, run, steps = recorded
    record = settling.record_of(run, writes, steps, 18)
    del record.errors[steps[2][0] - 5]
    with pytest.raises(settling.SettlingError, match="no sign or phase error"):
        settling.model_steps(parameters, parameters["temp_c"], record)


# conditioning on the extracted DCO's measured parameters

@pytest.mark.parametrize("corner", CORNERS)
def test_step_recovery_conditioning(corner):
    parameters = case(corner)
    for shift in (0.3, -0.3):
        own, same, moved = settling_study.recovery_restarted(parameters, shift)
        assert same == pytest.approx(own, rel=0.02)
        assert abs(moved - same) / same < 0.10


@pytest.mark.parametrize("corner", CORNERS)
def test_step_recovery_conditioning_at_the_next_lsb(corner):
    parameters = case(corner)
    scale = settling_study.lsb_scale(parameters, NEXT_LSB)
    for shift in (0.3, -0.3):
        assert settling_study.worst_move(settling_study.recovery_restarted(parameters, shift, scale)) < 10


@pytest.mark.parametrize("corner", CORNERS)
def test_step_recovery_sees_a_wrong_loop_gain(corner):
    parameters = case(corner)
    for model_scale in (0.8, 1.2):
        assert settling_study.worst_move(settling_study.recovery_restarted(parameters, model_scale=model_scale)) > 10


@pytest.mark.xfail(strict=True, reason="listed miss: without the restart from the run's states, the mean recovery "
                                       "over the four steps moves by up to 43.6% at tt, 39.1% at ss and 23.2% at ff "
                                       "for a 0.3 LSB law shift")
def test_step_recovery_conditioning_without_the_restart():
    for corner in CORNERS:
        parameters = case(corner)
        for shift in (0.3, -0.3):
            assert settling_study.worst_move(settling_study.recovery_unrestarted(parameters, shift)) < 10


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("target", [None, NEXT_LSB])
def test_pull_in_conditioning(corner, target):
    parameters = case(corner)
    scale = 1.0 if target is None else settling_study.lsb_scale(parameters, target)
    for shift in (0.3, -0.3):
        assert settling_study.worst_move(settling_study.pull_in(parameters, shift, scale)) < 10
        own, same, moved = settling_study.pull_in_restarted(parameters, shift, scale)
        assert same == pytest.approx(own, rel=0.02)
        assert abs(moved - same) / same < 0.10


# a settling run of the loop bench on behavioural blocks

def behavioural_parameters():
    """The plant on the behavioural DCO's law, the other blocks at their design values."""
    parameters = plant.design_parameters()
    parameters["dco"] = [{"band": band, "fine": fine, "temp_c": temp_c, "hz": 1.44e9 / (1 + 0.10 * band)
                          * (1 + 0.0012 * (fine - 128))}
                         for temp_c in (-40.0, 27.0, 125.0) for band in range(32)
                         for fine in ((*range(0, 256, 32), 255) if band in (0, 8, 16, 24, 31) else (128,))]
    return parameters


def bench_record(edge_shift=0):
    data = json.loads((CASES / "settling_record.json").read_text())
    by_edge = {name: {int(k) + (edge_shift if name == "signs" else 0): v for k, v in data[name].items()}
               for name in ("signs", "errors", "codes")}
    record = settling.Record([tuple(w) for w in data["writes"]], by_edge["signs"], by_edge["errors"],
                             by_edge["codes"], [tuple(step) for step in data["steps"]], data["span"], RECORD_WEIGHTS)
    return record, data["figures"]


def test_model_restarted_on_the_bench_s_law_repeats_its_figures():
    record, figures = bench_record()
    restarted = settling.model_steps(behavioural_parameters(), 27.0, record)
    for i in range(len(record.steps)):
        assert restarted[f"recovery_a{i}_ns"] == pytest.approx(figures[f"recovery_a{i}_ns"], abs=3.0)
    assert restarted["recovery_a_ns"] == pytest.approx(figures["recovery_a_ns"], rel=0.02)
    pull = settling.model_pull_in(behavioural_parameters(), 27.0, record)
    assert pull == pytest.approx(figures["pull_in_b_ns"], rel=0.02)


def test_bench_steps_follow_the_plan_s_rule():
    data = json.loads((CASES / "settling_record.json").read_text())
    last = max(int(k) for k in data["locks"])
    signs = [data["signs"].get(str(k), -1) for k in range(last + 1)]
    locks = [data["locks"].get(str(k), 0) for k in range(last + 1)]
    steps = settling.StepPlan(data["arm_edge"]).steps(signs, locks)
    assert steps == [tuple(step) for step in data["steps"]]
    assert len(steps) == len(settling.DELAYS)


@pytest.mark.parametrize("edge_shift", [1, -1])
def test_signs_one_edge_off_give_other_codes(edge_shift):
    record, _ = bench_record(edge_shift)
    with pytest.raises(settling.SettlingError, match="fine code"):
        settling.model_steps(behavioural_parameters(), 27.0, record)


# the measured parameters themselves

def test_missing_case_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        case("tt", tmp_path)


def test_garbled_case_fails(tmp_path):
    (tmp_path / "settling_tt.json").write_text((CASES / "settling_tt.json").read_text()[:-40])
    with pytest.raises(json.JSONDecodeError):
        case("tt", tmp_path)


@pytest.mark.parametrize("key", ["dco", "restart_residual", "temp_c"])
def test_case_without_a_key_fails(tmp_path, key):
    parameters = case("tt")
    del parameters[key]
    (tmp_path / "settling_tt.json").write_text(json.dumps(parameters))
    with pytest.raises(plant.ParameterError):
        case("tt", tmp_path)


def test_case_with_a_garbled_law_fails():
    parameters = case("tt")
    parameters["dco"][0]["hz"] = "fast"
    with pytest.raises(plant.ParameterError):
        Loop(parameters, 16)
