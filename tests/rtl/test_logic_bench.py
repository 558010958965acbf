import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from loop_checks import (BenchError, band_steps, cooling_for, handover_scales, lock_window, narrowed,  # noqa: E402
                         reach_gap, read_figures, read_results, reason, slips, summary, unknown_bits)

N = 12
TARGET_HZ = N * 50e6


def locked(cycles, hz=TARGET_HZ, error_s=0.5e-9, first=100):
    return [{"hz": hz, "edges": [(first + k, error_s if k % 2 else -error_s)]} for k in range(cycles)]


# error reason

def test_reason_read_only_with_the_error_bit():
    assert reason(0x12 << 8 | 3 << 6 | 1 << 5 | 9) == 3
    assert reason(2 << 6 | 1 << 5 | 9) == 2
    assert reason(1 << 6 | 1 << 5 | 9) == 1
    # bit 6 without the error bit is codes-valid
    assert reason(0xFF << 8 | 1 << 6 | 7) == 0
    assert reason(3 << 6 | 7) == 0


# narrowed fine law

def dco_records():
    records = []
    for temp_c in (-40.0, 27.0):
        for fine, hz in ((0, 400e6), (128, 500e6), (255, 625e6)):
            records.append({"band": 3, "fine": fine, "temp_c": temp_c, "hz": hz})
    return {"dco": records, "other": 1}


def test_narrowed_at_its_temperature_alone():
    values = narrowed(dco_records(), 2.0, -40.0)
    cold = {record["fine"]: record["hz"] for record in values["dco"] if record["temp_c"] == -40.0}
    warm = {record["fine"]: record["hz"] for record in values["dco"] if record["temp_c"] == 27.0}
    assert cold[128] == 500e6
    assert cold[255] == pytest.approx(500e6 * 1.25 ** 0.5)
    assert cold[0] == pytest.approx(500e6 * 0.8 ** 0.5)
    assert warm == {0: 400e6, 128: 500e6, 255: 625e6}
    assert values["other"] == 1


def test_narrowed_by_one_changes_nothing():
    assert narrowed(dco_records(), 1.0, -40.0) == dco_records()


# gaps between bands

class BandedDco:
    """Band b spans 1000 - 100 b MHz at fine 0 to 1020 - 100 b MHz at fine 255, at 0 C."""

    def frequency(self, band, fine, temp_c):
        assert temp_c == 0.0
        return (1000e6 - 100e6 * band) + 20e6 * fine / 255


def test_reach_gap_inside_a_band_is_zero():
    assert reach_gap(BandedDco(), 0.0, 20, bands=3) == 0.0


def test_reach_gap_between_bands():
    # 950 MHz lies 30 MHz above band 1 and 50 MHz below band 0
    assert reach_gap(BandedDco(), 0.0, 19, bands=3) == pytest.approx(30e6 / 950e6)


def test_reach_gap_beyond_the_ends_is_none():
    assert reach_gap(BandedDco(), 0.0, 21, bands=3) is None
    assert reach_gap(BandedDco(), 0.0, 15, bands=3) is None


# slips

def test_no_slip_in_a_steady_run():
    assert slips([(k, 0.0) for k in range(10, 20)]) == 0


def test_a_skipped_and_a_doubled_edge_are_slips():
    assert slips([(1, 0.0), (2, 0.0), (4, 0.0), (5, 0.0)]) == 1
    assert slips([(1, 0.0), (2, 0.0), (2, 0.0), (3, 0.0)]) == 1


# lock window

def test_window_at_the_target_holds():
    figures = lock_window(locked(128), N, 1e-9, 1e-3)
    assert figures["ok"]
    assert figures["peak_phase_ns"] == pytest.approx(0.5)
    assert figures["frequency_error_pct"] == pytest.approx(0.0)
    assert figures["slips"] == 0


