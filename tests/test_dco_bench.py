import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parent.parent / "benches" / "dco.py"
spec = importlib.util.spec_from_file_location("dco_bench", BENCH)
dco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dco)


def sine(freq, cycles=30, steps=64, vdd=1.8, phase=0.0):
    time = np.arange(cycles * steps + 1) / (freq * steps)
    voltage = vdd / 2 * (1 + np.sin(2 * np.pi * freq * time + phase))
    return time, voltage


def grid(f0=1200.0, fixed=500.0, unit=0.1):
    """f(band, fine) = f0 (fixed + fine) / (fixed + 128) / (1 + unit band), in MHz."""
    return {(band, fine): f0 * (fixed + fine) / (fixed + 128) / (1 + unit * band)
            for band in range(32) for fine in (0, 128, 255)}


# edges and frequency

def test_rising_edges_interpolate_and_ignore_falling_edges():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    voltage = np.array([0.0, 1.0, 0.0, 0.0, 2.0, 0.0])
    edges = dco.rising_edges(time, voltage, 0.5)
    assert edges == pytest.approx([0.5, 3.25])


def test_errors_are_the_shared_measurement_error():
    # the loop bench catches measure.MeasureError around its own dco runs
    with pytest.raises(dco.measure.MeasureError):
        dco.rising_edges([0.0, 1.0], [0.0], 0.5)


def test_measure_wave_known_frequency_and_current():
    time, voltage = sine(800e6)
    current = np.full_like(time, 500e-6)
    hz, amps = dco.measure_wave(time, voltage, current, 1.8)
    assert hz == pytest.approx(800e6, rel=1e-4)
    assert amps == pytest.approx(500e-6, rel=1e-3)


def test_measure_wave_skips_start_up_edges():
    slow_time, slow_voltage = sine(400e6, cycles=3)
    fast_time, fast_voltage = sine(1000e6, cycles=30, phase=0.0)
    time = np.concatenate([slow_time, slow_time[-1] + fast_time[1:]])
    voltage = np.concatenate([slow_voltage, fast_voltage[1:]])
    hz, _ = dco.measure_wave(time, voltage, np.zeros_like(time), 1.8)
    assert hz == pytest.approx(1000e6, rel=1e-3)


def test_measure_wave_current_sign_and_scale():
    time, voltage = sine(500e6)
    current = 1e-3 * (1 + np.sin(2 * np.pi * 500e6 * time))
    _, amps = dco.measure_wave(time, voltage, current, 1.8)
    assert amps == pytest.approx(1e-3, rel=1e-3)


def test_measure_wave_too_few_edges_raises():
    time, voltage = sine(800e6, cycles=12)
    with pytest.raises(dco.MeasurementError):
        dco.measure_wave(time, voltage, np.zeros_like(time), 1.8)


def test_measure_wave_coarse_steps_raise():
    time, voltage = sine(800e6, steps=30)
    with pytest.raises(dco.MeasurementError):
        dco.measure_wave(time, voltage, np.zeros_like(time), 1.8)


@pytest.mark.parametrize("damage", ["nan", "time", "current"])
def test_measure_wave_garbled_input_raises(damage):
    time, voltage = sine(800e6)
    current = np.zeros_like(time)
    if damage == "nan":
        voltage[100] = np.nan
    elif damage == "time":
        time[200] = time[199]
    else:
        current = current[:-5]
    with pytest.raises(dco.MeasurementError):
        dco.measure_wave(time, voltage, current, 1.8)


