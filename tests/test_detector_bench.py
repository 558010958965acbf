import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import detector as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PARAMS = {"tref": 1e-9, "fb_first": 3e-9, "fb_second": 0.6e-9, "run_first": 0.4e-9, "run_second": 0.4e-9}


# measure parsing

def test_measures_read_from_log():
    text = "t_fb2               =  4.169389e-08\nbb_second = 1.8e+00 from= 1e-9 to= 2e-9\n"
    values = bench.parse_measures(text, ["t_fb2", "bb_second"])
    assert values == {"t_fb2": 4.169389e-08, "bb_second": 1.8}


def test_missing_measure_raises():
    with pytest.raises(bench.BenchError):
        bench.parse_measures("t_fb2 = 1e-9\n", ["t_fb2", "t_ref2"])


def test_failed_measure_raises_even_with_a_value():
    text = "t_ref2 = 2e-8\nError: measure  t_fb2  when(WHEN) : out of interval\n meas tran t_fb2 failed!\nt_fb2 = 1e-9\n"
    with pytest.raises(bench.BenchError):
        bench.parse_measures(text, ["t_ref2", "t_fb2"])


def test_garbled_measure_raises():
    with pytest.raises(bench.BenchError):
        bench.parse_measures("t_fb2 = nan\n", ["t_fb2"])


def test_logic_level():
    assert bench.logic_level(1.75, 1.8) == 1
    assert bench.logic_level(0.02, 1.8) == 0
    with pytest.raises(bench.BenchError):
        bench.logic_level(0.9, 1.8)


# bisection

@pytest.mark.parametrize("late_above", [True, False])
def test_bisection_finds_threshold_in_both_polarities(late_above):
    threshold = 0.6137e-9
    calls = []

    def decide(x):
        calls.append(x)
        return (x > threshold) == late_above

    low, high, at_low, at_high = bench.bisect(decide, 0.4e-9, 0.8e-9, 1e-12)
    assert low <= threshold <= high
    assert high - low <= 1e-12
    assert at_low != at_high
    assert at_high == late_above
    assert len(calls) <= 2 + math.ceil(math.log2(0.4e-9 / 1e-12))


def test_bisection_without_a_change_raises():
    with pytest.raises(bench.BenchError):
        bench.bisect(lambda x: 1, 0.0, 1.0, 0.01)


def test_bisection_is_bounded_by_count():
    with pytest.raises(bench.BenchError):
        bench.bisect(lambda x: x > 0.3, 0.0, 1.0, 1e-9, max_steps=5)


# waveform measures

def test_crossing_picks_the_requested_edge():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.8, 1.8, 0.0, 0.0]
    assert bench.crossing(times, values, 0.9, rising=True) == pytest.approx(0.5)
    assert bench.crossing(times, values, 0.9, rising=False) == pytest.approx(2.5)
    with pytest.raises(bench.BenchError):
        bench.crossing(times, values, 0.9, rising=True, after=1.0)


def regenerating(start, distance, tau, vdd, toward_high, steps=4000, end=3e-9):
    """Node leaving mid-rail as distance*exp(t/tau), clipped at the rails."""
    times, values = [], []
    for k in range(steps + 1):
        t = end * k / steps
        grow = 0.0 if t < start else distance * math.exp((t - start) / tau)
        v = vdd / 2 + (grow if toward_high else -grow)
        times.append(t)
        values.append(min(max(v, 0.0), vdd))
    return times, values


@pytest.mark.parametrize("toward_high", [True, False])
def test_resolution_time_of_a_known_waveform(toward_high):
    vdd, tau, distance, start = 1.8, 20e-12, 1e-6, 0.5e-9
    times, values = regenerating(start, distance, tau, vdd, toward_high)
    expected = tau * math.log(0.4 * vdd / distance)
    measured = bench.resolution_time(times, values, start, start + 2e-9, vdd)
    assert measured == pytest.approx(expected, rel=0.01)


def test_resolution_time_of_a_settled_node_is_zero():
    assert bench.resolution_time([0.0, 1e-9, 2e-9], [1.8, 1.8, 1.8], 0.5e-9, 1.5e-9, 1.8) == 0.0


def test_unresolved_node_raises():
    times, values = regenerating(0.5e-9, 1e-30, 20e-12, 1.8, True)
    with pytest.raises(bench.BenchError):
        bench.resolution_time(times, values, 0.5e-9, 1.5e-9, 1.8)


def test_garbled_waveform_raises():
    with pytest.raises(bench.BenchError):
        bench.resolution_time([0.0, 1.0], [0.0], 0.0, 1.0, 1.8)
    with pytest.raises(bench.BenchError):
        bench.resolution_time([0.6e-9, 1e-9], [0.0, 0.0], 0.5e-9, 0.9e-9, 1.8)


def test_window_fit_recovers_tau_and_width():
    tau, intercept = 24e-12, -400e-12
    distances = [1e-13, 1e-15, 1e-17, 1e-19]
    resolutions = [intercept - tau * math.log(d) for d in distances]
    fitted_tau, width = bench.fit_window(distances, resolutions, 1e-9)
    assert fitted_tau == pytest.approx(tau, rel=1e-6)
    assert width == pytest.approx(2 * math.exp((intercept - 1e-9) / tau), rel=1e-6)
    reordered_tau, reordered_width = bench.fit_window(distances[::-1], resolutions[::-1], 1e-9)
    assert (reordered_tau, reordered_width) == pytest.approx((fitted_tau, width))


def test_window_fit_rejects_bad_input():
    with pytest.raises(bench.BenchError):
        bench.fit_window([1e-12], [100e-12], 1e-9)
    with pytest.raises(bench.BenchError):
        bench.fit_window([1e-12, 1e-14], [200e-12, 100e-12], 1e-9)
    with pytest.raises(bench.BenchError):
        bench.fit_window([1e-12, 0.0], [100e-12, 200e-12], 1e-9)


def test_wave_file_read(tmp_path):
    path = tmp_path / "run.wave"
    path.write_text(" 0.0 0.0 0.0 1.8\n 1e-9 1.8 1e-9 0.2\n")
    assert bench.load_wave(path) == ([0.0, 1e-9], [1.8, 0.2])
    path.write_text(" 0.0 0.0 0.0\n")
    with pytest.raises(bench.BenchError):
        bench.load_wave(path)
    path.write_text("\n")
    with pytest.raises(bench.BenchError):
        bench.load_wave(path)


# deck assembly

def test_deck_takes_corner_seed_and_timing():
    text = bench.make_deck(bench.DECK.read_text(), "/nowhere/detector.spice",
                           CASES / "detector_header_ss.spice", 125, PARAMS, seed=7, wave_file="run.wave")
    lines = text.splitlines()
    assert lines[1] == f".include {CASES / 'detector_header_ss.spice'}"
    assert lines[2:4] == [".param MC_MM_SWITCH=1", ".option seed=7"]
    assert ".temp 125" in lines
    assert ".include /nowhere/detector.spice" in lines
    assert "fb_second=6e-10" in text
    assert "when v(fb)=0.855 rise=2" in text
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert "wrdata run.wave v(fb) v(xdet.sample_master)" in text


def test_deck_without_header_line_raises():
    template = bench.DECK.read_text().replace("/tmp/dufsar_headers/tt.spice", "/nowhere/models.spice")
    with pytest.raises(bench.BenchError):
        bench.make_deck(template, "/nowhere/detector.spice", CASES / "detector_header_ss.spice", 125, PARAMS)


def test_header_without_vdd_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n")
    with pytest.raises(bench.BenchError):
        bench.header_vdd(header)
