from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12


# crossings

def test_crossings_rising_and_falling_are_interpolated():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 2.0, 0.0, 2.0]
    assert measure.crossings(time, value, 0.5) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.5, "falling") == pytest.approx([1.75])


def test_crossings_of_a_sampled_sine():
    frequency = 800e6
    time = np.linspace(0.0, 4 / frequency, 801)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time)
    rising = measure.crossings(time, value, 0.9)
    falling = measure.crossings(time, value, 0.9, "falling")
    period = 1 / frequency
    assert rising == pytest.approx([period, 2 * period, 3 * period], abs=1e-4 * period)
    assert falling == pytest.approx([0.5 * period, 1.5 * period, 2.5 * period, 3.5 * period], abs=1e-4 * period)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, float("nan")], [0.0, 1.0]),
    ([1.0, 0.0], [0.0, 1.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_rejects_bad_waveforms(time, value):
    with pytest.raises(MeasureError):
        measure.crossings(time, value, 0.5)


def test_crossings_rejects_an_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# periods and period jitter

def test_periods():
    assert measure.periods([0.0, 1.25, 2.5, 3.76]) == pytest.approx([1.25, 1.25, 1.26])


def test_periods_rejects_one_edge_and_disorder():
    with pytest.raises(MeasureError):
        measure.periods([1.0])
    with pytest.raises(MeasureError):
        measure.periods([0.0, 2.0, 1.0])


@pytest.mark.parametrize("spread", [[1250, 1270, 1240, 1260], [1260, 1240, 1270, 1250]])
def test_period_jitter_in_either_order(spread):
    edges = np.concatenate([[0.0], np.cumsum(spread)]) * PS
    assert measure.period_jitter(edges) == pytest.approx(30 * PS)


def test_period_jitter_keeps_to_its_span():
    spread = [1400, 1250, 1270, 1240, 1260, 1100]
    edges = np.concatenate([[0.0], np.cumsum(spread)]) * PS
    assert measure.period_jitter(edges, edges[1], edges[5]) == pytest.approx(30 * PS)
    assert measure.period_jitter(edges) == pytest.approx(300 * PS)


def test_period_jitter_needs_two_periods():
    with pytest.raises(MeasureError):
        measure.period_jitter([0.0, 1.25 * NS])
    with pytest.raises(MeasureError):
        measure.period_jitter([0.0, 1.25 * NS, 2.5 * NS], 2 * NS, 1 * NS)


# phase error

def test_phase_error_sign_and_nearest_edge():
    reference = np.arange(5) * 20 * NS
    feedback = np.array([0.1, 19.8, 40.3, 59.95, 79.0]) * NS
    times, errors = measure.phase_errors(reference, feedback)
    assert times == pytest.approx(feedback)
    assert errors == pytest.approx(np.array([0.1, -0.2, 0.3, -0.05, -1.0]) * NS)


@pytest.mark.parametrize("offset, expected", [(9.0, 9.0), (11.0, -9.0)])
def test_phase_error_picks_the_nearer_reference_edge(offset, expected):
    reference = np.arange(4) * 20 * NS
    _, errors = measure.phase_errors(reference, [20 * NS + offset * NS])
    assert errors == pytest.approx([expected * NS])


def test_phase_error_leaves_out_edges_beyond_the_reference():
    reference = np.arange(3) * 20 * NS
    times, _ = measure.phase_errors(reference, np.array([-15.0, 0.5, 20.5, 55.0]) * NS)
    assert times == pytest.approx(np.array([0.5, 20.5]) * NS)


def test_phase_error_rejects_bad_edges():
    with pytest.raises(MeasureError):
        measure.phase_errors([], [1 * NS])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 20 * NS], [])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 20 * NS], [5 * NS, 1 * NS])
    with pytest.raises(MeasureError):
        measure.phase_errors([0.0, 20 * NS], [100 * NS])


# settling

