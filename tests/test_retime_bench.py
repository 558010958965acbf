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
STOP = retime.edge_time(retime.CYCLES)
DELAY = 0.4e-9


def levels(changes, start_level, stop=STOP):
    times, values, level = [0.0], [start_level], start_level
    for time, new in changes:
        if time + RAMP >= stop:
            break
        times += [time, time + RAMP]
        values += [level, new]
        level = new
    times.append(stop)
    values.append(level)
    return np.array(times), np.array(values)


def reference(stop=STOP):
    changes = []
    edge = 0
    while retime.edge_time(edge) < stop:
        rise = retime.edge_time(edge)
        changes += [(rise, VDD), (rise + retime.PERIOD / 2, 0.0)]
        edge += 1
    return levels(changes, 0.0, stop)


def inputs(schedule, stop=STOP, extra=None):
    """Input pins crossing mid-supply at their scheduled offsets from the ref pin."""
    extra = extra or {}
    signals = {}
    for pin in retime.OUTPUTS:
        name = retime.inverted(pin)
        changes = []
        for change in sorted(schedule):
            edge, offset = schedule[change]
            changes.append((retime.edge_time(edge) + offset + extra.get(name, 0.0),
                            VDD * retime.input_level(pin, change)))
        signals[f"v({name})"] = levels(changes, VDD * retime.input_level(pin, 0), stop)
    return signals


def waveforms(delay=DELAY, extra=None, launch="rising", lag=1):
    """Controller-timed inputs, and outputs that change a fixed delay after each edge, plus extra by pin.

    With lag 1 the output after edge k carries the code that reached the inputs after
    edge k - 1, as the flops should; lag 0 takes the code at the same edge.
    """
    extra = extra or {}
    signals = {"v(ref)": reference(), "i(vretime)": (np.array([0.0, STOP]), np.array([-50e-6, -50e-6]))}
    signals.update(inputs(retime.normal_schedule()))
    start = retime.pin_levels(*retime.codes(1))
    for pin in retime.OUTPUTS:
        changes = []
        for edge in range(retime.CYCLES):
            offset = retime.PERIOD / 2 if launch == "falling" else 0.0
            time = retime.edge_time(edge) + offset + delay + extra.get(pin, 0.0)
            changes.append((time, VDD * retime.pin_levels(*retime.codes(edge + 1 - lag))[pin]))
        signals[f"v({pin})"] = levels(changes, VDD * start[pin])
    return signals


def flop(schedule, stop, setup, hold, delay=DELAY, rising_extra=0.0):
    """Ideal flops behind the scheduled inputs: an input change inside (edge - setup, edge + hold)
    leaves the output at mid-supply for that cycle, otherwise the output takes the code.

    rising_extra widens the window on both sides for changes into fine 128.
    """
    signals = {"v(ref)": reference(stop)}
    signals.update(inputs(schedule, stop))
    arrivals = {change: retime.edge_time(edge) + offset for change, (edge, offset) in schedule.items()}
    extra = {change: rising_extra if retime.codes(change)[1] == 128 else 0.0 for change in arrivals}
    taken = []
    edge = 0
    while retime.edge_time(edge) < stop:
        rise = retime.edge_time(edge)
        if any(rise - setup - extra[change] < time < rise + hold + extra[change]
               for change, time in arrivals.items()):
            taken.append((rise + delay, None))
        else:
            code = max([change for change, time in arrivals.items() if time <= rise - setup - extra[change]],
                       default=0)
            taken.append((rise + delay, code))
        edge += 1
    for pin in retime.OUTPUTS:
        changes = [(time, VDD / 2 if code is None else VDD * retime.pin_levels(*retime.codes(code))[pin])
                   for time, code in taken]
        signals[f"v({pin})"] = levels(changes, VDD * retime.pin_levels(*retime.codes(1))[pin], stop)
    return signals


# code delay and skew

