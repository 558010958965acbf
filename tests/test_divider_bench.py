import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import divider as bench  # noqa: E402
from model.measure import MeasureError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 1e-9
RAMP = 20e-12


def pulses(time, rises, falls):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += VDD * np.clip((time - rise) / RAMP + 0.5, 0, 1)
        value -= VDD * np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return value


def deck_run(ratio, delay=100e-12, first=None, after_restart=None, width=2, while_stopped=()):
    """Waveforms shaped like the deck's: a release, a stop, a restart.

    first and after_restart are the clk edge numbers on which fb rises in each part.
    """
    first = [ratio, 2 * ratio] if first is None else first
    after_restart = [ratio, 2 * ratio, 3 * ratio] if after_restart is None else after_restart
    stop, hold = 2 * ratio + 3, 5
    start0 = 1e-9
    start1 = start0 + (stop + hold) * PERIOD
    edges0 = start0 + PERIOD * np.arange(stop + 1)
    edges1 = start1 + PERIOD * np.arange(3 * ratio + 4)
    clk_edges = np.concatenate([edges0, edges1])
    time = np.arange(0, edges1[-1] + 2 * PERIOD, 1e-12)
    clk = pulses(time, clk_edges, clk_edges + PERIOD / 2)
    run = pulses(time, [start0 - 0.3e-9, start1 - 0.3e-9], [start0 + (stop - 0.7) * PERIOD, time[-1] + 1])
    fb_rises = [edges0[k] + delay for k in first] + [edges1[k] + delay for k in after_restart]
    fb_rises += [start0 + t for t in while_stopped]
    fb_rises.sort()
    fb = pulses(time, fb_rises, [t + width * PERIOD for t in fb_rises])
    return {"v(clk)": (time, clk), "v(fb)": (time, fb), "v(run)": (time, run)}


# edge numbering

def test_edge_numbers_count_from_the_first_edge():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert bench.edge_numbers(edges, [1.5, 3.2, 4.0, 0.5]) == [0, 2, 3, -1]


def test_segment_on_time_has_no_fault():
    assert bench.check_segment([8, 16, 24], [10, 18, 26], 8, 27) == []
    assert bench.check_segment([8, 16, 24], [10, 18], 8, 25) == []


@pytest.mark.parametrize("rises, falls", [
    ([7, 15, 23], [9, 17, 25]),         # first edge counted as one
    ([9, 18, 27], [11, 20, 29]),        # one edge late
    ([8, 16], [10, 18]),                # a pulse missing
    ([8, 12, 16, 24], [10, 14, 18, 26]),  # a pulse too many
    ([-1, 8, 16, 24], [1, 10, 18, 26]),   # fired ahead of edge 0
    ([10, 18, 26], [8, 16, 24]),        # rising and falling swapped
    ([8, 16, 24], [9, 17, 25]),         # high for one edge only
])
def test_segment_faults(rises, falls):
    assert bench.check_segment(rises, falls, 8, 27)


# whole run

@pytest.mark.parametrize("delay", [100e-12, 200e-12])
def test_run_on_time_gives_its_delay(delay):
    result = bench.analyse(deck_run(5, delay=delay), 5, VDD)
    assert result["faults"] == []
    assert result["delays"] == pytest.approx(np.full(5, delay), abs=0.5e-12)


def test_run_with_fb_on_the_edge_before_fails():
    result = bench.analyse(deck_run(5, after_restart=[4, 9, 14]), 5, VDD)
    assert len(result["faults"]) == 1 and "restart" in result["faults"][0]


def test_run_with_a_narrow_pulse_fails():
    assert bench.analyse(deck_run(5, width=1), 5, VDD)["faults"]


def test_fb_rising_while_stopped_fails():
    result = bench.analyse(deck_run(5, while_stopped=[15.5e-9]), 5, VDD)
    assert any("run was low" in fault for fault in result["faults"])


def test_run_checked_against_the_wrong_ratio_fails():
    assert bench.analyse(deck_run(6), 5, VDD)["faults"]


def test_missing_signal_raises():
    signals = deck_run(5)
    del signals["v(run)"]
    with pytest.raises(MeasureError):
        bench.analyse(signals, 5, VDD)


