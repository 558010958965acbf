import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "blocks"))
import counter as bench  # noqa: E402
from model.measure import MeasureError, read_wrdata  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 0.5e-9
RAMP = 20e-12


def square(time, rises, falls):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += VDD * np.clip((time - rise) / RAMP + 0.5, 0, 1)
        value -= VDD * np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return value


def copy(time, start, edges, limit=None, extra=0):
    """clk, gate and the code of one copy that counts the clk edges inside its gate from start."""
    clk_rises = 1e-9 + PERIOD * np.arange(40)
    clk = square(time, clk_rises, clk_rises + PERIOD / 2)
    opens = clk_rises[0] + 0.65 * PERIOD
    closes = opens + (edges - 0.15) * PERIOD
    gate = square(time, [opens], [closes])
    counted = [edge for edge in clk_rises if opens < edge < closes]
    assert len(counted) == edges
    code = np.full_like(time, float(start))
    for number, edge in enumerate(counted, start=1):
        value = start + number + extra
        if limit is not None:
            value = min(value, limit)
        code[time >= edge + 0.1e-9] = value % 512
    return clk, gate, code


def run_signals(count_extra=0, saturate_limit=511, count_start=None, saturate_edges=bench.SATURATE_EDGES):
    time = np.arange(0, 30e-9, 5e-12)
    clk, gate, count = copy(time, count_start or bench.COUNT_START, bench.COUNT_EDGES, extra=count_extra)
    sclk, sgate, saturate = copy(time, bench.SATURATE_START, saturate_edges, limit=saturate_limit)
    return {"v(clk_count)": (time, clk), "v(gate_count)": (time, gate), "count": (time, count),
            "v(clk_saturate)": (time, sclk), "v(gate_saturate)": (time, sgate), "saturate": (time, saturate)}


# preset state

def test_stage_state_of_a_known_count():
    # 240 = 0 1111 0000: stage 1 has bit 0 low below it, so its clock is high and its master holds bit 1
    state = bench.stage_state(240)
    assert state["s0"] == 0
    assert (state["sl1"], state["m1"]) == (1, 0)
    assert (state["sl4"], state["m4"]) == (0, 1)
    assert (state["sl5"], state["m5"]) == (0, 0)
    assert (state["sl8"], state["m8"]) == (1, 1)


def test_stage_state_outside_the_range_raises():
    with pytest.raises(MeasureError):
        bench.stage_state(512)


# judging one run

def test_correct_run_has_no_fault():
    assert bench.judge(run_signals(), VDD) == []


def test_count_one_off_is_allowed_and_two_off_is_not():
    assert bench.judge(run_signals(count_extra=1), VDD) == []
    assert bench.judge(run_signals(count_extra=-1), VDD) == []
    faults = bench.judge(run_signals(count_extra=2), VDD)
    assert len(faults) == 1 and "counted" in faults[0]


def test_count_that_wraps_past_511_fails():
    faults = bench.judge(run_signals(saturate_limit=None), VDD)
    assert faults == [f"saturating copy read {(bench.SATURATE_START + bench.SATURATE_EDGES) % 512}, expected 511"]


def test_count_that_stops_short_of_511_fails():
    assert bench.judge(run_signals(saturate_limit=510), VDD)


def test_preset_that_did_not_take_raises():
    with pytest.raises(MeasureError, match="started at 200"):
        bench.judge(run_signals(count_start=200), VDD)


def test_window_too_short_to_saturate_raises():
    with pytest.raises(MeasureError):
        bench.judge(run_signals(saturate_edges=10), VDD)


def test_missing_signal_raises():
    signals = run_signals()
    del signals["saturate"]
    with pytest.raises(MeasureError):
        bench.judge(signals, VDD)


def test_gate_that_never_closes_raises():
    signals = run_signals()
    time, _ = signals["v(gate_count)"]
    signals["v(gate_count)"] = (time, square(time, [2e-9], [time[-1] + 1]))
    with pytest.raises(MeasureError):
        bench.judge(signals, VDD)


def test_code_that_is_not_a_whole_number_raises():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        bench.code_at(time, np.full_like(time, 12.5), 0.5e-9)


def test_garbled_waveform_file_raises():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "counter_garbled.txt", bench.SIGNALS)


# search

def test_bisect_stays_within_its_resolution():
    edge = 1.7e9
    found = bench.bisect(lambda f: f <= edge, bench.LOWEST, bench.HIGHEST, bench.STEPS)
    step = (bench.HIGHEST / bench.LOWEST) ** (1 / 2 ** bench.STEPS)
    assert edge / step <= found <= edge


def test_deck_carries_presets_and_corner(tmp_path):
    path = tmp_path / "deck.spice"
    bench.write_deck(path, "/x/ss.spice", "/x/cells.spice", 1.71, 1.5e9)
    text = path.read_text()
    assert ".include /x/ss.spice\n" in text and ".include /x/cells.spice\n" in text
    assert "vdd vdd 0 1.71\n" in text
    assert "v(xcount.s0)=0 " in text and "v(xsaturate.s0)=1.71 " in text
    assert "xclk_count clk_src 0 0 vdd vdd clk_count sky130_fd_sc_hd__inv_4\ncclk_count clk_count 0 2e-14\n" in text
    assert "set num_threads=1" in text


def fake_counter(monkeypatch, edge, garbled_above=None):
    """Replaces the ngspice run by a counter that is correct up to edge and returns the frequencies run."""
    calls = []

    def run(header, netlist, folder, vdd, frequency):
        calls.append(frequency)
        if garbled_above is not None and frequency > garbled_above:
            read_wrdata(CASES / "counter_garbled.txt", bench.SIGNALS)
        return [] if frequency <= edge else ["saturating copy read 9, expected 511"]

    monkeypatch.setattr(bench, "run", run)
    return calls


@pytest.mark.parametrize("edge", [0.55e9, 1.62e9])
def test_highest_frequency_finds_a_known_edge(monkeypatch, tmp_path, edge):
    calls = fake_counter(monkeypatch, edge)
    found = bench.highest_frequency("ss.spice", "counter.spice", tmp_path, 1.71)
    step = (bench.HIGHEST / bench.LOWEST) ** (1 / 2 ** bench.STEPS)
    assert edge / step <= found <= edge
    assert calls[0] == bench.LOWEST and len(calls) == 1 + bench.STEPS


def test_highest_frequency_resolution_is_under_three_percent():
    assert (bench.HIGHEST / bench.LOWEST) ** (1 / 2 ** bench.STEPS) < 1.03


def test_counter_that_fails_at_the_floor_raises(monkeypatch, tmp_path):
    fake_counter(monkeypatch, 0.5 * bench.LOWEST)
    with pytest.raises(MeasureError, match="fails already"):
        bench.highest_frequency("ss.spice", "counter.spice", tmp_path, 1.71)


def test_garbled_run_during_the_search_raises(monkeypatch, tmp_path):
    fake_counter(monkeypatch, 1.62e9, garbled_above=1e9)
    with pytest.raises(MeasureError):
        bench.highest_frequency("ss.spice", "counter.spice", tmp_path, 1.71)