def test_matched_outputs_have_no_skew():
    figures = retime.skew_figures(retime.launches(waveforms(), VDD))
    assert figures["skew_ps"] == pytest.approx(0.0, abs=0.5)
    assert figures["code_delay_ns"] == pytest.approx(0.4, abs=0.002)
    assert figures["code_delay_max_ns"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("delay", [0.25e-9, 0.6e-9, 1.3e-9])
def test_code_delay_known_answer(delay):
    figures = retime.skew_figures(retime.launches(waveforms(delay=delay), VDD))
    assert figures["code_delay_ns"] == pytest.approx(delay * 1e9, abs=0.002)


def test_one_late_output_sets_the_worst_code_delay():
    figures = retime.skew_figures(retime.launches(waveforms(extra={"band4": 130e-12}), VDD))
    assert figures["code_delay_max_ns"] == pytest.approx(0.53, abs=0.002)
    assert figures["code_delay_ns"] == pytest.approx(0.4 + 0.13 / 13, abs=0.002)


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


def test_power_sign_and_size():
    assert retime.supply_power(waveforms(), VDD) == pytest.approx(90e-6)


# latency and levels

def test_code_taken_at_the_same_edge_fails():
    with pytest.raises(retime.RetimeError, match="wrong level"):
        retime.launches(waveforms(lag=0), VDD)


def test_code_two_edges_late_fails():
    with pytest.raises(retime.RetimeError, match="wrong level"):
        retime.launches(waveforms(lag=2), VDD)


def test_code_delay_past_the_window_fails():
    with pytest.raises(retime.RetimeError, match="changes 0 times"):
        retime.launches(waveforms(delay=retime.LAUNCH_WINDOW + 0.2e-9), VDD)


def test_output_launched_on_the_falling_edge_fails():
    with pytest.raises(retime.RetimeError):
        retime.launches(waveforms(launch="falling"), VDD)


def test_stopped_reference_fails():
    signals = waveforms()
    time = signals["v(ref)"][0]
    signals["v(ref)"] = (time, np.zeros_like(time))
    with pytest.raises(retime.RetimeError, match="too few"):
        retime.launches(signals, VDD)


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


def test_output_that_droops_in_the_low_half_fails():
    signals = waveforms()
    start, end = retime.edge_time(2) + 12e-9, retime.edge_time(3) + 0.2e-9
    time = np.union1d(signals["v(fine2)"][0], [start, end])
    value = np.interp(time, *signals["v(fine2)"])
    inside = (time > start) & (time <= end)
    value[inside] = np.where(value[inside] > VDD / 2, VDD * 0.7, VDD * 0.3)
    signals["v(fine2)"] = (time, value)
    with pytest.raises(retime.RetimeError, match="fine2 leaves its rail"):
        retime.launches(signals, VDD)


def test_missing_output_fails():
    signals = waveforms()
    del signals["v(band2)"]
    with pytest.raises(retime.RetimeError, match="band2"):
        retime.launches(signals, VDD)


def test_garbled_output_file_fails(tmp_path):
    path = tmp_path / "retime.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 abc\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(ref)"])


# inputs

def test_input_leads_known_answer():
    signals = waveforms()
    signals.update(inputs(retime.normal_schedule(), extra={"fine_n3": 30e-12}))
    lead = retime.input_leads(signals, retime.normal_schedule(), VDD)
    assert lead[("fine_n3", 0)] == pytest.approx(-30e-12, abs=0.5e-12)
    assert lead[("fine_n3", 1)] == pytest.approx(-30e-12, abs=0.5e-12)
    assert lead[("band_n4", 1)] == pytest.approx(0.0, abs=0.5e-12)


def test_missing_input_fails():
    signals = waveforms()
    del signals["v(fine_n6)"]
    with pytest.raises(retime.RetimeError, match="fine_n6"):
        retime.input_leads(signals, retime.normal_schedule(), VDD)


def test_input_that_never_changes_fails():
    signals = waveforms()
    signals["v(band_n1)"] = (np.array([0.0, STOP]), np.array([VDD, VDD]))
    with pytest.raises(retime.RetimeError, match="band_n1 crosses mid-supply 0 times"):
        retime.input_leads(signals, retime.normal_schedule(), VDD)


# decks

def test_codes_change_after_the_edge_before_the_one_that_takes_them():
    deck = retime.build_deck(Path("header.spice"), Path("cells.spice"), VDD, Path("out.txt"))
    source = deck.split("vfine7_source")[1].split("\n")[0]
    assert f"{retime.FIRST_EDGE + retime.CHANGE:.6e} " in source
    assert f"{retime.FIRST_EDGE + retime.PERIOD + retime.CHANGE:.6e} " in source


def test_lead_moves_the_source():
    lead = {("fine_n7", 0): -30e-12}
    deck = retime.build_deck(Path("header.spice"), Path("cells.spice"), VDD, Path("out.txt"), lead=lead)
    source = deck.split("vfine7_source")[1].split("\n")[0]
    # codes(1) has fine 128, so fine7 goes high and its inverted input low at change 1
    assert f"{retime.FIRST_EDGE + retime.CHANGE - 30e-12:.6e} " in source


def test_overlapping_changes_fail():
    schedule = {1: (1, -0.5e-9), 2: (1, -0.45e-9)}
    with pytest.raises(retime.RetimeError, match="overlaps"):
        retime.build_deck(Path("header.spice"), Path("cells.spice"), VDD, Path("out.txt"), schedule)


def test_deck_retimes_every_pin_into_the_dco():
    deck = retime.build_deck(Path("header.spice"), Path("cells.spice"), VDD, Path("out.txt"))
    assert "xretime vretime 0 ref band_n4 band_n3 band_n2 band_n1 band_n0 fine_n7" in deck
    assert "xdco vdd 0 0 ibias band4 band3 band2 band1 band0 fine7 fine6" in deck
    assert "set num_threads=1" in deck
    for pin in retime.OUTPUTS:
        assert f"x{pin}_driver {pin}_source 0 0 vdrive vdrive {pin[:-1]}_n{pin[-1]} " in deck
        assert f"v({pin[:-1]}_n{pin[-1]})" in deck.split("wrdata")[1]


