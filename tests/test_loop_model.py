import numpy as np
import pytest

from model import controller as registers
from model import linear, plant, studies
from model.loop import Loop
from model.plant import CODE_DELAY, REFERENCE_PERIOD


@pytest.fixture(scope="module")
def parameters():
    return plant.design_parameters()


# loop timing

def test_preset_releases_the_dco_two_edges_after_enable(parameters):
    loop = Loop(parameters, 16, jitter=False)
    band, fine = loop.dco.settle_point(800e6, 27.0)
    loop.preset(band, fine).run(6)
    assert loop.states[2] == registers.PRESET
    assert loop.bands[2:] == [band] * 6
    assert loop.codes[2] == fine
    assert min(loop.phase_error) >= 5


def test_reference_step_shows_in_the_phase_error(parameters):
    loop = studies.locked_loop(parameters, jitter=False)
    loop.run(4)
    edge = loop.k + 1
    before = loop.phase_error[loop.k - 1]
    loop.step_reference(2e-9, edge).run(3)
    assert loop.phase_error[edge] < before - 1.5e-9


def test_hook_sees_every_step(parameters):
    seen = []
    loop = Loop(parameters, 10)
    loop.hook = lambda run, edges: seen.append(run.k)
    loop.enable().run(5)
    assert seen == [0, 1, 2, 3, 4]


def test_cold_lock_and_wake_at_every_ratio_end(parameters):
    for n in (8, 16):
        loop = Loop(parameters, n, seed=3).enable()
        assert loop.run_until(lambda run: run.lock, 200)
        assert loop.k - 1 <= 128
        assert abs(loop.frequency_error()) < 0.01
        loop.run(100).set(standby=1).run(10)
        assert loop.state == registers.STANDBY and not loop.lock
        loop.set(standby=0)
        wake = loop.k
        assert loop.run_until(lambda run: run.lock, 200)
        assert loop.k - 1 - wake <= 64


# studies on the rtl

def test_limit_cycle_of_the_chosen_filter(parameters):
    cycle = studies.limit_cycle(parameters, jitter=False)
    assert cycle.locked
    assert cycle.code_swing <= 24
    assert cycle.phase_peak_s < 1e-9
    assert 14 <= cycle.period <= 24


def test_chosen_filter_keeps_the_bandwidth_under_5_mhz(parameters):
    corner, _ = studies.corner(studies.limit_cycle(parameters))
    assert corner < 5e6


def test_two_adjacent_taps_are_too_wide(parameters):
    corner, _ = studies.corner(studies.limit_cycle(parameters, taps=0b00011))
    assert corner > 5e6


@pytest.mark.parametrize("error", [0.2, -0.2])
def test_no_false_lock_at_20_percent(parameters, error):
    false, _ = studies.false_lock(parameters, error, seeds=(1,), cycles=600)
    assert false == 0


# linear equations

def test_detector_gain():
    assert linear.detector_gain(100e-12) == pytest.approx(np.sqrt(2 / np.pi) / 100e-12)
    with pytest.raises(ValueError):
        linear.detector_gain(0.0)


def test_jitter_transfer_is_unity_at_low_frequency_and_falls_above_the_corner():
    gain = linear.detector_gain(300e-12)
    lsb = 0.0012 * REFERENCE_PERIOD
    low = abs(linear.jitter_transfer(1e3, gain, lsb, (1, 1, 0, 0, 1), 1))
    high = abs(linear.jitter_transfer(20e6, gain, lsb, (1, 1, 0, 0, 1), 1))
    corner, _ = linear.bandwidth(gain, lsb, (1, 1, 0, 0, 1), 1)
    assert low == pytest.approx(1.0, abs=1e-3)
    assert high < 0.5
    assert 1e6 < corner < 10e6


def test_bandwidth_scales_with_detector_gain_for_a_proportional_loop():
    lsb = 0.0012 * REFERENCE_PERIOD
    small, _ = linear.bandwidth(linear.detector_gain(2e-9), lsb, (8,), 1)
    large, _ = linear.bandwidth(linear.detector_gain(1e-9), lsb, (8,), 1)
    assert large > 1.5 * small


def test_reference_period():
    assert REFERENCE_PERIOD == pytest.approx(20e-9)


