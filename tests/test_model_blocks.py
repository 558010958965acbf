import math
import sys
from pathlib import Path

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NS = 1e-9
PS = 1e-12


def square_wave(frequency, cycles, steps, start=0.0, vdd=1.8):
    time = start + np.arange(cycles * steps + 1) / (steps * frequency)
    return time, vdd / 2 + vdd / 2 * np.sin(2 * np.pi * frequency * (time - start))


# netlist

def test_subcircuits_joins_continuation_lines():
    found = blocks.subcircuits(".subckt top a b\n+ c d\nx1 a b sub\n.ends\n.subckt Sub p q w=1\n.ends\n")
    assert found == {"top": ["a", "b", "c", "d"], "sub": ["p", "q"]}


def test_check_netlist_of_the_project(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in blocks.CELLS))
    found = blocks.check_netlist(netlist)
    assert set(blocks.CELLS) <= set(found)
    assert set(blocks.CODE_PINS) <= set(found["dco"])


def test_check_netlist_refuses_a_missing_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "dco.spice").read_text() + (ROOT / "spice" / "bias.spice").read_text())
    with pytest.raises(BlockError, match="divider"):
        blocks.check_netlist(netlist)


def test_check_netlist_refuses_a_missing_file(tmp_path):
    with pytest.raises(BlockError):
        blocks.check_netlist(tmp_path / "none.spice")


def test_dco_instance_follows_the_port_order():
    found = {"dco": ["vss", "vdd", "out", "run", "ibias"] + list(blocks.CODE_PINS)}
    card = blocks.dco_instance(found).split()
    assert card[1:6] == ["0", "vdd", "out", "run", "ibias"]
    with pytest.raises(BlockError, match="extra"):
        blocks.dco_instance({"dco": found["dco"] + ["extra"]})


def test_code_bits_msb_first():
    bits = blocks.code_bits(0b10010, 0b10000001)
    assert [bits[pin] for pin in blocks.BAND_PINS] == [1, 0, 0, 1, 0]
    assert [bits[pin] for pin in blocks.FINE_PINS] == [1, 0, 0, 0, 0, 0, 0, 1]
    for band, fine in ((32, 0), (0, 256), (-1, 0)):
        with pytest.raises(BlockError):
            blocks.code_bits(band, fine)


def test_code_sources_drive_the_inverted_level_and_step_once():
    lines = blocks.code_sources([(0.0, 1, 0), (10 * NS, 2, 0)], 1.8)
    band0 = next(line for line in lines if line.startswith("vcode_band0 "))
    band1 = next(line for line in lines if line.startswith("vcode_band1 "))
    band2 = next(line for line in lines if line.startswith("vcode_band2 "))
    # bit 1 drives 0 V into its inverter
    assert band0.endswith("pwl(0.000000e+00 0 1.000000e-08 0 1.005000e-08 1.8)")
    assert band1.endswith("pwl(0.000000e+00 1.8 1.000000e-08 1.8 1.005000e-08 0)")
    assert band2.endswith("pwl(0.000000e+00 1.8)")


# logs and files

def test_check_log_raises_on_an_error_line():
    blocks.check_log("Note: fine\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    for text in ("Error: unknown subckt: xdut\n", "doAnalyses: TRAN:  Timestep too small\n",
                 "noise simulation(s) aborted\n"):
        with pytest.raises(BlockError):
            blocks.check_log(text)


def test_check_temperature():
    text = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    blocks.check_temperature(text, -40.0)
    with pytest.raises(BlockError, match="27"):
        blocks.check_temperature(text.replace("-40.000000", "27.000000"), -40.0)
    with pytest.raises(BlockError, match="no analysis temperature"):
        blocks.check_temperature("Note: nothing ran\n", -40.0)


def test_read_columns():
    time, columns = blocks.read_columns(CASES / "blocks_wave.txt", ["v(out)"])
    assert time == pytest.approx([0.0, 1e-10, 2e-10])
    assert columns["v(out)"] == pytest.approx([0.0, 0.9, 1.8])


