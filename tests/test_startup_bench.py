import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "startup.py"
spec = importlib.util.spec_from_file_location("startup_bench", BENCH)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

DEVIATIONS = [0.0, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01]


def linear_errors(*gains):
    """Frequency errors of codes whose frequency falls gain times as fast as vref."""
    return [[-gain * d for gain in gains] for d in DEVIATIONS]


# tolerance of vref

def test_tolerance_of_a_linear_law_is_the_limit_over_its_gain():
    assert startup.tolerance(DEVIATIONS, linear_errors(4.0), 0.01) == pytest.approx(0.0025, rel=1e-9)
    assert startup.tolerance(DEVIATIONS, linear_errors(2.0), 0.01) == pytest.approx(0.005, rel=1e-9)


def test_tolerance_takes_the_worst_code_in_either_order():
    assert startup.tolerance(DEVIATIONS, linear_errors(4.0, 5.0), 0.01) == pytest.approx(0.002, rel=1e-9)
    assert startup.tolerance(DEVIATIONS, linear_errors(5.0, 4.0), 0.01) == pytest.approx(0.002, rel=1e-9)


def test_tolerance_counts_a_frequency_error_of_either_sign():
    rising = [[gain * d for gain in (4.0,)] for d in DEVIATIONS]
    assert startup.tolerance(DEVIATIONS, rising, 0.01) == pytest.approx(0.0025, rel=1e-9)


def test_tolerance_fails_when_no_deviation_reaches_the_limit():
    with pytest.raises(startup.BenchError, match="reaches the limit"):
        startup.tolerance(DEVIATIONS, linear_errors(0.5), 0.01)


def test_tolerance_fails_on_bad_deviations_or_errors():
    with pytest.raises(startup.BenchError, match="start at 0"):
        startup.tolerance([0.001, 0.002, 0.003], [[0.0], [0.01], [0.02]], 0.01)
    with pytest.raises(startup.BenchError, match="start at 0"):
        startup.tolerance([0.0, 0.002, 0.001], [[0.0], [0.01], [0.02]], 0.01)
    with pytest.raises(startup.BenchError, match="one row"):
        startup.tolerance(DEVIATIONS, linear_errors(4.0)[:-1], 0.01)
    ragged = linear_errors(4.0, 5.0)
    ragged[3] = ragged[3][:1]
    with pytest.raises(startup.BenchError, match="one row"):
        startup.tolerance(DEVIATIONS, ragged, 0.01)
    garbled = linear_errors(4.0)
    garbled[2] = [float("nan")]
    with pytest.raises(startup.measure.MeasureError):
        startup.tolerance(DEVIATIONS, garbled, 0.01)
    with pytest.raises(startup.measure.MeasureError):
        startup.tolerance(DEVIATIONS, [["x"]] * len(DEVIATIONS), 0.01)


# settling of vref

def exponential(tau, final=0.88, stop=100e-6, step=10e-9):
    time = np.arange(0.0, stop + step / 2, step)
    return time, final * (1 - np.exp(-time / tau))


def test_settle_time_of_an_exponential():
    time, value = exponential(4e-6)
    expected = 4e-6 * np.log(1 / 0.0025)
    assert startup.settle_time(time, value, 0.88, 0.0025) == pytest.approx(expected, rel=1e-3)
    time, value = exponential(8e-6)
    assert startup.settle_time(time, value, 0.88, 0.0025) == pytest.approx(2 * expected, rel=1e-3)


def test_settle_time_counts_the_last_exit_above_the_final_value():
    time = np.linspace(0.0, 10e-6, 1001)
    value = np.full_like(time, 1.0)
    value[time < 2e-6] = 0.5
    # overshoot of 1 % from 5 to 6 us, beyond a 0.5 % tolerance
    value[(time >= 5e-6) & (time < 6e-6)] = 1.01
    assert startup.settle_time(time, value, 1.0, 0.005) == pytest.approx(6e-6, abs=0.02e-6)


def test_settle_time_fails_when_the_run_ends_outside():
    time, value = exponential(4e-6, stop=10e-6)
    with pytest.raises(startup.BenchError, match="at the end of the run"):
        startup.settle_time(time, value, 0.88, 0.0025)


def test_settle_time_fails_on_garbled_input():
    time, value = exponential(4e-6)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(startup.measure.MeasureError):
        startup.settle_time(time, broken, 0.88, 0.0025)
    with pytest.raises(startup.measure.MeasureError):
        startup.settle_time(time[::-1], value, 0.88, 0.0025)
    with pytest.raises(startup.measure.MeasureError):
        startup.settle_time(time, value, 0.0, 0.0025)
    with pytest.raises(startup.measure.MeasureError):
        startup.settle_time(time[:-1], value, 0.88, 0.0025)


# the operating point's vref in the log

def test_operating_vref_reads_its_line():
    log = "Circuit: x\nvref_op = 8.787446353e-01\nDoing analysis at TEMP = 27\n"
    assert startup.operating_vref(log) == pytest.approx(0.8787446353)


def test_operating_vref_fails_when_missing_twice_or_garbled():
    with pytest.raises(startup.BenchError, match="missing"):
        startup.operating_vref("Doing analysis at TEMP = 27\n")
    with pytest.raises(startup.BenchError, match="missing"):
        startup.operating_vref("vref_op = 0.87\nvref_op = 0.88\n")
    with pytest.raises(startup.BenchError, match="not a number"):
        startup.operating_vref("vref_op = v(xdut.vref)\n")
    with pytest.raises(startup.measure.MeasureError):
        startup.operating_vref("vref_op = -0.1\n")
