import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

# loaded under its own name, because the block bench is a module called detector too
SOURCE = Path(__file__).resolve().parents[1] / "benches" / "detector.py"
SPEC = importlib.util.spec_from_file_location("detector_signoff_bench", SOURCE)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8


# log checks

def test_measures_read_from_log():
    log = "t_replica           =  2.294225e-08\nt_feedback = 2.312096e-08\nbefore = 1.8\nbb_late = 3e-06\n"
    values = bench.parse_measures(log)
    assert values == {"t_replica": 2.294225e-08, "t_feedback": 2.312096e-08, "before": 1.8, "bb_late": 3e-06}


def test_missing_or_garbled_measure_raises():
    with pytest.raises(bench.BenchError):
        bench.parse_measures("t_replica = 2.2e-08\nt_feedback = 2.3e-08\nbefore = 1.8\n")
    with pytest.raises(bench.BenchError):
        bench.parse_measures("t_replica = nan\nt_feedback = 2.3e-08\nbefore = 1.8\nbb_late = 0\n")
    with pytest.raises(bench.BenchError):
        bench.parse_measures("t_replica = 2.2e-0x8\nt_feedback = 2.3e-08\nbefore = 1.8\nbb_late = 0\n")


def test_failed_measure_in_log_raises():
    # as ngspice 45 prints it
    log = ("No. of Data Rows : 314\n"
           "Error: measure  t_x  when(WHEN) : out of interval\n"
           "Error: measure  t_y  find(AT) : out of interval\n"
           " meas tran t_x when v(a)=5 rise=1 failed!\n"
           " meas tran t_y find v(a) at=10n failed!\n")
    with pytest.raises(bench.BenchError, match="t_x, t_y"):
        bench.check_log(log, "deck")


@pytest.mark.parametrize("marker", ["Error: Timestep too small; time = 2.2e-08", "doAnalyses: TRAN:  Timestep"])
def test_stopped_run_raises(marker):
    with pytest.raises(bench.BenchError):
        bench.check_log(f"t_replica = 1e-9\n{marker}\n", "deck")


def test_clean_log_passes():
    bench.check_log("t_replica = 1e-9\nNo. of Data Rows : 314\n", "deck")


def test_logic_level():
    assert bench.logic_level(1.75, VDD) == 1
    assert bench.logic_level(0.02, VDD) == 0
    with pytest.raises(bench.BenchError):
        bench.logic_level(0.9, VDD)


# bisection, on a flop model with a known threshold

class FakeFlop:
    """replica_out at 22.94 ns, fb pin 45 ps after its source edge, late above a set skew."""

    def __init__(self, offset, late_when_after=True, replica=22.94e-9, pin_delay=45e-12):
        self.offset = offset
        self.late_when_after = late_when_after
        self.replica = replica
        self.pin_delay = pin_delay
        self.calls = 0

    def __call__(self, fall, wave=False):
        self.calls += 1
        feedback = fall + self.pin_delay
        late = (feedback - self.replica > self.offset) == self.late_when_after
        return {"t_replica": self.replica, "t_feedback": feedback, "before": VDD, "bb_late": VDD if late else 0.0,
                "late": int(late), "fall": fall, "skew": feedback - self.replica}


def fake_bench(monkeypatch, flop):
    offset_bench = bench.OffsetBench("header.spice", "cells.spice", "work", VDD)

    def trial(fall, wave=False):
        record = flop(fall, wave)
        offset_bench.records.append(record)
        return record

    monkeypatch.setattr(offset_bench, "trial", trial)
    return offset_bench


@pytest.mark.parametrize("offset", [-23.7e-12, 0.4e-12, 12.2e-12, 61e-12])
def test_bisection_finds_a_known_offset(monkeypatch, offset):
    flop = FakeFlop(offset)
    result = fake_bench(monkeypatch, flop).bisect()
    assert result["offset"] == pytest.approx(offset, abs=1e-12)
    assert result["resolution"] <= 2 * bench.SKEW_SPAN / 2 ** bench.BISECTION_STEPS * 1.01
    assert flop.calls == 3 + bench.BISECTION_STEPS


def test_bisection_keeps_the_sign(monkeypatch):
    early = fake_bench(monkeypatch, FakeFlop(-20e-12)).bisect()["offset"]
    late = fake_bench(monkeypatch, FakeFlop(20e-12)).bisect()["offset"]
    assert early < 0 < late
    assert late - early == pytest.approx(40e-12, abs=2e-12)


def test_swapped_decision_raises(monkeypatch):
    with pytest.raises(bench.BenchError, match="reported early"):
        fake_bench(monkeypatch, FakeFlop(0.0, late_when_after=False)).bisect()


@pytest.mark.parametrize("offset", [-0.87e-9, 1.3e-9])
def test_wide_span_finds_a_large_offset(monkeypatch, offset):
    flop = FakeFlop(offset)
    result = fake_bench(monkeypatch, flop).bisect()
    assert result["offset"] == pytest.approx(offset, abs=2 * bench.WIDE_SPAN / 2 ** bench.WIDE_STEPS)
    assert abs(result["offset"]) > bench.SKEW_SPAN
    assert flop.calls == 5 + bench.WIDE_STEPS


