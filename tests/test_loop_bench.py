import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import loop  # noqa: E402
import loop_waveforms as waves  # noqa: E402
from model import settling  # noqa: E402
from model.measure import MeasureError  # noqa: E402

COMPARED = "xpll.xdetector.replica_out"
NS = 1e-9
LSB = 0.0012
SPAN = 12


# runs B and A

def test_settling_figures_known_answers():
    signals, errors, release, step = waves.settling_run()
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["locked"] == 1
    assert figures["stepped"] == 1
    assert figures["limit_cycle_cycles"] == 18
    assert figures["step_cycles"] == pytest.approx((step - release) / waves.PERIOD)
    # run B reaches 200 ps 40 cycles after cycle 10
    assert figures["settle_b_ns"] == pytest.approx((50 * waves.PERIOD + waves.REPLICA - release) / NS, abs=0.5)
    # the first whole average after the start is centred 8.5 cycles on
    assert figures["mean_peak_b_ps"] == pytest.approx(1000 * (1 - 8.5 / 50), abs=1)
    # run B's error first comes back through zero between cycles 46 and 47, at 759.7 ns
    assert figures["pull_in_b_ns"] == pytest.approx(759.68, abs=0.05)
    # the step falls 14.5 cycles into the triangle, whose mean is zero, and its error comes back
    # through zero 44% of the way from cycle 110 (-66.7 ps) to cycle 111 (+83.3 ps)
    assert figures["steps_taken"] == 1 and figures["steps_recovered"] == 1
    assert figures["recovery_a_ns"] == pytest.approx(208.89, abs=0.05)
    assert figures["lock_flag_cycles"] == pytest.approx((62 * waves.PERIOD + 0.4e-9 - release) / waves.PERIOD)
    assert figures["restart_residual_ps"] == pytest.approx(errors[0] * 1e12, abs=0.01)
    assert figures["phase_error_pp_lock_ps"] == pytest.approx(np.ptp(errors[-16:]) * 1e12)
    assert (figures["fine_min"], figures["fine_max"], figures["band"]) == (132, 132, 5)


def test_settling_figures_without_a_step():
    signals, *_ = waves.settling_run(stepped=False)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["stepped"] == 0
    assert figures["locked"] == 0
    assert "recovery_a_ns" not in figures and figures["pull_in_b_ns"] > 0
    assert figures["settled_b"] == 1


def test_settling_figures_flag_down_at_the_end():
    signals, *_ = waves.settling_run(flag_drop=150)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["locked"] == 0
    assert figures["recovery_a_ns"] == pytest.approx(208.89, abs=0.05)


@pytest.mark.parametrize("band, fine", [(16, 128), (5, 135), (4, 136)])
def test_codes_at_release_must_be_the_preset(band, fine):
    signals, *_ = waves.settling_run()
    with pytest.raises(loop.BenchError, match="not the preset"):
        loop.settling_figures(signals, waves.VDD, COMPARED, band, fine, armed=True, lsb=LSB)


def test_a_loop_that_dies_gives_locked_zero():
    signals, *_ = waves.settling_run()
    time, value = signals["v(xpll.fb)"]
    keep = time < 15 * waves.PERIOD
    signals["v(xpll.fb)"] = (time[keep], value[keep])
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["locked"] == 0
    assert figures["feedback_edges"] < loop.HOLD_CYCLES


def test_never_released_fails():
    signals, *_ = waves.settling_run()
    signals["v(xpll.run_local)"] = waves.levels([], 3e-6)
    with pytest.raises(loop.BenchError, match="never released"):
        loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)


# run C

def window_jitter(edges, codes, compared):
    stop = compared[-1]
    start = stop - SPAN * waves.PERIOD
    inside = edges[(edges >= start) & (edges <= stop)]
    return np.ptp(np.diff(inside))


def test_lock_check_known_answers():
    signals, edges, codes, compared = waves.lock_run()
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["count"] == 128
    assert figures["count_ok"] == 1
    assert figures["sign_errors"] == 0
    assert figures["signs_judged"] == 14
    assert figures["correction_ok"] == 1
    # 0.15% of 1250 ps a code step
    assert figures["period_per_lsb_fs"] == pytest.approx(-1875, rel=0.05)
    assert figures["period_jitter_pp_ps"] == pytest.approx(window_jitter(edges, codes, compared) * 1e12)
    assert figures["period_jitter_pp_ps"] == pytest.approx(4 * 1.875, rel=0.01)
    assert figures["power_mw"] == pytest.approx(1.5 * 1.8)


def test_lock_check_dco_of_the_wrong_sense():
    signals, *_ = waves.lock_run(sign=-1.0)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["period_per_lsb_fs"] > 0
    assert figures["correction_ok"] == 0


def test_lock_check_swapped_sign():
    signals, *_ = waves.lock_run(swapped=True)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["sign_errors"] == 14
    assert figures["correction_ok"] == 0


def test_lock_check_codes_at_the_dco_in_lock():
    # codes 138 to 136 and back to 140 in the last twelve cycles, each 3 ns after its reference edge
    signals, *_ = waves.lock_run()
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert (figures["fine_min"], figures["fine_max"]) == (136, 140)
    assert figures["code_delay_ns"] == pytest.approx(0.5 + waves.DRIVER / NS, abs=0.01)
    assert figures["fine_skew_ps"] == pytest.approx(0.0, abs=1.0)


