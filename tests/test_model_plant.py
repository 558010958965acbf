import copy
import json
import math

import pytest

from model import plant
from model.plant import REFERENCE_PERIOD, Analog, Dco, ParameterError


def table(temperatures=(-40.0, 125.0), law_bands=(0, 31), centre=None, law=None):
    """Known DCO records: fine 128 at 1000 MHz / (1 + band / 10), fine law 1 + c / 1000 less 0.128."""
    centre = centre or (lambda band, temp_c: 1e9 / (1.0 + band / 10.0) * (1.0 + 0.001 * temp_c))
    law = law or (lambda band, fine: 1.0 + (fine - 128) / 1000.0 * (1.0 + band / 31.0))
    records = []
    for temp_c in temperatures:
        for band in range(32):
            fines = (0, 64, 128, 192, 255) if band in law_bands else (128,)
            for fine in fines:
                records.append({"band": band, "fine": fine, "temp_c": temp_c,
                                "hz": centre(band, temp_c) * law(band, fine)})
    return records


def parameters(**changes):
    result = plant.design_parameters()
    result.update(changes)
    return result


# dco

def test_dco_centre_and_temperature():
    dco = Dco.from_parameters(parameters(dco=table()))
    assert dco.frequency(0, 128, -40.0) == pytest.approx(1e9 * 0.96)
    assert dco.frequency(10, 128, 125.0) == pytest.approx(0.5e9 * 1.125)
    # linear in temperature between -40 and 125, and extrapolated beyond
    assert dco.frequency(10, 128, 42.5) == pytest.approx(0.5e9 * 1.0425)
    assert dco.frequency(10, 128, 145.0) == pytest.approx(0.5e9 * 1.145)


def test_dco_fine_law_between_codes_and_bands():
    dco = Dco.from_parameters(parameters(dco=table()))
    # measured bands, between measured codes
    assert dco.frequency(0, 32, -40.0) == pytest.approx(0.96e9 * (1 - 0.096))
    assert dco.frequency(31, 255, -40.0) / dco.frequency(31, 128, -40.0) == pytest.approx(1 + 0.127 * 2)
    # the shape of band 10 is weighted 21 to 10 between bands 0 and 31
    shape = (21 * (1 - 0.128) + 10 * (1 - 0.128 * 2)) / 31
    assert dco.frequency(10, 0, -40.0) / dco.frequency(10, 128, -40.0) == pytest.approx(shape)


def test_dco_fine_law_from_the_nearest_band_outside():
    dco = Dco.from_parameters(parameters(dco=table(law_bands=(8, 16))))
    assert dco.frequency(0, 255, 125.0) / dco.frequency(0, 128, 125.0) == pytest.approx(1 + 0.127 * (1 + 8 / 31))
    assert dco.frequency(31, 0, 125.0) / dco.frequency(31, 128, 125.0) == pytest.approx(1 - 0.128 * (1 + 16 / 31))


def test_dco_code_for_and_settle_point():
    dco = Dco.from_parameters(parameters(dco=table()))
    target = dco.frequency(3, 150, 125.0)
    assert dco.code_for(target, 3, 125.0) == pytest.approx(150.0)
    assert dco.settle_point(dco.frequency(5, 128, 125.0), 125.0) == (5, 128)


def test_dco_factor_of_two_is_seen():
    double = [dict(record, hz=2 * record["hz"]) for record in table()]
    assert Dco.from_parameters(parameters(dco=double)).frequency(4, 100, 0.0) == pytest.approx(
        2 * Dco.from_parameters(parameters(dco=table())).frequency(4, 100, 0.0))


def test_dco_swapped_band_order_fails():
    records = table()
    for record in records:
        record["band"] = 31 - record["band"]
    with pytest.raises(ParameterError, match="not slower"):
        Dco.from_parameters(parameters(dco=records))


@pytest.mark.parametrize("change", ["missing band", "no fine law", "falling law", "negative", "garbled"])
def test_dco_bad_tables_fail(change):
    records = table()
    if change == "missing band":
        records = [r for r in records if not (r["band"] == 7 and r["temp_c"] == 125.0)]
    elif change == "no fine law":
        records = [r for r in records if r["fine"] == 128 or r["temp_c"] == -40.0]
    elif change == "falling law":
        records = table(law=lambda band, fine: 1.0 - (fine - 128) / 1000.0)
    elif change == "negative":
        records[3]["hz"] = -1.0
    else:
        records[5]["hz"] = "fast"
    with pytest.raises(ParameterError):
        Dco.from_parameters(parameters(dco=records))