def test_offset_outside_the_wide_span_raises(monkeypatch):
    with pytest.raises(bench.BenchError, match="both ends"):
        fake_bench(monkeypatch, FakeFlop(1.2 * bench.WIDE_SPAN)).bisect()


def test_deep_steps_narrow_past_the_offset_resolution(monkeypatch):
    result = fake_bench(monkeypatch, FakeFlop(7.3e-12)).bisect(window_steps=6)
    assert len(result["deep"]) == 6
    assert result["threshold"] + 45e-12 - 22.94e-9 == pytest.approx(7.3e-12, abs=2e-14)


# offset deck

def test_offset_deck_drives_and_loads_as_the_loop():
    text = bench.offset_deck(Path("/h/header.spice"), Path("/n/cells.spice"), 1.71, 22.5e-9, wave="w.txt")
    lines = text.splitlines()
    assert lines[0] == "detector offset at the sampling flop"
    assert ".include /h/header.spice" in lines and ".include /n/cells.spice" in lines
    assert "xfb_drive fb_source 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2" in lines
    assert "xref_drive ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2" in lines
    assert "xdet vdd 0 ref fb run_in bb_late run_local detector" in lines
    assert any(line.startswith("xload_dco_run 0 run_local") and "w=40" in line for line in lines)
    assert "xlate_load bb_late 0 0 vdd vdd late_load sky130_fd_sc_hd__inv_1" in lines
    assert "meas tran t_feedback when v(fb)=0.855 rise=2" in lines
    assert "wrdata w.txt v(xdet.sample_master)" in lines
    assert "set num_threads=1" in lines
    source = next(line for line in lines if line.startswith("vfb "))
    times = [float(token) for token in source[source.index("(") + 1:-1].split()[0::2]]
    assert times == sorted(times)
    assert 22.5e-9 in times
    assert times[1] < bench.TRIAL_EDGE < 22.5e-9


# metastable window

def regenerating(start, distance, tau, toward_high, steps=4000, end=6e-9):
    times = np.linspace(0, end, steps + 1)
    grow = np.where(times < start, 0.0, distance * np.exp((times - start) / tau))
    values = VDD / 2 + (grow if toward_high else -grow)
    return times, np.clip(values, 0.0, VDD)


@pytest.mark.parametrize("toward_high", [True, False])
def test_resolution_time_of_a_known_waveform(toward_high):
    tau, distance, start = 30e-12, 1e-6, 0.5e-9
    times, values = regenerating(start, distance, tau, toward_high)
    expected = tau * math.log(0.4 * VDD / distance)
    assert bench.resolution_time(times, values, start, VDD) == pytest.approx(expected, rel=0.01)


def test_settled_node_resolves_at_once():
    assert bench.resolution_time([0.0, 5e-9], [VDD, VDD], 0.5e-9, VDD) == 0.0


def test_unresolved_or_short_waveform_raises():
    times, values = regenerating(0.5e-9, 1e-80, 30e-12, True)
    with pytest.raises(bench.BenchError):
        bench.resolution_time(times, values, 0.5e-9, VDD)
    with pytest.raises(bench.BenchError):
        bench.resolution_time([0.0, 1e-9], [0.0, 0.0], 0.5e-9, VDD)
    with pytest.raises(bench.BenchError):
        bench.resolution_time([0.0, 1e-9], [0.0], 0.0, VDD)


def test_window_fit_recovers_tau_and_width():
    tau, intercept, limit = 35e-12, -500e-12, 2.5e-9
    distances = np.array([1e-13, 1e-15, 1e-17, 1e-19])
    resolutions = intercept - tau * np.log(distances)
    fitted, width = bench.fit_window(distances, resolutions, limit)
    assert fitted == pytest.approx(tau, rel=1e-6)
    assert width == pytest.approx(2 * math.exp((intercept - limit) / tau), rel=1e-6)
    assert bench.fit_window(distances[::-1], resolutions[::-1], limit) == pytest.approx((fitted, width))


def test_window_fit_rejects_bad_input():
    with pytest.raises(bench.BenchError):
        bench.fit_window([1e-12, 1e-14], [100e-12, 200e-12], 1e-9)
    with pytest.raises(bench.BenchError):
        bench.fit_window([1e-12, 1e-14, 1e-16], [300e-12, 200e-12, 100e-12], 1e-9)
    with pytest.raises(bench.BenchError):
        bench.fit_window([1e-12, 0.0, 1e-16], [100e-12, 200e-12, 300e-12], 1e-9)


def test_wave_file_read(tmp_path):
    path = tmp_path / "master.txt"
    path.write_text(" 0.0 1.8\n 1e-9 0.2\n")
    times, values = bench.read_wave(path)
    assert list(times) == [0.0, 1e-9] and list(values) == [1.8, 0.2]
    path.write_text(" 0.0 1.8 3\n 1e-9 0.2 3\n")
    with pytest.raises(bench.BenchError):
        bench.read_wave(path)
    with pytest.raises(bench.BenchError):
        bench.read_wave(tmp_path / "missing.txt")