def test_lock_check_skew_of_one_late_fine_bit():
    signals, *_ = waves.lock_run()
    time, value = signals["v(xpll.fine0)"]
    signals["v(xpll.fine0)"] = (time + 40e-12, value)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["fine_skew_ps"] == pytest.approx(40.0, abs=1.0)


def test_code_timing_without_changes():
    still = waves.dco_pins("xpll.fine", 8, [(8 * waves.PERIOD, 136)], 1e-6)
    edges = np.arange(10, 20) * waves.PERIOD
    assert loop.code_timing(still, loop.DCO_FINE_NAMES, waves.VDD, edges) == (None, None)


def test_lock_check_leaves_out_a_sign_retimed_after_the_end():
    signals, *_ = waves.lock_run(swapped=True)
    end = 23 * waves.PERIOD + 5e-9
    for name, (time, value) in list(signals.items()):
        if name == "i(vdd)":
            continue
        keep = time < end
        signals[name] = (np.append(time[keep], end), np.append(value[keep], value[keep][-1]))
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["signs_judged"] == 13
    assert figures["sign_errors"] == 13


@pytest.mark.parametrize("count, ok", [(127, 1), (129, 1), (130, 0), (64, 0), (256, 0)])
def test_lock_check_count(count, ok):
    signals, *_ = waves.lock_run(count=count)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["count"] == count
    assert figures["count_ok"] == ok


def test_lock_check_power_sign():
    signals, *_ = waves.lock_run(current=-3e-3)
    assert loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)["power_mw"] == pytest.approx(5.4)


def test_lock_check_undecided_without_code_movement():
    signals, *_ = waves.lock_run()
    still = waves.dco_pins("xpll.fine", 8, [(8 * waves.PERIOD, 136)], 1e-6)
    signals |= still
    with pytest.raises(loop.BenchError, match="undecided"):
        loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)


def test_lock_check_slope_from_the_codes_at_the_dco():
    # where the dco takes a code half a period after the controller's pins, reading those pins
    # pairs half the periods with the next code and cuts the slope; the dco's own pins give it whole
    signals, *_ = waves.lock_run(dco_delay=waves.PERIOD / 2)
    whole = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)["period_per_lsb_fs"]
    assert whole == pytest.approx(-1875, rel=0.05)
    early = waves.dco_pins("xpll.fine", 8, [], 1e-6)
    for bit in range(8):
        early[f"v(xpll.fine{bit})"] = signals[f"v(fine_n{bit})"]
        time, value = early[f"v(xpll.fine{bit})"]
        early[f"v(xpll.fine{bit})"] = (time, waves.VDD - value)
    signals |= early
    slope = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)["period_per_lsb_fs"]
    assert -1875 * 0.9 < slope < 0


@pytest.mark.parametrize("probe", ["v(xpll.fine7)", "v(xpll.count_gate)", "v(lock)"])
def test_lock_check_missing_probe_fails(probe):
    signals, *_ = waves.lock_run()
    del signals[probe]
    with pytest.raises(KeyError):
        loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)


def test_garbled_run_file_fails():
    with pytest.raises(MeasureError):
        loop.measure.read_wrdata(ROOT / "tests" / "cases" / "loop_garbled.txt")


# stimulus

def test_bus_levels_carry_each_write():
    writes = loop.register_writes(5, 144)
    lines = loop.bus_sources(writes, 1.8)
    assert len(lines) == 21
    first = (loop.FIRST_WRITE_EDGE - 0.5) * loop.FAST_PERIOD
    assert lines[0].startswith(f"vbus_write bus_write 0 pwl(0.000000e+00 0 {first:.6e} 0")
    # override data 0x0590: bit 8 high in the first slot only, bit 7 high in both
    data8 = next(line for line in lines if line.startswith("vbus_data8 "))
    data7 = next(line for line in lines if line.startswith("vbus_data7 "))
    assert data8.count(" 1.8") == 2
    assert data7.count(" 1.8") == 2 and f"{first + loop.FAST_PERIOD:.6e} 1.8" not in data7


def test_writes_come_three_cycles_after_reset(monkeypatch):
    monkeypatch.setattr(loop, "FIRST_WRITE_EDGE", 4)
    with pytest.raises(loop.BenchError):
        loop.bus_sources(loop.register_writes(5, 144), 1.8)


def test_fitted_law_reproduces_its_points():
    law = (1.5e9, 0.08, 0.0013)
    measured = {(b, f): loop.behavioural_frequency(b, f, law) for b in (6, 7) for f in (112, 128, 144)}
    fast, step, lsb = loop.fitted_law(6, measured)
    assert (fast, step, lsb) == pytest.approx(law, rel=1e-6)
    with pytest.raises(loop.BenchError):
        loop.fitted_law(6, {k: v for k, v in measured.items() if k[0] == 6})


def subcircuits(path):
    return {line.split()[1] for line in path.read_text().splitlines() if line.lower().startswith(".subckt")}


def test_cell_netlist_holds_every_subcircuit_of_the_top_level(tmp_path):
    top = (ROOT / "spice" / "dufsarclock.spice").read_text().replace("\n+", " ").splitlines()
    used = {line.split()[-1] for line in top if line.lower().startswith("x") and "sky130_fd_sc_hd" not in line}
    assert "retime" in used
    assert used <= subcircuits(loop.cell_netlist((), tmp_path / "cells.spice"))
    assert used <= subcircuits(loop.cell_netlist(loop.BLOCKS, tmp_path / "behavioural.spice"))