def test_run_that_never_restarts_raises():
    signals = deck_run(5)
    time, _ = signals["v(run)"]
    signals["v(run)"] = (time, pulses(time, [0.7e-9], [time[-1] + 1]))
    with pytest.raises(MeasureError):
        bench.analyse(signals, 5, VDD)


def test_garbled_waveform_file_raises():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "divider_garbled.txt", bench.SIGNALS)


# fb levels

def test_fb_levels_find_a_glitch_and_a_dip():
    time = np.arange(0, 10e-9, 1e-12)
    fb = pulses(time, [2e-9], [6e-9])
    fb[(time > 4e-9) & (time < 4.05e-9)] = VDD - 0.3
    fb[(time > 8e-9) & (time < 8.05e-9)] = 0.2
    levels = bench.fb_levels(time, fb, VDD)
    assert levels["low_peak"] == pytest.approx(0.2)
    assert levels["high_dip"] == pytest.approx(VDD - 0.3)


def test_rise_time_of_a_known_ramp():
    time = np.arange(0, 4e-9, 1e-12)
    fb = pulses(time, [1e-9], [3e-9])
    # pulses ramps over RAMP, so 10 to 90% takes 0.8 RAMP
    assert bench.rise_time(time, fb, VDD) == pytest.approx(0.8 * RAMP, abs=0.5e-12)


def test_rise_time_without_an_edge_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        bench.rise_time(time, np.zeros_like(time), VDD)


# power and pin charge

def test_average_power_of_a_known_load():
    time = np.linspace(0, 10e-9, 1001)
    current = -1e-3 - 0.5e-3 * np.sin(2 * np.pi * 1e9 * time)
    assert bench.average_power(time, current, VDD, 2e-9, 7e-9) == pytest.approx(1.8e-3, rel=1e-4)
    assert bench.average_power(time, -current, VDD, 2e-9, 7e-9) == pytest.approx(-1.8e-3, rel=1e-4)


def test_power_window_outside_the_run_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        bench.average_power(time, np.zeros_like(time), VDD, 5e-9, 11e-9)


def test_pin_capacitance_of_known_charge_pulses():
    time = np.arange(0, 10e-9, 1e-12)
    edges = [2e-9, 3e-9, 4e-9]
    current = np.zeros_like(time)
    for edge in edges:
        # 9 fC in over 50 ps, and a smaller charge out half a period later
        current[(time >= edge) & (time < edge + 50e-12)] += 9e-15 / 50e-12
        current[(time >= edge + 0.5e-9) & (time < edge + 0.55e-9)] -= 4e-15 / 50e-12
    assert bench.pin_capacitance(time, current, edges, PERIOD, VDD) == pytest.approx(5e-15, rel=0.01)


def test_pin_capacitance_without_edges_raises():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError):
        bench.pin_capacitance(time, np.zeros_like(time), [], PERIOD, VDD)


# frequency search

def test_highest_correct_stops_at_the_first_failure_in_either_order():
    sweep = [(1.6e9, True), (1.68e9, True), (1.76e9, False), (1.85e9, True)]
    assert bench.highest_correct(dict(sweep)) == 1.68e9
    assert bench.highest_correct(dict(reversed(sweep))) == 1.68e9


def test_highest_correct_when_nothing_passes():
    assert bench.highest_correct({1.6e9: False, 1.52e9: False}) is None
    with pytest.raises(MeasureError):
        bench.highest_correct({})


# deck

def test_deck_takes_corner_frequency_and_ratios(tmp_path):
    path = tmp_path / "deck.spice"
    bench.write_deck(path, "/x/ss.spice", 125, 1.25e9, [16], 1.71)
    text = path.read_text()
    assert ".include /x/ss.spice\n.param vdd=1.71\n" in text
    assert "\n.temp 125\n" in text
    assert "\n.param fclk=1.25e+09 ratio=8" in text
    assert "\nforeach ratio 16\n" in text
    assert f".include {bench.NETLIST}" in text


def test_changed_deck_raises(tmp_path, monkeypatch):
    changed = tmp_path / "changed.spice"
    changed.write_text(bench.DECK.read_text().replace(".temp 27", ".temp 25"))
    monkeypatch.setattr(bench, "DECK", changed)
    with pytest.raises(bench.BenchError):
        bench.write_deck(tmp_path / "deck.spice", "/x/tt.spice", 27, 1.6e9, [8], 1.8)