def settling_case(sign=1.0):
    # ramp from 1 ns to 0 over ten cycles under a ++-- swing of 0.3 ns
    k = np.arange(40)
    offset = np.maximum(0.0, 1.0 - 0.1 * k)
    swing = np.where(k % 4 < 2, 0.3, -0.3)
    return k * 20 * NS, sign * (offset + swing) * NS


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settling_time_known_answer(sign):
    times, errors = settling_case(sign)
    assert measure.settling_time(times, errors, 0.3 * NS, 4) == pytest.approx(140 * NS)
    assert measure.settling_time(times, errors, 0.6 * NS, 4) == pytest.approx(80 * NS)
    assert measure.settling_time(times, errors, 0.3 * NS, 4, start=50 * NS) == pytest.approx(90 * NS)


def phase_step_case(sign):
    # an 18-cycle triangle swing of about 1 ns peak to peak, then a 500 ps step at cycle
    # 40 that decays in a straight line over 30 cycles, so its span average
    # reaches 200 ps exactly 18 cycles after the step
    k = np.arange(110)
    swing = 0.6 - 1.2 * np.abs(((k + 4.5) % 18) - 9) / 9
    decay = np.where(k >= 40, np.maximum(0.0, 1 - (k - 40) / 30), 0.0)
    return k * 20 * NS, (swing + sign * 0.5 * decay) * NS


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_settling_after_a_phase_step_in_the_limit_cycle(sign):
    times, errors = phase_step_case(sign)
    assert measure.settling_time(times, errors, 0.2 * NS, 18, start=800 * NS) == pytest.approx(360 * NS)
    assert measure.settling_time(times, errors, 0.15 * NS, 18, start=800 * NS) == pytest.approx(420 * NS)


def test_settling_needs_the_whole_limit_cycle_in_the_average():
    times, errors = phase_step_case(-1.0)
    # half a period leaves the swing in the average, which then never stays inside
    assert measure.settling_time(times, errors, 0.2 * NS, 9, start=800 * NS) is None


@pytest.mark.parametrize("pattern, span", [
    ([1, 1, 1, 1, -1, -1, -1, -1], 8),
    ([-1, -1, -1, -1, 1, 1, 1, 1], 8),
    ([1] * 9 + [-1] * 9, 18),
    ([1] * 7 + [-1] * 8, 15),
])
def test_limit_cycle_span(pattern, span):
    errors = np.tile(np.array(pattern, dtype=float), 6)[3:] * 0.4 * NS
    assert measure.limit_cycle_span(errors) == span


def test_limit_cycle_span_of_the_triangle_case():
    _, errors = phase_step_case(1.0)
    assert measure.limit_cycle_span(errors[:40]) == 18


def test_limit_cycle_span_needs_sign_changes():
    with pytest.raises(MeasureError):
        measure.limit_cycle_span(np.r_[np.ones(20), -np.ones(20)])
    with pytest.raises(MeasureError):
        measure.limit_cycle_span([])
    with pytest.raises(MeasureError):
        measure.limit_cycle_span([1.0, -1.0, float("nan"), 1.0, -1.0])


def test_settling_time_inside_from_the_start_and_never():
    times, errors = settling_case()
    assert measure.settling_time(times, errors, 2 * NS, 4) == 0.0
    late = errors.copy()
    late[-4:] = 2 * NS
    assert measure.settling_time(times, late, 0.3 * NS, 4) is None


def test_settling_time_rejects_bad_input():
    times, errors = settling_case()
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 0.0, 4)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 0.3 * NS, 0)
    with pytest.raises(MeasureError):
        measure.settling_time(times[:3], errors[:3], 0.3 * NS, 4)
    with pytest.raises(MeasureError):
        measure.settling_time(times, errors, 0.3 * NS, 4, start=1.0)


# lock decision

def lock_case(outlier_at):
    times = np.arange(20) * 20 * NS
    errors = np.full(20, 0.2 * NS)
    errors[outlier_at] = -1.5 * NS
    return times, errors


@pytest.mark.parametrize("outlier_at, expected", [(2, True), (17, False)])
def test_locked_looks_at_the_last_cycles_only(outlier_at, expected):
    times, errors = lock_case(outlier_at)
    flag = ([0.0, 300 * NS, 400 * NS], [0.0, 1.8, 1.8])
    assert measure.locked(*flag, times, errors, 1.0 * NS, 8) is expected


def test_locked_needs_the_flag_high_at_the_end():
    times, errors = lock_case(2)
    assert not measure.locked([0.0, 300 * NS, 400 * NS], [1.8, 1.8, 0.0], times, errors, 1.0 * NS, 8)