@pytest.mark.parametrize("name, names", [
    ("blocks_wave_garbled.txt", ["v(out)"]),
    ("blocks_wave.txt", ["v(fb)"]),
    ("missing.txt", ["v(out)"]),
])
def test_read_columns_refuses(name, names):
    with pytest.raises(BlockError):
        blocks.read_columns(CASES / name, names)


# frequency

def test_window_frequency_of_a_sampled_sine():
    time, value = square_wave(812.5e6, 12, 60)
    hz = blocks.window_frequency(time, value, 0.9, 1 * NS, 12 / 812.5e6)
    assert hz == pytest.approx(812.5e6, rel=1e-6)


def test_window_frequency_refuses_few_steps_and_few_edges():
    time, value = square_wave(800e6, 12, 40)
    with pytest.raises(BlockError, match="time steps"):
        blocks.window_frequency(time, value, 0.9, 0.0, time[-1])
    time, value = square_wave(800e6, 12, 60)
    with pytest.raises(BlockError, match="rising edges"):
        blocks.window_frequency(time, value, 0.9, 0.0, 2.5 / 800e6)


def test_window_frequency_refuses_a_drifting_period():
    time = np.linspace(0.0, 10 * NS, 5001)
    frequency = 800e6 * (1 + 0.03 * time / (10 * NS))
    phase = 2 * np.pi * np.cumsum(frequency) * (time[1] - time[0])
    with pytest.raises(BlockError, match="not settled"):
        blocks.window_frequency(time, 0.9 + 0.9 * np.sin(phase), 0.9, 0.0, time[-1])


def test_window_periods_of_two_codes():
    first_time, first = square_wave(1e9, 10, 60)
    second_time, second = square_wave(500e6, 10, 60, start=first_time[-1])
    time = np.concatenate([first_time, second_time[1:]])
    value = np.concatenate([first, second[1:]])
    windows = [(0, 128, 0.0, 2 * NS, first_time[-1]), (1, 128, first_time[-1], first_time[-1] + 4 * NS, time[-1])]
    measured, rough, failed = blocks.window_periods(time, value, 0.9, windows)
    assert not failed
    assert measured[(0, 128)] == pytest.approx(1e9, rel=1e-6)
    assert measured[(1, 128)] == pytest.approx(500e6, rel=1e-6)


# table plan

def test_period_law_fit_recovers_its_parameters():
    truth = blocks.PeriodLaw(0.9 * NS, 0.1, 500.0)
    points = {(band, 128): truth.period(band, 128) for band in range(8)}
    points |= {(0, fine): truth.period(0, fine) for fine in (0, 64, 192, 255)}
    law = blocks.PeriodLaw()
    law.fit(points)
    assert law.fastest == pytest.approx(0.9 * NS, rel=1e-6)
    assert law.slope == pytest.approx(0.1, rel=1e-6)
    assert law.offset == pytest.approx(500.0, rel=1e-6)


def test_group_points_cover_the_table_once():
    points = [point for group in blocks.TABLE_GROUPS for point in blocks.group_points(*group)]
    assert len(points) == len(set(points))
    expected = {(band, 128) for band in range(32)}
    expected |= {(band, fine) for band in (0, 16, 31) for fine in (0, 64, 128, 192, 255)}
    assert set(points) == expected
    for group in blocks.TABLE_GROUPS:
        fines = [fine for _, fine in blocks.group_points(*group)]
        # the fine code changes only at the end of a group
        changes = [index for index in range(1, len(fines)) if fines[index] != fines[index - 1]]
        assert all(index >= len(fines) - 4 for index in changes)


def test_table_schedule_settles_longer_after_a_fine_change():
    law = blocks.PeriodLaw(1 * NS, 0.0, 700.0)
    windows, step = blocks.table_schedule([(0, 128), (1, 128), (1, 255)], law, 1.0)
    assert windows[0][2] == 0.0 and windows[0][3] == pytest.approx(blocks.START_SETTLE)
    for before, after in zip(windows, windows[1:]):
        assert after[2] == before[4]
    band_settle = windows[1][3] - windows[1][2]
    fine_settle = windows[2][3] - windows[2][2]
    assert band_settle == pytest.approx(blocks.BAND_SETTLE_CYCLES * law.period(1, 128))
    assert fine_settle == pytest.approx(blocks.FINE_SETTLE + blocks.BAND_SETTLE_CYCLES * law.period(1, 255))
    assert step == pytest.approx(law.period(1, 255) / blocks.STEPS_PER_CYCLE)


