import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import linear, plant, rows
from model.plant import REFERENCE_PERIOD


def test_lock_cycles_counts_from_the_start_edge():
    locks = [0, 0, 0, 0, 1, 1, 0, 1]
    assert rows.lock_cycles(locks, 0) == 4
    assert rows.lock_cycles(locks, 6) == 1
    assert rows.lock_cycles([0, 0, 0], 0) is None


def test_slips_from_the_nearest_reference_edges():
    assert rows.slips([3, 4, 5, 6]) == 0
    assert rows.slips([3, 4, 6, 7]) == 1
    assert rows.slips([3, 4, 4, 5]) == 1
    assert rows.slips([1, 2, 5, 5]) == 3


def test_headroom():
    assert rows.headroom_pct(1.2e9, 1.0e9) == pytest.approx(20.0)
    assert rows.headroom_pct(0.9e9, 1.0e9) == pytest.approx(-10.0)
    with pytest.raises(rows.RowError):
        rows.headroom_pct(0.0, 1e9)


def test_taps_from_register():
    assert rows.taps_from_register(0x80D3) == (1, 1, 0, 0, 1)
    assert rows.taps_from_register(0b00100) == (0, 0, 1, 0, 0)
    assert rows.taps_from_register(0b10001, 1) == (2, 0, 0, 0, 1)
    assert rows.taps_from_register(0b10010, 1) == (0, 1, 0, 0, 1)
    assert rows.taps_from_register(0b00011, 0) == (1, 1, 0, 0, 0)


def test_drift_pairs_stay_in_range():
    assert rows.drift_pairs({"temp_c": 27.0}) == [(27.0, 47.0), (27.0, 7.0)]
    assert rows.drift_pairs({"temp_c": 125.0}) == [(105.0, 125.0), (125.0, 105.0)]
    assert rows.drift_pairs({"temp_c": -40.0}) == [(-40.0, -20.0), (-20.0, -40.0)]


def test_white_fm_through_a_first_order_high_pass():
    # a / f^2 times f^2 / (f^2 + fc^2) integrates to (a / fc) (atan(f2 / fc) - atan(f1 / fc))
    a, fc, low, high, carrier = 1e3, 2e6, 100e3, 25e6, 800e6
    shaping = lambda f: f / np.sqrt(f ** 2 + fc ** 2)  # noqa: E731
    spectrum = lambda f: a / f ** 2  # noqa: E731
    variance = a / fc * (math.atan(high / fc) - math.atan(low / fc))
    expected = math.sqrt(variance) / (2 * math.pi * carrier)
    assert linear.integrated_jitter(spectrum, shaping, carrier, low, high) == pytest.approx(expected, rel=1e-4)
    # twice the carrier halves the time jitter of the same phase
    assert linear.integrated_jitter(spectrum, shaping, 2 * carrier, low, high) == pytest.approx(expected / 2, rel=1e-4)


def test_free_running_noise_sums_and_scales():
    sources = {"one": {"white": 100.0, "flicker": 0.0}, "two": {"white": 0.0, "flicker": 1e6}}
    value = linear.free_running_noise(1e5, sources, carrier_hz=400e6, at_hz=800e6)
    assert value == pytest.approx(4 * (100.0 / 1e10 + 1e6 / 1e15))


def test_random_jitter_refuses_garbled_noise():
    parameters = plant.design_parameters()
    state = rows.Tracking(27.0, 300e-12, 0.0012, (1, 1, 0, 0, 1), 16, 4e6, 20.0)
    assert 0 < rows.random_jitter(parameters, state) < 1e-9
    del parameters["phase_noise"]["sources"]["ring"]["flicker"]
    with pytest.raises(plant.ParameterError):
        rows.random_jitter(parameters, state)
    parameters.pop("phase_noise")
    with pytest.raises(plant.ParameterError):
        rows.random_jitter(parameters, state)


def test_handover_start_nearest_the_edge_the_ramp_drives_to():
    dco = plant.Dco.from_parameters(plant.design_parameters())
    band, code = rows.handover_start(dco, 800e6, -40.0, 125.0)
    assert (band, code) == (2, 143)
    assert dco.code_for(800e6, band - 1, -40.0) < 70
    assert dco.frequency(band, code, -40.0) == pytest.approx(800e6, rel=0.002)
    band, code = rows.handover_start(dco, 800e6, 125.0, -40.0)
    assert (band, code) == (6, 136)
    assert dco.code_for(800e6, band + 1, 125.0) > 185


def test_handover_start_outside_the_window_when_the_ramp_is_short():
    dco = plant.Dco.from_parameters(plant.design_parameters())
    band, code = rows.handover_start(dco, 800e6, 20.0, 30.0)
    assert code < 64 or code > 191
    assert dco.frequency(band, code, 20.0) == pytest.approx(800e6, rel=0.002)


def test_handover_start_fails_without_a_band_outside_the_window():
    dco = plant.Dco.from_parameters(plant.design_parameters())
    with pytest.raises(rows.RowError):
        rows.handover_start(dco, 5e9, -40.0, 125.0)


def test_cold_lock_at_design_defaults():
    parameters = plant.design_parameters()
    assert rows.cold_lock(parameters, 12, 27.0) <= 128


def test_ramp_records_handovers():
    parameters = plant.design_parameters()
    result = rows.ramp(parameters, 16, -40.0, 125.0, rate_c_per_s=1e5)
    assert result.cycles == round(165 / 1e5 / REFERENCE_PERIOD)
    assert result.handovers >= 1
    assert result.slips == 0


def test_measured_tt_parameters_lock():
    path = Path(__file__).resolve().parent / "cases" / "model_tt.json"
    parameters = json.loads(path.read_text())
    assert "model.blocks" in parameters["generated_by"] and "extracted DCO" in parameters["generated_by"]
    dco = plant.Dco.from_parameters(parameters)
    assert dco.frequency(0, 255, -40.0) > 800e6 > dco.frequency(31, 0, 125.0)
    assert rows.cold_lock(parameters, 16, 27.0) <= 128