def test_window_at_twice_the_target_fails():
    figures = lock_window(locked(128, hz=2 * TARGET_HZ), N, 1e-9, 1e-3)
    assert not figures["ok"]
    assert figures["frequency_error_pct"] == pytest.approx(100.0)


def test_window_just_off_in_frequency_fails_both_ways():
    assert not lock_window(locked(128, hz=TARGET_HZ * 1.0011), N, 1e-9, 1e-3)["ok"]
    assert not lock_window(locked(128, hz=TARGET_HZ * 0.9989), N, 1e-9, 1e-3)["ok"]
    assert lock_window(locked(128, hz=TARGET_HZ * 0.9991), N, 1e-9, 1e-3)["ok"]


def test_window_over_the_phase_limit_fails():
    figures = lock_window(locked(128, error_s=1.2e-9), N, 1e-9, 1e-3)
    assert not figures["ok"]
    assert figures["peak_phase_ns"] == pytest.approx(1.2)


def test_window_with_a_slip_fails():
    cycles = locked(128)
    cycles[60]["edges"] = []
    figures = lock_window(cycles, N, 1e-9, 1e-3)
    assert not figures["ok"]
    assert figures["slips"] == 1


def test_window_of_a_stopped_dco_fails():
    cycles = [{"hz": 0.0, "edges": []} for _ in range(128)]
    figures = lock_window(cycles, N, 1e-9, 1e-3)
    assert not figures["ok"]
    assert figures["edges"] == 0


def test_empty_window_fails():
    with pytest.raises(BenchError):
        lock_window([], N, 1e-9, 1e-3)


# unknown bits

def test_unknown_bits_are_counted():
    assert unknown_bits("0101") == 0
    assert unknown_bits("01x1") == 1
    assert unknown_bits("ZzXx") == 4
    assert unknown_bits("U") == 1


def test_empty_value_fails():
    with pytest.raises(BenchError):
        unknown_bits("")


# handover table and learned scale

def table_text(steps):
    return "\n".join(f"    5'd{band}: band_step = 8'd{step};" for band, step in enumerate(steps))


def test_table_of_the_rtl_reads():
    steps = band_steps((ROOT / "rtl" / "band_steps.svh").read_text())
    assert len(steps) == 32
    assert all(0 < step < 256 for step in steps)


def test_table_reads_in_band_order():
    steps = list(range(80, 48, -1))
    assert band_steps(table_text(steps)) == steps


@pytest.mark.parametrize("change", ["missing", "twice"])
def test_bad_table_fails(change):
    text = table_text(range(80, 48, -1))
    if change == "missing":
        text = text.replace("5'd7: band_step = 8'd73;", "")
    else:
        text += "\n    5'd3: band_step = 8'd50;"
    with pytest.raises(BenchError):
        band_steps(text)


class LinearDco:
    """Band b at code c runs at 1 GHz / (1 + b / 10) times (1 + 0.001 (c - 128))."""

    def code_for(self, frequency_hz, band, temp_c):
        return 128 + (frequency_hz / (1e9 / (1 + band / 10)) - 1) / 0.001


def handover_run(before, after, scale_register, lock=True):
    quiet = {"lock": lock, "temp_c": 27.0, "reg_rdata": 64 << 8}
    cycles = [dict(quiet, band=before) for _ in range(10)]
    cycles += [dict(quiet, band=after, lock=True) for _ in range(100)]
    cycles[-1]["reg_rdata"] = scale_register << 8
    return cycles


def test_learned_scale_against_the_plant_step_both_ways():
    dco = LinearDco()
    table = [50] * 32
    # at 600 MHz band 4 needs code -32 and band 5 code 28, a step of 60 lsbs
    slower = handover_scales(handover_run(4, 5, 77), dco, N, table)
    faster = handover_scales(handover_run(5, 4, 77), dco, N, table)
    for result in (slower, faster):
        assert len(result) == 1
        _, _, learned, true, entry = result[0]
        assert learned == pytest.approx(77 / 64)
        assert true == pytest.approx(1.2)
        assert entry == 50
    assert slower[0][:2] == (4, 5) and faster[0][:2] == (5, 4)