def test_table_temperatures():
    assert blocks.table_temperatures(27) == [-40.0, 27.0, 125.0]
    assert blocks.table_temperatures(125) == [-40.0, 125.0]


def synthetic_records(temp_c=27.0):
    law = blocks.PeriodLaw(0.8 * NS, 0.08, 700.0)
    records = []
    for band in range(blocks.BANDS):
        for fine in (blocks.FINE_LAW_CODES if band in blocks.FINE_LAW_BANDS else (128,)):
            records.append({"band": band, "fine": fine, "temp_c": temp_c, "hz": 1 / law.period(band, fine)})
    return law, records


def test_table_frequency_and_codes():
    law, records = synthetic_records()
    assert blocks.table_frequency(records, 16, 96, 27.0) == pytest.approx(
        (1 / law.period(16, 64) + 1 / law.period(16, 128)) / 2)
    with pytest.raises(BlockError):
        blocks.table_frequency(records, 5, 96, 27.0)
    # the shape of band 0 on band 3
    shaped = blocks.table_frequency_any(records, 3, 255, 27.0)
    assert shaped == pytest.approx(1 / law.period(3, 255), rel=1e-9)
    fine = blocks.nearest_code(records, 0, 27.0, 1 / law.period(0, 200))
    assert abs(fine - 200) <= 1
    band, fine, hz = blocks.carrier_code(records, 27.0, 800e6)
    assert abs(hz / 800e6 - 1) < 2e-3
    others = [abs(blocks.nearest_code(records, 0, 27.0, 800e6) - 128)]
    assert abs(fine - 128) <= min(others + [128])


def test_restart_points_pick_the_ratio_of_each_target():
    _, records = synthetic_records()
    points = blocks.restart_points(records, 27.0)
    assert [(band, ratio) for band, _, ratio in points] == [(0, 16), (0, 8), (16, 16), (16, 8), (31, 16), (31, 8)]
    # band 0 never slows to 400 MHz, so its slowest code is taken
    assert points[1][1] == 0


def scaled_records(scales):
    """Synthetic tables, each temperature's frequencies scaled."""
    records = []
    for temp_c, scale in scales.items():
        records += [dict(record, hz=scale * record["hz"]) for record in synthetic_records(temp_c)[1]]
    return records


def test_restart_points_take_the_codes_of_their_own_temperature():
    records = scaled_records({-40.0: 0.85, 125.0: 1.0})
    cold = blocks.restart_points(records, -40.0)
    hot = blocks.restart_points(records, 125.0)
    # band 0 reaches 800 MHz only when cold
    assert hot[0][1] == 0 and cold[0][1] > 10
    assert blocks.table_frequency(records, 0, cold[0][1], -40.0) == pytest.approx(800e6, rel=2e-3)


def test_measure_runs_the_restart_at_every_table_temperature(tmp_path, monkeypatch):
    scales = {-40.0: 0.85, 27.0: 0.95, 125.0: 1.0}
    records = scaled_records(scales)
    calls = []

    def restart_residual(header, netlist, workdir, vdd, band, fine, ratio, period, temp_c):
        calls.append((band, fine, ratio, temp_c, period))
        return 1e-12 * (band + ratio) + 1e-13 * temp_c

    def table_chain(runner, header, netlist, found, vdd, temperature):
        return [record for record in records if record["temp_c"] == temperature]

    functions = {"restart_residual": restart_residual, "static_offset": lambda *args: (1e-12, 2e-12),
                 "counter": lambda *args: 1.6e9, "divider": lambda *args: 2e9}
    monkeypatch.setattr(blocks, "check_netlist", lambda netlist: {})
    monkeypatch.setattr(blocks, "block_function", functions.get)
    monkeypatch.setattr(blocks, "table_chain", table_chain)
    monkeypatch.setattr(blocks, "load_check", lambda *args: 0.0)
    monkeypatch.setattr(blocks, "phase_noise", lambda *args: {})
    parameters = blocks.measure(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 1.8, 27.0,
                                "tt", jobs=3)

    measured = parameters["restart_residual"]
    assert sorted({record["temp_c"] for record in measured}) == sorted(scales)
    for temp_c in scales:
        points = [(r["band"], r["fine"], r["ratio"]) for r in measured if r["temp_c"] == temp_c]
        assert points == blocks.restart_points(records, temp_c)
    for band, fine, ratio, temp_c, period in calls:
        assert period == pytest.approx(1 / blocks.table_frequency(records, band, fine, temp_c))
    for record in measured:
        expected = 1e-12 * (record["band"] + record["ratio"]) + 1e-13 * record["temp_c"]
        assert record["seconds"] == pytest.approx(expected)