def test_settling_netlist_takes_the_retiming_stand_in(tmp_path):
    transistors = loop.cell_netlist((), tmp_path / "cells.spice")
    assert ".subckt retime_replaced" not in transistors.read_text()
    text = loop.cell_netlist(loop.SUBSTITUTE, tmp_path / "settling.spice", transistors).read_text()
    assert ".subckt retime_replaced" in text and ".subckt dco_replaced" in text
    assert "d_dff" in text.split(".subckt retime ", 1)[1]


# model on the same stimulus

def test_model_numbers_edges_as_the_bench():
    writes = loop.register_writes(4, 140)
    assert settling.release_edge(writes) == loop.release_edge(writes)
    assert (settling.RESET_RELEASE, settling.FIRST_WRITE_EDGE, settling.RATIO) == (
        loop.RESET_RELEASE, loop.FIRST_WRITE_EDGE, loop.RATIO)
    assert (settling.PHASE_STEP, settling.FREQUENCY_STEP_LSB) == (loop.PHASE_STEP, loop.FREQUENCY_STEP_LSB)


def test_model_steps_follow_the_bench_rule():
    from model.plant import design_parameters

    writes = loop.register_writes(4, 140)
    release = loop.release_edge(writes)
    arm = release + loop.PART_CYCLES
    plan = settling.StepPlan(arm)
    model, steps = loop.model_run(design_parameters(), 27.0, writes, arm, plan.stop_edge)
    assert [sign for _, sign in steps] == list(plan.signs)
    for (edge, _), delay in zip(steps, plan.delays):
        turn = edge - 1 - delay
        assert model.signs[turn - 1] == 1 and model.signs[turn] == -1 and model.locks[turn - 1] == 1
    assert min(model.phase_error) == release + 1
    figures = loop.model_figures(model, steps, writes)
    assert figures["stepped"] == 1 and figures["step_cycles"] == steps[0][0] - release
    assert figures["steps_recovered"] == len(plan.delays)
    assert figures["limit_cycle_cycles"] > 4
    assert figures["pull_in_b_ns"] > 0 and figures["recovery_a_ns"] > 0


def test_model_restarted_from_its_own_record_gives_its_own_figure():
    from model.plant import design_parameters

    writes = loop.register_writes(4, 140)
    release = loop.release_edge(writes)
    plan = settling.StepPlan(release + loop.PART_CYCLES)
    model, steps = loop.model_run(design_parameters(), 27.0, writes, plan.arm_edge, plan.stop_edge)
    own = loop.model_figures(model, steps, writes)
    record = settling.record_of(model, writes, steps, own["limit_cycle_cycles"])
    restarted = loop.restarted_figures(design_parameters(), 27.0, record)
    assert restarted["recovery_a_ns"] == pytest.approx(own["recovery_a_ns"], rel=0.02)
    assert restarted["pull_in_b_ns"] == pytest.approx(own["pull_in_b_ns"], rel=0.02)
    figures = loop.model_figures(model, steps, writes, restarted)
    assert figures["recovery_a_ns"] == restarted["recovery_a_ns"]
    # a law that locks two LSBs (0.12 %) away from the record's runs off its codes
    moved = loop.restarted_figures(design_parameters(), 27.0, record, lock_shift=2.0)
    assert moved["recovery_a_ns"] != pytest.approx(own["recovery_a_ns"], rel=0.02)


@pytest.mark.parametrize("transistor, model, expected", [(400.0, 460.0, 15.0), (400.0, 340.0, 15.0), (200.0, 500.0, 150.0)])
def test_agreement_in_either_direction(transistor, model, expected):
    figures = loop.agreement({"recovery_a_ns": transistor, "pull_in_b_ns": model},
                             {"recovery_a_ns": model, "pull_in_b_ns": transistor})
    assert figures["settle_error_phase_pct"] == pytest.approx(expected)
    assert figures["settle_error_frequency_pct"] == pytest.approx(100 * abs(transistor - model) / model)


def test_agreement_needs_both_sides_and_a_nonzero_transistor_figure():
    assert loop.agreement({"recovery_a_ns": 0.0}, {"recovery_a_ns": 0.0}) == {}
    assert loop.agreement({"recovery_a_ns": 300.0}, {}) == {}
    assert loop.agreement({}, {"pull_in_b_ns": 300.0}) == {}


def test_model_starts_from_the_settling_run_residual():
    from model.plant import design_parameters

    writes = loop.register_writes(4, 140)
    release = loop.release_edge(writes)
    parameters = loop.aligned(design_parameters(), -300e-12, 140)
    assert loop.aligned(parameters, None, 140) is parameters
    model, _ = loop.model_run(parameters, 27.0, writes, release + 64, release + 70)
    frequency = model.dco.frequency(4, 140, 27.0)
    first = model.phase_error[release + 1]
    assert first - (loop.RATIO / frequency - loop.REFERENCE_PERIOD) == pytest.approx(-300e-12, abs=1e-12)