def test_locked_rejects_bad_input():
    times, errors = lock_case(2)
    flag = ([0.0, 400 * NS], [0.0, 1.8])
    with pytest.raises(MeasureError):
        measure.locked(*flag, times[:4], errors[:4], 1.0 * NS, 8)
    with pytest.raises(MeasureError):
        measure.locked([], [], times, errors, 1.0 * NS, 8)
    with pytest.raises(MeasureError):
        measure.locked(*flag, times, errors, -1.0, 8)


# mean value

def test_mean_value_of_a_ramp_and_a_pulse():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.mean_value(time, [0.0, 1.0, 2.0, 3.0, 4.0], 1.0, 3.0) == pytest.approx(2.0)
    assert measure.mean_value(time, [0.0, 1.0, 2.0, 3.0, 4.0], 0.5, 1.5) == pytest.approx(1.0)
    assert measure.mean_value([0.0, 4.0], [-2.0, -2.0], 1.0, 2.5) == pytest.approx(-2.0)
    assert measure.mean_value(time, [0.0, 0.0, 4.0, 0.0, 0.0], 0.0, 4.0) == pytest.approx(1.0)


def test_mean_value_rejects_a_bad_span():
    with pytest.raises(MeasureError):
        measure.mean_value([0.0, 1.0], [1.0, 1.0], 0.5, 0.5)
    with pytest.raises(MeasureError):
        measure.mean_value([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasureError):
        measure.mean_value([0.0, 1.0], [1.0, float("nan")], 0.0, 1.0)


# ngspice wrdata

def test_read_wrdata_pairs_with_names():
    signals = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["ref", "fb"])
    time, ref = signals["ref"]
    assert time == pytest.approx([0.0, 1e-10, 2e-10, 3e-10])
    assert ref == pytest.approx([0.0, 0.9, 1.8, 1.8])
    assert signals["fb"][1] == pytest.approx([1.8, 0.9, 0.0, 0.0])


@pytest.mark.parametrize("name", ["wrdata_named.txt", "wrdata_single.txt"])
def test_read_wrdata_with_vector_names(name):
    signals = measure.read_wrdata(CASES / name)
    assert list(signals) == ["v(ref)", "v(fb)"]
    assert signals["v(ref)"][1] == pytest.approx([0.0, 0.9, 1.8])
    assert signals["v(fb)"][1] == pytest.approx([1.8, 0.9, 0.0])
    assert measure.crossings(*signals["v(fb)"], 0.9, "falling") == pytest.approx([1e-10])


def test_read_wrdata_failures(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(CASES / "wrdata_absent.txt")
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["ref", "fb"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled_first.txt", ["ref", "fb"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_ragged.txt", ["ref", "fb"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_pairs.txt", ["ref", "fb", "lock"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_named.txt", ["v(lock)"])
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(empty)


def test_bisect_of_a_known_edge():
    # 1, 16: 4 passes, 8 fails, 5.657 fails, 4.757 passes
    assert measure.bisect(lambda f: f < 5.0, 1.0, 16.0, 4) == pytest.approx(4.7568, rel=1e-4)


def test_bisect_raises_when_the_lowest_fails():
    with pytest.raises(measure.MeasureError):
        measure.bisect(lambda f: False, 1.0, 16.0, 4)


def test_failed_log_is_seen():
    assert measure.failed_log("Circuit: x\nError: no such vector v(q0)\n")
    assert measure.failed_log("Error: unknown subckt: xdiv_16 divider\n")
    assert measure.failed_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not measure.failed_log("Circuit: x\nNote: Simulation executed from .control section\n")


def test_signoff_environment_reads_the_four_settings(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/x/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/x/cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/x/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert measure.signoff_environment() == ("/x/header.spice", "/x/cells.spice", "/x/run", 1.71)


@pytest.mark.parametrize("name, value", [("SIGNOFF_NETLIST", None), ("SIGNOFF_VDD", "1.8V")])
def test_signoff_environment_missing_or_garbled(monkeypatch, name, value):
    for key, text in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", "d"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(key, text)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    with pytest.raises(measure.MeasureError, match=name if value is None else "could not convert"):
        measure.signoff_environment()