# parameter dictionary

@pytest.mark.parametrize("key", plant.ANALOG_KEYS)
def test_missing_key_fails(key):
    broken = parameters()
    del broken[key]
    with pytest.raises(ParameterError, match=key):
        Analog(broken, 16)


def test_missing_block_limits_only_stop_the_overrun_flags():
    analog, _ = open_run(0.0, 3, counter_max_hz=None, divider_max_hz=None)
    assert analog.counter_overruns == analog.divider_overruns == 0
    with pytest.raises(ParameterError, match="counter_max_hz"):
        Analog(parameters(counter_max_hz="1.6 GHz"), 16)


def test_garbled_records_fail():
    with pytest.raises(ParameterError):
        Analog(parameters(restart_residual=[{"band": 0, "fine": 128, "ratio": 16}]), 16)
    with pytest.raises(ParameterError):
        Analog(parameters(dco="table"), 16)
    with pytest.raises(ParameterError):
        plant.require(["not", "a", "dictionary"], "dco")


def test_design_parameters_survive_json():
    original = plant.design_parameters()
    again = json.loads(json.dumps(original))
    assert Dco.from_parameters(again).frequency(3, 105, 27.0) == Dco.from_parameters(original).frequency(3, 105, 27.0)
    assert "not measured" in original["generated_by"]


# restart residual and white jitter

def test_restart_residual_by_band_then_nearest_ratio():
    residual = plant.RestartResidual([(0, 128, 16, 27.0, 100e-12), (0, 128, 8, 27.0, 300e-12),
                                      (20, 128, 16, 27.0, 200e-12)])
    assert residual(0, 128, 16, 27.0) == pytest.approx(100e-12)
    assert residual(0, 128, 9, 27.0) == pytest.approx(300e-12)
    assert residual(10, 128, 16, 27.0) == pytest.approx(150e-12)
    assert residual(31, 128, 16, 27.0) == pytest.approx(200e-12)


def residual_records(cold=(100e-12, -60e-12), hot=(265e-12, 30e-12)):
    """Bands 0 and 31 at -40 and 125 C."""
    return [{"band": band, "fine": 128, "ratio": 16, "temp_c": temp_c, "seconds": seconds}
            for temp_c, values in ((-40.0, cold), (125.0, hot)) for band, seconds in zip((0, 31), values)]


@pytest.mark.parametrize("order", [1, -1])
def test_restart_residual_linear_in_temperature(order):
    records = residual_records()[::order]
    residual = plant.RestartResidual.from_parameters(parameters(restart_residual=records))
    assert residual(0, 128, 16, -40.0) == pytest.approx(100e-12)
    assert residual(31, 128, 16, 125.0) == pytest.approx(30e-12)
    # halfway in temperature
    assert residual(0, 128, 16, 42.5) == pytest.approx(182.5e-12)
    assert residual(31, 128, 16, 42.5) == pytest.approx(-15e-12)
    # five sixths of the way in temperature, then band 10 between bands 0 and 31
    assert residual(10, 128, 16, 97.5) == pytest.approx((21 * 237.5e-12 + 10 * 15e-12) / 31)


def test_restart_residual_held_beyond_the_measured_temperatures():
    residual = plant.RestartResidual.from_parameters(parameters(restart_residual=residual_records()))
    assert residual(0, 128, 16, -55.0) == pytest.approx(100e-12)
    assert residual(0, 128, 16, 150.0) == pytest.approx(265e-12)


def test_restart_residual_each_temperature_keeps_its_own_bands():
    records = residual_records() + [{"band": 16, "fine": 128, "ratio": 16, "temp_c": 125.0, "seconds": 200e-12}]
    residual = plant.RestartResidual.from_parameters(parameters(restart_residual=records))
    # at -40 C band 16 lies between bands 0 and 31, at 125 C it was measured
    assert residual(16, 128, 16, -40.0) == pytest.approx(100e-12 - 160e-12 * 16 / 31)
    assert residual(16, 128, 16, 125.0) == pytest.approx(200e-12)