def test_lock_code_interpolates_between_codes():
    law = (1.5e9, 0.08, 0.0013)
    band, fine = loop.choose_codes(lambda b, f: loop.behavioural_frequency(b, f, law))
    code = loop.lock_code(lambda b, f: loop.behavioural_frequency(b, f, law), band)
    assert loop.behavioural_frequency(band, code, law) == pytest.approx(loop.TARGET_HZ, rel=1e-9)
    assert abs(code - fine) <= 0.5
    # a law twice as steep puts the lock half as far from fine 128
    steep = (law[0], law[1], 2 * law[2])
    steep_code = loop.lock_code(lambda b, f: loop.behavioural_frequency(b, f, steep), band)
    assert steep_code - 128 == pytest.approx((code - 128) / 2, rel=2e-3)


def test_lock_code_out_of_reach_fails():
    with pytest.raises(loop.BenchError):
        loop.lock_code(lambda b, f: 0.5 * loop.TARGET_HZ + f, 3)


def test_measured_law_through_its_two_points():
    law = loop.measured_law(7, {(7, 112): 790e6, (7, 144): 822e6})
    assert law(7, 112) == pytest.approx(790e6) and law(7, 144) == pytest.approx(822e6)
    assert loop.lock_code(law, 7) == pytest.approx(122.0)
    with pytest.raises(KeyError):
        loop.measured_law(8, {(7, 112): 790e6, (7, 144): 822e6})


# dco law on the ring as the loop drives its run pin

BENCH_LAW = (1.5e9, 0.08, 0.0006)


def fake_dco(shift, calls, missing=False):
    """measure_frequencies of a dco on BENCH_LAW, running shift faster with the loop's fixture."""
    def measure_frequencies(points, header, netlist, folder, vdd, periods=None, fixture=None, divisor=None):
        calls.append((list(points), fixture is not None, divisor, periods))
        scale = 1 + shift if fixture is not None else 1
        if missing and fixture is not None:
            raise MeasureError("only 3 rising edges, 15 needed")
        return {(b, f): loop.behavioural_frequency(b, f, BENCH_LAW) * scale / 1e6 for b, f in points}
    return measure_frequencies


def scaled_lock(band, shift):
    fast, step, lsb = BENCH_LAW
    middle = fast / (1 + step * band) * (1 + shift)
    return int(round(128 + (loop.TARGET_HZ / middle - 1) / lsb))


@pytest.mark.parametrize("shift", [0.007, -0.007, 0.0])
def test_transistor_codes_lock_where_the_loop_s_ring_does(tmp_path, monkeypatch, shift):
    import dco

    calls = []
    monkeypatch.setattr(dco, "measure_frequencies", fake_dco(shift, calls))
    band, fine, measured, seen = loop.transistor_codes("header.spice", "cells.spice", tmp_path, 1.8)
    assert band == 11
    assert seen == pytest.approx(shift, abs=1e-12)
    assert fine == scaled_lock(11, shift)
    if shift > 0:
        assert fine < scaled_lock(11, 0) - 5
    elif shift < 0:
        assert fine > scaled_lock(11, 0) + 5
    assert measured[(11, 112)] == pytest.approx(loop.behavioural_frequency(11, 112, BENCH_LAW) * (1 + shift))
    assert loop.fitted_law(11, measured)[1:] == pytest.approx(BENCH_LAW[1:], rel=1e-6)

    fixture_calls = [call for call in calls if call[1]]
    assert len(fixture_calls) == 1
    points, _, divisor, periods = fixture_calls[0]
    assert points == [(11, 128)] and divisor == loop.STEPS_JITTER
    assert periods[(11, 128)] == pytest.approx(1 / loop.behavioural_frequency(11, 128, BENCH_LAW))
    assert all(call[2] is None for call in calls if not call[1])


def test_transistor_codes_refuse_a_shift_beyond_the_driver(tmp_path, monkeypatch):
    import dco

    monkeypatch.setattr(dco, "measure_frequencies", fake_dco(0.05, []))
    with pytest.raises(loop.BenchError, match="off the dco bench"):
        loop.transistor_codes("header.spice", "cells.spice", tmp_path, 1.8)
    monkeypatch.setattr(dco, "measure_frequencies", fake_dco(-0.05, []))
    with pytest.raises(loop.BenchError, match="off the dco bench"):
        loop.transistor_codes("header.spice", "cells.spice", tmp_path, 1.8)


def test_transistor_codes_fail_without_the_loop_fixture_point(tmp_path, monkeypatch):
    import dco

    monkeypatch.setattr(dco, "measure_frequencies", fake_dco(0.007, [], missing=True))
    with pytest.raises(MeasureError):
        loop.transistor_codes("header.spice", "cells.spice", tmp_path, 1.8)


