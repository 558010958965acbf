import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from model import noise, plant, rows

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench_noise", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_bench_prints_the_injected_figures(monkeypatch, capsys):
    # a hundred times the design noise, so that short runs come out positive
    parameters = plant.design_parameters()
    for source in parameters["phase_noise"]["sources"].values():
        source["white"] *= 100
        source["flicker"] *= 100
    monkeypatch.setattr(noise, "CYCLES", 1 << 15)
    monkeypatch.setattr(noise, "SEEDS", (1, 2))
    runner = bench.Bench(parameters)
    assert runner.tracking() is not None
    assert runner.failed == []
    out = capsys.readouterr().out
    found = figures(out)
    for name in ("rj_ps", "rj_linear_ps", "inband_total_ps", "inband_noiseless_ps", "limit_cycle_pp_ps",
                 "limit_cycle_noisy_pp_ps"):
        assert found[name] > 0
    assert found["rj_ps"] == pytest.approx(max(r.random_s for r in runner.injected.values()) * 1e12, rel=1e-3)
    assert sorted(runner.injected) == rows.corner_temperatures(runner.parameters)
    assert all(len(result.runs) == 2 for result in runner.injected.values())
    assert "worst of the temperatures above" in out and "injected noise:" in out


def fake_result(temp_c, random_s, total_s, swing_s, quiet_total_s, quiet_swing_s):
    empty = np.zeros(3)
    run = noise.InjectedRun(temp_c, 1, 1, random_s, total_s, swing_s, empty, empty, empty)
    return noise.Injected(temp_c, [run], noise.Quiet(temp_c, quiet_total_s, quiet_swing_s))


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_each_figure_takes_its_own_worst_temperature(monkeypatch, capsys, order):
    parameters = plant.design_parameters()
    temperatures = rows.corner_temperatures(parameters)
    values = dict(zip(temperatures, order))

    def tracking(_, temp_c):
        return rows.Tracking(temp_c, 300e-12, 0.001, (1, 1, 0, 0, 1), 16, 4e6, 20.0)

    def linearised(_, state):
        return 10e-12 * (4 - values[state.temp_c])

    def injected(_, temp_c):
        rank = values[temp_c]
        return fake_result(temp_c, 10e-12 * rank, 100e-12 * (4 - rank), 1e-9 * rank, 200e-12 * rank,
                           900e-12 * (4 - rank))

    monkeypatch.setattr(rows, "tracking", tracking)
    monkeypatch.setattr(rows, "random_jitter", linearised)
    monkeypatch.setattr(noise, "random_jitter", injected)
    bench.Bench(parameters).tracking()
    found = figures(capsys.readouterr().out)
    assert found["rj_ps"] == pytest.approx(30)
    assert found["rj_linear_ps"] == pytest.approx(30)
    assert found["inband_total_ps"] == pytest.approx(300)
    assert found["limit_cycle_noisy_pp_ps"] == pytest.approx(3000)
    assert found["inband_noiseless_ps"] == pytest.approx(600)
    assert found["limit_cycle_pp_ps"] == pytest.approx(2700)


def test_garbled_noise_refuses_every_part(capsys):
    # the plant draws its noise from the same sources, so no row runs on a garbled set
    parameters = plant.design_parameters()
    del parameters["phase_noise"]["carrier_hz"]
    runner = bench.Bench(parameters)
    assert runner.run() == ["cold_lock", "relock", "ramp", "tracking", "headroom"]
    captured = capsys.readouterr()
    assert "rj_ps =" not in captured.out
    assert "carrier_hz" in captured.err
