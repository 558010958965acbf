import importlib.util
import json
from pathlib import Path

from model import plant

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_garbled_dictionary_fails(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": "tt", "temp_c": 27.0, "dco": [')
    assert bench.main(["--parameters", str(path)]) == 1
    assert "parameters.json" in capsys.readouterr().err


def test_missing_file_fails(tmp_path):
    assert bench.main(["--parameters", str(tmp_path / "none.json")]) == 1


def test_missing_dco_refuses_every_row(tmp_path, capsys):
    parameters = plant.design_parameters()
    del parameters["dco"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    assert bench.main(["--parameters", str(path)]) == 1
    out, err = capsys.readouterr()
    assert " = " not in out.replace("model_cpu_s = ", "")
    for row in ("cold_lock_cycles", "relock_cycles", "ramp", "bandwidth_mhz and rj_ps", "counter_headroom_pct",
                "divider_headroom_pct"):
        assert f"{row}: not judged" in err


def test_failed_part_leaves_the_other_rows(tmp_path, capsys, monkeypatch):
    def no_start(*args, **kwargs):
        raise bench.RowError("no band at 400 MHz and 125 C can be made to hand over")

    monkeypatch.setattr(bench.rows, "handover_start", no_start)
    monkeypatch.setattr(bench.noise, "CYCLES", 1 << 14)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(plant.design_parameters()))
    assert bench.main(["--parameters", str(path)]) == 0
    out, err = capsys.readouterr()
    assert "ramp: no band at 400 MHz" in err and "not judged or failed: ramp" in err
    assert "ramp_phase_error_ns =" not in out
    assert "cold_lock_cycles = " in out and "divider_headroom_pct = " in out


def test_missing_noise_refuses_bandwidth_and_jitter(capsys):
    parameters = plant.design_parameters()
    parameters["phase_noise"] = None
    runner = bench.Bench(parameters)
    assert runner.tracking() is None
    assert runner.failed == ["bandwidth_mhz and rj_ps"]
    assert "rj_ps =" not in capsys.readouterr().out


def test_missing_counter_limit_refuses_its_row_only(capsys):
    parameters = plant.design_parameters()
    del parameters["counter_max_hz"]
    runner = bench.Bench(parameters)
    runner.headroom()
    out = capsys.readouterr().out
    assert runner.failed == ["counter_headroom_pct"]
    assert "divider_headroom_pct = " in out and "counter_headroom_pct = " not in out


def test_measurement_outside_the_tool_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