def pwl_rises(text, vdd):
    values = [float(word) for word in text.split("pwl(", 1)[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    return times[1:][(levels[1:] > vdd / 2) & (levels[:-1] <= vdd / 2)]


def test_loop_fixture_clears_then_releases_the_restart_flop():
    import dco

    run, load, start = loop.loop_fixture(1.8)
    assert "xdetector vdd 0 ref fb run_in late run detector" in run
    assert not any(line.startswith("x") and line.split()[-2] == "run" and "detector" not in line for line in run)
    assert load == dco.bench_fixture(1.8)[1]
    rises = pwl_rises(next(line for line in run if line.startswith("vreference")), 1.8)
    assert rises[0] < dco.RUN_DELAY < rises[1]
    assert start == pytest.approx(rises[1] - loop.EDGE)
    assert np.diff(rises[1:]) == pytest.approx(loop.REFERENCE_PERIOD)


def test_loop_fixture_needs_run_in_between_the_edges(monkeypatch):
    monkeypatch.setattr(loop, "FIXTURE_RELEASE", 0.4e-9)
    with pytest.raises(loop.BenchError):
        loop.loop_fixture(1.8)


def test_dco_deck_takes_the_loop_fixture():
    import dco

    fixture = loop.loop_fixture(1.8)
    deck = dco.build_deck([(3, 128)], "header.spice", "cells.spice", 1.8, "w_", {(3, 128): 1.25e-9}, fixture,
                          loop.STEPS_JITTER)
    assert "xdetector vdd 0 ref fb run_in late run detector" in deck
    assert "xirun run_n 0 0 vdd vdd run_in sky130_fd_sc_hd__inv_2" in deck
    assert "vdd run sky130_fd_sc_hd__inv_2" not in deck
    step = 1.25e-9 / loop.STEPS_JITTER
    assert f"tran {step:.4g} {1.25e-9 * dco.RUN_CYCLES + loop.FIXTURE_RELEASE:.4g} 0 {step:.4g}" in deck
    assert deck.count("sky130_fd_sc_hd__inv_1") == 3


# a run that stops on a time step too small

def fake_runs(monkeypatch, folder, outcomes, logs):
    """start and wait of loop.py that give each outcome (exit code, CPU minutes) and log in turn."""
    started = []

    def start(run, header, vdd):
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / "loop.log").write_text(logs[len(started)])
        started.append(run.steps)
        if outcomes[len(started) - 1][0] == 0:
            (run.folder / "loop.txt").write_text("time v(ref)\n0 0\n1e-9 1.8\n")
        return SimpleNamespace(returncode=None), open(run.folder / "loop.log", "a")

    outcome = iter(outcomes)
    monkeypatch.setattr(loop, "start", start)
    monkeypatch.setattr(loop, "wait", lambda process: next(outcome))
    return started


def stalling_run(folder):
    return loop.Run("run A", folder, Path("cells.spice"), 3, 117, [], loop.STEPS_SETTLING, 100)


def test_run_stopped_on_a_small_time_step_is_made_once_more(tmp_path, monkeypatch):
    run = stalling_run(tmp_path / "run_a")
    started = fake_runs(monkeypatch, run.folder, [(1, 9.5), (0, 10.0)],
                        ["doAnalyses: TRAN:  Timestep too small; time = 6.43918e-06", "done"])
    signals = loop.finish(run, *loop.start(run, "header.spice", 1.89), "header.spice", 1.89)
    assert started == [loop.STEPS_SETTLING, loop.STEPS_SETTLING + 1]
    assert run.figures["cpu_minutes"] == pytest.approx(19.5)
    assert run.figures["retried"] == 1 and run.figures["points"] == 2
    assert "Timestep too small" in (run.folder / "loop_first.log").read_text()
    assert "v(ref)" in signals


def test_run_stopped_twice_or_for_another_reason_fails(tmp_path, monkeypatch):
    run = stalling_run(tmp_path / "twice")
    stalled = "doAnalyses: TRAN:  Timestep too small; time = 6.43918e-06"
    fake_runs(monkeypatch, run.folder, [(1, 9.5), (1, 9.5)], [stalled, stalled])
    with pytest.raises(loop.BenchError):
        loop.finish(run, *loop.start(run, "header.spice", 1.89), "header.spice", 1.89)

    run = stalling_run(tmp_path / "other")
    started = fake_runs(monkeypatch, run.folder, [(1, 1.0)], ["Error: no such subcircuit"])
    with pytest.raises(loop.BenchError):
        loop.finish(run, *loop.start(run, "header.spice", 1.89), "header.spice", 1.89)
    assert started == [loop.STEPS_SETTLING]


def test_deck_delays_only_the_codes_leaving_the_controller(tmp_path):
    writes = loop.register_writes(5, 136)
    run = loop.Run("run C", tmp_path, tmp_path / "cells.spice", 5, 136, writes, 50, loop.release_edge(writes) + 4)
    text = loop.deck(run, tmp_path / "header.spice", 1.8)
    controller = " ".join(line for line in text.replace("\n+", " ").splitlines() if line.startswith("actrl"))
    for name in loop.BAND_NAMES + loop.FINE_NAMES:
        assert f"~d_early_{name} " in controller
        assert f"a{name}_leave d_early_{name} d_{name} code_leave" in text
    assert "~d_run_n " in controller and "d_early_run_n" not in text
    assert "d_buffer(rise_delay=1.5n fall_delay=1.5n)" in text


def test_stimulus_takes_every_step_of_the_plan(tmp_path):
    writes = loop.register_writes(5, 136)
    arm = loop.release_edge(writes) + loop.PART_CYCLES
    plan = settling.StepPlan(arm)
    run = loop.Run("runs B and A", tmp_path, tmp_path / "cells.spice", 5, 136, writes, 50, plan.stop_edge, arm)
    text = loop.deck(run, tmp_path / "header.spice", 1.8)
    fast = loop.release_edge(writes)
    for i, delay in enumerate(plan.delays):
        ready = "d_high" if i == 0 else f"d_fired{i - 1}"
        assert f"aturn{i} [d_lock d_arm{i} d_late_previous d_late_n {ready}] d_turn{i} step_and" in text
        assert sum(line.startswith(f"adelay{i}_") for line in text.splitlines()) == delay
        last = f"adelay{i}_{delay - 1} " if delay else f"afired{i} "
        assert next(line for line in text.splitlines() if line.startswith(last)).endswith(" select_flop")
        arm_time = loop.half_before(plan.arm(i), fast)
        assert f"{arm_time:.6e} 0 {arm_time + loop.EDGE:.6e} 1.8" in text
    assert sum(line.startswith("aparity") for line in text.splitlines()) == len(plan.delays) - 1
    assert f"astep_out [d_parity{len(plan.delays) - 2}] [select] to_analog" in text


def test_record_numbers_edges_as_the_model_does():
    signals, errors, release, step = waves.settling_run()
    writes = loop.register_writes(5, 136)
    record = loop.step_record(signals, waves.VDD, COMPARED, writes)
    # feedback edge of cycle k belongs to reference edge k, whose pin rises at k periods
    assert record.errors[10] == pytest.approx(errors[0], abs=1e-15)
    assert record.errors[100] == pytest.approx(errors[90], abs=1e-15)
    assert record.steps == [(100, 1)]
    assert record.span == 18
    # the sign taken at edge k is that of the feedback edge of cycle k - 1
    assert errors[61] == pytest.approx(-133.3e-12, abs=0.1e-12)
    assert errors[63] == pytest.approx(133.3e-12, abs=0.1e-12)
    assert (record.signs[72], record.signs[74]) == (-1, 1)
    assert record.codes[20] == 132


def test_record_needs_a_step():
    signals, *_ = waves.settling_run(stepped=False)
    with pytest.raises(loop.BenchError, match="no step"):
        loop.step_record(signals, waves.VDD, COMPARED, loop.register_writes(5, 136))


def test_lock_check_flags_the_127_128_crossing():
    # codes 136 to 140 stay above the crossing, and 126 to 130 go through it
    signals, *_ = waves.lock_run()
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, SPAN, LSB)
    assert figures["crosses_127_128"] == 0
    assert figures["output_mhz"] == pytest.approx(800.0)
    signals, *_ = waves.lock_run(fine=126)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 126, SPAN, LSB)
    assert (figures["fine_min"], figures["fine_max"], figures["crosses_127_128"]) == (126, 130, 1)