def test_restart_deck_sets_the_temperature_after_the_header(tmp_path):
    blocks.block_function("restart_residual")
    detector = sys.modules["bench_benches_detector"]
    header = tmp_path / "header.spice"
    deck = detector.restart_deck(header, tmp_path / "cells.spice", 1.8, 4, 157, 16, 100e-9, 25e-12, "wave.txt",
                                 125.0).splitlines()
    assert deck.index(".temp 125") == deck.index(f".include {header}") + 1
    plain = detector.restart_deck(header, tmp_path / "cells.spice", 1.8, 4, 157, 16, 100e-9, 25e-12, "wave.txt")
    assert not any(line.startswith(".temp") for line in plain.splitlines())


def test_restart_run_at_the_wrong_temperature_fails():
    blocks.block_function("restart_residual")
    detector = sys.modules["bench_benches_detector"]
    detector.check_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n", -40.0, "deck")
    with pytest.raises(detector.BenchError, match="27"):
        detector.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", -40.0, "deck")
    with pytest.raises(detector.BenchError, match="no analysis temperature"):
        detector.check_temperature("ngspice-45 done\n", -40.0, "deck")


# phase

def drifting_edges(count, period=1.0 * NS):
    # a period that settles slowly, as after a restart, common to both runs
    index = np.arange(count)
    return 0.2 * NS + period * index + 3 * PS * (1 - np.exp(-index / 20.0)) * index


def test_phase_steps_recover_kicks_and_sign():
    reference = drifting_edges(40, 1.25 * NS)
    kicks = [10.3 * 1.25 * NS, 20.6 * 1.25 * NS, 30.1 * 1.25 * NS]
    steps = [2 * PS, -3 * PS, 0.5 * PS]
    kicked = reference.copy()
    for kick, step in zip(kicks, steps):
        kicked[kicked > kick] += step
    fitted = blocks.phase_steps(reference, kicked - reference, kicks, 1.5 * 1.25 * NS)
    assert fitted == pytest.approx(steps, abs=1e-16)


def test_phase_steps_refuse_a_kick_without_edges():
    edges = np.arange(10) * NS
    with pytest.raises(BlockError):
        blocks.phase_steps(edges, np.zeros(10), [20 * NS], 1.5 * NS)
    with pytest.raises(BlockError):
        blocks.phase_steps(edges, np.zeros(10), [4.2 * NS, 4.4 * NS], 0.1 * NS)


def test_isf_of_a_known_sinusoid():
    period = 1.0 * NS
    charge = 2e-15

    def isf(phase):
        return 3e12 * np.sin(2 * np.pi * phase) + 0.5e12

    nominal = (np.arange(12) + 0.25) / 12
    kicks = [(4 + 3 * index + phase) * period for index, phase in enumerate(nominal)]
    reference = drifting_edges(50, period)
    kicked = reference.copy()
    expected = []
    for kick in kicks:
        # each kick lands at its phase on the already shifted edges, and a positive
        # sensitivity advances the phase, so later edges come earlier
        phase = (kick - kicked[kicked <= kick][-1]) / np.median(np.diff(reference))
        expected.append((phase, isf(phase)))
        kicked[kicked > kick] -= isf(phase) * charge / (2 * np.pi) * np.median(np.diff(reference))
    fitted_period, points = blocks.isf_points(reference, kicked, kicks, charge)
    expected.sort()
    assert fitted_period == pytest.approx(np.median(np.diff(reference)))
    assert [phase for phase, _ in points] == pytest.approx([phase for phase, _ in expected], abs=1e-9)
    assert [value for _, value in points] == pytest.approx([value for _, value in expected], rel=1e-6)