def test_entry_is_that_of_the_faster_band():
    table = list(range(80, 48, -1))
    result = handover_scales(handover_run(5, 6, 64), LinearDco(), N, table)
    assert result[0][4] == table[5]
    result = handover_scales(handover_run(6, 5, 64), LinearDco(), N, table)
    assert result[0][4] == table[5]


def test_handover_out_of_lock_or_cut_short_is_not_judged():
    assert handover_scales(handover_run(4, 5, 77, lock=False), LinearDco(), N, [50] * 32) == []
    cycles = handover_run(4, 5, 77)
    cycles[40]["band"] = 6
    assert len(handover_scales(cycles, LinearDco(), N, [50] * 32)) == 0


# cooling for a drift

class WarmingDco:
    """Band b runs at 500 MHz / (1 + b) times (1 + 0.001 (T - 27)), whatever the code."""

    def __init__(self, sign=1.0):
        self.sign = sign

    def frequency(self, band, fine, temp_c):
        return 500e6 / (1 + band) * (1 + self.sign * 0.001 * (temp_c - 27.0))


class Plant:
    def __init__(self, dco, temp_c=27.0):
        self.dco = dco
        self.temp_c = temp_c


def test_cooling_for_a_known_drift():
    assert cooling_for(Plant(WarmingDco()), 0, 128, 495e6) == pytest.approx(10.0, abs=1e-9)
    assert cooling_for(Plant(WarmingDco(), 60.0), 1, 128, 250e6 * 1.023) == pytest.approx(10.0, abs=1e-9)


def test_cooling_that_cannot_reach_fails():
    with pytest.raises(BenchError):
        cooling_for(Plant(WarmingDco()), 0, 128, 505e6)
    with pytest.raises(BenchError):
        cooling_for(Plant(WarmingDco()), 0, 128, 400e6)
    with pytest.raises(BenchError):
        cooling_for(Plant(WarmingDco(-1.0)), 0, 128, 495e6)


# results and figures

def test_results_read():
    assert read_results(CASES / "logic_results.xml") == {"cold_start": "pass", "retarget": "fail", "reset": "skip"}


def test_truncated_or_missing_results_fail():
    with pytest.raises(BenchError):
        read_results(CASES / "logic_results_truncated.xml")
    with pytest.raises(BenchError):
        read_results(CASES / "logic_no_such_file.xml")


def test_figures_read():
    figures = read_figures(CASES / "logic_figures.jsonl")
    assert figures["cold_start"]["n8_lock_cycles"] == 119
    assert figures["reset"]["unknown_bits"] == 3


def test_garbled_figures_fail():
    with pytest.raises(BenchError, match="line 2"):
        read_figures(CASES / "logic_figures_garbled.jsonl")


def test_summary_counts_skips_as_failures():
    results = read_results(CASES / "logic_results.xml")
    figures = read_figures(CASES / "logic_figures.jsonl")
    totals = summary(results, figures, ("cold_start", "retarget", "reset"))
    assert totals["failures"] == 2
    assert totals["passed"] == 1
    assert totals["reset_unknowns"] == 3
    assert totals["failing"] == ["retarget", "reset"]


def test_summary_fails_on_a_case_that_did_not_run():
    results = read_results(CASES / "logic_results.xml")
    figures = read_figures(CASES / "logic_figures.jsonl")
    with pytest.raises(BenchError, match="standby_wake"):
        summary(results, figures, ("cold_start", "standby_wake"))


def test_summary_fails_without_the_reset_count():
    results = read_results(CASES / "logic_results.xml")
    with pytest.raises(BenchError, match="reset"):
        summary(results, {"cold_start": {}}, ("cold_start",))