def test_fractional_latency_holds_the_old_code_for_its_fraction():
    z = np.exp(2j * np.pi * 3e6 * REFERENCE_PERIOD)
    assert linear.delay(z, 1.0) == pytest.approx(1 / z)
    assert linear.delay(z, 1.5) == pytest.approx(0.5 / z + 0.5 / z ** 2)
    assert linear.delay(z, 1.25) == pytest.approx(0.75 / z + 0.25 / z ** 2)


def test_latency_counts_the_code_delay():
    assert linear.LATENCY == pytest.approx(1 + CODE_DELAY / REFERENCE_PERIOD)


def test_codes_at_the_edge_give_one_period_of_latency():
    z = np.exp(2j * np.pi * 3e6 * REFERENCE_PERIOD)
    assert CODE_DELAY == 0
    assert linear.LATENCY == 1
    assert linear.delay(z, linear.LATENCY) == 1 / z


# filters beyond the gain register

@pytest.mark.parametrize("weights", [(2, 0, 0, 0, 1), (1, 1, 0, 0, 1), (2, 0, 0, 0, 0)])
def test_emulated_weights_repeat_the_rtl(parameters, weights):
    chosen = studies.Filter(weights)
    emulated = studies.filtered_loop(chosen, emulate=True)(parameters, 16, temp_c=27.0)
    register = studies.filtered_loop(chosen)(parameters, 16, temp_c=27.0)
    assert isinstance(emulated._edge, studies.WeightedEdge)
    assert not isinstance(register._edge, studies.WeightedEdge)
    emulated.enable().run(1500)
    register.enable().run(1500)
    assert register.locks[-1] and emulated.codes == register.codes


@pytest.mark.parametrize("weights", [(2, 0, 0, 0, 1), (0, 3, 0, 0, 1), (4, 0, 0, 0, 3)])
def test_fine_code_adds_the_weighted_signs(parameters, weights):
    loop = studies.filtered_loop(studies.Filter(weights))(parameters, 16, temp_c=27.0, jitter=False)
    loop.enable().run(600)
    assert loop.read(registers.GAIN) & 0x1F == studies.Filter(weights).taps
    tracking = [k for k in range(5, len(loop.states))
                if all(state in (registers.PULL_IN, registers.LOCKED) for state in loop.states[k - 5:k + 1])]
    assert len(tracking) > 300
    for k in tracking:
        kick = sum(weight * loop.signs[k - j] for j, weight in enumerate(weights))
        assert loop.codes[k] == loop.integrals[k] + kick


def test_filter_sets_and_restores_the_latency():
    later = studies.Filter((1, 1, 0, 0, 1), 5e-9)
    with studies.filtered(later):
        assert plant.CODE_DELAY == 5e-9
        assert linear.LATENCY == pytest.approx(1.25)
    assert plant.CODE_DELAY == 0 and linear.LATENCY == 1
    assert str(later) == "s(n)+s(n-1)+s(n-4) +5 ns"
    assert str(studies.Filter((4, 0, 0, 0, 3))) == "4s(n)+3s(n-4)"
    assert studies.Filter((2, 0, 0, 0, 1)).lead_weight == 1
    assert studies.Filter((1, 1, 0, 0, 1)).lead_weight == 0
    assert studies.Filter((3, 0, 0, 0, 1)).lead_weight is None
    assert studies.Filter((2, 2, 0, 0, 0)).lead_weight is None
    assert studies.Filter.of_taps(0b10011) == studies.Filter((1, 1, 0, 0, 1))


@pytest.mark.parametrize("weights, delay", [((0, 0, 0, 0, 0), 0.0), ((1, 1, 0, 0), 0.0), ((1, -1, 0, 0, 1), 0.0),
                                            ((1, 0.5, 0, 0, 1), 0.0), ((5, 0, 0, 0, 0), 0.0),
                                            ((1, 0, 0, 0, 0), -1e-9),
                                            ((1, 0, 0, 0, 0), 20e-9)])
def test_filter_refuses_a_garbled_filter(weights, delay):
    with pytest.raises(ValueError):
        studies.Filter(weights, delay)


def test_later_code_slows_the_limit_cycle(parameters):
    plain = studies.Filter((2, 0, 0, 0, 0))
    later = studies.Filter((2, 0, 0, 0, 0), 10e-9)
    quick = studies.screen(parameters, 27.0, plain)
    slow = studies.screen(parameters, 27.0, later)
    assert slow.corner_hz < 0.8 * quick.corner_hz
    assert slow.noiseless_pp_s > 1.5 * quick.noiseless_pp_s