def test_isf_points_refuse_unmatched_edges():
    reference = np.arange(20) * NS
    with pytest.raises(BlockError, match="quarter"):
        blocks.isf_points(reference, reference + 0.3 * NS, [5.5 * NS], 1e-15)
    with pytest.raises(BlockError):
        blocks.isf_points(reference, reference[:1], [5.5 * NS], 1e-15)


def test_isf_points_match_edges_across_the_span_ends():
    reference = np.arange(1, 20) * NS
    kicked = np.arange(0, 21) * NS
    kicked[kicked > 5.5 * NS] += 2 * PS
    _, points = blocks.isf_points(reference, kicked, [5.5 * NS], 1e-15)
    assert points[0][0] == pytest.approx(0.5)
    assert points[0][1] == pytest.approx(-2 * math.pi * 2e-3 / 1e-15)


def test_periodic_interpolation_wraps():
    points = [(0.25, 1.0), (0.75, 3.0)]
    assert blocks.periodic_interpolation(points, [0.5, 0.0, 0.95]) == pytest.approx([2.0, 2.0, 2.2])


# noise

def test_fit_noise_of_white_and_flicker():
    frequencies = np.logspace(3, 8, 16)
    density = 4e-24 + 2e-18 / frequencies
    white, flicker = blocks.fit_noise(frequencies, density)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(2e-18, rel=1e-6)


def test_fit_noise_with_one_part_unresolved():
    frequencies = np.logspace(3, 7, 13)
    # a slight roll-off, as above the pole of a bias node, makes the plain fit's white part negative
    density = 2e-18 / frequencies * (1 - frequencies / 1e8)
    white, flicker = blocks.fit_noise(frequencies, density)
    assert white == 0.0
    assert flicker == pytest.approx(2e-18, rel=0.05)
    white, flicker = blocks.fit_noise(frequencies, np.full(13, 3e-24))
    assert white == pytest.approx(3e-24)
    assert flicker == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("density", [[1e-20, -1e-20, 1e-20], [1e-20, float("nan"), 1e-20], [1e-20, 1e-20]])
def test_fit_noise_refuses(density):
    with pytest.raises(BlockError):
        blocks.fit_noise(np.logspace(3, 5, len(density)), density)


