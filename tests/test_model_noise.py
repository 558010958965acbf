import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, noise, plant, rows
from model.plant import REFERENCE_PERIOD, DcoNoise, ParameterError

CASES = Path(__file__).resolve().parent / "cases"


def measured():
    return json.loads((CASES / "model_tt.json").read_text())


def band_average(estimate, values, low, high):
    inside = (estimate.frequency >= low) & (estimate.frequency < high)
    return float(np.mean(values[inside]))


# injected noise

def test_increments_have_the_measured_density():
    generator = DcoNoise(plant.design_parameters(), seed=4, block=1 << 20)
    generator.at(0)
    values = np.array(generator.values)
    estimate = noise.spectra(values, values)
    expected = generator.density(estimate.frequency[1:])
    for low, high in ((100e3, 1e6), (1e6, 5e6), (5e6, 25e6)):
        ratio = band_average(estimate, np.concatenate(([0.0], estimate.drive[1:] / expected)), low, high)
        assert ratio == pytest.approx(1.0, abs=0.04)


def test_white_increments_are_the_white_jitter():
    parameters = plant.design_parameters()
    for source in parameters["phase_noise"]["sources"].values():
        source["flicker"] = 0.0
    generator = DcoNoise(parameters, block=1 << 18)
    generator.at(0)
    assert np.std(generator.values) == pytest.approx(plant.white_jitter(parameters), rel=0.01)


def test_doubled_sources_scale_the_draws():
    parameters = plant.design_parameters()
    doubled = copy.deepcopy(parameters)
    for source in doubled["phase_noise"]["sources"].values():
        source["white"] *= 2
        source["flicker"] *= 2
    one, two = DcoNoise(parameters, seed=3), DcoNoise(doubled, seed=3)
    assert [two.at(k) for k in range(50)] == pytest.approx([math.sqrt(2) * one.at(k) for k in range(50)])
    assert two.density(1e6) == pytest.approx(2 * one.density(1e6))


def test_draws_are_seeded_and_blocks_differ():
    parameters = plant.design_parameters()
    first = DcoNoise(parameters, seed=1, block=1024)
    again = DcoNoise(parameters, seed=1, block=1024)
    other = DcoNoise(parameters, seed=2, block=1024)
    assert [first.at(k) for k in range(3000)] == [again.at(k) for k in range(3000)]
    assert first.at(5) != other.at(5)
    assert first.at(5) != first.at(1024 + 5)


def test_time_error_does_not_scale_with_the_carrier():
    parameters = plant.design_parameters()
    scaled = copy.deepcopy(parameters)
    scaled["phase_noise"]["carrier_hz"] *= 2
    for source in scaled["phase_noise"]["sources"].values():
        source["white"] *= 4
        source["flicker"] *= 4
    assert DcoNoise(scaled).density(2e6) == pytest.approx(DcoNoise(parameters).density(2e6))


def garbled_noise():
    cases = []
    for change in (lambda n: n.pop("carrier_hz"), lambda n: n.update(carrier_hz=-1.0),
                   lambda n: n.update(sources={}), lambda n: n.update(sources=[1, 2]),
                   lambda n: n["sources"]["ring"].pop("flicker"),
                   lambda n: n["sources"]["ring"].update(white=-1.0),
                   lambda n: n["sources"]["bias"].update(flicker="1e6"),
                   lambda n: n["sources"]["bias"].update(white=float("nan"))):
        parameters = plant.design_parameters()
        change(parameters["phase_noise"])
        cases.append(parameters)
    missing = plant.design_parameters()
    missing["phase_noise"] = None
    return cases + [missing]


@pytest.mark.parametrize("parameters", garbled_noise())
def test_garbled_noise_fails(parameters):
    with pytest.raises(ParameterError):
        DcoNoise(parameters)
    with pytest.raises(ParameterError):
        noise.random_jitter(parameters, 27.0, cycles=1 << 14)


def test_silent_dco_cannot_be_injected():
    parameters = plant.design_parameters()
    for source in parameters["phase_noise"]["sources"].values():
        source["white"] = source["flicker"] = 0.0
    with pytest.raises(ParameterError):
        noise.random_jitter(parameters, 27.0, cycles=1 << 14)


def test_analog_loses_the_drawn_time_error():
    parameters = plant.design_parameters()
    quiet = plant.Analog(parameters, 16, jitter=False)
    noisy = plant.Analog(parameters, 16, seed=5)
    for analog in (quiet, noisy):
        analog.start(0.0, 4, 120)
        analog.cycle(1, 4, 120, 1, 0, 0)
    frequency = quiet.dco.frequency(4, 120, quiet.temp_c)
    assert noisy.phase - quiet.phase == pytest.approx(-frequency * noisy.noise.at(1), rel=1e-6)


# estimator

def test_band_widths_cut_the_edge_cells():
    frequency = np.arange(0, 11) * 1e6
    widths = noise.band_widths(frequency, 1.2e6, 10e6)
    assert widths[0] == 0 and widths[1] == pytest.approx(0.3e6)
    assert widths[2] == pytest.approx(1e6)
    assert widths[10] == pytest.approx(0.5e6)
    assert np.sum(widths) == pytest.approx(8.8e6)
    with pytest.raises(noise.EstimateError):
        noise.band_widths(frequency, 2e6, 1e6)