# restart residual

def restart_edges(residual, ratio, period=1.25e-9, latency=0.9e-9, short=(0.15e-9, 0.05e-9)):
    """Edges of a release at the reference edge at 22 ns, with short first DCO periods."""
    reference = np.array([2e-9, 22e-9, 42e-9, 62e-9, 82e-9, 102e-9])
    release = 22.24e-9
    replica = reference + latency
    start = release + 0.3e-9
    steps = np.full(4 * ratio + 8, period)
    steps[:len(short)] -= short
    dco = start + np.concatenate([[0.0], np.cumsum(steps)])
    # the residual is the fb edge against the replica edge, less 4 N settled periods
    fourth = replica[1] + 4 * ratio * period + residual
    shift = fourth - dco[4 * ratio]
    dco = dco + shift
    feedback = dco[ratio::ratio][:5]
    return reference, release, replica, feedback, dco


@pytest.mark.parametrize("ratio", [8, 16])
@pytest.mark.parametrize("residual", [-178e-12, 95e-12])
def test_residual_of_known_edges(ratio, residual):
    edges = restart_edges(residual, ratio)
    measured, period = bench.residual_from_edges(*edges, ratio)
    assert measured == pytest.approx(residual, abs=1e-15)
    assert period == pytest.approx(1.25e-9)


def test_residual_with_the_wrong_ratio_is_far_off():
    edges = restart_edges(-178e-12, 16)
    measured, _ = bench.residual_from_edges(*edges, 8)
    assert abs(measured + 178e-12) > 1e-9


def test_residual_needs_four_feedback_edges():
    reference, release, replica, feedback, dco = restart_edges(0.0, 16)
    with pytest.raises(bench.BenchError):
        bench.residual_from_edges(reference, release, replica, feedback[:3], dco, 16)
    with pytest.raises(bench.BenchError):
        bench.residual_from_edges(reference[reference > release], release, replica, feedback, dco, 16)
    with pytest.raises(bench.BenchError):
        bench.residual_from_edges(reference, release, replica, feedback, dco[-10:], 16)


def test_residual_refuses_a_netlist_without_its_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt detector vdd vss ref fb run_in bb_late run_local\n.ends\n")
    with pytest.raises(bench.BenchError, match="bias, dco, divider"):
        bench.restart_residual(tmp_path / "header.spice", netlist, tmp_path, VDD, 16, 128, 16)
    with pytest.raises(bench.BenchError):
        bench.restart_residual(tmp_path / "header.spice", netlist, tmp_path, VDD, 32, 128, 16)


def test_lsb_of_phase_at_n16():
    assert bench.LSB_PHASE == pytest.approx(96e-12)


# sign-off entry

def test_signoff_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.signoff_main() == 2
    assert "incomplete" in capsys.readouterr().err


def test_signoff_prints_magnitude_and_sign(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    low = {"t_replica": bench.TRIAL_EDGE + 0.94e-9}
    monkeypatch.setattr(bench, "measure_offset",
                        lambda *args: {"offset": -12.25e-12, "resolution": 0.98e-12, "low": low})
    assert bench.signoff_main() == 0
    out = capsys.readouterr().out.splitlines()
    assert "abs_offset_ps = 12.250" in out
    assert "offset_ps = -12.250" in out


def test_signoff_failure_exits_non_zero(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)

    def broken(*args):
        raise bench.BenchError("bb_late is 0 at both ends")

    monkeypatch.setattr(bench, "measure_offset", broken)
    assert bench.signoff_main() == 1
    assert "both ends" in capsys.readouterr().err


def test_static_offset_from_synthetic_deep_runs(monkeypatch, tmp_path):
    tau, intercept, threshold = 35e-12, -600e-12, 22.9e-9
    deep = []
    for k, distance in enumerate([3e-14, 5e-15, 4e-16, 2e-17, 1e-18]):
        start = 12.5e-9
        settle = intercept - tau * math.log(distance)
        times = np.linspace(12e-9, 18e-9, 6001)
        # master node held at mid-supply until it resolves, then at the low rail
        values = np.where(times < start + settle, VDD / 2, 0.0)
        path = tmp_path / f"master_{k}.txt"
        np.savetxt(path, np.column_stack([times, values]))
        deep.append({"wave": path, "t_feedback": start, "fall": threshold + (distance if k % 2 else -distance)})

    def bisect(self, window_steps=0):
        assert window_steps == bench.WINDOW_STEPS
        return {"offset": -1.4e-12, "deep": deep, "threshold": threshold}

    monkeypatch.setattr(bench.OffsetBench, "bisect", bisect)
    offset, window = bench.static_offset("header.spice", "cells.spice", tmp_path, VDD)
    limit = bench.WINDOW_FRACTION * bench.REFERENCE_PERIOD / 2
    assert offset == -1.4e-12
    assert window == pytest.approx(2 * math.exp((intercept - limit) / tau), rel=0.05)