def test_restart_residual_without_temperature_is_the_corner_temperature():
    records = [{"band": 0, "fine": 128, "ratio": 16, "seconds": 80e-12},
               {"band": 0, "fine": 128, "ratio": 16, "temp_c": 125.0, "seconds": 200e-12}]
    residual = plant.RestartResidual.from_parameters(parameters(temp_c=-40.0, restart_residual=records))
    assert residual(0, 128, 16, -40.0) == pytest.approx(80e-12)
    assert residual(0, 128, 16, 42.5) == pytest.approx(140e-12)
    broken = parameters(restart_residual=records)
    del broken["temp_c"]
    with pytest.raises(ParameterError, match="temp_c"):
        plant.RestartResidual.from_parameters(broken)


@pytest.mark.parametrize("temp_c", [None, "hot", float("nan"), True])
def test_restart_residual_garbled_temperature_fails(temp_c):
    records = residual_records()
    records[2]["temp_c"] = temp_c
    with pytest.raises(ParameterError, match=r"restart_residual\[2\]\.temp_c"):
        Analog(parameters(restart_residual=records), 16)


def test_release_follows_the_residual_at_the_loop_temperature():
    records = [{"band": 4, "fine": 157, "ratio": 16, "temp_c": temp_c, "seconds": seconds}
               for temp_c, seconds in ((-40.0, 300e-12), (125.0, -30e-12))]
    first = {}
    for temp_c in (-40.0, 125.0):
        analog = Analog(parameters(phase_noise=None, detector_window_s=0.0, restart_residual=records), 16)
        analog.temp_c = temp_c
        edges = []
        for k in range(3):
            edges += analog.cycle(k, 4, 157, True, False, False)[2]
        first[temp_c] = edges[0][1] - (16 / analog.dco.frequency(4, 157, temp_c) - REFERENCE_PERIOD)
    assert first[-40.0] == pytest.approx(300e-12, abs=1e-15)
    assert first[125.0] == pytest.approx(-30e-12, abs=1e-15)


def test_white_jitter_closed_form():
    # a / f^2 with a = 2 (1 ps x 1 GHz)^2 / T gathers 1 ps rms a reference period at 1 GHz
    noise = {"carrier_hz": 1e9, "sources": {"one": {"white": 1e-6 / REFERENCE_PERIOD, "flicker": 0.0},
                                            "two": {"white": 1e-6 / REFERENCE_PERIOD, "flicker": 5.0}}}
    assert plant.white_jitter({"phase_noise": noise}) == pytest.approx(1e-12)
    garbled = copy.deepcopy(noise)
    del garbled["sources"]["two"]["white"]
    with pytest.raises(ParameterError):
        plant.white_jitter({"phase_noise": garbled})


# analog blocks

def open_run(phase_error, cycles, **changes):
    analog = Analog(parameters(phase_noise=None, detector_window_s=0.0, **changes), 16)
    analog.start(phase_error, 4, 157)
    return analog, [analog.cycle(k, 4, 157, True, k > 0, k == 0) for k in range(cycles)]


@pytest.mark.parametrize("phase_error, late", [(300e-12, 1), (-300e-12, 0)])
def test_detector_sign_and_edges(phase_error, late):
    analog, results = open_run(phase_error, 5)
    frequency = analog.dco.frequency(4, 157, 27.0)
    drift = (16 / frequency - REFERENCE_PERIOD)
    assert all(bb_late == late for bb_late, _, _ in results)
    edges = [edge for _, _, period in results for edge in period][:4]
    assert [k for k, _ in edges] == [1, 2, 3, 4]
    assert [e for _, e in edges] == pytest.approx([phase_error + i * drift for i in range(4)], abs=1e-15)


def test_detector_offset_moves_the_decision():
    _, results = open_run(20e-12, 3, detector_offset_s=30e-12)
    assert [bb for bb, _, _ in results] == [0, 0, 0]


def test_counter_counts_and_saturates():
    analog, results = open_run(0.0, 9)
    frequency = analog.dco.frequency(4, 157, 27.0)
    assert abs(results[8][1] - 8 * REFERENCE_PERIOD * frequency) <= 1
    analog = Analog(parameters(phase_noise=None), 16)
    analog.start(0.0, 0, 255)
    for k in range(40):
        _, count, _ = analog.cycle(k, 0, 255, True, k > 0, k == 0)
    assert count == 511
    assert analog.counter_overruns == 0
    assert analog.fastest_counted_hz == pytest.approx(analog.dco.frequency(0, 255, 27.0))