def test_probe_schedule_places_each_change():
    schedule = retime.probe_schedule({"setup_up": 0.1e-9, "setup_down": 0.2e-9,
                                      "hold_down": 0.3e-9, "hold_up": 0.4e-9})
    assert schedule[1] == (1, -0.1e-9)
    assert schedule[2] == (2, -0.2e-9)
    assert schedule[4] == (3, 0.3e-9)
    assert schedule[5] == (4, 0.4e-9)
    assert schedule[3][0] == 2 and schedule[3][1] > retime.PERIOD / 2


# timing window

@pytest.mark.parametrize("threshold", [-0.7e-9, 0.1234e-9, 0.9e-9])
@pytest.mark.parametrize("passing_above", [True, False])
def test_search_finds_a_known_threshold(threshold, passing_above):
    ends = (-1e-9, 1e-9) if passing_above else (1e-9, -1e-9)
    calls = []

    def trial(points):
        calls.append(points)
        value = points["probe"]
        return {"probe": value >= threshold if passing_above else value <= threshold}

    failing, passing = retime.search(trial, {"probe": ends}, 8)["probe"]
    assert len(calls) == 8 + 2
    assert abs(passing - failing) == pytest.approx(2e-9 / 2 ** 8)
    assert min(failing, passing) <= threshold <= max(failing, passing)


def test_search_keeps_probes_apart():
    def trial(points):
        return {"early": points["early"] >= 0.2e-9, "late": points["late"] <= -0.3e-9}

    found = retime.search(trial, {"early": (-1e-9, 1e-9), "late": (1e-9, -1e-9)}, 7)
    assert found["early"][1] == pytest.approx(0.2e-9, abs=2e-9 / 2 ** 7)
    assert found["late"][1] == pytest.approx(-0.3e-9, abs=2e-9 / 2 ** 7)


@pytest.mark.parametrize("verdict", [True, False])
def test_search_refuses_ends_that_agree(verdict):
    with pytest.raises(retime.RetimeError, match="end of the search"):
        retime.search(lambda points: {"probe": verdict}, {"probe": (-1e-9, 1e-9)}, 4)


@pytest.mark.parametrize("setup, hold", [(-60e-12, 170e-12), (150e-12, 90e-12), (0.4e-9, 0.3e-9)])
def test_timing_window_of_ideal_flops(setup, hold):
    figures = retime.timing_window(lambda schedule, stop: flop(schedule, stop, setup, hold), VDD)
    resolution = (retime.WINDOW_SPAN + retime.CHANGE) / 2 ** retime.HALVINGS
    assert setup * 1e9 <= figures["setup_ns"] <= (setup + resolution) * 1e9 + 1e-6
    assert hold * 1e9 <= figures["hold_ns"] <= (hold + resolution) * 1e9 + 1e-6


@pytest.mark.parametrize("rising_extra", [40e-12, 0.2e-9])
def test_timing_window_is_the_worse_direction(rising_extra):
    setup, hold = 50e-12, 0.1e-9
    figures = retime.timing_window(lambda schedule, stop: flop(schedule, stop, setup, hold,
                                                               rising_extra=rising_extra), VDD)
    resolution = (retime.WINDOW_SPAN + retime.CHANGE) / 2 ** retime.HALVINGS
    assert figures["setup_ns"] == pytest.approx((setup + rising_extra) * 1e9, abs=resolution * 1e9)
    assert figures["hold_ns"] == pytest.approx((hold + rising_extra) * 1e9, abs=resolution * 1e9)


def test_probe_misses_a_corrupted_edge():
    schedule = retime.probe_schedule({"setup_up": 0.5e-9, "setup_down": 0.5e-9,
                                      "hold_down": 0.05e-9, "hold_up": 0.5e-9})
    stop = retime.edge_time(retime.PROBE_EDGES) + retime.PERIOD / 2 + 0.5e-9
    signals = flop(schedule, stop, 0.0, 0.1e-9)
    assert not retime.probe_taken(signals, 3, VDD)
    assert retime.probe_taken(signals, 4, VDD)
    assert retime.probe_taken(signals, 1, VDD)


def test_probe_margin_takes_the_worst_input():
    schedule = retime.probe_schedule({"setup_up": 0.2e-9, "setup_down": 0.2e-9,
                                      "hold_down": 0.3e-9, "hold_up": 0.3e-9})
    stop = retime.edge_time(retime.PROBE_EDGES) + retime.PERIOD / 2 + 0.5e-9
    signals = flop(schedule, stop, 0.0, 0.1e-9)
    moved = dict(schedule)
    moved[1] = (1, -0.21e-9)
    moved[4] = (3, 0.32e-9)
    signals["v(band_n2)"] = inputs(moved, stop)["v(band_n2)"]
    assert retime.probe_margin(signals, "setup_down", VDD) == pytest.approx(0.2e-9, abs=0.5e-12)
    assert retime.probe_margin(signals, "hold_up", VDD) == pytest.approx(0.3e-9, abs=0.5e-12)
    assert retime.probe_margin(signals, "setup_up", VDD) == pytest.approx(0.21e-9, abs=0.5e-12)
    assert retime.probe_margin(signals, "hold_down", VDD) == pytest.approx(0.32e-9, abs=0.5e-12)