def test_read_raw_and_device_densities():
    vectors = blocks.read_raw(CASES / "blocks_noise.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e4, 1e5])
    densities = blocks.device_densities(vectors)
    assert set(densities) == {"xdut.xmp_core1", "xbias.xn_diode"}
    assert densities["xdut.xmp_core1"] == pytest.approx([9e-18, 4e-18, 1e-18])


@pytest.mark.parametrize("name", ["blocks_noise_garbled.txt", "blocks_noise_short.txt", "blocks_wave.txt",
                                  "missing.raw"])
def test_read_raw_refuses(name):
    with pytest.raises(BlockError):
        blocks.read_raw(CASES / name)


def test_ring_noise_weights():
    frequencies = np.logspace(3, 8, 11)
    white, flicker = 1e-22, 1e-16
    density = white + flicker / frequencies
    h = 2e12
    isf = {"n1": np.array([h, h]), "n2": np.array([0.0, 0.0])}
    densities = {(0, "n1"): {"a": density}, (1, "n1"): {"a": density}, (0, "n2"): {"b": density},
                 (1, "n2"): {"b": density}}
    a, b = blocks.ring_noise(isf, densities, frequencies)
    assert a == pytest.approx(h ** 2 * white / (4 * math.pi ** 2), rel=1e-6)
    assert b == pytest.approx(h ** 2 * flicker / (4 * math.pi ** 2), rel=1e-6)

    # flicker of one device seen with opposite sensitivities cancels, white noise does not
    isf = {"n1": np.array([h, -h])}
    densities = {(0, "n1"): {"a": density}, (1, "n1"): {"a": density}}
    a, b = blocks.ring_noise(isf, densities, frequencies)
    assert a == pytest.approx(h ** 2 * white / (4 * math.pi ** 2), rel=1e-6)
    assert b == pytest.approx(0.0, abs=1e-9 * h ** 2 * flicker)


def test_injection_gains():
    kp, kn = -4e9, 6e9
    base = (800e6, 0.70, 0.90)
    first = (0.71, 0.895)
    second = (0.70, 0.92)
    windows = [(base[0] + kp * (vbp - base[1]) + kn * (vbn - base[2]), vbp, vbn) for vbp, vbn in (first, second)]
    assert blocks.injection_gains(base, windows) == pytest.approx((kp, kn), rel=1e-9)
    with pytest.raises(BlockError):
        blocks.injection_gains(base, [(801e6, 0.71, 0.91), (802e6, 0.72, 0.92)])


def test_ring_devices_of_the_project_dco():
    ring = blocks.ring_devices((ROOT / "spice" / "dco.spice").read_text())
    for name in ("xmp_core1", "xmn_core1", "xmp_src1", "xmn_sink1", "xmp_core3", "xmn_run", "xmp_run", "xmn_sink3"):
        assert name in ring
    for name in ("xmp_copy", "xmn_copy", "xmp_sum", "xmn_dac7", "xmn_band1_0", "xmp_buf1", "xmn_steer7"):
        assert name not in ring


def test_ring_devices_refuse_a_dco_without_ring_nodes():
    with pytest.raises(BlockError, match="ring nodes"):
        blocks.ring_devices(".subckt dco vdd vss\nxm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def test_kick_source_charge():
    line = blocks.kick_source("ik", "xdut.n1", [5 * NS], 2e-15, 50 * PS)
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(currents, times) == pytest.approx(2e-15, rel=1e-6)
    assert line.startswith("ik 0 xdut.n1 ")


# other blocks

def test_block_function_absent(monkeypatch):
    monkeypatch.setitem(blocks.BLOCK_FUNCTIONS, "counter", ("benches/blocks/none_such.py", "highest_frequency"))
    assert blocks.block_function("counter") is None
    monkeypatch.setitem(blocks.BLOCK_FUNCTIONS, "counter", ("model/measure.py", "none_such"))
    assert blocks.block_function("counter") is None


def test_measure_refuses_a_netlist_without_the_blocks(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "bias.spice").read_text())
    with pytest.raises(BlockError):
        blocks.measure(tmp_path / "header.spice", netlist, tmp_path / "run", 1.8, 27.0, "tt")


# figures

def test_table_figures():
    records = []
    for temperature, scale in ((-40.0, 1.1), (27.0, 1.0), (125.0, 0.89)):
        for band in range(32):
            for fine in ((0, 64, 128, 192, 255) if band in (0, 16, 31) else (128,)):
                hz = scale * 1e9 / (1 + 0.05 * band) * (1 + 0.001 * (fine - 128))
                records.append({"band": band, "fine": fine, "temp_c": temperature, "hz": hz})
    figures = blocks.table_figures(records, 27.0)
    assert figures["lowest_hz"] == pytest.approx(0.89e9 / 2.55 * 0.872)
    assert figures["highest_hz"] == pytest.approx(1.1e9 * 1.127)
    assert figures["band_step"][0] == pytest.approx(0.05 / (1 + 0.05 * 30))
    assert figures["band_step"][1] == pytest.approx(0.05)
    assert figures["fine_lsb"] == pytest.approx((0.001, 0.001))
    assert figures["per_degree"][0] == pytest.approx((0.89 - 1.1) / 165)
    with pytest.raises(BlockError):
        blocks.table_figures([r for r in records if (r["band"], r["temp_c"]) != (5, 125.0)], 27.0)


def test_noise_at():
    noise = {"sources": {"white": {"white": 1e3, "flicker": 0.0}, "flicker": {"white": 0.0, "flicker": 1e9}}}
    assert blocks.noise_at(noise) == pytest.approx({"white": 1e-9, "flicker": 1e-9})
    assert blocks.noise_at(noise, 1e5)["flicker"] == pytest.approx(1e-6)


# decks

def cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in blocks.CELLS))
    return netlist, blocks.check_netlist(netlist)


