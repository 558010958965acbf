from dataclasses import replace

import numpy as np
import pytest

from model import linear, studies
from model.loop import REFERENCE_HZ, REFERENCE_PERIOD, Analog, Detector, Dco, Loop, Settings


# dco

def test_dco_frequency_plan():
    dco = Dco()
    assert dco.frequency(2, 128) == pytest.approx(800e6)
    assert dco.frequency(2, 129) / dco.frequency(2, 128) == pytest.approx(1.0012)
    assert dco.frequency(0, 128) / dco.frequency(1, 128) == pytest.approx(1.10)
    assert dco.frequency(30, 128) / dco.frequency(31, 128) == pytest.approx(1.03)
    assert dco.frequency(2, 128, 37.0) == pytest.approx(800e6 * (1 - 0.015))


@pytest.mark.parametrize("band, code, slower", [(5, 63, True), (5, 192, False), (20, 60, True)])
def test_handover_step_keeps_the_frequency(band, code, slower):
    dco = Dco()
    step = dco.handover_step(band, code, slower)
    new_band, new_code = (band + 1, code + step) if slower else (band - 1, code - step)
    assert dco.frequency(new_band, new_code) == pytest.approx(dco.frequency(band, code))


# analog blocks

def run_open(dco, n, phase_error, cycles, gate=True):
    analog = Analog(dco, Detector(), n, seed=3)
    analog.start(phase_error, 2, 128)
    results = []
    for k in range(cycles):
        clear = k == 0
        results.append(analog.cycle(k, 2, 128, True, gate and not clear, clear))
    return results


@pytest.mark.parametrize("phase_error, late", [(300e-12, 1), (-300e-12, 0)])
def test_detector_sign_and_feedback_edges(phase_error, late):
    results = run_open(replace(Dco(), jitter_s=0.0), 16, phase_error, 6)
    assert all(bb_late == late for bb_late, _, _ in results)
    edges = [edge for _, _, period in results for edge in period]
    assert [k for k, _ in edges] == list(range(1, len(edges) + 1))
    assert [error for _, error in edges] == pytest.approx([phase_error] * len(edges), abs=1e-15)


def test_count_over_eight_periods():
    results = run_open(replace(Dco(), jitter_s=0.0), 16, 100e-12, 9)
    assert results[8][1] == 8 * 16
    fast = run_open(replace(Dco(), jitter_s=0.0, frequency_error=0.05), 16, 100e-12, 9)
    assert fast[8][1] == pytest.approx(8 * 16 * 1.05, abs=1)


def test_counter_saturates():
    results = run_open(replace(Dco(), jitter_s=0.0, frequency_error=3.0), 16, 0.0, 9)
    assert results[8][1] == 511


# controller timing

def test_sign_reaches_the_code_one_register_stage_later():
    dco = replace(Dco(), jitter_s=0.0)
    loop = Loop(Settings(), dco).track_from(2, 128, 2e-9)
    loop.run(3)
    assert loop.codes[0] == 128
    assert loop.integrals[1] == 129
    assert loop.codes[1] == 130


# acquisition and tracking

@pytest.mark.parametrize("n", [8, 12, 16])
def test_cold_lock_within_128_cycles(n):
    loop = Loop(Settings(n=n), Dco(), seed=5).enable().run(160)
    controller = loop.controller
    assert controller.lock_edge is not None and controller.lock_edge <= 128
    assert 64 <= controller.integral <= 191
    assert abs(loop.dco.frequency(controller.band, controller.integral) / (n * REFERENCE_HZ) - 1) < 0.01


def test_fine_search_lands_within_two_codes():
    loop = Loop(Settings(n=12), replace(Dco(), jitter_s=0.0), seed=2).enable().run(110)
    controller = loop.controller
    ideal = loop.dco.code_for(12 * REFERENCE_HZ, controller.coarse_band)
    assert abs(controller.sar_code - ideal) <= 2


def test_limit_cycle_of_the_chosen_filter():
    cycle = studies.limit_cycle(Settings(), replace(Dco(), jitter_s=0.0), fraction=0.25)
    assert cycle.code_swing <= 17
    assert cycle.phase_peak_s < 1e-9
    assert 14 <= cycle.period <= 24


def test_chosen_filter_keeps_the_bandwidth_under_5_mhz():
    corner, _, sigma, _ = studies.tracking_bandwidth(Settings(), Dco())
    assert corner < 5e6
    assert 100e-12 < sigma < 1e-9


def test_plain_kp_4_is_too_wide():
    settings = Settings()
    settings = replace(settings, filter=replace(settings.filter, proportional_taps=(4,)))
    corner, _, _, _ = studies.tracking_bandwidth(settings, Dco())
    assert corner > 5e6


@pytest.mark.parametrize("error", [0.2, -0.2])
def test_no_false_lock_at_20_percent(error):
    false, _ = studies.false_lock(Settings(), Dco(), error, seeds=(1, 2), cycles=600)
    assert false == 0
    rule = Settings().lock
    without_count = replace(Settings(), lock=replace(rule, use_count=False))
    assert studies.false_lock(without_count, Dco(), error, seeds=(1,), cycles=600)[0] > 0


def test_near_lock_starts_flag_after_one_window():
    result = studies.near_lock_starts(Settings(), Dco(), starts=20, code_range=2.0, phase_range_s=0.3e-9)
    assert result.locked == 20
    assert max(result.times) == Settings().lock.window
    assert result.dropped == 0


# linear equations

def test_detector_gain():
    assert linear.detector_gain(100e-12) == pytest.approx(np.sqrt(2 / np.pi) / 100e-12)
    with pytest.raises(ValueError):
        linear.detector_gain(0.0)


def test_jitter_transfer_is_unity_at_low_frequency_and_falls_above_the_corner():
    gain = linear.detector_gain(300e-12)
    lsb = Dco().lsb_phase()
    low = abs(linear.jitter_transfer(1e3, gain, lsb, (1, 1, 0, 0, 1), 1))
    high = abs(linear.jitter_transfer(20e6, gain, lsb, (1, 1, 0, 0, 1), 1))
    corner, _ = linear.bandwidth(gain, lsb, (1, 1, 0, 0, 1), 1)
    assert low == pytest.approx(1.0, abs=1e-3)
    assert high < 0.5
    assert 1e6 < corner < 10e6


def test_bandwidth_scales_with_detector_gain_for_a_proportional_loop():
    lsb = Dco().lsb_phase()
    small, _ = linear.bandwidth(linear.detector_gain(2e-9), lsb, (8,), 1)
    large, _ = linear.bandwidth(linear.detector_gain(1e-9), lsb, (8,), 1)
    assert large > 1.5 * small


def test_integrated_jitter_falls_with_a_wider_low_limit():
    gain = linear.detector_gain(300e-12)
    lsb = Dco().lsb_phase()
    wide = linear.integrated_jitter(gain, lsb, (1, 1, 0, 0, 1), 1, 5e-12)
    narrow = linear.integrated_jitter(gain, lsb, (1, 1, 0, 0, 1), 1, 5e-12, low_hz=10e6)
    assert 0 < narrow < wide
    assert linear.integrated_jitter(gain, lsb, (1, 1, 0, 0, 1), 1, 10e-12) == pytest.approx(2 * wide)


def test_reference_period():
    assert REFERENCE_PERIOD == pytest.approx(20e-9)