def known_filter(gain=1.0, residual=3.0, samples=1 << 19, seed=11):
    """White drive through a known filter plus independent noise, and the filter's in-band power."""
    generator = np.random.default_rng(seed)
    drive = generator.standard_normal(samples)
    taps = gain * np.array([0.2, -0.5, 0.9, 0.4])
    response = np.convolve(drive, taps)[:samples] + residual * generator.standard_normal(samples)
    frequency = np.linspace(noise.LOW_HZ, noise.HIGH_HZ, 20001)
    z = np.exp(-2j * np.pi * frequency * REFERENCE_PERIOD)
    transfer = sum(tap * z ** j for j, tap in enumerate(taps))
    answer = np.trapezoid(np.abs(transfer) ** 2 * 2 * REFERENCE_PERIOD, frequency)
    return noise.spectra(drive, response), answer


def white_density(frequency):
    return np.full_like(frequency, 2 * REFERENCE_PERIOD)


@pytest.mark.parametrize("gain", [1.0, 2.0])
def test_linear_part_of_a_known_filter(gain):
    estimate, answer = known_filter(gain)
    assert noise.linear_power(estimate, white_density) == pytest.approx(answer, rel=0.03)


def test_linear_part_does_not_take_the_residual():
    estimate, answer = known_filter(residual=0.0)
    buried, _ = known_filter(residual=6.0)
    assert noise.band_power(buried) > 20 * answer
    assert noise.linear_power(buried, white_density) == pytest.approx(noise.linear_power(estimate, white_density),
                                                                      rel=0.05)


def test_clipping_bins_reads_high():
    # the reason no bin is clipped: with a strong residual the clipped sum is biased up
    estimate, answer = known_filter(residual=20.0, samples=1 << 18)
    widths = noise.band_widths(estimate.frequency, noise.LOW_HZ, noise.HIGH_HZ)
    bins = noise.linear_density(estimate, white_density)
    assert np.sum(bins * widths) == pytest.approx(answer, rel=0.25)
    assert np.sum(np.clip(bins, 0, None) * widths) > 1.5 * answer


def test_band_power_of_a_random_walk():
    generator = np.random.default_rng(2)
    steps = generator.standard_normal(1 << 18)
    estimate = noise.spectra(steps, steps)
    frequency = np.linspace(noise.LOW_HZ, noise.HIGH_HZ, 20001)
    walk = 2 * REFERENCE_PERIOD / noise.difference_gain(frequency)
    assert noise.band_power(estimate, integrated=True) == pytest.approx(np.trapezoid(walk, frequency), rel=0.03)
    assert noise.band_power(estimate) == pytest.approx(2 * REFERENCE_PERIOD * (noise.HIGH_HZ - noise.LOW_HZ),
                                                       rel=0.03)


@pytest.mark.parametrize("drive, response", [(np.zeros(100), np.zeros(101)), (np.zeros(100), np.zeros(100)),
                                             (np.r_[np.zeros(9999), np.nan], np.zeros(10000))])
def test_estimator_refuses_bad_sequences(drive, response):
    with pytest.raises(noise.EstimateError):
        estimate = noise.spectra(drive, response)
        noise.linear_power(estimate, white_density)


def test_window_swing():
    errors = np.tile([0.0, 3.0, -1.0, 2.0], 1000)
    errors[5] = 10.0
    assert noise.window_swing(errors, window=400) == pytest.approx(4.0)
    with pytest.raises(rows.RowError):
        noise.window_swing(errors[:100], window=400)


# known answer: the relay replaced by a linear detector

def linear_loop(parameters, sigma_s, lsb, taps, cycles, seed=1, settle=4096):
    """Sampled loop with the detector a gain of sqrt(2/pi)/sigma, the rtl filter and latency."""
    gain = linear.detector_gain(sigma_s)
    step = lsb * REFERENCE_PERIOD
    generator = DcoNoise(parameters, seed, block=cycles + settle + 2)
    generator.at(0)
    drive = generator.values
    error, integral = 0.0, 0.0
    history = [0.0] * len(taps)
    errors = []
    for k in range(cycles + settle + 1):
        errors.append(error)
        sign = gain * error
        code = integral + sum(tap * value for tap, value in zip(taps, history))
        error += drive[k] - step * code
        integral += sign
        history = [sign] + history[:-1]
    errors = np.array(errors[settle:])
    estimate = noise.spectra(np.array(drive[settle:settle + cycles]), np.diff(errors))
    phase = lambda f: generator.density(f) / noise.difference_gain(f)  # noqa: E731
    return math.sqrt(noise.linear_power(estimate, phase))


@pytest.mark.parametrize("sigma_s", [300e-12, 450e-12])
def test_linear_detector_gives_the_linearised_figure(sigma_s):
    parameters = measured()
    taps = (1, 1, 0, 0, 1)
    lsb = plant.Dco.from_parameters(parameters).fine_lsb(4, 128, 27.0)
    state = rows.Tracking(27.0, sigma_s, lsb, taps, 16, 4e6, 20.0)
    injected = linear_loop(parameters, sigma_s, lsb, taps, 1 << 19)
    assert injected == pytest.approx(rows.random_jitter(parameters, state), rel=0.03)


# rtl-controller loop

def test_injected_run_on_the_rtl_loop():
    parameters = plant.design_parameters()
    run = noise.injected_run(parameters, 27.0, seed=1, cycles=1 << 16)
    quiet = noise.quiet_run(parameters, 27.0)
    assert 0 < run.random_s < run.total_s
    assert 100e-12 < quiet.swing_s < 3e-9
    assert quiet.total_s < quiet.swing_s
    assert run.frequency.shape == run.linear.shape == run.total.shape