def test_deck_runs_at_the_run_s_own_reference(tmp_path):
    writes = loop.register_writes(5, 128)
    period = loop.RATIO / 806.8e6
    run = loop.Run("run C", tmp_path, tmp_path / "cells.spice", 5, 128, writes, 200,
                   loop.release_edge(writes) + 4, None, reference_period=period)
    text = loop.deck(run, tmp_path / "header.spice", 1.8)
    tran = next(line for line in text.splitlines() if line.startswith("tran "))
    assert float(tran.split()[1]) == pytest.approx(period / loop.RATIO / 200, rel=1e-3)
    fast = loop.release_edge(writes)
    source = next(line for line in text.splitlines() if line.startswith("vref_source"))
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    times = numbers[0::2]
    last_rise = loop.edge_time(run.stop_edge + 1, fast, period)
    assert any(abs(time - last_rise) < 1e-12 for time in times)
    assert not any(abs(time - loop.edge_time(run.stop_edge + 1, fast)) < 1e-12 for time in times)


# lock on frequency and slips

def test_counted_slips_clean_missing_and_extra():
    reference = np.arange(1, 41) * waves.PERIOD
    feedback = reference + 0.4e-9 * np.sin(np.arange(40))
    assert loop.counted_slips(reference, feedback, 5 * waves.PERIOD) == 0
    assert loop.counted_slips(reference, np.delete(feedback, 20), 5 * waves.PERIOD) == -1
    extra = np.sort(np.append(feedback, 20.4 * waves.PERIOD))
    assert loop.counted_slips(reference, extra, 5 * waves.PERIOD) == 1
    # a slip before the start is not counted
    assert loop.counted_slips(reference, np.delete(feedback, 2), 5 * waves.PERIOD) == 0


def test_counted_slips_sees_what_pairing_hides():
    # a missing edge leaves every nearest-edge phase error unchanged
    reference = np.arange(1, 41) * waves.PERIOD
    feedback = reference + 0.3e-9
    missing = np.delete(feedback, 25)
    assert np.all(loop.measure.phase_errors(reference, missing)[1] == pytest.approx(0.3e-9))
    assert loop.counted_slips(reference, missing, 0.0) == -1


def test_counted_slips_missing_input_fails():
    reference = np.arange(1, 41) * waves.PERIOD
    with pytest.raises(MeasureError):
        loop.counted_slips(reference, np.array([]), 0.0)
    with pytest.raises(MeasureError):
        loop.counted_slips(reference[:1], reference, 0.0)
    with pytest.raises(MeasureError):
        loop.counted_slips(reference, reference, 39.8 * waves.PERIOD)