def test_counter_overrun_is_recorded():
    analog, _ = open_run(0.0, 3, counter_max_hz=500e6)
    assert analog.counter_overruns == 1


def test_release_starts_after_the_residual():
    analog = Analog(parameters(phase_noise=None, detector_window_s=0.0,
                               restart_residual=[{"band": 4, "fine": 157, "ratio": 16, "seconds": 150e-12}]), 16)
    frequency = analog.dco.frequency(4, 157, 27.0)
    edges = []
    for k in range(8):
        edges += analog.cycle(k, 4, 157, True, False, False)[2]
    # dco_run taken at edge 0 releases the ring at edge 1
    assert edges[3][0] == 5
    assert edges[3][1] == pytest.approx(REFERENCE_PERIOD + 150e-12 + 4 * 16 / frequency - 5 * REFERENCE_PERIOD)


def test_reference_step_moves_the_phase_error():
    analog, _ = open_run(0.0, 1)
    analog.step_reference(500e-12, 4)
    edges = [e for k in range(1, 6) for e in analog.cycle(k, 4, 157, True, True, False)[2]]
    errors = dict(edges)
    assert errors[4] - errors[3] == pytest.approx(-500e-12 + (16 / analog.dco.frequency(4, 157, 27.0)
                                                             - REFERENCE_PERIOD), abs=1e-15)
    assert math.isfinite(errors[5])


def test_new_code_reaches_the_dco_at_the_edge():
    parameters = plant.design_parameters()
    analog = Analog(parameters, 16, jitter=False)
    analog.start(0.0, 4, 120)
    fast = analog.dco.frequency(4, 200, analog.temp_c)
    analog.cycle(1, 4, 120, 1, 0, 0)
    before = analog.phase
    analog.cycle(2, 4, 200, 1, 0, 0)
    assert analog.phase - before == pytest.approx(fast * REFERENCE_PERIOD, rel=1e-12)


def test_new_code_reaches_the_dco_after_the_code_delay(monkeypatch):
    monkeypatch.setattr(plant, "CODE_DELAY", 8e-9)
    parameters = plant.design_parameters()
    analog = Analog(parameters, 16, jitter=False)
    analog.start(0.0, 4, 60)
    slow = analog.dco.frequency(4, 60, analog.temp_c)
    fast = analog.dco.frequency(4, 220, analog.temp_c)

    # a period at the old code, then one in which the code moves
    before = analog.phase
    analog.cycle(1, 4, 60, 1, 0, 0)
    assert analog.phase - before == pytest.approx(slow * REFERENCE_PERIOD, rel=1e-12)
    before = analog.phase
    analog.cycle(2, 4, 220, 1, 0, 0)
    expected = slow * 8e-9 + fast * (REFERENCE_PERIOD - 8e-9)
    assert analog.phase - before == pytest.approx(expected, rel=1e-12)
    assert abs(expected - fast * REFERENCE_PERIOD) > 0.5
    before = analog.phase
    analog.cycle(3, 4, 220, 1, 0, 0)
    assert analog.phase - before == pytest.approx(fast * REFERENCE_PERIOD, rel=1e-12)


def test_code_delay_keeps_the_jitter_of_a_period(monkeypatch):
    parameters = plant.design_parameters()
    advances = []
    for delay in (0.0, 3e-9):
        monkeypatch.setattr(plant, "CODE_DELAY", delay)
        analog = Analog(parameters, 16, seed=7)
        analog.start(0.0, 4, 120)
        analog.cycle(1, 4, 120, 1, 0, 0)
        before = analog.phase
        analog.cycle(2, 4, 200, 1, 0, 0)
        advances.append(analog.phase - before)
    slow = analog.dco.frequency(4, 120, analog.temp_c)
    fast = analog.dco.frequency(4, 200, analog.temp_c)
    shift = (slow - fast) * 3e-9
    assert analog.noise is not None
    assert advances[1] - advances[0] == pytest.approx(shift, rel=0.05)