def test_read_wave_rejects_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 0\n1 1 1\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_wave(path)
    path.write_text("0 0 0 x\n1 1 1 2\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_wave(path)
    with pytest.raises(dco.MeasurementError):
        dco.read_wave(tmp_path / "missing.txt")


def test_read_wave_rejects_two_time_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 -1e-4\n1e-12 0.2 2e-12 -2e-4\n")
    with pytest.raises(dco.MeasurementError):
        dco.read_wave(path)


def test_read_wave_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0.1 0 -1e-4\n1e-12 0.2 1e-12 -2e-4\n")
    time, voltage, current = dco.read_wave(path)
    assert list(time) == [0, 1e-12]
    assert list(voltage) == [0.1, 0.2]
    assert list(current) == [-1e-4, -2e-4]


# figures

def test_tuning_figures_known_answer():
    figures = dco.tuning_figures(grid())
    f = grid()
    assert figures["fmin_mhz"] == pytest.approx(1200 * 500 / 628 / 4.1)
    assert figures["fmax_mhz"] == pytest.approx(1200 * 755 / 628)
    # the fine span shrinks with frequency, so the slowest pair overlaps least
    assert figures["overlap_min_mhz"] == pytest.approx(f[(31, 255)] - f[(30, 0)])
    # span over step is 255 (1 + unit (b + 1)) / (628 unit), least at band 0
    assert figures["fine_span_steps"] == pytest.approx(255 * 1.1 / 62.8)


def test_tuning_figures_worst_band_in_both_orders():
    for worse, better in ((5, 20), (20, 5)):
        f = grid()
        f[(worse + 1, 255)] = f[(worse, 0)] - 7.0
        f[(better + 1, 255)] = f[(better, 0)] - 3.0
        assert dco.tuning_figures(f)["overlap_min_mhz"] == pytest.approx(-7.0)

        f = grid()
        for band, ratio in ((worse, 2.0), (better, 3.0)):
            step = f[(band, 128)] - f[(band + 1, 128)]
            middle = f[(band, 128)]
            f[(band, 0)], f[(band, 255)] = middle - ratio * step / 2, middle + ratio * step / 2
        assert dco.tuning_figures(f)["fine_span_steps"] == pytest.approx(2.0)


def test_tuning_figures_missing_point_raises():
    f = grid()
    del f[(17, 128)]
    with pytest.raises(dco.MeasurementError):
        dco.tuning_figures(f)


@pytest.mark.parametrize("value", [float("nan"), -5.0, 0.0])
def test_tuning_figures_bad_value_raises(value):
    f = grid()
    f[(3, 255)] = value
    with pytest.raises(dco.MeasurementError):
        dco.tuning_figures(f)


def test_tuning_figures_band_out_of_order_raises():
    f = grid()
    f[(9, 128)] = f[(8, 128)] + 1.0
    with pytest.raises(dco.MeasurementError):
        dco.tuning_figures(f)


# fine lsb at the lock points

def law(f0=1200.0, fixed=500.0, unit=0.1):
    """f = f0 (fixed + fine) / (fixed + 128) / (1 + unit band) at every code, so the
    fine lsb at code c is exactly 1 / (fixed + c)."""
    return {(band, fine): f0 * (fixed + fine) / (fixed + 128) / (1 + unit * band)
            for band in range(32) for fine in range(256)}


def test_lock_points_take_both_straddling_bands():
    # 800 MHz is band 5 at fine 128 exactly, and band 6 at 628 * 1.6 * 2 / 3 - 500 = 169.9
    locks, skipped = dco.lock_points(law(), [800.0])
    assert locks == [(800.0, 5, 128), (800.0, 6, 170)]
    assert skipped == []
    locks, _ = dco.lock_points(law(), [780.0])
    assert [band for _, band, _ in locks] == [5, 6]


def test_lock_points_end_bands_alone_and_clamped_codes():
    locks, _ = dco.lock_points(law(), [1300.0, 1430.0, 250.0, 235.0])
    # above band 0 or below band 31 at fine 128 only the end band reaches the target
    assert locks == [(1300.0, 0, 180), (1430.0, 0, 247), (250.0, 31, 36), (235.0, 31, 8)]


def test_lock_points_cover_every_n_on_the_default_targets():
    locks, skipped = dco.lock_points(law())
    assert skipped == []
    assert sorted({target for target, _, _ in locks}) == [50.0 * n for n in range(8, 17)]
    assert all(8 <= code <= 247 for _, _, code in locks)


def test_lock_points_skip_a_target_out_of_range():
    locks, skipped = dco.lock_points(law(), [100.0, 800.0, 2000.0])
    assert skipped == [100.0, 2000.0]
    assert [target for target, _, _ in locks] == [800.0, 800.0]


def test_lock_points_none_in_range_raises():
    with pytest.raises(dco.MeasurementError):
        dco.lock_points(law(), [100.0, 2000.0])
    with pytest.raises(dco.MeasurementError):
        dco.lock_points(law(f0=5000.0))


def test_lock_points_bad_law_raises():
    f = law()
    del f[(5, 128)]
    with pytest.raises(dco.MeasurementError):
        dco.lock_points(f, [800.0])
    f = law()
    f[(6, 255)] = f[(6, 128)]
    with pytest.raises(dco.MeasurementError):
        dco.lock_points(f, [800.0])
    f = law()
    f[(9, 128)] = f[(8, 128)] + 1.0
    with pytest.raises(dco.MeasurementError):
        dco.lock_points(f, [800.0])


def test_lsb_points_window_and_periods():
    periods = dco.lsb_points([(800.0, 5, 128), (800.0, 6, 170)], law())
    assert sorted(periods) == [(5, 120), (5, 136), (6, 162), (6, 178)]
    assert periods[(5, 136)] == pytest.approx(1e-6 / law()[(5, 136)])


def test_fine_lsb_known_answer():
    value, worst = dco.fine_lsb_pct([(800.0, 5, 128)], law())
    assert worst == (5, 128)
    assert value == pytest.approx(100 / 628, rel=1e-9)
    value, _ = dco.fine_lsb_pct([(800.0, 6, 170)], law(fixed=300.0))
    assert value == pytest.approx(100 / 470, rel=1e-9)


def test_fine_lsb_over_the_default_lock_points():
    locks, _ = dco.lock_points(law())
    value, (band, code) = dco.fine_lsb_pct(locks, law())
    # the lowest lock code has the largest lsb
    assert code == min(code for _, _, code in locks)
    assert value == pytest.approx(100 / (500 + code), rel=1e-9)
    assert 0.13 < value < 0.2


def test_fine_lsb_worst_in_both_orders():
    f = law()
    for (band, code), lsb in (((5, 128), 0.2), ((6, 170), 0.1)):
        f[(band, code - 8)] = 700.0
        f[(band, code + 8)] = 700.0 * (1 + 8e-2 * lsb) / (1 - 8e-2 * lsb)
    for locks in ([(800.0, 5, 128), (800.0, 6, 170)], [(800.0, 6, 170), (800.0, 5, 128)]):
        value, worst = dco.fine_lsb_pct(locks, f)
        assert value == pytest.approx(0.2)
        assert worst == (5, 128)


def test_fine_lsb_missing_point_raises():
    f = law()
    del f[(5, 136)]
    with pytest.raises(dco.MeasurementError):
        dco.fine_lsb_pct([(800.0, 5, 128)], f)
    with pytest.raises(dco.MeasurementError):
        dco.fine_lsb_pct([], law())


@pytest.mark.parametrize("value", [float("nan"), -5.0, 0.0, "x"])
def test_fine_lsb_bad_value_raises(value):
    f = law()
    f[(5, 120)] = value
    with pytest.raises(dco.MeasurementError):
        dco.fine_lsb_pct([(800.0, 5, 128)], f)


def test_fine_lsb_falling_window_raises():
    f = law()
    f[(5, 120)], f[(5, 136)] = f[(5, 136)], f[(5, 120)]
    with pytest.raises(dco.MeasurementError):
        dco.fine_lsb_pct([(800.0, 5, 128)], f)


# codes and deck

def test_code_bits_msb_first():
    bits = dco.code_bits(0b10010, 0b10000001)
    assert [bits[pin] for pin in dco.BAND_PINS] == [1, 0, 0, 1, 0]
    assert [bits[pin] for pin in dco.FINE_PINS] == [1, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        dco.code_bits(32, 0)
    with pytest.raises(ValueError):
        dco.code_bits(0, 256)


def test_sweep_order_runs_fastest_first():
    points = [(band, fine) for band in (31, 0, 7) for fine in (255, 0, 128)]
    order = dco.sweep_order(points + [(0, 255)])
    assert len(order) == 9
    assert order[0] == (0, 255)
    assert order[-1] == (31, 0)
    assert order.index((0, 0)) > order.index((0, 128)) > order.index((0, 255))
    assert order.index((7, 0)) > order.index((0, 0))


def test_deck_drives_codes_through_inverters():
    deck = dco.build_deck([(1, 2)], "header.spice", "cells.spice", 1.8, "w_", {(1, 2): 1e-9})
    assert "set num_threads=1" in deck
    assert "method=trap" in deck
    assert "xbias vdd 0 ibias bias" in deck
    # a code bit of 1 is a low source, inverted by its kit inverter
    assert "alter vcode_band0 dc = 0" in deck
    assert "alter vcode_band1 dc = 1.8" in deck
    assert "alter vcode_fine1 dc = 0" in deck
    assert "alter vcode_fine0 dc = 1.8" in deck
    assert deck.count("sky130_fd_sc_hd__inv_1") == 3


# band-step table

STEPS = Path(__file__).resolve().parent.parent / "benches" / "band_steps.py"
steps_spec = importlib.util.spec_from_file_location("band_steps", STEPS)
band_steps = importlib.util.module_from_spec(steps_spec)
steps_spec.loader.exec_module(band_steps)


def fine_grid(f0=1200.0, fixed=500.0, unit=0.1):
    return {(band, fine): f0 * (fixed + fine) / (fixed + 128) / (1 + unit * band)
            for band in range(32) for fine in (96, 128, 160)}


def test_band_steps_known_answer():
    steps = band_steps.band_steps(fine_grid())
    assert len(steps) == 31
    # the step is the drop at fine 128 over the mean lsb: (a - b) / ((a + b) / 2) * 628
    for band in (0, 17, 30):
        a, b = 1 / (1 + 0.1 * band), 1 / (1 + 0.1 * (band + 1))
        assert steps[band] == pytest.approx((a - b) / ((a + b) / 2) * 628)
    assert steps[0] == pytest.approx(59.81, abs=0.01)


def test_band_steps_bad_input_raises():
    f = fine_grid()
    del f[(12, 160)]
    with pytest.raises(band_steps.dco.MeasurementError):
        band_steps.band_steps(f)
    f = fine_grid()
    f[(12, 160)] = f[(12, 96)]
    with pytest.raises(band_steps.dco.MeasurementError):
        band_steps.band_steps(f)
    f = fine_grid()
    f[(13, 128)] = f[(12, 128)] + 1.0
    with pytest.raises(band_steps.dco.MeasurementError):
        band_steps.band_steps(f)


def test_band_steps_render_in_the_controller_format():
    text = band_steps.render([60.4, 55.6] + [20.0] * 29)
    assert text.startswith("// generated by benches/band_steps.py")
    assert "function automatic logic [7:0] band_step(input logic [4:0] band_index);" in text
    assert "    5'd0: band_step = 8'd60;" in text
    assert "    5'd1: band_step = 8'd56;" in text
    assert "    5'd31: band_step = 8'd20;" in text
    assert text.count("band_step = 8'd") == 32
    with pytest.raises(ValueError):
        band_steps.render([20.0] * 30)


def test_committed_table_is_generated():
    table = (Path(__file__).resolve().parent.parent / "rtl" / "band_steps.svh").read_text()
    assert table.startswith("// generated by benches/band_steps.py")
    assert table.count("band_step = 8'd") == 32


# bias block beside a lone dco

def test_with_bias_adds_the_bias_schematic_to_a_lone_dco(tmp_path):
    lone = tmp_path / "cells.spice"
    lone.write_text(".subckt dco vdd vss run ibias out\n.ends dco\n")
    combined = Path(dco.with_bias(lone, tmp_path))
    text = combined.read_text()
    assert combined != lone
    assert text.lower().count(".subckt dco ") == 1
    assert text.lower().count(".subckt bias ") == 1


def test_with_bias_leaves_a_netlist_that_has_the_bias(tmp_path):
    both = tmp_path / "cells.spice"
    both.write_text(".subckt dco vdd vss out\n.ends dco\n  .SUBCKT bias vdd vss ibias\n.ends bias\n")
    assert dco.with_bias(both, tmp_path) == both
    assert not (tmp_path / "dco_with_bias.spice").exists()


def test_with_bias_fails_on_a_missing_netlist(tmp_path):
    with pytest.raises(OSError):
        dco.with_bias(tmp_path / "missing.spice", tmp_path)