@pytest.mark.parametrize("lsbs", [4.0, -4.0, 0.5, -0.05])
def test_frequency_error_known_answer(lsbs):
    # a DCO fast by lsbs LSBs brings each feedback edge earlier by lsbs * LSB periods a cycle
    cycles = np.arange(60)
    times = cycles * waves.PERIOD
    errors = waves.triangle(cycles) * 0 + waves.triangle(cycles) - lsbs * LSB * waves.PERIOD * cycles
    assert loop.frequency_error(times, errors, 18, LSB) == pytest.approx(lsbs, abs=0.01)
    # the lsb enters once: twice the lsb halves the figure
    assert loop.frequency_error(times, errors, 18, 2 * LSB) == pytest.approx(lsbs / 2, abs=0.01)


def test_frequency_error_of_a_clean_limit_cycle():
    cycles = np.arange(72)
    assert abs(loop.frequency_error(cycles * waves.PERIOD, waves.triangle(cycles), 18, LSB)) < 1e-6


def test_frequency_error_missing_input_fails():
    cycles = np.arange(30)
    with pytest.raises(MeasureError):
        loop.frequency_error(cycles * waves.PERIOD, waves.triangle(cycles), 18, LSB)
    with pytest.raises(MeasureError):
        loop.frequency_error(cycles * waves.PERIOD, waves.triangle(cycles), 10, 0.0)
    with pytest.raises(MeasureError):
        loop.frequency_error([], [], 18, LSB)


def test_lock_lsb_at_the_lock_code():
    law = (1.44e9, 0.10, 0.0012)
    frequency = lambda band, fine: loop.behavioural_frequency(band, fine, law)  # noqa: E731
    assert loop.lock_lsb(frequency, 8, 128.0) == pytest.approx(0.0012, rel=1e-9)
    assert loop.lock_lsb(frequency, 8, 138.0) == pytest.approx(0.0012 / (1 + 0.0012 * 10), rel=1e-9)


def test_settling_figures_judge_frequency_and_slips():
    signals, *_ = waves.settling_run()
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["locked"] == 1
    assert figures["slips"] == 0
    assert abs(figures["frequency_error_lsb"]) < 0.1


@pytest.mark.parametrize("lsbs", [4.0, -4.0])
def test_settling_figures_four_lsb_of_frequency_error_fail(lsbs):
    # run B alone, the DCO off by lsbs from the lock flag at cycle 62 to the end at 104; the
    # drift leaves too few sign changes for a span of its own, and that alone fails the lock
    signals, *_ = waves.settling_run(step_cycle=40, stepped=False, drift=lsbs * LSB)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=False, lsb=LSB)
    assert figures["locked"] == 0 and "limit_cycle_cycles" not in figures
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=False, lsb=LSB, span=18)
    assert figures["locked"] == 0
    assert figures["slips"] == 0
    assert figures["frequency_error_lsb"] == pytest.approx(-lsbs, rel=0.01)
    clean, *_ = waves.settling_run(step_cycle=40, stepped=False)
    figures = loop.settling_figures(clean, waves.VDD, COMPARED, 5, 136, armed=False, lsb=LSB)
    assert figures["locked"] == 1
    assert figures["frequency_error_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["frequency_cycles"] == 104 - 62 + 1


def test_settling_figures_judge_frequency_after_the_step():
    # the step's recovery is not a frequency error: run A judges from one period after it
    signals, *_ = waves.settling_run()
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["frequency_cycles"] == 164 - 118
    assert abs(figures["frequency_error_lsb"]) < 0.1


def test_lock_judgement_catches_what_the_flag_and_band_pass():
    # 4 LSB fast from the flag at cycle 128, the last 16 phase errors inside the 1 ns band
    cycles = np.arange(10, 165)
    times = cycles * waves.PERIOD
    errors = 0.9e-9 - 4 * LSB * waves.PERIOD * (np.maximum(cycles, 128) - 148)
    flag_time, flag = waves.levels([(128 * waves.PERIOD - 1e-9, waves.VDD)], 4e-6)
    assert loop.measure.locked(flag_time, flag, times, errors, loop.LOCK_WINDOW, loop.HOLD_CYCLES)
    reference = np.arange(1, 166) * waves.PERIOD
    figures = loop.lock_judgement(times, errors, reference, times + errors, 128 * waves.PERIOD - 1e-9, 18, LSB)
    assert figures["lock_ok"] == 0
    assert figures["slips"] == 0
    assert figures["frequency_error_lsb"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("slip, count", [("missing", -1), ("extra", 1)])
def test_settling_figures_one_slipped_edge_fails(slip, count):
    signals, *_ = waves.settling_run(slip=slip)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["slips"] == count
    assert figures["locked"] == 0


def test_settling_figures_slip_before_the_flag_is_not_counted():
    signals, *_ = waves.settling_run(slip="missing", slip_cycle=40)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["slips"] == 0


def test_settling_figures_lock_missing_input():
    signals, *_ = waves.settling_run()
    del signals["v(lock)"]
    with pytest.raises(KeyError):
        loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    # a flag that never rises, or a run too short to judge the frequency, fails the lock
    signals, *_ = waves.settling_run(flag_cycle=400)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["locked"] == 0 and "slips" not in figures
    signals, *_ = waves.settling_run(flag_cycle=140)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB,
                                    span=18)
    assert figures["locked"] == 0 and "frequency_error_lsb" not in figures and figures["slips"] == 0
    with pytest.raises(loop.BenchError, match="LSB"):
        loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=0.0, span=18)


