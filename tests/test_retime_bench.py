import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import retime  # noqa: E402
from model.measure import MeasureError, read_wrdata  # noqa: E402

VDD = 1.8
RAMP = 20e-12
STOP = retime.FIRST_EDGE + retime.CYCLES * retime.PERIOD


def levels(changes, start_level):
    times, values, level = [0.0], [start_level], start_level
    for time, new in changes:
        if time + RAMP >= STOP:
            break
        times += [time, time + RAMP]
        values += [level, new]
        level = new
    times.append(STOP)
    values.append(level)
    return np.array(times), np.array(values)


def waveforms(delay=2.8e-9, extra=None, launch="rising", lag=0):
    """Outputs that take a cycle's code a fixed delay after its edge, plus extra delay by pin.

    lag 1 gives outputs that carry the code of the cycle before, as flops clocked
    ahead of the controller's codes would.
    """
    extra = extra or {}
    reference = []
    for cycle in range(retime.CYCLES + 1):
        rise = retime.FIRST_EDGE + cycle * retime.PERIOD
        reference += [(rise, VDD), (rise + retime.PERIOD / 2, 0.0)]
    signals = {"v(ref)": levels(reference, 0.0),
               "i(vretime)": (np.array([0.0, STOP]), np.array([-50e-6, -50e-6]))}
    start = retime.pin_levels(*retime.codes(-1))
    for pin in retime.OUTPUTS:
        changes = []
        for cycle in range(retime.CYCLES):
            offset = retime.PERIOD / 2 if launch == "falling" else 0.0
            edge = retime.FIRST_EDGE + cycle * retime.PERIOD + offset
            level = retime.pin_levels(*retime.codes(cycle - lag))[pin]
            changes.append((edge + delay + extra.get(pin, 0.0), VDD * level))
        signals[f"v({pin})"] = levels(changes, VDD * start[pin])
    return signals


def test_matched_outputs_have_no_skew():
    figures = retime.skew_figures(retime.launches(waveforms(), VDD))
    assert figures["skew_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["code_delay_ns"] == pytest.approx(2.8, abs=0.002)
    assert figures["code_delay_max_ns"] == pytest.approx(2.8, abs=0.002)


@pytest.mark.parametrize("delay", [1.3e-9, 2.6e-9, 4.2e-9])
def test_code_delay_known_answer(delay):
    figures = retime.skew_figures(retime.launches(waveforms(delay=delay), VDD))
    assert figures["code_delay_ns"] == pytest.approx(delay * 1e9, abs=0.002)


def test_one_late_output_sets_the_worst_code_delay():
    figures = retime.skew_figures(retime.launches(waveforms(extra={"band4": 130e-12}), VDD))
    assert figures["code_delay_max_ns"] == pytest.approx(2.93, abs=0.002)
    assert figures["code_delay_ns"] == pytest.approx(2.8 + 0.13 / 13, abs=0.002)


def test_code_delay_past_the_window_fails():
    with pytest.raises(retime.RetimeError, match="changes 0 times"):
        retime.launches(waveforms(delay=retime.LAUNCH_WINDOW + 0.2e-9), VDD)


def test_previous_cycle_code_fails():
    with pytest.raises(retime.RetimeError, match="wrong level"):
        retime.launches(waveforms(lag=1), VDD)


def test_stopped_reference_fails():
    signals = waveforms()
    time = signals["v(ref)"][0]
    signals["v(ref)"] = (time, np.zeros_like(time))
    with pytest.raises(retime.RetimeError, match="too few"):
        retime.launches(signals, VDD)


@pytest.mark.parametrize("pin, late", [("fine7", 40e-12), ("fine0", -25e-12), ("band4", 60e-12)])
def test_one_late_output_sets_the_skew(pin, late):
    figures = retime.skew_figures(retime.launches(waveforms(extra={pin: late}), VDD))
    assert figures["skew_ps"] == pytest.approx(abs(late) * 1e12, abs=0.5)
    expected_fine = abs(late) * 1e12 if pin.startswith("fine") else 0.0
    assert figures["fine_skew_ps"] == pytest.approx(expected_fine, abs=0.5)


def test_spread_in_both_orders():
    one = retime.skew_figures(retime.launches(waveforms(extra={"fine7": 30e-12, "fine0": -10e-12}), VDD))
    other = retime.skew_figures(retime.launches(waveforms(extra={"fine7": -10e-12, "fine0": 30e-12}), VDD))
    assert one["fine_skew_ps"] == pytest.approx(40, abs=0.5)
    assert other["fine_skew_ps"] == pytest.approx(40, abs=0.5)


def test_output_launched_on_the_falling_edge_fails():
    with pytest.raises(retime.RetimeError):
        retime.launches(waveforms(delay=360e-12, launch="falling"), VDD)


def test_inverted_output_fails():
    signals = waveforms()
    time, value = signals["v(fine3)"]
    signals["v(fine3)"] = (time, VDD - value)
    with pytest.raises(retime.RetimeError, match="wrong level"):
        retime.launches(signals, VDD)


def test_swapped_outputs_fail():
    signals = waveforms()
    signals["v(band0)"], signals["v(fine7)"] = signals["v(fine7)"], signals["v(band0)"]
    with pytest.raises(retime.RetimeError):
        retime.launches(signals, VDD)


def test_output_that_never_moves_fails():
    signals = waveforms()
    signals["v(fine5)"] = (np.array([0.0, STOP]), np.array([0.0, 0.0]))
    with pytest.raises(retime.RetimeError, match="fine5"):
        retime.launches(signals, VDD)


def test_missing_output_fails():
    signals = waveforms()
    del signals["v(band2)"]
    with pytest.raises(KeyError):
        retime.launches(signals, VDD)


def test_codes_change_at_the_settle_time():
    deck = retime.build_deck(Path("header.spice"), Path("cells.spice"), VDD, Path("out.txt"))
    change = retime.FIRST_EDGE + retime.PERIOD + retime.CODE_SETTLE
    assert f"{change:.6e} " in deck.split("vfine7_source")[1].split("\n")[0]


def test_power_sign_and_size():
    assert retime.supply_power(waveforms(), VDD) == pytest.approx(90e-6)


def test_garbled_output_file_fails(tmp_path):
    path = tmp_path / "retime.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(ref)"])


def test_deck_retimes_every_pin_into_the_dco():
    deck = retime.build_deck(Path("header.spice"), Path("cells.spice"), VDD, Path("out.txt"))
    assert "xretime vretime 0 ref band_n4 band_n3 band_n2 band_n1 band_n0 fine_n7" in deck
    assert "xdco vdd 0 0 ibias band4 band3 band2 band1 band0 fine7 fine6" in deck
    assert "set num_threads=1" in deck
    for pin in retime.OUTPUTS:
        assert f"x{pin}_driver {pin}_source 0 0 vdrive vdrive {pin[:-1]}_n{pin[-1]} " in deck