# short runs of highest_frequency

def fast_signals(ratios, first=None, width=2, release=1e-9):
    """One release of run, then clk for each copy and fb on the edges given (every multiple of N by default)."""
    time = np.arange(0, release + (2 * max(ratios) + 6) * PERIOD, 5e-12)
    edges = release + 0.3e-9 + PERIOD * np.arange(2 * max(ratios) + 4)
    signals = {"v(run)": (time, pulses(time, [release], [time[-1] + 1]))}
    for ratio in ratios:
        fired = (first or {}).get(ratio, list(range(ratio, edges.size, ratio)))
        rises = [edges[k] + 100e-12 for k in fired]
        signals[f"v(clk_{ratio})"] = (time, pulses(time, edges, edges + PERIOD / 2))
        signals[f"v(fb_{ratio})"] = (time, pulses(time, rises, [t + width * PERIOD for t in rises]))
    return signals


def test_fast_run_on_time_has_no_fault():
    assert bench.fast_faults(fast_signals((16, 8)), (16, 8), VDD) == []


def test_fast_run_with_one_copy_late_names_it():
    faults = bench.fast_faults(fast_signals((16, 8), first={16: [17, 33]}), (16, 8), VDD)
    assert len(faults) == 1 and faults[0].startswith("N = 16:")
    faults = bench.fast_faults(fast_signals((8, 16), first={8: [8, 16, 32]}), (8, 16), VDD)
    assert len(faults) == 1 and faults[0].startswith("N = 8:")


def test_fast_run_with_narrow_fb_fails():
    assert bench.fast_faults(fast_signals((8,), width=1), (8,), VDD)


def test_fast_run_without_a_copy_raises():
    signals = fast_signals((16,))
    with pytest.raises(MeasureError):
        bench.fast_faults(signals, (16, 8), VDD)


def test_fast_run_without_release_raises():
    signals = fast_signals((8,))
    time, _ = signals["v(run)"]
    signals["v(run)"] = (time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        bench.fast_faults(signals, (8,), VDD)


def test_bisect_stays_within_its_resolution():
    edge = 1.83e9
    found = bench.bisect(lambda f: f <= edge, bench.FAST_LOWEST, bench.FAST_HIGHEST, bench.FAST_STEPS)
    step = (bench.FAST_HIGHEST / bench.FAST_LOWEST) ** (1 / 2 ** bench.FAST_STEPS)
    assert edge / step <= found <= edge


def test_fast_deck_has_a_copy_for_each_ratio(tmp_path):
    path = tmp_path / "deck.spice"
    bench.fast_deck(path, "/x/ff.spice", "/x/cells.spice", 1.89, 2e9, (16, 8))
    text = path.read_text()
    assert ".include /x/ff.spice\n" in text and ".include /x/cells.spice\n" in text
    assert "xdiv_16 vdd_div 0 clk_16 run n5_16 n4_16 n3_16 n2_16 n1_16 n0_16 fb_16 divider" in text
    assert "xclk_8 clk_src 0 0 vdd vdd clk_8 sky130_fd_sc_hd__inv_4\ncclk_wire_8 clk_8 0 1.6e-14\n" in text
    # 16 is 010000 and 8 is 001000, through inverting drivers
    assert "vn4_16 n4_src_16 0 0.0\n" in text and "vn3_16 n3_src_16 0 1.89\n" in text
    assert "vn3_8 n3_src_8 0 0.0\n" in text and "vn4_8 n4_src_8 0 1.89\n" in text


def test_corner_header_swaps_the_passives(tmp_path):
    path = bench.corner_header(tmp_path / "ss.spice", "ss", 125, 1.71, "high")
    text = path.read_text()
    assert "parameters_fet_ss.spice" in text and "res_high__cap_high.spice" in text
    assert "res_typical" not in text and text.endswith(".temp 125\n.param vdd=1.71\n")


def test_corner_header_of_an_unknown_process_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.corner_header(tmp_path / "x.spice", "nokit", 27, 1.8)