def test_settling_figures_end_state():
    # codes 132 from cycle 11 on, so the mean over the last period is 132
    signals, *_ = waves.settling_run()
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert figures["end_fine_mean"] == pytest.approx(132.0)


def test_run_a_takes_run_b_span():
    # flag at 95 leaves too little lock before the step at 100 for a span of its own
    signals, *_ = waves.settling_run(flag_cycle=95)
    alone = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert "recovery_a_ns" not in alone
    given = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB, span=18)
    full = loop.settling_figures(waves.settling_run()[0], waves.VDD, COMPARED, 5, 136, armed=True, lsb=LSB)
    assert full["limit_cycle_cycles"] == 18
    assert given["recovery_a_ns"] == pytest.approx(full["recovery_a_ns"])


# run C over a limit-cycle period

def test_lock_check_window_follows_the_span():
    signals, edges, codes, compared = waves.lock_run(last_cycle=41)
    for span in (8, 24):
        figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, span, LSB)
        stop = compared[-1]
        inside = edges[(edges >= stop - span * waves.PERIOD) & (edges <= stop)]
        assert figures["window_cycles"] == span
        assert figures["period_jitter_pp_ps"] == pytest.approx(np.ptp(np.diff(inside)) * 1e12)
        assert figures["cycles"] == 33
    with pytest.raises(loop.BenchError, match="fewer than"):
        loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, 33, LSB)


@pytest.mark.parametrize("slip, count", [(None, 0), ("missing", -1), ("extra", 1)])
def test_lock_check_counts_slips_in_the_window(slip, count):
    signals, *_ = waves.lock_run(last_cycle=41, slip=slip, slip_cycle=36)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, 16, LSB)
    assert figures["window_slips"] == count
    assert figures["in_lock"] == int(count == 0)


def test_lock_check_flag_and_lock_interval():
    signals, *_ = waves.lock_run(last_cycle=41, flag_cycle=18)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, 8, LSB)
    assert figures["lock_flag_cycles"] == pytest.approx((18 * waves.PERIOD + 0.4e-9 - 9 * waves.PERIOD - 0.3e-9)
                                                        / waves.PERIOD)
    assert figures["slips"] == 0
    # the ++++---- pattern has no drift
    assert abs(figures["frequency_error_lsb"]) < 0.1
    signals, *_ = waves.lock_run(last_cycle=41)
    figures = loop.lock_check_figures(signals, waves.VDD, COMPARED, 5, 136, 8, LSB)
    assert "lock_flag_cycles" not in figures and "slips" not in figures


# the model's DCO

def test_law_records_give_the_behavioural_dco():
    from model.plant import Dco

    law = (1.5e9, 0.08, 0.0013)
    dco = Dco.from_parameters({"dco": loop.law_records(law, 27.0)})
    for band, fine in ((0, 0), (6, 128), (7, 131), (31, 255)):
        assert dco.frequency(band, fine, 27.0) == pytest.approx(loop.behavioural_frequency(band, fine, law), rel=1e-12)
    assert dco.fine_lsb(6, 128, 27.0) == pytest.approx(0.0013, rel=1e-9)


def test_settling_figures_judge_frequency_once_settled():
    # the flag at cycle 30 comes during the pull-in, which ends at cycle 60: judged from the
    # flag the pull-in reads as a fast DCO, judged from the settling time it does not
    signals, errors, release, _ = waves.settling_run(flag_cycle=30, step_cycle=40, stepped=False)
    figures = loop.settling_figures(signals, waves.VDD, COMPARED, 5, 136, armed=False, lsb=LSB)
    settled = release + figures["settle_b_ns"] * NS
    times = np.arange(10, 105) * waves.PERIOD + waves.REPLICA + errors
    assert figures["locked"] == 1
    assert abs(figures["frequency_error_lsb"]) < 0.1
    assert figures["frequency_cycles"] == np.count_nonzero(times > settled)
    reference = np.arange(1, 106) * waves.PERIOD + waves.REPLICA
    early = loop.lock_judgement(times, errors, reference, times, 30 * waves.PERIOD, 18, LSB)
    assert early["frequency_error_lsb"] > 0.1 and early["lock_ok"] == 0


def test_outside_sign_off_the_dco_is_the_extracted_netlist(tmp_path, monkeypatch):
    extracted = tmp_path / "dco_extracted.spice"
    monkeypatch.setattr("dco.EXTRACTED_DCO", extracted)
    with pytest.raises(loop.BenchError, match="make layout"):
        loop.source_of("dco")
    extracted.write_text(".subckt dco vdd vss\n.ends dco\n")
    assert loop.source_of("dco") == extracted
    assert loop.source_of("divider") == loop.ROOT / "spice" / "divider.spice"


def test_cell_netlist_outside_sign_off_takes_the_extracted_dco(tmp_path, monkeypatch):
    extracted = tmp_path / "dco_extracted.spice"
    extracted.write_text("* extracted marker\n.subckt dco vdd vss\n.ends dco\n")
    monkeypatch.setattr("dco.EXTRACTED_DCO", extracted)
    text = loop.cell_netlist((), tmp_path / "cells.spice").read_text()
    assert "* extracted marker" in text
    assert text.count(".subckt dco ") == 1