def test_decks_set_the_temperature_after_the_header(tmp_path):
    netlist, found = cells(tmp_path)
    header = tmp_path / "header.spice"
    law = blocks.PeriodLaw()
    windows, step = blocks.table_schedule([(0, 128), (1, 128)], law, 1.0)
    table = blocks.table_deck(header, netlist, found, 1.8, -40.0, windows, step, "wave.txt").splitlines()
    assert table.index(".temp -40") == table.index(f".include {header.resolve()}") + 1
    assert "set num_threads=1" in table and ".options method=trap" in table
    assert any(line.startswith("xbuffer vdd 0 out ") for line in table)
    assert not any(line.startswith(("xdivider", "xcounter")) for line in table)
    full = blocks.table_deck(header, netlist, found, 1.8, -40.0, windows, step, "wave.txt", full_load=True)
    full = full.splitlines()
    assert any(line.startswith("xdivider vdd 0 out run ") for line in full)
    assert any(line.startswith("xcounter vdd 0 out ") for line in full)
    assert any(line.startswith("xbuffer vdd 0 out ") for line in full)


def test_load_difference():
    records = [{"band": 0, "fine": 128, "temp_c": 27.0, "hz": 1.0e9}, {"band": 4, "fine": 128, "temp_c": 27.0,
                                                                         "hz": 0.8e9},
               {"band": 0, "fine": 128, "temp_c": 125.0, "hz": 0.9e9}]
    checked = {(0, 128): 1.001e9, (4, 128): 0.7996e9}
    assert blocks.load_difference(records, checked, 27.0) == pytest.approx(1e-3)
    assert blocks.load_difference(records, {(4, 128): 0.7996e9, (0, 128): 1.0e9}, 27.0) == pytest.approx(5e-4)
    with pytest.raises(BlockError):
        blocks.load_difference(records, {(5, 128): 1e9}, 27.0)
    with pytest.raises(BlockError):
        blocks.load_difference(records, {}, 27.0)


def test_noise_decks_keep_the_default_solver(tmp_path):
    netlist, found = cells(tmp_path)
    forced = [{"n1": 0.9, "n2": 1.8, "n3": 0.0}, {"n1": 1.2, "n2": 0.3, "n3": 1.7}]
    text, runs = blocks.noise_deck(tmp_path / "h.spice", netlist, found, 1.8, 27.0, 4, 110, forced, None, "ring")
    assert not [line for line in text.lower().splitlines() if line.startswith(".option") and "klu" in line]
    assert len(runs) == 6 and len({name for _, _, name in runs}) == 6
    # each noise run leaves its spectra in the odd plots
    assert [line for line in text.splitlines() if line.startswith("setplot")] == [
        f"setplot noise{plot}" for plot in range(1, 12, 2)]
    text, runs = blocks.noise_deck(tmp_path / "h.spice", netlist, found, 1.8, 27.0, 4, 110, None, (-7e8, 2.5e9), "bias")
    assert not [line for line in text.lower().splitlines() if line.startswith(".option") and "klu" in line]
    assert "bproxy proxy 0 v = -7.000000e+08 * v(xdut.vbp) + 2.500000e+09 * v(xdut.vbn)" in text
    assert "vrun run_n 0 1.8" in text


def test_isf_plan_leaves_edges_after_every_kick():
    period = 1.25 * NS
    plan = blocks.isf_plan(period)
    every = sorted(kick for node in blocks.RING_NODES for kick in plan["kicks"][node])
    assert len(every) == 3 * blocks.KICKS_PER_NODE
    assert plan["base"][1] < every[0]
    # at least one whole cycle after the guard of each kick, the last one included
    gaps = np.diff(every + [plan["kicked_stop"]])
    assert np.all(gaps >= (blocks.KICK_GUARD + 1) * period)
    assert plan["kicked_stop"] <= plan["second_base"][0] < plan["injections"][0][0]
